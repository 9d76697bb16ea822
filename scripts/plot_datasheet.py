#!/usr/bin/env python3
"""Datasheet plots from a sign-off run of signoff/bomret.toml and the model records."""
import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt           # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret.waveform import read_wrdata   # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
SIZE = (6.4, 3.6)
DPI = 100


def records(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def vgnd(run, out):
    folders = sorted((run / "spec" / "model").glob("tt*"))
    if len(folders) != 1:
        sys.exit(f"expected one tt folder of the model bench under {run}, found {len(folders)}")
    reference = read_wrdata(folders[0] / "reference.txt", ["after_gating", "v(vgnd)"])
    model = [line.split() for line in (folders[0] / "model_vgnd.txt").read_text().splitlines() if line.strip()]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([t * 1e6 for t in reference["after_gating"]], [v * 1e3 for v in reference["v(vgnd)"]],
              label="transistors", linewidth=2)
    axes.plot([float(t) * 1e6 for t, _ in model], [float(v) * 1e3 for _, v in model], "--", label="model")
    axes.set_xlabel("time after gating (us)")
    axes.set_ylabel("VGND (mV)")
    axes.set_title("tt, 1.80 V, 70 C")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "vgnd_model.png", dpi=DPI)


def trips(values, out):
    found = {"trip_trimmed": {}, "trip_untrimmed": {}}
    with open(values, newline="") as handle:
        for line in csv.DictReader(handle):
            if line["row"] in found:
                found[line["row"]].setdefault(line["where"].split()[0], []).append(float(line["value"]))
    if not all(found.values()):
        sys.exit(f"{values} lacks trimmed or untrimmed trips")
    figure, axes = plt.subplots(figsize=SIZE)
    for shift, (row, label) in zip((-0.12, 0.12), (("trip_untrimmed", "code 16"), ("trip_trimmed", "trimmed"))):
        for index, corner in enumerate(CORNERS):
            points = found[row].get(corner, [])
            axes.plot([index + shift] * len(points), points, "o", markersize=4,
                      color="C1" if row == "trip_untrimmed" else "C0", label=label if index == 0 else None)
    for limit in (0.47, 0.53):
        axes.axhline(limit, color="grey", linestyle=":")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("trip (VDD)")
    axes.set_title("trip over 10 mismatch samples a corner")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "trip_corners.png", dpi=DPI)


def retention(folder, out):
    windows = records(folder / "retention_window.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = [(float(line["temp_c"]), float(line["window_us"])) for line in windows
                  if line["corner"] == corner and line["window_us"] != "never"]
        if points:
            axes.plot(*zip(*points), "o-", label=corner)
    axes.set_title("gated retention window (sleep to trip)")
    axes.set_yscale("log")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("us")
    axes.grid(alpha=0.3, which="both")
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "retention.png", dpi=DPI)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a sign-off run, such as build/signoff/bomret")
    parser.add_argument("--records", default=str(ROOT / "doc" / "records"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    run, out = pathlib.Path(args.run), pathlib.Path(args.out)
    vgnd(run, out)
    trips(run / "spec" / "values.csv", out)
    retention(pathlib.Path(args.records), out)


if __name__ == "__main__":
    main()
