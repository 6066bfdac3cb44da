"""The model on the QPSK test frame, without and with the predistorter, from a table file alone."""

import argparse
import math
import os
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import acpr, model_fit, predistort

ROOT = Path(__file__).resolve().parents[2]
TYPICAL_TABLES = ROOT / "model" / "tables_tt.txt"

# TEST SIGNAL
CHIPS = 38400  # one 10 ms frame
SLICE_CHIPS = 9600  # 2.5 ms, for the diagnostic variants
LEAD_CHIPS = 16  # the record's own tail, played first so that the model starts settled
SAMPLES_PER_CHIP = 64
ROLLOFF = 0.22
SEED = 1
ENVELOPE_FLOOR = 0.1
LOW_PEAK_V = 0.5
MODEL_RATE = acpr.CHIP_RATE * SAMPLES_PER_CHIP
HOLD = round(MODEL_RATE / predistort.SAMPLE_RATE)  # model samples a DAC sample
LATENCY = predistort.LATENCY_CLOCKS
CLOCK_S = 1 / predistort.SAMPLE_RATE
STEP_S = 1 / MODEL_RATE
SPECTRUM_SPAN = 20e6

# TIMING
# The host launches env_code on clock edge j, the block's outputs change on edge j + 2, and the
# envelope DAC holds env_pd_code until edge j + 3. vdrain follows the code's envelope by the
# latency, half a DAC sample (the centre of the hold) and the envelope amplifier's group delay, so
# the host takes env_code at edge j from the envelope that much later than the edge:
#   advance = group delay + CLOCK_S / 2 + LATENCY * CLOCK_S.
# The host's phase drives the output at its own time. Counted from the block's input it is delayed
# by the whole advance, of which the latency is the part spent inside the block. phase_pd leaves the
# block on the same edge as env_pd_code for the same code and is held for the same DAC sample, so the
# host delays it by the group delay alone, the one delay that the envelope meets after the DAC.
# The model takes four samples a DAC sample and its input as linear between samples, so the clock
# edges sit half a model step before a model sample: each code then covers exactly one DAC sample,
# centred where the DAC's own hold is.


class StageError(RuntimeError):
    """A run, file or figure of the ACPR stage that could not be completed."""


# PROCESSES
# Runs in threads record their own CPU time, so that what the predistorted variants cost is known.

STARTED = []
_cpu_lock = threading.Lock()


class Usage:
    def __init__(self):
        self.seconds = {}

    def add(self, part, seconds):
        with _cpu_lock:
            self.seconds[part] = self.seconds.get(part, 0.0) + seconds

    def timed(self, part, function, *arguments):
        start = time.thread_time()
        try:
            return function(*arguments)
        finally:
            self.add(part, time.thread_time() - start)


def run_process(command, cwd, log, usage=None, part=None):
    """Run command with its output in log; os.wait4 gives this child's own CPU time."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
        STARTED.append(process)
        _, status, rusage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    if usage is not None:
        usage.add(part, rusage.ru_utime + rusage.ru_stime)
    text = Path(log).read_text(errors="replace")
    if process.returncode != 0 or "FATAL" in text:
        raise StageError(f"{' '.join(str(word) for word in command[:2])} failed; see {log}")
    return text


def stop_started():
    for process in STARTED:
        if process.returncode is None and process.poll() is None:
            process.kill()


# FRAME

class Frame:
    """The test frame, taken as one period of a repeating signal, and the typical group delay."""

    def __init__(self, chips=CHIPS):
        self.signal = acpr.qpsk_signal(chips=chips, samples_per_chip=SAMPLES_PER_CHIP, rolloff=ROLLOFF, seed=SEED)
        self.phase = np.angle(self.signal)
        self.samples = len(self.signal)
        self.clocks = self.samples // HOLD
        self.lead = LEAD_CHIPS * SAMPLES_PER_CHIP
        self.slice = min(SLICE_CHIPS * SAMPLES_PER_CHIP, self.samples)
        typical = model_fit.read_tables(TYPICAL_TABLES)
        self.group_delay = model_fit.group_delay_s(typical["poles"], typical["scalars"]["env_delay_ns"] * 1e-9)
        self.advance = self.group_delay + CLOCK_S / 2 + LATENCY * CLOCK_S
        self._spectrum = np.fft.fft(self.signal)

    def envelope_later(self, shift_s):
        """|x(t + shift_s)| at every model sample, shifted exactly through the frame's spectrum."""
        frequency = np.fft.fftfreq(self.samples, STEP_S)
        return np.abs(np.fft.ifft(self._spectrum * np.exp(2j * math.pi * frequency * shift_s)))

    def host_codes(self, advance_s):
        """env_code at every clock edge, taken advance_s after the edge; edges sit half a model step early."""
        return predistort.env_code(self.envelope_later(advance_s - STEP_S / 2)[::HOLD])

    def span(self, length):
        """Model samples of a run of length samples, preceded by the frame's own tail, the frame taken as circular."""
        return np.arange(-self.lead, length) % self.samples

    def clocks_for(self, length):
        """Clock edges whose codes reach the model samples of a run of length samples."""
        margin = LATENCY + 3
        return np.arange(-self.lead // HOLD - margin, length // HOLD + margin) % self.clocks


# PREDISTORTER RTL

def compile_rtl(folder, include=None):
    """predistort.sv with its frame bench; include is a folder with other reset contents."""
    folder = Path(folder).resolve()
    binary = folder / "predistort_frame"
    includes = ([f"-I{include}"] if include else []) + [f"-I{ROOT / 'rtl'}"]
    result = subprocess.run(["iverilog", "-g2012", *includes, "-o", str(binary), str(ROOT / "rtl" / "predistort.sv"),
                             str(ROOT / "tb" / "predistort_frame_tb.sv")], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise StageError(f"iverilog: {result.stderr.strip()}")
    return binary


def read_reset_banks(path):
    """Entries of both banks from a reset-contents file, as lists of integers (phase signed)."""
    text = Path(path).read_text()
    banks = []
    for bank in range(len(predistort.BANKS)):
        tables = []
        for name, signed in (("ENV", False), ("PHASE", True)):
            start = text.find(f"RESET_{name}_BANK{bank} =")
            if start < 0:
                raise StageError(f"{path}: no RESET_{name}_BANK{bank}")
            body = text[text.index("{", start) + 1:text.index("}", start)]
            words = [word.strip() for word in body.replace("\n", " ").split(",") if word.strip()]
            values = [int(word.split("'")[1][1:], 16 if "'h" in word else 10) for word in reversed(words)]
            if len(values) != predistort.BREAKPOINTS:
                raise StageError(f"{path}: RESET_{name}_BANK{bank} holds {len(values)} entries")
            if signed:
                values = [value - (1 << predistort.CODE_BITS) if value > predistort.PHASE_MAX else value
                          for value in values]
            tables.append(values)
        banks.append(tuple(tables))
    return banks


def run_rtl(binary, folder, codes, bank, name, entries, usage=None):
    """The block's env_pd_code and phase_pd_code for each code, checked against interpolate().

    The bench writes the outputs after every edge; a code launched on edge j shows on line
    j + LATENCY, and every line must equal the block's arithmetic on the bank's entries.
    """
    folder = Path(folder)
    (folder / f"{name}_codes.txt").write_text("\n".join(str(code) for code in codes) + "\n")
    run_process(["vvp", "-n", str(binary), f"+codes={name}_codes.txt", f"+outputs={name}_out.txt",
                 f"+samples={len(codes)}", f"+bank={bank}"], folder, folder / f"{name}.log", usage, "pd")
    lines = np.fromfile(folder / f"{name}_out.txt", sep=" ", dtype=np.int64)
    if len(lines) % 2 or len(lines) // 2 < len(codes) + LATENCY:
        raise StageError(f"{name}_out.txt holds {len(lines)} numbers for {len(codes)} codes")
    outputs = lines.reshape(-1, 2)[LATENCY:LATENCY + len(codes)]
    expected = np.stack([predistort.interpolate(entries[0], codes), predistort.interpolate(entries[1], codes)], 1)
    wrong = np.flatnonzero(np.any(outputs != expected, axis=1))
    if len(wrong):
        k = wrong[0]
        raise StageError(f"{name}: code {codes[k]} gave {tuple(outputs[k])} after {LATENCY} clocks, "
                         f"the arithmetic {tuple(expected[k])}; {len(wrong)} codes differ")
    for suffix in ("_codes.txt", "_out.txt"):
        (folder / f"{name}{suffix}").unlink()
    return outputs[:, 0], outputs[:, 1]


class Predistorted:
    """The block's outputs for every clock edge of the frame (-1 where a run did not need them)."""

    def __init__(self, clocks):
        self.env = np.full(clocks, -1, dtype=np.int64)
        self.phase = np.zeros(clocks, dtype=np.int64)

    def fill(self, clocks, env, phase):
        self.env[clocks] = env
        self.phase[clocks] = phase


def predistort_frame(binary, folder, frame, advance_s, bank, entries, name, length=None, usage=None):
    """The block's outputs for the host's codes, over the whole frame or the clocks of a slice."""
    codes = frame.host_codes(advance_s)
    clocks = np.arange(frame.clocks) if length is None else frame.clocks_for(length)
    found = Predistorted(frame.clocks)
    found.fill(clocks, *run_rtl(binary, folder, codes[clocks], bank, name, entries, usage))
    return found


# DRIVES

def held_drive(found):
    """env_in at every model sample: the code launched on edge j held from edge j + LATENCY for one sample."""
    return np.roll(np.repeat(found.env, HOLD), HOLD * LATENCY)


def held_phase(found, delay_s):
    """phase_pd in degrees at every model sample: held like the envelope, then delayed by delay_s.

    Each model sample takes the held phase averaged over its own step, so that a delay of a
    fraction of a step moves the output as the envelope's linear steps move vdrain.
    """
    clocks = len(found.phase)
    delay = delay_s / STEP_S
    start = np.arange(clocks * HOLD) - 0.5
    first = np.floor((start + 0.5 - delay) / HOLD).astype(np.int64) - LATENCY
    second = np.floor((start + 1.5 - delay) / HOLD).astype(np.int64) - LATENCY
    edge = HOLD * (second + LATENCY) - 0.5 + delay
    late = np.where(second != first, start + 1 - edge, 0.0)
    phase = (1 - late) * found.phase[first % clocks] + late * found.phase[second % clocks]
    valid = (found.env[first % clocks] >= 0) & (found.env[second % clocks] >= 0)
    return predistort.phase_degrees(phase), valid


def ideal_drive(frame, entries):
    """Both tables' arithmetic at every model sample, no hold and no latency."""
    ahead = predistort.env_code(frame.envelope_later(frame.group_delay))
    now = predistort.env_code(np.abs(frame.signal))
    return (predistort.env_volts(predistort.interpolate(entries[0], ahead)),
            predistort.phase_degrees(predistort.interpolate(entries[1], now)))


# MODEL IN ICARUS

def compile_model(folder):
    binary = Path(folder) / "model_acpr"
    result = subprocess.run(["iverilog", "-g2012", f"-Pmodel_acpr_tb.SAMPLES_PER_CHIP={SAMPLES_PER_CHIP}", "-o",
                             str(binary), str(ROOT / "model" / "cupric_polar.sv"), str(ROOT / "tb" / "model_acpr_tb.sv")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise StageError(f"iverilog: {result.stderr.strip()}")
    return binary


class Variant:
    """One drive of the model: env_in and the phase added at the output, over the whole frame or a slice."""

    def __init__(self, name, drive, phase_pd=None, low=False, whole=True, keep=False):
        self.name, self.drive, self.phase_pd, self.low, self.whole, self.keep = name, drive, phase_pd, low, whole, keep


def run_variant(binary, folder, frame, tables, variant, usage=None):
    """The model's output on one variant: (complex output, vdrain, amplitude), lead removed."""
    folder = Path(folder)
    length = frame.samples if variant.whole else frame.slice
    samples = frame.span(length)
    drive = variant.drive[samples]
    if np.any(drive < 0) or not np.all(np.isfinite(drive)):
        raise StageError(f"{variant.name}: the drive reaches a sample with no predistorter output")
    if variant.phase_pd is not None:
        phase_pd, valid = variant.phase_pd
        if not np.all(valid[samples]):
            raise StageError(f"{variant.name}: phase_pd reaches a sample with no predistorter output")
    drive_name, response_name = ("drive.txt", "response.txt") if variant.keep else (
        f"drive_{variant.name}.txt", f"response_{variant.name}.txt")
    np.savetxt(folder / drive_name, drive, fmt="%.9f")
    part = "frame" if variant.name == "frame" else "pd"
    run_process(["vvp", "-n", str(binary), f"+model_tables={tables}", f"+drive={drive_name}",
                 f"+response={response_name}", f"+samples={len(drive)}"] + (["+low_range"] if variant.low else []),
                folder, folder / f"model_{variant.name}.log", usage, part)
    response = np.fromfile(folder / response_name, sep=" ")
    if len(response) != 3 * len(drive) or not np.all(np.isfinite(response)):
        raise StageError(f"{response_name} holds {len(response)} values, not {len(drive)} rows of 3")
    if not variant.keep:
        (folder / drive_name).unlink()
        (folder / response_name).unlink()
    response = response.reshape(-1, 3)[frame.lead:]
    total = frame.phase[samples[frame.lead:]] + np.radians(response[:, 2])
    if variant.phase_pd is not None:
        total = total + np.radians(phase_pd[samples[frame.lead:]])
    return response[:, 1] * np.exp(1j * total), response[:, 0], response[:, 1]


# FIGURES

def spectrum(output, figures):
    frequency, power = acpr.periodogram(output, MODEL_RATE)
    density = (power / (frequency[1] - frequency[0])) / (figures["main_power"] / acpr.BANDWIDTH)
    keep = np.abs(frequency) <= SPECTRUM_SPAN
    return frequency[keep], 10 * np.log10(np.maximum(density[keep], 1e-30))


def evm_pct(output, reference):
    """RMS EVM at the chip instants after a matched RRC filter, gain and phase set by a least-squares scale."""
    taps = acpr.rrc_pulse(SAMPLES_PER_CHIP, ROLLOFF)
    kernel = np.zeros(len(output))
    kernel[:len(taps)] = taps
    matched = np.fft.fft(np.roll(kernel, -(len(taps) // 2)))
    measured = np.fft.ifft(np.fft.fft(output) * matched)[::SAMPLES_PER_CHIP]
    ideal = np.fft.ifft(np.fft.fft(reference) * matched)[::SAMPLES_PER_CHIP]
    scale = np.vdot(measured, ideal) / np.vdot(measured, measured)
    return 100 * math.sqrt(np.mean(np.abs(scale * measured - ideal) ** 2) / np.mean(np.abs(ideal) ** 2))


# STAGE

class Stage:
    """The ACPR stage at one corner: the RTL runs need no corner tables, so they can start first."""

    def __init__(self, folder, jobs=2, slice_check=False):
        self.folder = Path(folder)
        self.jobs = max(1, jobs)
        self.slice_check = slice_check
        self.usage = Usage()
        self.frame = self.usage.timed("frame", Frame)
        self.banks = read_reset_banks(ROOT / "rtl" / "predistort_tables.svh")
        self.found = {}
        self.rtl_wall = 0.0

    def run_rtl(self):
        """Bank 0 over the whole frame and bank 1 over the slice, beside each other."""
        def bank_run(bank, length, name):
            return self.usage.timed("pd", predistort_frame, binary, self.folder, self.frame, self.frame.advance,
                                    bank, self.banks[bank], name, length, self.usage)

        start = time.monotonic()
        binary = self.usage.timed("pd", compile_rtl, self.folder)
        low_length = None if self.slice_check else self.frame.slice
        with ThreadPoolExecutor(max_workers=min(2, self.jobs)) as pool:
            high = pool.submit(bank_run, 0, None, "predistort_high")
            low = pool.submit(bank_run, 1, low_length, "predistort_low")
            self.found = {"high": high.result(), "low": low.result()}
        self.rtl_wall = time.monotonic() - start

    def variants(self):
        frame, found = self.frame, self.found
        baseline, _ = acpr.eer_drive(frame.signal, floor=ENVELOPE_FLOOR, advance_s=frame.group_delay, fs=MODEL_RATE)
        low, _ = acpr.eer_drive(LOW_PEAK_V * frame.signal, floor=ENVELOPE_FLOOR, advance_s=frame.group_delay,
                                fs=MODEL_RATE)
        # a clock that the RTL did not run gives a negative drive, which run_variant refuses
        held = predistort.env_volts(held_drive(found["high"]))
        low_held = predistort.env_volts(held_drive(found["low"]))
        ideal_env, ideal_phase = ideal_drive(frame, self.banks[0])
        full = np.ones(frame.samples, dtype=bool)
        variants = [
            Variant("frame", baseline, keep=True),
            Variant("pd", held, held_phase(found["high"], frame.group_delay)),
            Variant("env_pd", held, whole=False),
            Variant("pd_ideal", ideal_env, (ideal_phase, full), whole=False),
            Variant("low", low, low=True, whole=False),
            Variant("low_pd", low_held, held_phase(found["low"], frame.group_delay), low=True, whole=False),
        ]
        if self.slice_check:
            variants += [Variant(f"{variant.name}_whole", variant.drive, variant.phase_pd, variant.low)
                         for variant in variants[2:]]
        return variants

    def run_models(self, tables):
        binary = self.usage.timed("frame", compile_model, self.folder)
        variants = self.usage.timed("pd", self.variants)
        # whole-frame runs first, since they take longest
        variants.sort(key=lambda variant: not variant.whole)
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = {variant.name: pool.submit(self.usage.timed, "frame" if variant.name == "frame" else "pd",
                                                 run_variant, binary, self.folder, self.frame, tables, variant,
                                                 self.usage)
                       for variant in variants}
            return {name: future.result() for name, future in futures.items()}

    def figures(self, outputs):
        """Figures of every variant; the data of the plain frame and the predistorted one are kept."""
        figures, data = {}, {}
        for name, (output, vdrain, amplitude) in outputs.items():
            found = acpr.acpr(output, MODEL_RATE)
            suffix = "" if name == "frame" else f"_{name}"
            for key in ("acpr1", "acpr2"):
                figures[f"{key}{suffix}_dbc"] = found[f"{key}_dbc"]
            if name == "frame":
                for key in ("acpr1_lower", "acpr1_upper", "acpr2_lower", "acpr2_upper"):
                    figures[f"{key}_dbc"] = found[f"{key}_dbc"]
                data["frame"] = (vdrain, amplitude)
            if name in ("frame", "pd"):
                data[f"spectrum{suffix}"] = spectrum(output, found)
                figures[f"evm{suffix}_pct"] = evm_pct(output, self.frame.signal)
        for name in [name for name in outputs if name.endswith("_whole")]:
            short = name[:-len("_whole")]
            for key in ("acpr1", "acpr2"):
                figures[f"slice_err_{key}_{short}_db"] = abs(figures[f"{key}_{short}_dbc"] - figures[f"{key}_{name}_dbc"])
        figures["crest_factor_db"] = acpr.crest_factor_db(self.frame.signal)
        figures["peak_mean_db"] = acpr.peak_over_mean_db(self.frame.signal)
        figures["pd_advance_ns"] = self.frame.advance * 1e9
        return figures, data

    def finish(self, tables):
        start = time.monotonic()
        try:
            outputs = self.run_models(tables)
            figures, data = self.usage.timed("pd", self.figures, outputs)
        except BaseException:
            stop_started()
            raise
        figures["pd_cpu_s"] = self.usage.seconds.get("pd", 0.0)
        figures["pd_rtl_wall_s"] = self.rtl_wall
        figures["model_runs_wall_s"] = time.monotonic() - start
        return figures, data


def write_spectrum(path, label, frequency, density):
    lines = [f"# {label}", "freq_hz,psd_db"] + [f"{f:.6g},{d:.6g}" for f, d in zip(frequency, density)]
    Path(path).write_text("\n".join(lines) + "\n")


# ALIGNMENT AND RETRAINING, OUTSIDE CI

def sweep_best(offsets, values):
    """The offset of the highest value, refined by a parabola through it and its neighbours."""
    k = int(np.argmax(values))
    if 0 < k < len(values) - 1:
        low, middle, high = values[k - 1], values[k], values[k + 1]
        bend = low - 2 * middle + high
        if bend < 0:
            return offsets[k] + 0.5 * (low - high) / bend * (offsets[1] - offsets[0])
    return offsets[k]


def align(run, corner, out, jobs, step_ns, phase_step_ns):
    """ACPR1 on the slice with the envelope advance stepped half a DAC sample either side, then phase_pd's delay.

    The advance must give its best within 2 ns of the computed one. phase_pd's sweep is printed beside it:
    where the envelope is far off, as at a corner whose group delay is not the typical one, that
    sweep is nearly flat and its best says little.
    """
    tables = (Path(run) / corner / "tables.txt").resolve()
    model_fit.read_tables(tables)
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    frame = Frame()
    banks = read_reset_banks(ROOT / "rtl" / "predistort_tables.svh")
    rtl = compile_rtl(out)
    model = compile_model(out)
    half = CLOCK_S / 2
    offsets = np.linspace(-half, half, 2 * math.ceil(half / (step_ns * 1e-9)) + 1)
    phase_offsets = np.linspace(-half, half, 2 * math.ceil(half / (phase_step_ns * 1e-9)) + 1)
    nominal = predistort_frame(rtl, out, frame, frame.advance, 0, banks[0], "nominal", frame.slice)

    def envelope_step(k, offset):
        found = predistort_frame(rtl, out, frame, frame.advance + offset, 0, banks[0], f"advance_{k}", frame.slice)
        drive = predistort.env_volts(held_drive(found))
        variant = Variant(f"advance_{k}", drive, held_phase(found, frame.group_delay), whole=False)
        return acpr.acpr(run_variant(model, out, frame, tables, variant)[0], MODEL_RATE)["acpr1_dbc"]

    def phase_step(k, offset):
        drive = predistort.env_volts(held_drive(nominal))
        variant = Variant(f"phase_{k}", drive, held_phase(nominal, frame.group_delay + offset), whole=False)
        return acpr.acpr(run_variant(model, out, frame, tables, variant)[0], MODEL_RATE)["acpr1_dbc"]

    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            envelope = [pool.submit(envelope_step, k, offset) for k, offset in enumerate(offsets)]
            phase = [pool.submit(phase_step, k, offset) for k, offset in enumerate(phase_offsets)]
            envelope = [future.result() for future in envelope]
            phase = [future.result() for future in phase]
    except BaseException:
        stop_started()
        raise

    lines = [f"# model_align at {corner}: tables {tables}, advance {frame.advance * 1e9:.4f} ns "
             f"(group delay {frame.group_delay * 1e9:.4f} ns), 2.5 ms slice", "sweep,offset_ns,acpr1_dbc"]
    lines += [f"advance,{offset * 1e9:.4f},{value:.4f}" for offset, value in zip(offsets, envelope)]
    lines += [f"phase_pd_delay,{offset * 1e9:.4f},{value:.4f}" for offset, value in zip(phase_offsets, phase)]
    (out / "align.csv").write_text("\n".join(lines) + "\n")
    best = sweep_best(offsets, envelope) * 1e9
    best_phase = sweep_best(phase_offsets, phase) * 1e9
    print(f"computed_advance_ns = {frame.advance * 1e9:.4f}")
    print(f"best_advance_offset_ns = {best:.3f}")
    print(f"acpr1_at_computed_dbc = {envelope[len(offsets) // 2]:.3f}")
    print(f"acpr1_best_advance_dbc = {max(envelope):.3f}")
    print(f"best_phase_pd_delay_offset_ns = {best_phase:.3f}")
    print(f"acpr1_best_phase_pd_delay_dbc = {max(phase):.3f}")
    print(f"sweeps in {out / 'align.csv'}")
    if abs(best) > 2.0:
        raise StageError(f"the best ACPR1 lies {best:.2f} ns from the computed advance, more than 2 ns")


def retrain(run, out, jobs):
    """For every corner of a model bench run: ACPR with both paths, tt table and the corner's own table."""
    run, out = Path(run).resolve(), Path(out).resolve()
    corners = sorted(path.parent.name for path in run.glob("*/tables.txt"))
    if not corners:
        raise StageError(f"{run}: no corner folder with a tables.txt")
    frame = Frame()
    typical = read_reset_banks(ROOT / "rtl" / "predistort_tables.svh")

    def one(corner, own):
        folder = out / corner / ("own" if own else "tt")
        folder.mkdir(parents=True, exist_ok=True)
        tables = (run / corner / "tables.txt").resolve()
        include = None
        banks = typical
        if own:
            banks = predistort.train_banks(tables)
            include = folder / "include"
            include.mkdir(exist_ok=True)
            predistort.write_reset_file(include / "predistort_tables.svh", tables, banks)
        found = predistort_frame(compile_rtl(folder, include), folder, frame, frame.advance, 0, banks[0], "predistort")
        drive = predistort.env_volts(held_drive(found))
        variant = Variant("pd", drive, held_phase(found, frame.group_delay))
        figures = acpr.acpr(run_variant(compile_model(folder), folder, frame, tables, variant)[0], MODEL_RATE)
        return figures["acpr1_dbc"], figures["acpr2_dbc"], banks[0]

    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            found = {(corner, own): pool.submit(one, corner, own) for corner in corners for own in (False, True)}
            found = {key: future.result() for key, future in found.items()}
    except BaseException:
        stop_started()
        raise
    lines = [f"# model_retrain from {run}, both paths, whole frame", "corner,table,acpr1_pd_dbc,acpr2_pd_dbc"]
    for corner in corners:
        for own in (False, True):
            acpr1, acpr2, bank = found[(corner, own)]
            table = "own" if own else "tt"
            lines.append(f"{corner},{table},{acpr1:.3f},{acpr2:.3f}")
            print(f"{corner} {table} table: acpr1_pd_dbc = {acpr1:.3f}, acpr2_pd_dbc = {acpr2:.3f}")
            if own:
                print(f"{corner} own table: env {bank[0]}")
                print(f"{corner} own table: phase {bank[1]}")
    (out / "retrain.csv").write_text("\n".join(lines) + "\n")


# ENTRY POINT

def stage_main(tables, folder, jobs, slice_check):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model_fit.read_tables(tables)
    stage = Stage(folder, jobs, slice_check)
    stage.run_rtl()
    figures, data = stage.finish(Path(tables).resolve())
    label = f"table file {tables}, model ACPR stage"
    write_spectrum(folder / "spectrum.csv", label, *data["spectrum"])
    write_spectrum(folder / "spectrum_pd.csv", label, *data["spectrum_pd"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cupric_polar.model_pd")
    commands = parser.add_subparsers(dest="command", required=True)
    stage = commands.add_parser("stage", help="the ACPR stage of the model bench from a table file")
    stage.add_argument("tables", type=Path)
    stage.add_argument("folder", type=Path)
    stage.add_argument("--jobs", type=int, default=2)
    stage.add_argument("--slice-check", action="store_true",
                       help="also run the slice variants on the whole frame and print the differences")
    aligner = commands.add_parser("align", help="ACPR1 against the envelope advance and phase_pd's delay")
    aligner.add_argument("run", type=Path, help="model bench run folder holding CORNER/tables.txt")
    aligner.add_argument("out", type=Path)
    aligner.add_argument("--corner", default="tt")
    aligner.add_argument("--jobs", type=int, default=2)
    aligner.add_argument("--step-ns", type=float, default=0.5)
    aligner.add_argument("--phase-step-ns", type=float, default=1.0)
    trainer = commands.add_parser("retrain", help="ACPR with the tt table and each corner's own")
    trainer.add_argument("run", type=Path, help="model bench run folder holding CORNER/tables.txt")
    trainer.add_argument("out", type=Path)
    trainer.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        if args.command == "stage":
            stage_main(args.tables, args.folder, args.jobs, args.slice_check)
        elif args.command == "align":
            align(args.run, args.corner, args.out, args.jobs, args.step_ns, args.phase_step_ns)
        else:
            retrain(args.run, args.out, args.jobs)
    except (StageError, model_fit.TableError, predistort.PredistortError, ValueError, OSError) as error:
        sys.exit(f"model_pd: {error}")


if __name__ == "__main__":
    main()
