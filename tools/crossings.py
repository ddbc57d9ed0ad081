#!/usr/bin/env python3
# ============================================================================
# crossings.py    Block benches at the crossings of the ranges
# ============================================================================

import concurrent.futures
import glob
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import settled  # noqa: E402
import spicerun  # noqa: E402
from spicerun import RunError  # noqa: E402

OUTPUT = os.path.join(spicerun.ROOT, "build", "crossings")
WORKERS = 2

# name, MOS, passives, VDDA, VDDD, temperature
CROSSINGS = (
    ("slow_cold",                 "ss", "wcs", 3.0, 1.08, -40),
    ("fast_hot_low_supply",       "ff", "bcs", 3.0, 1.08, 85),
    ("fast_mos_slow_passives_cold", "ff", "wcs", 3.3, 1.2, -40),
    ("fast_mos_slow_passives_hot",  "ff", "wcs", 3.3, 1.2, 85),
    ("slow_mos_fast_passives_cold", "ss", "bcs", 3.3, 1.2, -40),
    ("slow_mos_fast_passives_hot",  "ss", "bcs", 3.3, 1.2, 85),
)

# the whole filter's wake-up carries the 2 us rows
FILTER_BENCHES = ("wake",)

CELLS = spicerun.LEAF_BLOCKS + ("biquad", "sitka_lpf")
ARRAY_NETLIST = os.path.join(spicerun.ROOT, "build", "gds", "cap_array_c2.spice")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def header(mos, passives, vdda, vddd, temperature):
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    lines = [f".lib {models}/cornerMOSlv.lib mos_{mos}",
             f".lib {models}/cornerMOShv.lib mos_{mos}",
             f".lib {models}/cornerRES.lib res_{passives}",
             f".lib {models}/cornerCAP.lib cap_{passives}",
             f".lib {models}/cornerHBT.lib hbt_{passives}",
             f".lib {models}/cornerDIO.lib dio_{mos}",
             ".option seed=1 reltol=1e-4",
             f".temp {temperature}",
             f".param vdd={vdda}",
             f".param vddd={vddd}"]
    lines += [f".include {spicerun.ROOT}/spice/{cell}.spice" for cell in CELLS]
    # XC2's array alone, which cap_array_law instantiates; make gds writes it
    lines.append(f".include {ARRAY_NETLIST}")
    return "\n".join(lines) + "\n"


def deck(path, head):
    with open(path) as handle:
        lines = handle.read().replace("$ROOT", spicerun.ROOT).splitlines()
    return lines[0] + "\n" + head + "\n".join(lines[1:]) + "\n"


def benches():
    # a fixture is included by the benches that use it and is no bench itself
    found = sorted(path for path in glob.glob(os.path.join(spicerun.ROOT, "benches", "blocks", "*.sp"))
                   if not path.endswith("_fixture.sp"))
    found += [os.path.join(spicerun.ROOT, "benches", f"{name}.sp") for name in FILTER_BENCHES]
    if not found:
        raise RunError("no block benches")
    return found


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_filter(folder, title, head):
    """A whole-filter bench, read against its settled point.

    The header already includes every cell, so the netlist is left empty.
    """
    os.makedirs(folder, exist_ok=True)
    header_path = os.path.join(folder, "header.spice")
    netlist_path = os.path.join(folder, "cells.spice")
    with open(header_path, "w") as handle:
        handle.write(head)
    with open(netlist_path, "w") as handle:
        handle.write("* cells come from the header\n")
    return settled.run_bench(title, folder, header_path, netlist_path)


def run_one(crossing, bench):
    name, *corner = crossing
    title = os.path.splitext(os.path.basename(bench))[0]
    folder = os.path.join(OUTPUT, name, title)
    try:
        if title in FILTER_BENCHES:
            return name, title, run_filter(folder, title, header(*corner)), ""
        lines = spicerun.run(folder, "run.sp", deck(bench, header(*corner)))
    except (RunError, measure.MeasureError) as error:
        return name, title, None, str(error)
    return name, title, spicerun.printed_figures(lines), ""


def main():
    if not os.path.isfile(ARRAY_NETLIST):
        raise SystemExit(f"crossings: no {ARRAY_NETLIST}; run make gds first")
    jobs = [(crossing, bench) for crossing in CROSSINGS for bench in benches()]
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for result in pool.map(lambda job: run_one(*job), jobs):
            results.append(result)
            name, title, figures, error = result
            print(f"{name:30s} {title:20s} {'failed: ' + error if figures is None else len(figures)}")

    os.makedirs(OUTPUT, exist_ok=True)
    failed = 0
    with open(os.path.join(OUTPUT, "results.md"), "w") as handle:
        handle.write("| Crossing | Bench | Figure | Value |\n|---|---|---|---|\n")
        for name, title, figures, error in results:
            if figures is None:
                failed += 1
                handle.write(f"| {name} | {title} | run failed | {error} |\n")
                continue
            for figure, value in figures:
                handle.write(f"| {name} | {title} | {figure} | {value:.6g} |\n")
    print(f"crossings: {len(results)} runs, {failed} failed; table in {OUTPUT}/results.md")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
