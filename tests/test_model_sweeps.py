"""Tests of the model linearity and supply rejection records"""

import math
import os
import time

import numpy as np
import pytest

from benches import model_runs
from design.datasheet import linearity, psrr_spectrum
from benches.measure import MeasureError
from benches.sim import RunError
from wrdata import write_wrdata


def bowed(gain, bow_v, top=1.0, points=101):
    # OUT = 0.30 V + G vs + bow (vs / full scale)^2
    full_scale = 0.96 / gain
    sense = np.linspace(0, top * full_scale, points)
    return sense, 0.30 + gain * sense + bow_v * (sense / full_scale) ** 2


# Linearity

@pytest.mark.parametrize("gain", [8, 24])
@pytest.mark.parametrize("bow_v", [9.6e-3, -9.6e-3])
def test_inl_of_a_known_bow(gain, bow_v):
    # Against the line through 10% and 90%, the bow b x^2 leaves b (x - 0.1)(x - 0.9), largest
    # at x = 0.5 with -0.16 b, and raises the slope by b over full scale.
    sense, out = bowed(gain, bow_v)
    result = linearity.transfer_figures(sense, out, gain)
    assert result["gain_error_pct"] == pytest.approx(100 * bow_v / 0.96, rel=1e-6)
    assert result["inl_pct"] == pytest.approx(-0.16 * 100 * bow_v / 0.96, rel=1e-6)
    assert result["inl_mv"] == pytest.approx(-0.16 * 1e3 * bow_v / gain, rel=1e-6)
    assert result["inl_level_pct"] == pytest.approx(50.0)


def test_straight_line_and_its_ends():
    sense, out = bowed(8, 0.0)
    result = linearity.transfer_figures(sense, out, 8)
    assert abs(result["gain_error_pct"]) < 1e-9
    assert abs(result["inl_pct"]) < 1e-9

    # a step at 100% counts, one beyond full scale does not
    sense, out = bowed(8, 0.0, top=1.1, points=111)
    out[100] += 4.8e-3
    out[105] += 50e-3
    result = linearity.transfer_figures(sense, out, 8)
    assert result["inl_pct"] == pytest.approx(0.5, rel=1e-6)
    assert result["inl_level_pct"] == pytest.approx(100.0)


def test_sweep_must_span_full_scale():
    sense, out = bowed(8, 0.0, top=0.9, points=91)
    with pytest.raises(MeasureError, match="does not span"):
        linearity.transfer_figures(sense, out, 8)
    sense, out = bowed(8, 0.0)
    with pytest.raises(MeasureError, match="does not rise"):
        linearity.transfer_figures(sense[::-1], out[::-1], 8)


def test_model_difference_sign_and_range():
    model_sense, model_out = bowed(24, 0.0)
    circuit_sense, circuit_out = bowed(24, 0.0, top=3.0, points=121)
    circuit_out = circuit_out - 2e-3
    circuit_out[20] -= 3e-3
    circuit_out[60] -= 40e-3
    result = linearity.model_difference(model_sense, model_out, circuit_sense, circuit_out, 24)
    assert result["difference_mv"] == pytest.approx(5.0, rel=1e-6)
    assert result["difference_level_pct"] == pytest.approx(50.0)
    assert result["zero_difference_mv"] == pytest.approx(2.0, rel=1e-6)


def test_missing_and_garbled_sweeps_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        linearity.read_sweeps(tmp_path)
    sense, out = bowed(8, 0.0)
    load = sense / 0.9
    write_wrdata(tmp_path / "linearity.dat", load, [sense, out, np.full(len(sense), 0.83)])
    write_wrdata(tmp_path / "transfer_up.dat", load, [sense, out] + [out] * 7)
    assert len(linearity.read_sweeps(tmp_path)[0]) == 101
    (tmp_path / "transfer_up.dat").write_text("0 0 0 0.3\n1e-3 1e-3 1e-3 0.31\n")
    with pytest.raises(MeasureError, match="columns"):
        linearity.read_sweeps(tmp_path)
    (tmp_path / "linearity.dat").write_text("0 0 0 0.3 0 0.83\n1e-3 1e-3 1e-3 nan? 1e-3 0.83\n")
    with pytest.raises(MeasureError, match="not a row of numbers"):
        linearity.read_sweeps(tmp_path)


# Supply rejection

# the grid of ac dec 20 10k 200meg, which ends on its stop frequency
FREQ = np.append(10e3 * 10 ** (np.arange(86) / 20), 200e6)


@pytest.mark.parametrize("gain", [8, 24])
def test_rejection_of_a_known_zero(gain):
    # 40 dB flat with one zero at 1 MHz: 3.01 dB less there and 46.02 dB less at 200 MHz
    vin = np.full(len(FREQ), 0.98 + 0.05j)
    out = gain * 0.01 * (1 + 1j * FREQ / 1e6) * vin
    rejection = psrr_spectrum.rejection_db(gain, vin, out)
    assert psrr_spectrum.rejection_at(FREQ, rejection, 10e3) == pytest.approx(40.0, abs=1e-3)
    assert psrr_spectrum.rejection_at(FREQ, rejection, 1e6) == pytest.approx(40 - 10 * math.log10(2), abs=1e-6)
    least, where = psrr_spectrum.least_rejection(FREQ, rejection)
    assert least == pytest.approx(40 - 10 * math.log10(1 + 200 ** 2), abs=1e-6)
    assert where == pytest.approx(200e6)


def test_rejection_outside_the_sweep_fails():
    rejection = np.full(len(FREQ), 50.0)
    with pytest.raises(MeasureError, match="outside"):
        psrr_spectrum.rejection_at(FREQ, rejection, 1e3)
    with pytest.raises(MeasureError, match="zero"):
        psrr_spectrum.rejection_db(8, np.ones(3), np.array([1e-3, 0, 1e-3]))


def test_missing_and_garbled_spectra_fail(tmp_path):
    path = tmp_path / "psrr_spectrum.dat"
    with pytest.raises(MeasureError, match="missing"):
        psrr_spectrum.read_spectrum(path, 8)
    vin = np.ones(len(FREQ), dtype=complex)
    write_wrdata(path, FREQ, [vin, 1e-6 * vin, 0.08 * vin], complex_values=True)
    freq, rejection = psrr_spectrum.read_spectrum(path, 8)
    assert rejection[0] == pytest.approx(40.0)
    write_wrdata(path, FREQ, [vin, 0.08 * vin], complex_values=True)
    with pytest.raises(MeasureError, match="columns"):
        psrr_spectrum.read_spectrum(path, 8)
    write_wrdata(path, FREQ[::-1], [vin, 1e-6 * vin, 0.08 * vin], complex_values=True)
    with pytest.raises(MeasureError, match="rising"):
        psrr_spectrum.read_spectrum(path, 8)


# Run folders and pages

def model_run(tmp_path, log):
    folder = tmp_path / "spec" / "model" / "tt_nominal_gain_8.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    return folder


def test_check_run_needs_a_finished_bench(tmp_path):
    folder = model_run(tmp_path, "model: running model.sp\nmodel: ngspice model.sp: Timestep too small\n")
    with pytest.raises(RunError, match="stopped: model: ngspice model.sp: Timestep too small"):
        model_runs.check_run(tmp_path, "tt", 8, time.time() - 10)
    (folder / "command.log").write_text("bw_error_pct = 0.8422\n")
    with pytest.raises(RunError, match="header.spice is missing"):
        model_runs.check_run(tmp_path, "tt", 8, time.time() - 10)
    for name in model_runs.NEEDED:
        (folder / name).write_text("*\n")
    assert model_runs.check_run(tmp_path, "tt", 8, time.time() - 10)[1]["bw_error_pct"] == pytest.approx(0.8422)
    os.utime(folder / "command.log", (time.time() - 100, time.time() - 100))
    with pytest.raises(RunError, match="no log in this run"):
        model_runs.check_run(tmp_path, "tt", 8, time.time() - 10)


def test_garbled_card_fails(tmp_path):
    folder = model_run(tmp_path, "")
    (folder / "model_card.spice").write_text(".model pucsen_fit pucsen\n+ gain8=7.99\n+ r_sense=ten\n")
    with pytest.raises(ValueError):
        model_runs.card_parameters(folder)
    (folder / "model_card.spice").write_text(".model pucsen_fit pucsen\n+ gain8=7.99\n+ r_sense=10.8\n")
    assert model_runs.card_parameters(folder) == {"gain8": 7.99, "r_sense": 10.8}


def test_pages_list_failed_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(linearity, "DOC", tmp_path / "linearity.rst")
    monkeypatch.setattr(psrr_spectrum, "DOC", tmp_path / "psrr_spectrum.rst")
    monkeypatch.setattr(psrr_spectrum, "PLOT", tmp_path / "plot_psrr.png")
    reason = "the model bench stopped: model: fewer than eight frequencies below 1e+08 Hz"
    failed = {(corner, gain): reason for corner in linearity.CORNERS for gain in (8, 24)}

    linearity.write_doc("signoff sim", None, failed)
    text = (tmp_path / "linearity.rst").read_text()
    assert text.startswith("Linearity of the model\n")
    assert "written by ``make linearity``" in text
    assert text.count("     - failed") == 20
    assert f"- ff_hot, x24: {reason}" in text

    spectrum = dict(failed)
    vin = np.ones(len(FREQ), dtype=complex)
    rejection = psrr_spectrum.rejection_db(8, vin, 0.08 * (1 + 1j * FREQ / 1e6) * vin)
    run = {"freq": FREQ, "rejection": rejection, "least": psrr_spectrum.least_rejection(FREQ, rejection),
           "points": [psrr_spectrum.rejection_at(FREQ, rejection, at_hz) for at_hz in psrr_spectrum.POINTS_HZ]}
    spectrum["tt", 8] = {"model": run, "circuit": run}
    plotted = psrr_spectrum.draw(spectrum)
    psrr_spectrum.write_doc("signoff sim", None, spectrum, plotted)
    text = (tmp_path / "psrr_spectrum.rst").read_text()
    assert "written by ``make psrr-spectrum``" in text
    assert f"- tt, x24: {reason}" in text
    assert "- tt, x8:" not in text
    assert plotted and 0 < (tmp_path / "plot_psrr.png").stat().st_size < 80_000
