import pytest

from hadal_tiles import spice

DIVIDER = """divider
v1 in 0 1.8
r1 in mid 1k
r2 mid 0 1k
c1 mid 0 1p
.control
tran 10p 1n 0 10p
meas tran half find v(mid) at = 0.5n
{extra}
.endc
.end
"""


def test_reads_measures_and_prints():
    text = "\n".join([
        "Doing analysis at TEMP = 100.000000 and TNOM = 27.000000",
        "current_x           =  -4.478959e-04 from=  5.500000e-09 to=  5.952500e-09",
        "write_errors = 0.000000e+00",
    ])
    assert spice.figures(text) == {"current_x": pytest.approx(-4.478959e-04), "write_errors": 0.0}


@pytest.mark.parametrize("line", [
    "stack_ua = 2.6.6e+02",
    "stack_ua = 2.66e+0x2",
    "stack_ua =",
    "stack_ua = nan",
    "stack_ua = failed",
    "current_x = -4.47e-04 from= 5.5e-09 to=",
])
def test_garbled_line_fails(line):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.figures(f"supply = 1.8\n{line}\n")


def test_measure_returns_the_named_figures(tmp_path):
    values = spice.measure(DIVIDER.format(extra=""), tmp_path, ["half"])
    assert values["half"] == pytest.approx(0.9, abs=1e-3)
    assert (tmp_path / ".spiceinit").read_text().splitlines() == list(spice.SPICEINIT)


def test_missing_measure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no value for quarter"):
        spice.measure(DIVIDER.format(extra=""), tmp_path, ["half", "quarter"])


def test_failed_measure_fails(tmp_path):
    never = "meas tran rise when v(mid) = 1.5 rise = 1"
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.measure(DIVIDER.format(extra=never), tmp_path, ["half", "rise"])


def test_model_error_fails(tmp_path):
    deck = DIVIDER.replace("r2 mid 0 1k", "m1 mid mid 0 0 no_such_model w=1u l=0.15u")
    with pytest.raises(spice.SpiceError):
        spice.measure(deck.format(extra=""), tmp_path, ["half"])


def test_time_out_fails(tmp_path):
    # A hundred million fixed steps, which no machine finishes in a second.
    deck = DIVIDER.replace("tran 10p 1n 0 10p", "tran 1f 100n 0 1f")
    with pytest.raises(spice.SpiceError, match="ran past 1 s"):
        spice.measure(deck.format(extra=""), tmp_path, ["half"], timeout=1)


def test_unknown_kit_fails():
    with pytest.raises(RuntimeError, match="nokit"):
        spice.model_library("nokit")


def test_resized_sets_only_the_named_device():
    text = "XM1 d g s b nfet L=0.15 W=1.68 nf=1\nXM10 d g s b nfet L=0.15 W=1.68 nf=1\n"
    assert spice.resized(text, ["XM1"], W="0.42") == (
        "XM1 d g s b nfet L=0.15 W=0.42 nf=1\nXM10 d g s b nfet L=0.15 W=1.68 nf=1\n")


def test_resized_fails_on_a_missing_device():
    with pytest.raises(spice.SpiceError, match="0 lines of XM2"):
        spice.resized("XM1 d g s b nfet L=0.15 W=1.68\n", ["XM2"], W="0.42")


def test_folded_continues_long_lines():
    text = spice.folded(["x1"] + [f"net{index}" for index in range(40)] + ["cell"], width=30)
    lines = text.splitlines()
    assert all(len(line) <= 30 for line in lines)
    assert all(line.startswith("+ ") for line in lines[1:])
    assert text.replace("\n+", "").split() == ["x1"] + [f"net{index}" for index in range(40)] + ["cell"]


def test_folded_keeps_a_word_longer_than_the_width():
    assert spice.folded(["a" * 12, "b"], width=5) == "a" * 12 + "\n+ b"
