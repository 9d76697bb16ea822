import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret.detector_deck import PERIOD, kick, trim_and_ramp   # noqa: E402
from bomret.run import environment, run_bench        # noqa: E402

MID_CODE = 16


def main():
    corner = environment()
    code, trips, waves, clear_failures, again = trim_and_ramp(corner, ROOT, untrimmed_code=MID_CODE)
    trimmed = trips["trimmed"]
    print(f"trim_code = {code}")
    print(f"trip_vdd = {trimmed.level:.5f}")
    print(f"trip_untrimmed_vdd = {trips['untrimmed'].level:.5f}")
    print(f"resolution_vdd = {max(trip.resolution for trip in trips.values()):.5f}")
    print(f"decision_ns = {1e9 * trimmed.delay:.2f}")
    print(f"trip_delay_ns = {1e9 * (PERIOD + trimmed.delay):.1f}")
    print(f"kick_vdd = {kick(waves['trimmed'], 'v(xdetector.n93)', trimmed.decided, corner['vdd']):.5f}")
    print(f"sense_kick_vdd = {kick(waves['trimmed'], 'v(vgnd)', trimmed.decided, corner['vdd']):.5f}")
    print(f"test_clear_failures = {clear_failures}")
    print(f"ramps_again = {again}")


if __name__ == "__main__":
    run_bench("trim", main)
