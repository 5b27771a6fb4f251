import klayout.db as db
import pytest

from hadal_tiles.layout import LayoutError, layer, new_layout
from hadal_tiles.primitives import differential_route, mos, shielded_wire, tap, via_array


# Each test keeps its layout in a variable: klayout frees a layout nobody holds.
def shapes(layout, drawn, name):
    region = db.Region(drawn.cell.begin_shapes_rec(layer(layout, name)))
    return [polygon.bbox() for polygon in region.each()]


def test_mos_at_minimum_width_draws():
    drawn = mos(new_layout(), "nfet", width=0.42)
    assert drawn["diff"].box.height() == pytest.approx(0.42)


def test_mos_just_below_minimum_width_fails():
    with pytest.raises(LayoutError, match="below the kit's minimum of 0.42"):
        mos(new_layout(), "nfet", width=0.415)


def test_mos_zero_fingers_fails():
    with pytest.raises(LayoutError, match="fingers"):
        mos(new_layout(), "pfet", fingers=0)


def test_mos_unknown_type_fails():
    with pytest.raises(LayoutError, match="unknown MOS type"):
        mos(new_layout(), "jfet")


def test_mos_off_grid_width_fails():
    with pytest.raises(LayoutError, match="grid"):
        mos(new_layout(), "nfet", width=0.4213)


def test_mos_unknown_gate_contact_side_fails():
    with pytest.raises(LayoutError, match="gate_contacts"):
        mos(new_layout(), "nfet", gate_contacts="left")


def test_four_fingers_have_five_columns_and_four_gates():
    layout = new_layout()
    drawn = mos(layout, "nfet", width=0.84, fingers=4, gate_contacts="both")
    columns = [name for name in drawn.ports if name.startswith("sd")]
    gates = [name for name in drawn.ports if name.startswith("gate") and name[4:].isdigit()]
    assert len(columns) == 5 and len(gates) == 4
    assert {"gate_top", "gate_bottom"} <= set(drawn.ports)

    # Two contacts in each column of an 0.84 um finger
    assert len(shapes(layout, drawn, "licon")) == 5 * 2 + 2 * 4


def test_pfet_well_meets_minimum_width():
    layout = new_layout()
    well = shapes(layout, mos(layout, "pfet", width=0.42), "nwell")[0]
    assert min(well.width(), well.height()) * 0.001 >= 0.84 - 1e-9


def test_via_stack_has_every_cut_and_plate():
    layout = new_layout()
    drawn = via_array(layout, "met1", "met4", rows=2, columns=2)
    for cut in ("via", "via2", "via3"):
        assert len(shapes(layout, drawn, cut)) == 4
    assert set(drawn.ports) == {"met1", "met2", "met3", "met4"}


def test_via_unknown_layer_fails():
    with pytest.raises(LayoutError, match="unknown layer"):
        via_array(new_layout(), "met1", "met9")


def test_via_upside_down_fails():
    with pytest.raises(LayoutError, match="must lie above"):
        via_array(new_layout(), "met3", "met1")


def test_via_zero_rows_fails():
    with pytest.raises(LayoutError, match="rows and columns"):
        via_array(new_layout(), "met1", "met2", rows=0)


def test_small_plate_grows_to_minimum_area():
    plate = via_array(new_layout(), "li1", "met1")["li1"].box
    assert plate.width() * plate.height() >= 0.0561 - 1e-9
    assert plate.width() == pytest.approx(0.17)


def test_tap_too_short_fails():
    with pytest.raises(LayoutError, match="too short"):
        tap(new_layout(), "ptap", length=0.3)


def test_shielded_wire_unknown_layer_fails():
    with pytest.raises(LayoutError, match="unknown layer"):
        shielded_wire(new_layout(), layer="met9")


def test_shielded_wire_spacing_under_rule_fails():
    with pytest.raises(LayoutError, match="shield spacing 0.295 um is under the met3 minimum"):
        shielded_wire(new_layout(), shield_space=0.295)


@pytest.mark.parametrize("sizes", [{"width": 0.25}, {"shield_width": 0.25}])
def test_shielded_wire_width_under_rule_fails(sizes):
    with pytest.raises(LayoutError, match="under the met3 minimum of 0.3"):
        shielded_wire(new_layout(), **sizes)


@pytest.mark.parametrize("tie", [-0.01, 7.1])
def test_shielded_wire_tie_outside_the_wire_fails(tie):
    with pytest.raises(LayoutError, match="outside the wire"):
        shielded_wire(new_layout(), length=7.08, ties=(0, tie))


@pytest.mark.parametrize("length", [0, -5.0])
def test_shielded_wire_length_not_positive_fails(length):
    with pytest.raises(LayoutError, match="must be positive"):
        shielded_wire(new_layout(), length=length)


@pytest.mark.parametrize("space", [0.3, 2.0])
def test_shields_stand_at_the_asked_spacing(space):
    layout = new_layout()
    drawn = shielded_wire(layout, length=28.32, shield_space=space, ties=(0, 14.16, 28.32))
    signal = drawn["signal"].box
    assert signal.bottom - drawn["shield_low"].box.top == pytest.approx(space)
    assert drawn["shield_high"].box.bottom - signal.top == pytest.approx(space)

    # Nothing drawn on met3, tie plates included, comes nearer the signal
    for plate in shapes(layout, drawn, "met3"):
        if plate.bottom > 0:
            assert plate.bottom * 0.001 - signal.top >= space - 1e-9
        elif plate.top < 0:
            assert signal.bottom - plate.top * 0.001 >= space - 1e-9
    assert len([name for name in drawn.ports if name.startswith("tie")]) == 6


def wire_lengths(layout, route, width):
    """Centre-line lengths of the drawn wires: a square-cornered wire's area over its width."""
    region = db.Region(route.cell.begin_shapes_rec(layer(layout, "met2"))).merged()
    return sorted(polygon.area() * 1e-6 / width for polygon in region.each())


@pytest.mark.parametrize("path", [
    [(0, 0), (10, 0), (10, 5), (20, 5)],
    [(0, 0), (10, 0), (10, -5), (20, -5)],
    [(0, 0), (20, 0), (20, 6), (0, 6)],
    [(0, 0), (20, 0), (20, -6), (0, -6)],
], ids=["left_then_right", "right_then_left", "left_then_left", "right_then_right"])
def test_route_wires_come_out_equal(path):
    layout = new_layout()
    route = differential_route(layout, "met2", path=path)
    assert abs(route.lengths["true"] - route.lengths["complement"]) <= 0.005
    drawn = wire_lengths(layout, route, 0.14)
    assert len(drawn) == 2 and drawn[1] - drawn[0] <= 0.005


@pytest.mark.parametrize("target", [40.0, 40.003, 57.125])
def test_route_meets_its_target_length(target):
    layout = new_layout()
    route = differential_route(layout, "met2", path=[(0, 0), (20, 0), (20, 12)], target_length=target)
    for length in list(route.lengths.values()) + wire_lengths(layout, route, 0.14):
        assert abs(length - target) <= 0.005 + 1e-9


def test_route_target_shorter_than_the_path_fails():
    with pytest.raises(LayoutError, match="shorter than the path's longer wire"):
        differential_route(new_layout(), path=[(0, 0), (20, 0), (20, 12)], target_length=32.0)


def test_route_pitch_under_width_plus_spacing_fails():
    with pytest.raises(LayoutError, match="under the met2 width plus spacing of 0.28"):
        differential_route(new_layout(), "met2", pitch=0.26)


def test_route_unknown_layer_fails():
    with pytest.raises(LayoutError, match="unknown layer"):
        differential_route(new_layout(), "poly")


def test_route_non_manhattan_path_fails():
    with pytest.raises(LayoutError, match="not Manhattan"):
        differential_route(new_layout(), path=[(0, 0), (10, 0), (15, 5)])


@pytest.mark.parametrize("path", [[(0, 0)], [(0, 0), (0.2, 0)], [(0, 0), (10, 0), (10, 0.5), (0, 0.5)]])
def test_route_too_short_path_fails(path):
    with pytest.raises(LayoutError, match="at least"):
        differential_route(new_layout(), path=path)
