import importlib.util
import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
specification = importlib.util.spec_from_file_location("array_netlist", ROOT / "xschem" / "array_netlist.py")
array_netlist = importlib.util.module_from_spec(specification)
specification.loader.exec_module(array_netlist)

LEAF_NETLISTS = ROOT / "build" / "netlist"


def joined(text):
    return re.sub(r"\n\+", " ", text)


def subckt_ports(text, cell):
    for line in joined(text).splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", cell]:
            return fields[2:]
    raise AssertionError(f"no .subckt line of {cell}")


def tcam_cell_nets():
    ports = array_netlist.LEAF_PORTS["tcam_cell"].split()
    return {port: port.lower() for port in ports}


def test_instance_gives_every_port_its_net():
    line = array_netlist.instance("cell", "tcam_cell", **tcam_cell_nets())
    assert line == "xcell ml sl slb wl blx blxb bly blyb vdd vss tcam_cell"


def test_instance_fails_on_a_missing_port():
    nets = tcam_cell_nets()
    del nets["BLYB"]
    with pytest.raises(ValueError, match="tcam_cell"):
        array_netlist.instance("cell", "tcam_cell", **nets)


def test_instance_fails_on_an_unknown_port():
    with pytest.raises(ValueError, match="tcam_cell"):
        array_netlist.instance("cell", "tcam_cell", OTHER="other", **tcam_cell_nets())


@pytest.mark.parametrize("cell", sorted(array_netlist.LEAF_PORTS))
def test_leaf_ports_follow_the_schematic_netlist(cell):
    path = LEAF_NETLISTS / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing; make netlists writes it"
    assert array_netlist.LEAF_PORTS[cell].split() == subckt_ports(path.read_text(), cell)


@pytest.fixture(scope="module")
def small():
    return array_netlist.array("small", 2, 3)


def instance_lines(text):
    return [line.split() for line in joined(text).splitlines() if line.startswith("x")]


def test_small_array_holds_each_cell_as_often_as_its_size_gives(small):
    lines = instance_lines(small)
    cells = Counter(fields[-1] for fields in lines)
    dummies = Counter(fields[1] for fields in lines if fields[-1] == "dummy_cell")
    assert cells == {"tcam_cell": 6, "dummy_cell": 5, "replica_cell": 1, "replica_load": 1, "ml_sense": 2,
                     "sl_driver": 4, "control": 1}
    assert dummies == {"ML0": 1, "ML1": 1, "RML": 3}


def test_small_array_gives_every_port_a_net(small):
    for fields in instance_lines(small):
        assert len(fields) - 2 == len(array_netlist.LEAF_PORTS[fields[-1]].split()), fields[0]


def test_small_array_sets_no_multiplier(small):
    assert not [line for line in joined(small).splitlines() if re.search(r"(^|\s)m\s*=", line, re.I)]


def test_small_array_ports(small):
    assert subckt_ports(small, "small") == array_netlist.ports(2, 3)


def test_netlist_names_its_generator():
    first = array_netlist.netlist().splitlines()[0]
    assert first.startswith("*") and "xschem/array_netlist.py" in first


def test_committed_netlist_is_the_generated_one():
    assert (ROOT / "xschem" / "tcam16x16.spice").read_text() == array_netlist.netlist()
