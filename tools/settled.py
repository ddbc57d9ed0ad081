#!/usr/bin/env python3
# ============================================================================
# settled.py    Wake-up benches read against the settled operating point
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import awake  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from spicerun import RunError  # noqa: E402

# The supplies are steady and the reference is on for the operating point.
# PD is low at time zero in both benches, so the filter is awake there.
STEADY = ".param ramp=0 iref_rest=10u\n.save v(vdda)\n"

SETTLED_CONTROL = """.control
set num_threads=1
op
set filetype=ascii
write {name}_settled.raw v(outp) v(outn) v(vdda)
quit
.endc
"""

# ngspice falls back to a transient operating point when gmin and source
# stepping fail, and that one can end on any state, so it voids the run.
FALLBACK = ("transient op", "transient operating point")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def transient_control(control, name):
    """The bench's own control block, with the end state written out."""
    lines = control.rstrip("\n").splitlines()
    if not lines or lines[-1].strip().lower() != ".endc":
        raise RunError(f"{name}: control block does not end in .endc")
    return "\n".join(lines[:-1] + [f"wrnodev {name}_nodes.txt", ".endc"]) + "\n"


def transient_deck(name, circuit, control, header, netlist):
    head = spicerun.circuit_head(f"{name}: wake-up", header, netlist)
    return head + circuit + transient_control(control, name) + ".end\n"


def settled_deck(name, circuit, header, netlist, hints):
    """Awake operating point with the held input, the supplies steady.

    The later .param lines win over the bench's own ramp and reference
    settings. The hints only start the solver.
    """
    head = spicerun.circuit_head(f"{name}: settled", header, netlist)
    return (head + circuit + STEADY + f".include {hints}\n"
            + SETTLED_CONTROL.format(name=name) + ".end\n")


def check_converged(name, lines):
    fallback = [line.strip() for line in lines if any(word in line.lower() for word in FALLBACK)]
    if fallback:
        raise RunError(f"{name}: the settled operating point did not converge ({fallback[0]})")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def write_hints(folder, name):
    hints = awake.nodesets(os.path.join(folder, f"{name}_nodes.txt"))
    path = f"{name}_nodeset.sp"
    with open(os.path.join(folder, path), "w") as handle:
        handle.write("\n".join(hints) + "\n")
    return path


def run_bench(name, folder, header, netlist):
    if name not in ("wake", "startup"):
        raise RunError(f"no settled reading for bench {name}")
    circuit, control = awake.bench_circuit(name)
    lines = spicerun.run(folder, f"{name}.sp", transient_deck(name, circuit, control, header, netlist))
    figures = spicerun.printed_figures(lines)
    hints = write_hints(folder, name)
    lines = spicerun.run(folder, f"{name}_settled.sp", settled_deck(name, circuit, header, netlist, hints))
    check_converged(name, lines)
    figures += list(measure.BENCHES[name](folder).items())
    return figures


def main(arguments):
    if len(arguments) != 1:
        print("usage: settled.py {wake,startup}", file=sys.stderr)
        return 2
    try:
        folder = spicerun.run_folder()
        header = spicerun.environment_file("SIGNOFF_HEADER")
        netlist = spicerun.environment_file("SIGNOFF_NETLIST")
        figures = run_bench(arguments[0], folder, header, netlist)
    except (RunError, measure.MeasureError, OSError) as error:
        print(f"settled {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
