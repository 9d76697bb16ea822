import pytest

from bomret import retention_deck as plan


def test_each_pin_changes_in_time_order():
    schedule = plan.full([(0, plan.GATED), (1, 3e-6)], 16)
    for pin, levels in schedule.levels.items():
        times = [when for when, _ in levels]
        assert times == sorted(times), pin
        assert all(later - earlier > plan.EDGE for earlier, later in zip(times[1:], times[2:])), pin


def test_gates_have_the_asked_lengths_in_order():
    schedule = plan.full([(0, plan.GATED), (1, 3e-6)], 16)
    lengths = [end - start for start, end in schedule.gates]
    assert lengths == pytest.approx([plan.GATED, 3e-6])


def test_reads_expect_the_pattern_then_its_inverse():
    schedule = plan.full([(0, 1e-6), (1, 1e-6)], 16)
    expected = [value for _, value in schedule.reads]
    assert len(expected) == 128
    assert expected[:4] == [0, 15, 0, 15]
    assert expected[4:8] == [15, 0, 15, 0]
    assert expected[64:68] == [15, 0, 15, 0]


def test_clock_is_parked_while_gated():
    schedule = plan.full([(0, 2e-6), (1, 2e-6)], 16)
    for start, end in schedule.gates:
        edges = [when for when, value in schedule.levels["clk"] if start < when < end]
        assert edges == []
        rising = [when for when, value in schedule.levels["eval_clk"] if value and start <= when < end]
        assert len(rising) == 2


def test_sleep_is_sampled_just_after_a_rising_edge_of_eval_clk():
    schedule = plan.full([(0, 3e-6), (1, 3e-6)], 16)
    sleeps = [when for when, value in schedule.levels["sleep"] if value]
    clock = [when for when, value in schedule.levels["clk"] if value]
    evaluations = [when for when, value in schedule.levels["eval_clk"] if value]
    for setup in sleeps:
        sample = min(when for when in clock if when > setup)
        latest = max(when for when in evaluations if when <= sample)
        assert 0 < sample - latest <= 10e-9


@pytest.mark.parametrize("code", [16, 9])
def test_trim_holds_the_code_given(code):
    schedule = plan.full([(1, 1e-6)], code)
    bits = [schedule.levels[f"trim{k}"] for k in range(5)]
    assert sum(levels[0][1] << k for k, levels in enumerate(bits)) == code
    assert all(len(levels) == 1 for levels in bits)
    assert [value for _, value in schedule.reads[:2]] == [15, 0]


def test_code_outside_the_trim_range_fails():
    with pytest.raises(ValueError):
        plan.Schedule(32)
