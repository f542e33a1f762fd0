#!/usr/bin/env python3
"""Datasheet table of the sign-off rows"""

import csv
import json
import re
import pathlib
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from design.datasheet.rst import list_table  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
PAGE = ROOT / "doc" / "datasheet_rows.rst"
MODEL_PAGE = ROOT / "doc" / "datasheet_model.rst"
MODEL_RUNS = ROOT / "build" / "signoff" / "pucsen" / "spec" / "model"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
CONFIGS = {
    "pucsen": ("signoff/pucsen.toml", "signoff/pucsen.limits.toml"),
    "pucsen_sense": ("signoff/pucsen_sense.toml", None),
    "pucsen_core": ("signoff/pucsen_core.toml", None),
    "pucsen_ea": ("signoff/pucsen_ea.toml", None),
    "pucsen_buffer": ("signoff/pucsen_buffer.toml", None),
    "pucsen_bias": ("signoff/pucsen_bias.toml", None),
}
SOURCE = {
    "pucsen": "every block extracted",
    "pucsen_sense": "extracted pucsen_sense",
    "pucsen_core": "extracted pucsen_core",
    "pucsen_ea": "extracted pucsen_ea",
    "pucsen_buffer": "extracted pucsen_buffer",
    "pucsen_bias": "extracted pucsen_bias",
}
MODEL_SOURCE = "model, fitted to the transistors at the corner"


class RowsError(Exception):
    pass


def read_rows(config, limits):
    rows = []
    for path in filter(None, (limits, config)):
        text = (ROOT / path).read_text()
        rows += tomllib.loads(text).get("spec", [])
    return {row["name"]: row for row in rows}


def read_values(name):
    path = ROOT / "build" / "signoff" / name / "spec" / "values.csv"
    if not path.is_file():
        raise RowsError(f"{path} is missing; run make test first")
    values = {}
    with open(path, newline="") as table:
        for record in csv.DictReader(table):
            try:
                number = float(record["value"])
            except (KeyError, ValueError):
                raise RowsError(f"{path.name}: no number in {record}")
            values.setdefault(record["row"], []).append((number, record["where"]))
    return values


def read_status(name):
    path = ROOT / "build" / "signoff" / name / "report.json"
    if not path.is_file():
        raise RowsError(f"{path} is missing; run make test first")
    report = json.loads(path.read_text())
    items = report["checks"]["spec"]["items"]
    return report["verdict"], {item["name"]: "open" if item.get("pending") else item["status"] for item in items}


def worst(row, points):
    # the value with the least margin to a limit
    def margin(point):
        value = point[0]
        room = []
        if "min" in row:
            room.append(value - row["min"])
        if "max" in row:
            room.append(row["max"] - value)
        return min(room)

    return min(points, key=margin)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def status_text(row, status, value):
    # stretch rows are printed by the sign-off but are no items of it, so judge them here
    if row.get("stretch"):
        inside = row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))
        return ("met" if inside else "missed") + " (stretch)"
    return {"pass": "met", "fail": "missed", "open": "missed, listed in signoff/pending"}.get(status, status)


def table_lines():
    lines = []
    for name, (config, limits) in CONFIGS.items():
        rows = read_rows(config, limits)
        values = read_values(name)
        verdict, status = read_status(name)
        print(f"rows: {name}, {len(rows)} rows, verdict {verdict}")
        for row_name, row in rows.items():
            if row_name not in values:
                raise RowsError(f"row {row_name} of {name} has no values")
            value, where = worst(row, values[row_name])
            source = MODEL_SOURCE if row["figure"].startswith("model.") else SOURCE[name]
            lines.append((row.get("about", row_name), limit_text(row), f"{value:.4g}", where, source,
                          status_text(row, status.get(row_name, "not run"), value)))
    return lines


def write_page(lines):
    out = [
        ".. This table is written by make datasheet-rows (design/datasheet/rows.py) from the",
        "   reports of make test, so change the script or rerun it rather than editing the table.",
        "",
    ]
    out += list_table(("Row", "Limit", "Worst", "Where", "Source", "Status"), lines)
    PAGE.write_text("\n".join(out) + "\n")
    print(f"rows: wrote {PAGE.relative_to(ROOT)}")


def model_figures(corner, gain):
    log = MODEL_RUNS / f"{corner}_nominal_gain_{gain}" / "command.log"
    if not log.is_file():
        raise RowsError(f"{log} is missing; run make test first")
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def write_model_page():
    wanted = ("circuit_bw_mhz", "model_bw_mhz", "bw_error_pct", "circuit_gain_error_pct", "model_gain_error_pct",
              "out_zero_difference_mv", "circuit_psrr_db", "model_psrr_db")
    rows = []
    for corner in CORNERS:
        for gain in (8, 24):
            figures = model_figures(corner, gain)
            missing = [name for name in wanted if name not in figures]
            if missing:
                raise RowsError(f"the model run at {corner}, x{gain} printed no {', '.join(missing)}")
            rows.append((corner, f"x{gain}", *(f"{figures[name]:.3f}" if "gain_error" in name else f"{figures[name]:.2f}"
                                                for name in wanted)))
    out = [
        ".. This table is written by make datasheet-rows (design/datasheet/rows.py) from the model",
        "   bench's runs in make test, so change the script or rerun it rather than editing the table.",
        "",
    ]
    out += list_table(("Corner", "Range", "Bandwidth, transistors (MHz)", "Bandwidth, model (MHz)",
                       "Worst bandwidth error (%)", "Gain error, transistors (%)", "Gain error, model (%)",
                       "OUT at zero, model less transistors (mV)", "Rejection at 2 MHz, transistors (dB)",
                       "Rejection at 2 MHz, model (dB)"), rows)
    MODEL_PAGE.write_text("\n".join(out) + "\n")
    print(f"rows: wrote {MODEL_PAGE.relative_to(ROOT)}")


def main():
    try:
        write_page(table_lines())
        write_model_page()
    except (RowsError, KeyError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"rows: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
