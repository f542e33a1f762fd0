"""Tests of the converter deck's measurement"""

import numpy as np
import pytest

from benches.measure import MeasureError
from design.datasheet import converter

PERIOD = converter.PERIOD_S
IDEAL = {"i_bias": 10e-6, "i_sense": 0.0, "r_sense": 10.0, "gain8": 8.0, "gain24": 24.0, "curve8": 0.0,
         "curve24": 0.0, "offset8": 0.0, "offset24": 0.0}


def cycle_wave(gain, error_v=0.0, trip_at=300e-9, stop=converter.STOP_S, valley=0.05, step=1e-9):
    """A buck record in which OUT is exactly 0.30 V + G (sense + error_v) while the switch is on,
    and the comparator trips trip_at into each cycle at 90% of full scale. The switch opens
    10 ns after the trip."""
    time_s = np.arange(0, stop + step / 2, step)
    phase = time_s % PERIOD
    on = phase < trip_at + 10e-9
    full_scale = 0.96 / gain
    slope = 0.9 * full_scale / trip_at
    sense = np.where(on, slope * phase, 0.0)
    out = np.where(on, 0.30 + gain * (sense + error_v), 0.30)
    threshold = 0.30 + gain * (0.9 * full_scale + error_v) + 1e3 * (trip_at - phase)
    vin = np.full_like(time_s, 3.3)
    current = valley + sense
    return {"time": time_s, "out": out, "threshold": threshold, "vin": vin, "sw": vin - sense,
            "pg": np.where(on, 0.0, 3.3), "a": vin - np.where(on, sense, 0.45e-3), "inductor": current}


@pytest.mark.parametrize("gain", (8, 24))
def test_known_error_at_the_trip(gain):
    print(f"x{gain}: OUT 1 mV high at the input gives +1 mV and its share of full scale")
    result = converter.measure(cycle_wave(gain, error_v=1e-3), gain, "continuous", IDEAL)
    assert result["trips"] == 60
    assert result["mean_mv"] == pytest.approx(1.0, abs=0.01)
    assert result["mean_pct"] == pytest.approx(100 * 1e-3 / (0.96 / gain), abs=0.03)
    assert result["sense_pct"] == pytest.approx(90, abs=0.5)
    assert result["off_mv"] == pytest.approx(0.45, abs=1e-6)
    assert result["static_pct"] == pytest.approx(0, abs=1e-9)
    assert result["dynamic_pct"] == pytest.approx(result["mean_pct"], abs=1e-9)


def test_low_output_gives_a_negative_error():
    print("OUT 2 mV low at the input gives -2 mV, not +2 mV")
    assert converter.measure(cycle_wave(8, error_v=-2e-3), 8, "continuous", IDEAL)["mean_mv"] == pytest.approx(-2.0, abs=0.01)


def test_worst_error_is_the_largest_either_way():
    print("the worst error is the signed value of largest magnitude, in either order")
    assert converter.largest([0.5, -2.0, 1.0]) == -2.0
    assert converter.largest([-0.5, 2.0, -1.0]) == 2.0
    assert converter.largest([-1.0, 3.0]) == converter.largest([3.0, -1.0]) == 3.0


def test_trips_in_the_blanking_time_are_ignored():
    print("a crossing inside the 40 ns blanking time is not a trip")
    wave = cycle_wave(8)
    phase = wave["time"] % PERIOD
    spike = (phase > 10e-9) & (phase < 20e-9)
    wave["out"] = np.where(spike, 2.0, wave["out"])
    at, _, _ = converter.trips(wave)
    assert np.all(at % PERIOD > converter.BLANK_S)
    assert len(at) == 60


def test_a_leak_into_the_sense_node_shows_off_time():
    print("A pulled 1e-3 of the way to SW in the off-time reads 3.7 mV")
    wave = cycle_wave(8)
    off = wave["pg"] > 1
    wave["sw"] = np.where(off, -0.4, wave["sw"])
    wave["a"] = np.where(off, 3.3 - 1e-3 * 3.7, wave["a"])
    assert converter.off_time_level(wave) == pytest.approx(3.7e-3, rel=1e-9)


def test_missed_trips_and_wrong_conduction_fail():
    print("a cycle without a trip, or the wrong conduction mode, fails")
    wave = cycle_wave(8)
    late = wave["time"] > 30e-6
    wave["out"] = np.where(late, 0.30, wave["out"])
    with pytest.raises(MeasureError):
        converter.measure(wave, 8, "continuous", IDEAL)
    with pytest.raises(MeasureError):
        converter.measure(cycle_wave(8), 8, "discontinuous", IDEAL)
    with pytest.raises(MeasureError):
        converter.measure(cycle_wave(8, valley=0.0), 8, "continuous", IDEAL)


def test_short_or_garbled_record_fails(tmp_path):
    print("a record that stops early or is garbled fails")
    wave = cycle_wave(8, stop=20e-6, step=5e-9)
    columns = []
    for name in converter.VECTORS:
        columns += [wave["time"], wave[name]]
    np.savetxt(tmp_path / "short.dat", np.stack(columns, axis=1))
    with pytest.raises(MeasureError):
        converter.read_run(tmp_path / "short.dat")
    (tmp_path / "garbled.dat").write_text("0 1 2\nsimulation interrupted\n")
    with pytest.raises(MeasureError):
        converter.read_run(tmp_path / "garbled.dat")
    with pytest.raises((MeasureError, OSError)):
        converter.read_run(tmp_path / "missing.dat")


def test_static_error_from_the_card():
    print("a card offset of 1 mV, and 1 uA of bias through 10 ohm, give 1.01 mV of static error in x8")
    card = dict(IDEAL, offset8=1e-3, offset24=-2e-3, i_sense=1e-6)
    sense = np.array([0.05, 0.1])
    assert converter.static_errors(sense, 8, card) == pytest.approx([1.01e-3, 1.01e-3], abs=1e-12)
    print("x24 reads its own offset, -2 mV, with the opposite sign")
    assert converter.static_errors(sense, 24, card) == pytest.approx([-1.99e-3, -1.99e-3], abs=1e-12)
    print("2% more gain in x8 reads as 2% of the sense voltage")
    assert converter.static_errors(sense, 8, dict(IDEAL, gain8=8.16)) == pytest.approx(0.02 * sense, rel=1e-9)
