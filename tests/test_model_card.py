"""Tests of the Verilog-A model with the typical card"""

import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from benches.measure import read_wrdata
from pucsen.model_fit import bandwidth_hz

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "model_card.sp"
CYCLE = ROOT / "tests" / "cases" / "model_cycle.sp"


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
    return folder


def test_transfer_in_both_ranges(run):
    print("OUT from 0.30 V to 1.26 V in both ranges")
    for gain, full_scale in ((8, 0.12), (24, 0.04)):
        sense, (out,) = read_wrdata(run / f"transfer_{gain}.dat", 1)
        assert out[0] == pytest.approx(0.30, abs=0.01)
        assert out[-1] == pytest.approx(0.30 + gain * full_scale, abs=0.015)
        slope = (out[-2] - out[1]) / (sense[-2] - sense[1])
        assert slope == pytest.approx(gain, rel=0.01)


def test_bandwidth_at_half_scale(run):
    print("x8 bandwidth at half of full scale near the transistors' 32 MHz")
    freq, (out,) = read_wrdata(run / "ac_8.dat", 1, complex_values=True)
    assert abs(out[0]) == pytest.approx(8.0, rel=0.01)
    assert 28e6 < bandwidth_hz(freq, out) < 36e6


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
