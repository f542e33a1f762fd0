"""Parameters of the pucsen Verilog-A model from block runs"""

import math

import numpy as np

SWING_V = 0.96
PEDESTAL_V = 0.30
SUPPLY_ROLL_OFF_HZ = 1e9


class FitError(Exception):
    pass


def _checked(freq, response):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape or len(freq) < 8:
        raise FitError("a response needs at least eight frequencies, one value each")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise FitError("frequencies must be positive and rising")
    if not np.all(np.isfinite(response)):
        raise FitError("a response value is not finite")
    return freq, response


# Second-order sections

def _levenberg_marquardt(residual, point, iterations=300):
    cost = np.sum(residual(point) ** 2)
    damping = 1e-3
    for _ in range(iterations):
        base = residual(point)
        jacobian = np.stack([(residual(point + step) - base) / 1e-7 for step in np.eye(len(point)) * 1e-7], axis=1)
        normal = jacobian.T @ jacobian
        change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ base)
        trial = point + change
        trial_cost = np.sum(residual(trial) ** 2)
        if trial_cost < cost:
            point, cost, damping = trial, trial_cost, damping / 3
            if np.max(np.abs(change)) < 1e-10:
                break
        else:
            damping *= 4
            if damping > 1e10:
                break
    return point


def _initial_second_order(s, h):
    # Sanathanan-Koerner passes on the linearised form 1 + tz s - t1 s H - t2^2 s^2 H = H
    weight = np.ones(len(s))
    for _ in range(20):
        columns = np.stack([s, -s * h, -s * s * h], axis=1) / weight[:, None]
        target = (h - 1) / weight
        matrix = np.concatenate([columns.real, columns.imag])
        vector = np.concatenate([target.real, target.imag])
        scale = np.abs(matrix).max(axis=0)
        zero, first, second = np.linalg.lstsq(matrix / scale, vector, rcond=None)[0] / scale
        new_weight = np.abs(1 + first * s + second * s * s)
        if np.allclose(new_weight, weight, rtol=1e-9):
            break
        weight = new_weight
    return float(first), float(second), float(zero)


def fit_second_order(freq, response, f_max, weight=None):
    """Fit H(s) = K (1 + tz s) / (1 + t1 s + t2^2 s^2) up to f_max. Returns (K, t1, t2, tz).

    K is real, the gain at low frequency. A Levenberg-Marquardt search on the log of the
    response, each frequency weighted by weight (default 1), starts from a linearised fit and
    from a single pole at the response's -3 dB frequency, and keeps the better. t1 and t2^2
    stay positive, so the poles stay in the left half plane.
    """
    freq, response = _checked(freq, response)
    weight = np.ones(len(freq)) if weight is None else np.asarray(weight, dtype=float)
    if weight.shape != freq.shape or np.any(weight < 0) or not np.all(np.isfinite(weight)):
        raise FitError("weights must be one finite, non-negative value a frequency")
    band = freq <= f_max
    if np.count_nonzero(band) < 8:
        raise FitError(f"fewer than eight frequencies below {f_max:.3g} Hz")
    reference = response[0].real
    if reference == 0:
        raise FitError("the response has no real part at the lowest frequency")
    h = response[band] / reference
    unit = 1.0 / (2 * math.pi * f_max)

    # search on log t1, log t2^2, tz in units of 1/(2 pi f_max) and the gain against the
    # lowest frequency's; the logs are held to +-60 so that a dropped pole cannot overflow
    def times(point):
        first, second = np.clip(point[:2], -60, 60)
        return math.exp(first) * unit, math.exp(second / 2) * unit, point[2] * unit

    def residual(point):
        model = point[3] * second_order(freq[band], *times(point))
        error = np.log(model / h) * weight[band]
        return np.concatenate([error.real, error.imag])

    starts = []
    first, second, zero = _initial_second_order(2j * math.pi * freq[band], h)
    if first > 0 and second > 0:
        starts.append(np.array([math.log(first / unit), math.log(second / unit ** 2), zero / unit, 1.0]))
    try:
        pole = 1.0 / (2 * math.pi * bandwidth_hz(freq, response) * unit)
    except FitError:
        pole = 1.0
    starts.append(np.array([math.log(pole), math.log(pole ** 2 / 10), 0.0, 1.0]))

    best = min((_levenberg_marquardt(residual, start) for start in starts), key=lambda point: np.sum(residual(point) ** 2))
    return (float(best[3] * reference), *times(best))


def second_order(freq, t1, t2, tz):
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    return (1 + tz * s) / (1 + t1 * s + (t2 * s) ** 2)


# Load node

def fit_load_node(freq, impedance, f_max):
    """Fit Z = R / (1 + s R C) from the admittance 1/R + s C up to f_max. Returns (R, C)."""
    freq, impedance = _checked(freq, impedance)
    band = freq <= f_max
    if np.count_nonzero(band) < 8:
        raise FitError(f"fewer than eight frequencies below {f_max:.3g} Hz")
    admittance = 1.0 / impedance[band]
    omega = 2 * math.pi * freq[band]
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.sum(admittance.imag * omega) / np.sum(omega * omega))
    if conductance <= 0 or capacitance <= 0:
        raise FitError(f"the load node fits {conductance:.3g} S and {capacitance:.3g} F")
    return 1.0 / conductance, capacitance


def load_node(freq, resistance, capacitance):
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    return 1.0 / (1 + s * resistance * capacitance)


# DC transfer

def fit_transfer(sense, out, gain, pedestal=PEDESTAL_V):
    """Fit OUT = pedestal + G (vs + curve vs^2 + offset) over 0 to 100% of full scale.

    Returns gain (V/V), curve (1/V) and offset (V).
    """
    sense, out = np.asarray(sense, dtype=float), np.asarray(out, dtype=float)
    full_scale = SWING_V / gain
    inside = (sense >= 0) & (sense <= full_scale)
    if np.count_nonzero(inside) < 5:
        raise FitError("fewer than five points between 0 and full scale")
    square, linear, constant = np.polyfit(sense[inside], out[inside], 2)
    if linear <= 0:
        raise FitError(f"OUT falls with the sense voltage ({linear:.3g} V/V)")
    return float(linear), float(square / linear), float((constant - pedestal) / linear)


def two_point_gain(sense, out, gain):
    """Gain error in % from the straight line through 10% and 90% of full scale"""
    full_scale = SWING_V / gain
    if np.min(sense) > 0.1 * full_scale or np.max(sense) < 0.9 * full_scale:
        raise FitError(f"the sweep does not span 10% to 90% of {full_scale:g} V")
    order = np.argsort(sense)
    low, high = np.interp([0.1 * full_scale, 0.9 * full_scale], np.asarray(sense)[order], np.asarray(out)[order])
    return 100.0 * ((high - low) / (0.8 * full_scale) / gain - 1.0)


# Supply rejection

def rolled(freq, roll_off_hz=SUPPLY_ROLL_OFF_HZ):
    # the supply path's derivative s / (1 + s / (2 pi f_roll))
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    return s / (1 + s / (2 * math.pi * roll_off_hz))


def fit_supply(freq, ripple_gain, gain, dynamics, f_max, roll_off_hz=SUPPLY_ROLL_OFF_HZ, scale_hz=1e7):
    """Fit OUT/VIN = G D(s) (p0 + p1 r + p2 r^2 + p3 r^3) / (1 + s/wp) up to f_max, where
    r = s / (1 + s/w_roll) rolls each derivative off above the fit.

    D(s) is the model's own chain from the sense input to OUT, so the ripple is referred to the
    sense input. Returns (p0, p1, p2, p3, fp) in V/V, s, s^2, s^3 and Hz.
    """
    freq, ripple_gain = _checked(freq, ripple_gain)
    band = freq <= f_max
    if np.count_nonzero(band) < 8:
        raise FitError(f"fewer than eight frequencies below {f_max:.3g} Hz")
    referred = ripple_gain[band] / (gain * np.asarray(dynamics)[band])
    if np.any(referred == 0):
        raise FitError("the ripple at OUT is zero at some frequency")
    x = 1j * freq[band] / scale_hz
    derivative = rolled(freq[band], roll_off_hz) / (2 * math.pi * scale_hz)

    # start: linearised fit of N(r) - a x H = H with every point weighted by its own size
    columns = np.stack([derivative ** 0, derivative, derivative ** 2, derivative ** 3, -x * referred],
                       axis=1) / np.abs(referred)[:, None]
    target = referred / np.abs(referred)
    matrix = np.concatenate([columns.real, columns.imag])
    vector = np.concatenate([target.real, target.imag])
    start = np.linalg.lstsq(matrix, vector, rcond=None)[0]

    # search with the pole as log(f_scale/fp), which keeps it in the left half plane
    def residual(point):
        numerator = point[0] + point[1] * derivative + point[2] * derivative ** 2 + point[3] * derivative ** 3
        error = np.log(numerator / (1 + math.exp(min(max(point[4], -60), 60)) * x) / referred)
        return np.concatenate([error.real, error.imag])

    # Start from a pole a decade below the scale as well, because a roll-off inside the fit
    # can lead the search from the other starts to a dropped pole.
    poles = {start[4], 1.0, 10.0} if start[4] > 0 else {1.0, 10.0}
    starts = [np.array([*start[:4], math.log(pole)]) for pole in poles]
    point = min((_levenberg_marquardt(residual, begin) for begin in starts), key=lambda end: np.sum(residual(end) ** 2))
    omega = 2 * math.pi * scale_hz
    p0, p1, p2, p3 = (point[k] / omega ** k for k in range(4))
    return float(p0), float(p1), float(p2), float(p3), float(scale_hz / math.exp(min(max(point[4], -60), 60)))


def supply_path(freq, p0, p1, p2, p3, fp, roll_off_hz=SUPPLY_ROLL_OFF_HZ):
    r = rolled(freq, roll_off_hz)
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    return (p0 + p1 * r + p2 * r ** 2 + p3 * r ** 3) / (1 + s / (2 * math.pi * fp))


# Frequency response figures

def bandwidth_hz(freq, response):
    magnitude = np.abs(np.asarray(response))
    limit = magnitude[0] / math.sqrt(2.0)
    below = np.nonzero(magnitude < limit)[0]
    if len(below) == 0 or below[0] == 0:
        raise FitError("the response does not fall through -3 dB inside the sweep")
    index = below[0]
    f0, f1 = math.log10(freq[index - 1]), math.log10(freq[index])
    m0, m1 = (20 * math.log10(magnitude[i]) for i in (index - 1, index))
    return 10 ** (f0 + (20 * math.log10(limit) - m0) * (f1 - f0) / (m1 - m0))


def rejection_db(freq, ripple_gain, gain, at_hz):
    magnitude = np.interp(math.log10(at_hz), np.log10(freq), np.abs(ripple_gain))
    if magnitude <= 0:
        raise FitError("no ripple reaches OUT")
    return 20 * math.log10(gain / magnitude)
