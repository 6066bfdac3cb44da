import math

import numpy as np
import pytest

from cupric_polar import measure, post

F0 = measure.F0
LOW_AT, BACK_AT, STOP = 100e-9, 200e-9, 210e-9
RETURN_AT, RETURN_STOP = 50e-9, 150e-9


def tone(time, amplitude):
    return amplitude * np.cos(2 * math.pi * F0 * time)


def down_record(low_amplitude, high_amplitude, low_vdrain=0.5, high_vdrain=1.0, back_at=BACK_AT):
    """High range, low range from LOW_AT, segments 1 to 3 back from back_at until STOP."""
    time = np.linspace(0, STOP, int(STOP * F0 * 200) + 1)
    low = (time >= LOW_AT) & (time < back_at)
    return {
        "time": time,
        "v(rf_out)": tone(time, np.where(low, low_amplitude, high_amplitude)),
        "v(xdut.seg_en1)": np.where(low, 0.0, 1.2),
        "v(xdut.xanalog.vdrain)": np.where(low, low_vdrain, high_vdrain) + tone(time, 0.02),
    }


def return_record(low_amplitude, high_amplitude, low_vdrain=0.5, high_vdrain=1.0, stop=RETURN_STOP):
    """Low range until RETURN_AT, then high range until stop."""
    time = np.linspace(0, stop, int(stop * F0 * 200) + 1)
    low = time < RETURN_AT
    return {
        "time": time,
        "v(rf_out)": tone(time, np.where(low, low_amplitude, high_amplitude)),
        "v(xdut.seg_en1)": np.where(low, 0.0, 1.2),
        "v(xdut.xanalog.vdrain)": np.where(low, low_vdrain, high_vdrain) + tone(time, 0.02),
    }


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / 100 * 1e3)


@pytest.mark.parametrize("low_amplitude, high_amplitude", [(0.4, 1.0), (1.0, 0.4)])
def test_power_and_drain_supply_in_low_range(low_amplitude, high_amplitude):
    figures = post.range_change(down_record(low_amplitude, high_amplitude, 0.45, 0.95))
    assert figures["pout_low_dbm"] == pytest.approx(dbm(low_amplitude), abs=0.01)
    assert figures["lo_vdrain_v"] == pytest.approx(0.45, abs=1e-3)


@pytest.mark.parametrize("low_amplitude, high_amplitude", [(0.4, 1.0), (1.0, 0.4)])
def test_power_and_drain_supply_after_the_return(low_amplitude, high_amplitude):
    figures = post.range_return(return_record(low_amplitude, high_amplitude, 0.45, 0.95))
    assert figures["pout_high_dbm"] == pytest.approx(dbm(high_amplitude), abs=0.01)
    assert figures["hi_vdrain_v"] == pytest.approx(0.95, abs=1e-3)


def test_low_range_shorter_than_the_window_fails():
    with pytest.raises(measure.RecordError):
        post.range_change(down_record(0.4, 1.0, back_at=LOW_AT + 10e-9))


def test_segments_that_never_come_back_fail():
    record = down_record(0.4, 1.0)
    record["v(xdut.seg_en1)"] = np.where(record["time"] < LOW_AT, 1.2, 0.0)
    with pytest.raises(measure.RecordError):
        post.range_change(record)


def test_high_range_shorter_than_the_window_fails():
    with pytest.raises(measure.RecordError):
        post.range_return(return_record(0.4, 1.0, stop=RETURN_AT + 10e-9))


def test_segments_that_never_come_on_fail():
    record = return_record(0.4, 1.0)
    record["v(xdut.seg_en1)"] = np.zeros_like(record["time"])
    with pytest.raises(measure.RecordError):
        post.range_return(record)


@pytest.mark.parametrize("function, record", [(post.range_change, down_record(0.4, 1.0)),
                                              (post.range_return, return_record(0.4, 1.0))])
def test_missing_drain_supply_fails(function, record):
    del record["v(xdut.xanalog.vdrain)"]
    with pytest.raises(measure.RecordError):
        function(record)
