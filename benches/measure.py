#!/usr/bin/env python3
"""Bench measurements of pucsen"""

import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

PEDESTAL_V = 0.30
SWING_V = 0.96


integrate = getattr(np, "trapezoid", None) or np.trapz


class MeasureError(Exception):
    pass


def full_scale_v(gain):
    if gain not in (8.0, 24.0):
        raise MeasureError(f"nominal gain {gain} is neither 8 nor 24")
    return SWING_V / gain


def read_columns(path, columns):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasureError(f"{path.name}:{number}: not a row of numbers: {line[:60]!r}")
        if len(values) != columns:
            raise MeasureError(f"{path.name}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path.name}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: a value is not finite")
    return data


def read_wrdata(path, vectors, complex_values=False):
    # wrdata writes the scale before every vector, and real and imaginary parts for complex ones
    width = 3 if complex_values else 2
    data = read_columns(path, width * vectors)
    scale = data[:, 0]
    result = []
    for index in range(vectors):
        base = index * width
        if not np.allclose(data[:, base], scale):
            raise MeasureError(f"{pathlib.Path(path).name}: scale columns disagree")
        if complex_values:
            result.append(data[:, base + 1] + 1j * data[:, base + 2])
        else:
            result.append(data[:, base + 1])
    return scale, result


# Gain and offset

def two_point_fit(vs, out, gain):
    full_scale = full_scale_v(gain)
    order = np.argsort(vs)
    vs, out = np.asarray(vs)[order], np.asarray(out)[order]
    low, high = 0.1 * full_scale, 0.9 * full_scale
    if vs[0] > 0.002 * full_scale or vs[-1] < full_scale:
        raise MeasureError(f"sense sweep {vs[0]:.4g} to {vs[-1]:.4g} V does not span 0 to {full_scale:g} V")
    if np.any(np.diff(vs) <= 0):
        raise MeasureError("sense voltage does not rise through the sweep")
    out_low, out_high = np.interp([low, high], vs, out)
    slope = (out_high - out_low) / (high - low)
    intercept = out_low - slope * low
    return {
        "gain_error_pct": 100.0 * (slope / gain - 1.0),
        "offset_mv": 1e3 * (intercept - PEDESTAL_V) / gain,
        "out_zero_v": float(np.interp(0.0, vs, out)),
        "out_full_v": float(np.interp(full_scale, vs, out)),
    }


# Frequency response

def bandwidth_hz(freq, response):
    magnitude = np.abs(np.asarray(response))
    reference = magnitude[0]
    if reference <= 0:
        raise MeasureError("response is zero at the lowest frequency")
    limit = reference / math.sqrt(2.0)
    below = np.nonzero(magnitude < limit)[0]
    if len(below) == 0:
        raise MeasureError(f"response stays within 3 dB up to {freq[-1]:.3g} Hz")
    index = below[0]
    if index == 0:
        raise MeasureError("response starts below its own reference")
    # interpolate on log frequency and dB
    f0, f1 = math.log10(freq[index - 1]), math.log10(freq[index])
    m0, m1 = 20 * math.log10(magnitude[index - 1]), 20 * math.log10(magnitude[index])
    target = 20 * math.log10(limit)
    return 10 ** (f0 + (target - m0) * (f1 - f0) / (m1 - m0))


def middlebrook(v_driver, v_load, i_driver):
    # voltage run: v_load = v_driver + injected; current run: 1 A into the load side,
    # i_driver of it flowing on into the driver side
    v_driver, v_load, i_driver = (np.asarray(x) for x in (v_driver, v_load, i_driver))
    tv = -v_driver / v_load
    ti = i_driver / (1.0 - i_driver)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin_deg(freq, loop_gain):
    loop_gain = np.asarray(loop_gain)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1.0:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} is below 1 at the lowest frequency")
    crossings = np.nonzero((magnitude[:-1] > 1.0) & (magnitude[1:] <= 1.0))[0]
    if len(crossings) == 0:
        raise MeasureError(f"loop gain does not cross 1 below {freq[-1]:.3g} Hz")
    phase = np.unwrap(np.angle(loop_gain))
    # the loop gain of a negative feedback loop starts near 0 degrees in this convention
    if abs(phase[0]) > math.pi / 2:
        raise MeasureError(f"loop gain starts at {math.degrees(phase[0]):.0f} degrees, positive feedback")
    margins, frequencies = [], []
    for index in crossings:
        l0, l1 = math.log10(magnitude[index]), math.log10(magnitude[index + 1])
        share = l0 / (l0 - l1)
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append(180.0 + math.degrees(crossing_phase))
        # the crossover on log frequency, between the two points around it
        f0, f1 = math.log10(freq[index]), math.log10(freq[index + 1])
        frequencies.append(10 ** (f0 + share * (f1 - f0)))
    return min(margins), frequencies[0]


# Time response

def settle_time(t, y, t_step, tolerance=0.01, final_window=10e-9):
    t, y = np.asarray(t), np.asarray(y)
    if t[-1] - final_window <= t_step:
        raise MeasureError("transient ends before the final value can be taken")
    final = float(np.mean(y[t >= t[-1] - final_window]))
    band = tolerance * abs(final)
    outside = np.nonzero((t >= t_step) & (np.abs(y - final) > band))[0]
    if len(outside) == 0:
        raise MeasureError("output never leaves its settling band, so the step did not reach it")
    last = outside[-1]
    if last + 1 >= len(t):
        raise MeasureError("output is still outside its band at the end")
    if t[last + 1] > t[-1] - final_window:
        raise MeasureError("output settles only inside the window that sets its final value")
    # interpolate the band crossing after the last point outside
    edge = final + math.copysign(band, y[last] - final)
    share = (y[last] - edge) / (y[last] - y[last + 1])
    return t[last] + share * (t[last + 1] - t[last]) - t_step


def crossing_time(t, y, level, rising=True):
    t, y = np.asarray(t), np.asarray(y)
    if rising:
        index = np.nonzero((y[:-1] < level) & (y[1:] >= level))[0]
    else:
        index = np.nonzero((y[:-1] > level) & (y[1:] <= level))[0]
    if len(index) == 0:
        raise MeasureError(f"signal never crosses {level:.4g}")
    i = index[0]
    return t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


def rise_time(t, y, t_start):
    t, y = np.asarray(t), np.asarray(y)
    before = y[t <= t_start]
    if len(before) == 0:
        raise MeasureError("no samples before the step")
    initial, final = before[-1], y[-1]
    swing = final - initial
    if abs(swing) <= 0:
        raise MeasureError("signal does not move")
    rising = swing > 0
    after = t >= t_start
    t10 = crossing_time(t[after], y[after], initial + 0.1 * swing, rising)
    t90 = crossing_time(t[after], y[after], initial + 0.9 * swing, rising)
    return t90 - t10


def step_start(t, load):
    # the step starts where the load current first passes 1% of its final value
    load = np.asarray(load)
    final = load[-1]
    if final == 0:
        raise MeasureError("load current ends at zero")
    index = np.nonzero(np.abs(load) > 0.01 * abs(final))[0]
    if len(index) == 0 or index[0] == 0:
        raise MeasureError("load current does not step up from zero")
    return float(t[index[0]])


def tracking_error_pct(t, vs, out, gain, windows, pedestal):
    t, vs, out = np.asarray(t), np.asarray(vs), np.asarray(out)
    worst = 0.0
    for start, stop in windows:
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 3:
            raise MeasureError(f"window {start:.3g} to {stop:.3g} s holds fewer than three samples")
        error = np.abs(out[inside] - (pedestal + gain * vs[inside]))
        worst = max(worst, float(error.max()))
    return 100.0 * worst / SWING_V


def ramp_lag_s(t, vs, out, gain, windows, pedestals):
    """Mean error over each on-time window divided by the ideal output's slope there."""
    t, vs, out = np.asarray(t), np.asarray(vs), np.asarray(out)
    lags = []
    for (start, stop), pedestal in zip(windows, pedestals):
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 3:
            raise MeasureError(f"window {start:.3g} to {stop:.3g} s holds fewer than three samples")
        ideal = pedestal + gain * vs[inside]
        slope = np.polyfit(t[inside], ideal, 1)[0]
        if slope <= 0:
            raise MeasureError(f"the ideal output does not rise from {start:.3g} to {stop:.3g} s, so it has no lag")
        lags.append(float(np.mean(ideal - out[inside])) / slope)
    return max(lags)


# Start-up

WAKE_BAND = 0.01
WAKE_WINDOW_S = 0.5e-6


def wake_up_time(t, vin, out, band=WAKE_BAND * SWING_V, final_window=WAKE_WINDOW_S):
    """Time from VIN's 90% crossing to OUT's last entry into its band around the level it rests at.

    Returns the time, the crossing and the resting level.

    The resting level is OUT's mean over the last window; OUT must not move by more than a tenth
    of the band from the window before it, or the run ended before OUT came to rest.
    """
    t, vin, out = np.asarray(t), np.asarray(vin), np.asarray(out)
    if t[-1] - 2 * final_window <= t[0]:
        raise MeasureError("run is shorter than two final windows")
    tail = t >= t[-1] - final_window
    before = (t >= t[-1] - 2 * final_window) & ~tail
    if np.count_nonzero(tail) < 3 or np.count_nonzero(before) < 3:
        raise MeasureError("final windows hold fewer than three samples")
    level = float(np.mean(vin[tail]))
    if level <= 0:
        raise MeasureError("VIN does not rise")
    t90 = crossing_time(t, vin, 0.9 * level)
    resting = float(np.mean(out[tail]))
    drift = abs(float(np.mean(out[before])) - resting)
    if drift > 0.1 * band:
        raise MeasureError(f"OUT still moves by {1e3 * drift:.3g} mV over the last windows, so it is not at rest")
    outside = np.nonzero((t >= t90) & (np.abs(out - resting) > band))[0]
    if len(outside) == 0:
        raise MeasureError("OUT is inside its band from VIN's 90% point on, so the run did not start it from rest")
    last = outside[-1]
    if last + 1 >= len(t) or tail[last]:
        raise MeasureError("OUT is outside its band inside the window that sets its resting level")
    edge = resting + math.copysign(band, out[last] - resting)
    share = (out[last] - edge) / (out[last] - out[last + 1])
    return float(t[last] + share * (t[last + 1] - t[last]) - t90), t90, resting


# Bench post-processing

def nominal_gain():
    text = os.environ.get("SIGNOFF_NOMINAL_GAIN")
    if text is None:
        raise MeasureError("SIGNOFF_NOMINAL_GAIN is not set")
    return float(text)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def post_gain(folder):
    _, (vs, out, pin) = read_wrdata(folder / "gain_sweep.dat", 3)
    for name, value in two_point_fit(vs, out, nominal_gain()).items():
        report(name, value)
    report("ibias_pin_v", float(pin.min()))
    _, (ron,) = read_wrdata(folder / "sense_ron.dat", 1)
    report("sense_ron_ohm", float(ron[-1]))
    _, (vin, pedestal) = read_wrdata(folder / "gain_vin.dat", 2)
    slope = float(np.polyfit(vin, pedestal, 1)[0])
    report("pedestal_slope_mv_per_v", 1e3 * slope)
    report("offset_slope_mv_per_v", 1e3 * slope / nominal_gain())


DELAY_HZ = 1e6


def group_delay_s(freq, response, at_hz=DELAY_HZ):
    """-d(phase)/d(omega) at one frequency, from the two sweep points around it."""
    freq, response = np.asarray(freq), np.asarray(response)
    index = int(np.searchsorted(freq, at_hz))
    if index == 0 or index >= len(freq):
        raise MeasureError(f"{at_hz:.3g} Hz is not inside the sweep")
    phase = np.unwrap(np.angle(response[index - 1:index + 1]))
    return float(-(phase[1] - phase[0]) / (2 * math.pi * (freq[index] - freq[index - 1])))


def post_ac(folder):
    # bw_mhz keeps to 10, 50 and 90% of full scale, and 0% gets a figure of its own
    widths, delays = {}, {}
    for level in (0, 10, 50, 90):
        freq, (vs, out) = read_wrdata(folder / f"ac_{level}.dat", 2, complex_values=True)
        widths[level] = bandwidth_hz(freq, out / vs)
        delays[level] = group_delay_s(freq, out / vs)
        report(f"bw_{level}_mhz", widths[level] / 1e6)
        report(f"delay_{level}_ns", delays[level] * 1e9)
    report("bw_mhz", min(widths[level] for level in (10, 50, 90)) / 1e6)
    report("delay_ns", max(delays.values()) * 1e9)


def step_edges(t, load):
    # the load steps up where it first passes 1% of its peak and down where it last leaves 99%
    t, load = np.asarray(t), np.asarray(load)
    peak = float(np.max(np.abs(load)))
    if peak == 0:
        raise MeasureError("load current stays at zero")
    above = np.nonzero(np.abs(load) > 0.01 * peak)[0]
    high = np.nonzero(np.abs(load) >= 0.99 * peak)[0]
    if above[0] == 0:
        raise MeasureError("load current does not step up from zero")
    if high[-1] + 1 >= len(t) or abs(load[-1]) > 0.01 * peak:
        raise MeasureError("load current does not step back down to zero")
    return float(t[above[0]]), float(t[high[-1] + 1])


def settle_both_ways(t, out, rise, fall):
    # the rising step settles before the falling one starts, each to its own final value
    t, out = np.asarray(t), np.asarray(out)
    up = t < fall
    down = t >= fall
    return settle_time(t[up], out[up], rise), settle_time(t[down], out[down], fall)


def post_settle(folder):
    t, (vs, out, load) = read_wrdata(folder / "settle.dat", 3)
    rise, fall = step_edges(t, load)
    settle_rise, settle_fall = settle_both_ways(t, out, rise, fall)
    report("settle_rise_ns", settle_rise * 1e9)
    report("settle_fall_ns", settle_fall * 1e9)
    report("settle_ns", max(settle_rise, settle_fall) * 1e9)
    up = t < fall
    report("sense_rise_ns", rise_time(t[up], vs[up], rise) * 1e9)


def post_loop(folder, levels):
    # least margin and least crossover over the levels
    margins, crossovers = [], []
    for level in levels:
        freq, (v_driver, v_load) = read_wrdata(folder / f"loop_{level}_v.dat", 2, complex_values=True)
        freq_i, (i_driver,) = read_wrdata(folder / f"loop_{level}_i.dat", 1, complex_values=True)
        if len(freq) != len(freq_i) or not np.allclose(freq, freq_i):
            raise MeasureError(f"loop runs at level {level} have different frequencies")
        margin, crossover = phase_margin_deg(freq, middlebrook(v_driver, v_load, i_driver))
        report(f"pm_{level}_deg", margin)
        report(f"crossover_{level}_mhz", crossover / 1e6)
        margins.append(margin)
        crossovers.append(crossover)
    report("pm_deg", min(margins))
    report("crossover_mhz", min(crossovers) / 1e6)


RIPPLE_HZ = 2e6


def at_frequency(freq, values, target):
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz misses {target:.3g} Hz")
    return np.interp(math.log10(target), np.log10(freq), values)


def post_psrr(folder):
    # worst of every level: least rejection, most sense and pin ripple
    gain = nominal_gain()
    rejections, senses, pins = [], [], []
    for level in (10, 50, 90):
        freq, (vin, vs, out, pin) = read_wrdata(folder / f"psrr_{level}.dat", 4, complex_values=True)
        rejection = float(at_frequency(freq, 20 * np.log10(gain * np.abs(vin) / np.abs(out)),
                                       RIPPLE_HZ))
        report(f"psrr_{level}_db", rejection)
        rejections.append(rejection)
        senses.append(float(at_frequency(freq, 20 * np.log10(np.abs(vs) / np.abs(vin)), RIPPLE_HZ)))
        pins.append(float(at_frequency(freq, 20 * np.log10(np.abs(pin) / np.abs(vin)), RIPPLE_HZ)))
    report("psrr_db", min(rejections))
    report("sense_ripple_db", max(senses))
    report("pin_ripple_db", max(pins))
    report("pin_rejection_db", -max(pins))


def post_supply(folder):
    t, (current, out, vin, load) = read_wrdata(folder / "supply.dat", 4)
    ramp_end = crossing_time(t, vin, 0.99 * float(vin.max()))
    load_on = step_start(t, load)
    window = t >= load_on + 0.5 * (t[-1] - load_on)
    if np.count_nonzero(window) < 3:
        raise MeasureError("averaging window holds fewer than three samples")
    average = integrate(current[window], t[window]) / (t[window][-1] - t[window][0])
    report("ivin_ma", average * 1e3)
    idle = t <= load_on
    pedestal = float(np.mean(out[idle & (t >= load_on - 100e-9)]))
    report("pedestal_v", pedestal)
    # start-up: the last time before the load step that OUT is more than 5% off its pedestal
    away = np.nonzero(idle & (np.abs(out - pedestal) > 0.05 * pedestal))[0]
    if len(away) == 0:
        raise MeasureError("OUT sits at its pedestal from the start, so the ramp did not reach it")
    report("startup_us", float(t[away[-1]]) * 1e6)
    report("startup_after_ramp_us", (float(t[away[-1]]) - ramp_end) * 1e6)


# Noise

BOLTZMANN = 1.380649e-23


def printed_value(path, name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", path.read_text(), re.M)
    if not found:
        raise MeasureError(f"{path.name} prints no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasureError(f"{path.name}: {name} = {found[-1]!r} is not a number")


def rms_over(freq, density, low, high):
    """Root of the integrated square of a density (unit per root hertz) from low to high."""
    freq, density = np.asarray(freq), np.asarray(density)
    if low < freq[0] or high > freq[-1] or high <= low:
        raise MeasureError(f"{low:.3g} to {high:.3g} Hz is not inside the sweep")
    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [high]))
    values = np.interp(np.log10(points), np.log10(freq), density)
    return float(np.sqrt(integrate(values ** 2, points)))


def input_noise(freq, out_density, gain_freq, gain):
    """Output noise density referred to the sense input through the simulated gain."""
    if not np.allclose(freq, gain_freq, rtol=1e-6):
        raise MeasureError("noise and gain sweeps do not share their frequencies")
    magnitude = np.abs(gain)
    if np.any(magnitude < 1e-3):
        raise MeasureError("the gain from the sense voltage to OUT falls under 1e-3 inside the sweep")
    return np.asarray(out_density) / magnitude


def post_noise(folder):
    gain = nominal_gain()
    freq, (sense, out) = read_wrdata(folder / "noise_gain.dat", 2, complex_values=True)
    transfer = out / sense
    noise_freq, (out_density,) = read_wrdata(folder / "noise_out.dat", 1)
    referred = input_noise(noise_freq, out_density, freq, transfer)
    flat = abs(transfer[0])
    if abs(flat / gain - 1) > 0.05:
        raise MeasureError(f"the gain at {freq[0]:.3g} Hz is {flat:.3g}, not near {gain:g}")
    bandwidth = bandwidth_hz(freq, transfer)
    report("en_1mhz_nv", 1e9 * float(np.interp(6.0, np.log10(noise_freq), referred)))
    report("en_10mhz_nv", 1e9 * float(np.interp(7.0, np.log10(noise_freq), referred)))
    report("input_rms_uv", 1e6 * rms_over(noise_freq, referred, noise_freq[0], bandwidth))
    report("output_rms_mv", 1e3 * rms_over(noise_freq, out_density, noise_freq[0], noise_freq[-1]))
    report("noise_bw_mhz", bandwidth * 1e-6)

    # the check resistor's noise against 4 k T R, so silent resistors cannot pass unseen
    ohms = printed_value(folder / "run.log", "check_ohm")
    temp_c = printed_value(folder / "run.log", "check_temp_c")
    check_freq, (check,) = read_wrdata(folder / "noise_check.dat", 1)
    thermal = np.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * ohms)
    ratio = float(np.interp(4.0, np.log10(check_freq), check)) / thermal
    report("rppd_noise_ratio", ratio)
    if not 0.8 < ratio < 1.25:
        raise MeasureError(f"the rppd unit makes {ratio:.2f} times its thermal noise, so .noise leaves resistors out")


def edges(t, pg, vin, lead=0.5e-9):
    # Turn-on is where PG falls through half of VIN. The on-time ends just before PG starts
    # to rise (5% of VIN), because the sense switch opens ahead of the power switch and the
    # gate edge couples straight into SW.
    falling_level = np.asarray(pg) - 0.5 * np.asarray(vin)
    rising_level = np.asarray(pg) - 0.05 * np.asarray(vin)
    falling = np.nonzero((falling_level[:-1] > 0) & (falling_level[1:] <= 0))[0]
    rising = np.nonzero((rising_level[:-1] < 0) & (rising_level[1:] >= 0))[0]
    return [float(t[i]) for i in falling], [float(t[i]) - lead for i in rising]


def read_ascii_raw(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1].lower() for k in range(count)]
        values_at = lines.index("Values:") + 1
        numbers = [float(field) for line in lines[values_at:] for field in line.split()]
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path.name} is not an ASCII raw file")
    # each point is its index followed by one value a variable
    if len(numbers) != points * (count + 1):
        raise MeasureError(f"{path.name}: {len(numbers)} numbers for {points} points of {count}")
    table = np.array(numbers).reshape(points, count + 1)[:, 1:]
    return {name: table[:, k] for k, name in enumerate(names)}


DEVICE_TERMINALS = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "cap_cmim": 2, "rppd": 3, "rhigh": 3}


def cell_devices(path):
    devices = []
    for raw in pathlib.Path(path).read_text().splitlines():
        fields = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        plain = [f for f in fields[1:] if "=" not in f]
        model = plain[-1].lower() if plain else ""
        if model in DEVICE_TERMINALS:
            devices.append((fields[0], [n.lower() for n in plain[:DEVICE_TERMINALS[model]]]))
    if not devices:
        raise MeasureError(f"{path} holds no kit device")
    return devices


def device_stress(waveforms, devices, port_nets, prefix):
    # largest voltage between any two terminals of any device, at each time point
    worst = 0.0
    for name, nets in devices:
        traces = []
        for net in nets:
            key = port_nets.get(net, f"v({prefix}.{net})")
            if key == "0":
                traces.append(0.0)
            elif key in waveforms:
                traces.append(waveforms[key])
            else:
                raise MeasureError(f"{name}: net {net} was not saved as {key}")
        for i in range(len(traces)):
            for j in range(i + 1, len(traces)):
                worst = np.maximum(worst, np.abs(np.asarray(traces[i]) - traces[j]))
    return worst


SENSE_PORTS = {"vin": "v(vin)", "sw": "v(sw)", "pg": "v(pg)", "a": "v(xdut.xloops.a)", "gnd": "0"}


BLANKING_S = 100e-9
END_WINDOW_S = 20e-9


def on_times(t, pg, vin):
    turn_on, turn_off = edges(t, pg, vin)
    pairs = []
    for start in turn_on:
        stop = [edge for edge in turn_off if edge > start]
        if stop:
            pairs.append((start, stop[0]))
    if len(pairs) < 2:
        raise MeasureError(f"{len(pairs)} whole on-times, at least two are needed")
    return pairs


def off_time_pedestal(t, out, turn_on):
    quiet = (t >= turn_on - 25e-9) & (t <= turn_on - 5e-9)
    if np.count_nonzero(quiet) < 3:
        raise MeasureError("off-time before a turn-on holds fewer than three samples")
    return float(np.mean(out[quiet]))


def cycle_tracking(t, vs, out, pg, vin, gain, blanking=BLANKING_S):
    # Track against the off-time pedestal from the blanking to the end of each on-time, and
    # over its last 20 ns, where a peak-current comparator trips. An on-time within the
    # blanking leaves the first figure out (None) and keeps the second.
    t, vs, out = np.asarray(t), np.asarray(vs), np.asarray(out)
    pairs = on_times(t, pg, vin)
    pedestals = [off_time_pedestal(t, out, start) for start, _ in pairs]
    shortest = min(stop - start for start, stop in pairs)
    ends = [(stop - END_WINDOW_S, stop) for _, stop in pairs]
    if shortest <= END_WINDOW_S:
        raise MeasureError(f"on-time of {shortest * 1e9:.1f} ns is within its {END_WINDOW_S * 1e9:.0f} ns end window")
    result = {
        "on_time_ns": shortest * 1e9,
        "end_error_pct": max(tracking_error_pct(t, vs, out, gain, [window], pedestal)
                             for window, pedestal in zip(ends, pedestals)),
        "pedestal_v": pedestals[-1],
        "track_error_pct": None,
    }
    windows = ends
    if shortest > blanking:
        windows = [(start + blanking, stop) for start, stop in pairs]
        result["track_error_pct"] = max(tracking_error_pct(t, vs, out, gain, [window], pedestal)
                                        for window, pedestal in zip(windows, pedestals))
    inside = np.zeros(len(t), dtype=bool)
    for first, last in windows:
        inside |= (t >= first) & (t <= last)
    result["sense_peak_mv"] = 1e3 * float(vs[inside].max())
    result["lag_ns"] = 1e9 * ramp_lag_s(t, vs, out, gain, windows, pedestals)
    return result


def post_cycle(folder):
    gain = nominal_gain()
    t, (vs, out, node_a, pg, vin) = read_wrdata(folder / "cycle.dat", 5)
    tracking = cycle_tracking(t, vs, out, pg, vin, gain)
    if tracking["track_error_pct"] is None:
        raise MeasureError(f"on-time of {tracking['on_time_ns']:.1f} ns is not longer than "
                           f"the {BLANKING_S * 1e9:.0f} ns blanking")
    for name in ("track_error_pct", "end_error_pct", "on_time_ns", "pedestal_v", "sense_peak_mv", "lag_ns"):
        report(name, tracking[name])
    report("node_a_min_v", float(node_a.min()))
    waveforms = read_ascii_raw(folder / "cycle_sense.raw")
    root = pathlib.Path(__file__).resolve().parent.parent
    devices = cell_devices(root / "cells" / "pucsen_sense.spice")
    stress = device_stress(waveforms, devices, SENSE_PORTS, "xdut.xloops.xsense")
    report("sense_device_max_v", float(np.max(stress)))
    report("sense_device_over_vin_v", float(np.max(stress - waveforms["v(vin)"])))
    report("sense_device_ratio", float(np.max(stress / waveforms["v(vin)"])))


# Range change while switching

# The on-time band holds the normal ramp tracking (up to 2% of the swing at the corners, from
# 40 ns after turn-on). The off-time band is 1% of the swing, which holds the tail of the
# normal fall to the pedestal 70 ns after turn-off (up to 6.4 mV at ss_hot, x24).
RANGE_ON_BAND_V = 0.03 * SWING_V
RANGE_OFF_BAND_V = 0.01 * SWING_V


def level_edges(t, level, vin):
    # both edges of a VIN-level logic signal, where it passes half of VIN
    above = np.asarray(level) - 0.5 * np.asarray(vin)
    high = above >= 0
    index = np.nonzero(high[:-1] != high[1:])[0]
    return [float(t[i] + above[i] * (t[i + 1] - t[i]) / (above[i] - above[i + 1])) for i in index]


def band_settle(t, out, expected, t_edge, t_end, band, step=False):
    # Settle is the time from the edge to the last entry into the band before t_end. The glitch
    # is the largest excursion from the expected value. Where the expected value steps at the
    # edge (a gain change), only the part past the new value counts.
    t, error = np.asarray(t), np.asarray(out) - np.asarray(expected)
    after = np.nonzero((t >= t_edge) & (t <= t_end))[0]
    if len(after) < 3:
        raise MeasureError(f"window {t_edge:.4g} to {t_end:.4g} s holds fewer than three samples")
    past = after
    if step:
        reached = np.nonzero(np.sign(error[after]) != np.sign(error[after[0]]))[0]
        past = after[reached[0]:] if len(reached) else after[:0]
    glitch = float(np.max(np.abs(error[past]))) if len(past) else 0.0
    outside = after[np.abs(error[after]) > band]
    if len(outside) == 0:
        return 0.0, glitch
    last = outside[-1]
    if last == after[-1]:
        raise MeasureError(f"OUT is still {1e3 * abs(error[last]):.1f} mV off at the end of its window")
    first, second = abs(error[last]), abs(error[last + 1])
    share = (first - band) / (first - second)
    return float(t[last] + share * (t[last + 1] - t[last]) - t_edge), glitch


def range_change(t, vs, out, pg, vin, level, gain):
    t, vs, out, vin = (np.asarray(x) for x in (t, vs, out, vin))
    changes = level_edges(t, level, vin)
    if len(changes) != 2:
        raise MeasureError(f"RANGE changes {len(changes)} times, expected twice")
    start_high = level[0] > 0.5 * vin[0]
    if start_high != (gain > 16):
        raise MeasureError(f"RANGE starts {'high' if start_high else 'low'} in the x{gain:g} run")
    off_change, on_change = changes
    pairs = on_times(t, pg, vin)
    turn_on, turn_off = edges(t, pg, vin)
    during = [(start, stop) for start, stop in pairs if start < on_change < stop]
    before_off = [edge for edge in turn_off if edge < off_change]
    if any(start < off_change < stop for start, stop in pairs) or not before_off or not during:
        raise MeasureError("RANGE does not change once in an off-time and then in an on-time")
    delay = off_change - before_off[-1]
    next_on = [edge for edge in turn_on if edge > off_change]
    normal_on = [(start, stop) for start, stop in pairs if start > on_change]
    if not next_on or not normal_on:
        raise MeasureError("no whole cycle follows the range changes")

    # off-time: to the other range, against the pedestal at the end of that off-time
    pedestal_other = off_time_pedestal(t, out, next_on[0])
    off_settle, off_glitch = band_settle(t, out, pedestal_other, off_change,
                                         next_on[0] - 25e-9, RANGE_OFF_BAND_V)

    # on-time: back to the starting range, against the pedestal plus G times the sense voltage
    start, stop = normal_on[0]
    pedestal = off_time_pedestal(t, out, start)
    on_settle, on_glitch = band_settle(t, out, pedestal + gain * vs, on_change,
                                       during[0][1], RANGE_ON_BAND_V, step=True)

    # normal off-time and on-time in the starting range, which must sit inside both bands
    normal_track = tracking_error_pct(t, vs, out, gain, [(start + BLANKING_S, stop)], pedestal)
    quiet = (t >= during[0][1] + delay) & (t <= start - 25e-9)
    if np.count_nonzero(quiet) < 3:
        raise MeasureError("normal off-time holds fewer than three samples")
    normal_off = float(np.max(np.abs(out[quiet] - pedestal)))
    if normal_track * SWING_V / 100 > RANGE_ON_BAND_V or normal_off > RANGE_OFF_BAND_V:
        raise MeasureError(f"normal tracking {normal_track:.2f}% or off-time {1e3 * normal_off:.1f} mV "
                           "leaves its band, so the band cannot judge a range change")
    return {
        "off_glitch_mv": 1e3 * off_glitch,
        "off_settle_ns": 1e9 * off_settle,
        "on_glitch_mv": 1e3 * on_glitch,
        "on_settle_ns": 1e9 * on_settle,
        "settle_ns": 1e9 * max(off_settle, on_settle),
        "normal_track_pct": normal_track,
        "normal_off_mv": 1e3 * normal_off,
    }


def post_range(folder):
    t, (vs, out, pg, vin, level) = read_wrdata(folder / "range.dat", 5)
    result = range_change(t, vs, out, pg, vin, level, nominal_gain())
    for name in ("off_glitch_mv", "off_settle_ns", "on_glitch_mv", "on_settle_ns", "settle_ns",
                 "normal_track_pct", "normal_off_mv"):
        report(f"range_{name}", result[name])


def post_startup(folder):
    t, (vin, out) = read_wrdata(folder / "startup.dat", 2)
    wake, t90, resting = wake_up_time(t, vin, out)
    report("wake_up_us", 1e6 * wake)
    report("wake_pedestal_v", resting)
    report("wake_out_at_vin90_v", float(np.interp(t90, t, out)))
    report("wake_out_peak_v", float(out[t >= t90].max()))


BENCHES = {
    "gain": post_gain,
    "ac": post_ac,
    "settle": post_settle,
    "loop_vi": lambda folder: post_loop(folder, (0, 10, 50, 100)),
    "loop_buffer": lambda folder: post_loop(folder, (0, 50, 100)),
    "psrr": post_psrr,
    "supply": post_supply,
    "cycle": post_cycle,
    "noise": post_noise,
    "range": post_range,
    "startup": post_startup,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: no run folder (--dir or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        BENCHES[args.bench](pathlib.Path(folder))
    except MeasureError as error:
        print(f"measure: {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
