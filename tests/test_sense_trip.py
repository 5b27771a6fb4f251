import re
import subprocess
from pathlib import Path

import pytest

from hadal_tiles import spice

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "ml_sense.spice"
DECK = ROOT / "benches" / "search.sp"
CORNERS = [("ss", 1.62, 100), ("tt", 1.8, 27), ("ff", 1.98, -40)]

# The search deck's copy of the sense stage and its ramp, beside a second copy
# whose trip a DC sweep finds.
TRIP_DECK = """sense trip from a ramp and from a DC sweep
{header}.include {netlist}
vsupply supply 0 {{vdd}}
ehalf half 0 supply 0 0.5
{copy}
vstatic_line static_line 0 0
xstatic static_line trip_supply trip_supply 0 static_match trip_supply trip_supply 0 ml_sense
cstatic static_match 0 10f
.control
tran 5p {end}n 0 20p
{measures}
print trip
dc vstatic_line 0 2 0.001
meas dc static when v(xstatic.so) = v(half)
print static
.endc
.end
"""


def search_deck_parts():
    """The trip copy's element lines and its measure lines, as the committed search deck has them."""
    text = DECK.read_text()
    copy = re.findall(r"^(?:vtrip_supply|vtrip_line|xtrip|ctrip) .*$", text, re.M)
    measures = re.findall(r"^(?:meas tran trip_\w+|let trip =) .*$", text, re.M)
    ramp_end = re.search(r"^vtrip_line .* ([\d.]+)n \{vdd\}\)$", text, re.M)
    assert len(copy) == 4 and len(measures) == 3 and ramp_end, "the search deck's trip copy has changed"
    return "\n".join(copy), "\n".join(measures), float(ramp_end[1])


@pytest.fixture(scope="module")
def netlist():
    subprocess.run(["make", "--no-print-directory", "netlists"], cwd=ROOT, check=True, capture_output=True,
                   timeout=300)
    return NETLIST


@pytest.mark.parametrize("corner", CORNERS, ids=[corner[0] for corner in CORNERS])
def test_ramp_trip_is_the_dc_trip(netlist, tmp_path, corner):
    copy, measures, end = search_deck_parts()
    deck = TRIP_DECK.format(header=spice.corner_header(*corner), netlist=netlist, copy=copy, measures=measures,
                            end=end)
    values = spice.measure(deck, tmp_path, ["trip", "static"])
    assert abs(values["trip"] - values["static"]) < 0.01, values
