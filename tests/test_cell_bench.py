import re
import tomllib
from pathlib import Path

import pytest

from hadal_tiles import spice
from test_weak_stack import schematic_netlist

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tcam_cell.sp"
FIGURES = ["write_errors", "read_flips", "read_swing_mv", "stack_x_ua", "stack_y_ua", "stack_ua",
           "x_read_a", "y_read_a", "x_read_b", "y_read_b", "trip", "word_start", "word_miss_ps"]
SENSE = ROOT / "build" / "netlist" / "ml_sense.spice"
CONFIG = ROOT / "signoff" / "tcam16x16.toml"


def row_limit(name):
    """The max of one of the configuration's rows."""
    rows = [row for row in tomllib.loads(CONFIG.read_text())["spec"] if row["name"] == name]
    assert len(rows) == 1, f"{CONFIG} has {len(rows)} rows named {name}"
    return rows[0]["max"]


WORD_MISS_LIMIT_PS = row_limit("cell_word_miss")
WORD_FIGURES = ["word_start", "word_miss_ps"]


def without_word(body):
    """The deck without its word of 16 cells, which most tests leave alone and which takes most
    of the run's time."""
    kept = [line for line in body.splitlines()
            if not re.match(r"(xword|vword|cword)\w* |meas tran word_|let word_miss_ps |print word_", line)]
    return "\n".join(kept) + "\n"


def run_bench(folder, netlist_text, corner=("ss", 1.62, 100), bitline="25f", word=True):
    """The cell bench as sign-off runs it: models, temperature and vdd first, then the cells, then the deck."""
    title, body = BENCH.read_text().split("\n", 1)
    body, count = re.subn(r"^(cbl\w+ \w+ 0) 25f$", rf"\g<1> {bitline}", body, flags=re.M)
    assert count == 4
    if not word:
        body = without_word(body)
    netlist = folder / "cells.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(netlist_text)
    deck = f"{title}\n{spice.corner_header(*corner)}.include {netlist}\n{body}"
    return spice.measure(deck, folder, FIGURES if word else [name for name in FIGURES if name not in WORD_FIGURES])


@pytest.fixture(scope="module")
def schematic():
    return schematic_netlist().read_text()


def check_worst_picks(values):
    swings = [values[name] for name in ("x_read_a", "y_read_a", "x_read_b", "y_read_b")]
    assert values["read_swing_mv"] == pytest.approx(1000 * min(swings), abs=0.5)
    assert values["stack_ua"] == pytest.approx(min(values["stack_x_ua"], values["stack_y_ua"]), abs=0.01)


def test_cell_as_drawn_passes(schematic, tmp_path):
    values = run_bench(tmp_path, schematic)
    assert values["write_errors"] == 0 and values["read_flips"] == 0
    assert values["word_start"] == pytest.approx(1.62, abs=0.01)
    assert 0.4 * 1.62 < values["trip"] < 0.7 * 1.62
    assert 0 < values["word_miss_ps"] <= WORD_MISS_LIMIT_PS
    check_worst_picks(values)


def test_word_miss_follows_the_weak_stack(schematic, tmp_path):
    drawn = run_bench(tmp_path / "drawn", schematic)["word_miss_ps"]
    weak = run_bench(tmp_path / "weak", spice.resized(schematic, ["XMCX", "XMCSLB"], L="0.3"))["word_miss_ps"]
    assert weak > 1.5 * drawn


# The bench's copies of ml_sense's devices, by their name in ml_sense
SENSE_COPIES = {"XMPRE": ["xword_precharge"], "XMSP": ["xword_sense_p", "xtrip_p"],
                "XMSN": ["xword_sense_n", "xtrip_n"]}


def device_sizes(text, name):
    line = re.search(rf"^{name} .*$", text, re.M | re.I)
    assert line, f"{name} is missing"
    return dict(re.findall(r"\b([WL])=([0-9.]+)", line[0]))


def check_sense_copies(bench, sense):
    for device, copies in SENSE_COPIES.items():
        for copy in copies:
            assert device_sizes(bench, copy) == device_sizes(sense, device), f"{copy} differs from {device}"


def test_sense_copies_have_ml_sense_sizes(schematic):
    check_sense_copies(BENCH.read_text(), SENSE.read_text())


def test_a_sense_copy_of_another_size_is_found(schematic):
    with pytest.raises(AssertionError, match="xword_precharge"):
        check_sense_copies(BENCH.read_text(), spice.resized(SENSE.read_text(), ["XMPRE"], W="5"))


def test_bench_without_the_cell_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench(tmp_path, "* no cell here\n", word=False)


def test_removing_the_word_leaves_the_cell_under_test():
    body = without_word(BENCH.read_text().split("\n", 1)[1])
    assert not re.search(r"^(xword|vword|cword|meas tran word_|let word_|print word_)", body, re.M)
    assert re.search(r"^x1 ml sl slb wl ", body, re.M) and "print write_errors" in body


def test_strong_pull_ups_give_write_errors(schematic, tmp_path):
    netlist = spice.resized(schematic, ["XMXP", "XMXBP", "XMYP", "XMYBP"], W="4")
    assert run_bench(tmp_path, netlist, word=False)["write_errors"] >= 1


def test_weak_cell_on_heavy_bitlines_flips(schematic, tmp_path):
    netlist = spice.resized(schematic, ["XMXA", "XMXBA", "XMYA", "XMYBA"], W="8")
    netlist = spice.resized(netlist, ["XMXN", "XMXBN", "XMYN", "XMYBN"], W="0.42", L="1")
    assert run_bench(tmp_path, netlist, corner=("ff", 1.98, -40), bitline="2p", word=False)["read_flips"] >= 1


@pytest.mark.parametrize("weak", [["XMCX", "XMCSLB"], ["XMCY", "XMCSL"]])
def test_weaker_stack_sets_the_figure_in_either_half(schematic, tmp_path, weak):
    values = run_bench(tmp_path, spice.resized(schematic, weak, L="0.3"), word=False)
    weak_half, strong_half = ("stack_x_ua", "stack_y_ua") if "XMCX" in weak else ("stack_y_ua", "stack_x_ua")
    assert values[weak_half] < 0.8 * values[strong_half]
    check_worst_picks(values)


@pytest.mark.parametrize("weak", [["XMXA", "XMXBA"], ["XMYA", "XMYBA"]])
def test_slower_read_sets_the_swing_in_either_half(schematic, tmp_path, weak):
    values = run_bench(tmp_path, spice.resized(schematic, weak, L="0.6"), word=False)
    x_swing = min(values["x_read_a"], values["x_read_b"])
    y_swing = min(values["y_read_a"], values["y_read_b"])
    assert (x_swing < y_swing) == ("XMXA" in weak)
    check_worst_picks(values)
