#!/usr/bin/env python3
"""Area of pucsen, drawn core and estimated blocks"""

import hashlib
import json
import os
import pathlib
import re
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
REPORT = ROOT / "build" / "signoff" / "pucsen_core" / "report.json"
GDS = "build/gds/pucsen_core.gds"
SCHEMATIC = "cells/pucsen_core.spice"
FIGURE = "pucsen_core.area_um2"
DOC = ROOT / "doc" / "area.rst"
WORK = ROOT / "build" / "area"
CORE = "pucsen_core"
BLOCKS = ("pucsen_sense", "pucsen_ea", "pucsen_buffer", "pucsen_bias")
ROUTING_FACTOR = 2.0

# kit models and the PCells that draw them, with the parameters the PCell takes
PCELLS = {
    "sg13_hv_pmos": ("pmosHV", ("w", "l", "ng")),
    "sg13_hv_nmos": ("nmosHV", ("w", "l", "ng")),
    "rppd": ("rppd", ("w", "l", "b")),
    "rhigh": ("rhigh", ("w", "l", "b")),
    "cap_cmim": ("cmim", ("w", "l")),
}
WIRE_LOADS = ("cparasitic",)


class AreaError(Exception):
    pass


def block_devices(path):
    # read the device lines of one cell, joining continuation lines and dropping comments
    path = pathlib.Path(path)
    if not path.is_file():
        raise AreaError(f"{path} is missing")
    statements = []
    for raw in path.read_text().splitlines():
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            statements.append(line)

    devices = []
    for statement in statements:
        fields = statement.split()
        if not fields[0].lower().startswith("x"):
            continue
        plain = [field for field in fields[1:] if "=" not in field]
        settings = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        model = plain[-1].lower() if plain else ""
        if model in WIRE_LOADS:
            continue
        if model not in PCELLS:
            raise AreaError(f"{path.name}: {fields[0]} is a {model or 'line without a model'}, not a kit device")
        kind, names = PCELLS[model]
        missing = [name for name in names if name not in settings]
        if missing:
            raise AreaError(f"{path.name}: {fields[0]} has no {', '.join(missing)}")
        multiplier = settings.get("m", "1")
        try:
            copies = int(multiplier)
        except ValueError:
            raise AreaError(f"{path.name}: {fields[0]} has the multiplier {multiplier!r}")
        devices.append({"name": fields[0], "kind": kind, "copies": copies,
                        "params": {name: settings[name] for name in names}})
    if not devices:
        raise AreaError(f"{path.name} holds no kit device")
    return devices


class Footprints:
    """Bounding boxes of kit PCells, each drawn once by the klayout module."""

    def __init__(self, folder):
        import klayout.db as db
        root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
        for entry in (root / "pycell4klayout-api/source/python", root):
            if str(entry) not in sys.path:
                sys.path.insert(0, str(entry))

        # The kit's PCell library writes and removes fixed file names in the temporary folder,
        # so it gets a folder of its own to avoid meeting a layout build running at the same time.
        private = pathlib.Path(folder) / "tmp"
        private.mkdir(parents=True, exist_ok=True)
        tempfile.tempdir = str(private)
        import sg13g2_pycell_lib  # noqa: F401

        self.db = db
        self.boxes = {}

    def size_um(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.boxes:
            layout = self.db.Layout()
            layout.dbu = 0.001
            cell = layout.create_cell(kind, "SG13_dev", dict(params))
            if cell is None:
                raise AreaError(f"the kit has no PCell {kind}")
            box = cell.dbbox()
            if box.empty() or box.width() <= 0 or box.height() <= 0:
                raise AreaError(f"PCell {kind} {params} draws nothing")
            self.boxes[key] = (box.width(), box.height())
        return self.boxes[key]


def block_area(devices, footprints):
    rows = []
    for device in devices:
        width, height = footprints.size_um(device["kind"], device["params"])
        rows.append(dict(device, width=width, height=height, area=device["copies"] * width * height))
    return rows, sum(row["area"] for row in rows)


def drawn_area(report=REPORT, schematic=ROOT / SCHEMATIC):
    # The GDS carries a write time, so its hash changes with every make layout. The report is
    # matched to the core's schematic instead, whose hash it also records.
    report, schematic = pathlib.Path(report), pathlib.Path(schematic)
    if not report.is_file():
        raise AreaError(f"{report} is missing, run make core")
    try:
        data = json.loads(report.read_text())
        area = float(data["figures"][FIGURE])
        recorded = data["inputs"][SCHEMATIC]
    except (ValueError, KeyError, TypeError):
        raise AreaError(f"{report.name} has no {FIGURE} or no record of {SCHEMATIC}")
    if not schematic.is_file():
        raise AreaError(f"{schematic} is missing")
    if hashlib.sha256(schematic.read_bytes()).hexdigest() != recorded:
        raise AreaError(f"{report} was made for another {SCHEMATIC}, run make core")
    if not area > 0:
        raise AreaError(f"{FIGURE} is {area}")
    return area, data.get("verdict", "")


def parameter_text(params):
    return " ".join(f"{name}={value}" for name, value in params.items())


def write_doc(core_area, verdict, blocks, check):
    estimated = sum(block["estimate"] for block in blocks)
    largest = max((dict(row, block=block["name"]) for block in blocks for row in block["rows"]),
                  key=lambda row: row["area"])
    total = core_area + estimated
    lines = [
        "Area",
        "====",
        "",
        "This page is written by ``make area`` (``design/datasheet/area.py``), so change the script rather than the page.",
        "",
        "pucsen is five blocks, and only pucsen_core is drawn. Its area is the figure "
        f"``{FIGURE}`` of the sign-off report ``build/signoff/pucsen_core/report.json``, "
        f"which ``make core`` writes from ``{GDS}``. The areas of pucsen_sense, pucsen_ea, "
        "pucsen_buffer and pucsen_bias are estimates, because those blocks have no layout yet.",
        "",
        "An estimate draws each device of the block's schematic in ``cells/`` alone as the kit's PCell "
        "(pmosHV, nmosHV, rppd, rhigh or cmim from SG13_dev) with the schematic's sizes, and takes the "
        "bounding box of that PCell as the device's footprint. The footprints of a block are summed and "
        f"multiplied by {ROUTING_FACTOR:.1f} for placement and routing. The wire loads (cparasitic) "
        "stand for wiring and are not devices, so they are left out.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Block",
        "     - Source",
        "     - Devices",
        "     - Device area (um2)",
        "     - Area (um2)",
        f"   * - {CORE}",
        "     - drawn layout",
        f"     - {check['count']}",
        f"     - {check['devices']:.0f}",
        f"     - {core_area:.0f}",
    ]
    for block in blocks:
        lines += [
            f"   * - {block['name']}",
            f"     - estimate, {ROUTING_FACTOR:.1f} x device area",
            f"     - {len(block['rows'])}",
            f"     - {block['devices']:.0f}",
            f"     - {block['estimate']:.0f}",
        ]
    lines += [
        "   * - Total",
        "     -",
        f"     - {check['count'] + sum(len(block['rows']) for block in blocks)}",
        f"     - {check['devices'] + sum(block['devices'] for block in blocks):.0f}",
        f"     - {total:.0f}",
        "",
        f"The total of {total:.0f} um2 ({total / 1e6:.3f} mm2) holds {core_area:.0f} um2 from the drawn "
        f"layout (sign-off verdict {verdict or 'not recorded'}) and {estimated:.0f} um2 of estimates, "
        f"so {100 * estimated / total:.0f}% of it is estimated. The device area of pucsen_core is its "
        "schematic's PCells measured in the same way. The drawn core takes "
        f"{core_area / check['devices']:.2f} times that area, more than the {ROUTING_FACTOR:.1f} of "
        "the estimates.",
        "",
        f"The largest device is {largest['name']} in {largest['block']} ({largest['kind']}, "
        f"{parameter_text(largest['params'])}), with {largest['area']:.0f} um2 or "
        f"{100 * largest['area'] / sum(block['devices'] for block in blocks):.0f}% of the device area "
        "of the estimated blocks.",
        "",
        "You rebuild the page with ``make area``. It runs ``make core`` first when the report is missing or older than ``layout/pucsen_core.py`` or ``cells/pucsen_core.spice``.",
        "",
        "Devices of the estimated blocks",
        "-------------------------------",
        "",
        "Each footprint is the bounding box of one PCell, width by height.",
    ]
    for block in blocks:
        lines += [
            "",
            f".. list-table:: {block['name']}",
            "   :header-rows: 1",
            "",
            "   * - Device",
            "     - PCell",
            "     - Parameters",
            "     - Footprint (um)",
            "     - Area (um2)",
        ]
        for row in block["rows"]:
            copies = f"{row['copies']} x " if row["copies"] != 1 else ""
            lines += [
                f"   * - {row['name']}",
                f"     - {row['kind']}",
                f"     - {parameter_text(row['params'])}",
                f"     - {copies}{row['width']:.2f} x {row['height']:.2f}",
                f"     - {row['area']:.0f}",
            ]
    lines.append("")
    DOC.write_text("\n".join(lines))
    return total, estimated


def main():
    try:
        core_area, verdict = drawn_area()
        print(f"area: {CORE}: {core_area:.0f} um2 from the drawn layout", flush=True)
        footprints = Footprints(WORK)
        blocks = []
        for name in BLOCKS:
            rows, devices = block_area(block_devices(ROOT / "cells" / f"{name}.spice"), footprints)
            estimate = ROUTING_FACTOR * devices
            print(f"area: {name}: {len(rows)} devices, {devices:.0f} um2 of PCells, "
                  f"{estimate:.0f} um2 estimated", flush=True)
            blocks.append({"name": name, "rows": rows, "devices": devices, "estimate": estimate})
        core_rows, core_devices = block_area(block_devices(ROOT / "cells" / f"{CORE}.spice"), footprints)
        check = {"count": len(core_rows), "devices": core_devices}
        print(f"area: {CORE}: {len(core_rows)} devices, {core_devices:.0f} um2 of PCells, drawn "
              f"{core_area / core_devices:.2f} times larger", flush=True)
    except AreaError as error:
        print(f"area: {error}")
        return 1

    total, estimated = write_doc(core_area, verdict, blocks, check)
    print(f"area: total {total:.0f} um2, {estimated:.0f} um2 of it estimated", flush=True)
    print(f"area: page in {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
