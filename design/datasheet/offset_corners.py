#!/usr/bin/env python3
"""Offset over the corners with both bias schemes"""

import csv
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from benches.sim import ROOT, RunError, signoff_sim  # noqa: E402
from design.datasheet.rst import list_table  # noqa: E402

OUT = ROOT / "build" / "offset_corners"
DOC = ROOT / "doc" / "offset_corners.rst"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
GAINS = (8, 24)
SCHEMES = (0, 1)
SAMPLES = 30


def read_offsets(path):
    # the offset row gives two values a place, mean - 3 sigma and mean + 3 sigma
    if not path.is_file():
        raise RunError(f"{path} is missing")
    bounds = {}
    with path.open() as table:
        for line in csv.DictReader(table):
            if line["row"] != "offset":
                continue
            where = line["where"].split(",")[0].split()
            corner, settings = where[0], dict(parameter.split("=") for parameter in where[1:])
            try:
                key = (corner, round(float(settings["nominal_gain"])), round(float(settings["bias_scheme"])))
                bounds.setdefault(key, []).append(float(line["value"]))
            except (KeyError, ValueError):
                raise RunError(f"{path.name}: cannot read {line}")
    offsets = {}
    for corner in CORNERS:
        for gain in GAINS:
            for scheme in SCHEMES:
                pair = bounds.get((corner, gain, scheme), [])
                if len(pair) != 2:
                    raise RunError(f"{path.name} has {len(pair)} offset values for {corner} x{gain} "
                                   f"bias_scheme={scheme}, not 2")
                low, high = sorted(pair)
                offsets[corner, gain, scheme] = ((low + high) / 2, (high - low) / 6)
    return offsets


def worst(offsets, scheme, gain):
    return max(abs(mean) + 3 * sigma for (corner, g, s), (mean, sigma) in offsets.items() if s == scheme and g == gain)


def write_doc(command, offsets):
    lines = [
        "Offset over the corners",
        "=======================",
        "",
        "This page is written by ``make offset-corners`` (``design/datasheet/offset_corners.py``), so "
        "change the script rather than the page.",
        "",
        "The specification states the offset from 30 mismatch samples at typical. A converter "
        "designer budgets the current limit over every corner, so the gain bench runs its 30 "
        "samples (seed fixed by signoff) at each corner as well, in both ranges and with both bias "
        "schemes of the pedestal page. With the fixed 10 uA pin current the pedestal follows the "
        "absolute rppd value, and its shift divided by the gain adds to the input-referred offset. "
        "With the bandgap-over-rppd pin current the pedestal holds, and the spread is left to "
        "mismatch and the sense path. The offset is the intercept of the two-point fit at 10% and "
        "90% of full scale, referred to the sense input.",
        "",
        "You rebuild the table with ``make offset-corners``, which calls::",
        "",
        f"    {command}",
        "",
    ]
    rows = []
    for corner in CORNERS:
        for gain in GAINS:
            cells = []
            for scheme in SCHEMES:
                mean, sigma = offsets[corner, gain, scheme]
                cells += [f"{mean:+.2f}", f"{sigma:.2f}", f"{abs(mean) + 3 * sigma:.2f}"]
            rows.append((corner, f"x{gain}", *cells))
    lines += list_table(("Corner", "Range", "Mean, fixed (mV)", "Sigma, fixed (mV)", "Mean + 3 sigma, fixed (mV)",
                         "Mean, bandgap (mV)", "Sigma, bandgap (mV)", "Mean + 3 sigma, bandgap (mV)"), rows)
    lines += [
        f"The worst absolute mean plus three sigma is {worst(offsets, 0, 8):.2f} mV in x8 and "
        f"{worst(offsets, 0, 24):.2f} mV in x24 with the fixed pin current, and "
        f"{worst(offsets, 1, 8):.2f} mV in x8 and {worst(offsets, 1, 24):.2f} mV in x24 with the "
        "bandgap-over-rppd current. The specification's 6 mV (stretch 4 mV) applies at typical.",
        "",
    ]
    DOC.write_text("\n".join(lines))


def main():
    # run the 30 offset samples at every corner, in both ranges, with both bias schemes
    try:
        command, _ = signoff_sim(["gain"], CORNERS, {"nominal_gain": GAINS, "bias_scheme": SCHEMES},
                                 OUT, jobs=6, samples=SAMPLES)
        command = command.replace(str(OUT), str(OUT.relative_to(ROOT)))
        offsets = read_offsets(OUT / "spec" / "values.csv")
    except RunError as error:
        print(f"offset-corners: {error}")
        return 1

    # write the table
    write_doc(command, offsets)
    for gain in GAINS:
        for scheme in SCHEMES:
            print(f"offset-corners: x{gain} bias_scheme={scheme}: worst mean + 3 sigma "
                  f"{worst(offsets, scheme, gain):.2f} mV", flush=True)
    print(f"offset-corners: table in {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
