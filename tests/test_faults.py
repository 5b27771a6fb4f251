import os
import shutil
import subprocess
from pathlib import Path

import pytest

from hadal_tiles.cells.tcam_cell import read_sizes

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"


def netlist_copy(folder, cell):
    """The schematic netlist of a cell in a copy of xschem/, written as make writes it."""
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "--tcl", "set top_is_subckt 1",
                    "--rcfile", str(XSCHEMRC), "-o", str(folder / "netlist"), "-N", f"{cell}.spice",
                    str(folder / "xschem" / f"{cell}.sch")], check=True, capture_output=True, timeout=120)
    path = folder / "netlist" / f"{cell}.spice"
    assert path.is_file(), f"xschem wrote no netlist of {cell}"
    return path


def copy_of_schematics(folder, patch=None):
    shutil.copytree(ROOT / "xschem", folder / "xschem")
    if patch:
        done = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return folder


def test_patch_says_it_is_a_deliberate_test_bug():
    first = (FAULTS / "weak_compare_stack.patch").read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug")


def test_weak_stack_is_one_eighth_of_the_drawn_ratio(tmp_path):
    drawn = read_sizes(netlist_copy(copy_of_schematics(tmp_path / "drawn"), "tcam_cell"))
    weak = read_sizes(netlist_copy(copy_of_schematics(tmp_path / "weak", "weak_compare_stack.patch"), "tcam_cell"))
    for device in ("MCX", "MCSLB"):
        ratio = (weak[device].width / weak[device].length) / (drawn[device].width / drawn[device].length)
        assert ratio == pytest.approx(1 / 8), device
        assert weak[device].width == pytest.approx(0.42), f"{device} is not at the smallest modelled width"
    for device in set(drawn) - {"MCX", "MCSLB"}:
        assert weak[device] == drawn[device], device
