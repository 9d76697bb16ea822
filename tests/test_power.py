import math

import pytest

from bomret import power_deck as plan
from bomret.trip import crossing_times
from bomret.waveform import WaveformError

VDD = 1.8
STEP = 1e-9
SLEEP_AT = 3.02e-6
STOP = 14.02e-6
UNGATED = 200e-9
GATED_BANK = 50e-9
STANDBY = 2e-9
PULSE = 2e-6            # detector current while power is high, 0.5 us a period: 1 pC
LOGIC = 30e-9


def record(trip=8.5e-6, late_power=None, state_error=False):
    """A synthetic run: sleep edge at 3.02 us, evaluations from 5 us, above at `trip` (None: never)."""
    count = round(STOP / STEP) + 1
    wave = {name: [] for name in plan.WAVE}
    wave["time"] = []
    for k in range(count):
        t = k * STEP
        asleep = t >= SLEEP_AT
        eval_high = t >= 1e-6 and (t * 1e6) % 1 < 0.5 - 1e-9
        tripped = trip is not None and t >= trip
        evaluating = asleep and t >= 5e-6 - 1e-12 and eval_high and not tripped
        if late_power is not None and late_power <= t < late_power + 0.5e-6:
            evaluating = True
        wave["time"].append(t)
        wave["i(vbank)"].append(-(GATED_BANK if asleep else UNGATED))
        wave["i(vdetector)"].append(-(STANDBY + (PULSE if evaluating else 0)))
        wave["i(vlogic)"].append(-LOGIC)
        wave["v(clk)"].append(VDD if SLEEP_AT <= t < SLEEP_AT + 10e-9 else 0)
        wave["v(eval_clk)"].append(VDD if eval_high else 0)
        wave["v(valid)"].append(0 if trip is not None and t >= trip + 10e-9 else VDD)
        wave["v(above)"].append(VDD if tripped else 0)
        wave["v(power)"].append(VDD if evaluating else 0)
        wave["v(footer_on)"].append(0 if asleep else VDD)
        wave["v(sense)"].append(0.1 * t / STOP)
        wave["state_errors"].append(1 if state_error and 2.5e-6 < t < 2.6e-6 else 0)
        wave["latch_errors"].append(0)
    return wave


# CHARGE AND CROSSINGS

def test_charge_of_a_triangle():
    time = [0, 1e-6, 2e-6]
    current = [0, 1e-6, 0]
    assert plan.charge(time, current, 0, 2e-6) == pytest.approx(1e-12)
    assert plan.charge(time, current, 0.5e-6, 1e-6) == pytest.approx(0.375e-12)
    assert plan.mean(time, current, 0, 2e-6) == pytest.approx(0.5e-6)


def test_crossings_are_all_found_and_interpolated():
    time = [0, 1, 2, 3, 4, 5]
    signal = [0, 2, 0, 2, 0, 2]
    assert crossing_times(time, signal, 1, "rise") == pytest.approx([0.5, 2.5, 4.5])
    assert crossing_times(time, signal, 1, "fall") == pytest.approx([1.5, 3.5])
    assert crossing_times(time, signal, 1, "rise", after=1) == pytest.approx([2.5, 4.5])


# BREAK-EVEN

def test_breakeven_after_the_trip():
    time = [0, 2.5e-6, 5e-6, 7.5e-6, 10e-6]
    drawn = [1e-6] * len(time)
    # 10 pC to the trip at 10 us against 1 pC ungated, then 9 pC made up at 90 nA
    assert plan.breakeven(time, drawn, 0, 10e-6, 100e-9, 10e-9) == pytest.approx(110e-6)


def test_breakeven_before_the_trip():
    time = [0, 1e-6, 1.000001e-6, 20e-6]
    drawn = [1e-6, 1e-6, 0, 0]
    # 1 pC at the start, which 100 nA ungated draws by 10 us
    assert plan.breakeven(time, drawn, 0, 20e-6, 100e-9, 10e-9) == pytest.approx(10e-6, rel=1e-3)


def test_gating_that_draws_less_from_the_start_pays_at_once():
    time = [0, 10e-6]
    assert plan.breakeven(time, [50e-9, 50e-9], 0, 10e-6, 100e-9, 10e-9) == 0


def test_gating_never_pays_when_stopped_current_is_not_below_ungated():
    time = [0, 10e-6]
    assert plan.breakeven(time, [1e-6, 1e-6], 0, 10e-6, 100e-9, 100e-9) is None
    assert plan.breakeven(time, [1e-6, 1e-6], 0, 10e-6, 100e-9, 150e-9) is None


@pytest.mark.parametrize("time, drawn, trip, ungated", [
    ([0, 10e-6], [1e-6, math.nan], 5e-6, 100e-9),
    ([0, 0, 10e-6], [1e-6, 1e-6, 1e-6], 5e-6, 100e-9),
    ([0, 10e-6], [1e-6], 5e-6, 100e-9),
    ([0, 10e-6], [1e-6, 1e-6], 20e-6, 100e-9),
    ([0, 10e-6], [1e-6, 1e-6], 5e-6, 0),
])
def test_garbled_breakeven_input_fails(time, drawn, trip, ungated):
    with pytest.raises(ValueError):
        plan.breakeven(time, drawn, 0, trip, ungated, 10e-9)


# FIGURES

def test_figures_of_a_run_that_trips():
    result = plan.figures(record(), VDD, SLEEP_AT, STOP)
    sleep = SLEEP_AT - STEP / 2
    trip = 8.51e-6 - STEP / 2
    assert result["ungated_na"] == pytest.approx(200, rel=1e-3)
    assert result["detector_standby_na"] == pytest.approx(2, rel=1e-3)
    assert result["energy_pj"] == pytest.approx((1e-12 + STANDBY * 1e-6) * VDD * 1e12, rel=2e-3)
    assert result["evaluations_averaged"] == 3
    assert result["trip_us"] == pytest.approx(1e6 * (trip - sleep), abs=2e-3)
    assert result["evaluations_after_trip"] == 0
    assert result["gated_na"] == pytest.approx(52, rel=1e-3)
    assert result["saving_pct"] == pytest.approx(74, rel=1e-3)
    drawn = (GATED_BANK + STANDBY) * (trip - sleep) + 4e-12
    expected = (trip - sleep) + (drawn - UNGATED * (trip - sleep)) / (UNGATED - 52e-9)
    assert result["breakeven_us"] == pytest.approx(1e6 * expected, rel=2e-3)
    assert "breakeven_never" not in result
    assert result["logic_na"] == pytest.approx(30, rel=1e-3)


def test_figures_without_a_trip_average_the_evaluations():
    result = plan.figures(record(trip=None), VDD, SLEEP_AT, STOP)
    assert result["evaluations_averaged"] == 9
    assert result["gated_na"] == pytest.approx(50 + 2 + 1000, rel=2e-3)
    assert result["saving_pct"] == pytest.approx(100 * (200 - 1052) / 200, rel=2e-3)
    for name in ("trip_us", "breakeven_us", "breakeven_never", "evaluations_after_trip"):
        assert name not in result


def test_an_evaluation_after_the_trip_is_counted():
    result = plan.figures(record(late_power=11e-6), VDD, SLEEP_AT, STOP)
    assert result["evaluations_after_trip"] == 1


def test_a_cell_off_its_pattern_before_sleep_fails():
    with pytest.raises(WaveformError):
        plan.figures(record(state_error=True), VDD, SLEEP_AT, STOP)


def test_two_evaluations_before_a_trip_are_averaged():
    assert plan.figures(record(trip=7.5e-6), VDD, SLEEP_AT, STOP)["evaluations_averaged"] == 2


def test_too_few_evaluations_before_the_trip_fail():
    with pytest.raises(WaveformError):
        plan.figures(record(trip=6.5e-6), VDD, SLEEP_AT, STOP)


def test_a_bank_that_never_slept_fails():
    wave = record()
    wave["v(footer_on)"] = [VDD] * len(wave["time"])
    with pytest.raises(WaveformError):
        plan.figures(wave, VDD, SLEEP_AT, STOP)


def test_a_missing_column_fails():
    wave = record()
    del wave["v(power)"]
    with pytest.raises(WaveformError):
        plan.figures(wave, VDD, SLEEP_AT, STOP)


# DECK

def test_each_block_gets_its_own_supply():
    top = open(plan.__file__.replace("python/bomret/power_deck.py", "spice/bomret.spice")).read()
    lines = plan.blocks(top)
    assert [line.split()[-3] for line in lines] == ["vdd_logic", "vdd_bank", "vdd_detector"]
    with pytest.raises(ValueError):
        plan.blocks(top.replace("xdetector", "xdet"))


def test_sleep_follows_an_eval_clk_edge_and_clk_stays_parked():
    steps, sleep_at, stop = plan.schedule(16)
    eval_rises = [when for when, value in steps.levels["eval_clk"] if value]
    assert min(sleep_at - when for when in eval_rises if when < sleep_at) == pytest.approx(plan.SLEEP_AFTER_EVAL)
    clk_rises = [when for when, value in steps.levels["clk"] if value]
    assert clk_rises[-1] == pytest.approx(sleep_at)
    assert stop - sleep_at == pytest.approx(plan.GATED)
