#!/usr/bin/env python3
# ============================================================================
# crossings.py : every filter bench at the crossings, one table
# ============================================================================

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

from config import load

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
OUT    = Path("build/crossings")
JOBS   = 4

FIGURES = re.compile(r"^\w+=[^,]*(, \w+=[^,]*)*$")


# ---- rows and limits -------------------------------------------------------

def limit_text(row):
    if "min" in row and "max" in row:
        bound = f"{row['min']:g} to {row['max']:g}"
    elif "max" in row:
        bound = f"<= {row['max']:g}"
    else:
        bound = f">= {row['min']:g}"
    return f"{row['name']} {bound}" + (" stretch" if row.get("stretch") else "")


def worst(row, values):
    """Worst of a row's samples at one corner, in the sense of its bound."""
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    middle = (row.get("min", 0.0) + row.get("max", 0.0)) / 2
    return max(values, key=lambda value: abs(value - middle))


# ---- results of the sim ----------------------------------------------------

def bench_lines(text, benches):
    """{(bench, where): payload} of the lines 'BENCH WHERE: ...'."""
    lines = {}
    for line in text.splitlines():
        bench, _, rest = line.partition(" ")
        where, sep, payload = rest.partition(": ")
        if bench in benches and sep:
            lines[(bench, where)] = payload
    return lines


def figure_values(payload):
    values = {}
    for item in payload.split(", "):
        name, _, value = item.partition("=")
        values[name] = value
    return values


def main():
    parser = argparse.ArgumentParser(description="every bench once at the crossings, one table")
    parser.add_argument("benches", nargs="*", help="these benches only (default: every one)")
    parser.add_argument("--config", default=CONFIG)
    args = parser.parse_args()
    config = load(args.config)
    benches = [bench["name"] for bench in config["all"]["bench"]]
    unknown = sorted(set(args.benches) - set(benches))
    if unknown:
        sys.exit(f"crossings: no bench {', '.join(unknown)} in {args.config}")
    benches = [bench for bench in benches if bench in args.benches or not args.benches]
    corners = [corner["name"] for corner in config["own"]["corner"]]
    rows = config["all"]["spec"]

    # ---- one sim of every bench at every crossing
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", args.config, *benches, "--corner", ",".join(corners),
               "-j", str(JOBS), "--out", str(OUT / "runs")]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (ROOT / OUT / "sim.log").write_text(text)

    # A missed row also exits with 1, so only a status above 1 stops here.
    if result.returncode not in (0, 1):
        sys.stderr.write(text)
        sys.exit(f"crossings: signoff sim exited with {result.returncode}, see {OUT}/sim.log")

    # ---- failed runs
    lines = bench_lines(text, benches)
    failures = [f"{bench} {where}: {payload}" for (bench, where), payload in lines.items()
                if not FIGURES.match(payload)]
    failures += [line for line in text.splitlines()
                 if line.startswith("row ") and "not measured" in line]

    # ---- one row of the table for each judged figure, in the order of the rows
    judged = {}
    for row in rows:
        if row["figure"].partition(".")[0] in benches:
            judged.setdefault(row["figure"], []).append(row)
    values_csv = ROOT / OUT / "runs" / "spec" / "values.csv"
    if not values_csv.is_file():
        sys.exit(f"crossings: no {values_csv}, see {OUT}/sim.log")
    samples = {}
    with open(values_csv, newline="") as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split(" sample ")[0]
            samples.setdefault((entry["row"], corner), []).append(float(entry["value"]))

    table = []
    for figure, sharing in judged.items():
        row = sharing[0]
        cells = []
        for corner in corners:
            found = samples.get((row["name"], corner))
            if found:
                cells.append(f"{worst(row, found):.4g}")
            else:
                cells.append("FAILED")
                failures.append(f"{figure} at {corner}: no value")
        count = row.get("samples")
        what = f"{figure}, worst of {count}" if count else figure
        limits = ", ".join(limit_text(each) for each in sharing)
        table.append([what, row.get("unit", ""), limits, *cells])

    # ---- trim code of every bench that prints one
    codes = {}
    for bench in benches:
        found = [figure_values(lines.get((bench, corner), "")).get("trim_code")
                 for corner in corners]
        if any(found):
            codes[bench] = found
            table.append([f"{bench}.trim_code", "", "", *[code or "FAILED" for code in found]])
            failures += [f"{bench}.trim_code at {corner}: no value"
                         for corner, code in zip(corners, found) if not code]
    agree = ["yes" if len({column[index] for column in codes.values()}) == 1 else "no"
             for index in range(len(corners))]
    table.append(["trim codes agree", "", "", *agree])

    # ---- table, aligned in columns
    head = ["Figure", "Unit", "Rows and limits", *corners]
    widths = [max(len(str(line[index])) for line in [head] + table) for index in range(len(head))]
    for line in [head, ["-" * width for width in widths]] + table:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())

    # ---- the rows as signoff judged them, worst over the crossings
    print()
    for line in text.splitlines():
        if line.startswith("row "):
            print(line)

    if failures:
        sys.stderr.write("\n".join(["", "crossings: FAILED runs"] + failures) + "\n")
        sys.exit(1)


if __name__ == "__main__":
    main()
