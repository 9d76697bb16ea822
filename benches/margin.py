import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret.detector_deck import trim_and_ramp        # noqa: E402
from bomret.retention_deck import COLUMNS, ROWS, count_lines, pattern_bits, pattern_lines, stored   # noqa: E402
from bomret.retention_deck import cell_node as macro_cell_node   # noqa: E402
from bomret.retention import bank_ends, bisection_levels, first_lost_level, flip_ends   # noqa: E402
from bomret.run import BenchError, environment, ngspice, printed, run_bench   # noqa: E402
from bomret.waveform import read_wrdata               # noqa: E402

TOP = 0.01              # volts below vdd, the highest held level
HALVINGS = 6            # of the span from the trip to the top, to 13 to 16 mV
# At ff a 10 us hold read the flip 160 mV above a 1 ms hold, and 100 us came within 5 mV of it.
# At fs VGND reaches the trip about 15.5 us after sleep, so each level is held longer than that.
# BOMRET_HOLD_US overrides the hold for the long runs outside CI.
HOLD_AT = {"ff": 100e-6, "fs": 20e-6}
HOLD = 10e-6
CLIMB = 1e-6            # VGND brought from 0 to the level
WAKE = 60e-9            # footer on, then read the cells
SETTLE = 50e-9          # from the footer turning on to reading the cells
TICK = 200e-12
TICKED = 5e-9
HOLD_STEP = "200n"
LEVEL_TOLERANCE = 1e-4  # volts between a held level and the bisection's, far under the final bracket
PERIOD = 1e-6
BANK_INPUTS = ([f"row{k}" for k in range(4)] + [f"col{k}" for k in range(4)] + [f"din{k}" for k in range(4)]
               + ["pre_n", "wl_en", "we_en", "sa_en", "footer_on"])
BANK_OUTPUTS = [f"rdata{k}" for k in range(4)] + [f"sa_done{k}" for k in range(4)]


def cell_node(row, column, side):
    return macro_cell_node(row, column, side, bank="xbank")


def pwl_points(points):
    return " ".join(f"{when * 1e9:.3f}n {value}" for when, value in points)


def held_deck(corner, trip, top, hold, inverse, rise):
    """One pattern held at a level, woken and read, for each level of a bisection from the top down to the trip.

    The deck runs the bisection itself: each level's outcome picks the next. With
    `rise` it first lets VGND go from the trip for one evaluation period.
    """
    wake = CLIMB + hold
    check = wake + SETTLE
    stop = wake + WAKE + 10e-9
    nodes = " ".join(cell_node(r, c, side) for r in range(ROWS) for c in range(COLUMNS) for side in ("q", "qb"))
    inputs = [pin for pin in BANK_INPUTS if pin != "footer_on"]
    relay = [(0.0, 1), (wake, 1), (wake + 0.1e-9, 0)]
    footer = [(0.0, 0), (wake + 1e-9, 0), (wake + 1.1e-9, corner["vdd"])]
    ticks = [(wake + 1e-9 + k * TICK, k % 2) for k in range(int(round(TICKED / TICK)))]

    lines = [
        "retention margin of the bank: rise from the trip, and levels held and woken",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {ROOT}/spice/array.spice",
        f".include {ROOT}/spice/bank.spice",
        f".param vrun={corner['vdd']} inverse={inverse}",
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
        f"Vfooter footer_in 0 PWL({pwl_points(footer)})",
        "Xdrive_footer_on footer_in vss vss vdd vdd footer_on sky130_fd_sc_hd__buf_2",
        "",
        "* VIRTUAL GROUND",
        "* A relay joins the forcing source while the bank sleeps and opens for the wake.",
        f"Vforce force 0 PWL({pwl_points([(0.0, 0), (CLIMB, top), (wake, top), (wake + 5e-9, 0)])})",
        f"Vrelay relay 0 PWL({pwl_points(relay)})",
        "Srelay force vgnd relay 0 fixture",
        ".model fixture sw vt=0.5 vh=0.1 ron=1 roff=1e12",
        "",
        "* WAKE TIME POINTS",
        "* Each corner is a breakpoint, so the step stays at 200 ps for the first 5 ns of the wake.",
        "* With no limit, cells held 50 mV below their flip level were lost on the wake.",
        f"Vtick tick 0 PWL({pwl_points(ticks)})",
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
    ]
    if rise:
        lines += [
            "",
            "* RISE OVER ONE PERIOD FROM THE TRIP",
            f"alter @vforce[pwl] = [ 0 {trip:.5f} {2 * PERIOD * 1e9:.0f}n {trip:.5f} ]",
            "alter @vrelay[pwl] = [ 0 1 2n 1 2.1n 0 ]",
            f"tran 2n {PERIOD * 1e9 + 2:.0f}n",
            "meas tran vgnd_start find v(vgnd) at=2n",
            f"meas tran vgnd_end find v(vgnd) at={PERIOD * 1e9 + 2:.0f}n",
            "let rise = vgnd_end - vgnd_start",
            'echo "rise_v = $&rise"',
            f"alter @vrelay[pwl] = [ {pwl_points(relay)} ]",
        ]
    # Each tran starts a new plot, so the bracket is kept in variables, not vectors.
    lines += [
        "",
        "* BISECTION",
        f'set low = "{trip:.6f}"',
        f'set high = "{top:.6f}"',
        f'set held = "{top:.6f}"',
        "set searching = 1",
    ]
    for step in range(HALVINGS + 1):
        lines += [
            "if $searching gt 0.5",
            f"  alter @vforce[pwl] = [ 0 0 {CLIMB * 1e9:.3f}n $held {wake * 1e9:.3f}n $held "
            f"{(wake + 5e-9) * 1e9:.3f}n 0 ]",
            f"  tran {HOLD_STEP} {stop * 1e9:.3f}n",
            f"  wrdata step{step}.txt v(vgnd) {nodes}",
        ]
        lines += ["  " + line for line in count_lines("bad", pattern_bits(inverse), "swing", "xbank")]
        lines += [
            f"  meas tran lost{step} find bad at={check * 1e9:.3f}n",
            f'  echo "level{step} = $held"',
            f'  echo "lost{step} = $&lost{step}"',
            f"  if lost{step} gt 0.5",
            '    set high = "$held"',
            "  else",
            '    set low = "$held"',
        ]
        if step == 0:
            lines += ["    set searching = 0"]
        lines += ["  end", "  let next = ($low + $high) / 2", '  set held = "$&next"', "end"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), check


def searched_levels(log, folder, inverse, trip, top, check, swing):
    """Levels that one pattern's deck held and whether a wake lost a cell at each, judged again from its records.

    A deck whose levels or outcomes differ from the records, or from the bisection
    that those outcomes imply, raises.
    """
    names = [cell_node(r, c, side) for r in range(ROWS) for c in range(COLUMNS) for side in ("q", "qb")]
    levels, outcomes = [], []
    for step in range(HALVINGS + 1):
        try:
            level = printed(log, f"level{step}")
        except BenchError:
            break
        wave = read_wrdata(folder / f"step{step}.txt", ["v(vgnd)"] + names)
        cells = {f"{r}_{c}": (wave[cell_node(r, c, "q")], wave[cell_node(r, c, "qb")], stored(r, c, inverse))
                 for r in range(ROWS) for c in range(COLUMNS)}
        index, _ = first_lost_level([level], [check], wave["time"], cells, swing)
        lost = index is not None
        if lost != (printed(log, f"lost{step}") > 0.5):
            raise BenchError(f"pattern {inverse} step {step}: the deck and its record disagree on a lost cell")
        levels.append(level)
        outcomes.append(lost)
    # The deck keeps its bracket in printed numbers of six digits, so its levels drift from the exact
    # bisection by a few microvolts a step.
    expected = bisection_levels(trip, top, outcomes[:-1])
    if len(expected) != len(levels) or any(abs(a - b) > LEVEL_TOLERANCE for a, b in zip(levels, expected)):
        raise BenchError(f"pattern {inverse}: held levels {levels} differ from the bisection's {expected}")
    if len(levels) != (HALVINGS + 1 if outcomes and outcomes[0] else 1):
        raise BenchError(f"pattern {inverse}: the bisection stopped after {len(levels)} levels")
    return levels, outcomes


def main():
    corner = environment()
    code, trips, _, _, _ = trim_and_ramp(corner, ROOT)
    fine = trips["trimmed"]
    vdd = corner["vdd"]
    trip = fine.level * vdd
    trip_high = (fine.level + fine.resolution / 2) * vdd
    top = vdd - TOP

    if "BOMRET_HOLD_US" in os.environ:
        hold = float(os.environ["BOMRET_HOLD_US"]) * 1e-6
    else:
        hold = HOLD_AT.get(corner["process"], HOLD)

    # The checkerboard is searched from the top. The inverse starts at the checkerboard's highest
    # restored level, since the bank's flip level can only lie lower through the inverse.
    brackets, rise, start = [], None, top
    for inverse in (0, 1):
        if start <= trip:
            break
        text, check = held_deck(corner, trip, start, hold, inverse, rise=inverse == 0)
        folder = corner["dir"] / f"pattern{inverse}"
        folder.mkdir(exist_ok=True)
        log = ngspice(text, folder, "margin")
        if inverse == 0:
            rise = max(printed(log, "rise_v"), 0.0)
        levels, outcomes = searched_levels(log, folder, inverse, trip, start, check, vdd / 2)
        lost = [level for level, bad in zip(levels, outcomes) if bad]
        brackets.append(flip_ends(levels, min(lost), trip) if lost else (start, None))
        start = brackets[-1][0]

    flip_low, flip_high = bank_ends(brackets, top)
    if flip_high is None:
        # no wake failed up to the top level, so that is a lower bound
        print("flip_found = 0")
    else:
        print("flip_found = 1")
        print(f"flip_high_mv = {1000 * flip_high:.1f}")
    print(f"hold_us = {1e6 * hold:g}")
    print(f"trim_code = {code}")
    print(f"trip_mv = {1000 * trip:.1f}")
    print(f"trip_high_mv = {1000 * trip_high:.1f}")
    print(f"flip_low_mv = {1000 * flip_low:.1f}")
    print(f"rise_mv = {1000 * rise:.2f}")
    print(f"margin_mv = {1000 * (flip_low - trip_high - rise):.1f}")


if __name__ == "__main__":
    run_bench("margin", main)
