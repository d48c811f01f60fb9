import re

import numpy as np
import pytest

import powerup
from measure import MeasureError

VDD, VDD12 = 3.3, 1.2


def ramp_start(deck, source):
    """Time at which a source's pwl leaves 0 V, in seconds."""
    line = next(line for line in deck.splitlines() if line.startswith(source + " "))
    words = re.search(r"pwl\((.*)\)", line).group(1).split()
    for (time, value), (_, following) in zip(zip(words[::2], words[1::2]), zip(words[2::2], words[3::2])):
        if value == "0" and following != "0":
            return float(time.rstrip("u")) * 1e-6
    raise AssertionError(f"{source} never rises")


def test_disabled_deck_keeps_the_allowed_order_and_en_low(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt velsel a b\nxarray x velsel_array\n.ends\n"
                       ".subckt velsel_array x\n" + "".join(f"* gn{k} gp{k}\n" for k in range(8)) + ".ends\n")
    deck = powerup.disabled_deck(netlist)
    vdd33_up = 10e-6
    assert ramp_start(deck, "vdd33") == 0
    assert ramp_start(deck, "vsrc0") > vdd33_up
    assert ramp_start(deck, "vout") > vdd33_up
    assert ramp_start(deck, "vdd12") > ramp_start(deck, "vout")
    assert "vaden aden 0 0" in deck
    assert [float(level) for level in re.findall(r"wrdata disabled_([\d.]+)\.dat", deck)] == powerup.OUT_LEVELS


def gate_table():
    axis = np.array([0.0, VDD])
    return axis, axis, np.array([[0.5, 0.0], [1.0, 0.5]])


def write_disabled(folder, level, closed=None, enable=0.0):
    time = np.linspace(0, 25e-6, 2501)
    supply = np.clip(time / 10e-6, 0, 1) * VDD
    columns = [time, supply, np.full_like(time, enable)]
    for channel in range(8):
        on = channel == closed
        columns += [np.where(on & (time > 20e-6), VDD, 0.0), np.where(on & (time > 20e-6), 0.0, VDD)]
    np.savetxt(folder / f"disabled_{level}.dat", np.column_stack(columns))


def tables():
    return {level: gate_table() for level in powerup.INPUTS}


def test_disabled_channels_of_a_held_enable(tmp_path):
    write_disabled(tmp_path, 0.2)
    assert powerup.disabled_channels(tmp_path, 0.2, VDD, VDD12, tables()) == 0


def test_disabled_channels_counts_a_channel_that_closes(tmp_path):
    write_disabled(tmp_path, 3.1, closed=5)
    assert powerup.disabled_channels(tmp_path, 3.1, VDD, VDD12, tables()) == 1


def test_disabled_channels_allow_a_floating_en_but_not_a_high_one(tmp_path):
    write_disabled(tmp_path, 0.2, enable=0.4)
    assert powerup.disabled_channels(tmp_path, 0.2, VDD, VDD12, tables()) == 0
    write_disabled(tmp_path, 0.2, enable=0.7)
    with pytest.raises(MeasureError):
        powerup.disabled_channels(tmp_path, 0.2, VDD, VDD12, tables())


def test_disabled_channels_needs_its_record(tmp_path):
    with pytest.raises(MeasureError):
        powerup.disabled_channels(tmp_path, 0.2, VDD, VDD12, tables())
