#!/usr/bin/env python3
"""Datasheet plots from the benches"""

import csv
import math
import pathlib
import re
import sys
import textwrap

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benches import measure  # noqa: E402
from benches.sim import RunError, run_folder, signoff_sim  # noqa: E402

OUT = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"
GAINS = (8, 24)
JOBS = 3
NETLISTS = "pucsen_core extracted, other blocks schematic"
SIZE_IN = (6.0, 3.5)
DPI = 100
FOOTNOTE_WIDTH = 120

GAIN_CORNERS = ("tt", "ss_hot", "ff_cold")
SHARE_PCT = (5.0, 110.0)
SHARE_STEP_PCT = 2.5
AC_LEVELS = (10, 50, 90)
AC_BAND_HZ = (100e3, 1e9)
STEP_WINDOW_S = (-20e-9, 150e-9)
SAMPLES = 30
RANGE_COLOURS = {8: "tab:blue", 24: "tab:orange"}


# Measurements

def secant_gain_error(vs, out, gain, low=SHARE_PCT[0], high=SHARE_PCT[1], step=SHARE_STEP_PCT):
    # The sweep starts a few tens of microvolts above zero sense, which is a large share of the
    # smallest x24 input, so OUT(0) is extrapolated from the first two points and not read at the first.
    full_scale = measure.full_scale_v(float(gain))
    vs, out = np.asarray(vs, dtype=float), np.asarray(out, dtype=float)
    if len(vs) != len(out) or len(vs) < 3:
        raise measure.MeasureError("sense and OUT sweeps differ in length or hold fewer than three points")
    if np.any(np.diff(vs) <= 0):
        raise measure.MeasureError("sense voltage does not rise through the sweep")
    if vs[0] < 0 or vs[0] > 0.01 * full_scale:
        raise measure.MeasureError(f"sweep starts at {vs[0]:.4g} V, not within 1% of full scale above zero")
    top = 100.0 * vs[-1] / full_scale
    if top < 100.0:
        raise measure.MeasureError(f"sweep ends at {top:.1f}% of full scale")

    out_zero = out[0] - vs[0] * (out[1] - out[0]) / (vs[1] - vs[0])
    share = np.arange(low, min(high, top) + 1e-9, step)
    sense = share / 100.0 * full_scale
    error = 100.0 * ((np.interp(sense, vs, out) - out_zero) / (gain * sense) - 1.0)
    return share, error


def normalized_response(freq, sense, out, band=AC_BAND_HZ):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(out) / np.asarray(sense)
    reference = response[0]
    if abs(reference) == 0:
        raise measure.MeasureError("response is zero at the lowest frequency")
    if abs(np.angle(reference)) > math.pi / 2:
        raise measure.MeasureError(f"response starts at {math.degrees(np.angle(reference)):.0f} degrees, inverted")
    if freq[0] > band[0] or freq[-1] < band[1]:
        raise measure.MeasureError(f"sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz does not cover {band[0]:.3g} to {band[1]:.3g} Hz")
    inside = (freq >= band[0]) & (freq <= band[1])
    magnitude_db = 20.0 * np.log10(np.abs(response[inside]) / abs(reference))
    phase_deg = np.degrees(np.unwrap(np.angle(response)))[inside]
    return freq[inside], magnitude_db, phase_deg, measure.bandwidth_hz(freq, response)


def step_segments(t, out, load, window=STEP_WINDOW_S):
    # cut OUT around the load step up and the step down, with time from each edge
    t, out = np.asarray(t, dtype=float), np.asarray(out, dtype=float)
    rise, fall = measure.step_edges(t, load)
    if fall - rise < window[1] or t[-1] - fall < window[1] or rise + window[0] < t[0]:
        raise measure.MeasureError(f"steps at {rise * 1e9:.1f} and {fall * 1e9:.1f} ns leave no "
                                   f"{(window[1] - window[0]) * 1e9:.0f} ns window around each")
    segments = []
    for edge in (rise, fall):
        inside = (t >= edge + window[0]) & (t <= edge + window[1])
        segments.append((t[inside] - edge, out[inside]))
    return segments


def sample_values(folder, bench, figure, gain, count, corner="tt"):
    # every mismatch sample runs in a folder of its own, and its post.log holds its figures
    pattern = re.compile(rf"^{re.escape(figure)} = (\S+)$", re.MULTILINE)
    values = []
    for sample in range(1, count + 1):
        log = pathlib.Path(folder) / "spec" / bench / f"{corner}_nominal_gain_{float(gain):.1f}_sample_{sample}" / "post.log"
        if not log.is_file():
            raise measure.MeasureError(f"{log} is missing")
        match = pattern.search(log.read_text())
        if not match:
            raise measure.MeasureError(f"{log} has no {figure}")
        try:
            values.append(float(match.group(1)))
        except ValueError:
            raise measure.MeasureError(f"{log}: {figure} is not a number: {match.group(1)!r}")
    values = np.array(values)
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"a sample of {figure} is not finite")
    return values


def three_sigma(values):
    # signoff takes sigma with one degree of freedom less, so the band here matches its table
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise measure.MeasureError("fewer than two samples")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return mean, 3.0 * sigma


def table_band(path, row, gain, corner="tt"):
    # signoff writes a 3sigma row as two lines, mean minus and mean plus three sigma
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    values = []
    with path.open() as table:
        for line in csv.DictReader(table):
            where = (line.get("where") or "").split(",")[0].split()
            if line.get("row") == row and where == [corner, f"nominal_gain={float(gain):.1f}"]:
                try:
                    values.append(float(line["value"]))
                except (TypeError, ValueError):
                    raise measure.MeasureError(f"{path.name}: {row} has no number: {line}")
    if len(values) != 2:
        raise measure.MeasureError(f"{path.name}: {len(values)} lines of {row} at {corner} x{gain}, expected 2")
    return min(values), max(values)


# Runs

def simulate(name, benches, corners, samples=0):
    out = OUT / name
    print(f"plots: {name}: running {', '.join(benches)} at {', '.join(corners)}", flush=True)
    command, _ = signoff_sim(benches, corners, {"nominal_gain": GAINS}, out, jobs=JOBS, samples=samples)
    command = command.replace(str(out), str(out.relative_to(ROOT)))
    print(f"plots: {name}: made by {command}", flush=True)
    return out, command


def check_extracted(folder):
    # the footnote says the core ran extracted, so refuse a run on its schematic
    cells = folder / "cells.spice"
    if not cells.is_file() or "pucsen_core, extracted" not in cells.read_text():
        raise RunError(f"{folder} did not run the extracted pucsen_core (make layout writes its GDS)")


def new_figure(columns):
    figure, axes = plt.subplots(1, columns, figsize=SIZE_IN, dpi=DPI)
    return figure, np.atleast_1d(axes)


def finish(figure, command, name):
    # break the command at spaces only, so it can be copied back whole
    lines = textwrap.wrap(command, width=FOOTNOTE_WIDTH, break_long_words=False, break_on_hyphens=False)
    figure.tight_layout(rect=(0, 0.04 + 0.03 * len(lines), 1, 1))
    figure.text(0.01, 0.01, "\n".join(lines + [NETLISTS]), fontsize=5.5, color="0.35", family="monospace")
    path = DOC / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path.relative_to(ROOT)}, {path.stat().st_size / 1024:.0f} kB", flush=True)


def style(axis):
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=7)


# Plots

def plot_gain_error():
    out, command = simulate("gain", ["gain"], GAIN_CORNERS)
    figure, axes = new_figure(2)
    colours = dict(zip(GAIN_CORNERS, ("tab:green", "tab:red", "tab:blue")))
    for axis, gain in zip(axes, GAINS):
        for corner in GAIN_CORNERS:
            folder = run_folder(out, "gain", corner, nominal_gain=gain)
            check_extracted(folder)
            _, (vs, output, _) = measure.read_wrdata(folder / "gain_sweep.dat", 3)
            share, error = secant_gain_error(vs, output, gain)
            print(f"plots: gain x{gain} {corner}: {error.min():+.3f} to {error.max():+.3f}% "
                  f"from {share[0]:.1f} to {share[-1]:.1f}% of full scale", flush=True)
            axis.plot(share, error, color=colours[corner], marker=".", markersize=3, linewidth=1, label=corner)
        axis.set_title(f"x{gain}, full scale {1e3 * measure.full_scale_v(float(gain)):.0f} mV", fontsize=8)
        axis.set_xlabel("sense voltage (% of full scale)", fontsize=7)
        axis.set_xlim(0, 112)
        style(axis)
        axis.legend(fontsize=6)
    axes[0].set_ylabel("secant gain error (%)", fontsize=7)
    finish(figure, command, "plot_gain_error.png")


def plot_ac():
    out, command = simulate("ac", ["ac"], ("tt",))
    figure, (magnitude_axis, phase_axis) = new_figure(2)
    styles = dict(zip(AC_LEVELS, ("-", "--", ":")))
    for gain in GAINS:
        folder = run_folder(out, "ac", "tt", nominal_gain=gain)
        check_extracted(folder)
        for level in AC_LEVELS:
            freq, (sense, output) = measure.read_wrdata(folder / f"ac_{level}.dat", 2, complex_values=True)
            freq, magnitude, phase, bandwidth = normalized_response(freq, sense, output)
            print(f"plots: ac x{gain} at {level}%: -3 dB at {bandwidth / 1e6:.1f} MHz", flush=True)
            label = f"x{gain}, {level}%: {bandwidth / 1e6:.1f} MHz"
            magnitude_axis.semilogx(freq, magnitude, color=RANGE_COLOURS[gain], linestyle=styles[level],
                                    linewidth=1, label=label)
            magnitude_axis.plot(bandwidth, -3.0, "o", color=RANGE_COLOURS[gain], markersize=3)
            phase_axis.semilogx(freq, phase, color=RANGE_COLOURS[gain], linestyle=styles[level], linewidth=1)
    magnitude_axis.axhline(-3.0, color="0.5", linewidth=0.8, linestyle="-.")
    magnitude_axis.set_ylim(-60, 6)
    magnitude_axis.set_ylabel("OUT / sense, normalized (dB)", fontsize=7)
    magnitude_axis.legend(fontsize=5.5, title="-3 dB", title_fontsize=6, loc="lower left")
    phase_axis.set_ylabel("phase (deg)", fontsize=7)
    for axis in (magnitude_axis, phase_axis):
        axis.set_xlim(*AC_BAND_HZ)
        axis.set_xlabel("frequency (Hz)", fontsize=7)
        style(axis)
    magnitude_axis.set_title("tt, magnitude", fontsize=8)
    phase_axis.set_title("tt, phase", fontsize=8)
    finish(figure, command, "plot_ac.png")


def plot_step():
    out, command = simulate("settle", ["settle"], ("tt",))
    figure, axes = new_figure(2)
    for gain in GAINS:
        folder = run_folder(out, "settle", "tt", nominal_gain=gain)
        check_extracted(folder)
        t, (_, output, load) = measure.read_wrdata(folder / "settle.dat", 3)
        rise, fall = measure.step_edges(t, load)
        settles = measure.settle_both_ways(t, output, rise, fall)
        print(f"plots: settle x{gain}: steps at {rise * 1e9:.1f} and {fall * 1e9:.1f} ns, settles to 1% in "
              f"{settles[0] * 1e9:.1f} ns up and {settles[1] * 1e9:.1f} ns down", flush=True)
        for axis, (time, trace), settle in zip(axes, step_segments(t, output, load), settles):
            axis.plot(time * 1e9, trace, color=RANGE_COLOURS[gain], linewidth=1,
                      label=f"x{gain}, within 1% after {settle * 1e9:.1f} ns")
    for axis, title in zip(axes, ("step up, 0 to full scale", "step down, full scale to 0")):
        axis.axvline(0.0, color="0.5", linewidth=0.8, linestyle="-.")
        axis.set_title(f"tt, {title}", fontsize=8)
        axis.set_xlabel("time from the load step (ns)", fontsize=7)
        axis.set_xlim(STEP_WINDOW_S[0] * 1e9, STEP_WINDOW_S[1] * 1e9)
        style(axis)
        axis.legend(fontsize=6, loc="center right")
    axes[0].set_ylabel("OUT (V)", fontsize=7)
    finish(figure, command, "plot_step.png")


def plot_offset():
    out, command = simulate("offset", ["gain"], ("tt",), samples=SAMPLES)
    figure, axes = new_figure(1)
    axis = axes[0]
    # read every sample and hold the spread to the band in signoff's own table
    runs = {}
    for gain in GAINS:
        check_extracted(run_folder(out, "gain", "tt", nominal_gain=gain))
        values = sample_values(out, "gain", "offset_mv", gain, SAMPLES)
        mean, spread = three_sigma(values)
        low, high = table_band(out / "spec" / "values.csv", "offset", gain)
        if not (math.isclose(low, mean - spread, abs_tol=1e-6) and math.isclose(high, mean + spread, abs_tol=1e-6)):
            raise RunError(f"x{gain}: samples give {mean - spread:.4f} to {mean + spread:.4f} mV, "
                           f"values.csv {low:.4f} to {high:.4f} mV")
        print(f"plots: offset x{gain}: {len(values)} samples, mean {mean:+.3f} mV, 3 sigma {spread:.3f} mV", flush=True)
        runs[gain] = (values, mean, spread)
    # draw both ranges on common bins wide enough for every sample and both bands
    reach = max(max(abs(mean) + spread, np.abs(values).max()) for values, mean, spread in runs.values())
    reach = 0.5 * math.ceil(2.0 * reach + 1.0)
    edges = np.arange(-reach, reach + 1e-9, 0.25)
    for gain, (values, mean, spread) in runs.items():
        axis.hist(values, bins=edges, color=RANGE_COLOURS[gain], alpha=0.5, edgecolor=RANGE_COLOURS[gain],
                  label=f"x{gain}: mean {mean:+.2f} mV, 3 sigma {spread:.2f} mV")
        for bound in (mean - spread, mean + spread):
            axis.axvline(bound, color=RANGE_COLOURS[gain], linewidth=0.8, linestyle="--")
    axis.plot([], [], color="0.4", linewidth=0.8, linestyle="--", label="mean -/+ 3 sigma")
    axis.set_xlim(-reach, reach)
    axis.set_title(f"tt, input-referred offset, {SAMPLES} mismatch samples in each range", fontsize=8)
    axis.set_xlabel("offset (mV)", fontsize=7)
    axis.set_ylabel("samples", fontsize=7)
    style(axis)
    axis.legend(fontsize=6, loc="upper left")
    finish(figure, command, "plot_offset.png")


def main():
    if not (ROOT / "build" / "gds" / "pucsen_core.gds").is_file():
        print("plots: build/gds/pucsen_core.gds is missing, run make layout")
        return 1
    try:
        for plot in (plot_gain_error, plot_ac, plot_step, plot_offset):
            plot()
    except (RunError, measure.MeasureError) as error:
        print(f"plots: {error}")
        return 1
    print("plots: done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
