"""Test instances of the layout primitives, which sign-off holds to DRC, LVS and extraction."""

from hadal_tiles.layout import box, label, place
from hadal_tiles.primitives import mos, tap, via_array
from hadal_tiles.technology import RULE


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
