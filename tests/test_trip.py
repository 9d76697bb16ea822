import pathlib

import pytest

from bomret.trip import crossing_time, trip_level
from bomret.waveform import WaveformError, read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.8


def load(name):
    wave = read_wrdata(CASES / name, ["v(sense)", "v(above)"])
    return wave["time"], wave["v(sense)"], wave["v(above)"]


def test_rising_ramp_known_trip():
    time, sense, above = load("ramp_rise.txt")
    assert trip_level(time, sense, above, VDD, "rise") == pytest.approx(0.52, abs=2e-4)


def test_falling_ramp_known_trip():
    time, sense, above = load("ramp_fall.txt")
    assert trip_level(time, sense, above, VDD, "fall") == pytest.approx(0.53, abs=2e-4)


def test_edges_are_not_swapped():
    time, sense, above = load("ramp_pulse.txt")
    assert trip_level(time, sense, above, VDD, "rise") == pytest.approx(0.45, abs=1e-3)
    assert trip_level(time, sense, above, VDD, "fall") == pytest.approx(0.55, abs=1e-3)


def test_wrong_edge_has_no_crossing():
    time, sense, above = load("ramp_rise.txt")
    with pytest.raises(WaveformError):
        trip_level(time, sense, above, VDD, "fall")


def test_share_is_of_vdd_not_half_vdd():
    time, sense, above = load("ramp_rise.txt")
    result = trip_level(time, sense, above, VDD, "rise")
    assert abs(result - 0.52) < 0.01
    assert abs(result - 1.04) > 0.1 and abs(result - 0.26) > 0.1


def test_crossing_interpolates():
    assert crossing_time([0.0, 1.0, 2.0], [0.0, 0.0, 2.0], 0.5, "rise") == pytest.approx(1.25)
    assert crossing_time([0.0, 1.0, 2.0], [2.0, 2.0, 0.0], 0.5, "fall") == pytest.approx(1.75)


def test_unknown_edge_fails():
    with pytest.raises(ValueError):
        crossing_time([0.0, 1.0], [0.0, 1.0], 0.5, "up")


@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt", "truncated.txt", "no_output.txt"])
def test_bad_waveform_fails(name):
    with pytest.raises(WaveformError):
        load(name)


def test_empty_waveform_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(WaveformError):
        read_wrdata(empty, ["v(sense)"])
