import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from cupric_polar import model_bench

CORNER = SimpleNamespace(header=Path("/corner/header.spice"), netlist=Path("/corner/netlist.spice"))


def carrier_line(text):
    return next(line for line in text.split("\n") if line.startswith("vcarrier "))


# SWEEP DECK

def test_sweep_deck_defaults_to_band_i_centre():
    text, ends = model_bench.sweep_deck(CORNER, "high")
    assert carrier_line(text) == "vcarrier carrier_s 0 sin(0 0.6325 1.95g)"
    assert ends[0] == pytest.approx(model_bench.SWEEP_FIRST + 20 / 1.95e9, rel=1e-12)


@pytest.mark.parametrize("frequency, written", [(1.71e9, "1.71g"), (1.7475e9, "1.7475g"), (1.98e9, "1.98g")])
def test_sweep_deck_at_another_carrier(frequency, written):
    text, ends = model_bench.sweep_deck(CORNER, "low", frequency)
    assert carrier_line(text) == f"vcarrier carrier_s 0 sin(0 0.6325 {written})"
    window = 20 / frequency
    assert ends[0] == pytest.approx(model_bench.SWEEP_FIRST + window, rel=1e-12)
    step = model_bench.SWEEP_RAMP + model_bench.SWEEP_SETTLE + window
    assert np.diff(ends) == pytest.approx(np.full(len(ends) - 1, step), rel=1e-9)


# SWEEP FIGURES

def write_sweep(folder, frequency, ends, amplitude=0.8, phase=0.3):
    """rf_out of known amplitude and phase against the carrier source, 20 mA of feed current."""
    time = np.arange(int((ends[-1] + 0.1e-9) * frequency * 200) + 1) / (200 * frequency)
    omega = 2 * math.pi * frequency
    columns = {"time": time, "v(rf_out)": amplitude * np.cos(omega * time + phase),
               "v(vdrain)": np.interp(time, ends, model_bench.SWEEP_LEVELS["high"]),
               "v(carrier_s)": 0.6325 * np.cos(omega * time), "i(vfeed)": np.full(len(time), 20e-3)}
    table = np.column_stack(list(columns.values()))
    (folder / "sweep_high.dat").write_text(" ".join(columns) + "\n"
                                           + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in table) + "\n")


def test_sweep_figures_at_the_carrier_of_the_deck(tmp_path):
    frequency = 1.7475e9
    _, ends = model_bench.sweep_deck(CORNER, "high", frequency)
    write_sweep(tmp_path, frequency, ends)
    corner = SimpleNamespace(folder=tmp_path)
    rows = model_bench.sweep_figures(corner, "high", ends, frequency)
    # 0.8^2 / (2 * 50) = 6.4 mW, 8.0618 dBm; 0.3 rad ahead of the carrier
    for row in rows:
        assert row["pout_dbm"] == pytest.approx(8.0618, abs=0.005)
        assert row["phase"] == pytest.approx(math.degrees(0.3), abs=0.2)
    wrong = model_bench.sweep_figures(corner, "high", ends)
    assert max(abs(row["pout_dbm"] - 8.0618) for row in wrong) > 1
