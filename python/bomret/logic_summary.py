import math
import os
import pathlib
import re
import subprocess

from bomret.run import BenchError


def run_folder():
    """The folder that the sign-off tool gives a command bench; unset or absent raises."""
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise BenchError("SIGNOFF_DIR is not set; run this bench through signoff")
    folder = pathlib.Path(name).resolve()
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def simulate(command, folder, name):
    """Run one Icarus step in folder and keep its output in name.log; a non-zero exit raises."""
    try:
        result = subprocess.run([str(word) for word in command], cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not installed") from error
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited {result.returncode}; see {log}")
    return result.stdout


def summary(text, keys):
    """The numbers on a testbench's one `summary name=number ...` line, by name.

    A missing or repeated line, a field that is not name=number, a repeated name
    or a missing key raises.
    """
    lines = [line.strip() for line in text.splitlines() if line.split()[:1] == ["summary"]]
    if not lines:
        raise BenchError("the testbench printed no summary line, so it did not finish")
    if len(lines) > 1:
        raise BenchError(f"the testbench printed {len(lines)} summary lines")

    fields = {}
    for item in lines[0].split()[1:]:
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"[a-z_]+", name) or name in fields:
            raise BenchError(f"garbled summary field '{item}'")
        try:
            number = float(value)
        except ValueError as error:
            raise BenchError(f"summary field '{item}' is not a number") from error
        if not math.isfinite(number):
            raise BenchError(f"summary field '{item}' is not finite")
        fields[name] = number

    missing = [key for key in keys if key not in fields]
    if missing:
        raise BenchError(f"the summary line has no {', '.join(missing)}")
    return fields


def combine(runs):
    """Checks and failures added over the runs; tester time the longest of them."""
    if not runs:
        raise BenchError("no testbench run to combine")
    total = {key: sum(run[key] for run in runs)
             for key in ("checks", "failures", "trim_checks", "trim_failures")}
    total["trim_periods"] = max(run["trim_periods"] for run in runs)
    return total


def output_bits(netlist_text):
    """Output bits declared in the header of the mapped netlist; an output line it cannot read raises."""
    header = netlist_text.split(");", 1)[0]
    bits = 0
    for line in header.splitlines():
        if not re.match(r"\s*output\b", line):
            continue
        match = re.fullmatch(r"\s*output\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?\w+\s*,?\s*", line)
        if not match:
            raise BenchError(f"unparsed output declaration '{line.strip()}'")
        high, low = match.groups()
        bits += abs(int(high) - int(low)) + 1 if high else 1
    if bits == 0:
        raise BenchError("the netlist declares no outputs")
    return bits
