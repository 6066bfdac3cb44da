"""Power, efficiency and harmonics from a settled transient record."""

import math
import re
from pathlib import Path

import numpy as np

F0 = 1.95e9  # Band I centre, the default carrier
SAMPLES = 256  # per period, after resampling


class RecordError(ValueError):
    """A record that can't give the figure asked of it."""


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text().strip().split("\n")
    names = [name.lower() for name in lines[0].split()]
    if len(names) < 2 or len(set(names)) != len(names):
        raise RecordError(f"{path}: header {lines[0]!r} does not name distinct columns")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names) or len(table) < 2:
        raise RecordError(f"{path}: {len(lines) - 1} rows that do not match {len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: holds a value that is not a number")
    return dict(zip(names, table.T))


def column(record, name):
    try:
        return record[name.lower()]
    except KeyError:
        raise RecordError(f"the record has no column {name}; it has {', '.join(record)}") from None


class Window:
    """The last whole periods of a record, resampled onto an even grid."""

    def __init__(self, time, periods, frequency=F0, end=None):
        time = np.asarray(time, dtype=float)
        if np.any(np.diff(time) <= 0):
            raise RecordError("time does not rise through the record")
        self.frequency, self.periods = frequency, periods
        self.stop = time[-1] if end is None else end
        self.start = self.stop - periods / frequency
        if self.start < time[0] - 1e-15 or self.stop > time[-1] + 1e-15:
            raise RecordError(f"the record spans {time[0]:.4g} to {time[-1]:.4g} s, short of "
                              f"{periods} periods ending at {self.stop:.4g} s")
        self.time = time
        self.grid = self.start + np.arange(periods * SAMPLES) / (SAMPLES * frequency)

    def sample(self, values):
        return np.interp(self.grid, self.time, np.asarray(values, dtype=float))

    def mean(self, values):
        return float(np.mean(self.sample(values)))

    def peak(self, values):
        return float(np.max(self.sample(values)))

    def phasor(self, values, harmonic=1):
        """Complex peak amplitude of a harmonic, phase against cos(omega t)."""
        phase = 2j * math.pi * harmonic * self.frequency * (self.grid - self.start)
        return complex(2 * np.mean(self.sample(values) * np.exp(-phase)))


def dbm(watts):
    if not watts > 0:
        raise RecordError(f"power of {watts:g} W has no value in dBm")
    return 10 * math.log10(watts * 1e3)


def output_power(window, v_out, r_out=50.0, harmonic=1):
    return abs(window.phasor(v_out, harmonic)) ** 2 / (2 * r_out)


def drain_power(window, vdrain, feed):
    """Drain supply power, mean supply times mean feed current over whole periods.

    The mean of their product would add the carrier's ripple term, which is power that the feed
    coil exchanges with the vdrain network at 1.95 GHz and no part of what the supply delivers.
    """
    return window.mean(vdrain) * window.mean(feed)


def supplied_power(window, volts, source_current):
    """Power that a source delivers; ngspice counts a source's current into its positive node."""
    return -window.mean(np.asarray(volts) * np.asarray(source_current))


def pa_figures(record, periods=20, r_out=50.0, frequency=F0, end=None):
    """The class E figures of one settled record.

    Columns: time, v(rf_out), v(vdrain), v(env_in), v(drain), v(x), v(gate), v(mid) (between C0 and Ls),
    i_feed (coil current into the drain), i_series (Ls, towards rf_out), i_shunt (Lo, rf_out to ground),
    i(vvdd) and i(vvmod) with their rails v(vdd) and v(vmod).
    """
    window = Window(column(record, "time"), periods, frequency, end)
    fundamental = output_power(window, column(record, "v(rf_out)"), r_out)
    drain = drain_power(window, column(record, "v(vdrain)"), column(record, "i_feed"))
    if not drain > 0:
        raise RecordError(f"drain supply power of {drain:g} W")
    drive = supplied_power(window, column(record, "v(vdd)"), column(record, "i(vvdd)"))
    modulator = supplied_power(window, column(record, "v(vmod)"), column(record, "i(vvmod)"))

    # hv Vds over the middle half of every on phase
    gate = window.sample(column(record, "v(gate)"))
    on = gate > 0.9 * np.max(gate)
    middle = np.zeros_like(on)
    for start, stop in _runs(on):
        quarter = (stop - start) // 4
        middle[start + quarter:stop - quarter] = True
    if not middle.any():
        raise RecordError("the gate never turns the switch on inside the window")
    vds = window.sample(column(record, "v(drain)")) - window.sample(column(record, "v(x)"))

    figures = {
        "pout_dbm": dbm(fundamental),
        "drain_eff_pct": 100 * fundamental / drain,
        "drain_mw": 1e3 * drain,
        "drv_opamp_mw": 1e3 * (drive + modulator),
        "vdd_mw": 1e3 * drive,
        "vmod_mw": 1e3 * modulator,
        "vdrain_v": window.mean(column(record, "v(vdrain)")),
        "vdrain_ripple_mv": 1e3 * abs(window.phasor(column(record, "v(vdrain)"))),
        "vdrain_error_mv": 1e3 * (window.mean(column(record, "v(vdrain)")) - window.mean(column(record, "v(env_in)"))),
        "drain_peak_v": window.peak(column(record, "v(drain)")),
        "x_peak_v": window.peak(column(record, "v(x)")),
        "gate_peak_v": float(np.max(gate)),
        "switch_peak_ma": 1e3 * float(np.max(window.sample(column(record, "i_feed") - column(record, "i_series"))[on])),
        "hv_vds_on_v": float(np.max(vds[middle])),
        "out_phase_deg": math.degrees(np.angle(window.phasor(column(record, "v(rf_out)")))),
    }
    for harmonic in (2, 3):
        power = output_power(window, column(record, "v(rf_out)"), r_out, harmonic)
        figures[f"harm{harmonic}_dbc"] = 10 * math.log10(max(power, 1e-30) / fundamental)
    figures.update(gate_timing(window, column(record, "v(gate)"), column(record, "v(drain)")))
    figures.update({f"{name}_mw": 1e3 * watts for name, watts in losses(window, record, r_out).items()})
    return figures


def losses(window, record, r_out=50.0):
    """Where the drain supply power goes, each term a mean of v times i over the window, in W.

    Only node voltages and coil currents are used, so that an extracted core can be measured too.
    The ripple term is the carrier power that the feed coil returns into the vdrain network, and the
    rest is what no term claims (C0's series resistance and the integration error). The terms add
    up to the drain supply power.
    """
    vdrain, drain = column(record, "v(vdrain)"), column(record, "v(drain)")
    mid, out = column(record, "v(mid)"), column(record, "v(rf_out)")
    feed, series, shunt = column(record, "i_feed"), column(record, "i_series"), column(record, "i_shunt")

    terms = {
        "core": window.mean(drain * (feed - series)),
        "lf": window.mean((vdrain - drain) * feed),
        "ls": window.mean((mid - out) * series),
        "lo": window.mean(out * shunt),
        "load_f0": output_power(window, out, r_out),
    }
    terms["load_harm"] = window.mean(out * out) / r_out - terms["load_f0"]
    terms["ripple"] = drain_power(window, vdrain, feed) - window.mean(vdrain * feed)
    terms["rest"] = drain_power(window, vdrain, feed) - sum(terms.values())
    return terms


def gate_timing(window, gate, drain):
    """Gate 10 to 90% edges and the drain voltage where the gate rises through half its swing."""
    samples = window.sample(gate)
    low, high = np.min(samples), np.max(samples)
    if not high - low > 0.5 * high:
        raise RecordError(f"the gate swings only {low:.3g} to {high:.3g} V")
    level = low + np.array([0.1, 0.5, 0.9]) * (high - low)
    rising = [crossings(window.grid, samples, value, rising=True) for value in level]
    falling = [crossings(window.grid, samples, value, rising=False) for value in level[::-1]]
    rise, fall = _edge(*rising[::2]), _edge(*falling[::2])
    if rise is None or fall is None or not len(rising[1]):
        raise RecordError("the gate has no whole edge inside the window")
    return {"gate_rise_ps": 1e12 * rise, "gate_fall_ps": 1e12 * fall,
            "drain_turn_on_v": float(np.mean(np.interp(rising[1], window.time, np.asarray(drain, dtype=float))))}


def crossings(time, values, level, rising):
    """Times where values pass level in one direction, by linear interpolation."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1]] if rising else index[~above[index + 1]]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _edge(starts, stops):
    """Mean time from each start crossing to the next stop crossing."""
    spans = [stops[stops > start][0] - start for start in starts if np.any(stops > start)]
    return float(np.mean(spans)) if spans else None


def _runs(mask):
    """(start, stop) of each run of True that lies whole inside the mask."""
    edges = np.flatnonzero(np.diff(mask.astype(int)))
    starts = [edge + 1 for edge in edges if not mask[edge]]
    stops = [edge + 1 for edge in edges if mask[edge]]
    return [(start, next(stop for stop in stops if stop > start)) for start in starts if any(stop > start for stop in stops)]


def carrier_hz(log_text):
    """The carrier frequency that a deck ran at, from the carrier_hz line that it prints."""
    found = re.findall(r"(?m)^carrier_hz\s*=\s*(\S+)\s*$", log_text)
    if not found:
        raise RecordError("the log does not say at which carrier frequency the deck ran (carrier_hz)")
    try:
        values = {float(word) for word in found}
    except ValueError:
        raise RecordError(f"carrier_hz {found[0]!r} is not a number") from None
    if len(values) != 1:
        raise RecordError(f"the log gives more than one carrier frequency: {', '.join(found)}")
    value = values.pop()
    if not (math.isfinite(value) and value > 0):
        raise RecordError(f"carrier_hz of {value:g} Hz")
    return value


def cpu_seconds(log_text):
    """The last analysis time that ngspice reports, which counts every analysis before it."""
    found = re.findall(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log_text)
    if not found:
        raise RecordError("the log reports no analysis time")
    return float(found[-1])
