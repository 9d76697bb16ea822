import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret import whole_deck as plan                 # noqa: E402
from bomret.run import environment, includes, ngspice, run_bench   # noqa: E402
from bomret.waveform import read_wrdata               # noqa: E402

BLOCKS = ["build/logic/bomret_logic.spice", "spice/array.spice", "spice/bank.spice"]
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

    runs = {}
    for name, level in RUNS.items():
        schedule, moments = plan.stopped_schedule(level, GATED)
        deck = plan.stopped_deck(schedule, moments, blocks, TOP.read_text(), f"stopped_{name}.txt")
        ngspice(deck, corner["dir"], f"stopped_{name}")
        wave = read_wrdata(corner["dir"] / f"stopped_{name}.txt", plan.STOPPED_WAVE)
        runs[name] = plan.stopped_figures(wave, corner["vdd"], moments, schedule.reads)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"eval_clk_stopped: ngspice used {used.ru_utime + used.ru_stime:.0f} s of CPU", file=sys.stderr)

    for name, result in runs.items():
        for figure in ORDER:
            if figure in result:
                print(f"{figure}_{name} = {result[figure]:.6g}")
    print(f"lost_while_valid = {plan.worst_lost(runs)}")
    print(f"gated_us = {1e6 * GATED:g}")


if __name__ == "__main__":
    run_bench("eval_clk_stopped", main)
