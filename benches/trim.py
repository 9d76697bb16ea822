import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret.detector_deck import trim_and_ramp        # noqa: E402
from bomret.run import environment, run_bench        # noqa: E402

MID_CODE = 16


def main():
    code, trips = trim_and_ramp(environment(), ROOT, untrimmed_code=MID_CODE)
    print(f"trim_code = {code}")
    print(f"trip_vdd = {trips['trimmed']:.5f}")
    print(f"trip_untrimmed_vdd = {trips['untrimmed']:.5f}")


if __name__ == "__main__":
    run_bench("trim", main)
