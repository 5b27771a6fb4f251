import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from hadal_tiles.layout import LayoutError, layer, new_layout
from hadal_tiles.technology import LABELS
from hadal_tiles.tiler import tcam_array

NETLISTS = Path("build/netlist")
ROOT = Path(__file__).resolve().parents[1]
specification = importlib.util.spec_from_file_location("array_netlist", ROOT / "xschem" / "array_netlist.py")
array_netlist = importlib.util.module_from_spec(specification)
specification.loader.exec_module(array_netlist)


@pytest.fixture(scope="module")
def netlists():
    if not (NETLISTS / "tcam_cell.spice").is_file():
        pytest.fail(f"{NETLISTS} has no leaf netlists; run make netlists first")
    return str(NETLISTS)


def schematic_ports(words, bits):
    return array_netlist.ports(words, bits, ["VDD", "VSS"], array_netlist.bus("ML", words) + ["RML", "SAE"])


def labels(cell):
    found = {}
    layout = cell.layout()
    for metal, (number, datatype) in LABELS.items():
        for shape in cell.shapes(layout.layer(number, datatype)).each():
            if shape.is_text():
                found.setdefault(shape.text_string, set()).add(metal)
    return found


@pytest.mark.parametrize("words, bits", [(2, 16), (2, 2), (4, 3)])
def test_every_schematic_port_is_labelled_once_in_the_top_cell(netlists, words, bits):
    layout = new_layout()
    drawn = tcam_array(layout, "array", words, bits, netlists)
    found = labels(drawn.cell)
    assert sorted(found) == sorted(schematic_ports(words, bits))
    assert all(len(metals) == 1 for metals in found.values())


def test_rows_alternate_in_mirror_and_share_their_rails(netlists):
    layout = new_layout()
    drawn = tcam_array(layout, "array", 4, 2, netlists)
    placements = set()
    for instance in drawn.cell.each_inst():
        if instance.cell.name == "tcam_cell":
            transform = instance.dcplx_trans
            placements.add((round(transform.disp.y, 3), transform.is_mirror()))
    pitch = layout.cell("tcam_cell").dbbox().height()
    bottom = min(y for y, _ in placements)

    # A mirrored row is placed by its top edge, so rows 1 and 2 meet at their VSS rails
    expected = {(bottom, False), (round(bottom + 2 * pitch, 3), True), (round(bottom + 2 * pitch, 3), False),
                (round(bottom + 4 * pitch, 3), True)}
    assert placements == expected


def test_searchline_pairs_are_drawn_by_the_differential_route(netlists):
    layout = new_layout()
    tcam_array(layout, "array", 2, 3, netlists)
    routes = [cell.name for cell in layout.each_cell() if "searchlines" in cell.name]
    assert len(routes) == 4


@pytest.mark.parametrize("words, bits", [(3, 16), (1, 16), (0, 16), (2, 0)])
def test_counts_the_tiler_cannot_draw_raise(netlists, words, bits):
    with pytest.raises(LayoutError):
        tcam_array(new_layout(), "array", words, bits, netlists)


def test_no_cell_name_keeps_a_dollar_sign(netlists):
    layout = new_layout()
    tcam_array(layout, "array", 2, 2, netlists)
    assert not [cell.name for cell in layout.each_cell() if "$" in cell.name]


def test_a_missing_leaf_netlist_fails(tmp_path):
    with pytest.raises((FileNotFoundError, OSError, ValueError)):
        tcam_array(new_layout(), "array", 2, 2, str(tmp_path))


def met1_point(cell, text):
    """The point of a met1 label in a cell's own coordinates."""
    layout = cell.layout()
    for shape in cell.shapes(layout.layer(*LABELS["met1"])).each():
        if shape.is_text() and shape.text_string == text:
            return shape.dtext.position()
    raise AssertionError(f"{cell.name} has no met1 label {text}")


def net_at(region, point):
    """The merged met1 polygon under a point."""
    spot = db.Region(db.DBox(point.x - 0.001, point.y - 0.001, point.x + 0.001, point.y + 0.001).to_itype(0.001))
    found = region.interacting(spot)
    assert found.count() == 1
    return found


def test_replica_driver_enables_join_vdd_and_not_column_0s(netlists):
    layout = new_layout()
    drawn = tcam_array(layout, "array", 2, 2, netlists)
    met1 = db.Region(drawn.cell.begin_shapes_rec(layer(layout, "met1"))).merged()
    points = {}
    for instance in drawn.cell.each_inst():
        if instance.cell.name in ("replica_driver", "sl_driver"):
            for text in ("LE", "LE_N", "VDD"):
                points.setdefault((instance.cell.name, text), []).append(
                    instance.dcplx_trans * met1_point(instance.cell, text))
    (enable,), (enable_n,), (supply,) = (points[("replica_driver", text)] for text in ("LE", "LE_N", "VDD"))
    tie = net_at(met1, enable)
    for point in (enable_n, supply):
        assert (tie ^ net_at(met1, point)).is_empty()
    for point in points[("sl_driver", "LE")] + points[("sl_driver", "LE_N")]:
        assert not tie.interacting(net_at(met1, point)).count()
