"""Matchline precharge and sense schemes compared on one word with a replica.

Run from the repository root, after make netlists:
    PYTHONPATH=. python3 benches/precharge_scheme.py [RUN_FOLDER]
"""

import sys
from dataclasses import dataclass
from pathlib import Path

from hadal_tiles import spice

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "tcam_cell.sch"
NETLIST = ROOT / "build" / "netlist" / "tcam_cell.spice"
RUN_FOLDER = ROOT / "build" / "precharge_scheme"

CORNERS = {"ss": ("ss", 1.62, 100), "tt": ("tt", 1.8, 27)}
CELLS_PER_WORD = 16

# The replica word carries 21 cells' load for a word's 16, a ratio of 1.31. Its
# five extra cells store a value and are never searched, like the cells of a
# matching word.
REPLICA_EXTRA_CELLS = 5

# Phases of the deck, in ns. The first search starts from the DC operating point
# with the precharge on, which is each scheme's balanced level. Every later
# search follows a precharge phase of PRECHARGE_NS after a discharge, the
# shortest that a cycle at the specification's 4 ns leaves once the strobe, the
# searchlines' fall and the next key's set-up are taken out. In the second
# search the matching word misses too, so that the third starts it from one
# precharge phase after a miss.
PRECHARGE_NS = 1.0
EVALUATE_NS = 2.0
FIRST_SEARCH_NS = 0.2
EDGE_NS = 0.05
SEARCHES = 3
MATCHING_SEARCHES = (1, 3)

# Margin that the sense trip keeps from the line's nearest level, the
# specification's match and miss margins
MARGIN = 0.15


@dataclass(frozen=True)
class Scheme:
    name: str
    title: str
    # Each line's precharge or reset devices, with {line}, {gate} and {scale} to fill in
    precharge: str
    # The sense inverter, trip set low or high
    sense_p: float
    sense_n: float
    # The line rises to the trip on a match instead of falling on a miss
    race: bool = False


NMOS = Scheme(
    "nmos", "NMOS precharge to about VDD - Vtn",
    "xpre_{line} vdd_{line} pre {line} 0 sky130_fd_pr__nfet_01v8 L=0.15 W={width:g}",
    sense_p=0.42, sense_n=2.0)
PMOS = Scheme(
    "pmos", "PMOS precharge to VDD",
    "xpre_{line} {line} pre_n vdd_{line} vdd_{line} sky130_fd_pr__pfet_01v8 L=0.15 W={width:g}",
    sense_p=2.0, sense_n=0.42)
RACE = Scheme(
    "race", "precharge low, current race",
    "xreset_{line} {line} pre 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={width:g}\n"
    "xswitch_{line} source_{line} charge_n vdd_{line} vdd_{line} sky130_fd_pr__pfet_01v8 L=0.15 W=12\n"
    "xsource_{line} {line} bias source_{line} vdd_{line} sky130_fd_pr__pfet_01v8 L=0.15 W=12",
    sense_p=0.42, sense_n=2.0, race=True)
SCHEMES = (NMOS, PMOS, RACE)

# Precharge device widths of a word, scaled by the replica's load for the replica
PRECHARGE_WIDTH = {"nmos": 4.0, "pmos": 2.0, "race": 1.0}

DECK = """{title}
{header}.include {cells}
vvdd vdd 0 {{vdd}}
vvdd_match vdd_match 0 {{vdd}}
vvdd_miss vdd_miss 0 {{vdd}}
vvdd_replica vdd_replica 0 {{vdd}}
vbl bl 0 {{vdd}}
vwl wl 0 0
vlow low 0 0
vsearch search 0 pwl({search})
vmatching matching 0 pwl({matching})
vmissing missing 0 pwl({missing})
vpre pre 0 pwl({precharge})
vpre_n pre_n 0 pwl({precharge_n})
{race_sources}
{lines}
{cells_on_lines}
{initial}
.control
{analysis}
{measures}
.endc
.end
"""

# The race's sources charge while the search is on and the replica has not yet
# crossed its trip: charge_n = nand(search, replica sense output). Their gate
# bias is an ideal source set at each corner by RACE_LIMIT_DECK, which stands
# for a bias generator that tracks the compare stack.
RACE_SOURCES = """vbias bias 0 {bias:g}
xstop_p charge_n search vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4
xstop_p2 charge_n sense_replica vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4
xstop_n1 charge_n search stop 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4
xstop_n2 stop sense_replica 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4"""

LINES = ("match", "miss", "replica")


def _pwl(points):
    return " ".join(f"{time:g}n {level}" for time, level in points)


def phases():
    """Start of each search and of each precharge phase, in ns."""
    searches, precharges = [], []
    time = FIRST_SEARCH_NS
    for _ in range(SEARCHES):
        searches.append(time)
        precharges.append(time + EVALUATE_NS)
        time += EVALUATE_NS + PRECHARGE_NS
    return searches, precharges


def waveforms():
    """Searchline and precharge waveforms: every search, the matching word's searches, its miss, precharge."""
    searches, precharges = phases()
    search, matching, missing, precharge = [(0, 0)], [(0, 0)], [(0, 0)], [(0, "{vdd}")]
    for number, (start, end) in enumerate(zip(searches, precharges), 1):
        # Precharge ends one edge before the searchlines rise and restarts one edge after they fall.
        precharge += [(start - EDGE_NS, "{vdd}"), (start, 0), (end + EDGE_NS, 0), (end + 2 * EDGE_NS, "{vdd}")]
        pulse = [(start, 0), (start + EDGE_NS, "{vdd}"), (end - EDGE_NS, "{vdd}"), (end, 0)]
        search += pulse
        if number in MATCHING_SEARCHES:
            matching += pulse
        else:
            missing += pulse
    inverted = [(time, 0 if level else "{vdd}") for time, level in precharge]
    return {"search": _pwl(search), "matching": _pwl(matching), "missing": _pwl(missing),
            "precharge": _pwl(precharge), "precharge_n": _pwl(inverted)}


def instances(scheme):
    """Cells on the three lines. Every cell stores 1.

    The replica is a one-bit miss where the lines fall, and a full match in the
    race, where the last match to arrive ends it. The matching word's first
    cell misses in the second search only.
    """
    rows = []
    for index in range(CELLS_PER_WORD):
        searched = "matching missing" if index == 0 else "search low"
        rows.append(f"xmatch{index} match {searched} wl bl bl bl bl vdd 0 tcam_cell")
        missed = "low search" if index == 0 else "search low"
        rows.append(f"xmiss{index} miss {missed} wl bl bl bl bl vdd 0 tcam_cell")
        replica = "search low" if scheme.race else missed
        rows.append(f"xreplica{index} replica {replica} wl bl bl bl bl vdd 0 tcam_cell")
    for index in range(REPLICA_EXTRA_CELLS):
        rows.append(f"xextra{index} replica low low wl bl bl bl bl vdd 0 tcam_cell")
    return rows


def initial(scheme):
    return "\n".join(f".ic v({name}.x) = {{vdd}} v({name}.xb) = 0 v({name}.y) = 0 v({name}.yb) = {{vdd}}"
                     for name in (row.split()[0] for row in instances(scheme)))


def lines(scheme):
    replica_scale = (CELLS_PER_WORD + REPLICA_EXTRA_CELLS) / CELLS_PER_WORD
    rows = []
    for line in LINES:
        width = PRECHARGE_WIDTH[scheme.name] * (replica_scale if line == "replica" else 1)
        rows.append(scheme.precharge.format(line=line, width=round(width, 2)))
        rows.append(f"xsense_p_{line} sense_{line} {line} vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={scheme.sense_p:g}")
        rows.append(f"xsense_n_{line} sense_{line} {line} 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={scheme.sense_n:g}")
        rows.append(f"csense_{line} sense_{line} 0 3f")
    return "\n".join(rows)


def measures(scheme, vdd):
    """Measure lines: start levels, sense crossings of each search, and energy of the last cycle."""
    searches, precharges = phases()
    half = vdd / 2
    rows = []

    # Sense crossings: a falling line raises its inverter's output, a rising one lowers it.
    edge = "fall" if scheme.race else "rise"
    for number, start in enumerate(searches, 1):
        stop = start + EVALUATE_NS
        rows.append(f"meas tran search_{number} when v(search) = {half:g} rise = 1 from = {start:g}n")
        for line in sensed(scheme, number):
            rows.append(f"meas tran {line}_sense_{number} when v(sense_{line}) = {half:g} {edge} = 1"
                        f" from = {start:g}n to = {stop:g}n")
        for line in LINES:
            rows.append(f"meas tran {line}_start_{number} find v({line}) at = {start - EDGE_NS:g}n")
            rows.append(f"meas tran {line}_strobe_{number} find v({line}) when v(sense_replica) = {half:g} {edge} = 1"
                        f" from = {start:g}n to = {stop:g}n")

    # Energy of the last whole cycle, from the start of its precharge to the end of its evaluation
    begin, end = precharges[-2], precharges[-1]
    for line in LINES:
        rows.append(f"meas tran charge_{line} integ i(vvdd_{line}) from = {begin:g}n to = {end:g}n")
        rows.append(f"let energy_{line}_fj = -1e15 * charge_{line} * {vdd:g}")
    rows.append("print " + " ".join(f"energy_{line}_fj" for line in LINES))
    return "\n".join(rows)


def deck(scheme, corner, cells, bias=0.0):
    process, vdd, temp = CORNERS[corner]
    analysis = f"tran 2p {phases()[1][-1] + 0.1:g}n 0 2p"
    cells_on_lines = "\n".join(instances(scheme))
    return DECK.format(
        title=f"{scheme.title} at {corner}", header=spice.corner_header(process, vdd, temp), cells=cells,
        **waveforms(),
        race_sources=RACE_SOURCES.format(bias=bias) if scheme.race else "",
        lines=lines(scheme), cells_on_lines=cells_on_lines, initial=initial(scheme), analysis=analysis,
        measures=measures(scheme, vdd))


# A DC deck for the race: the sense trip, the one-bit-miss stack current with
# the line held MARGIN below the trip, which is the most that a source may give,
# and the source's gate bias that gives that current into the held line.
RACE_LIMIT_DECK = """race source limit at {corner}
{header}.include {cells}
vvdd vdd 0 {{vdd}}
vbl bl 0 {{vdd}}
vwl wl 0 0
vlow low 0 0
vhigh high 0 {{vdd}}
vin in 0 0
xsense_p out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={sense_p:g}
xsense_n out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={sense_n:g}
vline line 0 0
x0 line low high wl bl bl bl bl vdd 0 tcam_cell
vsource_line source_line 0 0
vbias bias 0 0
xswitch source_node 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12
xsource source_line bias source_node vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12
.ic v(x0.x) = {{vdd}} v(x0.xb) = 0 v(x0.y) = 0 v(x0.yb) = {{vdd}}
.nodeset v(x0.x) = {{vdd}} v(x0.xb) = 0 v(x0.y) = 0 v(x0.yb) = {{vdd}}
.control
dc vin 0 {vdd:g} 0.002
meas dc trip when v(out) = {half:g}
print trip
let held = trip - {margin:g}
alter vline dc = held
alter vsource_line dc = held
op
let stack_ua = -1e6 * i(vline)
print stack_ua
set limit = "$&stack_ua"
dc vbias 0 {vdd:g} 0.001
let source_ua = 1e6 * i(vsource_line)
meas dc bias when source_ua = $limit fall = 1
print bias
.endc
.end
"""


def race_limit(corner, cells, folder):
    """Sense trip, the largest source current that holds a one-bit miss MARGIN below it, and its bias."""
    process, vdd, temp = CORNERS[corner]
    text = RACE_LIMIT_DECK.format(corner=corner, header=spice.corner_header(process, vdd, temp), cells=cells,
                                  vdd=vdd, half=vdd / 2, margin=MARGIN, sense_p=RACE.sense_p, sense_n=RACE.sense_n)
    return spice.measure(text, folder, ["trip", "stack_ua", "bias"])


def sense_trip(scheme, corner, folder):
    process, vdd, temp = CORNERS[corner]
    text = f"""sense trip
{spice.corner_header(process, vdd, temp)}vvdd vdd 0 {{vdd}}
vin in 0 0
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={scheme.sense_p:g}
xn out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={scheme.sense_n:g}
.control
dc vin 0 {vdd:g} 0.001
meas dc trip when v(out) = {vdd / 2:g}
print trip
.endc
.end
"""
    return spice.measure(text, folder, ["trip"])["trip"]


def decided_line(scheme):
    """The line whose sense crossing decides a one-bit miss."""
    return "match" if scheme.race else "miss"


def sensed(scheme, number):
    """Lines whose sense output crosses in a search: the deciding line where it decides, and the replica."""
    decided = decided_line(scheme)
    deciding = number in MATCHING_SEARCHES if decided == "match" else True
    return [decided, "replica"] if deciding else ["replica"]


def figures_of(values, scheme, trip):
    """The comparison's figures from one deck's measures, in ps, mV and fJ.

    For a falling line the decision is the one-bit miss's own sense crossing.
    For the race it is the full match's crossing, since a miss is only known
    once every match has arrived. The delay is the later of the decisions from
    the balanced start and from a minimum precharge phase, and the strobe slack
    pairs the replica's earliest crossing with that latest decision.
    """
    def delay(number, line):
        return 1e12 * (values[f"{line}_sense_{number}"] - values[f"search_{number}"])

    decided = decided_line(scheme)
    balanced = {line: values[f"{line}_start_1"] for line in LINES}
    after_phase = {line: values[f"{line}_start_{SEARCHES}"] for line in LINES}
    decisions = [delay(number, decided) for number in MATCHING_SEARCHES]
    strobes = [delay(number, "replica") for number in MATCHING_SEARCHES]
    return {
        "trip_mv": 1000 * trip,
        "balanced_mv": 1000 * balanced[decided],
        "after_phase_mv": 1000 * after_phase[decided],
        "spread_mv": 1000 * max(abs(balanced[line] - after_phase[line]) for line in LINES),
        "delay_ps": max(decisions),
        "strobe_ps": max(strobes),
        "strobe_slack_ps": min(strobes) - max(decisions),
        "match_margin_mv": 1000 * min(values[f"match_strobe_{number}"] - trip for number in MATCHING_SEARCHES),
        "miss_margin_mv": 1000 * min(trip - values[f"miss_strobe_{number}"] for number in MATCHING_SEARCHES),
        "energy_miss_fj": values["energy_miss_fj"],
        "energy_match_fj": values["energy_match_fj"],
    }


def names(scheme):
    rows = []
    for number in range(1, SEARCHES + 1):
        rows.append(f"search_{number}")
        rows += [f"{line}_sense_{number}" for line in sensed(scheme, number)]
        for line in LINES:
            rows += [f"{line}_start_{number}", f"{line}_strobe_{number}"]
    return rows + [f"energy_{line}_fj" for line in LINES]


def study(scheme, corner, cells, folder):
    trip = sense_trip(scheme, corner, folder / "trip")
    bias = race_limit(corner, cells, folder / "race_limit")["bias"] if scheme.race else 0.0
    values = spice.measure(deck(scheme, corner, cells, bias), folder / "search", names(scheme))
    return figures_of(values, scheme, trip)


COLUMNS_PRINTED = [
    ("trip_mv", "trip mV", "{:.0f}"),
    ("balanced_mv", "balanced mV", "{:.0f}"),
    ("after_phase_mv", "1 ns phase mV", "{:.0f}"),
    ("spread_mv", "spread mV", "{:.0f}"),
    ("delay_ps", "delay ps", "{:.0f}"),
    ("strobe_ps", "strobe ps", "{:.0f}"),
    ("strobe_slack_ps", "slack ps", "{:.0f}"),
    ("match_margin_mv", "match mV", "{:.0f}"),
    ("miss_margin_mv", "miss mV", "{:.0f}"),
    ("energy_miss_fj", "miss fJ", "{:.0f}"),
    ("energy_match_fj", "match fJ", "{:.0f}"),
]


def main(arguments):
    if not NETLIST.is_file() or NETLIST.stat().st_mtime < SCHEMATIC.stat().st_mtime:
        raise SystemExit(f"{NETLIST} is missing or older than its schematic; make netlists writes it")
    folder = Path(arguments[0]) if arguments else RUN_FOLDER
    for corner in CORNERS:
        limit = race_limit(corner, NETLIST, folder / "race_limit" / corner)
        print(f"race at {corner}: sense trip {1000 * limit['trip']:.0f} mV, source limited to"
              f" {limit['stack_ua']:.1f} uA at a gate bias of {limit['bias']:.3f} V")

    print(f"{'scheme':>8} {'corner':>6}  " + "  ".join(f"{title:>13}" for _, title, _ in COLUMNS_PRINTED))
    for scheme in SCHEMES:
        for corner in CORNERS:
            row = study(scheme, corner, NETLIST, folder / scheme.name / corner)
            cells = [form.format(row[key]) for key, _, form in COLUMNS_PRINTED]
            print(f"{scheme.name:>8} {corner:>6}  " + "  ".join(f"{cell:>13}" for cell in cells))


if __name__ == "__main__":
    main(sys.argv[1:])
