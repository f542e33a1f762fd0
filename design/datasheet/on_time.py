#!/usr/bin/env python3
"""On-time sweep of the cycle bench"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from benches import measure
from design.datasheet.rst import list_table
from benches.sim import ROOT, RunError, run_folder, signoff_sim

OUT = ROOT / "build" / "on_time"
DOC = ROOT / "doc" / "on_time.rst"
CORNERS = ("tt", "ss_cold", "ss_hot")
GAINS = (8, 24)
ON_TIMES_NS = (60, 80, 100, 120)
LIMIT_PCT = 5.0


def sweep_point(folder, gain):
    t, (vs, out, _, pg, vin) = measure.read_wrdata(folder / "cycle.dat", 5)
    return measure.cycle_tracking(t, vs, out, pg, vin, float(gain))


def least_on_time(points):
    # the shortest asked on-time from which every longer one holds the limit at the end of
    # the on-time, and in the blanked window where it has one
    def holds(result):
        blanked = result["track_error_pct"]
        return result["end_error_pct"] <= LIMIT_PCT and (blanked is None or blanked <= LIMIT_PCT)

    least = None
    for on_time in sorted(points, reverse=True):
        if not holds(points[on_time]):
            break
        least = on_time
    return least


def percent(value):
    return "within blanking" if value is None else f"{value:.2f}"


def write_doc(command, results):
    rows = []
    for corner in CORNERS:
        for gain in GAINS:
            for on_time in ON_TIMES_NS:
                result = results[corner, gain][on_time]
                rows.append((corner, f"x{gain}", str(on_time), f"{result['on_time_ns']:.1f}",
                             f"{result['end_error_pct']:.2f}", percent(result["track_error_pct"])))
    least = {key: least_on_time(points) for key, points in results.items()}
    overall = None if None in least.values() else max(least.values())

    lines = [
        "Minimum on-time",
        "===============",
        "",
        "This page is written by ``make on-time`` (``design/datasheet/on_time.py``), so change the script rather than the page.",
        "",
        "OUT follows the sense voltage only once the loop has recovered from the turn-on edge, "
        "so a converter that trips its peak-current comparator early in the on-time reads an "
        "error. The cycle bench is run here at shorter on-times (``on_time_ns``). It sets the "
        "stiff output rail to the value whose duty gives that on-time at 2 MHz, so the inductor "
        "current still ramps from 67% to 90% of full scale. Below about 90 ns that rail is "
        "negative, which the bench accepts because SW still swings between VIN less the switch "
        "drop and one diode below ground.",
        "",
        "The function rows blank the first 100 ns after turn-on, so an on-time of 100 ns or "
        "less has no window for ``track_error_pct`` (the cycle measurement stops with an error "
        "there). The sweep therefore also reads ``end_error_pct``, the largest error over the "
        "last 20 ns of each on-time, where a peak-current comparator trips. The least on-time "
        f"is the shortest one from which every longer on-time holds the {LIMIT_PCT:g}% limit of "
        "the function rows in both figures. At the same ripple a shorter on-time has a steeper "
        "ramp, so OUT lags further behind it and the error at the end of the on-time grows.",
        "",
        "You run the sweep with ``make on-time``, which calls::",
        "",
        f"    {command}",
        "",
        "and reads each run's ``cycle.dat`` with ``benches/measure.py``. The figures are from "
        "the extracted pucsen_core and the schematics of the other blocks.",
        "",
        "Results",
        "-------",
        "",
    ]
    lines += list_table(("Corner", "Range", "Asked on-time (ns)", "Measured on-time (ns)", "end_error_pct (%)",
                         "track_error_pct (%)"), rows)
    lines += list_table(("Corner", "Range", "Least on-time (ns)"),
                        [(corner, f"x{gain}", value if value is not None else "none of the swept on-times")
                         for (corner, gain), value in least.items()])
    if overall is None:
        lines.append(f"At least one corner and range misses the {LIMIT_PCT:g}% limit at every "
                     f"swept on-time up to {ON_TIMES_NS[-1]} ns.")
    else:
        lines.append(f"The least on-time that holds the {LIMIT_PCT:g}% limit at every swept corner "
                     f"and in both ranges is {overall} ns.")
    DOC.write_text("\n".join(lines) + "\n")
    return overall


def main():
    # run every on-time, corner and range
    try:
        command, _ = signoff_sim(["cycle"], CORNERS,
                                 {"nominal_gain": GAINS, "on_time_ns": ON_TIMES_NS}, OUT)
    except RunError as error:
        print(f"on-time: {error}")
        return 1
    command = command.replace(str(OUT), str(OUT.relative_to(ROOT)))

    # measure each run from its waveforms
    results = {}
    try:
        for corner in CORNERS:
            for gain in GAINS:
                points = results.setdefault((corner, gain), {})
                for on_time in ON_TIMES_NS:
                    folder = run_folder(OUT, "cycle", corner, nominal_gain=gain, on_time_ns=on_time)
                    points[on_time] = sweep_point(folder, gain)
                    print(f"on-time: {corner} x{gain} {on_time} ns: "
                          f"end {points[on_time]['end_error_pct']:.2f}%, "
                          f"blanked {percent(points[on_time]['track_error_pct'])}", flush=True)
    except (RunError, measure.MeasureError) as error:
        print(f"on-time: {error}")
        return 1

    # write the table
    overall = write_doc(command, results)
    print(f"on-time: least on-time {overall} ns, table in {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
