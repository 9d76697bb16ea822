import math

from bomret.trip import crossing_time, value_at
from bomret.waveform import read_wrdata

BOLTZMANN = 1.380649e-23   # J/K
ZERO_CELSIUS = 273.15      # K

# Spectra from ngspice are densities in V/sqrt(Hz), and every integral here is of their square.

# the whole-circuit vectors of an ngspice noise plot, not one device's
TOTALS = ("frequency", "onoise_spectrum", "inoise_spectrum")


class NoiseError(ValueError):
    pass


def _segment(f1, s1, f2, s2):
    """Integral over one segment on which the density follows a power law.

    A power law is a straight line on log-log axes, exact for white and 1/f
    noise. A zero at either end falls back to the trapezoid.
    """
    if s1 == 0 or s2 == 0:
        return 0.5 * (s1 + s2) * (f2 - f1)
    slope = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * math.log(f2 / f1)
    return s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def _density_at(f1, s1, f2, s2, f):
    """The density at f inside a segment, on the same power law."""
    if s1 == 0 or s2 == 0:
        return s1 + (s2 - s1) * (f - f1) / (f2 - f1)
    return s1 * (s2 / s1) ** (math.log(f / f1) / math.log(f2 / f1))


def integrate(freq, density, f_low, f_high):
    """Integral of a power spectral density (V^2/Hz) from f_low to f_high, in V^2.

    The frequencies must be positive and increase; the densities must be finite
    and not negative; the band must lie inside the sampled range. Anything else
    raises NoiseError.
    """
    if len(freq) != len(density) or len(freq) < 2:
        raise NoiseError("frequency and density differ in length or hold fewer than two points")
    for f, s in zip(freq, density):
        if not (math.isfinite(f) and math.isfinite(s)):
            raise NoiseError("a frequency or a density is not finite")
        if f <= 0 or s < 0:
            raise NoiseError(f"frequency {f:g} not positive or density {s:g} negative")
    if any(later <= earlier for earlier, later in zip(freq, freq[1:])):
        raise NoiseError("frequency does not increase")
    if not freq[0] <= f_low < f_high <= freq[-1]:
        raise NoiseError(f"band {f_low:g} to {f_high:g} Hz lies outside {freq[0]:g} to {freq[-1]:g} Hz")

    total = 0.0
    for k in range(1, len(freq)):
        f1, f2, s1, s2 = freq[k - 1], freq[k], density[k - 1], density[k]
        lo, hi = max(f1, f_low), min(f2, f_high)
        if lo >= hi:
            continue
        total += _segment(lo, _density_at(f1, s1, f2, s2, lo), hi, _density_at(f1, s1, f2, s2, hi))
    return total


def ktc_volts(temp_celsius, capacitance):
    """Root of kT/C: the noise that any resistance leaves on a capacitor, in V."""
    if capacitance <= 0:
        raise NoiseError(f"capacitance {capacitance:g} F is not positive")
    kelvin = temp_celsius + ZERO_CELSIUS
    if kelvin <= 0:
        raise NoiseError(f"temperature {temp_celsius:g} C is below absolute zero")
    return math.sqrt(BOLTZMANN * kelvin / capacitance)


def device_names(header):
    """The names of whole devices in the header of an ngspice noise plot.

    ngspice writes each device's total and its parts (.id, .1overf, _thermal,
    ...); a part's name is a total's name with one more segment after a dot or
    an underscore, so it is left out.
    """
    names = set(header) - set(TOTALS)
    devices = []
    for name in sorted(names):
        cut = max(name.rfind("."), name.rfind("_"))
        if cut > 0 and name[:cut] in names:
            continue
        devices.append(name)
    return devices


def read_noise(path, groups):
    """Spectra of a noise plot written by `wrdata FILE all`.

    `groups` maps a label to the substrings that pick its devices. Returns the
    frequency, the output and input densities (V/sqrt(Hz)) and, for each label,
    the summed power density of its devices at the output (V^2/Hz). A group that
    picks no device raises NoiseError.
    """
    try:
        with open(path) as handle:
            header = [name.lower() for name in handle.readline().split()]
    except OSError as error:
        raise NoiseError(f"cannot read noise file {path}: {error}") from error
    missing = [name for name in TOTALS if name not in header]
    if missing:
        raise NoiseError(f"noise file {path} has no {', '.join(missing)}")
    devices = device_names(header)
    picked = {label: [d for d in devices if any(key in d for key in keys)] for label, keys in groups.items()}
    for label, names in picked.items():
        if not names:
            raise NoiseError(f"no device in {path} matches the group {label}")
    wanted = sorted({d for names in picked.values() for d in names} | {"onoise_spectrum", "inoise_spectrum"})
    wave = read_wrdata(path, wanted)
    spectra = {
        "frequency": wave["time"],
        "onoise": wave["onoise_spectrum"],
        "inoise": wave["inoise_spectrum"],
    }
    for label, names in picked.items():
        spectra[label] = [sum(wave[d][k] ** 2 for d in names) for k in range(len(wave["time"]))]
    return spectra


def input_referred(output_power, onoise, inoise):
    """Refer output power densities (V^2/Hz) to the input by the gain onoise / inoise."""
    if not len(output_power) == len(onoise) == len(inoise):
        raise NoiseError("spectra differ in length")
    referred = []
    for power, out, into in zip(output_power, onoise, inoise):
        if out <= 0 or into <= 0:
            raise NoiseError("zero noise at the output or the input leaves no gain to refer by")
        referred.append(power * (into / out) ** 2)
    return referred


def integration_phase(time, clk, outp, outn, vdd):
    """Integration phase of a StrongARM comparator from a firing that decides.

    It runs from the clock crossing vdd/2 to the lowest point of the output
    that wins: until then both outputs fall together as the input pair
    discharges them; after it the latch pulls the winner back up. Returns the
    duration in s and the output common mode halfway through, in V. A firing
    that does not decide, or whose winner has no lowest point inside the
    record, raises NoiseError.
    """
    if abs(outp[-1] - outn[-1]) < vdd / 2:
        raise NoiseError(f"the comparator did not decide: outputs end {abs(outp[-1] - outn[-1]):.3f} V apart")
    start = crossing_time(time, clk, vdd / 2, "rise")
    winner = outp if outp[-1] > outn[-1] else outn
    after = [k for k, t in enumerate(time) if t >= start]
    lowest = min(after, key=lambda k: winner[k])
    if lowest in (after[0], after[-1]):
        raise NoiseError("the winning output has no lowest point after the clock edge")
    duration = time[lowest] - start
    common = [(p + n) / 2 for p, n in zip(outp, outn)]
    return duration, value_at(time, common, start + duration / 2)
