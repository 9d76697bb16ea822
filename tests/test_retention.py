import pytest

from bomret.retention import bank_ends, bisection_levels, first_lost_level, flip_ends
from bomret.waveform import WaveformError

# HELD AND WOKEN
# Two held levels, each read 50 ns after its wake: 0 to 10 us held, wake at 10 us,
# read at 10.05 us; 11 to 21 us held, wake at 21 us, read at 21.05 us.
TIME = [0.0, 5e-6, 10e-6, 10.05e-6, 11e-6, 16e-6, 21e-6, 21.05e-6]
CHECKS = [10.05e-6, 21.05e-6]
LEVELS = [0.8, 0.9]


def woken(stored, hold_sign, restored_values):
    """q and qb of a cell: its sign through each hold, then its value after each wake."""
    sign = 1 if stored else -1
    q, qb = [], []
    for held, after in zip(hold_sign, restored_values):
        for _ in range(3):
            q.append(0.9 + sign * held * 0.01)
            qb.append(0.9 - sign * held * 0.01)
        q.append(1.8 if after else 0.0)
        qb.append(0.0 if after else 1.8)
    return q, qb


def test_right_sign_but_wrong_restored_value_is_a_flip():
    cells = {"a": (*woken(1, [1, 1], [1, 0]), 1)}
    assert first_lost_level(LEVELS, CHECKS, TIME, cells, 0.9) == (1, "a")


def test_wrong_sign_while_held_but_restored_is_no_flip():
    cells = {"a": (*woken(0, [-1, -1], [0, 0]), 0)}
    assert first_lost_level(LEVELS, CHECKS, TIME, cells, 0.9) == (None, None)


def test_weak_restore_is_a_flip():
    q, qb = woken(1, [1, 1], [1, 1])
    q[3], qb[3] = 1.0, 0.8
    assert first_lost_level(LEVELS, CHECKS, TIME, {"a": (q, qb, 1)}, 0.9) == (0, "a")


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_lowest_lost_level_in_either_order(order):
    made = {"low": (*woken(0, [1, 1], [1, 1]), 0), "high": (*woken(1, [1, 1], [1, 0]), 1)}
    cells = {name: made[name] for name in order}
    assert first_lost_level(LEVELS, CHECKS, TIME, cells, 0.9) == (0, "low")


def test_levels_out_of_order_fail():
    cells = {"a": (*woken(1, [1, 1], [1, 1]), 1)}
    with pytest.raises(WaveformError):
        first_lost_level([0.9, 0.8], CHECKS, TIME, cells, 0.9)


def test_missing_check_time_fails():
    cells = {"a": (*woken(1, [1, 1], [1, 1]), 1)}
    with pytest.raises(WaveformError):
        first_lost_level(LEVELS, CHECKS[:1], TIME, cells, 0.9)


def test_check_outside_the_record_fails():
    cells = {"a": (*woken(1, [1, 1], [1, 1]), 1)}
    with pytest.raises(WaveformError):
        first_lost_level(LEVELS, [10.05e-6, 30e-6], TIME, cells, 0.9)


def test_short_record_fails():
    q, qb = woken(1, [1, 1], [1, 1])
    with pytest.raises(WaveformError):
        first_lost_level(LEVELS, CHECKS, TIME, {"a": (q[:-1], qb, 1)}, 0.9)


# FLIP LEVEL FROM THE TESTED LEVELS
def test_bisection_tries_the_top_then_halves():
    assert bisection_levels(0.8, 1.6, []) == [1.6]
    assert bisection_levels(0.8, 1.6, [True]) == pytest.approx([1.6, 1.2])
    assert bisection_levels(0.8, 1.6, [True, False]) == pytest.approx([1.6, 1.2, 1.4])
    assert bisection_levels(0.8, 1.6, [True, True]) == pytest.approx([1.6, 1.2, 1.0])


def test_bisection_stops_when_the_top_restores():
    assert bisection_levels(0.8, 1.6, [False]) == [1.6]
    assert bisection_levels(0.8, 1.6, [False, True]) == [1.6]


def test_bisection_with_its_floor_above_the_top_fails():
    with pytest.raises(WaveformError):
        bisection_levels(1.6, 0.8, [])


@pytest.mark.parametrize("tested", [[1.6, 1.2, 1.4, 1.3], [1.3, 1.4, 1.2, 1.6]])
def test_flip_ends_bracket_the_lowest_lost_level_in_either_order(tested):
    assert flip_ends(tested, 1.3, 0.8) == pytest.approx((1.2, 1.3))


def test_flip_below_every_tested_level_uses_the_floor():
    assert flip_ends([0.9, 1.0], 0.9, 0.8) == pytest.approx((0.8, 0.9))


def test_nothing_lost_gives_no_flip():
    assert flip_ends([0.9, 1.0], None, 0.8) == (None, None)


def test_lost_level_that_was_not_tested_fails():
    with pytest.raises(WaveformError):
        flip_ends([0.9, 1.0], 0.95, 0.8)


@pytest.mark.parametrize("order", [0, 1])
def test_bank_ends_take_the_lower_pattern_in_either_order(order):
    brackets = [(1.2, 1.3), (1.25, 1.35)]
    assert bank_ends(brackets[order:] + brackets[:order], 1.6) == pytest.approx((1.2, 1.3))


def test_a_pattern_that_restored_every_level_keeps_the_other_bracket():
    assert bank_ends([(1.6, None), (1.2, 1.3)], 1.6) == pytest.approx((1.2, 1.3))
    assert bank_ends([(1.6, None), (1.6, None)], 1.6) == (1.6, None)


def test_no_pattern_fails():
    with pytest.raises(WaveformError):
        bank_ends([], 1.6)
