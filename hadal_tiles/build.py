"""Write the GDS of every drawn cell: python3 -m hadal_tiles.build OUTPUT_FOLDER [CELL ...]"""

import sys
from functools import partial
from pathlib import Path

from hadal_tiles import testcells
from hadal_tiles.cells.tcam_cell import read_sizes, tcam_cell
from hadal_tiles.layout import new_layout

NETLISTS = Path("build/netlist")

CELLS = {
    "nfet4_test": partial(testcells.mos_test, type="nfet"),
    "pfet4_test": partial(testcells.mos_test, type="pfet"),
    "via_stack_test": testcells.via_stack_test,
    "tcam_cell": lambda layout: tcam_cell(layout, read_sizes(NETLISTS / "tcam_cell.spice")),
}


def write(name, folder):
    layout = new_layout()
    cell = CELLS[name](layout)
    if cell.name != name:
        raise RuntimeError(f"generator for {name} drew a cell named {cell.name}")
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def main(arguments):
    if not arguments:
        raise SystemExit(__doc__)
    folder, names = arguments[0], arguments[1:] or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise SystemExit(f"unknown cell: {', '.join(unknown)}")
    for name in names:
        print(write(name, folder))


if __name__ == "__main__":
    main(sys.argv[1:])
