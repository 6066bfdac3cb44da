#!/usr/bin/env python3
"""Datasheet plots from the data files of the model and vdrain_z benches of a whole signoff run."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from datasheet import (ROOT, DatasheetError, NOT_RUN, model_corners, read_config, read_data,  # noqa: E402
                       read_figures, run_name)
from cupric_polar.acpr import BANDWIDTH, OFFSETS  # noqa: E402
from cupric_polar.post import IMPEDANCE_WINDOWS  # noqa: E402

SIZE = (5.6, 3.6)
DPI = 90
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
PLOTS = ["pout_eff.png", "am_pm.png", "env_response.png", "spectrum.png", "spectrum_pd.png", "vdrain_z.png"]

# vdrain_z: windows and rows of the impedance plot
BAND_NAMES = {"z_b1": "Band I", "z_b3": "Band III"}


def gather(run, corners, name, bench="model"):
    found = {}
    for corner in corners:
        data = read_data(run, corner, name, bench)
        if data:
            found[corner] = data[1]
    return found


def save(figure, path, title, caption):
    figure.suptitle(title, fontsize=9)
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 0.94))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)", file=sys.stderr)


def by_range(data, x_name, y_name, range_name):
    pairs = sorted((x, y) for r, x, y in zip(data["range"], data[x_name], data[y_name]) if r == range_name)
    return [x for x, _ in pairs], [y for _, y in pairs]


# PA SWEEP

def sweep_pair(sweeps, path, source, left, right, title):
    """Two panels of the PA sweep against vdrain, high range solid and low range dashed."""
    figure, axes_pair = plt.subplots(1, 2, figsize=SIZE)
    for corner, data in sweeps.items():
        for range_name, style in (("high", "-"), ("low", "--")):
            for axes, (column, _) in zip(axes_pair, (left, right)):
                x, y = by_range(data, "vdrain_v", column, range_name)
                axes.plot(x, y, style, color=COLOURS.get(corner), marker=".", label=f"{corner} {range_name}")
    for axes, (_, label) in zip(axes_pair, (left, right)):
        axes.set(xlabel="vdrain (V)", ylabel=label)
        axes.grid(alpha=0.3)
    axes_pair[0].legend(fontsize=6)
    save(figure, path, title, f"model bench pa_sweep.csv, {source}")


def pout_eff(sweeps, path, source):
    sweep_pair(sweeps, path, source, ("pout_dbm", "Pout (dBm)"), ("drain_eff_pct", "drain efficiency (%)"),
               "Pout and drain efficiency, high (solid) and low (dashed) range\n"
               "PA core sweep, extracted switch core")


def am_pm(sweeps, path, source):
    # each corner's phase against its own high-range phase at the top of the sweep
    relative = {}
    for corner, data in sweeps.items():
        _, top_phase = max((v, p) for r, v, p in zip(data["range"], data["vdrain_v"], data["phase_deg"])
                           if r == "high")
        relative[corner] = dict(data, phase_rel_deg=[p - top_phase for p in data["phase_deg"]])
    sweep_pair(relative, path, source, ("amp_v", "rf_out amplitude (V peak)"),
               ("phase_rel_deg", "rf_out phase, 0 at 1.0 V (deg)"),
               "AM/AM and AM/PM against drain supply\nPA core sweep, extracted switch core")


# ENVELOPE AMPLIFIER

def env_response(responses, path, source):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.2), sharex=True)
    styles = ["-", "--", ":", "-."]
    for corner, data in responses.items():
        for index, level in enumerate(sorted(set(data["level_v"]))):
            rows = sorted((f, g, p) for l, f, g, p in zip(data["level_v"], data["freq_hz"], data["gain_db"],
                                                           data["phase_deg"]) if l == level)
            frequency = [f / 1e6 for f, _, _ in rows]
            style = styles[index % len(styles)]
            gain.semilogx(frequency, [g for _, g, _ in rows], style, color=COLOURS.get(corner),
                          label=f"{corner}, {level:g} V")
            unwrapped = np.degrees(np.unwrap(np.radians([p for _, _, p in rows])))
            phase.semilogx(frequency, unwrapped, style, color=COLOURS.get(corner))
    gain.axhline(-3, color="0.5", linewidth=0.6)
    gain.set(ylabel="vdrain / env_in (dB)")
    phase.set(xlabel="frequency (MHz)", ylabel="phase (deg)")
    for axes in (gain, phase):
        axes.grid(alpha=0.3, which="both")
    gain.legend(fontsize=6)
    save(figure, path, "Envelope amplifier response\nschematic amplifier into the model bench's PA load",
         f"model bench env_response.csv, {source}")


# SPECTRUM

def shade_channels(axes):
    """The main channel in grey and the ACPR channels in orange."""
    for centre in [0.0] + [sign * offset for offset in OFFSETS.values() for sign in (-1, 1)]:
        axes.axvspan((centre - BANDWIDTH / 2) / 1e6, (centre + BANDWIDTH / 2) / 1e6,
                     color="0.5" if centre == 0 else "tab:orange", alpha=0.12)


def spectrum(spectra, figures, path, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, data in spectra.items():
        axes.plot([f / 1e6 for f in data["freq_hz"]], data["psd_db"], color=COLOURS.get(corner), linewidth=0.8,
                  label=corner)
    shade_channels(axes)
    notes = []
    for corner in spectra:
        found = figures.get(corner, {})
        text = ", ".join(f"{name} {found[name + '_dbc']:.1f} dBc" if name + "_dbc" in found else f"{name} {NOT_RUN}"
                         for name in OFFSETS)
        notes.append(f"{corner}: {text}")
    axes.text(0.02, 0.04, "\n".join(notes), transform=axes.transAxes, fontsize=6)
    axes.set(xlabel="offset from carrier (MHz)", ylabel="PSD relative to main channel (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, loc="upper right")
    save(figure, path, "Output spectrum, QPSK 3.84 Mcps RRC 0.22, with the ACPR bands\nmodel",
         f"model bench spectrum.csv, {source}")


def spectrum_pd(spectra, spectra_pd, figures, path, source):
    """Each corner without predistortion (dashed) and with both paths of the tt table (solid)."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, data in spectra_pd.items():
        if corner in spectra:
            axes.plot([f / 1e6 for f in spectra[corner]["freq_hz"]], spectra[corner]["psd_db"], "--",
                      color=COLOURS.get(corner), linewidth=0.6, label=f"{corner}, none")
        axes.plot([f / 1e6 for f in data["freq_hz"]], data["psd_db"], color=COLOURS.get(corner), linewidth=0.8,
                  label=f"{corner}, both paths")
    shade_channels(axes)
    notes = ["with predistortion, " + " / ".join(OFFSETS) + ":"]
    for corner in spectra_pd:
        found = figures.get(corner, {})
        text = " / ".join(f"{found[name + '_pd_dbc']:.1f}" if name + "_pd_dbc" in found else NOT_RUN
                          for name in OFFSETS)
        notes.append(f"{corner} {text} dBc")
    axes.text(0.02, 0.96, "\n".join(notes), transform=axes.transAxes, fontsize=6, verticalalignment="top")
    axes.set(xlabel="offset from carrier (MHz)", ylabel="PSD relative to main channel (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, loc="upper right")
    save(figure, path, "Output spectrum without and with predistortion (tt tables, 61.44 MS/s, DAC hold)\nmodel",
         f"model bench spectrum.csv and spectrum_pd.csv, {source}")


# DRAIN SUPPLY IMPEDANCE

def vdrain_z(curves, rows, path, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, data in curves.items():
        axes.semilogy([f / 1e9 for f in data["freq_hz"]], data["z_ohm"], color=COLOURS.get(corner), linewidth=0.8,
                      label=corner)
    spans = {key.removesuffix("_ohm"): windows for key, windows in IMPEDANCE_WINDOWS.items()}
    for name, windows in spans.items():
        for low, high in windows:
            axes.axvspan(low / 1e9, high / 1e9, color="0.5" if name in BAND_NAMES else "tab:orange", alpha=0.15)
            if name in BAND_NAMES:
                axes.text((low + high) / 2e9, 0.97, BAND_NAMES[name], transform=axes.get_xaxis_transform(),
                          fontsize=5, rotation=90, horizontalalignment="center", verticalalignment="top")
    # each row's limit drawn over its own windows
    for name in spans:
        if name in rows and "max" in rows[name]:
            for low, high in spans[name]:
                axes.hlines(rows[name]["max"], low / 1e9, high / 1e9, color="black", linewidth=1.2)
    axes.set(xlabel="frequency (GHz)", ylabel="|Z| at vdrain (ohm)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6, loc="upper left")
    save(figure, path, "Impedance into vdrain, high range at 1.0 V, with each row's limit over its windows\n"
         "schematic envelope amplifier, extracted switch core averaged over the period",
         f"vdrain_z bench vdrain_z.csv, {source}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="folder of a whole signoff run, such as build/signoff/cupric_polar")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/cupric_polar.toml")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    args = parser.parse_args()

    # stale plots would pass for this run's, so they go first
    for name in PLOTS:
        (args.doc / name).unlink(missing_ok=True)

    missing = []
    try:
        config = read_config(args.config)
        corners = model_corners(args.run, config["corners"])
        impedance_corners = [corner for corner in config["corners"]
                             if (args.run / "spec" / "vdrain_z" / corner).is_dir()]
        source = run_name(args.run)
        sweeps = gather(args.run, corners, "pa_sweep")
        responses = gather(args.run, corners, "env_response")
        spectra = gather(args.run, corners, "spectrum")
        spectra_pd = gather(args.run, corners, "spectrum_pd")
        figures = {corner: read_figures(args.run / "spec" / "model" / corner) for corner in corners}
        curves = gather(args.run, impedance_corners, "vdrain_z", bench="vdrain_z")
    except DatasheetError as error:
        sys.exit(f"plots: {error}")

    args.doc.mkdir(parents=True, exist_ok=True)
    if sweeps:
        pout_eff(sweeps, args.doc / "pout_eff.png", source)
        am_pm(sweeps, args.doc / "am_pm.png", source)
    else:
        missing.append("model/CORNER/pa_sweep.csv")
    if responses:
        env_response(responses, args.doc / "env_response.png", source)
    else:
        missing.append("model/CORNER/env_response.csv")
    if spectra:
        spectrum(spectra, figures, args.doc / "spectrum.png", source)
    else:
        missing.append("model/CORNER/spectrum.csv")
    if spectra_pd:
        spectrum_pd(spectra, spectra_pd, figures, args.doc / "spectrum_pd.png", source)
    else:
        missing.append("model/CORNER/spectrum_pd.csv")

    if curves:
        vdrain_z(curves, config["rows"], args.doc / "vdrain_z.png", source)
    else:
        missing.append("vdrain_z/CORNER/vdrain_z.csv")

    if missing:
        sys.exit(f"plots: no {', '.join(missing)} under {args.run}/spec at any corner")


if __name__ == "__main__":
    main()
