#!/usr/bin/env python3
"""Area of pucsen from the drawn blocks"""

import hashlib
import json
import os
import pathlib
import re
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
DOC = ROOT / "doc" / "area.rst"
WORK = ROOT / "build" / "area"
BLOCKS = ("pucsen_sense", "pucsen_core", "pucsen_ea", "pucsen_buffer", "pucsen_bias")
ROUTING_FACTOR = 2.0
# channels and spacing between the drawn blocks, as a share of their sum
WIRING_SHARE = 0.15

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


def is_drawn(block):
    return (ROOT / "signoff" / f"{block}.toml").is_file()


def drawn_area(block, root=ROOT):
    # The GDS carries a write time, so its hash changes with every make layout. The report is
    # matched to the block's schematic instead, whose hash it also records.
    root = pathlib.Path(root)
    report = root / "build" / "signoff" / block / "report.json"
    schematic_name = f"cells/{block}.spice"
    figure = f"{block}.area_um2"
    if not report.is_file():
        raise AreaError(f"{report} is missing, run make drawn")
    try:
        data = json.loads(report.read_text())
        area = float(data["figures"][figure])
        recorded = data["inputs"][schematic_name]
    except (ValueError, KeyError, TypeError):
        raise AreaError(f"{report.name} of {block} has no {figure} or no record of {schematic_name}")
    schematic = root / schematic_name
    if not schematic.is_file():
        raise AreaError(f"{schematic} is missing")
    if hashlib.sha256(schematic.read_bytes()).hexdigest() != recorded:
        raise AreaError(f"{report} was made for another {schematic_name}, run make drawn")
    if not area > 0:
        raise AreaError(f"{figure} is {area}")
    return area, data.get("verdict", "")


def parameter_text(params):
    return " ".join(f"{name}={value}" for name, value in params.items())


def write_doc(blocks):
    drawn = [block for block in blocks if block["drawn"]]
    estimated = [block for block in blocks if not block["drawn"]]
    block_sum = sum(block["area"] for block in blocks)
    wiring = WIRING_SHARE * block_sum
    total = block_sum + wiring
    lines = [
        "Area",
        "====",
        "",
        "This page is written by ``make area`` (``design/datasheet/area.py``), so change the script rather than the page.",
        "",
        "The area of a drawn block is the figure ``BLOCK.area_um2`` of its sign-off report "
        "``build/signoff/BLOCK/report.json``, which ``make drawn`` writes from ``build/gds/BLOCK.gds``. "
        "The report must have been made for the schematic in ``cells/`` as it stands.",
    ]
    if estimated:
        lines += [
            "",
            "A block without a layout is estimated. Each device of its schematic is drawn alone as the kit's "
            "PCell with the schematic's sizes, and the bounding boxes are summed and multiplied by "
            f"{ROUTING_FACTOR:.1f} for placement and routing.",
        ]
    lines += [
        "",
        "The device area of every block is measured in the same way from its schematic, so the last column "
        "shows how much room the drawing takes beyond its devices.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Block",
        "     - Source",
        "     - Devices",
        "     - Device area (um2)",
        "     - Area (um2)",
        "     - Area over device area",
    ]
    for block in blocks:
        source = f"drawn, sign-off {block['verdict'] or 'verdict not recorded'}" if block["drawn"] \
            else f"estimate, {ROUTING_FACTOR:.1f} x device area"
        lines += [
            f"   * - {block['name']}",
            f"     - {source}",
            f"     - {len(block['rows'])}",
            f"     - {block['devices']:.0f}",
            f"     - {block['area']:.0f}",
            f"     - {block['area'] / block['devices']:.2f}",
        ]
    lines += [
        "   * - Wiring between blocks",
        f"     - allowance, {100 * WIRING_SHARE:.0f}% of the blocks",
        "     -",
        "     -",
        f"     - {wiring:.0f}",
        "     -",
        "   * - Total",
        "     -",
        f"     - {sum(len(block['rows']) for block in blocks)}",
        f"     - {sum(block['devices'] for block in blocks):.0f}",
        f"     - {total:.0f}",
        "     -",
        "",
        f"The total of {total:.0f} um2 ({total / 1e6:.3f} mm2) holds {sum(b['area'] for b in drawn):.0f} um2 "
        f"of drawn blocks, {sum(b['area'] for b in estimated):.0f} um2 of estimated blocks and {wiring:.0f} um2 "
        "for the wiring between blocks. The wiring between blocks is not drawn, so its share is an allowance "
        "for the channels that carry A, BP, D1, D2, Y, L, OUT and the bias lines between the blocks.",
        "",
        "You rebuild the page with ``make area``, which signs off every drawn block first.",
        "",
    ]
    DOC.write_text("\n".join(lines))
    return total, wiring


def main():
    try:
        footprints = Footprints(WORK)
        blocks = []
        for name in BLOCKS:
            rows, devices = block_area(block_devices(ROOT / "cells" / f"{name}.spice"), footprints)
            if is_drawn(name):
                area, verdict = drawn_area(name)
                print(f"area: {name}: {area:.0f} um2 drawn, {devices:.0f} um2 of PCells", flush=True)
            else:
                area, verdict = ROUTING_FACTOR * devices, ""
                print(f"area: {name}: {len(rows)} devices, {devices:.0f} um2 of PCells, "
                      f"{area:.0f} um2 estimated", flush=True)
            blocks.append({"name": name, "rows": rows, "devices": devices, "area": area,
                           "drawn": is_drawn(name), "verdict": verdict})
    except AreaError as error:
        print(f"area: {error}")
        return 1

    total, wiring = write_doc(blocks)
    print(f"area: total {total:.0f} um2, {wiring:.0f} um2 of it for wiring between blocks", flush=True)
    print(f"area: page in {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
