import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from hadal_tiles.cells.sl_driver import DEVICES, OUTPUT_FINGERS, PORTS, build, read_sizes, sl_driver
from hadal_tiles.cells.tcam_cell import build as build_row
from hadal_tiles.layout import LayoutError, layer, new_layout
from hadal_tiles.technology import LABELS

NETLIST = Path("build/netlist/sl_driver.spice")


@pytest.fixture
def netlist(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make netlists first")
    copy = tmp_path / "sl_driver.spice"
    shutil.copy(NETLIST, copy)
    return copy


# Each test keeps its layouts in variables: klayout frees a layout nobody holds.
@pytest.fixture(scope="module")
def row():
    row_layout = new_layout()
    return row_layout, build_row(row_layout)


def edit(path, device, key, value):
    text = path.read_text()
    text, count = re.subn(rf"(^{device}\b.*?\b{key}=)\S+", rf"\g<1>{value}", text, flags=re.M)
    assert count == 1, f"{device} {key} not found"
    path.write_text(text)


def channels(layout, drawn):
    """Heights of the drawn gate channels: poly over diffusion, one per finger."""
    poly = db.Region(drawn.cell.begin_shapes_rec(layer(layout, "poly")))
    diffusion = db.Region(drawn.cell.begin_shapes_rec(layer(layout, "diff")))
    return [polygon.bbox().height() * layout.dbu for polygon in (poly & diffusion).merged().each()]


def test_schematic_sizes_are_read(netlist):
    sizes = read_sizes(netlist)
    assert sizes["MSOP"].width == pytest.approx(3.5)
    assert sizes["MSON"].width == pytest.approx(1.75)
    assert sizes["MKTN"].width == pytest.approx(0.42)


def test_drawn_widths_follow_schematic(netlist, row):
    layout = new_layout()
    sizes = read_sizes(netlist)
    drawn = sl_driver(layout, sizes, row[1])
    heights = channels(layout, drawn)
    assert len(heights) == len(DEVICES) - len(OUTPUT_FINGERS) + sum(OUTPUT_FINGERS.values())
    assert sum(heights) == pytest.approx(sum(sizes[name].width for name in DEVICES))


def test_layout_follows_schematic_pull_up_width(netlist, row):
    edit(netlist, "XMSOP", "W", "4.2")
    edit(netlist, "XMSBOP", "W", "4.2")
    layout = new_layout()
    heights = channels(layout, sl_driver(layout, read_sizes(netlist), row[1]))
    assert sorted(heights)[-8:] == pytest.approx([1.05] * 8)


def test_layout_follows_schematic_latch_width(netlist, row):
    layout = new_layout()
    before = sum(channels(layout, sl_driver(layout, read_sizes(netlist), row[1])))
    edit(netlist, "XMKTN", "W", "0.6")
    layout = new_layout()
    assert sum(channels(layout, sl_driver(layout, read_sizes(netlist), row[1]))) == pytest.approx(before + 0.18)


def test_every_port_is_drawn_and_labelled(netlist, row):
    layout = new_layout()
    drawn = sl_driver(layout, read_sizes(netlist), row[1])
    assert set(PORTS) <= set(drawn.ports)
    subcircuit = re.search(r"^\.subckt sl_driver (.*)$", netlist.read_text(), re.M)
    assert subcircuit.group(1).split() == PORTS
    for name in PORTS:
        port = drawn[name]
        labels = [shape for shape in drawn.cell.shapes(layout.layer(*LABELS[port.layer])).each()
                  if shape.is_text() and shape.text_string == name]
        assert labels, f"{name} has no label on {port.layer}"
        assert port.box.contains(labels[0].dtext.position()), f"{name}'s label lies outside its port"


def test_floorplan_matches_the_row(netlist, row):
    layout = new_layout()
    drawn = sl_driver(layout, read_sizes(netlist), row[1])
    width = row[1]["boundary"].box.width()
    outline = drawn["boundary"].box
    assert outline.width() == pytest.approx(width)
    assert drawn.cell.dbbox() == outline
    for name in ("VSS", "VDD", "VDDSL", "LE", "LE_N", "SLEN"):
        assert drawn[name].layer == "met1"
        assert (drawn[name].box.left, drawn[name].box.right) == pytest.approx((0, width))
    for name in ("VSS", "VDD", "VDDSL"):
        assert drawn[name].box.height() >= 0.48 - 1e-9
    for name in ("SL", "SLB"):
        line = drawn[name].box
        assert line.width() == pytest.approx(0.3) and line.top == pytest.approx(outline.top)
        assert min(line.center().x, width - line.center().x) >= 0.5
    assert abs(drawn["SL"].center.x - drawn["SLB"].center.x) >= 0.6
    for name in ("KEY", "KMASK"):
        assert drawn[name].layer == "met2"
        assert min(drawn[name].box.width(), drawn[name].box.height()) >= 0.42 - 1e-9
    for name in ("met3", "met4"):
        assert db.Region(drawn.cell.begin_shapes_rec(layer(layout, name))).is_empty()


def test_cells_are_named_after_the_driver():
    layout = new_layout()
    build(layout)
    assert all(cell.name.startswith("sl_driver") for cell in layout.each_cell())


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LayoutError, match="missing"):
        read_sizes(tmp_path / "none.spice")


def test_garbled_width_fails(netlist):
    edit(netlist, "XMSAN1", "W", "1x")
    with pytest.raises(LayoutError, match="cannot read"):
        read_sizes(netlist)


def test_missing_device_fails(netlist):
    text = "\n".join(line for line in netlist.read_text().splitlines() if not line.startswith("XMKFN1 "))
    netlist.write_text(text)
    with pytest.raises(LayoutError, match="MKFN1"):
        read_sizes(netlist)


def test_several_fingers_on_a_latch_device_fail(netlist):
    edit(netlist, "XMKIN", "nf", "2")
    with pytest.raises(LayoutError, match="nf=2"):
        read_sizes(netlist)


def test_devices_too_wide_for_the_pitch_fail(netlist, row):
    for device in ("XMXP1", "XMBP1", "XMKIP", "XMMIP"):
        edit(netlist, device, "W", "1.2")
    with pytest.raises(LayoutError, match="column pitch"):
        sl_driver(new_layout(), read_sizes(netlist), row[1])


def test_no_driver_subcircuit_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(LayoutError, match="no sl_driver"):
        read_sizes(path)


def test_replica_driver_enables_stop_short_of_the_left_edge(netlist, row):
    sizes = read_sizes(netlist)
    plain_layout, replica_layout = new_layout(), new_layout()
    plain = sl_driver(plain_layout, sizes, row[1])
    replica = sl_driver(replica_layout, sizes, row[1], "replica_driver", 0.14)
    assert replica.cell.name == "replica_driver"
    for name in ("LE", "LE_N"):
        assert plain[name].box.left == 0
        assert replica[name].box.left == pytest.approx(0.14)
        assert replica[name].box.right == plain[name].box.right
    for name in ("VDD", "VSS", "VDDSL", "SLEN"):
        assert replica[name].box == plain[name].box
