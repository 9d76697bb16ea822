import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret import retention_deck as plan             # noqa: E402
from bomret.run import environment, ngspice, printed, run_bench   # noqa: E402
from bomret.trip import crossing_time                 # noqa: E402
from bomret.waveform import read_wrdata               # noqa: E402

BLOCKS = ["build/logic/bomret_logic.spice", "spice/array.spice", "spice/bank.spice",
          "spice/detector.spice", "spice/bomret.spice"]


def gate_lengths(corner, includes):
    """Gated time of each pattern: 20 us, or up to the clk edge after valid falls if that comes first."""
    schedule = plan.probe()
    start, _ = schedule.gates[0]
    ngspice(plan.probe_deck(schedule, includes, "probe"), corner["dir"], "probe")

    lengths, trips = [], []
    for pattern in (0, 1):
        wave = read_wrdata(corner["dir"] / f"probe{pattern}.txt", ["v(valid)"])
        time, valid = wave["time"], wave["v(valid)"]
        tail = [level for when, level in zip(time, valid) if when > start]
        if min(tail) > corner["vdd"] / 2:
            lengths.append(plan.GATED)
            continue
        trip = crossing_time(time, valid, corner["vdd"] / 2, "fall") - start
        trips.append(trip)
        lengths.append(min(plan.GATED, (math.ceil(trip / plan.PERIOD) + 1) * plan.PERIOD))
    return lengths, trips


def main():
    corner = environment()
    includes = [corner["header"], corner["netlist"]] + [ROOT / block for block in BLOCKS]
    lengths, trips = gate_lengths(corner, includes)

    log = ngspice(plan.full_deck(plan.full(lengths), includes), corner["dir"], "retention")
    for name in ("bit_errors", "sense_wake_mv", "valid_fell"):
        print(f"{name} = {printed(log, name):g}")
    print(f"gated_us = {1e6 * min(lengths):.2f}")
    if trips:
        print(f"probe_trip_us = {1e6 * min(trips):.2f}")


if __name__ == "__main__":
    run_bench("retention", main)
