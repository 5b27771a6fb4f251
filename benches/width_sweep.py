"""Run the search bench on the whole-array schematic at several compare widths.

    python3 benches/width_sweep.py [--widths 0.6 0.84 1.26] [--corners ss tt] [--set CELL:DEVICE[:PARAMETER]=VALUE ...]
                                   [--label NAME] [--jobs 4] [--collect]

Each width and corner gets a folder of its own under build/width_sweep, holding
a copy of the project's schematics, benches and sign-off files with the four
compare devices of every cell copy, and the replica load's stacks, at that
width. make writes its netlists and sign-off simulates the search bench there.
The figures go to build/width_sweep/NAME.csv and are printed as a table. With
--collect the script reads the logs of an earlier run again and simulates nothing.
"""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hadal_tiles import spice

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "width_sweep"
COPIED = ("Makefile", "xschem", "benches", "signoff")

# Every device whose width is the compare width, by cell
STACKS = ("MCX", "MCSLB", "MCY", "MCSL")
COMPARE_DEVICES = {"tcam_cell": STACKS, "dummy_cell": STACKS, "replica_cell": STACKS,
                   "replica_load": ("MLT", "MLB")}

FIGURES = ("delay_ns", "cycle_ns", "energy_fj", "energy_matchlines_fj", "energy_searchlines_fj",
           "energy_sense_fj", "energy_control_fj", "match_margin_mv", "miss_margin_mv", "match_errors",
           "short_clock_errors", "strobe_ps", "stage_enable_ps", "stage_searchline_ps", "stage_matchline_ps",
           "stage_sense_ps", "stage_latch_ps", "stage_output_ps", "evaluate_ps", "release_ps", "restore_ps")

# The sign-off simulation of one corner of the search bench takes about 12 minutes.
SIMULATION_SECONDS = 3600

# Each simulation takes 4.3 GB, so no more than one job for each 4.5 GB of free memory.
JOBS = 4


class SweepError(RuntimeError):
    """A variant that could not be written, built or simulated."""


def resized(text, device, value, parameter="W"):
    """An xschem schematic with one parameter of one named device set. A parameter
    other than W that the instance does not give yet is added after its W."""
    block = re.search(rf"\{{name={re.escape(device)}\n.*?\}}", text, re.S)
    if not block or len(re.findall(rf"\{{name={re.escape(device)}\n", text)) != 1:
        raise SweepError(f"the schematic has no single device named {device}")
    body = block[0]
    line = re.compile(rf"^{parameter}=[^\n]*$", re.M)
    if line.search(body):
        body = line.sub(f"{parameter}={value:g}", body)
    elif re.search(r"^W=[^\n]*$", body, re.M):
        body = re.sub(r"^(W=[^\n]*)$", rf"\g<1>\n{parameter}={value:g}", body, count=1, flags=re.M)
    else:
        raise SweepError(f"{device} has no W to add {parameter} after")
    return text[:block.start()] + body + text[block.end():]


def overrides(compare_width, extra):
    """(cell, device, parameter, value) for the compare devices at one width, then the extra settings."""
    sizes = [(cell, device, "W", compare_width) for cell, devices in COMPARE_DEVICES.items() for device in devices]
    return sizes + list(extra)


def setting(text):
    """One --set argument, CELL:DEVICE=W or CELL:DEVICE:PARAMETER=VALUE."""
    match = re.fullmatch(r"(\w+):(\w+)(?::(\w+))?=([0-9.]+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not CELL:DEVICE=W or CELL:DEVICE:PARAMETER=VALUE")
    return match[1], match[2], match[3] or "W", float(match[4])


def variant(folder, sizes):
    """A copy of the project's sources in folder, with the given device widths."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in COPIED:
        source = ROOT / name
        (shutil.copytree if source.is_dir() else shutil.copy)(source, folder / name)
    for cell in sorted({size[0] for size in sizes}):
        schematic = folder / "xschem" / f"{cell}.sch"
        if not schematic.is_file():
            raise SweepError(f"no schematic for {cell}")
        text = schematic.read_text()
        for _, device, parameter, value in (size for size in sizes if size[0] == cell):
            text = resized(text, device, value, parameter)
        schematic.write_text(text)


def run_log(folder):
    logs = sorted((folder / "build" / "signoff").glob("tcam16x16.sim.search/spec/search/*/run.log"))
    if len(logs) != 1:
        raise SweepError(f"{folder}: sign-off left {len(logs)} search logs, not one")
    return logs[0]


def read_figures(text, names=FIGURES):
    """The sweep's figures from a search bench log. A stage that was not timed reads as None."""
    found = spice.figures(text)
    missing = [name for name in names if name not in found and not name.startswith("stage_")]
    if missing:
        raise SweepError(f"the search bench printed no {', '.join(missing)}")
    return {name: found.get(name) for name in names}


def simulate(folder, corner):
    environment = dict(os.environ, PYTHON=sys.executable)
    for command in (["make", "--no-print-directory", "netlists", "benches", f"PYTHON={sys.executable}"],
                    ["signoff", "sim", "signoff/tcam16x16.toml", "search", "--schematic", "--corner", corner]):
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=SIMULATION_SECONDS)
        (folder / f"{command[0]}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise SweepError(f"{folder}: {' '.join(command)} exited with {done.returncode}")
    return read_figures(run_log(folder).read_text())


def attempt(folder, corner):
    """The figures of one case, or the reason it has none."""
    try:
        return simulate(folder, corner), ""
    except (SweepError, spice.SpiceError, subprocess.TimeoutExpired) as error:
        return None, str(error)


def collected(folder):
    """The figures of a case simulated before, or the reason it has none."""
    try:
        return read_figures(run_log(folder).read_text()), ""
    except (SweepError, spice.SpiceError, OSError) as error:
        return None, str(error)


def sweep(widths, corners, extra, label, jobs, collect=False):
    """Each case's figures and failure, by (width, corner)."""
    cases = [(width, corner) for width in widths for corner in corners]
    folders = {case: OUTPUT / label / f"{case[0]:g}_{case[1]}" for case in cases}
    if collect:
        return {case: collected(folders[case]) for case in cases}
    for case in cases:
        variant(folders[case], overrides(case[0], extra))
    with ThreadPoolExecutor(jobs) as pool:
        return dict(zip(cases, pool.map(lambda case: attempt(folders[case], case[1]), cases)))


def write_table(results, path):
    """Rows of this sweep replace those of the same width and corner in the table at path."""
    rows = {}
    if path.is_file():
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                rows[row["width_um"], row["corner"]] = row
    for (width, corner), (values, failure) in results.items():
        row = {"width_um": f"{width:g}", "corner": corner, "failure": failure}
        for name in FIGURES:
            value = values.get(name) if values else None
            row[name] = "" if value is None else f"{value:.6g}"
        rows[row["width_um"], corner] = row
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, ["width_um", "corner", *FIGURES, "failure"])
        writer.writeheader()
        for key in sorted(rows, key=lambda key: (float(key[0]), key[1])):
            writer.writerow(rows[key])


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--widths", type=float, nargs="+", default=[0.6, 0.84, 1.26])
    parser.add_argument("--corners", nargs="+", default=["ss", "tt"])
    parser.add_argument("--set", type=setting, action="append", default=[], dest="extra")
    parser.add_argument("--label", default="widths")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--collect", action="store_true", help="read the logs of an earlier run, simulate nothing")
    options = parser.parse_args(arguments)

    results = sweep(options.widths, options.corners, options.extra, options.label, options.jobs, options.collect)
    path = OUTPUT / f"{options.label}.csv"
    write_table(results, path)
    print(path.read_text(), end="")
    failed = [f"{width:g} um at {corner}: {failure}" for (width, corner), (_, failure) in results.items() if failure]
    if failed:
        sys.exit("width_sweep: " + "; ".join(failed))


if __name__ == "__main__":
    main(sys.argv[1:])
