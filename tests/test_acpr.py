import math

import numpy as np
import pytest

from cupric_polar import acpr

FS = acpr.CHIP_RATE * 64
LENGTH = 1 << 17


def tones(components, length=LENGTH, fs=FS, seed=3):
    """Sum of tones given as (frequency Hz, power), each at a seeded random phase."""
    time = np.arange(length) / fs
    phases = np.random.default_rng(seed).uniform(0, 2 * math.pi, len(components))
    return sum(math.sqrt(power) * np.exp(1j * (2 * math.pi * frequency * time + phase))
               for (frequency, power), phase in zip(components, phases))


def comb(centre, power, count=7, spread=3.0e6):
    """count tones of equal share spread across the middle of a channel."""
    offsets = np.linspace(-spread / 2, spread / 2, count) + 11.3e3
    return [(centre + offset, power / count) for offset in offsets]


# PURE TONE

def test_pure_tone_stays_in_the_main_channel():
    result = acpr.acpr(tones([(0.37e6, 0.64)]), FS)
    assert result["main_power"] == pytest.approx(0.64, rel=1e-6)
    for name in ("acpr1_lower_dbc", "acpr1_upper_dbc", "acpr2_lower_dbc", "acpr2_upper_dbc"):
        assert result[name] > 100


def test_tone_at_the_channel_edge_counts_half():
    # a tone exactly on the band edge is shared between the channel and the space beside it
    result = acpr.acpr(tones([(acpr.BANDWIDTH / 2, 1.0), (0.0, 1.0)]), FS)
    assert result["main_power"] == pytest.approx(1.5, rel=0.02)


# KNOWN ADJACENT POWER

@pytest.mark.parametrize("lower_db, upper_db", [(30.0, 36.0), (36.0, 30.0)])
def test_first_adjacent_channel_of_known_power(lower_db, upper_db):
    components = (comb(0.0, 1.0) + comb(-5e6, 10 ** (-lower_db / 10)) + comb(5e6, 10 ** (-upper_db / 10))
                  + comb(-10e6, 1e-5) + comb(10e6, 1e-5))
    result = acpr.acpr(tones(components), FS)
    assert result["main_power"] == pytest.approx(1.0, rel=1e-4)
    assert result["acpr1_lower_dbc"] == pytest.approx(lower_db, abs=0.02)
    assert result["acpr1_upper_dbc"] == pytest.approx(upper_db, abs=0.02)
    assert result["acpr1_dbc"] == pytest.approx(min(lower_db, upper_db), abs=0.02)
    assert result["acpr2_dbc"] == pytest.approx(50.0, abs=0.02)


@pytest.mark.parametrize("lower_db, upper_db", [(41.0, 47.0), (47.0, 41.0)])
def test_second_adjacent_channel_of_known_power(lower_db, upper_db):
    components = comb(0.0, 2.0) + comb(-10e6, 2 * 10 ** (-lower_db / 10)) + comb(10e6, 2 * 10 ** (-upper_db / 10))
    result = acpr.acpr(tones(components), FS)
    assert result["main_power"] == pytest.approx(2.0, rel=1e-4)
    assert result["acpr2_lower_dbc"] == pytest.approx(lower_db, abs=0.02)
    assert result["acpr2_upper_dbc"] == pytest.approx(upper_db, abs=0.02)
    assert result["acpr2_dbc"] == pytest.approx(41.0, abs=0.02)
    assert result["acpr1_dbc"] > 100


def test_noise_band_of_known_power():
    # flat random-phase spectrum, so the power of each band is known exactly by Parseval
    rng = np.random.default_rng(11)
    frequencies = np.fft.fftfreq(LENGTH, 1 / FS)
    spectrum = np.zeros(LENGTH, dtype=complex)
    for centre, power in ((0.0, 1.0), (-5e6, 10 ** -3.4), (5e6, 10 ** -3.9)):
        inside = np.abs(frequencies - centre) < 1.5e6
        spectrum[inside] = np.exp(2j * math.pi * rng.uniform(size=inside.sum())) * math.sqrt(power / inside.sum())
    x = np.fft.ifft(spectrum) * LENGTH
    result = acpr.acpr(x, FS)
    assert result["main_power"] == pytest.approx(1.0, rel=0.01)
    assert result["acpr1_lower_dbc"] == pytest.approx(34.0, abs=0.1)
    assert result["acpr1_upper_dbc"] == pytest.approx(39.0, abs=0.1)
    assert result["acpr1_dbc"] == pytest.approx(34.0, abs=0.1)


# BAD RECORDS

def test_truncated_record_fails():
    x = acpr.qpsk_signal(chips=64)
    with pytest.raises(ValueError, match="truncated"):
        acpr.acpr(x, FS)


def test_record_at_the_shortest_length_passes():
    length = acpr.MIN_SEGMENTS * acpr.segment_length(FS)
    acpr.acpr(tones([(0.0, 1.0)], length=length), FS)
    with pytest.raises(ValueError):
        acpr.acpr(tones([(0.0, 1.0)], length=length - 1), FS)


def test_non_finite_sample_fails():
    x = acpr.qpsk_signal()
    x[1000] = np.nan
    with pytest.raises(ValueError):
        acpr.acpr(x, FS)
    x[1000] = np.inf
    with pytest.raises(ValueError):
        acpr.acpr(x, FS)


def test_sample_rate_below_the_outer_band_fails():
    with pytest.raises(ValueError):
        acpr.acpr(tones([(0.0, 1.0)], fs=20e6), 20e6)


# TEST SIGNAL

def test_signal_peak_rate_and_length():
    x = acpr.qpsk_signal(chips=1024, seed=5)
    assert len(x) == 1024 * 64
    assert np.max(np.abs(x)) == pytest.approx(1.0, rel=1e-12)
    assert np.array_equal(x, acpr.qpsk_signal(chips=1024, seed=5))
    assert not np.array_equal(x, acpr.qpsk_signal(chips=1024, seed=6))


def test_signal_stays_in_its_channel():
    x = acpr.qpsk_signal()
    result = acpr.acpr(x, FS)
    # the roll-off skirt reaches 2.34 MHz, so a few percent lies outside the 3.84 MHz channel
    assert 0.93 < result["main_power"] / np.mean(np.abs(x) ** 2) < 0.99
    assert result["acpr1_dbc"] > 65
    assert result["acpr2_dbc"] > 80


def test_crest_factor_of_known_envelopes():
    assert acpr.crest_factor_db(np.exp(1j * np.linspace(0, 50, 1000))) == pytest.approx(0.0, abs=1e-12)
    square = np.tile([1.0, 1.0, 1.0, 0.0], 100)  # rms 0.5 ** 0.5 of peak
    assert acpr.crest_factor_db(square) == pytest.approx(10 * math.log10(4 / 3), abs=1e-12)
    assert 4.5 < acpr.crest_factor_db(acpr.qpsk_signal()) < 6.5


def test_rrc_pulse_is_nyquist_after_matching():
    taps = acpr.rrc_pulse(8, 0.22, 64)
    raised = np.convolve(taps, taps)
    centre = len(raised) // 2
    chips = raised[centre % 8::8]
    peak = np.argmax(chips)
    assert chips[peak] == pytest.approx(1.0, abs=1e-3)
    assert np.max(np.abs(np.delete(chips, peak))) < 5e-3


def test_drive_clamps_the_envelope_at_the_floor():
    x = acpr.qpsk_signal()
    envelope, phase = acpr.eer_drive(x, floor=0.1, advance_s=0.0, fs=FS)
    raw = np.abs(x)
    assert np.any(raw < 0.1)
    assert np.min(envelope) == pytest.approx(0.1, abs=1e-15)
    assert np.array_equal(envelope[raw >= 0.1], raw[raw >= 0.1])
    assert np.allclose(phase, np.angle(x))


def test_drive_advances_by_whole_samples():
    x = acpr.qpsk_signal(chips=256)
    envelope, _ = acpr.eer_drive(x, floor=0.0, advance_s=5 / FS, fs=FS)
    assert np.allclose(envelope, np.roll(np.abs(x), -5), atol=1e-12)


def test_drive_advances_a_slow_envelope_by_a_fraction_of_a_sample():
    # 1 MHz envelope, 1000 whole cycles in the record; an advance must lead it, not lag it
    time = np.arange(245760) / FS
    x = (0.55 + 0.45 * np.cos(2 * math.pi * 1e6 * time)) * np.exp(2j * math.pi * 0.3e6 * time)
    advance = 37.3e-9
    envelope, _ = acpr.eer_drive(x, floor=0.1, advance_s=advance, fs=FS)
    assert np.allclose(envelope, 0.55 + 0.45 * np.cos(2 * math.pi * 1e6 * (time + advance)), atol=1e-4)


# EFFICIENCY

def test_efficiency_over_every_rail():
    rails = {"vdrain": 20.0, "vdd": 3.0, "vmod": 1.0, "vpass": 26.0}
    assert acpr.efficiency_pct(10.0, rails) == pytest.approx(20.0, rel=1e-12)
    assert acpr.efficiency_pct(10.0, list(rails.values())) == pytest.approx(20.0, rel=1e-12)
    assert acpr.efficiency_pct(7.0, {"vdrain": 10.0}) == pytest.approx(50.12, abs=0.01)


def test_efficiency_without_supply_power_fails():
    with pytest.raises(ValueError):
        acpr.efficiency_pct(10.0, {"vdrain": 0.0})
    with pytest.raises(ValueError):
        acpr.efficiency_pct(10.0, {})
    with pytest.raises(ValueError):
        acpr.efficiency_pct(10.0, {"vdrain": float("nan")})
