import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
specification = importlib.util.spec_from_file_location("precharge_scheme", ROOT / "benches" / "precharge_scheme.py")
precharge_scheme = importlib.util.module_from_spec(specification)
specification.loader.exec_module(precharge_scheme)

SCHEMES = [precharge_scheme.PMOS, precharge_scheme.RACE]
LINES = precharge_scheme.LINES
TRIP = 0.9
PS = 1e-12


def measures(scheme, **given):
    """Every measure of one deck: each search 1 ns after the last, every line starting at 1.8 V and at
    1.2 V at the strobe, every sense crossing 100 ps after its search, then the given values."""
    values = {}
    for name in precharge_scheme.names(scheme):
        number = name.rsplit("_", 1)[-1]
        if name.startswith("search_"):
            values[name] = int(number) * 1e-9
        elif "_sense_" in name:
            values[name] = int(number) * 1e-9 + 100 * PS
        elif "_start_" in name:
            values[name] = 1.8
        elif "_strobe_" in name:
            values[name] = 1.2
        else:
            values[name] = 10.0
    assert not set(given) - set(values), set(given) - set(values)
    values.update(given)
    return values


def crossing(number, delay_ps):
    return number * 1e-9 + delay_ps * PS


def figures(scheme, **given):
    return precharge_scheme.figures_of(measures(scheme, **given), scheme, TRIP)


@pytest.mark.parametrize("scheme", SCHEMES, ids=lambda scheme: scheme.name)
@pytest.mark.parametrize("first, third", [(300, 200), (200, 300)])
def test_delay_is_the_later_decision(scheme, first, third):
    decided = precharge_scheme.decided_line(scheme)
    given = {f"{decided}_sense_1": crossing(1, first), f"{decided}_sense_3": crossing(3, third)}
    # Search 2 is no matching search, so a slow decision there must not count.
    if decided in precharge_scheme.sensed(scheme, 2):
        given[f"{decided}_sense_2"] = crossing(2, 900)
    assert figures(scheme, **given)["delay_ps"] == pytest.approx(300)


@pytest.mark.parametrize("scheme", SCHEMES, ids=lambda scheme: scheme.name)
@pytest.mark.parametrize("first, third", [(500, 450), (450, 500)])
def test_strobe_slack_is_the_earliest_replica_less_the_latest_decision(scheme, first, third):
    decided = precharge_scheme.decided_line(scheme)
    given = {f"{decided}_sense_1": crossing(1, 200), f"{decided}_sense_3": crossing(3, 300),
             "replica_sense_1": crossing(1, first), "replica_sense_3": crossing(3, third)}
    assert figures(scheme, **given)["strobe_slack_ps"] == pytest.approx(150)


@pytest.mark.parametrize("scheme", SCHEMES, ids=lambda scheme: scheme.name)
@pytest.mark.parametrize("widest", LINES)
@pytest.mark.parametrize("sign", [1, -1])
def test_spread_is_the_widest_start_difference(scheme, widest, sign):
    # The other lines differ by +20 and -30 mV, so a spread without the magnitude picks one of them.
    others = iter([0.02, -0.03])
    given = {}
    for line in LINES:
        difference = 0.1 * sign if line == widest else next(others)
        given.update({f"{line}_start_1": 1.8, f"{line}_start_3": 1.8 - difference, f"{line}_start_2": 0.5})
    assert figures(scheme, **given)["spread_mv"] == pytest.approx(100)


@pytest.mark.parametrize("scheme", SCHEMES, ids=lambda scheme: scheme.name)
@pytest.mark.parametrize("first, third", [(1.2, 1.1), (1.1, 1.2)])
def test_match_margin_is_the_smaller_of_the_matching_searches(scheme, first, third):
    # In search 2 the matching word misses, so its low level there must not count.
    given = {"match_strobe_1": first, "match_strobe_2": 0.5, "match_strobe_3": third}
    assert figures(scheme, **given)["match_margin_mv"] == pytest.approx(200)


@pytest.mark.parametrize("scheme", SCHEMES, ids=lambda scheme: scheme.name)
@pytest.mark.parametrize("name", ["decided_sense_3", "replica_sense_1", "miss_start_3", "match_strobe_3",
                                  "energy_match_fj"])
def test_missing_measure_fails(scheme, name):
    name = name.replace("decided", precharge_scheme.decided_line(scheme))
    values = measures(scheme)
    del values[name]
    with pytest.raises(KeyError, match=name):
        precharge_scheme.figures_of(values, scheme, TRIP)


def test_race_match_line_decides_only_in_matching_searches():
    race = precharge_scheme.RACE
    assert precharge_scheme.MATCHING_SEARCHES == (1, 3)
    assert precharge_scheme.sensed(race, 1) == ["match", "replica"]
    assert precharge_scheme.sensed(race, 2) == ["replica"]
    assert precharge_scheme.sensed(race, 3) == ["match", "replica"]
    assert "match_sense_2" not in precharge_scheme.names(race)


@pytest.mark.parametrize("scheme", [precharge_scheme.NMOS, precharge_scheme.PMOS], ids=lambda scheme: scheme.name)
def test_falling_schemes_decide_on_the_miss_line_in_every_search(scheme):
    for number in range(1, precharge_scheme.SEARCHES + 1):
        assert precharge_scheme.sensed(scheme, number) == ["miss", "replica"]
