import sys
from pathlib import Path

import pytest

import logic
from logic import LogicError

GOOD = """velsel_decode_tb: WIDTH = 3, 8 channels
checks = 144
failures = 0
benches/logic/velsel_decode_tb.sv:65: $finish called at 1440000 (1ps)
"""


# Counts

def test_reads_good_log():
    assert logic.read_counts(GOOD, ["checks", "failures"]) == {"checks": 144, "failures": 0}


def test_reads_failures():
    log = GOOD.replace("failures = 0", "FAIL change 1 to 4, en 1: select = 00000010, expected 00010000\nfailures = 7")
    assert logic.read_counts(log, ["failures"])["failures"] == 7


def test_rejects_missing_line():
    log = GOOD.replace("failures = 0\n", "")
    with pytest.raises(LogicError, match="not printed: failures"):
        logic.read_counts(log, ["checks", "failures"])


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures = 2.5",
                                  "failures=0", "failures = 0 of 144"])
def test_rejects_garbled_line(line):
    log = GOOD.replace("failures = 0", line)
    with pytest.raises(LogicError, match="not a count"):
        logic.read_counts(log, ["checks", "failures"])


def test_rejects_repeated_line():
    with pytest.raises(LogicError, match="twice"):
        logic.read_counts(GOOD + "failures = 0\n", ["failures"])


def test_ignores_other_names():
    log = GOOD + "failures_seen = 3\n"
    assert logic.read_counts(log, ["failures"])["failures"] == 0


# Run errors

def test_finds_run_errors():
    log = GOOD + "ERROR: velsel_decode_tb.sv:30: assertion failed\n"
    assert logic.run_errors(log) == ["ERROR: velsel_decode_tb.sv:30: assertion failed"]
    assert logic.run_errors(GOOD) == []


def test_check_count():
    assert logic.decode_checks(3) == 144
    assert logic.decode_checks(4) == 544


def test_reset_sample_count():
    assert logic.reset_samples(3) == 225
    assert logic.reset_samples(4) == 449


# Width option

class FakeIcarus:
    """Stands in for iverilog and vvp: records each bench's options and prints counts for its width."""

    def __init__(self, failures=0, reset_width=None):
        self.runs = []
        self.failures = failures
        self.reset_width = reset_width

    def __call__(self, folder, name, options):
        self.runs.append((name, options))
        width = int(next(option.rsplit("=", 1)[1] for option in options if ".WIDTH=" in option))
        if name == "reset":
            samples = logic.reset_samples(self.reset_width or width)
            return f"samples = {samples}\nunknown_outputs = 0\n"
        return f"checks = {logic.decode_checks(width)}\nfailures = {self.failures}\n"


def run_main(monkeypatch, tmp_path, capsys, argv, icarus):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "compile_and_run", icarus)
    logic.main(argv)
    return capsys.readouterr().out


def test_default_runs_both_widths_and_reset_at_3(monkeypatch, tmp_path, capsys):
    icarus = FakeIcarus()
    out = run_main(monkeypatch, tmp_path, capsys, [], icarus)
    assert [name for name, _ in icarus.runs] == ["decode_w3", "decode_w4", "reset"]
    assert "-P" in icarus.runs[2][1] and "velsel_decode_reset_tb.WIDTH=3" in icarus.runs[2][1]
    assert "failures = 0" in out and "unknown_outputs = 0" in out


def test_width_4_runs_one_width_and_reset_at_4(monkeypatch, tmp_path, capsys):
    icarus = FakeIcarus()
    out = run_main(monkeypatch, tmp_path, capsys, ["--width", "4"], icarus)
    assert [name for name, _ in icarus.runs] == ["decode_w4", "reset"]
    assert "velsel_decode_tb.WIDTH=4" in icarus.runs[0][1]
    assert "velsel_decode_reset_tb.WIDTH=4" in icarus.runs[1][1]
    assert "reset: WIDTH 4, 449 samples" in out


def test_width_4_sums_failures(monkeypatch, tmp_path, capsys):
    out = run_main(monkeypatch, tmp_path, capsys, ["--width", "4"], FakeIcarus(failures=5))
    assert "failures = 5" in out.splitlines()


def test_reset_left_at_3_fails_at_width_4(monkeypatch, tmp_path, capsys):
    with pytest.raises(LogicError, match="225 samples, not 449"):
        run_main(monkeypatch, tmp_path, capsys, ["--width", "4"], FakeIcarus(reset_width=3))


@pytest.mark.parametrize("argv", [["--width", "5"], ["--width", "four"], ["--width"]])
def test_rejects_other_widths(monkeypatch, tmp_path, capsys, argv):
    with pytest.raises(SystemExit):
        run_main(monkeypatch, tmp_path, capsys, argv, FakeIcarus())


# Flow reports

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import velsel_flow  # noqa: E402
from velsel_flow import FlowError  # noqa: E402

SLACK = "".join(f"slack select[{channel}] {7 + channel / 100:.6f} {0.9 - channel / 100:.6f}\n" for channel in range(8))

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M1.b</name><description>Min. Metal1 space or notch = 0.18</description></category>
  <category><name>M1.j/k</name><description>Global Metal1 density [%] = 35.0 .. 60.0</description></category>
 </categories>
 <items>
  {items}
 </items>
</report-database>
"""


def item(rule):
    return f"<item><category>'{rule}'</category><values><value>box: (0,0;1,1)</value></values></item>"


def test_reads_worst_slack():
    assert velsel_flow.read_slack(SLACK, "slow") == (pytest.approx(7.0), pytest.approx(0.83))


def test_rejects_unconstrained_output():
    with pytest.raises(FlowError, match="unconstrained"):
        velsel_flow.read_slack(SLACK.replace("7.030000", "1e+30"), "slow")


def test_rejects_missing_output():
    with pytest.raises(FlowError, match="7 outputs"):
        velsel_flow.read_slack(SLACK.replace("slack select[3]", "note select[3]"), "fast")


def test_reads_sixteen_outputs():
    slack16 = "".join(f"slack select[{channel}] {6 + channel / 100:.6f} {0.9 - channel / 100:.6f}\n" for channel in range(16))
    assert velsel_flow.read_slack(slack16, "slow", 16) == (pytest.approx(6.0), pytest.approx(0.75))
    reversed16 = "".join(reversed(slack16.splitlines(keepends=True)))
    assert velsel_flow.read_slack(reversed16, "fast", 16) == (pytest.approx(6.0), pytest.approx(0.75))


def test_rejects_eight_outputs_at_width_4():
    with pytest.raises(FlowError, match="8 outputs timed at slow, not 16"):
        velsel_flow.read_slack(SLACK, "slow", 16)


def test_width_reaches_the_flow_only_when_asked(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", "/flow")
    velsel = velsel_flow.make_command(tmp_path, 3, "synth")
    assert not any(word.startswith("VELSEL_WIDTH") for word in velsel)
    assert velsel[-1] == "synth"
    wide = velsel_flow.make_command(tmp_path, 4, "synth")
    assert "VELSEL_WIDTH=4" in wide and wide[-1] == "synth"


def test_rejects_garbled_slack():
    with pytest.raises(FlowError, match="unreadable"):
        velsel_flow.read_slack(SLACK.replace("7.020000", "INF?"), "fast")


def test_sets_density_rules_apart(tmp_path):
    (tmp_path / "6_drc.lyrdb").write_text(LYRDB.format(items=item("M1.b") + item("M1.j/k") + item("M1.b")))
    (tmp_path / "6_drc_count.rpt").write_text("3\n")
    assert velsel_flow.layout_violations(tmp_path) == ({"M1.b": 2}, {"M1.j/k": 1})


def test_rejects_disagreeing_drc_count(tmp_path):
    (tmp_path / "6_drc.lyrdb").write_text(LYRDB.format(items=item("M1.b")))
    (tmp_path / "6_drc_count.rpt").write_text("2\n")
    with pytest.raises(FlowError, match="6_drc_count.rpt"):
        velsel_flow.layout_violations(tmp_path)


def test_rejects_missing_route_report(tmp_path):
    (tmp_path / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(FlowError, match="missing"):
        velsel_flow.routing_violations(tmp_path, tmp_path)


def test_rejects_missing_route_metric(tmp_path):
    (tmp_path / "5_route_drc.rpt").write_text("")
    (tmp_path / "5_2_route.json").write_text("{}")
    with pytest.raises(FlowError, match="not a count"):
        velsel_flow.routing_violations(tmp_path, tmp_path)
