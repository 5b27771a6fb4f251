"""Reduce the resistor networks of a cell's extracted netlist, dropping only what cannot matter.

    python3 -m hadal_tiles.reduction EXTRACTED CELL OUTPUT

Two things go. A resistor of less than SHORT_OHMS joins its two nodes into one,
unless both are ports. A resistor of at least OPEN_OHMS is left out where the
rest of the network joins its two ends through at most OPEN_RATIO of its value,
so that it changed their conductance by less than 0.1 %. Every capacitor and
device stays, on the joined nodes.
"""

import re
import sys
from pathlib import Path

import numpy

SHORT_OHMS = 1.0
OPEN_OHMS = 1e6
OPEN_RATIO = 1e-3

_SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?:ohms?)?$", re.I)


class ReductionError(RuntimeError):
    """An extracted netlist that cannot be read."""


def value(text):
    match = _VALUE.match(text)
    if not match:
        raise ReductionError(f"{text!r} is not a value")
    return float(match[1]) * _SCALE[(match[2] or "").lower()]


class Nodes:
    """Nodes joined into groups, each named by a port where it holds one."""

    def __init__(self, ports):
        self.ports = {port.lower() for port in ports}
        self.parent = {}

    def find(self, node):
        while self.parent.get(node, node) != node:
            node = self.parent[node]
        return node

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return True
        if first.lower() in self.ports and second.lower() in self.ports:
            return False
        if second.lower() in self.ports:
            first, second = second, first
        self.parent[second] = first
        return True


def subcircuit(text, cell):
    """The cell's subcircuit as its header line, its body lines and its end line."""
    lines = text.replace("\n+", " ").splitlines()
    starts = [number for number, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", line + " ", re.I)]
    if len(starts) != 1:
        raise ReductionError(f"the netlist holds {len(starts)} definitions of {cell}, not one")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if re.match(r"\s*\.ends\b", lines[end], re.I):
            return lines[start], lines[start + 1:end], lines[end]
    raise ReductionError(f".subckt {cell} has no .ends")


def resistors(body):
    found = []
    for line in body:
        words = line.split()
        if words and words[0][0] in "rR":
            if len(words) != 4:
                raise ReductionError(f"cannot read the resistor {line!r}")
            found.append((words[0], words[1], words[2], value(words[3])))
    return found


def joining_ohms(kept, first, second):
    """The resistance between two nodes through the given resistors, infinite where they do not join them."""
    neighbours = {}
    for _, a, b, _ in kept:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    reached, frontier = {first}, [first]
    while frontier:
        for node in neighbours.get(frontier.pop(), ()):
            if node not in reached:
                reached.add(node)
                frontier.append(node)
    if second not in reached or first == second:
        return float("inf") if second not in reached else 0.0
    kept = [resistor for resistor in kept if resistor[1] in reached]
    nodes = sorted(reached)
    index = {node: number for number, node in enumerate(nodes)}
    laplacian = numpy.zeros((len(nodes), len(nodes)))
    for _, a, b, ohms in kept:
        if a == b:
            continue
        i, j = index[a], index[b]
        laplacian[i, i] += 1 / ohms
        laplacian[j, j] += 1 / ohms
        laplacian[i, j] -= 1 / ohms
        laplacian[j, i] -= 1 / ohms

    # Ground the first node and drive a unit current into the second.
    keep = [number for number in range(len(nodes)) if number != index[first]]
    matrix = laplacian[numpy.ix_(keep, keep)]
    current = numpy.zeros(len(keep))
    current[keep.index(index[second])] = 1.0
    try:
        volts = numpy.linalg.solve(matrix, current)
    except numpy.linalg.LinAlgError:
        return float("inf")
    ohms = volts[keep.index(index[second])]
    return ohms if numpy.isfinite(ohms) and 0 < ohms < 1e30 else float("inf")


def reduce(text, cell):
    """The cell's subcircuit with sub-ohm resistors joined and shunted megohm resistors left out,
    and the counts of each."""
    header, body, end = subcircuit(text, cell)
    nodes = Nodes(header.split()[2:])
    found = resistors(body)

    shorted = {name for name, a, b, ohms in found if ohms < SHORT_OHMS and nodes.join(a, b)}
    joined = [(name, nodes.find(a), nodes.find(b), ohms) for name, a, b, ohms in found if name not in shorted]
    candidates = [resistor for resistor in joined if resistor[3] >= OPEN_OHMS]
    rest = [resistor for resistor in joined if resistor[3] < OPEN_OHMS]
    opened = {name for name, a, b, ohms in candidates if joining_ohms(rest, a, b) <= OPEN_RATIO * ohms}

    lines = [header]
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            lines.append(line)
            continue
        if words[0] in shorted or words[0] in opened:
            continue
        kind = words[0][0].lower()
        if kind in "rc":
            ends = 3
        elif kind == "x":
            ends = next((number for number, word in enumerate(words) if "=" in word), len(words)) - 1
        else:
            raise ReductionError(f"cannot read the element {line!r}")
        renamed = [nodes.find(word) for word in words[1:ends]]
        if kind == "c" and renamed[0] == renamed[1]:
            continue
        lines.append(" ".join([words[0], *renamed, *words[ends:]]))
    lines.append(end)
    return "\n".join(lines) + "\n", len(shorted), len(opened)


def main(arguments):
    if len(arguments) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    source, cell, output = arguments
    try:
        text, shorted, opened = reduce(Path(source).read_text(), cell)
    except (OSError, ReductionError) as error:
        print(f"reduction: {error}", file=sys.stderr)
        return 1
    title = f"* {cell}, Magic's extraction reduced by hadal_tiles/reduction.py ({shorted} joined, {opened} left out)"
    Path(output).write_text(title + "\n" + text)
    print(f"reduction: {cell}: {shorted} resistors joined, {opened} left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
