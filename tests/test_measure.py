"""Tests of the bench measurements"""

import math

import numpy as np
import pytest

from benches import measure


def write_wrdata(path, scale, vectors, complex_values=False):
    columns = []
    for vector in vectors:
        columns.append(scale)
        if complex_values:
            columns += [np.real(vector), np.imag(vector)]
        else:
            columns.append(vector)
    np.savetxt(path, np.column_stack(columns))


@pytest.mark.parametrize("gain", [8.0, 24.0])
def test_two_point_fit_known_line(gain):
    full_scale = 0.96 / gain
    vs = np.linspace(0, 1.1 * full_scale, 23)
    out = 0.30 + 1.02 * gain * (vs + 1e-3)
    result = measure.two_point_fit(vs, out, gain)
    assert result["gain_error_pct"] == pytest.approx(2.0, abs=1e-9)
    assert result["offset_mv"] == pytest.approx(1.02, rel=1e-9)
    assert result["out_full_v"] == pytest.approx(0.30 + 1.02 * (0.96 + gain * 1e-3))


def test_two_point_fit_catches_half_gain_and_order():
    vs = np.linspace(0, 0.13, 27)
    half = measure.two_point_fit(vs, 0.3 + 4.0 * vs, 8.0)
    assert half["gain_error_pct"] == pytest.approx(-50.0)
    reversed_sweep = measure.two_point_fit(vs[::-1], (0.3 + 8.0 * vs)[::-1], 8.0)
    assert reversed_sweep["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(measure.MeasureError, match="does not span"):
        measure.two_point_fit(vs[:10], 0.3 + 8.0 * vs[:10], 8.0)
    with pytest.raises(measure.MeasureError, match="neither"):
        measure.full_scale_v(10.0)


def test_bandwidth_of_single_pole():
    freq = np.logspace(5, 9, 401)
    response = 8.0 / (1 + 1j * freq / 20e6)
    assert measure.bandwidth_hz(freq, response) == pytest.approx(20e6, rel=0.01)
    with pytest.raises(measure.MeasureError, match="within 3 dB"):
        measure.bandwidth_hz(freq, 8.0 / (1 + 1j * freq / 20e9))


def loop_runs(a0, p1, p2, driver_ohms, load_ohms, freq):
    # driver: Thevenin source with gain -a(s) from the load node, Zo; load: Zl to ground
    s = 2j * math.pi * freq
    gain = -a0 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))
    zo, zl = driver_ohms, load_ohms
    # voltage run: injected 1 V, v_load = v_driver + 1, loop current i = v_load / zl
    v_load = zl / (zl + zo - gain * zl)
    v_driver = v_load - 1.0
    # current run: 1 A into the node, shared between driver and load
    v_node = 1.0 / (1.0 / zl + (1.0 - gain) / zo)
    i_driver = v_node * (1.0 - gain) / zo
    true_loop = -gain * zl / (zl + zo)
    return v_driver, v_load, i_driver, true_loop


@pytest.mark.parametrize("driver_ohms, load_ohms", [(10.0, 1e6), (1e6, 10.0), (1e3, 1e3)])
def test_middlebrook_recovers_loop_gain(driver_ohms, load_ohms):
    freq = np.logspace(3, 9, 121)
    v_driver, v_load, i_driver, true_loop = loop_runs(1e3, 1e5, 1e8, driver_ohms, load_ohms, freq)
    assert np.allclose(measure.middlebrook(v_driver, v_load, i_driver), true_loop, rtol=1e-9)


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(3, 10, 2001)
    s = 2j * math.pi * freq
    loop = 1e3 / ((1 + s / (2 * math.pi * 1e5)) * (1 + s / (2 * math.pi * 1e8)))
    margin, crossover = measure.phase_margin_deg(freq, loop)
    # crossover where |T| = 1, then 180 - atan(fc/p1) - atan(fc/p2)
    fc = crossover
    expected = 180 - math.degrees(math.atan(fc / 1e5) + math.atan(fc / 1e8))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 45 < margin < 60
    with pytest.raises(measure.MeasureError, match="positive feedback"):
        measure.phase_margin_deg(freq, -loop)
    with pytest.raises(measure.MeasureError, match="below 1"):
        measure.phase_margin_deg(freq, loop * 1e-4)


def test_settle_time_of_first_order_step():
    t = np.linspace(0, 400e-9, 8001)
    tau, t_step = 15e-9, 20e-9
    y = np.where(t < t_step, 0.3, 1.26 - 0.96 * np.exp(-(t - t_step) / tau))
    expected = tau * math.log(0.96 / (0.01 * 1.26))
    assert measure.settle_time(t, y, t_step) == pytest.approx(expected, rel=0.01)
    falling = np.where(t < t_step, 1.26, 0.3 + 0.96 * np.exp(-(t - t_step) / tau))
    assert measure.settle_time(t, falling, t_step) == pytest.approx(
        tau * math.log(0.96 / (0.01 * 0.3)), rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, np.full_like(t, 1.0), t_step)


def test_rise_time_of_ramp():
    t = np.linspace(0, 100e-9, 1001)
    y = np.clip((t - 10e-9) / 2e-9, 0, 1) * 0.12
    assert measure.rise_time(t, y, 10e-9) == pytest.approx(1.6e-9, rel=0.02)


def test_tracking_error():
    t = np.linspace(0, 1e-6, 1001)
    vs = 0.05 + 0.05 * t / 1e-6
    out = 0.31 + 8.0 * vs
    out[500] += 0.0096
    windows = [(0.1e-6, 0.4e-6), (0.45e-6, 0.9e-6)]
    assert measure.tracking_error_pct(t, vs, out, 8.0, windows, 0.31) == pytest.approx(1.0)
    assert measure.tracking_error_pct(t, vs, out, 8.0, windows[:1], 0.31) == pytest.approx(0.0)


def test_worst_level_in_both_orders(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NOMINAL_GAIN", "8")
    freq = np.logspace(5, 9, 201)
    for widths in ((20e6, 30e6, 40e6), (40e6, 30e6, 20e6)):
        for level, width in zip((10, 50, 90), widths):
            write_wrdata(tmp_path / f"ac_{level}.dat", freq,
                         [np.ones_like(freq) * 0.01, 0.08 / (1 + 1j * freq / width)], True)
        measure.post_ac(tmp_path)
        lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(lines["bw_mhz"]) == pytest.approx(20.0, rel=0.02)


def test_missing_and_garbled_inputs_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NOMINAL_GAIN", "8")
    assert measure.main(["gain", "--dir", str(tmp_path)]) == 1
    (tmp_path / "gain_sweep.dat").write_text("0 0.0 0 0.3\n0.1 0.01 0.1 nonsense\n")
    with pytest.raises(measure.MeasureError, match="not a row of numbers"):
        measure.post_gain(tmp_path)
    (tmp_path / "gain_sweep.dat").write_text("0 0.0 0 0.3\n0.1 0.01 0.1\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.post_gain(tmp_path)


def test_psrr_at_two_megahertz(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NOMINAL_GAIN", "24")
    freq = np.logspace(5, 8, 61)
    for level, leak in ((10, 0.10), (50, 0.30), (90, 0.20)):
        # OUT ripple grows with frequency, 24 V/V over 'leak' at 2 MHz
        out = leak * (freq / 2e6) * (1 + 0j)
        write_wrdata(tmp_path / f"psrr_{level}.dat", freq,
                     [np.ones_like(freq) + 0j, 1e-4 * np.ones_like(freq) + 0j, out,
                      0.01 * np.ones_like(freq) + 0j], True)
    measure.post_psrr(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["psrr_db"]) == pytest.approx(20 * math.log10(24 / 0.30), abs=0.01)
    assert float(lines["sense_ripple_db"]) == pytest.approx(-80.0, abs=0.01)
    assert float(lines["pin_ripple_db"]) == pytest.approx(-40.0, abs=0.01)
    assert float(lines["pin_rejection_db"]) == pytest.approx(40.0, abs=0.01)
