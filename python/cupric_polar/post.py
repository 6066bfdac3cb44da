"""Figures of the transient benches, from the record that each deck writes into its run folder."""

import math
import os
import sys
from pathlib import Path

from . import measure

STEP_AT = 50e-9  # env_step: the envelope edge starts here
WINDOW_PERIODS = 39  # 20 ns at 1.95 GHz


def pa_high(record):
    return measure.pa_figures(record)


def pa_low(record):
    figures = measure.pa_figures(record)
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
    """Output power settled in low range, just before segments 1 to 3 come back, and in high range at the end."""
    time, out = measure.column(record, "time"), measure.column(record, "v(rf_out)")
    segments = measure.column(record, "v(xdut.seg_en1)")
    low_at = measure.crossings(time, segments, 0.6, rising=False)
    high_at = measure.crossings(time, segments, 0.6, rising=True)
    if not len(low_at) or not len(high_at) or high_at[-1] < low_at[0]:
        raise measure.RecordError("segments 1 to 3 do not go off and come back in the record")
    low = measure.Window(time, WINDOW_PERIODS, end=high_at[-1])
    high = measure.Window(time, WINDOW_PERIODS)
    return {"pout_low_dbm": measure.dbm(measure.output_power(low, out)),
            "pout_high_dbm": measure.dbm(measure.output_power(high, out)),
            "lo_vdrain_v": low.mean(measure.column(record, "v(xdut.xanalog.vdrain)"))}


BENCHES = {"pa_high": pa_high, "pa_low": pa_low, "env_step": env_step, "range_change": range_change}


def main(argv):
    """Figures of a bench that writes a record, and the CPU time of any bench."""
    if len(argv) != 2:
        sys.exit(f"usage: post.py BENCH, where a record is read for {', '.join(BENCHES)}")
    bench = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[bench](measure.read_wrdata(folder / f"{bench}.dat")) if bench in BENCHES else {}
        figures["cpu_s"] = measure.cpu_seconds((folder / "run.log").read_text(errors="replace"))
    except (measure.RecordError, OSError) as error:
        sys.exit(f"{bench}: {error}")
    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"{bench}: {name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
