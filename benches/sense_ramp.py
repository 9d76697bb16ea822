import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret import whole_deck as plan                 # noqa: E402
from bomret.detector_deck import search_code          # noqa: E402
from bomret.run import environment, includes, ngspice, run_bench   # noqa: E402
from bomret.waveform import read_wrdata               # noqa: E402

# test stays low through the run, so the logic is the netlist without the search's registers,
# which sit in reset then.
BLOCKS = ["build/logic/bomret_logic_use.spice", "spice/array.spice", "spice/bank.spice",
          "spice/bomret.spice"]
ORDER = ["valid_before", "valid_after", "valid_fell_vdd", "sense_wake_mv", "bit_errors", "early_read_wordlines"]


def main():
    corner = environment()
    blocks = includes(corner, ROOT, BLOCKS)
    code, _ = search_code(corner, ROOT)
    schedule, moments = plan.ramp_schedule(code)
    ngspice(plan.ramp_deck(schedule, moments, blocks, "sense_ramp.txt"), corner["dir"], "sense_ramp", whole=True)
    print(f"trim_code = {code}")

    wave = read_wrdata(corner["dir"] / "sense_ramp.txt", plan.RAMP_WAVE)
    result = plan.ramp_figures(wave, corner["vdd"], moments, schedule.reads)
    for name in ORDER:
        if name in result:
            print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    run_bench("sense_ramp", main)
