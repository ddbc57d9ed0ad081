#!/usr/bin/env python3
# ============================================================================
# retrim.py    Second count after a code change, and a wake into test
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spicerun  # noqa: E402
import testmode  # noqa: E402
from spicerun import RunError  # noqa: E402

FIRST_CODE = 12
SECOND_CODE = 13
GAPS = (0.2e-6, 1e-6, 3e-6)

# TEST rises 2 us after PD falls and stays high for 8 us, long enough for 48
# periods at the lowest frequency that code 12 gives at any corner.
TEST_RISE = testmode.TPD + 2e-6
TEST_HIGH = 8e-6
COUNT_TIME = 9e-6
WRITE_DELAY = 20e-9


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def jobs(folder, head, vvp):
    """The reference count, the wake into test, and one retrim a gap."""
    rise = [(0, 0), (TEST_RISE, 0), (TEST_RISE + 1e-9, 1)]
    runs = {
        "awake": testmode.count_deck(head, vvp, SECOND_CODE, rise, TEST_RISE + COUNT_TIME),
        "wake": testmode.count_deck(head, vvp, SECOND_CODE, [(0, 1), (1e-3, 1)], testmode.TPD + 2e-6 + COUNT_TIME),
    }
    fall = TEST_RISE + TEST_HIGH
    for gap in GAPS:
        test = rise + [(fall, 1), (fall + 1e-9, 0), (fall + gap, 0), (fall + gap + 1e-9, 1)]
        runs[gap_name(gap)] = testmode.count_deck(
            head, vvp, FIRST_CODE, test, fall + gap + COUNT_TIME, next_code=SECOND_CODE,
            code_time=fall + WRITE_DELAY, last_from=fall + gap)
    return [(os.path.join(folder, name), "count.sp", text) for name, text in runs.items()]


def gap_name(gap):
    return f"gap_{round(gap * 1e9)}ns"


def counts(folder, name, windows):
    results, _, _ = testmode.read_counts(os.path.join(folder, name, "count.txt"))
    if len(results) != windows:
        raise RunError(f"{name}: {len(results)} TEST windows, expected {windows}")
    for result in results:
        if result["count"] is None:
            raise RunError(f"{name}: TIMEOUT in the window at {result['rise']:.4g} s")
    return [result["count"] for result in results]


def figures(folder):
    awake = counts(folder, "awake", 1)[0]
    wake = counts(folder, "wake", 1)[0]
    values = {"awake_count": awake, "wake_count": wake, "wake_count_err": abs(wake - awake)}
    errors = []
    for gap in GAPS:
        first, second = counts(folder, gap_name(gap), 2)
        values[f"first_count_{round(gap * 1e9)}ns"] = first
        values[f"second_count_{round(gap * 1e9)}ns"] = second
        errors.append(abs(second - awake))
    values["count_err"] = max(errors)
    return values


def main():
    folder = spicerun.run_folder()
    header = spicerun.environment_file("SIGNOFF_HEADER")
    netlist = spicerun.environment_file("SIGNOFF_NETLIST")
    vvp = testmode.compile_counter(folder)
    head = spicerun.circuit_head("retrim count", header, netlist)
    spicerun.run_together(jobs(folder, head, vvp))
    return figures(folder)


if __name__ == "__main__":
    try:
        values = main()
    except (RunError, measure.MeasureError, OSError) as error:
        print(f"retrim: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
