import numpy as np
import pytest

import enable
import measure
from measure import MeasureError

VDD, VDD12 = 3.3, 1.2


def pwl(text):
    words = text[len("pwl("):-1].split()
    times = [float(word.rstrip("n")) * (1e-9 if word.endswith("n") else 1) for word in words[::2]]
    return np.array(times), np.array([float(word) for word in words[1::2]])


def sampled(text, time):
    knots, values = pwl(text)
    return np.interp(time, knots, values)


def test_address_holds_its_code_but_for_two_glitches():
    time = np.linspace(0, enable.STOP_NS * 1e-9, 12001)
    bits = np.array([sampled(enable.bit_wave(bit, VDD12), time) for bit in range(3)])
    codes = measure.address_codes(bits, VDD12 / 2)
    held = measure.code_duration(time, codes, 5, 0, time[-1])
    assert held == pytest.approx(time[-1] - 20e-9, abs=0.1e-9)
    assert measure.code_duration(time, codes, 4, 0, time[-1]) == pytest.approx(10e-9, abs=0.02e-9)
    assert measure.code_duration(time, codes, 2, 0, time[-1]) == pytest.approx(10e-9, abs=0.02e-9)
    assert codes[np.searchsorted(time, 325e-9)] == 4
    assert codes[np.searchsorted(time, 445e-9)] == 2


def test_enable_falls_then_rises():
    time = np.linspace(0, enable.STOP_NS * 1e-9, 12001)
    pin = sampled(enable.enable_wave(VDD12), time)
    assert measure.edge_time(time, pin, False, 0) == pytest.approx(100.05e-9, abs=0.02e-9)
    assert measure.edge_time(time, pin, True, 0) == pytest.approx(200.05e-9, abs=0.02e-9)


def linear_table():
    """A made-up switch whose conductance follows gn alone, 1 S with gn at vdd33."""
    axis = np.array([0.0, VDD])
    return axis, axis, np.array([[0.0, 0.0], [1.0, 1.0]])


def write_run(folder, name, glitch_shares, off_ns=(102, 104), on_ns=(240, 244)):
    time = np.linspace(0, enable.STOP_NS * 1e-9, 12001)
    bits = [sampled(enable.bit_wave(bit, VDD12), time) for bit in range(3)]
    gates = {channel: np.zeros_like(time) for channel in enable.CHANNELS}
    gates[enable.HELD] = VDD * (np.interp(time, np.array(off_ns) * 1e-9, [1, 0])
                                + np.interp(time, np.array(on_ns) * 1e-9, [0, 1]))
    for (start, code), share in zip(enable.GLITCHES, glitch_shares):
        gates[code] = VDD * share * np.interp(time, np.array([start + 5, start + 20, start + 40]) * 1e-9, [0, 1, 0])
    columns = [time, *bits]
    for channel in enable.CHANNELS:
        columns += [gates[channel], np.full_like(time, VDD)]
    columns.append(sampled(enable.enable_wave(VDD12), time))
    np.savetxt(folder / name, np.column_stack(columns))


def test_analyse_gives_known_delays_and_peaks(tmp_path):
    write_run(tmp_path, "run_a.dat", [0.2, 0.001])
    tables = {level: linear_table() for level in (enable.LOW, enable.HIGH)}
    off, on, peaks = enable.analyse(tmp_path, tables, False)
    assert off == pytest.approx(102e-9 + 0.99 * 2e-9 - 100.05e-9, abs=0.02e-9)
    assert on == pytest.approx(240e-9 + 0.01 * 4e-9 - 200.05e-9, abs=0.02e-9)
    assert [share for _, share in peaks] == pytest.approx([0.2, 0.001], rel=1e-3)
    write_run(tmp_path, "run_b.dat", [0.001, 0.2])
    _, _, peaks = enable.analyse(tmp_path, tables, True)
    assert measure.largest(peaks)[0] == "code 2, run b"


def test_analyse_fails_when_the_enable_moves_nothing(tmp_path):
    write_run(tmp_path, "run_a.dat", [0, 0], off_ns=(500, 510), on_ns=(520, 530))
    tables = {level: linear_table() for level in (enable.LOW, enable.HIGH)}
    with pytest.raises(MeasureError):
        enable.analyse(tmp_path, tables, False)


def test_analyse_needs_its_record(tmp_path):
    tables = {level: linear_table() for level in (enable.LOW, enable.HIGH)}
    with pytest.raises(MeasureError):
        enable.analyse(tmp_path, tables, False)
