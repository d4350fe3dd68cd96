# ----------------------------------------------------------------------------
# test_netlist.py
# Yosys JSON to SPICE conversion of kit cells
# ----------------------------------------------------------------------------

import copy
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "digital"))

import netlist

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def design():
    return json.loads((CASES / "netlist_design.json").read_text())


@pytest.fixture
def kit():
    return netlist.subckt_ports((CASES / "netlist_kit.spice").read_text())


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


def test_pins_follow_the_kit_order(design, kit):
    rows = instances(netlist.convert(design, kit, "top"))
    assert ["x0", "A", "VGND", "VGND", "VPWR", "VPWR", "middle", "kit_inv"] in rows
    assert ["x1", "middle", "VGND", "VGND", "VPWR", "VPWR", "Y", "kit_inv"] in rows


def test_ports_in_module_order(design, kit):
    assert ".subckt top A Y" in netlist.convert(design, kit, "top")


def test_unused_output_gets_its_own_net(design, kit):
    rows = instances(netlist.convert(design, kit, "top"))
    tie = [row for row in rows if row[-1] == "kit_tie"][0]
    assert tie[5] == "high" and tie[6].startswith("unconnected_")


def test_unknown_cell_fails(design, kit):
    broken = copy.deepcopy(design)
    broken["modules"]["top"]["cells"]["first"]["type"] = "kit_nand"
    with pytest.raises(ValueError):
        netlist.convert(broken, kit, "top")


def test_constant_input_fails(design, kit):
    broken = copy.deepcopy(design)
    broken["modules"]["top"]["cells"]["first"]["connections"]["A"] = ["1"]
    with pytest.raises(ValueError):
        netlist.convert(broken, kit, "top")


def test_unconnected_input_fails(design, kit):
    broken = copy.deepcopy(design)
    del broken["modules"]["top"]["cells"]["second"]["connections"]["A"]
    with pytest.raises(ValueError):
        netlist.convert(broken, kit, "top")


def test_missing_top_fails(design, kit):
    with pytest.raises(ValueError):
        netlist.convert(design, kit, "nowhere")
