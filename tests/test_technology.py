import math
import re

import pytest

from hadal_tiles import technology
from hadal_tiles.technology import GRID, KIT_RULE, RULE, TechFileError, parasitics


def _copy_kit(tmp_path, monkeypatch, edit=None):
    """Lay the kit's Magic technology file under tmp_path, edited, and point PDK_ROOT there."""
    text = technology.magic_tech_file().read_text()
    if edit:
        text = edit(text)
    folder = tmp_path / "sky130A" / "libs.tech" / "magic"
    folder.mkdir(parents=True)
    (folder / "sky130A.tech").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_values_match_the_kit_file():
    data = parasitics()
    assert data.style == "ngspice()"

    # Extract section, typical variant, line 4990: "resist (allm1)/metal1 125" in milliohm/sq
    assert data.sheet_resistance["met1"] == pytest.approx(0.125)

    # Line 5192: "defaultareacap allm1 metal1 25.78" in aF/um2
    assert data.area_cap["met1"] == pytest.approx(25.78)

    # Line 5004: "contact mcon 9300" in milliohm per cut
    assert data.contact_resistance["mcon"] == pytest.approx(9.3)

    # Line 5191: "defaultsidewall allm1 metal1 44 0.25"
    assert data.sidewall_cap["met1"] == pytest.approx((44.0, 0.25))


def test_missing_tech_file_fails(tmp_path, monkeypatch):
    (tmp_path / "sky130A" / "libs.tech" / "magic").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechFileError, match=r"sky130A\.tech: .*Magic technology file is missing"):
        parasitics()


def test_garbled_resist_value_fails(tmp_path, monkeypatch):
    def garble(text):
        return re.sub(r"(resist \(allm1\)/metal1\s+)125", r"\g<1>12x5", text, count=1)

    _copy_kit(tmp_path, monkeypatch, garble)
    with pytest.raises(TechFileError, match=r"sky130A\.tech:4990: resist value '12x5' is not a number"):
        parasitics()


def test_missing_extract_section_fails(tmp_path, monkeypatch):
    def drop_extract(text):
        return re.sub(r"\nextract\n.*?\nend\n", "\n", text, count=1, flags=re.S)

    _copy_kit(tmp_path, monkeypatch, drop_extract)
    with pytest.raises(TechFileError, match=r"sky130A\.tech: the file has no extract section"):
        parasitics()


def test_missing_style_fails(tmp_path, monkeypatch):
    _copy_kit(tmp_path, monkeypatch, lambda text: text.replace("\n style ngspice ", "\n # style ngspice ", 1))
    with pytest.raises(TechFileError, match=r"does not begin with a style"):
        parasitics()


def test_dropped_line_fails_instead_of_zero(tmp_path, monkeypatch):
    _copy_kit(tmp_path, monkeypatch, lambda text: text.replace(" defaultareacap     allm1 metal1 25.78\n", "", 1))
    with pytest.raises(TechFileError, match=r"gives no area_cap for \['met1'\]"):
        parasitics()


def test_unknown_kit_fails():
    with pytest.raises(RuntimeError, match="'nokit' is not installed"):
        parasitics("nokit")


def test_rules_are_on_grid_and_named():
    for name, value in vars(RULE).items():
        step = GRID * GRID if name.endswith("_area") else GRID
        assert math.isclose(value / step, round(value / step), abs_tol=1e-6), name
    assert set(KIT_RULE) == set(vars(RULE))
    assert all(KIT_RULE.values())
