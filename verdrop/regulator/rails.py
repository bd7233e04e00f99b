# Largest node voltage at the end of a bench run

import math
import sys
from pathlib import Path


class RawError(Exception):
    """An ngspice ASCII raw file that cannot be read."""


def last_point(text):
    """Names, types and values at the last point of an ngspice ASCII raw file."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError) as error:
        raise RawError("no ASCII raw header") from error
    if count < 2 or points < 1:
        raise RawError(f"{count} variables and {points} points")

    variables = []
    for line in lines[start + 1:start + 1 + count]:
        words = line.split()
        if len(words) != 3:
            raise RawError(f"unreadable variable line {line!r}")
        variables.append((words[1], words[2]))

    # each point is its index and first value on one line, then a value a line
    numbers = [line.split()[-1] for line in lines[values_at + 1:] if line.strip()]
    if len(numbers) != count * points:
        raise RawError(f"{len(numbers)} values for {count} variables at {points} points")
    try:
        last = [float(number) for number in numbers[-count:]]
    except ValueError as error:
        raise RawError("a value is not a number") from error
    if not all(math.isfinite(value) for value in last):
        raise RawError("a value is not finite")
    return [(name, kind, value) for (name, kind), value in zip(variables, last)]


def largest_node(text):
    """The node voltage of largest magnitude at the last point, as (name, volts)."""
    nodes = [(name, value) for name, kind, value in last_point(text) if kind == "voltage"]
    if not nodes:
        raise RawError("no node voltage")
    return max(nodes, key=lambda node: abs(node[1]))


def raw_file(name, value):
    """A one-point ngspice ASCII raw file that holds one real vector."""
    return (f"Title: {name}\nDate: none\nPlotname: {name}\nFlags: real\nNo. Variables: 1\nNo. Points: 1\n"
            f"Variables:\n\t0\t{name}\tvoltage\nValues:\n 0\t{value:.15e}\n")


def main(argv):
    if len(argv) != 2:
        print("usage: rails.py STATE.raw OUT.raw", file=sys.stderr)
        return 2
    state, out = map(Path, argv)
    out.unlink(missing_ok=True)
    try:
        name, value = largest_node(state.read_text())
    except (OSError, RawError) as error:
        print(f"rails: {state}: {error}", file=sys.stderr)
        return 1
    print(f"rails: largest node voltage {value:.4g} V at {name}")
    out.write_text(raw_file("largest_node_v", abs(value)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
