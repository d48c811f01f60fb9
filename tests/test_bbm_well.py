import numpy as np
import pytest

import bbm
from measure import MeasureError


def record(wells, inputs, out, supply):
    """Rows of a bbm run: time, three bits, two gates per channel, then wells, inputs, bus and vdd33."""
    samples = len(out)
    columns = [np.arange(samples) * 1e-9, *np.zeros((3 + 2 * len(bbm.CHANNELS), samples))]
    return np.column_stack(columns + list(wells) + list(inputs) + [out, supply])


def flat(level, samples=5):
    return np.full(samples, level)


def test_well_above_vdd33_is_counted():
    wells = [flat(3.3), np.array([3.3, 3.3, 3.72, 3.4, 3.3]), flat(3.3)]
    inputs = [flat(3.1)] * 3
    where, value = bbm.well_forward(record(wells, inputs, flat(3.0), flat(3.3)))
    assert value == pytest.approx(0.42)
    assert "channel 4" in where and "above vdd33" in where


def test_terminal_above_its_well_is_counted():
    wells = [flat(3.0)] * 3
    inputs = [flat(3.1), flat(3.1), np.array([3.1, 3.35, 3.1, 3.1, 3.1])]
    where, value = bbm.well_forward(record(wells, inputs, flat(3.0), flat(3.3)))
    assert value == pytest.approx(0.35)
    assert "channel 5" in where and "terminals" in where


@pytest.mark.parametrize("first, second", [(0.25, 0.1), (0.1, 0.25)])
def test_worst_junction_wins_in_either_order(first, second):
    supply = flat(3.3)
    wells = [flat(3.3) + np.array([0, first, 0, 0, 0]), flat(3.3), flat(3.3)]
    inputs = [flat(3.1), flat(3.3) + np.array([0, 0, second, 0, 0]), flat(3.1)]
    _, value = bbm.well_forward(record(wells, inputs, flat(3.0), supply))
    assert value == pytest.approx(max(first, second))


def test_missing_samples_fail():
    data = record([flat(3.3)] * 3, [flat(3.1)] * 3, flat(3.0), flat(3.3))
    data[2, -1] = np.nan
    with pytest.raises(MeasureError):
        bbm.well_forward(data)
