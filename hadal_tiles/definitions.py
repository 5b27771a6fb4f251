"""Which definition of each laid-out cell a bench really simulates.

    python3 -m hadal_tiles.definitions CONFIG OUT BENCH [CELL ...]

Sign-off writes a bench's cells into OUT/spec/BENCH/<corner>/cells.spice, each
laid-out cell that the deck instantiates as its extraction, then the schematics
of the cells without layout with all the subcircuits they call. ngspice keeps
the first definition of a subcircuit and ignores a later one, so a laid-out
cell is simulated from its extraction only when that comes first. Without a
CELL, every laid-out cell of the configuration is checked.
"""

import re
import sys
import tomllib
from pathlib import Path

_START = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
_END = re.compile(r"^\s*\.ends\b", re.I)


class DefinitionError(RuntimeError):
    """A netlist that is missing or cannot be read as a list of subcircuits."""


def definitions(text):
    """Every subcircuit of a netlist in the order written, as (name in lower case, its lines without trailing blanks)."""
    found, name, lines = [], None, []
    for number, line in enumerate(text.splitlines(), 1):
        start = _START.match(line)
        if start and name is not None:
            raise DefinitionError(f"line {number}: .subckt {start[1]} inside .subckt {name}")
        if start:
            name, lines = start[1].lower(), []
        if name is not None:
            lines.append(line.rstrip())
        if _END.match(line):
            if name is None:
                raise DefinitionError(f"line {number}: .ends outside any .subckt")
            found.append((name, tuple(lines)))
            name = None
    if name is not None:
        raise DefinitionError(f".subckt {name} has no .ends")
    return found


def first_definitions(text):
    """The definition that ngspice simulates for each subcircuit, the first one written."""
    first = {}
    for name, lines in definitions(text):
        first.setdefault(name, lines)
    return first


def read(path):
    path = Path(path)
    if not path.is_file():
        raise DefinitionError(f"{path} is missing")
    return path.read_text()


def extraction(path, cell):
    """The cell's own subcircuit in an extracted netlist."""
    own = [lines for name, lines in definitions(read(path)) if name == cell.lower()]
    if len(own) != 1:
        raise DefinitionError(f"{path} holds {len(own)} definitions of {cell}, not one")
    return own[0]


def problems(cells_text, extracted):
    """Each laid-out cell whose first definition in a bench's cells is not its extraction."""
    first = first_definitions(cells_text)
    found = []
    for cell, lines in extracted.items():
        if cell.lower() not in first:
            found.append(f"{cell} is not defined")
        elif first[cell.lower()] != lines:
            found.append(f"{cell} is simulated from another definition than its extraction")
    return found


def laid_out(config):
    """The cells of a sign-off configuration that have a layout."""
    cells = tomllib.loads(read(config)).get("cell", [])
    return [cell["name"] for cell in cells if cell.get("layout", None) != ""]


def check(config, out, bench, cells=()):
    """Problems in every corner's cells of a bench, after the number of corners read."""
    out = Path(out)
    known = laid_out(config)
    if not known:
        raise DefinitionError(f"{config} has no laid-out cell")
    unknown = sorted(set(cells) - set(known))
    if unknown:
        raise DefinitionError(f"{', '.join(unknown)} has no layout in {config}")
    extracted = {cell: extraction(out / "netlists" / f"{cell}.spice", cell) for cell in cells or known}
    files = sorted((out / "spec" / bench).glob("*/cells.spice"))
    if not files:
        raise DefinitionError(f"{out / 'spec' / bench} holds no cells.spice; sign-off has not run the bench")
    found = []
    for path in files:
        found += [f"{path.parent.name}: {problem}" for problem in problems(read(path), extracted)]
    return len(files), sorted(extracted), found


def main(arguments):
    if len(arguments) < 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    config, out, bench, *chosen = arguments
    try:
        corners, cells, found = check(config, out, bench, chosen)
    except (DefinitionError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"definitions: {error}", file=sys.stderr)
        return 1
    for problem in found:
        print(f"definitions: {bench} {problem}")
    if found:
        return 1
    print(f"definitions: {bench} simulates {', '.join(cells)} from their extraction, corners read: {corners}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
