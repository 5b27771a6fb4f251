"""Batch ngspice runs in a folder of their own, and the figures that they print."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .technology import KIT, kit_path

# Without the first two, ngspice spends minutes expanding the kit's subcircuits,
# and CI runs with an empty HOME, so every run writes them itself.
SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")

# A generous backstop. Our decks bound their work by a fixed step count.
TIMEOUT_SECONDS = 600

_ERROR = re.compile(
    r"^\s*(error|fatal)\b|\berror:|timestep too small|simulation\(s\) aborted|interrupted due to error"
    r"|could not find a valid modelname|no such vector|unable to open|unknown subckt|unknown model"
    r"|too (few|many) parameters|is not a valid .* line|undefined parameter|warning from checkvalid"
    r"|ic on non-existent node|\bfailed!",
    re.I | re.M,
)
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
_WINDOW = re.compile(rf"(\s+\w+\s*=\s*{_NUMBER})*\s*")


class SpiceError(RuntimeError):
    """An ngspice run that failed, timed out, or printed a figure we cannot read."""


def model_library(kit=KIT):
    """The kit's combined model library, whose sections are tt, ss, ff, sf and fs."""
    path = kit_path(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"the model library {path} is missing")
    return path


def corner_header(process, vdd, temp, kit=KIT):
    """Deck lines that load one process corner and set the supply parameter vdd and the temperature."""
    return f".lib {model_library(kit)} {process}\n.temp {temp:g}\n.param vdd={vdd:g}\n"


def run(deck, folder, timeout=TIMEOUT_SECONDS):
    """Run a deck in batch in its own folder and return what ngspice printed."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "deck.sp").write_text(deck)

    # stderr goes to a pipe of its own, so that no message lands inside a printed number.
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s in {folder}") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)

    found = [line.strip() for line in (done.stdout + "\n" + done.stderr).splitlines() if _ERROR.search(line)]
    if found:
        raise SpiceError(f"ngspice failed in {folder}: {'; '.join(found[:3])}")
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with code {done.returncode} in {folder}")
    return done.stdout


def figures(text):
    """Every 'name = value' line of a log, as {name in lower case: value}."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        name, rest = match[1].lower(), match[2]
        value = re.match(rf"\s*({_NUMBER})(?=\s|$)", rest)
        if not value or not _WINDOW.fullmatch(rest[value.end():]) or not math.isfinite(float(value[1])):
            raise SpiceError(f"cannot read the figure in {line.strip()!r}")
        found[name] = float(value[1])
    return found


def measure(deck, folder, names, timeout=TIMEOUT_SECONDS):
    """Run a deck and return the figures of the given names, each of which it must print."""
    values = figures(run(deck, folder, timeout))
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise SpiceError(f"ngspice printed no value for {', '.join(missing)} in {folder}")
    return {name: values[name.lower()] for name in names}


def resized(text, devices, **values):
    """A netlist with parameters of the named device lines set, such as W=0.42, each found exactly once."""
    for device in devices:
        for key, value in values.items():
            pattern = rf"(^{re.escape(device)} .*?\b{key}=)\S+"
            text, count = re.subn(pattern, rf"\g<1>{value}", text, flags=re.M)
            if count != 1:
                raise SpiceError(f"the netlist has {count} lines of {device} with {key}=, not one")
    return text


def folded(words, width=100):
    """Words joined into netlist lines of about width characters, continued with '+'."""
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += (" " if line else "") + word
    return "\n".join(lines + [line])
