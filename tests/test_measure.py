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

import awake  # noqa: E402
import measure  # noqa: E402
import retrim  # noqa: E402
import settled  # noqa: E402
import spicerun  # noqa: E402
import testmode  # noqa: E402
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


def write_settled(folder, name, plus, minus, vdda=3.3):
    names = ["v(outp)", "v(outp)", "v(outn)", "v(vdda)"]
    write_raw(folder / f"{name}_settled.raw", names, [plus, plus, minus, vdda])


def tail_record(folder, name, stop, read_at):
    # 4 mV of common mode and 1.2% of the response left at read_at, decaying over 8 us
    time = np.linspace(0, stop, int(round(stop / 1e-9)) // 10 + 1)
    tail = np.exp(-(time - read_at) / 8e-6)
    common = 1.0 + 0.004 * tail
    difference = 0.1 * (1 + 0.012 * tail)
    write_table(folder / f"{name}.txt", ["time", "v(outp)", "v(outn)"],
                [time, common + difference / 2, common - difference / 2])


def test_wake_errors_known_answer(tmp_path):
    tail_record(tmp_path, "wake", 11.2e-6, 3e-6)
    write_settled(tmp_path, "wake", 1.05, 0.95)
    figures = measure.wake_figures(str(tmp_path))
    assert figures["cm_err_mv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["settle_err_pct"] == pytest.approx(1.2, rel=1e-3)
    assert figures["late_cm_err_mv"] == pytest.approx(4.0 * math.exp(-1), rel=1e-3)
    assert figures["late_settle_err_pct"] == pytest.approx(1.2 * math.exp(-1), rel=1e-3)
    assert figures["final_diff_mv"] == pytest.approx(100, rel=1e-9)
    assert figures["final_cm_v"] == pytest.approx(1.0, rel=1e-9)


def test_wake_against_a_swapped_settled_point_fails(tmp_path):
    tail_record(tmp_path, "wake", 11.2e-6, 3e-6)
    write_settled(tmp_path, "wake", 0.95, 1.05)
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(str(tmp_path))


def test_wake_without_settled_point_fails(tmp_path):
    tail_record(tmp_path, "wake", 11.2e-6, 3e-6)
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(str(tmp_path))
    (tmp_path / "wake_settled.raw").write_text("Title: wake\nNo. Variables: 4\nVariables:\n")
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(str(tmp_path))


def test_settled_point_without_response_or_supply_fails(tmp_path):
    tail_record(tmp_path, "wake", 11.2e-6, 3e-6)
    write_settled(tmp_path, "wake", 1.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(str(tmp_path))
    write_settled(tmp_path, "wake", 1.05, 0.95, vdda=0.0)
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(str(tmp_path))


def test_settled_point_of_another_state_fails(tmp_path):
    tail_record(tmp_path, "wake", 11.2e-6, 3e-6)
    write_settled(tmp_path, "wake", 1.09, 0.99)
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(str(tmp_path))


def test_settled_decks():
    control = ".control\ntran 1n 11.2u 0 1n uic\n.endc\n"
    assert settled.transient_control(control, "wake").splitlines()[-2:] == ["wrnodev wake_nodes.txt", ".endc"]
    deck = settled.settled_deck("wake", "R1 a 0 1k\n", "header.spice", "cells.spice", "wake_nodeset.sp")
    assert deck.index("R1 a 0 1k") < deck.index(".param ramp=0") < deck.index(".include wake_nodeset.sp")
    assert "write wake_settled.raw v(outp) v(outn) v(vdda)" in deck
    with pytest.raises(spicerun.RunError):
        settled.check_converged("wake", ["Warning: source stepping failed", "Note: Transient op started"])
    settled.check_converged("wake", ["No. of Data Rows : 1"])


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------

def law():
    # C2 unit 64 fF, fixed 35; C3 unit 80 fF, fixed 28; 0.55 pF of load
    return trim_search.TrimLaw(64e-15, 35, 80e-15, 28)


def test_law_units_two_segments():
    assert trim_search.law_units(12) == pytest.approx(12)
    assert trim_search.law_units(16) == pytest.approx(16.3)
    assert trim_search.law_units(31) == pytest.approx(15 * 1.456 + 16.3)


def test_prediction_finds_the_code_of_a_known_count():
    # counts made from the law itself with code 20 at exactly 128
    table = law().predicted_counts(20, 128)
    code, neighbour = law().prediction(table[12])
    assert code == 20
    assert neighbour in (19, 21)


def test_prediction_neighbour_lies_across_the_target():
    # 12 reads 128 x 1.01 (a little high): code 12 stays, neighbour below
    code, neighbour = law().prediction(128 * 1.01)
    assert (code, neighbour) == (12, 11)
    code, neighbour = law().prediction(128 * 0.99)
    assert (code, neighbour) == (12, 13)


def test_prediction_moves_the_right_way():
    # a count far above 128 means too much capacitance: fewer units
    high, _ = law().prediction(160)
    low, _ = law().prediction(100)
    assert high < 12 < low


def test_prediction_clamps_at_the_ends():
    code, neighbour = law().prediction(1000)
    assert (code, neighbour) == (0, 1)
    code, neighbour = law().prediction(10)
    assert (code, neighbour) == (31, 30)


def test_nearest_in_both_orders():
    assert trim_search.nearest({13: 126, 14: 129}) == 14
    assert trim_search.nearest({13: 127, 14: 130}) == 13
    assert trim_search.nearest({14: 130, 13: 127}) == 13
    assert trim_search.nearest({9: 127, 10: 129}) == 9
    assert trim_search.nearest({9: None, 10: 140}) == 10


def test_nearest_fails_when_nothing_oscillates():
    with pytest.raises(spicerun.RunError):
        trim_search.nearest({12: None, 13: None})


def test_law_read_from_the_biquad(tmp_path):
    path = tmp_path / "biquad.spice"
    path.write_text("XC2 BPP BPN T0 T1 T2 T3 T4 VSS cap_array unit=64f fixed=35\n"
                    "XC3 LPP LPN T0 T1 T2 T3 T4 VSS cap_array unit=80f fixed=28\n")
    read = trim_search.TrimLaw.from_biquad(str(path))
    assert (read.unit2, read.fixed2, read.unit3, read.fixed3) == pytest.approx((64e-15, 35, 80e-15, 28))
    path.write_text("XC2 BPP BPN T0 T1 T2 T3 T4 VSS cap_array unit=64f fixed=35\n")
    with pytest.raises(spicerun.RunError):
        trim_search.TrimLaw.from_biquad(str(path))


# ----------------------------------------------------------------------------
# Test-mode records
# ----------------------------------------------------------------------------

COUNT_NAMES = (["time", "v(outp)", "v(outn)", "v(test)", "v(adone)", "v(atimeout)"]
               + [f"v(a{bit})" for bit in range(10)])


def write_counts(path, time, test, done, timeout, count, output=None):
    """A record whose count bits show count while done is high."""
    output = np.zeros_like(time) if output is None else output
    bits = [np.where(done > 0.5, (count >> bit) & 1, 0) * 1.0 for bit in range(10)]
    write_table(path, COUNT_NAMES, [time, output / 2, -output / 2, test, done, timeout] + bits)


def test_count_of_a_run_stopped_on_done(tmp_path):
    time = np.linspace(0, 1e-6, 101)
    test = (time > 0.1e-6) * 1.2
    done = (time >= 1e-6) * 1.0
    write_counts(tmp_path / "c.txt", time, test, done, 0 * time, 128)
    results, _, _ = testmode.read_counts(str(tmp_path / "c.txt"))
    assert [result["count"] for result in results] == [128]
    assert results[0]["rise"] == pytest.approx(0.11e-6)


def test_counts_of_two_windows(tmp_path):
    # TEST high 0.1..0.5 us with DONE from 0.4, then 0.6..1 us with TIMEOUT at 0.9
    time = np.linspace(0, 1e-6, 1001)
    test = (((time > 0.1e-6) & (time < 0.5e-6)) | (time > 0.6e-6)) * 1.2
    done = ((time > 0.4e-6) & (time < 0.5e-6)) * 1.0
    timeout = (time > 0.9e-6) * 1.0
    write_counts(tmp_path / "c.txt", time, test, done, timeout, 135)
    results, _, _ = testmode.read_counts(str(tmp_path / "c.txt"))
    assert [result["count"] for result in results] == [135, None]
    assert results[1]["end"] == pytest.approx(0.901e-6, abs=2e-9)


def test_window_without_done_fails(tmp_path):
    time = np.linspace(0, 1e-6, 101)
    write_counts(tmp_path / "c.txt", time, (time > 0.1e-6) * 1.2, 0 * time, 0 * time, 0)
    with pytest.raises(spicerun.RunError):
        testmode.read_counts(str(tmp_path / "c.txt"))


def test_record_without_test_fails(tmp_path):
    time = np.linspace(0, 1e-6, 101)
    write_counts(tmp_path / "c.txt", time, 0 * time, 0 * time, 0 * time, 0)
    with pytest.raises(spicerun.RunError):
        testmode.read_counts(str(tmp_path / "c.txt"))


def test_oscillation_figures_skip_rest_noise():
    # noise crossings until 0.3 us, then 9.43 MHz at 150 mV; 135 counts are
    # 9.48 MHz; TEST rose at 0.1 us and the amplitude is half grown at once
    time = np.linspace(0, 5.2e-6, 52001)
    output = np.where(time < 0.3e-6, 1e-6 * np.sin(2 * math.pi * 500e6 * time),
                      0.15 * np.sin(2 * math.pi * 9.43e6 * (time - 0.3e-6)))
    figures = testmode.oscillation_figures(time, output, 135, 0.1e-6, 5.2e-6)
    assert figures["frequency"] == pytest.approx(9.43e6, rel=1e-3)
    assert figures["amplitude"] == pytest.approx(0.15, rel=1e-2)
    assert figures["counted"] == pytest.approx(32 * 40e6 / 135)
    assert figures["start"] == pytest.approx(0.2e-6 + 1 / (4 * 9.43e6) / 3, rel=0.1)


def test_oscillation_start_time_of_a_growing_tone():
    # amplitude grows as 1 - exp(-t/0.5 us) from the TEST rise at 1 us: half
    # the final amplitude is reached 0.35 us later
    time = np.linspace(0, 8e-6, 160001)
    envelope = np.where(time > 1e-6, 1 - np.exp(-(time - 1e-6) / 0.5e-6), 0)
    output = 0.2 * envelope * np.sin(2 * math.pi * 10e6 * time)
    figures = testmode.oscillation_figures(time, output, 128, 1e-6, 8e-6)
    assert figures["start"] == pytest.approx(0.5e-6 * math.log(2), abs=0.03e-6)
    assert figures["frequency"] == pytest.approx(10e6, rel=1e-3)


def test_oscillation_figures_need_periods():
    time = np.linspace(0, 1e-6, 10001)
    with pytest.raises(spicerun.RunError):
        testmode.oscillation_figures(time, 0.1 * np.sin(2 * math.pi * 10e6 * time), 128, 0, 1e-6)


def retrim_folder(tmp_path, awake, wake, seconds):
    time = np.linspace(0, 1e-6, 1001)
    single_test = (time > 0.1e-6) * 1.2
    single_done = (time >= 1e-6) * 1.0
    for name, count in (("awake", awake), ("wake", wake)):
        (tmp_path / name).mkdir()
        write_counts(tmp_path / name / "count.txt", time, single_test, single_done, 0 * time, count)
    for gap, second in zip(retrim.GAPS, seconds):
        folder = tmp_path / retrim.gap_name(gap)
        folder.mkdir()
        test = (((time > 0.1e-6) & (time < 0.5e-6)) | (time > 0.6e-6)) * 1.2
        first_done = (time > 0.4e-6) & (time < 0.5e-6)
        second_done = time >= 1e-6
        bits = [np.where(first_done, (140 >> bit) & 1, np.where(second_done, (second >> bit) & 1, 0)) * 1.0
                for bit in range(10)]
        write_table(folder / "count.txt", COUNT_NAMES,
                    [time, 0 * time, 0 * time, test, (first_done | second_done) * 1.0, 0 * time] + bits)


def test_retrim_worst_gap_in_both_orders(tmp_path):
    retrim_folder(tmp_path, 130, 131, [130, 133, 129])
    values = retrim.figures(str(tmp_path))
    assert values["count_err"] == 3
    assert values["wake_count_err"] == 1
    assert values["first_count_200ns"] == 140
    assert values["second_count_1000ns"] == 133


def test_retrim_worst_gap_reversed(tmp_path):
    retrim_folder(tmp_path, 130, 128, [127, 131, 130])
    values = retrim.figures(str(tmp_path))
    assert values["count_err"] == 3
    assert values["wake_count_err"] == 2


def test_retrim_missing_run_fails(tmp_path):
    retrim_folder(tmp_path, 130, 131, [130, 131, 129])
    (tmp_path / retrim.gap_name(retrim.GAPS[1]) / "count.txt").unlink()
    with pytest.raises(measure.MeasureError):
        retrim.figures(str(tmp_path))


# ----------------------------------------------------------------------------
# Start-up and awake hints
# ----------------------------------------------------------------------------

def test_startup_errors_known_answer(tmp_path):
    # ramped state 3 mV high in common mode and 2% high differentially, woken state on the tail
    time = np.linspace(0, 31.2e-6, 31201)
    woken = time > 21e-6
    tail = np.exp(-(time - 23e-6) / 8e-6)
    common = np.where(woken, 1.0 + 0.004 * tail, 1.003)
    difference = np.where(woken, 0.1 * (1 + 0.012 * tail), 0.102)
    write_table(tmp_path / "startup.txt", ["time", "v(outp)", "v(outn)"],
                [time, common + difference / 2, common - difference / 2])
    write_settled(tmp_path, "startup", 1.05, 0.95)
    figures = measure.startup_figures(str(tmp_path))
    assert figures["cm_err_mv"] == pytest.approx(3, rel=1e-6)
    assert figures["diff_err_pct"] == pytest.approx(2, rel=1e-6)
    assert figures["wake_cm_err_mv"] == pytest.approx(4, rel=1e-3)
    assert figures["wake_diff_err_pct"] == pytest.approx(1.2, rel=1e-3)
    assert figures["late_diff_err_pct"] == pytest.approx(1.2 * math.exp(-1), rel=1e-3)


def test_startup_without_response_fails(tmp_path):
    time = np.linspace(0, 31.2e-6, 3121)
    write_table(tmp_path / "startup.txt", ["time", "v(outp)", "v(outn)"], [time, 1 + 0 * time, 1 + 0 * time])
    write_settled(tmp_path, "startup", 1.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.startup_figures(str(tmp_path))


def test_nodesets_from_node_file(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(".ic v(outp) = 1.02\n.ic v(xdut.xbq.xc2.bp0) = 0.0\n.ic v(xdut.xbq.xc3_bn4) = 0.0\n"
                    ".ic v(xdut.t4b) = 3.3\n.ic v(xdut.xlt2.x) = 0.0\n.ic v(xdut.xbq.xcmlp_xc3x) = 1.0\n"
                    ".ic v(xdut.xg1.xap.xm1.n#body) = 2.0\n.ic v(xdut.vbc) = 1.9\n")
    assert awake.nodesets(str(path)) == [".nodeset v(outp)=1.020000", ".nodeset v(xdut.xbq.xcmlp_xc3x)=1.000000",
                                         ".nodeset v(xdut.vbc)=1.900000"]


def test_nodesets_garbled_or_missing_fail(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(".ic v(outp) = nan\n")
    with pytest.raises(spicerun.RunError):
        awake.nodesets(str(path))
    path.write_text(".ic v(outp) 1.0\n")
    with pytest.raises(spicerun.RunError):
        awake.nodesets(str(path))
    with pytest.raises(spicerun.RunError):
        awake.nodesets(str(tmp_path / "absent.txt"))


def test_control_split():
    circuit, control = spicerun.split_control("title\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    assert circuit == "R1 a 0 1k\n"
    assert control == ".control\nop\n.endc\n"
    with pytest.raises(spicerun.RunError):
        spicerun.split_control("title\nR1 a 0 1k\n.control\nop\n.end\n")


def test_printed_figures_skip_other_lines():
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "vn_1mhz_nv = 30.5",
             "v(outp) = 1.0", "out_1mhz_nv = 3.0e1", "delay_rise          =  5.12e-10 targ=  2.3e-07 trig=  2.2e-07",
             "gain = nan"]
    assert spicerun.printed_figures(lines) == [("vn_1mhz_nv", 30.5), ("out_1mhz_nv", 30.0), ("delay_rise", 5.12e-10)]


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


# ----------------------------------------------------------------------------
# Roles of extracted devices
# ----------------------------------------------------------------------------

def drawn_project(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "top.spice").write_text(".subckt top a b\nXBQ VDDA VSS a b biquad\n.ends top\n")
    return measure.extracted_roles(os.path.join(CASES, "extracted_cells.spice"), str(tmp_path))


def test_extracted_roles_known_answer(tmp_path):
    roles = drawn_project(tmp_path)["xbq"]
    expected = {"x0": "mc", "x1": "replica", "x2": "replica", "x3": "follower", "x4": "mirror", "x5": "mirror",
                "x6": "other", "x7": "cm_control", "x8": "cm_control", "x9": "cmfb", "x10": "r_c", "x11": "r_b",
                "x12": "mirror", "x13": "r_s", "x14": "other", "x15": "other"}
    assert roles == expected


def test_extracted_roles_either_channel_end():
    # an extracted device may name its source first
    assert measure.device_role("sg13_hv_pmos", ["xg1_xan_x", "inan", "xg1_san", "xg1_san"]) == "follower"
    assert measure.device_role("sg13_hv_pmos", ["xg1_san", "inan", "xg1_xan_x", "xg1_san"]) == "follower"
    assert measure.device_role("sg13_hv_pmos", ["xg1_xan_rc", "xg1_xan_gc", "xg1_san", "vdda"]) == "mc"


def test_noise_shares_of_extracted_devices(tmp_path):
    drawn = drawn_project(tmp_path)
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_n.xdut.xbq.x3.nsg13_hv_pmos",
             "onoise_n.xdut.xbq.x10.rrppd", "onoise_n.xdut.xg1.xap.xrc.rrppd"]
    write_raw(tmp_path / "noise_devices.raw", names, [1e6, 5e-9, 5e-9, 4e-9, 2e-9, 1e-9])
    totals = measure.noise_device_totals(measure.read_raw_point(str(tmp_path / "noise_devices.raw")))
    shares = measure.noise_shares(totals, 5e-9, drawn)
    assert shares["follower"] == pytest.approx(64.0)
    assert shares["r_c"] == pytest.approx(20.0)


def test_extracted_roles_missing_netlist_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.extracted_roles(str(tmp_path / "cells.spice"), str(tmp_path))


def test_extracted_roles_garbled_device_fails(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "cells.spice").write_text(".subckt biquad a b\nX0 a b c sg13_hv_nmos w=1u\n.ends biquad\n")
    with pytest.raises(measure.MeasureError):
        measure.extracted_roles(str(tmp_path / "cells.spice"), str(tmp_path))
