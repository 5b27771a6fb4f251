"""Type out the schematic netlists of the TCAM arrays from their leaf cells.

    python3 xschem/array_netlist.py [FOLDER]

writes tcam16x16.spice and tcam_slice.spice into xschem/, or into FOLDER. The
leaf cells come from their own xschem schematics, so the arrays hold no device size.
"""

import sys
from pathlib import Path

from hadal_tiles.spice import folded

HERE = Path(__file__).resolve().parent

# Port order of each leaf cell, as its symbol gives it
LEAF_PORTS = {
    "tcam_cell": "ML SL SLB WL BLX BLXB BLY BLYB VDD VSS",
    "dummy_cell": "ML SL SLB WL BLX BLXB BLY BLYB VDD VSS",
    "replica_cell": "ML SL SLB WL BLX BLXB BLY BLYB VDD VSS",
    "replica_load": "ML PRE_N VDDML VDD VSS",
    "ml_sense": "ML PRE_N WIN WIN_N MATCH VDDML VDD VSS",
    "sl_driver": "KEY KMASK LE LE_N SLEN SL SLB VDDSL VDD VSS",
    "control": "CLK SE RML RSL SLEN LE LE_N PRE_N WIN WIN_N SAE VDD VSS",
}


def bus(name, count):
    return [f"{name}{index}" for index in range(count)]


# Each part of the search path has a supply of its own, so that a bench can
# integrate each part's energy: the matchline precharge, the searchline
# drivers' output stages and the sense stages. Control, latches and the
# cells share VDD.
SUPPLIES = ["VDD", "VDDML", "VDDSL", "VDDSENSE", "VSS"]


def ports(words, bits, supplies=SUPPLIES, probes=()):
    """The array's ports. The wordlines and bitlines are ports until the write and read periphery exists."""
    return (["CLK", "SE"] + bus("KEY", bits) + bus("KMASK", bits) + bus("MATCH", words) + bus("WL", words)
            + bus("BLX", bits) + bus("BLXB", bits) + bus("BLY", bits) + bus("BLYB", bits) + list(probes)
            + list(supplies))


def instance(name, cell, **nets):
    """One instance line, with every port of the leaf cell given a net by name."""
    order = LEAF_PORTS[cell].split()
    if sorted(nets) != sorted(order):
        raise ValueError(f"{name}: {cell} has ports {order}, given {sorted(nets)}")
    return f"x{name} " + " ".join(nets[port] for port in order) + f" {cell}"


def supplies(vdd="VDD"):
    return {"VDD": vdd, "VSS": "VSS"}


def array(name, words, bits, joined=False):
    """The subcircuit text of one array.

    The replica column sits at the far end of every matchline from the sense
    stages, and the replica word is the last row, farthest from the searchline
    drivers. Column 0 is the real column next to the replica column. A joined
    array has one VDD for every part, and its matchlines and strobe are pins.
    """
    part = (lambda supply: "VDD") if joined else (lambda supply: supply)
    if joined:
        head = ports(words, bits, ["VDD", "VSS"], bus("ML", words) + ["RML", "SAE"])
    else:
        head = ports(words, bits)
    rows = [folded([".subckt", name] + head)]

    # Control and the shared periphery signals
    rows.append("* control")
    rows.append(instance("control", "control", CLK="CLK", SE="SE", RML="RML", RSL="RSLB", SLEN="SLEN", LE="LE",
                         LE_N="LE_N", PRE_N="PRE_N", WIN="WIN", WIN_N="WIN_N", SAE="SAE", **supplies()))

    # Searchline drivers. The replica column's key and mask are tied low, so its SLB rises on every
    # search. Its latches' enables are tied to VDD, so that they pass the low inputs at all times and
    # no state that they come up in can keep the replica from firing.
    rows.append("* searchline drivers")
    for bit in range(bits):
        rows.append(instance(f"driver{bit}", "sl_driver", KEY=f"KEY{bit}", KMASK=f"KMASK{bit}", LE="LE",
                             LE_N="LE_N", SLEN="SLEN", SL=f"SL{bit}", SLB=f"SLB{bit}", VDDSL=part("VDDSL"),
                             **supplies()))
    rows.append(instance("driver_replica", "sl_driver", KEY="VSS", KMASK="VSS", LE="VDD", LE_N="VDD",
                         SLEN="SLEN", SL="RSL", SLB="RSLB", VDDSL=part("VDDSL"), **supplies()))

    # Words: the replica column's dummy cell, the real cells and the sense stage. The dummy
    # sits on its word's wordline, which runs on through it in the layout; its halves hold 0
    # against the bitlines tied to VDD while a write raises that wordline.
    for word in range(words):
        rows.append(f"* word {word}")
        rows.append(instance(f"dummy_{word}", "dummy_cell", ML=f"ML{word}", SL="RSL", SLB="RSLB", WL=f"WL{word}",
                             BLX="VDD", BLXB="VDD", BLY="VDD", BLYB="VDD", **supplies()))
        for bit in range(bits):
            rows.append(instance(f"cell_{word}_{bit}", "tcam_cell", ML=f"ML{word}", SL=f"SL{bit}", SLB=f"SLB{bit}",
                                 WL=f"WL{word}", BLX=f"BLX{bit}", BLXB=f"BLXB{bit}", BLY=f"BLY{bit}",
                                 BLYB=f"BLYB{bit}", **supplies()))
        rows.append(instance(f"sense{word}", "ml_sense", ML=f"ML{word}", PRE_N="PRE_N", WIN="WIN", WIN_N="WIN_N",
                             MATCH=f"MATCH{word}", VDDML=part("VDDML"), **supplies(part("VDDSENSE"))))

    # The replica word: a one-bit miss in the replica column, dummy cells on the real columns,
    # and the extra load with its scaled precharge at the sense end
    rows.append("* replica word")
    rows.append(instance("replica_cell", "replica_cell", ML="RML", SL="RSL", SLB="RSLB", WL="VSS", BLX="VDD",
                         BLXB="VDD", BLY="VDD", BLYB="VDD", **supplies()))
    for bit in range(bits):
        rows.append(instance(f"replica_{bit}", "dummy_cell", ML="RML", SL=f"SL{bit}", SLB=f"SLB{bit}", WL="VSS",
                             BLX=f"BLX{bit}", BLXB=f"BLXB{bit}", BLY=f"BLY{bit}", BLYB=f"BLYB{bit}", **supplies()))
    rows.append(instance("replica_load", "replica_load", ML="RML", PRE_N="PRE_N", VDDML=part("VDDML"),
                         **supplies()))
    rows.append(".ends")
    return "\n".join(rows) + "\n"


HEADER = ("* Generated by xschem/array_netlist.py from the leaf cells' schematics; do not edit.\n"
          "* Run python3 xschem/array_netlist.py to write it again.\n")

# The slice keeps the real periphery around two words: word 0 is the full match
# and word 1 the one-bit miss of the margin bench.
ARRAYS = {
    "tcam16x16": lambda: array("tcam16x16", 16, 16),
    "tcam_slice": lambda: array("tcam_slice", 2, 16, joined=True),
}


def netlist(name="tcam16x16"):
    return HEADER + ARRAYS[name]()


def main(arguments):
    folder = Path(arguments[0]) if arguments else HERE
    for name in ARRAYS:
        path = folder / f"{name}.spice"
        path.write_text(netlist(name))
        print(path)


if __name__ == "__main__":
    main(sys.argv[1:])
