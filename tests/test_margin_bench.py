import importlib.util
import re
from pathlib import Path

import pytest

from hadal_tiles import spice, stimulus

ROOT = Path(__file__).resolve().parents[1]
specification = importlib.util.spec_from_file_location("margin_bench", ROOT / "benches" / "margin_bench.py")
margin_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(margin_bench)

VDD = 1.8
TRIPS = {0: 0.9, 1: 0.95}
STROBE_NS = margin_bench.MEASURED_SEARCH + 0.9


def test_first_search_misses_the_match_word_at_the_far_column_only():
    first = margin_bench.FIRST_KEY ^ margin_bench.STORED[margin_bench.MATCH_WORD]
    assert first == 1 << margin_bench.FAR_COLUMN
    assert margin_bench.expected(margin_bench.MISS_WORD, margin_bench.FIRST_KEY)


def test_measured_search_is_a_one_bit_miss_through_the_x_stack():
    stored = margin_bench.STORED[margin_bench.MISS_WORD]
    assert stored ^ margin_bench.KEY == 1 << margin_bench.FAR_COLUMN
    assert margin_bench.bit(stored, margin_bench.FAR_COLUMN) == 1
    assert margin_bench.expected(margin_bench.MATCH_WORD, margin_bench.KEY)


def test_writes_drive_each_half_and_its_complement():
    deck = margin_bench.sources()
    stored = margin_bench.STORED[margin_bench.MISS_WORD]
    column = margin_bench.FAR_COLUMN
    x, y = stimulus.halves(stored, column)
    assert (x, y) == (1, 0)
    line = next(line for line in deck.splitlines() if line.startswith(f"vbly{column} "))
    assert "0" in line.split("pwl(")[1]


def fake_slice(match0, match1, ml0, ml1, sae, trips=TRIPS, slope=0.005, lag_ps=0):
    """A tcam_slice stand-in: sense stages with known trips and sources for the lines the deck reads."""
    sense = "\n".join(
        f"xsense{word} ml{word} fake_sense trip={trips[word]}" for word in (0, 1))
    return f"""
.subckt fake_sense ml trip=0.9
bstage stage 0 v = {VDD} / (1 + exp((v(ml) - trip) / {slope}))
rlag stage so {lag_ps or 1e-3}
clag so 0 1p
bq q 0 v = v(so)
.ends
.subckt fake_control
rsa sa_n 0 1k
.ends
.subckt tcam_slice clk se
+ {' '.join(f'key{b}' for b in range(16))} {' '.join(f'kmask{b}' for b in range(16))}
+ match0 match1 wl0 wl1
+ {' '.join(f'{n}{b}' for n in ('blx', 'blxb', 'bly', 'blyb') for b in range(16))}
+ ml0 ml1 rml sae supply vss
{sense}
xcontrol fake_control
vmatch0 match0 0 pwl({match0})
vmatch1 match1 0 pwl({match1})
vml0 ml0_source 0 pwl({ml0})
rml0 ml0_source ml0 1meg
vml1 ml1_source 0 pwl({ml1})
rml1 ml1_source ml1 1meg
vsae sae 0 pwl({sae})
vrml rml 0 {VDD}
.ends
"""


def run(tmp_path, match1_falls=True, match0_high=True, trips=TRIPS, slope=0.005, lag_ps=0):
    high, low = f"{VDD}", "0"
    measured = margin_bench.MEASURED_SEARCH
    fall = f"{measured + 0.7}n {high} {measured + 0.75}n {low}" if match1_falls else f"{measured + 0.7}n {high}"
    match0 = f"0 {low} {measured + 0.1}n {low} {measured + 0.15}n {high if match0_high else low}"
    match1 = f"0 {high} {fall}"
    end = margin_bench.END + 1
    ml0 = f"0 {VDD} {measured}n {VDD} {STROBE_NS}n 1.5 {end}n 1.5"
    ml1 = f"0 {VDD} {measured}n {VDD} {STROBE_NS}n 0.35 {end}n 0.2"
    sae = f"0 0 {STROBE_NS - 0.025}n 0 {STROBE_NS + 0.025}n {VDD}"
    deck = margin_bench.margin_deck()
    deck = re.sub(r"^xdut ", ".include slice.sp\nxdut ", deck, count=1, flags=re.M)
    deck = deck.replace("{vdd}", f"{VDD}").replace(".nodeset v(xdut.xcontrol.sa_n) = 1.8", "")
    (tmp_path / "slice.sp").write_text(fake_slice(match0, match1, ml0, ml1, sae, trips, slope, lag_ps))
    return spice.figures(spice.run(deck, tmp_path))


def test_margins_take_each_word_against_its_own_trip(tmp_path):
    values = run(tmp_path)
    assert values["trip0"] == pytest.approx(TRIPS[0], abs=0.003)
    assert values["trip1"] == pytest.approx(TRIPS[1], abs=0.003)
    assert values["match_mv"] == pytest.approx(1000 * (1.5 - TRIPS[0]), abs=5)
    assert values["miss_mv"] == pytest.approx(1000 * (TRIPS[1] - 0.35), abs=5)
    assert values["strobe_ps"] == pytest.approx(1000 * (0.9 - margin_bench.EDGE / 2), abs=5)


def test_trips_off_round_levels_are_found(tmp_path):
    # A sense stage whose output falls over about 130 mV, as the schematic's does
    trips = {0: 0.912, 1: 0.967}
    values = run(tmp_path, trips=trips, slope=0.03)
    assert values["trip0"] == pytest.approx(trips[0], abs=0.003)
    assert values["trip1"] == pytest.approx(trips[1], abs=0.003)
    assert values["match_mv"] == pytest.approx(1000 * (1.5 - trips[0]), abs=5)
    assert values["miss_mv"] == pytest.approx(1000 * (trips[1] - 0.35), abs=5)


def test_a_lagging_sense_stage_gives_its_trip_from_both_ramps(tmp_path):
    # A lag of 100 ps moves each crossing by about 8 mV of the 80 mV/ns ramp, in opposite senses
    trips = {0: 0.912, 1: 0.967}
    values = run(tmp_path, trips=trips, slope=0.03, lag_ps=100)
    for word in (0, 1):
        assert values[f"down{word}"] < trips[word] - 0.003
        assert values[f"up{word}"] > trips[word] + 0.003
        assert values[f"trip{word}"] == pytest.approx(trips[word], abs=0.002)


def test_a_trip_just_inside_the_ramps_is_found(tmp_path):
    inside = margin_bench.TRIP_HIGH - 0.01
    values = run(tmp_path, trips={0: inside, 1: 0.95})
    assert values["trip0"] == pytest.approx(inside, abs=0.003)


def test_a_trip_just_above_the_ramps_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, trips={0: margin_bench.TRIP_HIGH + 0.01, 1: 0.95})


def test_delay_is_edge_to_the_miss_falling(tmp_path):
    values = run(tmp_path)
    edge = margin_bench.EDGE / 2
    assert values["delay_ns"] == pytest.approx(0.725 - edge, abs=0.005)
    assert values["latched_errors"] == 0


def test_a_miss_that_never_falls_prints_the_period_and_counts(tmp_path):
    values = run(tmp_path, match1_falls=False, match0_high=False)
    assert values["delay_ns"] == margin_bench.PERIOD
    assert values["delay_ns"] > 1.2
    assert values["latched_errors"] == 2


def test_missing_sense_output_fails(tmp_path):
    deck = margin_bench.margin_deck().replace("xdut.xsense1.so", "xdut.xsense1.missing")
    (tmp_path / "slice.sp").write_text("")
    with pytest.raises(spice.SpiceError):
        spice.run(deck.replace("{vdd}", f"{VDD}"), tmp_path)
