import concurrent.futures
import contextlib
import fcntl
import os
import pathlib
import re
import subprocess
import sys
import time


class BenchError(RuntimeError):
    pass


# SLOTS
# Sign-off runs as many benches at once as the machine has cores, and a bench may start two
# simulations. Every simulation therefore takes one of CPU_SLOTS, and a whole-circuit one, which
# holds 2.3 to 2.6 GB, also one of WHOLE_SLOTS first, which keeps the peak inside 19 GB.
SLOTS = pathlib.Path(__file__).resolve().parents[2] / "build" / "slots"
WHOLE_SLOTS = int(os.environ.get("BOMRET_WHOLE_SLOTS", "5"))
CPU_SLOTS = int(os.environ.get("BOMRET_CPU_SLOTS", str(os.cpu_count() or 1)))
SLOT_POLL = 2.0             # seconds between tries for a free slot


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


@contextlib.contextmanager
def slot(kind="whole"):
    """Hold one of the lock files of `kind` ("whole" or "cpu") under build/slots, waiting for one to come free."""
    SLOTS.mkdir(parents=True, exist_ok=True)
    count = {"whole": WHOLE_SLOTS, "cpu": CPU_SLOTS}[kind]
    while True:
        for number in range(count):
            handle = open(SLOTS / f"{kind}{number}.lock", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield number
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_POLL)


def ngspice(deck_text, folder, name, whole=False):
    """Run one batch ngspice deck and return its log; any error or failed measure raises.

    Every run waits for a CPU slot, and a whole-circuit deck (`whole`) for a whole-circuit
    slot before that. The CPU seconds and peak resident memory of the run are added to
    costs.txt in `folder`.
    """
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with contextlib.ExitStack() as stack:
        if whole:
            stack.enter_context(slot("whole"))
        stack.enter_context(slot("cpu"))
        with open(folder / f"{name}.out", "w") as output:
            started = time.monotonic()
            process = subprocess.Popen(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder,
                                       stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    with open(folder / "costs.txt", "a") as costs:
        costs.write(f"{name} wall_s={time.monotonic() - started:.1f} cpu_s={usage.ru_utime + usage.ru_stime:.1f} "
                    f"peak_mb={usage.ru_maxrss / 1024:.0f}\n")
    text = log.read_text() if log.exists() else ""
    if process.returncode != 0:
        raise BenchError(f"ngspice exited {process.returncode} on {deck}; see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if re.search(r"\berror\b", lowered) or ("meas" in lowered and "fail" in lowered):
            raise BenchError(f"ngspice reported '{line.strip()}' on {deck}; see {log}")
    return text


def ngspice_together(decks, folder, whole=False):
    """Run several decks at once, given as (text, name) pairs; returns their logs in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = [pool.submit(ngspice, text, folder, name, whole) for text, name in decks]
        return [run.result() for run in runs]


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
