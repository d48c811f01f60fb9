import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings  # noqa: E402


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


def test_limits_come_from_the_rows():
    for name, text, low, high in [("ron_max", "at most 150", float("-inf"), 150), ("bbm_gap", "at least 20", 20, float("inf")),
                                  ("bbm_close_window", "30 to 60", 30, 60)]:
        limit = crossings.row_limit(name)
        print(f"{name}: {limit.text}")
        assert (limit.text, limit.low, limit.high) == (text, low, high)
    assert crossings.row_limit("thd").holds([-67.4]) and not crossings.row_limit("thd").holds([-59.9])


def test_unknown_row_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.row_limit("no_such_row")
