#!/usr/bin/env python3
# ============================================================================
# results_table.py    Table of results from a sign-off run
# ============================================================================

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
    if "max" in row and "min" in row:
        return max(values, key=lambda value: max(value - row["max"], row["min"] - value))
    if "max" in row:
        return max(values)
    if "min" in row:
        return min(values)
    return values[0]


def holds(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def number(text, path):
    try:
        return float(text)
    except ValueError:
        raise SystemExit(f"results_table: {path}: unreadable figure {text!r}") from None


def netlist_text(config):
    """Which netlist the figures come from, from the configuration's cells."""
    drawn = sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))
    if not drawn:
        return "schematic"
    return "schematic, " + ", ".join(drawn) + " extracted"


def read_values(run, rows):
    """Figures of every row, by corner, from the logs of each bench run.

    A run that failed at one corner leaves no value there, while the others
    still count, so the logs are read rather than the run's summary.
    """
    spec = os.path.join(run, "spec")
    if not os.path.isdir(spec):
        raise SystemExit(f"results_table: no {spec}; run the whole sign-off first")
    values = {}
    for row in rows:
        bench, name = row["figure"].split(".", 1)
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        # an echo may print several figures on one line
        pattern = re.compile(rf"(?:^|\s){re.escape(name)} = (\S*)")
        for where in sorted(os.listdir(folder)):
            if ("_sample_" in where) != bool(row.get("samples")):
                continue
            corner = re.sub(r"_sample_\d+$", "", where)
            for log in ("post.log", "command.log", "run.log"):
                path = os.path.join(folder, where, log)
                if not os.path.isfile(path):
                    continue
                with open(path, errors="replace") as handle:
                    found = [number(match.group(1), path) for match in map(pattern.search, handle) if match]
                if found:
                    values.setdefault(row["name"], {}).setdefault(corner, []).append(found[-1])
                    break
    return values


def table(rows, values, run, netlist="schematic"):
    lines = [f"The figures come from `{run}`, each the worst over its mismatch samples, "
             "on the netlist named in the last column. A blank cell was not measured at that corner "
             "(see signoff/pending), and a figure in parentheses is at a corner that the row does not "
             "name, so it is shown and not judged.", "",
             "| Row | Limit | typical | slow_cold | slow_hot | fast_hot | Status | Netlist |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        measured = values.get(row["name"], {})
        applicable = row.get("corners", list(CORNERS))
        cells, everything = [], []
        for corner in CORNERS:
            found = measured.get(corner)
            if not found:
                cells.append("")
                continue
            value = worst(row, found)
            text = f"{value:.4g}" + (f" ({len(found)} samples)" if len(found) > 1 else "")
            if corner in applicable:
                everything.append(value)
                cells.append(text)
            else:
                cells.append(f"({text})")
        missing = [corner for corner in applicable if corner not in measured]
        if not everything:
            status = "not measured"
        elif row.get("stretch"):
            status = "reported"
        elif not all(holds(row, value) for value in everything):
            status = "missed"
        elif missing:
            status = "met where measured"
        else:
            status = "met"
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {status} | {netlist if everything else ''} |")
    return "\n".join(lines)


def main():
    with open(os.path.join(ROOT, "signoff", "sitka.limits.toml"), "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    with open(os.path.join(ROOT, "signoff", "sitka.toml"), "rb") as handle:
        config = tomllib.load(handle)
    rows += config.get("spec", [])
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "sitka")
    commit = sys.argv[2] if len(sys.argv) > 2 else subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if not commit:
        raise SystemExit("results_table: no commit names the run")
    values = read_values(run, rows)
    text = table(rows, values, f"signoff run signoff/sitka.toml at commit {commit}", netlist_text(config))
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
