import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret.logic_summary import output_bits, run_folder, simulate, summary   # noqa: E402
from bomret.run import BenchError, run_bench          # noqa: E402

TOP = "tb_reset"
BENCH = ROOT / "tests/logic/tb_reset.sv"
NETLIST = ROOT / "build/logic/bomret_logic.v"
CELL_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]


def main():
    folder = run_folder()
    if not NETLIST.exists():
        raise BenchError(f"{NETLIST} missing; run make build first")
    cells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [cells / name for name in CELL_MODELS]
    missing = [str(model) for model in models if not model.exists()]
    if missing:
        raise BenchError(f"{', '.join(missing)} missing")

    program = folder / f"{TOP}.vvp"
    simulate(["iverilog", "-g2012", "-I", BENCH.parent, "-o", program, "-s", TOP,
              "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", BENCH, NETLIST] + models, folder, "compile")
    result = summary(simulate(["vvp", "-n", program], folder, "vvp"),
                     ["checks", "output_bits", "unknown_outputs"])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"reset: Icarus used {used.ru_utime + used.ru_stime:.1f} s of CPU", file=sys.stderr)

    declared = output_bits(NETLIST.read_text())
    if result["output_bits"] != declared:
        raise BenchError(f"the reset test watches {result['output_bits']:.0f} output bits, "
                         f"the netlist declares {declared}")
    if result["checks"] < 1:
        raise BenchError("the reset test ran no checks")
    print(f"unknown_outputs = {result['unknown_outputs']:.0f}")


if __name__ == "__main__":
    run_bench("reset", main)
