import math

import numpy as np
import pytest

from cupric_polar import measure, post

F0 = measure.F0
LOW_AT, BACK_AT, OFF_AT, STOP = 100e-9, 200e-9, 300e-9, 350e-9


def range_record(low_amplitude, high_amplitude, low_vdrain=0.5, high_vdrain=1.0, back_at=BACK_AT):
    """High range, low range from LOW_AT, high range again from back_at, every segment off from OFF_AT."""
    time = np.linspace(0, STOP, int(STOP * F0 * 200) + 1)
    low = (time >= LOW_AT) & (time < back_at)
    amplitude = np.where(low, low_amplitude, high_amplitude) * (time < OFF_AT)
    return {
        "time": time,
        "v(rf_out)": amplitude * np.cos(2 * math.pi * F0 * time),
        "v(xdut.seg_en1)": np.where(low | (time >= OFF_AT), 0.0, 1.2),
        "v(xdut.seg_en0)": np.where(time < OFF_AT, 1.2, 0.0),
        "v(xdut.xanalog.vdrain)": np.where(low, low_vdrain, high_vdrain) + 0.02 * np.cos(2 * math.pi * F0 * time),
    }


@pytest.mark.parametrize("low_amplitude, high_amplitude", [(0.4, 1.0), (1.0, 0.4)])
def test_power_and_drain_supply_of_each_range(low_amplitude, high_amplitude):
    figures = post.range_change(range_record(low_amplitude, high_amplitude, 0.45, 0.95))
    assert figures["pout_low_dbm"] == pytest.approx(10 * math.log10(low_amplitude ** 2 / 100 * 1e3), abs=0.01)
    assert figures["pout_high_dbm"] == pytest.approx(10 * math.log10(high_amplitude ** 2 / 100 * 1e3), abs=0.01)
    assert figures["lo_vdrain_v"] == pytest.approx(0.45, abs=1e-3)
    assert figures["hi_vdrain_v"] == pytest.approx(0.95, abs=1e-3)


def test_low_range_shorter_than_the_window_fails():
    with pytest.raises(measure.RecordError):
        post.range_change(range_record(0.4, 1.0, back_at=LOW_AT + 10e-9))


def test_segments_that_never_come_back_fail():
    record = range_record(0.4, 1.0)
    record["v(xdut.seg_en1)"] = np.where(record["time"] < LOW_AT, 1.2, 0.0)
    with pytest.raises(measure.RecordError):
        post.range_change(record)


def test_record_without_the_power_down_fails():
    record = range_record(0.4, 1.0)
    keep = record["time"] < OFF_AT - 1e-9
    with pytest.raises(measure.RecordError):
        post.range_change({name: values[keep] for name, values in record.items()})


def test_missing_drain_supply_fails():
    record = range_record(0.4, 1.0)
    del record["v(xdut.xanalog.vdrain)"]
    with pytest.raises(measure.RecordError):
        post.range_change(record)
