#!/usr/bin/env python3
"""The model in a peak-current-mode buck"""

import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benches.measure import MeasureError, read_wrdata  # noqa: E402
from benches.model import SPICE_ERROR  # noqa: E402
from design.datasheet.rst import list_table  # noqa: E402
from pucsen.model_fit import PEDESTAL_V, SWING_V  # noqa: E402

OUT = ROOT / "build" / "converter"
DOC = ROOT / "doc" / "converter.rst"
PLOT = ROOT / "doc" / "plot_converter.png"
DECK = ROOT / "benches" / "model" / "converter.sp"
CARDS = ROOT / "model" / "cards"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
GAINS = (8, 24)
MODES = ("continuous", "discontinuous")
COMMAND = "make converter"
JOBS = 2

PERIOD_S = 500e-9
BLANK_S = 40e-9
SETTLE_S = 10e-6
STOP_S = 40e-6
ZERO_CURRENT_A = 1e-3
BIAS_A = 10e-6
OFF_AFTER_S = 20e-9
PLOT_CASES = (("tt", 8, "continuous"), ("tt", 8, "discontinuous"))
PLOT_WINDOW_S = (20e-6, 21.2e-6)
VECTORS = ("out", "threshold", "vin", "sw", "pg", "a", "inductor")


class RunError(Exception):
    pass


# Measurement

def read_run(path):
    """Read the deck's wrdata file into a dict of arrays, with the time as "time"."""
    time_s, columns = read_wrdata(path, len(VECTORS))
    if len(time_s) < 100 or np.any(np.diff(time_s) < 0):
        raise MeasureError(f"{path.name}: too few points or time runs backwards")
    if time_s[-1] < STOP_S * (1 - 1e-6):
        raise MeasureError(f"{path.name}: the run ends at {time_s[-1] * 1e6:.3f} us, before {STOP_S * 1e6:g} us")
    return {"time": time_s, **dict(zip(VECTORS, columns))}


def trips(wave, start=SETTLE_S):
    """Every comparator trip after start: OUT rising through the threshold with the switch on,
    outside the blanking time. Returns times, OUT and the sense voltage VIN - SW at each trip,
    interpolated between the time points on either side."""
    time_s, out, threshold = wave["time"], wave["out"], wave["threshold"]
    sense = wave["vin"] - wave["sw"]
    switch_on = wave["pg"] < 0.5 * wave["vin"]
    above = out - threshold
    rising = np.nonzero((above[:-1] < 0) & (above[1:] >= 0) & switch_on[:-1])[0]
    found = []
    for index in rising:
        share = -above[index] / (above[index + 1] - above[index])
        at = time_s[index] + share * (time_s[index + 1] - time_s[index])
        if at < start or at % PERIOD_S < BLANK_S:
            continue
        found.append((at, out[index] + share * (out[index + 1] - out[index]),
                      sense[index] + share * (sense[index + 1] - sense[index])))
    if not found:
        raise MeasureError("the comparator never trips after the start")
    return tuple(np.array(column) for column in zip(*found))


def peak_errors(out, sense, gain):
    """Input-referred error of OUT against 0.30 V + G (VIN - SW) at each trip, in V"""
    out, sense = np.asarray(out, dtype=float), np.asarray(sense, dtype=float)
    return (out - PEDESTAL_V) / gain - sense


def static_errors(sense, gain, card):
    """The error that the card's DC transfer alone gives at each trip, in V: its gain, square
    term and offset, and the bias drop of A through the sense switch"""
    suffix = "24" if gain > 16 else "8"
    bias = BIAS_A / card["i_bias"]
    node = np.asarray(sense, dtype=float) + card["i_sense"] * card["r_sense"] * bias
    out = PEDESTAL_V * bias + card[f"gain{suffix}"] * (node + card[f"curve{suffix}"] * node * node + card[f"offset{suffix}"])
    return peak_errors(out, sense, gain)


def largest(values):
    # the signed value of largest magnitude
    values = np.asarray(values, dtype=float)
    return float(values[int(np.argmax(np.abs(values)))])


def off_time_level(wave, start=SETTLE_S, after=OFF_AFTER_S):
    """Largest VIN - A once PG has been high for the time after, from start on: the sense
    node's hold in the off-time, past the clamp's own settling"""
    high = wave["pg"] > 0.99 * wave["vin"]
    earlier = np.interp(wave["time"] - after, wave["time"], high.astype(float)) > 0.999
    off = high & earlier & (wave["time"] >= start)
    if not np.any(off):
        raise MeasureError("PG never stays high after the start")
    return largest((wave["vin"] - wave["a"])[off])


def measure(wave, gain, mode, card):
    at, out, sense = trips(wave)
    full_scale = SWING_V / gain
    cycles = int(round((STOP_S - SETTLE_S) / PERIOD_S))
    if len(at) != cycles:
        raise MeasureError(f"{len(at)} trips in {cycles} cycles")
    errors = peak_errors(out, sense, gain)
    static = static_errors(sense, gain, card)
    late = wave["time"] >= SETTLE_S
    valley = float(np.min(wave["inductor"][late]))
    if mode == "continuous" and valley <= ZERO_CURRENT_A:
        raise MeasureError(f"the inductor current falls to {valley * 1e3:.2f} mA in continuous conduction")
    if mode == "discontinuous" and valley > ZERO_CURRENT_A:
        raise MeasureError(f"the inductor current stays above {valley * 1e3:.2f} mA in discontinuous conduction")
    return {
        "trips": len(at),
        "sense_pct": 100 * float(np.mean(sense)) / full_scale,
        "mean_mv": 1e3 * float(np.mean(errors)),
        "mean_pct": 100 * float(np.mean(errors)) / full_scale,
        "worst_pct": 100 * largest(errors) / full_scale,
        "static_pct": 100 * float(np.mean(static)) / full_scale,
        "dynamic_pct": 100 * float(np.mean(errors - static)) / full_scale,
        "off_mv": 1e3 * off_time_level(wave),
        "valley_ma": 1e3 * valley,
    }


# Runs

def compile_model():
    OUT.mkdir(parents=True, exist_ok=True)
    print("converter: compiling model/pucsen.va", flush=True)
    done = subprocess.run(["openvaf", str(ROOT / "model" / "pucsen.va"), "-o", str(OUT / "pucsen.osdi")],
                          capture_output=True, text=True)
    if done.returncode != 0 or not (OUT / "pucsen.osdi").is_file():
        raise RunError(f"openvaf failed: {(done.stdout + done.stderr).strip()[-400:]}")


def card_values(card):
    values = {name: float(value) for name, value in re.findall(r"^\+ (\w+)=(\S+)$", card.read_text(), re.M)}
    needed = ("vin_nominal", "i_bias", "i_sense", "r_sense", "gain8", "gain24", "curve8", "curve24", "offset8", "offset24")
    missing = [name for name in needed if name not in values]
    if missing:
        raise RunError(f"{card.name} has no {', '.join(missing)}")
    return values


def run_case(corner, gain, mode):
    folder = OUT / f"{corner}_x{gain}_{mode}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    card = CARDS / f"pucsen_{corner}.spice"
    if not card.is_file():
        raise RunError(f"{card.relative_to(ROOT)} is missing")
    shutil.copy(card, folder / "card.spice")
    shutil.copy(DECK, folder / DECK.name)
    shutil.copy(OUT / "pucsen.osdi", folder / "pucsen.osdi")
    values = card_values(card)
    (folder / "case.spice").write_text(f".param vdd={values['vin_nominal']:g} nominal_gain={gain} "
                                       f"discontinuous={int(mode == 'discontinuous')}\n")

    # Start ngspice from the run folder with no .spiceinit, so that it runs its default solver.
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    started = time.monotonic()
    with open(folder / "converter.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    seconds = time.monotonic() - started
    text = (folder / "converter.log").read_text(errors="replace")
    found = SPICE_ERROR.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {done.returncode}"
        raise RunError(f"ngspice: {reason} after {seconds:.1f} s; see {(folder / 'converter.log').relative_to(ROOT)}")
    if "SPARSE" not in text:
        raise RunError("ngspice did not run its default solver")
    wave = read_run(folder / "converter.dat")
    return wave, measure(wave, gain, mode, values) | {"seconds": seconds}


def run_all():
    cases = [(corner, gain, mode) for corner in CORNERS for gain in GAINS for mode in MODES]
    results, waves = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {pool.submit(run_case, *case): case for case in cases}
        for future in concurrent.futures.as_completed(futures):
            corner, gain, mode = case = futures[future]
            try:
                waves[case], results[case] = future.result()
            except (RunError, MeasureError, OSError, ValueError) as error:
                results[case] = str(error)
                print(f"converter: {corner} x{gain} {mode}: failed: {error}", flush=True)
                continue
            result = results[case]
            print(f"converter: {corner} x{gain} {mode}: {result['trips']} trips at {result['sense_pct']:.1f}% of "
                  f"full scale, error {result['mean_mv']:+.3f} mV ({result['mean_pct']:+.2f}% of full scale), "
                  f"worst {result['worst_pct']:+.2f}%, of it static {result['static_pct']:+.2f}% and dynamic "
                  f"{result['dynamic_pct']:+.2f}%, off-time VIN - A {result['off_mv']:.3f} mV, "
                  f"{result['seconds']:.1f} s", flush=True)
    return results, waves


# Page and figure

def plot(waves):
    figure, axes = plt.subplots(3, len(waves), sharex="col", sharey="row", figsize=(8.0, 6.0), dpi=100)
    for column, ((corner, gain, mode), wave) in enumerate(waves.items()):
        inside = (wave["time"] >= PLOT_WINDOW_S[0]) & (wave["time"] <= PLOT_WINDOW_S[1])
        time_us = 1e6 * wave["time"][inside]
        axes[0, column].set_title(f"{corner}, x{gain}, {mode} conduction", fontsize=9)
        axes[0, column].plot(time_us, wave["pg"][inside], label="PG")
        axes[0, column].plot(time_us, wave["sw"][inside], label="SW")
        axes[1, column].plot(time_us, 1e3 * (wave["vin"] - wave["a"])[inside], color="tab:green")
        axes[1, column].text(0.98, 0.9, f"off-time level {1e3 * off_time_level(wave):.3f} mV", fontsize=7,
                             ha="right", va="top", transform=axes[1, column].transAxes)

        # the ideal output only where the switch is fully on
        ideal = np.where(wave["pg"] < 0.05 * wave["vin"], PEDESTAL_V + gain * (wave["vin"] - wave["sw"]), np.nan)
        axes[2, column].plot(time_us, wave["out"][inside], label="OUT")
        axes[2, column].plot(time_us, wave["threshold"][inside], label="threshold")
        axes[2, column].plot(time_us, ideal[inside], ":", color="0.3", label="0.30 V + G (VIN - SW)")
        axes[2, column].set_xlabel("time (us)")
    axes[0, 0].set_ylabel("V")
    axes[1, 0].set_ylabel("VIN - A (mV)")
    axes[2, 0].set_ylabel("V")
    axes[0, -1].legend(loc="right", fontsize=7)
    axes[2, -1].legend(loc="upper right", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.01, 0.01, f"{COMMAND}, committed cards model/cards/pucsen_CORNER.spice", fontsize=6, color="0.35",
                family="monospace")
    figure.savefig(PLOT)
    plt.close(figure)
    print(f"converter: wrote {PLOT.relative_to(ROOT)}", flush=True)


def write_doc(results, plotted):
    lines = [
        "The model in a buck converter",
        "=============================",
        "",
        f"This page is written by ``{COMMAND}`` (``design/datasheet/converter.py``), so change the script "
        "or the deck rather than the page.",
        "",
        "The deck ``benches/model/converter.sp`` drops the Verilog-A model into a 2 MHz "
        "peak-current-mode buck, as a converter designer would. A behavioural power switch "
        "(1.2 ohm in x8, 0.4 ohm in x24, so that G times its on-resistance is 9.6 V/A in both ranges) "
        "feeds a 10 uH inductor, a Schottky diode and a 1.8 V output on 10 uF. A clock sets the latch "
        "every 500 ns and stays high for 40 ns of leading-edge blanking, and a comparator resets it when "
        "the model's OUT reaches the command less a compensation ramp of half the inductor's down-slope. "
        "The latch drives PG with 2 ns edges. The supply has 50 mohm of source resistance and 10 uF on VIN, "
        "so VIN carries the switching ripple. The command places the peak at 90% of full scale in "
        "continuous conduction and at 30% in discontinuous conduction, where the inductor current "
        "returns to zero in every cycle and SW rings. Each run lasts 40 us with ngspice's default "
        "solver and its default options, on the committed card of the corner at the corner's supply.",
        "",
        f"The error is OUT at the comparator's trip against 0.30 V + G (VIN - SW) at the same instant, "
        f"referred to the sense input, over the {int(round((STOP_S - SETTLE_S) / PERIOD_S))} trips after "
        f"{SETTLE_S * 1e6:g} us, as a mean in mV and as a share of full scale (FS, 120 mV in x8 and 40 mV in "
        "x24). The static part is what the card's DC transfer gives at the same sense voltage: its "
        "offset, which carries the corner's pedestal shift, its gain and square term, and the bias drop "
        "of A through the sense switch. The dynamic part is the rest, mostly the lag of OUT behind the "
        "sense ramp. The off-time column gives the largest VIN - A once PG has been high for 20 ns, where "
        "A is the model's sense node. It equals the bias current through the clamp, and a leak of SW "
        "into A would add a share of the 3.3 to 4.3 V between VIN and SW.",
        "",
    ]
    headers = ["Corner", "Range", "Conduction", "Trips", "Sense at trip (% of FS)", "Error, mean (mV)",
               "Error, mean (% of FS)", "Error, worst (% of FS)", "Static (% of FS)", "Dynamic (% of FS)",
               "Off-time VIN - A (mV)", "Run time (s)"]
    rows, failed = [], []
    for corner in CORNERS:
        for gain in GAINS:
            for mode in MODES:
                result = results[corner, gain, mode]
                if isinstance(result, str):
                    failed.append(f"{corner}, x{gain}, {mode}: {result}")
                    rows.append([corner, f"x{gain}", mode, "failed"] + [""] * 8)
                    continue
                rows.append([corner, f"x{gain}", mode, str(result["trips"]), f"{result['sense_pct']:.1f}",
                             f"{result['mean_mv']:+.3f}", f"{result['mean_pct']:+.2f}", f"{result['worst_pct']:+.2f}",
                             f"{result['static_pct']:+.2f}", f"{result['dynamic_pct']:+.2f}",
                             f"{result['off_mv']:.3f}", f"{result['seconds']:.1f}"])
    lines += list_table(headers, rows)

    done = [result for result in results.values() if not isinstance(result, str)]
    if done:
        worst = max(done, key=lambda result: abs(result["worst_pct"]))
        slowest = max(result["seconds"] for result in done)
        leak = max(result["off_mv"] for result in done)
        dynamic = max(done, key=lambda result: abs(result["dynamic_pct"]))
        lines += [
            f"{len(done)} of {len(results)} runs completed. The largest error at a trip is "
            f"{worst['worst_pct']:+.2f}% of full scale, its largest dynamic part {dynamic['dynamic_pct']:+.2f}%, "
            f"the largest off-time VIN - A is {leak:.3f} mV, and the longest run took {slowest:.1f} s.",
            "",
        ]
    if plotted:
        lines += [
            f".. figure:: {PLOT.name}",
            "",
            "   Two cycles at tt, x8, in continuous and in discontinuous conduction. A follows SW while the "
            "switch is on and holds at VIN while PG is high, also while SW rings in discontinuous conduction.",
            "",
        ]
    lines += ["Failures", "--------", ""]
    lines += [f"- {line}" for line in failed] if failed else ["Every run completed."]
    DOC.write_text("\n".join(lines) + "\n")
    print(f"converter: wrote {DOC.relative_to(ROOT)}", flush=True)


def main():
    try:
        compile_model()
    except RunError as error:
        print(f"converter: {error}", file=sys.stderr)
        return 1
    results, waves = run_all()
    plotted = all(case in waves for case in PLOT_CASES)
    if plotted:
        plot({case: waves[case] for case in PLOT_CASES})
    write_doc(results, plotted)
    failures = sum(isinstance(result, str) for result in results.values())
    print(f"converter: {len(results) - failures} of {len(results)} runs measured, table in {DOC.relative_to(ROOT)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
