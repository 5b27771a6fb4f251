"""Layout primitives drawn with klayout.db: the via array and the multi-finger MOS."""

import math

import klayout.db as db

from hadal_tiles.layout import Drawn, LayoutError, Port, box
from hadal_tiles.technology import CUT_RULES, CUTS, METAL_RULES, METALS, RULE, snap

GATE_CONTACTS = ("none", "bottom", "top", "both")


def _cut_extent(count, size, space):
    return count * size + (count - 1) * space


def _grow_to_area(left, bottom, right, top, area, grow):
    """Lengthen a metal rectangle along x or y until it meets the layer's minimum area."""
    width, height = right - left, top - bottom
    if width * height >= area - 1e-9:
        return left, bottom, right, top
    if grow == "x":
        extra = snap(math.ceil((area / height - width) / 2 / 0.005 - 1e-6) * 0.005)
        return left - extra, bottom, right + extra, top
    extra = snap(math.ceil((area / width - height) / 2 / 0.005 - 1e-6) * 0.005)
    return left, bottom - extra, right, top + extra


def via_array(layout, bottom="met1", top="met2", rows=1, columns=1, grow="y", name=None):
    """A rows by columns array of cuts from one metal up to another, centred on the origin.

    Every metal from bottom to top gets a plate enclosing the cuts above and below it,
    with the larger (end) enclosure on all four sides. A plate under its layer's minimum
    area is lengthened along grow ("x" or "y").
    """
    if bottom not in METALS or top not in METALS:
        raise LayoutError(f"unknown layer in via array {bottom!r} to {top!r}; layers are {', '.join(METALS)}")
    low, high = METALS.index(bottom), METALS.index(top)
    if high <= low:
        raise LayoutError(f"via array top {top!r} must lie above bottom {bottom!r}")
    if grow not in ("x", "y"):
        raise LayoutError(f"via array grows along x or y, not {grow!r}")
    if rows < 1 or columns < 1 or int(rows) != rows or int(columns) != columns:
        raise LayoutError(f"via array needs whole rows and columns of at least 1, got {rows} by {columns}")

    cell = layout.create_cell(name or f"via_{bottom}_{top}_{rows}x{columns}")
    plates = {}
    for metal in METALS[low:high]:
        cut = CUTS[metal]
        size, space, (_, lower_end), (_, upper_end) = CUT_RULES[cut]
        width = _cut_extent(columns, size, space)
        height = _cut_extent(rows, size, space)
        x0, y0 = snap(-width / 2), snap(-height / 2)
        for row in range(rows):
            for column in range(columns):
                x = x0 + column * (size + space)
                y = y0 + row * (size + space)
                box(cell, cut, x, y, x + size, y + size)
        upper = METALS[METALS.index(metal) + 1]
        for plate_metal, enclosure in ((metal, lower_end), (upper, upper_end)):
            plate = (x0 - enclosure, y0 - enclosure, -x0 + enclosure, -y0 + enclosure)
            if plate_metal in plates:
                old = plates[plate_metal]
                plate = (min(old[0], plate[0]), min(old[1], plate[1]), max(old[2], plate[2]), max(old[3], plate[3]))
            plates[plate_metal] = plate

    ports = {}
    for metal, plate in plates.items():
        width_rule, _, area = METAL_RULES[metal]
        left, bottom_edge, right, top_edge = plate
        if right - left < width_rule:
            left, right = -width_rule / 2, width_rule / 2
        if top_edge - bottom_edge < width_rule:
            bottom_edge, top_edge = -width_rule / 2, width_rule / 2
        plate = _grow_to_area(left, bottom_edge, right, top_edge, area, grow)
        ports[metal] = Port(metal, box(cell, metal, *plate))
    return Drawn(cell, ports)


def _diffusion_contacts(width):
    """Bottom edges of the licon column packed up from the diffusion's lower edge."""
    pitch = RULE.licon_size + RULE.licon_space
    usable = width - 2 * RULE.diff_enclose_licon
    count = max(1, int((usable + RULE.licon_space) / pitch + 1e-9))
    return [snap(RULE.diff_enclose_licon + index * pitch) for index in range(count)]


def mos(layout, type="nfet", width=0.42, length=0.15, fingers=1, gate_contacts="both", gate_extension=0.0,
        left_spacing=0.0, right_spacing=0.0, well=True, name=None):
    """A multi-finger MOS with its diffusion along x and its gates along y.

    width is per finger. Source and drain columns alternate, starting with a source at
    the left. gate_contacts puts a poly bar with a contact over every gate at the bottom,
    the top, both ends or neither, gate_extension farther out than the nearest legal place.
    left_spacing and right_spacing move the end contact columns that much farther from the
    end gates, which leaves room for a diffusion jog to a wider neighbour. Contacts in each
    column are packed up from the diffusion's lower edge, so two devices of different width
    that share a column line up.
    """
    if type not in ("nfet", "pfet"):
        raise LayoutError(f"unknown MOS type {type!r}; expected nfet or pfet")
    if width < RULE.gate_width_min - 1e-9:
        raise LayoutError(f"MOS width {width} um per finger is below the kit's minimum of {RULE.gate_width_min} um")
    if length < RULE.poly_width - 1e-9:
        raise LayoutError(f"MOS length {length} um is below the kit's minimum of {RULE.poly_width} um")
    if int(fingers) != fingers or fingers < 1:
        raise LayoutError(f"MOS needs a whole number of fingers of at least 1, got {fingers}")
    if min(gate_extension, left_spacing, right_spacing) < 0:
        raise LayoutError("gate_extension, left_spacing and right_spacing must not be negative")
    if gate_contacts not in GATE_CONTACTS:
        raise LayoutError(f"gate_contacts must be one of {', '.join(GATE_CONTACTS)}, got {gate_contacts!r}")
    if snap(width) != round(width, 6) or snap(length) != round(length, 6):
        raise LayoutError(f"MOS width {width} and length {length} must lie on the 0.005 um grid")

    cell = layout.create_cell(name or f"{type}_w{width:g}_l{length:g}_f{fingers}".replace(".", "p"))
    end = RULE.licon_gate_space + RULE.licon_size + RULE.diff_enclose_licon_end
    inner = 2 * RULE.licon_gate_space + RULE.licon_size
    total = snap(2 * end + fingers * length + (fingers - 1) * inner + left_spacing + right_spacing)
    ports = {"diff": Port("diff", box(cell, "diff", 0, 0, total, width))}

    # Source and drain columns
    contacts = _diffusion_contacts(width)
    li_bottom = contacts[0] - RULE.li_enclose_licon_end
    li_top = contacts[-1] + RULE.licon_size + RULE.li_enclose_licon_end
    gate_left = [snap(end + left_spacing + index * (length + inner)) for index in range(fingers)]
    columns = [snap(RULE.diff_enclose_licon_end)]
    columns += [snap(left + length + RULE.licon_gate_space) for left in gate_left]
    columns[-1] = snap(columns[-1] + right_spacing)
    for index, x in enumerate(columns):
        for y in contacts:
            box(cell, "licon", x, y, x + RULE.licon_size, y + RULE.licon_size)
        ports[f"sd{index}"] = Port("li1", box(cell, "li1", x, li_bottom, x + RULE.licon_size, li_top))

    # Gates and their contact bars
    gate_bottom, gate_top = -RULE.poly_past_diff, width + RULE.poly_past_diff
    licon_space = RULE.poly_licon_diff_space if type == "nfet" else RULE.poly_licon_pdiff_space
    bars = {}
    if gate_contacts in ("top", "both"):
        bars["top"] = snap(max(width + licon_space, li_top + RULE.li_space) + gate_extension)
    if gate_contacts in ("bottom", "both"):
        bars["bottom"] = snap(min(-licon_space, li_bottom - RULE.li_space) - RULE.licon_size - gate_extension)
    first_center = gate_left[0] + length / 2
    last_center = gate_left[-1] + length / 2
    half_licon = RULE.licon_size / 2
    for side, y in bars.items():
        poly_left = first_center - half_licon - RULE.poly_enclose_licon
        poly_right = last_center + half_licon + RULE.poly_enclose_licon
        box(cell, "poly", poly_left, y - RULE.poly_enclose_licon_end, poly_right,
            y + RULE.licon_size + RULE.poly_enclose_licon_end)
        for left in gate_left:
            center = left + length / 2
            box(cell, "licon", center - half_licon, y, center + half_licon, y + RULE.licon_size)
        box(cell, "npc", first_center - half_licon - RULE.npc_enclose_poly_licon, y - RULE.npc_enclose_poly_licon,
            last_center + half_licon + RULE.npc_enclose_poly_licon, y + RULE.licon_size + RULE.npc_enclose_poly_licon)
        li = box(cell, "li1", first_center - half_licon - RULE.li_enclose_licon_end, y,
                 last_center + half_licon + RULE.li_enclose_licon_end, y + RULE.licon_size)
        ports[f"gate_{side}"] = Port("li1", li)
        if side == "top":
            gate_top = y
        else:
            gate_bottom = y + RULE.licon_size
    for index, left in enumerate(gate_left):
        ports[f"gate{index}"] = Port("poly", box(cell, "poly", left, gate_bottom, left + length, gate_top))

    # Implant and well
    implant = "nsdm" if type == "nfet" else "psdm"
    margin = RULE.implant_enclose_diff
    box(cell, implant, -margin, -margin, total + margin, width + margin)
    if type == "pfet" and well:
        margin = RULE.nwell_enclose_pdiff
        left, bottom, right, top = -margin, -margin, total + margin, width + margin
        if right - left < RULE.nwell_width:
            grow = (RULE.nwell_width - (right - left)) / 2
            left, right = left - grow, right + grow
        if top - bottom < RULE.nwell_width:
            grow = (RULE.nwell_width - (top - bottom)) / 2
            bottom, top = bottom - grow, top + grow
        box(cell, "nwell", left, bottom, right, top)
    return Drawn(cell, ports)


def tap(layout, type="ptap", length=1.0, name=None):
    """A substrate or well tap along x with a contact row and li1 over it, for cells and test instances."""
    if type not in ("ptap", "ntap"):
        raise LayoutError(f"unknown tap type {type!r}; expected ptap or ntap")
    pitch = RULE.licon_size + RULE.licon_space
    count = int((length - 2 * RULE.tap_enclose_licon_end + RULE.licon_space) / pitch + 1e-9)
    if count < 1:
        raise LayoutError(f"tap of {length} um is too short for one contact")
    cell = layout.create_cell(name or f"{type}_{length:g}".replace(".", "p"))
    height = RULE.licon_size + 2 * RULE.tap_enclose_licon_end
    box(cell, "tap", 0, 0, length, height)
    span = _cut_extent(count, RULE.licon_size, RULE.licon_space)
    x0 = snap((length - span) / 2)
    y0 = RULE.tap_enclose_licon_end
    for index in range(count):
        x = x0 + index * pitch
        box(cell, "licon", x, y0, x + RULE.licon_size, y0 + RULE.licon_size)
    li = box(cell, "li1", x0 - RULE.li_enclose_licon_end, y0, x0 + span + RULE.li_enclose_licon_end,
             y0 + RULE.licon_size)
    implant = "psdm" if type == "ptap" else "nsdm"
    margin = RULE.implant_enclose_diff
    box(cell, implant, -margin, -margin, length + margin, height + margin)
    ports = {"tap": Port("tap", db.DBox(0, 0, length, height)), "li1": Port("li1", li),
             "implant": Port(implant, db.DBox(-margin, -margin, length + margin, height + margin))}
    if type == "ntap":
        margin = RULE.nwell_enclose_ntap
        well = box(cell, "nwell", -margin, min(-margin, height / 2 - RULE.nwell_width / 2), length + margin,
                   max(height + margin, height / 2 + RULE.nwell_width / 2))
        ports["nwell"] = Port("nwell", well)
    return Drawn(cell, ports)
