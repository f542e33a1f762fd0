#!/usr/bin/env python3
"""Model bench of pucsen"""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

from benches.measure import MeasureError, read_wrdata
from pucsen.model_fit import (SUPPLY_ROLL_OFF_HZ, SWING_V, FitError, bandwidth_hz, fit_load_node, fit_second_order,
                              fit_supply, fit_transfer, load_node, rejection_db, second_order, two_point_gain)

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
LEVELS = (0, 10, 50, 70, 90)
FITTED_LEVELS = (0, 10, 50, 90)
RIPPLE_HZ = 2e6
FIT_SPAN = 2.0
LOAD_FIT_HZ = 5e6
SUPPLY_FIT_HZ = 100e6
PIN_OHM = 5e3
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                         r"Unable to open|Undefined parameter|no such vector|unrecognized parameter", re.M)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


# Run folder

def stage(folder, header, netlist, gain):
    # Take the top level without its includes, because the cells come from signoff's netlist.
    top = (ROOT / "cells" / "pucsen.spice").read_text()
    (folder / "top.spice").write_text(re.sub(r"(?mi)^\.include .*$", "", top))
    shutil.copy(ROOT / "benches" / "fixture.spice", folder / "fixture.spice")
    (folder / "params.spice").write_text(f".param nominal_gain={gain:g}\n")
    for name, path in (("header.spice", header), ("cells.spice", netlist)):
        if pathlib.Path(path).resolve() != (folder / name).resolve():
            (folder / name).write_text(f'.include "{path}"\n')
    for deck in DECKS.glob("*.sp"):
        shutil.copy(deck, folder / deck.name)


def compile_model(folder):
    print("model: compiling model/pucsen.va", flush=True)
    done = subprocess.run(["openvaf", str(ROOT / "model" / "pucsen.va"), "-o", str(folder / "pucsen.osdi")],
                          cwd=folder, capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "pucsen.osdi").is_file():
        raise BenchError(f"openvaf failed; see {folder / 'openvaf.log'}")


def simulate(folder, deck):
    print(f"model: running {deck}", flush=True)
    log = folder / (pathlib.Path(deck).stem + ".log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = log.read_text(errors="replace")
    found = SPICE_ERROR.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {done.returncode}"
        raise BenchError(f"ngspice {deck}: {reason}; see {log}")


# Fits

def fit_circuit(folder, gain, vdd):
    parameters = {}
    suffix = "8" if gain < 16 else "24"

    # transfer, sense path and currents
    load_current, (sense, out, load, supply, sense_current, pin, node_a, switch_node, pin_current) = read_wrdata(
        folder / "transfer_up.dat", 9)
    _, (sense_down, out_down) = read_wrdata(folder / "transfer_down.dat", 2)
    fitted_gain, curve, offset = fit_transfer(sense, out, gain)
    parameters[f"gain{suffix}"] = fitted_gain
    parameters[f"curve{suffix}"] = curve
    parameters[f"offset{suffix}"] = offset
    parameters["out_high"] = float(max(out.max(), out_down.max()))
    parameters["out_low"] = float(min(out.min(), out_down.min()))
    full_scale = SWING_V / gain
    inside = (sense >= 0) & (sense <= full_scale)
    at_zero = int(np.argmin(np.abs(sense)))

    # load node and V-to-I loop at each fitted level
    responses = {}
    for level in LEVELS:
        freq, (sense_ac, load_ac, out_ac) = read_wrdata(folder / f"sense_{level}.dat", 3, complex_values=True)
        _, (impedance, _) = read_wrdata(folder / f"load_{level}.dat", 2, complex_values=True)
        _, (buffer_in, buffer_out) = read_wrdata(folder / f"buffer_{level}.dat", 2, complex_values=True)
        responses[level] = (freq, sense_ac, load_ac, out_ac, impedance, buffer_out / buffer_in)

    resistances, capacitances = [], []
    for level in LEVELS:
        freq, _, _, _, impedance, _ = responses[level]
        resistance, capacitance = fit_load_node(freq, impedance, LOAD_FIT_HZ)
        resistances.append(resistance)
        capacitances.append(capacitance)
    parameters["r_load"] = float(np.mean(resistances))
    parameters["c_load"] = float(np.mean(capacitances))

    # Weigh each frequency by the whole chain's response, so that the blocks fit best where
    # OUT still carries the signal. The V-to-I loop is what the load node's RC leaves of L.
    for level in FITTED_LEVELS:
        freq, sense_ac, load_ac, out_ac, _, buffer = responses[level]
        chain = out_ac / sense_ac
        weight = np.abs(chain / chain[0]) ** 2
        top = FIT_SPAN * bandwidth_hz(freq, chain)
        loop = load_ac / sense_ac / load_node(freq, parameters["r_load"], parameters["c_load"])
        for block, response in ((f"vi{suffix}", loop), ("buffer", buffer)):
            _, first, second, zero = fit_second_order(freq, response, top, weight)
            parameters[f"t1_{block}_{level}"] = first
            parameters[f"t2_{block}_{level}"] = second
            parameters[f"tz_{block}_{level}"] = zero

    # sense path and bias pin
    on_state = inside & (sense > 0.05 * full_scale)
    parameters["r_sense"] = float(np.median((switch_node[on_state] - node_a[on_state]) / sense_current[on_state]))
    parameters["r_clamp"] = parameters["r_sense"]
    parameters["i_sense"] = float(sense_current[at_zero])

    # The model draws i_sense through r_sense itself, so that drop leaves the fitted offset.
    parameters[f"offset{suffix}"] -= parameters["i_sense"] * parameters["r_sense"]
    # The bench's sink draws a little more or less than 10 uA at the pin's voltage. Taking
    # that current as nominal keeps the model's pedestal from scaling by it a second time.
    parameters["i_bias"] = float(pin_current[at_zero])
    parameters["v_pin"] = float(pin[at_zero]) + parameters["i_bias"] * PIN_OHM
    parameters["r_pin"] = PIN_OHM

    # VIN current less the bias pin, the sense path and the pass current
    chip_current = -supply[at_zero] - load_current[at_zero]
    parameters["i_quiescent"] = float(chip_current - sense_current[at_zero] - parameters["i_bias"]
                                      - load[at_zero] / parameters["r_load"])
    parameters["vin_nominal"] = vdd

    # supply rejection at half of full scale, through the fitted chain
    freq, (vin, _, out) = read_wrdata(folder / "psrr_50.dat", 3, complex_values=True)
    dynamics = chain_dynamics(freq, parameters, suffix, 0.5)
    fitted = fit_supply(freq, out / vin, fitted_gain, dynamics, SUPPLY_FIT_HZ)
    for name, value in zip(("psr0_", "psr1_", "psr2_", "psr3_", "fp_psr"), fitted):
        parameters[f"{name}{suffix}"] = value
    parameters["f_psr_roll"] = SUPPLY_ROLL_OFF_HZ
    return parameters, responses


def knot_slope(left, right, left_step, right_step):
    # slope at an inner knot of a monotone cubic (Fritsch and Carlson)
    if left * right <= 0:
        return 0.0
    first, second = 2 * right_step + left_step, right_step + 2 * left_step
    return (first + second) / (first / left + second / right)


def end_slope(near, far, near_step, far_step):
    slope = ((2 * near_step + far_step) * near - near_step * far) / (near_step + far_step)
    if slope * near <= 0:
        return 0.0
    if near * far <= 0 and abs(slope) > abs(3 * near):
        return 3 * near
    return slope


def hermite(start, finish, start_slope, finish_slope, step, offset):
    u = offset / step
    return ((2 * u ** 3 - 3 * u ** 2 + 1) * start + (u ** 3 - 2 * u ** 2 + u) * step * start_slope
            + (3 * u ** 2 - 2 * u ** 3) * finish + (u ** 3 - u ** 2) * step * finish_slope)


def between(zero, tenth, half, most, level):
    """The Verilog-A model's monotone cubic through the fits at 0%, 10%, 50% and 90% of full
    scale, straight beyond 90%, at a level from 0 to 1."""
    level = min(max(level, 0.0), 1.0)
    first, second, third = (tenth - zero) / 0.1, (half - tenth) / 0.4, (most - half) / 0.4
    slope_zero = end_slope(first, second, 0.1, 0.4)
    slope_tenth = knot_slope(first, second, 0.1, 0.4)
    slope_half = knot_slope(second, third, 0.4, 0.4)
    slope_most = end_slope(third, second, 0.4, 0.4)
    if level < 0.1:
        return hermite(zero, tenth, slope_zero, slope_tenth, 0.1, level)
    if level < 0.5:
        return hermite(tenth, half, slope_tenth, slope_half, 0.4, level - 0.1)
    if level < 0.9:
        return hermite(half, most, slope_half, slope_most, 0.4, level - 0.5)
    return most + slope_most * (level - 0.9)


def chain_dynamics(freq, parameters, suffix, level):
    # the model's sense-to-OUT response at a level, normalized
    def value(name):
        return between(*(parameters[f"{name}_{point}"] for point in FITTED_LEVELS), level)

    loop = second_order(freq, *(value(f"{time}_vi{suffix}") for time in ("t1", "t2", "tz")))
    buffer = second_order(freq, *(value(f"{time}_buffer") for time in ("t1", "t2", "tz")))
    return loop * load_node(freq, parameters["r_load"], parameters["c_load"]) * buffer


def write_card(folder, parameters):
    lines = [f"+ {name}={value:.8g}" for name, value in parameters.items()]
    (folder / "model_card.spice").write_text("* fitted by benches/model.py\n.model pucsen_fit pucsen\n" + "\n".join(lines) + "\n")


def compare(folder, gain, parameters, responses):
    figures = {}
    errors = []
    for level in LEVELS:
        freq, (sense_ac, _, out_ac) = read_wrdata(folder / f"sense_{level}.dat", 3, complex_values=True)
        model_freq, (model_sense, model_out) = read_wrdata(folder / f"model_sense_{level}.dat", 2, complex_values=True)
        circuit = bandwidth_hz(freq, out_ac / sense_ac)
        model = bandwidth_hz(model_freq, model_out / model_sense)
        figures[f"circuit_bw_{level}_mhz"] = circuit / 1e6
        figures[f"model_bw_{level}_mhz"] = model / 1e6
        figures[f"bw_error_{level}_pct"] = 100 * (model / circuit - 1)
        errors.append(figures[f"bw_error_{level}_pct"])
    figures["bw_error_pct"] = max(errors, key=abs)
    figures["circuit_bw_mhz"] = min(figures[f"circuit_bw_{level}_mhz"] for level in LEVELS if level)
    figures["model_bw_mhz"] = min(figures[f"model_bw_{level}_mhz"] for level in LEVELS if level)

    # quality factor of each fitted section, t2/t1, the largest over the fitted levels
    suffix = "8" if gain < 16 else "24"
    for block in (f"vi{suffix}", "buffer"):
        name = "vi_q" if block.startswith("vi") else "buffer_q"
        figures[name] = max(parameters[f"t2_{block}_{level}"] / parameters[f"t1_{block}_{level}"] for level in FITTED_LEVELS)

    # gain error by the gain bench's two-point fit
    _, (sense, out, *_) = read_wrdata(folder / "transfer_up.dat", 9)
    _, (model_sense, model_out) = read_wrdata(folder / "model_transfer.dat", 2)
    figures["circuit_gain_error_pct"] = two_point_gain(sense, out, gain)
    figures["model_gain_error_pct"] = two_point_gain(model_sense, model_out, gain)
    figures["gain_error_difference_pct"] = figures["model_gain_error_pct"] - figures["circuit_gain_error_pct"]
    figures["circuit_out_zero_v"] = float(np.interp(0.0, sense, out))
    figures["model_out_zero_v"] = float(np.interp(0.0, model_sense, model_out))
    figures["out_zero_difference_mv"] = 1e3 * (figures["model_out_zero_v"] - figures["circuit_out_zero_v"])

    # supply rejection at 2 MHz, half of full scale
    freq, (vin, _, out) = read_wrdata(folder / "psrr_50.dat", 3, complex_values=True)
    model_freq, (model_vin, _, model_out) = read_wrdata(folder / "model_psrr_50.dat", 3, complex_values=True)
    figures["circuit_psrr_db"] = rejection_db(freq, out / vin, gain, RIPPLE_HZ)
    figures["model_psrr_db"] = rejection_db(model_freq, model_out / model_vin, gain, RIPPLE_HZ)
    figures["psrr_error_db"] = figures["model_psrr_db"] - figures["circuit_psrr_db"]
    return figures


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    gain = float(environment("SIGNOFF_NOMINAL_GAIN"))
    vdd = float(environment("SIGNOFF_VDD"))
    stage(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), gain)
    compile_model(folder)

    # block runs of the transistors
    for deck in ("circuit_dc.sp", "circuit_ac.sp", "buffer_ac.sp", "circuit_psrr.sp"):
        simulate(folder, deck)

    # fit, then run the model in the same benches
    parameters, responses = fit_circuit(folder, gain, vdd)
    write_card(folder, parameters)
    simulate(folder, "model.sp")

    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for name, value in compare(folder, gain, parameters, responses).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
