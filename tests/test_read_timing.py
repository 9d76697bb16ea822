import pytest

from bomret import read_timing as plan
from bomret import retention_deck as macro
from bomret.waveform import WaveformError

VDD = 1.8
PERIOD = macro.PERIOD
STEP = 10e-12
EDGE = 100e-12


def ramp(t, start, rising, edge=EDGE):
    """0 to 1 (or 1 to 0) over `edge` from `start`."""
    share = min(max((t - start) / edge, 0.0), 1.0)
    return share if rising else 1.0 - share


def synthetic(reads, split_after=0.3e-9, precharge_after=0.4e-9, column_after=0.2e-9, late=None,
              wrong=None, differential=0.3, missing=None):
    """A record of `reads`, one a period: sa_en rises at the falling clk edge, each sa_done
    `split_after` later, pre_n falls `precharge_after` after the last sa_done, and col lines
    change `column_after` after each rising edge. The last read holds its levels to the end, so
    that a late split there can run past the next edge.

    `late` = (read number, amp, seconds) delays one sa_done; `wrong` = read number whose rdata0
    is inverted; `missing` = (read number, amp) whose sa_done never rises.
    """
    start, stop = reads[0].edge - PERIOD, reads[-1].edge + 2 * PERIOD
    count = round((stop - start) / STEP) + 1
    wave = {name: [0.0] * count for name in plan.WAVE}
    wave["time"] = [start + k * STEP for k in range(count)]
    for k, t in enumerate(wave["time"]):
        for number, read in enumerate(reads):
            last = number == len(reads) - 1
            # col of this read from its edge, col of the next address from the next edge
            if read.edge + column_after <= t < read.edge + PERIOD + column_after:
                wave[plan.col(read.column)][k] = VDD * ramp(t, read.edge + column_after, True)
            if last and t >= read.edge + PERIOD:
                wave[plan.col(read.next_column)][k] = VDD * ramp(t, read.edge + PERIOD + column_after, True)
            if not read.edge <= t < (stop if last else read.edge + PERIOD):
                continue
            low = read.edge + PERIOD / 2
            delays = [split_after] * plan.AMPS
            if late is not None and late[0] == number:
                delays[late[1]] += late[2]
            wave[plan.CLOCK][k] = VDD * ramp(t, low, False)
            wave[plan.SA_EN][k] = VDD * ramp(t, low, True)
            wave[plan.PRE_N][k] = VDD * ramp(t, low + max(delays) + precharge_after, False)
            for amp in range(plan.AMPS):
                one = (read.expected >> amp) & 1
                if missing != (number, amp):
                    wave[plan.done(amp)][k] = VDD * ramp(t, low + delays[amp], True)
                wave[plan.dl(amp)][k] = VDD - (0 if one else differential)
                wave[plan.dlb(amp)][k] = VDD - (differential if one else 0)
                falling, holding = (plan.out(amp, "a"), plan.out(amp, "b")) if one else \
                    (plan.out(amp, "b"), plan.out(amp, "a"))
                wave[falling][k] = VDD * ramp(t, low + delays[amp] - 0.15e-9, False, 0.2e-9)
                wave[holding][k] = VDD
                wave[plan.rdata(amp)][k] = VDD * (1 - one if wrong == number and amp == 0 else one)
    return wave


def reads_at(columns, words):
    edges = [100e-9 + k * PERIOD for k in range(len(columns))]
    following = columns[1:] + [(columns[-1] + 1) % 4]
    return [plan.Read(edge, 0, column, word, nxt, False)
            for edge, column, word, nxt in zip(edges, columns, words, following)]


# PATTERN AND SCHEDULE

def test_row_zero_reads_each_value_against_a_column_of_the_other():
    for column in range(macro.COLUMNS):
        others = {plan.stored(row, column) for row in range(1, macro.ROWS)}
        assert others == {1 - plan.stored(0, column)}


def test_pattern_lines_hold_one_cell_each():
    lines = plan.pattern_lines()
    assert len(lines) == macro.ROWS * macro.COLUMNS
    assert lines[0] == ".ic v(xdut.xbank.xarray.xcell_0_0.qb)={vdd} v(xdut.xbank.xarray.xcell_0_0.q)=0"
    assert lines[1] == ".ic v(xdut.xbank.xarray.xcell_0_1.q)={vdd} v(xdut.xbank.xarray.xcell_0_1.qb)=0"


def test_column_changes_after_every_read():
    reads = plan.schedule(16).reads
    assert 8 <= len(plan.OPERATIONS) <= 16
    assert all(read.next_column != read.column for read in reads)
    columns = [column for _, _, column, _ in plan.OPERATIONS] + [plan.AFTER]
    for number, (kind, _, column, _) in enumerate(plan.OPERATIONS):
        if kind == "read":
            assert columns[number + 1] != column


def test_every_amplifier_reads_both_values_at_the_worst_row():
    reads = plan.schedule(16).reads
    for amp in range(plan.AMPS):
        worst = {(read.expected >> amp) & 1 for read in reads if read.row == plan.WORST_ROW}
        every = {(read.expected >> amp) & 1 for read in reads}
        assert worst == {0, 1} and every == {0, 1}


def test_a_read_follows_a_write_to_its_column_with_the_other_word_and_with_the_same():
    reads = plan.schedule(16).reads
    writes = {number: (column, data) for number, (kind, _, column, data) in enumerate(plan.OPERATIONS)
              if kind == "write"}
    after = []
    for number, (column, data) in writes.items():
        kind, _, next_column, _ = plan.OPERATIONS[number + 1]
        assert kind == "read" and next_column == column
        after.append(data)
    flagged = [read for read in reads if read.after_write]
    assert len(flagged) == 2
    relations = {read.expected ^ data for read, data in zip(flagged, after)}
    assert relations == {0b1111, 0}


def test_written_word_is_expected_back():
    reads = plan.schedule(16).reads
    back = [read for read in reads if read.row == 12 and read.column == 1]
    assert back and all(read.expected == 0b0101 for read in back)


def test_reads_are_one_period_apart_with_writes_between():
    burst = plan.schedule(16)
    edges = [read.edge for read in burst.reads]
    gaps = [round((later - earlier) / PERIOD) for earlier, later in zip(edges, edges[1:])]
    assert gaps == [1, 1, 2, 1, 2, 1, 1, 1, 1]
    # one reset edge, then the first access
    assert burst.first_access == pytest.approx(2 * PERIOD)
    assert burst.steps.time == pytest.approx(edges[-1] + PERIOD)
    rst = burst.steps.levels["rst_n"]
    assert rst[-1] == (pytest.approx(1.25 * PERIOD), 1)


def test_contents_hold_the_writes():
    burst = plan.schedule(16)
    for kind, row, column, data in plan.OPERATIONS:
        if kind == "write":
            assert plan.word(burst.contents, row, column) == data
    changed = {(row, column) for row in range(macro.ROWS) for column in range(macro.COLUMNS)
               if burst.contents[row][column] != plan.stored(row, column)}
    # the write at row 5 rewrites what the cells hold; the one at row 12 flips its four cells
    assert changed == {(12, 4 * k + 1) for k in range(plan.AMPS)}


def test_no_access_is_started_by_a_sleep_edge():
    burst = plan.schedule(16)
    assert [value for _, value in burst.steps.levels["sleep"]] == [0]


def test_deck_saves_the_wave_and_bounds_the_step():
    burst = plan.schedule(16)
    text = plan.deck(burst.steps, burst.contents, ["header.spice", "cells.spice"], "wave.txt")
    assert ".save " + " ".join(plan.WAVE) in text
    assert f" 0 {plan.MAX_STEP * 1e12:.0f}p uic" in text
    assert "Xdut " in text and "sky130_fd_sc_hd__buf_2" in text and "sky130_fd_sc_hd__inv_1" in text
    assert text.count(".ic v(xdut.xbank.xarray") == 256
    assert "wrdata wave.txt " + " ".join(plan.WAVE + plan.CHECKS) in text


def test_state_lines_count_cells_off_the_bits():
    bits = [[plan.stored(row, column) for column in range(macro.COLUMNS)] for row in range(macro.ROWS)]
    lines = plan.state_lines("start_errors", bits)
    assert len(lines) == macro.ROWS
    assert lines[0].startswith("let start_errors = ((v(xdut.xbank.xarray.xcell_0_0.qb) - "
                               "v(xdut.xbank.xarray.xcell_0_0.q)) lt 0) + ")
    assert lines[1].startswith("let start_errors = start_errors + ((v(xdut.xbank.xarray.xcell_1_0.q)")
    assert all(line.count(" lt 0)") == macro.COLUMNS for line in lines)


def test_cell_errors_before_the_first_access_and_at_the_end():
    wave = {"time": [0, 0.5e-9, 2e-9, 30e-9, 50e-9, 60e-9],
            "start_errors": [3, 1, 0, 0, 2, 5], "end_errors": [9, 9, 9, 4, 1, 0]}
    # the start at 0 and 0.5 ns and everything after the first access at 40 ns are left out
    assert plan.cell_errors(wave, 40e-9) == 0
    wave["start_errors"][3] = 1
    wave["end_errors"][-1] = 2
    assert plan.cell_errors(wave, 40e-9) == 3
    with pytest.raises(WaveformError):
        plan.cell_errors(wave, 0.2e-9)


# MEASUREMENT

def test_margins_of_a_clean_burst():
    reads = reads_at([0, 1, 2, 3], [0b1010, 0b0101, 0b1010, 0b0101])
    result = plan.figures(synthetic(reads), reads, VDD)
    # sa_done through vdd/2 half an edge after its start, pre_n half an edge after its own
    assert result["split_margin_ns"] == pytest.approx(0.4, abs=0.02)
    assert result["precharge_margin_ns"] == pytest.approx(0.4, abs=0.02)
    assert result["column_margin_ns"] == pytest.approx(10 - 0.3 + 0.2, abs=0.02)
    assert result["dataline_split_mv"] == pytest.approx(300, abs=1)
    assert result["sense_delay_ns"] == pytest.approx(0.3, abs=0.02)
    assert result["pair_lead_ns"] == pytest.approx(0.1, abs=0.02)
    assert result["read_errors"] == 0
    assert result["splits_missing"] == 0 and result["precharge_missing"] == 0
    assert result["reads"] == 4


def test_a_late_amplifier_sets_the_margin_against_the_others():
    reads = reads_at([0, 1, 2, 3], [0b1010, 0b0101, 0b1010, 0b0101])
    result = plan.figures(synthetic(reads, late=(2, 3, 1.0e-9)), reads, VDD)
    # the late one still leads pre_n, which waits for it; the split figure follows the late amp
    assert result["split_margin_ns"] == pytest.approx(0.4, abs=0.02)
    assert result["sense_delay_ns"] == pytest.approx(1.3, abs=0.02)


def test_a_split_after_the_precharge_start_is_negative():
    reads = reads_at([0, 1, 2, 3], [0b1010, 0b0101, 0b1010, 0b0101])
    # pre_n falls 0.5 ns after sa_en, as if it waited for three amplifiers only; amp 2 splits at 1.3 ns
    result = plan.figures(synthetic(reads, late=(1, 2, 1.0e-9), precharge_after=-0.8e-9), reads, VDD)
    assert result["split_margin_ns"] == pytest.approx(-0.8, abs=0.02)
    assert result["precharge_margin_ns"] == pytest.approx(-0.8, abs=0.02)


def test_a_split_after_the_column_change_is_negative():
    reads = reads_at([0, 1, 2, 3], [0b1010, 0b0101, 0b1010, 0b0101])
    result = plan.figures(synthetic(reads, late=(3, 0, 10.5e-9)), reads, VDD)
    # split 20.8 ns after the edge, next col at 20.2 ns, pre_n (waiting for it) at 21.2 ns
    assert result["split_margin_ns"] == pytest.approx(-0.6, abs=0.02)
    assert result["column_margin_ns"] == pytest.approx(-0.6, abs=0.02)


def test_a_missing_split_counts_at_the_end_of_the_window():
    reads = reads_at([0, 1, 2, 3], [0b1010, 0b0101, 0b1010, 0b0101])
    result = plan.figures(synthetic(reads, missing=(0, 2)), reads, VDD)
    assert result["splits_missing"] == 1
    assert result["split_margin_ns"] < -9


def test_a_wrong_bit_is_a_word_read_wrong():
    reads = reads_at([0, 1, 2, 3], [0b1010, 0b0101, 0b1010, 0b0101])
    result = plan.figures(synthetic(reads, wrong=2), reads, VDD)
    assert result["read_errors"] == 1


def test_dataline_split_is_signed_by_the_expected_bit():
    reads = reads_at([0, 1], [0b1010, 0b0101])
    wave = synthetic(reads)
    # the record holds the other word on the datalines: every amplifier sees the wrong sign
    flipped = [plan.Read(read.edge, 0, read.column, read.expected ^ 0b1111, read.next_column, False)
               for read in reads]
    assert plan.figures(wave, flipped, VDD)["dataline_split_mv"] == pytest.approx(-300, abs=1)


def test_a_read_without_a_column_change_is_refused():
    reads = reads_at([0, 1], [0b1010, 0b0101])
    wave = synthetic(reads)
    same = [plan.Read(reads[0].edge, 0, 0, reads[0].expected, 0, False)]
    with pytest.raises(ValueError):
        plan.figures(wave, same, VDD)


def test_a_record_that_ends_early_is_refused():
    reads = reads_at([0, 1], [0b1010, 0b0101])
    wave = synthetic(reads)
    short = {name: values[: len(values) // 2] for name, values in wave.items()}
    with pytest.raises(WaveformError):
        plan.figures(short, reads, VDD)

