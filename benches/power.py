import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret import early                             # noqa: E402
from bomret import power_deck as plan                 # noqa: E402
from bomret.detector_deck import search_code          # noqa: E402
from bomret.run import environment, ngspice_together, run_bench   # noqa: E402
from bomret.waveform import read_wrdata               # noqa: E402

ORDER = ["ungated_na", "energy_pj", "evaluations_averaged", "detector_standby_na", "trip_us",
         "evaluations_after_trip", "detector_stopped_na", "gated_na", "gated_bank_na", "saving_pct",
         "breakeven_us", "breakeven_never", "logic_na", "sense_end_mv"]


def main():
    corner = environment()
    code, _ = search_code(corner, ROOT)
    # the retention bench may have started this run already (bomret.early)
    (sleep_at, stop), decks = early.power(corner, ROOT, code)
    ngspice_together(decks, corner["dir"], whole=True, shared=True)
    print(f"trim_code = {code}")

    wave = read_wrdata(corner["dir"] / "power.txt", plan.WAVE)
    result = plan.figures(wave, corner["vdd"], sleep_at, stop)
    for name in ORDER:
        if name in result:
            print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    run_bench("power", main)
