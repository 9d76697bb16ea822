import math
import pathlib

import pytest

from bomret import model_deck as plan
from bomret import model_fit as fit
from bomret.run import BenchError, printed

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCALARS = {"vdd": 1.8, "vsat": 1.5, "r_footer": 30.0, "c_vgnd": 13e-12, "offset": -0.005, "decide_ns": 4.5,
           "v_turnoff": 0.0}

# A rate that falls exponentially with VGND, which log-linear interpolation holds exactly.
R0 = 1e4            # V/s at VGND 0
V0 = 0.3            # volts for a fall of e


def known_rate(v):
    return R0 * math.exp(-v / V0)


def known_vgnd(t, start=0.0):
    """VGND from `start` at time zero under known_rate, which holds below 0 V as the model's rate does."""
    return V0 * math.log(math.exp(start / V0) + R0 * t / V0)


# RATE TABLE

def test_known_rate_is_recovered_by_the_model(tmp_path):
    levels = [0.0, 0.1, 0.2, 0.4]
    params = fit.parameters(list(zip(levels, map(known_rate, levels))), **SCALARS)
    fit.write_params(tmp_path / "model.par", params)
    output = plan.run_model(ROOT, tmp_path, "tb_gated")
    for us in plan.SAMPLES_US:
        assert printed(output, f"vgnd_{us}us") == pytest.approx(known_vgnd(us * 1e-6), rel=2e-3)


@pytest.mark.parametrize("step", [-0.005, 0.01])
def test_the_turnoff_step_starts_the_gated_rise_from_its_level(tmp_path, step):
    # Below its lowest level (0 V) the model holds the rate there, so from a step below 0 V VGND rises
    # at R0 until it reaches 0 V and then follows known_vgnd; above 0 V it follows known_vgnd from the step.
    levels = [0.0, 0.1, 0.2, 0.4]
    params = fit.parameters(list(zip(levels, map(known_rate, levels))), **dict(SCALARS, v_turnoff=step))
    fit.write_params(tmp_path / "model.par", params)
    output = plan.run_model(ROOT, tmp_path, "tb_gated")
    for us in plan.SAMPLES_US:
        t = us * 1e-6
        expected = known_vgnd(t, step) if step >= 0 else known_vgnd(t + step / R0)
        assert printed(output, f"vgnd_{us}us") == pytest.approx(expected, rel=2e-3)
    assert printed(output, "vgnd_2us") != pytest.approx(known_vgnd(2e-6), rel=2e-3)


def test_a_turnoff_step_as_large_as_vsat_is_rejected():
    with pytest.raises(fit.ModelError, match="v_turnoff"):
        fit.parameters([(0.0, 1e4), (0.1, 9e3), (0.2, 8e3)], **dict(SCALARS, v_turnoff=-1.5))


def test_levels_out_of_order_are_sorted_with_their_rates():
    levels = [0.0, 0.1, 0.2, 0.4]
    expected = [(level, known_rate(level)) for level in levels]
    for order in ([2, 0, 3, 1], [3, 2, 1, 0]):
        table = fit.rate_table([levels[k] for k in order], [known_rate(levels[k]) for k in order], 1.5)
        assert table == expected


def test_a_file_out_of_order_is_rejected_here_and_by_the_model(tmp_path):
    with pytest.raises(fit.ModelError, match="follows"):
        fit.read_params(CASES / "model_out_of_order.par")
    (tmp_path / "model.par").write_text((CASES / "model_out_of_order.par").read_text())
    with pytest.raises(BenchError, match="out of order"):
        plan.run_model(ROOT, tmp_path, "tb_gated")


@pytest.mark.parametrize("levels, rates", [
    ([0.0, 0.1, 0.2], [1e4, None, 8e3]),
    ([0.0, 0.1, 0.2], [1e4, 9e3]),
    ([0.0, 0.1], [1e4, 9e3]),
    ([0.0, 0.1, 0.1], [1e4, 9e3, 8e3]),
    ([0.0, 0.1, 1.6], [1e4, 9e3, 8e3]),
    ([0.0, 0.1, 0.2], [1e4, -9e3, 8e3]),
])
def test_a_missing_or_bad_level_raises(levels, rates):
    with pytest.raises(fit.ModelError):
        fit.rate_table(levels, rates, 1.5)


def test_a_garbled_file_fails_here_and_in_the_model(tmp_path):
    with pytest.raises(fit.ModelError, match="cannot read"):
        fit.read_params(CASES / "model_garbled.par")
    (tmp_path / "model.par").write_text((CASES / "model_garbled.par").read_text())
    with pytest.raises(BenchError, match="unreadable"):
        plan.run_model(ROOT, tmp_path, "tb_gated")


def test_a_file_missing_a_parameter_fails(tmp_path):
    params = fit.parameters([(0.0, 1e4), (0.1, 9e3), (0.2, 8e3)], **SCALARS)
    fit.write_params(tmp_path / "model.par", params)
    text = (tmp_path / "model.par").read_text()
    assert fit.read_params(tmp_path / "model.par") == params
    (tmp_path / "model.par").write_text("\n".join(line for line in text.splitlines() if "r_footer" not in line))
    with pytest.raises(fit.ModelError, match="missing"):
        fit.read_params(tmp_path / "model.par")
    with pytest.raises(BenchError, match="lacks"):
        plan.run_model(ROOT, tmp_path, "tb_gated")


# MEASURED QUANTITIES

def test_trim_offset_is_the_midpoint_of_the_bracketing_test_taps():
    offset, resolution = fit.trim_offset(15, 1.80)
    assert offset == pytest.approx(0.9 - 1.8 * 77.5 / 156)
    assert offset == pytest.approx(+0.0057692, abs=1e-7)
    assert resolution == pytest.approx(0.0057692, abs=1e-7)
    offset, resolution = fit.trim_offset(16, 1.62)
    assert offset == pytest.approx(-0.0057692 * 0.9, abs=1e-7)
    assert resolution == pytest.approx(0.0057692 * 0.9, abs=1e-7)
    with pytest.raises(fit.ModelError):
        fit.trim_offset(32, 1.8)


def test_capacitance_and_resistance_from_a_known_current():
    assert fit.capacitance(1e-6, 77500.0, 1900.0) == pytest.approx(1e-6 / 75600)
    assert fit.resistance(100e-6, 3.05e-3, 0.05e-3) == pytest.approx(30.0)
    with pytest.raises(fit.ModelError):
        fit.capacitance(1e-6, 1900.0, 77500.0)
    with pytest.raises(fit.ModelError):
        fit.resistance(100e-6, 0.05e-3, 3.05e-3)


def test_held_rate_is_current_over_capacitance():
    values = {"a_inflow": 26e-9, "a_early": 26.1e-9, "a_late": 25.9e-9, "a_cap": 13e-12,
              "a_supply": 30e-9, "a_split": 0.8}
    rate, cap, supply, halves = plan.held_rate(values, "a")
    assert rate == pytest.approx(2000.0)
    assert (cap, supply) == (13e-12, 30e-9)
    assert halves == pytest.approx(100 * 0.2 / 26)
    for name, value in (("a_inflow", -1e-12), ("a_split", 0.005), ("a_cap", 0.0)):
        with pytest.raises(BenchError):
            plan.held_rate(dict(values, **{name: value}), "a")


def test_error_is_the_worst_sample_in_either_order():
    assert plan.error_pct([1.1, 2.0, 4.0], [1.0, 2.0, 4.0]) == pytest.approx(10.0)
    assert plan.error_pct([1.0, 2.0, 3.4], [1.0, 2.0, 4.0]) == pytest.approx(15.0)
    with pytest.raises(fit.ModelError):
        plan.error_pct([1.0, 2.0], [1.0, 2.0, 4.0])
    with pytest.raises(fit.ModelError):
        plan.error_pct([1.0], [0.0])


def test_state_pairs_are_read_from_the_state_file():
    cells, latches = plan.state_pairs((ROOT / plan.STATE).read_text())
    assert (len(cells), len(latches)) == (256, 4)
    assert cells[0] == ("v(xbank.xarray.xcell_0_0.qb)", "v(xbank.xarray.xcell_0_0.q)")
    with pytest.raises(BenchError):
        plan.state_pairs(".ic v(a)={cell_high} v(b)={vdd}\n")


# RECORDS

def record():
    return plan.read_record((CASES / "model_record.txt").read_text())


def test_record_is_read_with_its_start():
    times, levels = record()
    assert times[:2] == [0.0, pytest.approx(100e-6)]
    assert levels[:2] == [0.0, pytest.approx(0.1)]
    assert levels[-1] == pytest.approx(0.7)


def test_a_record_with_its_turnoff_step_starts_at_the_step():
    times, levels = plan.read_record("0.000 -0.005\n100000.000 0.100\n200000.000 0.200\nreached 0.2\n")
    assert times == [0.0, pytest.approx(100e-6), pytest.approx(200e-6)]
    assert levels == [-0.005, 0.1, 0.2]
    assert plan.crossing((times, levels), 0.05) == pytest.approx(100e-6 * 0.055 / 0.105)
    with pytest.raises(fit.ModelError):
        plan.read_record("-1.000 -0.005\n100000.000 0.100\nreached 0.1\n")


@pytest.mark.parametrize("name", ["model_record_garbled.txt", "model_record_cut.txt"])
def test_a_garbled_or_cut_record_fails(name):
    with pytest.raises(fit.ModelError):
        plan.read_record((CASES / name).read_text())


def test_a_record_at_its_limit_fails():
    with pytest.raises(fit.ModelError, match="limit"):
        plan.read_record("10.0 0.001\nlimit 1\n")


def test_crossing_on_a_ramp():
    # VGND rises 1000 V/s in the record.
    assert plan.crossing(record(), 0.45) == pytest.approx(450e-6)
    assert plan.crossing(record(), 0.75) is None


def test_breakeven_after_the_trip():
    supply = [(0.0, 10e-9), (1.5, 10e-9)]
    # 1.55 uA beyond the ungated bank until the trip at 0.5 ms, then 90 nA below it.
    when = plan.breakeven(record(), supply, 100e-9, 1.64e-12, 0.5e-3)
    assert when == pytest.approx(0.5e-3 + 1.55e-6 * 0.5e-3 / 90e-9, rel=1e-6)
    # Within the record: 0.64 uA beyond a 2 uA ungated bank until the trip at 0.3 ms, then 1 uA below it.
    inside = plan.breakeven(record(), [(0.0, 1e-6), (1.5, 1e-6)], 2e-6, 1.64e-12, 0.3e-3)
    assert inside == pytest.approx(0.3e-3 + 0.64e-6 * 0.3e-3 / 1e-6, rel=1e-6)
    # No detector: gating pays from the start.
    assert plan.breakeven(record(), [(0.0, 1e-6), (1.5, 1e-6)], 2e-6, 0.0, 0.3e-3) == 0.0


def test_breakeven_never_where_the_gated_draw_stays_higher():
    assert plan.breakeven(record(), [(0.0, 10e-9), (1.5, 10e-9)], 100e-9, 1.64e-12, None) is None
    assert plan.breakeven(record(), [(0.0, 200e-9), (1.5, 150e-9)], 100e-9, 1.64e-12, 0.5e-3) is None
    with pytest.raises(fit.ModelError):
        plan.breakeven(record(), [(0.0, 10e-9), (1.5, 10e-9)], 0.0, 1.64e-12, 0.5e-3)


def test_supply_currents_interpolate_log_linearly():
    table = [(0.0, 100e-9), (1.0, 1e-9)]
    assert plan.interpolated(table, 0.5) == pytest.approx(10e-9)
    assert plan.interpolated(table, -0.1) == 100e-9
    assert plan.interpolated(table, 1.2) == 1e-9


def test_supply_file_round_trip_and_garble(tmp_path):
    plan.write_supply(tmp_path / "supply.par", 60e-9, [(0.0, 56e-9), (1.5, 3e-9)])
    assert plan.read_supply(tmp_path / "supply.par") == (60e-9, [(0.0, 56e-9), (1.5, 3e-9)])
    (tmp_path / "supply.par").write_text("ungated 60e-9\nlevel 0 56e-9\nlevel 1.5\n")
    with pytest.raises(fit.ModelError):
        plan.read_supply(tmp_path / "supply.par")


# SLOW EVALUATION CLOCK
@pytest.mark.parametrize("period_us", [1.0, 33.1])
def test_first_decision_comes_two_and_a_half_periods_after_sleep(tmp_path, period_us):
    (tmp_path / "model.par").write_text((CASES / "logic_model.par").read_text())
    output = plan.run_model(ROOT, tmp_path, "tb_slow_eval",
                            [f"+period_ns={period_us * 1e3}", f"+stop_ns={4 * period_us * 1e3}", "+code=16"],
                            extra=["rtl/bomret_logic.sv"])
    decisions, _ = plan.read_decisions(output)
    assert decisions[0][0] == pytest.approx(2.5 * period_us * 1e-6 - 1e-9, abs=1e-12)
    assert decisions[0][1] > 0


def test_decisions_read_in_order_and_valid_fell():
    text = "decision 1 at 2499.000 ns, vgnd 0.100000\ndecision 2 at 3499.000 ns, vgnd 0.200000\n" \
           "valid_fell_ns = 3505.000\nvgnd_at_valid_fell = 0.2\n"
    decisions, fell = plan.read_decisions(text)
    assert decisions == [(pytest.approx(2.499e-6), 0.1), (pytest.approx(3.499e-6), 0.2)]
    assert fell == pytest.approx(3.505e-6)


@pytest.mark.parametrize("text", ["", "stopped_ns = 5.0, vgnd 0.1\n", "decision 2 at 1.0 ns, vgnd 0.1\n",
                                  "decision 1 at 1.0 ns, vgnd 0.1\ngarbage\n"])
def test_no_decision_or_a_garbled_output_fails(text):
    with pytest.raises(fit.ModelError):
        plan.read_decisions(text)


def test_footer_on_must_cross_soon_after_its_edge():
    plan.check_gate(plan.GATE_AT * 1e9 + 0.3, "reference")
    for late in (plan.GATE_AT * 1e9 - 0.3, plan.GATE_AT * 1e9 + 10.5, -1e9):
        with pytest.raises(BenchError, match="reference"):
            plan.check_gate(late, "reference")
    lines = plan.gate_lines("gate", 1.8)
    assert lines[0] == "let gate_at = -1"
    assert "when v(footer_on)=0.900000 fall=1" in lines[1]
    assert lines[2] == "let gate_ns = 1e9 * gate_at"
