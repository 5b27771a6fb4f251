import re
import shutil
from pathlib import Path

import pytest

from hadal_tiles.cells.tcam_cell import read_sizes, tcam_cell
from hadal_tiles.layout import LayoutError, new_layout

NETLIST = Path("build/netlist/tcam_cell.spice")


@pytest.fixture
def netlist(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make netlists first")
    copy = tmp_path / "tcam_cell.spice"
    shutil.copy(NETLIST, copy)
    return copy


def edit(path, device, key, value):
    text = path.read_text()
    pattern = rf"(^{device}\b.*?\b{key}=)\S+"
    text, count = re.subn(pattern, rf"\g<1>{value}", text, flags=re.M)
    assert count == 1, f"{device} {key} not found"
    path.write_text(text)


def compare_width(layout, cell):
    strip = layout.cell("tcam_cell_compare")
    return strip.dbbox_per_layer(layout.layer(65, 20)).height()


def test_schematic_sizes_are_read(netlist):
    sizes = read_sizes(netlist)
    assert sizes["MCX"].width == pytest.approx(0.84)
    assert sizes["MXN"].width == pytest.approx(0.64)
    assert sizes["MXP"].length == pytest.approx(0.15)


@pytest.mark.parametrize("width", [0.6, 1.68])
def test_layout_follows_schematic_compare_width(netlist, width):
    layout = new_layout()
    assert compare_width(layout, tcam_cell(layout, read_sizes(netlist))) == pytest.approx(0.84)
    for device in ("XMCX", "XMCSLB", "XMCY", "XMCSL"):
        edit(netlist, device, "W", f"{width:g}")
    layout = new_layout()
    assert compare_width(layout, tcam_cell(layout, read_sizes(netlist))) == pytest.approx(width)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LayoutError, match="missing"):
        read_sizes(tmp_path / "none.spice")


def test_garbled_width_fails(netlist):
    edit(netlist, "XMXA", "W", "0.4x2")
    with pytest.raises(LayoutError, match="cannot read"):
        read_sizes(netlist)


def test_missing_device_fails(netlist):
    text = "\n".join(line for line in netlist.read_text().splitlines() if not line.startswith("XMCSL "))
    netlist.write_text(text)
    with pytest.raises(LayoutError, match="MCSL"):
        read_sizes(netlist)


def test_several_fingers_fail(netlist):
    edit(netlist, "XMCX", "nf", "2")
    with pytest.raises(LayoutError, match="nf=2"):
        read_sizes(netlist)


def test_no_cell_subcircuit_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(LayoutError, match="no tcam_cell"):
        read_sizes(path)
