def search(decide, bits=5):
    """Successive approximation over a `bits`-wide code, most significant bit first.

    `decide(code)` returns True while the comparator still finds the sense pin
    above the tap that `code` selects. Each bit is kept while that holds, so the
    result is the highest code whose tap lies below the sense level (0 when
    none does). Returns the code and the list of codes tried.
    """
    code = 0
    tried = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        tried.append(trial)
        if decide(trial):
            code = trial
    return code, tried


def tap_share(code, steps=31, low=0.40, span=0.20):
    """Nominal tap of the ladder as a share of vdd."""
    return low + span * code / steps
