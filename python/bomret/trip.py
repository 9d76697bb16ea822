import bisect

from bomret.waveform import WaveformError


def crossing_time(time, signal, level, edge):
    """Time of the first crossing of `level` by `signal` in direction `edge`.

    `edge` is "rise" or "fall". The crossing is linearly interpolated between
    samples. No crossing in that direction raises WaveformError.
    """
    for when in _crossings(time, signal, level, edge):
        return when
    raise WaveformError(f"signal never crosses {level:g} on a {edge} edge")


def crossing_times(time, signal, level, edge, after=None):
    """Every crossing of `level` by `signal` in direction `edge` later than `after`, interpolated."""
    return [when for when in _crossings(time, signal, level, edge) if after is None or when > after]


def _crossings(time, signal, level, edge):
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    if len(time) != len(signal) or len(time) < 2:
        raise WaveformError("time and signal differ in length or are too short")
    for k in range(1, len(signal)):
        before, now = signal[k - 1], signal[k]
        if before < level <= now if edge == "rise" else before > level >= now:
            yield time[k - 1] + (level - before) / (now - before) * (time[k] - time[k - 1])


def index_at(time, when):
    """Index of the last sample at or before `when`, which must lie inside the record."""
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"time {when:g} lies outside the record")
    return bisect.bisect_right(time, when) - 1


def value_at(time, signal, when):
    """Linear interpolation of `signal` at `when`, which must lie inside the record."""
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"time {when:g} lies outside the record")
    high = min(max(bisect.bisect_left(time, when), 1), len(time) - 1)
    share = (when - time[high - 1]) / (time[high] - time[high - 1])
    return signal[high - 1] + share * (signal[high] - signal[high - 1])


class Trip:
    """A trip read from the decisions of a clocked comparator on a slow ramp."""

    def __init__(self, level, resolution, decided, delay):
        self.level = level              # share of vdd, midway between the last two decisions
        self.resolution = resolution    # share of vdd between those decisions
        self.decided = decided          # time of the decision that changed the output
        self.delay = delay              # from that decision to the output rising through vdd/2, rising ramps only


def decided_trip(time, sense, fire, above, vdd, edge="rise", read_after=400e-9):
    """Trip of a comparator that decides at each rising edge of `fire`.

    The outcome of a decision is `above` read `read_after` seconds later. On a
    rising ramp (edge="rise") the trip lies between the sense level at the last
    decision that read low and the first that read high; a falling ramp reads
    the other way. The level is the midpoint, and the resolution is the step of
    the ramp between those two decisions.
    """
    if vdd <= 0:
        raise ValueError("vdd must be positive")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    half = vdd / 2
    decisions = [when for when in crossing_times(time, fire, half, "rise") if when + read_after <= time[-1]]
    outcomes = [value_at(time, above, when + read_after) > half for when in decisions]
    before = edge == "fall"

    for k in range(1, len(decisions)):
        if outcomes[k - 1] == before and outcomes[k] != before:
            if any(outcome != before for outcome in outcomes[:k]):
                raise WaveformError("the comparator output changed before the trip")
            low = value_at(time, sense, decisions[k - 1])
            high = value_at(time, sense, decisions[k])
            delay = None
            if not before:
                start = index_at(time, decisions[k])
                delay = crossing_time(time[start:], above[start:], half, "rise") - decisions[k]
            return Trip((low + high) / 2 / vdd, abs(high - low) / vdd, decisions[k], delay)
    raise WaveformError(f"no decision changed the output on a {edge} ramp")
