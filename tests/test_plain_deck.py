import pathlib

import pytest

from bomret.plain_deck import figures, plain_deck
from bomret.run import BenchError

CORNER = {"header": "/run/header.spice", "netlist": "/run/cells.spice"}
DECK = """detector at rest
.include build/logic/bomret_logic.spice
.include spice/detector.spice
.param trim_code=16
Vdd vdd 0 {vdd}
.control
tran 1n 10n
.endc
.end
"""


def test_cells_give_way_to_the_netlist_and_other_includes_become_absolute():
    lines = plain_deck(DECK, CORNER, pathlib.Path("/root"), ["spice/detector.spice"]).splitlines()
    assert lines[:4] == ["detector at rest", ".include /run/header.spice", ".include /run/cells.spice",
                         ".include /root/build/logic/bomret_logic.spice"]
    assert not any("detector.spice" in line for line in lines)


def test_a_parameter_is_set_once():
    text = plain_deck(DECK, CORNER, pathlib.Path("/root"), params={"trim_code": 9})
    assert ".param trim_code=9" in text.splitlines()
    assert "trim_code=16" not in text


def test_a_missing_parameter_or_an_empty_deck_fails():
    with pytest.raises(BenchError):
        plain_deck(DECK, CORNER, pathlib.Path("/root"), params={"vsense": 1})
    with pytest.raises(BenchError):
        plain_deck("", CORNER, pathlib.Path("/root"))


def test_figures_keep_the_last_value_of_each_name_and_skip_prose():
    log = "t_on                =  2.160411e-09\nwake_ns = 1.35918\nTotal iterations = 3\nwake_ns = 1.4\nNo. rows : 5\n"
    assert figures(log) == {"t_on": pytest.approx(2.160411e-09), "wake_ns": 1.4}


def test_a_log_without_figures_fails():
    with pytest.raises(BenchError):
        figures("Note: no figure here\n")
