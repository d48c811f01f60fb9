import math

import numpy as np
import pytest

import measure
from measure import MeasureError


def uneven_time(end, points, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps) * end))


def write_rows(path, columns):
    np.savetxt(path, np.column_stack(columns))
    return path


# Differential distortion

def antiphase(hd2_p, hd2_n, hd3, end=51e-6, points=6000):
    time = uneven_time(end, points)
    phase = 2 * np.pi * 20e3 * time
    positive = 1.65 + np.cos(phase) + hd2_p * np.cos(2 * phase) + hd3 * np.sin(3 * phase)
    negative = 1.65 - np.cos(phase) + hd2_n * np.cos(2 * phase) - hd3 * np.sin(3 * phase)
    return time, positive, negative


def test_differential_thd_cancels_matched_hd2():
    time, positive, negative = antiphase(1e-3, 1e-3, 1e-5)
    difference, thd_p, thd_n = measure.differential_thd(time, positive, negative, 20e3, periods=1)
    assert difference == pytest.approx(20 * math.log10(1e-5), abs=0.1)
    assert thd_p == pytest.approx(20 * math.log10(math.hypot(1e-3, 1e-5)), abs=0.05)
    assert thd_n == pytest.approx(thd_p, abs=0.05)


def test_differential_thd_keeps_unmatched_hd2():
    time, positive, negative = antiphase(1e-3, 0.5e-3, 0.0)
    difference, _, thd_n = measure.differential_thd(time, positive, negative, 20e3, periods=1)
    assert difference == pytest.approx(20 * math.log10(0.5e-3 / 2), abs=0.1)
    assert thd_n == pytest.approx(20 * math.log10(0.5e-3), abs=0.05)


def test_differential_thd_keeps_the_sides_apart():
    time, positive, negative = antiphase(2e-3, 1e-4, 0.0)
    forward = measure.differential_thd(time, positive, negative, 20e3, periods=1)
    backward = measure.differential_thd(time, negative, positive, 20e3, periods=1)
    assert forward[1] == pytest.approx(20 * math.log10(2e-3), abs=0.05)
    assert forward[2] == pytest.approx(20 * math.log10(1e-4), abs=0.05)
    assert backward[1:] == pytest.approx(forward[2:0:-1], abs=1e-6)


def test_differential_thd_needs_a_whole_period():
    time, positive, negative = antiphase(1e-3, 1e-3, 1e-5, end=40e-6)
    with pytest.raises(MeasureError):
        measure.differential_thd(time, positive, negative, 20e3, periods=1)


def test_thd_diff_command_prints_each_figure(tmp_path, capsys):
    time, positive, negative = antiphase(1e-3, 1e-3, 2e-5)
    path = write_rows(tmp_path / "thd.dat", [time, positive, negative])
    assert measure.main(["thd-diff", str(path), "--periods", "1"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["thd_diff_dbc"]) == pytest.approx(20 * math.log10(2e-5), abs=0.1)
    assert float(figures["hd3_diff_dbc"]) == pytest.approx(20 * math.log10(2e-5), abs=0.1)
    assert float(figures["hd2_diff_dbc"]) < -150
    assert float(figures["thd_p_dbc"]) == pytest.approx(-60, abs=0.05)
    assert float(figures["thd_n_dbc"]) == pytest.approx(-60, abs=0.05)


def test_thd_diff_command_refuses_sides_in_phase(tmp_path):
    time, positive, _ = antiphase(1e-3, 1e-3, 0.0)
    path = write_rows(tmp_path / "thd.dat", [time, positive, positive - 0.01 * np.cos(2 * np.pi * 20e3 * time)])
    assert measure.main(["thd-diff", str(path), "--periods", "1"]) == 1


def test_thd_diff_command_refuses_a_stuck_side(tmp_path):
    time, positive, _ = antiphase(1e-3, 1e-3, 0.0)
    path = write_rows(tmp_path / "thd.dat", [time, positive, np.full_like(time, 1.65)])
    assert measure.main(["thd-diff", str(path), "--periods", "1"]) == 1


def test_thd_diff_command_fails_on_a_missing_or_short_record(tmp_path):
    assert measure.main(["thd-diff", str(tmp_path / "absent.dat"), "--periods", "1"]) == 1
    time, positive, _ = antiphase(1e-3, 1e-3, 0.0)
    path = write_rows(tmp_path / "two.dat", [time, positive])
    assert measure.main(["thd-diff", str(path), "--periods", "1"]) == 1


# On-resistance of pairs

def swept_pin(source, resistance, load=10e3, source_ohm=1e3):
    """Pin voltage of a switch of resistance(pin) fed through source_ohm into load."""
    pin = source * load / (load + source_ohm)
    for _ in range(60):
        pin = source * (load + resistance(pin)) / (load + source_ohm + resistance(pin))
    return pin


def bowl(height, extra=0.0):
    return lambda pin: 60 + height * (pin - 1.65) ** 2 + extra * pin


def ron_record(path, curves, pairs=16):
    """A record in the layout of ron.sp; curves[side][code] is Ron against the pin voltage."""
    source = np.arange(0.15, 3.5001, 0.025)
    rows = []
    for code in range(pairs):
        pins = {side: swept_pin(source, curves[side][code]) for side in ("p", "n")}
        outs = {side: pins[side] - (source - pins[side]) / 1e3 * curves[side][code](pins[side]) for side in ("p", "n")}
        columns = [source, np.full_like(source, code), source]
        columns += [pins["p"] if k == code else source for k in range(pairs)]
        columns += [pins["n"] if k == code else source for k in range(pairs)]
        columns += [outs["p"], outs["n"]]
        rows.append(np.column_stack(columns))
    np.savetxt(path, np.vstack(rows))
    return path


def run_ron(path, capsys, *options):
    code = measure.main(["ron-pairs", str(path), *options])
    return code, dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_ron_window_of_a_known_curve():
    source = np.arange(0.15, 3.5001, 0.025)
    pin = swept_pin(source, bowl(8))
    current = (source - pin) / 1e3
    voltages, values = measure.ron_window(source, pin, pin - current * bowl(8)(pin), 1e3)
    assert voltages[0] == pytest.approx(0.2) and voltages[-1] == pytest.approx(3.1)
    assert np.max(values) == pytest.approx(bowl(8)(0.2), rel=1e-3)
    assert np.ptp(values) == pytest.approx(bowl(8)(0.2) - 60, rel=1e-2)


def test_pair_difference_in_either_order():
    voltages = np.linspace(0.2, 3.1, 50)
    first = (voltages, 60 + 0 * voltages)
    second = (voltages + 0.01, 60 + 0.2 * voltages)
    assert measure.pair_difference(first, second) == pytest.approx(0.2 * 3.1, rel=1e-2)
    assert measure.pair_difference(second, first) == pytest.approx(0.2 * 3.1, rel=1e-2)


@pytest.mark.parametrize("odd_pair", [2, 13])
def test_ron_pairs_finds_the_mismatched_pair(tmp_path, capsys, odd_pair):
    curves = {"p": [bowl(8)] * 16, "n": [bowl(8)] * 16}
    curves["n"] = [bowl(8, 0.25) if code == odd_pair else bowl(8) for code in range(16)]
    code, figures = run_ron(ron_record(tmp_path / "ron.dat", curves), capsys)
    assert code == 0
    assert float(figures["ron_pair_diff_ohm"]) == pytest.approx(0.25 * 3.1, rel=1e-2)
    assert int(float(figures["ron_pair_diff_pair"])) == odd_pair


def test_ron_pairs_keeps_the_sides_and_pairs_apart(tmp_path, capsys):
    curves = {"p": [bowl(8)] * 16, "n": [bowl(8)] * 16}
    curves["p"] = [bowl(16) if code == 3 else bowl(8) for code in range(16)]
    curves["n"] = [bowl(12) if code == 12 else bowl(8) for code in range(16)]
    code, figures = run_ron(ron_record(tmp_path / "ron.dat", curves), capsys)
    assert code == 0
    assert float(figures["ron_max_p_ohm"]) == pytest.approx(bowl(16)(0.2), rel=1e-3)
    assert int(float(figures["ron_max_p_pair"])) == 3
    assert float(figures["ron_max_n_ohm"]) == pytest.approx(bowl(12)(0.2), rel=1e-3)
    assert int(float(figures["ron_max_n_pair"])) == 12
    assert float(figures["ron_flat_p_ohm"]) == pytest.approx(bowl(16)(0.2) - 60, rel=1e-2)
    assert float(figures["ron_flat_n_ohm"]) == pytest.approx(bowl(12)(0.2) - 60, rel=1e-2)
    assert float(figures["ron_pair_diff_ohm"]) == pytest.approx(8 * 1.45 ** 2, rel=1e-2)
    assert int(float(figures["ron_pair_diff_pair"])) == 3


def test_ron_pairs_needs_every_pair(tmp_path, capsys):
    path = ron_record(tmp_path / "ron.dat", {"p": [bowl(8)] * 16, "n": [bowl(8)] * 16})
    rows = np.loadtxt(path)
    np.savetxt(path, rows[rows[:, 1] != 9])
    assert run_ron(path, capsys)[0] == 1


def test_ron_pairs_fails_on_a_garbled_record(tmp_path, capsys):
    path = tmp_path / "ron.dat"
    path.write_text("0.15 0 0.15 x\n")
    assert run_ron(path, capsys)[0] == 1
    assert run_ron(tmp_path / "absent.dat", capsys)[0] == 1


def test_ron_pairs_of_two_arrays_alone(tmp_path, capsys):
    curves = {"p": [bowl(8)] * 8, "n": [bowl(8, 0.5) if code == 6 else bowl(8) for code in range(8)]}
    path = ron_record(tmp_path / "ron_pair.dat", curves, pairs=8)
    code, figures = run_ron(path, capsys, "--pairs", "8")
    assert code == 0
    assert float(figures["ron_pair_diff_ohm"]) == pytest.approx(0.5 * 3.1, rel=1e-2)
    assert int(float(figures["ron_pair_diff_pair"])) == 6
    assert run_ron(path, capsys)[0] == 1
