import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret import whole_deck as plan                 # noqa: E402
from bomret.detector_deck import search_code          # noqa: E402
from bomret.run import environment, includes, ngspice_together, run_bench   # noqa: E402
from bomret.waveform import read_wrdata               # noqa: E402

# test stays low through the run, so the logic is the netlist without the search's registers,
# which sit in reset then.
BLOCKS = ["build/logic/bomret_logic_use.spice", "spice/array.spice", "spice/bank.spice"]
TOP = ROOT / "spice/bomret.spice"
RUNS = {"high": 1, "low": 0}
# 20 us in CI, the specification's gating window. At ff the VGND reservoir keeps VGND below the
# trip for about 36 us, so the loss while valid reads 1 only shows with a longer gate (120 us).
GATED = float(os.environ.get("BOMRET_GATED_US", "20")) * 1e-6
ORDER = ["valid_end", "valid_fell_us", "sense_half_us", "sense_valid_max_vdd", "sense_wake_mv",
         "decisions_after_stop", "bit_errors", "collapsed_while_valid", "lost_while_valid", "detector_stopped_na"]


def main():
    corner = environment()
    blocks = includes(corner, ROOT, BLOCKS)

    code, _ = search_code(corner, ROOT)
    plans = {name: plan.stopped_schedule(code, level, GATED) for name, level in RUNS.items()}
    ngspice_together([(plan.stopped_deck(schedule, moments, blocks, TOP.read_text(), f"stopped_{name}.txt"),
                       f"stopped_{name}") for name, (schedule, moments) in plans.items()], corner["dir"], whole=True)
    runs = {}
    for name, (schedule, moments) in plans.items():
        wave = read_wrdata(corner["dir"] / f"stopped_{name}.txt", plan.STOPPED_WAVE)
        runs[name] = plan.stopped_figures(wave, corner["vdd"], moments, schedule.reads)

    for name, result in runs.items():
        for figure in ORDER:
            if figure in result:
                print(f"{figure}_{name} = {result[figure]:.6g}")
    print(f"lost_while_valid = {plan.worst_lost(runs)}")
    print(f"gated_us = {1e6 * GATED:g}")
    print(f"trim_code = {code}")


if __name__ == "__main__":
    run_bench("eval_clk_stopped", main)
