import argparse
import concurrent.futures
import math
import pathlib
import re
import resource
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
OUT = ROOT / "build" / "crossings"
CROSSINGS = ["sf_cold", "fs_cold", "ff_low", "ss_hot", "ss_res_low", "ff_res_high"]
BENCHES = ["margin", "trim", "tap_settling", "noise", "gated", "vgnd_load", "standby", "wake"]  # longest first
JOBS = 3
FIGURE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


def rows():
    """Every row of the configuration and its limits file that names a figure."""
    found = []
    for name in ("signoff/bomret.toml", "signoff/bomret.limits.toml"):
        with open(ROOT / name, "rb") as handle:
            found += [row for row in tomllib.load(handle).get("spec", []) if "figure" in row]
    return found


def run(corner, bench):
    folder = OUT / corner
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(OUT / corner / bench)]
    try:
        result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        text, rc = result.stdout + result.stderr, result.returncode
    except OSError as error:
        text, rc = f"{error}\n", 127
    (folder / f"{bench}.out").write_text(text)
    (folder / f"{bench}.rc").write_text(f"{rc}\n")
    return corner, bench, rc


def figures(corner, bench):
    """The figures of one run, or None and the reason it gave none."""
    out, rc = OUT / corner / f"{bench}.out", OUT / corner / f"{bench}.rc"
    if not out.exists() or not rc.exists():
        return None, "not run"
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):] for line in out.read_text().splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        return None, f"exit {rc.read_text().strip()}, no line of figures"
    values = {}
    for item in lines[0].split(", "):
        match = FIGURE.match(item)
        try:
            values[match.group(1)] = float(match.group(2))
        except (AttributeError, ValueError):
            return None, lines[0]
    return values, None


def judge(row, value):
    if value is None:
        return "not measured"
    if math.isnan(value):
        return "missed"
    if "min" not in row and "max" not in row:
        return "reported"
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    # signoff fails a figure that meets a lone max only by being negative
    if "max" in row and "min" not in row and value < 0:
        return "missed"
    return "met"


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        text = "reported"
    return text + (" (stretch)" if row.get("stretch") else "")


def table():
    """The table of the last run of every bench at every crossing."""
    lines = ["| Crossing | Bench | Row | Figure | Value | Limit | Status |", "|---|---|---|---|---|---|---|"]
    failed, unmet = [], 0
    judged = rows()
    for corner in CROSSINGS:
        for bench in BENCHES:
            values, reason = figures(corner, bench)
            if values is None:
                failed.append(f"{corner} {bench}: {reason}")
            for row in judged:
                figure_bench, _, figure = row["figure"].partition(".")
                if figure_bench != bench:
                    continue
                value = None if values is None else values.get(figure)
                status = "failed" if values is None else judge(row, value)
                # no wake up to the top level lost a cell
                if status == "met" and values.get("flip_found") == 0:
                    status = "met, lower bound"
                unmet += status == "failed" or (status in ("missed", "not measured") and not row.get("stretch"))
                shown = "none" if value is None else f"{value:g}"
                lines.append(f"| {corner} | {bench} | {row['name']} | {figure} | {shown} | {limit(row)} | {status} |")
    return "\n".join(lines), failed, unmet


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=CROSSINGS)
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--table", action="store_true", help="print the table of the last runs, run nothing")
    args = parser.parse_args()
    corners, benches = args.corner or CROSSINGS, args.bench or BENCHES

    start = time.monotonic()
    revision = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    print(f"revision {revision.stdout.strip() or 'unknown'}", flush=True)
    if not args.table:
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            jobs = [pool.submit(run, corner, bench) for bench in benches for corner in corners]
            for job in concurrent.futures.as_completed(jobs):
                corner, bench, rc = job.result()
                print(f"{corner} {bench}: exit {rc}", flush=True)

    text, failed, unmet = table()
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "table.md").write_text(text + "\n")
    print(text)
    for line in failed:
        print(f"failed: {line}")
    if not args.table:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"wall {time.monotonic() - start:.0f} s, cpu {usage.ru_utime + usage.ru_stime:.0f} s")
    return 1 if failed or unmet else 0


if __name__ == "__main__":
    sys.exit(main())
