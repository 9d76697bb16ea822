from bomret import power_deck
from bomret import retention_deck as plan
from bomret.trip import crossing_times, value_at
from bomret.waveform import WaveformError

WORDS = 64
MAX_STEP = 10e-9            # bounds the time step through gating
TICK = 200e-12              # breakpoint spacing over the first TICKED of the wake
TICKED = 10e-9

# SENSE RAMP
RAMP_BOTTOM = 0.46          # of vdd
RAMP_TOP = 0.54
RAMP_RATE = 0.01e6          # of vdd per second, 0.01 a period of eval_clk
VALID_HIGH_AT = 0.47        # of vdd on the sense pin, well below the trimmed trip
VALID_LOW_AT = 0.53         # well above it, after the one period a decision may lag
RELAY_CLOSE = 50e-9         # after the sleep-sampling edge
LEAD_START = 0.1e-6         # the source leaves 0 V here
RAMP_START = 2e-6           # and reaches the ramp's bottom here, before the first decision
RELAY_OPEN = 0.5e-6         # after the ramp's top
WAKE = 1e-6                 # sleep falls this long after the ramp's top
EARLY_ADDRESS = 63          # read presented at the edge that samples sleep low; row 15 is read last
RAMP_WAVE = ["v(sense)", "v(valid)"] + [f"v(rdata{k})" for k in range(4)] \
    + [f"v(xdut.xbank.wl{k})" for k in range(plan.ROWS)]

# EVAL_CLK STOPPED
STOP_AFTER = 2e-6           # eval_clk stops at its first edge to the held level this long after sleep
STOP_SETTLE = 1e-6          # left out after the stop before the detector current is averaged
VALID_BEFORE_WAKE = 10e-9
COLLAPSED = 0.1             # volts between q and qb toward the stored bit, below which a cell is lost
STOPPED_WAVE = ["i(vdetector)", "v(sense)", "v(valid)", "v(fire)"] + [f"v(rdata{k})" for k in range(4)] \
    + ["collapsed"]


# SCHEDULES

def _read_back(schedule, early_address=None):
    """Wake at the next edge, then read every word from the edge after it.

    Returns the source times of the edge that samples sleep low and of the first read.
    """
    if early_address is None:
        wake = schedule.cycle(rst_n=1)
    else:
        wake = schedule.word(early_address, rst_n=1, en=1)
    edges = []
    for address in range(WORDS):
        edges.append(schedule.word(address, rst_n=1, en=1))
        schedule.reads.append((edges[-1] + plan.PERIOD - plan.READ_BEFORE_EDGE, plan.checkerboard(address, 0)))
    schedule.cycle(rst_n=1)
    return wake, edges[0]


def ramp_schedule(code):
    """Reset, validate and asleep while the tester ramps the sense pin, then woken and read.

    Returns the schedule and its moments (source times): the sleep-sampling edge,
    the tester's ramp and relay, the wake edge and the first read edge.
    """
    schedule = plan.Schedule(code)
    schedule.reset()
    # a validate cycle and a sleep cycle come ahead of the gate
    start = schedule.time + 3 * plan.PERIOD
    sample = start - plan.PERIOD
    ramp_end = sample + RAMP_START + (RAMP_TOP - RAMP_BOTTOM) / RAMP_RATE
    schedule.gate(ramp_end + WAKE - start)
    if abs(schedule.gates[-1][0] - start) > 1e-15:
        raise ValueError("the gate did not start where the ramp expects")
    wake, first = _read_back(schedule, EARLY_ADDRESS)
    moments = {
        "sample": sample,
        "relay_close": sample + RELAY_CLOSE,
        "lead_start": sample + LEAD_START,
        "ramp_start": sample + RAMP_START,
        "ramp_end": ramp_end,
        "relay_open": ramp_end + RELAY_OPEN,
        "wake": wake,
        "first_read": first,
    }
    return schedule, moments


def stopped_schedule(code, level, gated=plan.GATED):
    """Reset, validate and asleep for `gated`, with eval_clk held at `level` (0 or 1) from 2 us into sleep.

    Returns the schedule and its moments: the sleep-sampling edge, the stop, the
    end of gating, the wake edge and the first read edge.
    """
    if level not in (0, 1):
        raise ValueError(f"eval_clk can stop at 0 or 1, not {level!r}")
    schedule = plan.Schedule(code)
    schedule.reset()
    start = schedule.gate(gated)
    sample = start - plan.PERIOD
    end = schedule.gates[-1][1]
    edges = schedule.levels["eval_clk"]
    held = [k for k, (when, value) in enumerate(edges) if when >= sample + STOP_AFTER and value == level]
    if not held or edges[held[0]][0] >= end - STOP_SETTLE:
        raise ValueError(f"no edge of eval_clk to {level} between 2 us into sleep and the wake")
    del edges[held[0] + 1:]
    wake, first = _read_back(schedule)
    moments = {"sample": sample, "stop": edges[-1][0], "end": end, "wake": wake, "first_read": first}
    return schedule, moments


# DECKS

def _ns(when):
    return f"{when * 1e9:.3f}n"


def _control(stop, wave_file, wave, counts=()):
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {MAX_STEP * 1e9:g}n {_ns(stop)} 0 {MAX_STEP * 1e9:g}n",
        *counts,
        f"wrdata {wave_file} {' '.join(wave)}",
        ".endc",
        ".end",
        "",
    ]


def tick_lines(wake):
    points = " ".join(f"{_ns(wake + k * TICK)} {k % 2}" for k in range(round(TICKED / TICK)))
    return [
        "* WAKE TIME POINTS",
        "* Each corner is a breakpoint, so the step stays at 200 ps over the first 10 ns of the wake.",
        "* With no limit, the cells' return from a high VGND depends on the step.",
        f"Vtick tick 0 PWL(0 0 {points})",
        "Rtick tick 0 1meg",
        "",
    ]


def collapsed_lines(bank="xbank"):
    """Control lines that count, at every time point, cells holding less than COLLAPSED toward the checkerboard."""
    return plan.count_lines("collapsed", plan.pattern_bits(0), COLLAPSED, bank)


def ramp_deck(schedule, moments, includes, wave_file):
    lines = ["valid on a slow ramp of the sense pin across the trip, then wake and read"]
    lines += plan.circuit(schedule, includes)
    tester = " ".join([
        "0 0",
        f"{_ns(moments['lead_start'])} 0",
        f"{_ns(moments['ramp_start'])} {{{RAMP_BOTTOM}*vdd}}",
        f"{_ns(moments['ramp_end'])} {{{RAMP_TOP}*vdd}}",
    ])
    close, release = moments["relay_close"], moments["relay_open"]
    coil = f"0 0 {_ns(close)} 0 {_ns(close + 10e-9)} 1 {_ns(release)} 1 {_ns(release + 10e-9)} 0"
    lines += [
        "* TESTER",
        "* The tester's source reaches the sense pin through 1 kOhm and a relay, closed while",
        "* the bank sleeps and opened before the wake.",
        f"Vtester tester 0 PWL({tester})",
        "Rtester tester relay 1k",
        "Srelay relay sense coil 0 tester_relay",
        f"Vcoil coil 0 PWL({coil})",
        ".model tester_relay sw vt=0.5 vh=0 ron=1 roff=1e12",
        "",
        *tick_lines(moments["wake"]),
        "* STATE",
        "* The cells start in the checkerboard. The read latches, comparator and trip latch are",
        "* set, since a symmetric latch solves to its midpoint.",
        ".param inverse=0",
        ".ic " + " ".join(f"v(rdata{k})=0 v(xdut.xbank.xsense{k}.rdata_n)={{vdd}}" for k in range(4)),
        ".ic v(xdut.above)=0 v(xdut.xdetector.outp)={vdd} v(xdut.xdetector.outn)={vdd}",
    ]
    lines += plan.pattern_lines(".ic", "vdd")
    lines += ["", ".options klu", f".save {' '.join(RAMP_WAVE)}"]
    lines += _control(schedule.time + plan.PERIOD, wave_file, RAMP_WAVE)
    return "\n".join(lines)


def stopped_deck(schedule, moments, includes, top_text, wave_file):
    """The blocks of spice/bomret.spice on supplies of their own, so that the detector's current can be read."""
    lines = ["retention at ff with eval_clk stopped while asleep"]
    lines += [f".include {path}" for path in includes]
    lines += [
        ".param inverse=0",
        "",
        "* SUPPLIES",
        "Vbank vdd_bank 0 {vdd}",
        "Vdetector vdd_detector 0 {vdd}",
        "Vlogic vdd_logic 0 {vdd}",
        "Vpins vdd_pins 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* PINS",
    ]
    for pin in plan.PINS:
        lines.append(f"V{pin} {pin}_in 0 PWL({plan.pwl(schedule.levels[pin])})")
        lines.append(f"Xdrive_{pin} {pin}_in vss vss vdd_pins vdd_pins {pin} sky130_fd_sc_hd__buf_2")
    lines += ["", "* LOADS"]
    for pin in plan.OUTPUTS:
        lines.append(f"Xload_{pin} {pin} vss vss vdd_pins vdd_pins {pin}_n sky130_fd_sc_hd__inv_1")
    lines += ["", "* BLOCKS", "* The sense pin (VGND) is left open."]
    lines += power_deck.blocks(top_text)
    lines += ["", *tick_lines(moments["wake"])]
    lines += [
        "* STATE",
        "* The cells start in the checkerboard. The read latches, comparator and trip latch are",
        "* set, since a symmetric latch solves to its midpoint.",
    ]
    lines += power_deck.set_states()
    cells = power_deck.cell_nodes()
    lines += [
        "",
        "* Gear integration, since the trapezoidal rule rings from sample to sample on the supply currents.",
        ".options klu method=gear",
        f".save {' '.join(name for name in STOPPED_WAVE if name.startswith(('i(', 'v(')))}",
        f".save {cells}",
    ]
    lines += _control(schedule.time + plan.PERIOD, wave_file, STOPPED_WAVE, collapsed_lines())
    return "\n".join(lines)


# FIGURES

def _require(wave, names):
    missing = [name for name in ["time"] + names if name not in wave]
    if missing:
        raise WaveformError(f"the record has no {', '.join(missing)}")


def _require_reads(time, reads):
    if not reads:
        raise WaveformError("no reads to judge")
    if time[-1] < reads[-1][0]:
        raise WaveformError(f"the record ends at {time[-1]:g} s, before the last read")


def bit_errors(wave, reads, vdd):
    """Bits of rdata0 to rdata3 that differ from each expected word at its read time."""
    names = [f"v(rdata{k})" for k in range(4)]
    _require(wave, names)
    _require_reads(wave["time"], reads)
    errors = 0
    for when, word in reads:
        for bit, name in enumerate(names):
            high = value_at(wave["time"], wave[name], when) > vdd / 2
            errors += high != bool((word >> bit) & 1)
    return errors


def opened_wordlines(wave, start, end, vdd):
    """Wordlines of the bank that rise above vdd/2 anywhere from `start` to `end`."""
    names = [f"v(xdut.xbank.wl{k})" for k in range(plan.ROWS)]
    _require(wave, names)
    time = wave["time"]
    if not time[0] <= start < end <= time[-1]:
        raise WaveformError(f"window {start:g} to {end:g} does not lie inside the record")
    inside = [k for k, when in enumerate(time) if start <= when <= end]
    opened = 0
    for name in names:
        levels = [value_at(time, wave[name], start), value_at(time, wave[name], end)]
        levels += [wave[name][k] for k in inside]
        opened += max(levels) > vdd / 2
    return opened


def ramp_figures(wave, vdd, moments, reads):
    """Valid at 0.47 and 0.53 VDD on the rising sense pin, the sense level where valid fell, the read back."""
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, not {vdd!r}")
    _require(wave, ["v(sense)", "v(valid)"])
    time, sense, valid = wave["time"], wave["v(sense)"], wave["v(valid)"]
    half = vdd / 2
    _require_reads(time, reads)

    result = {}
    for name, share in (("valid_before", VALID_HIGH_AT), ("valid_after", VALID_LOW_AT)):
        passes = crossing_times(time, sense, share * vdd, "rise", after=moments["sample"])
        if not passes or passes[0] > moments["relay_open"]:
            raise WaveformError(f"the sense pin never rose through {share} VDD while the tester drove it")
        result[name] = int(value_at(time, valid, passes[0]) > half)
    falls = crossing_times(time, valid, half, "fall", after=moments["sample"])
    falls = [when for when in falls if when < moments["wake"]]
    if falls:
        result["valid_fell_vdd"] = value_at(time, sense, falls[0]) / vdd
    result["sense_wake_mv"] = 1e3 * value_at(time, sense, moments["wake"])
    result["bit_errors"] = bit_errors(wave, reads, vdd)
    result["early_read_wordlines"] = opened_wordlines(wave, moments["wake"], moments["first_read"], vdd)
    return result


def stopped_figures(wave, vdd, moments, reads):
    """Valid and VGND at the end of gating, the read back, the bits lost while valid read 1,
    and the detector's current once eval_clk has stopped.

    Cells are judged where valid fell, or at the end of gating if it never did.
    """
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, not {vdd!r}")
    _require(wave, STOPPED_WAVE)
    time = wave["time"]
    half = vdd / 2
    _require_reads(time, reads)
    if value_at(time, wave["v(valid)"], moments["sample"] + plan.PERIOD / 2) < half:
        raise WaveformError("valid did not rise at the edge that samples sleep")

    # VALID AND VGND
    result = {}
    valid_end = int(value_at(time, wave["v(valid)"], moments["end"] - VALID_BEFORE_WAKE) > half)
    result["valid_end"] = valid_end
    judged = moments["end"] - VALID_BEFORE_WAKE
    falls = crossing_times(time, wave["v(valid)"], half, "fall", after=moments["sample"] + plan.PERIOD / 2)
    if falls and falls[0] < judged:
        judged = falls[0]
        result["valid_fell_us"] = 1e6 * (falls[0] - moments["sample"])
    result["sense_wake_mv"] = 1e3 * value_at(time, wave["v(sense)"], moments["wake"])
    held = [level for when, level, valid in zip(time, wave["v(sense)"], wave["v(valid)"])
            if moments["sample"] + plan.PERIOD / 2 <= when <= judged and valid > half]
    result["sense_valid_max_vdd"] = max(held) / vdd
    crossed = crossing_times(time, wave["v(sense)"], half, "rise", after=moments["sample"])
    if crossed and crossed[0] < moments["wake"]:
        result["sense_half_us"] = 1e6 * (crossed[0] - moments["sample"])
    # The stop edge's own decision, if any, comes within a clk period of it.
    result["decisions_after_stop"] = len(crossing_times(time, wave["v(fire)"], half, "rise",
                                                        after=moments["stop"] + plan.PERIOD))

    # CELLS
    # A collapsed cell is resolved at the wake by what little is left between q and qb, so it can
    # read right by chance (at ff a finer time step across the wake turned 256 wrong bits into
    # none). It counts as lost even then.
    errors = bit_errors(wave, reads, vdd)
    collapsed = round(value_at(time, wave["collapsed"], judged))
    result["bit_errors"] = errors
    result["collapsed_while_valid"] = collapsed
    result["lost_while_valid"] = max(collapsed, errors if valid_end else 0)

    # DETECTOR
    window = (moments["stop"] + STOP_SETTLE, moments["end"])
    result["detector_stopped_na"] = -1e9 * power_deck.mean(time, wave["i(vdetector)"], *window)
    return result


def worst_lost(runs):
    """Most bits lost while valid read 1, over the runs given as {name: figures}."""
    if not runs:
        raise ValueError("no runs to judge")
    return max(figures["lost_while_valid"] for figures in runs.values())
