import re
from pathlib import Path

import pytest

from hadal_tiles import spice
from test_quartered_stack import schematic_netlist

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tcam_cell.sp"
FIGURES = ["write_errors", "read_flips", "read_swing_mv", "stack_x_ua", "stack_y_ua", "stack_ua",
           "x_read_a", "y_read_a", "x_read_b", "y_read_b"]


def run_bench(folder, netlist_text, corner=("ss", 1.62, 100), bitline="25f"):
    """The cell bench as sign-off runs it: models, temperature and vdd first, then the cell, then the deck."""
    title, body = BENCH.read_text().split("\n", 1)
    body, count = re.subn(r"^(cbl\w+ \w+ 0) 25f$", rf"\g<1> {bitline}", body, flags=re.M)
    assert count == 4
    netlist = folder / "tcam_cell.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(netlist_text)
    deck = f"{title}\n{spice.corner_header(*corner)}.include {netlist}\n{body}"
    return spice.measure(deck, folder, FIGURES)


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
    assert values["stack_ua"] >= 220
    check_worst_picks(values)


def test_strong_pull_ups_give_write_errors(schematic, tmp_path):
    netlist = spice.resized(schematic, ["XMXP", "XMXBP", "XMYP", "XMYBP"], W="4")
    assert run_bench(tmp_path, netlist)["write_errors"] >= 1


def test_weak_cell_on_heavy_bitlines_flips(schematic, tmp_path):
    netlist = spice.resized(schematic, ["XMXA", "XMXBA", "XMYA", "XMYBA"], W="8")
    netlist = spice.resized(netlist, ["XMXN", "XMXBN", "XMYN", "XMYBN"], W="0.42", L="1")
    assert run_bench(tmp_path, netlist, corner=("ff", 1.98, -40), bitline="2p")["read_flips"] >= 1


@pytest.mark.parametrize("weak", [["XMCX", "XMCSLB"], ["XMCY", "XMCSL"]])
def test_weaker_stack_sets_the_figure_in_either_half(schematic, tmp_path, weak):
    values = run_bench(tmp_path, spice.resized(schematic, weak, L="0.3"))
    weak_half, strong_half = ("stack_x_ua", "stack_y_ua") if "XMCX" in weak else ("stack_y_ua", "stack_x_ua")
    assert values[weak_half] < 0.8 * values[strong_half]
    check_worst_picks(values)


@pytest.mark.parametrize("weak", [["XMXA", "XMXBA"], ["XMYA", "XMYBA"]])
def test_slower_read_sets_the_swing_in_either_half(schematic, tmp_path, weak):
    values = run_bench(tmp_path, spice.resized(schematic, weak, L="0.6"))
    x_swing = min(values["x_read_a"], values["x_read_b"])
    y_swing = min(values["y_read_a"], values["y_read_b"])
    assert (x_swing < y_swing) == ("XMXA" in weak)
    check_worst_picks(values)
