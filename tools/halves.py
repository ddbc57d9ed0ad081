#!/usr/bin/env python3
# ============================================================================
# halves.py    Wiring capacitance of P nets against their N partners
# ============================================================================

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build", "signoff", "biquad", "netlists", "biquad.spice")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class HalvesError(Exception):
    pass


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    return float(match[1]) * SCALE[match[2]]


def totals(path):
    """Sum of the extracted capacitors on every net, in F.

    Devices (X, M, R) are passed over. A capacitor between two nets counts
    on both of them.
    """
    if not os.path.isfile(path):
        raise HalvesError(f"missing netlist {path}")
    nets = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0][0] in "*.+":
                continue
            kind = fields[0][0].upper()
            if kind == "C":
                if len(fields) != 4:
                    raise HalvesError(f"{path}:{number}: capacitor with {len(fields)} fields, not 4")
                try:
                    farads = value(fields[3])
                except ValueError as error:
                    raise HalvesError(f"{path}:{number}: {error}") from None
                for net in fields[1:3]:
                    nets[net] = nets.get(net, 0.0) + farads
            elif kind not in "XMR" or len(fields) < 3:
                raise HalvesError(f"{path}:{number}: cannot read '{line.strip()}'")
    if not nets:
        raise HalvesError(f"{path}: no nets")
    return nets


# ----------------------------------------------------------------------------
# Partners
# ----------------------------------------------------------------------------

def pairs(nets):
    """(P net, N net) for names that differ in one p/n (or P/N) letter alone."""
    found = []
    for name in sorted(nets):
        for index, letter in enumerate(name):
            if letter in "pP":
                partner = name[:index] + ("n" if letter == "p" else "N") + name[index + 1:]
                if partner in nets:
                    found.append((name, partner))
    return found


def table(nets):
    """Rows of (P net, N net, P fF, N fF, difference fF, difference %), largest difference first.

    The percentage is taken of the mean of the two.
    """
    rows = []
    for p, n in pairs(nets):
        cp, cn = nets[p] * 1e15, nets[n] * 1e15
        mean = (cp + cn) / 2
        rows.append((p, n, cp, cn, cn - cp, 100 * (cn - cp) / mean if mean else 0.0))
    return sorted(rows, key=lambda row: (-abs(row[4]), row[0]))


def main(arguments):
    if len(arguments) > 1:
        print("usage: halves.py [NETLIST]", file=sys.stderr)
        return 2
    path = arguments[0] if arguments else NETLIST
    try:
        rows = table(totals(path))
    except (HalvesError, OSError) as error:
        print(f"halves: {error}", file=sys.stderr)
        return 1
    print(f"{'P net':<18} {'N net':<18} {'P (fF)':>9} {'N (fF)':>9} {'N-P (fF)':>9} {'N-P (%)':>8}")
    for p, n, cp, cn, difference, percent in rows:
        print(f"{p:<18} {n:<18} {cp:9.1f} {cn:9.1f} {difference:9.1f} {percent:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
