import re
from pathlib import Path

import numpy as np
import pytest

from cupric_polar import model_fit
from cupric_polar import predistort

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "model" / "tables_tt.txt"
RESET_FILE = ROOT / "rtl" / "predistort_tables.svh"
CODES = np.arange(4096)

# High-range inversion at the tt tables, as a fraction of full-scale amplitude and in degrees.
# Interpolation between 17 breakpoints and 12-bit codes leave under 0.1% and 0.15 degrees at
# these amplitudes; near the 0.1 V floor the error grows to about 1.2%.
INVERSE_AMPLITUDES = (0.15, 0.3, 0.5, 0.7, 0.9, 1.0)
AMPLITUDE_TOLERANCE = 0.0025
PHASE_TOLERANCE_DEG = 0.25


@pytest.fixture(scope="module")
def banks():
    return predistort.train_banks(TABLES)


@pytest.fixture(scope="module")
def tables():
    return model_fit.read_tables(TABLES)


def random_tables(seed):
    """Envelope and phase entries with every extreme somewhere, and steps of every size."""
    generator = np.random.default_rng(seed)
    env = generator.integers(0, 4096, predistort.BREAKPOINTS)
    phase = generator.integers(-2048, 2048, predistort.BREAKPOINTS)
    env[3:5] = (0, 4095)
    env[15:17] = (4095, 0)
    phase[6:8] = (-2048, 2047)
    phase[15:17] = (2047, -2048)
    return env, phase


def segment_bounds(entries):
    entries = np.asarray(entries)
    low, high = entries[CODES >> 8], entries[(CODES >> 8) + 1]
    return np.minimum(low, high), np.maximum(low, high)


# RESET CONTENTS

def test_reset_file_is_the_generators(tmp_path, banks):
    written = tmp_path / "predistort_tables.svh"
    predistort.write_reset_file(written, "model/tables_tt.txt", banks)
    assert RESET_FILE.read_text() == written.read_text()


def test_reset_file_holds_entry_zero_in_the_low_bits(banks):
    text = RESET_FILE.read_text()
    for bank, (env, phase) in enumerate(banks):
        for name, entries in ((f"RESET_ENV_BANK{bank}", env), (f"RESET_PHASE_BANK{bank}", phase)):
            body = re.search(rf"{name} = \{{(.*?)\}};", text, re.DOTALL).group(1)
            words = re.findall(r"12'([dh])([0-9a-f]+)", body)
            values = [int(digits, 10 if base == "d" else 16) for base, digits in words]
            listed_last_first = [value - 4096 if value > 2047 and "PHASE" in name else value
                                 for value in values]
            assert listed_last_first[::-1] == list(entries)


# INTERPOLATION

def test_interpolation_matches_rounded_straight_line():
    for seed in range(4):
        env, phase = random_tables(seed)
        for entries in (env, phase):
            low, high = entries[CODES >> 8], entries[(CODES >> 8) + 1]
            line = low + np.floor((high - low) * (CODES & 255) / 256 + 0.5).astype(np.int64)
            assert np.array_equal(predistort.interpolate(entries, CODES), line)


def test_envelope_stays_in_range_and_between_entries(banks):
    tables = [env for env, _ in banks] + [random_tables(seed)[0] for seed in range(4)]
    for env in tables:
        output = predistort.interpolate(env, CODES)
        low, high = segment_bounds(env)
        assert output.min() >= 0 and output.max() <= 4095
        assert np.all((output >= low) & (output <= high))


def test_phase_stays_between_entries(banks):
    tables = [phase for _, phase in banks] + [random_tables(seed)[1] for seed in range(4)]
    for phase in tables:
        output = predistort.interpolate(phase, CODES)
        low, high = segment_bounds(phase)
        assert np.all((output >= low) & (output <= high))


def test_breakpoint_codes_give_their_entries(banks):
    for env, phase in banks:
        codes = predistort.breakpoint_codes()[:-1]
        assert list(predistort.interpolate(env, codes)) == env[:-1]
        assert list(predistort.interpolate(phase, codes)) == phase[:-1]


def test_codes_outside_the_range_are_refused(banks):
    env = banks[0][0]
    for code in (-1, 4096):
        with pytest.raises(predistort.PredistortError):
            predistort.interpolate(env, [code])


# INVERSION OF THE TT TABLES

def test_high_range_inverts_the_amplitude(banks, tables):
    env, phase = banks[0]
    full_amplitude, full_phase = predistort.static_response(tables, "high", 1.0)
    for wanted in INVERSE_AMPLITUDES:
        code = predistort.env_code(wanted)
        env_in = predistort.env_volts(predistort.interpolate(env, [code])[0])
        amplitude, model_phase = predistort.static_response(tables, "high", env_in)
        assert amplitude / full_amplitude == pytest.approx(wanted, abs=AMPLITUDE_TOLERANCE)
        residual = model_phase - full_phase + predistort.phase_degrees(predistort.interpolate(phase, [code])[0])
        assert abs(residual) < PHASE_TOLERANCE_DEG


# ENDS

def test_amplitude_codes_saturate():
    assert predistort.env_code(-0.2) == 0
    assert predistort.env_code(0.0) == 0
    assert predistort.env_code(1.0) == 4095
    assert predistort.env_code(1.3) == 4095


def test_high_range_ends(banks, tables):
    env, phase = banks[0]
    floor_v = tables["scalars"]["floor_v"]
    floor_code = round(floor_v * 4095)
    floor_amplitude = (predistort.static_response(tables, "high", floor_v)[0]
                       / predistort.static_response(tables, "high", 1.0)[0])
    under_floor = predistort.breakpoint_codes() < floor_amplitude * 4095
    assert np.all(np.asarray(env)[under_floor] == floor_code)
    assert predistort.interpolate(env, CODES).min() == floor_code
    assert env[-1] == 4095 and phase[-1] == 0
    assert predistort.interpolate(env, [4095])[0] >= 4094


def test_low_range_never_asks_above_its_clamp(banks):
    env, phase = banks[1]
    half_scale = round(0.5 * 4095)
    assert env[-1] == half_scale and phase[-1] == 0
    assert predistort.interpolate(env, CODES).max() == half_scale
