import re
import shutil
from pathlib import Path

import pytest

from hadal_tiles.cells import tcam_cell
from hadal_tiles.cells.ml_sense import BUS_WIDTH, BUSES, ml_sense, read_sizes
from hadal_tiles.layout import LayoutError, new_layout

NETLIST = Path("build/netlist/ml_sense.spice")
PORTS = "ML PRE_N WIN WIN_N MATCH VDDML VDD VSS".split()


@pytest.fixture
def netlist(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make netlists first")
    copy = tmp_path / "ml_sense.spice"
    shutil.copy(NETLIST, copy)
    return copy


def edit(path, device, key, value):
    text = path.read_text()
    pattern = rf"(^{device}\b.*?\b{key}=)\S+"
    text, count = re.subn(pattern, rf"\g<1>{value}", text, flags=re.M)
    assert count == 1, f"{device} {key} not found"
    path.write_text(text)


def diffusion_height(layout, name):
    return layout.cell(name).dbbox_per_layer(layout.layer(65, 20)).height()


def draw(netlist):
    layout = new_layout()
    row = tcam_cell.build(layout)
    return layout, row, ml_sense(layout, read_sizes(netlist), row)


def test_schematic_sizes_are_read(netlist):
    sizes = read_sizes(netlist)
    assert sizes["MPRE"].width == pytest.approx(3)
    assert sizes["MSP"].width == pytest.approx(2)
    assert sizes["MON"].width == pytest.approx(1)
    assert sizes["MFN1"].length == pytest.approx(0.15)


def test_layout_follows_schematic_widths(netlist):
    layout, _, _ = draw(netlist)
    assert diffusion_height(layout, "ml_sense_precharge") == pytest.approx(1.5)
    assert diffusion_height(layout, "ml_sense_n_strip") == pytest.approx(1.0)
    edit(netlist, "XMPRE", "W", "3.3")
    edit(netlist, "XMON", "W", "0.8")
    layout, _, _ = draw(netlist)
    assert diffusion_height(layout, "ml_sense_precharge") == pytest.approx(1.65)
    assert diffusion_height(layout, "ml_sense_n_strip") == pytest.approx(0.8)


def test_ports_follow_the_row(netlist):
    _, row_cell, drawn = draw(netlist)
    assert set(PORTS) <= set(drawn.ports)
    height = row_cell["boundary"].box.height()
    width = drawn["boundary"].box.width()
    assert drawn["boundary"].box.height() == pytest.approx(height)
    for rail in ("VDD", "VSS"):
        assert drawn[rail].box.bottom == pytest.approx(row_cell[rail].box.bottom)
        assert drawn[rail].box.top == pytest.approx(row_cell[rail].box.top)
        assert drawn[rail].box.width() == pytest.approx(width)
    matchline = drawn["ML"]
    assert matchline.layer == "met3" and matchline.box.left == 0
    assert (matchline.box.bottom, matchline.box.top) == pytest.approx(
        (row_cell["ML"].box.bottom, row_cell["ML"].box.top))
    for name, x in BUSES.items():
        bus = drawn[name].box
        assert drawn[name].layer == "met2"
        assert bus.center().x == pytest.approx(x) and bus.width() == pytest.approx(BUS_WIDTH)
        assert (bus.bottom, bus.top) == pytest.approx((0, height))
    pad = drawn["MATCH"].box
    assert drawn["MATCH"].layer == "met2" and min(pad.width(), pad.height()) >= 0.42 - 1e-9


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LayoutError, match="missing"):
        read_sizes(tmp_path / "none.spice")


def test_garbled_width_fails(netlist):
    edit(netlist, "XMSN", "W", "0.4x2")
    with pytest.raises(LayoutError, match="cannot read"):
        read_sizes(netlist)


def test_missing_device_fails(netlist):
    text = "\n".join(line for line in netlist.read_text().splitlines() if not line.startswith("XMFN1 "))
    netlist.write_text(text)
    with pytest.raises(LayoutError, match="MFN1"):
        read_sizes(netlist)


def test_several_fingers_fail(netlist):
    edit(netlist, "XMON", "nf", "2")
    with pytest.raises(LayoutError, match="nf=2"):
        read_sizes(netlist)


def test_no_cell_subcircuit_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(LayoutError, match="no ml_sense"):
        read_sizes(path)


def test_too_narrow_precharge_fails(netlist):
    edit(netlist, "XMPRE", "W", "2")
    with pytest.raises(LayoutError, match="MPRE"):
        draw(netlist)
