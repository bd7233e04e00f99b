# Exact reduction of the wire resistors of an extracted netlist

import argparse
import heapq
import sys
from pathlib import Path

# Eliminating a node of degree d replaces its d resistors with up to d(d-1)/2. Past 32 the
# fill slowed the op of the regulator's extraction again, so such nodes stay.
MAX_DEGREE = 32


class NetlistError(Exception):
    """A netlist that cannot be reduced."""


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element_nodes(words):
    """Nodes of a capacitor or of an X instance, whose nodes run up to the subcircuit name,
    the last word before the first parameter."""
    kind = words[0][0].lower()
    if kind == "c":
        if len(words) < 4:
            raise NetlistError(f"{words[0]} has fewer than two nodes and a value")
        return words[1:3]
    if kind == "x":
        ports = [word for word in words[1:] if "=" not in word]
        if len(ports) < 2:
            raise NetlistError(f"{words[0]} has no nodes")
        return ports[:-1]
    raise NetlistError(f"{words[0]} is neither a resistor, a capacitor nor an instance")


def resistor_value(words):
    try:
        value = float(words[3])
    except (IndexError, ValueError) as error:
        raise NetlistError(f"{' '.join(words)}: the value is not a number") from error
    if not value > 0 or value == float("inf"):
        raise NetlistError(f"{words[0]} has the value {words[3]}")
    return value


def reduce_text(text, max_degree=MAX_DEGREE):
    """The netlist with every resistor-only node of degree up to max_degree eliminated.

    A node is kept where a port, a device or a capacitor touches it, and so is ground. The rest of a resistor
    network carries no capacitance, so star-mesh elimination keeps every dc and ac quantity at
    the kept nodes. Returns the new text and the counts before and after.
    """
    lines = logical_lines(text)
    subckt = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(subckt) != 1 or len(ends) != 1 or ends[0] < subckt[0]:
        raise NetlistError("the netlist must hold exactly one .subckt and its .ends")

    # SPICE node names ignore case; the first spelling seen is written back
    spelling = {}

    def node(name):
        return spelling.setdefault(name.lower(), name).lower()

    conductance = {}
    kept = {node(name) for name in lines[subckt[0]].split()[2:]} | {"0"}
    others = []
    resistors = 0
    for index, line in enumerate(lines):
        words = line.split()
        if not (subckt[0] < index < ends[0]) or not words or words[0].startswith("*"):
            others.append(line)
            continue
        if words[0][0].lower() != "r":
            kept.update(node(name) for name in element_nodes(words))
            others.append(line)
            continue
        resistors += 1
        if len(words) != 4:
            raise NetlistError(f"{words[0]}: a wire resistor is 'R a b value', not {line.strip()!r}")
        value = resistor_value(words)
        a, b = node(words[1]), node(words[2])
        if a == b:
            continue
        for near, far in ((a, b), (b, a)):
            links = conductance.setdefault(near, {})
            links[far] = links.get(far, 0.0) + 1.0 / value
    if resistors == 0:
        raise NetlistError("the netlist has no resistor")
    nodes_before = len(conductance)

    # least degree first, so that the fill stays small
    queue = [(len(links), node) for node, links in conductance.items() if node not in kept]
    heapq.heapify(queue)
    while queue:
        degree, node = heapq.heappop(queue)
        links = conductance.get(node)
        if links is None or degree != len(links):
            continue
        if degree > max_degree:
            break
        del conductance[node]
        total = sum(links.values())
        neighbours = list(links.items())
        for other, _ in neighbours:
            del conductance[other][node]
        for first in range(len(neighbours)):
            a, ga = neighbours[first]
            for b, gb in neighbours[first + 1:]:
                added = ga * gb / total
                conductance[a][b] = conductance[a].get(b, 0.0) + added
                conductance[b][a] = conductance[b].get(a, 0.0) + added
        for other, _ in neighbours:
            if other not in kept:
                heapq.heappush(queue, (len(conductance[other]), other))

    written = []
    for a in sorted(conductance):
        for b, g in sorted(conductance[a].items()):
            if a < b:
                written.append(f"R{len(written)} {spelling[a]} {spelling[b]} {1.0 / g:.12g}")
    counts = {"resistors_before": resistors, "nodes_before": nodes_before,
              "resistors_after": len(written), "nodes_after": len(conductance)}

    # the resistors go last inside the subcircuit, in place of the old ones
    end = others.index(lines[ends[0]])
    note = (f"* wire resistors reduced by verdrop.regulator.netreduce: {resistors} on {nodes_before} nodes "
            f"to {len(written)} on {len(conductance)}")
    body = others[:end] + written + others[end:]
    return "\n".join([*body[:1], note, *body[1:]]) + "\n", counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Eliminate the inner nodes of the wire resistors, exactly")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, help="default: rewrite the netlist in place")
    args = parser.parse_args(argv)
    try:
        text, counts = reduce_text(args.netlist.read_text())
    except (OSError, NetlistError) as error:
        print(f"netreduce: {args.netlist}: {error}", file=sys.stderr)
        return 1
    out = args.out or args.netlist
    draft = out.with_name(out.name + ".draft")
    draft.write_text(text)
    draft.replace(out)
    print(f"netreduce: {out}: {counts['resistors_before']} resistors on {counts['nodes_before']} nodes "
          f"to {counts['resistors_after']} on {counts['nodes_after']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
