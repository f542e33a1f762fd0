#!/usr/bin/env python3
"""Pedestal with both bench bias schemes"""

import csv
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from design.datasheet.rst import list_table
from benches.sim import ROOT, RunError, signoff_sim

OUT = ROOT / "build" / "pedestal"
DOC = ROOT / "doc" / "pedestal.rst"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
GAINS = (8, 24)
SCHEMES = (0, 1)
ROWS = {"out_zero": "pedestal", "out_full": "full"}


def read_values(path):
    # signoff writes one line a row and run: row, where ("tt bias_scheme=1.0 nominal_gain=8.0"), value
    if not path.is_file():
        raise RunError(f"{path} is missing")
    values = {}
    with path.open() as table:
        for line in csv.DictReader(table):
            if line["row"] not in ROWS:
                continue
            corner, *parameters = line["where"].split()
            settings = dict(parameter.split("=") for parameter in parameters)
            try:
                key = (corner, round(float(settings["nominal_gain"])),
                       round(float(settings["bias_scheme"])), ROWS[line["row"]])
                values[key] = float(line["value"])
            except (KeyError, ValueError):
                raise RunError(f"{path.name}: cannot read {line}")
    missing = [(corner, gain, scheme, name) for corner in CORNERS for gain in GAINS
               for scheme in SCHEMES for name in ROWS.values()
               if (corner, gain, scheme, name) not in values]
    if missing:
        raise RunError(f"{path.name} has no value for {missing[0]} and {len(missing) - 1} more")
    return values


def write_doc(command, values):
    lines = [
        "Pedestal and bias scheme",
        "========================",
        "",
        "This page is written by ``make pedestal`` (``design/datasheet/pedestal.py``), so change the script rather than the page.",
        "",
        "The pedestal sink Ik mirrors the IBIAS pin current at about 3.11 times into Rload, so the "
        "pedestal is the pin current times an absolute rppd resistance. A fixed pin current "
        "leaves the pedestal, and OUT at full scale with it, to follow the rppd sheet resistance "
        "and its temperature coefficient. When the converter sets the pin current from a bandgap "
        "voltage over an rppd resistor, the sheet resistance cancels and the pedestal holds at "
        "0.30 V.",
        "",
        "The gain bench has both bias schemes, selected by the deck parameter ``bias_scheme``. "
        "Each sinks the pin current through an sg13_hv NMOS mirror with 1 pF at the pin.",
        "",
    ]
    lines += list_table(("``bias_scheme``", "Pin current"),
                        [("0 (sign-off)", "10 uA, fixed"),
                         ("1", "1.2 V over four Rload units in series, divided by 75 (10 uA at 400 ohm a unit)")])
    lines += [
        "You rebuild the table with ``make pedestal``, which calls::",
        "",
        f"    {command}",
        "",
        "The figures are ``out_zero_v`` (pedestal) and ``out_full_v`` (OUT at full scale) of the "
        "gain bench on the extracted pucsen_core and the schematics of the other blocks. The "
        "specification's highest output is 1.26 V.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        for gain in GAINS:
            cells = [values[corner, gain, scheme, name] for name in ("pedestal", "full") for scheme in SCHEMES]
            rows.append((corner, f"x{gain}", *(f"{cell:.3f}" for cell in cells)))
    lines += list_table(("Corner", "Range", "Pedestal, fixed (V)", "Pedestal, bandgap (V)", "Full scale, fixed (V)",
                         "Full scale, bandgap (V)"), rows)
    spread = {scheme: [values[corner, gain, scheme, "pedestal"] for corner in CORNERS for gain in GAINS]
              for scheme in SCHEMES}
    highest = {scheme: max(values[corner, gain, scheme, "full"] for corner in CORNERS for gain in GAINS)
               for scheme in SCHEMES}
    lines += [
        f"With the fixed current the pedestal spans {min(spread[0]):.3f} to {max(spread[0]):.3f} V "
        f"and OUT reaches {highest[0]:.3f} V at full scale. With the bandgap current it spans "
        f"{min(spread[1]):.3f} to {max(spread[1]):.3f} V and OUT reaches {highest[1]:.3f} V.",
        "",
    ]
    DOC.write_text("\n".join(lines))
    return spread, highest


def main():
    # run the gain bench with both schemes at every corner
    try:
        command, _ = signoff_sim(["gain"], CORNERS, {"nominal_gain": GAINS, "bias_scheme": SCHEMES},
                                 OUT, samples=0)
        command = command.replace(str(OUT), str(OUT.relative_to(ROOT)))
        values = read_values(OUT / "spec" / "values.csv")
    except RunError as error:
        print(f"pedestal: {error}")
        return 1

    # write the table
    spread, highest = write_doc(command, values)
    for scheme in SCHEMES:
        print(f"pedestal: bias_scheme={scheme}: pedestal {min(spread[scheme]):.3f} to "
              f"{max(spread[scheme]):.3f} V, full scale up to {highest[scheme]:.3f} V", flush=True)
    print(f"pedestal: table in {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
