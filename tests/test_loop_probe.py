# ============================================================================
# test_loop_probe.py    Cuts of a common-mode loop for its probe
# ============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import loop_probe  # noqa: E402
import measure  # noqa: E402
from spicerun import RunError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")

FLAT = """* flat cell
.subckt cell OUTP OUTN VSS
X1 cmc cmc VSS VSS sg13_hv_nmos w=0.8u l=4u
X2 cmc d1 VSS VSS sg13_hv_nmos w=6.4u l=4u
X3 outp cmc VSS VSS sg13_hv_nmos w=4u l=2u
X4 OUTN cmc VSS
+ VSS sg13_hv_nmos w=4u l=2u
X5 other cmc VSS VSS sg13_hv_nmos w=4u l=2u
Cw1 cmc VSS 50f
.ends cell
"""


def lines_with(text, word):
    return [line for line in text.splitlines() if word in line.split()]


# ----------------------------------------------------------------------------
# Known cuts
# ----------------------------------------------------------------------------

def test_flat_cut_moves_the_sink_gates_alone():
    text, moved = loop_probe.cut(FLAT, "cell", "cmc", ("outp", "outn"), "t")
    assert moved == 2
    assert [line.split()[0] for line in lines_with(text, "cmc_load")] == ["X3", "X4", "VPROBE_t"]
    # the diode, the mirror, a gate that drives no output and the wiring stay
    assert [line.split()[0] for line in lines_with(text, "cmc")] == ["X1", "X2", "X5", "Cw1", "VPROBE_t", "IINJ_t"]
    assert "VPROBE_t cmc cmc_load dc 0 ac {vinj_t}" in text
    assert "IINJ_t 0 cmc dc 0 ac {iinj_t}" in text
    assert text.index("IINJ_t") < text.index(".ends cell")


def test_schematic_cut_moves_the_gm_cell_cmc_pin():
    with open(os.path.join(ROOT, "spice", "sitka_lpf.spice")) as handle:
        text, moved = loop_probe.cut_loops(handle.read(), ("n1",))
    assert moved == {"n1": 1}
    (cell,) = [line for line in text.splitlines() if line.startswith("XG1 ")]
    assert cell.split()[9] == "cmc_n1_load"
    (amplifier,) = [line for line in text.splitlines() if line.startswith("XCMN1 ")]
    assert amplifier.split()[6] == "cmc_n1"


def test_biquad_schematic_cut_reaches_both_loops():
    with open(os.path.join(ROOT, "spice", "biquad.spice")) as handle:
        text, moved = loop_probe.cut_loops(handle.read(), ("bp", "lp"))
    assert moved == {"bp": 1, "lp": 2}
    assert [line.split()[0] for line in lines_with(text, "cmc_lp_load")] == ["XG3", "XG4", "VPROBE_lp"]


# ----------------------------------------------------------------------------
# Refused cuts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("subckt, net, outputs, message", [
    ("nocell", "cmc", ("outp", "outn"), "no subcircuit"),
    ("cell", "nonet", ("outp", "outn"), "no sink gate"),
    ("cell", "cmc", ("outp", "outn", "outq"), "reach"),
])
def test_cut_refuses(subckt, net, outputs, message):
    with pytest.raises(RunError, match=message):
        loop_probe.cut(FLAT, subckt, net, outputs, "t")


def test_cut_refuses_a_net_with_sinks_alone():
    text = ".subckt cell OUTP OUTN VSS\nX3 outp cmc VSS VSS sg13_hv_nmos\nX4 outn cmc VSS VSS sg13_hv_nmos\n.ends\n"
    with pytest.raises(RunError, match="nothing drives"):
        loop_probe.cut(text, "cell", "cmc", ("outp", "outn"), "t")


def test_cut_refuses_a_cut_net():
    text, _ = loop_probe.cut(FLAT, "cell", "cmc", ("outp", "outn"), "t")
    with pytest.raises(RunError, match="already"):
        loop_probe.cut(text, "cell", "cmc", ("outp", "outn"), "t")


def test_cut_refuses_a_cell_without_ends():
    with pytest.raises(RunError, match="no .ends"):
        loop_probe.cut(FLAT.replace(".ends cell", ""), "cell", "cmc", ("outp", "outn"), "t")


# ----------------------------------------------------------------------------
# Probe in a loop
# ----------------------------------------------------------------------------

def test_probe_in_a_known_loop(tmp_path):
    # 1000 / ((1 + s 1us)(1 + s 10ns)): 18.15 deg at 49.09 MHz by hand
    with open(os.path.join(CASES, "cmc_loop_known.sp")) as handle:
        text, moved = loop_probe.cut(handle.read(), "loop", "cmc", ("outp", "outn"), "t")
    assert moved == 2
    (tmp_path / "loop.sp").write_text(text)
    subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    voltage_run = measure.read_table(str(tmp_path / "loop_v.txt"))
    current_run = measure.read_table(str(tmp_path / "loop_i.txt"))
    loop = measure.tian_loop_gain(voltage_run["x"], voltage_run["probe"], current_run["x"], current_run["probe"])
    margin, unity = measure.phase_margin(np.real(voltage_run["frequency"]), loop)
    assert abs(loop[0]) == pytest.approx(1000, rel=0.01)
    assert margin == pytest.approx(18.15, abs=0.5)
    assert unity == pytest.approx(49.09e6, rel=0.02)


# ----------------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------------

def write_loop(folder, node, frequency, loop):
    """Tian tables of a loop cut at a gate: no probe current, v(x) = A / (A - 1) with A = -T."""
    gain = -loop
    voltage = gain / (gain - 1)
    for run, x in (("v", voltage), ("i", np.ones_like(voltage))):
        with open(folder / f"cmfb_{node}_{run}.txt", "w") as handle:
            handle.write("frequency x x probe probe\n")
            for f, value in zip(frequency, x):
                handle.write(f"{f:.10e} {value.real:.10e} {value.imag:.10e} 0 0\n")


def two_pole(frequency, second_pole_hz):
    s = 2j * np.pi * frequency
    return 1000 / ((1 + s * 1e-6) * (1 + s / (2 * np.pi * second_pole_hz)))


@pytest.mark.parametrize("order", [("n1", "bp", "lp"), ("lp", "bp", "n1")])
def test_cmfb_figures_keep_each_loop_apart(tmp_path, order):
    # second poles at 16, 160 and 1600 MHz: about 18, 52 and 83 deg
    frequency = np.logspace(3, 9.3, 253)
    poles = dict(zip(order, (16e6, 160e6, 1600e6)))
    for node, pole in poles.items():
        write_loop(tmp_path, node, frequency, two_pole(frequency, pole))
    figures = measure.cmfb_figures(str(tmp_path))
    for node, pole in poles.items():
        expected, unity = measure.phase_margin(frequency, two_pole(frequency, pole))
        assert figures[f"pm_{node}_deg"] == pytest.approx(expected, abs=0.01)
        assert figures[f"ugf_{node}_mhz"] == pytest.approx(unity / 1e6, rel=1e-6)
        assert figures[f"dc_gain_{node}_db"] == pytest.approx(60, abs=0.01)
    assert figures[f"pm_{order[0]}_deg"] < 25 < figures[f"pm_{order[1]}_deg"] < 60 < figures[f"pm_{order[2]}_deg"]


def write_loops(folder):
    frequency = np.logspace(3, 9, 241)
    for node in ("n1", "bp", "lp"):
        write_loop(folder, node, frequency, two_pole(frequency, 160e6))
    return frequency


def test_cmfb_figures_refuse_a_missing_run(tmp_path):
    write_loops(tmp_path)
    os.remove(tmp_path / "cmfb_bp_i.txt")
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.cmfb_figures(str(tmp_path))


def test_cmfb_figures_refuse_runs_on_different_frequencies(tmp_path):
    frequency = write_loops(tmp_path)
    write_loop(tmp_path, "scratch", frequency * 1.01, two_pole(frequency, 160e6))
    os.replace(tmp_path / "cmfb_scratch_i.txt", tmp_path / "cmfb_lp_i.txt")
    with pytest.raises(measure.MeasureError, match="different frequencies"):
        measure.cmfb_figures(str(tmp_path))


def test_cmfb_figures_refuse_a_garbled_table(tmp_path):
    write_loops(tmp_path)
    (tmp_path / "cmfb_n1_v.txt").write_text("frequency x x probe probe\n1e3 0.5 zero 0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.cmfb_figures(str(tmp_path))
