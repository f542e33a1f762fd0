"""Tests of the datasheet plots and the area estimate"""

import hashlib
import json
import math
import tempfile

import numpy as np
import pytest

from benches.measure import MeasureError
from benches.sim import RunError
from design.datasheet import area, noise, offset_corners, plots


# Secant gain error

@pytest.mark.parametrize("gain", [8, 24])
def test_secant_gain_error_of_a_straight_line(gain):
    full_scale = 0.96 / gain
    vs = 40e-6 + np.linspace(0, 1.1 * full_scale, 45)
    share, error = plots.secant_gain_error(vs, 0.30 + 1.02 * gain * vs, gain)
    assert share[0] == pytest.approx(5.0)
    assert share[-1] == pytest.approx(110.0)
    assert np.allclose(error, 2.0, atol=1e-9)


def test_secant_gain_error_catches_half_gain_and_inversion():
    vs = np.linspace(0, 0.132, 45)
    _, half = plots.secant_gain_error(vs, 0.30 + 4.0 * vs, 8)
    assert np.allclose(half, -50.0)
    _, inverted = plots.secant_gain_error(vs, 0.30 - 8.0 * vs, 8)
    assert np.allclose(inverted, -200.0)


def test_secant_gain_error_of_a_bowed_line():
    # OUT = 0.3 + G vs + k vs^2 has a secant error of 100 k vs / G at every share
    gain, bow = 24, 20.0
    full_scale = 0.04
    vs = np.linspace(0, 1.1 * full_scale, 45)
    share, error = plots.secant_gain_error(vs, 0.30 + gain * vs + bow * vs ** 2, gain)
    expected = 100.0 * bow * share / 100.0 * full_scale / gain
    assert np.allclose(error, expected, rtol=1e-6)
    assert error[share == 50.0][0] == pytest.approx(1.6667, rel=1e-3)


def test_secant_gain_error_stops_where_the_sweep_stops():
    vs = np.linspace(0, 1.08 * 0.12, 44)
    share, _ = plots.secant_gain_error(vs, 0.3 + 8.0 * vs, 8)
    assert share[-1] == pytest.approx(107.5)


def test_secant_gain_error_refuses_bad_sweeps():
    vs = np.linspace(0, 0.132, 45)
    out = 0.3 + 8.0 * vs
    with pytest.raises(MeasureError, match="ends at"):
        plots.secant_gain_error(vs[:30], out[:30], 8)
    with pytest.raises(MeasureError, match="starts at"):
        plots.secant_gain_error(vs[3:], out[3:], 8)
    with pytest.raises(MeasureError, match="does not rise"):
        plots.secant_gain_error(vs[::-1], out[::-1], 8)
    with pytest.raises(MeasureError, match="differ in length"):
        plots.secant_gain_error(vs, out[:-1], 8)
    with pytest.raises(MeasureError, match="neither 8 nor 24"):
        plots.secant_gain_error(vs, out, 10)


# AC response

def single_pole(pole_hz, gain=8.0):
    freq = np.logspace(5, math.log10(2e9), 173)
    sense = np.full(len(freq), 1e-3 + 0j)
    return freq, sense, sense * gain / (1 + 1j * freq / pole_hz)


def test_normalized_response_of_a_single_pole():
    freq, sense, out = single_pole(20e6)
    band, magnitude, phase, bandwidth = plots.normalized_response(freq, sense, out)
    assert band[0] == pytest.approx(1e5) and band[-1] <= 1e9 and band[-1] > 0.9e9
    assert magnitude[0] == pytest.approx(0.0, abs=1e-3)
    assert bandwidth == pytest.approx(20e6, rel=0.01)
    assert np.interp(math.log10(20e6), np.log10(band), magnitude) == pytest.approx(-3.01, abs=0.02)
    assert np.interp(math.log10(20e6), np.log10(band), phase) == pytest.approx(-45.0, abs=0.5)
    assert phase[-1] == pytest.approx(-88.9, abs=0.2)


def test_normalized_response_ignores_gain_and_catches_pole():
    _, _, _, eight = plots.normalized_response(*single_pole(20e6, gain=8.0))
    _, _, _, four = plots.normalized_response(*single_pole(20e6, gain=4.0))
    _, _, _, slow = plots.normalized_response(*single_pole(10e6))
    assert eight == pytest.approx(four)
    assert slow == pytest.approx(10e6, rel=0.01)


def test_normalized_response_refuses_inversion_and_short_sweeps():
    freq, sense, out = single_pole(20e6)
    with pytest.raises(MeasureError, match="inverted"):
        plots.normalized_response(freq, sense, -out)
    short = freq <= 5e8
    with pytest.raises(MeasureError, match="does not cover"):
        plots.normalized_response(freq[short], sense[short], out[short])


# Step

def settle_waveform(tau=5e-9):
    t = np.arange(0, 530e-9, 0.1e-9)
    load = np.where((t >= 30e-9) & (t < 280e-9), 0.13, 0.0)
    out = np.where(t < 30e-9, 0.3,
                   np.where(t < 280e-9, 1.26 - 0.96 * np.exp(-(t - 30e-9) / tau),
                            0.3 + 0.96 * np.exp(-(t - 280e-9) / tau)))
    return t, out, load


def test_step_segments_start_at_each_edge():
    t, out, load = settle_waveform()
    (up_time, up), (down_time, down) = plots.step_segments(t, out, load)
    assert up_time[0] == pytest.approx(-20e-9, abs=0.15e-9)
    assert up_time[-1] == pytest.approx(150e-9, abs=0.15e-9)
    assert np.interp(-5e-9, up_time, up) == pytest.approx(0.30)
    assert np.interp(5e-9, up_time, up) == pytest.approx(1.26 - 0.96 * math.exp(-1), abs=0.02)
    assert np.interp(-5e-9, down_time, down) == pytest.approx(1.26, abs=1e-3)
    assert np.interp(5e-9, down_time, down) == pytest.approx(0.30 + 0.96 * math.exp(-1), abs=0.02)


def test_step_segments_refuse_a_missing_step_or_short_run():
    t, out, load = settle_waveform()
    early = t < 270e-9
    with pytest.raises(MeasureError, match="step back down"):
        plots.step_segments(t[early], out[early], load[early])
    short = t < 400e-9
    with pytest.raises(MeasureError, match="no 170 ns window"):
        plots.step_segments(t[short], out[short], load[short])


# Offset samples

def write_samples(folder, gain, values, corner="tt"):
    for sample, value in enumerate(values, start=1):
        run = folder / "spec" / "gain" / f"{corner}_nominal_gain_{float(gain):.1f}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"gain_error_pct = 0.1\noffset_mv = {float(value)!r}\nout_zero_v = 0.3\n")


def test_sample_values_read_every_sample(tmp_path):
    values = np.linspace(-2.0, 2.5, 30)
    write_samples(tmp_path, 24, values)
    read = plots.sample_values(tmp_path, "gain", "offset_mv", 24, 30)
    assert np.allclose(read, values)
    with pytest.raises(MeasureError, match="is missing"):
        plots.sample_values(tmp_path, "gain", "offset_mv", 8, 30)
    with pytest.raises(MeasureError, match="is missing"):
        plots.sample_values(tmp_path, "gain", "offset_mv", 24, 31)


def test_sample_values_refuse_garbled_logs(tmp_path):
    write_samples(tmp_path, 8, [0.5, 1.0])
    log = tmp_path / "spec" / "gain" / "tt_nominal_gain_8.0_sample_2" / "post.log"
    log.write_text("offset_mv = nan\n")
    with pytest.raises(MeasureError, match="not finite"):
        plots.sample_values(tmp_path, "gain", "offset_mv", 8, 2)
    log.write_text("offset_mv = 1.2.3\n")
    with pytest.raises(MeasureError, match="not a number"):
        plots.sample_values(tmp_path, "gain", "offset_mv", 8, 2)
    log.write_text("gain_error_pct = 0.1\n")
    with pytest.raises(MeasureError, match="has no offset_mv"):
        plots.sample_values(tmp_path, "gain", "offset_mv", 8, 2)


def test_three_sigma_uses_the_sample_deviation():
    mean, spread = plots.three_sigma([1.0, 2.0, 3.0])
    assert mean == pytest.approx(2.0)
    assert spread == pytest.approx(3.0)
    mean, spread = plots.three_sigma([-1.0, -2.0, -3.0])
    assert mean == pytest.approx(-2.0)
    with pytest.raises(MeasureError):
        plots.three_sigma([1.0])


def test_table_band_reads_both_lines(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text(
        "row,where,value,unit,netlist\n"
        "gain_error,tt nominal_gain=8.0,-0.04853,%,schematic\n"
        'offset,"tt nominal_gain=8.0, 3sigma of 30 samples",-2.5,mV,schematic\n'
        'offset,"tt nominal_gain=8.0, 3sigma of 30 samples",3.2,mV,schematic\n'
        'offset,"tt nominal_gain=24.0, 3sigma of 30 samples",-2.6,mV,schematic\n'
        'offset,"tt nominal_gain=24.0, 3sigma of 30 samples",3.1,mV,schematic\n')
    assert plots.table_band(table, "offset", 8) == (-2.5, 3.2)
    assert plots.table_band(table, "offset", 24) == (-2.6, 3.1)
    with pytest.raises(MeasureError, match="0 lines"):
        plots.table_band(table, "offset", 8, corner="ss_hot")
    table.write_text("row,where,value,unit,netlist\n"
                     'offset,"tt nominal_gain=8.0, 3sigma of 30 samples",x,mV,schematic\n'
                     'offset,"tt nominal_gain=8.0, 3sigma of 30 samples",3.2,mV,schematic\n')
    with pytest.raises(MeasureError, match="no number"):
        plots.table_band(table, "offset", 8)
    with pytest.raises(MeasureError, match="is missing"):
        plots.table_band(tmp_path / "none.csv", "offset", 8)


# Area

CELL = """* test cell

.subckt test_cell A B GND
* pair
XP1 A B GND GND sg13_hv_pmos w=10u l=1u ng=2 $ comment w=99u
XN1 A B GND GND sg13_hv_nmos
+ w=4u l=0.5u ng=1
XR1 A B GND rppd w=1u l=18u b=6
XC1 A GND cap_cmim w=20u l=20u m=2
XC_WIRE A GND cparasitic c=5f
.ends test_cell
"""


def test_block_devices_reads_kit_devices_only(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(CELL)
    devices = area.block_devices(cell)
    assert [device["name"] for device in devices] == ["XP1", "XN1", "XR1", "XC1"]
    assert [device["kind"] for device in devices] == ["pmosHV", "nmosHV", "rppd", "cmim"]
    assert devices[0]["params"] == {"w": "10u", "l": "1u", "ng": "2"}
    assert devices[1]["params"] == {"w": "4u", "l": "0.5u", "ng": "1"}
    assert devices[2]["params"] == {"w": "1u", "l": "18u", "b": "6"}
    assert [device["copies"] for device in devices] == [1, 1, 1, 2]


def test_block_devices_refuses_unknown_and_incomplete_lines(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(CELL.replace("XC_WIRE A GND cparasitic c=5f", "XSUB A B other_cell"))
    with pytest.raises(area.AreaError, match="not a kit device"):
        area.block_devices(cell)
    cell.write_text(CELL.replace("l=18u b=6", "l=18u"))
    with pytest.raises(area.AreaError, match="XR1 has no b"):
        area.block_devices(cell)
    cell.write_text("* empty\nXC A GND cparasitic c=5f\n")
    with pytest.raises(area.AreaError, match="no kit device"):
        area.block_devices(cell)
    with pytest.raises(area.AreaError, match="is missing"):
        area.block_devices(tmp_path / "none.spice")


class SquareFootprints:
    def size_um(self, kind, params):
        side = float(params["w"].rstrip("u"))
        return side, 2.0 * side


def test_block_area_sums_footprints_and_copies():
    devices = [
        {"name": "XA", "kind": "cmim", "copies": 1, "params": {"w": "3u", "l": "3u"}},
        {"name": "XB", "kind": "cmim", "copies": 2, "params": {"w": "5u", "l": "5u"}},
    ]
    rows, total = area.block_area(devices, SquareFootprints())
    assert [row["area"] for row in rows] == [18.0, 100.0]
    assert total == pytest.approx(118.0)


def test_pcell_footprints_from_the_kit(tmp_path, monkeypatch):
    monkeypatch.setattr(tempfile, "tempdir", tempfile.tempdir)
    footprints = area.Footprints(tmp_path)
    width, height = footprints.size_um("cmim", {"w": "20u", "l": "20u"})
    assert 20.0 <= width <= 21.5 and 20.0 <= height <= 21.5
    small = footprints.size_um("cmim", {"w": "10u", "l": "10u"})
    assert 3.0 < width * height / (small[0] * small[1]) < 4.2
    width, height = footprints.size_um("rppd", {"w": "1u", "l": "18u", "b": "6"})
    assert height > 18.0 and width < height
    with pytest.raises(area.AreaError, match="no PCell"):
        footprints.size_um("nopcell", {"w": "1u"})


def write_report(path, schematic, block="pucsen_core", value=6360.2):
    path.write_text(json.dumps({
        "verdict": "PASS",
        "figures": {f"{block}.area_um2": value},
        "inputs": {f"cells/{block}.spice": hashlib.sha256(schematic.read_bytes()).hexdigest()},
    }))


def test_drawn_area_from_the_report(tmp_path):
    print("area: one block's report against its schematic")
    (tmp_path / "cells").mkdir()
    schematic = tmp_path / "cells" / "pucsen_buffer.spice"
    schematic.write_text("* buffer\n")
    report = tmp_path / "build" / "signoff" / "pucsen_buffer" / "report.json"
    report.parent.mkdir(parents=True)
    write_report(report, schematic, "pucsen_buffer")
    assert area.drawn_area("pucsen_buffer", tmp_path) == (6360.2, "PASS")
    schematic.write_text("* buffer, changed\n")
    with pytest.raises(area.AreaError, match="another"):
        area.drawn_area("pucsen_buffer", tmp_path)
    report.write_text('{"figures": {}}')
    with pytest.raises(area.AreaError, match="has no"):
        area.drawn_area("pucsen_buffer", tmp_path)
    report.write_text("not json")
    with pytest.raises(area.AreaError, match="has no"):
        area.drawn_area("pucsen_buffer", tmp_path)
    with pytest.raises(area.AreaError, match="make drawn"):
        area.drawn_area("pucsen_bias", tmp_path)


def offset_table(path, skip=None):
    lines = ["row,where,value,unit,netlist"]
    for corner in offset_corners.CORNERS:
        for gain in offset_corners.GAINS:
            for scheme in offset_corners.SCHEMES:
                if (corner, gain, scheme) == skip:
                    continue
                mean = 1.0 if corner == "ss_hot" else -0.5
                sigma = 0.5 + 0.1 * scheme
                where = f'"{corner} bias_scheme={scheme}.0 nominal_gain={gain}, 3sigma of 30 samples"'
                lines += [f"offset,{where},{mean - 3 * sigma},mV,configured",
                          f"offset,{where},{mean + 3 * sigma},mV,configured",
                          f"gain_error,{where},0.1,%,configured"]
    path.write_text("\n".join(lines) + "\n")


def test_offset_corners_reads_mean_and_sigma(tmp_path):
    offset_table(tmp_path / "values.csv")
    offsets = offset_corners.read_offsets(tmp_path / "values.csv")
    assert offsets["ss_hot", 8, 0] == pytest.approx((1.0, 0.5))
    assert offsets["tt", 24, 1] == pytest.approx((-0.5, 0.6))
    assert offset_corners.worst(offsets, 1, 24) == pytest.approx(2.8)


def test_offset_corners_fails_on_a_missing_place(tmp_path):
    offset_table(tmp_path / "values.csv", skip=("ff_cold", 24, 1))
    with pytest.raises(RunError):
        offset_corners.read_offsets(tmp_path / "values.csv")
    with pytest.raises(RunError):
        offset_corners.read_offsets(tmp_path / "none.csv")


def test_noise_record_round_trip(tmp_path, monkeypatch):
    monkeypatch.setattr(noise, "DOC", tmp_path / "noise.rst")
    monkeypatch.setattr(noise, "commit", lambda: "abc1234")
    values = {(corner, gain): {name: 10.0 + gain + (corner == "ss_hot") for name in noise.FIGURES}
              for corner in noise.CORNERS for gain in noise.GAINS}
    path = noise.write_record("after", "signoff sim signoff/pucsen.toml noise", values)
    notes, read = noise.read_record(path)
    assert notes[0].endswith("on commit abc1234")
    assert read["ss_hot", 24]["en_1mhz_nv"] == pytest.approx(35.0)
    assert read["tt", 8]["input_rms_uv"] == pytest.approx(18.0)

    # a garbled row and a record without its header fail
    path.write_text(path.read_text().replace("ss_hot,24,35", "ss_hot,24,x"))
    with pytest.raises(RunError):
        noise.read_record(path)
    path.write_text("corner,gain\n")
    with pytest.raises(RunError):
        noise.read_record(path)
