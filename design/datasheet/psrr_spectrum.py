#!/usr/bin/env python3
"""Supply rejection spectrum of the fitted model"""

import pathlib
import math
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from benches.measure import MeasureError, read_wrdata
from benches.model import SUPPLY_FIT_HZ
from benches.model_runs import GAINS, failed_runs, failure_lines, measure_runs, run_deck, run_model_bench
from benches.sim import ROOT

OUT = ROOT / "build" / "psrr_spectrum"
DOC = ROOT / "doc" / "psrr_spectrum.rst"
PLOT = ROOT / "doc" / "plot_psrr.png"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
DECK = "psrr_spectrum.sp"
POINTS_HZ = (10e3, 100e3, 1e6, 2e6, 10e6, 100e6, 200e6)


def rejection_db(gain, vin, out):
    """Input-referred rejection 20 log10(G |vin| / |out|) at every frequency"""
    vin, out = np.abs(np.asarray(vin)), np.abs(np.asarray(out))
    if np.any(vin <= 0) or np.any(out <= 0):
        raise MeasureError("the ripple at VIN or OUT is zero at some frequency")
    return 20 * np.log10(gain * vin / out)


def rejection_at(freq, rejection, at_hz):
    # interpolate on log frequency, inside the sweep only
    freq = np.asarray(freq, dtype=float)
    if not freq[0] * (1 - 1e-6) <= at_hz <= freq[-1] * (1 + 1e-6):
        raise MeasureError(f"{at_hz:.3g} Hz is outside the sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz")
    return float(np.interp(math.log10(at_hz), np.log10(freq), rejection))


def least_rejection(freq, rejection):
    index = int(np.argmin(rejection))
    return float(rejection[index]), float(freq[index])


def read_spectrum(path, gain):
    # read v(vin), sense and v(out), complex, against frequency
    freq, (vin, _, out) = read_wrdata(path, 3, complex_values=True)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path.name}: frequencies must be positive and rising")
    return freq, rejection_db(gain, vin, out)


def measure_run(folder, gain):
    run_deck(OUT, folder, DECK)
    result = {}
    for source, name in (("model", "psrr_spectrum.dat"), ("circuit", "psrr_50.dat")):
        freq, rejection = read_spectrum(folder / name, gain)
        result[source] = {
            "freq": freq,
            "rejection": rejection,
            "points": [rejection_at(freq, rejection, at_hz) for at_hz in POINTS_HZ],
            "least": least_rejection(freq, rejection),
        }
    return result


def frequency(hz):
    if hz >= 1e6:
        return f"{hz / 1e6:.3g} MHz"
    return f"{hz / 1e3:.3g} kHz"


def draw(results):
    # draw tt in both ranges, the model as lines and the transistors as markers
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    drawn = 0
    for gain, color in zip(GAINS, ("tab:blue", "tab:red")):
        result = results.get(("tt", gain))
        if isinstance(result, str) or result is None:
            continue
        model, circuit = result["model"], result["circuit"]
        axes.semilogx(model["freq"], model["rejection"], color=color, label=f"model, x{gain}")
        axes.semilogx(circuit["freq"][::4], circuit["rejection"][::4], "o", color=color, markersize=3.5,
                      fillstyle="none", label=f"transistors, x{gain}")
        drawn += 1
    if not drawn:
        plt.close(figure)
        return False
    axes.set_xlabel("VIN ripple frequency (Hz)")
    axes.set_ylabel("Input-referred rejection (dB)")
    axes.set_title("Supply rejection at 50% of full scale, tt", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.text(0.01, 0.01, f"make psrr-spectrum (design/datasheet/psrr_spectrum.py), runs in {OUT.relative_to(ROOT)}",
                fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(PLOT, dpi=100)
    plt.close(figure)
    return True


def write_doc(command, failure, results, plotted):
    lines = [
        "Supply rejection spectrum of the model",
        "======================================",
        "",
        "This page is written by ``make psrr-spectrum`` (``design/datasheet/psrr_spectrum.py``), so change the script rather than the page.",
        "",
        "The Verilog-A model ``model/pucsen.va`` refers VIN ripple to the sense input through a "
        "third-order polynomial over one pole, which the model bench fits to the transistors up to "
        "100 MHz at half of full scale. This page runs the fitted model over the whole band of the "
        "transistor run and compares the two.",
        "",
        "``make psrr-spectrum`` first runs the model bench at every corner in both ranges::",
        "",
        f"    {command}",
        "",
        "In every run folder ``benches/model/psrr_spectrum.sp`` then runs the model alone in the "
        "bench fixture, with 1 V of AC ripple on the supply from 10 kHz to 200 MHz (20 points a "
        "decade) and the sense voltage held at 50% of full scale. The gate of the power switch rides "
        "on the same ripple, so the sense voltage holds. ngspice starts from the ``.spiceinit`` that "
        f"signoff wrote for the model bench (``{OUT.relative_to(ROOT)}/spice``). The transistor figures "
        "come from the model bench's own run ``psrr_50.dat`` in the same folder.",
        "",
        "The rejection is referred to the input, 20 log10(G |v(vin)| / |v(out)|) with G the nominal "
        "gain, so it compares directly with the sense voltage.",
        "",
        "Results",
        "-------",
        "",
        ".. list-table:: Input-referred rejection (dB)",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Range",
        "     - Run",
    ]
    lines += [f"     - {frequency(at_hz)}" for at_hz in POINTS_HZ]
    lines += ["     - Least", "     - At"]
    failed = []
    for corner in CORNERS:
        for gain in GAINS:
            result = results[corner, gain]
            if isinstance(result, str):
                failed.append((corner, gain, result))
                lines += [f"   * - {corner}", f"     - x{gain}", "     - failed"] + ["     -"] * (len(POINTS_HZ) + 2)
                continue
            for source, label in (("model", "model"), ("circuit", "transistors")):
                least, where = result[source]["least"]
                lines += [f"   * - {corner}", f"     - x{gain}", f"     - {label}"]
                lines += [f"     - {value:.1f}" for value in result[source]["points"]]
                lines += [f"     - {least:.1f}", f"     - {frequency(where)}"]
    lines.append("")

    done = {key: result for key, result in results.items() if not isinstance(result, str)}
    if done:
        # compare model and transistors at the table's frequencies, inside and above the fitted band
        errors = [(model - circuit, at_hz, key) for key, result in done.items()
                  for model, circuit, at_hz in zip(result["model"]["points"], result["circuit"]["points"], POINTS_HZ)]
        at_ripple = [error for error, at_hz, _ in errors if at_hz == 2e6]
        fitted = max((item for item in errors if item[1] <= SUPPLY_FIT_HZ), key=lambda item: abs(item[0]))
        above = max((item for item in errors if item[1] > SUPPLY_FIT_HZ), key=lambda item: abs(item[0]))
        least = {source: min(((result[source]["least"], key) for key, result in done.items()), key=lambda item: item[0][0])
                 for source in ("model", "circuit")}

        def where(item):
            return f"{frequency(item[1])}, {item[2][0]}, x{item[2][1]}"

        lines += [
            "The difference is the model's rejection less the transistors', so a positive difference "
            "means that the model rejects more. At 2 MHz the difference lies between "
            f"{min(at_ripple):+.1f} and {max(at_ripple):+.1f} dB. "
            f"Up to {frequency(SUPPLY_FIT_HZ)}, where the model bench ends its fit, the largest "
            f"difference at the table's frequencies is {fitted[0]:+.1f} dB ({where(fitted)}). Above it "
            f"the difference reaches {above[0]:+.1f} dB ({where(above)}).",
            "",
            f"Over the band the transistors reject least, {least['circuit'][0][0]:.1f} dB, at "
            f"{frequency(least['circuit'][0][1])} ({least['circuit'][1][0]}, x{least['circuit'][1][1]}), "
            f"and the model {least['model'][0][0]:.1f} dB at {frequency(least['model'][0][1])} "
            f"({least['model'][1][0]}, x{least['model'][1][1]}).",
            "",
        ]
    if plotted:
        lines += [
            ".. figure:: plot_psrr.png",
            "",
            "   Input-referred rejection at tt in both ranges, model as lines and transistors as "
            f"markers (every fourth point), from ``make psrr-spectrum`` in ``{OUT.relative_to(ROOT)}``.",
            "",
        ]

    unplotted = [] if plotted else ["The plot is not drawn, because neither tt run completed."]
    lines += failure_lines(failure, failed, unplotted)
    DOC.write_text("\n".join(lines))


def describe(result, figures):
    model, circuit = result["model"], result["circuit"]
    return (f"2 MHz model {model['points'][3]:.1f} dB, transistors {circuit['points'][3]:.1f} dB (model bench "
            f"{figures.get('model_psrr_db', math.nan):.1f} and {figures.get('circuit_psrr_db', math.nan):.1f} dB); "
            f"least {model['least'][0]:.1f} dB at {frequency(model['least'][1])} and {circuit['least'][0]:.1f} dB "
            f"at {frequency(circuit['least'][1])}")


def main():
    # run the model bench at every corner and range, then the model spectrum in each run folder
    command, failure, runs = run_model_bench(CORNERS, OUT)
    results = measure_runs("psrr-spectrum", runs, measure_run, describe)

    # draw tt and write the table
    plotted = draw(results)
    write_doc(command, failure, results, plotted)
    where = f"table in {DOC.relative_to(ROOT)}" + (f", plot in {PLOT.relative_to(ROOT)}" if plotted else "")
    failures = failed_runs("psrr-spectrum", results, where)
    return 1 if failure or failures else 0


if __name__ == "__main__":
    sys.exit(main())
