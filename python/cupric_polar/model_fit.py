"""Envelope amplifier fit and the table file that the real-number model reads."""

import math
import sys
from pathlib import Path

import numpy as np

# CLAMP TAPS
# The clamp compares env_div, 2/5 of env_in, with taps of a 25-unit rppd string on vref, so each
# level in units of vref is the tap's share of the string over the divider's ratio.
CLAMP_STRING_UNITS = 25
CLAMP_LOW_TAP = 5
CLAMP_HIGH_TAP = 11
ENV_DIVIDER = 2 / 5
CLAMP_LOW = CLAMP_LOW_TAP / CLAMP_STRING_UNITS / ENV_DIVIDER  # of vref, low range
CLAMP_HIGH = CLAMP_HIGH_TAP / CLAMP_STRING_UNITS / ENV_DIVIDER  # of vref, high range
FIT_LIMIT_HZ = 100e6
BYPASS_F = 20e-12  # envelope amplifier bypass on vdrain
FIT_LEVEL = 0.5  # V, the AC level whose response sets the poles; near the test signal's rms envelope
SCALARS = ("clamp_low", "clamp_high", "floor_v", "env_gain", "env_offset_v", "env_delay_ns", "off_tau_ns")


class TableError(ValueError):
    """A table file or a response that the model can't be built from."""


# RESPONSE OF A FITTED ENVELOPE AMPLIFIER

def response(frequency, poles, delay_s, gain=1.0):
    """gain * exp(-j w delay) over the product of the sections.

    poles is a list of (frequency_hz, q), with q = 0 for a real pole and q > 0 for a complex pair.
    """
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    value = gain * np.exp(-s * delay_s)
    for pole_hz, q in poles:
        w = 2 * math.pi * pole_hz
        value = value / (1 + s / w if q == 0 else 1 + s / (w * q) + (s / w) ** 2)
    return value


def group_delay_s(poles, delay_s):
    """Group delay at low frequency: the pure delay plus each section's."""
    total = delay_s
    for pole_hz, q in poles:
        total += 1 / (2 * math.pi * pole_hz) if q == 0 else 1 / (2 * math.pi * pole_hz * q)
    return total


def bandwidth_hz(poles, delay_s, limit=10e9):
    """Lowest frequency where the fitted magnitude is 3 dB under its low-frequency value."""
    frequency = np.logspace(4, math.log10(limit), 4000)
    magnitude = 20 * np.log10(np.abs(response(frequency, poles, delay_s)))
    below = np.flatnonzero(magnitude < -3.0103)
    if not len(below) or below[0] == 0:
        raise TableError("the fitted response has no -3 dB point")
    k = below[0]
    fraction = (-3.0103 - magnitude[k - 1]) / (magnitude[k] - magnitude[k - 1])
    return float(10 ** (math.log10(frequency[k - 1]) + fraction * math.log10(frequency[k] / frequency[k - 1])))


# FIT

def _simplex(cost, start, scale, iterations=4000):
    """Nelder-Mead minimum of cost from start, first steps given by scale."""
    points = [np.asarray(start, dtype=float)]
    for k in range(len(start)):
        point = points[0].copy()
        point[k] += scale[k]
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[k] for k in order]
        values = [values[k] for k in order]
        if abs(values[-1] - values[0]) <= 1e-12 * (abs(values[0]) + 1e-30):
            break
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                for k in range(1, len(points)):
                    points[k] = points[0] + 0.5 * (points[k] - points[0])
                    values[k] = cost(points[k])
    best = int(np.argmin(values))
    return points[best], values[best]


def _levenberg(residual, start, iterations=100):
    """Least-squares polish of start by Levenberg-Marquardt with a difference Jacobian."""
    point = np.asarray(start, dtype=float)
    error = residual(point)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(point)))
        for k in range(len(point)):
            shifted = point.copy()
            shifted[k] += 1e-7
            jacobian[:, k] = (residual(shifted) - error) / 1e-7
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while damping < 1e9:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = point + step
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error)
            if trial_cost < cost:
                point, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
        else:
            break
        if np.max(np.abs(step)) < 1e-10:
            break
    return point


def _unpack(form, parameters):
    """Poles and delay from fit parameters: log10 of frequencies and Q, and the delay in ns."""
    poles, k = [], 0
    for kind in form:
        if kind == "real":
            poles.append((10 ** parameters[k], 0.0))
            k += 1
        else:
            poles.append((10 ** parameters[k], 10 ** parameters[k + 1]))
            k += 2
    return poles, parameters[k] * 1e-9


FORMS = (("real",), ("pair",), ("real", "pair"))


def fit_response(responses, limit=FIT_LIMIT_HZ):
    """One set of poles and a pure delay fitted to measured responses up to limit.

    responses is a list of (frequency, complex response); each is normalised to its first point's magnitude.
    Every form in FORMS is tried and the one with the least worst-case error kept, unless a simpler
    form comes within 0.05 dB of it. Returns (poles, delay_s, worst magnitude error in dB, worst
    phase error in degrees), the errors over every response.
    """
    frequencies, targets = [], []
    for frequency, measured in responses:
        frequency = np.asarray(frequency, dtype=float)
        measured = np.asarray(measured, dtype=complex)
        if frequency.ndim != 1 or len(frequency) < 10 or measured.shape != frequency.shape:
            raise TableError("a response needs at least ten points with one value each")
        if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(measured))) or np.any(measured == 0):
            raise TableError("the response holds a value that is not a finite, nonzero number")
        inside = frequency <= limit
        if np.count_nonzero(inside) < 10:
            raise TableError(f"fewer than ten points up to {limit / 1e6:g} MHz")
        frequencies.append(frequency[inside])
        # magnitude only, since the first point already carries some of the delay's phase
        targets.append(measured[inside] / (abs(measured[0]) * np.sign(measured[0].real)))
    if not frequencies:
        raise TableError("no response to fit")
    frequency, target = np.concatenate(frequencies), np.concatenate(targets)

    # first guesses from the -3 dB point and the phase a decade below it
    first_frequency, first_target = frequencies[0], targets[0]
    corner = first_frequency[np.argmin(np.abs(np.abs(first_target) - 0.7079))]
    low = np.argmin(np.abs(first_frequency - corner / 10))
    slope = -np.unwrap(np.angle(first_target))[low] / (2 * math.pi * first_frequency[low])

    results = []
    for form in FORMS:
        start, scale = [], []
        for kind in form:
            start += [math.log10(corner * (1.5 if kind == "real" and len(form) > 1 else 1.0))]
            scale += [0.2]
            if kind == "pair":
                start += [math.log10(0.7)]
                scale += [0.15]
        start += [max(0.0, 1e9 * (slope - 1 / (2 * math.pi * corner)))]
        scale += [0.5]

        def residual(parameters, form=form):
            poles, delay = _unpack(form, parameters)
            error = np.log(response(frequency, poles, delay) / target)
            return np.concatenate([error.real, error.imag])

        def cost(parameters, form=form):
            poles, delay = _unpack(form, parameters)
            if delay < 0 or any(not 1e4 < pole_hz < 1e11 or q > 20 or 0 < q < 0.05 for pole_hz, q in poles):
                return 1e9
            with np.errstate(all="ignore"):
                error = residual(parameters)
            value = float(error @ error)
            return value if math.isfinite(value) else 1e9

        best, _ = _simplex(cost, start, scale)
        best = _levenberg(residual, best)
        poles, delay = _unpack(form, best)
        if delay < 0 or any(q > 20 for _, q in poles):
            continue
        ratio = response(frequency, poles, delay) / target
        magnitude_error = float(np.max(np.abs(20 * np.log10(np.abs(ratio)))))
        phase_error = float(np.max(np.abs(np.degrees(np.angle(ratio)))))
        results.append((poles, delay, magnitude_error, phase_error))

    best_error = min(result[2] for result in results)
    return next(result for result in results if result[2] <= best_error + 0.05)


def fit_dc(levels, vdrain):
    """Gain and offset of vdrain against env_in, by least squares."""
    levels, vdrain = np.asarray(levels, dtype=float), np.asarray(vdrain, dtype=float)
    if len(levels) < 2 or levels.shape != vdrain.shape or not np.all(np.isfinite(vdrain)):
        raise TableError("a DC fit needs two or more finite points")
    gain, offset = np.polyfit(levels, vdrain, 1)
    return float(gain), float(offset)


# TABLE FILE

def write_tables(path, source, scalars, poles, pa_points):
    """The model's table file. pa_points maps 'low' and 'high' to rows of (vdrain, amplitude, phase)."""
    missing = [name for name in SCALARS if name not in scalars]
    if missing:
        raise TableError(f"no value for {', '.join(missing)}")
    lines = [f"# generated by python/cupric_polar/model_fit.py from {source}"]
    lines += [f"{name} {scalars[name]:.6g}" for name in SCALARS]
    for pole_hz, q in poles:
        lines.append(f"env_pole real {pole_hz:.6g}" if q == 0 else f"env_pole pair {pole_hz:.6g} {q:.6g}")
    for range_name in ("low", "high"):
        for vdrain, amplitude, phase in pa_points[range_name]:
            lines.append(f"pa {range_name} {vdrain:.6g} {amplitude:.6g} {phase:.6g}")
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")


def read_tables(path):
    """The entries of a table file, with the checks that the model makes when it reads one."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table file")
    scalars, poles, points = {}, [], {"low": [], "high": []}
    finished = False
    for number, line in enumerate(path.read_text().split("\n"), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] in SCALARS and len(words) == 2:
                scalars[words[0]] = float(words[1])
            elif words[0] == "env_pole" and words[1:2] == ["real"] and len(words) == 3:
                poles.append((float(words[2]), 0.0))
            elif words[0] == "env_pole" and words[1:2] == ["pair"] and len(words) == 4:
                poles.append((float(words[2]), float(words[3])))
            elif words[0] == "pa" and words[1:2] in (["low"], ["high"]) and len(words) == 5:
                points[words[1]].append(tuple(float(word) for word in words[2:]))
            elif words == ["end"]:
                finished = True
                break
            else:
                raise ValueError("unknown entry")
        except ValueError as error:
            raise TableError(f"{path} line {number}: {line.strip()!r}: {error}") from None
    if not finished:
        raise TableError(f"{path}: no end line, so the file is cut short")
    missing = [name for name in SCALARS if name not in scalars]
    if missing or not poles:
        raise TableError(f"{path}: missing {', '.join(missing) or 'envelope amplifier poles'}")
    for range_name, rows in points.items():
        supply = [row[0] for row in rows]
        if len(rows) < 2 or np.any(np.diff(supply) <= 0) or supply[0] <= 0:
            raise TableError(f"{path}: the {range_name} range needs two or more points of rising drain supply")
    values = list(scalars.values()) + [value for pole in poles for value in pole]
    values += [value for rows in points.values() for row in rows for value in row]
    if not all(math.isfinite(value) for value in values):
        raise TableError(f"{path}: holds a value that is not a finite number")
    return {"scalars": scalars, "poles": poles, "points": points}


def interpolate(points, vdrain):
    """Amplitude and phase at vdrain, as the model takes them from a range's rows.

    Outside the rows the amplitude keeps the end point's ratio to vdrain and the phase its end value.
    """
    supply = np.array([row[0] for row in points])
    amplitude = np.array([row[1] for row in points])
    phase = np.array([row[2] for row in points])
    if vdrain <= supply[0]:
        return amplitude[0] * vdrain / supply[0], phase[0]
    if vdrain >= supply[-1]:
        return amplitude[-1] * vdrain / supply[-1], phase[-1]
    return float(np.interp(vdrain, supply, amplitude)), float(np.interp(vdrain, supply, phase))


# TABLES FROM A MODEL BENCH RUN

def build_tables(path, source, sweep, ac_levels, responses, dc):
    """Fit and write the table file from the PA sweep rows, the AC responses and their DC points.

    sweep maps 'low' and 'high' to rows with vdrain, amp, phase and rdc; responses holds
    (frequency, gain_db, phase_deg) for each of ac_levels, and dc the vdrain at each.
    """
    measured = [(frequency, 10 ** (np.asarray(gain) / 20) * np.exp(1j * np.radians(phase)))
                for frequency, gain, phase in responses]
    fitted = int(np.argmin(np.abs(np.asarray(ac_levels) - FIT_LEVEL)))
    poles, delay, magnitude_error, phase_error = fit_response([measured[fitted]])
    spread = []
    for frequency, value in measured:
        inside = np.asarray(frequency) <= FIT_LIMIT_HZ
        ratio = response(np.asarray(frequency)[inside], poles, delay) / (value[inside] / abs(value[0]))
        spread.append(float(np.max(np.abs(20 * np.log10(np.abs(ratio))))))
    gain, offset = fit_dc(ac_levels, dc)
    scalars = {
        "clamp_low": CLAMP_LOW, "clamp_high": CLAMP_HIGH,
        "floor_v": min(row["vdrain"] for rows in sweep.values() for row in rows),
        "env_gain": gain, "env_offset_v": offset, "env_delay_ns": delay * 1e9,
        "off_tau_ns": 1e9 * BYPASS_F * min(row["rdc"] for row in sweep["high"]),
    }
    points = {name: [(row["vdrain"], row["amp"], row["phase"]) for row in rows] for name, rows in sweep.items()}
    write_tables(path, source, scalars, poles, points)
    return {"poles": poles, "delay_s": delay, "group_delay_s": group_delay_s(poles, delay),
            "bandwidth_hz": bandwidth_hz(poles, delay), "fit_err_db": magnitude_error, "fit_err_deg": phase_error,
            "level_err_db": spread}


def read_csv(path):
    """Rows of a CSV file that the model bench wrote, under its column names."""
    lines = [line for line in Path(path).read_text().split("\n") if line and not line.startswith("#")]
    if len(lines) < 2:
        raise TableError(f"{path}: no rows")
    names = lines[0].split(",")
    rows = []
    for line in lines[1:]:
        words = line.split(",")
        if len(words) != len(names):
            raise TableError(f"{path}: row {line!r} does not match {len(names)} columns")
        rows.append({name: word if name == "range" else float(word) for name, word in zip(names, words)})
    return rows


def main(argv):
    """Regenerate a table file from the CSV files of a model bench run folder."""
    if len(argv) != 3:
        sys.exit("usage: model_fit.py RUN_FOLDER TABLE_FILE")
    folder, target = Path(argv[1]), Path(argv[2])
    try:
        header = Path(folder / "pa_sweep.csv").read_text().split("\n")[0].lstrip("# ")
        sweep = {"high": [], "low": []}
        for row in read_csv(folder / "pa_sweep.csv"):
            sweep[row["range"]].append({"vdrain": row["vdrain_v"], "amp": row["amp_v"], "phase": row["phase_deg"],
                                        "rdc": row["rdc_ohm"]})
        levels, responses = [], []
        for row in read_csv(folder / "env_response.csv"):
            if row["level_v"] not in levels:
                levels.append(row["level_v"])
                responses.append(([], [], []))
            for column, name in zip(responses[-1], ("freq_hz", "gain_db", "phase_deg")):
                column.append(row[name])
        dc = [row["vdrain_v"] for row in read_csv(folder / "env_dc.csv")]
        try:
            where = folder.resolve().relative_to(Path.cwd().resolve())
        except ValueError:
            where = folder
        fit = build_tables(target, f"{header} in {where}", sweep, levels, responses, dc)
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"model_fit: {error}")
    for name in ("bandwidth_hz", "group_delay_s", "fit_err_db", "fit_err_deg"):
        print(f"{name} {fit[name]:.6g}")


if __name__ == "__main__":
    main(sys.argv)
