# ============================================================================
# test_measure.py    Known answers for the bench measurements
# ============================================================================

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import measure  # noqa: E402
import trim_search  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_table_reads_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    write_table(path, ["frequency", "out", "out"], [[1.0, 2.0], [0.5, 0.25], [-0.5, 0.0]])
    table = measure.read_table(str(path))
    assert table["out"][0] == pytest.approx(0.5 - 0.5j)
    assert table["frequency"][1] == 2.0


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.txt"))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(outp)\n0 1\n1e-9 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))
    path.write_text("time v(outp)\n0 1\n1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "t.txt"
    write_table(path, ["time", "v(outp)"], [[0, 1e-9], [0, 1]])
    table = measure.read_table(str(path))
    with pytest.raises(measure.MeasureError):
        measure.column(table, "v(outn)")


# ----------------------------------------------------------------------------
# Tones and distortion
# ----------------------------------------------------------------------------

def synthetic(fundamental, amplitude, third, second=0.0, periods=3, points=6000):
    time = np.linspace(0, periods / fundamental, points)
    phase = 2 * math.pi * fundamental * time
    value = amplitude * np.sin(phase) + third * np.sin(3 * phase) + second * np.cos(2 * phase)
    return time, value


def test_thd_known_answer():
    # 1% third harmonic is -40 dBc; a factor of 2 would read -34 or -46
    time, value = synthetic(797e3, 0.2, 0.002)
    assert measure.thd_dbc(time, value, 797e3, 0, 2) == pytest.approx(-40.0, abs=0.1)


def test_thd_counts_every_harmonic():
    time, value = synthetic(1e6, 1.0, 0.003, second=0.004)
    assert measure.thd_dbc(time, value, 1e6, 0, 2) == pytest.approx(20 * math.log10(0.005), abs=0.1)


def test_tone_amplitude_and_window():
    time, value = synthetic(1e6, 0.05, 0.0, periods=2)
    value = value + 0.002 * np.sin(2 * math.pi * 30e6 * time)
    amplitudes = measure.tones(time, value, 1e6, 0, 1, 30)
    assert amplitudes[0] == pytest.approx(0.05, rel=1e-3)
    assert amplitudes[29] == pytest.approx(0.002, rel=1e-2)
    with pytest.raises(measure.MeasureError):
        measure.tones(time, value, 1e6, 1.5e-6, 1, 1)


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------

def butterworth3(frequency, cutoff):
    s = 1j * frequency / cutoff
    return 1 / ((1 + s) * (1 + s + s * s))


def test_cutoff_known_answer():
    frequency = np.logspace(5.7, 7.7, 101)
    found = measure.cutoff_hz(frequency, butterworth3(frequency, 10e6))
    assert found == pytest.approx(10e6, rel=0.005)


def test_cutoff_fails_when_response_never_drops():
    frequency = np.logspace(5, 6, 11)
    with pytest.raises(measure.MeasureError):
        measure.cutoff_hz(frequency, np.ones_like(frequency))


def test_trim_law_picks_worst_step_in_either_order():
    cutoffs = np.linspace(14e6, 6.5e6, 32)
    rising = trim_law_with_step(cutoffs, 5, 0.96)
    assert rising["step_max_code"] == 5
    falling = trim_law_with_step(cutoffs, 20, 0.955)
    assert falling["step_max_code"] == 20
    assert falling["step_max_pct"] > rising["step_max_pct"]


def trim_law_with_step(cutoffs, code, factor):
    bent = cutoffs.copy()
    bent[code + 1:] *= factor
    return measure.trim_law(bent)


def test_trim_law_spans_and_sign():
    # cutoff 14 MHz at code 0 falling to 6 MHz at code 31, 10 MHz at code 12
    cutoffs = np.linspace(14e6, 6e6, 32)
    cutoffs *= 10e6 / cutoffs[12]
    figures = measure.trim_law(cutoffs)
    assert figures["span_up_pct"] == pytest.approx(100 * (cutoffs[0] / 10e6 - 1), rel=1e-9)
    assert figures["span_down_pct"] == pytest.approx(100 * (1 - cutoffs[31] / 10e6), rel=1e-9)
    assert figures["span_up_pct"] > 0 and figures["span_down_pct"] > 0
    assert figures["monotonic"] == 1
    with pytest.raises(measure.MeasureError):
        measure.trim_law(cutoffs[:31])


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is required")
def test_tian_two_pole_loop(tmp_path):
    # 1000 / ((1 + s 1us)(1 + s 10ns)): 18.15 deg at 49.09 MHz by hand
    shutil.copy(os.path.join(CASES, "loop_known.sp"), tmp_path)
    subprocess.run(["ngspice", "-b", "loop_known.sp"], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    voltage_run = measure.read_table(str(tmp_path / "loop_v.txt"))
    current_run = measure.read_table(str(tmp_path / "loop_i.txt"))
    loop = measure.tian_loop_gain(voltage_run["v(x)"], voltage_run["i(vprobe)"],
                                  current_run["v(x)"], current_run["i(vprobe)"])
    margin, unity = measure.phase_margin(np.real(voltage_run["frequency"]), loop)
    assert abs(loop[0]) == pytest.approx(1000, rel=0.01)
    assert margin == pytest.approx(18.15, abs=0.5)
    assert unity == pytest.approx(49.09e6, rel=0.02)


def test_phase_margin_sign():
    frequency = np.logspace(3, 9, 241)
    s = 1j * frequency * 2 * math.pi
    stable = 100 / ((1 + s * 1e-5) * (1 + s * 1e-8))
    margin, _ = measure.phase_margin(frequency, stable)
    assert 0 < margin < 90
    # triple pole with a gain of 10 crosses at -187 deg: -7 deg of margin
    unstable = 10 / (1 + s * 1e-7) ** 3
    margin, _ = measure.phase_margin(frequency, unstable)
    assert margin == pytest.approx(-7.3, abs=0.5)


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, 0.5 * np.ones(31))


# ----------------------------------------------------------------------------
# Time-domain events
# ----------------------------------------------------------------------------

def test_oscillation_frequency_known_answer():
    time = np.linspace(0, 5e-6, 50001)
    value = 0.15 * np.sin(2 * math.pi * 9.7e6 * time + 0.3)
    assert measure.oscillation_hz(time, value, 1e-6) == pytest.approx(9.7e6, rel=1e-4)


def test_oscillation_fails_without_periods():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.oscillation_hz(time, np.zeros_like(time), 0)


def test_wake_errors_known_answer(tmp_path):
    time = np.linspace(0, 10.4e-6, 10401)
    settle = np.exp(-(time - 0.2e-6) / 0.5e-6) * (time > 0.2e-6)
    plus = 1.0 + 0.05 - 0.02 * settle
    minus = 1.0 - 0.05 - 0.02 * settle
    write_table(tmp_path / "wake.txt", ["time", "v(outp)", "v(outn)"], [time, plus, minus])
    figures = measure.wake_figures(str(tmp_path))
    assert figures["cm_err_mv"] == pytest.approx(20 * math.exp(-4), rel=0.01)
    assert figures["settle_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["final_diff_mv"] == pytest.approx(100, rel=1e-6)


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------

def counts_for(gain, offset=0.0):
    # count rises with capacitance: C(code) follows the two-segment law
    def law(code):
        bits = [(code >> bit) & 1 for bit in range(5)]
        low = bits[0] + 2 * bits[1] + 4 * bits[2] + 8 * bits[3]
        return 35 + low * (1 + 0.456 * bits[4]) + 16.3 * bits[4]
    return lambda code: round(gain * law(code) + offset)


def test_search_finds_nominal_code():
    code, counts = trim_search.successive_approximation(counts_for(128 / 47))
    assert code == 12
    assert len(counts) <= 6


@pytest.mark.parametrize("gain", [2.0, 2.4, 2.9, 3.4])
def test_search_matches_exhaustive(gain):
    count_at = counts_for(gain)
    code, _ = trim_search.successive_approximation(count_at)
    best = min(range(32), key=lambda candidate: abs(count_at(candidate) - 128))
    assert abs(count_at(code) - 128) == abs(count_at(best) - 128)


def test_search_neighbour_in_both_orders():
    # 126 below and 129 above: the upper neighbour is nearer
    table = {code: 100 + 2 * code for code in range(32)}
    table[13], table[14] = 126, 129
    code, _ = trim_search.successive_approximation(lambda code: table[code])
    assert code == 14
    table[13], table[14] = 127, 130
    code, _ = trim_search.successive_approximation(lambda code: table[code])
    assert code == 13


def test_search_fails_when_nothing_oscillates():
    with pytest.raises(trim_search.TrimError):
        trim_search.successive_approximation(lambda code: None)


def test_oscillation_reader_rejects_unfinished_run(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    names = ["time", "v(outp)", "v(outn)", "v(adone)", "v(atimeout)"] + [f"v(a{bit})" for bit in range(10)]
    columns = [time, time * 0, time * 0, time * 0, time * 0] + [time * 0] * 10
    write_table(tmp_path / "osc.txt", names, columns)
    with pytest.raises(trim_search.TrimError):
        trim_search.read_oscillation(str(tmp_path / "osc.txt"))


def test_oscillation_reader_count(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    ones = np.ones_like(time)
    bits = [(128 >> bit) & 1 for bit in range(10)]
    names = ["time", "v(outp)", "v(outn)", "v(adone)", "v(atimeout)"] + [f"v(a{bit})" for bit in range(10)]
    columns = [time, time * 0, time * 0, ones, time * 0] + [ones * bit for bit in bits]
    write_table(tmp_path / "osc.txt", names, columns)
    count, _, _ = trim_search.read_oscillation(str(tmp_path / "osc.txt"))
    assert count == 128


# ----------------------------------------------------------------------------
# Noise shares
# ----------------------------------------------------------------------------

def write_raw(path, names, values):
    lines = ["Title: noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0]:.10e}"] + [f"\t{value:.10e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_noise_shares_known_answer(tmp_path):
    # 3 and 4 nV give 9 and 16 parts of 25: 36% and 64%
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_rsrcp",
             "onoise_n.xdut.xg1.xap.xm1.nsg13_hv_pmos", "onoise_n.xdut.xg1.xap.xm1.nsg13_hv_pmos_thermal"]
    write_raw(tmp_path / "noise_devices.raw", names, [1e6, 5e-9, 5e-9, 3e-9, 4e-9, 3.9e-9])
    figures = measure.noise_figures(str(tmp_path))
    assert figures["share_source_pct"] == pytest.approx(36.0)
    assert figures["share_follower_pct"] == pytest.approx(64.0)


def test_noise_without_devices_fails(tmp_path):
    write_raw(tmp_path / "noise_devices.raw", ["frequency", "onoise_spectrum"], [1e6, 1e-9])
    with pytest.raises(measure.MeasureError):
        measure.noise_figures(str(tmp_path))


def test_noise_garbled_raw_fails(tmp_path):
    (tmp_path / "noise_devices.raw").write_text("Title: noise\nNo. Variables: 3\nVariables:\n")
    with pytest.raises(measure.MeasureError):
        measure.noise_figures(str(tmp_path))


def test_oscillation_figures_skip_rest_noise():
    # noise crossings near t = 0, then 9.43 MHz at 150 mV; the counted
    # frequency of 135 counts is 9.48 MHz
    time = np.linspace(0, 5.2e-6, 52001)
    output = np.where(time < 0.3e-6, 1e-6 * np.sin(2 * math.pi * 500e6 * time),
                      0.15 * np.sin(2 * math.pi * 9.43e6 * (time - 0.3e-6)))
    frequency, amplitude, counted = trim_search.oscillation_figures(time, output, 135)
    assert frequency == pytest.approx(9.43e6, rel=1e-3)
    assert amplitude == pytest.approx(0.15, rel=1e-2)
    assert counted == pytest.approx(32 * 40e6 / 135)


def test_oscillation_figures_need_periods():
    time = np.linspace(0, 1e-6, 10001)
    with pytest.raises(trim_search.TrimError):
        trim_search.oscillation_figures(time, 0.1 * np.sin(2 * math.pi * 10e6 * time), 128)
