import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings  # noqa: E402
import records  # noqa: E402

TG = next(case for case in crossings.CASES if case.bench == "tg" and case.corner == "ff_hot")
DRV = next(case for case in crossings.CASES if case.bench == "drv")


def test_summary_of_one_run_and_of_samples():
    figures = crossings.parse_summary("t_close_ns=38.786, glitch_v=8.8185e-05, iq_ua=none")
    assert figures["t_close_ns"].numbers == [38.786]
    assert figures["glitch_v"].numbers == [8.8185e-05]
    assert figures["iq_ua"].numbers == []
    figures = crossings.parse_summary("t_close_ns=37.375..39.915(sigma 0.658)")
    assert figures["t_close_ns"].numbers == [37.375, 39.915]
    assert figures["t_close_ns"].sigma == "0.658"


def test_summary_of_a_failed_run_is_none():
    assert crossings.parse_summary("1 of 20 runs failed: timestep too small") is None


def test_groups_of_a_sampled_run():
    output = ("drv ff_hot: t_open_ns=2.1, t_close_ns=3.4, skew_ns=0.2\n"
              "drv ff_hot mismatch: t_open_ns=2.0..2.3(sigma 0.05), t_close_ns=3.4, skew_ns=0.1..0.3(sigma 0.04)\n"
              "tg ff_hot: ron_max_ohm=20\n")
    groups = crossings.read_groups(DRV, output)
    print(f"groups: {[group.label for group in groups]}")
    assert [group.mismatch for group in groups] == [False, True]
    assert groups[1].figures["t_close_ns"].sigma == "0"
    assert crossings.case_fault(DRV, 1, output, groups) == ""
    assert "printed no figures" in crossings.case_fault(DRV, 0, "nothing\n", [])
    assert "exited with 2" in crossings.case_fault(DRV, 2, "error: no bench\n", groups)


def test_limits_come_from_the_rows():
    for name, text, low, high in [("ron_max", "at most 150", float("-inf"), 150), ("bbm_gap", "at least 20", 20, float("inf")),
                                  ("bbm_close_window", "30 to 60", 30, 60)]:
        limit = records.row_limit(name)
        print(f"{name}: {limit.text}")
        assert (limit.text, limit.low, limit.high) == (text, low, high)
    assert records.row_limit("thd").holds([-67.4]) and not records.row_limit("thd").holds([-59.9])


def test_unknown_row_fails():
    with pytest.raises(records.MeasureError):
        records.row_limit("no_such_row")


def test_judge_marks_misses_and_missing_figures():
    summary = ("ron_max_ohm=160, ron_flat_ohm=9.5, ron_mid_ohm=15, ron_end_ohm=14, hd2_slope_ohm_per_v=2, "
               "c_off_ff=200, c_drain_ff=150, thd_dbc=-70, hd2_dbc=-71, hd3_dbc=none")
    rows, missed = crossings.judge(TG, crossings.Group("tg ff_hot", False, crossings.parse_summary(summary)))
    results = {row[0]: row[-1] for row in rows}
    print(f"results: {results}")
    assert results["ron_max_ohm"] == "missed" and results["ron_flat_ohm"] == "met" and results["thd_dbc"] == "met"
    assert results["c_off_ff"] == "recorded" and results["hd3_dbc"] == "failed"
    assert missed == ["ron_max_ohm", "hd3_dbc"]


def test_opening_must_come_before_closing_in_either_order():
    for opening, closing, expected in [(2.0, 3.0, "met"), (3.0, 2.0, "missed"), (2.0, 6.0, "met"), (6.0, 2.0, "missed")]:
        figures = crossings.parse_summary(f"t_open_ns={opening}, t_close_ns={closing}, skew_ns=0.1")
        rows, _ = crossings.judge(DRV, crossings.Group("drv ff_hot", False, figures))
        results = {row[0]: row[-1] for row in rows}
        print(f"open {opening}, close {closing}: {results}")
        assert results["t_open_ns"] == expected
        assert results["t_close_ns"] == ("met" if closing <= 5 else "missed")


def test_record_lists_every_case_and_its_misses(tmp_path):
    figures = crossings.parse_summary("t_open_ns=3.0, t_close_ns=2.0, skew_ns=0.1")
    result = crossings.Result(DRV, ["signoff", "sim", "x"], [crossings.Group("drv ff_hot", False, figures)], "")
    broken = crossings.Result(TG, ["signoff", "sim", "y"], [], "signoff sim printed no figures for this bench")
    missed = crossings.record(tmp_path / "crossings.rst", "make crossings", "abc123", [result, broken])
    text = (tmp_path / "crossings.rst").read_text()
    print(text.splitlines()[0])
    assert text.splitlines()[0].startswith(".. Made by ``make crossings`` at commit abc123;")
    assert missed == [["Fast, hot, low supply", "drv (gate driver)", "ff_hot, nominal", "t_open_ns"],
                      ["Fast, hot, low supply", "tg (switch)", "ff_hot", "could not run"]]
    assert broken.problems() and not result.problems()


def test_dry_run_names_every_case(capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["crossings.py", "--dry-run", "--out", "build/crossings", "--record", "doc/crossings.rst"])
    assert crossings.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(crossings.CASES)
    assert any("lsen --corner ss_cold --at vdd=3.465" in line for line in lines)
    assert any("leak --corner ff_hot --at vdd=3.135 --at vdd12=1.08 --at temp=125" in line for line in lines)
