import math

import pytest

from bomret.noise import (NoiseError, device_names, input_referred, integrate, integration_phase, ktc_volts,
                          read_noise)
from bomret.waveform import WaveformError

K_T = 1.380649e-23 * 300.15


def log_grid(low, high, per_decade):
    decades = math.log10(high / low)
    count = int(round(decades * per_decade))
    return [low * 10 ** (decades * k / count) for k in range(count + 1)]


def test_white_and_flicker_known_integral():
    # 1e-16 V^2/Hz white with a 1 MHz corner: 1e-10 ln(f2/f1) + 1e-16 (f2 - f1)
    freq = log_grid(1, 1e11, 10)
    density = [1e-16 + 1e-10 / f for f in freq]
    exact = 1e-10 * math.log(1e9 / 10) + 1e-16 * (1e9 - 10)
    assert integrate(freq, density, 10, 1e9) == pytest.approx(exact, rel=0.01)


def test_band_edges_between_samples():
    freq = log_grid(1, 1e10, 10)
    white = [4e-18] * len(freq)
    assert integrate(freq, white, 3.3, 7.7e8) == pytest.approx(4e-18 * (7.7e8 - 3.3), rel=1e-9)
    flicker = [1e-12 / f for f in freq]
    assert integrate(freq, flicker, 3.3, 7.7e8) == pytest.approx(1e-12 * math.log(7.7e8 / 3.3), rel=1e-9)


def test_rc_spectrum_integrates_to_ktc():
    # resistor noise on a capacitor: 4kTR / (1 + (2 pi f R C)^2) integrates to kT/C
    r, c = 220e3, 0.3e-12
    freq = log_grid(1, 1e13, 10)
    density = [4 * K_T * r / (1 + (2 * math.pi * f * r * c) ** 2) for f in freq]
    assert math.sqrt(integrate(freq, density, 1, 1e13)) == pytest.approx(ktc_volts(27, c), rel=0.01)


def test_ktc_of_one_picofarad():
    assert ktc_volts(27, 1e-12) == pytest.approx(64.4e-6, rel=1e-3)


@pytest.mark.parametrize("freq, density, band", [
    ([], [], (1, 2)),                                   # no spectrum
    ([1, 10, 100], [1e-16, 1e-16], (1, 100)),           # lengths differ
    ([1, 10, 100], [1e-16, float("nan"), 1e-16], (1, 100)),
    ([1, 10, 100], [1e-16, -1e-16, 1e-16], (1, 100)),
    ([1, 100, 10], [1e-16] * 3, (1, 10)),               # frequency does not increase
    ([1, 10, 100], [1e-16] * 3, (1, 1000)),             # band beyond the sweep
    ([1, 10, 100], [1e-16] * 3, (50, 20)),              # band reversed
])
def test_bad_spectrum_raises(freq, density, band):
    with pytest.raises(NoiseError):
        integrate(freq, density, *band)


def test_bad_capacitance_raises():
    with pytest.raises(NoiseError):
        ktc_volts(27, 0)


def test_zero_gain_raises():
    with pytest.raises(NoiseError):
        input_referred([1e-16], [0.0], [1e-8])


def test_referred_by_the_gain():
    # output density 2 nV/rtHz for 1 nV/rtHz at the input: a gain of 2
    assert input_referred([4e-18], [2e-9], [1e-9]) == pytest.approx([1e-18])


def test_device_totals_not_parts():
    header = ["frequency", "onoise_spectrum", "inoise_spectrum",
              "onoise.m.xa.msky130_fd_pr__nfet_01v8", "onoise.m.xa.msky130_fd_pr__nfet_01v8.id",
              "onoise.m.xa.msky130_fd_pr__nfet_01v8.1overf", "onoise_rsense", "onoise_rsense_thermal",
              "onoise_r.xa.xr0.rbody", "onoise_r.xa.xr0.rbody_1overf"]
    assert device_names(header) == ["onoise.m.xa.msky130_fd_pr__nfet_01v8", "onoise_r.xa.xr0.rbody",
                                    "onoise_rsense"]


def write_plot(path, rows):
    path.write_text("\n".join(" ".join(str(x) for x in row) for row in rows) + "\n")


def test_read_noise_sums_a_group(tmp_path):
    path = tmp_path / "plot.txt"
    write_plot(path, [
        ["frequency", "frequency", "inoise_spectrum", "onoise_spectrum", "onoise_ra", "onoise_ra_thermal",
         "onoise_rb", "onoise_rc"],
        [1, 1, 1e-9, 5e-9, 3e-9, 3e-9, 4e-9, 1e-9],
        [10, 10, 1e-9, 5e-9, 3e-9, 3e-9, 4e-9, 1e-9],
    ])
    spectra = read_noise(path, {"ab": ("onoise_ra", "onoise_rb")})
    assert spectra["ab"] == pytest.approx([25e-18, 25e-18])


def test_read_noise_missing_group_or_column_raises(tmp_path):
    path = tmp_path / "plot.txt"
    write_plot(path, [["frequency", "onoise_spectrum", "onoise_ra"], [1, 1e-9, 1e-9], [10, 1e-9, 1e-9]])
    with pytest.raises(NoiseError):
        read_noise(path, {"a": ("onoise_ra",)})
    write_plot(path, [["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_ra"],
                      [1, 1e-9, 1e-9, 1e-9], [10, 1e-9, 1e-9, 1e-9]])
    with pytest.raises(NoiseError):
        read_noise(path, {"b": ("onoise_rb",)})


def test_read_noise_garbled_raises(tmp_path):
    path = tmp_path / "plot.txt"
    write_plot(path, [["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_ra"],
                      [1, 1e-9, 1e-9, 1e-9], [10, "1.2.3", 1e-9, 1e-9]])
    with pytest.raises(WaveformError):
        read_noise(path, {"a": ("onoise_ra",)})
    with pytest.raises(NoiseError):
        read_noise(tmp_path / "absent.txt", {"a": ("onoise_ra",)})


def firing(settle):
    """Clock crossing 0.9 V at 1 ns; both outputs fall 1 V/ns until 1.5 ns, then the winner turns back up."""
    time = [k * 1e-11 for k in range(501)]
    clk = [0.0 if t < 0.95e-9 else min(1.8, (t - 0.95e-9) * 18e9) for t in time]
    fall = [1.8 - min(max(0.0, t - 1e-9), 0.5e-9) * 1e9 for t in time]
    outp = [f + max(0.0, t - 1.5e-9) * 1e9 for f, t in zip(fall, time)]
    outn = [max(settle, f - max(0.0, t - 1.5e-9) * 1e9) for f, t in zip(fall, time)]
    return time, clk, [min(1.8, v) for v in outp], outn


def test_integration_phase_from_clock_to_winner_turning():
    duration, common = integration_phase(*firing(0.0), 1.8)
    assert duration == pytest.approx(0.5e-9, rel=1e-6)
    assert common == pytest.approx(1.55, abs=1e-6)


def test_undecided_firing_raises():
    with pytest.raises(NoiseError):
        integration_phase(*firing(1.0), 1.8)
