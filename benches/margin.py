import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret.detector_deck import trim_and_ramp        # noqa: E402
from bomret.retention_deck import COLUMNS, ROWS, pattern_lines, stored   # noqa: E402
from bomret.retention_deck import cell_node as macro_cell_node   # noqa: E402
from bomret.retention import lowest_flip              # noqa: E402
from bomret.run import environment, ngspice, printed, run_bench   # noqa: E402
from bomret.waveform import read_wrdata               # noqa: E402

RAMP_BOTTOM = 0.4       # of vdd
RAMP_TOP = 0.01         # volts below vdd
RAMP_RATE = 0.02        # volts per microsecond
SAMPLE = "100n"
PERIOD = "1u"
BANK_INPUTS = ([f"row{k}" for k in range(4)] + [f"col{k}" for k in range(4)] + [f"din{k}" for k in range(4)]
               + ["pre_n", "wl_en", "we_en", "sa_en", "footer_on"])
BANK_OUTPUTS = [f"rdata{k}" for k in range(4)] + [f"sa_done{k}" for k in range(4)]


def cell_node(row, column, side):
    return macro_cell_node(row, column, side, bank="xbank")


def bank_deck(corner, trip_volts):
    bottom = RAMP_BOTTOM * corner["vdd"]
    top = corner["vdd"] - RAMP_TOP
    ramp_us = (top - bottom) / RAMP_RATE
    lines = [
        "retention margin of the bank",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {ROOT}/spice/array.spice",
        f".include {ROOT}/spice/bank.spice",
        f".param vrun={corner['vdd']} inverse=0 rforce=1 vinitial={bottom:.4f}",
        f".param vbottom={bottom:.4f} vtop={top:.4f} tramp={ramp_us:.2f}u",
        "",
        "* SUPPLY",
        "Vdd vdd 0 {vrun}",
        "Vss vss 0 0",
        "",
        "* ASLEEP",
        "* Every control input low: footer off, precharge on, wordlines off.",
    ]
    lines += [f"Xdrive_{pin} vss vss vss vdd vdd {pin} sky130_fd_sc_hd__buf_2" for pin in BANK_INPUTS]
    lines += [
        "",
        "* VIRTUAL GROUND",
        "Vforce force 0 PWL(0 {vbottom} {tramp} {vtop})",
        "Rforce force vgnd {rforce}",
        "",
        "* BANK",
        "Xbank " + " ".join(BANK_INPUTS + BANK_OUTPUTS) + " vgnd vdd vss bank",
        "",
        "* STORED PATTERN",
    ]
    lines += pattern_lines(".nodeset", "vrun", bank="xbank")
    lines += [".ic v(vgnd)={vinitial}", ""]

    nodes = " ".join(cell_node(r, c, side) for r in range(ROWS) for c in range(COLUMNS) for side in ("q", "qb"))
    lines += [
        ".options klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* FLIP RAMPS",
        "* A DC sweep of the bistable array needed tens of iterations a point, so VGND is ramped slowly instead.",
        f"tran {SAMPLE} {ramp_us:.2f}u",
        f"linearize v(vgnd) {nodes}",
        f"wrdata sweep0.txt v(vgnd) {nodes}",
        "alterparam inverse=1",
        "reset",
        f"tran {SAMPLE} {ramp_us:.2f}u",
        f"linearize v(vgnd) {nodes}",
        f"wrdata sweep1.txt v(vgnd) {nodes}",
        "",
        "* RISE OVER ONE PERIOD FROM THE TRIP",
        "alterparam inverse=0",
        "alterparam rforce=1e15",
        f"alterparam vinitial={trip_volts:.5f}",
        "reset",
        f"option temp = {corner['temp']}",
        f"tran 2n {PERIOD}",
        "meas tran vgnd_start find v(vgnd) at=2n",
        f"meas tran vgnd_end find v(vgnd) at={PERIOD}",
        "let rise = vgnd_end - vgnd_start",
        'echo "rise_v = $&rise"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def lowest_flip_of(path, inverse):
    names = [cell_node(r, c, side) for r in range(ROWS) for c in range(COLUMNS) for side in ("q", "qb")]
    wave = read_wrdata(path, ["v(vgnd)"] + names)
    cells = {f"{r}_{c}": (wave[cell_node(r, c, "q")], wave[cell_node(r, c, "qb")], stored(r, c, inverse))
             for r in range(ROWS) for c in range(COLUMNS)}
    return lowest_flip(wave["v(vgnd)"], cells)


def main():
    corner = environment()
    # the coarse ramp's 0.006 VDD is fine enough for a margin of 100 mV
    code, trips, _, _ = trim_and_ramp(corner, ROOT, fine=False)
    trip_volts = trips["trimmed"].level * corner["vdd"]

    log = ngspice(bank_deck(corner, trip_volts), corner["dir"], "bank")
    rise = max(printed(log, "rise_v"), 0.0)

    flips = [lowest_flip_of(corner["dir"] / f"sweep{k}.txt", k) for k in (0, 1)]
    found = [level for level, _ in flips if level is not None]
    if found:
        flip = min(found)
    else:
        # no cell flipped below the top of the ramp, so that is a lower bound
        flip = corner["vdd"] - RAMP_TOP
        print("flip_found = 0")

    print(f"trim_code = {code}")
    print(f"trip_mv = {1000 * trip_volts:.1f}")
    print(f"flip_mv = {1000 * flip:.1f}")
    print(f"rise_mv = {1000 * rise:.2f}")
    print(f"margin_mv = {1000 * (flip - trip_volts - rise):.1f}")


if __name__ == "__main__":
    run_bench("margin", main)
