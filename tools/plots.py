#!/usr/bin/env python3
# ============================================================================
# plots.py    Datasheet curves from a sign-off run
# ============================================================================

import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import measure  # noqa: E402

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_hot")


def response(folder, code):
    table = measure.read_table(os.path.join(folder, f"trimrange_{code}.txt"))
    return np.real(measure.column(table, "frequency")), measure.column(table, "out")


def main(run):
    source = os.path.join(run, "spec", "trimrange")
    if not os.path.isdir(source):
        raise SystemExit(f"plots: no trimrange runs in {run}")

    # Response at three codes
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code in (0, 12, 31):
        frequency, out = response(os.path.join(source, "typical"), code)
        axes.semilogx(frequency / 1e6, 20 * np.log10(np.abs(out)), label=f"code {code}")
    axes.axhline(-3, color="grey", linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-40, 3)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    axes.set_title("Response at typical, extracted biquad (trimrange bench)")
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "response.png"))

    # Trim law at every corner
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        folder = os.path.join(source, corner)
        if not all(os.path.isfile(os.path.join(folder, f"trimrange_{code}.txt")) for code in range(32)):
            print(f"plots: {corner} has no complete trimrange run, left out")
            continue
        cutoffs = [measure.cutoff_hz(*response(folder, code)) / 1e6 for code in range(32)]
        axes.plot(range(32), cutoffs, marker=".", label=corner)
    axes.axhline(10, color="grey", linewidth=0.6)
    axes.set_xlabel("trim code")
    axes.set_ylabel("-3 dB cutoff (MHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    axes.set_title("Cutoff over the trim word, extracted biquad (trimrange bench)")
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "trim_law.png"))
    print("plots: doc/response.png and doc/trim_law.png written")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "sitka"))
