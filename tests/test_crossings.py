import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402


def trips_text(values, name="fs"):
    return "comparator," + ",".join(f"code{k}" for k in range(32)) + "\n" + name + "," + ",".join(map(str, values)) + "\n"


# FIGURES OF A LOG
def test_figures_are_read_by_name():
    text = "Circuit: x\ndecision_ns_1mv = 0.61989\nt1                  =  2.39e-08 at= 1\nwrong code at period 3: 5, expected 6\nlosing_rail_max_v = 1.07e-2\n"
    assert crossings.parse_figures(text) == {"decision_ns_1mv": 0.61989, "losing_rail_max_v": 0.0107}


@pytest.mark.parametrize("text", ["wrong_codes = none\n", "idd_ua = 3.1\nidd_ua = 3.2\n"])
def test_garbled_or_repeated_figure_fails(text):
    with pytest.raises(crossings.RunError):
        crossings.parse_figures(text)


# LIMITS
def test_max_and_min_rows_are_not_swapped():
    assert crossings.judge(0.79, None, 0.8, 1.2)
    assert not crossings.judge(0.81, None, 0.8, 1.2)
    assert crossings.judge(40.5, 40, None, 1.2)
    assert not crossings.judge(39.5, 40, None, 1.2)
    assert not crossings.judge(-45.0, 40, None, 1.2)


def test_failed_measure_and_nan_miss_a_min_row():
    assert not crossings.judge(1e9, 0, None, 1.2)
    assert not crossings.judge(math.nan, 0, None, 1.2)


def test_supply_limit_follows_the_crossing():
    low, high, _ = crossings.ROWS["cmp_decision"]["losing_rail_max_v"]
    assert crossings.judge(0.6, low, high, 1.32)
    assert not crossings.judge(0.6, low, high, 1.08)


# TRIM FIGURES OF ONE COMPARATOR
def test_straight_trim_line_gives_exact_figures():
    found = crossings.trim_figures(trips_text([-62.0 + 4.0 * k for k in range(32)]))
    assert found["low_mv"] == pytest.approx(-62.0)
    assert found["high_mv"] == pytest.approx(62.0)
    assert found["step_max_mv"] == pytest.approx(4.0)
    assert found["reversals"] == 0


def test_falling_trim_line_counts_reversals_and_keeps_its_ends():
    found = crossings.trim_figures(trips_text([62.0 - 4.6 * k for k in range(32)]))
    assert found["reversals"] == 31
    assert found["step_max_mv"] == pytest.approx(4.6)
    assert found["low_mv"] == pytest.approx(62.0 - 4.6 * 31)


@pytest.mark.parametrize("text", [
    "",
    trips_text([0.0] * 32).split("\n", 1)[1],
    trips_text([0.0] * 32, name="cs"),
    trips_text([0.0] * 31),
    trips_text(["x"] + [0.0] * 31),
])
def test_missing_or_garbled_trip_table_fails(text):
    with pytest.raises(crossings.RunError):
        crossings.trim_figures(text)


# RUN FOLDERS
def run_folder(root, deck, log, code=0):
    folder = root / "ss_hot" / deck
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    (folder / "status").write_text(f"exit {code}\nwall_s 1\n")


def test_stopped_run_misses_every_row(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    run_folder(tmp_path, "pdcurrent", "doAnalyses: TRAN:  Timestep too small\nidd_ua = 3.0\n")
    stopped, lines = crossings.results("ss_hot", "pdcurrent")
    assert "Timestep too small" in stopped
    assert [(name, verdict) for name, _, _, verdict, _ in lines] == [("idd_ua", "miss")]


def test_missing_row_figure_is_a_miss(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    run_folder(tmp_path, "enc_check", "codes_checked = 70\nwrong_codes = 0\n")
    stopped, lines = crossings.results("ss_hot", "enc_check")
    verdicts = {name: (value, verdict) for name, value, _, verdict, _ in lines}
    assert stopped == ""
    assert verdicts["wrong_codes"] == (0.0, "pass")
    assert verdicts["codes_checked"] == (70.0, "miss")
    assert verdicts["hold_margin_ps"] == (None, "miss")


def test_run_not_made_or_failed_is_a_miss(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    assert crossings.results("ss_hot", "trimpath")[0] == "not run"
    run_folder(tmp_path, "trimpath", "gate_reversals = 0\n", code=1)
    assert crossings.results("ss_hot", "trimpath")[0] == "exit 1"
