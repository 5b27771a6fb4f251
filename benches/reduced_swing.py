"""Measure the reduced-swing searchline lever on one word of the cell bench.

    python3 benches/reduced_swing.py [RUN_FOLDER]

Run from the repository root after make netlists. The word of benches/tcam_cell.sp
runs twice on the schematic: once as written, with its searchlines stepped to
VDD, and once with the missing cell's searchline raised through an NMOS source
follower from VDD, as a reduced-swing driver would raise it, onto the load of
the rest of its column. Both time the one-bit miss from the step that starts
the search. The follower's level after 2 ns at tt gives the searchline
energy's share, C x swing x VDD against C x VDD x VDD.
"""

import re
import sys
from pathlib import Path

from hadal_tiles import spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tcam_cell.sp"
NETLIST = ROOT / "build" / "netlist" / "tcam_cell.spice"
RUN_FOLDER = ROOT / "build" / "reduced_swing"

# The driver's output device as drawn in sl_driver, and the rest of a column of
# 17 rows at a compare width of 0.84 um: 16 gates of 1.06 fF and the output
# stage's drains.
FOLLOWER_WIDTH = 3.5
COLUMN_LOAD = "20f"

CORNERS = {"ss": ("ss", 1.62, 100), "tt": ("tt", 1.8, 27)}

FOLLOWER = f"""vword_gate word_gate 0 pwl(0 0 2n 0 2.05n {{vdd}})
xword_follower vdd word_gate word_miss 0 sky130_fd_pr__nfet_01v8 L=0.15 W={FOLLOWER_WIDTH:g}
cword_column word_miss 0 {COLUMN_LOAD}"""


def reduced(deck):
    """The cell bench with the missing cell's searchline raised through the follower, timed from its gate."""
    deck, count = re.subn(r"^vword_miss word_miss 0 .*$", FOLLOWER, deck, flags=re.M)
    if count != 1:
        raise spice.SpiceError("the cell bench has no single vword_miss source")
    deck, count = re.subn(r"when v\(word_miss\) = \$&half_supply rise = 1", "when v(word_gate) = $&half_supply rise = 1",
                          deck)
    if count != 1:
        raise spice.SpiceError("the cell bench does not time its word from v(word_miss)")
    return deck.replace("print word_start word_miss_ps", "meas tran searchline_level find v(word_miss) at = 4n\n"
                        "print word_start word_miss_ps searchline_level")


def run(folder, corner, follower):
    title, body = BENCH.read_text().split("\n", 1)
    cells = folder / "cells.spice"
    folder.mkdir(parents=True, exist_ok=True)
    cells.write_text(NETLIST.read_text())
    deck = f"{title}\n{spice.corner_header(*CORNERS[corner])}.include {cells}\n{body}"
    names = ["word_miss_ps"] + (["searchline_level"] if follower else [])
    return spice.measure(reduced(deck) if follower else deck, folder, names)


def main(arguments):
    folder = Path(arguments[0]) if arguments else RUN_FOLDER
    for corner in CORNERS:
        full = run(folder / f"{corner}_full", corner, False)
        follower = run(folder / f"{corner}_follower", corner, True)
        vdd = CORNERS[corner][1]
        print(f"{corner}: one-bit miss {full['word_miss_ps']:.1f} ps at full swing, "
              f"{follower['word_miss_ps']:.1f} ps through the follower; "
              f"searchline at {follower['searchline_level']:.3f} V, {follower['searchline_level'] / vdd:.2f} of VDD")


if __name__ == "__main__":
    main(sys.argv[1:])
