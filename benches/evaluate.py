import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret.detector_deck import search_code          # noqa: E402
from bomret.plain_deck import figures, plain_deck     # noqa: E402
from bomret.run import environment, ngspice, run_bench   # noqa: E402

DECK = ROOT / "benches/evaluate.sp"


def main():
    corner = environment()
    code, _ = search_code(corner, ROOT)
    text = plain_deck(DECK.read_text(), corner, ROOT, ["spice/detector.spice"], {"trim_code": code})
    log = ngspice(text, corner["dir"], "evaluate")
    print(f"trim_code = {code}")
    for name, value in figures(log).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    run_bench("evaluate", main)
