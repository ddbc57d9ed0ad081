# ============================================================================
# test_results_table.py    Known answers for the table of results
# ============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import results_table  # noqa: E402

UPPER = {"name": "noise", "figure": "noise.vn", "max": 35}
LOWER = {"name": "stopband", "figure": "func.stop_db", "min": 24}
WINDOW = {"name": "cutoff", "figure": "trim.cutoff_mhz", "min": 9.4, "max": 10.6}


def write_log(run, bench, where, text):
    folder = run / "spec" / bench / where
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


# ----------------------------------------------------------------------------
# Worst of several values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[30.5, 35.3], [35.3, 30.5]])
def test_worst_of_an_upper_bound(values):
    assert results_table.worst(UPPER, values) == 35.3


@pytest.mark.parametrize("values", [[26.6, 34.4], [34.4, 26.6]])
def test_worst_of_a_lower_bound(values):
    assert results_table.worst(LOWER, values) == 26.6


@pytest.mark.parametrize("values", [[9.5, 10.7], [10.7, 9.5], [9.3, 10.0], [10.0, 9.3]])
def test_worst_of_a_window(values):
    expected = 10.7 if 10.7 in values else 9.3
    assert results_table.worst(WINDOW, values) == expected


# ----------------------------------------------------------------------------
# Logs of a run
# ----------------------------------------------------------------------------

def test_values_by_corner_and_sample(tmp_path):
    write_log(tmp_path, "noise", "typical", "vn = 30.4\n")
    write_log(tmp_path, "noise", "slow_hot", "other = 1\nvn = 35.3\n")
    values = results_table.read_values(str(tmp_path), [UPPER])
    assert values == {"noise": {"typical": [30.4], "slow_hot": [35.3]}}
    text = results_table.table([UPPER], values, "run", "schematic")
    assert "| noise | <= 35 | 30.4 |  | 35.3 |  | missed | schematic |" in text


def test_two_figures_on_one_line(tmp_path):
    write_log(tmp_path, "noise", "typical", "amp = 405.5 vn = 31.1 f = \n")
    write_log(tmp_path, "noise", "fast_hot", "xvn = 99 vn = 29.5\n")
    values = results_table.read_values(str(tmp_path), [UPPER])
    assert values == {"noise": {"typical": [31.1], "fast_hot": [29.5]}}


def test_empty_figure_fails(tmp_path):
    write_log(tmp_path, "noise", "typical", "amp = 405.5 vn = \n")
    with pytest.raises(SystemExit):
        results_table.read_values(str(tmp_path), [UPPER])


def test_garbled_figure_fails(tmp_path):
    write_log(tmp_path, "noise", "typical", "vn = thirty\n")
    with pytest.raises(SystemExit):
        results_table.read_values(str(tmp_path), [UPPER])


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        results_table.read_values(str(tmp_path / "none"), [UPPER])


def test_netlist_names_the_drawn_cells():
    config = {"cell": [{"name": "biquad", "layout": "build/gds/biquad.gds"}, {"name": "bias"}]}
    assert results_table.netlist_text(config) == "schematic, biquad extracted"
    assert results_table.netlist_text({}) == "schematic"


# ----------------------------------------------------------------------------
# Corners that a row does not name
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("typical", "fast_hot"), ("fast_hot", "typical")])
def test_a_corner_outside_the_row_is_not_judged(tmp_path, order):
    row = dict(LOWER, corners=["typical"])
    figures = {"typical": "stop_db = 25.7\n", "fast_hot": "stop_db = 23.9\n"}
    for corner in order:
        write_log(tmp_path, "func", corner, figures[corner])
    values = results_table.read_values(str(tmp_path), [row])
    text = results_table.table([row], values, "run", "schematic")
    assert "| stopband | >= 24 | 25.7 |  |  | (23.9) | met | schematic |" in text


def test_a_miss_at_a_named_corner_is_still_missed(tmp_path):
    row = dict(LOWER, corners=["typical"])
    write_log(tmp_path, "func", "typical", "stop_db = 23.9\n")
    write_log(tmp_path, "func", "fast_hot", "stop_db = 25.7\n")
    values = results_table.read_values(str(tmp_path), [row])
    text = results_table.table([row], values, "run", "schematic")
    assert "| stopband | >= 24 | 23.9 |  |  | (25.7) | missed | schematic |" in text
