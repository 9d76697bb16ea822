import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret import retention_deck as plan             # noqa: E402
from bomret.run import environment, includes, ngspice, printed, run_bench   # noqa: E402

BLOCKS = ["build/logic/bomret_logic.spice", "spice/array.spice", "spice/bank.spice",
          "spice/bomret.spice"]


def main():
    corner = environment()
    blocks = includes(corner, ROOT, BLOCKS)
    log = ngspice(plan.full_deck(plan.full([plan.GATED, plan.GATED]), blocks), corner["dir"], "retention")
    for name in ("bit_errors", "sense_wake_mv", "valid_fell", "gated_us"):
        print(f"{name} = {printed(log, name):g}")
    trips = [float(value) for value in re.findall(r"^trip_us = (\S+)$", log, re.MULTILINE)]
    if trips:
        print(f"trip_us = {min(trips):.2f}")


if __name__ == "__main__":
    run_bench("retention", main)
