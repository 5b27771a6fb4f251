"""Layouts of the array's dummy and replica cells, drawn as variants of the ternary cell.

Both have the ternary cell's devices, outline, rails and lines, so that they stand in
the array in its place. Each reads its own schematic's sizes.
"""

from hadal_tiles.cells.tcam_cell import read_sizes, tcam_cell


def build_dummy_cell(layout, netlists="build/netlist"):
    return tcam_cell(layout, read_sizes(f"{netlists}/dummy_cell.spice", "dummy_cell"), variant="dummy_cell")


def build_replica_cell(layout, netlists="build/netlist"):
    return tcam_cell(layout, read_sizes(f"{netlists}/replica_cell.spice", "replica_cell"), variant="replica_cell")
