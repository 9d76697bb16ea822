import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret import early                             # noqa: E402
from bomret import whole_deck as plan                 # noqa: E402
from bomret.detector_deck import search_code          # noqa: E402
from bomret.run import environment, ngspice_together, run_bench   # noqa: E402
from bomret.waveform import read_wrdata               # noqa: E402

ORDER = ["valid_before", "valid_after", "valid_fell_vdd", "sense_wake_mv", "bit_errors", "early_read_wordlines"]


def main():
    corner = environment()
    code, _ = search_code(corner, ROOT)
    # the retention bench may have started this run already (bomret.early)
    (schedule, moments), decks = early.ramp(corner, ROOT, code)
    ngspice_together(decks, corner["dir"], whole=True, shared=True)
    print(f"trim_code = {code}")

    wave = read_wrdata(corner["dir"] / "sense_ramp.txt", plan.RAMP_WAVE)
    result = plan.ramp_figures(wave, corner["vdd"], moments, schedule.reads)
    for name in ORDER:
        if name in result:
            print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    run_bench("sense_ramp", main)
