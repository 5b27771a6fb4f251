"""Write the margin bench of tcam_slice, benches/margin.sp.

    python3 benches/margin_bench.py [FOLDER]

Each run of the deck is one mismatch sample, a single transient, so that the
sample keeps its mismatch. Bench switches first hold both matchlines to a slow
ramp down and back up, which gives both words' sense trips, and then open for
the writes and two searches.
"""

import sys
from pathlib import Path

from hadal_tiles.spice import folded

HERE = Path(__file__).resolve().parent

BITS = 16
FAR_COLUMN = 0
MATCH_WORD = 0  # the full match of the measured search, nearer the searchline drivers
MISS_WORD = 1   # its one-bit miss at the far column, one row farther out

# Word 0 stores KEY and word 1 stores KEY with the far column flipped, so the
# measured search's miss goes through the X and SLB stack, the one the
# compare-stack fault weakens.
KEY = 0x6996
FIRST_KEY = KEY ^ (1 << FAR_COLUMN)
STORED = {MATCH_WORD: KEY, MISS_WORD: FIRST_KEY}

# Times in ns. The trip ramps come first. Both words are then written through
# the bitlines while CLK is low, and two searches run back to back at PERIOD with
# a 50 % duty cycle, which gives the shortest precharge phase that period
# allows. PERIOD is above every search cycle the search bench has proven on the
# schematic. With control extracted the cycle at ss is longer, so there the first
# search's SAE pulse runs past the measured edge, and the margins are taken at a
# harder point than any clock the macro can run at. The published minimum period
# must not be shorter than PERIOD, or the margins must be run again at it.
#
# Each trip is the mean of the matchline levels at which the sense stage's
# output crosses VDD/2 on the way down and on the way up, which cancels most of
# the stage's lag. At 80 mV/ns the mean came within 0.9 mV of a 5 mV DC sweep on
# the slice's schematic at tt, ss and ff. The ramps span every corner's trip
# (0.90 V at ss and 0.98 V at ff on the schematic) with room for mismatch.
TRIP_HIGH = 1.25
TRIP_LOW = 0.65
TRIP_RATE = 0.08
TRIP_SETTLE = 0.2
TRIP_TURN = TRIP_SETTLE + (TRIP_HIGH - TRIP_LOW) / TRIP_RATE
TRIP_END = TRIP_TURN + (TRIP_HIGH - TRIP_LOW) / TRIP_RATE
SWITCH_OPEN = TRIP_END + 0.1

WRITE_START = SWITCH_OPEN + 0.15
WRITE_SLOT = 0.6
WRITE_PULSE = 0.4
FIRST_EDGE = WRITE_START + 1.9
PERIOD = 3.5
EDGE = 0.05
HOLD = 0.25
READ_BEFORE = 0.05
HIGH_FRACTION = 0.8
LOW_FRACTION = 0.2

FIRST_SEARCH = FIRST_EDGE
MEASURED_SEARCH = FIRST_EDGE + PERIOD
CLOSING_EDGE = FIRST_EDGE + 2 * PERIOD
END = CLOSING_EDGE + EDGE


def ns(value):
    return f"{round(value, 6):g}n"


def seconds(value):
    return f"{round(value, 6):g}e-9"


def pwl(points):
    return "pwl(" + folded([f"{ns(time)} {level}" for time, level in points]) + ")"


def level(bit):
    return "{vdd}" if bit else "0"


def steps(changes, edge=EDGE):
    """Points of a source from (time, 0 or 1) changes, the first at time 0."""
    now = changes[0][1]
    points = [(0, level(now))]
    for time, value in changes[1:]:
        if value != now:
            points += [(time, level(now)), (time + edge, level(value))]
            now = value
    return points


def bit(value, index):
    return (value >> index) & 1


def halves(stored, column):
    """X and Y of one cell holding a plain 0 or 1."""
    x = bit(stored, column)
    return x, 1 - x


def expected(word, key):
    return STORED[word] == key


def sources():
    clock = [(0, 0)]
    for edge in (FIRST_SEARCH, MEASURED_SEARCH, CLOSING_EDGE):
        clock += [(edge, 0), (edge, 1)]
        if edge != CLOSING_EDGE:
            clock += [(edge + PERIOD / 2, 1), (edge + PERIOD / 2, 0)]
    lines = [f"vclk clk 0 {pwl(steps(clock))}",
             f"vse se 0 {pwl(steps([(0, 1), (MEASURED_SEARCH + HOLD, 0)]))}"]
    for column in range(BITS):
        changes = [(0, bit(FIRST_KEY, column)), (FIRST_SEARCH + HOLD, bit(KEY, column))]
        lines.append(f"vkey{column} key{column} 0 {pwl(steps(changes))}")
        lines.append(f"vkmask{column} kmask{column} 0 0")

    # Writes, one word in each slot, with every bitline at VDD outside them
    for word in (MATCH_WORD, MISS_WORD):
        rise = WRITE_START + word * WRITE_SLOT + 0.1
        lines.append(f"vwl{word} wl{word} 0 {pwl(steps([(0, 0), (rise, 1), (rise + WRITE_PULSE, 0)]))}")
    for column in range(BITS):
        for index, name in enumerate(("blx", "blxb", "bly", "blyb")):
            changes = [(0, 1)]
            for word in (MATCH_WORD, MISS_WORD):
                x, y = halves(STORED[word], column)
                changes.append((WRITE_START + word * WRITE_SLOT, (x, 1 - x, y, 1 - y)[index]))
            changes.append((WRITE_START + 2 * WRITE_SLOT, 1))
            lines.append(f"v{name}{column} {name}{column} 0 {pwl(steps(changes))}")
    return "\n".join(lines)


# ngspice's HSPICE mode turned a node named vdd on a continued instance line into
# the parameter {vdd}, so no node here has that name. The extracted slice needs
# KLU: with the default solver its first operating point had not finished after
# 24 CPU-minutes, and KLU found it in 16 s.
HEADER = """tcam_slice margin bench (generated by benches/margin_bench.py)
.option klu

vsupply supply 0 {{vdd}}
ehalf half 0 supply 0 0.5

* The slice, with both outputs loaded with 10 fF
xdut clk se
{nets}
+ supply 0 tcam_slice
cmatch0 match0 0 10f
cmatch1 match1 0 10f

* Bench switches that hold both matchlines to the trip ramps, then open for
* the writes and the searches
vforce force_line 0 {ramp}
vforce_control force_control 0 {switch}
sforce0 force_line ml0 force_control 0 bench_switch
sforce1 force_line ml1 force_control 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
"""


def header():
    nets = ([f"key{column}" for column in range(BITS)] + [f"kmask{column}" for column in range(BITS)]
            + ["match0", "match1", "wl0", "wl1"]
            + [f"{name}{column}" for name in ("blx", "blxb", "bly", "blyb") for column in range(BITS)]
            + ["ml0", "ml1", "rml", "sae"])
    ramp = pwl([(0, TRIP_HIGH), (TRIP_SETTLE, TRIP_HIGH), (TRIP_TURN, TRIP_LOW), (TRIP_END, TRIP_HIGH)])
    switch = pwl([(0, 1), (SWITCH_OPEN, 1), (SWITCH_OPEN + EDGE, 0)])
    return HEADER.format(nets="+ " + folded(nets), ramp=ramp, switch=switch)


def trip_lines():
    """Each word's trip: the matchline level at which its sense stage's output crosses VDD/2."""
    lines = []
    for word in (MATCH_WORD, MISS_WORD):
        output = f"v(xdut.xsense{word}.so)"
        lines += [
            f"meas tran when_down{word} when {output} = v(half) rise = 1 "
            f"from = {seconds(TRIP_SETTLE)} to = {seconds(TRIP_TURN)}",
            f"meas tran when_up{word} when {output} = v(half) fall = 1 "
            f"from = {seconds(TRIP_TURN)} to = {seconds(TRIP_END)}",
            f"meas tran down{word} find v(force_line) at = when_down{word}",
            f"meas tran up{word} find v(force_line) at = when_up{word}",
            f"let trip{word} = (down{word} + up{word}) / 2",
        ]
    return lines + [f"print trip{MATCH_WORD} trip{MISS_WORD}"]


def read_lines():
    """Both MATCH outputs read just before the edge after each search, after its strobe."""
    lines = ["let latched_errors = 0"]
    for edge, following in ((FIRST_SEARCH, MEASURED_SEARCH), (MEASURED_SEARCH, CLOSING_EDGE)):
        key = FIRST_KEY if edge == FIRST_SEARCH else KEY
        for word in (MATCH_WORD, MISS_WORD):
            name = f"read_{int(edge * 10)}_{word}"
            lines.append(f"meas tran {name} find v(match{word}) at = {seconds(following - READ_BEFORE)}")
            wrong = f"{name} lt high_level" if expected(word, key) else f"{name} gt low_level"
            lines.append(f"let latched_errors = latched_errors + ({wrong})")
    return lines + ["print latched_errors"]


def margin_lines():
    start, stop = seconds(MEASURED_SEARCH), seconds(CLOSING_EDGE - READ_BEFORE)
    return [
        f"meas tran edge when v(clk) = v(half) rise = 1 from = {start}",
        f"meas tran strobe when v(sae) = v(half) rise = 1 from = {start}",
        "let strobe_ps = 1e12 * (strobe - edge)",
        f"meas tran line_match find v(ml{MATCH_WORD}) at = strobe",
        f"meas tran line_miss find v(ml{MISS_WORD}) at = strobe",
        f"let match_mv = 1000 * (line_match - trip{MATCH_WORD})",
        f"let miss_mv = 1000 * (trip{MISS_WORD} - line_miss)",
        "print match_mv miss_mv strobe_ps",

        # The miss's delay, or the period where its MATCH never falls
        f"meas tran end_miss find v(match{MISS_WORD}) at = {stop}",
        f"meas tran top_miss max v(match{MISS_WORD}) from = {start} to = {stop}",
        f"let delay_ns = {PERIOD:g}",
        "if end_miss lt half_level",
        "  if top_miss gt half_level",
        f"    meas tran fall_miss when v(match{MISS_WORD}) = v(half) fall = last from = {start} to = {stop}",
        "    let delay_ns = 1e9 * (fall_miss - edge)",
        f"    meas tran latched when v(xdut.xsense{MISS_WORD}.q) = v(half) rise = last from = {start} to = {stop}",
        "    let capture_slack_ps = 1e12 * (strobe - latched)",
        "    print capture_slack_ps",
        "  end",
        "end",
        "print delay_ns",
    ]


def start_lines():
    """Each line's level at the edge of each search: the replica's first start is its balanced
    level, and the match word's second start follows a miss and the shortest precharge phase."""
    lines = []
    for label, edge in (("first", FIRST_SEARCH), ("measured", MEASURED_SEARCH)):
        for name, node in (("match", f"ml{MATCH_WORD}"), ("miss", f"ml{MISS_WORD}"), ("replica", "rml")):
            lines.append(f"meas tran start_{name}_{label} find v({node}) at = {seconds(edge)}")
    return lines + ["print start_match_measured start_miss_measured start_replica_first start_replica_measured"]


def margin_deck():
    control = [
        "save clk sae half supply ml0 ml1 rml match0 match1 force_line "
        + " ".join(f"xdut.xsense{word}.so xdut.xsense{word}.q" for word in (MATCH_WORD, MISS_WORD)),
        f"tran 5p {seconds(END)} 0 20p",
        "meas tran supply_level find v(supply) at = 0.5n",
        f"let high_level = {HIGH_FRACTION} * supply_level",
        f"let low_level = {LOW_FRACTION} * supply_level",
        "let half_level = 0.5 * supply_level",
        "",
        "* Sense trips, with the bench switches closed",
        *trip_lines(),
        "",
        "* Two searches with the switches open",
        *margin_lines(),
        *start_lines(),
        *read_lines(),
    ]
    sections = [
        header(),
        "* Inputs: the writes, a search in which word 0 misses at the far column, then the",
        "* measured search, in which word 0 matches and word 1 misses at the far column",
        sources(),
        "",
        "* The loop through search-active, the replica and the strobe also has a mid-rail DC",
        "* solution, so it is steered to the idle state.",
        ".nodeset v(xdut.xcontrol.sa_n) = {vdd}",
        "",
        ".control",
        "\n".join(control),
        ".endc",
        ".end",
    ]
    return "\n".join(sections) + "\n"


def main(arguments):
    folder = Path(arguments[0]) if arguments else HERE
    path = folder / "margin.sp"
    path.write_text(margin_deck())
    print(path)


if __name__ == "__main__":
    main(sys.argv[1:])
