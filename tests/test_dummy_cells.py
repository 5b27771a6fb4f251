import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from hadal_tiles.cells.dummy_cells import build_dummy_cell, build_replica_cell
from hadal_tiles.cells.tcam_cell import build
from hadal_tiles.layout import LayoutError, layer, new_layout

NETLISTS = Path("build/netlist")
BUILDERS = {"dummy_cell": build_dummy_cell, "replica_cell": build_replica_cell}


@pytest.fixture
def netlists(tmp_path):
    for name in BUILDERS:
        if not (NETLISTS / f"{name}.spice").is_file():
            pytest.fail(f"{NETLISTS / name}.spice is missing; run make netlists first")
        shutil.copy(NETLISTS / f"{name}.spice", tmp_path)
    return tmp_path


def edit(path, device, key, value):
    text = path.read_text()
    text, count = re.subn(rf"(^{device}\b.*?\b{key}=)\S+", rf"\g<1>{value}", text, flags=re.M)
    assert count == 1, f"{device} {key} not found"
    path.write_text(text)


def compare_width(layout, name):
    return layout.cell(f"{name}_compare").dbbox_per_layer(layer(layout, "diff")).height()


def gate_net_metal(drawn, device):
    """The met1 that a compare device's gate reaches through poly, li1 and their contacts.

    The compare strip's gates are SLB, X, Y and SL from left to right.
    """
    cell = drawn.cell
    layout = cell.layout()
    regions = {name: db.Region(cell.begin_shapes_rec(layer(layout, name))).merged()
               for name in ("poly", "licon", "li1", "mcon", "met1")}
    strip = db.Region()
    shapes = cell.begin_shapes_rec(layer(layout, "poly"))
    while not shapes.at_end():
        if shapes.cell().name == f"{cell.name}_compare":
            strip.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    gates = sorted(strip.merged().each(), key=lambda polygon: polygon.bbox().center().x)
    assert len(gates) == 4
    gate = db.Region(gates[{"x": 1, "y": 2}[device]])
    net = {"poly": regions["poly"].interacting(gate)}
    for name in ("licon", "li1", "mcon", "met1"):
        net[name] = db.Region()
    while True:
        size = sum(region.count() for region in net.values())
        net["licon"] = regions["licon"].interacting(net["poly"]) + regions["licon"].interacting(net["li1"])
        net["li1"] = regions["li1"].interacting(net["licon"]) + regions["li1"].interacting(net["mcon"])
        net["mcon"] = regions["mcon"].interacting(net["li1"]) + regions["mcon"].interacting(net["met1"])
        net["met1"] = regions["met1"].interacting(net["mcon"])
        if sum(region.count() for region in net.values()) == size:
            return net["met1"]


def reaches(metal, port):
    point = port.box.center()
    return not metal.interacting(db.Region(db.Box(round(point.x * 1000), round(point.y * 1000),
                                                  round(point.x * 1000) + 1, round(point.y * 1000) + 1))).is_empty()


@pytest.mark.parametrize("name", BUILDERS)
def test_layout_follows_schematic_compare_width(netlists, name):
    layout = new_layout()
    BUILDERS[name](layout, netlists)
    assert compare_width(layout, name) == pytest.approx(0.84)
    for device in ("XMCX", "XMCSLB", "XMCY", "XMCSL"):
        edit(netlists / f"{name}.spice", device, "W", "1.68")
    layout = new_layout()
    BUILDERS[name](layout, netlists)
    assert compare_width(layout, name) == pytest.approx(1.68)


@pytest.mark.parametrize("name", BUILDERS)
def test_ports_match_schematic_and_ternary_cell(name):
    text = (NETLISTS / f"{name}.spice").read_text()
    ports = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M).group(1).split()
    layout = new_layout()
    drawn = BUILDERS[name](layout)
    assert drawn.cell.name == name
    assert set(ports) <= set(drawn.ports)
    assert drawn.ports == build(new_layout()).ports


def test_replica_ties_x_stack_on():
    layout = new_layout()
    for drawn, x_rail in ((build_dummy_cell(layout), "VSS"), (build_replica_cell(layout), "VDD")):
        metal = gate_net_metal(drawn, "x")
        assert reaches(metal, drawn.ports[x_rail])
        assert not reaches(metal, drawn.ports["VDD" if x_rail == "VSS" else "VSS"])
        metal = gate_net_metal(drawn, "y")
        assert reaches(metal, drawn.ports["VSS"]) and not reaches(metal, drawn.ports["VDD"])


@pytest.mark.parametrize("name", BUILDERS)
def test_missing_netlist_fails(tmp_path, name):
    with pytest.raises(LayoutError, match="missing"):
        BUILDERS[name](new_layout(), tmp_path)


@pytest.mark.parametrize("name", BUILDERS)
def test_other_cells_netlist_fails(tmp_path, name):
    shutil.copy(NETLISTS / "tcam_cell.spice", tmp_path / f"{name}.spice")
    with pytest.raises(LayoutError, match=f"no {name} subcircuit"):
        BUILDERS[name](new_layout(), tmp_path)
