"""Compare device width against one-bit-miss delay and search energy.

Run from the repository root, after make netlists:
    PYTHONPATH=. python3 benches/compare_width.py [RUN_FOLDER]
"""

import re
import sys
from pathlib import Path

from hadal_tiles import spice

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "tcam_cell.sch"
NETLIST = ROOT / "build" / "netlist" / "tcam_cell.spice"
RUN_FOLDER = ROOT / "build" / "compare_width"
COMPARE_DEVICES = ("XMCX", "XMCSLB", "XMCY", "XMCSL")
DRAWN_WIDTH = 0.84
DRAWN_LENGTH = 0.15
WIDTHS = (0.42, 0.6, 0.84, 1.26, 1.68)
FAULT_WIDTH = 0.42

SLOW = ("ss", 1.62, 100)
TYPICAL = ("tt", 1.8, 27)

# The NMOS precharge leaves the matchline near VDD - Vtn, with Vtn taken as
# 0.49 V at every corner as the cell bench does, and the sense trip sits
# 0.45 V below that, as in the architecture's delay budget.
VTN = 0.49
SWING = 0.45

# Word load besides its cells: 2 fF of matchline wire per cell, from the
# architecture's schematic study, and our own allowance of 3 fF for the sense
# stage input and the precharge device, neither of which is designed yet.
CELLS_PER_WORD = 16
ML_WIRE_PER_CELL = 2.0
SENSE_LOAD = 3.0

# A searchline column has 17 rows with 0.8 fF of wire each, from the same study.
ROWS = 17
SL_WIRE_PER_ROW = 0.8

# Per search, 15 of 16 words miss and discharge, and so does the replica word,
# which we count as 1.3 words. One line of each of the 17 columns rises.
DISCHARGED_WORDS = 15 + 1.3
COLUMNS = 17
BITS = 256

# The other stages of the architecture's delay budget at ss (865 ps less the
# 225 ps of the matchline) and the specification's limit
OTHER_STAGES_PS = 640
DELAY_LIMIT_PS = 1200

STACK_DECK = """one-bit-miss stack current
{header}.include {cells}
vvdd vdd 0 {{vdd}}
vml ml 0 {level:g}
vbl bl 0 {{vdd}}
vwl wl 0 0
vlow low 0 0
vslb slb 0 pwl(0 0 0.5n 0 0.55n {{vdd}})
x1 ml low slb wl bl bl bl bl vdd 0 {cell}
.ic v(x1.x) = {{vdd}} v(x1.xb) = 0 v(x1.y) = 0 v(x1.yb) = {{vdd}}
.control
tran 5p 1.5n 0 5p
let x_holds_one = v(x1.x) - v(x1.xb)
meas tran x_stored find x_holds_one at = 1.45n
meas tran current avg i(vml) from = 1n to = 1.45n
let stack_ua = -1e6 * current
print x_stored stack_ua
.endc
.end
"""

# Cell 1 stores a value, so one storage device is on. Cell 2 stores don't
# care, so both are off. Cell 3 holds its matchline and takes a searchline step.
LOAD_DECK = """matchline and searchline load of one cell
{header}.include {cells}
vvdd vdd 0 {{vdd}}
vbl bl 0 {{vdd}}
vwl wl 0 0
vlow low 0 0
vml_one ml_one 0 pwl(0 0 1n 0 1.1n {level:g})
vml_care ml_care 0 pwl(0 0 1n 0 1.1n {level:g})
vml_held ml_held 0 {level:g}
vsl sl 0 pwl(0 0 1n 0 1.05n {{vdd}})
x1 ml_one low low wl bl bl bl bl vdd 0 {cell}
x2 ml_care low low wl bl bl bl bl vdd 0 {cell}
x3 ml_held sl low wl bl bl bl bl vdd 0 {cell}
.ic v(x1.x) = {{vdd}} v(x1.xb) = 0 v(x1.y) = 0 v(x1.yb) = {{vdd}}
+ v(x2.x) = 0 v(x2.xb) = {{vdd}} v(x2.y) = 0 v(x2.yb) = {{vdd}}
+ v(x3.x) = {{vdd}} v(x3.xb) = 0 v(x3.y) = 0 v(x3.yb) = {{vdd}}
.control
tran 5p 3n 0 5p
let x_holds_one = v(x1.x) - v(x1.xb)
meas tran x_stored find x_holds_one at = 2.9n
meas tran q_one integ i(vml_one) from = 0.5n to = 3n
meas tran q_care integ i(vml_care) from = 0.5n to = 3n
meas tran q_sl integ i(vsl) from = 0.5n to = 3n
let ml_one_ff = -1e15 * q_one / {level:g}
let ml_care_ff = -1e15 * q_care / {level:g}
let sl_ff = -1e15 * q_sl / {vdd:g}
print x_stored ml_one_ff ml_care_ff sl_ff
.endc
.end
"""

# Every cell stores 1. Cell 0 is searched for 0 and misses through its X and
# SLB stack; the other fifteen are searched for 1 and match. The matchline
# starts at the precharge level and is left floating on its load.
WORD_DECK = """one-bit miss on a word of {count} cells
{header}.include {cells}
vvdd vdd 0 {{vdd}}
vbl bl 0 {{vdd}}
vwl wl 0 0
vlow low 0 0
vmiss miss 0 pwl(0 0 0.1n 0 0.15n {{vdd}})
vmatch match 0 pwl(0 0 0.1n 0 0.15n {{vdd}})
cload ml 0 {load:g}f
{instances}
.ic v(ml) = {level:g}
{initial}
.control
tran 2p 6n 0 2p
let x_holds_one = v(x0.x) - v(x0.xb)
meas tran x_stored find x_holds_one at = 5.9n
meas tran start when v(miss) = {half:g} rise = 1
meas tran trip when v(ml) = {trip:g} fall = 1
let trip_ps = 1e12 * (trip - start)
print x_stored trip_ps
.endc
.end
"""


class NoModel(Exception):
    """ngspice found no model bin for a device size."""


def sized(text, width, length, name):
    """The cell netlist with its four compare devices at one size, as a subcircuit of the given name."""
    lines, edited = text.split("\n"), []
    for number, line in enumerate(lines):
        if line.split(" ", 1)[0] in COMPARE_DEVICES:
            line, widths = re.subn(rf"\bW={DRAWN_WIDTH:g}(?=\s)", f"W={width:g}", line)
            line, lengths = re.subn(rf"\bL={DRAWN_LENGTH:g}(?=\s)", f"L={length:g}", line)
            if widths == lengths == 1:
                lines[number] = line
                edited.append(line.split(" ", 1)[0])
    if sorted(edited) != sorted(COMPARE_DEVICES):
        raise RuntimeError(f"only {edited} of the compare devices were found at W={DRAWN_WIDTH} L={DRAWN_LENGTH}")
    renamed, count = re.subn(r"^\.subckt tcam_cell ", f".subckt {name} ", "\n".join(lines), flags=re.M)
    if count != 1:
        raise RuntimeError("the netlist has no single .subckt tcam_cell line")
    return renamed


def write_cells(folder, width, length):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    source = NETLIST.read_text()
    path.write_text(sized(source, width, DRAWN_LENGTH, "cell") + "\n"
                    + sized(source, FAULT_WIDTH, length, "faulty_cell") + "\n")
    return path


def measure(deck, folder, names, vdd):
    """Figures of one run, with a missing model bin told apart from every other failure."""
    try:
        values = spice.measure(deck, folder, ["x_stored", *names])
    except spice.SpiceError as error:
        if "valid modelname" in str(error):
            raise NoModel(str(error)) from None
        raise
    if values["x_stored"] < vdd / 2:
        raise RuntimeError(f"the stored value is wrong or undecided in {folder}")
    return values


def stack_current(cells, cell, folder):
    process, vdd, temp = SLOW
    deck = STACK_DECK.format(header=spice.corner_header(process, vdd, temp), cells=cells, cell=cell,
                             level=vdd - VTN)
    return measure(deck, folder, ["stack_ua"], vdd)["stack_ua"]


def cell_load(cells, folder):
    process, vdd, temp = TYPICAL
    deck = LOAD_DECK.format(header=spice.corner_header(process, vdd, temp), cells=cells, cell="cell",
                            level=vdd - VTN, vdd=vdd)
    return measure(deck, folder, ["ml_one_ff", "ml_care_ff", "sl_ff"], vdd)


def word_trip(cells, first, folder):
    process, vdd, temp = SLOW
    names = [first] + ["cell"] * (CELLS_PER_WORD - 1)
    instances = "\n".join(f"x{index} ml {'low miss' if index == 0 else 'match low'} wl bl bl bl bl vdd 0 {name}"
                          for index, name in enumerate(names))
    initial = "\n".join(f".ic v(x{index}.x) = {{vdd}} v(x{index}.xb) = 0 v(x{index}.y) = 0 v(x{index}.yb) = {{vdd}}"
                        for index in range(CELLS_PER_WORD))
    load = CELLS_PER_WORD * ML_WIRE_PER_CELL + SENSE_LOAD
    deck = WORD_DECK.format(header=spice.corner_header(process, vdd, temp), cells=cells, count=CELLS_PER_WORD,
                            instances=instances, initial=initial, load=load, level=vdd - VTN, half=vdd / 2,
                            trip=vdd - VTN - SWING)
    return measure(deck, folder, ["trip_ps"], vdd)["trip_ps"]


def quartered_fault(width, folder):
    """Stack current of the fault as the architecture names it, or None where the kit has no model."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text(sized(NETLIST.read_text(), width / 4, 2 * DRAWN_LENGTH, "cell") + "\n")
    try:
        return stack_current(cells, "cell", folder)
    except NoModel:
        if width / 4 >= FAULT_WIDTH:
            raise
        return None


def study(width, folder):
    _, vdd_typical, _ = TYPICAL
    fault_length = round(8 * DRAWN_LENGTH * FAULT_WIDTH / width, 3)
    cells = write_cells(folder, width, fault_length)

    # Cell figures
    current = stack_current(cells, "cell", folder / "stack")
    load = cell_load(cells, folder / "load")

    # Word and column
    word_ff = CELLS_PER_WORD * load["ml_one_ff"] + CELLS_PER_WORD * ML_WIRE_PER_CELL + SENSE_LOAD
    column_ff = ROWS * (load["sl_ff"] + SL_WIRE_PER_ROW)
    estimate_ps = 1000 * word_ff * SWING / current
    trip_ps = word_trip(cells, "cell", folder / "word")

    # Energy per search at tt, per bit
    matchline_fj = DISCHARGED_WORDS * word_ff * (vdd_typical - VTN) * vdd_typical / BITS
    searchline_fj = COLUMNS * column_ff * vdd_typical ** 2 / BITS

    # Fault at the kit's smallest width and one eighth of the drawn W/L
    fault_ua = stack_current(cells, "faulty_cell", folder / "fault_stack")
    fault_trip_ps = word_trip(cells, "faulty_cell", folder / "fault_word")
    quarter_ua = quartered_fault(width, folder / "quartered")

    return {
        "width": width, "stack_ua": current, "cell_one_ff": load["ml_one_ff"], "cell_care_ff": load["ml_care_ff"],
        "word_ff": word_ff, "estimate_ps": estimate_ps, "trip_ps": trip_ps, "delay_ps": OTHER_STAGES_PS + trip_ps,
        "cell_sl_ff": load["sl_ff"], "column_ff": column_ff, "matchline_fj": matchline_fj,
        "searchline_fj": searchline_fj, "array_fj": matchline_fj + searchline_fj,
        "fault_length": fault_length, "fault_ua": fault_ua, "fault_trip_ps": fault_trip_ps,
        "fault_delay_ps": OTHER_STAGES_PS + fault_trip_ps, "quarter_ua": quarter_ua,
    }


COLUMNS_PRINTED = [
    ("width", "W um", "{:.2f}"),
    ("stack_ua", "stack uA ss", "{:.1f}"),
    ("cell_one_ff", "ML fF value", "{:.2f}"),
    ("cell_care_ff", "ML fF dc", "{:.2f}"),
    ("word_ff", "word fF", "{:.1f}"),
    ("estimate_ps", "C*V/I ps", "{:.0f}"),
    ("trip_ps", "trip ps ss", "{:.0f}"),
    ("delay_ps", "path ps", "{:.0f}"),
    ("cell_sl_ff", "SL fF/cell", "{:.2f}"),
    ("column_ff", "column fF", "{:.1f}"),
    ("matchline_fj", "ML fJ/bit", "{:.1f}"),
    ("searchline_fj", "SL fJ/bit", "{:.1f}"),
    ("array_fj", "ML+SL fJ/bit", "{:.1f}"),
    ("fault_length", "fault L um", "{:.2f}"),
    ("fault_ua", "fault uA", "{:.1f}"),
    ("fault_trip_ps", "fault trip ps", "{:.0f}"),
    ("fault_delay_ps", "fault path ps", "{:.0f}"),
    ("quarter_ua", "W/4 2L uA", "{:.1f}"),
]


def main(arguments):
    if not NETLIST.is_file() or NETLIST.stat().st_mtime < SCHEMATIC.stat().st_mtime:
        raise SystemExit(f"{NETLIST} is missing or older than its schematic; make netlists writes it")
    folder = Path(arguments[0]) if arguments else RUN_FOLDER
    rows = [study(width, folder / f"w{width:g}") for width in WIDTHS]

    print("  ".join(f"{title:>13}" for _, title, _ in COLUMNS_PRINTED))
    for row in rows:
        cells = ["no model" if row[key] is None else form.format(row[key]) for key, _, form in COLUMNS_PRINTED]
        print("  ".join(f"{cell:>13}" for cell in cells))

    # The fault must push the path past the limit at every width
    short = [row["width"] for row in rows if row["fault_delay_ps"] <= DELAY_LIMIT_PS]
    if short:
        raise SystemExit(f"the planted fault stays inside {DELAY_LIMIT_PS} ps at W = {short} um")


if __name__ == "__main__":
    main(sys.argv[1:])
