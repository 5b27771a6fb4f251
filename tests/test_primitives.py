import klayout.db as db
import pytest

from hadal_tiles.layout import LayoutError, layer, new_layout
from hadal_tiles.primitives import mos, tap, via_array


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
