"""Tests of the model parameter fit"""

import math

import numpy as np
import pytest

from benches import model as bench
from benches.measure import MeasureError
from pucsen import model_fit as fit

FREQ = np.logspace(5, 9.3, 173)


def test_second_order_with_complex_poles_and_zero():
    print("fitting 60 MHz, q 0.8, with a left-half-plane zero")
    w0 = 2 * math.pi * 60e6
    t1, t2, tz = 1 / (w0 * 0.8), 1 / w0, 0.7e-9
    response = 3.5 * fit.second_order(FREQ, t1, t2, tz)
    gain, first, second, zero = fit.fit_second_order(FREQ, response, 300e6)
    assert gain == pytest.approx(3.5, rel=1e-6)
    assert first == pytest.approx(t1, rel=1e-3)
    assert second == pytest.approx(t2, rel=1e-3)
    assert zero == pytest.approx(tz, rel=1e-3)


def test_second_order_with_real_poles_and_right_half_plane_zero():
    print("fitting poles at 30 and 400 MHz with a zero of -0.9 ns")
    p1, p2 = 2 * math.pi * 30e6, 2 * math.pi * 400e6
    response = 1.0 / ((1 + 2j * math.pi * FREQ / p1) * (1 + 2j * math.pi * FREQ / p2)) * (1 - 0.9e-9 * 2j * math.pi * FREQ)
    _, first, second, zero = fit.fit_second_order(FREQ, response, 1e9)
    assert first == pytest.approx(1 / p1 + 1 / p2, rel=1e-3)
    assert second == pytest.approx(math.sqrt(1 / (p1 * p2)), rel=1e-3)
    assert zero == pytest.approx(-0.9e-9, rel=1e-3)


def test_second_order_weight_must_match():
    print("a weight of the wrong length fails")
    with pytest.raises(fit.FitError):
        fit.fit_second_order(FREQ, fit.second_order(FREQ, 3e-9, 1e-9, 0), 1e9, weight=np.ones(5))


def test_second_order_rejects_too_few_or_bad_points():
    print("a band of two points and a nan fail")
    response = fit.second_order(FREQ, 3e-9, 1e-9, 0)
    with pytest.raises(fit.FitError):
        fit.fit_second_order(FREQ, response, 1.1e5)
    broken = response.copy()
    broken[10] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_second_order(FREQ, broken, 1e9)


def test_load_node():
    print("fitting 9.6 kohm and 80 fF")
    impedance = 9.6e3 * fit.load_node(FREQ, 9.6e3, 80e-15)
    resistance, capacitance = fit.fit_load_node(FREQ, impedance, 5e6)
    assert resistance == pytest.approx(9.6e3, rel=1e-6)
    assert capacitance == pytest.approx(80e-15, rel=1e-6)


def test_transfer_gain_curve_and_offset():
    print("fitting a gain of 7.9 with a bow and 1 mV of offset")
    sense = np.linspace(0, 0.13, 60)
    out = 0.30 + 7.9 * (sense + 0.02 * sense ** 2 + 1e-3)
    gain, curve, offset = fit.fit_transfer(sense, out, 8)
    assert gain == pytest.approx(7.9, rel=1e-9)
    assert curve == pytest.approx(0.02, rel=1e-6)
    assert offset == pytest.approx(1e-3, rel=1e-6)


def test_transfer_fails_on_falling_output():
    print("a falling output fails")
    sense = np.linspace(0, 0.13, 60)
    with pytest.raises(fit.FitError):
        fit.fit_transfer(sense, 1.0 - 8 * sense, 8)


def test_two_point_gain_needs_the_span():
    print("a sweep that stops at half of full scale fails")
    sense = np.linspace(0, 0.06, 61)
    with pytest.raises(fit.FitError):
        fit.two_point_gain(sense, 0.3 + 8 * sense, 8)


def test_two_point_gain():
    print("1% low and 2% high")
    sense = np.linspace(0, 0.13, 131)
    assert fit.two_point_gain(sense, 0.3 + 7.92 * sense, 8) == pytest.approx(-1.0, abs=1e-9)
    assert fit.two_point_gain(sense, 0.3 + 24.48 * sense, 24) == pytest.approx(2.0, abs=1e-9)


def test_supply_path():
    print("fitting a supply path through a known chain")
    chain = fit.second_order(FREQ, 5e-9, 1.5e-9, -0.5e-9)
    values = (8e-4, 4e-10, -3e-17, -5e-25, 7e5)
    ripple = 8 * chain * fit.supply_path(FREQ, *values)
    fitted = fit.fit_supply(FREQ, ripple, 8, chain, 100e6)
    for got, wanted in zip(fitted, values):
        assert got == pytest.approx(wanted, rel=1e-3)


def test_bandwidth_and_rejection():
    print("a 20 MHz pole and 40 dB at 2 MHz")
    assert fit.bandwidth_hz(FREQ, fit.load_node(FREQ, 1.0, 1 / (2 * math.pi * 20e6))) == pytest.approx(20e6, rel=2e-3)
    flat = np.full(len(FREQ), 0.08 + 0j)
    assert fit.rejection_db(FREQ, flat, 8, 2e6) == pytest.approx(40.0, abs=1e-9)
    assert fit.rejection_db(FREQ, flat, 24, 2e6) == pytest.approx(40.0 + 20 * math.log10(3), abs=1e-9)


def test_bench_fails_on_missing_run_file(tmp_path):
    print("a run folder without its transfer fails")
    with pytest.raises(MeasureError):
        bench.fit_circuit(tmp_path, 8, 3.3)


def test_bench_fails_on_garbled_run_file(tmp_path):
    print("a garbled transfer fails")
    (tmp_path / "transfer_up.dat").write_text("1 2 3\nsimulation interrupted\n")
    with pytest.raises(MeasureError):
        bench.fit_circuit(tmp_path, 8, 3.3)


def test_supply_path_without_a_pole():
    print("a flat path with a rising part and no pole fits without failing")
    chain = fit.second_order(FREQ, 5e-9, 1.5e-9, 0)
    ripple = 8 * chain * (1e-3 + 2e-10 * fit.rolled(FREQ))
    fitted = fit.fit_supply(FREQ, ripple, 8, chain, 100e6)
    band = FREQ <= 100e6
    path = fit.supply_path(FREQ[band], *fitted)
    wanted = 1e-3 + 2e-10 * fit.rolled(FREQ[band])
    assert np.max(np.abs(path / wanted - 1)) < 0.01
    assert fitted[4] > 0


def test_level_curve_passes_the_fits_and_stays_smooth():
    print("the level curve passes the four fits, is monotone between them and has no kink")
    knots = (6.0e-9, 5.5e-9, 4.7e-9, 4.4e-9)
    for level, value in zip((0.0, 0.1, 0.5, 0.9), knots):
        assert bench.between(*knots, level) == pytest.approx(value, rel=1e-12)
    levels = np.linspace(0, 0.9, 901)
    values = np.array([bench.between(*knots, level) for level in levels])
    assert np.all(np.diff(values) <= 0)
    step = 1e-6
    for knot in (0.1, 0.5):
        left = (bench.between(*knots, knot) - bench.between(*knots, knot - step)) / step
        right = (bench.between(*knots, knot + step) - bench.between(*knots, knot)) / step
        assert left == pytest.approx(right, rel=1e-3)
    slope = (bench.between(*knots, 0.9) - bench.between(*knots, 0.9 - step)) / step
    assert bench.between(*knots, 1.0) == pytest.approx(4.4e-9 + 0.1 * slope, rel=1e-5)


def test_level_curve_stays_between_its_fits_at_a_turn():
    print("a fit that turns back holds a flat slope there, without overshoot")
    knots = (1.0, 2.0, 1.0, 3.0)
    step = 1e-6
    assert (bench.between(*knots, 0.1 + step) - bench.between(*knots, 0.1)) / step == pytest.approx(0, abs=1e-4)
    values = [bench.between(*knots, level) for level in np.linspace(0.1, 0.5, 401)]
    assert max(values) == pytest.approx(2.0, abs=1e-12)
    assert min(values) == pytest.approx(1.0, abs=1e-12)


def test_supply_derivative_rolls_off():
    print("the supply path's derivative is s at low frequency and 3 dB down at the roll-off")
    low = fit.rolled(np.array([1e6]))[0]
    assert low.imag == pytest.approx(2 * math.pi * 1e6, rel=1e-4)
    corner = fit.rolled(np.array([fit.SUPPLY_ROLL_OFF_HZ]))[0]
    assert abs(corner) == pytest.approx(2 * math.pi * fit.SUPPLY_ROLL_OFF_HZ / math.sqrt(2), rel=1e-9)
    assert abs(fit.rolled(np.array([100 * fit.SUPPLY_ROLL_OFF_HZ]))[0]) < 1.01 * 2 * math.pi * fit.SUPPLY_ROLL_OFF_HZ
