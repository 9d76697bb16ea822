import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret.detector_deck import trim_and_ramp        # noqa: E402
from bomret.retention_deck import COLUMNS, ROWS, count_lines, pattern_bits, pattern_lines, stored   # noqa: E402
from bomret.retention_deck import cell_node as macro_cell_node   # noqa: E402
from bomret.retention import first_lost_level, flip_bracket, refined_levels   # noqa: E402
from bomret.run import BenchError, environment, ngspice, printed, run_bench   # noqa: E402
from bomret.waveform import read_wrdata               # noqa: E402

TOP = 0.01              # volts below vdd, the highest held level
COARSE = 5              # held levels from the trip up to the top
FINE = 5                # held levels inside the lowest coarse step that lost a cell
# At ff a 10 us hold read the flip 160 mV above a 1 ms hold, and 100 us came within 5 mV of it.
# BOMRET_HOLD_US overrides the hold for the long runs outside CI.
HOLD_AT = {"ff": 100e-6}
HOLD = 10e-6
CLIMB = 1e-6            # VGND brought from 0 to the next level
WAKE = 60e-9            # footer on, then read the cells
SETTLE = 50e-9          # from the footer turning on to reading the cells
TICK = 200e-12
TICKED = 5e-9
HOLD_STEP = "200n"
PERIOD = 1e-6
BANK_INPUTS = ([f"row{k}" for k in range(4)] + [f"col{k}" for k in range(4)] + [f"din{k}" for k in range(4)]
               + ["pre_n", "wl_en", "we_en", "sa_en", "footer_on"])
BANK_OUTPUTS = [f"rdata{k}" for k in range(4)] + [f"sa_done{k}" for k in range(4)]


def cell_node(row, column, side):
    return macro_cell_node(row, column, side, bank="xbank")


def staircase(count, hold):
    """Start, wake and read time of each held level, and the end of the run."""
    times, now = [], 0.0
    for _ in range(count):
        wake = now + CLIMB + hold
        times.append((now, wake, wake + SETTLE))
        now = wake + WAKE + 10e-9
    return times, now


def pwl_points(points):
    return " ".join(f"{when * 1e9:.3f}n {value}" for when, value in points)


def force_points(levels, times):
    points = []
    for level, (start, wake, _) in zip(levels, times):
        points += [(start, 0), (start + CLIMB, level), (wake, level), (wake + 5e-9, 0)]
    return points


def relay_points(times):
    points = [(0.0, 1)]
    for _, wake, _ in times:
        points += [(wake, 1), (wake + 0.1e-9, 0), (wake + WAKE + 5e-9, 0), (wake + WAKE + 5.1e-9, 1)]
    return points


def footer_points(times):
    points = [(0.0, 0)]
    for _, wake, _ in times:
        points += [(wake + 1e-9, 0), (wake + 1.1e-9, "{vrun}"), (wake + WAKE, "{vrun}"), (wake + WAKE + 0.1e-9, 0)]
    return points


def tick_points(times):
    points = []
    for _, wake, _ in times:
        points += [(wake + 1e-9 + k * TICK, k % 2) for k in range(int(round(TICKED / TICK)))]
    return points


def first_lost(name, times, count):
    """Control lines that set `name` to the lowest coarse level after whose wake a cell was lost."""
    lines = [f"meas tran lost{k} find bad at={check * 1e9:.3f}n" for k, (_, _, check) in enumerate(times)]
    lines.append(f"let first = {count}")
    for k in reversed(range(count)):
        lines += [f"if lost{k} gt 0.5", f"  let first = {k}", "end"]
    lines.append(f'set {name} = "$&first"')
    return lines


def margin_deck(corner, trip, top, hold):
    coarse = [trip + (top - trip) * (k + 1) / COARSE for k in range(COARSE)]
    coarse_times, coarse_stop = staircase(COARSE, hold)
    fine_times, fine_stop = staircase(FINE, hold)
    nodes = " ".join(cell_node(r, c, side) for r in range(ROWS) for c in range(COLUMNS) for side in ("q", "qb"))
    fine_force = force_points([f"$lev{j}" for j in range(FINE)], fine_times)
    inputs = [pin for pin in BANK_INPUTS if pin != "footer_on"]
    fine_alters = [
        f"  alter @vforce[pwl] = [ {pwl_points(fine_force)} ]",
        f"  alter @vrelay[pwl] = [ {pwl_points(relay_points(fine_times))} ]",
        f"  alter @vfooter[pwl] = [ {pwl_points(footer_points(fine_times)).replace('{vrun}', str(corner['vdd']))} ]",
        f"  alter @vtick[pwl] = [ {pwl_points(tick_points(fine_times))} ]",
    ]

    lines = [
        "retention margin of the bank: rise from the trip, and levels held and woken",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {ROOT}/spice/array.spice",
        f".include {ROOT}/spice/bank.spice",
        f".param vrun={corner['vdd']} inverse=0",
        "",
        "* SUPPLY",
        "Vdd vdd 0 {vrun}",
        "Vss vss 0 0",
        "",
        "* ASLEEP",
        "* Every control input low but the footer's: precharge on, wordlines off.",
    ]
    lines += [f"Xdrive_{pin} vss vss vss vdd vdd {pin} sky130_fd_sc_hd__buf_2" for pin in inputs]
    lines += [
        f"Vfooter footer_in 0 PWL({pwl_points(footer_points(coarse_times))})",
        "Xdrive_footer_on footer_in vss vss vdd vdd footer_on sky130_fd_sc_hd__buf_2",
        "",
        "* VIRTUAL GROUND",
        "* A relay joins the forcing source while the bank sleeps and opens for each wake.",
        f"Vforce force 0 PWL({pwl_points(force_points(coarse, coarse_times))})",
        f"Vrelay relay 0 PWL({pwl_points(relay_points(coarse_times))})",
        "Srelay force vgnd relay 0 fixture",
        ".model fixture sw vt=0.5 vh=0.1 ron=1 roff=1e12",
        "",
        "* WAKE TIME POINTS",
        "* Each corner is a breakpoint, so the step stays at 200 ps for the first 5 ns of a wake.",
        "* With no limit, cells held 50 mV below their flip level were lost on the wake.",
        f"Vtick tick 0 PWL({pwl_points(tick_points(coarse_times))})",
        "Rtick tick 0 1meg",
        "",
        "* BANK",
        "Xbank " + " ".join(BANK_INPUTS + BANK_OUTPUTS) + " vgnd vdd vss bank",
        "",
        "* STORED PATTERN",
    ]
    lines += pattern_lines(".ic", "vrun", bank="xbank")
    lines += [
        "",
        ".options klu",
        f".save v(vgnd) {nodes}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"let swing = {corner['vdd'] / 2:.4f}",
        "",
        "* RISE OVER ONE PERIOD FROM THE TRIP",
        f"alter @vforce[pwl] = [ 0 {trip:.5f} {2 * PERIOD * 1e9:.0f}n {trip:.5f} ]",
        "alter @vrelay[pwl] = [ 0 1 2n 1 2.1n 0 ]",
        f"tran 2n {PERIOD * 1e9 + 2:.0f}n",
        "meas tran vgnd_start find v(vgnd) at=2n",
        f"meas tran vgnd_end find v(vgnd) at={PERIOD * 1e9 + 2:.0f}n",
        "let rise = vgnd_end - vgnd_start",
        'echo "rise_v = $&rise"',
        "",
        "* COARSE LEVELS",
        f"alter @vforce[pwl] = [ {pwl_points(force_points(coarse, coarse_times))} ]",
        f"alter @vrelay[pwl] = [ {pwl_points(relay_points(coarse_times))} ]",
        f"tran {HOLD_STEP} {coarse_stop * 1e9:.3f}n",
        f"wrdata coarse0.txt v(vgnd) {nodes}",
    ]
    lines += count_lines("bad", pattern_bits(0), "swing", "xbank") + first_lost("first0", coarse_times, COARSE)
    lines += [
        "alterparam inverse=1",
        "reset",
        f"tran {HOLD_STEP} {coarse_stop * 1e9:.3f}n",
        f"wrdata coarse1.txt v(vgnd) {nodes}",
    ]
    lines += count_lines("bad", pattern_bits(1), "swing", "xbank") + first_lost("first1", coarse_times, COARSE)
    lines += [
        "",
        "* FINE LEVELS",
        "let first = $first0",
        "if $first1 lt $first0",
        "  let first = $first1",
        "end",
        'echo "first_coarse = $&first"',
        f"if first lt {COARSE - 0.5}",
        f"  let low = {trip:.5f} + {(top - trip) / COARSE:.6f} * first",
        f"  let step = {(top - trip) / COARSE / (FINE + 1):.6f}",
    ]
    for j in range(FINE):
        lines += [f"  let level = low + step * {j + 1}", f'  set lev{j} = "$&level"', f'  echo "fine_level{j} = $&level"']
    lines += fine_alters + [
        f"  tran {HOLD_STEP} {fine_stop * 1e9:.3f}n",
        f"  wrdata fine1.txt v(vgnd) {nodes}",
        "  alterparam inverse=0",
        "  reset",
    ]
    lines += fine_alters + [
        f"  tran {HOLD_STEP} {fine_stop * 1e9:.3f}n",
        f"  wrdata fine0.txt v(vgnd) {nodes}",
        '  echo "fine_run = 1"',
        "else",
        '  echo "fine_run = 0"',
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), coarse, coarse_times, fine_times


def lost_in(path, inverse, levels, times, swing):
    """Index of the lowest level of one record after whose wake a cell was lost, or None."""
    names = [cell_node(r, c, side) for r in range(ROWS) for c in range(COLUMNS) for side in ("q", "qb")]
    wave = read_wrdata(path, ["v(vgnd)"] + names)
    cells = {f"{r}_{c}": (wave[cell_node(r, c, "q")], wave[cell_node(r, c, "qb")], stored(r, c, inverse))
             for r in range(ROWS) for c in range(COLUMNS)}
    index, _ = first_lost_level(levels, [check for _, _, check in times], wave["time"], cells, swing)
    return index


def main():
    corner = environment()
    # the coarse ramp's 0.006 VDD is fine enough for a margin of 100 mV
    code, trips, _, _ = trim_and_ramp(corner, ROOT, fine=False)
    trip = trips["trimmed"].level * corner["vdd"]
    top = corner["vdd"] - TOP

    if "BOMRET_HOLD_US" in os.environ:
        hold = float(os.environ["BOMRET_HOLD_US"]) * 1e-6
    else:
        hold = HOLD_AT.get(corner["process"], HOLD)
    text, coarse, coarse_times, fine_times = margin_deck(corner, trip, top, hold)
    log = ngspice(text, corner["dir"], "margin")
    rise = max(printed(log, "rise_v"), 0.0)
    swing = corner["vdd"] / 2

    # The deck picks the fine levels; the records are judged again here.
    folder = corner["dir"]
    lost = [coarse[k] for k in (lost_in(folder / f"coarse{p}.txt", p, coarse, coarse_times, swing) for p in (0, 1))
            if k is not None]
    tested = list(coarse)
    first = int(printed(log, "first_coarse"))
    if first != (coarse.index(min(lost)) if lost else COARSE):
        raise BenchError(f"the deck's lowest lost coarse level {first} differs from the records")
    if printed(log, "fine_run"):
        fine = [printed(log, f"fine_level{j}") for j in range(FINE)]
        expected = refined_levels(trip, coarse, first, FINE)
        if any(abs(a - b) > 1e-4 for a, b in zip(fine, expected)):
            raise BenchError(f"fine levels {fine} differ from {expected}")
        lost += [fine[k] for k in (lost_in(folder / f"fine{p}.txt", p, fine, fine_times, swing) for p in (0, 1))
                 if k is not None]
        tested += fine

    flip, resolution = flip_bracket(tested, min(lost) if lost else None, trip)
    if flip is None:
        # no wake failed up to the top level, so that is a lower bound
        flip, resolution = top, 0.0
        print("flip_found = 0")

    print(f"hold_us = {1e6 * hold:g}")
    print(f"trim_code = {code}")
    print(f"trip_mv = {1000 * trip:.1f}")
    print(f"flip_mv = {1000 * flip:.1f}")
    print(f"flip_resolution_mv = {1000 * resolution:.1f}")
    print(f"rise_mv = {1000 * rise:.2f}")
    print(f"margin_mv = {1000 * (flip - trip - rise):.1f}")


if __name__ == "__main__":
    run_bench("margin", main)
