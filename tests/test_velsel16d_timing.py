import re

import numpy as np
import pytest

import gap16
import measure
import powerup16
import skew
import skew16
from measure import MeasureError

VDD, VDD12 = 3.3, 1.2


def array_body():
    nets = "".join(f"X{k} out gp{k} in{k} xtg{k}_nw gn{k} sg13_hv_pmos w=50u l=0.4u\n" for k in range(8))
    return ".subckt velsel_array end0 in0 out vdd33 vss\n" + nets + ".ends\n"


def netlist(tmp_path, arrays=("xarrp0", "xarrp1", "xarrn0", "xarrn1")):
    top = "".join(f"{name} end0 in0 out{name[4]} vdd33 vss velsel_array\n" for name in arrays)
    path = tmp_path / "cells.spice"
    path.write_text(array_body() + ".subckt velsel16d outp outn vdd33 vss\n" + top + ".ends velsel16d\n")
    return path


def sampled(text, time):
    words = text[len("pwl("):-1].split()
    knots = [float(word.rstrip("n")) * (1e-9 if word.endswith("n") else 1) for word in words[::2]]
    return np.interp(time, knots, [float(word) for word in words[1::2]])


def linear_table():
    """Conductance equal to gn over vdd33, so a switch is on at gn = vdd33 whatever gp is."""
    axis = np.array([0.0, VDD])
    return axis, axis, np.array([[0.0, 0.0], [1.0, 1.0]])


def closing(time, codes, enabled, channel, close_ns):
    """Gate of a channel that closes once it has been addressed and enabled for close_ns, and opens at once."""
    wanted = (codes == channel) & enabled
    since = np.full_like(time, -1.0)
    for first, last in measure.segments(wanted.astype(int)):
        if wanted[first]:
            since[first:last + 1] = time[first:last + 1] - time[first]
    return VDD * (since >= close_ns * 1e-9)


def mux_signals(time, bits, channels, close_ns, enabled=None):
    """Signals of both buses, each channel closing after the delay that close_ns gives its bus."""
    codes = measure.address_codes(bits, VDD12 / 2)
    enabled = np.ones_like(time, dtype=bool) if enabled is None else enabled
    signals = {f"a{bit}": bits[bit] for bit in range(len(bits))}
    for bus in gap16.BUSES:
        for channel in channels:
            signals[bus, "gn", channel] = closing(time, codes, enabled, channel, close_ns[bus])
            signals[bus, "gp", channel] = np.zeros_like(time)
    return signals


# Probes and levels of the gap bench

def test_gate_probes_name_the_array_of_each_half(tmp_path):
    path = netlist(tmp_path)
    assert gap16.gate_probes(path, "p", [7, 8]) == ["v(xdut.xarrp0.gn7)", "v(xdut.xarrp0.gp7)",
                                                     "v(xdut.xarrp1.gn0)", "v(xdut.xarrp1.gp0)"]
    assert gap16.well_probes(path, "n", [0, 15]) == ["v(xdut.xarrn0.xtg0_nw)", "v(xdut.xarrn1.xtg7_nw)"]


def test_missing_array_fails(tmp_path):
    with pytest.raises(MeasureError):
        gap16.gate_probes(netlist(tmp_path, ("xarrp0", "xarrp1", "xarrn0")), "n", [15])


def test_every_transition_swings_between_the_ends_on_both_buses():
    levels = gap16.levels()
    for old, new in zip(gap16.SEQUENCE, gap16.SEQUENCE[1:]):
        for bus in gap16.BUSES:
            assert {levels[bus, old], levels[bus, new]} == {gap16.LOW, gap16.HIGH}
        assert levels["p", new] != levels["n", new]


def test_sequence_crosses_the_arrays_and_changes_all_four_bits():
    pairs = list(zip(gap16.SEQUENCE, gap16.SEQUENCE[1:]))
    assert (7, 8) in pairs
    assert any(old ^ new == 15 and old // 8 != new // 8 for old, new in pairs)


def gap_record(close_ns):
    stop = len(gap16.SEQUENCE) * gap16.STEP_NS * 1e-9
    time = np.linspace(0, stop, int(stop / 0.1e-9) + 1)
    bits = np.array([sampled(gap16.bbm.bit_wave(bit, VDD12, gap16.SEQUENCE, gap16.STEP_NS), time)
                     for bit in range(gap16.BITS)])
    return time, mux_signals(time, bits, gap16.CHANNELS, close_ns)


def tables():
    return {level: linear_table() for level in (gap16.LOW, gap16.MID, gap16.HIGH)}


@pytest.mark.parametrize("close_p, close_n", [(40, 25), (25, 40)])
def test_gap_of_each_bus_in_either_order(close_p, close_n):
    time, signals = gap_record({"p": close_p, "n": close_n})
    gaps = gap16.run_gaps(time, signals, tables(), gap16.levels())
    assert len(gaps) == 2 * (len(gap16.SEQUENCE) - 1)
    for bus, close in (("p", close_p), ("n", close_n)):
        values = [value for side, _, value in gaps if side == bus]
        assert values == pytest.approx([close * 1e-9] * len(values), abs=0.3e-9)
    _, worst = measure.smallest([(label, value) for _, label, value in gaps])
    assert worst == pytest.approx(min(close_p, close_n) * 1e-9, abs=0.3e-9)


def test_gap_is_negative_when_the_new_channel_closes_first():
    time, signals = gap_record({"p": 40, "n": 40})
    codes = measure.address_codes([signals[f"a{bit}"] for bit in range(4)], VDD12 / 2)
    signals["n", "gn", 7] = np.interp(time - 20e-9, time, signals["n", "gn", 7])
    signals["n", "gn", 8] = closing(time, codes, np.ones_like(time, dtype=bool), 8, 5)
    gaps = gap16.run_gaps(time, signals, tables(), gap16.levels())
    first = next(value for side, label, value in gaps if side == "n" and label.startswith("7 to 8"))
    assert first == pytest.approx(-15e-9, abs=0.3e-9)
    assert min(value for side, _, value in gaps if side == "p") > 35e-9


def test_gap_needs_the_listed_sequence():
    time, signals = gap_record({"p": 40, "n": 40})
    signals["a3"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        gap16.run_gaps(time, signals, tables(), gap16.levels())


def well_signals(kick_p=0.0, kick_n=0.0):
    flat = np.full(5, 3.3)
    bump = np.array([0, 0, 1, 0, 0])
    signals = {"vdd33": flat}
    for bus, kick in (("p", kick_p), ("n", kick_n)):
        signals[bus, "out"] = np.full(5, 1.65)
        for channel in gap16.CHANNELS:
            signals[bus, "nw", channel] = flat + (kick * bump if channel == 8 else 0)
            signals[bus, "in", channel] = np.full(5, 3.1)
    return signals


@pytest.mark.parametrize("kick_p, kick_n", [(0.42, 0.2), (0.2, 0.42)])
def test_well_forward_takes_the_worst_bus_in_either_order(kick_p, kick_n):
    where, value = gap16.well_forward(well_signals(kick_p, kick_n))
    assert value == pytest.approx(0.42)
    assert f"out{'p' if kick_p > kick_n else 'n'} channel 8" in where and "above vdd33" in where


def test_probes_read_names_each_column_and_rejects_a_short_record(tmp_path):
    columns = gap16.Probes()
    columns.add("a0", "v(a0)")
    columns.add(("p", "gn", 7), "v(xdut.xarrp0.gn7)")
    np.savetxt(tmp_path / "run.dat", np.array([[0, 1.2, 3.3], [1e-9, 0, 0.1]]))
    time, signals = columns.read(tmp_path / "run.dat")
    assert time[1] == 1e-9 and signals["p", "gn", 7][0] == 3.3 and signals["a0"][1] == 0
    columns.add("vdd33", "v(vdd33)")
    with pytest.raises(MeasureError):
        columns.read(tmp_path / "run.dat")


# Address skew

PASSED = [[7, 15, 14, 12, 8], [8, 0, 1, 3, 7], [7, 6, 4, 0, 8], [8, 9, 11, 15, 7],
          [7, 15, 8], [8, 0, 7], [7, 0, 8], [8, 15, 7], [7, 4, 8], [8, 11, 7]]


def skew_record(close_ns):
    stop = (len(skew16.STEPS) + 1) * skew16.STEP_NS * 1e-9
    time = np.linspace(0, stop, int(stop / 0.1e-9) + 1)
    bits = np.array([sampled(skew.bit_wave(bit, VDD12, skew16.FIRST, skew16.STEPS, skew16.STEP_NS), time)
                     for bit in range(4)])
    return time, bits, mux_signals(time, bits, skew16.CHANNELS, close_ns)


def test_skew_steps_pass_through_the_listed_codes():
    time, bits, _ = skew_record({"p": 40, "n": 40})
    codes = measure.address_codes(bits, VDD12 / 2)
    for index, (passed, (_, arrivals)) in enumerate(zip(PASSED, skew16.STEPS)):
        inside = (time > (index + 1) * skew16.STEP_NS * 1e-9 - 1e-9) & (time < (index + 2) * skew16.STEP_NS * 1e-9)
        found = [int(codes[inside][first]) for first, _ in measure.segments(codes[inside])]
        assert found == passed
        assert max(arrivals) - min(arrivals) == 15


def test_skew_of_a_correct_mux():
    time, _, signals = skew_record({"p": 40, "n": 30})
    most, gaps = skew16.analyse(time, signals, tables(), skew16.levels())
    assert most == 1
    assert len(gaps) == 2 * len(skew16.STEPS)
    assert measure.smallest(gaps)[1] == pytest.approx(45e-9, abs=0.3e-9)
    assert "on outn" in measure.smallest(gaps)[0]


def test_skew_counts_a_glitch_that_closes_a_channel():
    time, _, signals = skew_record({"p": 40, "n": 40})
    stray = (time > 1015e-9) & (time < 1060e-9)
    signals["n", "gn", 0] = np.where(stray, VDD, signals["n", "gn", 0])
    most, _ = skew16.analyse(time, signals, tables(), skew16.levels())
    assert most == 2


def enable_record(close_ns, stray=None):
    stop = (len(skew16.ENABLE_STEPS) + 1) * skew.ENABLE_STEP_NS * 1e-9
    time = np.linspace(0, stop, int(stop / 0.1e-9) + 1)
    waves, enable = skew.enable_waves(VDD12, skew16.ENABLE_FIRST, skew16.ENABLE_STEPS, 4)
    bits = np.array([sampled(wave, time) for wave in waves])
    enable = sampled(enable, time)
    signals = mux_signals(time, bits, skew16.CHANNELS, {"p": close_ns, "n": close_ns}, enable > VDD12 / 2)
    signals["en"] = enable
    if stray:
        bus, channel, start, stop = stray
        signals[bus, "gn", channel] = np.where((time > start) & (time < stop), VDD, signals[bus, "gn", channel])
    return time, signals


def test_enable_steps_alternate_between_7_and_8():
    assert skew16.ENABLE_FIRST == (7, False)
    assert [code for code, _, _ in skew16.ENABLE_STEPS] == [8, 7] * 4
    assert [(on, delay) for _, on, delay in skew16.ENABLE_STEPS] == [(on, delay) for _, on, delay in skew.ENABLE_STEPS]


def test_enable_of_a_correct_mux():
    time, signals = enable_record(40)
    assert skew16.enable_channels(time, signals, tables()) == 1


def test_enable_counts_an_overlap_on_either_bus():
    for bus in ("p", "n"):
        time, signals = enable_record(40, (bus, 3, 250e-9, 300e-9))
        assert skew16.enable_channels(time, signals, tables()) == 2


def test_enable_fails_when_no_channel_closes():
    time, signals = enable_record(200)
    with pytest.raises(MeasureError):
        skew16.enable_channels(time, signals, tables())


# Power-up

def ramp_start(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(source + " "))
    words = re.search(r"pwl\((.*)\)", line).group(1).split()
    for time, value, following in zip(words[::2], words[1::2], words[3::2]):
        if value == "0" and following != "0":
            return float(time.rstrip("u")) * 1e-6
    raise AssertionError(f"{source} never rises")


def test_powerup_decks_keep_the_allowed_order(tmp_path):
    path = netlist(tmp_path)
    for deck in (powerup16.transient_deck(path), powerup16.disabled_deck(path)):
        assert ramp_start(deck, "vdd33") == 0
        assert min(ramp_start(deck, f"vsrc{bus}{channel}") for bus in "pn" for channel in range(16)) > 10e-6
        assert ramp_start(deck, "vdd12") > max(ramp_start(deck, f"vsrc{bus}{channel}")
                                               for bus in "pn" for channel in range(16))
    disabled = powerup16.disabled_deck(path)
    assert "vaden aden 0 0" in disabled
    assert ramp_start(disabled, "voutp") > 10e-6 and ramp_start(disabled, "voutn") > 10e-6
    assert "{outlevel}" in disabled and "alterparam outlevel = 3.1" in disabled
    assert [float(level) for level in re.findall(r"wrdata disabled_([\d.]+)\.dat", disabled)] == [0.2, 3.1]


def test_powerup_inputs_span_the_range_on_both_buses():
    for bus in "pn":
        assert len(powerup16.INPUTS[bus]) == 16
        assert min(powerup16.INPUTS[bus]) == 0.2 and max(powerup16.INPUTS[bus]) == 3.1


def powerup_signals(closed=(), enable=0.0, stop=25e-6):
    """vdd33 ramps to its level by 10 us; each (bus, channel) in closed is on from 20 us."""
    time = np.linspace(0, stop, int(stop / 10e-9) + 1)
    signals = {"vdd33": np.clip(time / 10e-6, 0, 1) * VDD, "en": np.full_like(time, enable)}
    for bus in "pn":
        for channel in range(16):
            on = (bus, channel) in closed
            signals[bus, "gn", channel] = np.where(on & (time > 20e-6), VDD, 0.0)
            signals[bus, "gp", channel] = np.zeros_like(time)
            signals[bus, "src", channel] = np.zeros_like(time)
            signals[bus, "in", channel] = np.zeros_like(time)
    return time, signals


def powerup_tables():
    levels = set(powerup16.INPUTS["p"] + powerup16.INPUTS["n"])
    return {level: linear_table() for level in levels}


def test_powerup_counts_channels_on_each_bus():
    time, signals = powerup_signals(stop=80e-6)
    assert powerup16.sequences(time, signals, VDD, powerup_tables())["channels_max"] == 0
    time, signals = powerup_signals(stop=80e-6, closed={("p", 13), ("n", 13)})
    assert powerup16.sequences(time, signals, VDD, powerup_tables())["channels_max"] == 1
    time, signals = powerup_signals(stop=80e-6, closed={("n", 13), ("n", 2)})
    assert powerup16.sequences(time, signals, VDD, powerup_tables())["channels_max"] == 2


def test_powerup_keeps_the_two_orders_apart():
    time, signals = powerup_signals(stop=80e-6)
    for channel, level in ((4, 2.1), (5, 0.6)):
        late = time > 60e-6
        signals["n", "src", channel] = np.where(late, level, 0.0)
        signals["n", "in", channel] = np.where(late, 1.5, 0.0)
    early = (time > 12e-6) & (time < 20e-6)
    signals["p", "src", 3] = np.where(early, 2.7, 0.0)
    signals["p", "in", 3] = np.where(early, 2.7 + 8e-3, 0.0)
    found = powerup16.sequences(time, signals, VDD, powerup_tables())
    assert found["cross_ua"] == pytest.approx(8, rel=1e-3)
    assert found["late_channels_max"] == 2
    assert found["late_cross_ua"] == pytest.approx(900, rel=1e-3)


def test_powerup_needs_both_orders_in_its_record():
    time, signals = powerup_signals()
    with pytest.raises(MeasureError):
        powerup16.sequences(time, signals, VDD, powerup_tables())


def test_disabled_powerup_counts_a_closing_channel_and_rejects_a_high_en():
    time, signals = powerup_signals()
    assert powerup16.disabled(time, signals, VDD, VDD12, powerup_tables(), 0.2) == 0
    time, signals = powerup_signals({("n", 9)})
    assert powerup16.disabled(time, signals, VDD, VDD12, powerup_tables(), 3.1) == 1
    time, signals = powerup_signals(enable=0.7)
    with pytest.raises(MeasureError):
        powerup16.disabled(time, signals, VDD, VDD12, powerup_tables(), 0.2)
