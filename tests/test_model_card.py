"""Tests of the Verilog-A model with the typical card"""

import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from benches import model as bench
from benches.measure import read_wrdata
from pucsen.model_fit import SWING_V, bandwidth_hz

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "model_card.sp"
CYCLE = ROOT / "tests" / "cases" / "model_cycle.sp"
CARD = ROOT / "model" / "cards" / "pucsen_tt.spice"


def card_values():
    values = {}
    for line in CARD.read_text().splitlines():
        if line.startswith("+ "):
            name, _, value = line[2:].partition("=")
            values[name] = float(value)
    return values


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_card")
    print("compiling model/pucsen.va")
    compiled = subprocess.run(["openvaf", str(ROOT / "model" / "pucsen.va"), "-o", str(folder / "pucsen.osdi")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    for source in (DECK, CYCLE):
        deck = source.read_text().replace("../../model/cards/", f"{ROOT}/model/cards/")
        (folder / source.name).write_text(deck)
        print(f"running {source.name} with the typical card")
        done = subprocess.run(["ngspice", "-b", source.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        assert done.returncode == 0, log
        assert "unrecognized parameter" not in log and "Error" not in log, log
        assert "pucsen: IBIAS" not in log, log
    return folder


def variant(run, name, old, new):
    # run a copy of the transfer deck with one line changed in a folder of its own
    deck = (run / DECK.name).read_text()
    assert old in deck
    folder = run / name
    folder.mkdir()
    shutil.copy(run / "pucsen.osdi", folder / "pucsen.osdi")
    (folder / DECK.name).write_text(deck.replace(old, new))
    done = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True)
    return folder, done.returncode, done.stdout + done.stderr


def test_transfer_in_both_ranges(run):
    print("OUT from 0.30 V to 1.26 V in both ranges")
    for gain, full_scale in ((8, 0.12), (24, 0.04)):
        sense, (out,) = read_wrdata(run / f"transfer_{gain}.dat", 1)
        assert out[0] == pytest.approx(0.30, abs=0.01)
        assert out[-1] == pytest.approx(0.30 + gain * full_scale, abs=0.015)
        slope = (out[-2] - out[1]) / (sense[-2] - sense[1])
        assert slope == pytest.approx(gain, rel=0.01)


def test_bandwidth_at_half_scale(run):
    print("x8 bandwidth at half of full scale near the transistors' 53.6 MHz")
    freq, (out,) = read_wrdata(run / "ac_8.dat", 1, complex_values=True)
    assert abs(out[0]) == pytest.approx(8.0, rel=0.01)
    assert 48e6 < bandwidth_hz(freq, out) < 60e6


def test_switching_cycle(run):
    print("OUT at 0.78 V late in each on-time and back at the pedestal late in each off-time")
    t, (out, pg) = read_wrdata(run / "cycle.dat", 2)
    for start in (100e-9, 600e-9, 1100e-9):
        late_on = (t > start + 150e-9) & (t < start + 195e-9)
        late_off = (t > start + 400e-9) & (t < start + 495e-9)
        assert np.all(np.abs(out[late_on] - (0.30 + 8 * 0.06)) < 0.015)
        assert np.all(np.abs(out[late_off] - 0.30) < 0.01)


def test_missing_card_fails(tmp_path):
    print("a deck whose card is missing fails")
    shutil.copy(DECK, tmp_path / "model_card.sp")
    done = subprocess.run(["ngspice", "-b", "model_card.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0 or "Error" in done.stdout + done.stderr


@pytest.mark.parametrize("level", (30, 70))
def test_bandwidth_between_the_fits(run, level):
    print(f"x8 bandwidth at {level}% of full scale, where the model interpolates, against the Python chain")
    values = card_values()
    freq, (out,) = read_wrdata(run / f"ac_8_{level}.dat", 1, complex_values=True)
    sense = level / 100 * 0.12 + values["i_sense"] * values["r_sense"] * 10e-6 / values["i_bias"]
    share = values["gain8"] * (sense + values["curve8"] * sense * sense) / SWING_V
    chain = bench.chain_dynamics(freq, values, "8", share)
    assert bandwidth_hz(freq, out) == pytest.approx(bandwidth_hz(freq, chain), rel=0.01)


def test_open_bias_pin_warns(run):
    print("IBIAS left open: OUT loses its pedestal and the model says so")
    folder, status, log = variant(run, "open_pin", "ibias ibias 0 10u", "* IBIAS open")
    assert status == 0, log
    carried = re.findall(r"pucsen: IBIAS carries (\S+) A", log)
    assert carried and all(abs(float(value)) < 1e-9 for value in carried), log
    sense, (out,) = read_wrdata(folder / "transfer_8.dat", 1)
    assert out[0] < 0.05
    assert out[-1] == pytest.approx(8 * 0.12, abs=0.05)


def test_instance_parameters_are_refused(run):
    print("a parameter on the instance line stops ngspice; only the .model card takes it")
    _, status, log = variant(run, "instance", "n1 vin sw pg range ibias out 0 pucsen_model",
                          "n1 vin sw pg range ibias out 0 pucsen_model gain8=9")
    assert "unknown parameter (gain8)" in log
    assert "Simulation interrupted" in log
