"""The tiler: the search path's leaf cells placed into an array and wired together."""

import klayout.db as db

from hadal_tiles.build import generator
from hadal_tiles.layout import Drawn, LayoutError, Port, box, label, place
from hadal_tiles.primitives import differential_route, via_array
from hadal_tiles.technology import RULE, snap

LEAVES = ("tcam_cell", "dummy_cell", "replica_cell", "replica_load", "ml_sense", "sl_driver", "replica_driver",
          "control")

# Routing room: the searchline channel between the drivers and the array, the
# channel between the drivers and control, and the met3 tracks between
# control's top edge and the sense column
SEARCHLINE_CHANNEL = 4.5
FAN_IN = 0.8
CONTROL_GAP = 3.2
CHANNEL_TRACKS = (0.7, 1.5, 2.3)
TRACK_PITCH = 0.7
TRACK_FIRST = 0.85
SENSE_GAP = 4.4

# Supply straps on met4 at the left edge, and the met3 supply lines under control
STRAP_WIDTH = 1.0
VSS_STRAP = -1.3
VDD_STRAP = -2.9
RAIL_END = -3.6
ENABLE_TIE = (-0.6, -0.3)
SUPPLY_LINES = {"VDD": 1.2, "VSS": 2.4}

WIRE = 0.3
SEARCHLINE_WIDTH = 0.2


def tcam_array(layout, name, words, bits, netlists="build/netlist"):
    """Draw an array of words by bits with its periphery, every part on one VDD."""
    if words < 2 or words % 2:
        raise LayoutError(f"the tiler draws an even number of words, so that the replica word is unmirrored, not {words}")
    if bits < 1:
        raise LayoutError(f"an array needs at least one bit, not {bits}")
    leaves = _leaves(layout, netlists)
    cell = layout.create_cell(name)
    plan = _Plan(leaves, words, bits)

    placed = _place_cells(cell, leaves, plan)
    _route_searchlines(cell, layout, placed, plan)
    _route_enables(cell, layout, placed, plan)
    _route_sense_buses(cell, layout, placed, plan)
    _route_replica(cell, layout, placed, plan)
    _tie_replica_column(cell, layout, placed, plan)
    _route_supplies(cell, layout, placed, plan)
    ports = _label_ports(cell, placed, plan)
    _unique_names(layout)
    return Drawn(cell, ports)


def build_slice(layout, netlists="build/netlist"):
    return tcam_array(layout, "tcam_slice", 2, 16, netlists)


def _leaves(layout, netlists):
    return {leaf: generator(leaf)(layout, netlists) for leaf in LEAVES}


class _Plan:
    """Where each part of the array goes, in the array's own coordinates."""

    def __init__(self, leaves, words, bits):
        self.words, self.bits = words, bits
        cell_box = leaves["tcam_cell"]["boundary"].box
        self.column, self.row = cell_box.width(), cell_box.height()
        self.driver_height = leaves["sl_driver"]["boundary"].box.height()
        control = leaves["control"]["boundary"].box
        if leaves["sl_driver"]["boundary"].box.width() != self.column:
            raise LayoutError("the searchline driver must be one column wide")

        self.columns = bits + 1
        self.sense_x = snap(self.columns * self.column)
        self.array_y = snap(self.driver_height + SEARCHLINE_CHANNEL)
        self.rows = words + 1
        self.top = snap(self.array_y + self.rows * self.row)
        self.control_x = snap(self.sense_x + CONTROL_GAP)
        self.control_top = snap(self.array_y - SENSE_GAP)
        self.control_y = snap(self.control_top - control.height())

    def column_x(self, column):
        """Left edge of a column; column 0 is the replica column."""
        return snap(column * self.column)

    def row_y(self, row):
        return snap(self.array_y + row * self.row)

    def mirrored(self, row):
        return row % 2 == 1

    def track(self, index):
        """Height of the index-th met3 track above control's top edge."""
        return snap(self.control_top + TRACK_FIRST + index * TRACK_PITCH)


def _place_row(cell, drawn, plan, x, row):
    if plan.mirrored(row):
        return place(cell, drawn, x, plan.row_y(row + 1), mirror_x=True)
    return place(cell, drawn, x, plan.row_y(row))


def _place_cells(cell, leaves, plan):
    placed = {"rows": [], "sense": [], "drivers": []}

    # Array rows, the replica word last. The replica column is column 0, at the far
    # end of every matchline from the sense column. Each word's matchline and its two
    # VSS shields are the cells' own met3, joined by abutment, and every cell ties
    # both shields to VSS.
    for row in range(plan.rows):
        replica = row == plan.words
        parts = [_place_row(cell, leaves["replica_cell" if replica else "dummy_cell"], plan, 0, row)]
        for bit in range(plan.bits):
            leaf = "dummy_cell" if replica else "tcam_cell"
            parts.append(_place_row(cell, leaves[leaf], plan, plan.column_x(bit + 1), row))
        placed["rows"].append(parts)
        sense = leaves["replica_load" if replica else "ml_sense"]
        placed["sense"].append(_place_row(cell, sense, plan, plan.sense_x, row))

    # Searchline drivers, mirrored in x under their columns
    for column in range(plan.columns):
        driver = leaves["replica_driver" if column == 0 else "sl_driver"]
        placed["drivers"].append(place(cell, driver, plan.column_x(column + 1), 0, mirror_x=True, rotation=180))

    placed["control"] = place(cell, leaves["control"], plan.control_x, plan.control_y)
    return placed


def _cut(cell, cut, x, y, lower, upper):
    """One cut centred on (x, y), with a plate on each metal given as (metal, x enclosure, y enclosure)."""
    half = getattr(RULE, f"{cut}_size") / 2
    box(cell, cut, x - half, y - half, x + half, y + half)
    for metal, across, along in (lower, upper):
        box(cell, metal, x - half - across, y - half - along, x + half + across, y + half + along)


def _via2_on_bus(cell, x, y):
    """A via2 whose met2 plate stays inside a 0.3 um bus, with a met3 plate above it."""
    _cut(cell, "via2", x, y, ("met2", RULE.met2_enclose_via2, RULE.met2_enclose_via2_end),
         ("met3", RULE.met3_enclose_via2, RULE.met3_enclose_via2))


def _via3(cell, x, y):
    _cut(cell, "via3", x, y, ("met3", RULE.met3_enclose_via3_end, RULE.met3_enclose_via3),
         ("met4", RULE.met4_enclose_via3, RULE.met4_enclose_via3))


def _wire(cell, metal, start, end, width=WIRE):
    """A straight Manhattan wire between two points, square-ended half a width past each."""
    (x0, y0), (x1, y1) = start, end
    half = width / 2
    if x0 != x1 and y0 != y1:
        raise LayoutError(f"wire from {start} to {end} is not straight")
    box(cell, metal, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def _route_searchlines(cell, layout, placed, plan):
    """Each driver's SL and SLB pair up to its column by the differential route, then in to the cell's pitch."""
    bottom_cell = placed["rows"][0]
    for column, driver in enumerate(placed["drivers"]):
        target = bottom_cell[column]
        true_x, complement_x = driver["SL"].center.x, driver["SLB"].center.x
        pitch = snap(true_x - complement_x)
        center = snap((true_x + complement_x) / 2)
        fan_y = snap(plan.array_y - FAN_IN)
        start = snap(driver["SL"].box.top)
        route = differential_route(layout, "met2", pitch=pitch, width=SEARCHLINE_WIDTH,
                                   path=((0.0, snap(fan_y - start)), (0.0, 0.0)),
                                   name=f"{cell.name}_searchlines_{column}")
        place(cell, route, center, start)
        if abs(route.lengths["true"] - route.lengths["complement"]) > 0.005:
            raise LayoutError(f"column {column}'s searchline pair differs in length by more than a grid step")

        # In to the cell's pitch, the two jogs mirror images of each other
        for line, x in (("SL", true_x), ("SLB", complement_x)):
            cell_x = target[line].center.x
            _wire(cell, "met2", (x, fan_y), (cell_x, fan_y), SEARCHLINE_WIDTH)
            _wire(cell, "met2", (cell_x, fan_y), (cell_x, plan.array_y - SEARCHLINE_WIDTH / 2), SEARCHLINE_WIDTH)


def _route_enables(cell, layout, placed, plan):
    """LE, SLEN and LE_N from control's left pads to the drivers' met1 lines, through the channel between them."""
    via1 = via_array(layout, "met1", "met2", grow="x", name=f"{cell.name}_enable_via")
    control = placed["control"]
    last = placed["drivers"][-1]
    for net, offset in zip(("LE", "SLEN", "LE_N"), CHANNEL_TRACKS):
        x = snap(plan.sense_x + offset)
        line = last[net].box
        rail_y = snap(line.center().y)
        pad_y = snap(control[net].center.y)
        box(cell, "met1", line.right - 0.01, line.bottom, x + 0.2, line.top)
        place(cell, via1, x, rail_y)
        width = via1["met2"].box.width()
        _wire(cell, "met2", (x, rail_y), (x, pad_y), width)
        _wire(cell, "met2", (x, pad_y), (control[net].box.left, pad_y), width)


def _route_sense_buses(cell, layout, placed, plan):
    """Control's PRE_N, WIN and WIN_N, and VDD for VDDML, to the sense column's met2 buses on met3 tracks."""
    control = placed["control"]
    first = placed["sense"][0]
    for track, (bus, pad) in enumerate((("WIN_N", "WIN_N"), ("WIN", "WIN"), ("PRE_N", "PRE_N"),
                                        ("VDDML", "VDD")), start=1):
        y = plan.track(track)
        bus_x = snap(first[bus].center.x)
        pad_x, pad_y = snap(control[pad].center.x), snap(control[pad].box.top - 0.21)
        _wire(cell, "met2", (bus_x, plan.array_y), (bus_x, y), first[bus].box.width())
        _via2_on_bus(cell, bus_x, y)
        _wire(cell, "met3", (bus_x, y), (pad_x, y))
        _wire(cell, "met3", (pad_x, y), (pad_x, pad_y))
        _via2_on_bus(cell, pad_x, pad_y)

    # The replica load's PRE_N pad, reached by the bus run on into its row
    load = placed["sense"][-1]
    bus = placed["sense"][-2]["PRE_N"].box
    pad = load["PRE_N"].box
    box(cell, "met2", bus.left, load["boundary"].box.bottom, bus.right, pad.top)
    box(cell, "met2", pad.right - 0.06, pad.bottom, bus.right, pad.top)

    # The replica load's VDDML pad, taken up to its row's VDD rail beyond the load's right edge
    stack = via_array(layout, "met1", "met3", grow="y", name=f"{cell.name}_vddml_stack")
    vddml = load["VDDML"].box
    rail = load["VDD"].box
    x, y = snap(vddml.center().x), snap(vddml.center().y)
    stack_x = snap(rail.right + 0.6)
    _via2_on_bus(cell, x, y)
    box(cell, "met1", rail.right - 0.01, rail.bottom, stack_x + 0.4, rail.top)
    place(cell, stack, stack_x, snap(rail.center().y))
    _wire(cell, "met3", (x, y), (stack_x, y))
    _wire(cell, "met3", (stack_x, y), (stack_x, snap(rail.center().y)))


def _route_replica(cell, layout, placed, plan):
    """The replica matchline down to control's RML on met4, and the replica column's SLB to control's RSL on met3."""
    control = placed["control"]
    load = placed["sense"][-1]

    # RML: met4 from the load's matchline via down to the lowest track
    drop_x = snap(load["ML"].box.right - 0.365)
    match_y = snap(load["ML"].center.y)
    y = plan.track(0)
    pad_x, pad_y = snap(control["RML"].center.x), snap(control["RML"].box.top - 0.21)
    _via3(cell, drop_x, match_y)
    _wire(cell, "met4", (drop_x, match_y), (drop_x, y), 0.4)
    _via3(cell, drop_x, y)
    _wire(cell, "met3", (drop_x, y), (pad_x, y))
    _wire(cell, "met3", (pad_x, y), (pad_x, pad_y))
    _via2_on_bus(cell, pad_x, pad_y)

    # RSL: from the replica driver's SLB along the drivers' top, under control's top pads
    driver = placed["drivers"][0]
    tap_x, tap_y = snap(driver["SLB"].center.x), snap(driver["SLB"].box.top - 0.25)
    line_y = snap(control["RSL"].box.bottom - 0.85)
    rsl_x, rsl_y = snap(control["RSL"].center.x), snap(control["RSL"].box.top - 0.21)
    _via2_on_bus(cell, tap_x, tap_y)
    _wire(cell, "met3", (tap_x, tap_y), (tap_x, line_y), 0.33)
    _wire(cell, "met3", (tap_x, line_y), (rsl_x, line_y))
    _wire(cell, "met3", (rsl_x, line_y), (rsl_x, rsl_y))
    _via2_on_bus(cell, rsl_x, rsl_y)


def _tie_replica_column(cell, layout, placed, plan):
    """The replica column's bitlines to VDD above the array, its driver's key and mask and the replica wordline to VSS,
    and its driver's LE and LE_N to VDD."""
    via1 = via_array(layout, "met1", "met2", name=f"{cell.name}_bitline_via")
    top = placed["rows"][-1][0]
    bar_y = snap(plan.top + 0.4)
    for line in ("BLXB", "BLX", "BLY", "BLYB"):
        x = snap(top[line].center.x)
        box(cell, "met2", x - 0.1, plan.top - 0.01, x + 0.1, bar_y + 0.2)
        place(cell, via1, x, bar_y)
    right = snap(top["BLYB"].center.x + 0.16)
    box(cell, "met1", RAIL_END, bar_y - 0.16, right, bar_y + 0.16)

    # Key and mask pads to the VSS strap on met3
    driver = placed["drivers"][0]
    pads = [driver["KEY"].center, driver["KMASK"].center]
    y = snap(pads[0].y)
    for pad in pads:
        _via2_on_bus(cell, snap(pad.x), y)
    _wire(cell, "met3", (VSS_STRAP, y), (max(snap(pad.x) for pad in pads), y))
    _via3(cell, VSS_STRAP, y)

    # LE and LE_N out past the array's left edge, and a bar from them to the driver's VDD rail
    enable, enable_n, supply = driver["LE"].box, driver["LE_N"].box, driver["VDD"].box
    left, right = ENABLE_TIE
    for line in (enable, enable_n):
        box(cell, "met1", left, line.bottom, line.left + 0.01, line.top)
    box(cell, "met1", left, enable.bottom, right, supply.top)

    # The replica word's wordline, joined to its VSS rail at the array's left edge
    wordline, ground = top["WL"].box, top["VSS"].box
    low, high = min(wordline.bottom, ground.bottom), max(wordline.top, ground.top)
    box(cell, "met1", -0.3, low, 0.0, high)


def _rails(placed):
    """Every met1 supply rail that reaches the array's left edge, with its net; rails of one net that touch are one."""
    rails = []
    for parts in placed["rows"]:
        rails += [("VDD", parts[0]["VDD"].box), ("VSS", parts[0]["VSS"].box)]
    driver = placed["drivers"][0]
    rails += [("VDD", driver["VDD"].box), ("VDD", driver["VDDSL"].box), ("VSS", driver["VSS"].box)]
    merged = []
    for net, rail in sorted(rails, key=lambda item: item[1].bottom):
        if merged and merged[-1][0] == net and rail.bottom <= merged[-1][1].top + 1e-6:
            merged[-1] = (net, merged[-1][1] + rail)
        else:
            merged.append((net, rail))
    return merged


def _route_supplies(cell, layout, placed, plan):
    """Rails to the met4 straps at the left edge, and control's bottom pads to them on met3 lines."""
    stack = via_array(layout, "met1", "met4", grow="x", name=f"{cell.name}_rail_stack")
    straps = {"VDD": VDD_STRAP, "VSS": VSS_STRAP}
    for net, rail in _rails(placed):
        box(cell, "met1", RAIL_END, rail.bottom, rail.left + 0.01, rail.top)
        place(cell, stack, straps[net], snap(rail.center().y))

    # The replica bitlines' bar
    place(cell, stack, VDD_STRAP, snap(plan.top + 0.4))

    control = placed["control"]
    bottom = snap(plan.control_y - max(SUPPLY_LINES.values()) - 0.6)
    for net, depth in SUPPLY_LINES.items():
        pad = control[f"{net}_BOTTOM"]
        x, pad_y = snap(pad.center.x), snap(pad.center.y)
        y = snap(plan.control_y - depth)
        _via2_on_bus(cell, x, pad_y)
        _wire(cell, "met3", (x, pad_y), (x, y))
        _wire(cell, "met3", (straps[net], y), (x, y))
        _via3(cell, straps[net], y)

    top = snap(plan.top + 0.9)
    for net, x in straps.items():
        box(cell, "met4", x - STRAP_WIDTH / 2, bottom, x + STRAP_WIDTH / 2, top)


def _label_ports(cell, placed, plan):
    """Label every port of the array's schematic on metal and return them."""
    ports = {}

    def pin(name, metal, point):
        label(cell, metal, name, point)
        ports[name] = Port(metal, db.DBox(point[0] - 0.07, point[1] - 0.07, point[0] + 0.07, point[1] + 0.07))

    control = placed["control"]
    for name in ("CLK", "SE", "SAE"):
        pin(name, "met2", (control[name].center.x, control[name].center.y))
    for bit in range(plan.bits):
        driver = placed["drivers"][bit + 1]
        pin(f"KEY{bit}", "met2", (driver["KEY"].center.x, driver["KEY"].center.y))
        pin(f"KMASK{bit}", "met2", (driver["KMASK"].center.x, driver["KMASK"].center.y))
        bottom = placed["rows"][0][bit + 1]
        for line in ("BLX", "BLXB", "BLY", "BLYB"):
            x = bottom[line].center.x
            pin(f"{line}{bit}", "met2", (x, snap(plan.array_y + 3.2)))
    for word in range(plan.words):
        sense = placed["sense"][word]
        pin(f"MATCH{word}", "met2", (sense["MATCH"].center.x, sense["MATCH"].center.y))
        wordline = placed["rows"][word][0]["WL"]
        pin(f"WL{word}", "met1", (snap(wordline.box.left + 0.5), wordline.center.y))
        pin(f"ML{word}", "met3", (snap(sense["ML"].box.left + 0.3), sense["ML"].center.y))
    load = placed["sense"][-1]
    pin("RML", "met3", (snap(load["ML"].box.left + 0.3), load["ML"].center.y))
    middle = snap((plan.array_y + plan.top) / 2)
    pin("VDD", "met4", (VDD_STRAP, middle))
    pin("VSS", "met4", (VSS_STRAP, middle))
    return ports


def _unique_names(layout):
    """KLayout marks a second cell of one name with a dollar sign, which we keep out of the GDS."""
    for child in list(layout.each_cell()):
        if "$" in child.name:
            base, count = child.name.split("$")[0], 1
            while layout.has_cell(f"{base}_{count}"):
                count += 1
            child.name = f"{base}_{count}"
