"""Whole-circuit staircase levels with the predistorted envelope, and the errors left after predistortion."""

import math
from pathlib import Path

from . import model_fit, predistort

ROOT = Path(__file__).resolve().parents[2]
TYPICAL_TABLES = ROOT / "model" / "tables_tt.txt"
AMPLITUDES = (0.2, 0.5, 1.0)  # wanted output amplitude, of full scale in high range
REFERENCE = 1.0
DATA_COLUMNS = ["table", "amplitude", "env_in_v", "phase_pd_deg", "vdrain_v", "amp_v", "phase_deg", "amp_err_db",
                "phase_err_deg"]

# The staircase carries the typical table's levels at these corners, and ss_hot also runs a short
# staircase of its own with the table trained on its own fit. The other corners need neither.
TABLES = {"tt": ("tt",), "ss_hot": ("tt", "own")}


class StairError(ValueError):
    """Staircase rows that do not match the predistorted levels."""


def typical_bank():
    """High-range envelope and phase entries of the reset contents, from the typical corner's tables."""
    return predistort.train_banks(TYPICAL_TABLES)[0]


def own_bank(tables_path):
    """High-range entries trained on one run's own model tables."""
    range_name, full_scale = predistort.BANKS[0]
    return predistort.train(model_fit.read_tables(tables_path), range_name, full_scale)


def levels(bank):
    """(amplitude, env_in, phase_pd) at each wanted amplitude, through the block's own arithmetic."""
    env_entries, phase_entries = bank
    codes = predistort.env_code(AMPLITUDES)
    env_in = predistort.env_volts(predistort.interpolate(env_entries, codes))
    phase_pd = predistort.phase_degrees(predistort.interpolate(phase_entries, codes))
    return [(amplitude, float(volts), float(degrees))
            for amplitude, volts, degrees in zip(AMPLITUDES, env_in, phase_pd)]


def wrapped(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def errors(levels, rows):
    """Each level's amplitude error against its target in dB and phase error after the phase table.

    rows hold the measured amplitude ("amp") and phase ("phase") of rf_out at each level, in the
    order of levels. Both errors are taken relative to the reference amplitude's row.
    """
    if len(rows) != len(levels):
        raise StairError(f"{len(rows)} staircase rows for {len(levels)} predistorted levels")
    measured = {amplitude: (row["amp"], row["phase"] + phase_pd) for (amplitude, _, phase_pd), row in zip(levels, rows)}
    if REFERENCE not in measured or not all(amp > 0 for amp, _ in measured.values()):
        raise StairError("no reference level, or a level with no output")
    reference_amp, reference_phase = measured[REFERENCE]
    return [(amplitude, 20 * math.log10(amp / reference_amp / amplitude), wrapped(phase - reference_phase))
            for amplitude, (amp, phase) in measured.items() if amplitude != REFERENCE]


def figures(levels, rows, suffix=""):
    found = errors(levels, rows)
    return {f"pd_amp_err{suffix}_db": max(abs(amp_err) for _, amp_err, _ in found),
            f"pd_phase_err{suffix}_deg": max(abs(phase_err) for _, _, phase_err in found)}


def data_lines(table, levels, rows):
    """One line of DATA_COLUMNS for each level; the reference level's errors are zero by definition."""
    found = {amplitude: (amp_err, phase_err) for amplitude, amp_err, phase_err in errors(levels, rows)}
    return [(table, amplitude, env_in, phase_pd, row["vdrain"], row["amp"], row["phase"],
             *found.get(amplitude, (0.0, 0.0)))
            for (amplitude, env_in, phase_pd), row in zip(levels, rows)]
