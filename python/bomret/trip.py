from bomret.waveform import WaveformError


def crossing_time(time, signal, level, edge):
    """Time of the first crossing of `level` by `signal` in direction `edge`.

    `edge` is "rise" or "fall". The crossing is linearly interpolated between
    samples. No crossing in that direction raises WaveformError.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    if len(time) != len(signal) or len(time) < 2:
        raise WaveformError("time and signal differ in length or are too short")
    for k in range(1, len(signal)):
        before, after = signal[k - 1], signal[k]
        crossed = before < level <= after if edge == "rise" else before > level >= after
        if crossed:
            share = (level - before) / (after - before)
            return time[k - 1] + share * (time[k] - time[k - 1])
    raise WaveformError(f"signal never crosses {level:g} on a {edge} edge")


def value_at(time, signal, when):
    """Linear interpolation of `signal` at `when`, which must lie inside the record."""
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"time {when:g} lies outside the record")
    for k in range(1, len(time)):
        if time[k] >= when:
            share = (when - time[k - 1]) / (time[k] - time[k - 1])
            return signal[k - 1] + share * (signal[k] - signal[k - 1])
    return signal[-1]


def trip_level(time, sense, output, vdd, edge="rise"):
    """Sense voltage, as a share of vdd, where `output` crosses vdd/2 on `edge`.

    A ramp of either direction can be read: a rising ramp that sets the output
    uses edge="rise", a falling ramp that clears it uses edge="fall".
    """
    if vdd <= 0:
        raise ValueError("vdd must be positive")
    when = crossing_time(time, output, vdd / 2, edge)
    return value_at(time, sense, when) / vdd
