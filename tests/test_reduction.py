import pytest

from hadal_tiles import reduction


def cell(*body, ports="A B VSS"):
    return "\n".join([f".subckt leaf {ports}", *body, ".ends leaf"]) + "\n"


def kept(text):
    return [line.split()[0] for line in text.splitlines()[1:-1]]


# Values

@pytest.mark.parametrize("text, ohms", [("238.8", 238.8), ("2.5k", 2500), ("3.01446e+06", 3.01446e6),
                                        ("1meg", 1e6), ("4.2f", 4.2e-15), ("0.61", 0.61)])
def test_values_with_and_without_scale(text, ohms):
    assert reduction.value(text) == pytest.approx(ohms)


@pytest.mark.parametrize("text", ["", "ohm", "1.2.3", "x5"])
def test_garbled_value_fails(text):
    with pytest.raises(reduction.ReductionError):
        reduction.value(text)


# Fractions of an ohm in series

def test_sub_ohm_resistor_joins_its_nodes():
    text, shorted, opened = reduction.reduce(cell("R1 A n1 0.6", "R2 n1 B 100", "C1 n1 VSS 1f"), "leaf")
    assert (shorted, opened) == (1, 0)
    assert "R2 A B 100" in text and "C1 A VSS 1f" in text and "R1 " not in text


@pytest.mark.parametrize("ohms, joined", [(0.99, True), (1.01, False)])
def test_short_limit(ohms, joined):
    text, shorted, _ = reduction.reduce(cell(f"R1 A n1 {ohms}", "R2 n1 B 100"), "leaf")
    assert shorted == int(joined)


def test_sub_ohm_resistor_between_two_ports_stays():
    text, shorted, _ = reduction.reduce(cell("R1 A B 0.5"), "leaf")
    assert shorted == 0 and "R1 A B 0.5" in text


@pytest.mark.parametrize("order", [("R1 n1 A 0.5", "X1 n1 B VSS VSS nfet w=1"),
                                   ("R1 A n1 0.5", "X1 n1 B VSS VSS nfet w=1")])
def test_joined_node_takes_the_port_name_in_either_order(order):
    text, _, _ = reduction.reduce(cell(*order), "leaf")
    assert "X1 A B VSS VSS nfet w=1" in text


def test_capacitor_across_joined_nodes_goes():
    text, _, _ = reduction.reduce(cell("R1 A n1 0.5", "C1 A n1 1f", "C2 n1 VSS 2f"), "leaf")
    assert kept(text) == ["C2"]


# Megohm resistors across metal

def test_megohm_resistor_across_a_low_path_goes():
    text, _, opened = reduction.reduce(cell("R1 A n1 100", "R2 n1 B 100", "R3 A B 5meg"), "leaf")
    assert opened == 1 and kept(text) == ["R1", "R2"]


@pytest.mark.parametrize("path_ohms, opened", [(990, 1), (1010, 0)])
def test_open_limit(path_ohms, opened):
    # The shunting path must be at most a thousandth of the megohm resistor.
    text, _, found = reduction.reduce(cell(f"R1 A B {path_ohms}", "R2 A B 1meg"), "leaf")
    assert found == opened


def test_only_path_stays():
    text, _, opened = reduction.reduce(cell("R1 A n1 100", "R2 n1 B 3meg"), "leaf")
    assert opened == 0 and kept(text) == ["R1", "R2"]


def test_path_through_another_net_does_not_count():
    text, _, opened = reduction.reduce(cell("R1 A n1 100", "R2 n2 B 100", "R3 n1 n2 2meg"), "leaf")
    assert opened == 0


def test_path_ohms_through_a_network():
    rest = [("R1", "a", "b", 100.0), ("R2", "b", "c", 100.0), ("R3", "a", "c", 200.0), ("R4", "x", "y", 1.0)]
    assert reduction.joining_ohms(rest, "a", "c") == pytest.approx(100.0)
    assert reduction.joining_ohms(rest, "a", "x") == float("inf")


# The netlist as a whole

def test_ports_devices_and_other_lines_stay():
    source = cell("* a comment", "X1 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15", "C1 A VSS 1f")
    text, _, _ = reduction.reduce(source, "leaf")
    assert text == source


@pytest.mark.parametrize("garbled", [
    ".subckt leaf A B\nR1 A B 1k\n",
    ".subckt other A B\n.ends\n",
    cell("R1 A B"),
    cell("V1 A B 1"),
    cell("R1 A B 1k") * 2,
])
def test_garbled_netlist_fails(garbled):
    with pytest.raises(reduction.ReductionError):
        reduction.reduce(garbled, "leaf")


def test_command_writes_the_reduced_netlist(tmp_path):
    (tmp_path / "leaf.spice").write_text(cell("R1 A n1 0.5", "R2 n1 B 100"))
    assert reduction.main([str(tmp_path / "leaf.spice"), "leaf", str(tmp_path / "out.spice")]) == 0
    assert "R2 A B 100" in (tmp_path / "out.spice").read_text()


def test_command_fails_on_a_missing_netlist(tmp_path):
    assert reduction.main([str(tmp_path / "leaf.spice"), "leaf", str(tmp_path / "out.spice")]) == 1
