import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret import early                             # noqa: E402
from bomret import whole_deck as plan                 # noqa: E402
from bomret.detector_deck import search_code          # noqa: E402
from bomret.run import environment, ngspice_together, run_bench   # noqa: E402
from bomret.waveform import read_wrdata               # noqa: E402

ORDER = ["valid_end", "valid_fell_us", "sense_half_us", "sense_valid_max_vdd", "sense_wake_mv",
         "decisions_after_stop", "bit_errors", "collapsed_while_valid", "lost_while_valid", "detector_stopped_na"]


def main():
    corner = environment()
    code, _ = search_code(corner, ROOT)
    # the retention bench may have started these runs already (bomret.early)
    plans, decks = early.stopped(corner, ROOT, code)
    ngspice_together(decks, corner["dir"], whole=True, shared=True)
    runs = {}
    for name, (schedule, moments) in plans.items():
        wave = read_wrdata(corner["dir"] / f"stopped_{name}.txt", plan.STOPPED_WAVE)
        runs[name] = plan.stopped_figures(wave, corner["vdd"], moments, schedule.reads)

    for name, result in runs.items():
        for figure in ORDER:
            if figure in result:
                print(f"{figure}_{name} = {result[figure]:.6g}")
    print(f"lost_while_valid = {plan.worst_lost(runs)}")
    print(f"gated_us = {1e6 * early.stopped_gate():g}")
    print(f"trim_code = {code}")


if __name__ == "__main__":
    run_bench("eval_clk_stopped", main)
