#!/usr/bin/env python3
# ============================================================================
# make_nodeset.py    Awake operating-point hints for the filter benches
# ============================================================================

import math
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import trim_search  # noqa: E402

OUTPUT = os.path.join(ROOT, "benches", "awake_nodeset.sp")
LOOPS_OUTPUT = os.path.join(ROOT, "benches", "cmfb_nodeset.sp")

# Filter nodes and their copies in the common-mode loop bench
BIAS_OUTPUTS = ("vbn", "vbp", "vcm", "vbc", "vbct", "vcp", "vcn")
LOOP_NAMES = (
    [("xdut.xbias.", f"xb{index}.") for index in (1, 2, 3)]
    + [(f"xdut.{name}", f"{name}{index}") for name in BIAS_OUTPUTS for index in (1, 2, 3)]
    + [("xdut.xg1.", "xg1."), ("xdut.xcmn1.", "xcm1."), ("xdut.n1p", "n1p"), ("xdut.n1n", "n1n"),
       ("xdut.cmc_n1", "x1"), ("xdut.cmc_n1", "y1"),
       ("xdut.xbq.xg2.", "xg2."), ("xdut.xbq.xcmbp.", "xcm2."), ("xdut.xbq.bpp", "bpp"),
       ("xdut.xbq.bpn", "bpn"), ("xdut.xbq.cmc_bp", "x2"), ("xdut.xbq.cmc_bp", "y2"),
       ("xdut.xbq.xg3.", "xg3."), ("xdut.xbq.xg4.", "xg4."), ("xdut.xbq.xcmlp.", "xcm3."),
       ("outp", "lpp"), ("outn", "lpn"), ("xdut.xbq.cmc_lp", "x3"), ("xdut.xbq.cmc_lp", "y3"),
       ("xdut.xcmp.", "xcmp.")]
)
TYPICAL_VDD = 3.3

# Typical corner, as the sign-off runs it
HEADER = """.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.temp 27
.param vdd=3.3
.param vddd=1.2
"""

DECK = """awake operating point
.include header.spice
{leaves}.include {root}/spice/sitka_lpf.spice
.include {root}/spice/biquad.spice
.param bit0=0 bit1=0 bit2=1 bit3=1 bit4=0 iref_rest=0 iref_on=100n
.include {root}/benches/fixture.sp
VPD   pd   0 pwl(0 {{vddd}} 100n {{vddd}} 101n 0)
VTEST test 0 0
VSP   src_p 0 0.6
VSN   src_n 0 0.6
.control
set num_threads=1
option method=gear reltol=1e-4
tran 1n 5u 0 1n
wrnodev awake_nodes.txt
quit
.endc
.end
"""


def keep(name):
    """Nodes of the filter that the solver needs help with.

    The DC solver does not find the awake state from scratch, so the state
    is taken from the end of a wake-up transient.

    Device-internal nodes, the trim lines and the capacitor arrays are left
    out, because they follow the trim word.
    """
    if name in ("outp", "outn"):
        return True
    if not name.startswith("xdut.") or "#" in name:
        return False
    parts = name.split(".")
    if any(part in ("xc1", "xc2", "xc3") for part in parts):
        return False
    if len(parts) == 2 and parts[1].rstrip("b") in ("t0", "t1", "t2", "t3", "t4"):
        return False
    return not any(part.startswith("xlt") for part in parts)


def loop_names(name):
    """Names that a filter node has in the loop bench (none, one or three)."""
    names = []
    for prefix, copy in LOOP_NAMES:
        if prefix.endswith("."):
            if name.startswith(prefix):
                names.append(copy + name[len(prefix):])
        elif name == prefix:
            names.append(copy)
    return names


def write_hints(path, title, hints):
    with open(path, "w") as handle:
        handle.write("* " + "=" * 76 + "\n")
        handle.write(f"* {os.path.basename(path)}    {title} (generated)\n")
        handle.write("* " + "=" * 76 + "\n")
        handle.write("*\n* Written by tools/make_nodeset.py from the end of a typical-corner wake-up.\n")
        handle.write("* Run `make nodeset` after a change of the filter's nodes.\n\n")
        handle.write("\n".join(hints) + "\n")


def hint(value):
    """Nodes in the upper half follow VDDA, the rest are absolute."""
    if not math.isfinite(value):
        raise SystemExit("make_nodeset: the wake-up transient did not finish")
    if value > TYPICAL_VDD / 2:
        return f"{{vdd-{TYPICAL_VDD - value:.4f}}}"
    return f"{value:.4f}"


def main():
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    leaves = "".join(f".include {ROOT}/spice/{name}.spice\n" for name in trim_search.LEAF_BLOCKS)
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "header.spice"), "w") as handle:
            handle.write(HEADER.format(models=models))
        trim_search.write_spiceinit(folder)
        trim_search.run_deck(folder, "awake.sp", DECK.format(root=ROOT, leaves=leaves))
        hints, loop_hints = [], []
        with open(os.path.join(folder, "awake_nodes.txt")) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) != 4 or fields[0] != ".ic":
                    continue
                name = fields[1][2:-1]
                value = hint(float(fields[3]))
                if keep(name):
                    hints.append(f".nodeset v({name})={value}")
                if "#" not in name:
                    loop_hints.extend(f".nodeset v({copy})={value}" for copy in loop_names(name))
    if len(hints) < 50 or len(loop_hints) < 50:
        raise SystemExit(f"make_nodeset: only {len(hints)} and {len(loop_hints)} nodes found")
    write_hints(OUTPUT, "Awake operating-point hints", hints)
    write_hints(LOOPS_OUTPUT, "Loop bench operating-point hints", loop_hints)
    print(f"make_nodeset: {len(hints)} and {len(loop_hints)} hints written")


if __name__ == "__main__":
    main()
