"""SKY130 layers, the design rules our generators draw to, and the kit's parasitic data."""

import os
from pathlib import Path
from types import SimpleNamespace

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
    ("licon_diff_npc_space", 0.09, "licon.4"),
    ("diff_enclose_licon", 0.04, "licon.5a"),
    ("diff_enclose_licon_end", 0.06, "licon.5c"),
    ("tap_enclose_licon_end", 0.12, "licon.7"),
    ("poly_enclose_licon", 0.05, "licon.8"),
    ("poly_enclose_licon_end", 0.08, "licon.8a"),
    ("licon_gate_space", 0.055, "licon.11"),
    ("poly_licon_diff_space", 0.19, "licon.14"),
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
