import importlib.util
from pathlib import Path

import pytest

from hadal_tiles import spice

ROOT = Path(__file__).resolve().parents[1]
specification = importlib.util.spec_from_file_location("unit_capacitance", ROOT / "benches" / "unit_capacitance.py")
unit_capacitance = importlib.util.module_from_spec(specification)
specification.loader.exec_module(unit_capacitance)


def test_capacitance_scales_with_width(tmp_path):
    narrow = unit_capacitance.per_um(tmp_path / "narrow", width=1.0)
    wide = unit_capacitance.per_um(tmp_path / "wide", width=4.0)
    for name in unit_capacitance.FIGURES:
        assert 0.2 < narrow[name] < 3, name
        assert wide[name] == pytest.approx(narrow[name], rel=0.15), name


def test_gate_is_larger_than_drain(tmp_path):
    values = unit_capacitance.per_um(tmp_path)
    assert values["gate_n_ff"] > values["drain_n_ff"] and values["gate_p_ff"] > values["drain_p_ff"]


def test_missing_figure_fails(tmp_path):
    broken = unit_capacitance.DECK.replace("print gate_n_ff gate_p_ff", "print gate_p_ff")
    unit_capacitance_deck, unit_capacitance.DECK = unit_capacitance.DECK, broken
    try:
        with pytest.raises(spice.SpiceError, match="gate_n_ff"):
            unit_capacitance.per_um(tmp_path)
    finally:
        unit_capacitance.DECK = unit_capacitance_deck
