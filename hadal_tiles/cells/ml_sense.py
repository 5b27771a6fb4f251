"""Layout of the matchline sense stage: the precharge device, the sense inverter and the window latch.

The cell sits at the right end of an array row and is pitched to it. The n devices stand on
the VSS rail and the p devices hang from the VDD rail, so that the gates meet in the middle,
where their contacts and the latch's wiring run. Sense cells in mirrored rows join through
the vertical met2 buses.
"""

import klayout.db as db

from hadal_tiles.cells import tcam_cell
from hadal_tiles.layout import Drawn, LayoutError, Port, box, label, layer, new_layout, place
from hadal_tiles.primitives import mos, tap, via_array
from hadal_tiles.schematic import device_sizes
from hadal_tiles.technology import RULE, snap

DEVICES = ["MPRE", "MSP", "MSN", "MTP", "MTN", "MOP", "MON", "MFP1", "MFP2", "MFN2", "MFN1"]

# Centres of the full-height met2 buses, for the tiler
BUSES = {"VDDML": 1.355, "PRE_N": 1.82, "WIN": 3.115, "WIN_N": 3.795}
BUS_WIDTH = 0.3

# Only the rails, the matchline stub and the row's n-well may lie this close to the left edge,
# where a tcam_cell abuts
LEFT_KEEPOUT = 0.6

PRECHARGE_FINGERS = 2
MATCH_PAD = 0.42

# Gates of mirrored rows stay a poly space apart across the shared edge
EDGE_TO_DIFFUSION = snap(RULE.poly_space / 2 + RULE.poly_past_diff)
TAP_EDGE = snap(RULE.diff_space / 2)

HALF_LICON = RULE.licon_size / 2
HALF_MCON = RULE.mcon_size / 2
HALF_VIA = RULE.via_size / 2

JOG = snap(RULE.poly_diff_space + RULE.diff_enclose_licon - RULE.licon_gate_space)


def read_sizes(netlist):
    """Device sizes of the ml_sense subcircuit in a SPICE netlist, by device name."""
    sizes = device_sizes(netlist, "ml_sense", DEVICES)
    for name, size in sizes.items():
        if size.fingers != 1 or size.copies != 1:
            raise LayoutError(f"{netlist}: {name} has nf={size.fingers} m={size.copies}; the cell draws every"
                              f" latch device as one finger and the precharge device as {PRECHARGE_FINGERS}")
    return sizes


def _clearance(length):
    """Room a gate contact's li needs beside a column's li, beyond the contacted pitch."""
    return snap(max(0.0, RULE.licon_size + RULE.li_space - (length / 2 + RULE.licon_gate_space + HALF_LICON)))


def _require(condition, message):
    if not condition:
        raise LayoutError(message)


def _spacings(strips, extras):
    """Extra room each side of each gate, shared by strips whose columns line up.

    strips holds each strip's device widths; extras the room a gate's contacts need. A
    narrower device keeps its shared column a jog farther off, so that the wider diffusion
    can be trimmed clear of its gate.
    """
    count = len(extras)
    spacings = []
    for index, (extra_left, extra_right) in enumerate(extras):
        left = extra_left
        right = extra_right
        for widths in strips:
            if index > 0 and widths[index - 1] > widths[index]:
                left = max(left, JOG)
            if index < count - 1 and widths[index + 1] > widths[index]:
                right = max(right, JOG)
        spacings.append((left, right))
    return spacings


def _strip(layout, name, devices):
    """Place one-finger devices left to right, each sharing its left column with the one before.

    devices holds (name, type, size, left spacing, right spacing). Each diffusion is trimmed
    clear of its narrower neighbours' gates. Implants are left to the caller.
    """
    cell = layout.create_cell(name)
    widths = [size.width for _, _, size, _, _ in devices]
    placed = []
    x = 0.0
    for device, type, size, left, right in devices:
        drawn = mos(layout, type, width=size.width, length=size.length, gate_contacts="none",
                    left_spacing=left, right_spacing=right, well=False, name=f"{name}_{device}")
        placed.append(place(cell, drawn, x, 0.0))
        x = snap(x + size.length + 2 * RULE.licon_gate_space + RULE.licon_size + left + right)
    cell.flatten(-1, True)

    # Diffusion clear of the narrower neighbours' gates
    diffusion = cell.shapes(layer(layout, "diff"))
    diffusion.clear()
    for index, device in enumerate(placed):
        area = device["diff"].box
        left, right = area.left, area.right
        if index > 0 and widths[index - 1] < widths[index]:
            left = max(left, placed[index - 1]["gate0"].box.right + RULE.poly_diff_space)
        if index < len(placed) - 1 and widths[index + 1] < widths[index]:
            right = min(right, placed[index + 1]["gate0"].box.left - RULE.poly_diff_space)
        diffusion.insert(db.DBox(left, area.bottom, right, area.top))
    for implant in ("nsdm", "psdm"):
        cell.shapes(layer(layout, implant)).clear()

    columns = [placed[0]["sd0"].box] + [device["sd1"].box for device in placed]
    for index in range(1, len(placed)):
        columns[index] = columns[index] + placed[index]["sd0"].box
    ports = {f"gate{index}": device["gate0"] for index, device in enumerate(placed)}
    ports.update({f"column{index}": Port("li1", column) for index, column in enumerate(columns)})
    ports.update({f"diff{index}": device["diff"] for index, device in enumerate(placed)})
    return Drawn(cell, ports)


def _gate_contact(cell, gate, x, y):
    """Contact a gate at (x, y) with a poly pad joined to it; return the pad's li."""
    box(cell, "poly", gate.left, min(gate.bottom, y), gate.right, max(gate.top, y))
    box(cell, "poly", x - HALF_LICON - RULE.poly_enclose_licon, y - HALF_LICON - RULE.poly_enclose_licon_end,
        x + HALF_LICON + RULE.poly_enclose_licon, y + HALF_LICON + RULE.poly_enclose_licon_end)
    box(cell, "licon", x - HALF_LICON, y - HALF_LICON, x + HALF_LICON, y + HALF_LICON)
    margin = HALF_LICON + RULE.npc_enclose_poly_licon
    box(cell, "npc", x - margin, y - margin, x + margin, y + margin)
    return box(cell, "li1", x - HALF_LICON, y - HALF_LICON - RULE.li_enclose_licon_end, x + HALF_LICON,
               y + HALF_LICON + RULE.li_enclose_licon_end)


def _mcon(cell, x, y):
    box(cell, "mcon", x - HALF_MCON, y - HALF_MCON, x + HALF_MCON, y + HALF_MCON)


def _via(cell, x, y):
    box(cell, "via", x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA)


def _row_well_bottom(row):
    """Bottom of the row cell's n-well where it meets the row's right edge."""
    layout = row.cell.layout()
    right = row["boundary"].box.right
    region = db.Region(row.cell.begin_shapes_rec(layer(layout, "nwell"))).merged()
    edge = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    edge = [bbox for bbox in edge if bbox.right >= right - 1e-6]
    _require(edge, "the row cell has no n-well at its right edge")
    return snap(min(bbox.bottom for bbox in edge))


def ml_sense(layout, sizes, row):
    cell = layout.create_cell("ml_sense")
    height = snap(row["boundary"].box.height())
    ground, supply, matchline = row["VSS"].box, row["VDD"].box, row["ML"].box
    n_bottom = EDGE_TO_DIFFUSION
    p_top = snap(height - EDGE_TO_DIFFUSION)
    signal_bottom = ground.top + RULE.met1_space
    signal_top = supply.bottom - RULE.met1_space

    # Precharge device in the upper left, inside the row's n-well
    precharge = sizes["MPRE"]
    finger = snap(precharge.width / PRECHARGE_FINGERS)
    precharge_left = snap(LEFT_KEEPOUT + RULE.nwell_enclose_pdiff)
    pre = place(cell, mos(layout, "pfet", width=finger, length=precharge.length, fingers=PRECHARGE_FINGERS,
                          gate_contacts="bottom", well=False, name="ml_sense_precharge"),
                precharge_left, p_top - finger)
    pre_diff = pre["diff"].box
    pre_bar = pre["gate_bottom"].box

    # Latch strips, n on the VSS rail and p mirrored under the VDD rail. Columns: VDD or VSS,
    # ML gate, SO, window gate, Q, window gate, FP or FN, MATCH gate, VDD or VSS, Q gate, MATCH.
    roles = ["sense", "pass", "hold", "feedback", "output"]
    n_devices = ["MSN", "MTN", "MFN2", "MFN1", "MON"]
    p_devices = ["MSP", "MTP", "MFP2", "MFP1", "MOP"]
    clear = [_clearance(max(sizes[n_name].length, sizes[p_name].length))
             for n_name, p_name in zip(n_devices, p_devices)]
    spacings = _spacings([[sizes[name].width for name in n_devices], [sizes[name].width for name in p_devices]],
                         [(0.0, 0.0), (clear[1], clear[1]), (clear[2], 0.0), (0.0, 0.0), (0.0, 0.0)])
    n_strip = _strip(layout, "ml_sense_n_strip", [
        (role, "nfet", sizes[name], *spacing) for role, name, spacing in zip(roles, n_devices, spacings)])
    p_strip = _strip(layout, "ml_sense_p_strip", [
        (role, "pfet", sizes[name], *spacing) for role, name, spacing in zip(roles, p_devices, spacings)])
    _require(all(abs(n_strip[f"column{i}"].center.x - p_strip[f"column{i}"].center.x) < 1e-6 for i in range(6)),
             "the n and p latch strips' columns do not line up; their gate lengths must pair")
    chain_left = snap(pre_diff.right + RULE.diff_space)
    n = place(cell, n_strip, chain_left, n_bottom)
    p = place(cell, p_strip, chain_left, p_top, mirror_x=True)
    gates = [n[f"gate{i}"].box.center().x for i in range(5)]
    columns = [n[f"column{i}"].box.center().x for i in range(6)]
    n_diffs = [n[f"diff{i}"].box for i in range(5)]
    p_diffs = [p[f"diff{i}"].box for i in range(5)]
    n_top = max(diff.top for diff in n_diffs)
    p_bottom = min(diff.bottom for diff in p_diffs)
    small_n_top = max(diff.top for diff in n_diffs[:4])
    small_p_bottom = min(diff.bottom for diff in p_diffs[1:4])
    sense_p_bottom = p_diffs[0].bottom
    output_p_bottom = p_diffs[4].bottom
    chain_right = max(diff.right for diff in n_diffs + p_diffs)

    # Gate contact heights, from the VSS rail up. Contacts on neighbouring gates keep their npc
    # a space apart, and the window contacts' met1 crosses between the buses at y_window and
    # y_high, clear of the Q wire between them.
    npc_pitch = RULE.licon_size + 2 * RULE.npc_enclose_poly_licon + RULE.npc_space
    strip_half = snap(RULE.via_size / 2 + RULE.met1_enclose_via_end)
    mcon_strip_half = snap(HALF_MCON + RULE.met1_enclose_mcon)
    y_low = snap(max(small_n_top + RULE.poly_licon_diff_space + HALF_LICON,
                     signal_bottom + strip_half))
    y_match = snap(max(y_low + npc_pitch, n_top + RULE.poly_licon_diff_space + HALF_LICON))
    y_window = snap(y_low + npc_pitch)
    y_q = snap(max(y_window + strip_half + RULE.met1_space + mcon_strip_half, y_match + npc_pitch,
                   n_top + RULE.poly_licon_diff_space + HALF_LICON))
    y_high = snap(min(small_p_bottom - RULE.poly_licon_pdiff_space - HALF_LICON, signal_top - strip_half))
    _require(y_window <= sense_p_bottom - RULE.poly_licon_pdiff_space - HALF_LICON,
             f"MSP at {sizes['MSP'].width} um leaves no room for the window gate contacts under it")
    _require(y_q <= output_p_bottom - RULE.poly_licon_pdiff_space - HALF_LICON,
             f"MOP at {sizes['MOP'].width} um leaves no room for the Q gate contact under it")
    _require(y_high >= y_q + strip_half + RULE.met1_space + mcon_strip_half,
             "the latch's p devices leave no room for the high window contact")

    # Shared gates through the middle, split window gates with a contact on each half
    for index in (0, 3, 4):
        lower, upper = n[f"gate{index}"].box, p[f"gate{index}"].box
        box(cell, "poly", lower.left, lower.top - 0.01, lower.right, upper.bottom + 0.01)
    ml_pad = _gate_contact(cell, n["gate0"].box, gates[0] - _clearance(sizes["MSN"].length), y_low)
    _gate_contact(cell, n["gate1"].box, gates[1], y_low)
    _gate_contact(cell, n["gate2"].box, gates[2], y_low)
    _gate_contact(cell, p["gate1"].box, gates[1], y_window)
    _gate_contact(cell, p["gate2"].box, gates[2], y_high)
    _gate_contact(cell, n["gate3"].box, gates[3], y_match)
    _gate_contact(cell, n["gate4"].box, gates[4], y_q)

    # SO, Q and MATCH from the n strip to the p strip. MATCH steps out past its column, clear of
    # the Q gate contact.
    for index in (1, 2):
        lower, upper = n[f"column{index}"].box, p[f"column{index}"].box
        box(cell, "li1", lower.left, lower.top - 0.01, lower.right, upper.bottom + 0.01)
    match_x = snap(gates[4] + HALF_LICON + RULE.li_space + HALF_LICON)
    lower, upper = n["column5"].box, p["column5"].box
    box(cell, "li1", match_x - HALF_LICON, lower.top - RULE.li_width, match_x + HALF_LICON,
        upper.bottom + RULE.li_width)
    box(cell, "li1", lower.left, lower.top - RULE.li_width, match_x + HALF_LICON, lower.top)
    box(cell, "li1", upper.left, upper.bottom, match_x + HALF_LICON, upper.bottom + RULE.li_width)

    width = snap(max(chain_right + RULE.nwell_enclose_pdiff, match_x + HALF_LICON + RULE.li_space / 2))

    # Window buses over the window gates
    for name, x in (("WIN", gates[1]), ("WIN_N", gates[2])):
        _require(abs(BUSES[name] - x) < 1e-6, f"the {name} gates moved to x={x:.3f}; BUSES must follow")
    bus_via = via_array(layout, "li1", "met2", name="ml_sense_bus_via")
    place(cell, bus_via, gates[1], y_low)
    place(cell, bus_via, gates[2], y_low)
    for source, target, y in ((gates[1], gates[2], y_window), (gates[2], gates[1], y_high)):
        _mcon(cell, source, y)
        _via(cell, target, y)
        left = min(source - HALF_MCON - RULE.met1_enclose_mcon, target - HALF_VIA - RULE.met1_enclose_via)
        right = max(source + HALF_MCON + RULE.met1_enclose_mcon, target + HALF_VIA + RULE.met1_enclose_via)
        box(cell, "met1", left, y - strip_half, right, y + strip_half)

    # Q from its column to the output inverter's gate
    _mcon(cell, columns[2], y_q)
    _mcon(cell, gates[4], y_q)
    end = HALF_MCON + RULE.met1_enclose_mcon_end
    box(cell, "met1", columns[2] - end, y_q - mcon_strip_half, gates[4] + end, y_q + mcon_strip_half)

    # MATCH from its column to the feedback gate, with the pin's pad on the way
    _mcon(cell, gates[3], y_match)
    _mcon(cell, match_x, y_match)
    box(cell, "met1", gates[3] - HALF_MCON - RULE.met1_enclose_mcon, y_match - strip_half, match_x + end,
        y_match + strip_half)
    pad_x = snap((gates[3] + match_x) / 2)
    _via(cell, pad_x, y_match)
    match_box = box(cell, "met2", pad_x - MATCH_PAD / 2, y_match - MATCH_PAD / 2, pad_x + MATCH_PAD / 2,
                    y_match + MATCH_PAD / 2)

    # Precharge gate to the PRE_N bus, drains to ML, sources to the VDDML bus
    pre_columns = [pre[f"sd{i}"].box for i in range(PRECHARGE_FINGERS + 1)]
    _require(abs(BUSES["VDDML"] - pre_columns[1].center().x) < 1e-6,
             "the precharge device's source column moved; BUSES must follow")
    pre_y = pre_bar.center().y
    box(cell, "li1", pre_bar.right - 0.01, pre_bar.bottom, BUSES["PRE_N"] + HALF_LICON, pre_bar.top)
    place(cell, via_array(layout, "li1", "met2", grow="x", name="ml_sense_precharge_gate_via"),
          BUSES["PRE_N"], pre_y)
    pre_gate_top = pre_y + strip_half
    drain_y = snap(max(pre_columns[0].bottom + HALF_MCON,
                       pre_gate_top + RULE.met1_space + mcon_strip_half))
    source_y = snap(drain_y + mcon_strip_half + RULE.met1_space + strip_half)
    _require(source_y + strip_half <= signal_top and source_y + HALF_MCON <= pre_columns[1].top,
             f"MPRE at {precharge.width} um leaves no room to contact its source")
    for column in (pre_columns[0], pre_columns[-1]):
        _mcon(cell, column.center().x, drain_y)
    _mcon(cell, pre_columns[1].center().x, source_y)
    place(cell, via_array(layout, "met1", "met2", name="ml_sense_source_via"), pre_columns[1].center().x, source_y)

    # ML down from the met3 stub, across to the drains and down to the sense gate
    stack = via_array(layout, "met1", "met3", name="ml_sense_ml_stack")
    stack_x = snap(LEFT_KEEPOUT + stack["met2"].box.width() / 2)
    stack_y = matchline.center().y
    place(cell, stack, stack_x, stack_y)
    box(cell, "met3", 0, matchline.bottom, stack_x, matchline.top)
    ml_half = stack["met1"].box.width() / 2
    box(cell, "met1", stack_x - ml_half, y_low - mcon_strip_half, stack_x + ml_half, drain_y + mcon_strip_half)
    box(cell, "met1", stack_x - ml_half, drain_y - mcon_strip_half, pre_columns[-1].center().x + end,
        drain_y + mcon_strip_half)
    _mcon(cell, ml_pad.center().x, y_low)
    box(cell, "met1", stack_x - ml_half, y_low - mcon_strip_half, ml_pad.center().x + end, y_low + mcon_strip_half)

    # Rails, and the supply columns into them
    box(cell, "met1", 0, ground.bottom, width, ground.top)
    box(cell, "met1", 0, supply.bottom, width, supply.top)
    ground_y = snap(n_bottom + RULE.diff_enclose_licon + HALF_LICON)
    supply_y = snap(p_top - RULE.diff_enclose_licon - HALF_LICON)
    for x in (columns[0], columns[4]):
        _mcon(cell, x, ground_y)
        _mcon(cell, x, supply_y)

    # Substrate tap under the VSS rail, left of the n strip
    tap_left = snap(LEFT_KEEPOUT + RULE.implant_enclose_diff)
    ground_tap = place(cell, tap(layout, "ptap", length=snap(chain_left - RULE.diff_space - tap_left),
                                 name="ml_sense_ptap"), tap_left, TAP_EDGE)
    tap_li = ground_tap["li1"].box
    pitch = RULE.mcon_size + RULE.mcon_space
    count = int((tap_li.width() + RULE.mcon_space) / pitch + 1e-9)
    first = tap_li.center().x - (count - 1) * pitch / 2
    for index in range(count):
        _mcon(cell, snap(first + index * pitch), tap_li.center().y)
    implant = ground_tap["implant"].box
    box(cell, "psdm", implant.left, 0, implant.right, implant.top)

    # n-well tap under the precharge gate, strapped in li to MSP's supply column
    well_tap_top = snap(pre_bar.bottom - RULE.poly_licon_diff_space)
    well_tap_height = RULE.licon_size + 2 * RULE.tap_enclose_licon_end
    well_tap_left = precharge_left
    well_tap_length = snap(2 * RULE.tap_enclose_licon_end + 2 * RULE.licon_size + RULE.licon_space)
    well_tap = place(cell, tap(layout, "ntap", length=well_tap_length, name="ml_sense_ntap"), well_tap_left,
                     well_tap_top - well_tap_height)
    well_li = well_tap["li1"].box
    supply_column = p["column0"].box
    box(cell, "li1", well_li.right - 0.01, well_li.bottom, supply_column.right, well_li.top)
    box(cell, "li1", supply_column.left, well_li.bottom, supply_column.right, supply_column.bottom + 0.01)
    _require(well_tap["nwell"].box.bottom >= ground_tap["tap"].box.top + RULE.nwell_space_ptap,
             "the n-well tap reaches down to the substrate tap")

    # Implants, joined across the gap between the precharge device and the p strip
    margin = RULE.implant_enclose_diff
    box(cell, "nsdm", chain_left - margin, 0, chain_right + margin, n_top + margin)
    box(cell, "psdm", chain_left - margin, p_bottom - margin, chain_right + margin, height)
    box(cell, "psdm", pre_diff.left - margin, pre_diff.bottom - margin, chain_left - margin + 0.01, height)

    # n-well: the row's band at the left edge, then down around the p devices and the well tap
    tap_well = well_tap["nwell"].box
    box(cell, "nwell", 0, _row_well_bottom(row), LEFT_KEEPOUT, height)
    box(cell, "nwell", LEFT_KEEPOUT, tap_well.bottom, tap_well.right, height)
    box(cell, "nwell", LEFT_KEEPOUT, min(p_bottom, pre_diff.bottom) - RULE.nwell_enclose_pdiff, width, height)

    # Buses
    ports = {}
    for name, x in BUSES.items():
        bus = box(cell, "met2", x - BUS_WIDTH / 2, 0, x + BUS_WIDTH / 2, height)
        label(cell, "met2", name, (x, height / 2))
        ports[name] = Port("met2", bus)

    label(cell, "met3", "ML", (LEFT_KEEPOUT / 2, stack_y))
    label(cell, "met2", "MATCH", (pad_x, y_match))
    label(cell, "met1", "VDD", (width / 2, supply.center().y))
    label(cell, "met1", "VSS", (width / 2, ground.center().y))
    ports.update({
        "ML": Port("met3", db.DBox(0, matchline.bottom, stack_x, matchline.top)),
        "MATCH": Port("met2", match_box),
        "VDD": Port("met1", db.DBox(0, supply.bottom, width, supply.top)),
        "VSS": Port("met1", db.DBox(0, ground.bottom, width, ground.top)),
        "boundary": Port("boundary", db.DBox(0, 0, width, height)),
    })
    return Drawn(cell, ports)


def build(layout, netlists="build/netlist"):
    # The row cell is drawn apart, so that it stays out of this cell's GDS
    row_layout = new_layout()
    row = tcam_cell.build(row_layout, netlists)
    return ml_sense(layout, read_sizes(f"{netlists}/ml_sense.spice"), row)
