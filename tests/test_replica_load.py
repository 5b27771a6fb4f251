import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from hadal_tiles.cells import tcam_cell
from hadal_tiles.cells.replica_load import read_sizes, replica_load
from hadal_tiles.layout import LayoutError, layer, new_layout

NETLIST = Path("build/netlist/replica_load.spice")


@pytest.fixture(scope="module")
def row():
    # The generator keeps the row's layout alive while the tests read its cell
    layout = new_layout()
    yield tcam_cell.build(layout)


@pytest.fixture
def netlist(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make netlists first")
    copy = tmp_path / "replica_load.spice"
    shutil.copy(NETLIST, copy)
    return copy


def edit(path, device, key, value):
    text = path.read_text().replace("\n+", " ")
    text, count = re.subn(rf"(^{device}\b.*?\b{key}=)\S+", rf"\g<1>{value}", text, flags=re.M)
    assert count == 1, f"{device} {key} not found"
    path.write_text(text)


def gates(layout, name):
    """Gate count and finger width of one drawn device strip."""
    cell = layout.cell(name)
    poly = db.Region(cell.begin_shapes_rec(layer(layout, "poly")))
    diffusion = db.Region(cell.begin_shapes_rec(layer(layout, "diff")))
    return (poly & diffusion).count(), diffusion.bbox().height() * layout.dbu


def draw(netlist, row):
    layout = new_layout()
    return layout, replica_load(layout, read_sizes(netlist), row)


def test_schematic_sizes_are_read(netlist):
    sizes = read_sizes(netlist)
    assert sizes["MPRE"].width == pytest.approx(4)
    assert sizes["MLT"].width == pytest.approx(0.84)
    assert (sizes["MLT"].copies, sizes["MLB"].copies) == (18, 18)


def test_precharge_follows_schematic_width(netlist, row):
    layout, _ = draw(netlist, row)
    count, finger = gates(layout, "replica_load_mpre")
    assert count * finger == pytest.approx(4)
    edit(netlist, "XMPRE", "W", "4.6")
    layout, _ = draw(netlist, row)
    count, finger = gates(layout, "replica_load_mpre")
    assert count * finger == pytest.approx(4.6)


@pytest.mark.parametrize("copies", [12, 17])
def test_load_copies_follow_m(netlist, row, copies):
    layout, _ = draw(netlist, row)
    assert gates(layout, "replica_load_mlt") == (18, pytest.approx(0.84))
    edit(netlist, "XMLT", "m", copies)
    layout, _ = draw(netlist, row)
    assert gates(layout, "replica_load_mlt") == (copies, pytest.approx(0.84))
    assert gates(layout, "replica_load_mlb")[0] == 18


def test_every_schematic_port_is_drawn(netlist, row):
    header = re.search(r"^\.subckt\s+replica_load\s+(.*)$", netlist.read_text(), re.M)
    _, drawn = draw(netlist, row)
    assert set(header.group(1).split()) | {"boundary"} == set(drawn.ports)
    for name in ("PRE_N", "VDDML"):
        pad = drawn[name]
        assert pad.layer == "met2" and min(pad.box.width(), pad.box.height()) >= 0.42 - 1e-9


def test_cell_is_pitched_to_the_row(netlist, row):
    _, drawn = draw(netlist, row)
    assert drawn["boundary"].box.height() == pytest.approx(row["boundary"].box.height())
    for name in ("VSS", "VDD", "ML"):
        ours, theirs = drawn[name].box, row[name].box
        assert (ours.bottom, ours.top) == pytest.approx((theirs.bottom, theirs.top))
    assert drawn["ML"].box.left == 0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LayoutError, match="missing"):
        read_sizes(tmp_path / "none.spice")


def test_garbled_width_fails(netlist):
    edit(netlist, "XMLB", "W", "0.84x")
    with pytest.raises(LayoutError, match="cannot read"):
        read_sizes(netlist)


def test_missing_device_fails(netlist):
    text = "\n".join(line for line in netlist.read_text().replace("\n+", " ").splitlines()
                     if not line.startswith("XMLB "))
    netlist.write_text(text)
    with pytest.raises(LayoutError, match="MLB"):
        read_sizes(netlist)


def test_several_fingers_of_a_load_copy_fail(netlist):
    edit(netlist, "XMLT", "nf", "2")
    with pytest.raises(LayoutError, match="nf=2"):
        read_sizes(netlist)
