import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import width_sweep  # noqa: E402

from hadal_tiles import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

BLOCK = """C {{sky130_fd_pr/nfet_01v8.sym}} 0 0 0 0 {{name={name}
W={width}
L=0.15
nf=1
}}
"""


def test_resized_sets_only_the_named_device():
    text = BLOCK.format(name="MCX", width="1.68") + BLOCK.format(name="MCXB", width="1.68")
    result = width_sweep.resized(text, "MCX", 0.6)
    assert "name=MCX\nW=0.6\n" in result and "name=MCXB\nW=1.68\n" in result


@pytest.mark.parametrize("count", [0, 2])
def test_resized_fails_unless_the_device_is_there_once(count):
    text = "".join(BLOCK.format(name="MCX", width="1.68") for _ in range(count))
    with pytest.raises(width_sweep.SweepError):
        width_sweep.resized(text, "MCX", 0.6)


def test_every_compare_device_of_every_copy_is_in_its_schematic():
    for cell, devices in width_sweep.COMPARE_DEVICES.items():
        text = (ROOT / "xschem" / f"{cell}.sch").read_text()
        for device in devices:
            width_sweep.resized(text, device, 0.6)


def test_variant_sets_every_compare_device_and_leaves_other_cells(tmp_path, monkeypatch):
    monkeypatch.setattr(width_sweep, "COPIED", ("xschem",))
    folder = tmp_path / "variant"
    width_sweep.variant(folder, width_sweep.overrides(0.6, [("ml_sense", "MPRE", "W", 2.5)]))
    for cell, devices in width_sweep.COMPARE_DEVICES.items():
        text = (folder / "xschem" / f"{cell}.sch").read_text()
        for device in devices:
            assert f"name={device}\nW=0.6\n" in text, f"{cell} {device}"
    assert "name=MPRE\nW=2.5\n" in (folder / "xschem" / "ml_sense.sch").read_text()
    assert (folder / "xschem" / "sl_driver.sch").read_text() == (ROOT / "xschem" / "sl_driver.sch").read_text()


def test_a_parameter_not_given_is_added_after_w():
    text = BLOCK.format(name="MCX", width="0.84")
    result = width_sweep.resized(text, "MCX", 0.1176, "ad")
    assert "W=0.84\nad=0.1176\nL=0.15" in result
    assert width_sweep.resized(result, "MCX", 0.2, "ad").count("ad=") == 1


def test_settings_read_with_and_without_a_parameter():
    assert width_sweep.setting("ml_sense:MPRE=2.5") == ("ml_sense", "MPRE", "W", 2.5)
    assert width_sweep.setting("tcam_cell:MCX:ad=0.1") == ("tcam_cell", "MCX", "ad", 0.1)


def test_table_keeps_earlier_rows_and_records_failures(tmp_path):
    path = tmp_path / "sweep.csv"
    values = {name: 1.0 for name in width_sweep.FIGURES}
    width_sweep.write_table({(0.84, "ss"): (values, "")}, path)
    width_sweep.write_table({(0.6, "ss"): (None, "ngspice was killed")}, path)
    text = path.read_text()
    assert "0.84,ss,1," in text and "ngspice was killed" in text
    assert text.index("\n0.6,") < text.index("\n0.84,")


@pytest.mark.parametrize("text", ["ml_sense:MPRE", "ml_sense:MPRE=", "MPRE=2", "ml_sense:MPRE=two",
                                  "ml_sense:MPRE:=2"])
def test_garbled_setting_fails(text):
    with pytest.raises(Exception):
        width_sweep.setting(text)


def test_figures_are_read_from_a_log():
    log = "\n".join(f"{name} = 1.5" for name in width_sweep.FIGURES)
    assert width_sweep.read_figures(log)["delay_ns"] == 1.5


def test_stages_may_be_missing_but_no_other_figure():
    names = [name for name in width_sweep.FIGURES if not name.startswith("stage_")]
    log = "\n".join(f"{name} = 1.5" for name in names)
    assert width_sweep.read_figures(log)["stage_sense_ps"] is None
    with pytest.raises(width_sweep.SweepError):
        width_sweep.read_figures("\n".join(f"{name} = 1.5" for name in names[1:]))


def test_garbled_figure_fails():
    log = "\n".join(f"{name} = 1.5" for name in width_sweep.FIGURES) + "\ndelay_ns = fast"
    with pytest.raises(spice.SpiceError):
        width_sweep.read_figures(log)
