import importlib.util
import os
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).parent.parent / "scripts" / "logic_to_spice.py"
spec = importlib.util.spec_from_file_location("logic_to_spice", SCRIPT)
logic_to_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_to_spice)

LIBERTY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# A select line muxed between a trim bit (A0) and a search register (A1) on `test`, the register
# reset through an AND of rst_n and test, and an output that is the register itself.
# Bits: 2 test, 3 rst_n, 4 trim, 5 clk, 6 reset, 7 register, 8 select, 9 eval
NETLIST = [
    ("u0", "sky130_fd_sc_hd__and2_0", {"A": [3], "B": [2], "X": [6]}),
    ("u1", "sky130_fd_sc_hd__dfrtp_1", {"CLK": [5], "D": [9], "RESET_B": [6], "Q": [7]}),
    ("u2", "sky130_fd_sc_hd__mux2_1", {"A0": [4], "A1": [7], "S": [2], "X": [8]}),
]
PORTS = {"select": {"direction": "output", "bits": [8]}, "shift": {"direction": "output", "bits": [7]}}


@pytest.fixture(scope="module")
def cells():
    if not LIBERTY.exists():
        pytest.fail(f"{LIBERTY} missing")
    return logic_to_spice.liberty_cells(LIBERTY, {kind for _, kind, _ in NETLIST})


def test_liberty_gives_functions_and_the_flop_clear(cells):
    assert cells["sky130_fd_sc_hd__mux2_1"]["outputs"]["X"].replace(" ", "") == "(A0&!S)|(A1&S)"
    assert cells["sky130_fd_sc_hd__dfrtp_1"]["flop"] == {"clear": "!RESET_B"}


def test_functions_evaluate_to_their_truth_tables():
    function = "(A0&!S) | (A1&S)"
    assert [logic_to_spice.evaluate(function, {"A0": a0, "A1": a1, "S": sel})
            for sel in (0, 1) for a1 in (0, 1) for a0 in (0, 1)] == [0, 1, 0, 1, 0, 0, 1, 1]
    with pytest.raises(KeyError):
        logic_to_spice.evaluate(function, {"A0": 1})


def test_holding_test_low_resets_the_register_and_ties_it(cells):
    constant = logic_to_spice.constant_bits(NETLIST, cells, {2: 0})
    assert constant == {2: 0, 6: 0, 7: 0}
    kept = logic_to_spice.cone(NETLIST, ["select"], PORTS, constant)
    assert [name for name, _, _ in kept] == ["u2"]


def test_a_port_driven_by_a_constant_keeps_its_driver(cells):
    constant = logic_to_spice.constant_bits(NETLIST, cells, {2: 0})
    kept = logic_to_spice.cone(NETLIST, ["select", "shift"], PORTS, constant)
    assert [name for name, _, _ in kept] == ["u1", "u2"]


def test_holding_test_high_leaves_the_register_free(cells):
    constant = logic_to_spice.constant_bits(NETLIST, cells, {2: 1})
    assert constant == {2: 1}
    kept = logic_to_spice.cone(NETLIST, ["select"], PORTS, constant)
    assert [name for name, _, _ in kept] == ["u0", "u1", "u2"]


def test_a_cell_the_liberty_lacks_fails(tmp_path):
    liberty = tmp_path / "cells.lib"
    liberty.write_text('library (x) {\n    cell ("other") {\n    }\n}\n')
    with pytest.raises(SystemExit):
        logic_to_spice.liberty_cells(liberty, {"sky130_fd_sc_hd__mux2_1"})
