import importlib.util
import re
from pathlib import Path

import pytest

from hadal_tiles import spice

ROOT = Path(__file__).resolve().parents[1]
specification = importlib.util.spec_from_file_location("search_bench", ROOT / "benches" / "search_bench.py")
search_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(search_bench)

VDD = 1.8
# The measuring clock rises through VDD / 2 halfway along its first edge.
EDGE_NS = search_bench.DELAY_EDGE + search_bench.EDGE / 2
MISS, NEVER_FAR = search_bench.ONE_BIT_MISSES


@pytest.fixture(scope="module")
def table():
    return search_bench.table()


def far_column_dont_care(table, word):
    words = list(table.words)
    words[word] = search_bench.flipped(words[word], search_bench.FAR_COLUMN, "x")
    return search_bench.Table(tuple(words), table.keys)


# Table.matches, on words whose first cells are under test and the rest don't care

def padded(*cells):
    return tuple(cell + "x" * (search_bench.BITS - len(cell)) for cell in cells)


def test_dont_care_matches_both_values():
    cells = search_bench.Table(padded("x"), ())
    assert cells.matches(0, 0) and cells.matches(0, 1)


def test_never_match_misses_both_values():
    cells = search_bench.Table(padded("n"), ())
    assert not cells.matches(0, 0) and not cells.matches(0, 1)


def test_stored_value_matches_only_itself():
    cells = search_bench.Table(padded("0", "1"), ())
    assert cells.matches(0, 0) and not cells.matches(0, 1)
    assert cells.matches(1, 1) and not cells.matches(1, 0)


def test_garbled_cell_fails():
    with pytest.raises((ValueError, KeyError)):
        search_bench.Table(padded("-"), ()).matches(0, 0)


def test_short_word_fails():
    with pytest.raises(ValueError):
        search_bench.Table(("0110",), ())


@pytest.mark.parametrize("bit", range(4))
def test_one_wrong_bit_misses(bit):
    word = search_bench.Table(padded("0110"), ())
    assert word.matches(0, 0b0110)
    assert not word.matches(0, 0b0110 ^ (1 << bit))


# The table

def test_each_energy_word_matches_its_key(table):
    for word in range(search_bench.ENERGY_KEYS):
        assert table.matches(word, table.keys[word]), word


@pytest.mark.parametrize("word", search_bench.ONE_BIT_MISSES)
def test_one_bit_miss_words_miss_only_in_the_far_column(table, word):
    assert not table.matches(word, table.keys[0])
    assert far_column_dont_care(table, word).matches(word, table.keys[0])


def test_far_column_miss_goes_through_the_x_stack(table):
    assert not (table.keys[0] >> search_bench.FAR_COLUMN) & 1
    assert table.words[search_bench.MISS_WORD][search_bench.FAR_COLUMN] == "1"


def test_dont_care_word_matches_and_never_word_misses_every_key(table):
    keys = set(table.keys) | {0, (1 << search_bench.BITS) - 1, table.keys[0] ^ (1 << search_bench.FAR_COLUMN)}
    for key in keys:
        assert table.matches(search_bench.DONT_CARE_WORD, key), key
        assert not table.matches(search_bench.NEVER_WORD, key), key


def test_same_seed_gives_the_same_table(table):
    assert search_bench.table(search_bench.SEED) == table


# The deck's control lines, run on synthetic waveforms

# Times below are written as if the delay search's edge were at 1 ns and moved with it.
OFFSET = search_bench.DELAY_EDGE - 1.0


def constant(level):
    return f"pwl(0 {level:g})"


def falling(crossing_ns, low=0.0):
    """A MATCH that falls through VDD / 2 at crossing_ns, then settles at low."""
    crossing_ns += OFFSET
    start, end = crossing_ns - 0.025, crossing_ns + 0.025
    return f"pwl(0 {VDD:g} {start:g}n {VDD:g} {end:g}n 0 {crossing_ns + 0.5:g}n {low:g})"


# Nodes of the macro that the stage measures read once word 8's MATCH has
# fallen. Voltage sources inside empty subcircuits give them their names.
STAGE_NODES = f"""xdut fake_macro
.subckt fake_macro
vslen slen 0 pwl(0 0 {1.1 + OFFSET:g}n 0 {1.15 + OFFSET:g}n {VDD:g})
vslb slb{search_bench.FAR_COLUMN} 0 pwl(0 0 {1.2 + OFFSET:g}n 0 {1.25 + OFFSET:g}n {VDD:g})
vml ml{MISS} 0 pwl(0 {VDD:g} {1.3 + OFFSET:g}n {VDD:g} {1.5 + OFFSET:g}n 0)
xsense{MISS} fake_sense
.ends
.subckt fake_sense
vso so 0 pwl(0 0 {1.6 + OFFSET:g}n 0 {1.65 + OFFSET:g}n {VDD:g})
vq q 0 pwl(0 0 {1.7 + OFFSET:g}n 0 {1.75 + OFFSET:g}n {VDD:g})
.ends
"""


def run(folder, matches, lines, names, stages=False):
    """A deck of the measuring clock, a constant supply and half level, and the given MATCH waveforms."""
    clock = search_bench.pwl(search_bench.clock_points(search_bench.measuring_cycles(search_bench.table())))
    sources = [f"vmatch{word} match{word} 0 {waveform}" for word, waveform in sorted(matches.items())]
    deck = "\n".join([
        "synthetic search deck",
        f".param vdd = {VDD:g}",
        f"vsupply supply 0 {VDD:g}",
        f"vhalf half 0 {VDD / 2:g}",
        f"vclk clk 0 {clock}",
        *sources,
        STAGE_NODES if stages else "",
        ".control",
        f"tran 5p {6.5 + OFFSET:g}n",
        f"set trip = \"{VDD / 2:g}\"",
        *search_bench.levels(),
        *lines,
        "print " + " ".join(names),
        ".endc",
        ".end",
    ]) + "\n"
    return spice.measure(deck, folder, names)


def run_delay(folder, match8, match11, stages=False):
    lines = search_bench.delay_lines(search_bench.measuring_cycles(search_bench.table()))
    names = ["delay_ns", f"delay_{MISS}", f"delay_{NEVER_FAR}"]
    return run(folder, {MISS: match8, NEVER_FAR: match11}, lines, names, stages)


def test_delay_is_the_period_where_neither_match_falls(tmp_path):
    values = run_delay(tmp_path, constant(VDD), constant(VDD))
    assert values["delay_ns"] == pytest.approx(search_bench.PERIOD)


def test_delay_is_the_period_where_only_one_word_falls(tmp_path):
    # Word 8 is a one-bit miss too, so its MATCH never falling fails the row at the period.
    values = run_delay(tmp_path, constant(VDD), falling(2.0))
    assert values[f"delay_{NEVER_FAR}"] * 1e9 == pytest.approx(2.0 + OFFSET - EDGE_NS, abs=1e-3)
    assert values["delay_ns"] == pytest.approx(search_bench.PERIOD)


def test_delay_fails_without_a_match_output(tmp_path):
    lines = search_bench.delay_lines(search_bench.measuring_cycles(search_bench.table()))
    with pytest.raises(spice.SpiceError, match=f"match{NEVER_FAR}"):
        run(tmp_path, {MISS: constant(VDD)}, lines, ["delay_ns"])


@pytest.mark.parametrize("level, falls", [(VDD / 2 - 0.01, True), (VDD / 2 + 0.01, False)])
def test_match_counts_as_fallen_only_below_half_at_the_read(tmp_path, level, falls):
    values = run_delay(tmp_path, constant(VDD), falling(2.0, low=level))
    expected = 2.0 + OFFSET - EDGE_NS if falls else search_bench.PERIOD
    assert values[f"delay_{NEVER_FAR}"] * 1e9 == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("crossings", [(2.5, 2.0), (2.0, 2.5)])
def test_delay_is_the_later_fall_in_either_order(tmp_path, crossings):
    values = run_delay(tmp_path, falling(crossings[0]), falling(crossings[1]), stages=True)
    assert values["delay_ns"] == pytest.approx(2.5 + OFFSET - EDGE_NS, abs=1e-3)


def test_larger_and_smaller_in_either_order(tmp_path):
    lines = [search_bench.larger("larger_ab", "2", "3"), search_bench.larger("larger_ba", "3", "2"),
             search_bench.smaller("smaller_ab", "2", "3"), search_bench.smaller("smaller_ba", "3", "2")]
    values = run(tmp_path, {}, lines, ["larger_ab", "larger_ba", "smaller_ab", "smaller_ba"])
    assert values == {"larger_ab": 3, "larger_ba": 3, "smaller_ab": 2, "smaller_ba": 2}


# A matching word that ends just above or below HIGH_FRACTION x VDD, and a
# missing word just below or above LOW_FRACTION x VDD
HIGH = search_bench.HIGH_FRACTION * VDD
LOW = search_bench.LOW_FRACTION * VDD


@pytest.mark.parametrize("high, low, wrong", [
    (HIGH + 0.01, LOW - 0.01, 0),
    (HIGH - 0.01, LOW - 0.01, 1),
    (HIGH + 0.01, LOW + 0.01, 1),
    (HIGH - 0.01, LOW + 0.01, 2),
])
def test_read_checks_count_levels_past_the_fractions(tmp_path, table, high, low, wrong):
    expected = table.expected(table.keys[0])
    matching, missing = search_bench.PROOF_WORD, search_bench.NEVER_WORD
    assert expected[matching] and not expected[missing]
    levels = {word: VDD if expected[word] else 0.0 for word in range(search_bench.WORDS)}
    levels.update({matching: high, missing: low})
    lines = ["let wrong = 0",
             *search_bench.read_checks("measured", search_bench.measuring_cycles(table), table, "wrong",
                                       only=[search_bench.DELAY_SEARCH])]
    values = run(tmp_path, {word: constant(level) for word, level in levels.items()}, lines, ["wrong"])
    assert values["wrong"] == wrong


# The committed deck

def test_deck_title_names_its_generator(table):
    title = search_bench.search_deck(table).splitlines()[0]
    assert "benches/search_bench.py" in title


@pytest.mark.parametrize("leaves", sorted(search_bench.DECKS))
def test_committed_deck_is_the_generated_one(table, leaves):
    committed = ROOT / "benches" / search_bench.DECKS[leaves]
    assert committed.read_text() == search_bench.search_deck(table, leaves)


# Leaf cells taken from their extraction

def test_every_laid_out_leaf_cell_is_extracted_in_the_sign_off_deck():
    leaves = set(re.findall(r"^LEAF_CELLS = (.*)$", (ROOT / "Makefile").read_text(), re.M)[0].split())
    assert set(search_bench.EXTRACTED["every"]) == leaves


def test_ci_runs_the_timing_deck_and_checks_its_cells():
    makefile = (ROOT / "Makefile").read_text()
    assert re.findall(r"^CI_SEARCH_DECK = (.*)$", makefile, re.M) == [search_bench.DECKS["timing"]]
    assert re.findall(r"^CI_EXTRACTED = (.*)$", makefile, re.M)[0].split() == list(search_bench.EXTRACTED["timing"])


@pytest.mark.parametrize("leaves", sorted(search_bench.DECKS))
def test_deck_instantiates_exactly_its_extracted_leaf_cells_at_top_level(table, leaves):
    deck = search_bench.search_deck(table, leaves).replace("\n+", " ")
    instantiated = {line.split()[-1] for line in deck.splitlines() if line.startswith("x")}
    assert instantiated & (set(search_bench.ANCHORS) | {"ml_sense"}) == set(search_bench.EXTRACTED[leaves])


# The writes that load the table

def level_at(source, time_ns):
    """The level of a PWL source line at a time, as 0 or 1, for levels written 0 and {vdd}."""
    body = source.split("pwl(", 1)[1].rstrip(")").replace("\n+", " ").split()
    points = [(float(body[index].rstrip("n")), body[index + 1]) for index in range(0, len(body), 2)]
    level = points[0][1]
    for at, value in points:
        if at <= time_ns:
            level = value
    return 1 if level == "{vdd}" else 0


@pytest.mark.parametrize("word", [search_bench.MISS_WORD, search_bench.DONT_CARE_WORD, search_bench.NEVER_WORD])
def test_each_word_is_written_with_its_stored_value(table, word):
    sources = {line.split()[0]: line for line in search_bench.write_sources(table).replace("\n+", " +").split("\n")}
    middle = search_bench.WRITE_START + word * search_bench.WRITE_SLOT + 0.1 + search_bench.WRITE_PULSE / 2
    assert level_at(sources[f"vwl{word}"], middle) == 1
    assert all(level_at(sources[f"vwl{other}"], middle) == 0 for other in range(search_bench.WORDS) if other != word)
    for bit, stored in enumerate(table.words[word]):
        x, y = search_bench.STORED[stored]
        levels = [level_at(sources[f"v{name}{bit}"].replace(" +", "\n+"), middle) for name in search_bench.BITLINES]
        assert levels == [x, 1 - x, y, 1 - y], (word, bit)


def test_bitlines_end_at_vdd(table):
    after = search_bench.FIRST_EDGE
    for line in search_bench.write_sources(table).replace("\n+", " ").split("\n"):
        assert level_at(line, after) == (0 if line.startswith("vwl") else 1), line.split()[0]


# Starting levels

def test_full_matches_after_a_miss_are_found(table):
    proof = search_bench.proof_cycles(table)
    found = search_bench.after_miss(proof, table)
    assert found, "the proof has no full match after a miss"
    for number in found:
        assert proof[number].key == table.keys[0]
        assert not table.matches(search_bench.PROOF_WORD, proof[number - 1].key)
    previous_matches = [number for number in range(1, len(proof)) if proof[number].key == table.keys[0]
                        and proof[number - 1].key is not None
                        and table.matches(search_bench.PROOF_WORD, proof[number - 1].key)]
    assert not set(previous_matches) & set(found)


def step_levels(times_ns, levels, rest=VDD):
    """A source at rest that sits at each level for 1 ns around each time."""
    points = [(0.0, rest)]
    for time, level in sorted(zip(times_ns, levels)):
        points += [(time - 0.5, rest), (time - 0.49, level), (time + 0.49, level), (time + 0.5, rest)]
    return "pwl(" + " ".join(f"{time:g}n {level:g}" for time, level in points) + ")"


@pytest.mark.parametrize("order", [(1.70, 1.75, 1.78), (1.78, 1.75, 1.70), (1.75, 1.70, 1.78)])
def test_minimum_start_is_the_lowest_in_any_order(tmp_path, table, order):
    proof = search_bench.proof_cycles(table)
    found = search_bench.after_miss(proof, table)
    assert len(found) == 3
    cycle_ns = 3.0
    times = [proof[number].edge.ns + proof[number].edge.cycles * cycle_ns for number in found]
    deck = "\n".join([
        "synthetic starting levels",
        "xdut fake_macro",
        ".subckt fake_macro",
        f"vml ml{search_bench.PROOF_WORD} 0 {step_levels(times, order)}",
        f"vrml rml 0 {step_levels(times, reversed(order))}",
        ".ends",
        ".control",
        f"tran 0.1n {max(times) + 2:g}n",
        f"let cycle_ns = {cycle_ns:g}",
        *search_bench.minimum_start_lines(proof, table),
        ".endc",
        ".end",
    ]) + "\n"
    values = spice.measure(deck, tmp_path, ["start_word_minimum", "start_replica_minimum"])
    assert values["start_word_minimum"] == pytest.approx(min(order), abs=1e-3)
    assert values["start_replica_minimum"] == pytest.approx(min(order), abs=1e-3)


def test_timed_words_match_before_the_delay_search_and_miss_in_it(table):
    priming, delay = search_bench.measuring_cycles(table)[:search_bench.DELAY_SEARCH + 1][-2:]
    for word in search_bench.ONE_BIT_MISSES:
        assert table.matches(word, priming.key, priming.mask)
        assert not table.matches(word, delay.key, delay.mask)


def test_masked_column_matches_any_stored_cell():
    words = ("n" + "0" * 15,) + ("x" * 16,) * 15
    table = search_bench.Table(words, ())
    assert not table.matches(0, 0)
    assert table.matches(0, 0, mask=1)
    assert not table.matches(0, 0, mask=2)


# The energy measure, on a stand-in that draws a known charge in each search from each supply

# Each part's supply as the deck wires it to the macro's pins VDD, VDDML, VDDSL and VDDSENSE,
# written out here so that two sources swapped in the bench fail the test.
PART_SOURCES = {"control": "vsupply", "matchlines": "vsupply_ml", "searchlines": "vsupply_sl",
                "sense": "vsupply_sense"}
CHARGE_FC = {"vsupply": 3.0, "vsupply_ml": 5.0, "vsupply_sl": 7.0, "vsupply_sense": 11.0}
PULSE_NS = (0.5, 0.6, 1.4, 1.5)


def test_supplies_reach_the_macro_pins_in_order(table):
    deck = search_bench.search_deck(table)
    assert "+ supply supply_ml supply_sl supply_sense 0 tcam16x16\n" in deck
    netlist = (ROOT / "xschem" / "tcam16x16.spice").read_text().replace("\n+", " ")
    ports = netlist.split(".subckt tcam16x16", 1)[1].split("\n")[0]
    assert ports.split()[-5:] == ["VDD", "VDDML", "VDDSL", "VDDSENSE", "VSS"]
    for source in PART_SOURCES.values():
        assert f"\n{source} {source[1:]} 0 {{vdd}}\n" in deck


def charge_pulses(starts_ns, charge_fc):
    """A current of one trapezoid after each start, each of charge_fc."""
    flat = PULSE_NS[2] - PULSE_NS[1] + PULSE_NS[1] - PULSE_NS[0]
    amps = charge_fc * 1e-15 / (flat * 1e-9)
    points = [(0.0, 0.0)]
    for start in starts_ns:
        points += [(start + offset, amps if 0 < number < 3 else 0.0) for number, offset in enumerate(PULSE_NS)]
    return "pwl(" + " ".join(f"{time:g}n {current:g}" for time, current in points) + ")"


def test_energy_is_each_supply_charge_times_vdd_per_bit(tmp_path, table):
    proof = search_bench.proof_cycles(table)
    cycle_ns = 3.0
    edges = [cycle.edge.ns + cycle.edge.cycles * cycle_ns for cycle in proof]

    # Searches outside the energy window, one before it and four after, draw ten times as much.
    inside = edges[:search_bench.ENERGY_KEYS]
    outside = [edges[0] - 4.0] + edges[search_bench.ENERGY_KEYS:search_bench.ENERGY_KEYS + 4]
    lines = ["synthetic supplies"]
    for source, charge in CHARGE_FC.items():
        node = source[1:]
        lines += [f"{source} {node} 0 {VDD:g}",
                  f"i{node} {node} 0 {charge_pulses(inside, charge)}",
                  f"i{node}_outside {node} 0 {charge_pulses(outside, 10 * charge)}"]
    names = ["energy_fj"] + [f"energy_{part}_fj" for part in PART_SOURCES]
    deck = "\n".join([
        *lines,
        ".control",
        f"tran 10p {edges[search_bench.ENERGY_KEYS + 4] + 2:g}n",
        f"let cycle_ns = {cycle_ns:g}",
        *search_bench.levels(),
        *search_bench.energy_lines(proof),
        ".endc",
        ".end",
    ]) + "\n"
    values = spice.measure(deck, tmp_path, names)

    bits = search_bench.WORDS * search_bench.BITS
    for part, source in PART_SOURCES.items():
        assert values[f"energy_{part}_fj"] == pytest.approx(CHARGE_FC[source] * VDD / bits, rel=1e-3), part
    assert values["energy_fj"] == pytest.approx(sum(CHARGE_FC.values()) * VDD / bits, rel=1e-3)
