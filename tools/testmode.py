#!/usr/bin/env python3
# ============================================================================
# testmode.py    Test-mode transients with the counter in d_cosim
# ============================================================================

import os
import subprocess

import numpy as np

import measure
import spicerun
from spicerun import RunError

REFERENCE_HZ = 40e6
COUNTED_PERIODS = 32
TPD = 1e-6
BITS = 10


def bits_of(code):
    return [(code >> bit) & 1 for bit in range(5)]


def compile_counter(folder):
    """The counter and its d_cosim wrapper, built once for the decks of a run."""
    vvp = os.path.join(folder, "osc_counter.vvp")
    sources = [os.path.join(spicerun.ROOT, "rtl", name)
               for name in ("osc_counter.sv", "osc_counter_cosim.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", vvp] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"iverilog failed: {result.stderr.strip()}")
    return vvp


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"


def count_deck(head, vvp, code, test, stop, next_code=None, code_time=None, last_from=0.0):
    """Whole filter woken from a supply ramp, TEST following the points given.

    test is a list of (time, 0 or 1) points of the TEST pin. With next_code
    the trim word changes to it at code_time, as a tester writes it. The run
    stops at the first DONE or TIMEOUT after last_from.
    """
    params = " ".join(f"bit{index}={value}" for index, value in enumerate(bits_of(code)))
    rewrite = ""
    if next_code is not None:
        rewrite = ".param tcode={:.6g} ".format(code_time) + " ".join(
            f"next{index}={value}" for index, value in enumerate(bits_of(next_code))) + "\n"
    levels = [(time, "{vddd}" if level else "0") for time, level in test]
    flag = pwl([(0, 0), (last_from, 0), (last_from + 1e-9, 1)]) if last_from > 0 else "1"
    root = spicerun.ROOT
    return f"""{head}.include {root}/spice/sitka_lpf.spice
.param {params} ramp=1 tpd={TPD:.6g} iref_rest=0 iref_on={{tpd}}
.include {root}/benches/fixture.sp
{rewrite}VPD   pd    0 pwl(0 0 {{tramp}} {{vddd}} {{tpd}} {{vddd}} {{tpd + 1n}} 0)
VTEST test  0 {pwl(levels)}
VSP   src_p 0 0.6
VSN   src_n 0 0.6

* The 40 MHz reference is a digital clock straight into the counter: an
* analog pulse with its bridge put a breakpoint on every edge and ran the
* deck four times slower.
VCTL ctl 0 0
ACLK ctl dclk reference
.model reference d_osc(cntl_array=[-1 1] freq_array=[40e6 40e6] duty_cycle=0.5
+ init_phase=0 rise_delay=10p fall_delay=10p)

.model tobit adc_bridge(in_low={{0.5*vddd}} in_high={{0.5*vddd}})
.model toanalog dac_bridge(out_low=0 out_high=1)
ABRIDGE [comp armd] [dcomp darm] tobit
.model counter d_cosim simulation="ivlng" sim_args=["{vvp}"]
ACOUNT [dcomp darm dclk] [qtimeout qdone q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] counter
ABACK [qtimeout qdone q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [atimeout adone a9 a8 a7 a6 a5 a4 a3 a2 a1 a0] toanalog
RBACK atimeout 0 1meg

* bench flags that end the run on the last count
VLAST last 0 {flag}
BDONE lastdone    0 v=v(adone)*v(last)
BTIME lasttimeout 0 v=v(atimeout)*v(last)

.save v(lastdone) v(lasttimeout) v(outp) v(outn) v(test) v(adone) v(atimeout) v(a0) v(a1) v(a2) v(a3) v(a4)
+ v(a5) v(a6) v(a7) v(a8) v(a9)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
stop when v(lastdone) > 0.95
stop when v(lasttimeout) > 0.95
tran 1n {stop:.6g} 0 1n uic
wrdata count.txt v(outp) v(outn) v(test) v(adone) v(atimeout) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(a8) v(a9)
quit
.endc
.end
"""


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_record(path):
    table = measure.read_table(path)
    time = measure.column(table, "time")
    output = measure.differential(table, "v(outp)", "v(outn)")
    test = measure.column(table, "v(test)")
    done = measure.column(table, "v(adone)") > 0.5
    timeout = measure.column(table, "v(atimeout)") > 0.5
    bits = np.array([measure.column(table, f"v(a{bit})") > 0.5 for bit in range(BITS)])
    return time, output, test, done, timeout, bits


def windows(mask):
    """Start and end indices of each run of True in mask."""
    edges = np.diff(np.concatenate(([0], mask.astype(int), [0])))
    return list(zip(np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0] - 1))


def read_counts(path):
    """One result for every TEST-high window: its rise time, count or None, and end.

    A window that ends with DONE gives the count read in the middle of the
    DONE-high span (at its last point where the run stopped on DONE), and a
    window that ends with TIMEOUT gives None. A window with neither, or with
    both, fails.
    """
    time, output, test, done, timeout, bits = read_record(path)
    level = np.max(test)
    if level <= 0:
        raise RunError(f"{path}: TEST never rose")
    results = []
    for first, last in windows(test > 0.5 * level):
        done_spans = windows(done[first:last + 1])
        timeout_spans = windows(timeout[first:last + 1])
        if bool(done_spans) == bool(timeout_spans):
            raise RunError(f"{path}: TEST window at {time[first]:.4g} s ended with "
                           f"{len(done_spans)} DONE and {len(timeout_spans)} TIMEOUT spans")
        if done_spans:
            start, stop = done_spans[0]
            middle = first + (start + stop) // 2
            if first + stop == time.size - 1:
                middle = time.size - 1
            count = int(sum(int(bits[bit, middle]) << bit for bit in range(BITS)))
            results.append({"rise": float(time[first]), "count": count,
                            "end": float(time[first + start])})
        else:
            results.append({"rise": float(time[first]), "count": None,
                            "end": float(time[first + timeout_spans[0][0]])})
    if not results:
        raise RunError(f"{path}: no TEST window")
    return results, time, output


def oscillation_figures(time, output, count, rise, end):
    """Frequency, peak amplitude and start time of the counted oscillation.

    The counted periods are the last 32 before DONE rises at end. Crossings
    of numerical noise while the loop is still at rest come first and are
    left out that way. The start time runs from the TEST rise to the first
    point at half the counted amplitude.
    """
    keep = (time >= rise) & (time <= end)
    edges = measure.rising_crossings(time[keep], output[keep])
    if edges.size < COUNTED_PERIODS + 1:
        raise RunError(f"{edges.size} oscillation edges, the count needs {COUNTED_PERIODS + 1}")
    first, last = edges[-COUNTED_PERIODS - 1], edges[-1]
    frequency = COUNTED_PERIODS / (last - first)
    counted = (time >= first) & (time <= last)
    amplitude = float(np.max(np.abs(output[counted])))
    grown = np.nonzero(keep & (np.abs(output) >= 0.5 * amplitude))[0]
    start = float(time[grown[0]] - rise)
    return {"frequency": frequency, "amplitude": amplitude, "start": start,
            "counted": COUNTED_PERIODS * REFERENCE_HZ / count}
