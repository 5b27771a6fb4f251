import itertools
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from hadal_tiles.cells.control import build, read_sizes
from hadal_tiles.layout import LayoutError, layer, new_layout

NETLIST = Path("build/netlist/control.spice")


@pytest.fixture
def netlists(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make netlists first")
    shutil.copy(NETLIST, tmp_path)
    return tmp_path


def edit(path, device, key, value):
    text = path.read_text()
    text, count = re.subn(rf"(^{device}\b.*?\b{key}=)\S+", rf"\g<1>{value}", text, flags=re.M)
    assert count == 1, f"{device} {key} not found"
    path.write_text(text)


def drawn_width(layout, device):
    """Total gate width of one device: its finger width times its fingers."""
    cell = layout.cell(f"control_{device}")
    diffusion = cell.dbbox_per_layer(layer(layout, "diff"))
    gates = db.Region(cell.begin_shapes_rec(layer(layout, "poly"))) & db.Region(
        cell.begin_shapes_rec(layer(layout, "diff")))
    return diffusion.height() * gates.count()


def schematic_ports():
    line = next(line for line in NETLIST.read_text().splitlines() if line.startswith(".subckt control "))
    return line.split()[2:]


def test_layout_follows_schematic_widths(netlists):
    layout = new_layout()
    build(layout, netlists)
    assert drawn_width(layout, "MENP") == pytest.approx(12, rel=0.01)
    assert drawn_width(layout, "MENN") == pytest.approx(6, rel=0.01)

    edit(netlists / "control.spice", "XMENP", "W", "8")
    edit(netlists / "control.spice", "XMENN", "W", "4.5")
    layout = new_layout()
    build(layout, netlists)
    assert drawn_width(layout, "MENP") == pytest.approx(8, rel=0.01)
    assert drawn_width(layout, "MENN") == pytest.approx(4.5, rel=0.01)


def test_every_port_is_a_pad_on_its_side():
    drawn = build(new_layout())
    outline = drawn["boundary"].box
    sides = {"CLK": "bottom", "SE": "bottom", "SLEN": "left", "LE": "left", "LE_N": "left",
             "PRE_N": "top", "WIN": "top", "WIN_N": "top", "SAE": "top", "RML": "top", "RSL": "top",
             "VDD": "top", "VSS": "top", "VDD_BOTTOM": "bottom", "VSS_BOTTOM": "bottom"}
    assert set(schematic_ports()) <= set(drawn.ports)
    for name, side in sides.items():
        pad = drawn[name]
        least = 1.0 if name.startswith(("VDD", "VSS")) else 0.42
        assert pad.layer == "met2"
        assert min(pad.box.width(), pad.box.height()) >= least - 1e-9, name
        edge = {"bottom": pad.box.bottom == 0, "top": pad.box.top == outline.top, "left": pad.box.left == 0}
        assert edge[side], f"{name} is not on the {side} side"
    for one, other in itertools.combinations(sides, 2):
        assert drawn[one].center.distance(drawn[other].center) >= 1.0 - 1e-9, (one, other)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LayoutError, match="missing"):
        build(new_layout(), tmp_path)


def test_garbled_width_fails(netlists):
    edit(netlists / "control.spice", "XMAP3", "W", "3x")
    with pytest.raises(LayoutError, match="cannot read"):
        read_sizes(netlists / "control.spice")


def test_missing_device_fails(netlists):
    path = netlists / "control.spice"
    text = re.sub(r"^XMSAN .*\n(\+.*\n)*", "", path.read_text(), flags=re.M)
    path.write_text(text)
    with pytest.raises(LayoutError, match="MSAN"):
        build(new_layout(), netlists)
