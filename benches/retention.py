import concurrent.futures
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret import early                             # noqa: E402
from bomret import retention_deck as plan             # noqa: E402
from bomret.detector_deck import search_code          # noqa: E402
from bomret.run import BenchError, environment, includes, ngspice, ngspice_together, printed, run_bench   # noqa: E402

# test stays low through the run, so the logic is the netlist without the search's registers,
# which sit in reset then.
BLOCKS = ["build/logic/bomret_logic_use.spice", "spice/array.spice", "spice/bank.spice",
          "spice/bomret.spice"]
PATTERNS = {"checkerboard": 0, "inverse": 1}


def main():
    corner = environment()
    code, _ = search_code(corner, ROOT)
    blocks = includes(corner, ROOT, BLOCKS)

    # The checkerboard and its inverse are separate circuits from reset on, so they run side by side.
    decks = [(plan.full_deck(plan.full([(inverse, plan.GATED)], code), blocks), name)
             for name, inverse in PATTERNS.items()]
    # The whole-circuit runs of later benches that are due at this corner start beside them, as
    # shared runs that those benches read as their own (bomret.early). One that fails here is
    # run again, and judged, by its own bench.
    ahead = early.due(corner, ROOT, code)
    folder = corner["dir"] / "early"
    folder.mkdir(exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(ahead) + 1) as pool:
        own = pool.submit(ngspice_together, decks, corner["dir"], True)
        started = [pool.submit(ngspice, text, folder, name, True, True) for text, name in ahead]
        logs = own.result()
        for run, (_, name) in zip(started, ahead):
            try:
                run.result()
            except BenchError as error:
                print(f"early {name} run failed, left to its own bench: {error}", file=sys.stderr)

    print(f"trim_code = {code}")
    print(f"bit_errors = {sum(printed(log, 'bit_errors') for log in logs):g}")
    print(f"sense_wake_mv = {max(printed(log, 'sense_wake_mv') for log in logs):g}")
    print(f"valid_fell = {sum(printed(log, 'valid_fell') for log in logs):g}")
    print(f"gated_us = {min(printed(log, 'gated_us') for log in logs):g}")
    trips = [float(value) for log in logs for value in re.findall(r"^trip_us = (\S+)$", log, re.MULTILINE)]
    if trips:
        print(f"trip_us = {min(trips):.2f}")


if __name__ == "__main__":
    run_bench("retention", main)
