import pytest

from bomret.sar import search, tap_share


def comparator(sense, offset=0.0):
    return lambda code: sense + offset > tap_share(code)


def test_forced_half_lands_on_highest_tap_below():
    code, tried = search(comparator(0.50))
    assert code == 15
    assert tap_share(15) < 0.50 < tap_share(16)
    assert tried[0] == 16 and len(tried) == 5


@pytest.mark.parametrize("sense, expected", [(0.45, 7), (0.55, 23), (0.30, 0), (0.70, 31)])
def test_search_over_range(sense, expected):
    assert search(comparator(sense))[0] == expected


def test_offset_sign_moves_code_the_right_way():
    assert search(comparator(0.50, +0.02))[0] > 15
    assert search(comparator(0.50, -0.02))[0] < 15


def test_taps_are_equal_steps():
    assert tap_share(0) == pytest.approx(0.40)
    assert tap_share(31) == pytest.approx(0.60)
    assert tap_share(16) - tap_share(15) == pytest.approx(0.2 / 31)
