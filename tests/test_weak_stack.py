import re
import subprocess
from pathlib import Path

import pytest

from hadal_tiles import spice

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "tcam_cell.spice"
COMPARE_DEVICES = ("XMCX", "XMCSLB", "XMCY", "XMCSL")
VDD = 1.62

# The compare-stack fault puts a stack at the smallest modelled width, 0.42 um,
# with its length stretched to give one eighth of the drawn W/L.
FAULT_WIDTH = 0.42

# Write X = 1 and Y = 0 through the bitlines, then raise SLB, so that only the
# X and SLB stack conducts. The matchline is held at VDD, where the PMOS
# precharge leaves it.
DECK = """weak stack at ss
{header}.include {netlist}
vvdd vdd 0 {{vdd}}
vml ml 0 {{vdd}}
x1 ml sl slb wl blx blxb bly blyb vdd 0 tcam_cell
vblx blx 0 {{vdd}}
vblxb blxb 0 0
vbly bly 0 0
vblyb blyb 0 {{vdd}}
vwl wl 0 pwl(0 0 0.2n 0 0.25n {{vdd}} 1n {{vdd}} 1.05n 0)
vsl sl 0 0
vslb slb 0 pwl(0 0 1.5n 0 1.55n {{vdd}})
.control
tran 5p 3n 0 5p
let x_holds_one = v(x1.x) - v(x1.xb)
meas tran x_stored find x_holds_one at = 2.9n
meas tran current avg i(vml) from = 2.5n to = 2.95n
let stack_ua = -1e6 * current
print stack_ua
.endc
.end
"""


def schematic_netlist():
    """The schematic's netlist in build/, which make writes again when it is missing or stale."""
    try:
        subprocess.run(["make", "--no-print-directory", "netlists"], cwd=ROOT, check=True, capture_output=True,
                       timeout=120)
    except (OSError, subprocess.SubprocessError) as error:
        pytest.fail(f"make netlists could not write {NETLIST}: {error}")
    if not NETLIST.is_file():
        pytest.fail(f"make netlists wrote no {NETLIST}")
    return NETLIST


def drawn_width(text):
    """The compare devices' common width, each drawn at L = 0.15."""
    widths = set()
    for device in COMPARE_DEVICES:
        line = re.search(rf"^{device} .*$", text, re.M)
        assert line, f"{device} is missing"
        sizes = dict(re.findall(r"\b([WL])=([0-9.]+)", line[0]))
        assert float(sizes["L"]) == 0.15, f"{device} is not drawn at L = 0.15"
        widths.add(float(sizes["W"]))
    assert len(widths) == 1, f"the compare devices differ in width: {sorted(widths)}"
    return widths.pop()


def weakened(text):
    """The netlist with every compare device at 0.42 um and one eighth of its drawn W/L."""
    length = 8 * 0.15 * FAULT_WIDTH / drawn_width(text)
    return spice.resized(text, COMPARE_DEVICES, W=f"{FAULT_WIDTH:g}", L=f"{length:.4g}")


def stack_current(netlist, folder):
    deck = DECK.format(header=spice.corner_header("ss", VDD, 100), netlist=netlist)
    values = spice.measure(deck, folder, ["x_stored", "stack_ua"])
    assert values["x_stored"] > VDD / 2, "the write left X wrong or undecided, so no stack is a miss"
    return values["stack_ua"]


def test_weak_compare_stack_simulates_and_is_four_times_weaker(tmp_path):
    text = schematic_netlist().read_text()
    (tmp_path / "weak.spice").write_text(weakened(text))

    drawn = stack_current(schematic_netlist(), tmp_path / "drawn")
    weak = stack_current(tmp_path / "weak.spice", tmp_path / "weak")

    assert drawn > 0 and weak > 0
    assert drawn >= 4 * weak, f"drawn {drawn:.1f} uA, weak {weak:.1f} uA"


def test_compare_devices_of_unequal_width_fail():
    text = schematic_netlist().read_text()
    with pytest.raises(AssertionError):
        drawn_width(spice.resized(text, ["XMCSL"], W="2"))
