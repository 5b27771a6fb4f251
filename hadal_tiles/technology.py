"""SKY130 layers, the design rules our generators draw to, and the kit's parasitic data."""

import math
import os
from dataclasses import dataclass
from pathlib import Path
from types import MappingProxyType, SimpleNamespace
from typing import Mapping, NamedTuple

KIT = "sky130A"

# GDS layer and datatype of each drawing layer
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "boundary": (235, 4),
}

# Text layers for port labels and pin shapes on each metal
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# The metal stack, bottom up, with the cut that joins each layer to the next
METALS = ["li1", "met1", "met2", "met3", "met4"]
CUTS = {"li1": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

# Our name, value in um (um2 for areas), kit rule name.
_RULE_TABLE = [
    ("nwell_width", 0.84, "nwell.1"),
    ("nwell_space", 1.27, "nwell.2a"),
    ("diff_width", 0.15, "difftap.1"),
    ("gate_width_min", 0.42, "difftap.2"),
    ("diff_space", 0.27, "difftap.3"),
    ("nwell_enclose_pdiff", 0.18, "difftap.8"),
    ("nwell_space_ndiff", 0.34, "difftap.9"),
    ("nwell_enclose_ntap", 0.18, "difftap.10"),
    ("nwell_space_ptap", 0.13, "difftap.11"),
    ("poly_width", 0.15, "poly.1a"),
    ("poly_space", 0.21, "poly.2"),
    ("poly_diff_space", 0.075, "poly.4"),
    ("poly_tap_space", 0.055, "poly.5"),
    ("diff_past_gate", 0.25, "poly.7"),
    ("poly_past_diff", 0.13, "poly.8"),
    ("licon_size", 0.17, "licon.1"),
    ("licon_space", 0.17, "licon.2"),
    ("licon_diff_npc_space", 0.09, "licon.13"),
    ("diff_enclose_licon", 0.04, "licon.5a"),
    ("diff_enclose_licon_end", 0.06, "licon.5c"),
    ("tap_enclose_licon_end", 0.12, "licon.7"),
    ("poly_enclose_licon", 0.05, "licon.8"),
    ("poly_enclose_licon_end", 0.08, "licon.8a"),
    ("licon_gate_space", 0.055, "licon.11"),
    ("poly_licon_diff_space", 0.19, "licon.14"),
    ("poly_licon_pdiff_space", 0.235, "licon.9"),
    ("npc_enclose_poly_licon", 0.1, "licon.15"),
    ("npc_width", 0.27, "npc.1"),
    ("npc_space", 0.27, "npc.2"),
    ("implant_width", 0.38, "nsd.1"),
    ("implant_space", 0.38, "nsd.2"),
    ("implant_enclose_diff", 0.125, "nsd.5a"),
    ("implant_space_opposite_diff", 0.13, "nsd.7"),
    ("li_width", 0.17, "li.1"),
    ("li_space", 0.17, "li.3"),
    ("li_enclose_licon_end", 0.08, "li.5"),
    ("li_min_area", 0.0561, "li.6"),
    ("mcon_size", 0.17, "ct.1"),
    ("mcon_space", 0.19, "ct.2"),
    ("met1_width", 0.14, "m1.1"),
    ("met1_space", 0.14, "m1.2"),
    ("met1_enclose_mcon", 0.03, "m1.4"),
    ("met1_enclose_mcon_end", 0.06, "m1.5"),
    ("met1_min_area", 0.083, "m1.6"),
    ("via_size", 0.15, "via.1a"),
    ("via_space", 0.17, "via.2"),
    ("met1_enclose_via", 0.055, "via.4a"),
    ("met1_enclose_via_end", 0.085, "via.5a"),
    ("met2_width", 0.14, "m2.1"),
    ("met2_space", 0.14, "m2.2"),
    ("met2_enclose_via", 0.055, "m2.4"),
    ("met2_enclose_via_end", 0.085, "m2.5"),
    ("met2_min_area", 0.0676, "m2.6"),
    ("via2_size", 0.2, "via2.1a"),
    ("via2_space", 0.2, "via2.2"),
    ("met2_enclose_via2", 0.04, "via2.4"),
    ("met2_enclose_via2_end", 0.085, "via2.5"),
    ("met3_width", 0.3, "m3.1"),
    ("met3_space", 0.3, "m3.2"),
    ("met3_enclose_via2", 0.065, "m3.4"),
    ("met3_min_area", 0.24, "m3.6"),
    ("via3_size", 0.2, "via3.1"),
    ("via3_space", 0.2, "via3.2"),
    ("met3_enclose_via3", 0.06, "via3.4"),
    ("met3_enclose_via3_end", 0.09, "via3.5"),
    ("met4_width", 0.3, "m4.1"),
    ("met4_space", 0.3, "m4.2"),
    ("met4_enclose_via3", 0.065, "m4.3"),
    ("met4_min_area", 0.24, "m4.4a"),
]

RULE = SimpleNamespace(**{name: value for name, value, _ in _RULE_TABLE})
KIT_RULE = {name: kit_name for name, _, kit_name in _RULE_TABLE}

# Cut sizes, spacings and enclosures by cut layer, for the via primitive.
# Each entry: cut size, cut space, (bottom enclosure, bottom end enclosure), (top enclosure, top end enclosure).
CUT_RULES = {
    "mcon": (RULE.mcon_size, RULE.mcon_space, (0.0, 0.0), (RULE.met1_enclose_mcon, RULE.met1_enclose_mcon_end)),
    "via": (RULE.via_size, RULE.via_space, (RULE.met1_enclose_via, RULE.met1_enclose_via_end),
            (RULE.met2_enclose_via, RULE.met2_enclose_via_end)),
    "via2": (RULE.via2_size, RULE.via2_space, (RULE.met2_enclose_via2, RULE.met2_enclose_via2_end),
             (RULE.met3_enclose_via2, RULE.met3_enclose_via2)),
    "via3": (RULE.via3_size, RULE.via3_space, (RULE.met3_enclose_via3, RULE.met3_enclose_via3_end),
             (RULE.met4_enclose_via3, RULE.met4_enclose_via3)),
}

METAL_RULES = {
    "li1": (RULE.li_width, RULE.li_space, RULE.li_min_area),
    "met1": (RULE.met1_width, RULE.met1_space, RULE.met1_min_area),
    "met2": (RULE.met2_width, RULE.met2_space, RULE.met2_min_area),
    "met3": (RULE.met3_width, RULE.met3_space, RULE.met3_min_area),
    "met4": (RULE.met4_width, RULE.met4_space, RULE.met4_min_area),
}

GRID = 0.005


def snap(value):
    """Round a length in um to the kit's 5 nm manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    return Path(root)


def kit_path(kit=KIT):
    path = pdk_root() / kit
    if not path.is_dir():
        raise RuntimeError(f"process kit {kit!r} is not installed under {pdk_root()}")
    return path


class TechFileError(RuntimeError):
    """The kit's Magic technology file is missing, or its extract section is not what we read."""


class Sidewall(NamedTuple):
    """Coupling between facing edges of one layer.

    Magic takes the coupling per um of facing length as coefficient / (spacing + offset),
    with the coefficient in aF and the spacing and offset in um.
    """

    coefficient: float
    offset: float


@dataclass(frozen=True)
class Parasitics:
    """Parasitic data of one kit, read from the extract section of its Magic technology file.

    | field | key | unit |
    | --- | --- | --- |
    | sheet_resistance | poly, ndiff, pdiff, li1, met1 to met4 | ohm/sq |
    | contact_resistance | licon_poly, licon_ndiff, licon_pdiff, mcon, via, via2, via3 | ohm per cut |
    | area_cap | poly, li1, met1 to met4 | aF/um2 to substrate |
    | perimeter_cap | poly, li1, met1 to met4 | aF/um of edge to substrate |
    | sidewall_cap | poly, li1, met1 to met4 | Sidewall |
    | overlap_cap | (upper, lower) | aF/um2 |
    | fringe_cap | (edge layer, layer it reaches) | aF/um of edge |

    The lower layers of overlap_cap and fringe_cap include diff, which stands for either
    diffusion. Overlap and fringe onto the wells are left out, because the file gives them
    the same values as area_cap and perimeter_cap.
    """

    kit: str
    style: str
    sheet_resistance: Mapping[str, float]
    contact_resistance: Mapping[str, float]
    area_cap: Mapping[str, float]
    perimeter_cap: Mapping[str, float]
    sidewall_cap: Mapping[str, Sidewall]
    overlap_cap: Mapping[tuple[str, str], float]
    fringe_cap: Mapping[tuple[str, str], float]


# Magic type lists behind our layer names
_RESIST_LAYERS = {
    ("allpolynonres", "active"): "poly",
    ("*ndiff,nsd", "active"): "ndiff",
    ("*pdiff,*psd", "active"): "pdiff",
    ("allli", "locali"): "li1",
    ("allm1", "metal1"): "met1",
    ("allm2", "metal2"): "met2",
    ("allm3", "metal3"): "met3",
    ("allm4", "metal4"): "met4",
}
_CONTACT_TYPES = {
    "licon_poly": "pc",
    "licon_ndiff": "ndc",
    "licon_pdiff": "pdc",
    "mcon": "mcon",
    "via": "m2c",
    "via2": "m3c",
    "via3": "via3",
}
_CAP_LAYERS = {
    ("allactivenonfet", "active"): "diff",
    ("allactive", "active"): "diff",
    ("*poly", "active"): "poly",
    ("allpolynonres", "active"): "poly",
    ("allli", "locali"): "li1",
    ("allm1", "metal1"): "met1",
    ("allm2", "metal2"): "met2",
    ("allm3", "metal3"): "met3",
    ("allm4", "metal4"): "met4",
}
_CAP_PLANES = {plane for _, plane in _CAP_LAYERS}

# Capacitance forms that name no planes; we read only the default* forms
_UNREAD_CAP_KEYWORDS = {"areacap", "perimc", "sidewall", "overlap", "sideoverlap"}

_CONDUCTORS = ["poly"] + METALS
_STACK = ["diff", "poly"] + METALS


def _required_keys():
    overlaps = [(upper, lower) for i, upper in enumerate(_STACK) if upper in METALS for lower in _STACK[:i]]
    upward_fringes = [(lower, upper) for upper, lower in overlaps if lower != "diff"]
    return {
        "sheet_resistance": _CONDUCTORS + ["ndiff", "pdiff"],
        "contact_resistance": list(_CONTACT_TYPES),
        "area_cap": _CONDUCTORS,
        "perimeter_cap": _CONDUCTORS,
        "sidewall_cap": _CONDUCTORS,
        "overlap_cap": overlaps,
        "fringe_cap": overlaps + upward_fringes,
    }


def magic_tech_file(kit=KIT):
    path = kit_path(kit) / "libs.tech" / "magic" / f"{kit}.tech"
    if not path.is_file():
        raise TechFileError(f"{path}: the kit's Magic technology file is missing")
    return path


def parasitics(kit=KIT):
    """Read resistances and capacitances of our layers from the kit's Magic technology file.

    We read the first style of the extract section and, of that style's variants, the first,
    which is what Magic loads by default. For sky130A that is ngspice(), the typical corner.
    """
    path = magic_tech_file(kit)
    section_line, lines = _extract_section(path)
    return _read_style(kit, path, section_line, lines)


def _tech_lines(path):
    """Return (line number, fields) for each statement, with continued lines joined."""
    statements = []
    pending = ""
    start = 0
    for number, text in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not pending:
            if text.lstrip().startswith("#"):
                continue
            start = number
        text = text.rstrip()
        if text.endswith("\\"):
            pending += text[:-1] + " "
            continue
        fields = (pending + text).split()
        pending = ""
        if fields:
            statements.append((start, fields))
    return statements


def _extract_section(path):
    statements = _tech_lines(path)
    for first, (number, fields) in enumerate(statements):
        if fields == ["extract"]:
            break
    else:
        raise TechFileError(f"{path}: the file has no extract section")

    for last in range(first + 1, len(statements)):
        if statements[last][1] == ["end"]:
            return number, statements[first + 1:last]
    raise TechFileError(f"{path}:{number}: the extract section has no end")


def _value(token, where, what):
    try:
        value = float(token)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise TechFileError(f"{where}: {what} value {token!r} is not a number")
    return value


def _cap_layer(types, plane, where):
    if plane not in _CAP_PLANES:
        return None
    layer = _CAP_LAYERS.get((types, plane))
    if layer is None:
        raise TechFileError(f"{where}: {types} on plane {plane} is none of our layers, so we cannot place its value")
    return layer


def _store(table, key, value, where, what):
    if key in table:
        raise TechFileError(f"{where}: a second {what} for {key} in the same style")
    table[key] = value


# Magic's argument counts, keyword included
_FIELD_COUNTS = {
    "units": (2, 2),
    "resist": (3, 4),
    "contact": (3, 6),
    "defaultareacap": (4, 6),
    "defaultperimeter": (4, 6),
    "defaultsidewall": (4, 5),
    "defaultoverlap": (6, 6),
    "defaultsideoverlap": (6, 6),
    "variants": (2, 2),
}


def _read_style(kit, path, section_line, statements):
    if not statements or statements[0][1][0] != "style":
        raise TechFileError(f"{path}:{section_line}: the extract section does not begin with a style")

    style_line, fields = statements[0]
    if len(fields) == 2:
        variant = ""
    elif len(fields) == 4 and fields[2].startswith("variant"):
        variant = fields[3].split(",")[0].strip()
    else:
        raise TechFileError(f"{path}:{style_line}: cannot read the style line {' '.join(fields)!r}")
    style = fields[1] + variant

    tables = {name: {} for name in _required_keys()}
    units = None
    reading = True
    for number, fields in statements[1:]:
        keyword = fields[0]
        where = f"{path}:{number}"
        if keyword == "style":
            break

        low, high = _FIELD_COUNTS.get(keyword, (1, len(fields)))
        if not low <= len(fields) <= high:
            raise TechFileError(f"{where}: {keyword} line has {len(fields)} fields, Magic takes {low} to {high}")

        # Lines after a variants line apply only to the variants it names
        if keyword == "variants":
            names = [name.strip() for name in fields[1].split(",")]
            reading = "*" in names or variant in names
            continue
        if not reading:
            continue

        if keyword == "units":
            units = fields[1]

        elif keyword == "resist":
            # Types that are not electrical nodes carry None
            if fields[2] == "None":
                continue
            ohms = _value(fields[2], where, "resist") / 1000
            types, _, plane = fields[1].rpartition("/")
            layer = _RESIST_LAYERS.get((types.strip("()"), plane))
            if layer:
                _store(tables["sheet_resistance"], layer, ohms, where, "sheet resistance")

        elif keyword == "contact":
            ohms = _value(fields[-1], where, "contact") / 1000
            types = fields[1].split(",")
            for key, magic_type in _CONTACT_TYPES.items():
                if magic_type in types:
                    _store(tables["contact_resistance"], key, ohms, where, "contact resistance")

        elif keyword in ("defaultareacap", "defaultperimeter"):
            capacitance = _value(fields[-1], where, keyword)
            layer = _cap_layer(fields[1], fields[2], where)
            if layer:
                table = "area_cap" if keyword == "defaultareacap" else "perimeter_cap"
                _store(tables[table], layer, capacitance, where, keyword)

        elif keyword == "defaultsidewall":
            coefficient = _value(fields[3], where, keyword)
            offset = _value(fields[4], where, "sidewall offset") if len(fields) == 5 else 0.0
            layer = _cap_layer(fields[1], fields[2], where)
            if layer:
                _store(tables["sidewall_cap"], layer, Sidewall(coefficient, offset), where, keyword)

        elif keyword in ("defaultoverlap", "defaultsideoverlap"):
            capacitance = _value(fields[5], where, keyword)
            layer = _cap_layer(fields[1], fields[2], where)
            other = _cap_layer(fields[3], fields[4], where)
            if layer and other:
                table = "overlap_cap" if keyword == "defaultoverlap" else "fringe_cap"
                _store(tables[table], (layer, other), capacitance, where, keyword)

        elif keyword in _UNREAD_CAP_KEYWORDS:
            raise TechFileError(f"{where}: we read only the default* capacitance lines, not {keyword}")

    # Capacitances are per um only when the style says so
    if units != "microns":
        raise TechFileError(f"{path}:{style_line}: extract style {style} does not state 'units microns'")

    for name, keys in _required_keys().items():
        missing = [key for key in keys if key not in tables[name]]
        if missing:
            raise TechFileError(f"{path}:{style_line}: extract style {style} gives no {name} for {missing}")

    return Parasitics(kit=kit, style=style, **{name: MappingProxyType(table) for name, table in tables.items()})
