"""Gate and drain capacitance of a kit device per um of width at tt, for hand sums.

Run from the repository root:
    PYTHONPATH=. python3 benches/unit_capacitance.py [RUN_FOLDER]
"""

import sys
from pathlib import Path

from hadal_tiles import spice

ROOT = Path(__file__).resolve().parents[1]
RUN_FOLDER = ROOT / "build" / "unit_capacitance"
TYPICAL = ("tt", 1.8, 27)

# Each terminal steps from off to on through a held source, and the charge it
# delivers over the step, divided by the step, is its capacitance. The drain
# areas are the ones that our schematics' netlists give a single finger.
DECK = """gate and drain capacitance at tt
{header}vvdd vdd 0 {{vdd}}
vgate_n gate_n 0 pwl(0 0 1n 0 1.05n {{vdd}})
vgate_p gate_p 0 pwl(0 {{vdd}} 1n {{vdd}} 1.05n 0)
vdrain_n drain_n 0 pwl(0 0 1n 0 1.05n {{vdd}})
vdrain_p drain_p 0 pwl(0 {{vdd}} 1n {{vdd}} 1.05n 0)
xgate_n 0 gate_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={width:g} {areas}
xgate_p vdd gate_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={width:g} {areas}
xdrain_n drain_n 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={width:g} {areas}
xdrain_p drain_p vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={width:g} {areas}
.control
tran 5p 3n
meas tran charge_gate_n integ i(vgate_n) from = 0.5n to = 3n
meas tran charge_gate_p integ i(vgate_p) from = 0.5n to = 3n
meas tran charge_drain_n integ i(vdrain_n) from = 0.5n to = 3n
meas tran charge_drain_p integ i(vdrain_p) from = 0.5n to = 3n
let gate_n_ff = -1e15 * charge_gate_n / {vdd:g}
let gate_p_ff = 1e15 * charge_gate_p / {vdd:g}
let drain_n_ff = -1e15 * charge_drain_n / {vdd:g}
let drain_p_ff = 1e15 * charge_drain_p / {vdd:g}
print gate_n_ff gate_p_ff drain_n_ff drain_p_ff
.endc
.end
"""

FIGURES = ["gate_n_ff", "gate_p_ff", "drain_n_ff", "drain_p_ff"]


def per_um(folder, width=1.0):
    """Capacitance of each terminal, in fF per um of width."""
    process, vdd, temp = TYPICAL
    areas = f"ad={0.29 * width:g} as={0.29 * width:g} pd={2 * (width + 0.29):g} ps={2 * (width + 0.29):g}"
    deck = DECK.format(header=spice.corner_header(process, vdd, temp), width=width, areas=areas, vdd=vdd)
    values = spice.measure(deck, folder, FIGURES)
    return {name: value / width for name, value in values.items()}


def main(arguments):
    folder = Path(arguments[0]) if arguments else RUN_FOLDER
    for name, value in per_um(folder).items():
        print(f"{name[:-3]:>8}  {value:.2f} fF/um")


if __name__ == "__main__":
    main(sys.argv[1:])
