"""Test instances of the layout primitives, which sign-off holds to DRC, LVS and extraction."""

import math

from hadal_tiles.layout import Drawn, Port, box, label, place
from hadal_tiles.primitives import differential_route, mos, shielded_wire, tap, via_array
from hadal_tiles.technology import GRID, RULE, snap

# Inverters that drive and load the wire test instances
INVERTER_WIDTHS = {"nfet": 0.42, "pfet": 0.84}
INVERTER_TAP_LENGTH = 1.5

# The array's cell width; its shields are tied at least every fourth cell
CELL_WIDTH = 7.08
SHIELD_TIE_PITCH = 4 * CELL_WIDTH
SHIELDED_WIRE_LENGTH = 100.0
SHIELD_SPACES = (0.3, 2.0)


def mos_test(layout, type="nfet"):
    """A four-finger MOS with its tap, sources, drains and gates brought out on met1."""
    cell = layout.create_cell(f"{type}4_test")
    device = place(cell, mos(layout, type, width=0.84, length=0.15, fingers=4, gate_contacts="both",
                             name=f"{type}4_device"))
    mcon = via_array(layout, "li1", "met1", name=f"{type}4_mcon")

    # Sources below, drains above the diffusion middle
    sources, drains = ["sd0", "sd2", "sd4"], ["sd1", "sd3"]
    for name in sources:
        place(cell, mcon, device[name].center.x, 0.125)
    for name in drains:
        place(cell, mcon, device[name].center.x, 0.585)
    left = device["sd0"].center.x - 0.16
    right = device["sd4"].center.x + 0.16
    box(cell, "met1", left, -0.035, right, 0.285)
    box(cell, "met1", device["sd1"].center.x - 0.16, 0.44, device["sd3"].center.x + 0.16, 0.73)

    # Gate on the top bar
    gate = device["gate_top"].box
    place(cell, mcon, gate.center().x, gate.center().y)

    # Body tap to the right
    tap_type = "ptap" if type == "nfet" else "ntap"
    body = place(cell, tap(layout, tap_type, length=0.41, name=f"{type}4_tap"),
                 device["diff"].box.right + RULE.diff_space + 0.2, 0.215)
    place(cell, mcon, body["li1"].center.x, body["li1"].center.y)
    if type == "pfet":
        box(cell, "nwell", -0.3, -0.6, body["tap"].box.right + 0.3, 1.4)

    label(cell, "met1", "S", (left + 0.1, 0.125))
    label(cell, "met1", "D", (device["sd1"].center.x, 0.585))
    label(cell, "met1", "G", (gate.center().x, gate.center().y))
    label(cell, "met1", "B", (body["li1"].center.x, body["li1"].center.y))
    return cell


def nfet4_test(layout):
    return mos_test(layout, "nfet")


def pfet4_test(layout):
    return mos_test(layout, "pfet")


def via_stack_test(layout):
    """A met1 to met4 via stack between two wires, loaded by an nfet so that extraction has a device."""
    cell = layout.create_cell("via_stack_test")
    device = place(cell, mos(layout, "nfet", width=0.42, length=0.15, fingers=1, gate_contacts="top",
                             name="via_stack_load"))
    mcon = via_array(layout, "li1", "met1", name="via_stack_mcon")
    drain = device["sd1"].center
    source = device["sd0"].center
    gate = device["gate_top"].center
    place(cell, mcon, drain.x, drain.y)
    place(cell, mcon, gate.x, gate.y)

    # met1 wire out to the stack, met4 wire back
    stack_x = drain.x + 4.0
    box(cell, "met1", drain.x - 0.145, drain.y - 0.16, stack_x, drain.y + 0.16)
    stack = place(cell, via_array(layout, "met1", "met4", rows=2, columns=2, name="via_stack_2x2"), stack_x, drain.y)
    box(cell, "met4", stack_x - 4.0, stack["met4"].box.bottom, stack["met4"].box.right, stack["met4"].box.top)

    body = place(cell, tap(layout, "ptap", length=0.41, name="via_stack_tap"),
                 device["diff"].box.left - RULE.diff_space - 0.41 - 0.2, 0)
    place(cell, mcon, body["li1"].center.x, body["li1"].center.y)
    box(cell, "li1", body["li1"].box.left, body["li1"].box.bottom, source.x, body["li1"].box.top)

    label(cell, "met4", "A", (stack_x - 3.5, drain.y))
    label(cell, "met1", "G", (gate.x, gate.y))
    label(cell, "met1", "VSS", (body["li1"].center.x, body["li1"].center.y))
    return cell


def _snap_up(value):
    return snap(math.ceil(value / GRID - 1e-6) * GRID)


def inverter(layout, name):
    """One nfet under one pfet with the input on the left and the output on the right, both at one height.

    The input is a met1 plate on the nfet's gate contact, carried left of the source column,
    and the output a met1 strap over both drains. The VSS and VDD rails on met1 cover the
    substrate and well taps, centred on them, so that two inverters flipped about a rail
    share it shape for shape.
    """
    cell = layout.create_cell(name)
    nfet = place(cell, mos(layout, "nfet", width=INVERTER_WIDTHS["nfet"], gate_contacts="top", name=f"{name}_nfet"))
    bar = nfet["gate_top"].box

    # pfet clear of the nfet's n-well spacing and of the gate contact
    pfet_y = _snap_up(max(nfet["diff"].box.top + RULE.nwell_space_ndiff + RULE.nwell_enclose_pdiff,
                          bar.top + RULE.poly_licon_pdiff_space))
    pfet = place(cell, mos(layout, "pfet", width=INVERTER_WIDTHS["pfet"], gate_contacts="none", well=False,
                           name=f"{name}_pfet"), 0, pfet_y)
    gate = pfet["gate0"].box
    box(cell, "poly", gate.left, nfet["gate0"].box.top, gate.right, gate.bottom)

    # Input left of the source column
    mcon = via_array(layout, "li1", "met1", grow="x", name=f"{name}_mcon")
    source = nfet["sd0"].box
    input_x = snap(source.left - RULE.li_space - mcon["li1"].box.right)
    input_y = bar.center().y
    box(cell, "li1", input_x, bar.bottom, bar.left, bar.top)
    input_plate = place(cell, mcon, input_x, input_y)["met1"].box

    # Output strap over both drains
    drains = []
    for device in (nfet, pfet):
        drain = device["sd1"].box
        drains.append(place(cell, mcon, drain.center().x, drain.center().y)["met1"].box)
    strap = box(cell, "met1", drains[0].left, drains[0].bottom, drains[0].right, drains[1].top)

    # Substrate tap and VSS rail below, well tap and VDD rail above
    tap_height = RULE.licon_size + 2 * RULE.tap_enclose_licon_end
    tap_x = snap(input_x - mcon["li1"].box.right)
    rail_mcon = via_array(layout, "li1", "met1", columns=3, grow="x", name=f"{name}_rail_mcon")
    rails = {}
    for kind, y, device in (("ptap", -RULE.diff_space - tap_height, nfet),
                            ("ntap", pfet["diff"].box.top + RULE.diff_space, pfet)):
        body = place(cell, tap(layout, kind, length=INVERTER_TAP_LENGTH, name=f"{name}_{kind}"), tap_x, y)
        contacts = body["li1"].box
        column = device["sd0"].box
        box(cell, "li1", column.left, min(column.bottom, contacts.center().y), column.right,
            max(column.top, contacts.center().y))
        plate = place(cell, rail_mcon, contacts.center().x, contacts.center().y)["met1"].box
        half = snap(plate.height() / 2 + RULE.met1_enclose_mcon)
        rails[kind] = box(cell, "met1", body["tap"].box.left, contacts.center().y - half, body["tap"].box.right,
                          contacts.center().y + half)
        if kind == "ntap":
            well_top = body["nwell"].box.top
            well_left, well_right = body["nwell"].box.left, body["nwell"].box.right
    box(cell, "nwell", well_left, pfet_y - RULE.nwell_enclose_pdiff, well_right, well_top)

    ports = {"input": Port("met1", input_plate), "output": Port("met1", strap),
             "vss": Port("met1", rails["ptap"]), "vdd": Port("met1", rails["ntap"])}
    return Drawn(cell, ports)


def _shielded_row(layout, name, shield_space):
    """Driver, shielded wire and load at one shield spacing, with the wire along y = 0 from x = 0."""
    cell = layout.create_cell(name)
    length = SHIELDED_WIRE_LENGTH
    ties = [snap(index * SHIELD_TIE_PITCH) for index in range(int(length // SHIELD_TIE_PITCH) + 1)] + [length]
    wire = place(cell, shielded_wire(layout, "met3", width=0.3, length=length, shield_space=shield_space,
                                     shield_width=0.3, ties=ties, tie_layer="met1", name=f"{name}_wire"))

    # VSS lines under the shields, through every tie's bottom plate
    lines = {}
    for side in ("low", "high"):
        plate = wire[f"tie0_{side}"].box
        lines[side] = box(cell, "met1", 0, plate.bottom, length, plate.top)

    # Wire drops to met1 clear of the shields' ends
    drop = via_array(layout, "met1", "met3", grow="x", name=f"{name}_drop")
    reach = snap(drop["met3"].box.right + RULE.met3_space + 0.1)
    signal = wire["signal"].box
    for x in (-reach, length + reach):
        place(cell, drop, x, 0)
    box(cell, "met3", -reach, signal.bottom, length + reach, signal.top)

    # Driver left of the start, load right of the end, both with their input and output at y = 0
    driver_cell = inverter(layout, f"{name}_inverter")
    span = driver_cell.cell.dbbox()
    middle = driver_cell["input"].center.y
    drop_met1 = drop["met1"].box
    driver_x = snap(-reach + drop_met1.left - RULE.met1_space - span.right)
    load_x = snap(length + reach + drop_met1.right + RULE.met1_space + 0.1 - driver_cell["input"].box.left)
    driver = place(cell, driver_cell, driver_x, -middle)
    load = place(cell, driver_cell, load_x, -middle)
    box(cell, "met1", driver["output"].box.left, drop_met1.bottom, -reach, drop_met1.top)
    box(cell, "met1", length + reach, drop_met1.bottom, load["input"].box.right, drop_met1.top)

    # VSS straps at both ends join the inverters' rails to both lines
    top = lines["high"].top
    for inverter_ports, tie in ((driver, wire["tie0_low"].box), (load, wire[f"tie{len(ties) - 1}_low"].box)):
        rail = inverter_ports["vss"].box
        box(cell, "met1", tie.left, min(rail.bottom, lines["low"].bottom), tie.right, top)
        box(cell, "met1", min(rail.left, tie.left), rail.bottom, max(rail.right, tie.right), rail.top)

    # VDD line above the upper VSS line, across the row
    driver_vdd, load_vdd = driver["vdd"].box, load["vdd"].box
    bottom = max(driver_vdd.bottom, snap(top + RULE.met3_space))
    vdd = box(cell, "met1", driver_vdd.left, bottom, load_vdd.right, snap(bottom + driver_vdd.height()))
    for rail in (driver_vdd, load_vdd):
        box(cell, "met1", rail.left, rail.bottom, rail.right, vdd.top)

    ports = {"A": driver["input"], "Y": load["output"], "W": wire["signal"], "VDD": Port("met1", vdd),
             "VSS_driver": driver["vss"], "VSS_load": load["vss"]}
    return Drawn(cell, ports)


def shielded_wire_test(layout):
    """Two inverters each driving 100 um of shielded met3 into a load inverter, at 0.3 and 2 um shield spacing."""
    cell = layout.create_cell("shielded_wire_test")
    rows = [_shielded_row(layout, f"shielded_wire_row{index}", space) for index, space in enumerate(SHIELD_SPACES, 1)]

    # Second row above the first, clear of its n-well
    first = place(cell, rows[0])
    y = snap(rows[0].cell.dbbox().top + RULE.nwell_space - rows[1].cell.dbbox().bottom)
    second = place(cell, rows[1], 0, y)

    # VDD joined at the far left, VSS at the far right
    strap = 2 * RULE.met1_width
    left = snap(min(first["VSS_driver"].box.left, second["VSS_driver"].box.left) - 1.0)
    right = snap(max(first["VSS_load"].box.right, second["VSS_load"].box.right) + 1.0)
    for ports in (first, second):
        vdd = ports["VDD"].box
        box(cell, "met1", left, vdd.bottom, vdd.left, vdd.top)
        vss = ports["VSS_load"].box
        box(cell, "met1", vss.right, vss.bottom, right + strap, vss.top)
    box(cell, "met1", left, first["VDD"].box.bottom, left + strap, second["VDD"].box.top)
    box(cell, "met1", right, first["VSS_load"].box.bottom, right + strap, second["VSS_load"].box.top)

    for index, ports in enumerate((first, second), 1):
        label(cell, "met1", f"A{index}", (ports["A"].center.x, ports["A"].center.y))
        label(cell, "met1", f"Y{index}", (ports["Y"].center.x, ports["Y"].center.y))
        label(cell, "met3", f"W{index}", (ports["W"].center.x, ports["W"].center.y))
    label(cell, "met1", "VDD", (first["VDD"].center.x, first["VDD"].center.y))
    label(cell, "met1", "VSS", (first["VSS_driver"].center.x, first["VSS_driver"].center.y))
    return cell


def differential_route_test(layout):
    """A pair of met2 wires around a U-turn with a detour, driven by two inverters and loading two more.

    The four inverters stand in one column left of the route, flipped in turn so that
    neighbours share a rail. The drivers face the route's start, the loads, mirrored, its end.
    """
    cell = layout.create_cell("differential_route_test")
    unit = inverter(layout, "differential_route_inverter")
    middle = unit["input"].center.y
    vss_y, vdd_y = unit["vss"].center.y, unit["vdd"].center.y
    tap_left, tap_right = unit["vss"].box.left, unit["vss"].box.right

    # Drivers share the VSS rail on y = 0, the true driver above it. Their rails end
    # 0.5 um short of the route's start, where the wires drop to met1.
    driver_x = snap(-0.5 - tap_right)
    load_x = snap(driver_x + tap_left + tap_right)
    true_driver = place(cell, unit, driver_x, -vss_y)
    complement_driver = place(cell, unit, driver_x, vss_y, mirror_x=True)

    # Loads above, turned over so that the true load shares the drivers' upper VDD rail
    # and the complement load shares the true load's VSS rail
    load_vss = snap(2 * (vdd_y - vss_y))
    true_load = place(cell, unit, load_x, load_vss + vss_y, rotation=180)
    complement_load = place(cell, unit, load_x, load_vss - vss_y, rotation=180, mirror_x=True)

    # Route: out along y = 0, up and back along the line between the loads' inputs
    top = snap((true_load["input"].center.y + complement_load["input"].center.y) / 2)
    route = place(cell, differential_route(layout, "met2", path=[(0, 0), (20, 0), (20, top), (0, top)],
                                           target_length=50.0, name="differential_route_pair"))

    # Each wire end drops to met1 flush with its inner edge, then runs to its inverter
    via = via_array(layout, "met1", "met2", name="differential_route_via")
    plate = via["met1"].box
    ends = ((route["true_start"].box, 1, true_driver["output"].box),
            (route["complement_start"].box, -1, complement_driver["output"].box),
            (route["true_end"].box, -1, true_load["input"].box),
            (route["complement_end"].box, 1, complement_load["input"].box))
    for end, outward, target in ends:
        inner = end.bottom if outward > 0 else end.top
        y = snap(inner + outward * plate.height() / 2)
        x = snap(end.left + plate.width() / 2)
        place(cell, via, x, y)
        level = target.center().y
        box(cell, "met1", x + plate.left, min(y, level) + plate.bottom, x + plate.right, max(y, level) + plate.top)
        box(cell, "met1", min(target.left, x), level + plate.bottom, x + plate.right, level + plate.top)

    # Rails joined on met2 at the far left, VSS inside VDD
    rail_via = via_array(layout, "met1", "met2", name="differential_route_rail_via")
    reach = rail_via["met2"].box.width() + RULE.met2_space
    vss_x = snap(driver_x + tap_left - reach)
    vdd_x = snap(vss_x - reach)
    rails = {"vss": [], "vdd": []}
    for ports in (true_driver, complement_driver, true_load, complement_load):
        for kind in rails:
            rail = ports[kind].box
            if all(abs(rail.center().y - other.center().y) > 1e-6 for other in rails[kind]):
                rails[kind].append(rail)
    for kind, x in (("vss", vss_x), ("vdd", vdd_x)):
        for rail in rails[kind]:
            box(cell, "met1", x + rail_via["met1"].box.left, rail.bottom, rail.left, rail.top)
            place(cell, rail_via, x, rail.center().y)
        levels = [rail.center().y for rail in rails[kind]]
        box(cell, "met2", x + rail_via["met2"].box.left, min(levels), x + rail_via["met2"].box.right, max(levels))

    for text, port in (("A", true_driver["input"]), ("AB", complement_driver["input"]),
                       ("Y", true_load["output"]), ("YB", complement_load["output"])):
        label(cell, "met1", text, (port.center.x, port.center.y))
    label(cell, "met2", "SL", (route["true_start"].center.x, route["true_start"].center.y))
    label(cell, "met2", "SLB", (route["complement_start"].center.x, route["complement_start"].center.y))
    label(cell, "met1", "VSS", (rails["vss"][0].center().x, rails["vss"][0].center().y))
    label(cell, "met1", "VDD", (rails["vdd"][0].center().x, rails["vdd"][0].center().y))
    return cell
