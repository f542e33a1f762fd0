"""Poles and zeros fitted to a simulated frequency response"""

import math

import numpy as np


class FitError(Exception):
    pass


def fit_rational(freq, response, poles, zeros, iterations=8):
    # Sanathanan-Koerner iterations on H = N(s) / D(s) with D(0) = 1, in s scaled to the band
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(freq) < 2 * (poles + zeros + 1):
        raise FitError(f"{len(freq)} points are too few for {poles} poles and {zeros} zeros")
    scale = 2 * math.pi * math.sqrt(freq[0] * freq[-1])
    s = 2j * math.pi * freq / scale
    weight = np.ones(len(s))
    for _ in range(iterations):
        columns = [s ** k for k in range(zeros + 1)] + [-response * s ** k for k in range(1, poles + 1)]
        matrix = np.column_stack(columns) * weight[:, None]
        target = response * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        rhs = np.concatenate([target.real, target.imag])
        solution, *_ = np.linalg.lstsq(stacked, rhs, rcond=None)
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = 1.0 / np.abs(np.polyval(denominator[::-1], s))
    pole_roots = np.roots(denominator[::-1]) * scale
    zero_roots = np.roots(numerator[::-1]) * scale if zeros else np.array([])
    fitted = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
    error = float(np.max(np.abs(fitted - response) / np.abs(response)))
    return pole_roots, zero_roots, error


def leading_poles(freq, response, count=2, poles=3, zeros=2, doublet=0.2):
    # a pole within 20% of a zero is a doublet and does not shape the response
    pole_roots, zero_roots, error = fit_rational(freq, response, poles, zeros)
    if np.any(pole_roots.real > 0):
        raise FitError("fit gave a right-half-plane pole")
    kept = []
    for root in sorted(pole_roots, key=abs):
        if any(abs(root - zero) < doublet * abs(root) for zero in zero_roots):
            continue
        kept.append(abs(root) / (2 * math.pi))
    if len(kept) < count:
        raise FitError(f"fit left {len(kept)} poles outside doublets, {count} needed")
    return kept[:count], error
