import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
specification = importlib.util.spec_from_file_location("compare_width", ROOT / "benches" / "compare_width.py")
compare_width = importlib.util.module_from_spec(specification)
specification.loader.exec_module(compare_width)

NETLIST = """.subckt tcam_cell ML SL SLB WL BLX BLXB BLY BLYB VDD VSS
XMXA BLX WL X VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMCX ML X NX VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMCSLB NX SLB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMCY ML Y NY VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMCSL NY SL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
.ends
"""


def test_sized_changes_only_the_compare_devices():
    text = compare_width.sized(NETLIST, 0.6, 0.3, "narrow")
    assert text.startswith(".subckt narrow ")
    assert text.count("L=0.3 W=0.6") == 4
    assert "XMXA BLX WL X VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42" in text


def test_sized_fails_when_a_compare_device_is_missing():
    with pytest.raises(RuntimeError, match="only"):
        compare_width.sized(NETLIST.replace("XMCSL ", "XMOTHER "), 0.6, 0.15, "cell")


def test_sized_fails_on_a_device_already_resized():
    with pytest.raises(RuntimeError, match="only"):
        compare_width.sized(NETLIST.replace("L=0.15 W=0.84 nf=1\nXMCY", "L=0.15 W=1.2 nf=1\nXMCY"), 0.6, 0.15, "cell")


def test_sized_fails_without_the_cell_subcircuit():
    with pytest.raises(RuntimeError, match="subckt"):
        compare_width.sized(NETLIST.replace(".subckt tcam_cell", ".subckt other"), 0.6, 0.15, "cell")
