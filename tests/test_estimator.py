"""Tests of the pole and zero estimator"""

import math
import pathlib

import numpy as np
import pytest

from pucsen import estimator

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def exact_poles_hz(circuit):
    g = circuit.freeze()
    size = g.shape[0]
    c = np.zeros((size, size))
    for _, a, b, value in circuit.capacitances:
        estimator.stamp(c, circuit.node(a), circuit.node(b), value)
    eigen = np.linalg.eigvals(np.linalg.solve(c, -g)) if np.linalg.matrix_rank(c) == size else None
    return sorted(abs(e) / (2 * math.pi) for e in eigen)


def miller_two_stage(cc, rz=0.0):
    circuit = estimator.SmallSignalCircuit()
    circuit.add_vccs("gm1", "x", "0", "0", "in", 1e-4)
    circuit.add_resistor("r1", "x", "0", 1e6)
    circuit.add_capacitor("c1", "x", "0", 50e-15)
    circuit.add_vccs("gm2", "y", "0", "x", "0", 1e-3)
    circuit.add_resistor("r2", "y", "0", 1e5)
    circuit.add_capacitor("c2", "y", "0", 1e-12)
    if rz:
        circuit.add_resistor("rz", "x", "z", rz)
        circuit.add_capacitor("cc", "z", "y", cc)
    else:
        circuit.add_capacitor("cc", "x", "y", cc)
    circuit.grounded.add("in")
    return circuit


def test_lone_rc_shunt():
    assert estimator.rc_pole_hz(1e3, 1e-9) == pytest.approx(159154.9, rel=1e-6)
    circuit = estimator.SmallSignalCircuit()
    circuit.add_resistor("r", "n", "0", 1e3)
    circuit.add_capacitor("c", "n", "0", 1e-9)
    poles, order = estimator.estimate_poles(circuit)
    assert poles == [pytest.approx(159154.9, rel=1e-6)]
    assert order == ["c"]


def test_dominant_terms_of_fourth_order_polynomial():
    roots = estimator.dominant_term_roots([1, 57, 361, 555, 250])
    assert roots == pytest.approx([-0.45045, -1.53740, -6.33333, -57.0], rel=1e-4)
    exact = sorted(np.roots([1, 57, 361, 555, 250]).real, reverse=True)
    assert exact == pytest.approx([-1, -1, -5, -50], abs=1e-3)


def test_coupled_poles_in_both_orders():
    low_first = estimator.coupled_poles_hz(1e6, 4e6)
    high_first = estimator.coupled_poles_hz(4e6, 1e6)
    assert low_first == pytest.approx((0.8e6, 3.2e6))
    assert high_first == pytest.approx(low_first)


def test_miller_poles_against_eigenvalues():
    circuit = miller_two_stage(1e-12)
    poles, order = estimator.estimate_poles(circuit, count=2)
    exact = exact_poles_hz(miller_two_stage(1e-12))
    assert order[0] == "cc"
    assert poles[0] == pytest.approx(exact[0], rel=0.05)
    assert poles[1] == pytest.approx(exact[1], rel=0.25)


def test_miller_zero_moves_with_nulling_resistor():
    plain = dict(estimator.estimate_zeros(miller_two_stage(1e-12)))
    assert plain["cc"] == pytest.approx(1e-3 / (2 * math.pi * 1e-12), rel=1e-6)
    nulled = dict(estimator.estimate_zeros(miller_two_stage(1e-12, rz=1e3)))
    assert "cc" not in nulled
    moved = dict(estimator.estimate_zeros(miller_two_stage(1e-12, rz=2e3)))
    assert moved["cc"] == pytest.approx(-1 / (2 * math.pi * 1e-12 * 1e3), rel=1e-6)


def test_operating_point_file_is_read():
    circuit = estimator.read_operating_point(CASES / "two_stage.op")
    poles, _ = estimator.estimate_poles(circuit, count=2)
    assert poles[0] == pytest.approx(1.6e3, rel=0.1)


def test_garbled_operating_point_fails():
    with pytest.raises(estimator.OperatingPointError, match="garbled.op:4"):
        estimator.read_operating_point(CASES / "garbled.op")


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(estimator.OperatingPointError, match="missing"):
        estimator.read_operating_point(tmp_path / "none.op")


def test_effective_second_pole_counts_zeros():
    # a left-half-plane zero at 200 MHz leads, so 100 MHz of lag becomes 200 MHz
    assert estimator.effective_second_pole(100e6, [("cc", -200e6)]) == pytest.approx(200e6)
    assert estimator.effective_second_pole(100e6, [("cgd", 100e6)]) == pytest.approx(50e6)
    with pytest.raises(estimator.OperatingPointError):
        estimator.effective_second_pole(100e6, [("cc", -50e6)])


def test_opened_loop_grounds_what_it_cannot_reach(tmp_path):
    # a two-stage loop opened at the second gate, with a bias node and an off branch beside it
    text = "\n".join([
        "ground vin",
        "break load drive",
        "g gm1 x 0 load 0 1e-4",
        "r r1 x 0 1e6",
        "g gm2 drive 0 x 0 1e-3",
        "r r2 drive 0 1e5",
        "c cc x drive 1e-12",
        "c cload load 0 2e-13",
        "r rbias bias 0 1e6",
        "c cbias bias 0 1e-9",
        "m mswitch branch 0 x 0 0 1e-12 0 0 0 0 0 0",
        "c cbranch branch drive 1e-12",
    ]) + "\n"
    path = tmp_path / "loop.op"
    path.write_text(text)
    circuit = estimator.read_operating_point(path)
    quiet = estimator.ground_quiet_nodes(circuit)
    assert "bias" in quiet
    assert all(cap[0] != "cbranch" for cap in circuit.capacitances)
    # the load capacitance moved to the driver side of the break
    assert ("cload", "drive", "0", 2e-13) in circuit.capacitances
    poles, order = estimator.estimate_poles(circuit, count=1)
    assert order == ["cc"]
    assert poles[0] == pytest.approx(1 / (2 * math.pi * 1e-12 * (1e6 + 1e5 + 1e-3 * 1e6 * 1e5)), rel=0.05)


def test_zero_through_nulling_resistor_and_switch():
    circuit = miller_two_stage(1e-12)
    circuit.capacitances = [c for c in circuit.capacitances if c[0] != "cc"]
    circuit.add_resistor("rz", "y", "m", 3e3)
    circuit.add_capacitor("cc", "m", "k", 1e-12)
    circuit.add_resistor("rswitch", "k", "x", 1e3)
    zeros = dict(estimator.estimate_zeros(circuit))
    assert zeros["cc"] == pytest.approx(-1 / (2 * math.pi * 1e-12 * 3e3), rel=1e-6)


def test_predicted_margin_of_two_stage_miller():
    circuit = miller_two_stage(1e-12)
    circuit.input, circuit.output = "in", "y"
    crossover, margin = estimator.predicted_margin(circuit, count=2)
    # gain-bandwidth gm1 / Cc, and the second pole near gm2 / (C1 + C2) less the plain zero
    assert crossover == pytest.approx(1e-4 / (2 * math.pi * 1e-12), rel=0.1)
    assert 60 < margin < 90
