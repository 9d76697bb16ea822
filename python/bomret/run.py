import os
import pathlib
import re
import subprocess
import sys


class BenchError(RuntimeError):
    pass


def environment():
    """The corner that the sign-off tool hands to a command bench."""
    try:
        return {
            "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
            "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
            "process": os.environ["SIGNOFF_PROCESS"],
        }
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run this bench through signoff") from error


def includes(corner, root, blocks):
    """Corner header, cell netlist and the project's own blocks, in that order; a missing block raises."""
    missing = [block for block in blocks if not (root / block).exists()]
    if missing:
        raise BenchError(f"{', '.join(missing)} missing; run make build first")
    return [corner["header"], corner["netlist"]] + [root / block for block in blocks]


def ngspice(deck_text, folder, name):
    """Run one batch ngspice deck and return its log; any error or failed measure raises."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = log.read_text() if log.exists() else ""
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if re.search(r"\berror\b", lowered) or ("meas" in lowered and "fail" in lowered):
            raise BenchError(f"ngspice reported '{line.strip()}' on {deck}; see {log}")
    return text


def printed(log, name):
    """The number that a deck echoed as `name = number`; absent or unparsable raises."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if not found:
        raise BenchError(f"the deck printed no '{name} = number'")
    try:
        return float(found[-1])
    except ValueError as error:
        raise BenchError(f"'{name}' is not a number: {found[-1]}") from error


def run_bench(name, body):
    """Run a command bench's body; any failure prints why and exits non-zero."""
    try:
        body()
    except (BenchError, ValueError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
