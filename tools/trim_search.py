#!/usr/bin/env python3
# ============================================================================
# trim_search.py    Tester's trim search on the whole filter
# ============================================================================

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import awake  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
import testmode  # noqa: E402
from spicerun import RunError  # noqa: E402

TARGET_COUNT = 128
NOMINAL_CODE = 12
CODES = 32

# TEST rises 2 us after PD falls, on an awake filter, as the tester does.
TEST_RISE = testmode.TPD + 2e-6
STOP_TIME = TEST_RISE + 11e-6

# Two-segment law of cap_array: bit 4 adds 16.3 units and 0.456 units beside
# each unit of bits 0 to 3. LOAD_PF is the differential load on LP that does
# not scale with the word (1 pF per side, the comparator and wiring).
FRACTION = 0.456
SEGMENT = 16.3
LOAD_PF = 0.55


# ----------------------------------------------------------------------------
# Trim law
# ----------------------------------------------------------------------------

def law_units(code):
    """Switched capacitance of a code, in units of the array."""
    bits = testmode.bits_of(code)
    low = bits[0] + 2 * bits[1] + 4 * bits[2] + 8 * bits[3]
    return low * (1 + FRACTION * bits[4]) + SEGMENT * bits[4]


class TrimLaw:
    """Oscillation period against code, from the biquad's array parameters."""

    def __init__(self, unit2, fixed2, unit3, fixed3, load=LOAD_PF * 1e-12):
        self.unit2, self.fixed2 = unit2, fixed2
        self.unit3, self.fixed3 = unit3, fixed3
        self.load = load

    @classmethod
    def from_biquad(cls, path):
        arrays = {}
        with open(path) as handle:
            for line in handle:
                found = re.match(r"\s*(XC[23])\s.*cap_array\s+unit=([\d.]+)f\s+fixed=([\d.]+)", line, re.I)
                if found:
                    arrays[found.group(1).upper()] = (float(found.group(2)) * 1e-15, float(found.group(3)))
        if set(arrays) != {"XC2", "XC3"}:
            raise RunError(f"{path}: C2 and C3 arrays not found")
        return cls(*arrays["XC2"], *arrays["XC3"])

    def period(self, code):
        """Relative oscillation period, sqrt(C2 C3)."""
        units = law_units(code)
        c2 = self.unit2 * (self.fixed2 + units)
        c3 = self.unit3 * (self.fixed3 + units) + self.load
        return math.sqrt(c2 * c3)

    def predicted_counts(self, code, count):
        """Count that every code gives, scaled from one count at code."""
        return [count * self.period(each) / self.period(code) for each in range(CODES)]

    def prediction(self, count, code=NOMINAL_CODE, target=TARGET_COUNT):
        """Code nearest the target, and the neighbour on the far side of it.

        More capacitance gives a higher count, so the neighbour is the code
        above where the predicted count is below the target, and the code
        below otherwise.
        """
        predicted = self.predicted_counts(code, count)
        best = min(range(CODES), key=lambda each: (abs(predicted[each] - target), each))
        step = 1 if predicted[best] < target else -1
        neighbour = best + step
        if not 0 <= neighbour < CODES:
            neighbour = best - step
        return best, neighbour


def nearest(counts, target=TARGET_COUNT):
    """Counted code nearest the target; a tie keeps the lower code."""
    valid = {code: count for code, count in counts.items() if count is not None}
    if not valid:
        raise RunError("no code oscillated")
    return min(valid, key=lambda code: (abs(valid[code] - target), code))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def response_control(codes):
    lines = ""
    for code in codes:
        for index, value in enumerate(testmode.bits_of(code)):
            lines += f"alterparam bit{index} = {value}\n"
        lines += f"reset\nac dec 50 0.5meg 50meg\nlet out = v(outp) - v(outn)\nwrdata response_{code}.txt out\n"
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
{lines}quit
.endc
"""


def count_job(folder, head, vvp, code):
    test = [(0, 0), (TEST_RISE, 0), (TEST_RISE + 1e-9, 1)]
    return (os.path.join(folder, f"code{code}"), "count.sp",
            testmode.count_deck(head, vvp, code, test, STOP_TIME))


def read_count(folder, code):
    results, time, output = testmode.read_counts(os.path.join(folder, f"code{code}", "count.txt"))
    if len(results) != 1:
        raise RunError(f"code {code}: {len(results)} TEST windows")
    return results[0], time, output


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def main():
    folder = spicerun.run_folder()
    header = spicerun.environment_file("SIGNOFF_HEADER")
    netlist = spicerun.environment_file("SIGNOFF_NETLIST")
    law = TrimLaw.from_biquad(os.path.join(spicerun.ROOT, "spice", "biquad.spice"))
    vvp = testmode.compile_counter(folder)
    head = spicerun.circuit_head("trim count", header, netlist)

    # nominal count beside the start-up of the .ac deck
    circuit, _ = awake.bench_circuit("trimrange")
    spicerun.run_together([count_job(folder, head, vvp, NOMINAL_CODE),
                           (os.path.join(folder, "response"), "startup.sp",
                            awake.startup_deck("trim", circuit, header, netlist))])
    hints = awake.write_hints(os.path.join(folder, "response"))
    results = {NOMINAL_CODE: read_count(folder, NOMINAL_CODE)}
    nominal = results[NOMINAL_CODE][0]["count"]
    if nominal is None:
        raise RunError(f"no oscillation at code {NOMINAL_CODE}")
    print(f"trim: code {NOMINAL_CODE:2d} count {nominal}", file=sys.stderr)

    # predicted code and its neighbour, side by side with the responses
    predicted, neighbour = law.prediction(nominal)
    codes = [code for code in (predicted, neighbour) if code not in results]
    response = awake.awake_deck("trim", circuit, response_control(sorted({NOMINAL_CODE, predicted, neighbour})),
                                header, netlist, hints)
    spicerun.run_together([count_job(folder, head, vvp, code) for code in codes]
                          + [(os.path.join(folder, "response"), "awake.sp", response)])
    for code in codes:
        results[code] = read_count(folder, code)
        print(f"trim: code {code:2d} count {results[code][0]['count']}", file=sys.stderr)

    code = nearest({each: result[0]["count"] for each, result in results.items()})
    window, time, output = results[code]
    oscillation = testmode.oscillation_figures(time, output, window["count"], window["rise"], window["end"])
    cutoff = {}
    for each in sorted({NOMINAL_CODE, code}):
        table = measure.read_table(os.path.join(folder, "response", f"response_{each}.txt"))
        cutoff[each] = measure.cutoff_hz(np.real(measure.column(table, "frequency")),
                                         measure.column(table, "out"))

    return {
        "cutoff_mhz": cutoff[code] / 1e6,
        "untrimmed_mhz": cutoff[NOMINAL_CODE] / 1e6,
        "osc_err_pct": 100 * abs(oscillation["frequency"] - cutoff[code]) / cutoff[code],
        "code": code,
        "predicted_code": predicted,
        "count": window["count"],
        "nominal_count": nominal,
        "transients": len(results),
        "osc_mhz": oscillation["frequency"] / 1e6,
        "counted_mhz": oscillation["counted"] / 1e6,
        "osc_amplitude_mv": 1e3 * oscillation["amplitude"],
        "start_us": 1e6 * oscillation["start"],
    }


if __name__ == "__main__":
    try:
        figures = main()
    except (RunError, measure.MeasureError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
