#!/usr/bin/env python3
"""Velsel bench measurements"""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, columns=2):
    """Read an ngspice wrdata file as an array of float rows."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) < columns:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, {columns} expected")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path} holds no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return data


# Harmonic distortion

def harmonics(time, value, frequency, periods, count):
    """Amplitudes of the first count harmonics over the last whole periods."""
    if time.ndim != 1 or len(time) != len(value) or len(time) < 4:
        raise MeasureError("time and value must be equal one-dimensional arrays")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    period = 1.0 / frequency
    start = time[-1] - periods * period
    if start < time[0] - 1e-6 * period:
        raise MeasureError(f"the record holds {(time[-1] - time[0]) / period:.2f} periods, {periods} needed")

    # Resample the window evenly, then take one DFT bin per harmonic
    points = max(64 * count * periods, 4096)
    grid = start + np.arange(points) * (periods * period / points)
    samples = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * (grid - start)
    amplitudes = []
    for order in range(1, count + 1):
        amplitudes.append(2 * abs(np.mean(samples * np.exp(-1j * order * phase))))
    return np.array(amplitudes)


def thd_dbc(time, value, frequency, periods=4, count=9):
    amplitudes = harmonics(time, value, frequency, periods, count)
    if amplitudes[0] <= 0:
        raise MeasureError("the record has no fundamental")
    distortion = math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    return 20 * math.log10(max(distortion, 1e-30) / amplitudes[0]), amplitudes


def command_thd(arguments):
    data = read_columns(in_run_folder(arguments.file))
    thd, amplitudes = thd_dbc(data[:, 0], data[:, 1], arguments.frequency, arguments.periods)
    prefix = arguments.prefix
    print(f"{prefix}thd_dbc = {thd:.3f}")
    print(f"{prefix}hd2_dbc = {20 * math.log10(max(amplitudes[1], 1e-30) / amplitudes[0]):.3f}")
    print(f"{prefix}hd3_dbc = {20 * math.log10(max(amplitudes[2], 1e-30) / amplitudes[0]):.3f}")


def differential_thd(time, positive, negative, frequency, periods=4, count=9):
    """THD of positive - negative, and of each side on its own, in dBc."""
    if len(positive) != len(time) or len(negative) != len(time):
        raise MeasureError("each side needs one sample for each time")
    difference, _ = thd_dbc(time, positive - negative, frequency, periods, count)
    sides = [thd_dbc(time, side, frequency, periods, count)[0] for side in (positive, negative)]
    return difference, sides[0], sides[1]


def command_thd_diff(arguments):
    data = read_columns(in_run_folder(arguments.file), 3)
    time, positive, negative = data[:, 0], data[:, 1], data[:, 2]
    difference, thd_p, thd_n = differential_thd(time, positive, negative, arguments.frequency, arguments.periods)
    _, amplitudes = thd_dbc(time, positive - negative, arguments.frequency, arguments.periods)

    # Refuse a record whose sides do not swing in antiphase
    common = harmonics(time, positive + negative, arguments.frequency, arguments.periods, 1)[0]
    if common > 0.1 * amplitudes[0]:
        raise MeasureError(f"the sides are not in antiphase: {common:.3g} V common against {amplitudes[0]:.3g} V differential")
    print(f"thd_diff_dbc = {difference:.3f}")
    print(f"hd2_diff_dbc = {20 * math.log10(max(amplitudes[1], 1e-30) / amplitudes[0]):.3f}")
    print(f"hd3_diff_dbc = {20 * math.log10(max(amplitudes[2], 1e-30) / amplitudes[0]):.3f}")
    print(f"thd_p_dbc = {thd_p:.3f}")
    print(f"thd_n_dbc = {thd_n:.3f}")



# Address decoding

def address_codes(bits, threshold):
    """Binary code of each sample, bit 0 first."""
    bits = np.atleast_2d(bits)
    codes = np.zeros(bits.shape[1], dtype=int)
    for order, bit in enumerate(bits):
        codes += (bit > threshold).astype(int) << order
    return codes


def segments(codes):
    """(first, last) sample index of each run of one code."""
    edges = np.flatnonzero(np.diff(codes)) + 1
    starts = np.concatenate(([0], edges))
    ends = np.concatenate((edges - 1, [len(codes) - 1]))
    return list(zip(starts, ends))


def stable_steps(time, codes, hold):
    """(code, edge, first, last) of each run of one code held for at least hold seconds.

    The edge is where the previous held code was left, so skew between the address bits,
    which passes through other codes for a moment, counts as part of the step."""
    found = []
    for first, last in segments(codes):
        if time[last] - time[first] >= hold:
            if found:
                left = found[-1][3] + 1
                edge = time[left - 1] + (time[left] - time[left - 1]) / 2
            else:
                edge = time[first]
            found.append((int(codes[last]), edge, first, last))
    if not found:
        raise MeasureError(f"no address is held for {hold * 1e9:.0f} ns")
    return found


def logic_threshold(bits):
    high = float(np.max(bits))
    if high <= 0.5:
        raise MeasureError(f"the address never rises above {high:.3f} V")
    return high / 2


# Function

def selection_errors(time, out, bits, inputs, tolerance=0.1, hold=100e-9):
    """Codes whose output, at the end of their step, is not the addressed input."""
    codes = address_codes(bits, logic_threshold(bits))
    inputs = np.atleast_2d(inputs)
    seen, wrong = set(), set()
    for code, _, _, last in stable_steps(time, codes, hold):
        if code >= len(inputs):
            raise MeasureError(f"code {code} has no input column")
        seen.add(code)
        distance = np.abs(out[last] - inputs[:, last])
        nearest = int(np.argmin(distance))
        if distance[code] > tolerance or nearest != code:
            wrong.add(code)
    if seen != set(range(len(inputs))):
        raise MeasureError(f"the record steps through codes {sorted(seen)}, not all {len(inputs)}")
    return len(wrong), sorted(wrong)


# On-resistance

def on_resistance(source, pin, out, source_ohm, low=0.2, high=3.1):
    """Ron's worst value and flatness over low to high."""
    _, values = ron_window(source, pin, out, source_ohm, low, high)
    return float(np.max(values)), float(np.max(values) - np.min(values))


def ron_window(source, pin, out, source_ohm, low=0.2, high=3.1):
    """Pin voltages and Ron from low to high, both ends interpolated in."""
    current = (source - pin) / source_ohm
    if np.any(current <= 0):
        raise MeasureError("the switch current is not positive at every point")
    ron = (pin - out) / current
    order = np.argsort(pin)
    pin, ron = pin[order], ron[order]
    if pin[0] > low + 1e-6 or pin[-1] < high - 1e-6:
        raise MeasureError(f"the sweep covers {pin[0]:.3f} to {pin[-1]:.3f} V, not {low} to {high} V")
    inside = (pin > low) & (pin < high)
    voltages = np.concatenate(([low], pin[inside], [high]))
    values = np.concatenate(([np.interp(low, pin, ron)], ron[inside], [np.interp(high, pin, ron)]))
    return voltages, values


def pair_difference(first, second):
    """Largest Ron difference between two (voltages, ron) curves, at the voltages of both."""
    voltages = np.union1d(first[0], second[0])
    return float(np.max(np.abs(np.interp(voltages, *first) - np.interp(voltages, *second))))


# Settling

def settling_times(time, out, bits, fraction=1e-4, tail=0.05, hold=100e-9):
    """Time from each address change until out stays within fraction of the step of its final value."""
    codes = address_codes(bits, logic_threshold(bits))
    steps = stable_steps(time, codes, hold)
    if len(steps) < 2:
        raise MeasureError("the record holds no address change")
    results = []
    for (_, _, _, before), (_, edge, first, last) in zip(steps, steps[1:]):
        first = before + 1
        span = time[last] - edge
        settled = time >= time[last] - tail * span
        final = float(np.mean(out[settled & (np.arange(len(time)) <= last)]))
        step = abs(final - out[before])
        if step <= 0:
            raise MeasureError(f"no step at {edge * 1e9:.1f} ns")
        window = slice(first, last + 1)
        outside = np.flatnonzero(np.abs(out[window] - final) > fraction * step)
        if outside.size == 0:
            results.append((edge, 0.0))
            continue
        index = first + outside[-1]
        if time[index] >= time[last] - 2 * tail * span:
            raise MeasureError(f"out has not settled by the end of the step at {edge * 1e9:.1f} ns")
        results.append((edge, float(time[index + 1] - edge)))
    return results


# Power-up

def moving_average(time, value, window, step):
    """Average of value over a window centred on each point of an even grid."""
    grid = np.arange(time[0], time[-1], step)
    even = np.interp(grid, time, value)
    width = max(1, int(round(window / step)))
    if width > len(grid):
        raise MeasureError(f"the record is shorter than the {window * 1e9:.0f} ns window")
    total = np.concatenate(([0.0], np.cumsum(even)))
    return grid[width // 2:len(grid) - width + 1 + width // 2], (total[width:] - total[:-width]) / width


def powerup_figures(time, sources, pins, source_ohm, threshold, window=20e-9, step=0.5e-9):
    """Most channels conducting at once, and the largest current that any input source sinks.

    Each input current is averaged over the window first. The charge that a bus step pushes
    through the capacitance of an off switch then averages out, where conduction does not."""
    currents = (np.atleast_2d(sources) - np.atleast_2d(pins)) / source_ohm
    averaged = np.array([moving_average(time, current, window, step)[1] for current in currents])
    conducting = np.sum(np.abs(averaged) > threshold, axis=0)
    return int(np.max(conducting)), float(max(0.0, -np.min(averaged)))


# Break-before-make

def conductance(table, gn, gp):
    """Switch conductance at gate voltages (gn, gp), bilinear in a table (gn axis, gp axis, values)."""
    axis_n, axis_p, values = table
    gn = np.clip(gn, axis_n[0], axis_n[-1])
    gp = np.clip(gp, axis_p[0], axis_p[-1])
    i = np.clip(np.searchsorted(axis_n, gn) - 1, 0, len(axis_n) - 2)
    j = np.clip(np.searchsorted(axis_p, gp) - 1, 0, len(axis_p) - 2)
    u = (gn - axis_n[i]) / (axis_n[i + 1] - axis_n[i])
    v = (gp - axis_p[j]) / (axis_p[j + 1] - axis_p[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def grid_table(gn, gp, value):
    """A table from scattered rows of a nested sweep."""
    axis_n, axis_p = np.unique(np.round(gn, 6)), np.unique(np.round(gp, 6))
    if len(axis_n) < 2 or len(axis_p) < 2 or len(gn) != len(axis_n) * len(axis_p):
        raise MeasureError(f"the table is not a full grid ({len(gn)} rows for {len(axis_n)} x {len(axis_p)})")
    values = np.full((len(axis_n), len(axis_p)), np.nan)
    values[np.searchsorted(axis_n, np.round(gn, 6)), np.searchsorted(axis_p, np.round(gp, 6))] = value
    if np.isnan(values).any():
        raise MeasureError("the table has holes")
    return axis_n, axis_p, values


def crossing(time, signal, level, rising, after):
    """First time after 'after' at which signal crosses level in the given direction."""
    above = signal > level
    change = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))
    if change.size == 0:
        return None
    k = change[0]
    return float(time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k]))


def gap(time, old, new, old_on, new_on, edge, share=0.01):
    """Time from the old switch opening to the new one closing, each judged at share of its on-conductance."""
    opened = crossing(time, old / old_on, share, False, edge - 1e-12)
    closed = crossing(time, new / new_on, share, True, edge - 1e-12)
    if opened is None:
        raise MeasureError(f"the old switch never opens after {edge * 1e9:.1f} ns")
    if closed is None:
        raise MeasureError(f"the new switch never closes after {edge * 1e9:.1f} ns")
    return closed - opened


def forward_bias(well, terminals):
    """Largest voltage by which any P+ terminal in an n-well rises above the well."""
    well = np.asarray(well, dtype=float)
    if well.ndim != 1 or well.size == 0:
        raise MeasureError("no samples of the well")
    rows = [np.asarray(terminal, dtype=float) for terminal in terminals]
    if not rows or any(row.shape != well.shape for row in rows):
        raise MeasureError("every terminal needs one sample for each sample of the well")
    excess = np.max(np.stack(rows) - well, axis=0)
    if not np.all(np.isfinite(excess)):
        raise MeasureError("a well or terminal sample is not finite")
    return float(np.max(excess))


def most_conducting(ratios, share=0.01):
    """Most channels at once whose conductance is above share of their on-conductance.

    ratios holds one row per channel, each channel's conductance over its own on-conductance."""
    ratios = np.atleast_2d(ratios)
    if ratios.shape[1] == 0:
        raise MeasureError("no samples of channel conductance")
    if not np.all(np.isfinite(ratios)):
        raise MeasureError("a channel conductance is not finite")
    return int(np.max(np.sum(ratios > share, axis=0)))


def edge_time(time, pin, rising, after):
    """First time after 'after' at which a logic pin crosses half its highest level."""
    found = crossing(time, pin, logic_threshold(pin), rising, after)
    if found is None:
        raise MeasureError(f"the pin has no {'rising' if rising else 'falling'} edge after {after * 1e9:.1f} ns")
    return found


def switch_delay(time, pin, ratio, rising, after, share=0.01):
    """Edge of the pin, and the time from it until the switch passes share of its on-conductance.

    A rising pin must close the switch and a falling pin open it. The switch must sit on the
    other side of share at the edge, so that an edge that moves nothing fails."""
    edge = edge_time(time, pin, rising, after)
    before = float(np.interp(edge, time, ratio))
    if (before > share) == rising:
        raise MeasureError(f"the switch is already {'closed' if rising else 'open'} at the edge at {edge * 1e9:.1f} ns")
    passed = crossing(time, ratio, share, rising, edge)
    if passed is None:
        raise MeasureError(f"the switch never {'closes' if rising else 'opens'} after the edge at {edge * 1e9:.1f} ns")
    return edge, passed - edge


def largest_share(time, ratio, start, stop):
    """Largest magnitude of conductance, as a share of the on-conductance, from start to stop.

    An open switch maps to a few parts per billion of either sign through the table."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return float(np.max(np.abs(ratio[inside])))


def code_duration(time, codes, code, start, stop):
    """Time that the address spends at one code from start to stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    span, held = time[inside], codes[inside] == code
    return float(np.sum(np.diff(span) * held[:-1]))


def conducting_steps(time, out, bits, order, limit, hold):
    """Held codes during which out leaves 0 V by more than limit while every switch must stay open.

    order lists the codes that the address must hold, in turn. Samples passed between two held
    codes count towards the later one."""
    steps = stable_steps(time, address_codes(bits, logic_threshold(bits)), hold)
    found = [code for code, _, _, _ in steps]
    if found != list(order):
        raise MeasureError(f"the address holds {found}, not {list(order)}")
    conducting, first = [], 0
    for code, _, _, last in steps:
        if np.max(np.abs(out[first:last + 1])) > limit:
            conducting.append(code)
        first = last + 1
    return conducting


def smallest(figures):
    """The smallest (name, value) pair."""
    if not figures:
        raise MeasureError("no figure to choose from")
    return min(figures, key=lambda pair: pair[1])


def largest(figures):
    if not figures:
        raise MeasureError("no figure to choose from")
    return max(figures, key=lambda pair: pair[1])


# Commands

def in_run_folder(path):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        return os.path.join(folder, path)
    return path


def command_mux(arguments):
    data = read_columns(in_run_folder(arguments.file), 13)
    errors, codes = selection_errors(data[:, 0], data[:, 1], data[:, 2:5].T, data[:, 5:13].T)
    print(f"sel_errors = {errors}")
    if codes:
        print("wrong codes: " + " ".join(map(str, codes)))


def routing_errors(codes, out, inputs, tolerance=0.1):
    """Codes of a DC sweep whose output is not the addressed input."""
    inputs = np.atleast_2d(inputs)
    if sorted(codes) != list(range(len(inputs))):
        raise MeasureError(f"the sweep holds codes {sorted(codes)}, not 0 to {len(inputs) - 1}")
    wrong = []
    for row, code in enumerate(codes):
        distance = np.abs(out[row] - inputs[:, row])
        if distance[code] > tolerance or int(np.argmin(distance)) != code:
            wrong.append(code)
    return wrong


def command_route(arguments):
    """velsel16d: each side of the addressed pair on its own bus, and nothing on either bus with en low."""
    enabled = read_columns(in_run_folder(arguments.enabled), 36)
    disabled = read_columns(in_run_folder(arguments.disabled), 36)
    wrong = set()
    for column, first in ((2, 4), (3, 20)):
        codes = np.rint(enabled[:, 1]).astype(int)
        found = routing_errors(codes, enabled[:, column], enabled[:, first:first + 16].T)
        wrong |= set(found)
        if found:
            print(f"wrong codes on {'outp' if column == 2 else 'outn'}: " + " ".join(map(str, found)))
    print(f"sel_errors = {len(wrong)}")

    codes = np.rint(disabled[:, 1]).astype(int)
    if sorted(codes) != list(range(16)):
        raise MeasureError(f"the disabled sweep holds codes {sorted(codes)}, not 0 to 15")
    level = np.maximum(np.abs(disabled[:, 2]), np.abs(disabled[:, 3]))
    conducting = sorted(int(code) for code in codes[level > arguments.limit_mv * 1e-3])
    print(f"largest bus level with en low: {np.max(level) * 1e3:.4f} mV")
    print(f"channels_on = {len(conducting)}")
    if conducting:
        print("conducting with en low at codes: " + " ".join(map(str, conducting)))


def command_ron(arguments):
    data = read_columns(in_run_folder(arguments.file), 12)
    worst, flattest = [], []
    for code in range(8):
        rows = data[np.isclose(data[:, 1], code)]
        if len(rows) < 3:
            raise MeasureError(f"the sweep of channel {code} is missing")
        peak, flat = on_resistance(rows[:, 2], rows[:, 3 + code], rows[:, 11], arguments.source_ohm)
        worst.append((code, peak))
        flattest.append((code, flat))
    channel, peak = largest(worst)
    print(f"ron_max_ohm = {peak:.4f}")
    print(f"ron_max_channel = {channel}")
    channel, flat = largest(flattest)
    print(f"ron_flat_ohm = {flat:.4f}")
    print(f"ron_flat_channel = {channel}")


def command_ron_pairs(arguments):
    """velsel16d: Ron of each side per pair, and the difference within each pair."""
    pairs = arguments.pairs
    data = read_columns(in_run_folder(arguments.file), 5 + 2 * pairs)
    peaks = {"p": [], "n": []}
    flats = {"p": [], "n": []}
    differences = []
    for code in range(pairs):
        rows = data[np.isclose(data[:, 1], code)]
        if len(rows) < 3:
            raise MeasureError(f"the sweep of pair {code} is missing")
        curves = {}
        for side, pin, out in (("p", 3 + code, 3 + 2 * pairs), ("n", 3 + pairs + code, 4 + 2 * pairs)):
            curves[side] = ron_window(rows[:, 2], rows[:, pin], rows[:, out], arguments.source_ohm)
            peaks[side].append((code, float(np.max(curves[side][1]))))
            flats[side].append((code, float(np.ptp(curves[side][1]))))
        differences.append((code, pair_difference(curves["p"], curves["n"])))

    # Report each side's worst pair, then the pair difference
    for side in ("p", "n"):
        pair, peak = largest(peaks[side])
        print(f"ron_max_{side}_ohm = {peak:.4f}")
        print(f"ron_max_{side}_pair = {pair}")
        pair, flat = largest(flats[side])
        print(f"ron_flat_{side}_ohm = {flat:.4f}")
        print(f"ron_flat_{side}_pair = {pair}")
    pair, difference = largest(differences)
    print(f"ron_pair_diff_ohm = {difference:.5f}")
    print(f"ron_pair_diff_pair = {pair}")


def command_settle(arguments):
    outputs, bits = arguments.outputs, arguments.bits
    data = read_columns(in_run_folder(arguments.file), 1 + outputs + bits)
    times = []
    for output in range(outputs):
        label = f"out {output + 1}, " if outputs > 1 else ""
        for when, value in settling_times(data[:, 0], data[:, 1 + output], data[:, 1 + outputs:].T):
            print(f"{label}step at {when * 1e9:.1f} ns settles in {value * 1e9:.2f} ns")
            times.append((when, value))
    edge, worst = largest(times)
    print(f"settle_ns = {worst * 1e9:.3f}")


def command_off(arguments):
    data = read_columns(in_run_folder(arguments.file), 5)
    codes = conducting_steps(data[:, 0], data[:, 1], data[:, 2:5].T, arguments.codes,
                             arguments.limit_mv * 1e-3, arguments.hold_ns * 1e-9)
    print(f"channels_on = {len(codes)}")
    if codes:
        print("conducting at codes: " + " ".join(map(str, codes)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Velsel bench measurements")
    commands = parser.add_subparsers(dest="command", required=True)

    thd = commands.add_parser("thd", help="THD of a record (time, value)")
    thd.add_argument("file")
    thd.add_argument("--frequency", type=float, default=20e3)
    thd.add_argument("--periods", type=int, default=4)
    thd.add_argument("--prefix", default="")
    thd.set_defaults(run=command_thd)

    thd_diff = commands.add_parser("thd-diff", help="velsel16d's differential THD and each side's (time, outp, outn)")
    thd_diff.add_argument("file")
    thd_diff.add_argument("--frequency", type=float, default=20e3)
    thd_diff.add_argument("--periods", type=int, default=4)
    thd_diff.set_defaults(run=command_thd_diff)

    mux = commands.add_parser("mux", help="selection errors (time, out, a0..a2, in0..in7)")
    mux.add_argument("file")
    mux.set_defaults(run=command_mux)

    route = commands.add_parser("route", help="velsel16d's routing and en-low levels from two DC sweeps "
                                "(sweep, code, outp, outn, inp0..inp15, inn0..inn15)")
    route.add_argument("enabled")
    route.add_argument("disabled")
    route.add_argument("--limit-mv", type=float, default=10)
    route.set_defaults(run=command_route)

    ron = commands.add_parser("ron", help="Ron per channel (sweep, code, source, in0..in7, out)")
    ron.add_argument("file")
    ron.add_argument("--source-ohm", type=float, default=1e3)
    ron.set_defaults(run=command_ron)

    ron_pairs = commands.add_parser("ron-pairs", help="velsel16d's Ron per side and pair difference (sweep, code, source, inp0..15, inn0..15, outp, outn)")
    ron_pairs.add_argument("file")
    ron_pairs.add_argument("--source-ohm", type=float, default=1e3)
    ron_pairs.add_argument("--pairs", type=int, default=16)
    ron_pairs.set_defaults(run=command_ron_pairs)

    settle = commands.add_parser("settle", help="settling time (time, one or more outputs, address bits)")
    settle.add_argument("file")
    settle.add_argument("--outputs", type=int, default=1)
    settle.add_argument("--bits", type=int, default=3)
    settle.set_defaults(run=command_settle)

    off = commands.add_parser("off", help="held codes with out away from 0 V, every switch open (time, out, a0..a2)")
    off.add_argument("file")
    off.add_argument("--codes", type=int, nargs="+", required=True)
    off.add_argument("--hold-ns", type=float, default=50)
    off.add_argument("--limit-mv", type=float, default=10)
    off.set_defaults(run=command_off)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except MeasureError as error:
        print(f"measure {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
