# ============================================================================
# test_halves.py    Known answers for the P and N wiring comparison
# ============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import halves  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def write_netlist(path, capacitors):
    lines = ["* biquad, extracted by Magic", ".subckt biquad VDDA VSS"]
    lines += [f"Cw{k} {a} {b} {value}" for k, (a, b, value) in enumerate(capacitors)]
    path.write_text("\n".join(lines + [".ends biquad", ""]))
    return str(path)


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_known_totals():
    nets = halves.totals(os.path.join(CASES, "halves_known.spice"))
    assert nets["xg2_xap_gc"] == pytest.approx(105e-15)
    assert nets["xg2_xan_gc"] == pytest.approx(115e-15)
    assert nets["xg2_prea"] == pytest.approx(6.5e-15)
    assert "VDDA" not in nets


def test_known_table():
    rows = halves.table(halves.totals(os.path.join(CASES, "halves_known.spice")))
    assert [row[:2] for row in rows] == [("LPP", "LPN"), ("xg2_xap_gc", "xg2_xan_gc")]
    p, n, cp, cn, difference, percent = rows[1]
    assert (cp, cn, difference) == pytest.approx((105.0, 115.0, 10.0))
    assert percent == pytest.approx(100 * 10 / 110)
    assert rows[0][4] == pytest.approx(17.5)


def test_only_one_letter_differs():
    names = {"VSS", "PREN", "xg2_prea", "xg2_enab", "xg2_xap_gn", "xg2_xan_gn", "xg2_xbp_gn"}
    assert halves.pairs(names) == [("xg2_xap_gn", "xg2_xan_gn")]


# ----------------------------------------------------------------------------
# Worst first
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(30e-15, 1e-15), (1e-15, 30e-15)])
def test_worst_first_in_either_order(tmp_path, order):
    path = write_netlist(tmp_path / "biquad.spice", [
        ("N1P", "VSS", order[0]), ("N1N", "VSS", order[1]),
        ("LPP", "VSS", 1.0e-12), ("LPN", "VSS", 1.02e-12),
        ("xg3_sap", "VSS", 99e-15), ("xg3_san", "VSS", 100e-15)])
    rows = halves.table(halves.totals(path))
    assert [row[0] for row in rows] == ["N1P", "LPP", "xg3_sap"]
    assert abs(rows[0][4]) == pytest.approx(29.0)
    assert rows[0][4] * (order[1] - order[0]) > 0


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(halves.HalvesError):
        halves.totals(str(tmp_path / "absent.spice"))
    assert halves.main([str(tmp_path / "absent.spice")]) == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_netlist_fails():
    with pytest.raises(halves.HalvesError, match=":4:"):
        halves.totals(os.path.join(CASES, "halves_garbled.spice"))
    assert halves.main([os.path.join(CASES, "halves_garbled.spice")]) == 1


@pytest.mark.parametrize("line", ["Cw0 LPP VSS 1.0e-12x", "Cw0 LPP VSS nonsense", "Q1 LPP VSS VSS npn", "garbage"])
def test_unreadable_line_fails(tmp_path, line):
    path = tmp_path / "biquad.spice"
    path.write_text(f"* extracted\nCw9 LPN VSS 1e-15\n{line}\n")
    with pytest.raises(halves.HalvesError):
        halves.totals(str(path))


def test_printed_table(capsys):
    assert halves.main([os.path.join(CASES, "halves_known.spice")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["LPP", "LPN", "1002.5", "1020.0", "17.5", "1.7"]
