"""Layout of the 16T ternary cell: two 6T storage halves beside one compare strip.

The device sizes come from the schematic's netlist, so that one edit of the schematic
moves the layout too. Rows of cells are mirrored in y and share the VSS rail at the
bottom edge and the VDD rail at the top edge.

The array's dummy and replica cells are variants drawn by the same generator. They keep
the ternary cell's outline, rails and lines, and tie a few gates to a supply instead of
to a storage node.
"""

import math
from typing import NamedTuple

import klayout.db as db

from hadal_tiles.layout import Drawn, LayoutError, Port, box, label, layer, place
from hadal_tiles.primitives import mos, tap, via_array
from hadal_tiles.schematic import device_sizes
from hadal_tiles.technology import RULE, snap

DEVICES = ["MXA", "MXBA", "MXN", "MXBN", "MXP", "MXBP",
           "MYA", "MYBA", "MYN", "MYBN", "MYP", "MYBP",
           "MCX", "MCSLB", "MCY", "MCSL"]

# Edge margin that gives 0.27 um of diffusion spacing to the neighbouring cell
EDGE = snap(RULE.diff_space / 2)

# Matchline on met3 with a VSS shield each side. The shields stand as far off as
# the cell's height allows, up to SHIELD_SPACE: moving both from 0.9 to 1.5 um
# took 0.24 fF per cell off the extracted matchline at a compare width of
# 1.68 um. Their via plates keep half of met3's spacing from the cell's top and
# bottom edges, so that mirrored rows stay clear.
MATCHLINE_WIDTH = 0.3
SHIELD_WIDTH = 0.3
SHIELD_SPACE = 1.5
SHIELD_SPACE_LEAST = 0.9

RAIL_HEIGHT = 0.48

# As wide as the via plates along it, which would otherwise leave narrow notches
GROUND_STRAP = 0.4

# Gate contacts of neighbouring gates at contacted pitch are staggered by this much, which
# keeps their poly bars 0.21 um apart corner to corner and their li1 0.17 um apart.
_BAR = RULE.licon_size + 2 * RULE.poly_enclose_licon_end
_BAR_GAP = 2 * RULE.licon_gate_space + RULE.licon_size + RULE.poly_width - (RULE.licon_size + 2 * RULE.poly_enclose_licon)
SECOND_LEVEL = snap(math.ceil(max(RULE.li_width + RULE.li_space,
                                  _BAR + math.sqrt(RULE.poly_space ** 2 - _BAR_GAP ** 2)) / 0.005 - 1e-6) * 0.005)



class Ties(NamedTuple):
    """Where a cell ties the gates that the ternary cell drives from its storage nodes.

    pull is each half's pull-up and pull-down pair ("node" for its node B, or "VDD"),
    compare_x the X stack's storage gate ("node", "VSS" or "VDD") and compare_y the
    Y stack's ("node" or "VSS").
    """

    pull: str
    compare_x: str
    compare_y: str


# The array's dummy cells hold 0 in both halves and keep their stacks off, except that
# the replica turns its X stack on so that SLB alone pulls the matchline down.
VARIANTS = {
    "tcam_cell": Ties("node", "node", "node"),
    "dummy_cell": Ties("VDD", "VSS", "VSS"),
    "replica_cell": Ties("VDD", "VDD", "VSS"),
}


def read_sizes(netlist, subckt="tcam_cell"):
    """Device sizes of the cell's subcircuit in a SPICE netlist, by device name."""
    sizes = device_sizes(netlist, subckt, DEVICES)
    for name, size in sizes.items():
        if size.fingers != 1 or size.copies != 1:
            raise LayoutError(f"{netlist}: {name} has nf={size.fingers} m={size.copies}; the cell draws every device"
                              f" as one finger")
    return sizes


def _pitch(length):
    return snap(length + 2 * RULE.licon_gate_space + RULE.licon_size)


def _strip(cell, layout, devices, x=0.0, y=0.0, prefix=""):
    """Place one-finger devices left to right, each sharing its left column with the one before.

    Where two neighbours differ in width, the narrower one keeps its shared contact a little
    farther from its gate, so that the wider diffusion can step out clear of that gate.
    """
    jog = snap(RULE.poly_diff_space + RULE.diff_enclose_licon - RULE.licon_gate_space)
    widths = [size.width for _, _, size, _, _ in devices]
    placed = []
    for index, (name, type, size, contacts, extension) in enumerate(devices):
        left = jog if index > 0 and widths[index - 1] > size.width else 0.0
        right = jog if index < len(devices) - 1 and widths[index + 1] > size.width else 0.0
        drawn = mos(layout, type, width=size.width, length=size.length, fingers=1, gate_contacts=contacts,
                    gate_extension=extension, left_spacing=left, right_spacing=right, well=False,
                    name=f"{prefix}{name}")
        placed.append(place(cell, drawn, x, y))
        x = snap(x + _pitch(size.length) + left + right)
    return placed


def _trim_diffusion(cell, strips):
    """Flatten a cell and keep each device's diffusion out from under its neighbours' gates.

    A wider device that shares a contact column with a narrower one would otherwise reach
    under the narrower gate's poly and widen it.
    """
    cell.flatten(-1, True)
    diffusion = cell.shapes(layer(cell.layout(), "diff"))
    diffusion.clear()
    for strip in strips:
        for index, device in enumerate(strip):
            area = device["diff"].box
            left, right = area.left, area.right
            if index > 0 and strip[index - 1]["diff"].box.height() < area.height():
                left = max(left, strip[index - 1]["gate0"].box.right + RULE.poly_diff_space)
            if index < len(strip) - 1 and strip[index + 1]["diff"].box.height() < area.height():
                right = min(right, strip[index + 1]["gate0"].box.left - RULE.poly_diff_space)
            diffusion.insert(type(area)(left, area.bottom, right, area.top))


def storage(layout, sizes, half, name="tcam_cell", pull="node"):
    """One 6T half. Its true node sits at the right, next to the compare strip.

    Columns of the n strip are BLB, node B, VSS, node, BL; of the p strip node B, VDD, node.
    The pull-down gated by the node takes its contact below the n strip, on the track that
    also carries the node to the compare strip; the pull-up gated by node B takes its
    contact above the p strip. With pull "VDD" that contact is left for the well tap to
    tie to VDD instead.
    """
    cell = layout.create_cell(f"{name}_storage_{half}")
    node = half.upper()
    access, access_b = sizes[f"M{node}A"], sizes[f"M{node}BA"]
    down, down_b = sizes[f"M{node}N"], sizes[f"M{node}BN"]
    up, up_b = sizes[f"M{node}P"], sizes[f"M{node}BP"]
    word_extension = SECOND_LEVEL

    # n strip: access B, pull-down B, pull-down, access
    n = _strip(cell, layout, [
        ("access_b", "nfet", access_b, "bottom", word_extension),
        ("down_b", "nfet", down_b, "bottom", 0.0),
        ("down", "nfet", down, "none", 0.0),
        ("access", "nfet", access, "bottom", word_extension),
    ], prefix=f"{cell.name}_")
    columns = [n[0]["sd0"], n[0]["sd1"], n[1]["sd1"], n[2]["sd1"], n[3]["sd1"]]
    n_top = max(device["diff"].box.top for device in n)

    # p strip over the middle three columns
    p_bottom = snap(n_top + RULE.nwell_space_ndiff + RULE.nwell_enclose_pdiff)
    p = _strip(cell, layout, [
        ("up_b", "pfet", up_b, "none", 0.0),
        ("up", "pfet", up, "top", 0.0),
    ], x=columns[1].box.left - RULE.diff_enclose_licon_end, y=p_bottom, prefix=f"{cell.name}_")
    p_top = max(device["diff"].box.top for device in p)

    # Gates through the gap
    for lower, upper in ((n[1]["gate0"], p[0]["gate0"]), (n[2]["gate0"], p[1]["gate0"])):
        box(cell, "poly", lower.box.left, lower.box.top - 0.01, lower.box.right, upper.box.bottom + 0.01)

    # Nodes through the gap
    for column, p_column in ((columns[1], p[0]["sd0"]), (columns[3], p[1]["sd1"])):
        box(cell, "li1", column.box.left, column.box.top - 0.01, column.box.right, p_column.box.bottom + 0.01)

    # Node to the pull-down B gate, below the n strip, then on to the right edge
    track = n[1]["gate_bottom"].box
    node_track = box(cell, "li1", track.left, track.bottom, columns[4].box.right + RULE.li_space + 0.5, track.top)
    box(cell, "li1", columns[3].box.left, track.bottom, columns[3].box.right, columns[3].box.bottom + 0.01)

    # Node B to the pull-up gate, above the p strip
    if pull == "node":
        head = p[1]["gate_top"].box
        box(cell, "li1", columns[1].box.left, head.bottom, head.right, head.top)
        box(cell, "li1", columns[1].box.left, p[0]["sd0"].box.top - 0.01, columns[1].box.right, head.top)
    elif pull != "VDD":
        raise LayoutError(f"a storage half ties its pull-up and pull-down gates to its node or VDD, not {pull!r}")

    # One npc over the three gate contacts below the n strip
    heads = [n[0]["gate_bottom"].box, n[1]["gate_bottom"].box, n[3]["gate_bottom"].box]
    margin = RULE.npc_enclose_poly_licon
    box(cell, "npc", heads[0].left + RULE.li_enclose_licon_end - margin, min(h.bottom for h in heads) - margin,
        heads[-1].right - RULE.li_enclose_licon_end + margin, max(h.top for h in heads) + margin)

    # Bitlines and VSS up to met2, VDD on met1 up to the rail
    bit_b = place(cell, via_array(layout, "li1", "met2", name=f"{cell.name}_bit_via"),
                  columns[0].center.x, columns[0].center.y)
    bit = place(cell, via_array(layout, "li1", "met2", name=f"{cell.name}_bit_via"),
                columns[4].center.x, columns[4].center.y)
    ground = place(cell, via_array(layout, "li1", "met2", name=f"{cell.name}_ground_via"),
                   columns[2].center.x, columns[2].center.y)
    supply_column = p[0]["sd1"].box
    supply = place(cell, via_array(layout, "li1", "met1", name=f"{cell.name}_supply_via"),
                   supply_column.center().x, supply_column.center().y)

    _trim_diffusion(cell, [n, p])
    n_area = n[0]["diff"].box + n[-1]["diff"].box
    margin = RULE.implant_enclose_diff
    box(cell, "nsdm", -EDGE, n_area.bottom - margin, n_area.right + margin, n_top + margin)
    ports = {
        "bit_b": bit_b["met2"], "bit": bit["met2"], "ground": ground["met2"],
        "node_track": Port("li1", node_track), "supply": supply["met1"],
        "word_b": n[0]["gate_bottom"], "word": n[3]["gate_bottom"],
        "diff": Port("diff", n[0]["diff"].box + n[3]["diff"].box),
        "p_diff": Port("diff", p[0]["diff"].box + p[1]["diff"].box),
        "pull_up_contact": p[1]["gate_top"],
    }
    return Drawn(cell, ports)


def well_tap(layout, half, y, pull="node"):
    """Add the n-well tap at height y, its VDD strap and the n-well island; return the island's top.

    With pull "VDD" the pull-up contact below the tap is tied up to it.
    """
    cell = half.cell
    p_diff = half["p_diff"].box
    left = snap(-EDGE + RULE.nwell_enclose_ntap)
    drawn = place(cell, tap(layout, "ntap", length=p_diff.right - left, name=f"{cell.name}_ntap"), left, y)
    tap_li = drawn["li1"].box
    supply = half["supply"].box
    place(cell, via_array(layout, "li1", "met1", grow="x", name=f"{cell.name}_ntap_via"), supply.center().x,
          tap_li.center().y)
    box(cell, "met1", supply.left, supply.bottom, supply.right, tap_li.center().y)
    if pull == "VDD":
        contact = half["pull_up_contact"].box
        middle = contact.center().x
        box(cell, "li1", middle - RULE.li_width / 2, contact.bottom, middle + RULE.li_width / 2, tap_li.top)
    top = snap(drawn["nwell"].box.top)
    box(cell, "nwell", -EDGE, p_diff.bottom - RULE.nwell_enclose_pdiff, p_diff.right + RULE.nwell_enclose_pdiff, top)

    # Implant out to the side and top edges, where it merges with the neighbours'
    implant = drawn["implant"].box
    box(cell, "nsdm", -EDGE, implant.bottom, implant.right, top)
    return top


def compare(layout, sizes, name="tcam_cell", ties=VARIANTS["tcam_cell"]):
    """The compare strip: VSS, SLB, NX, X, ML, Y, NY, SL, VSS from left to right.

    The two stacks share one matchline drain column between their storage devices, which
    halves the matchline's drain junction in each cell. The storage gates take their
    contacts below the strip, except an X gate tied to VDD, which takes its contact above,
    one level over the SLB gate's.
    """
    if ties.compare_x not in ("node", "VSS", "VDD") or ties.compare_y not in ("node", "VSS"):
        raise LayoutError(f"the compare strip cannot tie its X gate to {ties.compare_x!r} and its Y gate to "
                          f"{ties.compare_y!r}")
    x_up = ties.compare_x == "VDD"
    cell = layout.create_cell(f"{name}_compare")
    devices = _strip(cell, layout, [
        ("slb", "nfet", sizes["MCSLB"], "top", 0.0),
        ("x", "nfet", sizes["MCX"], "top" if x_up else "bottom", SECOND_LEVEL if x_up else 0.0),
        ("y", "nfet", sizes["MCY"], "bottom", SECOND_LEVEL),
        ("sl", "nfet", sizes["MCSL"], "top", 0.0),
    ], prefix=f"{name}_compare_")
    columns = [devices[0]["sd0"], devices[0]["sd1"], devices[1]["sd1"], devices[2]["sd1"], devices[3]["sd1"]]

    # Search gates out to met2 over the inner columns
    search_ports = {}
    for key, device, column in (("slb", devices[0], columns[1]), ("sl", devices[3], columns[3])):
        head = device["gate_top"].box
        left, right = min(head.left, column.box.left - RULE.li_enclose_licon_end), max(
            head.right, column.box.right + RULE.li_enclose_licon_end)
        box(cell, "li1", left, head.bottom, right, head.top)
        via = place(cell, via_array(layout, "li1", "met2", grow="x", name=f"{name}_compare_{key}_via"),
                    column.center.x, head.center().y)
        search_ports[key] = via["met2"]

    # One npc over each pair of staggered gate contacts
    margin = RULE.npc_enclose_poly_licon
    if x_up:
        heads = [devices[0]["gate_top"].box, devices[1]["gate_top"].box]
        box(cell, "npc", heads[0].left + RULE.li_enclose_licon_end - margin, heads[0].bottom - margin,
            heads[1].right - RULE.li_enclose_licon_end + margin, heads[1].top + margin)
    else:
        heads = [devices[1]["gate_bottom"].box, devices[2]["gate_bottom"].box]
        box(cell, "npc", heads[0].left + RULE.li_enclose_licon_end - margin, heads[1].bottom - margin,
            heads[1].right - RULE.li_enclose_licon_end + margin, heads[0].top + margin)

    _trim_diffusion(cell, [devices])

    # One n implant over the whole strip, so that stacks of unequal width leave no notch
    area = devices[0]["diff"].box
    for device in devices[1:]:
        area = area + device["diff"].box
    margin = RULE.implant_enclose_diff
    box(cell, "nsdm", area.left - margin, area.bottom - margin, area.right + margin, area.top + margin)

    ports = {"ml": columns[2], "ground_left": columns[0], "ground_right": columns[4],
             "x": devices[1]["gate_top" if x_up else "gate_bottom"], "y": devices[2]["gate_bottom"],
             "diff": Port("diff", devices[0]["diff"].box + devices[3]["diff"].box)}
    ports.update({f"{key}_met2": port for key, port in search_ports.items()})
    return Drawn(cell, ports)


def tcam_cell(layout, sizes, variant="tcam_cell"):
    """The ternary cell, or one of its VARIANTS, which differ only in how a few gates are tied."""
    if variant not in VARIANTS:
        raise LayoutError(f"unknown variant {variant!r} of the ternary cell; variants are {', '.join(VARIANTS)}")
    ties = VARIANTS[variant]
    cell = layout.create_cell(variant)
    rail_top = RAIL_HEIGHT

    # The n strips sit where the word line clears the VSS rail
    strip = compare(layout, sizes, variant, ties)
    halves = {half: storage(layout, sizes, half, variant, ties.pull) for half in ("x", "y")}
    word_half = 0.16
    ground_tap_bottom = max(EDGE, RULE.implant_enclose_diff)
    ground_tap_top = ground_tap_bottom + 2 * RULE.tap_enclose_licon_end + RULE.licon_size
    n_bottom = snap(max(rail_top + RULE.met1_space + word_half - halves["x"]["word"].center.y,
                        ground_tap_top + RULE.poly_licon_pdiff_space - halves["x"]["word"].box.bottom))

    # VDD rail and n-well taps clear of both the searchline and the pull-up contacts
    search_top = max(strip["slb_met2"].box.top, strip["sl_met2"].box.top)
    tap_middle = RULE.tap_enclose_licon_end + RULE.licon_size / 2
    pull_up_clearance = max(RULE.poly_enclose_licon_end + RULE.poly_tap_space, RULE.poly_licon_diff_space)
    supply_center = snap(n_bottom + max(search_top + RULE.met1_space + RAIL_HEIGHT / 2,
                                        halves["x"]["pull_up_contact"].box.top + pull_up_clearance + tap_middle))
    supply_bottom = snap(supply_center - RAIL_HEIGHT / 2)
    ntap_y = snap(supply_center - n_bottom - tap_middle)

    tops = [well_tap(layout, halves[half], ntap_y, ties.pull) for half in ("x", "y")]
    storage_width = snap(halves["x"]["diff"].box.right)
    compare_width = snap(strip["diff"].box.right)
    height = snap(n_bottom + max(tops))
    width = snap(2 * EDGE + 2 * storage_width + compare_width + 2 * RULE.diff_space)

    # Place the halves and the strip
    left = place(cell, halves["x"], EDGE, n_bottom)
    middle = place(cell, strip, EDGE + storage_width + RULE.diff_space, n_bottom)
    right = place(cell, halves["y"], width - EDGE, n_bottom, mirror_x=True, rotation=180)

    # One n implant from each half to the strip
    for gap_left, gap_right in ((left["diff"].box.right, middle["diff"].box.left),
                                (middle["diff"].box.right, right["diff"].box.left)):
        box(cell, "nsdm", gap_left, middle["diff"].box.bottom - RULE.implant_enclose_diff, gap_right,
            middle["diff"].box.top + RULE.implant_enclose_diff)

    # Storage nodes to the compare gates. Y's contact sits one level below X's, so its
    # track turns down at the gate.
    for half, gate, tie in ((left, middle["x"], ties.compare_x), (right, middle["y"], ties.compare_y)):
        if tie != "node":
            continue
        track = half["node_track"].box
        head = gate.box
        if head.top < track.bottom:
            center, side = head.center().x, RULE.li_width / 2
            box(cell, "li1", min(track.left, center - side), track.bottom, max(track.right, center + side), track.top)
            box(cell, "li1", center - side, head.bottom, center + side, track.top)
        else:
            box(cell, "li1", min(track.left, head.left), track.bottom, max(track.right, head.right), track.top)

    # Rails and word line
    box(cell, "met1", 0, 0, width, rail_top)
    box(cell, "met1", 0, supply_bottom, width, supply_bottom + RAIL_HEIGHT)
    word_y = left["word"].center.y
    box(cell, "met1", 0, word_y - word_half, width, word_y + word_half)
    word_via = via_array(layout, "li1", "met1", grow="x", name=f"{variant}_word_via")
    for half in (left, right):
        for key in ("word", "word_b"):
            place(cell, word_via, half[key].center.x, word_y)

    # Substrate tap under the VSS rail, half the diffusion spacing up from the edge that the
    # mirrored row below shares
    ground_tap = place(cell, tap(layout, "ptap", length=width - 2 * EDGE, name=f"{variant}_ptap"),
                       EDGE, ground_tap_bottom)
    implant = ground_tap["implant"].box
    box(cell, "psdm", 0, 0, width, implant.top)
    tap_li = ground_tap["li1"].box
    count = int((tap_li.width() - 0.4) / 1.0) + 1
    tap_via = via_array(layout, "li1", "met1", grow="x", name=f"{variant}_ptap_via")
    for index in range(count):
        x = tap_li.left + 0.2 + index * (tap_li.width() - 0.4) / max(count - 1, 1)
        place(cell, tap_via, x, tap_li.center().y)

    # Compare gates tied to VSS drop to the tap along their heads' outer ends, which keeps
    # them clear of each other
    for key, tie, outer in (("x", ties.compare_x, "left"), ("y", ties.compare_y, "right")):
        if tie == "VSS":
            head = middle[key].box
            stub = head.left if outer == "left" else head.right - RULE.li_width
            box(cell, "li1", stub, tap_li.top - 0.01, stub + RULE.li_width, head.top)

    # An X gate tied to VDD rises from its contact above the strip to the VDD rail
    if ties.compare_x == "VDD":
        head = middle["x"].box
        x = head.center().x
        supply_center = supply_bottom + RAIL_HEIGHT / 2
        box(cell, "li1", x - RULE.li_width / 2, head.bottom, x + RULE.li_width / 2, supply_center)
        place(cell, via_array(layout, "li1", "met1", name=f"{variant}_compare_supply_via"), x, supply_center)

    # Compare ground columns down to the VSS rail on met2, over the storage node tracks
    match_y = snap(n_bottom + strip["diff"].box.height() / 2)
    column_via = via_array(layout, "li1", "met2", name=f"{variant}_compare_ground_via")
    rail_via = via_array(layout, "met1", "met2", name=f"{variant}_compare_rail_via")
    for key in ("ground_left", "ground_right"):
        x = middle[key].center.x
        top = place(cell, column_via, x, match_y)["met2"].box
        bottom = place(cell, rail_via, x, rail_top / 2)["met2"].box
        box(cell, "met2", top.left, bottom.bottom, top.right, top.top)

    # Matchline: one stack from the shared drain column straight up to met3
    place(cell, via_array(layout, "li1", "met3", name=f"{variant}_match_stack"), middle["ml"].center.x, match_y)
    box(cell, "met3", 0, match_y - MATCHLINE_WIDTH / 2, width, match_y + MATCHLINE_WIDTH / 2)

    # Shields, tied to VSS through the ground straps of both halves
    shield_via = via_array(layout, "met2", "met3", name=f"{variant}_shield_via")
    plate = shield_via["met3"].box.height() / 2
    room = min(match_y, height - match_y) - plate - RULE.met3_space / 2
    offset = snap(min(MATCHLINE_WIDTH / 2 + SHIELD_SPACE + SHIELD_WIDTH / 2, math.floor(room / 0.005) * 0.005))
    if offset < MATCHLINE_WIDTH / 2 + SHIELD_SPACE_LEAST + SHIELD_WIDTH / 2:
        raise LayoutError(f"matchline shields fit only {offset:.3f} um from the matchline's centre")
    shields = [snap(match_y - offset), snap(match_y + offset)]
    for y in shields:
        box(cell, "met3", 0, y - SHIELD_WIDTH / 2, width, y + SHIELD_WIDTH / 2)
    ground_via = via_array(layout, "met1", "met2", name=f"{variant}_ground_via")
    for half in (left, right):
        x = half["ground"].center.x
        box(cell, "met2", x - GROUND_STRAP / 2, rail_top / 2, x + GROUND_STRAP / 2, shields[1])
        place(cell, ground_via, x, rail_top / 2)
        for y in shields:
            place(cell, shield_via, x, y)

    # Vertical lines on met2, full height
    lines = {"BLXB": left["bit_b"], "BLX": left["bit"], "SLB": middle["slb_met2"], "SL": middle["sl_met2"],
             "BLY": right["bit"], "BLYB": right["bit_b"]}
    for name, port in lines.items():
        x = port.center.x
        box(cell, "met2", x - 0.1, 0, x + 0.1, height)
        label(cell, "met2", name, (x, port.center.y))

    label(cell, "met3", "ML", (width / 2, match_y))
    label(cell, "met1", "WL", (width / 2, word_y))
    label(cell, "met1", "VDD", (width / 2, supply_bottom + RAIL_HEIGHT / 2))
    label(cell, "met1", "VSS", (width / 2, rail_top / 2))

    # Ports in the cell's own coordinates, for the tiler and the cells pitched to the row
    ports = {name: Port("met2", db.DBox(port.center.x - 0.1, 0, port.center.x + 0.1, height))
             for name, port in lines.items()}
    ports.update({
        "ML": Port("met3", db.DBox(0, match_y - MATCHLINE_WIDTH / 2, width, match_y + MATCHLINE_WIDTH / 2)),
        "SHIELD_LOW": Port("met3", db.DBox(0, shields[0] - SHIELD_WIDTH / 2, width, shields[0] + SHIELD_WIDTH / 2)),
        "SHIELD_HIGH": Port("met3", db.DBox(0, shields[1] - SHIELD_WIDTH / 2, width, shields[1] + SHIELD_WIDTH / 2)),
        "WL": Port("met1", db.DBox(0, word_y - word_half, width, word_y + word_half)),
        "VDD": Port("met1", db.DBox(0, supply_bottom, width, supply_bottom + RAIL_HEIGHT)),
        "VSS": Port("met1", db.DBox(0, 0, width, rail_top)),
        "boundary": Port("boundary", db.DBox(0, 0, width, height)),
    })
    return Drawn(cell, ports)


def build(layout, netlists="build/netlist"):
    return tcam_cell(layout, read_sizes(f"{netlists}/tcam_cell.spice"))
