from bomret.waveform import WaveformError


def first_flip(sweep, q, qb, stored):
    """Sweep value at which a cell first holds the opposite of `stored`, or None.

    The crossing of q - qb through zero is interpolated between sweep points.
    """
    if not (len(sweep) == len(q) == len(qb)) or len(sweep) < 2:
        raise WaveformError("sweep and cell nodes differ in length or are too short")
    sign = 1.0 if stored else -1.0
    previous = sign * (q[0] - qb[0])
    if previous <= 0:
        raise WaveformError("cell does not hold its stored value at the start of the sweep")
    for k in range(1, len(sweep)):
        held = sign * (q[k] - qb[k])
        if held <= 0:
            share = previous / (previous - held)
            return sweep[k - 1] + share * (sweep[k] - sweep[k - 1])
        previous = held
    return None


def lowest_flip(sweep, cells):
    """Lowest flip level over `cells`, a dict of name -> (q, qb, stored).

    Returns (level, name); (None, None) when no cell flips within the sweep.
    """
    if not cells:
        raise WaveformError("no cells to judge")
    lowest, which = None, None
    for name, (q, qb, stored) in cells.items():
        level = first_flip(sweep, q, qb, stored)
        if level is not None and (lowest is None or level < lowest):
            lowest, which = level, name
    return lowest, which
