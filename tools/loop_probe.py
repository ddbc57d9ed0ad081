#!/usr/bin/env python3
# ============================================================================
# loop_probe.py    Tian probe cut into a net of a netlist
# ============================================================================

import os
import re

from spicerun import ROOT, RunError

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")

# A common-mode loop is cut between its CMFB's output and the gates of the
# sinks that it drives: the sinks are the MOS whose drain is an integrator
# node, or, in a schematic, the gm_cell's CMC pin.
LOOPS = {
    "n1": ("sitka_lpf", "cmc_n1", ("n1p", "n1n")),
    "bp": ("biquad", "cmc_bp", ("bpp", "bpn")),
    "lp": ("biquad", "cmc_lp", ("lpp", "lpn")),
}


# ----------------------------------------------------------------------------
# Netlist lines
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance(line):
    """Nodes and model of an X line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0].lower() != "x":
        return None
    words = [field for field in fields[1:] if "=" not in field]
    if len(words) < 2:
        raise RunError(f"instance without nodes: {line.strip()}")
    return words[:-1], words[-1]


def subckt_ports(name, text):
    found = re.search(rf"^\.subckt\s+{name}\s+(.*)$", "\n".join(logical_lines(text)), re.M | re.I)
    if not found:
        raise RunError(f"no subcircuit {name}")
    return [port.lower() for port in found[1].split() if "=" not in port]


GM_CELL_CMC = None


def gm_cell_cmc():
    """Position of CMC among the gm_cell's ports."""
    global GM_CELL_CMC
    if GM_CELL_CMC is None:
        with open(os.path.join(ROOT, "spice", "gm_cell.spice")) as handle:
            GM_CELL_CMC = subckt_ports("gm_cell", handle.read()).index("cmc")
    return GM_CELL_CMC


def load_pins(nodes, model, net, outputs):
    """Positions of the pins on net that are a sink's gate."""
    low = [node.lower() for node in nodes]
    model = model.lower()
    if model in MOS_MODELS:
        return [1] if len(low) == 4 and low[1] == net and low[0] in outputs else []
    if model == "gm_cell":
        cmc = gm_cell_cmc()
        return [cmc] if len(low) > cmc and low[cmc] == net else []
    return []


# ----------------------------------------------------------------------------
# Cut
# ----------------------------------------------------------------------------

def cut(text, subckt, net, outputs, tag):
    """text with net of subckt cut before its sinks' gates and a probe in the cut.

    The driving side keeps the net's name and its wiring, the sinks' gates
    move to NET_load, and VPROBE_TAG joins the two. IINJ_TAG injects into
    the driving side. Both carry the parameters vinj_TAG and iinj_TAG.
    """
    net, outputs = net.lower(), {node.lower() for node in outputs}
    lines = logical_lines(text)
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{subckt}\s", line.strip() + " ", re.I)), None)
    if start is None:
        raise RunError(f"no subcircuit {subckt}")
    end = next((k for k in range(start + 1, len(lines)) if lines[k].strip().lower().startswith(".ends")), None)
    if end is None:
        raise RunError(f"subcircuit {subckt} has no .ends")

    moved, driving, reached = 0, 0, set()
    load = f"{net}_load"
    for k in range(start + 1, end):
        parsed = instance(lines[k])
        if parsed is None:
            fields = lines[k].split()
            element = fields and fields[0][0].isalpha()
            driving += bool(element and any(field.lower() == net for field in fields[1:]))
            continue
        nodes, model = parsed
        pins = load_pins(nodes, model, net, outputs)
        if any(node.lower() == load for node in nodes):
            raise RunError(f"{subckt} already has a net {load}")
        on_net = [p for p, node in enumerate(nodes) if node.lower() == net]
        if not on_net:
            continue
        if not pins:
            driving += 1
            continue
        fields = lines[k].split()
        position = [p for p, field in enumerate(fields) if "=" not in field]
        for pin in pins:
            fields[position[pin + 1]] = load
        lines[k] = " ".join(fields)
        moved += len(pins)
        reached |= {node.lower() for node in nodes} & outputs

    if moved == 0:
        raise RunError(f"{subckt}: no sink gate on {net}")
    if driving == 0:
        raise RunError(f"{subckt}: nothing drives {net} but its sinks")
    if reached != outputs:
        raise RunError(f"{subckt}: the sinks on {net} reach {sorted(reached)}, not {sorted(outputs)}")
    probe = [f"VPROBE_{tag} {net} {load} dc 0 ac {{vinj_{tag}}}",
             f"IINJ_{tag} 0 {net} dc 0 ac {{iinj_{tag}}}"]
    return "\n".join(lines[:end] + probe + lines[end:]) + "\n", moved


def cut_loops(text, loops):
    """text with every loop of loops whose subcircuit it holds cut. Returns the sinks moved by loop."""
    counts = {}
    for tag in loops:
        subckt, net, outputs = LOOPS[tag]
        text, counts[tag] = cut(text, subckt, net, outputs, tag)
    return text, counts
