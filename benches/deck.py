import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret.plain_deck import figures, plain_deck     # noqa: E402
from bomret.run import BenchError, environment, ngspice, run_bench   # noqa: E402


def main():
    """Run the plain deck named first with the corner's models and cells; the includes named after it
    are cells that the corner's netlist holds."""
    if len(sys.argv) < 2:
        raise BenchError("usage: benches/deck.py DECK [CELL_INCLUDE ...]")
    corner = environment()
    path = ROOT / sys.argv[1]
    log = ngspice(plain_deck(path.read_text(), corner, ROOT, sys.argv[2:]), corner["dir"], path.stem)
    for name, value in figures(log).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    run_bench(pathlib.Path(sys.argv[1]).stem if len(sys.argv) > 1 else "deck", main)
