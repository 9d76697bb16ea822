#!/usr/bin/env python3
import argparse
import csv
import os
import pathlib
import re
import signal
import sys
import time

CLOCK_TICKS = os.sysconf("SC_CLK_TCK")
PAGE_MB = os.sysconf("SC_PAGE_SIZE") / 2 ** 20


class ProcError(ValueError):
    pass


# PROC READERS
def cpu_seconds(stat_text):
    """User plus system CPU seconds of a process from the text of /proc/PID/stat."""
    # comm may hold spaces and brackets, so fields count from the last ')'
    close = stat_text.rfind(")")
    if close < 0:
        raise ProcError("no command field in stat text")
    fields = stat_text[close + 2:].split()
    if len(fields) < 13:
        raise ProcError(f"stat text has {len(fields)} fields after the command, expected at least 13")
    try:
        return (int(fields[11]) + int(fields[12])) / CLOCK_TICKS
    except ValueError as error:
        raise ProcError(f"utime or stime is not a number: {fields[11]} {fields[12]}") from error


def peak_rss_mb(status_text):
    """Peak resident set (VmHWM) in MB from the text of /proc/PID/status; None for a kernel thread."""
    found = re.search(r"^VmHWM:\s+(\d+)\s+kB$", status_text, re.MULTILINE)
    if not found:
        if re.search(r"^Name:", status_text, re.MULTILINE) and "VmSize" not in status_text:
            return None
        raise ProcError("status text has no VmHWM line")
    return int(found.group(1)) / 1024


def used_mb(meminfo_text):
    """Memory in use, MemTotal less MemAvailable, in MB from the text of /proc/meminfo."""
    values = {}
    for key in ("MemTotal", "MemAvailable"):
        found = re.search(rf"^{key}:\s+(\d+)\s+kB$", meminfo_text, re.MULTILINE)
        if not found:
            raise ProcError(f"meminfo has no {key} line")
        values[key] = int(found.group(1))
    return (values["MemTotal"] - values["MemAvailable"]) / 1024


def run_folder(cwd, root):
    """What a process working in `cwd` belongs to: its sign-off run folder (CONFIG/spec/BENCH/RUN), a
    shared run (shared/DECK/KEY, by the deck in its place), the configuration's folder, or "other"
    elsewhere under the project `root`; None outside the project."""
    try:
        parts = pathlib.Path(cwd).relative_to(root).parts
    except ValueError:
        return None
    if parts[:2] == ("build", "shared") and len(parts) >= 3:
        decks = sorted(path.stem for path in (pathlib.Path(root) / "build/shared" / parts[2]).glob("*.sp"))
        return f"shared/{decks[0] if decks else 'deck'}/{parts[2]}"
    if parts[:2] != ("build", "signoff") or len(parts) < 3:
        return "other"
    parts = parts[2:]
    if len(parts) >= 4 and parts[1] == "spec":
        return "/".join(parts[:4])
    return parts[0]


# SAMPLING
def sample(root, out, interval):
    """Poll every process that works under `root` until SIGTERM or SIGINT, then write one row a run folder."""
    runs, seen = {}, {}
    peak_used = peak_tracked = 0.0
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    signal.signal(signal.SIGINT, lambda *_: stop.append(1))
    start = time.time()
    while not stop:
        now = time.time()
        tracked = 0.0
        for entry in os.scandir("/proc"):
            if not entry.name.isdigit():
                continue
            try:
                cwd = os.readlink(f"/proc/{entry.name}/cwd")
                folder = run_folder(cwd, root)
                if folder is None:
                    continue
                stat = pathlib.Path(f"/proc/{entry.name}/stat").read_text()
                status = pathlib.Path(f"/proc/{entry.name}/status").read_text()
                rss = int(pathlib.Path(f"/proc/{entry.name}/statm").read_text().split()[1]) * PAGE_MB
            except (FileNotFoundError, ProcessLookupError, PermissionError):
                continue
            key = (entry.name, stat.split()[21])          # pid and start time, against pid reuse
            cpu, peak = cpu_seconds(stat), peak_rss_mb(status)
            seen[key] = (folder, cpu, peak or 0.0)
            tracked += rss
            run = runs.setdefault(folder, {"first": now - start, "last": now - start})
            run["last"] = now - start
        peak_tracked = max(peak_tracked, tracked)
        peak_used = max(peak_used, used_mb(pathlib.Path("/proc/meminfo").read_text()))
        time.sleep(interval)

    for folder, cpu, peak in seen.values():
        run = runs[folder]
        run["cpu"] = run.get("cpu", 0.0) + cpu
        run["peak"] = max(run.get("peak", 0.0), peak)
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "start_s", "wall_s", "cpu_s", "peak_rss_mb"])
        for folder in sorted(runs, key=lambda name: runs[name]["first"]):
            run = runs[folder]
            writer.writerow([folder, f"{run['first']:.0f}", f"{run['last'] - run['first'] + interval:.0f}",
                             f"{run.get('cpu', 0.0):.0f}", f"{run.get('peak', 0.0):.0f}"])
        writer.writerow(["(all)", "0", f"{time.time() - start:.0f}", "", f"{peak_tracked:.0f}"])
        writer.writerow(["(machine in use)", "", "", "", f"{peak_used:.0f}"])


# TABLE
def bench_of(folder):
    parts = folder.split("/")
    if len(parts) == 3 and parts[0] == "shared":
        return f"shared {parts[1]}"
    return f"{parts[0]} {parts[2]}" if len(parts) == 4 and parts[1] == "spec" else folder


def table(rows):
    """Per bench: runs, wall minutes of the shortest and longest run, CPU minutes in all and peak MB."""
    benches = {}
    for row in rows:
        if row["run"].startswith("("):
            continue
        try:
            wall, cpu, peak = float(row["wall_s"]), float(row["cpu_s"]), float(row["peak_rss_mb"])
        except (KeyError, ValueError) as error:
            raise ProcError(f"garbled row for {row.get('run')}: {error}") from error
        bench = benches.setdefault(bench_of(row["run"]), {"runs": 0, "walls": [], "cpu": 0.0, "peak": 0.0})
        bench["runs"] += 1
        bench["walls"].append(wall / 60)
        bench["cpu"] += cpu / 60
        bench["peak"] = max(bench["peak"], peak)
    if not benches:
        raise ProcError("no runs in the record")
    return benches


def main():
    parser = argparse.ArgumentParser(description="CPU, wall time and peak memory of the sign-off runs.")
    commands = parser.add_subparsers(dest="command", required=True)
    watch = commands.add_parser("sample", help="poll until stopped and write one CSV row a run folder")
    watch.add_argument("root", help="the project, whose processes are watched")
    watch.add_argument("out")
    watch.add_argument("--interval", type=float, default=1.0)
    show = commands.add_parser("table", help="one Markdown row a bench from a sampled CSV")
    show.add_argument("record")
    args = parser.parse_args()

    if args.command == "sample":
        sample(pathlib.Path(args.root).resolve(), args.out, args.interval)
        return
    with open(args.record, newline="") as handle:
        rows = list(csv.DictReader(handle))
    try:
        benches = table(rows)
    except ProcError as error:
        sys.exit(f"ci_costs: {error}")
    print("| Bench | Runs | Minutes per run | CPU minutes | Peak MB a run |")
    print("|---|---|---|---|---|")
    for name, bench in sorted(benches.items(), key=lambda item: -item[1]["cpu"]):
        print(f"| {name} | {bench['runs']} | {min(bench['walls']):.1f} to {max(bench['walls']):.1f} "
              f"| {bench['cpu']:.0f} | {bench['peak']:.0f} |")
    print(f"| total | {sum(b['runs'] for b in benches.values())} | | {sum(b['cpu'] for b in benches.values()):.0f} | |")
    for row in rows:
        if row["run"].startswith("("):
            print(f"{row['run']}: wall {row['wall_s'] or '-'} s, peak {row['peak_rss_mb']} MB")


if __name__ == "__main__":
    main()
