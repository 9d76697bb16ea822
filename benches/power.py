import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret import power_deck as plan                 # noqa: E402
from bomret.detector_deck import search_code          # noqa: E402
from bomret.run import environment, includes, ngspice, run_bench   # noqa: E402
from bomret.waveform import read_wrdata               # noqa: E402

BLOCKS = ["build/logic/bomret_logic.spice", "spice/array.spice", "spice/bank.spice"]
TOP = ROOT / "spice/bomret.spice"
ORDER = ["ungated_na", "energy_pj", "evaluations_averaged", "detector_standby_na", "trip_us",
         "evaluations_after_trip", "detector_stopped_na", "gated_na", "gated_bank_na", "saving_pct",
         "breakeven_us", "breakeven_never", "logic_na", "sense_end_mv"]


def main():
    corner = environment()
    blocks = includes(corner, ROOT, BLOCKS)
    code, _ = search_code(corner, ROOT)
    steps, sleep_at, stop = plan.schedule(code, plan.GATED_AT.get(corner["process"], plan.GATED))
    ngspice(plan.deck(steps, stop, blocks, TOP.read_text(), "power.txt"), corner["dir"], "power", whole=True)
    print(f"trim_code = {code}")

    wave = read_wrdata(corner["dir"] / "power.txt", plan.WAVE)
    result = plan.figures(wave, corner["vdd"], sleep_at, stop)
    for name in ORDER:
        if name in result:
            print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    run_bench("power", main)
