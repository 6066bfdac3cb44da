import math

import numpy as np
import pytest

from cupric_polar import measure, post


def series_trap(frequency, resistance=0.5, inductance=0.55e-9, capacitance=11.6e-12):
    omega = 2 * math.pi * np.asarray(frequency)
    return resistance + 1j * (omega * inductance - 1 / (omega * capacitance))


def record(frequency, impedance):
    return {"frequency": np.asarray(frequency, dtype=float), "z_re": np.real(impedance), "z_im": np.imag(impedance)}


def test_worst_of_each_window_on_a_known_trap():
    frequency = np.linspace(0.5e9, 6e9, 1101)
    figures = post.impedance_figures(frequency, series_trap(frequency))
    # a series RLC rises away from its resonance, so each window's worst lies at its edge farthest from it
    for name, edge in (("z_b1_ohm", 1920e6), ("z_b3_ohm", 1710e6), ("z_h2_ohm", 3960e6), ("z_h3_ohm", 5940e6)):
        assert figures[name] == pytest.approx(abs(series_trap(edge)), rel=1e-3)
    assert figures["z_f0_ohm"] == pytest.approx(abs(series_trap(1.95e9)), rel=1e-2)


def test_window_edge_between_grid_points_is_interpolated():
    frequency = np.arange(0.5e9, 6.0001e9, 7e6)  # no grid point falls on 1920 MHz
    figures = post.impedance_figures(frequency, series_trap(frequency))
    assert figures["z_b1_ohm"] == pytest.approx(abs(series_trap(1920e6)), rel=0.02)


def test_peak_inside_a_window_is_found():
    frequency = np.linspace(0.5e9, 6e9, 1101)
    impedance = np.full(len(frequency), 0.5 + 0j)
    impedance[np.argmin(abs(frequency - 3500e6))] = 12.0
    figures = post.impedance_figures(frequency, impedance)
    assert figures["z_h2_ohm"] == pytest.approx(12.0)
    assert figures["z_h3_ohm"] == pytest.approx(0.5)


def test_record_short_of_a_window_fails():
    frequency = np.linspace(0.5e9, 5.9e9, 1081)
    with pytest.raises(measure.RecordError, match="short of"):
        post.impedance_figures(frequency, series_trap(frequency))


def test_csv_names_its_corner(tmp_path):
    frequency = np.linspace(0.5e9, 6e9, 1101)
    figures = post.vdrain_z(record(frequency, series_trap(frequency)), tmp_path, "ss_hot")
    lines = (tmp_path / "vdrain_z.csv").read_text().splitlines()
    assert "ss_hot" in lines[0] and lines[0].startswith("#")
    assert lines[1] == "freq_hz,z_ohm,phase_deg"
    assert len(lines) == 2 + len(frequency)
    first = [float(field) for field in lines[2].split(",")]
    assert first[1] == pytest.approx(abs(series_trap(0.5e9)), rel=1e-5)
    assert figures["z_b1_ohm"] > 0
