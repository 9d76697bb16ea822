import pathlib
import re
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret.logic_summary import combine, run_folder, simulate, summary   # noqa: E402
from bomret.run import BenchError, run_bench          # noqa: E402

TOP = "tb_logic_model"
SOURCES = ["tests/logic/tb_logic_model.sv", "rtl/bomret_logic.sv", "model/bomret_model.sv"]
PARAMS = ROOT / "tests/cases/logic_model.par"
KEYS = ["checks", "failures", "trim_checks", "trim_failures", "trim_periods", "expected_code"]

# In test mode the powered window is 156 ladder units and the tester's level
# of half VDD sits on the code-16 tap.
WINDOW_UNITS = 156
MID_CODE = 16


def trim_cases():
    """(position, code): model offsets in ladder units below the code-16 tap, and the code each must give.

    Mid-step for every code from two below the range to two above it, where 0 and
    31 saturate, and a twentieth of a step from both edges of four steps.
    """
    positions = [(code + 0.5, code) for code in range(-2, 34)]
    positions += [(code + fraction, code) for code in (0, 15, 16, 31) for fraction in (0.05, 0.95)]
    return [(MID_CODE - position, min(max(code, 0), 31)) for position, code in positions]


def parameter(text, name):
    found = re.findall(rf"^\s*{name}\s+(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{PARAMS} has {len(found)} '{name}' lines")
    return float(found[0])


def with_offset(text, volts):
    parameter(text, "offset")
    return re.sub(r"^\s*offset\s+\S+\s*$", f"offset {volts:.9f}", text, flags=re.MULTILINE)


def run_case(program, folder, params, plusargs):
    folder.mkdir(exist_ok=True)
    (folder / "logic_model.par").write_text(params)
    run = summary(simulate(["vvp", "-n", program] + plusargs, folder, "vvp"), KEYS)
    if run["checks"] < 1 or run["trim_checks"] < 1:
        raise BenchError(f"the testbench in {folder} ran no checks")
    return run


def main():
    folder = run_folder()
    if not PARAMS.exists():
        raise BenchError(f"{PARAMS} is missing")
    base = PARAMS.read_text()
    vdd = parameter(base, "vdd")

    # COMPILE
    program = folder / f"{TOP}.vvp"
    simulate(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", ROOT / "tests/logic",
              "-o", program, "-s", TOP]
             + [ROOT / source for source in SOURCES], folder, "compile")

    # MAIN SEQUENCE
    runs = [run_case(program, folder / "main", base, [])]

    # TRIM SEARCH OVER MODEL OFFSETS
    for index, (position, code) in enumerate(trim_cases()):
        offset = position * vdd / WINDOW_UNITS
        run = run_case(program, folder / f"trim_{index:02d}", with_offset(base, offset), ["+trim"])
        if run["expected_code"] != code:
            raise BenchError(f"offset {offset:.6f} V gives expected code {run['expected_code']:.0f}, "
                             f"the case was set for {code}")
        runs.append(run)

    total = combine(runs)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic: {len(runs)} runs, Icarus used {used.ru_utime + used.ru_stime:.1f} s of CPU", file=sys.stderr)
    print(f"checks = {total['checks']:.0f}")
    print(f"trim_checks = {total['trim_checks']:.0f}")
    print(f"failures = {total['failures']:.0f}")
    print(f"trim_failures = {total['trim_failures']:.0f}")
    print(f"trim_periods = {total['trim_periods']:.3f}")


if __name__ == "__main__":
    run_bench("logic", main)
