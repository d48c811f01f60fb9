import numpy as np
import pytest

import measure
import skew
from measure import MeasureError

VDD, VDD12 = 3.3, 1.2
STOP = (len(skew.ENABLE_STEPS) + 1) * skew.ENABLE_STEP_NS * 1e-9


def sampled(text, time):
    words = text[len("pwl("):-1].split()
    knots = [float(word.rstrip("n")) * (1e-9 if word.endswith("n") else 1) for word in words[::2]]
    return np.interp(time, knots, [float(word) for word in words[1::2]])


def record():
    time = np.linspace(0, STOP, 13501)
    bits, enable = skew.enable_waves(VDD12)
    return time, np.array([sampled(wave, time) for wave in bits]), sampled(enable, time)


def test_enable_edges_lead_and_lag_the_address_as_listed():
    time, bits, enable = record()
    codes = measure.address_codes(bits, VDD12 / 2)
    for index, (code, on, delay) in enumerate(skew.ENABLE_STEPS):
        start = (index + 1) * skew.ENABLE_STEP_NS * 1e-9
        change = np.flatnonzero((time > start) & (codes == code))[0]
        address = time[change]
        edge = measure.edge_time(time, enable, on, start)
        assert address == pytest.approx(start + skew.ENABLE_LEAD_NS * 1e-9, abs=0.2e-9)
        assert edge - address == pytest.approx(delay * 1e-9, abs=0.2e-9)


def linear_table():
    axis = np.array([0.0, VDD])
    return axis, axis, np.array([[0.0, 0.0], [1.0, 1.0]])


def write_enable_run(folder, close_ns=40, extra=None):
    """Each channel closes once its code has been addressed and enabled for close_ns, and opens at once."""
    time, bits, enable = record()
    codes = measure.address_codes(bits, VDD12 / 2)
    enabled = enable > VDD12 / 2
    columns = [time, *bits, enable]
    for channel in range(8):
        wanted = (codes == channel) & enabled
        since = np.full_like(time, -1.0)
        for first, last in measure.segments(wanted.astype(int)):
            if wanted[first]:
                since[first:last + 1] = time[first:last + 1] - time[first]
        gn = VDD * (since >= close_ns * 1e-9)
        if extra and channel == extra[0]:
            gn = np.where((time > extra[1]) & (time < extra[2]), VDD, gn)
        columns += [gn, np.zeros_like(time)]
    np.savetxt(folder / "enable.dat", np.column_stack(columns))


def tables():
    return {level: linear_table() for level in (skew.LOW, skew.MID, skew.HIGH)}


def test_enable_channels_of_a_correct_mux(tmp_path):
    write_enable_run(tmp_path)
    assert skew.enable_channels(tmp_path, tables()) == 1


def test_enable_channels_counts_an_overlap(tmp_path):
    write_enable_run(tmp_path, extra=(6, 250e-9, 300e-9))
    assert skew.enable_channels(tmp_path, tables()) == 2


def test_enable_channels_fails_when_no_channel_closes(tmp_path):
    write_enable_run(tmp_path, close_ns=200)
    with pytest.raises(MeasureError):
        skew.enable_channels(tmp_path, tables())


def test_enable_channels_needs_its_record(tmp_path):
    with pytest.raises(MeasureError):
        skew.enable_channels(tmp_path, tables())
