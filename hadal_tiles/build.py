"""Write the GDS of every drawn cell: python3 -m hadal_tiles.build OUTPUT_FOLDER [CELL ...]"""

import importlib
import sys
from pathlib import Path

from hadal_tiles.layout import Drawn, new_layout

# Each cell's generator, as module:function. It takes the layout, reads any sizes it
# needs from build/netlist, and returns the cell or a Drawn.
CELLS = {
    "nfet4_test": "hadal_tiles.testcells:nfet4_test",
    "pfet4_test": "hadal_tiles.testcells:pfet4_test",
    "via_stack_test": "hadal_tiles.testcells:via_stack_test",
    "shielded_wire_test": "hadal_tiles.testcells:shielded_wire_test",
    "differential_route_test": "hadal_tiles.testcells:differential_route_test",
    "tcam_cell": "hadal_tiles.cells.tcam_cell:build",
    "dummy_cell": "hadal_tiles.cells.dummy_cells:build_dummy_cell",
    "replica_cell": "hadal_tiles.cells.dummy_cells:build_replica_cell",
    "replica_load": "hadal_tiles.cells.replica_load:build",
    "ml_sense": "hadal_tiles.cells.ml_sense:build",
    "sl_driver": "hadal_tiles.cells.sl_driver:build",
    "replica_driver": "hadal_tiles.cells.sl_driver:build_replica",
    "control": "hadal_tiles.cells.control:build",
    "tcam_slice": "hadal_tiles.tiler:build_slice",
}


def generator(name):
    module, function = CELLS[name].split(":")
    return getattr(importlib.import_module(module), function)


def write(name, folder):
    layout = new_layout()
    drawn = generator(name)(layout)
    cell = drawn.cell if isinstance(drawn, Drawn) else drawn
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
