#!/usr/bin/env python3
"""Linearity of the fitted model"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from benches.measure import MeasureError, read_wrdata
from benches.model_runs import GAINS, failed_runs, failure_lines, measure_runs, run_deck, run_model_bench
from benches.sim import ROOT
from pucsen.model_fit import SWING_V, two_point_gain

OUT = ROOT / "build" / "linearity"
DOC = ROOT / "doc" / "linearity.rst"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
DECK = "linearity.sp"
SPAN_TOLERANCE = 0.002


def inside_full_scale(sense, gain):
    # check that the sweep covers 0 to 100% of full scale, then keep the points inside
    full_scale = SWING_V / gain
    sense = np.asarray(sense, dtype=float)
    if len(sense) < 5 or np.any(np.diff(sense) <= 0):
        raise MeasureError("the sense voltage does not rise through the sweep")
    if sense[0] > SPAN_TOLERANCE * full_scale or sense[-1] < (1 - SPAN_TOLERANCE) * full_scale:
        raise MeasureError(f"sense sweep {sense[0]:.4g} to {sense[-1]:.4g} V does not span 0 to {full_scale:.4g} V")
    return (sense >= -SPAN_TOLERANCE * full_scale) & (sense <= (1 + SPAN_TOLERANCE) * full_scale)


def transfer_figures(sense, out, gain):
    """Gain error and integral nonlinearity against the line through 10% and 90% of full scale.

    The nonlinearity is OUT less that line at the point of largest magnitude from 0 to 100%,
    signed, in % of the 0.96 V swing and referred to the input in mV.
    """
    sense, out = np.asarray(sense, dtype=float), np.asarray(out, dtype=float)
    inside = inside_full_scale(sense, gain)
    full_scale = SWING_V / gain
    low, high = np.interp([0.1 * full_scale, 0.9 * full_scale], sense, out)
    slope = (high - low) / (0.8 * full_scale)
    deviation = (out - (low + slope * (sense - 0.1 * full_scale)))[inside]
    worst = int(np.argmax(np.abs(deviation)))
    return {
        "gain_error_pct": two_point_gain(sense, out, gain),
        "inl_pct": 100 * deviation[worst] / SWING_V,
        "inl_mv": 1e3 * deviation[worst] / gain,
        "inl_level_pct": 100 * sense[inside][worst] / full_scale,
    }


def model_difference(model_sense, model_out, circuit_sense, circuit_out, gain):
    """Model OUT less transistor OUT at the transistor points from 0 to 100% of full scale.

    Returns the signed difference of largest magnitude and the one at the lowest point, in mV.
    """
    model_sense, model_out = np.asarray(model_sense, dtype=float), np.asarray(model_out, dtype=float)
    circuit_sense, circuit_out = np.asarray(circuit_sense, dtype=float), np.asarray(circuit_out, dtype=float)
    inside_full_scale(model_sense, gain)
    order = np.argsort(circuit_sense)
    circuit_sense, circuit_out = circuit_sense[order], circuit_out[order]
    margin = SPAN_TOLERANCE * SWING_V / gain
    shared = (circuit_sense >= model_sense[0] - margin) & (circuit_sense <= model_sense[-1] + margin)
    if np.count_nonzero(shared) < 5:
        raise MeasureError("fewer than five transistor points inside the model sweep")
    difference = np.interp(circuit_sense[shared], model_sense, model_out) - circuit_out[shared]
    worst = int(np.argmax(np.abs(difference)))
    return {
        "difference_mv": 1e3 * difference[worst],
        "difference_level_pct": 100 * circuit_sense[shared][worst] * gain / SWING_V,
        "zero_difference_mv": 1e3 * difference[0],
    }


def read_sweeps(folder):
    # read sense and OUT of the model sweep (with IBIAS) and of the transistor sweep
    _, (model_sense, model_out, model_pin) = read_wrdata(folder / "linearity.dat", 3)
    _, (circuit_sense, circuit_out, *_) = read_wrdata(folder / "transfer_up.dat", 9)
    return model_sense, model_out, model_pin, circuit_sense, circuit_out


def measure_run(folder, gain):
    ignored = run_deck(OUT, folder, DECK)
    model_sense, model_out, model_pin, circuit_sense, circuit_out = read_sweeps(folder)
    result = transfer_figures(model_sense, model_out, gain)
    result |= model_difference(model_sense, model_out, circuit_sense, circuit_out, gain)

    # measure the transistors' own bow on their points
    circuit = transfer_figures(circuit_sense, circuit_out, gain)
    result["circuit_inl_pct"] = circuit["inl_pct"]
    result["circuit_gain_error_pct"] = circuit["gain_error_pct"]
    result["ignored"] = ignored
    return result


def table(columns, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - Corner", "     - Range"] + [f"     - {column}" for column in columns]
    for corner, gain, cells in rows:
        lines += [f"   * - {corner}", f"     - x{gain}"] + [f"     - {cell}" for cell in cells]
    return lines + [""]


def write_doc(command, failure, results):
    lines = [
        "Linearity of the model",
        "======================",
        "",
        "This page is written by ``make linearity`` (``design/datasheet/linearity.py``), so change the script rather than the page.",
        "",
        "The Verilog-A model ``model/pucsen.va`` holds a square term in its DC transfer, so its "
        "nonlinearity is a single bow whose size the model bench fits to the transistors at each "
        "corner. This page runs the fitted model through its whole range and compares it with the "
        "transistor sweep from which it was fitted.",
        "",
        "``make linearity`` first runs the model bench at every corner in both ranges::",
        "",
        f"    {command}",
        "",
        "Each run folder then holds the fitted card ``model_card.spice`` and the compiled "
        "``pucsen.osdi``. In every folder ``benches/model/linearity.sp`` runs the model alone in "
        "the bench fixture and sweeps the load current so that the sense voltage goes from 0 to "
        "100% of full scale in 1% steps. ngspice starts from the ``.spiceinit`` that signoff wrote "
        f"for the model bench (``{OUT.relative_to(ROOT)}/spice``).",
        "",
        "Linearity",
        "---------",
        "",
        "The gain error is the slope of the straight line through OUT at 10% and 90% of full scale, "
        "over the nominal gain, less one. The integral nonlinearity (INL) is the largest deviation "
        "of OUT from that line between 0 and 100% of full scale, signed, in % of the 0.96 V output "
        "swing and, divided by the nominal gain, as an input-referred voltage. The transistor INL "
        "is the same figure on the model bench's transistor sweep ``transfer_up.dat``, whose points "
        "are 2.5% of full scale apart.",
        "",
    ]
    failed = [(corner, gain, results[corner, gain]) for corner in CORNERS for gain in GAINS
              if isinstance(results[corner, gain], str)]
    rows = []
    for corner in CORNERS:
        for gain in GAINS:
            result = results[corner, gain]
            if isinstance(result, str):
                rows.append((corner, gain, ["failed", "", "", ""]))
                continue
            rows.append((corner, gain, [f"{result['gain_error_pct']:.4f}", f"{result['inl_pct']:.4f}",
                                        f"{result['inl_mv']:.4f}", f"{result['circuit_inl_pct']:.4f}"]))
    lines += table(["Gain error (%)", "INL (% of swing)", "INL, input (mV)", "Transistor INL (% of swing)"], rows)

    done = [result for result in results.values() if not isinstance(result, str)]
    if done:
        gain_errors = [result["gain_error_pct"] for result in done]
        inl = max(done, key=lambda result: abs(result["inl_pct"]))
        circuit_inl = max(done, key=lambda result: abs(result["circuit_inl_pct"]))
        lines += [
            f"In the runs that completed, the model's gain error lies between {min(gain_errors):.3f} and "
            f"{max(gain_errors):.3f}%. Its largest INL is {inl['inl_pct']:.4f}% of the swing, against "
            f"{circuit_inl['circuit_inl_pct']:.4f}% for the transistors.",
            "",
        ]

    lines += [
        "Model against transistors",
        "-------------------------",
        "",
        "The difference is model OUT less transistor OUT at the points of ``transfer_up.dat`` "
        "between 0 and 100% of full scale, the largest in magnitude and the one at zero sense.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        for gain in GAINS:
            result = results[corner, gain]
            if isinstance(result, str):
                rows.append((corner, gain, ["failed", ""]))
                continue
            rows.append((corner, gain, [f"{result['difference_mv']:.2f} at {result['difference_level_pct']:.0f}%",
                                        f"{result['zero_difference_mv']:.2f}"]))
    lines += table(["Largest difference (mV)", "Difference at zero (mV)"], rows)

    if done:
        difference = max(done, key=lambda result: abs(result["difference_mv"]))
        lines += [
            f"The largest model-to-transistor difference is {difference['difference_mv']:.2f} mV at OUT.",
            "",
        ]
    ignored = sorted({name for result in done for name in result["ignored"]})
    if ignored:
        lines += [
            "ngspice ignores the card parameters " + " and ".join(f"``{name}``" for name in ignored) +
            ", because ``model/pucsen.va`` has no parameter of that name, and the model runs "
            "with the defaults of its own parameters.",
            "",
        ]

    lines += failure_lines(failure, failed)
    DOC.write_text("\n".join(lines))


def describe(result, figures):
    return (f"gain error {result['gain_error_pct']:.4f}%, INL {result['inl_pct']:.4f}% ({result['inl_mv']:.4f} mV), "
            f"model less transistors {result['difference_mv']:.2f} mV")


def main():
    # run the model bench at every corner and range, then the model sweep in each run folder
    command, failure, runs = run_model_bench(CORNERS, OUT)
    results = measure_runs("linearity", runs, measure_run, describe)

    # write the table
    write_doc(command, failure, results)
    failures = failed_runs("linearity", results, f"table in {DOC.relative_to(ROOT)}")
    return 1 if failure or failures else 0


if __name__ == "__main__":
    sys.exit(main())
