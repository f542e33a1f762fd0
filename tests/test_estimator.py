"""Tests of the pole and zero estimator"""

import importlib.util
import math
import pathlib

import numpy as np
import pytest

from benches import measure
from pucsen import estimator, opextract

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = pathlib.Path(__file__).resolve().parent.parent
AIM = 0.25


def exact_poles_hz(circuit):
    # eigenvalues of the nodal matrices; every node of these circuits holds a capacitor
    g = circuit.freeze()
    c = circuit.capacitance_matrix()
    assert np.linalg.matrix_rank(c) == c.shape[0], "a node without capacitance"
    eigen = np.linalg.eigvals(np.linalg.solve(c, -g))
    return sorted(abs(e) / (2 * math.pi) for e in eigen)


def common_source_cascade():
    circuit = estimator.SmallSignalCircuit()
    circuit.add_resistor("rs", "g1", "0", 10e3)
    circuit.add_capacitor("cgs1", "g1", "0", 100e-15)
    circuit.add_capacitor("cgd1", "g1", "d1", 20e-15)
    circuit.add_vccs("gm1", "d1", "0", "g1", "0", 1e-3)
    circuit.add_resistor("r1", "d1", "0", 50e3)
    circuit.add_capacitor("cgs2", "d1", "0", 100e-15)
    circuit.add_capacitor("cgd2", "d1", "d2", 20e-15)
    circuit.add_vccs("gm2", "d2", "0", "d1", "0", 1e-3)
    circuit.add_resistor("r2", "d2", "0", 50e3)
    circuit.add_capacitor("cload", "d2", "0", 200e-15)
    return circuit


def reversed_order(circuit):
    # the same circuit with every element list and so every node number in the opposite order
    mirror = estimator.SmallSignalCircuit()
    mirror.conductances = circuit.conductances[::-1]
    mirror.transconductances = circuit.transconductances[::-1]
    mirror.capacitances = circuit.capacitances[::-1]
    mirror.grounded = set(circuit.grounded)
    return mirror


def exact_pair(circuit, index=1):
    # natural frequency in hertz and Q of the eigenvalue at the given rank
    g = circuit.freeze()
    c = circuit.capacitance_matrix()
    eigen = sorted(np.linalg.eigvals(np.linalg.solve(c, -g)), key=abs)[index]
    return abs(eigen) / (2 * math.pi), abs(eigen) / (-2 * eigen.real)


def source_follower_after_common_source(load=300e-15, drain_ohms=50e3):
    # a common-source stage with Cgd, then a source follower driven through its Cgs
    circuit = estimator.SmallSignalCircuit()
    circuit.add_resistor("rs", "g1", "0", 20e3)
    circuit.add_capacitor("cgs1", "g1", "0", 100e-15)
    circuit.add_capacitor("cgd1", "g1", "d1", 10e-15)
    circuit.add_vccs("gm1", "d1", "0", "g1", "0", 1e-3)
    circuit.add_resistor("r1", "d1", "0", drain_ohms)
    circuit.add_capacitor("cd1", "d1", "0", 20e-15)
    circuit.add_capacitor("cgs2", "d1", "o", 60e-15)
    circuit.add_vccs("gm2", "0", "o", "d1", "o", 0.5e-3)
    circuit.add_resistor("rload", "o", "0", 50e3)
    circuit.add_resistor("rds2", "o", "0", 200e3)
    circuit.add_capacitor("cload", "o", "0", load)
    return circuit


def residue_coupled_nodes(transconductance):
    # x shunts first; a and b lie within a decade, joined by a drawn capacitor and a transconductance
    circuit = estimator.SmallSignalCircuit()
    circuit.add_resistor("rx", "x", "0", 1e6)
    circuit.add_capacitor("cx", "x", "0", 1e-12)
    circuit.add_resistor("ra", "a", "0", 10e3)
    circuit.add_capacitor("ca", "a", "0", 100e-15)
    circuit.add_resistor("rb", "b", "0", 10e3)
    circuit.add_capacitor("cb", "b", "0", 150e-15)
    circuit.add_capacitor("ccross", "a", "b", 20e-15)
    circuit.add_vccs("gab", "b", "0", "a", "0", transconductance)
    return circuit


def two_miller_branches():
    # two capacitors from the gate of the second stage, each with its own nulling resistor
    circuit = miller_two_stage(0.0)
    for branch, ohms, farads in (("24", 1e3, 0.4e-12), ("8", 600.0, 0.6e-12)):
        circuit.add_resistor(f"rz{branch}", "y", f"m{branch}", ohms)
        circuit.add_capacitor(f"cc{branch}", f"m{branch}", "x", farads)
        circuit.add_capacitor(f"cwire{branch}", f"m{branch}", "0", 3e-15)
    return circuit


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
    elif cc:
        circuit.add_capacitor("cc", "x", "y", cc)
    circuit.grounded.add("in")
    return circuit


def test_lone_rc_shunt():
    assert estimator.rc_pole_hz(1e3, 1e-9) == pytest.approx(159154.9, rel=1e-6)
    circuit = estimator.SmallSignalCircuit()
    circuit.add_resistor("r", "n", "0", 1e3)
    circuit.add_capacitor("c", "n", "0", 1e-9)
    poles, order = estimator.estimate_poles(circuit)
    print(f"lone RC: {poles[0]:.7g} Hz against 159154.9 Hz")
    assert poles == [pytest.approx(159154.9, rel=1e-6)]
    assert order == ["n"]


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


SMALL_CIRCUITS = [
    pytest.param(common_source_cascade, id="common_source_cascade"),
    pytest.param(lambda: miller_two_stage(1e-12, rz=2e3), id="miller_nulling_resistor"),
    pytest.param(two_miller_branches, id="two_miller_branches"),
]


@pytest.mark.parametrize("build", SMALL_CIRCUITS)
@pytest.mark.parametrize("arrange", [lambda c: c, reversed_order], ids=["as_built", "reversed"])
def test_first_two_poles_against_eigenvalues(build, arrange):
    poles, order = estimator.estimate_poles(arrange(build()), count=2)
    exact = exact_poles_hz(build())
    errors = [estimate / reference - 1 for estimate, reference in zip(poles, exact)]
    for index in range(2):
        print(f"pole {index + 1}: estimate {poles[index]:.4g} Hz at {order[index]}, "
              f"exact {exact[index]:.4g} Hz, {100 * errors[index]:+.1f}%")
    assert all(abs(error) <= AIM for error in errors)


def test_miller_shunt_keeps_the_capacitor():
    # with x shunted, y sees gm2 divided by C1 and Cc, and C2 plus C1 in series with Cc
    poles, order = estimator.estimate_poles(miller_two_stage(1e-12), count=2)
    c1, c2, cc = 50e-15, 1e-12, 1e-12
    divided = 1e-3 * cc / (c1 + cc) + 1 / 1e5
    expected = divided / (2 * math.pi * (c2 + c1 * cc / (c1 + cc)))
    print(f"second pole {poles[1]:.4g} Hz against {expected:.4g} Hz")
    assert order == ["x", "y"]
    assert poles[1] == pytest.approx(expected, rel=1e-3)


def test_switch_between_two_gates_is_a_wire():
    # a 300 ohm switch ties two Miller-loaded nodes, so both shunt together
    circuit = miller_two_stage(0.5e-12)
    circuit.add_resistor("rswitch", "x", "xs", 300.0)
    circuit.add_capacitor("cc8", "xs", "y", 0.5e-12)
    poles, order = estimator.estimate_poles(circuit, count=2)
    exact = exact_poles_hz(circuit)
    print(f"first pole {poles[0]:.4g} Hz at {order[0]}, exact {exact[0]:.4g} Hz")
    assert order[0] == "x+xs"
    assert poles[0] == pytest.approx(exact[0], rel=0.05)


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
    assert order == ["x"]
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


def test_rational_fit_finds_poles_and_drops_doublet():
    # 1e4 gain, poles at 100 Hz and 50 MHz, a doublet at 2 MHz (pole) and 2.2 MHz (zero)
    freq = np.logspace(0, 9.5, 400)
    s = 2j * np.pi * freq
    poles = [100.0, 50e6, 2e6]
    response = 1e4 * (1 + s / (2 * np.pi * 2.2e6))
    for pole in poles:
        response = response / (1 + s / (2 * np.pi * pole))
    fit = estimator.fitted_loop_poles(freq, response)
    print(f"fit order {fit['order']}: poles {fit['poles_hz']}, doublets {fit['doublets_hz']}")
    assert fit["poles_hz"][:2] == [pytest.approx(100.0, rel=1e-3), pytest.approx(50e6, rel=1e-3)]
    # the zero of a response with no direct term comes out within 1%
    assert fit["doublets_hz"][0] == (pytest.approx(2e6, rel=1e-3), pytest.approx(2.2e6, rel=0.01))


def test_rational_fit_that_misses_fails():
    freq = np.logspace(0, 9, 200)
    delayed = np.exp(-2j * np.pi * freq * 1e-9) / (1 + 1j * freq / 1e3)
    with pytest.raises(estimator.OperatingPointError, match="no rational fit"):
        estimator.fitted_loop_poles(freq, delayed, orders=range(2, 5, 2))


def test_kit_resistor_end_capacitance():
    # the same 8.47 fF that an AC probe of rppd w=1u l=120u shows at one end
    farads = opextract.resistor_end_farads({"w": "1u", "l": "120u", "b": "0"})
    print(f"rppd end capacitance {farads * 1e15:.3f} fF")
    assert farads == pytest.approx(8.47e-15, rel=0.01)
    assert opextract.spice_number("10meg") == pytest.approx(1e7)
    with pytest.raises(opextract.ExtractError):
        opextract.spice_number("{w}")


def test_residue_transconductance_leaves_nodes_uncoupled():
    # 2.6e-8 S against 1e-4 S of own conductance is the buffer's tail and OUT case (2.6e-4)
    for order, arrange in (("as built", lambda c: c), ("reversed", reversed_order)):
        circuit = arrange(residue_coupled_nodes(2.6e-8))
        steps = estimator.shunt_steps(circuit, count=3)
        exact = exact_poles_hz(arrange(residue_coupled_nodes(2.6e-8)))
        print(f"residue, {order}: " + ", ".join(f"{s['pole_hz']:.4g} Hz at {s['node']}" for s in steps)
              + f"; exact {', '.join(f'{e:.4g}' for e in exact)}")
        assert all(s["coupled"] is None for s in steps)
        assert [s["node"] for s in steps] == ["x", "b", "a"]
        for estimate, reference in zip([s["pole_hz"] for s in steps], exact):
            assert estimate == pytest.approx(reference, rel=AIM)


def test_real_transconductance_couples_nodes():
    # a gain of 5 from a to b across the same capacitor is a coupled pair
    for arrange in (lambda c: c, reversed_order):
        steps = estimator.shunt_steps(arrange(residue_coupled_nodes(5e-4)), count=3)
        print("coupled: " + ", ".join(f"{s['pole_hz']:.4g} Hz at {s['node']} with {s['coupled']}" for s in steps))
        assert {s["coupled"] for s in steps[1:]} == {"a", "b"}


def test_follower_pair_is_complex():
    # exact pair 239 MHz with Q 0.63; the pair's quadratic gives 228 MHz with Q 0.72
    for order, arrange in (("as built", lambda c: c), ("reversed", reversed_order)):
        steps = estimator.shunt_steps(arrange(source_follower_after_common_source()), count=3)
        natural, quality = exact_pair(source_follower_after_common_source())
        first = exact_poles_hz(source_follower_after_common_source())[0]
        pair = [s for s in steps if s["q"] is not None]
        print(f"follower, {order}: first {steps[0]['pole_hz']:.4g} Hz against {first:.4g} Hz, pair "
              f"{pair[0]['pole_hz']:.4g} Hz Q {pair[0]['q']:.2f} against {natural:.4g} Hz Q {quality:.2f}")
        assert steps[0]["node"] == "g1" and steps[0]["q"] is None
        assert steps[0]["pole_hz"] == pytest.approx(first, rel=AIM)
        assert sorted(s["node"] for s in pair) == ["d1", "o"]
        assert pair[0]["pole_hz"] == pytest.approx(natural, rel=AIM)
        assert pair[0]["q"] == pytest.approx(quality, rel=AIM)
        assert 0.5 < quality < 0.7
        distinct = estimator.distinct_poles(steps)
        assert len(distinct) == 2 and distinct[1][1] == pytest.approx(pair[0]["q"])


def test_follower_gate_source_split():
    # Section 2.3 splits Cgs by the forward gain A = 0.744, which leaves C (1 - 1/A) = -0.34 Cgs on
    # the output; the reverse gain is zero and leaves all of it there
    circuit = estimator.SmallSignalCircuit()
    circuit.add_resistor("rgate", "d1", "0", 50e3)
    circuit.add_capacitor("cgs", "d1", "o", 60e-15)
    circuit.add_vccs("gm", "0", "o", "d1", "o", 0.5e-3)
    circuit.add_resistor("rload", "o", "0", 1 / 0.172e-3)
    circuit.add_capacitor("cload", "o", "0", 300e-15)
    g, c = circuit.freeze(), circuit.capacitance_matrix()
    out = circuit.node("o")
    ohms = 1 / (0.5e-3 + 0.172e-3)
    gain = 0.5e-3 * ohms
    forward = estimator.node_time_constants(g, c, "forward")[0][out]
    reverse = estimator.node_time_constants(g, c, "reverse")[0][out]
    print(f"follower output: forward {forward * 1e12:.1f} ps, reverse {reverse * 1e12:.1f} ps")
    assert forward == pytest.approx(ohms * (300e-15 + 60e-15 * (1 - 1 / gain)), rel=1e-6)
    assert reverse == pytest.approx(ohms * 360e-15, rel=1e-6)
    # the first pole still takes the exact sum of the reverse time constants
    assert estimator.estimate_poles(circuit, count=1)[0][0] == pytest.approx(
        1 / (2 * math.pi * np.trace(c @ np.linalg.inv(g))), rel=1e-9)


@pytest.mark.parametrize("split", ["forward", "reverse"])
def test_follower_splits_against_eigenvalues(split):
    # the follower's output is the second pole: a 1 pF load behind 5 kohm at the gate
    circuit = source_follower_after_common_source(load=1e-12, drain_ohms=5e3)
    poles, order = estimator.estimate_poles(circuit, count=3, split=split)
    exact = exact_poles_hz(source_follower_after_common_source(load=1e-12, drain_ohms=5e3))
    print(f"{split} split: " + ", ".join(f"{p:.4g} Hz at {n} against {e:.4g} Hz ({100 * (p / e - 1):+.1f}%)"
                                         for p, n, e in zip(poles, order, exact)))
    assert order[1] == "o"
    assert poles[1] == pytest.approx(exact[1], rel=AIM)


def test_parallel_nulling_branches_share_one_zero():
    # the numerator gm (1 + s t24)(1 + s t8) - s C24 (1 + s t8) - s C8 (1 + s t24) has its root
    # at 254.9 MHz, right half plane, and one at -414 MHz beside the branches' own poles
    zeros = dict(estimator.estimate_zeros(two_miller_branches()))
    print(f"parallel branches: {zeros}")
    assert "cc24" not in zeros and "cc8" not in zeros
    assert zeros["cc24+cc8"] == pytest.approx(254.9e6, rel=0.01)


def gate_behind_source_loop(gate_farads):
    # a common-gate device whose gate is reached only through its Cgs, like the pair's gate
    text = "\n".join([
        "break load drive",
        "g gin 0 s load 0 1e-4",
        "r rs s 0 1e4",
        "c cs s 0 2e-13",
        "m mcg x pg s 0 1e-4 1e-7 0 1e-14 0 0 0 0",
        "r rpg pg 0 1e4",
        f"c cpg pg 0 {gate_farads}",
        "r r1 x 0 1e6",
        "c cc x drive 1e-12",
        "g gm2 drive 0 x 0 1e-3",
        "r r2 drive 0 1e5",
    ]) + "\n"
    return text


@pytest.mark.parametrize("gate_farads", [2e-13, 3e-14, 1e-15])
def test_gate_reached_through_its_cgs_stays_in_the_loop(tmp_path, gate_farads):
    # the gate stays a node of the loop, and the rebuilt margin stays near the exact one
    path = tmp_path / "gate.op"
    path.write_text(gate_behind_source_loop(gate_farads))
    circuit = estimator.read_operating_point(path)
    quiet = estimator.ground_quiet_nodes(circuit)
    assert "pg" not in quiet and "pg" in circuit.nodes
    freq = np.logspace(0, 10, 2000)
    exact_margin, exact_crossover = measure.phase_margin_deg(freq, estimator.loop_gain(circuit, freq))
    crossover, margin = estimator.predicted_margin(circuit)
    print(f"gate with {gate_farads * 1e15:g} fF: {crossover / 1e6:.2f} MHz, {margin:.1f} deg against "
          f"{exact_crossover / 1e6:.2f} MHz, {exact_margin:.1f} deg")
    assert crossover == pytest.approx(exact_crossover, rel=0.05)
    assert abs(margin - exact_margin) <= 10


@pytest.mark.xfail(strict=True, reason="listed miss: first pole -42.3% (29.6 against 51.3 MHz), the first two "
                                      "poles lie 1.6 apart and their sum of time constants counts both")
def test_follower_first_pole_when_poles_cluster():
    circuit = source_follower_after_common_source(load=1e-12, drain_ohms=5e3)
    poles, _ = estimator.estimate_poles(circuit, count=1)
    exact = exact_poles_hz(source_follower_after_common_source(load=1e-12, drain_ohms=5e3))
    print(f"clustered first pole: {poles[0]:.4g} Hz against {exact[0]:.4g} Hz ({100 * (poles[0] / exact[0] - 1):+.1f}%)")
    assert poles[0] == pytest.approx(exact[0], rel=AIM)


def test_extracted_drain_and_source_are_oriented():
    volts = {"v(hi)": 3.1, "v(lo)": 2.8}
    value = volts.__getitem__
    assert opextract.oriented("sg13_hv_pmos", ["hi", "g", "lo", "vin"], value) == ["lo", "g", "hi", "vin"]
    assert opextract.oriented("sg13_hv_pmos", ["lo", "g", "hi", "vin"], value) == ["lo", "g", "hi", "vin"]
    assert opextract.oriented("sg13_hv_nmos", ["lo", "g", "hi", "0"], value) == ["hi", "g", "lo", "0"]
    assert opextract.oriented("sg13_hv_nmos", ["hi", "g", "lo", "0"], value) == ["hi", "g", "lo", "0"]


def test_placement_fails_on_a_missing_branch(tmp_path):
    spec = importlib.util.spec_from_file_location("place", ROOT / "design" / "estimate" / "place.py")
    place = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(place)
    path = tmp_path / "branch.op"
    path.write_text("\n".join([
        "r rz y m 2e4",
        "c cc m x 1e-13",
        "c cc.wire m x 1e-12",
        "r rx x 0 1e6",
    ]) + "\n")
    circuit = estimator.read_operating_point(path)
    capacitor, resistor = place.branch_elements(circuit, path, ("m", "x"), ("y", "m"))
    assert capacitor[0] == "cc" and resistor[0] == "rz"
    with pytest.raises(place.PlaceError, match="no capacitor between m and y"):
        place.branch_elements(circuit, path, ("m", "y"), None)
    with pytest.raises(place.PlaceError, match="0 resistors between x and y"):
        place.branch_elements(circuit, path, ("m", "x"), ("x", "y"))
