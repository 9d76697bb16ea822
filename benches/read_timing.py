import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret import read_timing as plan                 # noqa: E402
from bomret.detector_deck import search_code          # noqa: E402
from bomret.run import environment, includes, ngspice, run_bench   # noqa: E402
from bomret.waveform import read_wrdata               # noqa: E402

# test stays low through the run, so the logic is the netlist without the search's registers,
# which sit in reset then.
BLOCKS = ["build/logic/bomret_logic_use.spice", "spice/array.spice", "spice/bank.spice",
          "spice/bomret.spice"]
ORDER = ["split_margin_ns", "precharge_margin_ns", "column_margin_ns", "pair_lead_ns", "sense_delay_ns",
         "dataline_split_mv", "read_errors", "cell_errors", "splits_missing", "precharge_missing", "reads"]


def main():
    corner = environment()
    blocks = includes(corner, ROOT, BLOCKS)
    code, _ = search_code(corner, ROOT)
    burst = plan.schedule(code)
    ngspice(plan.deck(burst.steps, burst.contents, blocks, "read_timing.txt"), corner["dir"], "read_timing",
            whole=True)
    print(f"trim_code = {code}")

    wave = read_wrdata(corner["dir"] / "read_timing.txt", plan.WAVE + plan.CHECKS)
    result = plan.figures(wave, burst.reads, corner["vdd"], first_access=burst.first_access)
    for name in ORDER:
        if name in result:
            print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    run_bench("read_timing", main)
