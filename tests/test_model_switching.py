"""Switching runs of the Verilog-A model with the default solver"""

import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from benches.measure import MeasureError, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "model_switching.sp"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
STOP_S = 20e-6
PERIOD_S = 500e-9
FAILURE = re.compile(r"Timestep too small|simulation\(s\) aborted|^\s*Error\b", re.M)
HOLD_TOLERANCE_V = 20e-6


def card_values(card):
    return {name: float(value) for name, value in re.findall(r"^\+ (\w+)=(\S+)$", card.read_text(), re.M)}


def run_problems(log, data_path):
    # reasons to reject a run: a stop, a solver other than the default, a short record
    problems = sorted({found.strip() for found in FAILURE.findall(log)})
    if "SPARSE" not in log:
        problems.append("not the default solver")
    try:
        time_s, _ = read_wrdata(data_path, 5)
    except (MeasureError, OSError) as error:
        return problems + [str(error)]
    if time_s[-1] < STOP_S * (1 - 1e-6):
        problems.append(f"the run ends at {time_s[-1] * 1e6:.3f} us")
    return problems


def hold_error(time_s, vin, node_a, expected):
    """Largest departure of VIN - A from the clamp's bias drop late in each off-time, after 1 us"""
    phase = (np.asarray(time_s) - 100e-9) % PERIOD_S
    late = (phase > 250e-9) & (phase < 490e-9) & (np.asarray(time_s) > 1e-6)
    if not np.any(late):
        raise MeasureError("no off-time in the record")
    return float(np.max(np.abs((np.asarray(vin) - np.asarray(node_a))[late] - expected)))


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_switching")
    print("compiling model/pucsen.va")
    done = subprocess.run(["openvaf", str(ROOT / "model" / "pucsen.va"), "-o", str(folder / "pucsen.osdi")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "pucsen.osdi"


@pytest.mark.parametrize("gain", (8, 24))
@pytest.mark.parametrize("corner", CORNERS)
def test_switching(compiled, tmp_path, corner, gain):
    card = ROOT / "model" / "cards" / f"pucsen_{corner}.spice"
    values = card_values(card)
    vdd = values["vin_nominal"]
    shutil.copy(card, tmp_path / "card.spice")
    shutil.copy(compiled, tmp_path / "pucsen.osdi")
    shutil.copy(DECK, tmp_path / DECK.name)
    (tmp_path / "case.spice").write_text(f".param vdd={vdd:g} range_level={vdd if gain == 24 else 0:g}\n")
    print(f"20 us of switching at {corner}, x{gain}, default solver")
    done = subprocess.run(["ngspice", "-b", DECK.name], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1",
                               "SPICE_USERINIT_DIR": str(tmp_path), "HOME": str(tmp_path)})
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert run_problems(log, tmp_path / "switching.dat") == []

    print("A held at VIN less the clamp's bias drop late in every off-time")
    time_s, (out, vin, sw, pg, node_a) = read_wrdata(tmp_path / "switching.dat", 5)
    expected = values["i_sense"] * values["r_clamp"] * 10e-6 / values["i_bias"]
    assert hold_error(time_s, vin, node_a, expected) < HOLD_TOLERANCE_V

    print("OUT follows the sense ramp late in the on-time")
    phase = (time_s - 100e-9) % PERIOD_S
    late_on = (phase > 150e-9) & (phase < 198e-9) & (time_s > 1e-6)
    gain_value = values[f"gain{gain}"]
    ideal = 0.30 + gain_value * (vin - sw + values[f"offset{gain}"])
    limit = values["out_high"]
    assert np.all(np.abs(np.minimum(out, limit) - np.minimum(ideal, limit))[late_on] < 0.06)


def test_checks_catch_a_stop_and_a_leak(tmp_path):
    print("a stopped run and a leaking sense node are both caught")
    time_s = np.linspace(0, STOP_S / 2, 10001)
    columns = [time_s, np.zeros_like(time_s)] * 5
    np.savetxt(tmp_path / "short.dat", np.stack(columns, axis=1))
    log = "Using SPARSE 1.3 as Direct Linear Solver\ndoAnalyses: TRAN:  Timestep too small; time = 8e-06\n"
    problems = run_problems(log, tmp_path / "short.dat")
    assert any("Timestep too small" in problem for problem in problems)
    assert any("ends at 10.000 us" in problem for problem in problems)
    assert run_problems("Using KLU as Direct Linear Solver\n", tmp_path / "missing.dat")[0] == "not the default solver"

    time_s = np.arange(0, 5e-6, 1e-9)
    vin = np.full_like(time_s, 3.3)
    phase = (time_s - 100e-9) % PERIOD_S
    off = phase > 204e-9
    sw = np.where(off, -0.4, 3.24)
    held = np.where(off, 3.3 - 0.45e-3, sw)
    leaking = held - np.where(off, 1e-4 * (3.3 - sw), 0)
    assert hold_error(time_s, vin, held, 0.45e-3) < 1e-9
    assert hold_error(time_s, vin, leaking, 0.45e-3) == pytest.approx(1e-4 * 3.7, rel=1e-6)
    with pytest.raises(MeasureError):
        hold_error(time_s[:100], vin[:100], held[:100], 0.45e-3)
