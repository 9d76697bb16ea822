import math

from bomret import retention_deck as plan
from bomret.trip import crossing_times, value_at
from bomret.waveform import WaveformError

FIRST_EVAL = 1e-6           # first rising edge of eval_clk, well before sleep
EVAL_EDGES_AWAKE = 3        # rising edges of eval_clk while awake, the last one just ahead of sleep
SLEEP_AFTER_EVAL = 20e-9    # the sleep-sampling clk edge follows a rising edge of eval_clk by this
UNGATED_WINDOW = 1e-6       # averaged just ahead of sleep
SETTLED = 0.02              # the two halves of the ungated window agree within this share
GATED = 11e-6               # asleep to the end of the run
# At ff the VGND reservoir puts the trip about 40 us after sleep, so the run goes on past it.
GATED_AT = {"ff": 46e-6}
MAX_STEP = 10e-9            # bounds the time step through gating
STOP_SETTLE = 1e-6          # left out after the trip before the stopped current is averaged
MIN_STOPPED = 2e-6          # shortest stopped window that is averaged
MIN_PERIODS = 3             # fewest whole evaluation periods that are averaged without a trip
# Sleep sampled just after an eval_clk edge arms the detector two edges later, and at ff
# the trip comes at the third decision, so only two whole periods precede it.
MIN_PERIODS_TRIPPED = 2
BLOCKS = {"xlogic": "logic", "xbank": "bank", "xdetector": "detector"}
LOADED = plan.OUTPUTS + ["above"]
WAVE = ["i(vbank)", "i(vdetector)", "i(vlogic)", "v(clk)", "v(eval_clk)", "v(valid)", "v(above)",
        "v(power)", "v(footer_on)", "v(sense)", "state_errors", "latch_errors"]


# SCHEDULE

def schedule(code, gated=GATED):
    """Reset, validate, awake with clk parked, then asleep from a clk edge just after an eval_clk edge.

    Returns the schedule, the source time of the sleep-sampling clk edge and the end of the run.
    """
    steps = plan.Schedule(code)
    steps.reset()
    steps.cycle(rst_n=1, validate=1)
    steps.cycle(rst_n=1)
    last_awake_edge = FIRST_EVAL + (EVAL_EDGES_AWAKE - 1) * plan.EVAL_PERIOD
    sleep_at = last_awake_edge + SLEEP_AFTER_EVAL
    if steps.time + plan.PERIOD > sleep_at - UNGATED_WINDOW - plan.PERIOD:
        raise ValueError("the awake clk cycles run into the ungated window")
    steps.time = sleep_at - plan.PERIOD
    steps.cycle(rst_n=1, sleep=1)
    stop = sleep_at + gated
    edge = FIRST_EVAL
    while edge < stop:
        steps.set("eval_clk", 1, edge)
        steps.set("eval_clk", 0, edge + plan.EVAL_PERIOD / 2)
        edge += plan.EVAL_PERIOD
    return steps, sleep_at, stop


# DECK

def blocks(top_text):
    """The block instances of spice/bomret.spice, each moved to a supply of its own (vdd_<block>)."""
    lines = []
    for line in top_text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    found = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0].lower() not in BLOCKS:
            continue
        if len(fields) < 4 or fields[-3:-1] != ["vdd", "vss"]:
            raise ValueError(f"instance {fields[0]} does not end in 'vdd vss <subcircuit>'")
        found[fields[0].lower()] = fields[:-3] + [f"vdd_{BLOCKS[fields[0].lower()]}", "vss", fields[-1]]
    missing = [name for name in BLOCKS if name not in found]
    if missing:
        raise ValueError(f"spice/bomret.spice has no instance {', '.join(missing)}")
    return [" ".join(found[name]) for name in BLOCKS]


def set_states():
    """.ic lines for the checkerboard, the read latches, the comparator and the trip latch."""
    return [".ic " + " ".join(f"v(rdata{k})=0 v(xbank.xsense{k}.rdata_n)={{vdd}}" for k in range(4)),
            ".ic v(above)=0 v(xdetector.outp)={vdd} v(xdetector.outn)={vdd}"] \
        + plan.pattern_lines(".ic", "vdd", bank="xbank")


def cell_nodes():
    return " ".join(f"v(xbank.xarray.xcell_{row}_{column}.{side})" for row in range(plan.ROWS)
                    for column in range(plan.COLUMNS) for side in ("q", "qb"))


def state_lines():
    """Control lines that count, at every time point, cells off the stored checkerboard and read latches not set."""
    terms = [f"((v(xbank.xsense{k}.rdata_n) - v(rdata{k})) lt 0)" for k in range(4)]
    return plan.count_lines("state_errors", plan.pattern_bits(0), bank="xbank") + [
        f"let latch_errors = {' + '.join(terms)}"]


def deck(steps, stop, includes, top_text, wave_file):
    lines = ["power of the bank gated against awake, with the detector and the logic on their own supplies"]
    lines += [f".include {path}" for path in includes]
    lines += [
        ".param inverse=0",
        "",
        "* SUPPLIES",
        "* One source a block, so that each current can be read; pin drivers and loads have their own.",
        "Vbank vdd_bank 0 {vdd}",
        "Vdetector vdd_detector 0 {vdd}",
        "Vlogic vdd_logic 0 {vdd}",
        "Vpins vdd_pins 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* PINS",
        "* Every pin is driven by a buffer from an edge source, as a standard cell would drive it.",
    ]
    for pin in plan.PINS:
        levels = steps.levels[pin]
        if all(when == 0 for when, _ in levels):
            # held from the start, such as the trim code
            lines.append(f"V{pin} {pin}_in 0 {'{vdd}' if levels[-1][1] else '0'}")
        else:
            lines.append(f"V{pin} {pin}_in 0 PWL({plan.pwl(levels)})")
        lines.append(f"Xdrive_{pin} {pin}_in vss vss vdd_pins vdd_pins {pin} sky130_fd_sc_hd__buf_2")
    lines += ["", "* LOADS", "* One standard-cell input on each output and on above."]
    for pin in LOADED:
        lines.append(f"Xload_{pin} {pin} vss vss vdd_pins vdd_pins {pin}_n sky130_fd_sc_hd__inv_1")
    lines += ["", "* BLOCKS", "* As in spice/bomret.spice; the sense pin (VGND) is left open."]
    lines += blocks(top_text)
    lines += [
        "",
        "* STATE",
        "* Cells in the checkerboard; read latches, comparator and trip latch set, since a symmetric",
        "* latch solves to its midpoint. Both are checked before sleep.",
    ]
    lines += set_states()
    cells = cell_nodes()
    latches = " ".join(f"v(rdata{k}) v(xbank.xsense{k}.rdata_n)" for k in range(4))
    measured = " ".join(name for name in WAVE if name.startswith(("i(", "v(")))
    lines += [
        "",
        "* Gear integration: the trapezoidal rule rang from sample to sample on every current",
        "* (2.5 uA on the idle detector's supply at ff), which corrupts averages over short windows.",
        "* gmin is 1e-15 S, since the kit's 1e-12 S on every junction added 2.7 nA to the awake bank at tt.",
        ".options klu method=gear gmin=1e-15",
        f".save {measured}",
        f".save {latches}",
        f".save {cells}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "* the maximum step is bounded, since long unbounded steps gave false VGND spikes",
        f"tran {MAX_STEP * 1e9:g}n {stop * 1e9:.1f}n 0 {MAX_STEP * 1e9:g}n",
    ]
    lines += state_lines()
    lines += [
        f"wrdata {wave_file} {' '.join(WAVE)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ARITHMETIC

def _check_record(time, signal):
    if len(time) != len(signal) or len(time) < 2:
        raise WaveformError("time and signal differ in length or are too short")
    if not all(math.isfinite(value) for value in time) or not all(math.isfinite(value) for value in signal):
        raise WaveformError("record holds a non-finite value")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError("time does not increase")


def charge(time, current, start, end):
    """Integral of `current` from `start` to `end` (trapezoids, ends interpolated)."""
    _check_record(time, current)
    if not start < end:
        raise WaveformError(f"window {start:g} to {end:g} is empty")
    points = [(start, value_at(time, current, start))]
    points += [(when, value) for when, value in zip(time, current) if start < when < end]
    points.append((end, value_at(time, current, end)))
    return sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))


def mean(time, current, start, end):
    """Average of `current` over `start` to `end`."""
    return charge(time, current, start, end) / (end - start)


def evaluation_periods(eval_rises, power_rises, before):
    """Whole periods of eval_clk (rise to rise) in which power rose, ending no later than `before`."""
    periods = []
    for start, end in zip(eval_rises, eval_rises[1:]):
        if end <= before and any(start <= when < end for when in power_rises):
            periods.append((start, end))
    return periods


def breakeven(time, drawn, sleep, trip, ungated, stopped):
    """Sleep time (from `sleep`) after which gating has drawn no more charge than the ungated bank.

    `drawn` is the gated current (bank plus detector), integrated from `sleep` to
    `trip`; from the trip on it is taken as `stopped`. Returns None where the
    stopped current is not below `ungated`, so that gating never pays.
    """
    _check_record(time, drawn)
    if not (math.isfinite(ungated) and math.isfinite(stopped)) or ungated <= 0 or stopped < 0:
        raise ValueError(f"currents must be finite, ungated positive: {ungated!r}, {stopped!r}")
    if not time[0] <= sleep < trip <= time[-1]:
        raise WaveformError(f"sleep {sleep:g} and trip {trip:g} do not lie in order inside the record")
    if stopped >= ungated:
        return None
    excess = charge(time, drawn, sleep, trip) - ungated * (trip - sleep)
    if excess > 0:
        return trip - sleep + excess / (ungated - stopped)

    # Already below the ungated charge at the trip: the last time it crossed down, if it was ever above.
    points = [(sleep, value_at(time, drawn, sleep))]
    points += [(when, value) for when, value in zip(time, drawn) if sleep < when < trip]
    points.append((trip, value_at(time, drawn, trip)))
    cumulative, previous, last_down = 0.0, 0.0, 0.0
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        cumulative += (t1 - t0) * (i0 + i1) / 2
        excess = cumulative - ungated * (t1 - sleep)
        if previous > 0 >= excess:
            last_down = t0 - sleep + (t1 - t0) * previous / (previous - excess)
        previous = excess
    return last_down


# FIGURES

def figures(wave, vdd, sleep_at, stop):
    """The bench's figures from the record of one run; anything missing or out of order raises.

    `sleep_at` is the source time of the sleep-sampling clk edge and `stop` the end of the run.
    """
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, not {vdd!r}")
    missing = [name for name in ["time"] + WAVE if name not in wave]
    if missing:
        raise WaveformError(f"the record has no {', '.join(missing)}")
    time = wave["time"]
    half = vdd / 2
    bank = [-value for value in wave["i(vbank)"]]
    detector = [-value for value in wave["i(vdetector)"]]
    logic = [-value for value in wave["i(vlogic)"]]
    gated = [b + d for b, d in zip(bank, detector)]
    if time[-1] < stop - plan.PERIOD:
        raise WaveformError(f"the record ends at {time[-1]:g} s, before the run's end {stop:g} s")

    # AWAKE
    rises = crossing_times(time, wave["v(clk)"], half, "rise", after=sleep_at - plan.PERIOD / 2)
    if not rises:
        raise WaveformError("no sleep-sampling clk edge")
    sleep = rises[0]
    end = sleep_at - plan.PERIOD
    start = end - UNGATED_WINDOW
    middle = (start + end) / 2
    for name in ("v(valid)", "v(footer_on)"):
        if value_at(time, wave[name], end) < half:
            raise WaveformError(f"{name} is low at {end:g} s, before sleep")
    for name in ("state_errors", "latch_errors"):
        errors = max(value for when, value in zip(time, wave[name]) if start <= when <= end)
        if errors != 0:
            raise WaveformError(f"{name} reached {errors:g} while awake, before sleep")
    ungated = mean(time, bank, start, end)
    first, second = mean(time, bank, start, middle), mean(time, bank, middle, end)
    if not ungated > 0 or abs(first - second) > SETTLED * ungated:
        raise WaveformError(f"awake bank current not settled: {first:g} A then {second:g} A")
    result = {"ungated_na": 1e9 * ungated, "detector_standby_na": 1e9 * mean(time, detector, start, end)}

    if value_at(time, wave["v(footer_on)"], time[-1]) > half:
        raise WaveformError("footer_on is still high at the end of the run, so the bank never slept")

    # EVALUATIONS AND TRIP
    eval_rises = crossing_times(time, wave["v(eval_clk)"], half, "rise", after=sleep)
    power_rises = crossing_times(time, wave["v(power)"], half, "rise", after=sleep)
    above_rises = crossing_times(time, wave["v(above)"], half, "rise", after=sleep)
    valid_falls = crossing_times(time, wave["v(valid)"], half, "fall", after=sleep)
    if bool(above_rises) != bool(valid_falls):
        raise WaveformError(f"above rose at {above_rises} but valid fell at {valid_falls}")
    trip = valid_falls[0] if valid_falls else None
    periods = evaluation_periods(eval_rises, power_rises, above_rises[0] if above_rises else stop)
    fewest = MIN_PERIODS_TRIPPED if above_rises else MIN_PERIODS
    if len(periods) < fewest:
        raise WaveformError(f"{len(periods)} whole evaluation periods before the trip, fewer than {fewest}")
    energy = sum(charge(time, detector, a, b) for a, b in periods) / len(periods) * vdd
    result["energy_pj"] = 1e12 * energy
    result["evaluations_averaged"] = len(periods)

    # GATED
    if trip is None:
        window = (periods[0][0], periods[-1][1])
    else:
        window = (trip + STOP_SETTLE, time[-1])
        if window[1] - window[0] < MIN_STOPPED:
            raise WaveformError(f"the trip at {trip:g} s leaves under {MIN_STOPPED:g} s of stopped current")
        result["trip_us"] = 1e6 * (trip - sleep)
        result["evaluations_after_trip"] = sum(1 for when in power_rises if when > above_rises[0])
        result["detector_stopped_na"] = 1e9 * mean(time, detector, *window)
    gated_now = mean(time, gated, *window)
    result["gated_na"] = 1e9 * gated_now
    result["gated_bank_na"] = 1e9 * mean(time, bank, *window)
    result["saving_pct"] = 100 * (ungated - gated_now) / ungated
    if trip is not None:
        point = breakeven(time, gated, sleep, trip, ungated, gated_now)
        if point is None:
            result["breakeven_never"] = 1
        else:
            result["breakeven_us"] = 1e6 * point
    result["logic_na"] = 1e9 * mean(time, logic, *window)
    result["sense_end_mv"] = 1e3 * wave["v(sense)"][-1]
    return result
