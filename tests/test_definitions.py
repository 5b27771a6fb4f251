from pathlib import Path

import pytest

from hadal_tiles import definitions, spice

EXTRACTED = """* leaf extracted by Magic
.subckt leaf A B
R0 A n1 2k
R1 n1 B 2k
C0 n1 0 1f
.ends
"""

SCHEMATIC = """.subckt leaf A B
R0 A B 1k
.ends
"""

TOP = """.subckt top A B
xleaf A B leaf
.ends
"""


# Reading definitions

def test_definitions_in_the_order_written():
    found = definitions.definitions(SCHEMATIC + TOP + EXTRACTED)
    assert [name for name, _ in found] == ["leaf", "top", "leaf"]


@pytest.mark.parametrize("cells, first", [(EXTRACTED + SCHEMATIC, EXTRACTED), (SCHEMATIC + EXTRACTED, SCHEMATIC)])
def test_first_definition_is_kept_in_either_order(cells, first):
    assert definitions.first_definitions(cells)["leaf"] == definitions.definitions(first)[0][1]


@pytest.mark.parametrize("garbled", [
    ".subckt leaf A B\nR0 A B 1k\n",
    "R0 A B 1k\n.ends\n",
    ".subckt leaf A B\n.subckt inner A\n.ends\n.ends\n",
])
def test_garbled_netlist_fails(garbled):
    with pytest.raises(definitions.DefinitionError):
        definitions.definitions(garbled)


# A bench's cells against the extraction

@pytest.fixture
def extracted():
    return {"leaf": definitions.definitions(EXTRACTED)[0][1]}


def test_extraction_first_has_no_problem(extracted):
    assert definitions.problems(EXTRACTED + SCHEMATIC + TOP, extracted) == []


def test_schematic_first_is_a_problem(extracted):
    assert definitions.problems(SCHEMATIC + TOP + EXTRACTED, extracted) == [
        "leaf is simulated from another definition than its extraction"]


def test_cell_defined_nowhere_is_a_problem(extracted):
    assert definitions.problems(TOP, extracted) == ["leaf is not defined"]


def test_names_are_read_without_case(extracted):
    assert definitions.problems(EXTRACTED + SCHEMATIC, {"LEAF": extracted["leaf"]}) == []


# ngspice keeps the first of two definitions, which the mechanism rests on

@pytest.mark.parametrize("first, second, ohms", [(EXTRACTED, SCHEMATIC, 4000), (SCHEMATIC, EXTRACTED, 1000)])
def test_ngspice_simulates_the_first_definition(tmp_path, first, second, ohms):
    deck = "\n".join(["two definitions of leaf", first, second, "vin a 0 1", "xleaf a 0 leaf",
                      ".control", "op", "let ohms = -1 / i(vin)", "print ohms", ".endc", ".end"]) + "\n"
    assert spice.measure(deck, tmp_path, ["ohms"])["ohms"] == pytest.approx(ohms, rel=1e-6)


# The files of a sign-off run

CONFIG = """[[cell]]
name = "leaf"
[[cell]]
name = "other"
[[cell]]
name = "top"
layout = ""
"""

OTHER = """.subckt other A
R0 A 0 1k
.ends
"""


def sign_off_run(folder, order):
    (folder / "signoff.toml").write_text(CONFIG)
    (folder / "out" / "netlists").mkdir(parents=True)
    (folder / "out" / "netlists" / "leaf.spice").write_text(EXTRACTED)
    (folder / "out" / "netlists" / "other.spice").write_text(OTHER)
    for corner, text in zip(("ff", "ss", "tt"), order):
        (folder / "out" / "spec" / "search" / corner).mkdir(parents=True)
        (folder / "out" / "spec" / "search" / corner / "cells.spice").write_text(text)
    return [str(folder / "signoff.toml"), str(folder / "out"), "search"]


def test_laid_out_cells_leave_out_an_empty_layout(tmp_path):
    (tmp_path / "signoff.toml").write_text(CONFIG)
    assert definitions.laid_out(tmp_path / "signoff.toml") == ["leaf", "other"]


def test_run_with_every_extraction_first_passes(tmp_path, capsys):
    arguments = sign_off_run(tmp_path, [OTHER + EXTRACTED + SCHEMATIC] * 3)
    assert definitions.main(arguments) == 0
    assert "leaf, other from their extraction, corners read: 3" in capsys.readouterr().out


def test_laid_out_cell_left_out_of_the_cells_fails(tmp_path):
    assert definitions.main(sign_off_run(tmp_path, [EXTRACTED + SCHEMATIC] * 3)) == 1


def test_named_cells_alone_are_checked(tmp_path, capsys):
    arguments = sign_off_run(tmp_path, [EXTRACTED + SCHEMATIC] * 3)
    assert definitions.main(arguments + ["leaf"]) == 0
    assert "simulates leaf from" in capsys.readouterr().out


def test_named_cell_with_the_schematic_first_fails(tmp_path):
    arguments = sign_off_run(tmp_path, [OTHER + SCHEMATIC + EXTRACTED] * 3)
    assert definitions.main(arguments + ["other"]) == 0
    assert definitions.main(arguments + ["leaf"]) == 1


def test_named_cell_without_layout_fails(tmp_path):
    arguments = sign_off_run(tmp_path, [EXTRACTED + SCHEMATIC] * 3)
    assert definitions.main(arguments + ["top"]) == 1
    assert definitions.main(arguments + ["nocell"]) == 1


@pytest.mark.parametrize("late", range(3))
def test_one_corner_with_the_schematic_first_fails(tmp_path, capsys, late):
    order = [OTHER + EXTRACTED + SCHEMATIC] * 3
    order[late] = OTHER + SCHEMATIC + EXTRACTED
    assert definitions.main(sign_off_run(tmp_path, order)) == 1
    assert ("ff", "ss", "tt")[late] + ": leaf" in capsys.readouterr().out


def test_missing_extraction_fails(tmp_path):
    arguments = sign_off_run(tmp_path, [OTHER + EXTRACTED + SCHEMATIC] * 3)
    (tmp_path / "out" / "netlists" / "leaf.spice").unlink()
    assert definitions.main(arguments) == 1


def test_run_without_the_bench_fails(tmp_path):
    arguments = sign_off_run(tmp_path, [])
    assert definitions.main(arguments) == 1


def test_garbled_cells_fail(tmp_path):
    arguments = sign_off_run(tmp_path, [EXTRACTED + ".subckt leaf A B\n"] * 3)
    assert definitions.main(arguments) == 1


def test_garbled_configuration_fails(tmp_path):
    arguments = sign_off_run(tmp_path, [EXTRACTED] * 3)
    Path(arguments[0]).write_text("[[cell]\n")
    assert definitions.main(arguments) == 1


def test_configuration_without_laid_out_cells_fails(tmp_path):
    arguments = sign_off_run(tmp_path, [EXTRACTED] * 3)
    Path(arguments[0]).write_text('[[cell]]\nname = "top"\nlayout = ""\n')
    assert definitions.main(arguments) == 1


def test_wrong_argument_count_fails():
    assert definitions.main(["signoff.toml"]) == 2
