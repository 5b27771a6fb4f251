"""Layout of the search control, drawn as two bands of device rows around routing channels.

Each band is an n row and a p row whose pins face one channel between them. The lower band
is flipped, so that its p row shares the VDD rail in the middle with the upper band's p row,
and the n rows sit on VSS rails at the bottom and top edges. Every device is one multi-finger
MOS with its gate contacts on the channel side. The source and drain columns that go to the
row's rail run down to its tap in li1; the other columns join met1 bars, and each bar and gate
reaches the channel on a met2 stub at one of a grid of slots. The channels carry met1 tracks.
"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from hadal_tiles.layout import Drawn, LayoutError, Port, box, label, new_layout, place
from hadal_tiles.primitives import mos, tap
from hadal_tiles.schematic import device_sizes
from hadal_tiles.technology import RULE, snap

PORTS = ["CLK", "SE", "RML", "RSL", "SLEN", "LE", "LE_N", "PRE_N", "WIN", "WIN_N", "SAE", "VDD", "VSS"]

# Drain, gate and source of each device, as in the schematic
TERMINALS = {
    "MCKP": ("CLK_N", "CLK", "VDD"), "MCKN": ("CLK_N", "CLK", "VSS"),
    "METP": ("SE", "CLK", "SEL"), "METN": ("SE", "CLK_N", "SEL"),
    "MEIP": ("SEL_N", "SEL", "VDD"), "MEIN": ("SEL_N", "SEL", "VSS"),
    "MEFP1": ("EFP", "SEL_N", "VDD"), "MEFP2": ("SEL", "CLK_N", "EFP"),
    "MEFN2": ("SEL", "CLK", "EFN"), "MEFN1": ("EFN", "SEL_N", "VSS"),
    "MAP1": ("AP1", "CLK", "VDD"), "MAP2": ("AP3", "SEL", "VDD"), "MAP3": ("AP1", "SA", "AP3"),
    "MAP4": ("SA_N", "SA", "AP1"), "MAP5": ("SA_N", "SAE_N", "AP1"),
    "MAN1": ("SA_N", "CLK", "AN1"), "MAN2": ("AN1", "SEL", "VSS"), "MAN3": ("AN1", "SA", "VSS"),
    "MAN4": ("SA_N", "SA", "AN2"), "MAN5": ("AN2", "SAE_N", "VSS"),
    "MSAP": ("SA", "SA_N", "VDD"), "MSAN": ("SA", "SA_N", "VSS"),
    "MENP": ("SLEN", "SA_N", "VDD"), "MENN": ("SLEN", "SA_N", "VSS"),
    "MLP1": ("LP1", "CLK", "VDD"), "MLP2": ("LE", "SA", "LP1"),
    "MLN1": ("LE", "CLK", "VSS"), "MLN2": ("LE", "SA", "VSS"),
    "MLBP": ("LE_N", "LE", "VDD"), "MLBN": ("LE_N", "LE", "VSS"),
    "MWP1": ("WP1", "SA_N", "VDD"), "MWP2": ("WIN0", "SAE", "WP1"),
    "MWN1": ("WIN0", "SA_N", "VSS"), "MWN2": ("WIN0", "SAE", "VSS"),
    "MWBP": ("WIN_N", "WIN0", "VDD"), "MWBN": ("WIN_N", "WIN0", "VSS"),
    "MWCP": ("WIN", "WIN_N", "VDD"), "MWCN": ("WIN", "WIN_N", "VSS"),
    "MRIP": ("RSL_N", "RSL", "VDD"), "MRIN": ("RSL_N", "RSL", "VSS"),
    "MPP1": ("PRE_N", "SA_N", "VDD"), "MPP2": ("PRE_N", "RSL_N", "VDD"),
    "MPN1": ("PRE_N", "SA_N", "PN1"), "MPN2": ("PN1", "RSL_N", "VSS"),
    "MRSP": ("RSO", "RML", "VDD"), "MRSN": ("RSO", "RML", "VSS"),
    "MRTP": ("RSO", "VSS", "RQ"), "MRTN": ("RSO", "VDD", "RQ"),
    "MROP": ("RMATCH", "RQ", "VDD"), "MRON": ("RMATCH", "RQ", "VSS"),
    "MRFP1": ("RFP", "RMATCH", "VDD"), "MRFP2": ("RQ", "VDD", "RFP"),
    "MRFN2": ("RQ", "VSS", "RFN"), "MRFN1": ("RFN", "RMATCH", "VSS"),
    "MEAP": ("SAE", "RMATCH", "VDD"), "MEAN": ("SAE", "RMATCH", "VSS"),
    "MEBP": ("SAE_N", "SAE", "VDD"), "MEBN": ("SAE_N", "SAE", "VSS"),
}

# Rows from left to right, the lower band's n row first. Each device's even columns carry its
# rail, or else its source; ! after the name swaps them with the odd columns and ~ mirrors
# the device. /PINS lists the levels that get a pin to the channel: G the gate, O the bar of
# the odd columns under the gate contacts, E the bar of the even columns beside the rail.
# =LEVELS before a device joins those levels to the device before it, | makes it share that
# device's last column, and +N leaves N slots of room.
ROWS = {
    "n1": "+1 MSAN~/GO | MLN2/G | =O MLN1/GO | MENN/GOO | MAN5/G | MAN4/G | MAN1!/GE | MAN3~/G | =O MAN2/G "
          "MEIN~/GO MEFN1/G | MEFN2/GO METN/GOE MCKN/GO",
    "p1": "+1 MLP2!/GE =O MLP1/G | MENP/GOOO | =G MSAP/O +2 MAP5/GO | =O MAP4/G | =G MAP3!/E =O MAP2/G | MAP1/GO "
          "MEIP~/GO MEFP1/G | MEFP2/GO METP/GOE =G MCKP/O",
    "p2": "+1 MLBP~/GO +2 MRSP/GO | MRTP!/G | MRFP2!/GE | MRFP1~/ | =G MEAP/GO MROP/GO +2 MEBP~/GO | MWP1/G "
          "| MWP2/GO MWBP~/GO | MWCP/GO MRIP~/GO | MPP1/G | =O MPP2/GO",
    "n2": "MLBN~/GO +1 MRSN/GO | MRTN!/G | MRFN2!/GE | MRFN1~/ | =G MEAN/GO MRON/GO MEBN~/GO MWN1/GO "
          "| MWN2~/G MWCN/GO MWBN~/GO | MPN2/G =O MPN1!/GE MRIN/GO",
}

BOTTOM_PADS = ["CLK", "SE"]
TOP_PADS = ["RML", "RSL", "PRE_N", "WIN", "WIN_N", "SAE"]
LEFT_PADS = ["SLEN", "LE", "LE_N"]
SUPPLIES = ("VDD", "VSS")

# Widest finger in each row type; wider devices take more fingers
MAX_FINGER = {"nfet": 1.0, "pfet": 2.0}

# Vertical met2 runs on a grid of slots, far enough apart for two gate contacts side by side
# and for the ends of two pieces of track on one channel track
PITCH = 0.46
RAIL = 0.48

# Half sizes of the via (met1 to met2) plates: long along a bar or track, short across it
VIA_HALF = RULE.via_size / 2
MCON_HALF = RULE.mcon_size / 2
PLATE_LONG = snap(VIA_HALF + RULE.met1_enclose_via_end)
PLATE_SHORT = snap(VIA_HALF + RULE.met1_enclose_via)

# Channel tracks and stubs are as wide as a via's plate across them
TRACK = 2 * PLATE_SHORT
STUB = 2 * PLATE_SHORT

# A bar ends this far past its outer columns' contacts, which leaves met1 spacing between the
# bars of two nets on neighbouring columns. A bar over a single column is then this tall to
# meet met1's minimum area.
COLUMN_REACH = snap(MCON_HALF + RULE.met1_enclose_mcon_end)
BAR = snap(math.ceil(RULE.met1_min_area / (2 * COLUMN_REACH) / 0.005) * 0.005)

# Heights above a row's rail: the tap, the E bars just clear of the rail, and the diffusion
# clear of the tap
TAP_HALF = snap(RULE.licon_size / 2 + RULE.tap_enclose_licon_end)
TAP_IMPLANT = snap(TAP_HALF + RULE.implant_enclose_diff)
E_LEVEL = snap(RAIL / 2 + RULE.met1_space + BAR / 2)
DIFF_BOTTOM = snap(TAP_HALF + RULE.diff_space)

# The outer rails sit this far in, which keeps their taps' implant inside the cell
OUTER_RAIL = TAP_IMPLANT

# SLEN drives the searchline drivers of all 17 rows, so its bars, stubs and track are wider:
# track height, stub width and bar height
WIDE = {"SLEN": (0.46, 0.30, 0.40)}

PAD = 0.42
PAD_SPACING = 3
SUPPLY_PAD = 1.0
SUPPLY_SPACE = 0.3

# The column of the left pads, wide enough for SLEN's, and the first slot clear of it
LEFT_COLUMN = 0.64
FIRST_SLOT = snap(LEFT_COLUMN + RULE.met2_space + WIDE["SLEN"][1] / 2)

# Each level's spacing to other nets, and how far a pin's shapes reach along x from its slot:
# the li1 under a gate contact, and the via plates on the bars
SPACE = {"G": RULE.li_space, "O": RULE.met1_space, "E": RULE.met1_space}
REACH = {"G": MCON_HALF, "O": PLATE_LONG, "E": PLATE_LONG}

# Extra room between the gates either side of a shared column, on the narrower device's side:
# enough for the two gate contact bars, and for the wider diffusion to clear the narrower gate
SHARE_SPACING = snap(RULE.poly_diff_space + RULE.diff_enclose_licon_end - RULE.licon_gate_space)

# The outer tracks of a channel keep the end of a stub from the far row this far from the
# near row's met2, which a gate tied to the near row's own rail has there too
EDGE_REACH = snap(PLATE_LONG + RULE.met2_space - RULE.met1_space)

# Steps by which a chain of devices moves right to line its pins up with the slots
SHIFT_STEP = 0.01


def read_sizes(netlist):
    """Device sizes of the control subcircuit in a SPICE netlist, by device name."""
    sizes = device_sizes(netlist, "control", TERMINALS)
    extra = sorted(set(sizes) - set(TERMINALS))
    if extra:
        raise LayoutError(f"{netlist}: control has devices the layout does not place: {', '.join(extra)}")
    return sizes


def build(layout, netlists="build/netlist"):
    return control(layout, read_sizes(f"{netlists}/control.spice"))


def _slot_x(slot):
    return snap(FIRST_SLOT + slot * PITCH)


def _track(net):
    return WIDE.get(net, (TRACK, STUB, BAR))


@dataclass
class Item:
    """One device of a row as the floorplan gives it, or a gap of some slots."""
    name: str
    swapped: bool = False
    flipped: bool = False
    pins: str = None
    link: str = ""
    shared: bool = False
    gap: int = 0


@dataclass
class Placed:
    name: str
    drawn: Drawn
    params: dict
    left: float
    flipped: bool
    nets: dict
    columns: list
    gate_bar: tuple
    pins: list
    bars: dict
    link: str
    shared: bool

    @property
    def width(self):
        return self.drawn["diff"].box.width()

    @property
    def right(self):
        return max([self.left + self.width] + [right for _, right in self.bars.values()])


@dataclass
class Row:
    """A row of devices, drawn upward from its rail or, when flipped, downward."""
    name: str
    type: str
    tokens: list
    direction: int = 1
    rail_y: float = 0.0
    gate: float = 0.0
    devices: list = field(default_factory=list)
    used: dict = field(default_factory=dict)
    bridges: list = field(default_factory=list)
    pad_slots: list = field(default_factory=list)

    @property
    def rail(self):
        return "VSS" if self.type == "nfet" else "VDD"

    def y(self, height):
        return snap(self.rail_y + self.direction * height)

    def box(self, cell, name, left, bottom, right, top):
        low, high = sorted((self.y(bottom), self.y(top)))
        return box(cell, name, left, low, right, high)

    def level(self, letter, net):
        """Height of a pin's plate, and bottom and top of its bar or gate contact, above the rail."""
        gate = DIFF_BOTTOM + self.gate
        if letter == "G":
            return gate + MCON_HALF, gate, gate + 2 * MCON_HALF
        if letter == "O":
            top = snap(gate + MCON_HALF - PLATE_LONG - RULE.met1_space)
            bottom = snap(top - _track(net)[2])
            if bottom < E_LEVEL + BAR / 2 + RULE.met1_space - 1e-9:
                raise LayoutError(f"the O bars of row {self.name} come too close to its E bars")
            return snap((top + bottom) / 2), bottom, top
        return E_LEVEL, snap(E_LEVEL - BAR / 2), snap(E_LEVEL + BAR / 2)

    def metal_top(self):
        """Height of the row's highest met1 or met2 above its rail."""
        return snap(DIFF_BOTTOM + self.gate + MCON_HALF + PLATE_LONG)

    def diffusion_top(self):
        return max(DIFF_BOTTOM + placed.drawn["diff"].box.top for placed in self.devices)


@dataclass
class Pin:
    """A stub into a channel: from a device, a feedthrough, a pad or a rail, or a jog
    between two tracks of one net."""
    slot: int
    net: str
    row: Row
    height: float
    kind: str = "device"
    side: str = "bottom"

    @property
    def y(self):
        return self.row.y(self.height)


def _parse(tokens):
    items = []
    link, shared = "", False
    for token in tokens:
        if token.startswith("="):
            link = token[1:]
        elif token == "|":
            shared = True
        elif token.startswith("+"):
            items.append(Item("", gap=int(token[1:])))
        else:
            name, slash, pins = token.partition("/")
            items.append(Item(name.rstrip("!~"), "!" in name, "~" in name, pins if slash else None, link, shared))
            link, shared = "", False
    return items


def _terminal_nets(name, swapped, rail):
    """Gate, odd column and even column nets of a device."""
    drain, gate, source = TERMINALS[name]
    if rail in (drain, source):
        even, odd = rail, (source if drain == rail else drain)
        if swapped:
            raise LayoutError(f"{name} goes to {rail}, so its columns cannot be swapped")
    else:
        even, odd = (drain, source) if swapped else (source, drain)
    if odd in SUPPLIES or even in SUPPLIES and even != rail:
        raise LayoutError(f"{name} reaches the other row's rail, which the floorplan cannot draw")
    return {"G": gate, "O": odd, "E": even}


def _fingers(name, size, widest, parity=None):
    """Finger count and width of one device: as few fingers as keep each under widest. When
    parity asks for an odd or even count, the next count of that parity up, or else down,
    which gives wider fingers than widest."""
    total = size.width * size.copies
    least = max(size.fingers, math.ceil(total / widest - 1e-9))
    if parity is None:
        counts = range(least, least + 8)
    else:
        first = least + (least % 2 != parity)
        counts = list(range(first, first + 16, 2)) + list(range(first - 2, 0, -2))
    for count in counts:
        finger = snap(total / count)
        if finger >= RULE.gate_width_min - 1e-9 and abs(finger * count - total) <= 0.005 * total:
            return count, finger
    raise LayoutError(f"{name}: no finger count splits {total:g} um into legal fingers")


def _end_nets(item, nets, count):
    """Nets of a device's first and last columns along the row."""
    last = nets["O"] if count % 2 else nets["E"]
    return (last, nets["E"]) if item.flipped else (nets["E"], last)


def control(layout, sizes):
    cell = layout.create_cell("control")
    tokens = [item.name for text in ROWS.values() for item in _parse(text.split()) if not item.gap]
    if sorted(tokens) != sorted(TERMINALS):
        raise LayoutError("the floorplan does not place every device exactly once")

    # Plan the rows in a scratch layout. A cycle of channel constraints that no jog can break
    # moves the feedthrough, pad or supply pin that closes it to another slot, or else keeps
    # the n row's pins off the p row's slots there.
    scratch = new_layout()
    avoid = {"n1": set(), "n2": set()}
    forbidden = set()
    rows = None
    for _ in range(40):
        if rows is None:
            rows = {name: Row(name, "nfet" if name[0] == "n" else "pfet", text.split())
                    for name, text in ROWS.items()}
            for upper, lower in (("p1", "n1"), ("p2", "n2")):
                _plan_row(scratch, rows[upper], sizes)
                _plan_row(scratch, rows[lower], sizes, rows[upper].used, avoid[lower])
            _check_pins(rows)
            planned = {name: dict(row.used) for name, row in rows.items()}
            n1, p1, p2, n2 = rows["n1"], rows["p1"], rows["p2"], rows["n2"]
            channels = [("ch1", n1, p1), ("ch2", p2, n2)]
        for name, row in rows.items():
            row.used, row.pad_slots = dict(planned[name]), []
        try:
            channel_pins, pads, routes = _connect(rows, channels, forbidden)
            break
        except _Blocked as blocked:
            movable = {(pin.net, pin.slot) for pin in blocked.pins if pin.kind in ("feed", "pad", "rail")}
            fixed = {(pin.row.name, pin.slot) for pin in blocked.pins
                     if pin.kind == "device" and pin.row.name in avoid}
            if movable - forbidden:
                forbidden |= movable
            elif any(slot not in avoid[name] for name, slot in fixed):
                for name, slot in fixed:
                    avoid[name].add(slot)
                rows = None
            else:
                raise LayoutError(str(blocked)) from None
    else:
        raise LayoutError("no choice of slots routes the channels")

    # Heights, bottom up
    n1.rail_y, n1.direction = OUTER_RAIL, 1
    track_y = {}
    bottom = n1.y(n1.metal_top()) + RULE.met1_space
    for name, lower, upper in channels:
        pieces = routes[name]
        count = max(piece[3] for piece in pieces) + 1
        heights = [max(_track(piece[0])[0] for piece in pieces if piece[3] == index) for index in range(count)]
        meeting = _meeting_tracks(channel_pins[name], pieces)
        centers = [snap(bottom + max(heights[0] / 2, EDGE_REACH))]
        for index in range(1, count):
            step = heights[index - 1] / 2 + RULE.met1_space + heights[index] / 2
            if index in meeting:
                step = max(step, 2 * PLATE_LONG + RULE.met2_space)
            centers.append(snap(centers[-1] + step))
        track_y[name] = centers
        upper.direction = -1
        upper.rail_y = snap(centers[-1] + max(heights[-1] / 2, EDGE_REACH) + RULE.met1_space + upper.metal_top())
        if name == "ch1":
            p2.rail_y, p2.direction = p1.rail_y, 1
            bottom = p2.y(p2.metal_top()) + RULE.met1_space
    height = snap(n2.rail_y + OUTER_RAIL)

    # Width: the slots and devices, then the two supply straps
    last_slot = max(max(row.used) for row in rows.values())
    strap_left = snap(max(_slot_x(last_slot) + WIDE["SLEN"][1] / 2,
                          max(placed.right for row in rows.values() for placed in row.devices)) + SUPPLY_SPACE)
    vdd_strap = (strap_left, snap(strap_left + SUPPLY_PAD))
    vss_strap = (snap(vdd_strap[1] + SUPPLY_SPACE), snap(vdd_strap[1] + SUPPLY_SPACE + SUPPLY_PAD))
    width = vss_strap[1]

    for row in rows.values():
        _draw_row(cell, row)
    _draw_supplies(cell, layout, rows, width, height, vdd_strap, vss_strap)
    for name, _, _ in channels:
        _draw_channel(cell, channel_pins[name], routes[name], track_y[name])

    ports = {}
    for net, pin in pads.items():
        x, y = _slot_x(pin.slot), pin.y
        ports[net] = Port("met2", box(cell, "met2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))
        label(cell, "met2", net, (x, y))
    ports.update(_left_pads(cell, [(routes[name], track_y[name]) for name, _, _ in channels]))

    for net, (left, right) in (("VDD", vdd_strap), ("VSS", vss_strap)):
        top = db.DBox(left, height - SUPPLY_PAD, right, height)
        bottom = db.DBox(left, 0, right, SUPPLY_PAD)
        for pad in (top, bottom):
            label(cell, "met2", net, (pad.center().x, pad.center().y))
        ports[net] = Port("met2", top)
        ports[f"{net}_BOTTOM"] = Port("met2", bottom)
    ports["boundary"] = Port("boundary", box(cell, "boundary", 0, 0, width, height))
    return Drawn(cell, ports)


def _plan_row(layout, row, sizes, opposite=None, avoid=()):
    """Place the row's devices left to right and give each pin a slot.

    All gate contacts of a row sit at one height, so each row has three fixed levels: the
    gate contacts, the O bars under them and the E bars beside the rail. Devices that share
    columns form a chain, which goes as far left as each level's spacing to the other nets
    allows, and then up to one slot farther right where its pins fit closest, or up to four
    when none fits within one. opposite holds the slots that the row across the channel
    already uses, by net; in avoid, no pin may take such a slot for another net. The devices
    are drawn in layout, a scratch layout.
    """
    opposite = opposite or {}
    items = []
    gap = 0
    for item in _parse(row.tokens):
        if item.gap:
            gap += item.gap
            continue
        item.gap, gap = gap, 0
        items.append(item)
    if items[0].shared:
        raise LayoutError(f"{items[0].name} has no device before it to share a column with")

    # Finger counts. A device whose end column would carry the wrong net for a shared column
    # takes a finger more or, failing that, fewer.
    drawn_sizes = {item.name: _fingers(item.name, sizes[item.name], MAX_FINGER[row.type]) for item in items}
    for before, item in zip(items, items[1:]):
        if not item.shared:
            continue
        nets = {one.name: _terminal_nets(one.name, one.swapped, row.rail) for one in (before, item)}
        for change in (None, before, item):
            counts = {one.name: drawn_sizes[one.name][0] + (one is change) for one in (before, item)}
            if (_end_nets(before, nets[before.name], counts[before.name])[1]
                    != _end_nets(item, nets[item.name], counts[item.name])[0]):
                continue
            if change is None:
                break
            try:
                drawn_sizes[change.name] = _fingers(change.name, sizes[change.name], MAX_FINGER[row.type],
                                                    counts[change.name] % 2)
                break
            except LayoutError:
                continue
        else:
            raise LayoutError(f"{item.name} cannot share a column with {before.name}: no legal finger counts "
                              "give them the same net there")

    # One gate contact height for the whole row
    lowest = {name: mos(layout, row.type, width=finger, length=sizes[name].length, fingers=count,
                        gate_contacts="top", well=False)["gate_top"].box.bottom
              for name, (count, finger) in drawn_sizes.items()}
    row.gate = max(lowest.values())

    # Extra spacing at shared columns, on the left and right of each device in the row
    spacing = {item.name: [0.0, 0.0] for item in items}
    for before, item in zip(items, items[1:]):
        if item.shared:
            if drawn_sizes[before.name][1] < drawn_sizes[item.name][1]:
                spacing[before.name][1] = SHARE_SPACING
            else:
                spacing[item.name][0] = SHARE_SPACING

    chains = []
    for item in items:
        if item.shared:
            chains[-1].append(item)
        else:
            chains.append([item])

    extents = {letter: [] for letter in "GOE"}
    diffusion_right = snap(FIRST_SLOT - PLATE_LONG - RULE.diff_space)
    for chain in chains:
        members = [_chain_member(layout, row, item, sizes[item.name], drawn_sizes[item.name],
                                 snap(row.gate - lowest[item.name]), spacing[item.name]) for item in chain]

        # Line up the shared columns
        for before, member in zip(members, members[1:]):
            center, theirs = before["columns"][-1]
            mine = member["columns"][0][1]
            if before["nets"][theirs] != member["nets"][mine]:
                raise LayoutError(f"{member['item'].name} cannot share a column of {member['nets'][mine]} "
                                  f"with {before['item'].name}'s {before['nets'][theirs]}")
            shift = snap(center - member["columns"][0][0])
            member["columns"] = [(snap(x + shift), letter) for x, letter in member["columns"]]
            member["base"] = {letter: (snap(low + shift), snap(high + shift))
                              for letter, (low, high) in member["base"].items()}
            member["offset"] = shift
        for index, member in enumerate(members):
            for other in members[:index]:
                for letter, (low, high) in member["base"].items():
                    if letter in other["base"] and other["nets"][letter] != member["nets"][letter]:
                        other_low, other_high = other["base"][letter]
                        if low < other_high + SPACE[letter] - 1e-9 and other_low < high + SPACE[letter] - 1e-9:
                            raise LayoutError(f"{member['item'].name} shares a column with "
                                              f"{other['item'].name}, but their {letter} levels collide")

        # Leftmost place, then the shift that fits the pins best
        room = chain[0].gap * PITCH
        least = snap(diffusion_right + RULE.diff_space + room)
        for member in members:
            for letter, (low, _) in member["base"].items():
                for left, right, net in extents[letter]:
                    if net != member["nets"][letter]:
                        least = max(least, snap(right + SPACE[letter] + room - low))
        best = None
        for step in range(4 * int(PITCH / SHIFT_STEP)):
            if best is not None and step * SHIFT_STEP >= PITCH:
                break
            x = snap(least + step * SHIFT_STEP)
            fit = _fit_pins(members, x, extents, row.used, opposite, avoid)
            if fit is None:
                continue
            slots = [slot for pins, _ in fit[0] for _, slot in pins]
            right = max(x + member["offset"] + member["width"] for member in members)
            cost = (max([right] + [_slot_x(slot) + PLATE_LONG for slot in slots]), fit[1])
            if best is None or cost < best[0]:
                best = (cost, x, fit[0])
        if best is None:
            raise LayoutError(f"no slots fit the pins of {', '.join(member['item'].name for member in members)}")
        _, x, placements = best

        for member, (pins, bars) in zip(members, placements):
            for letter, (left, right) in bars.items():
                extents[letter].append((left, right, member["nets"][letter]))
            for letter, slot in pins:
                row.used[slot] = member["nets"][letter]

        # Bars of one net on one level closer than the spacing are joined, and so are the
        # levels linked to the device before
        for member, (pins, bars) in zip(members, placements):
            item, nets = member["item"], member["nets"]
            previous = row.devices[-1] if row.devices else None
            joins = []
            for letter, (left, right) in bars.items():
                for other_left, other_right, net in extents[letter]:
                    if net == nets[letter] and other_right < left < other_right + SPACE[letter]:
                        joins.append((letter, other_right, left))
            for letter in item.link:
                if previous is None or letter not in previous.bars or previous.nets[letter] != nets[letter]:
                    raise LayoutError(f"{item.name} links its {letter} level to no device before it with that net")
                if previous.bars[letter][1] < bars[letter][0] and not any(join[0] == letter for join in joins):
                    joins.append((letter, previous.bars[letter][1], bars[letter][0]))
            for letter, left, right in joins:
                row.bridges.append((letter, nets[letter], left, right))
                extents[letter].append((left, right, nets[letter]))
            gate_bar = member["base"]["G"]
            row.devices.append(Placed(item.name, member["drawn"], member["params"], snap(x + member["offset"]),
                                      item.flipped, nets,
                                      [(snap(x + column), letter) for column, letter in member["columns"]],
                                      (snap(x + gate_bar[0]), snap(x + gate_bar[1])), pins, bars, item.link,
                                      item.shared))
        diffusion_right = max(placed.left + placed.width for placed in row.devices)


def _chain_member(layout, row, item, size, fingers, gate_extension, spacing):
    """Draw one device of a chain; its columns and bars are given from its own left edge."""
    nets = _terminal_nets(item.name, item.swapped, row.rail)
    pins = item.pins
    if pins is None:
        pins = "GO" if nets["E"] == row.rail else "GOE"
    if "E" in pins and nets["E"] == row.rail:
        raise LayoutError(f"{item.name} has no E pin: its even columns go to {row.rail}")
    count, finger = fingers
    left_spacing, right_spacing = spacing[::-1] if item.flipped else spacing
    params = {"type": row.type, "width": finger, "length": size.length, "fingers": count, "gate_contacts": "top",
              "gate_extension": gate_extension, "left_spacing": left_spacing, "right_spacing": right_spacing,
              "well": False}
    drawn = mos(layout, **params)
    width = drawn["diff"].box.width()
    columns = []
    for index in range(count + 1):
        center = drawn[f"sd{index}"].box.center().x
        columns.append((snap(width - center) if item.flipped else center, "O" if index % 2 else "E"))
    columns.sort()
    gate = drawn["gate_top"].box
    base = {"G": (snap(width - gate.right), snap(width - gate.left)) if item.flipped else (gate.left, gate.right)}
    for letter in "OE":
        if letter == "O" or nets["E"] != row.rail:
            xs = [x for x, column in columns if column == letter]
            base[letter] = (snap(min(xs) - COLUMN_REACH), snap(max(xs) + COLUMN_REACH))
    return {"item": item, "nets": nets, "pins": pins, "drawn": drawn, "params": params, "width": width,
            "columns": columns, "base": base, "offset": 0.0}


def _fit_pins(members, x, extents, taken, opposite, avoid, budget=4000):
    """Slots for the pins of a chain placed at x, or None.

    A pin's bar reaches out to its slot and must not meet another net on its level on the
    way. Pins go in the order of their bars and try the nearest slots first, and a slot
    where the row across the channel has a pin of another net last; when a pin finds no
    slot, the search backs up. Returns each device's pins and bars, and the count of slots
    shared with another net across the channel.
    """
    fixed = {letter: list(shapes) for letter, shapes in extents.items()}
    wanted = []
    for index, member in enumerate(members):
        for letter, (low, high) in member["base"].items():
            fixed[letter].append((snap(x + low), snap(x + high), member["nets"][letter]))
        for letter in member["pins"]:
            low, high = member["base"][letter]
            wanted.append((snap(x + low), snap(x + high), letter, member["nets"][letter], index))
    wanted.sort(key=lambda pin: (pin[0] + pin[1], pin[4]))

    def candidates(pin, chosen):
        low, high, letter, net, _ = pin
        found = []
        for slot in range(max(0, math.floor((low - 1.2 - FIRST_SLOT) / PITCH)),
                          math.ceil((high + 1.2 - FIRST_SLOT) / PITCH) + 1):
            if slot in taken or any(slot == other[0] for other in chosen):
                continue
            if slot in avoid and opposite.get(slot, net) != net:
                continue
            spot = _slot_x(slot)
            left, right = min(low, spot - REACH[letter]), max(high, spot + REACH[letter])
            shapes = fixed[letter] + [sweep for _, sweep, other_letter in chosen if other_letter == letter]
            if all(other == net or left >= other_right + SPACE[letter] - 1e-9
                   or right <= other_left - SPACE[letter] + 1e-9 for other_left, other_right, other in shapes):
                crossing = opposite.get(slot, net) != net
                found.append((abs(spot - (low + high) / 2) + 0.5 * crossing, slot, (left, right, net)))
        return sorted(found)

    steps = [0]

    def search(chosen):
        if len(chosen) == len(wanted):
            return chosen
        steps[0] += 1
        if steps[0] > budget:
            return None
        pin = wanted[len(chosen)]
        for _, slot, sweep in candidates(pin, chosen)[:4]:
            result = search(chosen + [(slot, sweep, pin[2])])
            if result is not None:
                return result
        return None

    chosen = search([])
    if chosen is None:
        return None
    placements = []
    for index, member in enumerate(members):
        bars = {letter: (snap(x + low), snap(x + high)) for letter, (low, high) in member["base"].items()}
        pins = []
        for pin, (slot, (left, right, _), _) in zip(wanted, chosen):
            if pin[4] == index:
                pins.append((pin[2], slot))
                bars[pin[2]] = (min(bars[pin[2]][0], left), max(bars[pin[2]][1], right))
        placements.append((sorted(pins, key=lambda pin: pin[1]), bars))
    crossings = sum(opposite.get(slot, pin[3]) != pin[3] for pin, (slot, _, _) in zip(wanted, chosen))
    return placements, crossings


def _check_pins(rows):
    """Every net that leaves a group of joined bars and shared columns needs a pin in that group."""
    parent = {}

    def find(node):
        while parent[node] != node:
            node = parent[node]
        return node

    def join(one, other):
        parent[find(one)] = find(other)

    nets = {}
    pinned = set()
    for row in rows.values():
        previous = None
        for placed in row.devices:
            for letter, net in placed.nets.items():
                if not (letter == "E" and net == row.rail):
                    parent[(placed.name, letter)] = (placed.name, letter)
                    nets[(placed.name, letter)] = net
            pinned.update((placed.name, letter) for letter, _ in placed.pins)
            for letter in placed.link:
                join((placed.name, letter), (previous.name, letter))
            if placed.shared and (placed.name, placed.columns[0][1]) in parent:
                join((placed.name, placed.columns[0][1]), (previous.name, previous.columns[-1][1]))
            previous = placed
    groups = {}
    for node in parent:
        groups.setdefault(nets[node], {}).setdefault(find(node), []).append(node)
    for net, parts in groups.items():
        if len(parts) == 1 and net not in PORTS and net not in SUPPLIES:
            continue
        for nodes in parts.values():
            if not any(node in pinned for node in nodes):
                where = ", ".join(f"{name} {letter}" for name, letter in nodes)
                raise LayoutError(f"{net} at {where} has no pin to the channel")


class _Blocked(LayoutError):
    """A cycle of channel constraints with no free slot to jog in, and the pins that close it."""

    def __init__(self, message, pins):
        super().__init__(message)
        self.pins = pins


def _connect(rows, channels, forbidden):
    """Each channel's pins, with feedthroughs, pads and supply pins on free slots, the top and
    bottom pads, and each channel's pieces of track. forbidden holds (net, slot) pairs that
    an earlier try found blocking."""
    n1, p1, p2, n2 = rows["n1"], rows["p1"], rows["p2"], rows["n2"]

    # Device pins. A gate tied to its own row's rail reaches it across the row instead.
    channel_pins = {}
    for name, lower, upper in channels:
        channel_pins[name] = []
        for side, row in (("bottom", lower), ("top", upper)):
            for placed in row.devices:
                for letter, slot in placed.pins:
                    net = placed.nets[letter]
                    if net != row.rail:
                        channel_pins[name].append(Pin(slot, net, row, row.level(letter, net)[0], side=side))
    limit = max(max(row.used) for row in rows.values()) + 6

    def barred(net):
        return {slot for other, slot in forbidden if other == net}

    # Nets that both bands use cross the two p rows at one free slot
    nets_1 = {pin.net for pin in channel_pins["ch1"]}
    nets_2 = {pin.net for pin in channel_pins["ch2"]}
    for net in sorted((nets_1 & nets_2) - set(SUPPLIES)):
        wanted = [pin for pin in channel_pins["ch1"] + channel_pins["ch2"] if pin.net == net]
        slot = _free_slot([p1, p2], wanted, limit, barred(net), [n1.used, n2.used], net)
        for row, channel, side in ((p1, "ch1", "top"), (p2, "ch2", "bottom")):
            row.used[slot] = net
            channel_pins[channel].append(Pin(slot, net, row, 0.0, "feed", side))

    # Top and bottom pads, whose wires cross the outer n rows
    pads = {}
    for names, row, channel, side, other in ((BOTTOM_PADS, n1, "ch1", "bottom", p1),
                                             (TOP_PADS, n2, "ch2", "top", p2)):
        for net in names:
            wanted = [pin for pin in channel_pins[channel] if pin.net == net]
            blocked = {slot + step for slot in row.pad_slots for step in range(1 - PAD_SPACING, PAD_SPACING)}
            slot = _free_slot([row], wanted, limit, blocked | barred(net), [other.used], net)
            row.pad_slots.append(slot)
            row.used[slot] = net
            pads[net] = Pin(slot, net, row, snap(PAD / 2 - OUTER_RAIL), "pad", side)
            channel_pins[channel].append(pads[net])

    # Supply pins from the rails, for gates tied to the other row's rail
    for name, lower, upper in channels:
        for net in SUPPLIES:
            wanted = [pin for pin in channel_pins[name] if pin.net == net]
            if not wanted:
                continue
            row, other = (lower, upper) if lower.rail == net else (upper, lower)
            blocked = {slot + step for slot in row.pad_slots for step in (-1, 0, 1)}
            slot = _free_slot([row], wanted, limit, blocked | barred(net), [other.used], net)
            row.used[slot] = net
            channel_pins[name].append(Pin(slot, net, row, 0.0, "rail", "bottom" if row is lower else "top"))

    # Tracks; a left pad net leaves from the first channel that carries it
    routes = {}
    leaving = []
    for name, _, _ in channels:
        left = [net for net in LEFT_PADS if net not in leaving and any(pin.net == net for pin in channel_pins[name])]
        leaving += left
        pieces, jogs = _assign_tracks(channel_pins[name], left)
        routes[name] = pieces
        channel_pins[name] += jogs
    if sorted(leaving) != sorted(LEFT_PADS):
        raise LayoutError(f"no channel carries {', '.join(sorted(set(LEFT_PADS) - set(leaving)))}")
    return channel_pins, pads, routes


def _free_slot(rows, pins, limit, blocked, opposite, net):
    """The slot free in all rows that stretches the pins' span least, where meeting a pin of
    another net across the channel counts as three slots of stretch."""
    slots = [pin.slot for pin in pins]
    center = sum(slots) / len(slots) if slots else 0
    best = None
    for slot in range(limit):
        if any(slot in row.used for row in rows) or slot in blocked:
            continue
        stretch = (max(0, min(slots) - slot) + max(0, slot - max(slots))) if slots else 0
        crossing = sum(other.get(slot, net) != net for other in opposite)
        cost = (stretch + 3 * crossing, abs(slot - center))
        if best is None or cost < best[0]:
            best = (cost, slot)
    if best is None:
        raise LayoutError(f"no free slot left for {net}")
    return best[1]


def _assign_tracks(pins, left_nets):
    """Tracks for a channel, with a jog to break each cycle of vertical constraints.

    Returns the pieces as (net, first slot, last slot, track), and the jogs, each a pin
    where a net changes track at a slot that no other pin of the channel uses.
    """
    jogs = []
    while True:
        pieces, cycle = _left_edge(pins + jogs, left_nets)
        if cycle is None:
            return pieces, jogs
        used = {pin.slot for pin in pins + jogs}
        splits = []
        for net, low, high in cycle:
            middle = (low + high) / 2
            splits += [(abs(slot - middle), slot, net) for slot in range(max(low + 1, 0), high) if slot not in used]
        if not splits:
            ends = {(net, slot) for net, low, high in cycle for slot in (low, high)}
            raise _Blocked(f"channel pins form a cycle among {', '.join(sorted({piece[0] for piece in cycle}))}"
                           " with no free slot to jog in", [pin for pin in pins if (pin.net, pin.slot) in ends])
        _, slot, net = min(splits)
        jogs.append(Pin(slot, net, None, 0.0, "jog", "jog"))


def _left_edge(pins, left_nets):
    """Constrained left-edge track assignment with doglegs at the pins.

    Each net is cut at its pins into pieces, and each piece takes a track, bottom track
    first. A net whose pin comes up from the lower row at a slot must lie below a net whose
    pin comes down from the upper row there, so that their stubs do not meet. Returns the
    pieces as (net, first slot, last slot, track), where a left pad's piece starts at slot
    -2, or else the pieces of a cycle of constraints.
    """
    slots = {}
    sides = {}
    for pin in pins:
        slots.setdefault(pin.net, set()).add(pin.slot)
        sides.setdefault(pin.slot, {}).setdefault(pin.side, set()).add(pin.net)
    pieces = []
    for net in sorted(slots):
        columns = sorted(slots[net])
        if net in left_nets:
            pieces.append((net, -2, columns[0]))
        elif len(columns) == 1:
            pieces.append((net, columns[0], columns[0]))
        pieces += [(net, low, high) for low, high in zip(columns, columns[1:])]

    ends = {}
    for index, (net, low, high) in enumerate(pieces):
        for slot in (low, high):
            ends.setdefault((net, slot), []).append(index)
    below = {index: set() for index in range(len(pieces))}
    for slot, nets in sides.items():
        for lower in nets.get("bottom", ()):
            for upper in nets.get("top", ()):
                if lower != upper:
                    for index in ends[(upper, slot)]:
                        below[index].update(ends[(lower, slot)])

    tracks = {}
    track = 0
    while len(tracks) < len(pieces):
        ready = sorted((pieces[index][1], index) for index in range(len(pieces))
                       if index not in tracks and all(tracks.get(other, track) < track for other in below[index]))
        if not ready:
            return pieces, [pieces[index] for index in _cycle(below, set(tracks))]
        end = None
        for start, index in ready:
            net = pieces[index][0]
            if end is None or start > end[0] or (start == end[0] and net == end[1]):
                tracks[index] = track
                end = (pieces[index][2], net)
        track += 1
    return [piece + (tracks[index],) for index, piece in enumerate(pieces)], None


def _cycle(below, done):
    """One cycle among the pieces not yet on a track, following the must-lie-below edges."""
    state = {}
    path = []

    def visit(node):
        state[node] = "open"
        path.append(node)
        for other in below[node]:
            if other in done:
                continue
            if state.get(other) == "open":
                return path[path.index(other):]
            if other not in state:
                found = visit(other)
                if found:
                    return found
        state[node] = "closed"
        path.pop()
        return None

    for node in below:
        if node not in done and node not in state:
            found = visit(node)
            if found:
                return found
    raise LayoutError("channel constraints block the track assignment without forming a cycle")


def _meeting_tracks(pins, pieces):
    """Tracks that need the wider pitch from the track below, because at some slot a stub
    from the lower row ends on that track and one from the upper row on this."""
    tracks = {}
    for net, low, high, track in pieces:
        for slot in (low, high):
            tracks.setdefault((net, slot), []).append(track)
    ends = {}
    for pin in pins:
        if pin.side == "bottom":
            ends.setdefault(pin.slot, {})["bottom"] = max(tracks[(pin.net, pin.slot)])
        elif pin.side == "top":
            ends.setdefault(pin.slot, {})["top"] = min(tracks[(pin.net, pin.slot)])
    return {sides["top"] for sides in ends.values()
            if sides.keys() == {"bottom", "top"} and sides["top"] == sides["bottom"] + 1}


def _via(cell, x, y, stub=STUB, upper=True, lower=True, tall=False):
    """One via from met1 to met2 with its plates, the met1 plate long along x unless tall."""
    box(cell, "via", x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
    if lower:
        half_x, half_y = (PLATE_SHORT, PLATE_LONG) if tall else (PLATE_LONG, PLATE_SHORT)
        box(cell, "met1", x - half_x, y - half_y, x + half_x, y + half_y)
    if upper:
        box(cell, "met2", x - stub / 2, y - PLATE_LONG, x + stub / 2, y + PLATE_LONG)


def _mcon(cell, x, y):
    box(cell, "mcon", x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF)


def _draw_row(cell, row):
    gate_y = DIFF_BOTTOM + row.gate
    mirrored = row.direction < 0
    previous = None
    for placed in row.devices:
        drawn = mos(cell.layout(), **placed.params, name=f"control_{placed.name}")
        if placed.flipped:
            place(cell, drawn, placed.left + placed.width, row.y(DIFF_BOTTOM), mirror_x=not mirrored, rotation=180)
        else:
            place(cell, drawn, placed.left, row.y(DIFF_BOTTOM), mirror_x=mirrored)
        column_bottom = DIFF_BOTTOM + drawn["sd0"].box.bottom
        column_top = DIFF_BOTTOM + drawn["sd0"].box.top
        slots = {}
        for letter, slot in placed.pins:
            slots.setdefault(letter, []).append(_slot_x(slot))
        stubs = {letter: _track(net)[1] for letter, net in placed.nets.items()}

        # Gate contacts, with the li1 bar out to the pins
        left, right = placed.bars["G"]
        row.box(cell, "li1", left, gate_y, right, gate_y + 2 * MCON_HALF)
        for x in slots.get("G", []):
            center = row.y(gate_y + MCON_HALF)
            _mcon(cell, x, center)
            _via(cell, x, center, stubs["G"], tall=True)
            if placed.nets["G"] == row.rail:
                box(cell, "met2", x - stubs["G"] / 2, min(center, row.rail_y), x + stubs["G"] / 2,
                    max(center, row.rail_y))
                _via(cell, x, row.rail_y, stubs["G"])

        # O columns up to their bar under the gate contacts
        center, bottom, top = row.level("O", placed.nets["O"])
        for x, letter in placed.columns:
            if letter == "O":
                row.box(cell, "li1", x - MCON_HALF, column_top - 0.01, x + MCON_HALF, gate_y - RULE.li_space)
                _mcon(cell, x, row.y(top - PLATE_SHORT))
        row.box(cell, "met1", placed.bars["O"][0], bottom, placed.bars["O"][1], top)
        for x in slots.get("O", []):
            _via(cell, x, row.y(center), stubs["O"], lower=False)

        # E columns down to the rail's tap, or to their bar beside it
        even = [x for x, letter in placed.columns if letter == "E"]
        if placed.nets["E"] == row.rail:
            for x in even:
                row.box(cell, "li1", x - MCON_HALF, 0, x + MCON_HALF, column_bottom + 0.01)
        else:
            center, bottom, top = row.level("E", placed.nets["E"])
            for x in even:
                row.box(cell, "li1", x - MCON_HALF, center - MCON_HALF, x + MCON_HALF, column_bottom + 0.01)
                _mcon(cell, x, row.y(center))
            row.box(cell, "met1", placed.bars["E"][0], bottom, placed.bars["E"][1], top)
            for x in slots.get("E", []):
                _via(cell, x, row.y(center), stubs["E"], lower=False)

        # The gate contact bars either side of a shared column are too close for two npc shapes
        if placed.shared:
            margin = RULE.npc_enclose_poly_licon
            row.box(cell, "npc", previous.gate_bar[1] - 0.05, gate_y - margin, placed.gate_bar[0] + 0.05,
                    gate_y + 2 * MCON_HALF + margin)
        previous = placed

    for letter, net, left, right in row.bridges:
        _, bottom, top = row.level(letter, net)
        row.box(cell, "li1" if letter == "G" else "met1", left - 0.1, bottom, right + 0.1, top)

    # One implant over the whole row, which closes the gaps between devices
    implant = "nsdm" if row.type == "nfet" else "psdm"
    margin = RULE.implant_enclose_diff
    row.box(cell, implant, row.devices[0].left - margin, TAP_IMPLANT,
            max(placed.left + placed.width for placed in row.devices) + margin, row.diffusion_top() + margin)


def _draw_supplies(cell, layout, rows, width, height, vdd_strap, vss_strap):
    n1, p1, p2, n2 = rows["n1"], rows["p1"], rows["p2"], rows["n2"]
    margin = 0.2
    ptap = tap(layout, "ptap", length=snap(width - 2 * margin), name="control_ptap")
    ntap = tap(layout, "ntap", length=snap(width - 2 * margin), name="control_ntap")
    for rail_y, drawn, strap in ((n1.rail_y, ptap, vss_strap), (p1.rail_y, ntap, vdd_strap),
                                 (n2.rail_y, ptap, vss_strap)):
        box(cell, "met1", 0, rail_y - RAIL / 2, width, rail_y + RAIL / 2)
        strip = place(cell, drawn, margin, rail_y - TAP_HALF)["li1"].box
        for index in range(int((strip.width() - 2 * MCON_HALF) / 0.5) + 1):
            _mcon(cell, snap(strip.left + MCON_HALF + index * 0.5), rail_y)
        center = (strap[0] + strap[1]) / 2
        for offset in (-0.32, 0.0, 0.32):
            x = snap(center + offset)
            box(cell, "via", x - VIA_HALF, rail_y - VIA_HALF, x + VIA_HALF, rail_y + VIA_HALF)
    for left, right in (vdd_strap, vss_strap):
        box(cell, "met2", left, 0, right, height)

    # n-well over both p rows and the VDD rail between them
    enclosure = RULE.nwell_enclose_pdiff
    box(cell, "nwell", 0, p1.y(p1.diffusion_top() + enclosure), width, p2.y(p2.diffusion_top() + enclosure))


def _draw_channel(cell, pins, pieces, centers):
    for net, low, high, track in pieces:
        height = _track(net)[0]
        y = centers[track]
        left = 0 if low < 0 else _slot_x(low) - PLATE_LONG
        box(cell, "met1", left, y - height / 2, _slot_x(high) + PLATE_LONG, y + height / 2)
    for pin in pins:
        x = _slot_x(pin.slot)
        stub = _track(pin.net)[1]
        ys = [centers[track] for net, low, high, track in pieces if net == pin.net and pin.slot in (low, high)]
        for y in ys:
            _via(cell, x, y, stub)
        if pin.kind == "jog":
            box(cell, "met2", x - stub / 2, min(ys), x + stub / 2, max(ys))
            continue
        end = pin.y
        far = max(ys) if pin.side == "bottom" else min(ys)
        box(cell, "met2", x - stub / 2, min(far, end), x + stub / 2, max(far, end))
        if pin.kind == "rail":
            _via(cell, x, end, stub)


def _left_pads(cell, channels):
    """Pads at the left edge for the nets whose tracks run out to it.

    A pad sits at its track's height unless another comes within 1 um, which pushes both
    apart; each pad then reaches its track on a met2 wire of its own in the left column.
    """
    pads = sorted((centers[track], net) for pieces, centers in channels
                  for net, low, _, track in pieces if low < 0)
    heights = [track for track, _ in pads]
    for _ in range(len(pads) * 4):
        for index in range(len(pads) - 1):
            short = heights[index] + 1.0 - heights[index + 1]
            if short > 0:
                heights[index] = snap(heights[index] - short / 2 - 0.005)
                heights[index + 1] = snap(heights[index + 1] + short / 2 + 0.005)

    ports = {}
    spans = []
    for (track, net), y in zip(pads, heights):
        size = LEFT_COLUMN if net in WIDE else PAD
        cuts = 2 if net in WIDE else 1
        for index in range(cuts):
            x = snap(size / 2 + (index - (cuts - 1) / 2) * (RULE.via_size + RULE.via_space))
            _via(cell, x, track, upper=False)
        pad = box(cell, "met2", 0, y - size / 2, size, y + size / 2)
        box(cell, "met2", 0, min(y, track - PLATE_LONG), size, max(y, track + PLATE_LONG))
        spans.append((min(pad.bottom, track - PLATE_LONG), max(pad.top, track + PLATE_LONG), net))
        label(cell, "met2", net, (size / 2, y))
        ports[net] = Port("met2", pad)
    for (_, top, net), (bottom, _, other) in zip(spans, spans[1:]):
        if bottom - top < RULE.met2_space:
            raise LayoutError(f"the left pads of {net} and {other} crowd each other")
    return ports
