import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret.detector_deck import search_code          # noqa: E402
from bomret.run import BenchError, environment, includes, ngspice, printed, run_bench   # noqa: E402

DECK = ROOT / "benches/evaluate.sp"
BLOCKS = ["build/logic/bomret_logic.spice"]
ORDER = ["mean_ua", "logic_ua", "arm_early", "arm_missing", "above_rose"]


def main():
    corner = environment()
    code, _ = search_code(corner, ROOT)

    # The plain deck with the corner's models and cells in place of its own includes, and the die's code.
    lines = DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    found = [k for k, line in enumerate(body) if re.fullmatch(r"\.param trim_code=\d+", line)]
    if len(found) != 1:
        raise BenchError(f"{DECK} has no single '.param trim_code=' line")
    body[found[0]] = f".param trim_code={code}"
    text = "\n".join([lines[0]] + [f".include {path}" for path in includes(corner, ROOT, BLOCKS)] + body) + "\n"
    log = ngspice(text, corner["dir"], "evaluate")

    print(f"trim_code = {code}")
    for name in ORDER:
        print(f"{name} = {printed(log, name):g}")


if __name__ == "__main__":
    run_bench("evaluate", main)
