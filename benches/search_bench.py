"""Write the search bench of tcam16x16, benches/search.sp.

    python3 benches/search_bench.py [FOLDER]

The table, the keys, the clock and every expected MATCH come from here, so the
deck is generated, and its title line says so.
"""

import random
import sys
from dataclasses import dataclass
from pathlib import Path

from hadal_tiles.spice import folded

HERE = Path(__file__).resolve().parent

WORDS = 16
BITS = 16
SEED = 7

# Words with a fixed role. Key 0 is 0 in the far column, so the one-bit misses
# there go through the X and SLB stack, the stack that the compare-stack fault
# weakens.
PROOF_WORD = 0       # matches key 0; its full match and one-bit miss alternate in the cycle proof
MISS_WORD = 8        # key 0 with the far column flipped
DONT_CARE_WORD = 9   # every cell don't care, which matches every key
NEVER_WORD = 10      # every cell never-match, which misses every key
NEVER_FAR_WORD = 11  # key 0 with the far column never-match
FAR_COLUMN = 0       # the real column farthest from the sense stages
ONE_BIT_MISSES = (MISS_WORD, NEVER_FAR_WORD)
ENERGY_KEYS = 8

# Times are in ns. The table is written word by word through the bitlines, one
# word in each WRITE_SLOT with its wordline high for WRITE_PULSE, and the first
# search edge comes SETTLE after the last write.
WRITE_START = 0.2
WRITE_SLOT = 0.6
WRITE_PULSE = 0.4
SETTLE = 0.8
FIRST_EDGE = round(WRITE_START + WORDS * WRITE_SLOT + SETTLE, 6)
# The measuring search runs in a period of PERIOD, well above the 1.2 ns delay
# limit and the 4 ns cycle limit, so that a MATCH that never falls or a cycle
# that fails its proof, each printed as this period, fails its row.
PERIOD = 5.0
DELAY_EDGE = FIRST_EDGE + PERIOD
DELAY_SEARCH = 1
EDGE = 0.05
# Inputs change this long after each rising edge, as from flip-flops on the same clock.
HOLD = 0.25
# CLK high at its published minimum
MINIMUM_HIGH = 0.4
# The cycle proof, in the second run at the measured cycle: the energy searches
# back to back, searches that alternate the proof word's full match and one-bit
# miss, then a one-bit miss and a full match with CLK high at its minimum, the
# key of the second changing to a miss again just after CLK falls. Under the
# PMOS precharge no line creeps, so the proof has no idle stretch (finding C2).
ALTERNATING_SEARCHES = 4
# The proven cycle is the measured one times this
CYCLE_GUARD = 1.1
# A line counts as restored for the next search at this fraction of VDD.
READY_FRACTION = 0.95
# A latched MATCH counts as right only past these fractions of VDD.
HIGH_FRACTION = 0.8
LOW_FRACTION = 0.2
# MATCH is read this long before the next rising edge.
READ_BEFORE = 0.05


@dataclass(frozen=True)
class Table:
    """Stored words as strings of '0', '1', 'x' (don't care) and 'n' (never match), bit 0 first, and the keys."""
    words: tuple
    keys: tuple

    def __post_init__(self):
        for word in self.words:
            if len(word) != BITS or set(word) - set("01xn"):
                raise ValueError(f"stored word {word!r} is not {BITS} cells of 0, 1, x and n")

    def matches(self, word, key, mask=0):
        for bit, stored in enumerate(self.words[word]):
            if (mask >> bit) & 1:
                continue
            searched = "1" if (key >> bit) & 1 else "0"
            if stored == "n" or (stored in "01" and stored != searched):
                return False
        return True

    def expected(self, key, mask=0):
        return [self.matches(word, key, mask) for word in range(WORDS)]


def bits_of(value):
    return "".join("1" if (value >> bit) & 1 else "0" for bit in range(BITS))


def flipped(word, bit, value):
    return word[:bit] + value + word[bit + 1:]


def table(seed=SEED):
    """A fixed pseudo-random table in which word k matches energy key k, with the fixed-role words."""
    generator = random.Random(seed)
    keys = []
    while len(keys) < ENERGY_KEYS:
        key = generator.getrandbits(BITS)
        if not keys:
            key &= ~(1 << FAR_COLUMN)
        if key not in keys:
            keys.append(key)
    words = []
    for index in range(WORDS):
        if index < ENERGY_KEYS:
            word = bits_of(keys[index])
            for bit in generator.sample(range(BITS), 3):
                if bit != FAR_COLUMN:
                    word = flipped(word, bit, "x")
        elif index == MISS_WORD:
            word = flipped(bits_of(keys[0]), FAR_COLUMN, "1")
        elif index == DONT_CARE_WORD:
            word = "x" * BITS
        elif index == NEVER_WORD:
            word = "n" * BITS
        elif index == NEVER_FAR_WORD:
            word = flipped(bits_of(keys[0]), FAR_COLUMN, "n")
        else:
            word = "".join(generator.choice("01x01") for _ in range(BITS))
        words.append(word)
    return Table(tuple(words), tuple(keys))


# Levels of the X and Y halves of each stored value
STORED = {"1": (1, 0), "0": (0, 1), "x": (0, 0), "n": (1, 1)}
LEVEL = ["0", "{vdd}"]
BITLINES = ("blx", "blxb", "bly", "blyb")


def write_sources(table):
    """Wordline and bitline sources that write the table word by word, then leave every bitline at VDD."""
    lines = []
    for word in range(WORDS):
        start = WRITE_START + word * WRITE_SLOT
        rise, fall = start + 0.1, start + 0.1 + WRITE_PULSE
        lines.append(f"vwl{word} wl{word} 0 pwl(0 0 {rise:g}n 0 {rise + EDGE:g}n {{vdd}} {fall:g}n {{vdd}}"
                     f" {fall + EDGE:g}n 0)")
    for bit in range(BITS):
        for index, name in enumerate(BITLINES):
            points, now = [(Time(0), LEVEL[1])], 1
            for word, stored in enumerate(table.words):
                x, y = STORED[stored[bit]]
                level = (x, 1 - x, y, 1 - y)[index]
                if level != now:
                    time = Time(WRITE_START + word * WRITE_SLOT)
                    points += [(time, LEVEL[now]), (time + EDGE, LEVEL[level])]
                    now = level
            if now != 1:
                time = Time(WRITE_START + WORDS * WRITE_SLOT)
                points += [(time, LEVEL[now]), (time + EDGE, LEVEL[1])]
            lines.append(f"v{name}{bit} {name}{bit} 0 {pwl(points)}")
    return "\n".join(lines)


@dataclass(frozen=True)
class Time:
    """A time of ns plus a number of proof cycles, whose length the deck measures."""
    ns: float
    cycles: float = 0

    def __add__(self, other):
        other = other if isinstance(other, Time) else Time(other)
        return Time(round(self.ns + other.ns, 6), self.cycles + other.cycles)

    def netlist(self):
        """The time for a source, with the parameter cycle in ns."""
        return f"{{({self.ns:g} + {self.cycles:g} * cycle) * 1e-9}}" if self.cycles else f"{self.ns:g}n"

    def control(self):
        """The time in seconds for the control section, with the vector cycle_ns."""
        return f"({self.ns:g} + {self.cycles:g} * cycle_ns) * 1e-9" if self.cycles else f"{self.ns:g}e-9"


@dataclass(frozen=True)
class Cycle:
    """One clock cycle: its rising edge, its high time, its key or None where SE is low, a key
    that replaces it just after CLK falls or None, and its mask."""
    edge: Time
    high: Time
    key: int = None
    late_key: int = None
    mask: int = 0


def measuring_cycles(table):
    """A search with the far column masked, in which both one-bit-miss words match, then the delay
    search, in which they miss from every line's balanced start, then an idle edge that ends its
    period. Each timed MATCH therefore falls from a latched 1."""
    return [Cycle(Time(FIRST_EDGE), Time(PERIOD / 2), table.keys[0], mask=1 << FAR_COLUMN),
            Cycle(Time(DELAY_EDGE), Time(PERIOD / 2), table.keys[0]),
            Cycle(Time(DELAY_EDGE + PERIOD), Time(PERIOD / 2))]


def proof_cycles(table):
    match = table.keys[0]
    miss = match ^ (1 << FAR_COLUMN)
    cycles, edge = [], Time(FIRST_EDGE)
    searches = list(table.keys) + [match if number % 2 == 0 else miss for number in range(ALTERNATING_SEARCHES)]
    for key in searches:
        cycles.append(Cycle(edge, Time(0, 0.5), key))
        edge = edge + Time(0, 1)
    cycles.append(Cycle(edge, Time(MINIMUM_HIGH), miss))
    edge = edge + Time(0, 1)
    cycles.append(Cycle(edge, Time(MINIMUM_HIGH), match, late_key=miss))
    edge = edge + Time(0, 1)
    return cycles + [Cycle(edge, Time(MINIMUM_HIGH))]


def pwl(points):
    return "pwl(" + folded([f"{time.netlist()} {level}" for time, level in points]) + ")"


def clock_points(cycles):
    points = [(Time(0), "0")]
    for cycle in cycles:
        points += [(cycle.edge, "0"), (cycle.edge + EDGE, LEVEL[1]), (cycle.edge + cycle.high, LEVEL[1]),
                   (cycle.edge + cycle.high + EDGE, "0")]
    return points


def input_points(changes):
    """An input's points from (time, 0 or 1) changes in time order, the first at time 0, each taking EDGE."""
    now = changes[0][1]
    points = [(Time(0), LEVEL[now])]
    for time, value in changes[1:]:
        if value != now:
            points += [(time, LEVEL[now]), (time + EDGE, LEVEL[value])]
            now = value
    return points


def input_changes(cycles):
    """SE, each key bit and each mask bit as (time, value) changes. Each cycle's inputs are set
    just after the edge before it, and a late key just after its own CLK falls."""
    se, keys, masks = [], [[] for _ in range(BITS)], [[] for _ in range(BITS)]
    for number, cycle in enumerate(cycles):
        when = Time(0) if number == 0 else cycles[number - 1].edge + HOLD
        se.append((when, int(cycle.key is not None)))
        changes = [(when, cycle.key)] if cycle.key is not None else []
        if cycle.late_key is not None:
            changes.append((cycle.edge + cycle.high + EDGE + EDGE, cycle.late_key))
        for time, key in changes:
            for bit in range(BITS):
                keys[bit].append((time, (key >> bit) & 1))
        if cycle.key is not None:
            for bit in range(BITS):
                masks[bit].append((when, (cycle.mask >> bit) & 1))
    return se, keys, masks


def sources(cycles, suffix):
    """CLK, SE, key and mask sources of one sequence of cycles, on nodes named with the suffix."""
    se, keys, masks = input_changes(cycles)
    lines = [f"vclk{suffix} clk{suffix} 0 {pwl(clock_points(cycles))}",
             f"vse{suffix} se{suffix} 0 {pwl(input_points(se))}"]
    lines += [f"vkey{bit}{suffix} key{bit}{suffix} 0 {pwl(input_points(keys[bit]))}" for bit in range(BITS)]
    lines += [f"vkmask{bit}{suffix} kmask{bit}{suffix} 0 {pwl(input_points(masks[bit]))}" for bit in range(BITS)]
    return "\n".join(lines)


def chosen_inputs():
    """CLK, SE, the keys and the masks, each following its measuring or its proof source as the
    parameter proof says."""
    names = ["clk", "se"] + [f"key{bit}" for bit in range(BITS)] + [f"kmask{bit}" for bit in range(BITS)]
    return "\n".join(f"b{name} {name} 0 v = (1 - proof) * v({name}_measure) + proof * v({name}_proof)"
                     for name in names)


# ngspice's HSPICE mode turned a node named vdd on the macro's continued
# instance line into the parameter {vdd}, so no node here has that name.
HEADER = """{title} (generated by benches/search_bench.py)
.param cycle = {period:g}
.param proof = 0

* Supplies, one for each part of the search path
vsupply supply 0 {{vdd}}
vsupply_ml supply_ml 0 {{vdd}}
vsupply_sl supply_sl 0 {{vdd}}
vsupply_sense supply_sense 0 {{vdd}}
ehalf half 0 supply 0 0.5

* The macro, with every output loaded with 10 fF
xdut clk se
{nets}
+ supply supply_ml supply_sl supply_sense 0 tcam16x16
{loads}

* A copy of the sense stage on a supply of its own. Its input falls to 0 and
* rises again through the delay search's run, and the mean of its two crossings
* is its sense trip: each crossing alone lags the DC trip by about 100 mV at ss.
vtrip_supply trip_supply 0 {{vdd}}
vtrip_line trip_line 0 pwl(0 {{vdd}} {turn:g}n 0 {ramp:g}n {{vdd}})
xtrip trip_line trip_supply trip_supply 0 trip_match trip_supply trip_supply 0 ml_sense
ctrip trip_match 0 10f

* Idle copies of the other leaf cells that this deck takes from their
* extraction, on a supply of their own: {extracted}. Sign-off puts the
* extraction of every laid-out cell that the deck instantiates ahead of the
* array's schematic, and ngspice keeps the first definition of a subcircuit and
* ignores the later one, so the array is built of these extractions.
{anchors}
"""

# Idle port levels of each anchored leaf cell, in the order of its ports. Inputs
# sit at their idle levels and outputs are left to the cell.
ANCHORS = {
    "tcam_cell": "anchor 0 0 0 anchor anchor anchor anchor anchor 0",
    "dummy_cell": "anchor 0 0 0 anchor anchor anchor anchor anchor 0",
    "replica_cell": "anchor 0 0 0 anchor anchor anchor anchor anchor 0",
    "replica_load": "anchor anchor anchor anchor 0",
    "sl_driver": "0 0 anchor 0 0 anchor_sl anchor_slb anchor anchor 0",
    "control": "0 0 anchor 0 anchor_slen anchor_le anchor_le_n anchor_pre_n anchor_win anchor_win_n anchor_sae anchor 0",
}

# The leaf cells that each deck takes from their extraction, ml_sense through its
# trip copy and the others through their anchors. Sign-off's own deck takes every
# laid-out leaf cell. CI's takes the cells of the self-timed path only, since a
# corner with the searchline drivers or the array's cells extracted costs more
# CPU time than CI has, and the periphery deck adds the drivers to them
# (Layout of the search path, section Simulation cost).
EXTRACTED = {
    "every": ("ml_sense",) + tuple(ANCHORS),
    "periphery": ("ml_sense", "sl_driver", "control", "replica_load"),
    "timing": ("ml_sense", "control", "replica_load"),
}
DECKS = {"every": "search.sp", "periphery": "search_periphery.sp", "timing": "search_timing.sp"}
TITLES = {"every": "every laid-out leaf cell extracted", "periphery": "the periphery's leaf cells extracted",
          "timing": "control, the replica load and the sense stage extracted"}


def anchors(extracted):
    lines = ["vanchor anchor 0 {vdd}"]
    lines += [f"xanchor_{cell} {nets} {cell}" for cell, nets in ANCHORS.items() if cell in extracted]
    return "\n".join(lines)


def macro(title, extracted):
    nets = ([f"key{bit}" for bit in range(BITS)] + [f"kmask{bit}" for bit in range(BITS)]
            + [f"match{word}" for word in range(WORDS)]
            + [f"wl{word}" for word in range(WORDS)]
            + [f"{name}{bit}" for name in BITLINES for bit in range(BITS)])
    return HEADER.format(title=title, period=PERIOD, nets="+ " + folded(nets), anchors=anchors(extracted),
                         extracted=", ".join(extracted),
                         turn=(DELAY_EDGE + PERIOD) / 2, ramp=DELAY_EDGE + PERIOD,
                         loads="\n".join(f"cmatch{word} match{word} 0 10f" for word in range(WORDS)))


PROBED = ["xdut.slen", "xdut.sae", f"xdut.slb{FAR_COLUMN}", "xdut.rml"]
PROBED += [f"xdut.ml{word}" for word in (PROOF_WORD, MISS_WORD, DONT_CARE_WORD, NEVER_WORD, NEVER_FAR_WORD)]
PROBED += [f"xdut.xsense{MISS_WORD}.so", f"xdut.xsense{MISS_WORD}.q"]
SUPPLY_SOURCES = {"control": "vsupply", "matchlines": "vsupply_ml", "searchlines": "vsupply_sl",
                  "sense": "vsupply_sense"}


def saved():
    nodes = ["clk", "half", "supply", "trip_line", "xtrip.so"] + [f"match{word}" for word in range(WORDS)] + PROBED
    return "save " + " ".join(nodes + [f"{source}#branch" for source in SUPPLY_SOURCES.values()])


def levels():
    return ["meas tran supply_level find v(supply) at = 0.5n",
            f"let high_level = {HIGH_FRACTION} * supply_level",
            f"let low_level = {LOW_FRACTION} * supply_level",
            "let half_level = 0.5 * supply_level",
            f"let ready_level = {READY_FRACTION} * supply_level"]


def larger(name, first, second):
    return f"let {name} = (({first}) gt ({second})) * ({first}) + (({first}) le ({second})) * ({second})"


def smaller(name, first, second):
    return f"let {name} = (({first}) lt ({second})) * ({first}) + (({first}) ge ({second})) * ({second})"


def read_checks(label, cycles, table, count, only=None):
    """Lines that read every MATCH just before the edge after each search and count the wrong ones."""
    lines = []
    for number, cycle in enumerate(cycles[:-1]):
        if cycle.key is None or (only is not None and number not in only):
            continue
        expected = table.expected(cycle.key, cycle.mask)
        lines.append(f"let read_time = {(cycles[number + 1].edge + Time(-READ_BEFORE)).control()}")
        for word in range(WORDS):
            name = f"{label}_{number}_{word}"
            lines.append(f"meas tran {name} find v(match{word}) at = $&read_time")
            wrong = f"{name} lt high_level" if expected[word] else f"{name} gt low_level"
            lines.append(f"let {count} = {count} + ({wrong})")
    return lines


def delay_lines(cycles):
    """The delay of each one-bit-miss word, or the period where its MATCH never falls, and the stages."""
    search, following = cycles[DELAY_SEARCH], cycles[DELAY_SEARCH + 1]
    start, stop = search.edge.control(), (following.edge + Time(-READ_BEFORE)).control()
    lines = [f"meas tran edge when v(clk) = v(half) rise = 1 from = {start}"]
    for word in ONE_BIT_MISSES:
        lines += [
            f"meas tran end_{word} find v(match{word}) at = {stop}",
            f"meas tran top_{word} max v(match{word}) from = {start} to = {stop}",
            f"let delay_{word} = {PERIOD:g}e-9",
            f"if end_{word} lt half_level",
            f"  if top_{word} gt half_level",
            f"    meas tran fall_{word} when v(match{word}) = v(half) fall = last from = {start} to = {stop}",
            f"    let delay_{word} = fall_{word} - edge",
            "  end",
            "end"]
    first, second = ONE_BIT_MISSES
    lines += [larger("delay_ns", f"1e9 * delay_{first}", f"1e9 * delay_{second}"), "print delay_ns"]

    # Stages of the architecture's delay table, on the first one-bit-miss word, where its MATCH fell
    word, line = MISS_WORD, f"slb{FAR_COLUMN}"
    lines += [
        f"if delay_{word} lt {PERIOD:g}e-9",
        f"  meas tran enabled when v(xdut.slen) = v(half) rise = 1 from = {start}",
        f"  meas tran driven when v(xdut.{line}) = v(half) rise = 1 from = {start}",
        f"  meas tran tripped when v(xdut.ml{word}) = $trip fall = 1 from = {start}",
        f"  meas tran sensed when v(xdut.xsense{word}.so) = v(half) rise = last from = {start} to = {stop}",
        f"  meas tran latched when v(xdut.xsense{word}.q) = v(half) rise = last from = {start} to = {stop}",
        "  let stage_enable_ps = 1e12 * (enabled - edge)",
        "  let stage_searchline_ps = 1e12 * (driven - enabled)",
        "  let stage_matchline_ps = 1e12 * (tripped - driven)",
        "  let stage_sense_ps = 1e12 * (sensed - tripped)",
        "  let stage_latch_ps = 1e12 * (latched - sensed)",
        f"  let stage_output_ps = 1e12 * (fall_{word} - latched)",
        "  print stage_enable_ps stage_searchline_ps stage_matchline_ps stage_sense_ps stage_latch_ps",
        "  print stage_output_ps",
        "end"]
    return lines


def strobe_lines(cycles):
    """The strobe, the capture slack of the first one-bit miss, and the nominal margins at the strobe."""
    start = cycles[DELAY_SEARCH].edge.control()
    lines = [f"meas tran strobe when v(xdut.sae) = v(half) rise = 1 from = {start}",
             "let strobe_ps = 1e12 * (strobe - edge)",
             "print strobe_ps",
             f"if delay_{MISS_WORD} lt {PERIOD:g}e-9",
             "  let capture_slack_ps = 1e12 * (strobe - latched)",
             "  print capture_slack_ps",
             "end"]
    for word in (PROOF_WORD, DONT_CARE_WORD) + ONE_BIT_MISSES:
        lines.append(f"meas tran line_{word} find v(xdut.ml{word}) at = $&strobe")
    lines += [smaller("lowest_match", f"line_{PROOF_WORD}", f"line_{DONT_CARE_WORD}"),
              larger("highest_miss", f"line_{MISS_WORD}", f"line_{NEVER_FAR_WORD}"),
              "let match_margin_mv = 1000 * (lowest_match - $trip)",
              "let miss_margin_mv = 1000 * ($trip - highest_miss)",
              "print match_margin_mv miss_margin_mv"]
    return lines


def cycle_lines(cycles):
    """The shortest period from the delay search's three phases: evaluate, from the edge to the
    strobe; release, from CLK falling to search-active clearing; restore, from there until the
    strobe has fallen and the replica and the heaviest word that can match are back near VDD.
    The never-match word restores last, but it cannot give a wrong match, so it is left out.

    A period must hold a search whose high phase ends before the strobe, which releases just
    after the strobe instead, and one with CLK high for half the period."""
    start = cycles[DELAY_SEARCH].edge.control()
    lines = [f"meas tran clock_fall when v(clk) = v(half) fall = 1 from = {start}",
             f"meas tran release when v(xdut.slen) = v(half) fall = 1 from = {start}",
             "meas tran strobe_low when v(xdut.sae) = v(half) fall = 1 from = $&release",
             "let ready = strobe_low"]
    for line in (f"ml{MISS_WORD}", "rml"):
        lines.append(f"meas tran restored_{line} when v(xdut.{line}) = $&ready_level rise = 1 from = $&release")
        lines.append(larger("ready", "ready", f"restored_{line}"))
    lines += ["let evaluate = strobe - edge",
              "let release_delay = release - clock_fall",
              "let restore = ready - release",
              larger("shortest", "evaluate + release_delay + restore", "2 * (release_delay + restore)"),
              f"let cycle_ns = {CYCLE_GUARD} * 1e9 * shortest",
              "let evaluate_ps = 1e12 * evaluate",
              "let release_ps = 1e12 * release_delay",
              "let restore_ps = 1e12 * restore",
              "print evaluate_ps release_ps restore_ps"]
    return lines


def balanced_start_lines():
    """The first one-bit miss's matchline and the replica's at the delay search's edge. The
    precharge has held the word's since the table was written, its balanced level, and has
    restored the replica's in the precharge phase that follows the priming search."""
    return [f"meas tran start_word_balanced find v(xdut.ml{MISS_WORD}) at = $&edge",
            "meas tran start_replica_balanced find v(xdut.rml) at = $&edge",
            "print start_word_balanced start_replica_balanced"]


def after_miss(cycles, table):
    """Indices of the proof word's full-match searches that follow a search it missed."""
    match = table.keys[0]
    return [number for number in range(1, len(cycles))
            if cycles[number].key == match and cycles[number - 1].key is not None
            and not table.matches(PROOF_WORD, cycles[number - 1].key)]


def minimum_start_lines(cycles, table):
    """The proof word's matchline and the replica's at the edge of each full match that follows a
    search the word missed, the lowest of each. One of these searches has the shortest precharge
    phase that the proof's clock allows."""
    lines = []
    for name, node in (("word", f"xdut.ml{PROOF_WORD}"), ("replica", "xdut.rml")):
        found = []
        for number in after_miss(cycles, table):
            lines += [f"let start_time = {cycles[number].edge.control()}",
                      f"meas tran start_{name}_{number} find v({node}) at = $&start_time"]
            found.append(f"start_{name}_{number}")
        lines.append(f"let start_{name}_minimum = {found[0]}")
        for other in found[1:]:
            lines.append(smaller(f"start_{name}_minimum", f"start_{name}_minimum", other))
    return lines + ["print start_word_minimum start_replica_minimum"]


def energy_lines(cycles):
    """Every supply integrated over the energy searches, divided by their count x 256, each part apart."""
    divisor = ENERGY_KEYS * WORDS * BITS
    lines = [f"let energy_start = {cycles[0].edge.control()}", f"let energy_stop = {cycles[ENERGY_KEYS].edge.control()}"]
    parts = []
    for part, source in SUPPLY_SOURCES.items():
        lines += [f"meas tran charge_{part} integ i({source}) from = $&energy_start to = $&energy_stop",
                  f"let energy_{part}_fj = -1e15 * charge_{part} * supply_level / {divisor}"]
        parts.append(f"energy_{part}_fj")
    lines += ["let energy_fj = " + " + ".join(parts), "print energy_fj " + " ".join(parts)]
    return lines


def search_deck(table, leaves="every"):
    extracted = EXTRACTED[leaves]
    measuring, proof = measuring_cycles(table), proof_cycles(table)
    end_measuring = measuring[-1].edge + PERIOD / 2
    end_proof = proof[-1].edge + EDGE
    short_clock = [len(proof) - 3, len(proof) - 2]
    control = [
        saved(),
        "",
        "* The delay search, from every line's balanced start, and the sense trip",
        f"tran 5p {end_measuring.control()} 0 20p",
        *levels(),
        "meas tran trip_falling find v(trip_line) when v(xtrip.so) = v(half) rise = 1",
        "meas tran trip_rising find v(trip_line) when v(xtrip.so) = v(half) fall = 1",
        "let trip = (trip_falling + trip_rising) / 2",
        "print trip",
        "set trip = \"$&trip\"",
        *delay_lines(measuring),
        *strobe_lines(measuring),
        *balanced_start_lines(),
        *cycle_lines(measuring),
        "let wrong_measuring = 0",
        *read_checks("measured", measuring, table, "wrong_measuring"),
        "set measured_wrong = \"$&wrong_measuring\"",
        "set measured_cycle = \"$&cycle_ns\"",
        f"let proof_end = {end_proof.control()}",
        "set proof_end = \"$&proof_end\"",
        "",
        "* The energy searches and the cycle proof at the measured cycle, in the same run",
        "alterparam cycle = $measured_cycle",
        "alterparam proof = 1",
        "reset",
        "tran 10p $proof_end 0 1n",
        "let cycle_ns = $measured_cycle",
        *levels(),
        *energy_lines(proof),
        *minimum_start_lines(proof, table),
        "let wrong_proof = 0",
        *read_checks("proof", proof, table, "wrong_proof"),
        "let short_clock_errors = 0",
        *read_checks("short", proof, table, "short_clock_errors", only=short_clock),
        "let match_errors = $measured_wrong + wrong_proof",
        "if wrong_proof gt 0",
        f"  let cycle_ns = {PERIOD:g}",
        "end",
        "print cycle_ns match_errors short_clock_errors",
    ]
    sections = [
        macro(f"tcam16x16 search bench, {TITLES[leaves]}", extracted),
        "* Inputs of the delay search, and of the energy searches and cycle proof",
        sources(measuring, "_measure"),
        sources(proof, "_proof"),
        chosen_inputs(),
        "",
        "* The table, written through the bitlines before the first search",
        write_sources(table),
        "",
        "* The loop through search-active, the replica and the strobe also has a mid-rail DC",
        "* solution, which the operating point found at ff, so it is steered to the idle state.",
        ".nodeset v(xdut.xcontrol.sa_n) = {vdd}" + " v(xanchor_control.sa_n) = {vdd}" * ("control" in extracted),
        "",
        ".control",
        "\n".join(control),
        ".endc",
        ".end",
    ]
    return "\n".join(sections) + "\n"


def main(arguments):
    folder = Path(arguments[0]) if arguments else HERE
    for leaves, name in DECKS.items():
        (folder / name).write_text(search_deck(table(), leaves))
        print(folder / name)


if __name__ == "__main__":
    main(sys.argv[1:])
