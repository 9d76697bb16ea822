import pathlib

import pytest

from bomret import retention_deck as base
from bomret import whole_deck as plan
from bomret.waveform import WaveformError, read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.8
GRID = 10e-9


def edges(schedule, pin, value):
    return [when for when, level in schedule.levels[pin][1:] if level == value]


def level_at(schedule, pin, when):
    level = 0
    for change, value in schedule.levels[pin]:
        if change <= when:
            level = value
    return level


# SCHEDULES

def test_ramp_schedule_reads_every_word_from_the_edge_after_the_wake():
    schedule, moments = plan.ramp_schedule(16)
    clock = edges(schedule, "clk", 1)
    wake = clock.index(moments["wake"])
    assert clock[wake + 1] == pytest.approx(moments["first_read"])
    assert len(schedule.reads) == 64
    assert schedule.reads[0][0] == pytest.approx(moments["first_read"] + base.PERIOD - base.READ_BEFORE_EDGE)
    assert [word for _, word in schedule.reads[:8]] == [0, 15, 0, 15, 15, 0, 15, 0]


def test_ramp_schedule_presents_a_read_at_the_wake_edge():
    schedule, moments = plan.ramp_schedule(16)
    wake = moments["wake"]
    assert level_at(schedule, "sleep", wake - base.PERIOD / 4) == 0
    assert level_at(schedule, "sleep", moments["ramp_end"]) == 1
    assert level_at(schedule, "en", wake) == 1
    address = sum(level_at(schedule, f"addr{k}", wake) << k for k in range(6))
    assert address == plan.EARLY_ADDRESS


def test_tester_ramps_after_sleep_and_lets_go_before_the_wake():
    schedule, moments = plan.ramp_schedule(16)
    rises = [when for when in edges(schedule, "eval_clk", 1) if when > moments["sample"]]
    first_decision = rises[1] + base.EVAL_PERIOD / 2
    assert moments["sample"] < moments["relay_close"] < moments["lead_start"]
    assert moments["ramp_start"] < first_decision
    assert moments["ramp_end"] - moments["ramp_start"] == pytest.approx(8e-6)
    assert moments["ramp_end"] < moments["relay_open"] < moments["wake"] - base.PERIOD
    assert not [when for when in edges(schedule, "clk", 1) if moments["sample"] < when < moments["wake"]]


@pytest.mark.parametrize("level", [0, 1])
def test_eval_clk_stops_at_the_asked_level(level):
    schedule, moments = plan.stopped_schedule(16, level)
    last_change, last_level = schedule.levels["eval_clk"][-1]
    assert last_level == level
    assert last_change == pytest.approx(moments["stop"])
    assert moments["sample"] + plan.STOP_AFTER <= moments["stop"] < moments["sample"] + plan.STOP_AFTER + 1e-6
    assert moments["end"] - moments["sample"] == pytest.approx(base.GATED + base.PERIOD)
    assert len(edges(schedule, "eval_clk", 1)) >= 2
    assert len(schedule.reads) == 64


def test_eval_clk_stop_level_must_be_a_bit():
    with pytest.raises(ValueError):
        plan.stopped_schedule(16, 2)


def test_wake_ticks_every_200_ps_from_the_wake_edge():
    lines = plan.tick_lines(1e-6)
    points = lines[3].split("PWL(")[1].rstrip(")").split()
    times = [float(value.rstrip("n")) for value in points[2::2]]
    assert times[0] == pytest.approx(1000)
    assert len(times) == 50
    assert all(later - earlier == pytest.approx(0.2) for earlier, later in zip(times, times[1:]))


# READ BACK

def reads_wave(reads, wrong=()):
    """rdata holding each expected word around its read time, with the (read, bit) pairs in `wrong` inverted."""
    times = sorted({k * GRID for k in range(int(reads[-1][0] / GRID) + 2)}
                   | {when + shift for when, _ in reads for shift in (-1e-9, 0, 1e-9)})
    wave = {"time": times}
    for bit in range(4):
        column = []
        for when in times:
            level = 0
            for number, (read, word) in enumerate(reads):
                if abs(when - read) <= 2e-9:
                    level = ((word >> bit) & 1) ^ ((number, bit) in wrong)
            column.append(VDD * level)
        wave[f"v(rdata{bit})"] = column
    return wave


READS = [(100e-9, 1), (120e-9, 8), (140e-9, 15), (160e-9, 0)]


def test_right_words_give_no_errors():
    assert plan.bit_errors(reads_wave(READS), READS, VDD) == 0


def test_each_wrong_bit_counts_once():
    assert plan.bit_errors(reads_wave(READS, wrong={(0, 0)}), READS, VDD) == 1
    assert plan.bit_errors(reads_wave(READS, wrong={(1, 3), (2, 1), (3, 2)}), READS, VDD) == 3


def test_swapped_bit_order_is_caught():
    swapped = [(when, {1: 8, 8: 1}.get(word, word)) for when, word in READS]
    assert plan.bit_errors(reads_wave(swapped), READS, VDD) == 4


def test_reads_without_a_data_column_fail():
    wave = reads_wave(READS)
    del wave["v(rdata2)"]
    with pytest.raises(WaveformError):
        plan.bit_errors(wave, READS, VDD)


def test_no_reads_fail():
    with pytest.raises(WaveformError):
        plan.bit_errors(reads_wave(READS), [], VDD)


# WORDLINES

def wordline_wave(pulses):
    times = [k * 1e-9 for k in range(101)]
    wave = {"time": times}
    for row in range(base.ROWS):
        start, end = pulses.get(row, (1, 1))
        wave[f"v(xdut.xbank.wl{row})"] = [VDD if start <= when < end else 0 for when in times]
    return wave


def test_wordline_inside_the_window_counts():
    assert plan.opened_wordlines(wordline_wave({15: (30e-9, 40e-9)}), 20e-9, 60e-9, VDD) == 1


def test_wordlines_outside_the_window_do_not_count():
    wave = wordline_wave({0: (70e-9, 80e-9), 15: (5e-9, 10e-9)})
    assert plan.opened_wordlines(wave, 20e-9, 60e-9, VDD) == 0


def test_window_outside_the_record_fails():
    with pytest.raises(WaveformError):
        plan.opened_wordlines(wordline_wave({}), 50e-9, 200e-9, VDD)


# SENSE RAMP

def ramp_wave(schedule, moments, trip=0.50, wrong=(), early_row=None):
    """A run of the ramp bench: valid falls 0.5 us after the sense pin passes `trip` (None: never)."""
    wave = reads_wave(schedule.reads, wrong)
    times = wave["time"]

    def sense(when):
        if when < moments["lead_start"]:
            return 0.0
        if when < moments["ramp_start"]:
            share = (when - moments["lead_start"]) / (moments["ramp_start"] - moments["lead_start"])
            return VDD * plan.RAMP_BOTTOM * share
        if when < moments["ramp_end"]:
            share = (when - moments["ramp_start"]) / (moments["ramp_end"] - moments["ramp_start"])
            return VDD * (plan.RAMP_BOTTOM + share * (plan.RAMP_TOP - plan.RAMP_BOTTOM))
        return VDD * plan.RAMP_TOP if when < moments["wake"] else 0.0

    fall = None
    if trip is not None:
        crossing = moments["ramp_start"] + (trip - plan.RAMP_BOTTOM) / plan.RAMP_RATE
        fall = crossing + 0.5e-6
    wave["v(sense)"] = [sense(when) for when in times]
    wave["v(valid)"] = [0 if fall is not None and when >= fall else VDD for when in times]
    for row in range(base.ROWS):
        opened = row == early_row
        wave[f"v(xdut.xbank.wl{row})"] = [
            VDD if opened and moments["wake"] + 1e-9 <= when < moments["wake"] + 11e-9 else 0 for when in times]
    return wave


def test_ramp_figures_of_a_good_run():
    schedule, moments = plan.ramp_schedule(16)
    result = plan.ramp_figures(ramp_wave(schedule, moments), VDD, moments, schedule.reads)
    assert result["valid_before"] == 1
    assert result["valid_after"] == 0
    assert result["valid_fell_vdd"] == pytest.approx(0.505, abs=1e-4)
    assert result["sense_wake_mv"] == pytest.approx(1e3 * VDD * plan.RAMP_TOP, rel=1e-3)
    assert result["bit_errors"] == 0
    assert result["early_read_wordlines"] == 0


def test_ramp_figures_of_an_early_trip():
    schedule, moments = plan.ramp_schedule(16)
    result = plan.ramp_figures(ramp_wave(schedule, moments, trip=0.462), VDD, moments, schedule.reads)
    assert result["valid_before"] == 0
    assert result["valid_after"] == 0
    assert result["valid_fell_vdd"] == pytest.approx(0.467, abs=1e-4)


def test_ramp_figures_of_a_missed_trip():
    schedule, moments = plan.ramp_schedule(16)
    result = plan.ramp_figures(ramp_wave(schedule, moments, trip=None), VDD, moments, schedule.reads)
    assert result["valid_before"] == 1
    assert result["valid_after"] == 1
    assert "valid_fell_vdd" not in result


def test_ramp_figures_count_lost_bits_and_an_opened_wordline():
    schedule, moments = plan.ramp_schedule(16)
    wave = ramp_wave(schedule, moments, wrong={(0, 0), (63, 3)}, early_row=15)
    result = plan.ramp_figures(wave, VDD, moments, schedule.reads)
    assert result["bit_errors"] == 2
    assert result["early_read_wordlines"] == 1


def test_ramp_that_never_reaches_the_upper_level_fails():
    schedule, moments = plan.ramp_schedule(16)
    wave = ramp_wave(schedule, moments)
    wave["v(sense)"] = [min(level, 0.52 * VDD) for level in wave["v(sense)"]]
    with pytest.raises(WaveformError):
        plan.ramp_figures(wave, VDD, moments, schedule.reads)


def test_ramp_record_that_ends_before_the_reads_fails():
    schedule, moments = plan.ramp_schedule(16)
    wave = ramp_wave(schedule, moments)
    keep = sum(1 for when in wave["time"] if when < schedule.reads[-1][0] - 1e-9)
    short = {name: column[:keep] for name, column in wave.items()}
    with pytest.raises(WaveformError):
        plan.ramp_figures(short, VDD, moments, schedule.reads)


def test_ramp_without_reads_fails():
    schedule, moments = plan.ramp_schedule(16)
    with pytest.raises(WaveformError):
        plan.ramp_figures(ramp_wave(schedule, moments), VDD, moments, [])


def test_garbled_ramp_record_fails():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "whole_garbled.txt", plan.RAMP_WAVE)


# EVAL_CLK STOPPED

def stopped_wave(schedule, moments, valid_falls=None, wrong=(), collapse=None, stopped_current=3e-6):
    """A gated run: VGND rises 0.1 V/us, every cell collapses at `collapse` (None: never)."""
    wave = reads_wave(schedule.reads, wrong)
    times = wave["time"]
    wave["v(sense)"] = [min(VDD, 0.1e6 * max(0.0, when - moments["sample"])) if when < moments["wake"] else 0
                        for when in times]
    wave["v(valid)"] = [0 if valid_falls is not None and when >= valid_falls else VDD for when in times]
    wave["v(fire)"] = [VDD if when > moments["stop"] + 1e-9 else 0 for when in times]
    wave["i(vdetector)"] = [-stopped_current if when > moments["stop"] else -1e-6 for when in times]
    wave["collapsed"] = [256 if collapse is not None and collapse <= when < moments["wake"] else 0
                         for when in times]
    return wave


def test_stopped_run_that_keeps_valid_counts_its_lost_bits():
    schedule, moments = plan.stopped_schedule(16, 0)
    wave = stopped_wave(schedule, moments, wrong={(3, 0), (10, 2), (40, 1)})
    result = plan.stopped_figures(wave, VDD, moments, schedule.reads)
    assert result["valid_end"] == 1
    assert "valid_fell_us" not in result
    assert result["bit_errors"] == 3
    assert result["collapsed_while_valid"] == 0
    assert result["lost_while_valid"] == 3
    assert result["sense_half_us"] == pytest.approx(9.0, abs=1e-3)
    assert result["sense_valid_max_vdd"] == pytest.approx(1.0)
    assert result["decisions_after_stop"] == 0
    assert result["detector_stopped_na"] == pytest.approx(3000, rel=1e-3)


def test_collapsed_cells_count_as_lost_though_they_read_right():
    schedule, moments = plan.stopped_schedule(16, 1)
    wave = stopped_wave(schedule, moments, collapse=moments["sample"] + 15e-6, wrong={(3, 0)})
    result = plan.stopped_figures(wave, VDD, moments, schedule.reads)
    assert result["bit_errors"] == 1
    assert result["collapsed_while_valid"] == 256
    assert result["lost_while_valid"] == 256


def test_bits_lost_after_valid_fell_are_not_counted_as_lost_while_valid():
    schedule, moments = plan.stopped_schedule(16, 1)
    fall = moments["sample"] + 5e-6
    wave = stopped_wave(schedule, moments, valid_falls=fall, collapse=fall + 5e-6, wrong={(3, 0)})
    result = plan.stopped_figures(wave, VDD, moments, schedule.reads)
    assert result["valid_end"] == 0
    assert result["valid_fell_us"] == pytest.approx(5.0, abs=0.02)
    assert result["sense_valid_max_vdd"] == pytest.approx(0.5 / VDD, abs=0.01)
    assert result["bit_errors"] == 1
    assert result["collapsed_while_valid"] == 0
    assert result["lost_while_valid"] == 0


def test_cells_collapsed_before_valid_fell_are_lost_while_valid():
    schedule, moments = plan.stopped_schedule(16, 0)
    collapse = moments["sample"] + 5e-6
    wave = stopped_wave(schedule, moments, valid_falls=collapse + 2e-6, collapse=collapse)
    result = plan.stopped_figures(wave, VDD, moments, schedule.reads)
    assert result["valid_end"] == 0
    assert result["lost_while_valid"] == 256


def test_stopped_run_without_the_detector_current_fails():
    schedule, moments = plan.stopped_schedule(16, 1)
    wave = stopped_wave(schedule, moments)
    del wave["i(vdetector)"]
    with pytest.raises(WaveformError):
        plan.stopped_figures(wave, VDD, moments, schedule.reads)


def test_stopped_run_without_valid_set_fails():
    schedule, moments = plan.stopped_schedule(16, 1)
    wave = stopped_wave(schedule, moments, valid_falls=0.0)
    with pytest.raises(WaveformError):
        plan.stopped_figures(wave, VDD, moments, schedule.reads)


def test_collapse_count_takes_each_cell_by_its_stored_side():
    lines = plan.collapsed_lines()
    assert len(lines) == base.ROWS
    assert lines[0].startswith("let collapsed = ((v(xbank.xarray.xcell_0_0.qb) - v(xbank.xarray.xcell_0_0.q))")
    assert "((v(xbank.xarray.xcell_0_1.q) - v(xbank.xarray.xcell_0_1.qb)) lt 0.1)" in lines[0]
    assert lines[1].startswith("let collapsed = collapsed + ((v(xbank.xarray.xcell_1_0.q)")
    assert sum(line.count(" lt ") for line in lines) == base.ROWS * base.COLUMNS


@pytest.mark.parametrize("order", [("high", "low"), ("low", "high")])
def test_worst_lost_is_picked_in_either_order(order):
    made = {"high": {"lost_while_valid": 7}, "low": {"lost_while_valid": 2}}
    assert plan.worst_lost({name: made[name] for name in order}) == 7


def test_worst_lost_of_no_runs_fails():
    with pytest.raises(ValueError):
        plan.worst_lost({})
