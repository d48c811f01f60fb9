import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import xtalk16d_record  # noqa: E402
from records import MeasureError  # noqa: E402

LOG = """running xtalk.sp
worst_selected = 1.500000e+01
worst_aggressor = 1.400000e+01
xtalk_diff_db = {diff}
xtalk_p_db = -7.51e+01
xtalk_n_db = -7.52e+01
"""


def fake_run(folder, logs):
    """A run folder as the record tool leaves it, with one command.log a corner."""
    (folder / "xtalk").mkdir(parents=True)
    (folder / "xtalk" / "sim.out").write_text("commit 0123456789ab: signoff sim signoff/velsel16d.toml xtalk\n")
    for corner, text in logs.items():
        place = folder / "xtalk" / "spec" / "xtalk" / corner
        place.mkdir(parents=True)
        (place / "command.log").write_text(text)


def test_figures_of_one_corner(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG.format(diff="-7.5e+01"))
    found, reason = xtalk16d_record.read_figures(path)
    assert reason == ""
    assert found["xtalk_diff_db"] == -75
    assert found["worst_selected"] == 15 and found["worst_aggressor"] == 14


def test_figures_of_a_failed_or_missing_corner(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("running xtalk.sp\ndeck: ngspice failed on xtalk.sp\n")
    assert xtalk16d_record.read_figures(path)[0] is None
    assert "xtalk_diff_db" in xtalk16d_record.read_figures(path)[1]
    assert xtalk16d_record.read_figures(tmp_path / "absent.log")[0] is None


def test_pair_names_must_be_pairs():
    assert xtalk16d_record.pair_name(15.0) == "15"
    for value in (16.0, -1.0, 2.5):
        with pytest.raises(MeasureError):
            xtalk16d_record.pair_name(value)


def test_record_judges_each_corner(tmp_path):
    logs = {corner: LOG.format(diff="-7.5e+01") for corner in xtalk16d_record.CORNERS}
    logs["ss_cold"] = LOG.format(diff="-5.5e+01")
    fake_run(tmp_path, logs)
    record = tmp_path / "record.rst"
    code = xtalk16d_record.main(["--out", str(tmp_path), "--record", str(record), "--reuse", "--command", "make xtalk16d"])
    text = record.read_text()
    assert code == 0
    assert text.startswith(".. Made by ``make xtalk16d`` at commit 0123456789ab")
    assert text.count("     - met") == 4
    assert "-55.00" in text and text.count("     - missed") == 1


def test_record_fails_when_a_corner_could_not_run(tmp_path):
    logs = {corner: LOG.format(diff="-7.5e+01") for corner in xtalk16d_record.CORNERS if corner != "ff_hot"}
    fake_run(tmp_path, logs)
    record = tmp_path / "record.rst"
    assert xtalk16d_record.main(["--out", str(tmp_path), "--record", str(record), "--reuse"]) == 1
    assert "could not run" in record.read_text()
