import math
import os

from bomret.model_fit import tap
from bomret.run import BenchError, ngspice, ngspice_together, printed
from bomret.trip import crossing_time, crossing_times, decided_trip, index_at, value_at
from bomret.waveform import WaveformError, read_wrdata

# The search needs the logic's whole cone. Outside test mode the search's registers sit in reset,
# so the ramps take the cone with test held low, whose constant nets are tied to their rails.
CONES = {"search": ("build/logic/bomret_logic_cone.spice", "bomret_logic_cone"),
         "use": ("build/logic/bomret_logic_held.spice", "bomret_logic_held")}
LOGIC_INPUTS = ["en", "we"] + [f"addr{k}" for k in range(6)] + [f"wdata{k}" for k in range(4)]

# A tenfold tighter reltol moves no trip by more than 0.0005 VDD at this one (see doc/notes.md).
RELTOL = os.environ.get("BOMRET_RELTOL", "1e-5")

PERIOD = 1e-6
FIRST_DECISION = 1.6e-6     # second rising edge of eval_clk arms, the falling edge decides
RAMP_START = 1.0e-6
TARGET = 0.5                # of vdd, the level that the search trims to
# RAMPS
# A coarse ramp spans the trip that the search predicts, and a fine ramp the coarse one's bracket
# with a margin either side. A ramp that misses its trip is run again wider (see trim_and_ramp).
NARROW_WINDOW = 0.018       # of vdd either side of the predicted trip
NARROW_RATE = 0.004         # of vdd per evaluation period
WIDE_WINDOW = 0.045         # of vdd either side of the nominal tap
WIDE_RATE = 0.006
FINE_MARGIN = 0.001         # of vdd beyond the coarse bracket at either end
FINE_WIDE_MARGIN = 0.004
FINE_RATE = 0.0005
RAMP_STEP = 50e-9           # longest time step of a ramp
SAVED = ["v(vgnd)", "v(fire)", "v(above)", "v(xdetector.n93)", "v(xdetector.outp)", "v(xdetector.outn)"]
SEARCH_SAVED = SAVED + [f"v(code{k})" for k in range(5)] + ["v(done)"]
SEARCH_VDD = 1.8
SEARCH_TEMP = 27

FIXTURE = """\
.param vrun=1.8 testmode=0 code0=0 code1=0 code2=0 code3=0 code4=0
.param vstart=0.9 vstop=0.9 tstart=1u tramp=1u

* SUPPLY
Vdd vdd 0 {vrun}
Vss vss 0 0

* DETECTOR
* Placed first, so that its mismatch draws are the same whichever logic cone follows.
Xdetector vgnd power fire arm shift sel0 sel1 sel2 sel3 sel4 above vdd vss detector

* PINS
* One clk pulse samples sleep after reset; eval_clk rises at 0.1 us and every microsecond after.
Vrst_n rst_n_in 0 PWL(0 0 20n 0 20.1n {vrun})
Vclk clk_in 0 PWL(0 0 40n 0 40.1n {vrun} 50n {vrun} 50.1n 0)
Vsleep sleep_in 0 {(1-testmode)*vrun}
Vtest test_in 0 {testmode*vrun}
Veval eval_in 0 PULSE(0 {vrun} 100n 0.1n 0.1n 499.9n 1u)
Xdrive_rst_n rst_n_in vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2
Xdrive_clk clk_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
Xdrive_sleep sleep_in vss vss vdd vdd sleep sky130_fd_sc_hd__buf_2
Xdrive_test test_in vss vss vdd vdd test sky130_fd_sc_hd__buf_2
Xdrive_eval eval_in vss vss vdd vdd eval_clk sky130_fd_sc_hd__buf_2
Xtie_low vss vss vss vdd vdd tie_low sky130_fd_sc_hd__buf_1
{trim}

* SENSE PIN
* The tester's source drives the pin through 1 kOhm, the ramp uses the same path.
Vsense sense_in 0 PWL(0 {vstart} {tstart} {vstart} {tstart+tramp} {vstop})
Rsense sense_in vgnd 1k

* BANK LOAD
* 22 x 22 um, near 0.98 pF, below the bank's own VGND capacitance at every corner (vgnd_load bench)
Xbank_load vgnd vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* LOGIC
Xlogic clk rst_n {tied} sleep tie_low eval_clk test trim0 trim1 trim2 trim3 trim4 above
+ tie_low tie_low tie_low tie_low row0 row1 row2 row3 col0 col1 col2 col3 din0 din1 din2 din3
+ pre_n wl_en we_en sa_en footer_on power fire arm shift sel0 sel1 sel2 sel3 sel4 valid
+ code0 code1 code2 code3 code4 done vdd vss {cone}
Xload above vss vss vdd vdd above_n sky130_fd_sc_hd__inv_1
"""

TRIM = "\n".join(f"Vtrim{k} trim{k}_in 0 {{code{k}*vrun}}\n"
                 f"Xdrive_trim{k} trim{k}_in vss vss vdd vdd trim{k} sky130_fd_sc_hd__buf_1" for k in range(5))

SET_BITS = "\n".join(
    f"let b{k} = floor(trial / {2 ** k}) - 2 * floor(trial / {2 ** (k + 1)})\n"
    f"alterparam code{k} = $&b{k}" for k in range(5))

READ_CODE = "\n".join(
    f"meas tran code_bit{k} find v(code{k}) at=6.3u\n"
    f"let code = code + {2 ** k} * (code_bit{k} gt {{half}})" for k in range(5))

READ_CLEAR = "\n".join(
    f"meas tran above_cleared{trial} find v(above) at={2.3 + trial:.1f}u\n"
    f"let clear_failures = clear_failures + (above_cleared{trial} gt {{half}})" for trial in range(5))

# The logic's search arms at the second rising edge of eval_clk (1.1 us), decides
# at every falling edge from 1.6 us, reads above at the next rising edge and
# raises done at 6.1 us. Each trial's latch must be clear 0.2 us into the next
# high phase.
SEARCH = """\
let trial = 0
{bits}
alterparam testmode = 1
alterparam vrun = {vdd}
alterparam vstart = {level}
alterparam vstop = {level}
reset
option temp = {temp}
tran 5n 6.4u 0 50n
let code = 0
{read_code}
meas tran done_early find v(done) at=5.9u
meas tran done_end find v(done) at=6.3u
let search_done = (done_early lt {half}) * (done_end gt {half})
let clear_failures = 0
{read_clear}
if code gt 0
meas tran above_at when v(above)={half} rise=1
let decided_at = 1.6e-6 + 1e-6 * floor((above_at - 1.6e-6) / 1e-6)
let decide_s = above_at - decided_at
echo "decide_s = $&decide_s"
end
echo "trim_code = $&code"
echo "search_done = $&search_done"
echo "test_clear_failures = $&clear_failures"
"""


def fixture(cone):
    return (FIXTURE.replace("{trim}", TRIM).replace("{tied}", " ".join(["tie_low"] * len(LOGIC_INPUTS)))
            .replace("{cone}", CONES[cone][1]))


def deck(title, corner, root, control, saved, cone="use"):
    """A detector deck driven by the logic's cone: "search" for test mode, "use" otherwise."""
    includes = [corner["header"], corner["netlist"], root / CONES[cone][0]]
    missing = [path for path in includes[2:] if not path.exists()]
    if missing:
        raise BenchError(f"{missing[0]} missing; run make build first")
    return "\n".join([title] + [f".include {path}" for path in includes] + [
        fixture(cone),
        f".options klu reltol={RELTOL}",
        ".save " + " ".join(saved),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        control,
        ".endc",
        ".end",
        "",
    ])


def search_control():
    """Trim search at 1.80 V and 27 C with the pin forced to half the supply, most significant bit first."""
    half = SEARCH_VDD / 2
    return SEARCH.format(bits=SET_BITS, vdd=SEARCH_VDD, level=half, temp=SEARCH_TEMP, half=half,
                         read_code=READ_CODE.format(half=half), read_clear=READ_CLEAR.format(half=half))


def ramp_control(vdd, temp, code, bottom, periods, rate, wave_file):
    """A rising ramp in use (asleep) with `code` held.

    `code` and `bottom` (a share of vdd at the first decision) may be numbers or
    control-language expressions. The ramp rises `rate` of vdd per period over
    `periods` decisions.
    """
    lead = (FIRST_DECISION - RAMP_START) / PERIOD * rate
    tramp = periods * PERIOD
    return "\n".join([
        f"let trial = {code}",
        SET_BITS,
        f"let vstart_ramp = {vdd} * ({bottom} - {lead})",
        f"let vstop_ramp = {vdd} * ({bottom} - {lead} + {periods * rate})",
        "alterparam testmode = 0",
        f"alterparam vrun = {vdd}",
        "alterparam vstart = $&vstart_ramp",
        "alterparam vstop = $&vstop_ramp",
        f"alterparam tstart = {RAMP_START * 1e6:.3f}u",
        f"alterparam tramp = {tramp * 1e6:.3f}u",
        "reset",
        f"option temp = {temp}",
        f"tran 10n {(RAMP_START + tramp + 0.9 * PERIOD) * 1e6:.3f}u 0 {RAMP_STEP * 1e9:g}n",
        f"wrdata {wave_file} {' '.join(SAVED)}",
    ])


def read_ramp(corner, name):
    wave = read_wrdata(corner["dir"] / f"{name}.txt", SAVED)
    trip = decided_trip(wave["time"], wave["v(vgnd)"], wave["v(fire)"], wave["v(above)"], corner["vdd"], "rise")
    return trip, wave


def split_time(wave, when, vdd):
    """First time after the decision at `when` that the comparator outputs differ by half the supply."""
    time, outp, outn = wave["time"], wave["v(xdetector.outp)"], wave["v(xdetector.outn)"]
    start = index_at(time, when)
    split = [abs(p - n) for p, n in zip(outp[start:], outn[start:])]
    return crossing_time(time[start:], split, vdd / 2, "rise")


def decisions_up_to(wave, last, vdd):
    found = [when for when in crossing_times(wave["time"], wave["v(fire)"], vdd / 2, "rise") if when <= last + 1e-9]
    if not found:
        raise WaveformError("the record holds no decision")
    return found


def kick(wave, node, decided, vdd):
    """Largest move of `node` from a decision to the split of the comparator outputs, as a share of vdd.

    Every decision up to `decided` counts.
    """
    time, level = wave["time"], wave[node]
    return max(abs(value_at(time, level, when) - value_at(time, level, split_time(wave, when, vdd))) / vdd
               for when in decisions_up_to(wave, decided, vdd))


def header_gate(wave, decided, vdd, settle=0.5e-9):
    """Highest header gate, as a share of vdd, from `settle` after each decision up to `decided` to the split."""
    time, gate = wave["time"], wave["v(xdetector.hdr_g)"]
    worst = 0.0
    for when in decisions_up_to(wave, decided, vdd):
        resolved = split_time(wave, when, vdd)
        window = [level for moment, level in zip(time, gate) if when + settle <= moment <= resolved]
        worst = max([worst, value_at(time, gate, resolved) / vdd] + [level / vdd for level in window])
    return worst


def ramps(corner, root, plans, name):
    """Rising ramps in one deck, `plans` giving each label its (code, bottom, top, rate) in shares of vdd.

    A ramp decides at `bottom`, every `rate` above it and at `top` or just past it.
    Returns the (Trip, record) of each ramp that bracketed its trip and the labels of those that did not.
    """
    vdd, temp = corner["vdd"], corner["temp"]
    # The record ends 0.9 periods after the ramp, before the last decision's outcome is read, hence the one more.
    # Each ramp is a deck of its own, so that the margin bench shares the trim bench's ramp of the trimmed code.
    ngspice_together([(deck("ramps", corner, root, ramp_control(
        vdd, temp, code, f"{bottom:.6f}", math.ceil((top - bottom) / rate - 1e-9) + 1, rate, f"{label}_{name}.txt"),
        SAVED), f"{label}_{name}") for label, (code, bottom, top, rate) in plans.items()], corner["dir"], shared=True)
    found, missed = {}, []
    for label in plans:
        try:
            found[label] = read_ramp(corner, f"{label}_{name}")
        except WaveformError:
            missed.append(label)
    return found, missed


def bracketing(corner, root, first, second, name):
    """Ramps by the plans in `first`, then those that missed by `second`, a function of a label."""
    found, missed = ramps(corner, root, first, name)
    if missed:
        again, still = ramps(corner, root, {label: second(label) for label in missed}, f"{name}_wide")
        if still:
            raise BenchError(f"no {name} ramp bracketed the {', '.join(still)} trip")
        found.update(again)
    return found, len(missed)


def trim_and_ramp(corner, root, untrimmed_code=None, name="trim"):
    """Trim search at 1.80 V and 27 C, then coarse and fine rising ramps at the corner with the code held.

    Returns the code, the Trip of each fine ramp keyed "trimmed" and, when an
    untrimmed code is given, "untrimmed", the fine records keyed likewise, the
    number of test-mode trials whose latch was not cleared by the next high
    phase, and the number of ramps run again wider. The search trims to TARGET,
    so the trip of a code is predicted to lie the taps' difference from it.
    """
    log = ngspice(deck("trim search", corner, root, search_control(), SEARCH_SAVED, cone="search"),
                  corner["dir"], f"{name}_search", shared=True)
    code = searched(log)
    clear_failures = int(printed(log, "test_clear_failures"))
    numbers = {"trimmed": code}
    if untrimmed_code is not None:
        numbers["untrimmed"] = untrimmed_code

    # COARSE
    predicted = {label: TARGET + tap(number, 1.0) - tap(code, 1.0) for label, number in numbers.items()}
    narrow = {label: (number, predicted[label] - NARROW_WINDOW, predicted[label] + NARROW_WINDOW, NARROW_RATE)
              for label, number in numbers.items()}
    coarse, again = bracketing(corner, root, narrow, lambda label: (
        numbers[label], tap(numbers[label], 1.0) - WIDE_WINDOW, tap(numbers[label], 1.0) + WIDE_WINDOW, WIDE_RATE),
        f"{name}_coarse")

    # FINE
    def fine(label, margin):
        trip = coarse[label][0]
        return (numbers[label], trip.level - trip.resolution / 2 - margin, trip.level + trip.resolution / 2 + margin,
                FINE_RATE)

    fines, fine_again = bracketing(corner, root, {label: fine(label, FINE_MARGIN) for label in numbers},
                                   lambda label: fine(label, FINE_WIDE_MARGIN), f"{name}_fine")
    trips = {label: trip for label, (trip, _) in fines.items()}
    waves = {label: wave for label, (_, wave) in fines.items()}
    for label, trip in trips.items():
        if trip.resolution > FINE_RATE * 1.05:
            raise BenchError(f"{label} ramp resolved the trip to {trip.resolution:.5f} VDD only")
    return code, trips, waves, clear_failures, again + fine_again


def search_code(corner, root, name="search"):
    """Trim search alone at 1.80 V and 27 C; returns the code and the decision delay of the last kept trial.

    The delay is None when no trial was kept (code 0).
    """
    log = ngspice(deck("trim search", corner, root, search_control(), SEARCH_SAVED, cone="search"),
                  corner["dir"], name, shared=True)
    code = searched(log)
    return code, (printed(log, "decide_s") if code else None)


def searched(log):
    """The code that the logic's search returned; a search that did not raise done on time raises."""
    if printed(log, "search_done") != 1:
        raise BenchError("the search did not raise done after its fifth trial")
    return int(printed(log, "trim_code"))
