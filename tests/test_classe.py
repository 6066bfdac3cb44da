import math
import subprocess
import sys
from pathlib import Path

import pytest

from cupric_polar import classe

PYTHON = Path(__file__).resolve().parent.parent / "python"


def test_choke_case_matches_the_classic_constants():
    found = classe.constants(0)
    assert found.k_p == pytest.approx(0.5768, abs=2e-4)
    assert found.k_c == pytest.approx(0.1836, abs=2e-4)
    assert found.k_x == pytest.approx(1.1525, abs=2e-4)
    assert math.isinf(found.k_l)
    assert found.drain_peak == pytest.approx(3.562, abs=0.005)
    assert found.loss_factor == pytest.approx(1.365, abs=0.005)


def test_parallel_circuit_end():
    found = classe.constants(1.412)
    assert found.k_p == pytest.approx(1.365, abs=0.005)
    assert found.k_c == pytest.approx(0.685, abs=0.005)
    assert found.k_x == pytest.approx(0.0, abs=0.005)
    assert found.k_l == pytest.approx(0.732, abs=0.005)


def test_first_cut_and_its_element_values():
    found = classe.constants(1.2)
    assert found.k_p == pytest.approx(1.136, abs=0.002)
    assert found.k_c == pytest.approx(0.490, abs=0.002)
    assert found.k_x == pytest.approx(0.441, abs=0.002)
    assert found.k_l == pytest.approx(1.418, abs=0.002)
    values = classe.network(1.2, 35.0, 1.0, ls=1e-9)
    assert values.pout == pytest.approx(32.46e-3, rel=2e-3)
    assert values.c1 == pytest.approx(1.142e-12, rel=3e-3)
    assert values.lf == pytest.approx(4.05e-9, rel=3e-3)
    assert values.lo == pytest.approx(6.23e-9, rel=3e-3)
    assert values.c0 == pytest.approx(4.13e-12, rel=5e-3)


def test_values_scale_with_supply_and_load():
    base = classe.network(1.2, 35.0, 1.0)
    assert classe.network(1.2, 35.0, 0.5).pout == pytest.approx(base.pout / 4, rel=1e-9)
    assert classe.network(1.2, 17.5, 1.0).c1 == pytest.approx(2 * base.c1, rel=1e-9)


@pytest.mark.parametrize("q", [-0.1, 2.5, float("nan"), "1.2", None])
def test_garbled_q_fails(q):
    with pytest.raises(ValueError):
        classe.constants(q)


def test_series_coil_too_small_fails():
    with pytest.raises(ValueError):
        classe.network(0, 35.0, 1.0, ls=1e-9)


@pytest.mark.parametrize("argument", ["abc", "-1"])
def test_command_line_fails_on_garbled_input(argument):
    done = subprocess.run([sys.executable, "-m", "cupric_polar.classe", "--q", argument],
                          cwd=PYTHON, capture_output=True, text=True)
    assert done.returncode != 0


def test_command_line_prints_the_figures():
    done = subprocess.run([sys.executable, "-m", "cupric_polar.classe", "--q", "1.2"],
                          cwd=PYTHON, capture_output=True, text=True, check=True)
    assert "k_p = 1.1360" in done.stdout
    assert "lf_nh = 4.05" in done.stdout


@pytest.mark.parametrize("frequency", [1710e6, 1785e6, 1920e6, 1980e6])
def test_element_values_follow_the_carrier(frequency):
    base = classe.network(1.2, 35.0, 1.0, ls=0.3e-9)
    moved = classe.network(1.2, 35.0, 1.0, ls=0.3e-9, frequency=frequency)
    scale = classe.F0 / frequency
    assert moved.pout == pytest.approx(base.pout, rel=1e-12)
    assert moved.x == pytest.approx(base.x, rel=1e-12)
    for name in ("c1", "lf", "lo"):
        assert getattr(moved, name) == pytest.approx(scale * getattr(base, name), rel=1e-9), name


@pytest.mark.parametrize("frequency", [0, -1.95e9, float("inf"), "1.95e9"])
def test_garbled_frequency_fails(frequency):
    with pytest.raises(ValueError):
        classe.network(1.2, 35.0, 1.0, frequency=frequency)


def test_command_line_takes_the_carrier():
    done = subprocess.run([sys.executable, "-m", "cupric_polar.classe", "--q", "1.2", "--rload", "35",
                           "--ls", "0.3e-9", "--frequency", "1.71e9"],
                          cwd=PYTHON, capture_output=True, text=True, check=True)
    assert "carrier_mhz = 1710" in done.stdout
    # 0.490 / (2 pi 1.71 GHz 35 ohm)
    assert "c1_pf = 1.303" in done.stdout
