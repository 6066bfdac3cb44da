"""UMTS uplink test signal, envelope drive and adjacent channel power."""

import math

import numpy as np

CHIP_RATE = 3.84e6
BANDWIDTH = 3.84e6
OFFSETS = {"acpr1": 5e6, "acpr2": 10e6}
SPAN_CHIPS = 32  # RRC taps cover +-16 chips
RESOLUTION = BANDWIDTH / 64  # periodogram bin width or finer
MIN_SEGMENTS = 4  # whole segments a record must hold


# TEST SIGNAL

def rrc_pulse(samples_per_chip, rolloff=0.22, span_chips=SPAN_CHIPS):
    """Root-raised-cosine taps at samples_per_chip, unit energy."""
    if not 0 < rolloff <= 1:
        raise ValueError(f"roll-off {rolloff} is outside (0, 1]")
    half = span_chips * samples_per_chip // 2
    t = np.arange(-half, half + 1) / samples_per_chip
    beta = rolloff
    taps = np.empty_like(t)

    centre = t == 0
    singular = np.isclose(np.abs(t), 1 / (4 * beta))
    ordinary = ~(centre | singular)
    tk = t[ordinary]
    taps[ordinary] = ((np.sin(math.pi * tk * (1 - beta)) + 4 * beta * tk * np.cos(math.pi * tk * (1 + beta)))
                      / (math.pi * tk * (1 - (4 * beta * tk) ** 2)))
    taps[centre] = 1 - beta + 4 * beta / math.pi
    taps[singular] = beta / math.sqrt(2) * ((1 + 2 / math.pi) * math.sin(math.pi / (4 * beta))
                                            + (1 - 2 / math.pi) * math.cos(math.pi / (4 * beta)))
    return taps / math.sqrt(np.sum(taps ** 2))


def qpsk_signal(chips=4096, samples_per_chip=64, rolloff=0.22, seed=1, span_chips=SPAN_CHIPS):
    """QPSK chips through an RRC pulse, as complex baseband at CHIP_RATE * samples_per_chip.

    The pulse is applied by circular convolution, so the record is exactly one period of a repeating
    signal and has no start-up or tail. The result is scaled to a peak envelope of 1.0 V.
    """
    if chips < span_chips:
        raise ValueError(f"{chips} chips is shorter than the pulse span of {span_chips} chips")
    rng = np.random.default_rng(seed)
    symbols = ((2 * rng.integers(0, 2, chips) - 1) + 1j * (2 * rng.integers(0, 2, chips) - 1)) / math.sqrt(2)
    impulses = np.zeros(chips * samples_per_chip, dtype=complex)
    impulses[::samples_per_chip] = symbols

    taps = rrc_pulse(samples_per_chip, rolloff, span_chips)
    kernel = np.zeros(len(impulses))
    kernel[:len(taps)] = taps
    kernel = np.roll(kernel, -(len(taps) // 2))
    signal = np.fft.ifft(np.fft.fft(impulses) * np.fft.fft(kernel))
    return signal / np.max(np.abs(signal))


def crest_factor_db(x):
    """Peak over rms of the envelope |x|, in dB."""
    envelope = np.abs(_finite(x))
    rms = math.sqrt(np.mean(envelope ** 2))
    if not rms > 0:
        raise ValueError("the record has no power")
    return 20 * math.log10(np.max(envelope) / rms)


def peak_over_mean_db(x):
    """Peak over mean of the envelope |x|, in dB."""
    envelope = np.abs(_finite(x))
    mean = float(np.mean(envelope))
    if not mean > 0:
        raise ValueError("the record has no envelope")
    return 20 * math.log10(np.max(envelope) / mean)


def eer_drive(x, floor=0.1, advance_s=0.0, fs=CHIP_RATE * 64):
    """Envelope in V, advanced by advance_s and clamped at floor, and the phase in radians.

    The record is taken as one period of a repeating signal (as qpsk_signal makes it), so the
    advance wraps the start of the record round to its end.
    """
    x = _finite(x)
    envelope = np.abs(x)
    period = len(x) / fs
    time = np.arange(len(x)) / fs
    advanced = np.interp((time + advance_s) % period, time, envelope, period=period)
    return np.maximum(advanced, floor), np.angle(x)


# ADJACENT CHANNEL POWER

def segment_length(fs):
    """Shortest power-of-two segment whose bins are RESOLUTION wide or finer."""
    return 1 << math.ceil(math.log2(fs / RESOLUTION - 1e-9))


def periodogram(x, fs):
    """Averaged periodogram of a complex record: 4-term Blackman-Harris window, 50% overlap.

    Returns bin frequencies (ascending, two-sided) and the power in each bin, scaled so that the bins
    of a tone sum to its mean square.
    """
    x = _finite(x)
    length = segment_length(fs)
    if len(x) < MIN_SEGMENTS * length:
        raise ValueError(f"a record of {len(x)} samples is truncated; {MIN_SEGMENTS} segments of "
                         f"{length} samples are needed for {RESOLUTION / 1e3:.0f} kHz bins at {fs / 1e6:.6g} MHz")
    n = np.arange(length)
    window = (0.35875 - 0.48829 * np.cos(2 * math.pi * n / length) + 0.14128 * np.cos(4 * math.pi * n / length)
              - 0.01168 * np.cos(6 * math.pi * n / length))
    step = length // 2
    starts = range(0, len(x) - length + 1, step)
    power = np.zeros(length)
    for start in starts:
        power += np.abs(np.fft.fft(x[start:start + length] * window)) ** 2
    power /= len(starts) * length * np.sum(window ** 2)
    return np.fft.fftshift(np.fft.fftfreq(length, 1 / fs)), np.fft.fftshift(power)


def band_power(frequencies, power, centre, width=BANDWIDTH):
    """Power between centre -+ width/2, with the edge bins counted by the share that lies inside."""
    bin_width = frequencies[1] - frequencies[0]
    low = np.maximum(frequencies - bin_width / 2, centre - width / 2)
    high = np.minimum(frequencies + bin_width / 2, centre + width / 2)
    share = np.clip((high - low) / bin_width, 0, 1)
    return float(np.sum(power * share))


def acpr(x, fs):
    """ACPR at 5 and 10 MHz on each side, in dBc as main power over adjacent power.

    acpr1_dbc and acpr2_dbc are the worse (lower) of the two sides.
    """
    edge = max(OFFSETS.values()) + BANDWIDTH / 2
    if not fs / 2 > edge:
        raise ValueError(f"a sample rate of {fs / 1e6:.6g} MHz does not reach the band edge at {edge / 1e6:.4g} MHz")
    frequencies, power = periodogram(x, fs)
    main = band_power(frequencies, power, 0.0)
    if not main > 0:
        raise ValueError("no power in the main channel")

    result = {"main_power": main}
    for name, offset in OFFSETS.items():
        sides = {}
        for side, sign in (("lower", -1), ("upper", 1)):
            adjacent = band_power(frequencies, power, sign * offset)
            sides[side] = 10 * math.log10(main / adjacent) if adjacent > 0 else math.inf
            result[f"{name}_{side}_dbc"] = sides[side]
        result[f"{name}_dbc"] = min(sides.values())
    return result


# EFFICIENCY

def efficiency_pct(pout_dbm, rail_mw):
    """Output power over the sum of the rail powers, in percent; rail_mw maps each rail to mW."""
    rails = np.array(list(rail_mw.values()) if hasattr(rail_mw, "values") else list(rail_mw), dtype=float)
    if not len(rails) or not np.all(np.isfinite(rails)) or not math.isfinite(pout_dbm):
        raise ValueError(f"output power {pout_dbm} dBm or rail powers {rail_mw} are not all numbers")
    total = float(np.sum(rails))
    if not total > 0:
        raise ValueError(f"the rails deliver {total:g} mW")
    return 100 * 10 ** (pout_dbm / 10) / total


def _finite(x):
    x = np.asarray(x)
    if x.ndim != 1 or not len(x):
        raise ValueError(f"a record must be one non-empty column, not of shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise ValueError("the record holds a sample that is not a finite number")
    return x
