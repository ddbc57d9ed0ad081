#!/usr/bin/env python3
# ============================================================================
# spicerun.py    Deck assembly and ngspice runs for the command benches
# ============================================================================

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LEAF_BLOCKS = ("gm_cell", "cmfb", "cap_array", "bias", "wake_timer", "level_shift",
               "comparator", "mode_logic", "limiter")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")

KIT_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Sign-off environment
# ----------------------------------------------------------------------------

def environment_file(name):
    path = os.environ.get(name, "")
    if not path or not os.path.isfile(path):
        raise RunError(f"{name} does not name a file")
    return path


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder or not os.path.isdir(folder):
        raise RunError("SIGNOFF_DIR is not a folder")
    return folder


def write_spiceinit(folder):
    """Kit device models for the decks run in folder (PSP, r3_cmc and varactors)."""
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in KIT_MODELS:
        path = os.path.join(models, name)
        if not os.path.isfile(path):
            raise RunError(f"missing device model {path}")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def circuit_head(title, header, netlist, root=ROOT):
    """Title, corner header, the cell that signoff hands over, the other blocks.

    The netlist comes first, so its cells (the biquad, extracted or not)
    win over the schematic files that follow, which ngspice then ignores.
    """
    leaves = "".join(f".include {root}/spice/{name}.spice\n" for name in LEAF_BLOCKS)
    return f"{title}\n.include {header}\n.include {netlist}\n{leaves}"


def split_control(text):
    """Circuit lines and the .control block of a bench deck, title and .end left out."""
    lines = text.splitlines()
    circuit, control = [], []
    inside = False
    for line in lines[1:]:
        word = line.strip().lower()
        if word == ".control":
            inside = True
        if inside:
            control.append(line)
        elif word != ".end":
            circuit.append(line)
        if word == ".endc":
            inside = False
    if not control or control[-1].strip().lower() != ".endc":
        raise RunError("deck has no complete .control block")
    return "\n".join(circuit) + "\n", "\n".join(control) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def start(folder, name, text):
    """Writes the deck and starts ngspice on it, one thread, in folder."""
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)
    log = open(os.path.join(folder, name + ".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    process.log = log
    process.deck = os.path.join(folder, name)
    return process


def finish(process):
    """Waits for a run and fails on a non-zero exit or an error line in its log."""
    code = process.wait()
    process.log.close()
    name = os.path.basename(process.deck)
    with open(process.deck + ".log") as log:
        lines = log.read().splitlines()
    errors = [line.strip() for line in lines if line.strip().lower().startswith("error")]
    if code != 0 or errors:
        raise RunError(f"ngspice failed on {name} (exit {code}): {'; '.join(errors[:3])}")
    return lines


def run(folder, name, text):
    return finish(start(folder, name, text))


def run_together(jobs):
    """Runs (folder, name, text) jobs side by side and returns their logs in order."""
    processes = [start(*job) for job in jobs]
    logs, failures = [], []
    for process in processes:
        try:
            logs.append(finish(process))
        except RunError as error:
            failures.append(str(error))
            logs.append(None)
    if failures:
        raise RunError("; ".join(failures))
    return logs


def printed_figures(lines):
    """The 'name = value' lines that a deck echoed or measured, in order.

    A measure line may carry its trigger and target times after the value.
    """
    figures = []
    for line in lines:
        found = FIGURE.match(line)
        if found:
            figures.append((found.group(1), float(found.group(2))))
    return figures
