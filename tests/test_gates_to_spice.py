# ============================================================================
# test_gates_to_spice.py  Gate netlist to SPICE subcircuit
# ============================================================================

import importlib.util
import re
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "gates_to_spice", Path(__file__).parents[1] / "tools" / "gates_to_spice.py")
gates = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gates)

PINS = {
    "inv": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "load": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
}


def netlist(cells):
    return {"modules": {
        "top": {
            "ports": {"a": {"direction": "input", "bits": [2]},
                      "y": {"direction": "output", "bits": [3]}},
            "netnames": {},
            "cells": cells,
        },
        "load": {"ports": {"A": {"direction": "input", "bits": [2]},
                           "Y": {"direction": "output", "bits": [3]}}},
    }}


INVERTER = {"u1": {"type": "inv", "connections": {"A": [2], "Y": [3]}}}


# ---------------------------------------------------------------- port order
def test_ports_in_module_order():
    text = gates.spice(netlist(INVERTER), "top", PINS)
    assert text.splitlines()[0] == ".subckt top_gates a y VDD VSS"
    assert text.splitlines()[1] == "x1 a VSS VSS VDD VDD y inv"


def test_ports_in_given_order():
    text = gates.spice(netlist(INVERTER), "top", PINS, ["y", "a"])
    assert text.splitlines()[0] == ".subckt top_gates y a VDD VSS"
    assert text.splitlines()[1] == "x1 a VSS VSS VDD VDD y inv"


def test_order_with_a_missing_port_fails():
    with pytest.raises(gates.NetlistError, match="are not those of top"):
        gates.spice(netlist(INVERTER), "top", PINS, ["a"])


# ---------------------------------------------------------------- open pins
def test_open_output_gets_its_own_node():
    cells = dict(INVERTER, u2={"type": "load", "connections": {"A": [2]}})
    text = gates.spice(netlist(cells), "top", PINS)
    assert "x2 a VSS VSS VDD VDD open_2_Y load" in text.splitlines()


def test_open_input_fails():
    cells = {"u1": {"type": "inv", "connections": {"Y": [3]}}}
    with pytest.raises(gates.NetlistError, match="pin A of u1"):
        gates.spice(netlist(cells), "top", PINS)


# ---------------------------------------------------------------- routed control
ROOT = Path(__file__).parents[1]


def rtl_ports():
    text = (ROOT / "rtl" / "sar_ctrl.sv").read_text()
    header = text[text.index("module sar_ctrl"):text.index(");")]
    return re.findall(r"(?:input|output)\s+logic\s+(?:\[(\d+):0\]\s+)?(\w+)", header)


def test_routed_ports_follow_the_rtl():
    makefile = (ROOT / "Makefile").read_text()
    order = re.search(r"^ROUTED_PORTS\s*:=\s*(.*)$", makefile, re.MULTILINE)[1].split()
    assert order == [name for _, name in rtl_ports()]


def test_gate_level_instance_follows_the_rtl():
    text = (ROOT / "spice" / "embranger_gates.spice").read_text().replace("\n+", " ")
    instance = re.search(r"^xctl\s+(.*)\bsar_ctrl_gates$", text, re.MULTILINE)[1].split()
    expected = []
    for high, name in rtl_ports():
        expected += [name.upper()] if not high else [f"{name.upper()}{bit}" for bit in range(int(high), -1, -1)]
    expected = [node.replace("BIT_ON", "BIT") for node in expected] + ["VDD", "VSS"]
    assert instance == expected
