"""Layout primitives drawn with klayout.db: vias, MOS, taps, shielded wires and differential routes."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from hadal_tiles.layout import DBU, Drawn, LayoutError, Port, box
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


def _on_grid(value):
    return abs(snap(value) - value) < 1e-9


def _free_name(layout, base):
    """The base name, or the base with the first free suffix when a cell already has it."""
    name, count = base, 1
    while layout.has_cell(name):
        name, count = f"{base}_{count}", count + 1
    return name


def shielded_wire(layout, layer="met3", width=0.3, length=7.08, shield_space=0.3, shield_width=0.3, ties=None,
                  tie_layer="met2", name=None):
    """A signal wire along x from the origin with a grounded shield line on each side.

    The signal is centred on y = 0 and the shields stand shield_space from it, edge to edge.
    At each x in ties a via stack drops from both shields to tie_layer; None ties both ends.
    A stack near an end is pulled inside the wire, and a stack whose plate is taller than the
    shield stands flush with the shield's inner edge, so that it never narrows the space to
    the signal.
    """
    if layer not in METAL_RULES or tie_layer not in METAL_RULES:
        raise LayoutError(f"unknown layer in shielded wire {layer!r} tied to {tie_layer!r}; "
                          f"layers are {', '.join(METALS)}")
    if METALS.index(tie_layer) >= METALS.index(layer):
        raise LayoutError(f"shield ties go down to a layer below {layer}, not to {tie_layer}")
    minimum_width, minimum_space, minimum_area = METAL_RULES[layer]
    if length <= 0:
        raise LayoutError(f"shielded wire length must be positive, got {length} um")
    for what, value in (("width", width), ("shield width", shield_width)):
        if value < minimum_width - 1e-9:
            raise LayoutError(f"shielded wire {what} {value} um is under the {layer} minimum of {minimum_width} um")
    if shield_space < minimum_space - 1e-9:
        raise LayoutError(f"shield spacing {shield_space} um is under the {layer} minimum of {minimum_space} um")
    if not all(_on_grid(value) for value in (width, length, shield_space, shield_width)):
        raise LayoutError("shielded wire width, length, shield spacing and shield width must lie on the 0.005 um grid")
    if min(width, shield_width) * length < minimum_area - 1e-9:
        raise LayoutError(f"shielded wire of {length} um is under the {layer} minimum area of {minimum_area} um2")
    ties = (0.0, length) if ties is None else tuple(ties)
    for x in ties:
        if x < -1e-9 or x > length + 1e-9:
            raise LayoutError(f"shield tie at x = {x} um lies outside the wire, which runs from 0 to {length} um")

    base = f"shielded_{layer}_w{width:g}_s{shield_space:g}_l{length:g}".replace(".", "p")
    cell = layout.create_cell(name or _free_name(layout, base))
    bottom = -snap(width / 2)
    top = snap(bottom + width)
    low = (snap(bottom - shield_space - shield_width), snap(bottom - shield_space))
    high = (snap(top + shield_space), snap(top + shield_space + shield_width))
    ports = {
        "signal": Port(layer, box(cell, layer, 0, bottom, length, top)),
        "start": Port(layer, db.DBox(0, bottom, min(width, length), top)),
        "end": Port(layer, db.DBox(snap(length - min(width, length)), bottom, length, top)),
        "shield_low": Port(layer, box(cell, layer, 0, low[0], length, low[1])),
        "shield_high": Port(layer, box(cell, layer, 0, high[0], length, high[1])),
    }

    # Tie stacks, flush with the shields' inner edges when taller than the shield
    stack = via_array(layout, tie_layer, layer, grow="x", name=_free_name(layout, f"{cell.name}_tie"))
    plate = stack[layer].box
    if plate.height() > shield_width + 1e-9:
        low_y, high_y = snap(low[1] - plate.top), snap(high[0] - plate.bottom)
    else:
        low_y, high_y = snap((low[0] + low[1]) / 2), snap((high[0] + high[1]) / 2)
    half = max(port.box.width() for port in stack.ports.values()) / 2
    if 2 * half > length + 1e-9:
        raise LayoutError(f"shielded wire of {length} um is shorter than a {2 * half:.3f} um tie stack")
    for metal, port in stack.ports.items():
        gap = (high_y + port.box.bottom) - (low_y + port.box.top)
        if metal != layer and gap < METAL_RULES[metal][1] - 1e-9:
            raise LayoutError(f"the two shields' tie stacks stand {gap:.3f} um apart on {metal}, "
                              f"under its spacing of {METAL_RULES[metal][1]} um")

    centers = sorted({snap(min(max(x, half), length - half)) for x in ties})
    pitch = 2 * half + max(METAL_RULES[metal][1] for metal in stack.ports)
    for left, right in zip(centers, centers[1:]):
        if right - left < pitch - 1e-9:
            raise LayoutError(f"shield ties at x = {left} and {right} um stand closer than a stack and its spacing, "
                              f"{pitch:.3f} um")
    bottom_plate = stack[tie_layer].box
    for index, x in enumerate(centers):
        for side, y in (("low", low_y), ("high", high_y)):
            cell.insert(db.DCellInstArray(stack.cell.cell_index(), db.DTrans(db.DVector(x, y))))
            ports[f"tie{index}_{side}"] = Port(tie_layer, bottom_plate.moved(db.DVector(x, y)))
    return Drawn(cell, ports)


@dataclass
class Route(Drawn):
    """A drawn pair of wires with the centre-line length of each, in um, by wire name."""

    lengths: dict = field(default_factory=dict)


def _direction(start, end):
    return (int(math.copysign(1, end[0] - start[0])) if end[0] != start[0] else 0,
            int(math.copysign(1, end[1] - start[1])) if end[1] != start[1] else 0)


def _distance(start, end):
    return abs(end[0] - start[0]) + abs(end[1] - start[1])


def _turn(incoming, outgoing):
    """+1 for a left turn, -1 for a right turn."""
    return incoming[0] * outgoing[1] - incoming[1] * outgoing[0]


def _line_length(line):
    return round(sum(_distance(a, b) for a, b in zip(line, line[1:])), 6)


def _offset_line(path, offset):
    """The path moved offset to its left, corner by corner."""
    normals = [(-dy, dx) for dx, dy in (_direction(a, b) for a, b in zip(path, path[1:]))]
    line = []
    for index, (x, y) in enumerate(path):
        touching = normals[max(index - 1, 0):index + 1]
        line.append((snap(x + offset * sum(n[0] for n in touching)), snap(y + offset * sum(n[1] for n in touching))))
    return line


def _bump(line, index, side, height, span):
    """Insert a rectangular bump of height and span into segment index, on the left (side +1) or right (-1)."""
    start, end = line[index], line[index + 1]
    dx, dy = _direction(start, end)
    nx, ny = -dy * side, dx * side
    first = snap((_distance(start, end) - span) / 2)
    feet = [(snap(start[0] + dx * along), snap(start[1] + dy * along)) for along in (first, first + span)]
    heads = [(snap(x + nx * height), snap(y + ny * height)) for x, y in feet]
    return line[:index + 1] + [feet[0], heads[0], heads[1], feet[1]] + line[index + 1:]


def _segment_boxes(line, width):
    """Rectangles of a wire on the line, squared off at the corners and flush at both ends."""
    half = width / 2
    boxes = []
    last = len(line) - 2
    for index, (start, end) in enumerate(zip(line, line[1:])):
        dx, dy = _direction(start, end)
        back = half if index > 0 else 0.0
        ahead = half if index < last else 0.0
        xs = (start[0] - dx * back, end[0] + dx * ahead)
        ys = (start[1] - dy * back, end[1] + dy * ahead)
        if dx:
            boxes.append((min(xs), start[1] - half, max(xs), start[1] + half))
        else:
            boxes.append((start[0] - half, min(ys), start[0] + half, max(ys)))
    return [tuple(snap(value) for value in rectangle) for rectangle in boxes]


def _region(boxes):
    region = db.Region()
    for left, bottom, right, top in boxes:
        region.insert(db.Box(round(left / DBU), round(bottom / DBU), round(right / DBU), round(top / DBU)))
    return region.merged()


def _legal_pair(wires, width, space, area):
    """Whether both wires are single clean polygons clear of each other and of themselves."""
    space_units, width_units = round(space / DBU), round(width / DBU)
    regions = [_region(boxes) for boxes in wires]
    for region in regions:
        if region.count() != 1 or not region.holes().is_empty() or region.area() * DBU * DBU < area - 1e-9:
            return False
        if not region.space_check(space_units).is_empty() or not region.width_check(width_units).is_empty():
            return False
    first, second = regions
    return (first & second).is_empty() and first.separation_check(second, space_units).is_empty()


def _end_box(point, toward, width):
    """The width by width square at a wire's end, inside the wire."""
    dx, dy = _direction(point, toward)
    half = width / 2
    x, y = point
    if dx:
        return db.DBox(min(x, x + dx * width), y - half, max(x, x + dx * width), y + half)
    return db.DBox(x - half, min(y, y + dy * width), x + half, max(y, y + dy * width))


def differential_route(layout, layer="met2", pitch=None, path=((0.0, 0.0), (7.08, 0.0)), target_length=None,
                       width=None, name=None):
    """A true and a complement wire of equal length along a Manhattan path.

    The true wire runs pitch / 2 to the left of the path as it is walked from its first point,
    the complement as far to its right. Each corner makes its inner wire shorter by pitch, so
    the shorter wire gets a jog away from its partner that evens the two out. With a target
    length, at least the longer wire's natural length, the pair takes a detour beside the
    path that brings both to the target within a grid step. Width and pitch default to the
    layer's minimum width and its width plus spacing. Lengths are taken along the wires'
    centre lines from end to end.
    """
    if layer not in METAL_RULES:
        raise LayoutError(f"unknown layer {layer!r} for a differential route; layers are {', '.join(METALS)}")
    minimum_width, space, area = METAL_RULES[layer]
    width = minimum_width if width is None else width
    if width < minimum_width - 1e-9:
        raise LayoutError(f"route width {width} um is under the {layer} minimum of {minimum_width} um")
    pitch = snap(width + space) if pitch is None else pitch
    if pitch < width + space - 1e-9:
        raise LayoutError(f"route pitch {pitch} um is under the {layer} width plus spacing of {width + space:g} um")
    # Both wires are centred on the path, so half of each must fall on the grid too
    if not _on_grid(width / 2) or not _on_grid(pitch / 2):
        raise LayoutError(f"route width {width} and pitch {pitch} must be whole multiples of 0.01 um")

    # Path checks
    points = [tuple(float(value) for value in point) for point in path]
    if len(points) < 2:
        raise LayoutError(f"a differential route needs a path of at least two points, got {len(points)}")
    if not all(_on_grid(value) for point in points for value in point):
        raise LayoutError("every point of the route's path must lie on the 0.005 um grid")
    for start, end in zip(points, points[1:]):
        if start == end:
            raise LayoutError(f"the route's path repeats the point {start}")
        if start[0] != end[0] and start[1] != end[1]:
            raise LayoutError(f"the route's path from {start} to {end} is not Manhattan")
    corners = [points[0]]
    for point, following in zip(points[1:], points[2:] + [None]):
        if following is not None:
            incoming, outgoing = _direction(corners[-1], point), _direction(point, following)
            if incoming == outgoing:
                continue
            if incoming == (-outgoing[0], -outgoing[1]):
                raise LayoutError(f"the route's path turns back on itself at {point}")
        corners.append(point)
    points = corners
    directions = [_direction(a, b) for a, b in zip(points, points[1:])]
    turns = [_turn(a, b) for a, b in zip(directions, directions[1:])]
    for index, (start, end) in enumerate(zip(points, points[1:])):
        if index == 0 or index == len(turns):
            need = pitch
        elif turns[index - 1] == turns[index]:
            need = pitch + width + space
        else:
            continue
        if _distance(start, end) < need - 1e-9:
            raise LayoutError(f"the route's path from {start} to {end} is {_distance(start, end):g} um long; "
                              f"the pair at pitch {pitch:g} um needs at least {need:g} um there")

    natural = [_line_length(_offset_line(points, offset)) for offset in (pitch / 2, -pitch / 2)]
    longer = max(natural)
    if target_length is not None and target_length < longer - 1e-9:
        raise LayoutError(f"target length {target_length} um is shorter than the path's longer wire, {longer:g} um")
    detour = snap((target_length - longer) / 2) if target_length is not None else 0.0

    # Candidate detours and jogs, longest segments first and away from the turns
    margin = pitch + width + space
    outside = -1 if sum(turns) >= 0 else 1

    def roomy(line, span):
        segments = sorted(range(len(line) - 1), key=lambda index: -_distance(line[index], line[index + 1]))
        return [index for index in segments if _distance(line[index], line[index + 1]) >= span + 2 * margin - 1e-9]

    if detour > 0:
        paths = [_bump(points, index, side, detour, margin) for index in roomy(points, margin)
                 for side in (outside, -outside)]
        if not paths:
            raise LayoutError(f"no segment of the route's path is long enough to hold a detour of {margin:g} um span")
    else:
        paths = [points]

    for routed in paths:
        lines = [_offset_line(routed, offset) for offset in (pitch / 2, -pitch / 2)]
        lengths = [_line_length(line) for line in lines]
        shorter = 0 if lengths[0] < lengths[1] else 1
        jog = snap(abs(lengths[0] - lengths[1]) / 2)
        options = [lines]
        if jog > 0:
            outward = 1 if shorter == 0 else -1
            options = []
            for index in roomy(lines[shorter], width + space):
                jogged = list(lines)
                jogged[shorter] = _bump(lines[shorter], index, outward, jog, width + space)
                options.append(jogged)
        for option in options:
            wires = [_segment_boxes(line, width) for line in option]
            if _legal_pair(wires, width, space, area):
                break
        else:
            continue
        break
    else:
        raise LayoutError("the pair does not fit along the route's path: its wires, jog or detour come closer "
                          f"than the {layer} spacing of {space} um, to each other or to themselves")

    base = f"differential_{layer}_p{pitch:g}".replace(".", "p")
    cell = layout.create_cell(name or _free_name(layout, base))
    ports = {}
    for wire, line, boxes in zip(("true", "complement"), option, wires):
        for rectangle in boxes:
            box(cell, layer, *rectangle)
        ports[f"{wire}_start"] = Port(layer, _end_box(line[0], line[1], width))
        ports[f"{wire}_end"] = Port(layer, _end_box(line[-1], line[-2], width))
    lengths = {"true": _line_length(option[0]), "complement": _line_length(option[1])}
    return Route(cell, ports, lengths)
