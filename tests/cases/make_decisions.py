"""Writes the decision records for the trip extractor tests (decide_rise, decide_fall, decide_none)."""

VDD = 1.8
PERIOD = 1e-6
EDGE = 1e-9
DELAY = 5e-9
PERIODS = 20


def pulse(time, start, width):
    """Level of a pulse of `width` from `start`, with linear edges of EDGE."""
    rise = min(max((time - start) / EDGE, 0.0), 1.0)
    fall = min(max((time - start - width) / EDGE, 0.0), 1.0)
    return VDD * (rise - fall)


def record(sense, decide, held):
    """fire rises at the middle of every period; above follows the decision DELAY later.

    Every signal is piecewise linear, so rows are written at the corners only.
    """
    decisions = [k * PERIOD + PERIOD / 2 for k in range(PERIODS)]
    width = PERIODS * PERIOD if held else PERIOD / 2 - DELAY
    sets = [when + DELAY for when in decisions if decide(sense(when))]
    if held:
        sets = sets[:1]
    corners = {0.0, PERIODS * PERIOD}
    for start, length in [(when, PERIOD / 2 - EDGE) for when in decisions] + [(when, width) for when in sets]:
        corners.update(round(when, 12) for when in (start, start + EDGE, start + length, start + length + EDGE))
    rows = []
    for time in sorted(when for when in corners if when <= PERIODS * PERIOD):
        fire = sum(pulse(time, when, PERIOD / 2 - EDGE) for when in decisions)
        above = sum(pulse(time, when, width) for when in sets)
        rows.append((time, sense(time), fire, min(above, VDD)))
    return rows


def write(name, rows):
    with open(name, "w") as handle:
        handle.write("time v(vgnd) v(fire) v(above)\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# rising at 0.9 mV/us (0.0005 VDD a period) from 0.495 VDD, latch held as asleep, trip at 0.50123 VDD
write("decide_rise.txt", record(lambda t: VDD * (0.495 + 0.0005e6 * t), lambda v: v > 0.50123 * VDD, True))

# falling at 1.8 mV/us (0.001 VDD a period) from 0.505 VDD, latch cleared each period as in test, trip at 0.49871 VDD
write("decide_fall.txt", record(lambda t: VDD * (0.505 - 0.001e6 * t), lambda v: v > 0.49871 * VDD, False))

# rising, but the comparator never decides high
write("decide_none.txt", record(lambda t: VDD * (0.495 + 0.0005e6 * t), lambda v: False, True))
