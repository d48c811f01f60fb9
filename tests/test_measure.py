import math

import numpy as np
import pytest

import measure
from measure import MeasureError


def uneven_time(end, points, seed=1):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps) * end))


# Records

def test_read_columns_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "absent.dat")


def test_read_columns_rejects_garbled_row(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("0 1\n1e-9 nan?\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path)


def test_read_columns_rejects_short_row(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("0 1 2\n1 2\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path, 3)


def test_read_columns_rejects_empty_file(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path)


# Distortion

def test_thd_of_known_harmonics():
    time = uneven_time(250e-6, 30000)
    phase = 2 * np.pi * 20e3 * time
    value = 1.65 + np.cos(phase) + 1e-3 * np.cos(2 * phase + 0.3) + 3e-4 * np.sin(3 * phase)
    thd, amplitudes = measure.thd_dbc(time, value, 20e3)
    assert thd == pytest.approx(20 * math.log10(math.hypot(1e-3, 3e-4)), abs=0.05)
    assert amplitudes[1] == pytest.approx(1e-3, rel=0.01)
    assert amplitudes[2] == pytest.approx(3e-4, rel=0.02)


def test_thd_scales_with_harmonic():
    time = uneven_time(250e-6, 30000)
    phase = 2 * np.pi * 20e3 * time
    single, _ = measure.thd_dbc(time, np.cos(phase) + 1e-3 * np.cos(2 * phase), 20e3)
    double, _ = measure.thd_dbc(time, np.cos(phase) + 2e-3 * np.cos(2 * phase), 20e3)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.05)


def test_thd_needs_whole_periods():
    time = np.linspace(0, 60e-6, 2000)
    with pytest.raises(MeasureError):
        measure.thd_dbc(time, np.cos(2 * np.pi * 20e3 * time), 20e3, periods=4)


def test_thd_rejects_time_going_back():
    time = np.linspace(0, 250e-6, 2000)
    time[100] = time[98]
    with pytest.raises(MeasureError):
        measure.thd_dbc(time, np.cos(2 * np.pi * 20e3 * time), 20e3)


# Selection

def address_record(order, levels, out_of, step=400e-9, points=40):
    time, bits, inputs, out = [], [], [], []
    for index, code in enumerate(order):
        span = index * step + np.linspace(0, step, points, endpoint=False)
        time.append(span)
        bits.append(np.array([[1.2 * (code >> bit & 1)] * points for bit in range(3)]))
        inputs.append(np.repeat(np.array(levels)[:, None], points, axis=1))
        out.append(np.full(points, out_of(code)))
    return np.concatenate(time), np.concatenate(out), np.concatenate(bits, axis=1), np.concatenate(inputs, axis=1)


LEVELS = [0.2 + 0.4 * k for k in range(8)]


def test_selection_counts_no_error_on_a_good_mux():
    time, out, bits, inputs = address_record(range(8), LEVELS, lambda code: 0.99 * LEVELS[code])
    assert measure.selection_errors(time, out, bits, inputs) == (0, [])


def test_selection_counts_swapped_channels():
    swapped = {2: 3, 3: 2}
    time, out, bits, inputs = address_record(range(8), LEVELS, lambda code: LEVELS[swapped.get(code, code)])
    assert measure.selection_errors(time, out, bits, inputs) == (2, [2, 3])


def test_selection_counts_a_stuck_output():
    time, out, bits, inputs = address_record(range(8), LEVELS, lambda code: 1.65)
    errors, _ = measure.selection_errors(time, out, bits, inputs)
    assert errors == 8


def test_selection_needs_every_code():
    time, out, bits, inputs = address_record(range(7), LEVELS, lambda code: LEVELS[code])
    with pytest.raises(MeasureError):
        measure.selection_errors(time, out, bits, inputs)


def test_selection_needs_a_moving_address():
    time, out, bits, inputs = address_record([0] * 8, LEVELS, lambda code: LEVELS[code])
    with pytest.raises(MeasureError):
        measure.selection_errors(time, out, bits, inputs)


# On-resistance

def divider(ron_of, source):
    pin, out = [], []
    for level in source:
        low, high = 0.0, level
        for _ in range(60):
            middle = (low + high) / 2
            current = (level - middle) / 1e3
            ron = ron_of(middle)
            if middle - current * ron > current * 10e3:
                high = middle
            else:
                low = middle
        pin.append(middle)
        out.append(middle - (level - middle) / 1e3 * ron_of(middle))
    return np.array(pin), np.array(out)


def test_on_resistance_of_a_known_curve():
    source = np.linspace(0.15, 3.5, 200)
    ron_of = lambda v: 100 + 20 * (v - 1.65) ** 2
    pin, out = divider(ron_of, source)
    peak, flat = measure.on_resistance(source, pin, out, 1e3)
    assert peak == pytest.approx(ron_of(0.2), rel=1e-3)
    assert flat == pytest.approx(20 * 1.45 ** 2, rel=1e-2)


def test_on_resistance_ignores_sweep_order():
    source = np.linspace(3.5, 0.15, 200)
    ron_of = lambda v: 60 + 10 * v
    pin, out = divider(ron_of, source)
    peak, flat = measure.on_resistance(source, pin, out, 1e3)
    assert peak == pytest.approx(91, rel=1e-3)
    assert flat == pytest.approx(29, rel=1e-2)


def test_on_resistance_needs_the_whole_range():
    source = np.linspace(0.5, 3.5, 100)
    pin, out = divider(lambda v: 50, source)
    with pytest.raises(MeasureError):
        measure.on_resistance(source, pin, out, 1e3)


def test_on_resistance_rejects_reversed_current():
    source = np.linspace(0.15, 3.5, 100)
    pin, out = divider(lambda v: 50, source)
    with pytest.raises(MeasureError):
        measure.on_resistance(pin, source, out, 1e3)


def test_worst_is_picked_in_either_order():
    assert measure.largest([(0, 30.0), (1, 45.0)]) == (1, 45.0)
    assert measure.largest([(1, 45.0), (0, 30.0)]) == (1, 45.0)
    assert measure.smallest([("a", 25e-9), ("b", 21e-9)]) == ("b", 21e-9)
    assert measure.smallest([("b", 21e-9), ("a", 25e-9)]) == ("b", 21e-9)
    with pytest.raises(MeasureError):
        measure.largest([])


# Settling

def settling_record(tau, delay, start_level, end_level, edge=1e-6, end=2e-6):
    time = np.linspace(0, end, 40001)
    bits = np.zeros((3, len(time)))
    bits[2, time >= edge] = 1.2
    moved = np.clip(time - edge - delay, 0, None)
    out = np.where(time < edge + delay, start_level, end_level + (start_level - end_level) * np.exp(-moved / tau))
    return time, out, bits


@pytest.mark.parametrize("start_level, end_level", [(0.18, 2.8), (2.8, 0.18)])
def test_settling_of_an_exponential(start_level, end_level):
    time, out, bits = settling_record(10e-9, 40e-9, start_level, end_level)
    (edge, value), = measure.settling_times(time, out, bits)
    assert edge == pytest.approx(1e-6, abs=1e-10)
    assert value == pytest.approx(40e-9 + 10e-9 * math.log(1e4), abs=0.2e-9)


def test_settling_takes_twice_as_long_for_twice_the_tau():
    time, out, bits = settling_record(20e-9, 40e-9, 0.18, 2.8)
    (_, value), = measure.settling_times(time, out, bits)
    assert value == pytest.approx(40e-9 + 20e-9 * math.log(1e4), abs=0.3e-9)


def test_settling_fails_when_out_never_settles():
    time, out, bits = settling_record(200e-9, 40e-9, 0.18, 2.8)
    with pytest.raises(MeasureError):
        measure.settling_times(time, out, bits)


def test_settling_needs_an_address_change():
    time, out, bits = settling_record(10e-9, 40e-9, 0.18, 2.8)
    with pytest.raises(MeasureError):
        measure.settling_times(time, out, np.tile([[1.2], [0.0], [0.0]], len(time)))


# Power-up

def powerup_record(currents, time):
    sources = np.ones((len(currents), len(time)))
    return sources, sources - np.array(currents) * 1e3


def test_powerup_counts_channels_and_cross_current():
    time = np.linspace(0, 2e-6, 2001)
    held = (time > 0.5e-6) & (time < 1.5e-6)
    sources, pins = powerup_record([np.where(held, 300e-6, 0), np.where(held, -200e-6, 20e-6)], time)
    channels, cross = measure.powerup_figures(time, sources, pins, 1e3, 5e-6)
    assert channels == 2
    assert cross == pytest.approx(200e-6, rel=1e-3)


def test_powerup_of_one_channel_has_no_cross_current():
    time = np.linspace(0, 2e-6, 2001)
    sources, pins = powerup_record([np.full_like(time, 50e-6), np.zeros_like(time)], time)
    assert measure.powerup_figures(time, sources, pins, 1e3, 5e-6) == (1, 0.0)


def test_powerup_ignores_a_displacement_spike():
    time = np.linspace(0, 2e-6, 20001)
    spike = np.where((time > 1e-6) & (time < 1.002e-6), -30e-6, 0)
    sources, pins = powerup_record([np.full_like(time, 50e-6), spike], time)
    channels, cross = measure.powerup_figures(time, sources, pins, 1e3, 5e-6)
    assert channels == 1
    assert cross == pytest.approx(30e-6 * 2e-9 / 20e-9, rel=0.1)


def test_powerup_keeps_apart_channels_that_follow_each_other():
    time = np.linspace(0, 2e-6, 20001)
    first = np.where(time < 1e-6, 20e-6, 0)
    second = np.where(time > 1.03e-6, 300e-6, 0)
    sources, pins = powerup_record([first, second], time)
    assert measure.powerup_figures(time, sources, pins, 1e3, 5e-6) == (1, 0.0)


def test_powerup_counts_a_short_but_real_overlap():
    time = np.linspace(0, 2e-6, 20001)
    overlap = np.where((time > 1e-6) & (time < 1.3e-6), -400e-6, 0)
    sources, pins = powerup_record([np.full_like(time, 50e-6), overlap], time)
    channels, cross = measure.powerup_figures(time, sources, pins, 1e3, 5e-6)
    assert channels == 2
    assert cross == pytest.approx(400e-6, rel=0.02)


# Break-before-make

def test_conductance_table_is_bilinear():
    gn, gp = np.meshgrid(np.linspace(0, 3.3, 12), np.linspace(0, 3.3, 9), indexing="ij")
    table = measure.grid_table(gn.ravel(), gp.ravel(), (2 * gn - 0.5 * gp + 1).ravel())
    assert measure.conductance(table, np.array([1.234]), np.array([2.5]))[0] == pytest.approx(2 * 1.234 - 1.25 + 1)


def test_conductance_table_must_be_whole():
    gn, gp = np.meshgrid(np.linspace(0, 3.3, 12), np.linspace(0, 3.3, 9), indexing="ij")
    with pytest.raises(MeasureError):
        measure.grid_table(gn.ravel()[:-1], gp.ravel()[:-1], np.ones(gn.size - 1))


def ramp(time, start, width, rising):
    share = np.clip((time - start) / width, 0, 1)
    return share if rising else 1 - share


def test_gap_between_known_edges():
    time = np.linspace(0, 200e-9, 20001)
    old = 1e-2 * ramp(time, 20e-9, 4e-9, False)
    new = 2e-2 * ramp(time, 60e-9, 4e-9, True)
    value = measure.gap(time, old, new, 1e-2, 2e-2, 10e-9)
    assert value == pytest.approx((60e-9 + 0.04e-9) - (20e-9 + 3.96e-9), abs=2e-12)


def test_gap_is_negative_when_the_new_switch_closes_first():
    time = np.linspace(0, 200e-9, 20001)
    old = ramp(time, 60e-9, 4e-9, False)
    new = ramp(time, 20e-9, 4e-9, True)
    assert measure.gap(time, old, new, 1.0, 1.0, 10e-9) == pytest.approx(-(60e-9 + 3.96e-9 - 20.04e-9), abs=2e-12)


def test_gap_fails_when_the_old_switch_stays_closed():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(MeasureError):
        measure.gap(time, np.ones_like(time), ramp(time, 60e-9, 4e-9, True), 1.0, 1.0, 10e-9)


def test_selection_ignores_codes_passed_while_the_bits_skew():
    order = [0, 1, 2, 3, 4, 5, 6, 7]
    time, out, bits, inputs = address_record(order, LEVELS, lambda code: LEVELS[code], points=400)
    passing = (time >= 1600e-9) & (time < 1601e-9)
    bits[:, passing] = 1.2
    errors, _ = measure.selection_errors(time, out, bits, inputs)
    assert errors == 0


def test_stable_steps_put_the_edge_where_the_held_code_was_left():
    time = np.arange(0, 1000) * 1e-9
    codes = np.array([3] * 400 + [7] + [4] * 599)
    steps = measure.stable_steps(time, codes, 100e-9)
    assert [code for code, _, _, _ in steps] == [3, 4]
    assert steps[1][1] == pytest.approx(399.5e-9)


# Channels at once

def test_most_conducting_counts_an_overlap():
    time = np.linspace(0, 200e-9, 2001)
    old = ramp(time, 100e-9, 4e-9, False)
    new = ramp(time, 90e-9, 4e-9, True)
    idle = np.zeros_like(time)
    assert measure.most_conducting([old, new, idle]) == 2
    assert measure.most_conducting([idle, new, old]) == 2


def test_most_conducting_ignores_a_channel_under_one_percent():
    time = np.linspace(0, 200e-9, 2001)
    old = ramp(time, 60e-9, 4e-9, False)
    new = ramp(time, 90e-9, 4e-9, True)
    leaking = np.full_like(time, 0.009)
    assert measure.most_conducting([old, new, leaking]) == 1
    assert measure.most_conducting([old, new, 2 * leaking]) == 2


def test_most_conducting_rejects_a_value_that_is_not_finite():
    with pytest.raises(MeasureError):
        measure.most_conducting([[0.0, 1.0, np.nan], [1.0, 0.0, 0.0]])


# Power-up by conductance

def gate_table(vdd):
    """A made-up switch: each gate adds half of the on-conductance as it turns on."""
    axis = np.array([0.0, vdd])
    values = np.array([[0.5, 0.0], [1.0, 0.5]])
    return axis, axis, values


def powerup_gates(time, vdd, closed, partly=None):
    gates = []
    for channel in range(8):
        on = channel == closed
        gn = np.full_like(time, vdd if on else 0.0)
        gp = np.full_like(time, 0.0 if on else vdd)
        if channel == partly:
            gn = np.full_like(time, 0.1 * vdd)
        gates += [gn, gp]
    return np.array(gates)


def test_powerup_counts_by_conductance_once_vdd33_has_settled():
    import powerup
    vdd = 3.3
    time = np.linspace(0, 40e-6, 4001)
    supply = np.clip(time / 10e-6, 0, 1) * vdd
    tables = {level: gate_table(vdd) for level in powerup.INPUTS}
    gates = powerup_gates(time, vdd, closed=5)
    ramping = supply < 0.99 * vdd
    gates[1::2, ramping] = 0.0
    assert powerup.allowed_channels(time, supply, vdd, gates, tables) == 1
    assert powerup.allowed_channels(time, supply, vdd, powerup_gates(time, vdd, 5, partly=2), tables) == 2
    assert powerup.allowed_channels(time, supply, vdd, powerup_gates(time, vdd, 2, partly=5), tables) == 2


def test_powerup_fails_when_vdd33_never_settles():
    import powerup
    vdd = 3.3
    time = np.linspace(0, 40e-6, 4001)
    tables = {level: gate_table(vdd) for level in powerup.INPUTS}
    with pytest.raises(MeasureError):
        powerup.allowed_channels(time, 0.9 * vdd * np.ones_like(time), vdd, powerup_gates(time, vdd, 5), tables)


# Well junctions

def test_forward_bias_of_a_terminal_above_its_well():
    well = np.array([3.3, 3.3, 0.8, 0.8, 3.3])
    pin = np.array([3.1, 3.1, 0.2, 0.2, 0.2])
    bus = np.array([3.1, 3.4, 0.5, 1.1, 0.2])
    assert measure.forward_bias(well, [pin, bus]) == pytest.approx(0.3)


def test_forward_bias_takes_the_worst_terminal_in_either_order():
    well = np.zeros(3)
    low, high = np.array([-0.1, 0.05, -1.0]), np.array([0.2, -0.5, 0.12])
    assert measure.forward_bias(well, [low, high]) == pytest.approx(0.2)
    assert measure.forward_bias(well, [high, low]) == pytest.approx(0.2)


def test_forward_bias_is_negative_for_a_reverse_biased_well():
    assert measure.forward_bias(np.full(4, 3.3), [np.full(4, 3.1)]) == pytest.approx(-0.2)


def test_forward_bias_rejects_unequal_or_missing_samples():
    with pytest.raises(MeasureError):
        measure.forward_bias(np.zeros(3), [np.zeros(2)])
    with pytest.raises(MeasureError):
        measure.forward_bias(np.zeros(3), [])
    with pytest.raises(MeasureError):
        measure.forward_bias(np.array([0.0, np.nan]), [np.zeros(2)])


# Enable timing

def enable_record():
    """The pin falls at 100 ns and rises at 200 ns; the switch opens 2 to 4 ns later and closes 40 to 44 ns later."""
    time = np.linspace(0, 300e-9, 30001)
    pin = 1.2 * (ramp(time, 100e-9, 0.1e-9, False) + ramp(time, 200e-9, 0.1e-9, True))
    ratio = ramp(time, 102e-9, 2e-9, False) + ramp(time, 240e-9, 4e-9, True)
    return time, pin, ratio


def test_edge_time_of_each_direction():
    time, pin, _ = enable_record()
    assert measure.edge_time(time, pin, False, 0) == pytest.approx(100.05e-9, abs=2e-12)
    assert measure.edge_time(time, pin, True, 0) == pytest.approx(200.05e-9, abs=2e-12)


def test_edge_time_fails_without_an_edge():
    time, pin, _ = enable_record()
    with pytest.raises(MeasureError):
        measure.edge_time(time, pin, False, 150e-9)
    with pytest.raises(MeasureError):
        measure.edge_time(time, np.zeros_like(time), True, 0)


def test_switch_delay_from_each_edge():
    time, pin, ratio = enable_record()
    edge, off = measure.switch_delay(time, pin, ratio, False, 0)
    assert edge == pytest.approx(100.05e-9, abs=2e-12)
    assert off == pytest.approx(102e-9 + 0.99 * 2e-9 - 100.05e-9, abs=2e-12)
    edge, on = measure.switch_delay(time, pin, ratio, True, 150e-9)
    assert on == pytest.approx(240e-9 + 0.01 * 4e-9 - 200.05e-9, abs=2e-12)


def test_switch_delay_doubles_with_the_delay():
    time, pin, _ = enable_record()
    ratio = ramp(time, 102e-9, 2e-9, False) + ramp(time, 280e-9, 4e-9, True)
    _, on = measure.switch_delay(time, pin, ratio, True, 150e-9)
    assert on == pytest.approx(2 * 40e-9 - 0.01e-9, abs=0.02e-9)


def test_switch_delay_fails_when_the_switch_is_already_there():
    time, pin, _ = enable_record()
    with pytest.raises(MeasureError):
        measure.switch_delay(time, pin, np.zeros_like(time), False, 0)
    with pytest.raises(MeasureError):
        measure.switch_delay(time, pin, np.ones_like(time), True, 150e-9)


def test_switch_delay_fails_when_the_switch_never_moves():
    time, pin, ratio = enable_record()
    stuck = np.where(time < 150e-9, 1.0, 0.0)
    with pytest.raises(MeasureError):
        measure.switch_delay(time, pin, stuck, True, 150e-9)
    with pytest.raises(MeasureError):
        measure.switch_delay(time, pin, np.ones_like(time), False, 0)


def test_largest_share_keeps_to_its_window():
    time = np.linspace(0, 300e-9, 3001)
    ratio = np.where((time > 50e-9) & (time < 60e-9), 0.5, 0.0) + np.where((time > 150e-9) & (time < 160e-9), 0.004, 0)
    assert measure.largest_share(time, ratio, 100e-9, 200e-9) == pytest.approx(0.004)
    assert measure.largest_share(time, ratio, 0, 100e-9) == pytest.approx(0.5)


def test_largest_share_takes_the_magnitude():
    time = np.linspace(0, 100e-9, 101)
    assert measure.largest_share(time, np.where(time > 50e-9, -3e-3, 1e-3), 0, 100e-9) == pytest.approx(3e-3)


def test_largest_share_needs_samples_in_its_window():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        measure.largest_share(time, np.zeros_like(time), 200e-9, 300e-9)


def test_code_duration_of_a_glitch():
    time = np.linspace(0, 200e-9, 20001)
    codes = np.where((time >= 50e-9) & (time < 60e-9), 4, 5)
    assert measure.code_duration(time, codes, 4, 0, 200e-9) == pytest.approx(10e-9, abs=0.02e-9)
    assert measure.code_duration(time, codes, 4, 55e-9, 200e-9) == pytest.approx(5e-9, abs=0.02e-9)
    assert measure.code_duration(time, codes, 2, 0, 200e-9) == 0


# Channels conducting while every switch must stay open

def off_record(order, conducting=(), level=0.5, step=100e-9, points=400):
    """Out near 0 V, lifted to level late in the step of each code in conducting."""
    time, bits, out = [], [], []
    for index, code in enumerate(order):
        span = index * step + np.linspace(0, step, points, endpoint=False)
        time.append(span)
        bits.append(np.array([[1.2 * (code >> bit & 1)] * points for bit in range(3)]))
        late = span > index * step + 0.6 * step
        out.append(np.where(late & (code in conducting), level, 2e-4))
    return np.concatenate(time), np.concatenate(out), np.concatenate(bits, axis=1)


def test_conducting_steps_of_a_disabled_mux():
    time, out, bits = off_record(range(8))
    assert measure.conducting_steps(time, out, bits, range(8), 0.01, 50e-9) == []


def test_conducting_steps_name_each_code_that_conducts():
    time, out, bits = off_record(range(8), conducting=(6, 2))
    assert measure.conducting_steps(time, out, bits, range(8), 0.01, 50e-9) == [2, 6]
    time, out, bits = off_record(range(8), conducting=(3,), level=-0.02)
    assert measure.conducting_steps(time, out, bits, range(8), 0.01, 50e-9) == [3]


def test_conducting_steps_hold_to_their_limit():
    time, out, bits = off_record(range(8), conducting=(1,), level=0.009)
    assert measure.conducting_steps(time, out, bits, range(8), 0.01, 50e-9) == []
    assert measure.conducting_steps(time, out, bits, range(8), 0.005, 50e-9) == [1]


def test_conducting_steps_need_the_whole_order():
    time, out, bits = off_record(range(7))
    with pytest.raises(MeasureError):
        measure.conducting_steps(time, out, bits, range(8), 0.01, 50e-9)
    time, out, bits = off_record([3, 5, 4])
    with pytest.raises(MeasureError):
        measure.conducting_steps(time, out, bits, [3, 4, 5], 0.01, 50e-9)


def test_off_command_prints_the_count(tmp_path, capsys):
    time, out, bits = off_record(range(8), conducting=(4,))
    path = tmp_path / "off.dat"
    np.savetxt(path, np.column_stack([time, out, bits.T]))
    assert measure.main(["off", str(path), "--codes", *map(str, range(8))]) == 0
    assert "channels_on = 1" in capsys.readouterr().out


def test_off_command_fails_on_a_garbled_record(tmp_path):
    path = tmp_path / "off.dat"
    path.write_text("0 0 0 0\n1e-9 0 0 0\n")
    assert measure.main(["off", str(path), "--codes", "0"]) == 1
    assert measure.main(["off", str(tmp_path / "absent.dat"), "--codes", "0"]) == 1


# Routing of velsel16d

def route_sweep(wrong=None, swapped_side=None):
    """A DC sweep of codes 0 to 15 with inp rising and inn falling, each bus at its addressed input."""
    codes = np.arange(16)
    positive, negative = 0.2 + 0.18 * codes, 3.1 - 0.18 * codes
    outp, outn = positive.copy(), negative.copy()
    if wrong is not None:
        target, levels = (outp, positive) if swapped_side == "p" else (outn, negative)
        target[wrong] = levels[wrong + 1]
    positive, negative = np.tile(positive, (16, 1)), np.tile(negative, (16, 1))
    return np.column_stack([codes, codes, outp, outn, positive, negative])


def write_route(tmp_path, enabled, disabled):
    np.savetxt(tmp_path / "on.dat", enabled)
    np.savetxt(tmp_path / "off.dat", disabled)
    return [str(tmp_path / "on.dat"), str(tmp_path / "off.dat")]


def disabled_sweep(levels=None):
    record = route_sweep()
    record[:, 2:4] = 0
    for code, level in (levels or {}).items():
        record[code, 3] = level
    return record


def test_routing_errors_of_a_good_sweep():
    record = route_sweep()
    assert measure.routing_errors(record[:, 1].astype(int), record[:, 2], record[:, 4:20].T) == []
    assert measure.routing_errors(record[:, 1].astype(int), record[:, 3], record[:, 20:36].T) == []


def test_routing_errors_name_the_wrong_code_on_either_side():
    for side, column, first in (("p", 2, 4), ("n", 3, 20)):
        record = route_sweep(wrong=6, swapped_side=side)
        assert measure.routing_errors(record[:, 1].astype(int), record[:, column], record[:, first:first + 16].T) == [6]


def test_routing_errors_need_every_code():
    record = route_sweep()[:15]
    with pytest.raises(MeasureError):
        measure.routing_errors(record[:, 1].astype(int), record[:, 2], record[:, 4:20].T)


def test_route_command_counts_errors_and_conducting_codes(tmp_path, capsys):
    files = write_route(tmp_path, route_sweep(wrong=9, swapped_side="n"), disabled_sweep({4: 0.5, 11: 0.02}))
    assert measure.main(["route", *files]) == 0
    out = capsys.readouterr().out
    assert "sel_errors = 1" in out
    assert "channels_on = 2" in out
    assert "at codes: 4 11" in out


def test_route_command_holds_to_its_limit(tmp_path, capsys):
    files = write_route(tmp_path, route_sweep(), disabled_sweep({3: 0.009, 5: -0.011}))
    assert measure.main(["route", *files]) == 0
    out = capsys.readouterr().out
    assert "sel_errors = 0" in out
    assert "channels_on = 1" in out


def test_route_command_fails_on_a_missing_or_short_record(tmp_path):
    files = write_route(tmp_path, route_sweep(), disabled_sweep()[:12])
    assert measure.main(["route", *files]) == 1
    assert measure.main(["route", files[0], str(tmp_path / "absent.dat")]) == 1


def test_settle_command_takes_the_slower_of_two_outputs(tmp_path, capsys):
    time, fast, bits = settling_record(10e-9, 40e-9, 0.2, 3.1)
    _, slow, _ = settling_record(20e-9, 40e-9, 3.1, 0.2)
    four = np.vstack([bits, np.zeros(len(time))])
    for first, second in ((fast, slow), (slow, fast)):
        path = tmp_path / "settle.dat"
        np.savetxt(path, np.column_stack([time, first, second, four.T]))
        assert measure.main(["settle", str(path), "--outputs", "2", "--bits", "4"]) == 0
        value = float(capsys.readouterr().out.split("settle_ns = ")[1])
        assert value == pytest.approx(40 + 20 * math.log(1e4), abs=0.3)
