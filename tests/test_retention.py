import pytest

from bomret.retention import first_flip, lowest_flip
from bomret.waveform import WaveformError

SWEEP = [0.1 * k for k in range(11)]


def holding(stored, flip_index=None):
    """Node voltages of a cell that holds `stored` until sweep point flip_index."""
    q, qb = [], []
    for k in range(len(SWEEP)):
        value = stored if flip_index is None or k < flip_index else 1 - stored
        q.append(1.8 if value else 0.0)
        qb.append(0.0 if value else 1.8)
    return q, qb


def test_flip_of_a_one_is_interpolated():
    q, qb = holding(1, flip_index=6)
    assert first_flip(SWEEP, q, qb, 1) == pytest.approx(0.55)


def test_flip_of_a_zero_is_interpolated():
    q, qb = holding(0, flip_index=3)
    assert first_flip(SWEEP, q, qb, 0) == pytest.approx(0.25)


def test_cell_that_holds_never_flips():
    q, qb = holding(1)
    assert first_flip(SWEEP, q, qb, 1) is None


def test_wrong_stored_value_fails():
    q, qb = holding(1)
    with pytest.raises(WaveformError):
        first_flip(SWEEP, q, qb, 0)


@pytest.mark.parametrize("order", [("early", "late"), ("late", "early")])
def test_lowest_is_picked_in_either_order(order):
    made = {"early": (*holding(1, flip_index=2), 1), "late": (*holding(0, flip_index=8), 0)}
    cells = {name: made[name] for name in order}
    level, which = lowest_flip(SWEEP, cells)
    assert which == "early"
    assert level == pytest.approx(0.15)


def test_no_flip_anywhere():
    assert lowest_flip(SWEEP, {"a": (*holding(1), 1)}) == (None, None)


def test_length_mismatch_fails():
    q, qb = holding(1)
    with pytest.raises(WaveformError):
        first_flip(SWEEP[:-1], q, qb, 1)


def test_no_cells_fails():
    with pytest.raises(WaveformError):
        lowest_flip(SWEEP, {})
