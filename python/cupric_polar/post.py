"""Figures of the transient benches, from the record that each deck writes into its run folder."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure

STEP_AT = 50e-9  # env_step: the envelope edge starts here
WINDOW_PERIODS = 39  # 20 ns at 1.95 GHz
LOGIC_LEVEL = 0.6  # range_change: half the typical vdd on the controller's outputs

# vdrain_z: carriers of both bands and their second and third harmonics
IMPEDANCE_WINDOWS = {
    "z_b1_ohm": [(1920e6, 1980e6)],
    "z_b3_ohm": [(1710e6, 1785e6)],
    "z_h2_ohm": [(3420e6, 3570e6), (3840e6, 3960e6)],
    "z_h3_ohm": [(5130e6, 5355e6), (5760e6, 5940e6)],
}


def pa_high(record, carrier):
    return measure.pa_figures(record, frequency=carrier)


def pa_low(record, carrier):
    figures = measure.pa_figures(record, frequency=carrier)
    pout = 10 ** (figures["pout_dbm"] / 10) * 1e-3
    figures["eff_pct"] = 100 * pout / (1e-3 * (figures["drain_mw"] + figures["vdd_mw"]))
    return figures


def env_step(record):
    """Output power 80 to 100 ns after the edge over the power in the 20 ns before it."""
    time, out = measure.column(record, "time"), measure.column(record, "v(rf_out)")
    before = measure.Window(time, WINDOW_PERIODS, end=STEP_AT)
    after = measure.Window(time, WINDOW_PERIODS, end=STEP_AT + 100e-9)
    low, high = measure.output_power(before, out), measure.output_power(after, out)
    return {"restored_db": measure.dbm(high) - measure.dbm(low), "pout_before_dbm": measure.dbm(low),
            "pout_after_dbm": measure.dbm(high), "vdrain_before_v": before.mean(measure.column(record, "v(vdrain)")),
            "vdrain_after_v": after.mean(measure.column(record, "v(vdrain)"))}


def range_change(record):
    """Output power and drain supply settled in low range, just before segments 1 to 3 come back."""
    time, out = measure.column(record, "time"), measure.column(record, "v(rf_out)")
    upper = measure.column(record, "v(xdut.seg_en1)")
    vdrain = measure.column(record, "v(xdut.xanalog.vdrain)")

    low_at = measure.crossings(time, upper, LOGIC_LEVEL, rising=False)
    if not len(low_at):
        raise measure.RecordError("segments 1 to 3 never go off in the record")
    back_at = measure.crossings(time, upper, LOGIC_LEVEL, rising=True)
    back_at = back_at[back_at > low_at[0]]
    if not len(back_at):
        raise measure.RecordError("segments 1 to 3 do not come back after low range")

    low = measure.Window(time, WINDOW_PERIODS, end=back_at[0])
    if low.start < low_at[0]:
        raise measure.RecordError(f"low range is held for less than the {WINDOW_PERIODS} periods that it is measured over")
    return {"pout_low_dbm": measure.dbm(measure.output_power(low, out)), "lo_vdrain_v": low.mean(vdrain)}


def range_return(record):
    """Output power and drain supply settled in high range again, over the record's last periods."""
    time, out = measure.column(record, "time"), measure.column(record, "v(rf_out)")
    upper = measure.column(record, "v(xdut.seg_en1)")
    vdrain = measure.column(record, "v(xdut.xanalog.vdrain)")

    back_at = measure.crossings(time, upper, LOGIC_LEVEL, rising=True)
    if not len(back_at):
        raise measure.RecordError("segments 1 to 3 never come on in the record")
    if upper[-1] < LOGIC_LEVEL:
        raise measure.RecordError("segments 1 to 3 are off at the end of the record")
    high = measure.Window(time, WINDOW_PERIODS)
    if high.start < back_at[-1]:
        raise measure.RecordError(f"high range is held for less than the {WINDOW_PERIODS} periods that it is measured over")
    return {"pout_high_dbm": measure.dbm(measure.output_power(high, out)), "hi_vdrain_v": high.mean(vdrain)}


def impedance_figures(frequency, impedance):
    """Worst |Z| over each window, its edges included, and |Z| at the 1.95 GHz carrier."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(impedance))
    if np.any(np.diff(frequency) <= 0):
        raise measure.RecordError("frequency does not rise through the record")
    figures = {}
    for name, windows in IMPEDANCE_WINDOWS.items():
        worst = []
        for low, high in windows:
            if frequency[0] > low or frequency[-1] < high:
                raise measure.RecordError(f"the record spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                                          f"short of {low:.4g} to {high:.4g} Hz")
            inside = magnitude[(frequency > low) & (frequency < high)]
            if len(inside) < 2:
                raise measure.RecordError(f"fewer than two points between {low:.4g} and {high:.4g} Hz")
            edges = np.interp([low, high], frequency, magnitude)
            worst.append(max(inside.max(), edges.max()))
        figures[name] = float(max(worst))
    figures["z_f0_ohm"] = float(np.interp(measure.F0, frequency, magnitude))
    return figures


def vdrain_z(record, folder, corner):
    """Window figures, and the |Z| curve as a CSV beside the record for the datasheet's plot."""
    frequency = measure.column(record, "frequency")
    impedance = measure.column(record, "z_re") + 1j * measure.column(record, "z_im")
    figures = impedance_figures(frequency, impedance)
    lines = [f"# impedance into vdrain, corner {corner}, from vdrain_z.dat of the vdrain_z bench",
             "freq_hz,z_ohm,phase_deg"]
    lines += [f"{f:.6g},{abs(z):.6g},{math.degrees(np.angle(z)):.4f}" for f, z in zip(frequency, impedance)]
    (folder / "vdrain_z.csv").write_text("\n".join(lines) + "\n")
    return figures


BENCHES = {"pa_high": pa_high, "pa_low": pa_low, "env_step": env_step, "range_change": range_change,
           "range_return": range_return}
FOLDER_BENCHES = {"vdrain_z": vdrain_z}
CARRIER_BENCHES = ("pa_high", "pa_low")  # decks whose carrier is a parameter, measured where they ran


def main(argv):
    """Figures of a bench that writes a record, and the CPU time of any bench."""
    if len(argv) != 2:
        sys.exit(f"usage: post.py BENCH, where a record is read for {', '.join([*BENCHES, *FOLDER_BENCHES])}")
    bench = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = (folder / "run.log").read_text(errors="replace")
        figures = {}
        if bench in BENCHES:
            record = measure.read_wrdata(folder / f"{bench}.dat")
            carrier = (measure.carrier_hz(log),) if bench in CARRIER_BENCHES else ()
            figures = BENCHES[bench](record, *carrier)
        elif bench in FOLDER_BENCHES:
            corner = os.environ.get("SIGNOFF_CORNER")
            if not corner:
                raise measure.RecordError("SIGNOFF_CORNER is not set, so the data file can't name its corner")
            figures = FOLDER_BENCHES[bench](measure.read_wrdata(folder / f"{bench}.dat"), folder, corner)
        figures["cpu_s"] = measure.cpu_seconds(log)
    except (measure.RecordError, OSError) as error:
        sys.exit(f"{bench}: {error}")
    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"{bench}: {name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
