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


def test_every_patch_says_it_is_a_deliberate_test_bug():
    patches = sorted(FAULTS.glob("*.patch"))
    assert len(patches) >= 2
    for patch in patches:
        first = patch.read_text().splitlines()[0]
        assert first.lower().startswith("deliberate test bug"), patch.name


def test_weak_stack_is_one_eighth_of_the_drawn_ratio(tmp_path):
    drawn = read_sizes(netlist_copy(copy_of_schematics(tmp_path / "drawn"), "tcam_cell"))
    weak = read_sizes(netlist_copy(copy_of_schematics(tmp_path / "weak", "weak_compare_stack.patch"), "tcam_cell"))
    for device in ("MCX", "MCSLB"):
        ratio = (weak[device].width / weak[device].length) / (drawn[device].width / drawn[device].length)
        assert ratio == pytest.approx(1 / 8), device
        assert weak[device].width == pytest.approx(0.42), f"{device} is not at the smallest modelled width"
    for device in set(drawn) - {"MCX", "MCSLB"}:
        assert weak[device] == drawn[device], device


def test_replica_fault_gives_the_replica_driver_controls_enables(tmp_path):
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    shutil.copytree(ROOT / "hadal_tiles", tmp_path / "hadal_tiles")
    done = subprocess.run(["patch", "-p1", "-i", str(FAULTS / "replica_latches_clocked.patch")], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    (tmp_path / "out").mkdir()
    subprocess.run(["python3", "xschem/array_netlist.py", "out"], cwd=tmp_path, check=True, capture_output=True)
    for name in ("tcam_slice", "tcam16x16"):
        line = next(line for line in (tmp_path / "out" / f"{name}.spice").read_text().splitlines()
                    if line.startswith("xdriver_replica "))
        assert line.split()[3:5] == ["LE", "LE_N"]
    tiler = (tmp_path / "hadal_tiles" / "tiler.py").read_text()
    assert 'leaves["replica_driver"' not in tiler
