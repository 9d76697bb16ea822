import pathlib
import resource
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret import read_timing as plan                 # noqa: E402
from bomret.run import environment, includes, ngspice, run_bench   # noqa: E402
from bomret.waveform import read_wrdata               # noqa: E402

BLOCKS = ["build/logic/bomret_logic.spice", "spice/array.spice", "spice/bank.spice",
          "spice/bomret.spice"]
ORDER = ["split_margin_ns", "precharge_margin_ns", "column_margin_ns", "pair_lead_ns", "sense_delay_ns",
         "dataline_split_mv", "read_errors", "cell_errors", "splits_missing", "precharge_missing", "reads"]


def main():
    corner = environment()
    blocks = includes(corner, ROOT, BLOCKS)
    burst = plan.schedule()

    started = time.monotonic()
    ngspice(plan.deck(burst.steps, burst.contents, blocks, "read_timing.txt"), corner["dir"], "read_timing")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"read_timing: ngspice took {time.monotonic() - started:.0f} s, "
          f"{used.ru_utime + used.ru_stime:.0f} s of CPU", file=sys.stderr)

    wave = read_wrdata(corner["dir"] / "read_timing.txt", plan.WAVE + plan.CHECKS)
    result = plan.figures(wave, burst.reads, corner["vdd"], first_access=burst.first_access)
    for name in ORDER:
        if name in result:
            print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    run_bench("read_timing", main)
