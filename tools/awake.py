#!/usr/bin/env python3
# ============================================================================
# awake.py    Awake operating point from a start-up at the same corner
# ============================================================================

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_probe  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from spicerun import RunError  # noqa: E402

# PD falls at tpd = 1 us in every deck, and the filter has settled well
# inside 10 us (the wake bench reads it within 1% at 2 us).
STARTUP_STOP = "11u"

# Nodes that follow the trim word or sit inside a device take no hint, so
# a deck that sweeps the word starts each code from the core's own state.
# The extracted biquad is flat, so its array nodes read xc2_bp0.
TRIM_PARTS = re.compile(r"^(xc[123]|xlt.*|trim[0-4]|t[0-4]b?)$")

HINTS = "startup_nodeset.sp"

STARTUP_CONTROL = f""".control
set num_threads=1
option method=gear reltol=1e-4
save vdda
tran 1n {STARTUP_STOP} 0 1n uic
wrnodev startup_nodes.txt
quit
.endc
"""


# ----------------------------------------------------------------------------
# Hints
# ----------------------------------------------------------------------------

def nodesets(path):
    """.nodeset lines from the node voltages that wrnodev wrote at the end of a run."""
    if not os.path.isfile(path):
        raise RunError(f"missing node file {path}")
    hints = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0] != ".ic":
                continue
            if len(fields) != 4 or fields[2] != "=" or not fields[1].startswith("v("):
                raise RunError(f"{path}:{number}: not a node voltage: {line.strip()}")
            name = fields[1][2:-1]
            try:
                value = float(fields[3])
            except ValueError:
                raise RunError(f"{path}:{number}: {fields[3]} is not a number") from None
            if value != value or abs(value) > 10:
                raise RunError(f"{path}:{number}: {name} ended at {value} V")
            if "#" in name or any(TRIM_PARTS.match(part) for part in re.split(r"[._]", name)):
                continue
            hints.append(f".nodeset v({name})={value:.6f}")
    if not hints:
        raise RunError(f"{path}: no node voltages")
    return hints


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def startup_deck(title, circuit, header, netlist):
    head = spicerun.circuit_head(f"{title}: start-up", header, netlist)
    return head + ".param ramp=1\n" + circuit + STARTUP_CONTROL + ".end\n"


def write_hints(folder):
    """Hint file from the start-up run in folder, for the awake deck beside it."""
    hints = nodesets(os.path.join(folder, "startup_nodes.txt"))
    with open(os.path.join(folder, HINTS), "w") as handle:
        handle.write("\n".join(hints) + "\n")
    return HINTS


def awake_deck(title, circuit, control, header, netlist, hints):
    head = spicerun.circuit_head(f"{title}: awake", header, netlist)
    return head + ".param ramp=0\n" + circuit + f".include {hints}\n" + control + ".end\n"


def bench_circuit(name):
    """Circuit and control of a bench deck in benches/."""
    deck = os.path.join(spicerun.ROOT, "benches", f"{name}.sp")
    with open(deck) as handle:
        text = handle.read().replace("$ROOT", spicerun.ROOT)
    return spicerun.split_control(text)


def cut_loops(folder, circuit, netlist):
    """The circuit and netlist with the common-mode loops cut for their probes.

    The probed copies of the handed-over netlist (the biquad) and of
    sitka_lpf are written to folder, and the circuit includes the latter.
    """
    filter_file = f".include {spicerun.ROOT}/spice/sitka_lpf.spice"
    if filter_file not in circuit:
        raise RunError("the loop bench does not include sitka_lpf")
    with open(netlist) as handle:
        cells, _ = loop_probe.cut_loops(handle.read(), ("bp", "lp"))
    with open(os.path.join(spicerun.ROOT, "spice", "sitka_lpf.spice")) as handle:
        top, _ = loop_probe.cut_loops(handle.read(), ("n1",))
    probed_cells = os.path.join(folder, "cells_probed.spice")
    probed_top = os.path.join(folder, "sitka_lpf_probed.spice")
    with open(probed_cells, "w") as handle:
        handle.write(cells)
    with open(probed_top, "w") as handle:
        handle.write(top)
    return circuit.replace(filter_file, f".include {probed_top}"), probed_cells


# Benches whose loops are cut for a probe
PROBED = ("cmfb",)


def run_bench(name, folder, header, netlist):
    circuit, control = bench_circuit(name)
    if name in PROBED:
        circuit, netlist = cut_loops(folder, circuit, netlist)
    spicerun.run(folder, "startup.sp", startup_deck(name, circuit, header, netlist))
    hints = write_hints(folder)
    lines = spicerun.run(folder, "awake.sp", awake_deck(name, circuit, control, header, netlist, hints))
    figures = spicerun.printed_figures(lines)
    if name in measure.BENCHES:
        figures += list(measure.BENCHES[name](folder).items())
    if not figures:
        raise RunError(f"{name}: the deck printed no figure")
    return figures


def main(arguments):
    if len(arguments) != 1:
        print("usage: awake.py BENCH", file=sys.stderr)
        return 2
    try:
        folder = spicerun.run_folder()
        header = spicerun.environment_file("SIGNOFF_HEADER")
        netlist = spicerun.environment_file("SIGNOFF_NETLIST")
        figures = run_bench(arguments[0], folder, header, netlist)
    except (RunError, measure.MeasureError, OSError) as error:
        print(f"awake {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
