import math
from pathlib import Path

import numpy as np
import pytest

from cupric_polar import model_pd, predistort

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def frame():
    return model_pd.Frame(chips=256)


def test_reset_contents_are_the_tt_training():
    assert model_pd.read_reset_banks(ROOT / "rtl/predistort_tables.svh") == \
        [tuple(map(list, bank)) for bank in predistort.train_banks(ROOT / "model/tables_tt.txt")]


def test_rtl_matches_the_arithmetic_at_every_code(tmp_path):
    banks = model_pd.read_reset_banks(ROOT / "rtl/predistort_tables.svh")
    binary = model_pd.compile_rtl(tmp_path)
    codes = np.arange(4096)[::-1]
    for bank, entries in enumerate(banks):
        env, phase = model_pd.run_rtl(binary, tmp_path, codes, bank, f"bank{bank}", entries)
        assert np.array_equal(env, predistort.interpolate(entries[0], codes))
        assert np.array_equal(phase, predistort.interpolate(entries[1], codes))


def test_rtl_against_wrong_entries_fails(tmp_path):
    banks = model_pd.read_reset_banks(ROOT / "rtl/predistort_tables.svh")
    wrong = (list(banks[0][0]), list(banks[0][1]))
    wrong[0][8] += 1
    with pytest.raises(model_pd.StageError, match="differ"):
        model_pd.run_rtl(model_pd.compile_rtl(tmp_path), tmp_path, np.arange(4096), 0, "wrong", wrong)


def test_envelope_shift_is_exact_at_whole_samples(frame):
    envelope = np.abs(frame.signal)
    assert np.allclose(frame.envelope_later(0.0), envelope)
    assert np.allclose(frame.envelope_later(3 * model_pd.STEP_S), np.roll(envelope, -3))


def test_host_codes_sample_half_a_step_before_each_model_sample(frame):
    codes = frame.host_codes(0.5 * model_pd.STEP_S)
    assert len(codes) == frame.clocks
    assert np.array_equal(codes, predistort.env_code(np.abs(frame.signal[::model_pd.HOLD])))


def test_held_drive_and_phase_follow_the_latency():
    found = model_pd.Predistorted(8)
    found.fill(np.arange(8), np.arange(8) * 100, np.arange(8))
    drive = model_pd.held_drive(found)
    hold, latency = model_pd.HOLD, model_pd.LATENCY
    assert list(drive[hold * latency:hold * (latency + 2)]) == [0] * hold + [100] * hold
    assert drive[0] == 100 * (8 - latency)

    # with no delay, phase_pd changes on the same model sample as the held envelope
    phase, valid = model_pd.held_phase(found, 0.0)
    assert np.all(valid)
    assert np.array_equal(phase, predistort.phase_degrees(drive / 100))

    # a delay of one DAC sample moves it by exactly one code, and one of half a model step blends the
    # two codes equally on the sample where the envelope's code changes
    later, _ = model_pd.held_phase(found, model_pd.CLOCK_S)
    assert np.allclose(later, np.roll(phase, hold))
    blended, _ = model_pd.held_phase(found, model_pd.STEP_S / 2)
    edge = hold * (latency + 3)
    assert blended[edge] == pytest.approx((phase[edge - 1] + phase[edge]) / 2)
    assert blended[edge + 1] == pytest.approx(phase[edge])


def test_evm_of_scaled_and_noisy_signals(frame):
    signal = frame.signal
    assert model_pd.evm_pct(0.3 * np.exp(1.1j) * signal, signal) < 1e-6
    noise = np.array([1, 1j]) @ np.random.default_rng(3).normal(size=(2, len(signal)))
    noisy = signal + 0.01 * noise
    # The unit-energy filter keeps the noise's variance and gathers a chip's energy, 64 samples' power.
    expected = 100 * 0.01 * math.sqrt(2) / math.sqrt(model_pd.SAMPLES_PER_CHIP * np.mean(np.abs(signal) ** 2))
    assert model_pd.evm_pct(noisy, signal) == pytest.approx(expected, rel=0.15)


def test_sweep_best_finds_the_vertex():
    offsets = np.arange(-8, 8.5, 0.5)
    values = 50 - (offsets - 1.2) ** 2
    assert model_pd.sweep_best(offsets, values) == pytest.approx(1.2)
