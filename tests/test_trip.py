import pathlib

import pytest

from bomret.trip import crossing_time, crossing_times, decided_trip, index_at
from bomret.waveform import WaveformError, read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.8


def load(name):
    wave = read_wrdata(CASES / name, ["v(vgnd)", "v(fire)", "v(above)"])
    return wave["time"], wave["v(vgnd)"], wave["v(fire)"], wave["v(above)"]


def test_rising_ramp_recovers_a_trip_between_decisions():
    trip = decided_trip(*load("decide_rise.txt"), VDD, "rise")
    assert trip.resolution == pytest.approx(0.0005, rel=1e-3)
    assert abs(trip.level - 0.50123) <= trip.resolution / 2
    assert trip.level == pytest.approx(0.50100, abs=1e-6)


def test_falling_ramp_recovers_a_trip_between_decisions():
    trip = decided_trip(*load("decide_fall.txt"), VDD, "fall")
    assert trip.resolution == pytest.approx(0.001, rel=1e-3)
    assert abs(trip.level - 0.49871) <= trip.resolution / 2
    assert trip.level == pytest.approx(0.49900, abs=1e-6)
    assert trip.delay is None


def test_decision_time_and_delay():
    trip = decided_trip(*load("decide_rise.txt"), VDD, "rise")
    # 0.495 + 0.0005 (k + 0.5) first exceeds 0.50123 at k = 12
    assert trip.decided == pytest.approx(12.5e-6, abs=2e-9)
    assert trip.delay == pytest.approx(5.5e-9, abs=1e-9)


def test_share_is_of_vdd_not_half_vdd():
    time, sense, fire, above = load("decide_rise.txt")
    level = decided_trip(time, sense, fire, above, VDD).level
    assert abs(level - 0.5) < 0.01
    assert abs(decided_trip(time, sense, fire, above, VDD / 2).level - 2 * level) < 1e-5


def test_wrong_direction_is_rejected():
    with pytest.raises(WaveformError):
        decided_trip(*load("decide_rise.txt"), VDD, "fall")
    with pytest.raises(WaveformError):
        decided_trip(*load("decide_fall.txt"), VDD, "rise")


def test_no_decision_changes_fails():
    with pytest.raises(WaveformError):
        decided_trip(*load("decide_none.txt"), VDD, "rise")


def test_no_decisions_fails():
    time, sense, fire, above = load("decide_rise.txt")
    with pytest.raises(WaveformError):
        decided_trip(time, sense, [0.0] * len(fire), above, VDD)


def test_crossing_interpolates():
    assert crossing_time([0.0, 1.0, 2.0], [0.0, 0.0, 2.0], 0.5, "rise") == pytest.approx(1.25)
    assert crossing_time([0.0, 1.0, 2.0], [2.0, 2.0, 0.0], 0.5, "fall") == pytest.approx(1.75)


def test_unknown_edge_fails():
    with pytest.raises(ValueError):
        crossing_time([0.0, 1.0], [0.0, 1.0], 0.5, "up")
    with pytest.raises(ValueError):
        decided_trip(*load("decide_rise.txt"), VDD, "up")


@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt", "truncated.txt", "no_output.txt"])
def test_bad_waveform_fails(name):
    with pytest.raises(WaveformError):
        read_wrdata(CASES / name, ["v(sense)", "v(above)"])


def test_empty_waveform_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(WaveformError):
        read_wrdata(empty, ["v(sense)"])


def test_first_crossing_and_every_crossing_agree():
    time, signal = [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 2.0, 0.0, 2.0, 0.0]
    assert crossing_times(time, signal, 1.0, "rise") == pytest.approx([0.5, 2.5])
    assert crossing_times(time, signal, 1.0, "rise", after=1.0) == pytest.approx([2.5])
    assert crossing_time(time, signal, 1.0, "fall") == pytest.approx(1.5)


def test_index_at_is_the_last_sample_not_after():
    time = [0.0, 1.0, 2.0, 3.0]
    assert [index_at(time, when) for when in (0.0, 0.5, 1.0, 2.9, 3.0)] == [0, 0, 1, 2, 3]
    with pytest.raises(WaveformError):
        index_at(time, 3.5)
