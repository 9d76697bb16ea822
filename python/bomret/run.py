import concurrent.futures
import contextlib
import fcntl
import hashlib
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time


class BenchError(RuntimeError):
    pass


# SLOTS
# Sign-off runs as many benches at once as the machine has cores, and a bench may start several
# simulations. Every simulation therefore takes one of CPU_SLOTS, and a whole-circuit one, which
# holds 2.3 to 2.6 GB, also one of WHOLE_SLOTS first, which keeps the peak inside 19 GB.
SLOTS = pathlib.Path(__file__).resolve().parents[2] / "build" / "slots"
WHOLE_SLOTS = int(os.environ.get("BOMRET_WHOLE_SLOTS", "5"))
CPU_SLOTS = int(os.environ.get("BOMRET_CPU_SLOTS", str(os.cpu_count() or 1)))
SLOT_POLL = 2.0             # seconds between tries for a free slot

# SHARED RUNS
# Benches that run the very same deck share one run: the margin bench's search and ramps of a die
# are the trim bench's, and every whole-circuit bench at a corner runs the nominal die's search.
# A shared run is kept under build/shared by a digest of everything that ngspice reads.
SHARED = SLOTS.parent / "shared"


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
            "seed": os.environ.get("SIGNOFF_SEED", ""),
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


def _logical_lines(text):
    """The deck's lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _included(line):
    """The path of an .include or .lib line (and the .lib section), else None.

    A line that reads a file in any other form raises, since the file would be left out of the key.
    """
    words = line.split()
    keyword = words[0].lower()
    if keyword in (".include", ".inc") and len(words) == 2:
        return words[1].strip("'\""), None
    if keyword == ".lib" and len(words) == 3:
        return words[1].strip("'\""), words[2]
    if keyword in (".include", ".inc", ".lib", "source"):
        raise BenchError(f"a shared deck reads a file in a form that is not understood: {line}")
    return None


def _file_digest(path, memo):
    """Digest of a file of the process kit, by its bytes."""
    path = pathlib.Path(path)
    if path not in memo:
        try:
            memo[path] = hashlib.sha256(path.read_bytes()).hexdigest()
        except OSError as error:
            raise BenchError(f"{path} cannot be read: {error}") from error
    return memo[path]


def _expanded(text, kit, memo, depth=0):
    """The deck's lines with every include of the project's expanded, and the kit's by digest."""
    if depth > 20:
        raise BenchError("includes nest more than 20 deep")
    lines = []
    for line in _logical_lines(text):
        found = _included(line)
        if found is None:
            lines.append(line)
            continue
        path, section = found
        if not pathlib.Path(path).is_absolute():
            raise BenchError(f"a shared deck includes {path} by a relative path")
        if pathlib.Path(path).resolve().is_relative_to(kit):
            # the kit's model files include their neighbours, and the kit does not change
            lines.append(f".kit {_file_digest(path, memo)} {section or ''}".strip())
        elif section is not None:
            raise BenchError(f"a .lib section outside the kit cannot be shared: {line}")
        else:
            try:
                included = pathlib.Path(path).read_text()
            except OSError as error:
                raise BenchError(f"{path} cannot be read: {error}") from error
            lines += _expanded(included, kit, memo, depth + 1)
    return lines


def canonical(text, kit):
    """What ngspice reads from a deck: its top level in order, then the subcircuits that it reaches.

    Subcircuits that no instance reaches are left out, so that two benches whose cell files hold
    different cells share a run that needs only the cells that they have in common.
    """
    top, blocks, inside = [], [], None
    for line in _expanded(text, kit, {}):
        word = line.split()[0].lower()
        if word == ".subckt":
            inside = [line.split()[1].lower(), [line]]
        elif inside is not None:
            inside[1].append(line)
            if word == ".ends":
                blocks.append((inside[0], "\n".join(inside[1])))
                inside = None
        else:
            top.append(line)
    if inside is not None:
        raise BenchError(f"subcircuit {inside[0]} has no .ends")
    defined = {name for name, _ in blocks}

    def called(lines):
        return {word.lower() for line in lines if line[0] in "xX" for word in line.split()[1:]} & defined

    reached, fresh = set(), called(top)
    while fresh:
        reached |= fresh
        fresh = called([line for name, body in blocks if name in fresh for line in body.split("\n")[1:]]) - reached
    return "\n".join(top + [body for name, body in blocks if name in reached]) + "\n"


def shared_key(text):
    """Digest of the deck as ngspice reads it, with the start-up file and the ngspice program."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    init = pathlib.Path(os.environ.get("SPICE_USERINIT_DIR", ".")) / ".spiceinit"
    program = shutil.which("ngspice")
    if program is None:
        raise BenchError("ngspice is not on PATH")
    state = os.stat(program)
    digest = hashlib.sha256()
    for part in (canonical(text, kit), init.read_text() if init.exists() else "",
                 f"{program} {state.st_size} {state.st_mtime_ns}"):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:32]


def ngspice(deck_text, folder, name, whole=False, shared=False):
    """Run one batch ngspice deck and return its log; any error or failed measure raises.

    Every run waits for a CPU slot, and a whole-circuit deck (`whole`) for a whole-circuit
    slot before that. The CPU seconds and peak resident memory of the run are added to
    costs.txt in `folder`. A `shared` deck that another bench has already run, with every
    file that it reads the same, is not run again: its log and records are copied.
    """
    if shared:
        return _shared(deck_text, folder, name, whole)
    _run(deck_text, folder, name, whole)
    return _checked(folder, name)


def _run(deck_text, folder, name, whole):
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
    if process.returncode != 0:
        raise BenchError(f"ngspice exited {process.returncode} on {deck}; see {log}")


def _checked(folder, name):
    """The run's log, where it reports no error and no failed measure."""
    log = folder / f"{name}.log"
    text = log.read_text() if log.exists() else ""
    for line in text.splitlines():
        lowered = line.lower()
        if re.search(r"\berror\b", lowered) or ("meas" in lowered and "fail" in lowered):
            raise BenchError(f"ngspice reported '{line.strip()}' on {folder / name}.sp; see {log}")
    return text


def _shared(deck_text, folder, name, whole):
    """Run the deck in its place under SHARED, once, and copy what it wrote into `folder`.

    The place's lock is taken before any slot, so a bench that waits for another's run
    holds no slot meanwhile. A run that failed is not kept, and the next bench runs it again.
    """
    key = shared_key(deck_text)
    place = SHARED / key
    SHARED.mkdir(parents=True, exist_ok=True)
    with open(SHARED / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = place / "done"
        ran = not done.exists()
        if ran:
            shutil.rmtree(place, ignore_errors=True)
            place.mkdir()
            try:
                _run(deck_text, place, name, whole)
                _checked(place, name)
            except BenchError:
                _copy(place, name, folder, name)
                raise
            done.write_text(name + "\n")
        _copy(place, done.read_text().strip(), folder, name)
    (folder / f"{name}.sp").write_text(deck_text)
    with open(folder / "costs.txt", "a") as costs:
        if ran:
            costs.write((place / "costs.txt").read_text().rstrip("\n") + f" shared={key}\n")
        else:
            costs.write(f"{name} wall_s=0.0 cpu_s=0.0 peak_mb=0 shared={key}\n")
    return _checked(folder, name)


def _copy(place, first, folder, name):
    """Every file that the run in `place` wrote, its deck, log and output renamed from `first` to `name`."""
    renamed = {f"{first}{suffix}": f"{name}{suffix}" for suffix in (".sp", ".log", ".out")}
    for path in place.iterdir():
        if path.name not in ("done", "costs.txt") and path.is_file():
            shutil.copyfile(path, folder / renamed.get(path.name, path.name))


def ngspice_together(decks, folder, whole=False, shared=False):
    """Run several decks at once, given as (text, name) pairs; returns their logs in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = [pool.submit(ngspice, text, folder, name, whole, shared) for text, name in decks]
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
