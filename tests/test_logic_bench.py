import importlib.util
import pathlib

import pytest

from bomret.logic_summary import combine, output_bits, summary
from bomret.run import BenchError

CASES = pathlib.Path(__file__).parent / "cases"
KEYS = ["checks", "failures", "trim_checks", "trim_failures", "trim_periods", "expected_code"]

SCRIPT = pathlib.Path(__file__).parent.parent / "benches" / "logic.py"
spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def read(name):
    return (CASES / name).read_text()


def run(failures, trim_failures, periods):
    return {"checks": 10, "failures": failures, "trim_checks": 5, "trim_failures": trim_failures,
            "trim_periods": periods}


# SUMMARY LINE
def test_known_summary_is_read():
    fields = summary(read("logic_summary.txt"), KEYS)
    assert fields["checks"] == 867
    assert fields["failures"] == 1
    assert fields["trim_failures"] == 3
    assert fields["trim_periods"] == 6.75
    assert fields["expected_code"] == 16


def test_missing_summary_fails():
    with pytest.raises(BenchError, match="no summary"):
        summary(read("logic_summary_missing.txt"), KEYS)


def test_garbled_summary_fails():
    with pytest.raises(BenchError, match="not a number"):
        summary(read("logic_summary_garbled.txt"), KEYS)


@pytest.mark.parametrize("line", [
    "summary checks=867 failures=1 failures=2",
    "summary checks=867 failures",
    "summary checks=867 failures=nan",
    "summary checks=867 Failures=1",
])
def test_malformed_field_fails(line):
    with pytest.raises(BenchError):
        summary(line, ["checks"])


def test_missing_key_fails():
    with pytest.raises(BenchError, match="trim_failures"):
        summary("summary checks=3 failures=0", ["checks", "failures", "trim_failures"])


def test_repeated_summary_fails():
    text = read("logic_summary.txt")
    with pytest.raises(BenchError, match="2 summary lines"):
        summary(text + text, KEYS)


# COMBINED RUNS
@pytest.mark.parametrize("order", [1, -1])
def test_combine_adds_failures_and_keeps_longest_tester_time(order):
    runs = [run(0, 2, 6.001), run(3, 0, 6.999)][::order]
    total = combine(runs)
    assert total["failures"] == 3
    assert total["trim_failures"] == 2
    assert total["checks"] == 20
    assert total["trim_periods"] == 6.999


def test_combine_of_nothing_fails():
    with pytest.raises(BenchError):
        combine([])


# TRIM CASES
def test_trim_cases_reach_both_saturated_codes_and_every_code_between():
    codes = [code for _, code in logic_bench.trim_cases()]
    assert set(codes) == set(range(32))
    assert codes.count(0) > 1 and codes.count(31) > 1
    positions = [position for position, _ in logic_bench.trim_cases()]
    assert max(positions) > 16 and min(positions) < -15


def test_offset_line_is_replaced():
    text = read("logic_model.par")
    changed = logic_bench.with_offset(text, 0.0123)
    assert logic_bench.parameter(changed, "offset") == pytest.approx(0.0123)
    assert logic_bench.parameter(changed, "vdd") == 1.8


def test_missing_offset_line_fails():
    with pytest.raises(BenchError):
        logic_bench.with_offset("vdd 1.8\n", 0.01)


# NETLIST OUTPUTS
def test_output_bits_of_a_header():
    assert output_bits(read("logic_netlist_header.v")) == 11


def test_unreadable_output_declaration_fails():
    with pytest.raises(BenchError, match="unparsed"):
        output_bits("module m (\n  output reg [3:0] row\n);\n")
