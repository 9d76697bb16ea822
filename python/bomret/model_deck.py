import math
import re
import subprocess

from bomret.model_fit import ModelError
from bomret.run import BenchError
from bomret.trip import crossing_time
from bomret.waveform import WaveformError

BLOCKS = ["spice/array.spice", "spice/bank.spice"]
STATE = "benches/bank_state_ic.spice"
STATE_SAVES = "benches/bank_state_save.spice"
STATE_CHECK = "benches/bank_state_check.ctl"
MODEL = "model/bomret_model.sv"

# The kit's default gmin of 1e-12 S on every junction draws about 0.3 nA from VGND at 0.5 V,
# which outweighs the whole gated array at ss and 0 C (0.17 nA); abstol follows it down.
OPTIONS = ".options klu gmin=1e-15 abstol=1e-15"
SPLIT_LIMIT = 0.01          # volts; a cell or latch split less than this is lost
VSAT_GUESS = 0.8            # of vdd, VGND and the low cell nodes at the start of the gated operating point
FOOTER_INJECT = 100e-6      # through the conducting footer, for its on resistance
INJECT_AT = 50e-9
GATED_RUN = 20e-9           # after the gated operating point, to check the latches
AWAKE_RUN = 100e-9
TRIP_LEVEL = 0.5            # of vdd, where c_vgnd is read
SETTLE = 100e-9             # left out after the start of each held level
HELD = 200e-9               # the current into the held VGND is averaged over this
LIFT = 0.01                 # volts, VGND raised after the held window to read its capacitance
LIFT_TIME = 20e-9
AFTER = 100e-9              # charge of the lift counted over this from its start
TAIL = 50e-9                # held current at the raised level averaged over this
HALVES_LIMIT = 2.0          # percent between the currents of the two halves of the held window
HOLD_ITEMS = ("inflow", "early", "late", "cap", "supply", "split")
GATE_AT = 100e-9            # footer_on falls here in the turn-off run and the reference, from awake
TURNOFF_WINDOW = 20e-9      # after footer_on crosses VDD/2, where the lowest VGND is the turn-off step
GATE_EDGE = 100e-12         # of the source into the footer_on cell
GATE_LATE = 10e-9           # footer_on must cross VDD/2 within this of its source edge
REFERENCE = 20e-6           # after footer_on crosses VDD/2
SAMPLES_US = (2, 5, 20)

BANK_INPUTS = 16            # row, col, din, pre_n, wl_en, we_en, sa_en: all tied low
OUTPUTS = [f"rdata{k}" for k in range(4)] + [f"done{k}" for k in range(4)]

FIXTURE = """\
.param awake=0 gating=0 level=0 inject=0
.param cell_low={{level}} cell_high={{vdd}}

* SUPPLIES
Vbank vdd 0 {{vdd}}
Vlogic vddl 0 {{vdd}}

* INPUTS
* Clock parked: wordlines off and precharge on; footer_on high only while awake, from the
* top level's own output cell. With gating=1 it falls at {gate}, from awake.
Vhold hold_src 0 0
Xhold hold_src 0 0 vddl vddl low sky130_fd_sc_hd__buf_4
Vfoot foot_src 0 PWL(0 {{(1-awake)*vdd}} {gate} {{(1-awake)*vdd}} {gate_end} {{(1-awake+gating)*vdd}})
Xfoot foot_src 0 0 vddl vddl footer_on sky130_fd_sc_hd__clkinv_1
Xbank {inputs} footer_on {outputs} vgnd vdd 0 bank
Iinject 0 vgnd PWL(0 0 {step} 0 {step_end} {{inject}})

* LOADS
{loads}
"""


def fixture():
    loads = "\n".join(f"X{name} {name} 0 0 vddl vddl {name}_load sky130_fd_sc_hd__inv_1" for name in OUTPUTS)
    return FIXTURE.format(inputs=" ".join(["low"] * BANK_INPUTS), outputs=" ".join(OUTPUTS), loads=loads,
                          step=f"{INJECT_AT * 1e9:g}n", step_end=f"{(INJECT_AT + 1e-9) * 1e9:g}n",
                          gate=f"{GATE_AT * 1e9:g}n", gate_end=f"{(GATE_AT + GATE_EDGE) * 1e9:g}n")


def deck(title, includes, state, control, saved):
    """A bank deck: includes, fixture, state lines, saves and a control block."""
    lines = [title] + [f".include {path}" for path in includes]
    lines += [fixture(), "* STATE"] + state + [OPTIONS] + saved
    lines += [".control", "set num_threads=1", control, ".endc", ".end", ""]
    return "\n".join(lines)


def check_log(log, name):
    """An operating point that fails falls back to a transient one, which must not pass."""
    if "transient op started" in log.lower():
        raise BenchError(f"{name}: the operating point did not converge and ngspice fell back to a transient")
    return log


# STATE

def state_pairs(text):
    """(high node, low node) pairs of the cells and of the read latches in the state file's .ic lines."""
    cells, latches = [], []
    for line in text.splitlines():
        if not line.startswith(".ic"):
            continue
        nodes = re.findall(r"(v\([^)]+\))=(\S+)", line)
        if not nodes or len(nodes) % 2:
            raise BenchError(f"state line holds an odd number of nodes: {line[:60]}")
        for (high, high_value), (low, low_value) in zip(nodes[::2], nodes[1::2]):
            if (high_value, low_value) == ("{cell_high}", "{cell_low}"):
                cells.append((high, low))
            elif (high_value, low_value) == ("{vdd}", "0"):
                latches.append((high, low))
            else:
                raise BenchError(f"state pair {high}={high_value} {low}={low_value} is neither a cell nor a latch")
    if not cells or not latches:
        raise BenchError("the state file sets no cells or no latches")
    return cells, latches


def start_state(cells, latches):
    """Cells from nodesets, settling where VGND puts them, and read latches held by .ic through the operating point.

    From a nodeset alone the symmetric latches converged to their metastable
    point in the gated operating point at tt and 27 C.
    """
    rows = [cells[k:k + 16] for k in range(0, len(cells), 16)]
    lines = [".nodeset " + " ".join(f"{high}={{cell_high}} {low}={{cell_low}}" for high, low in row) for row in rows]
    return lines + [".ic " + " ".join(f"{high}={{vdd}} {low}=0" for high, low in latches)]


def split_lines(name, pairs):
    """Control lines that set `name` to the smallest split of `pairs` over every point of the analysis."""
    lines = [f"let {name}_all = vector({len(pairs)})"]
    lines += [f"let {name}_all[{k}] = vecmin({high} - {low})" for k, (high, low) in enumerate(pairs)]
    return lines + [f"let {name} = vecmin({name}_all)"]


# OPERATING POINTS

def operating_control(cells, latches, vdd):
    """The gated operating point for vsat, then the footer on with FOOTER_INJECT into VGND from INJECT_AT,
    then the awake bank gated by footer_on falling at GATE_AT for the footer's turn-off step.

    All three are short transients from their operating point, so that .ic can
    hold the read latches there; vsat is VGND at the start of the gated one.
    The turn-off step is the lowest VGND within TURNOFF_WINDOW after footer_on
    crosses VDD/2, less VGND over the 30 ns before the edge.
    """
    awake_from, awake_to = 20e-9, INJECT_AT
    inject_from, inject_to = INJECT_AT + 30e-9, AWAKE_RUN
    lines = [
        f"alterparam level = {VSAT_GUESS * vdd:.6f}",
        "reset",
        f"tran 1n {GATED_RUN * 1e9:g}n",
        "let vsat = v(vgnd)[0]",
        "let vsat_current = -i(vbank)[0]",
    ]
    lines += split_lines("vsat_cells", cells) + split_lines("vsat_latches", latches)
    lines += [f'echo "{name} = $&{name}"' for name in ("vsat", "vsat_current", "vsat_cells", "vsat_latches")]
    lines += [
        "alterparam awake = 1",
        "alterparam level = 0",
        f"alterparam inject = {FOOTER_INJECT:g}",
        "reset",
        f"tran 1n {AWAKE_RUN * 1e9:g}n",
        f"meas tran supply avg i(vbank) from={awake_from * 1e9:g}n to={awake_to * 1e9:g}n",
        f"meas tran footer_vgnd avg v(vgnd) from={awake_from * 1e9:g}n to={awake_to * 1e9:g}n",
        f"meas tran footer_vgnd_inject avg v(vgnd) from={inject_from * 1e9:g}n to={inject_to * 1e9:g}n",
        "let ungated = -supply",
    ]
    lines += split_lines("awake_cells", cells) + split_lines("awake_latches", latches)
    lines += [f'echo "{name} = $&{name}"'
              for name in ("ungated", "footer_vgnd", "footer_vgnd_inject", "awake_cells", "awake_latches")]
    lines += [
        "alterparam inject = 0",
        "alterparam gating = 1",
        "reset",
        f"tran 0.1n {(GATE_AT + 2 * TURNOFF_WINDOW) * 1e9:g}n",
        *gate_lines("turnoff", vdd),
        f"meas tran turnoff_before avg v(vgnd) from={(GATE_AT - 30e-9) * 1e9:g}n to={GATE_AT * 1e9:g}n",
        f"let turnoff_end = turnoff_at + {TURNOFF_WINDOW:g}",
        "meas tran turnoff_low min v(vgnd) from=$&turnoff_at to=$&turnoff_end",
        "let v_turnoff = turnoff_low - turnoff_before",
    ]
    lines += split_lines("turnoff_cells", cells)
    lines += [f'echo "{name} = $&{name}"' for name in ("turnoff_ns", "v_turnoff", "turnoff_cells")]
    return "\n".join(lines)


def gate_lines(name, vdd):
    """Control lines that set `name`_at (s) and `name`_ns to where footer_on first falls through VDD/2."""
    return [f"let {name}_at = -1", f"meas tran {name}_at when v(footer_on)={vdd / 2:.6f} fall=1",
            f"let {name}_ns = 1e9 * {name}_at"]


def check_gate(crossed_ns, run):
    """A footer_on that did not cross VDD/2 within GATE_LATE of its source edge fails the run."""
    if not GATE_AT * 1e9 < crossed_ns < (GATE_AT + GATE_LATE) * 1e9:
        raise BenchError(f"{run}: footer_on crossed VDD/2 at {crossed_ns:g} ns, "
                         f"not within {GATE_LATE * 1e9:g} ns of its edge")


# HELD LEVELS

def hold_source():
    """VGND held at `level`, then lifted by LIFT after the held window."""
    lift_at = SETTLE + HELD
    return (f"Vforce vgnd 0 PWL(0 {{level}} {lift_at * 1e9:g}n {{level}} {(lift_at + LIFT_TIME) * 1e9:g}n "
            f"{{level + {LIFT}}} 1 {{level + {LIFT}}})")


def _held_mean(name, start, stop):
    return f"meas tran {name} avg i(vforce) from={start * 1e9:g}n to={stop * 1e9:g}n"


def hold_control(runs, state_check):
    """One short transient a run with VGND held at a level, from the operating point there.

    The cells start from their operating point (start_state) rather than from
    .ic values, since at 0 C a low cell node set to VGND takes tens of
    microseconds to settle.
    `runs` is a list of (label, level). Each run echoes the current into the held
    VGND over the held window and over each half, the capacitance that the lift
    charges, the mean bank supply current and the smallest split of every cell
    and latch. The rise rate of the free VGND is the current over the capacitance:
    at ss and 0 C it rises by microvolts in a microsecond, below what a free
    transient resolves at the solver's tolerances.
    """
    lift_at = SETTLE + HELD
    end = lift_at + AFTER + TAIL
    lines = []
    for label, level in runs:
        lines += [
            f"alterparam level = {level:.6f}",
            "reset",
            f"tran 1n {end * 1e9:g}n 0 5n",
            _held_mean("i_early", SETTLE, SETTLE + HELD / 2),
            _held_mean("i_late", SETTLE + HELD / 2, lift_at),
            _held_mean("i_after", lift_at + AFTER, end),
            f"meas tran q_lift integ i(vforce) from={lift_at * 1e9:g}n to={(lift_at + AFTER) * 1e9:g}n",
            f"meas tran supply avg i(vbank) from={SETTLE * 1e9:g}n to={lift_at * 1e9:g}n",
            f"source {state_check}",
            f"let {label}_inflow = (i_early + i_late) / 2",
            f"let {label}_early = i_early",
            f"let {label}_late = i_late",
            f"let {label}_cap = -(q_lift - {AFTER:g} * (i_late + i_after) / 2) / {LIFT:g}",
            f"let {label}_supply = -supply",
            f"let {label}_split = vecmin(split)",
        ]
        lines += [f'echo "{label}_{item} = $&{label}_{item}"' for item in HOLD_ITEMS]
    return "\n".join(lines)


def held_rate(values, label):
    """Rise rate (V/s) of the free VGND, capacitance (F), supply current (A) and the halves' disagreement (%)."""
    inflow, cap = values[f"{label}_inflow"], values[f"{label}_cap"]
    if values[f"{label}_split"] < SPLIT_LIMIT:
        raise BenchError(f"run {label}: a cell or latch ended split by {values[f'{label}_split']:.4f} V only")
    if cap <= 0:
        raise BenchError(f"run {label}: the lift read a capacitance of {cap:g} F")
    if inflow <= 0:
        raise BenchError(f"run {label}: {inflow:g} A flows into the held VGND, so it would not rise")
    halves = 100 * abs(values[f"{label}_early"] - values[f"{label}_late"]) / inflow
    return inflow / cap, cap, values[f"{label}_supply"], halves


# REFERENCE

def reference_control(wave_file, vdd):
    """The awake bank gated by footer_on falling at GATE_AT, as the logic gates it.

    VGND is sampled at each time after footer_on crosses VDD/2 and written
    against the time after that crossing into `wave_file`.
    """
    lines = [
        "set wr_singlescale",
        "set wr_vecnames",
        "alterparam awake = 1",
        "alterparam gating = 1",
        "reset",
        "* the step is bounded, since long gated transients showed false spikes on VGND",
        f"tran 10n {(GATE_AT + REFERENCE) * 1e6 + 0.1:g}u 0 10n",
        *gate_lines("gate", vdd),
        'echo "gate_ns = $&gate_ns"',
    ]
    for us in SAMPLES_US:
        lines += [f"let sample_at = gate_at + {us}e-6", f"meas tran vgnd_{us}us find v(vgnd) at=$&sample_at",
                  f'echo "vgnd_{us}us = $&vgnd_{us}us"']
    lines += ["let after_gating = time - gate_at", f"wrdata {wave_file} after_gating v(vgnd)"]
    return "\n".join(lines)


def error_pct(model, transistors):
    """Worst |model - transistors| / transistors over the samples, in percent."""
    if len(model) != len(transistors) or not model:
        raise ModelError(f"{len(model)} model samples against {len(transistors)} transistor samples")
    worst = 0.0
    for ours, theirs in zip(model, transistors):
        if not (math.isfinite(ours) and math.isfinite(theirs)) or theirs <= 0:
            raise ModelError(f"cannot compare model {ours!r} with transistors {theirs!r}")
        worst = max(worst, 100 * abs(ours - theirs) / theirs)
    return worst


# MODEL RUNS

def run_model(root, folder, bench, args=(), extra=()):
    """Compile the model with model/<bench>.sv and the `extra` sources, and run it in `folder`, which holds
    model.par; returns its output."""
    program = folder / f"{bench}.vvp"
    sources = [root / MODEL, root / "model" / f"{bench}.sv"] + [root / path for path in extra]
    try:
        command = ["iverilog", "-g2012", "-I", str(root / "model"), "-o", str(program)]
        built = subprocess.run(command + [str(path) for path in sources],
                               stdin=subprocess.DEVNULL, capture_output=True, text=True)
        if built.returncode != 0:
            raise BenchError(f"iverilog failed on {bench}: {built.stderr.strip()}")
        ran = subprocess.run(["vvp", "-n", str(program)] + list(args), cwd=folder,
                             stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run Icarus Verilog: {error}") from error
    output = ran.stdout + ran.stderr
    (folder / f"{bench}.log").write_text(output)
    if ran.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise BenchError(f"vvp failed on {bench} in {folder}: {output.strip()[-300:]}")
    return ran.stdout


# RECORDS

def read_record(text):
    """Time (s) and VGND (V) of every step that tb_record printed, from gating at time zero.

    The footer's turn-off step prints a line at time zero; without one the
    record starts from VGND 0 there. A record that hit its step limit raises.
    """
    times, levels, reached = [], [], False
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or "$finish called" in line:
            continue
        if fields[0] == "reached":
            reached = True
            continue
        if fields[0] == "limit":
            raise ModelError(f"the record stopped at its limit of {fields[1]} steps")
        try:
            when, level = float(fields[0]) * 1e-9, float(fields[1])
        except (IndexError, ValueError) as error:
            raise ModelError(f"record line {number} is not 'time vgnd': {line!r}") from error
        if len(fields) != 2 or not (math.isfinite(when) and math.isfinite(level)):
            raise ModelError(f"record line {number} is not 'time vgnd': {line!r}")
        times.append(when)
        levels.append(level)
    if not reached:
        raise ModelError("the record ends before reaching its level")
    if len(times) < 2 or times[0] < 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ModelError("the record holds fewer than two steps or its time does not increase")
    if times[0] > 0:
        times, levels = [0.0] + times, [0.0] + levels
    return times, levels


def crossing(record, level):
    """Time (s) at which the gated VGND first reaches `level`, or None where the record stays below it."""
    times, levels = record
    if level <= levels[0]:
        return times[0]
    try:
        return crossing_time(times, levels, level, "rise")
    except WaveformError:
        return None


def read_decisions(text):
    """Decisions that tb_slow_eval printed, as (seconds after the sleep-sampling edge, VGND in volts), and
    when valid fell (None where it did not). An output with no decision or a line it cannot read raises."""
    decisions, fell = [], None
    for line in text.splitlines():
        found = re.fullmatch(r"decision (\d+) at (\S+) ns, vgnd (\S+)", line.strip())
        if found:
            if int(found.group(1)) != len(decisions) + 1:
                raise ModelError(f"decision {found.group(1)} out of order")
            decisions.append((float(found.group(2)) * 1e-9, float(found.group(3))))
        elif line.startswith("valid_fell_ns = "):
            fell = float(line.split("=")[1]) * 1e-9
        elif line.strip() and not line.startswith(("vgnd_at_valid_fell = ", "stopped_ns = ")) \
                and "$finish" not in line:
            raise ModelError(f"cannot read the line '{line.strip()}'")
    if not decisions:
        raise ModelError("the run made no decision")
    return decisions, fell


def interpolated(table, level):
    """Log-linear interpolation in (level, value) pairs that rise in level, held flat outside them."""
    if level <= table[0][0]:
        return table[0][1]
    for (lower, low), (upper, high) in zip(table, table[1:]):
        if level <= upper:
            return low * (high / low) ** ((level - lower) / (upper - lower))
    return table[-1][1]


def breakeven(record, supply, ungated, evaluation_charge, trip_time, period=1e-6):
    """Sleep time (s) after which the gated bank and the detector have drawn less charge than the ungated bank.

    `supply` holds (VGND, bank supply current) pairs while gated, rising in VGND;
    the current is interpolated along the record and held at its last value after
    it. The detector draws `evaluation_charge` (C) a period, spread over the
    period, until `trip_time` (None: for ever). Returns None where gating never
    pays, that is where the gated draw after the record exceeds the ungated one.
    """
    times, levels = record
    if ungated <= 0 or evaluation_charge < 0 or any(current <= 0 for _, current in supply):
        raise ModelError("currents must be positive and the evaluation charge not negative")
    evaluating = evaluation_charge / period
    stop = math.inf if trip_time is None else trip_time

    # Charge drawn beyond the ungated bank at each step of the record.
    bank = [0.0]
    for k in range(1, len(times)):
        step = (interpolated(supply, levels[k - 1]) + interpolated(supply, levels[k])) / 2
        bank.append(bank[-1] + (times[k] - times[k - 1]) * step)
    excess = [drawn + evaluating * min(when, stop) - ungated * when for when, drawn in zip(times, bank)]

    # After the record the bank current holds, so a draw at or above the ungated one never pays.
    final = interpolated(supply, levels[-1]) - ungated + (evaluating if stop > times[-1] else 0.0)
    if final >= 0:
        return None
    if excess[-1] > 0:
        return times[-1] + excess[-1] / -final
    for k in range(len(times) - 1, 0, -1):
        if excess[k - 1] > 0 >= excess[k]:
            return times[k - 1] + excess[k - 1] / (excess[k - 1] - excess[k]) * (times[k] - times[k - 1])
    return 0.0


# SUPPLY FILE

def write_supply(path, ungated, points):
    lines = [f"ungated {ungated:.9g}"] + [f"level {level:.9g} {current:.9g}" for level, current in points]
    path.write_text("\n".join(lines) + "\n")


def read_supply(path):
    """Ungated current and the gated (VGND, current) pairs that write_supply wrote, rising in VGND."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    ungated, points = None, []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        try:
            if fields[0] == "ungated" and len(fields) == 2 and ungated is None:
                ungated = float(fields[1])
            elif fields[0] == "level" and len(fields) == 3:
                points.append((float(fields[1]), float(fields[2])))
            else:
                raise ValueError
        except (IndexError, ValueError) as error:
            raise ModelError(f"{path}:{number}: cannot read '{line.strip()}'") from error
    if ungated is None or len(points) < 2:
        raise ModelError(f"{path} lacks the ungated current or two gated levels")
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise ModelError(f"{path}: gated levels do not rise")
    return ungated, points
