"""Layout of the replica word's extra matchline load and its scaled precharge.

The cell sits at the sense end of the replica word, pitched to the array's rows, with
a tcam_cell abutting on its left. The precharge pfet stands at the left beside the
matchline's entry, and the load's two nfet strips lie to its right: the stacks' lower
devices (gate VSS) below, the upper ones (gate VDD) above, joined by one inner node.
"""

import math

import klayout.db as db

from hadal_tiles.cells import tcam_cell
from hadal_tiles.layout import Drawn, LayoutError, Port, box, label, layer, new_layout, place
from hadal_tiles.primitives import mos, tap, via_array
from hadal_tiles.schematic import device_sizes
from hadal_tiles.technology import RULE, snap

DEVICES = ["MPRE", "MLT", "MLB"]

# The abutting tcam_cell needs this band at our left edge free of all but the rails,
# the matchline and n-well, which continues its own well.
ABUTMENT_BAND = 0.6

# The flipped ml_sense below ends its met2 buses at our bottom edge.
BOTTOM_MET2_CLEARANCE = 0.3

PAD = 0.42

# Width of a met1 wire over a single row of mcons
CONTACT_WIRE = snap(RULE.mcon_size + 2 * RULE.met1_enclose_mcon)


def read_sizes(netlist):
    """Device sizes of the replica_load subcircuit in a SPICE netlist, by device name."""
    sizes = device_sizes(netlist, "replica_load", DEVICES)
    for name in ("MLT", "MLB"):
        if sizes[name].fingers != 1:
            raise LayoutError(f"{netlist}: {name} has nf={sizes[name].fingers}; the cell draws each copy as one finger")
    return sizes


def _probe(type, width, side):
    """A one-finger device drawn apart, to read where mos puts its parts relative to the diffusion."""
    return mos(new_layout(), type, width=width, gate_contacts=side)


def _well_bottom_at_right_edge(row):
    """Lowest point of the row cell's n-well along its right edge."""
    cell = row.cell
    layout = cell.layout()
    outline = row["boundary"].box
    edge = db.DBox(outline.right - 0.01, outline.bottom, outline.right, outline.top).to_itype(layout.dbu)
    wells = db.Region(cell.begin_shapes_rec(layer(layout, "nwell"))).merged() & db.Region(edge)
    if wells.is_empty():
        raise LayoutError(f"{cell.name} has no n-well at its right edge")
    return snap(wells.bbox().bottom * layout.dbu)


def _contact_rows(bottom, top):
    """Rows of mcons that fit between two heights."""
    pitch = RULE.mcon_size + RULE.mcon_space
    return max(1, int((top - bottom - 2 * RULE.met1_enclose_mcon_end - RULE.mcon_size) / pitch + 1e-9) + 1)


def replica_load(layout, sizes, row):
    cell = layout.create_cell("replica_load")
    height = snap(row["boundary"].box.height())
    ground_rail, supply_rail, match = row["VSS"].box, row["VDD"].box, row["ML"].box
    band_well_bottom = _well_bottom_at_right_edge(row)
    precharge, upper, lower = sizes["MPRE"], sizes["MLT"], sizes["MLB"]

    tap_height = 2 * RULE.tap_enclose_licon_end + RULE.licon_size
    ground_tap_top = tcam_cell.EDGE + tap_height
    well_tap_bottom = snap(supply_rail.center().y - tap_height / 2)

    # Vias shared by several places
    contact = via_array(layout, "li1", "met1", name="replica_load_contact")
    strap_contact = via_array(layout, "li1", "met1", grow="x", name="replica_load_strap_contact")
    pad_stack = via_array(layout, "li1", "met2", name="replica_load_pad_stack")
    bar_stack = via_array(layout, "li1", "met2", grow="x", name="replica_load_bar_stack")
    match_stack = via_array(layout, "met1", "met3", grow="x", name="replica_load_match_stack")
    pad_plate = pad_stack["met1"].box.height() / 2

    # Precharge pfet: its PRE_N bar below the diffusion, clear of the substrate tap and
    # the VSS rail, and its diffusion below the n-well tap under the VDD rail. A bottom
    # bar stands the same distance below any width of diffusion.
    bar = _probe("pfet", RULE.gate_width_min, "bottom")["gate_bottom"].box
    bar_depth = -bar.bottom
    bar_middle = -bar.center().y
    p_lowest = snap(max(ground_tap_top + RULE.poly_licon_pdiff_space + bar_depth,
                        ground_rail.top + RULE.met1_space + pad_plate + bar_middle,
                        BOTTOM_MET2_CLEARANCE + PAD / 2 + bar_middle,
                        ground_tap_top + RULE.nwell_space_ptap + RULE.nwell_enclose_pdiff))
    p_top_limit = well_tap_bottom - RULE.diff_space
    total = precharge.width * precharge.copies
    fingers = max(2, math.ceil(total / (p_top_limit - p_lowest) - 1e-9))
    finger = snap(total / fingers)
    if abs(finger * fingers - total) > 0.01 * total or finger < RULE.gate_width_min:
        raise LayoutError(f"MPRE of {total:g} um cannot be drawn as {fingers} fingers on the 5 nm grid")

    # Short fingers rise towards the VDDML pad above the matchline stub, as far as the
    # PRE_N pad below the stub leaves room for met3 on it
    stub_bottom = min(match.bottom, match.center().y - match_stack["met3"].box.height() / 2)
    p_highest = snap(stub_bottom - RULE.met3_space - PAD / 2 + bar_middle)
    p_bottom = snap(max(p_lowest, min(p_top_limit - finger, p_highest)))
    p_left = snap(ABUTMENT_BAND + RULE.nwell_enclose_pdiff)
    pfet = place(cell, mos(layout, "pfet", width=finger, length=precharge.length, fingers=fingers,
                           gate_contacts="bottom", well=False, name="replica_load_mpre"), p_left, p_bottom)
    p_diff = pfet["diff"].box
    well_right = snap(p_diff.right + RULE.nwell_enclose_pdiff)

    # Load strips: the lower devices' VSS bar above the substrate tap, then the inner
    # node's strap, then the upper devices with their VDD bar moved up under the rail
    n_left = snap(well_right + RULE.nwell_space_ndiff)
    lower_bar = _probe("nfet", lower.width, "bottom")["gate_bottom"].box
    n_bottom = snap(ground_tap_top + max(RULE.poly_licon_pdiff_space, RULE.poly_tap_space + RULE.poly_enclose_licon_end)
                    - lower_bar.bottom)
    bottom_strip = place(cell, mos(layout, "nfet", width=lower.width, length=lower.length, fingers=lower.copies,
                                   gate_contacts="bottom", well=False, name="replica_load_mlb"), n_left, n_bottom)
    bottom_li_top = bottom_strip["sd0"].box.top
    probe = _probe("nfet", upper.width, "top")
    li_below_diff = -probe["sd0"].box.bottom
    upper_bottom = snap(max(bottom_strip["diff"].box.top + 2 * RULE.poly_past_diff + RULE.poly_space,
                            bottom_li_top + 2 * RULE.li_space + RULE.li_width + li_below_diff))
    upper_bar = probe["gate_top"].box
    extension = snap(supply_rail.center().y - upper_bottom - upper_bar.center().y)
    if extension < 0:
        raise LayoutError(f"MLT of {upper.width:g} um leaves no room for its gate contacts below the VDD rail")
    top_strip = place(cell, mos(layout, "nfet", width=upper.width, length=upper.length, fingers=upper.copies,
                                gate_contacts="top", gate_extension=extension, well=False,
                                name="replica_load_mlt"), n_left, upper_bottom)
    if top_strip["diff"].box.top + RULE.implant_enclose_diff > supply_rail.bottom:
        raise LayoutError(f"MLT of {upper.width:g} um does not fit below the VDD rail")
    width = snap(max(bottom_strip["diff"].box.right, top_strip["diff"].box.right) + tcam_cell.EDGE)

    # Inner node: every N column joined on one li1 strap between the strips
    inner = [bottom_strip[f"sd{index}"].box for index in range(0, lower.copies + 1, 2)]
    inner += [top_strip[f"sd{index}"].box for index in range(0, upper.copies + 1, 2)]
    strap_bottom = snap(bottom_li_top + RULE.li_space)
    strap_top = snap(top_strip["sd0"].box.bottom - RULE.li_space)
    box(cell, "li1", min(column.left for column in inner), strap_bottom, max(column.right for column in inner),
        strap_top)
    for column in inner:
        if column.top < strap_bottom:
            box(cell, "li1", column.left, column.top - 0.01, column.right, strap_bottom + 0.01)
        else:
            box(cell, "li1", column.left, strap_top - 0.01, column.right, column.bottom + 0.01)

    # Substrate tap under the VSS rail, with the lower devices' sources dropped onto it
    ground_tap = place(cell, tap(layout, "ptap", length=width - tcam_cell.EDGE - p_left,
                                 name="replica_load_ptap"), p_left, tcam_cell.EDGE)
    box(cell, "psdm", ABUTMENT_BAND, 0, width, ground_tap["implant"].box.top)
    tap_li = ground_tap["li1"].box
    count = int((tap_li.width() - 0.4) / 1.0) + 1
    for index in range(count):
        x = tap_li.left + 0.2 + index * (tap_li.width() - 0.4) / max(count - 1, 1)
        place(cell, strap_contact, x, tap_li.center().y)
    for index in range(1, lower.copies + 1, 2):
        column = bottom_strip[f"sd{index}"].box
        box(cell, "li1", column.left, tap_li.top - 0.01, column.right, column.bottom + 0.01)

    # One n implant over both strips, out to the top and right edges, where it meets
    # the n-well tap's
    margin = RULE.implant_enclose_diff
    box(cell, "nsdm", n_left - margin, bottom_strip["diff"].box.bottom - margin, width, height)

    # Upper gates tied to the VDD rail along their bar
    for index in range(upper.copies):
        place(cell, strap_contact, top_strip[f"gate{index}"].center.x, supply_rail.center().y)

    # n-well tap under the VDD rail, and the well from the abutment band over the pfet
    well_tap = place(cell, tap(layout, "ntap", length=p_diff.width(), name="replica_load_ntap"),
                     p_diff.left, well_tap_bottom)
    implant = well_tap["implant"].box
    box(cell, "nsdm", implant.left, implant.bottom, width, height)
    well_tap_li = well_tap["li1"].box
    for x in (well_tap_li.left + 0.2, well_tap_li.right - 0.2):
        place(cell, strap_contact, x, well_tap_li.center().y)
    box(cell, "nwell", ABUTMENT_BAND, p_diff.bottom - RULE.nwell_enclose_pdiff, well_right, height)
    box(cell, "nwell", 0, band_well_bottom, ABUTMENT_BAND, height)

    # PRE_N pad on the gate bar
    bar = pfet["gate_bottom"].box
    gate_stack = place(cell, bar_stack, bar.center().x, bar.center().y)
    gate = gate_stack["met2"].box
    gate_pad = box(cell, "met2", gate.center().x - PAD / 2, gate.center().y - PAD / 2, gate.center().x + PAD / 2,
                   gate.center().y + PAD / 2)

    # Matchline stub on met3 down to the first drain column
    drains = [pfet[f"sd{index}"].box for index in range(1, fingers + 1, 2)]
    stack = place(cell, match_stack, drains[0].center().x, match.center().y)
    stub = box(cell, "met3", 0, match.bottom, stack["met3"].box.right, match.top)
    stub_top = max(stub.top, stack["met3"].box.top)
    if gate_pad.top + RULE.met3_space > stub_bottom + 1e-9:
        raise LayoutError("the PRE_N pad lies too close under the matchline stub for met3 above it")

    # VDDML pad across the source columns, far enough above the stub for met3 to land on it
    sources = [pfet[f"sd{index}"].box for index in range(0, fingers + 1, 2)]
    supply_pad_bottom = snap(max(stub_top + RULE.met3_space, stack["met2"].box.top + RULE.met2_space))
    supply_y = snap(supply_pad_bottom + PAD / 2)
    plates = [place(cell, pad_stack, column.center().x, supply_y) for column in sources]
    for column, plate in zip(sources, plates):
        if plate["li1"].box.top > column.top:
            raise LayoutError(f"MPRE fingers of {finger:g} um are too short to reach the VDDML pad")
    supply_pad = box(cell, "met2", plates[0]["met2"].box.left, supply_pad_bottom, plates[-1]["met2"].box.right,
                     supply_pad_bottom + PAD)

    # Matchline on met1: up each drain column, over the pfet above the VDDML plates,
    # down to the upper strip and along its shared drains. The drain contacts stay
    # below the VDDML plates, whose spacing the wider contact plates would break.
    exit_bottom = snap(plates[0]["met1"].box.top + RULE.met1_space)
    exit_top = snap(exit_bottom + CONTACT_WIRE)
    if exit_top + RULE.met1_space > supply_rail.bottom:
        raise LayoutError("the matchline's met1 does not fit below the VDD rail")
    bottom = snap(max(drains[0].bottom, gate_stack["met1"].box.top + RULE.met1_space))
    top = snap(min(drains[0].top, plates[0]["met1"].box.bottom - RULE.met1_space))
    drain_contact = via_array(layout, "li1", "met1", rows=_contact_rows(bottom, top),
                              name="replica_load_drain_contact")
    for column in drains:
        x = column.center().x
        box(cell, "met1", x - CONTACT_WIRE / 2, bottom, x + CONTACT_WIRE / 2, exit_top)
        place(cell, drain_contact, x, snap((bottom + top) / 2))
    shared = [top_strip[f"sd{index}"].box for index in range(1, upper.copies + 1, 2)]
    contacts = []
    for column in shared:
        y = column.top - RULE.li_enclose_licon_end - RULE.licon_size / 2
        contacts.append(place(cell, contact, column.center().x, y)["met1"].box)
    first, last = contacts[0], contacts[-1]
    box(cell, "met1", drains[0].center().x - CONTACT_WIRE / 2, exit_bottom, first.right, exit_top)
    box(cell, "met1", first.left, first.bottom, first.right, exit_top)
    box(cell, "met1", first.left, first.bottom, last.right, first.top)

    # Rails
    box(cell, "met1", 0, ground_rail.bottom, width, ground_rail.top)
    box(cell, "met1", 0, supply_rail.bottom, width, supply_rail.top)

    label(cell, "met3", "ML", (stack["met3"].box.left / 2, match.center().y))
    label(cell, "met2", "PRE_N", (gate_pad.center().x, gate_pad.center().y))
    label(cell, "met2", "VDDML", (supply_pad.center().x, supply_pad.center().y))
    label(cell, "met1", "VDD", (width / 2, supply_rail.center().y))
    label(cell, "met1", "VSS", (width / 2, ground_rail.center().y))

    ports = {
        "ML": Port("met3", stub),
        "PRE_N": Port("met2", gate_pad),
        "VDDML": Port("met2", supply_pad),
        "VDD": Port("met1", db.DBox(0, supply_rail.bottom, width, supply_rail.top)),
        "VSS": Port("met1", db.DBox(0, ground_rail.bottom, width, ground_rail.top)),
        "boundary": Port("boundary", db.DBox(0, 0, width, height)),
    }
    return Drawn(cell, ports)


def build(layout, netlists="build/netlist"):
    # The row cell lives in a layout of its own, kept until we have read it
    row_layout = new_layout()
    row = tcam_cell.build(row_layout, netlists)
    return replica_load(layout, read_sizes(f"{netlists}/replica_load.spice"), row)
