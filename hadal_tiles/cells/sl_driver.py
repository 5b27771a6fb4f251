"""Layout of one column's searchline driver: the key and mask latches, the search gates and the output drivers.

The cell is one column pitch wide, so that a row of drivers abuts below the array, and
stacks two tiers. The lower tier holds both latches and the two NOR-like gates, n row over
the VSS rail and p row under the VDD rail. The upper tier holds the NAND gates and the
output inverters, p row over the VDD rail with the VDDSL rail across its pull-ups, and n
row above. The device sizes come from the schematic's netlist.
"""

import math
from dataclasses import dataclass

import klayout.db as db

from hadal_tiles.cells.tcam_cell import build as build_row
from hadal_tiles.layout import Drawn, LayoutError, Port, box, label, layer, new_layout, place
from hadal_tiles.primitives import tap, via_array
from hadal_tiles.schematic import device_sizes
from hadal_tiles.technology import RULE, snap

# Devices of each chain, left to right
KEY_LATCH = {"nfet": ["MKTN", "MKFN2", "MKFN1", "MKIN"], "pfet": ["MKTP", "MKFP2", "MKFP1", "MKIP"]}
SEARCH_GATES = {"nfet": ["MXN2", "MXN1", "MBN1", "MBN2"], "pfet": ["MXP2", "MXP1", "MBP1", "MBP2"]}
MASK_LATCH = {"nfet": ["MMIN", "MMFN1", "MMFN2", "MMTN"], "pfet": ["MMIP", "MMFP1", "MMFP2", "MMTP"]}
NAND_SL = {"nfet": ["MSAN1", "MSAN2"], "pfet": ["MSAP1", "MSAP2"]}
NAND_SLB = {"nfet": ["MSBN2", "MSBN1"], "pfet": ["MSBP2", "MSBP1"]}
OUTPUT_FINGERS = {"MSOP": 4, "MSBOP": 4, "MSON": 2, "MSBON": 2}

DEVICES = [name for group in (KEY_LATCH, SEARCH_GATES, MASK_LATCH, NAND_SL, NAND_SLB)
           for names in group.values() for name in names] + list(OUTPUT_FINGERS)
PORTS = ["KEY", "KMASK", "LE", "LE_N", "SLEN", "SL", "SLB", "VDDSL", "VDD", "VSS"]

# Edge margin that gives 0.27 um of diffusion spacing to the neighbouring driver, and the
# margin of rows that the n-well must enclose in the cell alone
EDGE = snap(RULE.diff_space / 2)
ROW_MARGIN = max(EDGE, RULE.nwell_enclose_pdiff)

RAIL_HEIGHT = 0.48
BUS_HEIGHT = 0.3
SEARCHLINE_WIDTH = 0.3
PORT_LENGTH = 0.5
PIN_PAD = 0.42
STRAP_WIDTH = 0.2

# Extra room between a contact column and the gate of a narrower neighbour, so that the
# wider diffusion can step out 0.075 um clear of that gate and still enclose the column's
# upper contacts by 0.06 um on that side
JOG = snap(RULE.poly_diff_space + RULE.diff_enclose_licon_end - RULE.licon_gate_space)

HALF_LICON = RULE.licon_size / 2
PAD_HALF_WIDTH = HALF_LICON + RULE.poly_enclose_licon
PAD_HALF_HEIGHT = HALF_LICON + RULE.poly_enclose_licon_end
LI_HALF_LONG = HALF_LICON + RULE.li_enclose_licon_end
MCON_HALF_ACROSS = HALF_LICON + RULE.met1_enclose_mcon
MCON_HALF_ALONG = HALF_LICON + RULE.met1_enclose_mcon_end
VIA_PLATE_HALF = snap(RULE.via_size / 2 + RULE.met1_enclose_via_end)
TAP_HEIGHT = 2 * RULE.tap_enclose_licon_end + RULE.licon_size


def read_sizes(netlist):
    """Device sizes of the sl_driver subcircuit in a SPICE netlist, by device name."""
    sizes = device_sizes(netlist, "sl_driver", DEVICES)
    for name in DEVICES:
        size = sizes[name]
        if name not in OUTPUT_FINGERS and (size.fingers != 1 or size.copies != 1):
            raise LayoutError(f"{netlist}: {name} has nf={size.fingers} m={size.copies}; the driver draws it as one"
                              f" finger")
    return sizes


def finger_width(sizes, name):
    """Width of each finger of an output device, whose fingers together give the schematic's width."""
    size = sizes[name]
    fingers = OUTPUT_FINGERS[name]
    total = size.width * size.copies
    width = snap(total / fingers)
    if width < RULE.gate_width_min - 1e-9:
        raise LayoutError(f"{name} of {total:g} um gives fingers of {width:g} um, below the kit's minimum of"
                          f" {RULE.gate_width_min} um")
    if abs(width * fingers - total) > 0.01 * total:
        raise LayoutError(f"{name}: {fingers} fingers of {width:g} um miss the schematic's {total:g} um by more"
                          f" than 1 %")
    return width


@dataclass
class Chain:
    """A row of devices sharing their source and drain columns: gate poly and column li1 boxes."""

    bottom: float
    gates: list
    columns: list
    tops: list
    left: float
    right: float

    def gate_x(self, index):
        return self.gates[index].center().x

    def column_x(self, index):
        return self.columns[index].center().x

    @property
    def top(self):
        return max(self.tops)

    @property
    def column_top(self):
        return max(column.top for column in self.columns)

    @property
    def contact_y(self):
        """Centre of the lowest contact of every column."""
        return snap(self.bottom + RULE.diff_enclose_licon + HALF_LICON)


def jogs(widths):
    """Extra spacing on the (left, right) of each column, towards the narrower of two devices."""
    spacing = [(0.0, 0.0)]
    for left, right in zip(widths, widths[1:]):
        spacing.append((JOG, 0.0) if left < right else (0.0, JOG) if left > right else (0.0, 0.0))
    return spacing + [(0.0, 0.0)]


def wider(*spacings):
    """The larger of several column spacings, which keeps the gates of several chains in line."""
    return (max(spacing[0] for spacing in spacings), max(spacing[1] for spacing in spacings))


def _lefts(x, devices, spacing):
    """Left edges of the gates and of the contact columns of a chain starting at x."""
    gates, columns = [], []
    column = x + RULE.diff_enclose_licon_end
    for index, (_, length) in enumerate(devices):
        columns.append(snap(column))
        gate = snap(column + RULE.licon_size + RULE.licon_gate_space + spacing[index][1])
        gates.append(gate)
        column = gate + length + RULE.licon_gate_space + spacing[index + 1][0]
    columns.append(snap(column))
    return gates, columns


def chain_length(devices, spacing=None):
    spacing = spacing or jogs([width for width, _ in devices])
    _, columns = _lefts(0.0, devices, spacing)
    return snap(columns[-1] + RULE.licon_size + RULE.diff_enclose_licon_end)


def _contacts(height):
    """Offsets of the contacts in a column, packed up from the diffusion's lower edge."""
    pitch = RULE.licon_size + RULE.licon_space
    count = max(1, int((height - 2 * RULE.diff_enclose_licon + RULE.licon_space) / pitch + 1e-9))
    return [snap(RULE.diff_enclose_licon + index * pitch) for index in range(count)]


def draw_chain(cell, x, y, devices, spacing=None):
    """Draw devices (width, length) left to right, bottom aligned at y, each sharing a column with the next.

    Gates stop 0.13 um past their diffusion; the caller extends them to their contacts.
    """
    widths = [width for width, _ in devices]
    spacing = spacing or jogs(widths)
    gate_lefts, column_lefts = _lefts(x, devices, spacing)
    end = RULE.diff_enclose_licon_end

    # Diffusion of each device, kept clear of a narrower neighbour's gate
    gates, tops = [], []
    for index, (width, length) in enumerate(devices):
        left = column_lefts[index] - end
        right = column_lefts[index + 1] + RULE.licon_size + end
        if index > 0 and widths[index - 1] < width:
            left = max(left, gate_lefts[index - 1] + devices[index - 1][1] + RULE.poly_diff_space)
        if index < len(devices) - 1 and widths[index + 1] < width:
            right = min(right, gate_lefts[index + 1] - RULE.poly_diff_space)
        box(cell, "diff", left, y, right, y + width)
        gates.append(box(cell, "poly", gate_lefts[index], y - RULE.poly_past_diff, gate_lefts[index] + length,
                         y + width + RULE.poly_past_diff))
        tops.append(snap(y + width))

    # Contact columns as tall as the wider neighbour
    columns = []
    for index, left in enumerate(column_lefts):
        offsets = _contacts(max(widths[max(index - 1, 0)], widths[min(index, len(widths) - 1)]))
        for offset in offsets:
            box(cell, "licon", left, y + offset, left + RULE.licon_size, y + offset + RULE.licon_size)
        columns.append(box(cell, "li1", left, y + offsets[0] - RULE.li_enclose_licon_end, left + RULE.licon_size,
                           y + offsets[-1] + RULE.licon_size + RULE.li_enclose_licon_end))
    return Chain(snap(y), gates, columns, tops, snap(x), snap(column_lefts[-1] + RULE.licon_size + end))


def _join_close(boxes, space):
    """Replace boxes that stand closer than space by their bounding box, until none do."""
    boxes = list(boxes)
    index = 0
    while index < len(boxes):
        near = [other for other in range(index + 1, len(boxes))
                if boxes[index].enlarged(space - 1, space - 1).overlaps(boxes[other])]
        if near:
            boxes[index] = boxes[index] + boxes.pop(near[0])
            index = 0
        else:
            index += 1
    return boxes


class Driver:
    """The driver cell while it is drawn, with its rows, its levels and the helpers every step uses."""

    def __init__(self, layout, sizes, width, name="sl_driver", enables_from=0.0):
        self.layout = layout
        self.sizes = sizes
        self.width = width
        self.enables_from = enables_from
        self.cell = layout.create_cell(name)
        self.ports = {}
        self.nitride_cuts = []
        self.vias = {}

    # Drawing helpers

    def rect(self, name, left, bottom, right, top):
        return box(self.cell, name, min(left, right), min(bottom, top), max(left, right), max(bottom, top))

    def mcon(self, x, y):
        return self.rect("mcon", x - HALF_LICON, y - HALF_LICON, x + HALF_LICON, y + HALF_LICON)

    def via(self, bottom, top, x, y, grow="y"):
        key = (bottom, top, grow)
        if key not in self.vias:
            self.vias[key] = via_array(self.layout, bottom, top, grow=grow,
                                       name=f"{self.cell.name}_{bottom}_{top}_{grow}")
        return place(self.cell, self.vias[key], x, y)

    def gate_contact(self, x, y, li="x"):
        """A poly pad with its licon centred at (x, y); li is the long side of its li1, x or y."""
        self.rect("poly", x - PAD_HALF_WIDTH, y - PAD_HALF_HEIGHT, x + PAD_HALF_WIDTH, y + PAD_HALF_HEIGHT)
        self.rect("licon", x - HALF_LICON, y - HALF_LICON, x + HALF_LICON, y + HALF_LICON)
        margin = HALF_LICON + RULE.npc_enclose_poly_licon
        self.nitride_cuts.append(db.DBox(x - margin, y - margin, x + margin, y + margin))
        if li == "x":
            return self.rect("li1", x - LI_HALF_LONG, y - HALF_LICON, x + LI_HALF_LONG, y + HALF_LICON)
        return self.rect("li1", x - HALF_LICON, y - LI_HALF_LONG, x + HALF_LICON, y + LI_HALF_LONG)

    def extend(self, gate, bottom, top):
        """Lengthen a gate's poly to cover bottom..top."""
        return self.rect("poly", gate.left, min(bottom, gate.bottom), gate.right, max(top, gate.top))

    def shared_gate(self, lower, upper):
        """One poly from a gate of a lower row to the gate over it in an upper row."""
        if abs(lower.center().x - upper.center().x) > 1e-6:
            raise LayoutError(f"gates at x {lower.center().x:.3f} and {upper.center().x:.3f} do not line up")
        return self.rect("poly", lower.left, lower.bottom, lower.right, upper.top)

    def strip(self, x, bottom, top, layer_name="li1", width=RULE.li_width):
        return self.rect(layer_name, x - width / 2, bottom, x + width / 2, top)

    def devices(self, names):
        return [(self.sizes[name].width, self.sizes[name].length) for name in names]

    def fingers(self, name):
        return [(finger_width(self.sizes, name), self.sizes[name].length)] * OUTPUT_FINGERS[name]

    def margin(self, lengths, what):
        """Side margin of chains spread across the cell with a diffusion space between them."""
        needed = sum(lengths) + (len(lengths) - 1) * RULE.diff_space
        margin = snap(math.floor((self.width - needed) / 2 / 0.005 + 1e-6) * 0.005)
        if margin < ROW_MARGIN - 1e-9:
            raise LayoutError(f"{what} need {needed + 2 * ROW_MARGIN:.3f} um, more than the column pitch of"
                              f" {self.width:.3f} um")
        return margin

    # Lower tier

    def draw_lower_tier(self):
        groups = [KEY_LATCH, SEARCH_GATES, MASK_LATCH]
        spacings = []
        for group in groups:
            n_spacing = jogs([self.sizes[name].width for name in group["nfet"]])
            p_spacing = jogs([self.sizes[name].width for name in group["pfet"]])
            spacings.append([wider(n, p) for n, p in zip(n_spacing, p_spacing)])
        lengths = [chain_length(self.devices(group["nfet"]), spacing) for group, spacing in zip(groups, spacings)]
        x = self.margin(lengths, "the latches and search gates")
        starts = []
        for length in lengths:
            starts.append(x)
            x = snap(x + length + RULE.diff_space)

        # Substrate tap under the VSS rail, LE bus above it
        ground_tap = tap(self.layout, "ptap", length=self.width - 2 * EDGE, name=f"{self.cell.name}_ptap")
        ground_tap = place(self.cell, ground_tap, EDGE, EDGE)
        self.ground_tap_top = ground_tap["tap"].box.top
        self.ground_li = ground_tap["li1"].box
        self.clock_y = snap(max(RAIL_HEIGHT + RULE.met1_space + BUS_HEIGHT / 2,
                                self.ground_tap_top + RULE.poly_licon_pdiff_space + HALF_LICON))

        # n row over the mask bar, with its via plates clear of the LE bus
        self.n_bottom = snap(max(
            self.clock_y + HALF_LICON + RULE.poly_licon_diff_space,
            self.ground_tap_top + RULE.poly_tap_space + RULE.poly_width + RULE.poly_space + RULE.poly_past_diff,
            self.clock_y + BUS_HEIGHT / 2 + RULE.met1_space + VIA_PLATE_HALF - RULE.diff_enclose_licon - HALF_LICON))
        n_rows = [draw_chain(self.cell, x, self.n_bottom, self.devices(group["nfet"]), spacing)
                  for x, group, spacing in zip(starts, groups, spacings)]
        self.n_top = max(chain.top for chain in n_rows)

        # Gap: lower contacts, the clock crossing, upper contacts
        column_top = max(chain.column_top for chain in n_rows)
        self.level_low = snap(max(self.n_top + RULE.poly_licon_diff_space,
                                  column_top + RULE.li_space + RULE.li_enclose_licon_end) + HALF_LICON)
        self.cross_bottom = snap(self.level_low + PAD_HALF_HEIGHT + RULE.poly_space)
        self.cross_top = snap(self.cross_bottom + RULE.poly_width)
        self.level_high = snap(self.cross_top + RULE.poly_space + PAD_HALF_HEIGHT)
        self.p_bottom = snap(max(self.level_high + HALF_LICON + RULE.poly_licon_pdiff_space,
                                 self.n_top + RULE.nwell_space_ndiff + RULE.nwell_enclose_pdiff))
        p_rows = [draw_chain(self.cell, x, self.p_bottom, self.devices(group["pfet"]), spacing)
                  for x, group, spacing in zip(starts, groups, spacings)]
        self.p_top = max(chain.top for chain in p_rows)
        self.key, self.search, self.mask = zip(n_rows, p_rows)

        # LE_N bus over the latches' upper contacts, clear of the via plates in the p row
        latches = (p_rows[0], p_rows[2])
        self.clock_n_y = snap(max(max(chain.top for chain in latches) + RULE.poly_licon_pdiff_space + HALF_LICON,
                                  max(chain.column_top for chain in latches) + RULE.li_space + HALF_LICON,
                                  p_rows[0].contact_y + VIA_PLATE_HALF + RULE.met1_space + BUS_HEIGHT / 2))

        # n-well tap under the VDD rail. Its own n-well stays inside the side edges.
        self.well_tap_bottom = snap(max(
            self.p_top + RULE.diff_space,
            self.clock_n_y + PAD_HALF_HEIGHT + RULE.poly_tap_space,
            self.clock_n_y + BUS_HEIGHT / 2 + RULE.met1_space + RAIL_HEIGHT / 2 - TAP_HEIGHT / 2))
        edge = max(EDGE, RULE.nwell_enclose_ntap)
        well_tap = tap(self.layout, "ntap", length=self.width - 2 * edge, name=f"{self.cell.name}_ntap")
        well_tap = place(self.cell, well_tap, edge, self.well_tap_bottom)
        self.supply_li = well_tap["li1"].box
        self.well_tap_top = well_tap["tap"].box.top

        for index in range(4):
            self.shared_gate(self.search[0].gates[index], self.search[1].gates[index])
        self.draw_latch_clocks(self.key, outer=0, inner=1, output=1)
        self.draw_latch_clocks(self.mask, outer=3, inner=2, output=3)
        self.draw_key_latch()
        self.draw_mask_latch()
        self.draw_lower_sources()
        self.draw_input_pins()

    def draw_latch_clocks(self, latch, outer, inner, output):
        """Clock contacts and the clock crossing of one latch, and its output's n and p drains.

        The transmission gate's n gate takes LE below the n row and its p gate LE_N above the
        p row. In the gap, a poly step carries LE on to the feedback's p gate, and an li1 strip
        over the step carries LE_N from the transmission gate's p gate down to the feedback's
        n gate. The latch output's drains, either side of that strip, meet on met1 over it.
        """
        n_row, p_row = latch
        n_outer, p_outer = n_row.gates[outer], p_row.gates[outer]
        n_inner, p_inner = n_row.gates[inner], p_row.gates[inner]
        x_outer, x_inner = n_outer.center().x, n_inner.center().x

        # LE and the poly step
        self.extend(n_outer, self.clock_y, self.cross_top)
        self.gate_contact(x_outer, self.clock_y)
        self.mcon(x_outer, self.clock_y)
        self.rect("poly", min(n_outer.left, n_inner.left), self.cross_bottom, max(n_outer.right, n_inner.right),
                  self.cross_top)
        self.extend(p_inner, self.cross_bottom, p_inner.bottom)

        # LE_N and the li1 strip
        self.extend(n_inner, n_inner.bottom, self.level_low)
        self.gate_contact(x_inner, self.level_low)
        self.extend(p_outer, self.level_high, self.clock_n_y)
        self.gate_contact(x_outer, self.level_high)
        self.gate_contact(x_outer, self.clock_n_y)
        self.mcon(x_outer, self.clock_n_y)
        x = n_row.column_x(output)
        self.strip(x, self.level_low - HALF_LICON, self.level_high + HALF_LICON)
        for contact_x, y in ((x_inner, self.level_low), (x_outer, self.level_high)):
            self.rect("li1", x, y - HALF_LICON, contact_x, y + HALF_LICON)

        # Output drains
        n_contact, p_contact = n_row.contact_y, p_row.contact_y
        self.mcon(x, n_contact)
        self.mcon(x, p_contact)
        self.strip(x, n_contact - MCON_HALF_ALONG, p_contact + MCON_HALF_ALONG, "met1", 2 * MCON_HALF_ACROSS)

    def draw_key_latch(self):
        """K to the inverter and the search gate on met1, KN to the feedback and the search gate on li1."""
        key_n, key_p = self.key
        search_n = self.search[0]
        for index in (2, 3):
            self.shared_gate(key_n.gates[index], key_p.gates[index])

        # K along the lower level
        inverter, search_k = key_n.gate_x(3), search_n.gate_x(2)
        for x in (inverter, search_k):
            self.gate_contact(x, self.level_low, li="y")
            self.mcon(x, self.level_low)
        self.rect("met1", key_n.column_x(1) - MCON_HALF_ACROSS, self.level_low - MCON_HALF_ACROSS,
                  search_k + MCON_HALF_ALONG, self.level_low + MCON_HALF_ACROSS)

        # KN drains on an li1 strip clear of the inverter's contact, then along the upper level
        feedback, search_kn = key_n.gate_x(2), search_n.gate_x(1)
        x = snap(max(key_n.column_x(4), inverter + 2 * HALF_LICON + RULE.li_space))
        self.strip(x, key_n.columns[4].top - RULE.li_width, key_p.columns[4].bottom + RULE.li_width)
        for x in (feedback, search_kn):
            self.gate_contact(x, self.level_high)
        self.rect("li1", feedback - LI_HALF_LONG, self.level_high - HALF_LICON, search_kn + LI_HALF_LONG,
                  self.level_high + HALF_LICON)

    def draw_mask_latch(self):
        """M to the inverter on met1 and to both ends of the search gates on a poly bar under the n row.

        MN goes to the feedback on li1.
        """
        mask_n, mask_p = self.mask
        search_n = self.search[0]
        for index in (0, 1):
            self.shared_gate(mask_n.gates[index], mask_p.gates[index])

        # M along the lower level
        inverter = mask_n.gate_x(0)
        self.gate_contact(inverter, self.level_low, li="y")
        self.mcon(inverter, self.level_low)
        self.rect("met1", inverter - MCON_HALF_ALONG, self.level_low - MCON_HALF_ACROSS,
                  mask_n.column_x(3) + MCON_HALF_ACROSS, self.level_low + MCON_HALF_ACROSS)

        # MN drains on an li1 strip clear of the inverter's contact, then along the upper level
        feedback = mask_n.gate_x(1)
        x = snap(min(mask_n.column_x(0), inverter - 2 * HALF_LICON - RULE.li_space))
        self.strip(x, mask_n.columns[0].top - RULE.li_width, mask_p.columns[0].bottom + RULE.li_width)
        self.gate_contact(feedback, self.level_high)
        self.rect("li1", x - RULE.li_width / 2, self.level_high - HALF_LICON, feedback + LI_HALF_LONG,
                  self.level_high + HALF_LICON)

        # Poly bar
        bar_top = snap(self.n_bottom - RULE.poly_past_diff - RULE.poly_space)
        bar_bottom = snap(bar_top - RULE.poly_width)
        if bar_bottom < self.ground_tap_top + RULE.poly_tap_space - 1e-9:
            raise LayoutError("the M bar does not fit between the substrate tap and the n row")
        for gate in (search_n.gates[0], search_n.gates[3], mask_n.gates[0]):
            self.extend(gate, bar_bottom, gate.top)
        self.rect("poly", search_n.gates[0].left, bar_bottom, mask_n.gates[0].right, bar_top)

    def draw_lower_sources(self):
        """Sources down to the substrate tap and up to the well tap, on li1 under the buses."""
        for chain, index in ((self.key[0], 3), (self.search[0], 0), (self.search[0], 2), (self.search[0], 4),
                             (self.mask[0], 1)):
            column = chain.columns[index]
            self.strip(column.center().x, self.ground_li.top - 0.01, column.bottom + 0.01)
        for chain, index in ((self.key[1], 3), (self.search[1], 2), (self.mask[1], 1)):
            column = chain.columns[index]
            self.strip(column.center().x, column.top - 0.01, self.supply_li.bottom + 0.01)

    def draw_input_pins(self):
        """KEY and KMASK: the n and p inputs joined on met2, with the pin pad in the gap between."""
        for name, (n_row, p_row), index in (("KEY", self.key, 0), ("KMASK", self.mask, 4)):
            x = n_row.column_x(index)
            lower = self.via("li1", "met2", x, n_row.contact_y)["met2"].box
            upper = self.via("li1", "met2", x, p_row.contact_y)["met2"].box
            self.strip(x, lower.center().y, upper.center().y, "met2", STRAP_WIDTH)
            middle = snap((lower.top + upper.bottom) / 2)
            pad = self.rect("met2", x - PIN_PAD / 2, middle - PIN_PAD / 2, x + PIN_PAD / 2, middle + PIN_PAD / 2)
            label(self.cell, "met2", name, (x, middle))
            self.ports[name] = Port("met2", pad)

    # Upper tier

    def draw_upper_tier(self):
        nand_sl = {kind: self.devices(names) for kind, names in NAND_SL.items()}
        nand_slb = {kind: self.devices(names) for kind, names in NAND_SLB.items()}
        pull_ups = self.fingers("MSOP") + self.fingers("MSBOP")
        left_n = nand_sl["nfet"] + self.fingers("MSON")
        right_n = self.fingers("MSBON") + nand_slb["nfet"]

        # The NAND gates run straight from the p row to the n row, so their middle columns
        # take the larger spacing of either row
        left_p_spacing, left_n_spacing = jogs([w for w, _ in nand_sl["pfet"]]), jogs([w for w, _ in left_n])
        left_p_spacing[1] = left_n_spacing[1] = wider(left_p_spacing[1], left_n_spacing[1])
        right_p_spacing, right_n_spacing = jogs([w for w, _ in nand_slb["pfet"]]), jogs([w for w, _ in right_n])
        right_p_spacing[1] = right_n_spacing[3] = wider(right_p_spacing[1], right_n_spacing[3])
        lengths = [chain_length(nand_sl["pfet"], left_p_spacing), chain_length(pull_ups),
                   chain_length(nand_slb["pfet"], right_p_spacing)]
        margin = self.margin(lengths, "the NAND gates and output pull-ups")

        # p row over the well tap
        self.pb_bottom = snap(self.well_tap_top + RULE.diff_space)
        self.nand_sl_p = draw_chain(self.cell, margin, self.pb_bottom, nand_sl["pfet"], left_p_spacing)
        self.pull_ups = draw_chain(self.cell, margin + lengths[0] + RULE.diff_space, self.pb_bottom, pull_ups)
        self.nand_slb_p = draw_chain(self.cell, self.width - margin - lengths[2], self.pb_bottom, nand_slb["pfet"],
                                     right_p_spacing)
        nands = (self.nand_sl_p, self.nand_slb_p)
        self.pb_top = max(chain.top for chain in nands + (self.pull_ups,))

        # VDDSL rail over the pull-ups, clear of the searchline vias at their lower contacts
        self.supply_sl_bottom = snap(self.pull_ups.contact_y + VIA_PLATE_HALF + RULE.met1_space)

        # Gap: output gate bars, then the SLX and SLBX contacts. The bar's contact stands a poly
        # space to the side of the SLX contact, so li1 alone spaces the two levels.
        self.bar_y = snap(max(self.pb_top + RULE.poly_licon_pdiff_space,
                              max(chain.column_top for chain in nands) + RULE.li_space) + HALF_LICON)
        self.search_y = snap(self.bar_y + 2 * HALF_LICON + RULE.li_space)

        # n row
        self.nb_bottom = snap(max(self.search_y + HALF_LICON + RULE.poly_licon_diff_space,
                                  self.search_y + HALF_LICON + RULE.li_space + RULE.diff_enclose_licon,
                                  self.pb_top + RULE.nwell_enclose_pdiff + RULE.nwell_space_ndiff))
        self.left_n = draw_chain(self.cell, margin, self.nb_bottom, left_n, left_n_spacing)
        right_length = chain_length(right_n, right_n_spacing)
        self.right_n = draw_chain(self.cell, self.width - margin - right_length, self.nb_bottom, right_n,
                                  right_n_spacing)
        self.nb_top = max(self.left_n.top, self.right_n.top)

        # SLEN bus over the n row, and the top edge half a spacing beyond it
        self.enable_y = snap(max(self.nb_top + RULE.poly_licon_diff_space,
                                 max(self.left_n.column_top, self.right_n.column_top) + RULE.li_space) + HALF_LICON)
        self.height = snap(max(self.enable_y + BUS_HEIGHT / 2 + RULE.met1_space / 2,
                               self.enable_y + PAD_HALF_HEIGHT + RULE.poly_space / 2,
                               self.enable_y + HALF_LICON + RULE.npc_enclose_poly_licon + RULE.npc_space / 2))

        self.draw_nand_gates()
        self.draw_output_gates()
        self.draw_searchlines()
        self.draw_upper_ground()

    def draw_nand_gates(self):
        """NAND gates from the p row to the n row, SLEN contacts over the n row, sources to their rails."""
        for p_row, n_row, pairs in ((self.nand_sl_p, self.left_n, ((0, 0), (1, 1))),
                                    (self.nand_slb_p, self.right_n, ((0, 2), (1, 3)))):
            for p_index, n_index in pairs:
                self.shared_gate(p_row.gates[p_index], n_row.gates[n_index])
        for gate in (self.left_n.gates[0], self.right_n.gates[3]):
            self.extend(gate, gate.bottom, self.enable_y)
            self.gate_contact(gate.center().x, self.enable_y)
            self.mcon(gate.center().x, self.enable_y)

        # SLX and SLBX contacts, which the lower tier reaches on met2
        self.search_contacts = {}
        for name, gate in (("SLX", self.nand_sl_p.gates[1]), ("SLBX", self.nand_slb_p.gates[0])):
            x = gate.center().x
            self.gate_contact(x, self.search_y)
            self.via("li1", "met2", x, self.search_y, grow="x")
            self.search_contacts[name] = db.DPoint(x, self.search_y)

        # NAND sources to the well tap, pull-up sources to the VDDSL rail
        for chain in (self.nand_sl_p, self.nand_slb_p):
            column = chain.columns[1]
            self.strip(column.center().x, self.supply_li.top - 0.01, column.bottom + 0.01)
        supply_sl_y = self.supply_sl_bottom + RAIL_HEIGHT / 2
        for column in self.pull_ups.columns[::2]:
            self.strip(column.center().x, column.top - 0.01, supply_sl_y + HALF_LICON)
            self.mcon(column.center().x, supply_sl_y)

    def draw_output_gates(self):
        """The output inverters' gates on one poly bar per side, with the NAND drains on li1 along it."""
        half = len(self.pull_ups.gates) // 2
        sides = ((self.pull_ups.gates[:half], self.left_n.gates[2:], self.nand_sl_p, self.left_n.columns[0],
                  self.nand_sl_p.gates[1]),
                 (self.pull_ups.gates[half:], self.right_n.gates[:2], self.nand_slb_p, self.right_n.columns[4],
                  self.nand_slb_p.gates[0]))
        # As tall as its contact, so that no gate beside the contact leaves a notch
        bar_half = PAD_HALF_HEIGHT
        for p_gates, n_gates, nand_p, n_drain, neighbour in sides:
            for gate in p_gates:
                self.extend(gate, gate.bottom, self.bar_y + bar_half)
            for gate in n_gates:
                self.extend(gate, self.bar_y - bar_half, gate.top)

            # The bar ends a poly space from the NAND gate beside it and its contact
            gates = list(p_gates) + list(n_gates)
            clearance = max(neighbour.width() / 2, PAD_HALF_WIDTH) + RULE.poly_space
            if neighbour.center().x < gates[0].center().x:
                end = snap(neighbour.center().x + clearance)
                contact_x = snap(end + PAD_HALF_WIDTH)
                far = max(gate.right for gate in gates)
            else:
                end = snap(neighbour.center().x - clearance)
                contact_x = snap(end - PAD_HALF_WIDTH)
                far = min(gate.left for gate in gates)
            self.rect("poly", end, self.bar_y - bar_half, far, self.bar_y + bar_half)
            self.gate_contact(contact_x, self.bar_y)

            # NAND drains
            p_drains = [nand_p.columns[0], nand_p.columns[2]]
            xs = [column.center().x for column in p_drains + [n_drain]] + [contact_x]
            self.rect("li1", min(xs) - HALF_LICON, self.bar_y - HALF_LICON, max(xs) + HALF_LICON,
                      self.bar_y + HALF_LICON)
            for column in p_drains:
                self.strip(column.center().x, column.top - 0.01, self.bar_y)
            self.strip(n_drain.center().x, self.bar_y, n_drain.bottom + 0.01)

    def draw_searchlines(self):
        """SL and SLB: the pull-up drains and the pull-down drain on met2, and a 0.3 um line to the top edge."""
        p_contact = self.pull_ups.contact_y
        for name, p_columns, n_row, n_column in (("SL", (1, 3), self.left_n, 3), ("SLB", (7, 5), self.right_n, 1)):
            line, other = (self.pull_ups.column_x(index) for index in p_columns)
            n_x, n_contact = n_row.column_x(n_column), n_row.contact_y
            for x, y in ((line, p_contact), (other, p_contact), (n_x, n_contact)):
                self.via("li1", "met2", x, y)
            self.rect("met2", line, p_contact - VIA_PLATE_HALF, other, p_contact + VIA_PLATE_HALF)
            self.rect("met2", n_x, n_contact - VIA_PLATE_HALF, line, n_contact + VIA_PLATE_HALF)
            self.strip(line, p_contact, self.height, "met2", SEARCHLINE_WIDTH)
            label(self.cell, "met2", name, (line, self.height - PORT_LENGTH / 2))
            self.ports[name] = Port("met2", db.DBox(line - SEARCHLINE_WIDTH / 2, self.height - PORT_LENGTH,
                                                    line + SEARCHLINE_WIDTH / 2, self.height))

    def draw_upper_ground(self):
        """VSS of the n row: sources up to an li1 bar under the SLEN bus, and a substrate tap between the halves."""
        columns = [self.left_n.columns[2], self.left_n.columns[4], self.right_n.columns[0], self.right_n.columns[2]]
        for column in columns:
            self.strip(column.center().x, column.top - 0.01, self.enable_y + HALF_LICON)
        self.rect("li1", columns[0].left, self.enable_y - HALF_LICON, columns[-1].right, self.enable_y + HALF_LICON)

        tap_left = snap(self.left_n.right + RULE.diff_space)
        tap_right = snap(self.right_n.left - RULE.diff_space)
        middle = tap(self.layout, "ptap", length=tap_right - tap_left, name=f"{self.cell.name}_middle_ptap")
        middle = place(self.cell, middle, tap_left, self.nb_bottom)
        self.middle_tap = middle["tap"].box
        self.middle_tap_li = middle["li1"].box
        x = self.search[0].column_x(2)
        if not self.middle_tap_li.left < x < self.middle_tap_li.right:
            raise LayoutError("the ground strap misses the upper substrate tap")
        self.strip(x, self.middle_tap_li.top - 0.01, self.enable_y)

    # Wiring between the tiers

    def draw_search_outputs(self):
        """SLX and SLBX: the search gates' n and p drains on met2, along the VDD rail and up to the NAND gates."""
        search_n, search_p = self.search
        n_contact, p_contact = search_n.contact_y, search_p.contact_y
        jog_y = self.supply_li.center().y
        half = STRAP_WIDTH / 2
        for name, n_index, p_index in (("SLX", 1, 0), ("SLBX", 3, 4)):
            n_x, p_x = search_n.column_x(n_index), search_p.column_x(p_index)
            target = self.search_contacts[name]
            self.via("li1", "met2", n_x, n_contact)
            self.via("li1", "met2", p_x, p_contact)
            self.strip(n_x, n_contact, p_contact + half, "met2", STRAP_WIDTH)
            self.rect("met2", n_x, p_contact - half, p_x, p_contact + half)
            self.strip(p_x, p_contact, jog_y + half, "met2", STRAP_WIDTH)
            self.rect("met2", p_x, jog_y - half, target.x, jog_y + half)
            self.strip(target.x, jog_y - half, target.y, "met2", STRAP_WIDTH)

    def draw_ground_strap(self):
        """The upper substrate tap down to the VSS rail on met2, over the search gates' middle column."""
        x = self.search[0].column_x(2)
        top = self.middle_tap_li.center().y
        self.via("li1", "met2", x, top, grow="x")
        self.via("met1", "met2", x, RAIL_HEIGHT / 2)
        self.strip(x, RAIL_HEIGHT / 2, top, "met2", STRAP_WIDTH)

    # Rails, wells and implants

    def draw_lines(self):
        """Rails and buses across the full width, with the rails' contacts onto their taps."""
        supply_y = self.supply_li.center().y
        lines = {"VSS": (0.0, RAIL_HEIGHT),
                 "LE": (self.clock_y - BUS_HEIGHT / 2, self.clock_y + BUS_HEIGHT / 2),
                 "LE_N": (self.clock_n_y - BUS_HEIGHT / 2, self.clock_n_y + BUS_HEIGHT / 2),
                 "VDD": (supply_y - RAIL_HEIGHT / 2, supply_y + RAIL_HEIGHT / 2),
                 "VDDSL": (self.supply_sl_bottom, self.supply_sl_bottom + RAIL_HEIGHT),
                 "SLEN": (self.enable_y - BUS_HEIGHT / 2, self.enable_y + BUS_HEIGHT / 2)}
        for name, (bottom, top) in lines.items():
            left = self.enables_from if name in ("LE", "LE_N") else 0.0
            line = self.rect("met1", left, bottom, self.width, top)
            label(self.cell, "met1", name, ((left + self.width) / 2, (bottom + top) / 2))
            self.ports[name] = Port("met1", line)

        # One contact every micron
        for tap_li in (self.ground_li, self.supply_li):
            count = int((tap_li.width() - 0.4) / 1.0) + 1
            for index in range(count):
                self.mcon(snap(tap_li.left + 0.2 + index * (tap_li.width() - 0.4) / max(count - 1, 1)),
                          tap_li.center().y)

    def draw_wells(self):
        """The n-well and the implants as bands out to the side edges, where they merge with the neighbours'."""
        margin = RULE.implant_enclose_diff
        self.rect("nwell", 0, self.p_bottom - RULE.nwell_enclose_pdiff, self.width,
                  self.pb_top + RULE.nwell_enclose_pdiff)
        self.rect("psdm", 0, 0, self.width, self.ground_tap_top + margin)
        self.rect("nsdm", 0, self.n_bottom - margin, self.width, self.n_top + margin)
        self.rect("psdm", 0, self.p_bottom - margin, self.width, self.p_top + margin)
        self.rect("nsdm", 0, self.well_tap_bottom - margin, self.width, self.well_tap_top + margin)
        self.rect("psdm", 0, self.pb_bottom - margin, self.width, self.pb_top + margin)

        # The upper n row's implant leaves room for the substrate tap's
        band = db.DBox(0, self.nb_bottom - margin, self.width, self.nb_top + margin).to_itype(self.layout.dbu)
        hole = self.middle_tap.enlarged(margin, margin).to_itype(self.layout.dbu)
        self.cell.shapes(layer(self.layout, "nsdm")).insert(db.Region(band) - db.Region(hole))

        # Nitride cuts closer than their spacing become one
        space = round(RULE.npc_space / self.layout.dbu)
        cuts = db.Region([cut.to_itype(self.layout.dbu) for cut in self.nitride_cuts]).merged()
        for cut in _join_close([polygon.bbox() for polygon in cuts.each()], space):
            self.cell.shapes(layer(self.layout, "npc")).insert(cut)

    def drawn(self):
        ports = {name: self.ports[name] for name in PORTS}
        ports["boundary"] = Port("boundary", db.DBox(0, 0, self.width, self.height))
        return Drawn(self.cell, ports)


def sl_driver(layout, sizes, row, name="sl_driver", enables_from=0.0):
    """Draw the driver one column of the row wide; row is the Drawn of tcam_cell.

    LE and LE_N start enables_from in from the cell's left edge.
    """
    driver = Driver(layout, sizes, snap(row["boundary"].box.width()), name, enables_from)
    driver.draw_lower_tier()
    driver.draw_upper_tier()
    driver.draw_search_outputs()
    driver.draw_ground_strap()
    driver.draw_lines()
    driver.draw_wells()
    return driver.drawn()


def build(layout, netlists="build/netlist"):
    # The row is drawn in a layout of its own, so that the driver's GDS holds no array cell
    row_layout = new_layout()
    row = build_row(row_layout, netlists)
    return sl_driver(layout, read_sizes(f"{netlists}/sl_driver.spice"), row)


def build_replica(layout, netlists="build/netlist"):
    """The replica column's driver. Its LE and LE_N stop a met1 space short of the left edge,
    which the tiler turns to meet column 0's driver, so that the tiler can tie them to VDD."""
    row_layout = new_layout()
    row = build_row(row_layout, netlists)
    return sl_driver(layout, read_sizes(f"{netlists}/sl_driver.spice"), row, "replica_driver",
                     snap(RULE.met1_space))
