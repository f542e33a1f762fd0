"""Tests of the finger merge of extracted netlists"""

import pytest

from pucsen import netlist

FINGERS = """* two blocks of fingers
.subckt cell A B G VIN GND
X0 A G B VIN sg13_hv_pmos ad=1.9p pd=10.38u as=1.0p ps=5.0u w=10u l=0.45u pre_layout=0
X1 B G A VIN sg13_hv_pmos ad=1.0p pd=5.0u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X2 A G B VIN sg13_hv_pmos ad=1.9p pd=10.38u as=1.0p ps=5.0u w=10u l=1u pre_layout=0
X3 A G GND GND sg13_hv_nmos w=4u l=0.5u
X4 A B cap_cmim l=2u w=2u
Cw0 A GND 1e-15
.ends cell
"""


def merged_devices(text):
    lines, before, after = netlist.merge_fingers(text.splitlines())
    return [line for line in lines if line.startswith("X")], before, after


def test_parallel_fingers_join_with_their_areas():
    print("netlist: two fingers of one device, one drawn the other way round")
    devices, before, after = merged_devices(FINGERS)
    assert (before, after) == (4, 3)
    first = devices[0].split()
    assert first[:6] == ["X0", "A", "G", "B", "VIN", "sg13_hv_pmos"]
    settings = dict(field.split("=") for field in first[6:])
    assert settings["w"] == "20u" and settings["ng"] == "2" and settings["l"] == "0.45u"
    # the flipped finger's source area is on the drain side of the first
    assert float(settings["ad"]) == pytest.approx(3.8e-12)
    assert float(settings["as"]) == pytest.approx(2.0e-12)
    assert float(settings["pd"]) == pytest.approx(20.76e-6)


def test_other_length_and_other_lines_stay():
    print("netlist: a finger of another length and the capacitors are kept apart")
    devices, _, _ = merged_devices(FINGERS)
    assert [d.split()[0] for d in devices] == ["X0", "X2", "X3", "X4"]
    lines, _, _ = netlist.merge_fingers(FINGERS.splitlines())
    assert "Cw0 A GND 1e-15" in lines and ".ends cell" in lines


def test_garbled_and_missing_inputs_fail(tmp_path):
    print("netlist: garbled and missing netlists")
    with pytest.raises(netlist.NetlistError):
        netlist.merge_fingers(["X0 A G B VIN sg13_hv_pmos w=10q l=0.45u"])
    with pytest.raises(netlist.NetlistError):
        netlist.merge_fingers(["X0 A G B VIN sg13_hv_pmos l=0.45u"])
    with pytest.raises(netlist.NetlistError):
        netlist.merge_fingers(["X0 A G B VIN sg13_hv_pmos w=10u l=0.45u stray"])
    assert netlist.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert netlist.main([str(empty), str(tmp_path / "out.spice")]) == 1
