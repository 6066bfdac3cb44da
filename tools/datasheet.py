#!/usr/bin/env python3
"""Write doc/datasheet.md from the records of a whole signoff run."""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from cupric_polar import acpr  # noqa: E402
from cupric_polar.acpr import efficiency_pct  # noqa: E402

VALUE_FIELDS = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NOT_RUN = "not run"
BLEED_MA = 3.0

# model bench figures that come from transistors rather than from the model
MODEL_FIGURE_VIEWS = {"pout_err_db": "model against extracted", "phase_err_deg": "model against extracted",
                      "k_spread_pct": "extracted", "am_pm_deg": "extracted", "ripple_err_pct": "extracted",
                      "pd_amp_err_db": "extracted", "pd_phase_err_deg": "extracted",
                      "pd_amp_err_own_db": "extracted", "pd_phase_err_own_deg": "extracted"}

DATA_COLUMNS = {
    "pa_sweep": ["range", "vdrain_v", "pout_dbm", "drain_eff_pct", "amp_v", "phase_deg"],
    "env_response": ["level_v", "freq_hz", "gain_db", "phase_deg"],
    "spectrum": ["freq_hz", "psd_db"],
    "spectrum_pd": ["freq_hz", "psd_db"],
    "staircase": ["range", "env_in_v", "vdrain_v", "pout_dbm", "phase_deg", "model_pout_dbm", "model_phase_deg",
                  "p_vdrain_mw", "p_vdd_mw", "p_vmod_mw", "p_vpass_mw"],
    "vdrain_z": ["freq_hz", "z_ohm", "phase_deg"],
}
TEXT_COLUMNS = {"range"}
OPTIONAL_COLUMNS = {"model_pout_dbm", "model_phase_deg"}  # empty where the model has no such level

PINS = [
    ("rf_in", "in", "phase carrier at 1920 to 1980 MHz, -3 to +3 dBm available from 50 ohm"),
    ("env_in", "in", "drain supply target, 0.1 to 1.0 V, unity transfer, source up to 1 kohm"),
    ("vref", "in", "clamp reference, 1.00 V +-1% from the host's bandgap"),
    ("rf_out", "out", "RF output into 50 ohm"),
    ("range_hi", "in", "high range when asserted, low range otherwise (vdd logic)"),
    ("en_req", "in", "enable request, starts the power-up sequence (vdd logic)"),
    ("clk", "in", "30.72 MHz, eight times the chip rate (vdd logic)"),
    ("rst_n", "in", "reset of the range controller, active low (vdd logic)"),
    ("vdd", "supply", "1.2 V +-10%, limiter, drivers and range controller"),
    ("vmod", "supply", "1.65 to 1.95 V, op-amp, bias, clamp and cascode bias"),
    ("vpass", "supply", "equal to vmod, source of the pass device alone"),
    ("vss", "ground", ""),
]

CONDITIONS = [
    ("carrier frequency", "1920 to 1980 MHz"),
    ("carrier level at rf_in", "-3 to +3 dBm from 50 ohm"),
    ("drain supply (vdrain)", "0.1 to 1.0 V in high range, at most 0.5 V in low range"),
    ("driver rail vdd", "1.08 to 1.32 V"),
    ("modulator rail vmod, vpass", "1.65 to 1.95 V"),
    ("vref", "0.99 to 1.01 V"),
    ("temperature", "-20 to 85 C"),
    ("load", "50 ohm"),
]


class DatasheetError(Exception):
    pass


# READERS

def read_config(path):
    """Corners, rows (in file order, included file first), drawn cells and command benches of a configuration."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    parts = [config]
    if "include" in config:
        parts.insert(0, read_config(ROOT / config["include"])["raw"])
    corners, rows, benches, drawn = [], {}, {}, set()
    for part in parts:
        corners += [corner["name"] for corner in part.get("corner", [])]
        for spec in part.get("spec", []):
            rows[spec["name"]] = spec
        for bench in part.get("bench", []):
            benches[bench["name"]] = bench
        drawn |= {cell["name"] for cell in part.get("cell", []) if "layout" in cell}
    return {"raw": config, "corners": corners, "rows": rows, "benches": benches, "drawn": drawn}


def read_values(path):
    """values.csv as {row: [(where, value, unit, netlist)]}."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; a whole signoff run writes it")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUE_FIELDS:
        raise DatasheetError(f"{path}: header {lines[0] if lines else 'missing'}, expected {','.join(VALUE_FIELDS)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUE_FIELDS):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUE_FIELDS)}")
        row, where, value, unit, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {value!r} of row {row} is not a number") from None
        if not row or not where or not math.isfinite(number_value):
            raise DatasheetError(f"{path}:{number}: row {row!r} at {where!r} has no finite value")
        values.setdefault(row, []).append((where, number_value, unit, netlist))
    if not values:
        raise DatasheetError(f"{path}: no rows")
    return values


def read_table(path, rows):
    """Status of each row from signoff's table.md, matched by its about text (or its name) in file order."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; signoff writes it beside values.csv")
    entries = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 8:
            raise DatasheetError(f"{path}: line {line!r} does not have the table's eight columns")
        entries.setdefault(cells[0], []).append(cells[-1])
    status = {}
    for name, spec in rows.items():
        found = entries.get(spec.get("about", name)) or entries.get(name)
        if found:
            status[name] = found.pop(0)
    return status


def read_pending(path):
    pending = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                key, _, reason = line.partition(" ")
                pending[key] = reason.strip()
    return pending


def read_figures(folder):
    """name = number lines of a run's post.log, run.log and command.log, the later file winning."""
    figures = {}
    for name in ("run.log", "command.log", "post.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match:
                    try:
                        figures[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    return figures


def read_data(run, corner, name, bench="model"):
    """One data file of a bench (the model bench unless named) as (comment line, {column: list}), or None if
    the run left none."""
    path = run / "spec" / bench / corner / f"{name}.csv"
    if not path.is_file():
        return None
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise DatasheetError(f"{path}: the first line must be a comment naming the corner")
    comment = lines[0].lstrip("#").strip()
    if not re.search(rf"\b{re.escape(corner)}\b", comment):
        raise DatasheetError(f"{path}: first line {lines[0]!r} does not name corner {corner}")
    reader = csv.reader(line for line in lines[1:] if line.strip() and not line.startswith("#"))
    header = [field.strip() for field in next(reader, [])]
    missing = [field for field in DATA_COLUMNS[name] if field not in header]
    if missing or len(set(header)) != len(header):
        raise DatasheetError(f"{path}: columns {header}, expected at least {DATA_COLUMNS[name]}")
    columns = {field: [] for field in header}
    for fields in reader:
        if len(fields) != len(header):
            raise DatasheetError(f"{path}: line {fields} does not match the header")
        for field, text in zip(header, fields):
            if field in TEXT_COLUMNS:
                columns[field].append(text.strip())
                continue
            if field in OPTIONAL_COLUMNS and not text.strip():
                columns[field].append(None)
                continue
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}: {field} {text!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: {field} is not finite")
            columns[field].append(value)
    if not columns[header[0]]:
        raise DatasheetError(f"{path}: no data lines")
    return comment, columns


def model_corners(run, corners):
    return [corner for corner in corners if (run / "spec" / "model" / corner).is_dir()]


# VIEWS

def deck_text(path, seen=None):
    """A deck with every file that it includes from the project."""
    seen = set() if seen is None else seen
    if path in seen or not path.is_file():
        return ""
    seen.add(path)
    text = path.read_text(errors="replace")
    for include in re.findall(r"(?im)^\s*\.inc(?:lude)?\s+\"?([^\s\"]+)", text):
        text += deck_text((path.parent / include).resolve(), seen)
    return text


def bench_view(config, bench):
    """extracted where a bench holds a drawn cell, schematic otherwise; the model bench is the model."""
    entry = config["benches"].get(bench)
    if bench == "model":
        return "model"
    if entry is None:
        return "unknown bench"
    if "deck" in entry:
        text = deck_text((ROOT / entry["deck"]).resolve())
        holds = any(re.search(rf"\b{cell}\b", text) for cell in config["drawn"])
    else:
        cells = entry.get("cell", [])
        holds = bool(set([cells] if isinstance(cells, str) else cells) & config["drawn"])
    return "extracted" if holds else "schematic"


VIEW_PHRASES = {"extracted": "on the extracted core", "schematic": "on the schematic", "model": "on the model",
                "model against extracted": "on the model against the extracted core"}


def status_text(status, view):
    """signoff's verdict with the view that was simulated in place of its own 'on the schematic'."""
    phrase = VIEW_PHRASES.get(view, f"on {view}")
    return re.sub(r"\bon the schematic\b", phrase, status)


def row_view(config, name, entries):
    bench, _, figure = config["rows"][name]["figure"].partition(".")
    if bench == "model":
        return MODEL_FIGURE_VIEWS.get(figure, "model")
    netlists = {netlist for _, _, _, netlist in entries if netlist and netlist != "schematic"}
    return ", ".join(sorted(netlists)) if netlists else bench_view(config, bench)


# FORMATTING

def number(value, digits=4):
    if value is None:
        return NOT_RUN
    text = f"{value:.{digits}g}"
    return text if "e" not in text else f"{value:.3e}"


def limit_text(spec):
    unit = spec.get("unit", "")
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)} {unit}"
    elif low is not None:
        text = f"at least {number(low)} {unit}"
    elif high is not None:
        text = f"at most {number(high)} {unit}"
    else:
        text = "reported"
    if spec.get("statistic"):
        text += f" ({spec['statistic']} of {spec.get('samples', '?')} samples)"
    elif spec.get("samples"):
        text += f" (every one of {spec['samples']} samples)"
    return text.strip() + (", stretch" if spec.get("stretch") else "")


def shortfall(spec, value):
    """How far a value lies outside the row's bounds, 0 inside."""
    low, high = spec.get("min", -math.inf), spec.get("max", math.inf)
    return max(low - value, value - high, 0.0)


def row_corners(spec, corners):
    """Corners that a row is judged at: its own list, the typical corner for mismatch rows, else all."""
    if "corners" in spec:
        return spec["corners"]
    return ["tt"] if spec.get("samples") else corners


def corner_cells(entries, corners, spec):
    """One cell a corner; where a corner has several values (samples or sweeps) the farthest from its bounds.

    A corner that the row is judged at but that has no value reads "not run"; one that the row leaves out reads "-".
    """
    cells, other = {}, []
    for where, value, _, _ in entries:
        corner = next((corner for corner in corners if where == corner or re.match(rf"{corner}\b", where)), None)
        if corner is None:
            other.append(f"{where}: {number(value)}")
        else:
            cells.setdefault(corner, []).append(value)
    texts = []
    for corner in corners:
        found = cells.get(corner)
        if not found:
            texts.append(NOT_RUN if corner in row_corners(spec, corners) else "-")
        elif len(found) == 1:
            texts.append(number(found[0]))
        else:
            worst = max(found, key=lambda value: (shortfall(spec, value), -value if "min" in spec else value))
            texts.append(f"{number(worst)} (worst of {len(found)})")
    return texts, other


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return out


# SECTIONS

def rows_section(config, values, status, corners):
    lines = []
    notes = []
    for name, spec in config["rows"].items():
        entries = values.get(name, [])
        cells, other = corner_cells(entries, corners, spec)
        if not entries:
            lines.append([name, spec.get("about", ""), limit_text(spec)] + cells + ["-", NOT_RUN])
            continue
        if other:
            notes.append(f"- {name} also has values at {', '.join(other)}.")
        view = row_view(config, name, entries)
        lines.append([name, spec.get("about", ""), limit_text(spec)] + cells
                     + [view, status_text(status.get(name, "not in table.md"), view)])
    unknown = sorted(set(values) - set(config["rows"]))
    notes += [f"- values.csv holds row {name}, which the configuration does not define." for name in unknown]
    return table(["row", "condition", "limit"] + corners + ["view", "status"], lines) + ([""] + notes if notes else [])


def rails_section(run, corners):
    found = [(corner, read_data(run, corner, "staircase")) for corner in model_corners(run, corners)]
    found = [(corner, data) for corner, data in found if data]
    if not found:
        return [f"Output power over all rails: {NOT_RUN} (the model bench left no staircase.csv)."]
    out = []
    for corner, (comment, data) in found:
        lines = []
        for range_name, range_levels in (("high", (1.0, 0.5, 0.2)), ("low", (0.5, 0.2))):
            for level in range_levels:
                index = next((i for i, (r, v) in enumerate(zip(data["range"], data["env_in_v"]))
                              if r == range_name and abs(v - level) < 1e-3), None)
                if index is None:
                    lines.append([range_name, f"{level:.1f}"] + [NOT_RUN] * 8)
                    continue
                rails = {rail: data[f"p_{rail}_mw"][index] for rail in ("vdd", "vmod", "vpass")}
                pout = data["pout_dbm"][index]
                drain = data["p_vdrain_mw"][index]
                lines.append([range_name, f"{level:.1f}", number(data["vdrain_v"][index]), f"{pout:.2f}",
                              number(drain), number(rails["vdd"]), number(rails["vmod"]), number(rails["vpass"]),
                              f"{100 * 10 ** (pout / 10) / drain:.1f}" if drain > 0 else "-",
                              f"{efficiency_pct(pout, rails):.1f}"])
        out += [f"At {corner} ({comment}):", ""]
        out += table(["range", "env_in (V)", "vdrain (V)", "Pout (dBm)", "vdrain power (mW)", "vdd (mW)",
                      "vmod (mW)", "vpass (mW)", "drain eff. (%)", "over all rails (%)"], lines)
        out.append("")
    return out


def bench_table(config, run, bench, figures, corners):
    """One line a figure, one column a corner, from the bench's own run folders."""
    found = {corner: read_figures(run / "spec" / bench / corner) for corner in corners}
    lines = [[label] + [number(found[corner].get(name)) for corner in corners] for name, label in figures]
    return table(["figure"] + corners, lines), any(found[corner] for corner in corners)


def figure_from_rows(config, values, figure):
    """Values of a figure that some row reads, as {where: value}."""
    for name, spec in config["rows"].items():
        if spec["figure"] == figure and name in values:
            return {where: value for where, value, _, _ in values[name]}
    return {}


def worst_entry(spec, entries):
    """The entry farthest outside the row's bounds, or nearest its bound (largest magnitude if it has none)."""
    def badness(entry):
        value = entry[1]
        if "min" in spec and "max" in spec:
            return (shortfall(spec, value), -min(value - spec["min"], spec["max"] - value))
        if "min" in spec:
            return (shortfall(spec, value), -value)
        if "max" in spec:
            return (shortfall(spec, value), value)
        return (0.0, abs(value))
    return max(entries, key=badness)


def unmet_section(config, values, status, pending, corners):
    lines = []
    for name, spec in config["rows"].items():
        # a gating row is open under its signoff item, a stretch row under its bare name
        key = next((key for key in pending if key == name or key.endswith(f":spec:{name}")), None)
        entries = values.get(name, [])
        view = row_view(config, name, entries) if entries else "-"
        state = status_text(status.get(name, NOT_RUN if name not in values else "not in table.md"), view)
        cells, _ = corner_cells(entries, corners, spec)
        missing = [corner for corner, cell in zip(corners, cells) if cell == NOT_RUN]
        if entries and missing:
            state += f"; {NOT_RUN} at {', '.join(missing)}"
        if state.startswith("met") and not missing and key is None:
            continue
        if entries:
            where, value, unit, _ = worst_entry(spec, entries)
            worst = f"{number(value)} {unit} at {where}"
            misses = sorted({where for where, value, _, _ in entries if shortfall(spec, value) > 0})
        else:
            worst, misses = NOT_RUN, []
        kind = "stretch" if spec.get("stretch") else "gating"
        lines.append([name, kind, limit_text(spec), worst, ", ".join(misses) or "-", view, state,
                      pending.get(key, "not listed as open") if key else "not listed as open"])
    if not lines:
        return ["Every row was met in this run."]
    return table(["row", "kind", "limit", "worst figure", "missed at", "view", "status", "open item"], lines)


def plots_section(doc):
    plots = [("pout_eff.png", "Pout and drain efficiency against drain supply"),
             ("am_pm.png", "AM/AM and AM/PM"),
             ("env_response.png", "envelope amplifier response"),
             ("spectrum.png", "output spectrum with the ACPR bands"),
             ("spectrum_pd.png", "output spectrum without and with predistortion"),
             ("vdrain_z.png", "impedance at vdrain against frequency"),
             ("switch_core.png", "drawn switch core")]
    out = []
    for name, caption in plots:
        if (doc / name).is_file():
            out += [f"![{caption}]({name})", ""]
        else:
            out += [f"- {caption}: no plot, as {name} was not made from this run.", ""]
    return out


def run_name(run):
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown commit"
    try:
        shown = run.resolve().relative_to(ROOT)
    except ValueError:
        shown = run
    return f"the signoff run in {shown} at commit {commit}"


def datasheet(run, config_path, pending_path, doc):
    config = read_config(config_path)
    values = read_values(run / "spec" / "values.csv")
    status = read_table(run / "spec" / "table.md", config["rows"])
    pending = read_pending(pending_path)
    corners = config["corners"]
    source = run_name(run)

    out = ["# cupric-polar datasheet", "",
           f"Generated by tools/datasheet.py from {source}. Rerun `make datasheet` after a whole run rather than "
           "editing this file.", ""]

    out += ["## Design", "",
            "cupric-polar is a drain-modulated class E power amplifier for the 1.95 GHz UMTS uplink on IHP SG13G2. "
            "It works by envelope elimination and restoration. A limiter turns the phase carrier into a square wave "
            "that switches a cascoded nMOS in four segments, and an envelope amplifier (a two-stage Miller op-amp "
            "driving an sg13_hv pMOS pass device) sets the drain supply from 0.1 V to 1.0 V, because every voltage "
            "of the class E load network scales with it. High range drives all four segments. Low range drives "
            "segment 0 alone, holds the others off so that the shunt capacitance stays tuned, and caps the drain "
            "supply at 0.5 V. A range controller sequences the segments, the clamp and the pass device from "
            "range_hi and en_req.", "",
            "Every figure below names its view. Extracted means the drawn switch core's extracted netlist "
            "(capacitance only) with the rest of the circuit schematic, schematic means schematic transistors "
            "throughout, and model means the real-number SystemVerilog model fitted from corner simulations.", ""]

    out += ["## Pins", ""] + table(["pin", "direction", "function"], PINS) + [""]
    out += ["## Operating conditions", ""] + table(["condition", "range"], CONDITIONS) + [""]

    out += ["## Specification rows", "",
            f"Every row of the configuration at each corner, from {source}. A row that the run did not reach is "
            f"marked {NOT_RUN}.", ""]
    out += rows_section(config, values, status, corners) + [""]

    out += ["## Test signal and ACPR", "",
            "The ACPR rows are taken on the model, driven by a test signal that the model bench generates itself:",
            "",
            f"- One 10 ms frame of QPSK chips (38400 at {acpr.CHIP_RATE / 1e6:.2f} Mcps) from a seeded generator, "
            f"root-raised-cosine pulse of roll-off 0.22 over {acpr.SPAN_CHIPS} chips, 64 samples a chip, scaled to a "
            "peak envelope of 1.0 V.",
            "- The envelope is clamped at 0.1 V and advanced by the typical group delay of the envelope amplifier.",
            "- Crest factor is the peak of the envelope over its rms value over the whole frame. The peak over the "
            "mean envelope is given beside it. The specification asks for a crest factor near 5.7 dB, which this "
            "signal does not reach as peak over rms, and the signal is not shaped to reach it.",
            f"- ACPR is the power in {acpr.BANDWIDTH / 1e6:.2f} MHz at 5 MHz and 10 MHz offsets on each side against "
            "the main channel, from an averaged periodogram (4-term Blackman-Harris window, 50% overlap, segments "
            f"of a power of two with bins of at most {acpr.RESOLUTION / 1e3:.0f} kHz), and the worse side is given.",
            "- The mean Pout over the frame is the mean of the model's output power. Its drain power follows the "
            "model's vdrain through the high-range sweep's drain power at that corner, and the efficiency is the "
            "mean Pout over the mean drain power.",
            ""]
    figures = {corner: read_figures(run / "spec" / "model" / corner) for corner in corners}
    out += table(["figure"] + corners, [[label] + [number(figures[corner].get(name)) for corner in corners]
                                        for name, label in (("crest_factor_db", "crest factor, peak over rms (dB)"),
                                                            ("peak_mean_db", "peak over mean envelope (dB)"),
                                                            ("avg_pout_dbm", "mean Pout over the frame, model (dBm)"),
                                                            ("avg_drain_eff_pct",
                                                             "mean Pout over mean drain power, model (%)"),
                                                            ("am_pm_upper_deg",
                                                             "phase change from 0.5 to 1.0 V, extracted (deg)"))]) + [""]

    out += ["## Predistortion", "",
            "The predistorter (block predistort) holds an envelope table and a phase table of 17 breakpoints "
            "against the wanted amplitude, trained on the tt model tables. The model bench runs its RTL on envelope "
            "codes at 61.44 MS/s from the same frame, the envelope DAC holds each code for one sample, and the phase "
            "table's output is added to the phase. The model runs with each corner's own tables, so every corner is "
            "judged with the one tt table. The envelope is advanced by the typical group delay, half a DAC sample "
            "and the block's latency of two clocks, and the phase table's output is delayed by the group delay so "
            "that it meets the drain supply. EVM is the RMS error at the chip instants after a matched RRC filter, "
            "with gain and phase set by least squares.", ""]
    out += table(["figure"] + corners, [[label] + [number(figures[corner].get(name)) for corner in corners]
                                        for name, label in (("acpr1_dbc", "ACPR1 without predistortion (dBc)"),
                                                            ("acpr1_pd_dbc", "ACPR1 with both paths (dBc)"),
                                                            ("acpr2_dbc", "ACPR2 without predistortion (dBc)"),
                                                            ("acpr2_pd_dbc", "ACPR2 with both paths (dBc)"),
                                                            ("evm_pct", "EVM without predistortion (%)"),
                                                            ("evm_pd_pct", "EVM with both paths (%)"))]) + [""]

    out += ["## Output power over all rails", "",
            f"Pout is set against the sum of the vdd, vmod and vpass rails, which is what a system sees. The vpass "
            f"rail includes the pass device's drop and the {BLEED_MA:.0f} mA bleed from vdrain to vss, which keeps "
            "the pass device's gain up without a PA load and is drawn at every envelope level. The figures come "
            "from the whole-circuit staircase run of the model bench (extracted).", ""]
    out += rails_section(run, corners) + [""]

    out += ["## Harmonics at rf_out", "",
            f"From pa_high at 1.0 V in high range ({bench_view(config, 'pa_high')}). The L-match is high-pass, so the "
            "second and third harmonics are left to the duplexer.", ""]
    lines, found = bench_table(config, run, "pa_high", [("harm2_dbc", "second harmonic (dBc)"),
                                                       ("harm3_dbc", "third harmonic (dBc)")], corners)
    out += (lines if found else [f"pa_high: {NOT_RUN}."]) + [""]

    out += ["## Stress", "",
            f"From pa_high at 1.0 V in high range ({bench_view(config, 'pa_high')}). The cascode is rated for "
            "3.65 V at its drain and the lv switch for 1.32 V at its gate.", ""]
    lines, found = bench_table(config, run, "pa_high", [("drain_peak_v", "drain peak (V)"),
                                                       ("gate_peak_v", "switch gate peak (V)"),
                                                       ("hv_vds_on_v", "hv Vds while on (V)"),
                                                       ("switch_peak_ma", "switch peak current (mA)")], corners)
    out += (lines if found else [f"pa_high: {NOT_RUN}."]) + [""]

    out += ["## Range change", "",
            "Going to low range, the controller asserts the clamp and waits a counted 300 ns or more before it "
            "turns segments 1 to 3 off. Going to high range it turns the segments on before it releases the clamp. "
            "The bench runs the whole circuit on transistors with the controller's routed gate netlist in Icarus "
            "(ngspice d_cosim), at tt and ss_hot, in three runs from cold with the carrier off through the power-up "
            "and on after it: range_change goes from high range to low, range_return from low range (entered at "
            "power-up) to high, and power_down powers down from high range.",
            ""]
    for bench, figures in (("range_change", [("clamp_wait_ns", "clamp wait on the controller's outputs (ns)"),
                                             ("lo_vdrain_max_v", "highest vdrain once low range is set (V)"),
                                             ("lo_vdrain_late_max_v", "highest vdrain from 20 ns after low range is set (V)"),
                                             ("drain_peak_v", "drain peak from the carrier's start (V)"),
                                             ("pout_low_dbm", "Pout in low range (dBm)")]),
                           ("range_return", [("release_wait_ns", "from segments on to the clamp's release (ns)"),
                                             ("drain_peak_v", "drain peak from the carrier's start (V)"),
                                             ("pout_high_dbm", "Pout in high range after the return (dBm)")]),
                           ("power_down", [("drain_wait_ns", "from segments off to pass_en low (ns)"),
                                           ("off_drain_peak_v", "drain peak through the power-down (V)"),
                                           ("off_vdrain_max_v", "highest vdrain through the power-down (V)")])):
        bench_corners = [corner for corner in corners if (run / "spec" / bench / corner).is_dir()]
        lines, found = bench_table(config, run, bench, figures, bench_corners)
        out += ([f"{bench}:", ""] + lines + ["", f"View: {bench_view(config, bench)}."] if found
                else [f"{bench}: {NOT_RUN}."]) + [""]

    out += ["## Offset and envelope floor", "",
            "The op-amp's input offset is untrimmed, and it sets the lowest envelope that the drain supply can "
            "restore (drain error within 1 dB). Both come from mismatch samples at fixed seeds.", ""]
    lines = []
    for figure, label in (("offset.vos_mv", "op-amp input offset (mV)"), ("offset.floor_mv", "envelope floor (mV)")):
        found = figure_from_rows(config, values, figure)
        row = next((name for name, spec in config["rows"].items() if spec["figure"] == figure), None)
        text = "; ".join(f"{number(value)} at {where}" for where, value in found.items()) or NOT_RUN
        lines.append([label, text, limit_text(config["rows"][row]) if row else "-"])
    out += table(["figure", "value", "row"], lines) + [""]

    out += ["## Unmet rows", "",
            "Every row that this run did not meet or did not reach, or that stands open, with its worst figure over "
            "the corners and samples and the places where it misses.", ""]
    out += unmet_section(config, values, status, pending, corners) + [""]

    out += ["## Plots", ""] + plots_section(doc)
    return "\n".join(out).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="folder of a whole signoff run, such as build/signoff/cupric_polar")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/cupric_polar.toml")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff/pending")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/datasheet.md")
    args = parser.parse_args()
    try:
        text = datasheet(args.run, args.config, args.pending, args.out.parent)
    except (DatasheetError, ValueError, tomllib.TOMLDecodeError, KeyError) as error:
        sys.exit(f"datasheet: {error}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
