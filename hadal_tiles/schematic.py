"""Device sizes read from the leaf cells' schematic netlists, which both the layout generators and the benches follow."""

import re
from dataclasses import dataclass
from pathlib import Path

from hadal_tiles.layout import LayoutError


@dataclass(frozen=True)
class Size:
    """One schematic device: total width, length, fingers and the count of parallel copies (m)."""
    width: float
    length: float
    fingers: int = 1
    copies: int = 1


def device_sizes(netlist, subckt, required=()):
    """Sizes of the devices of one subcircuit, by device name without the leading X (XMPRE gives MPRE)."""
    path = Path(netlist)
    if not path.is_file():
        raise LayoutError(f"schematic netlist {path} is missing; run make netlists first")
    text = path.read_text().replace("\n+", " ")
    body = re.search(rf"^\.subckt\s+{re.escape(subckt)}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise LayoutError(f"{path} has no {subckt} subcircuit")
    sizes = {}
    for line in body.group(1).splitlines()[1:]:
        fields = line.split()
        if not fields or fields[0][0] not in "xXmM":
            continue
        name = fields[0].upper()
        name = name[1:] if name.startswith("XM") else name
        values = dict(re.findall(r"(\w+)\s*=\s*([^\s]+)", line))
        try:
            width, length = float(values["W"]), float(values["L"])
            fingers = int(float(values.get("nf", 1)))
            copies = int(float(values.get("m", 1)))
        except (KeyError, ValueError) as error:
            raise LayoutError(f"{path}: cannot read W, L, nf and m of {fields[0]}: {line.strip()}") from error
        sizes[name] = Size(width, length, fingers, copies)
    missing = [name for name in required if name not in sizes]
    if missing:
        raise LayoutError(f"{path}: {subckt} lacks devices {', '.join(missing)}")
    return sizes
