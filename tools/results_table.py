#!/usr/bin/env python3
# ============================================================================
# results_table.py    Table of results from a sign-off run
# ============================================================================

import csv
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_hot")
BEGIN = "<!-- results: written by tools/results_table.py -->"
END = "<!-- end of results -->"
TARGETS = ("README.md", os.path.join("doc", "datasheet.md"))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if row.get("stretch") and "min" not in row and "max" not in row:
        return "reported"
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}{unit}")
    text = ", ".join(parts)
    return f"{text} (stretch)" if row.get("stretch") else text


def worst(row, values):
    """The value that is furthest on the failing side of the row's bounds."""
    if "max" in row:
        return max(values)
    if "min" in row:
        return min(values)
    return values[0]


def holds(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def read_values(path):
    if not os.path.isfile(path):
        raise SystemExit(f"results_table: no {path}; run the whole sign-off first")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = re.sub(r"_sample_\d+$", "", record["where"])
            values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
            values[record["row"]].setdefault("netlist", set()).add(record["netlist"])
    return values


def table(rows, values, run):
    lines = [f"The figures come from `{run}`, on the netlists named in the last column.", "",
             "| Row | Limit | typical | slow_cold | slow_hot | fast_hot | Status | Netlist |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        measured = values.get(row["name"], {})
        cells, everything = [], []
        for corner in CORNERS:
            found = measured.get(corner)
            if found:
                value = worst(row, found)
                everything.append(value)
                cells.append(f"{value:.4g}" + (f" ({len(found)} samples)" if len(found) > 1 else ""))
            else:
                cells.append("")
        if not everything:
            status = "not measured"
        elif row.get("stretch"):
            status = "reported"
        else:
            status = "met" if all(holds(row, value) for value in everything) else "missed"
        netlist = ", ".join(sorted(measured.get("netlist", []))) or "none"
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {status} | {netlist} |")
    return "\n".join(lines)


def main():
    with open(os.path.join(ROOT, "signoff", "sitka.limits.toml"), "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    values = read_values(os.path.join(ROOT, "build", "signoff", "sitka", "spec", "values.csv"))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "an uncommitted tree"
    text = table(rows, values, f"signoff run signoff/sitka.toml at commit {commit}")
    block = f"{BEGIN}\n{text}\n{END}"
    for target in TARGETS:
        path = os.path.join(ROOT, target)
        with open(path) as handle:
            content = handle.read()
        if BEGIN in content:
            content = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: block, content, flags=re.S)
        elif "RESULTS_TABLE" in content:
            content = content.replace("RESULTS_TABLE", block)
        else:
            raise SystemExit(f"results_table: {target} has no place for the table")
        with open(path, "w") as handle:
            handle.write(content)
    print(f"results_table: {len(rows)} rows written to {', '.join(TARGETS)}")


if __name__ == "__main__":
    sys.exit(main())
