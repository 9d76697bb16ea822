from bomret.trip import value_at
from bomret.waveform import WaveformError


def restored(q, qb, stored, swing):
    """True when a woken cell holds `stored` with its nodes at least `swing` apart."""
    held = (q - qb) if stored else (qb - q)
    return held >= swing


def first_lost_level(levels, checks, time, cells, swing):
    """Lowest held level after whose wake some cell does not hold its stored value.

    The cells are read at `checks`, one time after the wake from each level of
    `levels`. `cells` maps a name to (q, qb, stored) recorded against `time`.
    Only the reading after the wake counts, whatever the sign during the hold.
    Returns (index, name) of the lowest such level, or (None, None) when every
    wake restores every cell.
    """
    if not cells:
        raise WaveformError("no cells to judge")
    if not levels or len(checks) != len(levels):
        raise WaveformError(f"{len(levels)} held levels against {len(checks)} check times")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise WaveformError("held levels do not rise")
    for name, (q, qb, _) in cells.items():
        if not len(q) == len(qb) == len(time):
            raise WaveformError(f"cell {name} and the time record differ in length")
    for index, when in enumerate(checks):
        for name, (q, qb, stored) in cells.items():
            if not restored(value_at(time, q, when), value_at(time, qb, when), stored, swing):
                return index, name
    return None, None


def refined_levels(floor, coarse, first, count):
    """`count` levels spaced evenly inside the coarse step below coarse[first]."""
    if not 0 <= first < len(coarse):
        raise WaveformError(f"no coarse level {first}")
    low = coarse[first - 1] if first else floor
    step = (coarse[first] - low) / (count + 1)
    return [low + step * (k + 1) for k in range(count)]


def flip_bracket(tested, lowest_lost, floor):
    """Flip level midway between the lowest lost level and the highest level below it
    that every wake restored (or `floor` where none was tested), and half that gap.
    Returns (None, None) when no level was lost."""
    if lowest_lost is None:
        return None, None
    if lowest_lost not in tested:
        raise WaveformError(f"lost level {lowest_lost} was not among the tested levels")
    below = [level for level in tested if level < lowest_lost]
    low = max(below) if below else floor
    if low >= lowest_lost:
        raise WaveformError("lost level lies at or below the floor")
    return (low + lowest_lost) / 2, (lowest_lost - low) / 2
