"""Model bench: PA and envelope amplifier runs at one corner, the fit, the model in Icarus and its ACPR."""

import math
import os
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

from . import acpr, measure, model_fit, model_pd, predistorted_stair

ROOT = Path(__file__).resolve().parents[2]
F0 = measure.F0
WINDOW_PERIODS = 20
# The staircase and both sweeps run at once, one ngspice thread each: beside signoff's other runs
# this only shares the cores, and a rerun at one corner alone (a planted fault's) ends with the
# staircase instead of after all three. MODEL_BENCH_JOBS sets another count.
JOBS = 3

# PA SWEEP STAIRCASE
SWEEP_LEVELS = {"high": tuple(round(0.1 * k, 1) for k in range(1, 11)), "low": (0.1, 0.2, 0.3, 0.4, 0.5)}
RIPPLE_LEVELS = (0.5, 1.0)  # high range, sweep against staircase
UPPER_HALF = (0.5, 1.0)
SWEEP_FIRST = 20e-9  # first level, from cold
SWEEP_RAMP = 1e-9
SWEEP_SETTLE = 5e-9

# ENVELOPE AMPLIFIER AC
AC_LEVELS = (0.1, 0.5, 1.0)
AC_STOP = 200e6

# WHOLE-CIRCUIT STAIRCASE
# Low range comes first from cold, so that the range changes to high at 0.5 V with segments on
# before the clamp releases, as the range controller orders it. The high-range levels keep 1.0 V
# ahead of 0.2 V so that the phase reference is settled when it is measured.
STAIR_LEVELS = (("low", 0.2), ("low", 0.5), ("high", 0.5), ("high", 1.0), ("high", 0.2))  # RIPPLE_LEVELS among them
PHASE_REFERENCE = ("high", 1.0)
STAIR_FIRST = 60e-9
STAIR_RAMP = 5e-9
STAIR_SETTLE = 45e-9


class BenchError(RuntimeError):
    """A run, measure or file that the bench could not complete."""


# CORNER

class Corner:
    def __init__(self, environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.header = Path(environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
            self.folder = Path(environ["SIGNOFF_DIR"]).resolve()
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vmod = float(environ["SIGNOFF_VMOD"])
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set; the bench runs under signoff") from None
        self.jobs = int(environ.get("MODEL_BENCH_JOBS", JOBS))
        # sweep alone: the PA sweeps, the AC run, the fit and ACPR, with no whole-circuit staircase
        self.sweep_only = environ.get("MODEL_BENCH_SWEEP_ONLY") == "1"
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        opening = self.netlist.read_text(errors="replace")[:400].lower()
        self.view = "extracted switch core" if "extracted" in opening else "schematic switch core"


def stair_times(levels, first, ramp, settle, frequency=F0):
    """PWL corners of a staircase and the end of each level's measuring window."""
    window = WINDOW_PERIODS * (1 / frequency)
    ends, corners = [], [(0.0, levels[0])]
    end = first + window
    for k, level in enumerate(levels):
        if k:
            corners.append((ends[-1] + ramp, level))
            end = ends[-1] + ramp + settle + window
        ends.append(end)
        corners.append((end, level))
    return corners, ends


def pwl(corners):
    return " ".join(f"{time * 1e9:.6g}n {value:.6g}" for time, value in corners)


def common_lines(corner, title, levels):
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'spice' / name}" for name in levels]
    lines += [".options method=gear reltol=1e-4", ""]
    return lines


def control(saves, stop, record):
    # A 5 ps step limit moved Pout by 0.02 dB and the phase by 0.2 degrees from a 2 ps one, for 40% of the CPU time.
    return [".control", "set num_threads=1", f"save {' '.join(saves)}", f"tran 5p {stop * 1e9:.6g}n 0 5p",
            "set wr_singlescale", "set wr_vecnames", f"wrdata {record} {' '.join(saves)}",
            "rusage time", ".endc", ".end", ""]


# DECKS

# vdrain is loaded by a copy of pass_stage itself, so that the carrier's ripple sees the circuit's own
# bypass, divider, Miller capacitor and pass device. Its gate is held through 2 kohm at a level that
# keeps the pass device conducting, so that its capacitances are those of a device in saturation.
# release sits at vmod, as once the pass device is released, and pbias at a fixed 0.9 V below vmod.
# vref sits at 1.0 V, so that the current limit stays off at the sweep's load currents.
PASS_NETWORK = [
    "xpass pass_gate vmod 0 env_div fb_div vdrain pbias vmod vmod 0 pass_vref pass_stage",
    "vgate gate_s 0 {vmod-0.75}", "rgate gate_s pass_gate 2k",
    "vpbias pbias 0 {vmod-0.9}", "vpass_vref pass_vref 0 1.0",
]

def sweep_deck(corner, range_name, frequency=F0):
    """pa_core with load_net and 50 ohm, the carrier through rf_limiter, vdrain a staircase."""
    high = range_name == "high"
    corners, ends = stair_times(SWEEP_LEVELS[range_name], SWEEP_FIRST, SWEEP_RAMP, SWEEP_SETTLE, frequency)
    lines = common_lines(corner, f"model bench: pa_core against drain supply, {range_name} range", ["pa_core.spice"])
    lines += [
        "* CARRIER, 0 DBM AVAILABLE FROM 50 OHM, THROUGH THE LIMITER",
        "* An ideal 40 ps square wave in place of the limiter read 0.4 dB and 3 degrees of relative",
        "* phase off the whole circuit at 1.0 V (tt and ss_hot, extracted core).",
        f"vcarrier carrier_s 0 sin(0 0.6325 {frequency / 1e9:.6g}g)", "rcarrier carrier_s rf_in 50",
        "xlimiter rf_in carrier vdd 0 rf_limiter",
        "* CONTROL LEVELS",
        "vlogic logic 0 {vdd}",
        f"vupper upper 0 {{vdd*{int(high)}}}",
        f"vclamp clamp_s 0 {{vdd*{int(not high)}}}",
        "rseg0 logic seg_en0 1k", "rseg1 upper seg_en1 1k", "rseg2 upper seg_en2 1k", "rseg3 upper seg_en3 1k",
        "rclamp clamp_s clamp_lo 1k",
        "* SUPPLIES",
        "vvdd vdd 0 {vdd}", "vvmod vmod 0 {vmod}",
        "* DRAIN SUPPLY",
        "* The pass device is a current source at the carrier, so the carrier's ripple on vdrain is set by",
        "* the network that pass_stage puts there. The staircase source feeds it through 20 nH and",
        "* 50 ohm in parallel, high at the carrier and settled within 2 ns at DC.",
        f"vsupply supply 0 pwl({pwl(corners)})",
        "lsupply supply vdrain 20n", "rsupply supply vdrain 50",
        *PASS_NETWORK,
        "* PA CORE, LOAD NETWORK AND 50 OHM",
        "xcore carrier seg_en0 seg_en1 seg_en2 seg_en3 clamp_lo drain vdrain vdd vmod 0 pa_core",
        "vfeed vdrain feed 0",
        "xload drain feed rf_out 0 load_net",
        "rload rf_out 0 50", "",
    ]
    lines += control(["v(rf_out)", "v(vdrain)", "v(carrier_s)", "i(vfeed)"], ends[-1] + 0.1e-9,
                     f"sweep_{range_name}.dat")
    return "\n".join(lines), ends


def ac_deck(corner, resistance):
    """env_amp into the load network with the PA as its DC resistance at each level, then AC."""
    lines = common_lines(corner, "model bench: envelope amplifier response into the PA's DC resistance",
                         ["env_amp.spice"])
    lines += [
        "* SUPPLIES, REFERENCE AND CONTROL LEVELS",
        "vvdd vdd 0 {vdd}", "vvmod vmod 0 {vmod}", "vvpass vpass 0 {vmod}",
        "vvref vref_s 0 1.0", "rvref vref_s vref 100",
        "ren vdd en 1k", "rpass vdd pass_en 1k", "rclamp 0 clamp_lo 1k",
        "venv env_s 0 dc 0.5 ac 1", "renv env_s env_in 50",
        "xenv env_in vref vdrain en pass_en clamp_lo vdd vmod vpass 0 env_amp",
        "* LOAD NETWORK WITH THE PA AS ITS DC RESISTANCE",
        "xload drain vdrain out 0 load_net", "rout out 0 50", "rpa drain 0 35", "",
        "* Each operating point comes from a transient with the supplies ramped over 1 us and held to",
        "* 3 us, as in the whole-circuit decks: with the op-amp's compensation four times too large,",
        "* source stepping and the default transient fallback found none at 0.1 V.",
        ".control", "optran 1 0 0 10n 3u 1u", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
    ]
    for k, (level, ohms) in enumerate(zip(AC_LEVELS, resistance)):
        lines += [
            f"alter venv dc = {level}", f"alter rpa = {ohms:.6g}",
            "op", f"let vdc_{k} = v(vdrain)", f"echo level {k} vdrain $&vdc_{k}",
            f"ac dec 40 1e5 {AC_STOP:.6g}",
            "let gain_db = db(v(vdrain))", "let phase_deg = 180/pi*cph(v(vdrain))", "let hz = real(frequency)",
            f"wrdata ac_{k}.dat hz gain_db phase_deg",
        ]
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def range_controls(levels, ends):
    """PWL corners of the segment and clamp controls, 0 to 1, low range until the first high level."""
    ranges = [name for name, _ in levels]
    if "high" not in ranges:
        raise BenchError("a staircase with no high-range level")
    first_high = ranges.index("high")
    if "low" in ranges[first_high:]:
        raise BenchError("a staircase that returns to low range")
    if first_high == 0:
        return [(0.0, 1.0), (ends[-1], 1.0)], [(0.0, 0.0), (ends[-1], 0.0)]
    switch_at = ends[first_high - 1] + STAIR_RAMP / 2
    return ([(0.0, 0.0), (switch_at, 0.0), (switch_at + 1e-9, 1.0)],
            [(0.0, 1.0), (switch_at + 1e-9, 1.0), (switch_at + 2e-9, 0.0)])


def stair_deck(corner, levels=STAIR_LEVELS, record="stair.dat"):
    """The whole circuit, env_in stepped through levels of (range, env_in), 0 dBm carrier."""
    corners, ends = stair_times([level for _, level in levels], STAIR_FIRST, STAIR_RAMP, STAIR_SETTLE)
    upper, clamp = range_controls(levels, ends)
    from_low = levels[0][0] == "low"
    title = "low range then high range" if from_low else "high range"
    lines = common_lines(corner, f"model bench: whole circuit, env_in staircase, {title}",
                         ["pa_core.spice", "env_amp.spice", "polar_analog.spice"])
    lines += [
        "* SUPPLIES",
        "vvdd vdd 0 {vdd}", "vvmod vmod 0 {vmod}", "vvpass vpass 0 {vmod}",
        "* ENVELOPE, REFERENCE AND CARRIER, 0 DBM AVAILABLE FROM 50 OHM",
        f"venv env_s 0 pwl({pwl(corners)})", "renv env_s env_in 50",
        "vvref vref_s 0 1.0", "rvref vref_s vref 100",
        "vcarrier carrier_s 0 sin(0 0.6325 1.95g)", "rcarrier carrier_s rf_in 50",
        "* CONTROL LEVELS, EACH FROM 1 KOHM",
        *(["* segments 1 to 3 come on 1 ns before the clamp releases"] if from_low else []),
        "vlogic logic 0 {vdd}",
        f"vupper upper_s 0 pwl({pwl(upper)})", "eupper upper 0 upper_s 0 {vdd}",
        f"vclamp clamp_s 0 pwl({pwl(clamp)})",
        "eclamp clamp_v 0 clamp_s 0 {vdd}",
        "rseg0 logic seg_en0 1k", "rseg1 upper seg_en1 1k", "rseg2 upper seg_en2 1k", "rseg3 upper seg_en3 1k",
        "rclamp clamp_v clamp_lo 1k", "ren logic en 1k", "rpass logic pass_en 1k",
        "xdut rf_in env_in vref rf_out seg_en0 seg_en1 seg_en2 seg_en3 clamp_lo en pass_en vdd vmod vpass 0 polar_analog",
        "rload rf_out 0 50", "",
        "* The operating point is found by a transient with the supplies ramped over 1 us and",
        "* held to 3 us, as in the whole-circuit benches, because gmin and source stepping fail.",
        ".control", "optran 1 0 0 10n 3u 1u", ".endc", "",
    ]
    saves = ["v(rf_out)", "v(carrier_s)", "v(env_in)", "v(xdut.vdrain)", "l.xdut.xload.xlf.l1#branch",
             "i(vvdd)", "i(vvmod)", "i(vvpass)"]
    lines += control(saves, ends[-1] + 0.1e-9, record)
    return "\n".join(lines), ends


# RUNS

# every ngspice process that the bench starts, so that a failure ends the others
STARTED = []


def run_decks(corner, decks, jobs):
    """Run (name, text, then) decks, at most jobs at once; then(name) may return more decks."""
    waiting, running, failures = list(decks), {}, []
    while waiting or running:
        while waiting and len(running) < jobs:
            name, text, then = waiting.pop(0)
            deck = corner.folder / f"{name}.sp"
            deck.write_text(text)
            log = open(corner.folder / f"{name}.log", "w")
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            STARTED.append(process)
            running[name] = (process, log, then)
            print(f"model bench: {name} started", file=sys.stderr)
        time.sleep(1)
        for name, (process, log, then) in list(running.items()):
            if process.poll() is None:
                continue
            log.close()
            del running[name]
            text = (corner.folder / f"{name}.log").read_text(errors="replace")
            print(f"model bench: {name} ended with {process.returncode}", file=sys.stderr)
            if process.returncode != 0 or "simulation(s) aborted" in text or "timestep too small" in text:
                failures.append(name)
            elif then:
                waiting += then(name)
    if failures:
        raise BenchError(f"ngspice failed in {', '.join(failures)}; see their logs in {corner.folder}")


def start_deck(corner, name, text):
    """Run one deck in a thread of its own; the wait() returned joins it and raises its failure."""
    failed = []

    def run():
        try:
            run_decks(corner, [(name, text, None)], 1)
        except (BenchError, OSError) as error:
            failed.append(error)

    thread = threading.Thread(target=run)
    thread.start()

    def wait():
        thread.join()
        if failed:
            raise BenchError(str(failed[0]))
    return wait


# MEASURES

def unwrap_phases(rows):
    """Phases of successive levels made continuous across the +-180 degree cut."""
    unwrapped = np.degrees(np.unwrap(np.radians([row["phase"] for row in rows])))
    for row, phase in zip(rows, unwrapped):
        row["phase"] = float(phase)
    return rows


def sweep_figures(corner, range_name, ends, frequency=F0):
    record = measure.read_wrdata(corner.folder / f"sweep_{range_name}.dat")
    time_s = measure.column(record, "time")
    vdrain, feed_current = measure.column(record, "v(vdrain)"), measure.column(record, "i(vfeed)")
    rows = []
    for level, end in zip(SWEEP_LEVELS[range_name], ends):
        window = measure.Window(time_s, WINDOW_PERIODS, frequency, end)
        out = window.phasor(measure.column(record, "v(rf_out)"))
        carrier = window.phasor(measure.column(record, "v(carrier_s)"))
        supply = window.mean(vdrain)
        feed = window.mean(feed_current)
        drain = measure.drain_power(window, vdrain, feed_current)
        if not (drain > 0 and feed > 0 and abs(out) > 0):
            raise BenchError(f"{range_name} range at {level} V: no drain power or no output")
        pout = abs(out) ** 2 / 100
        rows.append({"vdrain": supply, "amp": abs(out), "phase": math.degrees(np.angle(out / carrier)),
                     "pout_dbm": measure.dbm(pout), "eff": 100 * pout / drain, "drain_w": drain, "rdc": supply / feed,
                     "ripple_mv": 1e3 * abs(window.phasor(vdrain))})
    return unwrap_phases(rows)


def ac_figures(corner):
    text = (corner.folder / "ac.log").read_text(errors="replace")
    responses, dc = [], []
    for k in range(len(AC_LEVELS)):
        found = [line.split()[-1] for line in text.split("\n") if line.startswith(f"level {k} vdrain ")]
        if not found:
            raise BenchError(f"ac: no operating point at {AC_LEVELS[k]} V")
        dc.append(float(found[-1]))
        record = measure.read_wrdata(corner.folder / f"ac_{k}.dat")
        frequency = measure.column(record, "hz")
        gain = measure.column(record, "gain_db")
        phase = measure.column(record, "phase_deg")
        responses.append((frequency, gain, phase))
    return responses, dc


def stair_figures(corner, ends, levels=STAIR_LEVELS, record_name="stair.dat"):
    record = measure.read_wrdata(corner.folder / record_name)
    time_s = measure.column(record, "time")
    rows = []
    for (range_name, level), end in zip(levels, ends):
        window = measure.Window(time_s, WINDOW_PERIODS, end=end)
        out = window.phasor(measure.column(record, "v(rf_out)"))
        source = window.phasor(measure.column(record, "v(carrier_s)"))
        vdrain = measure.column(record, "v(xdut.vdrain)")
        power = {"vdrain": measure.drain_power(window, vdrain, measure.column(record, "l.xdut.xload.xlf.l1#branch"))}
        for rail, volts in (("vdd", corner.vdd), ("vmod", corner.vmod), ("vpass", corner.vmod)):
            power[rail] = measure.supplied_power(window, volts, measure.column(record, f"i(v{rail})"))
        rows.append({"range": range_name, "env_in": level, "vdrain": window.mean(vdrain), "amp": abs(out),
                     "pout_dbm": measure.dbm(abs(out) ** 2 / 100),
                     "phase": math.degrees(np.angle(out / source)), "power": power,
                     "ripple_mv": 1e3 * abs(window.phasor(vdrain))})
    for range_name in ("low", "high"):
        unwrap_phases([row for row in rows if row["range"] == range_name])
    return rows


# MODEL IN ICARUS

def compile_model(corner, testbench, name, parameters=()):
    binary = corner.folder / name
    result = subprocess.run(["iverilog", "-g2012", *parameters, "-o", str(binary),
                             str(ROOT / "model" / "cupric_polar.sv"), str(ROOT / "tb" / testbench)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog: {result.stderr.strip()}")
    return binary


def run_model(corner, binary, arguments, log_name):
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=corner.folder, capture_output=True,
                            text=True)
    (corner.folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"vvp {binary.name} failed; see {log_name}")
    return result.stdout


def model_levels(corner, tables, env_levels):
    """The model's vdrain, amplitude and phase with env_in held at each given level, high range."""
    binary = compile_model(corner, "model_levels_tb.sv", "model_levels")
    output = run_model(corner, binary, [f"+model_tables={tables}", f"+levels={len(env_levels)}"]
                       + [f"+level{k}={level:.9f}" for k, level in enumerate(env_levels)], "model_levels.log")
    rows = []
    for line in output.split("\n"):
        words = line.split()
        if words[:1] == ["level"] and len(words) == 5:
            rows.append(tuple(float(word) for word in words[1:]))
    if len(rows) != len(env_levels):
        raise BenchError("model_levels printed no row for some level")
    return rows


def env_for_vdrain(scalars, vdrain):
    """env_in at which the model's envelope amplifier settles at vdrain, in high range below the clamp."""
    return (vdrain - scalars["env_offset_v"]) / scalars["env_gain"]


# DATA FILES

def write_csv(path, corner, columns, rows):
    lines = [f"# corner {corner.name}, {corner.view}, model bench", ",".join(columns)]
    lines += [",".join(value if isinstance(value, str) else f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def model_rows(stair, levels):
    """The model's level for each high-range staircase row, None for the low-range rows."""
    found = iter(levels)
    return [next(found) if row["range"] == "high" else None for row in stair]


def signal_average(rows, vdrain, amplitude):
    """Mean Pout of the model over the frame, and the drain efficiency of the means.

    Drain power follows the model's vdrain through the high-range sweep's table, because the
    model itself carries no supply current.
    """
    pout = np.mean(np.asarray(amplitude) ** 2 / 100)
    drain = np.mean(np.interp(vdrain, [row["vdrain"] for row in rows], [row["drain_w"] for row in rows]))
    if not (pout > 0 and drain > 0):
        raise BenchError("the frame gives no output or no drain power")
    return {"avg_pout_dbm": measure.dbm(pout), "avg_drain_eff_pct": 100 * pout / drain}


def interpolate_row(rows, key, vdrain):
    return float(np.interp(vdrain, [row["vdrain"] for row in rows], [row[key] for row in rows]))


def main():
    corner = Corner(os.environ)
    folder = corner.folder
    sweep_ends, found = {}, {}

    # PREDISTORTER RTL
    # The block's runs need no tables of this corner, so they run beside the sweeps. The model's
    # runs later share the cores that the sweeps leave to the staircase.
    model_jobs = max(1, corner.jobs - (0 if corner.sweep_only else 1))
    stages, stage_failed = [], []

    def run_rtl():
        try:
            stages.append(model_pd.Stage(folder, model_jobs))
            stages[0].run_rtl()
        except Exception as error:  # raised again in the main thread
            stage_failed.append(error)

    rtl_run = threading.Thread(target=run_rtl)
    if corner.jobs > 1:
        rtl_run.start()

    # SIMULATIONS
    # The AC run loads the envelope amplifier with the PA's DC resistance from the high-range sweep.
    def after_high(name):
        found["high"] = sweep_figures(corner, "high", sweep_ends["high"])
        resistance = np.interp(AC_LEVELS, [row["vdrain"] for row in found["high"]],
                               [row["rdc"] for row in found["high"]])
        return [("ac", ac_deck(corner, resistance), None)]

    # The staircase runs beside the sweeps, the fit and the model's ACPR, which need none of it.
    high_text, sweep_ends["high"] = sweep_deck(corner, "high")
    low_text, sweep_ends["low"] = sweep_deck(corner, "low")
    decks = [("sweep_high", high_text, after_high), ("sweep_low", low_text, None)]
    stair_wait, predistorted = None, {}
    pd_tables = () if corner.sweep_only else predistorted_stair.TABLES.get(corner.name, ())
    if not corner.sweep_only:
        # the typical table's predistorted levels follow the staircase's own, which they leave unchanged
        stair_levels = STAIR_LEVELS
        if "tt" in pd_tables:
            predistorted["tt"] = predistorted_stair.levels(predistorted_stair.typical_bank())
            stair_levels += tuple(("high", env_in) for _, env_in, _ in predistorted["tt"])
        stair_text, stair_ends = stair_deck(corner, stair_levels)
        if corner.jobs > 1:
            stair_wait = start_deck(corner, "stair", stair_text)
        else:
            decks.insert(0, ("stair", stair_text, None))
    run_decks(corner, decks, max(1, corner.jobs - (stair_wait is not None)))
    found["low"] = sweep_figures(corner, "low", sweep_ends["low"])
    responses, dc = ac_figures(corner)

    # FIT AND TABLES
    source = f"model bench run at {corner.name} in {folder.name}, {corner.view}"
    fit = model_fit.build_tables(folder / "tables.txt", source, found, AC_LEVELS, responses, dc)
    tables = folder / "tables.txt"
    print("model bench: poles fitted at 0.5 V; worst magnitude error against the 0.1, 0.5 and 1.0 V responses "
          + ", ".join(f"{error:.2f}" for error in fit["level_err_db"]) + " dB", file=sys.stderr)

    # The corner's own table needs the fit, so its short staircase runs beside the model in Icarus.
    own_wait = None
    if "own" in pd_tables:
        predistorted["own"] = predistorted_stair.levels(predistorted_stair.own_bank(tables))
        own_levels = [("high", env_in) for _, env_in, _ in predistorted["own"]]
        own_text, own_ends = stair_deck(corner, own_levels, "stair_own.dat")
        if corner.jobs > 1:
            own_wait = start_deck(corner, "stair_own", own_text)
        else:
            run_decks(corner, [("stair_own", own_text, None)], 1)

    # MODEL RUNS ON THE TEST SIGNAL, WITHOUT AND WITH THE PREDISTORTER
    if corner.jobs > 1:
        rtl_run.join()
    else:
        run_rtl()
    if stage_failed:
        raise stage_failed[0]
    figures_acpr, stage_data = stages[0].finish(tables)

    stair, pd_rows = None, {}
    if not corner.sweep_only:
        if stair_wait is not None:
            stair_wait()
        stair = stair_figures(corner, stair_ends, stair_levels)
        stair, pd_rows["tt"] = stair[:len(STAIR_LEVELS)], stair[len(STAIR_LEVELS):]
        if own_wait is not None:
            own_wait()
        if "own" in pd_tables:
            pd_rows["own"] = stair_figures(corner, own_ends, own_levels, "stair_own.dat")

    # FIGURES
    high = found["high"]
    ratio = [row["amp"] / row["vdrain"] for row in high if row["vdrain"] >= 0.15]
    upper = [interpolate_row(high, "phase", level) for level in UPPER_HALF]
    figures = {
        **figures_acpr,
        **signal_average(found["high"], *stage_data["frame"]),
        "k_spread_pct": 100 * (max(ratio) - min(ratio)) / max(ratio),
        "am_pm_deg": max(row["phase"] for row in high) - min(row["phase"] for row in high),
        "am_pm_upper_deg": abs(upper[1] - upper[0]),
        "pout_1v_dbm": interpolate_row(high, "pout_dbm", 1.0),
        "eff_1v_pct": interpolate_row(high, "eff", 1.0),
        "eff_low_05v_pct": interpolate_row(found["low"], "eff", 0.5),
        "env_bw_mhz": fit["bandwidth_hz"] / 1e6,
        "env_delay_ns": fit["group_delay_s"] * 1e9,
        "fit_err_db": fit["fit_err_db"],
    }
    for level in RIPPLE_LEVELS:
        figures[f"sweep_ripple_{level * 10:02.0f}_mv"] = interpolate_row(high, "ripple_mv", level)

    # MODEL AGAINST THE STAIRCASE, AT THE STAIRCASE'S OWN VDRAIN
    levels = []
    if stair is not None:
        stair_high = [row for row in stair if row["range"] == "high"]
        scalars = model_fit.read_tables(tables)["scalars"]
        levels = model_levels(corner, tables, [env_for_vdrain(scalars, row["vdrain"]) for row in stair_high])
        pairs = list(zip(levels, stair_high))
        at = [(row["range"], row["env_in"]) for row in stair_high].index(PHASE_REFERENCE)
        reference, model_reference = stair_high[at]["phase"], levels[at][3]
        figures["pout_err_db"] = max(abs(10 * math.log10(model[2] ** 2 / 100 * 1e3) - row["pout_dbm"])
                                     for model, row in pairs)
        figures["phase_err_deg"] = max(abs((model[3] - model_reference) - (row["phase"] - reference))
                                       for k, (model, row) in enumerate(pairs) if k != at)
        figures["model_vdrain_err_mv"] = 1e3 * max(abs(model[1] - row["vdrain"]) for model, row in pairs)
        for row in stair:
            rails = {rail: 1e3 * row["power"][rail] for rail in ("vdd", "vmod", "vpass")}
            label = f"{row['range'][0]}r_{row['env_in'] * 10:02.0f}"
            figures[f"rails_eff_{label}_pct"] = acpr.efficiency_pct(row["pout_dbm"], rails)
        errors = []
        for level in RIPPLE_LEVELS:
            row = next(row for row in stair_high if row["env_in"] == level)
            swept = interpolate_row(high, "ripple_mv", row["vdrain"])
            figures[f"stair_ripple_{level * 10:02.0f}_mv"] = row["ripple_mv"]
            errors.append(100 * abs(swept - row["ripple_mv"]) / row["ripple_mv"])
        figures["ripple_err_pct"] = max(errors)

    # PREDISTORTED STAIRCASE
    pd_lines = []
    for table, levels_pd in predistorted.items():
        figures.update(predistorted_stair.figures(levels_pd, pd_rows[table], "" if table == "tt" else f"_{table}"))
        pd_lines += predistorted_stair.data_lines(table, levels_pd, pd_rows[table])
    if pd_lines:
        write_csv(folder / "predistorted.csv", corner, predistorted_stair.DATA_COLUMNS, pd_lines)

    # DATA FILES
    write_csv(folder / "pa_sweep.csv", corner,
              ["range", "vdrain_v", "pout_dbm", "drain_eff_pct", "amp_v", "phase_deg", "rdc_ohm", "ripple_mv"],
              [(name, row["vdrain"], row["pout_dbm"], row["eff"], row["amp"], row["phase"], row["rdc"],
                row["ripple_mv"]) for name in ("high", "low") for row in found[name]])
    write_csv(folder / "env_dc.csv", corner, ["level_v", "vdrain_v"], zip(AC_LEVELS, dc))
    write_csv(folder / "env_response.csv", corner, ["level_v", "freq_hz", "gain_db", "phase_deg"],
              [(level, f, g, p) for level, (fr, gain, phase) in zip(AC_LEVELS, responses)
               for f, g, p in zip(fr, gain, phase)])
    write_csv(folder / "spectrum.csv", corner, ["freq_hz", "psd_db"], zip(*stage_data["spectrum"]))
    write_csv(folder / "spectrum_pd.csv", corner, ["freq_hz", "psd_db"], zip(*stage_data["spectrum_pd"]))
    if stair is not None:
        write_csv(folder / "staircase.csv", corner,
                  ["range", "env_in_v", "vdrain_v", "pout_dbm", "phase_deg", "model_pout_dbm", "model_phase_deg",
                   "p_vdrain_mw", "p_vdd_mw", "p_vmod_mw", "p_vpass_mw"],
                  [(row["range"], row["env_in"], row["vdrain"], row["pout_dbm"], row["phase"],
                    *(("", "") if model is None else (10 * math.log10(model[2] ** 2 / 100 * 1e3), model[3])),
                    *(1e3 * row["power"][rail] for rail in ("vdrain", "vdd", "vmod", "vpass")))
                   for model, row in zip(model_rows(stair, levels), stair)])

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a finite number")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_pd.StageError, measure.RecordError, model_fit.TableError, ValueError, OSError) as error:
        for process in STARTED:
            if process.poll() is None:
                process.kill()
        model_pd.stop_started()
        sys.exit(f"model bench: {error}")
