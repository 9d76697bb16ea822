#!/usr/bin/env python3
import argparse
import csv
import math
import sys

ROWS = {"trip_trimmed": "trimmed", "trip_untrimmed": "untrimmed"}
TARGET = 0.5


def spread(rows):
    """Per corner and row: sample count, mean, sigma and worst error from TARGET, all in VDD."""
    values = {}
    for row in rows:
        if row["row"] not in ROWS:
            continue
        corner = row["where"].split()[0]
        try:
            value = float(row["value"])
        except ValueError as error:
            raise ValueError(f"not a number in row {row['row']} at {row['where']}: {row['value']}") from error
        values.setdefault(corner, {}).setdefault(ROWS[row["row"]], []).append(value)
    if not values:
        raise ValueError("the table holds no trip rows")
    table = {}
    for corner, kinds in values.items():
        for kind, numbers in kinds.items():
            mean = sum(numbers) / len(numbers)
            sigma = math.sqrt(sum((x - mean) ** 2 for x in numbers) / (len(numbers) - 1)) if len(numbers) > 1 else 0.0
            worst = max(numbers, key=lambda x: abs(x - TARGET))
            table[(corner, kind)] = (len(numbers), mean, sigma, worst - TARGET)
    return table


def main():
    parser = argparse.ArgumentParser(description="Trimmed and untrimmed trip spread at each corner.")
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    args = parser.parse_args()
    with open(args.values, newline="") as handle:
        table = spread(csv.DictReader(handle))
    print("| Corner | Samples | Trimmed sigma | Trimmed worst error | Untrimmed sigma | Untrimmed worst error |")
    print("|---|---|---|---|---|---|")
    for corner in sorted({corner for corner, _ in table}):
        cells = []
        for kind in ("trimmed", "untrimmed"):
            if (corner, kind) not in table:
                sys.exit(f"{corner} has no {kind} trips")
            count, _, sigma, worst = table[(corner, kind)]
            cells += [f"{sigma:.4f}", f"{worst:+.4f}"]
        print(f"| {corner} | {count} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
