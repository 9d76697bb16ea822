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


def bisection_levels(floor, top, outcomes):
    """Held levels of a flip search that tries `top` first and then halves the bracket.

    `outcomes` holds, for each level tried so far, True where a cell was lost
    after its wake. The search stops at once when nothing is lost at `top`.
    Returns the levels tried, one more than `outcomes` while the search goes on.
    """
    if not floor < top:
        raise WaveformError(f"floor {floor:g} does not lie below top {top:g}")
    levels, low, high = [top], floor, top
    for index, lost in enumerate(outcomes):
        if index == 0 and not lost:
            return levels
        if lost:
            high = levels[-1]
        else:
            low = levels[-1]
        levels.append((low + high) / 2)
    return levels


def flip_ends(tested, lowest_lost, floor):
    """Ends of the bracket around the flip level: the highest level below the lowest lost one that every
    wake restored (or `floor` where none was tested), and the lowest lost level. (None, None) when no
    level was lost."""
    if lowest_lost is None:
        return None, None
    if lowest_lost not in tested:
        raise WaveformError(f"lost level {lowest_lost} was not among the tested levels")
    below = [level for level in tested if level < lowest_lost]
    low = max(below) if below else floor
    if low >= lowest_lost:
        raise WaveformError("lost level lies at or below the floor")
    return low, lowest_lost


def bank_ends(brackets, top):
    """Flip bracket of the bank from one (low, high) per pattern, high None where no wake lost a cell.

    The bank flips at the lowest of the patterns' flip levels, so the high end is the
    lowest high end, and the low end the lowest low end, the only level every pattern
    is known to restore. Returns (top, None) when no pattern lost a cell.
    """
    if not brackets:
        raise WaveformError("no pattern to judge")
    lost = [high for _, high in brackets if high is not None]
    if not lost:
        return top, None
    return min(low for low, _ in brackets), min(lost)
