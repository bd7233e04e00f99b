# Flat netlist of a block

import re

MODEL = re.compile(r"^sky130_fd_pr__\w+$")


def parse_subckt(text):
    """Ports and device lines of a generator's one-subcircuit netlist."""
    ports, devices = None, []
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = words[2:]
        elif keyword == ".ends":
            break
        elif ports is not None:
            devices.append(words)
    if ports is None:
        raise ValueError("the generator wrote no .subckt")
    return ports, devices


def flatten(group_name, text, connection):
    """Device lines of one group with its ports on block nets and its inner nets renamed."""
    ports, devices = parse_subckt(text)
    lines = []
    for words in devices:
        model = next((i for i, word in enumerate(words) if MODEL.match(word)), None)
        if model is None or not words[0].upper().startswith("X"):
            raise ValueError(f"{group_name}: cannot read device line {' '.join(words)!r}")
        nets = [connection[net] if net in ports else f"{group_name}_{net}" for net in words[1:model]]
        name = f"X{group_name}_{words[0][1:]}"
        lines.append(" ".join([name] + nets + words[model:]))
    return lines


def block_netlist(description, texts, connections, header):
    """The block's flat subcircuit, then one subcircuit for each top cell."""
    lines = [header, f".subckt {description.name} {' '.join(description.ports)}"]
    for group in description.groups:
        lines.append(f"* {group.name}: {group.primitive}, {group.count} of {group.unit.name}")
        lines += flatten(group.name, texts[group.name], connections[group.name])
    lines.append(f".ends {description.name}")
    return "\n".join(lines) + "\n"


def top_netlist(description, top, header):
    ports = [port for port in description.ports if port not in top.join]
    nets = [top.join.get(port, port) for port in description.ports]
    lines = [header, f".subckt {top.name} {' '.join(ports)}",
             f"Xcore {' '.join(nets)} {description.name}", f".ends {top.name}"]
    return "\n".join(lines) + "\n"
