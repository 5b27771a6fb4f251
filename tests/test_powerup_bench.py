import importlib.util
import re
from pathlib import Path

import pytest

from hadal_tiles import spice, stimulus

ROOT = Path(__file__).resolve().parents[1]
specification = importlib.util.spec_from_file_location("powerup_bench", ROOT / "benches" / "powerup_bench.py")
powerup_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(powerup_bench)

VDD = 1.8
FIRST = powerup_bench.FIRST_EDGE
SECOND = powerup_bench.SECOND_EDGE
RIGHT_MATCH0 = f"0 0 {FIRST + 0.9}n 0 {FIRST + 0.95}n {VDD} {SECOND + 0.9}n {VDD} {SECOND + 0.95}n 0"
RIGHT_MATCH1 = f"0 0 {SECOND + 0.9}n 0 {SECOND + 0.95}n {VDD}"


def key_bits(deck, column):
    """The (time in ns, level) points of one key source."""
    line = next(line for line in deck.splitlines() if line.startswith(f"vkey{column} "))
    body = line.split("pwl(", 1)[1].rstrip(")").split()
    return [(float(body[index].rstrip("n")), body[index + 1]) for index in range(0, len(body), 2)]


def test_each_search_matches_one_word_and_misses_the_other_by_one_bit():
    for _, key in powerup_bench.SEARCHES:
        matches = [word for word in powerup_bench.STORED if powerup_bench.expected(word, key)]
        assert len(matches) == 1
        other = 1 - matches[0]
        assert bin(powerup_bench.STORED[other] ^ key).count("1") == 1


def test_stored_data_are_the_issued_table():
    assert stimulus.bit(powerup_bench.KEY, 0) == 0
    assert [stimulus.bit(powerup_bench.KEY, index) for index in range(4)] == [0, 1, 1, 0]
    assert powerup_bench.STORED[1] == powerup_bench.KEY ^ (1 << 15)


def test_keys_are_held_until_clk_falls():
    deck = powerup_bench.sources()
    falls = FIRST + powerup_bench.PERIOD / 2
    for column in range(powerup_bench.BITS):
        changes = [time for time, _ in key_bits(deck, column)[1:]]
        assert all(time > falls for time in changes)
    assert key_bits(deck, 15)[1][0] > falls


def test_decks_differ_only_in_the_latch_started_at_one():
    key, mask = (powerup_bench.powerup_deck(case).splitlines() for case in ("key", "mask"))
    different = [(a, b) for a, b in zip(key, mask) if a != b]
    assert len(key) == len(mask)
    assert any("xdriver_replica.k)" in a and "xdriver_replica.m)" in b for a, b in different)
    assert all("latch" in a or "xdriver_replica" in a for a, _ in different)


def fake_slice(match0, match1, active, latch="k"):
    """A tcam_slice stand-in: MATCH and search-active from sources, and the nodes that the start sets."""
    return f"""
.subckt fake_control
vsa sa_source 0 pwl({active})
rsa sa_source sa 1k
csa sa 0 1f
rsa_n sa_n 0 1meg
.ends
.subckt fake_driver
r{latch} {latch} 0 1meg
.ends
.subckt tcam_slice clk se
+ {' '.join(f'key{b}' for b in range(16))} {' '.join(f'kmask{b}' for b in range(16))}
+ match0 match1 wl0 wl1
+ {' '.join(f'{n}{b}' for n in ('blx', 'blxb', 'bly', 'blyb') for b in range(16))}
+ ml0 ml1 rml sae supply vss
xcontrol fake_control
xdriver_replica fake_driver
vmatch0 match0 0 pwl({match0})
vmatch1 match1 0 pwl({match1})
rrml rml 0 1meg
.ends
"""


def run(tmp_path, match0=RIGHT_MATCH0, match1=RIGHT_MATCH1, active=f"0 {VDD} 2n {VDD} 2.05n 0", case="key",
        latch="k"):
    deck = powerup_bench.powerup_deck(case)
    deck = re.sub(r"^xdut ", ".include slice.sp\nxdut ", deck, count=1, flags=re.M)
    deck = deck.replace("{vdd}", f"{VDD}")
    (tmp_path / "slice.sp").write_text(fake_slice(match0, match1, active, latch))
    return spice.figures(spice.run(deck, tmp_path))


def test_right_results_after_search_active_clears(tmp_path):
    values = run(tmp_path)
    assert values["errors"] == 0
    assert values["clear_ns"] == pytest.approx(2.025, abs=0.01)


def test_search_active_that_never_clears_counts_at_both_reads(tmp_path):
    values = run(tmp_path, active=f"0 {VDD}")
    assert values["active_reads"] == 2
    assert values["errors"] == 2
    assert "clear_ns" not in values


def test_search_active_set_again_at_the_second_read_counts_once(tmp_path):
    active = f"0 {VDD} 2n {VDD} 2.05n 0 {SECOND + 4}n 0 {SECOND + 4.05}n {VDD}"
    values = run(tmp_path, active=active)
    assert values["active_reads"] == 1


def test_match_just_under_the_high_level_is_wrong_and_just_over_is_right(tmp_path):
    for level, wrong in ((0.79 * VDD, 1), (0.81 * VDD, 0)):
        match0 = f"0 0 {FIRST + 0.9}n 0 {FIRST + 0.95}n {level} {SECOND + 0.9}n {level} {SECOND + 0.95}n 0"
        values = run(tmp_path, match0=match0)
        assert values["wrong_results"] == wrong


def test_miss_just_over_the_low_level_is_wrong_and_just_under_is_right(tmp_path):
    for level, wrong in ((0.21 * VDD, 1), (0.19 * VDD, 0)):
        match1 = f"0 {level} {SECOND + 0.9}n {level} {SECOND + 0.95}n {VDD}"
        values = run(tmp_path, match1=match1)
        assert values["wrong_results"] == wrong


def test_both_words_wrong_in_either_order(tmp_path):
    swapped = run(tmp_path, match0=RIGHT_MATCH1, match1=RIGHT_MATCH0)
    assert swapped["wrong_results"] == 4
    only_second = run(tmp_path, match1=f"0 0 {SECOND + 0.9}n 0")
    assert only_second["wrong_results"] == 1


def test_mask_case_sets_the_mask_latch(tmp_path):
    values = run(tmp_path, case="mask", latch="m")
    assert values["errors"] == 0


def test_missing_replica_latch_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, case="mask", latch="k")


def test_a_start_that_the_operating_point_did_not_keep_counts(tmp_path):
    deck = powerup_bench.powerup_deck("key")
    start = deck[deck.index(".ic "):deck.index("\n.control")]
    deck = deck.replace(start, "").replace("{vdd}", f"{VDD}")
    deck = re.sub(r"^xdut ", ".include slice.sp\nxdut ", deck, count=1, flags=re.M)
    (tmp_path / "slice.sp").write_text(fake_slice(RIGHT_MATCH0, RIGHT_MATCH1, f"0 0 2n 0"))
    values = spice.figures(spice.run(deck, tmp_path))
    assert values["start_misses"] == 3
    assert values["errors"] == 3
