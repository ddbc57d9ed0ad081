#!/usr/bin/env python3
# ============================================================================
# trim_search.py    Tester's trim search on the whole filter
# ============================================================================

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

TARGET_COUNT = 128
REFERENCE_HZ = 40e6
COUNTED_PERIODS = 32
NOMINAL_CODE = 12
STOP_TIME = 10e-6


class TrimError(Exception):
    pass


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def successive_approximation(count_at, bits=5, target=TARGET_COUNT):
    """Code whose count lies nearest the target, as the tester finds it.

    More capacitance gives a lower frequency and a higher count, so a bit is
    kept while the count is still at or below the target. The last code and
    its upper neighbour are then compared. count_at returns None where the
    counter timed out, which is read as a count far above any target.
    """
    counts = {}

    def measured(code):
        if code not in counts:
            counts[code] = count_at(code)
        return counts[code]

    def distance(code):
        count = measured(code)
        return float("inf") if count is None else abs(count - target)

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        count = measured(trial)
        if count is not None and count <= target:
            code = trial

    candidates = [code]
    if code + 1 < (1 << bits):
        candidates.append(code + 1)
    best = min(candidates, key=lambda candidate: (distance(candidate), candidate))
    if measured(best) is None:
        raise TrimError("no code oscillated")
    return best, counts


def bits_of(code):
    return [(code >> bit) & 1 for bit in range(5)]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

LEAF_BLOCKS = ("gm_cell", "cmfb", "cap_array", "bias", "wake_timer", "level_shift",
               "comparator", "mode_logic")


def deck_head(root, header, netlist, code):
    """Header, the biquad as signoff hands it over, and the other blocks.

    The netlist comes first, so its biquad (and, while that is a schematic,
    its children) wins over the schematic files that follow.
    """
    params = " ".join(f"bit{index}={value}" for index, value in enumerate(bits_of(code)))
    params += " iref_rest=10u iref_on=1"
    leaves = "".join(f".include {root}/spice/{name}.spice\n" for name in LEAF_BLOCKS)
    return f"""trim search deck
.include {header}
.include {netlist}
{leaves}.include {root}/spice/sitka_lpf.spice
.param {params}
.include {root}/benches/fixture.sp
.include {root}/benches/awake_nodeset.sp
VPD pd 0 0
"""


def oscillation_deck(root, header, netlist, code, vvp):
    return deck_head(root, header, netlist, code) + f"""
* Test mode from the awake operating point, no kick from the bench
VTEST test 0 pwl(0 0 50n 0 51n {{vddd}})
VSP src_p 0 0.6
VSN src_n 0 0.6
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

.save v(outp) v(outn) v(adone) v(atimeout) v(a0) v(a1) v(a2) v(a3) v(a4)
+ v(a5) v(a6) v(a7) v(a8) v(a9)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
stop when v(adone) > 0.95
stop when v(atimeout) > 0.95
tran 1n {STOP_TIME} 0 1n
wrdata osc_{code}.txt v(outp) v(outn) v(adone) v(atimeout) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(a8) v(a9)
quit
.endc
.end
"""


def response_deck(root, header, netlist, codes):
    lines = ""
    for code in codes:
        for index, value in enumerate(bits_of(code)):
            lines += f"alterparam bit{index} = {value}\n"
        lines += f"reset\nac dec 50 0.5meg 50meg\nlet out = v(outp) - v(outn)\nwrdata response_{code}.txt out\n"
    return deck_head(root, header, netlist, NOMINAL_CODE) + f"""
VTEST test 0 0
VIN   vin   0 dc 0 ac 1
VCMIN vcmin 0 0.6
ESP src_p vcmin vin 0 0.5
ESN src_n vcmin vin 0 -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{lines}quit
.endc
.end
"""


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_oscillation(path):
    """Count, done, timeout and the LP waveform of one test-mode run."""
    table = measure.read_table(path)
    time = measure.column(table, "time")
    last = {name: measure.column(table, name)[-1] for name in table}
    bits = [last[f"v(a{index})"] > 0.5 for index in range(10)]
    count = sum(int(bit) << index for index, bit in enumerate(bits))
    done = last["v(adone)"] > 0.5
    timeout = last["v(atimeout)"] > 0.5
    if done == timeout:
        raise TrimError(f"{path}: counter ended with done={done} and timeout={timeout}")
    output = measure.differential(table, "v(outp)", "v(outn)")
    return (count if done else None), time, output


def oscillation_figures(time, output, count):
    """Frequency and peak amplitude over the counted periods.

    The record stops when DONE rises, so the counted periods are the last 32
    before its end. Crossings of numerical noise while the loop is still at
    rest come first and are left out that way.
    """
    edges = measure.rising_crossings(time, output)
    if edges.size < COUNTED_PERIODS + 1:
        raise TrimError(f"{edges.size} oscillation edges, the count needs {COUNTED_PERIODS + 1}")
    first, last = edges[-COUNTED_PERIODS - 1], edges[-1]
    frequency = COUNTED_PERIODS / (last - first)
    keep = (time >= first) & (time <= last)
    amplitude = float(np.max(np.abs(output[keep])))
    counted = COUNTED_PERIODS * REFERENCE_HZ / count
    return frequency, amplitude, counted


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_deck(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    with open(path + ".log", "w") as log:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=3600)
    if result.returncode != 0:
        with open(path + ".log") as log:
            errors = [line.strip() for line in log if "error" in line.lower()][:3]
        raise TrimError(f"ngspice failed on {name} (exit {result.returncode}): {'; '.join(errors)}")
    with open(path + ".log") as log:
        for line in log:
            if line.lower().startswith("error"):
                raise TrimError(f"{name}: {line.strip()}")


def write_spiceinit(folder):
    """Kit device models for the decks run here (PSP, r3_cmc and varactors)."""
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = os.path.join(models, name)
        if not os.path.isfile(path):
            raise TrimError(f"missing device model {path}")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def environment_file(name):
    path = os.environ.get(name, "")
    if not path or not os.path.isfile(path):
        raise TrimError(f"{name} does not name a file")
    return path


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder or not os.path.isdir(folder):
        raise TrimError("SIGNOFF_DIR is not a folder")
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")

    write_spiceinit(folder)
    vvp = os.path.join(folder, "osc_counter.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(root, "rtl/osc_counter.sv"),
                    os.path.join(root, "rtl/osc_counter_cosim.sv")], check=True)

    runs = {}

    def count_at(code):
        run_deck(folder, f"osc_{code}.sp", oscillation_deck(root, header, netlist, code, vvp))
        count, time, output = read_oscillation(os.path.join(folder, f"osc_{code}.txt"))
        runs[code] = (count, time, output)
        print(f"trim: code {code:2d} count {count}", file=sys.stderr)
        return count

    code, counts = successive_approximation(count_at)
    count, time, output = runs[code]
    oscillation_hz, amplitude, counted_hz = oscillation_figures(time, output, count)

    codes = sorted({code, NOMINAL_CODE})
    run_deck(folder, "response.sp", response_deck(root, header, netlist, codes))
    cutoff = {}
    for each in codes:
        table = measure.read_table(os.path.join(folder, f"response_{each}.txt"))
        cutoff[each] = measure.cutoff_hz(np.real(measure.column(table, "frequency")),
                                         measure.column(table, "out"))

    figures = {
        "cutoff_mhz": cutoff[code] / 1e6,
        "untrimmed_mhz": cutoff[NOMINAL_CODE] / 1e6,
        "osc_err_pct": 100 * abs(oscillation_hz - cutoff[code]) / cutoff[code],
        "code": code,
        "count": count,
        "transients": len(counts),
        "osc_mhz": oscillation_hz / 1e6,
        "counted_mhz": counted_hz / 1e6,
        "osc_amplitude_mv": 1e3 * amplitude,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, measure.MeasureError, subprocess.SubprocessError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
