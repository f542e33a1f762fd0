"""Tests of the bench measurements"""

import math
import pathlib

import numpy as np
import pytest

from benches import main, measure, sim
from design.datasheet import on_time, pedestal
from wrdata import write_wrdata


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


def exact_crossover(a0, p1, p2):
    # |T| = 1 for T = a0 / ((1 + jf/p1)(1 + jf/p2)): a quadratic in f squared
    b = p1 ** 2 + p2 ** 2
    c = (p1 * p2) ** 2 * (1 - a0 ** 2)
    return math.sqrt((-b + math.sqrt(b * b - 4 * c)) / 2)


def test_crossover_between_grid_points():
    # the benches sweep 40 points a decade, about 6% apart; the crossover is interpolated
    freq = np.logspace(0, math.log10(3e9), 40 * 9 + 20)
    s = 2j * math.pi * freq
    for a0, p2 in ((1e3, 3e8), (2.2e3, 2e8), (700.0, 5e8)):
        loop = a0 / ((1 + s / (2 * math.pi * 1e5)) * (1 + s / (2 * math.pi * p2)))
        _, crossover = measure.phase_margin_deg(freq, loop)
        assert crossover == pytest.approx(exact_crossover(a0, 1e5, p2), rel=0.005)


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


def test_ramp_lag():
    t = np.linspace(0, 1e-6, 2001)
    vs = 0.1 * t / 1e-6
    ideal = 0.3 + 8.0 * vs
    late = 0.3 + 8.0 * 0.1 * np.clip(t - 12e-9, 0, None) / 1e-6
    windows = [(0.1e-6, 0.4e-6), (0.5e-6, 0.9e-6)]
    assert measure.ramp_lag_s(t, vs, late, 8.0, windows, [0.3, 0.3]) == pytest.approx(12e-9, rel=0.01)
    assert measure.ramp_lag_s(t, vs, ideal, 8.0, windows, [0.3, 0.3]) == pytest.approx(0.0, abs=1e-12)

    # the worse window counts, in both orders
    later = np.where(t > 0.45e-6, 0.3 + 0.8 * np.clip(t - 20e-9, 0, None) / 1e-6, late)
    assert measure.ramp_lag_s(t, vs, later, 8.0, windows, [0.3, 0.3]) == pytest.approx(20e-9, rel=0.01)
    earlier = np.where(t < 0.45e-6, 0.3 + 0.8 * np.clip(t - 20e-9, 0, None) / 1e-6, late)
    assert measure.ramp_lag_s(t, vs, earlier, 8.0, windows, [0.3, 0.3]) == pytest.approx(20e-9, rel=0.01)

    # a flat sense voltage has no slope to refer the error to
    with pytest.raises(measure.MeasureError):
        measure.ramp_lag_s(t, np.full_like(t, 0.05), late, 8.0, windows, [0.3, 0.3])


def test_group_delay_of_one_pole():
    freq = np.logspace(5, 9, 401)
    for width in (20e6, 40e6):
        response = 8.0 / (1 + 1j * freq / width)
        assert measure.group_delay_s(freq, response) == pytest.approx(1 / (2 * math.pi * width), rel=0.01)
    delayed = 8.0 * np.exp(-2j * math.pi * freq * 9e-9)
    assert measure.group_delay_s(freq, delayed) == pytest.approx(9e-9, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.group_delay_s(freq, delayed, at_hz=5e9)


def test_worst_level_in_both_orders(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NOMINAL_GAIN", "8")
    freq = np.logspace(5, 9, 201)
    for widths in ((20e6, 30e6, 40e6), (40e6, 30e6, 20e6)):
        for level, width in zip((0, 10, 50, 90), (12e6,) + widths):
            write_wrdata(tmp_path / f"ac_{level}.dat", freq,
                         [np.ones_like(freq) * 0.01, 0.08 / (1 + 1j * freq / width)], True)
        measure.post_ac(tmp_path)
        lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(lines["bw_mhz"]) == pytest.approx(20.0, rel=0.02)
        assert float(lines["bw_0_mhz"]) == pytest.approx(12.0, rel=0.02)
        assert float(lines["delay_ns"]) == pytest.approx(1e3 / (2 * math.pi * 12.0), rel=0.02)
    (tmp_path / "ac_0.dat").unlink()
    with pytest.raises(measure.MeasureError, match="ac_0.dat is missing"):
        measure.post_ac(tmp_path)


def test_missing_and_garbled_inputs_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NOMINAL_GAIN", "8")
    assert measure.main(["gain", "--dir", str(tmp_path)]) == 1
    (tmp_path / "gain_sweep.dat").write_text("0 0.0 0 0.3 0 0.45\n0.1 0.01 0.1 nonsense 0.1 0.45\n")
    with pytest.raises(measure.MeasureError, match="not a row of numbers"):
        measure.post_gain(tmp_path)
    (tmp_path / "gain_sweep.dat").write_text("0 0.0 0 0.3 0 0.45\n0.1 0.01 0.1 0.38\n")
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


# Settling both ways

def settle_run(tau_rise, tau_fall, dt=50e-12):
    t = np.arange(0, 530e-9, dt)
    load = np.interp(t, [0, 30e-9, 32e-9, 280e-9, 282e-9, 530e-9], [0, 0, 0.13, 0.13, 0, 0])
    up = np.where(t < 31e-9, 0.3, 1.26 - 0.96 * np.exp(-(t - 31e-9) / tau_rise))
    out = np.where(t < 281e-9, up, 0.3 + 0.96 * np.exp(-(t - 281e-9) / tau_fall))
    vs = load * 0.9
    return t, vs, out, load


def test_step_edges_find_both_steps():
    t, _, _, load = settle_run(10e-9, 10e-9)
    rise, fall = measure.step_edges(t, load)
    assert rise == pytest.approx(30e-9, abs=0.2e-9)
    assert fall == pytest.approx(280e-9, abs=0.2e-9)
    with pytest.raises(measure.MeasureError, match="back down"):
        measure.step_edges(t, np.where(t > 30e-9, 0.13, 0.0))


def test_settle_both_ways_known_answers():
    tau_rise, tau_fall = 6e-9, 15e-9
    t, _, out, load = settle_run(tau_rise, tau_fall)
    rise, fall = measure.step_edges(t, load)
    settle_rise, settle_fall = measure.settle_both_ways(t, out, rise, fall)
    # each band is 1% of its own final value: 12.6 mV up, 3 mV down
    assert settle_rise == pytest.approx(1e-9 + tau_rise * math.log(0.96 / 0.0126), abs=0.2e-9)
    assert settle_fall == pytest.approx(1e-9 + tau_fall * math.log(0.96 / 0.003), abs=0.2e-9)


@pytest.mark.parametrize("tau_rise, tau_fall, worse", [(6e-9, 15e-9, "fall"), (25e-9, 5e-9, "rise")])
def test_settle_reports_the_worse_step(tmp_path, capsys, tau_rise, tau_fall, worse):
    t, vs, out, load = settle_run(tau_rise, tau_fall)
    write_wrdata(tmp_path / "settle.dat", t, [vs, out, load])
    measure.post_settle(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["settle_ns"]) == pytest.approx(float(lines[f"settle_{worse}_ns"]))
    other = "rise" if worse == "fall" else "fall"
    assert float(lines["settle_ns"]) > float(lines[f"settle_{other}_ns"]) + 10


def test_settle_without_its_down_step_fails(tmp_path):
    t, vs, out, load = settle_run(6e-9, 6e-9)
    write_wrdata(tmp_path / "settle.dat", t[t < 270e-9], [vs[t < 270e-9], out[t < 270e-9], load[t < 270e-9]])
    with pytest.raises(measure.MeasureError, match="back down"):
        measure.post_settle(tmp_path)


# Gain bench pin voltage, supply rejection and loop levels

def test_gain_reads_the_least_pin_voltage(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NOMINAL_GAIN", "8")
    vs = np.linspace(0, 0.132, 45)
    pin = 0.52 - 0.2 * vs
    write_wrdata(tmp_path / "gain_sweep.dat", vs, [vs, 0.3 + 8 * vs, pin])
    write_wrdata(tmp_path / "sense_ron.dat", vs, [np.full_like(vs, 11.0)])
    vin = np.linspace(3.0, 3.6, 13)
    write_wrdata(tmp_path / "gain_vin.dat", vin, [vin, 0.3 + 0.004 * (vin - 3.3)])
    measure.post_gain(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["ibias_pin_v"]) == pytest.approx(0.52 - 0.2 * 0.132, abs=1e-6)
    assert float(lines["out_zero_v"]) == pytest.approx(0.30, abs=1e-9)
    assert float(lines["out_full_v"]) == pytest.approx(1.26, abs=1e-9)


@pytest.mark.parametrize("pins", [(0.01, 0.02, 0.005), (0.005, 0.02, 0.01)])
def test_psrr_takes_the_worst_pin_and_sense_ripple(tmp_path, monkeypatch, capsys, pins):
    monkeypatch.setenv("SIGNOFF_NOMINAL_GAIN", "8")
    freq = np.logspace(5, 8, 61)
    senses = (1e-4, 1e-5, 1e-3) if pins[0] > pins[2] else (1e-3, 1e-5, 1e-4)
    for level, pin, sense in zip((10, 50, 90), pins, senses):
        write_wrdata(tmp_path / f"psrr_{level}.dat", freq,
                     [np.ones_like(freq) + 0j, sense * np.ones_like(freq) + 0j,
                      0.08 * np.ones_like(freq) + 0j, pin * np.ones_like(freq) + 0j], True)
    measure.post_psrr(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["pin_rejection_db"]) == pytest.approx(20 * math.log10(1 / 0.02), abs=0.01)
    assert float(lines["sense_ripple_db"]) == pytest.approx(-60.0, abs=0.01)
    assert float(lines["psrr_db"]) == pytest.approx(40.0, abs=0.01)


def write_loop(folder, level, pole_hz):
    freq = np.logspace(3, 10, 561)
    v_driver, v_load, i_driver, _ = loop_runs(1e3, 1e5, pole_hz, 1e3, 1e3, freq)
    write_wrdata(folder / f"loop_{level}_v.dat", freq, [v_driver, v_load], True)
    write_wrdata(folder / f"loop_{level}_i.dat", freq, [i_driver], True)


def test_loop_vi_includes_zero_sense(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NOMINAL_GAIN", "24")
    for poles in ((2e7, 1e8, 1e8, 1e8), (1e8, 1e8, 1e8, 2e7)):
        for level, pole in zip((0, 10, 50, 100), poles):
            write_loop(tmp_path, level, pole)
        measure.BENCHES["loop_vi"](tmp_path)
        lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        worst = "pm_0_deg" if poles[0] < poles[-1] else "pm_100_deg"
        assert float(lines["pm_deg"]) == pytest.approx(float(lines[worst]))
        assert float(lines["pm_deg"]) < float(lines["pm_50_deg"]) - 10
    (tmp_path / "loop_0_i.dat").unlink()
    with pytest.raises(measure.MeasureError, match="loop_0_i.dat is missing"):
        measure.BENCHES["loop_vi"](tmp_path)


def test_loop_buffer_reports_the_least_crossover(tmp_path, capsys):
    # each level's loop gain scaled apart, so each level crosses over at its own frequency
    freq = np.logspace(3, 10, 561)
    gains = {0: 1e3, 50: 1.5e3, 100: 0.8e3}
    for level, a0 in gains.items():
        v_driver, v_load, i_driver, _ = loop_runs(a0, 1e5, 1e9, 1e3, 1e3, freq)
        write_wrdata(tmp_path / f"loop_{level}_v.dat", freq, [v_driver, v_load], True)
        write_wrdata(tmp_path / f"loop_{level}_i.dat", freq, [i_driver], True)
    measure.BENCHES["loop_buffer"](tmp_path)
    lines = {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    for level, a0 in gains.items():
        # loop_runs divides the gain between driver and load, 1 kohm each
        expected = exact_crossover(a0 / 2, 1e5, 1e9) / 1e6
        assert lines[f"crossover_{level}_mhz"] == pytest.approx(expected, rel=0.005)
    assert lines["crossover_mhz"] == pytest.approx(lines["crossover_100_mhz"])
    assert lines["crossover_mhz"] < lines["crossover_0_mhz"] < lines["crossover_50_mhz"]


# Buck cycle

VIN = 3.3
PERIOD = 500e-9


def buck_run(on_time, gain_of, pedestal=0.31, full_scale=0.036, dt=0.1e-9, cycles=3):
    # PG low (switch on) from each period start, 2 ns edges; the first on-time starts at t = 0
    t = np.arange(0, cycles * PERIOD, dt)
    phase = np.mod(t, PERIOD)
    pg = np.clip((phase - on_time) / 2e-9, 0, 1) * VIN
    pg[phase > PERIOD - 2e-9] = VIN * (PERIOD - phase[phase > PERIOD - 2e-9]) / 2e-9
    on = pg < 0.5 * VIN
    vs = np.where(on, full_scale * (0.74 + 0.26 * phase / on_time), 4.0)
    gains = gain_of(t)
    out = np.where(on, pedestal + gains * vs, pedestal)
    return t, vs, out, pg, np.full_like(t, VIN)


def test_cycle_tracking_reads_the_on_time_only():
    t, vs, out, pg, vin = buck_run(250e-9, lambda t: 8.0, full_scale=0.108)
    bump = (t > 1.2e-6) & (t < 1.21e-6)
    out[bump] += 0.0192
    result = measure.cycle_tracking(t, vs, out, pg, vin, 8.0)
    assert result["track_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert result["end_error_pct"] == pytest.approx(0.0, abs=0.01)
    # the sense voltage stands at 4 V in every off-time, which the peak must not see
    assert result["sense_peak_mv"] == pytest.approx(108.0, abs=0.5)
    # PG falls through half of VIN 1 ns before the period ends, and the on-time stops 0.5 ns
    # before PG rises through 5% of VIN
    assert result["on_time_ns"] == pytest.approx(250 + 1 - 0.4, abs=0.05)
    assert result["pedestal_v"] == pytest.approx(0.31)


def test_cycle_tracking_within_blanking(tmp_path, monkeypatch):
    t, vs, out, pg, vin = buck_run(80e-9, lambda t: 24.0)
    late = np.mod(t, PERIOD) > 65e-9
    out[late & (np.mod(t, PERIOD) < 75e-9)] -= 0.048
    result = measure.cycle_tracking(t, vs, out, pg, vin, 24.0)
    assert result["track_error_pct"] is None
    assert result["end_error_pct"] == pytest.approx(5.0, abs=0.01)
    monkeypatch.setenv("SIGNOFF_NOMINAL_GAIN", "24")
    write_wrdata(tmp_path / "cycle.dat", t, [vs, out, vin, pg, vin])
    with pytest.raises(measure.MeasureError, match="blanking"):
        measure.post_cycle(tmp_path)


# Range change while switching

def range_run(start_gain, tau_off, tau_on, off_at=320e-9, on_at=590e-9):
    other = 32.0 - start_gain
    def gain_of(t):
        return np.where((t >= off_at) & (t < on_at), other, start_gain)
    t, vs, out, pg, vin = buck_run(250e-9, gain_of)
    # RANGE passes half of VIN exactly at each change, with 2 ns edges
    first = np.clip((t - off_at) / 2e-9 + 0.5, 0, 1)
    second = np.clip((t - on_at) / 2e-9 + 0.5, 0, 1)
    level = VIN * np.abs((start_gain > 16) - first + second)
    # off-time: a kick of 0.4 V that decays; on-time: OUT lags the gain step
    after_off = t >= off_at
    out = out + np.where(after_off & (t < 500e-9), 0.4 * np.exp(-(t - off_at) / tau_off), 0)
    step = (start_gain - other) * vs
    window = (t >= on_at) & (t < 750e-9) & (pg < 0.5 * VIN)
    out[window] -= step[window] * np.exp(-(t[window] - on_at) / tau_on)
    return t, vs, out, pg, vin, level


def test_range_change_known_answers():
    tau_off, tau_on = 10e-9, 8e-9
    t, vs, out, pg, vin, level = range_run(8.0, tau_off, tau_on)
    result = measure.range_change(t, vs, out, pg, vin, level, 8.0)
    off_band, on_band = 0.0096, 0.0288
    assert result["off_settle_ns"] == pytest.approx(10 * math.log(0.4 / off_band), abs=0.1)
    assert result["off_glitch_mv"] == pytest.approx(400, abs=2)
    step = 16 * float(np.interp(615e-9, t, vs))
    assert result["on_settle_ns"] == pytest.approx(8 * math.log(step / on_band), abs=0.2)
    # OUT comes from below without passing its new value, so nothing lies beyond it
    assert result["on_glitch_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["normal_track_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("tau_off, tau_on, worse", [(20e-9, 5e-9, "off"), (3e-9, 20e-9, "on")])
def test_range_reports_the_worse_change(tmp_path, monkeypatch, capsys, tau_off, tau_on, worse):
    monkeypatch.setenv("SIGNOFF_NOMINAL_GAIN", "24")
    t, vs, out, pg, vin, level = range_run(24.0, tau_off, tau_on)
    write_wrdata(tmp_path / "range.dat", t, [vs, out, pg, vin, level])
    measure.post_range(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["range_settle_ns"]) == pytest.approx(float(lines[f"range_{worse}_settle_ns"]))
    other = "on" if worse == "off" else "off"
    assert float(lines["range_settle_ns"]) > float(lines[f"range_{other}_settle_ns"]) + 10


def test_range_change_rejects_wrong_runs(tmp_path, monkeypatch):
    t, vs, out, pg, vin, level = range_run(8.0, 10e-9, 8e-9)
    with pytest.raises(measure.MeasureError, match="starts low"):
        measure.range_change(t, vs, out, pg, vin, level, 24.0)
    with pytest.raises(measure.MeasureError, match="changes 1 times"):
        measure.range_change(t, vs, out, pg, vin, np.where(t < 320e-9, 0.0, VIN), 8.0)
    slow = out.copy()
    slow[(t > 320e-9) & (t < 480e-9)] = 0.9
    with pytest.raises(measure.MeasureError, match="still"):
        measure.range_change(t, vs, slow, pg, vin, level, 8.0)
    monkeypatch.setenv("SIGNOFF_NOMINAL_GAIN", "8")
    assert measure.main(["range", "--dir", str(tmp_path)]) == 1
    (tmp_path / "range.dat").write_text("0 0.1 0 0.3 0 0 0 3.3 0 0\n1e-9 0.1 1e-9 0.3 1e-9 nan 1e-9 3.3 1e-9 0\n")
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.post_range(tmp_path)


def test_band_settle_counts_overshoot_past_a_step():
    t = np.linspace(0, 200e-9, 2001)
    tau = 10e-9
    # OUT starts 0.5 V below its new value, crosses it and rings back with a 0.1 V overshoot
    out = 1.0 - 0.5 * np.exp(-t / tau) * np.cos(2 * math.pi * t / 40e-9)
    out = np.where(t < 10e-9, np.minimum(out, 1.0), out)
    error = out - 1.0
    crossing = np.nonzero(error[:-1] * error[1:] < 0)[0][0]
    beyond = float(np.max(np.abs(error[crossing + 1:])))
    settle, glitch = measure.band_settle(t, out, 1.0, 0.0, 190e-9, 0.01, step=True)
    assert glitch == pytest.approx(beyond, rel=1e-6)
    assert beyond < 0.2
    settle, glitch = measure.band_settle(t, out, 1.0, 0.0, 190e-9, 0.01)
    assert glitch == pytest.approx(0.5, rel=1e-6)
    assert 10 * math.log(0.5 / 0.01) * 1e-9 - 20e-9 < settle < 10 * math.log(0.5 / 0.01) * 1e-9


# Scripts around signoff sim

CASES = pathlib.Path(__file__).parent / "cases"


def test_row_status_reads_signoff_lines():
    lines = (CASES / "cycle_tt.log").read_text().splitlines()
    assert sim.row_status(lines) == {"function_tt": "met", "function": "met",
                                     "sense_device_voltage": "missed"}
    assert "sense_device_voltage" in sim.pending_rows()


def write_cycle_runs(out):
    for gain, full_scale in ((8, 0.108), (24, 0.036)):
        folder = out / "spec" / "cycle" / f"tt_nominal_gain_{gain}.0"
        folder.mkdir(parents=True)
        t, vs, output, pg, vin = buck_run(240e-9, lambda t: float(gain), full_scale=full_scale)
        write_wrdata(folder / "cycle.dat", t, [vs, output, vin, pg, vin])


@pytest.mark.parametrize("verdict, code", [("met", 0), ("missed", 1), (None, 1)])
def test_main_exits_on_the_function_row(tmp_path, monkeypatch, capsys, verdict, code):
    lines = [line for line in (CASES / "cycle_tt.log").read_text().splitlines()
             if not line.startswith("row function_tt")]
    if verdict:
        lines.append(f"row function_tt, {verdict} on the schematic: 1.3 % (at most 5) at tt")
    monkeypatch.setattr(main, "signoff_sim", lambda *args, **kwargs: ("signoff sim", lines))
    monkeypatch.setattr(main, "OUT", tmp_path)
    monkeypatch.setattr(main, "ROOT", tmp_path.parent)
    write_cycle_runs(tmp_path)
    assert main.main() == code
    said = capsys.readouterr().out
    assert "row sense_device_voltage missed at tt (listed in signoff/pending)" in said
    assert (tmp_path / "cycle.png").stat().st_size > 10000


def test_main_fails_without_its_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(main, "signoff_sim", lambda *args, **kwargs: ("signoff sim", []))
    monkeypatch.setattr(main, "OUT", tmp_path)
    assert main.main() == 1


def test_run_folder_names(tmp_path):
    folder = tmp_path / "spec" / "cycle" / "ss_hot_nominal_gain_24.0_on_time_ns_60.0"
    folder.mkdir(parents=True)
    assert sim.run_folder(tmp_path, "cycle", "ss_hot", on_time_ns=60, nominal_gain=24) == folder
    with pytest.raises(sim.RunError, match="missing"):
        sim.run_folder(tmp_path, "cycle", "ss_hot", on_time_ns=80, nominal_gain=24)


def sweep(*errors):
    # (end, blanked) error pairs for the on-times 60, 80, 100 and 120 ns
    return {on_time: {"end_error_pct": end, "track_error_pct": blanked}
            for on_time, (end, blanked) in zip((60, 80, 100, 120), errors)}


def test_least_on_time():
    assert on_time.least_on_time(sweep((6.1, None), (4.2, None), (3.0, None), (2.5, 2.9))) == 80
    assert on_time.least_on_time(sweep((4.0, None), (6.0, None), (3.0, None), (2.5, 2.9))) == 100
    assert on_time.least_on_time(sweep((1.0, None), (1.0, None), (1.0, None), (1.0, 5.5))) is None
    assert on_time.least_on_time(sweep((2.0, None), (2.0, None), (2.0, None), (2.0, 2.0))) == 60


def write_values(path, skip=None, garble=None):
    rows = ["row,where,value,unit,netlist"]
    for corner in pedestal.CORNERS:
        for gain in pedestal.GAINS:
            for scheme in pedestal.SCHEMES:
                for row, value in (("out_zero", 0.3), ("out_full", 1.26), ("gain_error", 0.1)):
                    where = f"{corner} bias_scheme={scheme}.0 nominal_gain={gain}.0"
                    if (corner, gain, scheme, row) == skip:
                        continue
                    text = "0.3x" if (corner, gain, scheme, row) == garble else str(value + 0.01 * scheme)
                    rows.append(f"{row},{where},{text},V,schematic")
    path.write_text("\n".join(rows) + "\n")


def test_pedestal_reads_every_corner(tmp_path):
    write_values(tmp_path / "values.csv")
    values = pedestal.read_values(tmp_path / "values.csv")
    assert values["ss_hot", 24, 1, "pedestal"] == pytest.approx(0.31)
    assert values["ff_cold", 8, 0, "full"] == pytest.approx(1.26)
    write_values(tmp_path / "values.csv", skip=("tt", 8, 1, "out_full"))
    with pytest.raises(sim.RunError, match="no value"):
        pedestal.read_values(tmp_path / "values.csv")
    write_values(tmp_path / "values.csv", garble=("tt", 8, 1, "out_zero"))
    with pytest.raises(sim.RunError, match="cannot read"):
        pedestal.read_values(tmp_path / "values.csv")
    with pytest.raises(sim.RunError, match="missing"):
        pedestal.read_values(tmp_path / "absent.csv")


def test_rms_of_a_white_density():
    freq = np.logspace(3, 9, 601)
    density = np.full_like(freq, 10e-9)
    assert measure.rms_over(freq, density, 1e3, 1e6) == pytest.approx(10e-9 * math.sqrt(1e6 - 1e3), rel=1e-3)
    assert measure.rms_over(freq, density, 1e3, 4e6) == pytest.approx(10e-9 * math.sqrt(4e6 - 1e3), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.rms_over(freq, density, 2e9, 3e9)


def test_input_noise_divides_by_the_gain():
    freq = np.logspace(3, 9, 61)
    gain = 24.0 / (1 + 1j * freq / 30e6)
    out = 24.0 * 12e-9 * np.ones_like(freq)
    referred = measure.input_noise(freq, out, freq, gain)
    assert referred[0] == pytest.approx(12e-9, rel=1e-6)
    assert referred[-1] == pytest.approx(12e-9 * abs(1 + 1j * freq[-1] / 30e6), rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.input_noise(freq, out, freq * 1.1, gain)


def write_noise_run(folder, check_scale):
    freq = np.logspace(3, 9, 121)
    gain = 8.0 / (1 + 1j * freq / 40e6)
    sense = np.full(freq.shape, 1e-3 + 0j)
    write_wrdata(folder / "noise_gain.dat", freq, [sense, sense * gain], complex_values=True)
    write_wrdata(folder / "noise_out.dat", freq, [8.0 * 15e-9 * np.abs(gain) / 8.0])
    check_freq = np.logspace(3, 5, 21)
    thermal = math.sqrt(4 * measure.BOLTZMANN * 300.15 * 400.0)
    write_wrdata(folder / "noise_check.dat", check_freq, [np.full_like(check_freq, thermal * check_scale)])
    (folder / "run.log").write_text("check_ohm = 4.000000e+02\ncheck_temp_c = 2.700000e+01\n")


def test_noise_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NOMINAL_GAIN", "8")
    write_noise_run(tmp_path, 1.0)
    measure.post_noise(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["en_1mhz_nv"]) == pytest.approx(15.0, rel=1e-3)
    assert float(printed["noise_bw_mhz"]) == pytest.approx(40.0, rel=2e-3)
    assert float(printed["input_rms_uv"]) == pytest.approx(15e-3 * math.sqrt(40e6 - 1e3), rel=5e-3)
    assert float(printed["rppd_noise_ratio"]) == pytest.approx(1.0, rel=1e-3)


def test_noise_bench_fails_on_silent_resistors(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NOMINAL_GAIN", "8")
    write_noise_run(tmp_path, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.post_noise(tmp_path)
    (tmp_path / "run.log").write_text("check_ohm = 4.000000e+02\n")
    with pytest.raises(measure.MeasureError):
        measure.post_noise(tmp_path)


# Start-up bench

def startup_run(delay, tau, end=10e-6):
    """VIN rises from 0 to 3 V in 20 ns at 0.1 us; OUT waits `delay`, then settles with `tau`."""
    t = np.linspace(0, end, 20001)
    vin = np.clip((t - 0.1e-6) / 20e-9, 0, 1) * 3.0
    start = 0.12e-6 + delay
    out = np.where(t < start, 0.04, 0.32 - 0.28 * np.exp(-(t - start) / tau))
    return t, vin, out


def test_wake_up_time_known_answer():
    t, vin, out = startup_run(1e-6, 0.3e-6)
    wake, t90, resting = measure.wake_up_time(t, vin, out)
    assert t90 == pytest.approx(0.118e-6, rel=1e-3)
    expected = 0.12e-6 + 1e-6 + 0.3e-6 * math.log(0.28 / (0.01 * 0.96)) - t90
    assert wake == pytest.approx(expected, rel=5e-3)
    assert resting == pytest.approx(0.32, abs=1e-6)


def test_wake_up_time_fails_before_rest(tmp_path):
    # OUT still creeping at the end of the run is not a wake-up time
    t, vin, out = startup_run(1e-6, 3e-6)
    with pytest.raises(measure.MeasureError, match="not at rest"):
        measure.wake_up_time(t, vin, out)
    # OUT already at rest when VIN crosses 90% gives no wake-up time
    t, vin, _ = startup_run(1e-6, 0.3e-6)
    with pytest.raises(measure.MeasureError, match="inside its band"):
        measure.wake_up_time(t, vin, np.full_like(t, 0.32))
    write_wrdata(tmp_path / "startup.dat", t, [vin])
    with pytest.raises(measure.MeasureError):
        measure.post_startup(tmp_path)


def test_startup_bench_prints_its_figures(tmp_path, capsys):
    t, vin, out = startup_run(2e-6, 0.4e-6)
    write_wrdata(tmp_path / "startup.dat", t, [vin, out])
    measure.post_startup(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["wake_out_at_vin90_v"]) == pytest.approx(0.04)
    assert float(printed["wake_pedestal_v"]) == pytest.approx(0.32, abs=1e-5)
    assert float(printed["wake_out_peak_v"]) == pytest.approx(0.32, abs=1e-4)
    assert 3.0 < float(printed["wake_up_us"]) < 3.5
