"""Small-signal operating points of the pucsen loops from ngspice"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/pucsen.toml"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

CORNERS = {
    "tt": ("tt", "typ", 3.3, 27),
    "ss_cold": ("ss", "wcs", 3.0, -40),
    "ss_hot": ("ss", "wcs", 3.0, 125),
    "ff_cold": ("ff", "bcs", 3.6, -40),
    "ff_hot": ("ff", "bcs", 3.6, 125),
}

# nets that the bench holds at AC ground through low impedances
BENCH_GROUNDS = ["0", "vin", "sw", "pg", "range", "supply", "rangedrive", "pgdrive", "scale"]

# the shunt that signoff/pucsen.toml gives every simulation
SHUNT_OHMS = 1e10

MOS_VALUES = ["gm", "gds", "gmb", "cgs", "cgd", "cgb", "cdb", "csb"]
# PSP prints the overlap and junction capacitances apart from the intrinsic ones
MOS_EXTRA = {"cgs": "cgsol", "cgd": "cgdol", "cdb": "cjd", "csb": "cjs"}
KIT_MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}
KIT_RESISTORS = {"rppd", "rhigh", "rsil"}

# The kit's resistors print no capacitance, so each end gets the model's own area and
# perimeter capacitance to the body (cax, cpx, kappa, ps and lhead of the res_* cards).
RESISTOR_AREA_F_PER_UM2 = 90e-18
RESISTOR_PERIMETER_F_PER_UM = 25e-18
RESISTOR_KAPPA = 1.85
RESISTOR_BEND_UM = 0.18
RESISTOR_HEAD_UM = 0.86

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ExtractError(Exception):
    pass


def strip_comment(raw):
    # inline comments start with a dollar or a semicolon after white space
    return re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()


def parse_subcircuits(paths):
    cells = {}
    for path in paths:
        current = None
        for raw in path.read_text().splitlines():
            line = strip_comment(raw)
            if not line or line.startswith("*"):
                continue
            fields = line.split()
            word = fields[0].lower()
            if word == ".subckt":
                current = {"ports": [f.lower() for f in fields[2:] if "=" not in f], "lines": []}
                cells[fields[1].lower()] = current
            elif word == ".ends":
                current = None
            elif current is not None and word[0] in "xcr":
                current["lines"].append(fields)
    return cells


def cell_netlists(schematic=False):
    # each block as the main configuration simulates it: extracted once drawn, else its schematic
    config = tomllib.loads((ROOT / CONFIG).read_text())
    library = config.get("library", {})
    extracted = {cell["name"]: cell.get("extracted") for cell in config.get("cell", []) if "name" in cell}
    paths = []
    for name in library.get("cells", []):
        path = extracted.get(name)
        if path and not schematic:
            path = ROOT / path
            if not path.is_file():
                raise ExtractError(f"{path.relative_to(ROOT)} is missing, run make extract first")
        else:
            path = ROOT / library.get("schematic", "cells/{cell}.spice").format(cell=name)
            if not path.is_file():
                raise ExtractError(f"{path.relative_to(ROOT)} is missing")
        paths.append(path)
    if not paths:
        raise ExtractError(f"{CONFIG} lists no cells")
    return paths


def flatten(cells, name, prefix, nets, devices):
    cell = cells[name]
    mapping = dict(zip(cell["ports"], nets))

    def net(local):
        local = local.lower()
        if local == "0":
            return local
        if local in mapping:
            return mapping[local]
        return f"{prefix}.{local}"

    for fields in cell["lines"]:
        path = f"{prefix}.{fields[0].lower()}"
        plain = [f for f in fields[1:] if "=" not in f]
        params = dict(f.lower().split("=", 1) for f in fields[1:] if "=" in f)

        # plain capacitors and resistors of an extracted netlist
        if fields[0][0].lower() in "cr":
            if len(plain) < 3:
                raise ExtractError(f"cannot read {' '.join(fields)[:60]!r} in {name}")
            kind = "capacitor" if fields[0][0].lower() == "c" else "resistor"
            params["value"] = plain[2]
            devices.append((path, kind, [net(n) for n in plain[:2]], params))
            continue

        model = plain[-1].lower()
        nodes = [net(n) for n in plain[:-1]]
        if model in cells:
            flatten(cells, model, path, nodes, devices)
        else:
            devices.append((path, model, nodes, params))


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ExtractError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def resistor_end_farads(params):
    # area and perimeter of one end, as the kit's subcircuit computes them
    width = spice_number(params.get("w", "0.5u")) * 1e6
    length = spice_number(params.get("l", "0.5u")) * 1e6
    bends = spice_number(params.get("b", "0"))
    count = spice_number(params.get("m", "1"))
    effective_width = width + 0.006
    effective_length = (bends + 1) * length + (2 / RESISTOR_KAPPA * effective_width + RESISTOR_BEND_UM) * bends
    area = 0.5 * (effective_length + RESISTOR_HEAD_UM) * width
    perimeter = effective_length + RESISTOR_HEAD_UM + width
    return count * (RESISTOR_AREA_F_PER_UM2 * area + RESISTOR_PERIMETER_F_PER_UM * perimeter)


def bench_instances(loop):
    # the device under test, its output load and the injection source, as the bench wires them
    found = {}
    for raw in (ROOT / "benches" / f"loop_{loop}.sp").read_text().split(".control", 1)[0].splitlines():
        fields = strip_comment(raw).lower().split()
        if fields and fields[0] in ("xdut", "xload", "vinject"):
            found[fields[0]] = [f for f in fields[1:] if "=" not in f]
    for name in ("xdut", "xload", "vinject"):
        if name not in found:
            raise ExtractError(f"benches/loop_{loop}.sp has no {name}")
    return found


def bench_devices(loop, blocks):
    cells = parse_subcircuits(blocks + [ROOT / "cells" / "pucsen.spice", ROOT / "benches" / "fixture.spice"])
    instances = bench_instances(loop)
    devices = []
    for name in ("xdut", "xload"):
        nets, cell = instances[name][:-1], instances[name][-1]
        if cell not in cells:
            raise ExtractError(f"benches/loop_{loop}.sp: {name} instantiates {cell}, which no netlist defines")
        flatten(cells, cell, name, nets, devices)
    return devices


def probes(devices):
    names = []
    for path, model, nodes, _ in devices:
        if model in KIT_MOS:
            names += [f"@n.{path}.n{model}[{value}]" for value in MOS_VALUES + list(MOS_EXTRA.values())]
            names += [f"v({node})" for node in nodes[:3:2] if node != "0" and f"v({node})" not in names]
        elif model in KIT_RESISTORS:
            names.append(f"@n.{path}.nr1[r_ac]")
        elif model in ("cap_cmim", "cparasitic"):
            names.append(f"@c.{path}.c1[capacitance]")
    return names


def top_level(blocks):
    # the top level with each block taken from the netlist that the main configuration simulates
    lines = [f".include {path}" for path in blocks]
    for raw in (ROOT / "cells" / "pucsen.spice").read_text().splitlines():
        if not raw.lower().startswith(".include"):
            lines.append(raw)
    return lines


def make_deck(loop, corner, gain, level, devices, blocks):
    process, passive, vdd, temp = CORNERS[corner]
    bench = (ROOT / "benches" / f"loop_{loop}.sp").read_text()
    body = bench.split(".control", 1)[0]
    if ".include ../cells/pucsen.spice" not in body:
        raise ExtractError(f"benches/loop_{loop}.sp no longer includes ../cells/pucsen.spice")
    body = body.replace(".include ../cells/pucsen.spice", "\n".join(top_level(blocks)))
    body = body.replace(".include fixture.spice", f".include {ROOT / 'benches' / 'fixture.spice'}")
    header = [
        f"* operating point of loop {loop}",
        f".lib {MODELS / 'models' / 'cornerMOShv.lib'} mos_{process}",
        f".lib {MODELS / 'models' / 'cornerRES.lib'} res_{passive}",
        f".lib {MODELS / 'models' / 'cornerCAP.lib'} cap_{passive}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param nominal_gain={gain}",
        f".options method=gear reltol=1e-4 rshunt={SHUNT_OHMS:g}",
    ]
    control = [
        ".control",
        "set num_threads=1",
        "op",
        "let ron = (v(vin) - v(sw)) / 1m",
        f"let current = {level / 100} * v(scale) / ron + 1u",
        "alterparam load_current = $&current",
        "reset",
        "op",
    ]
    for probe in probes(devices):
        control.append(f"print {probe}")
    control += [".endc", ".end"]
    return "\n".join(header + body.splitlines()[1:] + control) + "\n"


def run_deck(deck):
    with tempfile.TemporaryDirectory(prefix="pucsen_op_") as tmp:
        folder = pathlib.Path(tmp)
        shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
        (folder / "op.sp").write_text(deck)
        env = dict(os.environ, PDK="ihp-sg13g2")
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise ExtractError(f"ngspice failed:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(@\S+|v\(\S+\))\s*=\s*(\S+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def write_operating_point(out_path, loop, devices, values):
    lines = [f"* small-signal operating point of loop {loop}, written by pucsen/opextract.py",
             "ground " + " ".join(BENCH_GROUNDS),
             "break " + " ".join(bench_instances(loop)["vinject"][:2]),
             f"shunt {SHUNT_OHMS:g}",
             "r rbias ibias 0 10e6",
             "c cbias ibias 0 1e-12"]

    def value(probe):
        key = probe.lower()
        if key not in values:
            raise ExtractError(f"ngspice printed no {probe}")
        return values[key]

    for path, model, nodes, params in devices:
        if model == "capacitor":
            lines.append(f"c {path}.wire {nodes[0]} {nodes[1]} {spice_number(params['value']):.6e}")
        elif model == "resistor":
            lines.append(f"r {path} {nodes[0]} {nodes[1]} {spice_number(params['value']):.6e}")
        elif model in KIT_MOS:
            numbers = [value(f"@n.{path}.n{model}[{name}]")
                       + (value(f"@n.{path}.n{model}[{MOS_EXTRA[name]}]") if name in MOS_EXTRA else 0.0)
                       for name in MOS_VALUES]
            lines.append("m " + " ".join([path] + oriented(model, nodes[:4], value) + [f"{n:.6e}" for n in numbers]))
        elif model in KIT_RESISTORS:
            lines.append(f"r {path} {nodes[0]} {nodes[1]} {value(f'@n.{path}.nr1[r_ac]'):.6e}")
            farads = resistor_end_farads(params)
            for end, node in (("end1", nodes[0]), ("end2", nodes[1])):
                lines.append(f"c {path}.{end} {node} {nodes[2]} {farads:.6e}")
        elif model in ("cap_cmim", "cparasitic"):
            lines.append(f"c {path} {nodes[0]} {nodes[1]} {value(f'@c.{path}.c1[capacitance]'):.6e}")
        else:
            raise ExtractError(f"{path}: no small-signal reading for model {model}")
    pathlib.Path(out_path).write_text("\n".join(lines) + "\n")


def oriented(model, nodes, value):
    # PSP prints its values with the source at the end that acts as one, while an extracted
    # netlist names drain and source in no particular order, so swap them where they are reversed
    drain, gate, source, body = nodes

    def volts(node):
        return 0.0 if node == "0" else value(f"v({node})")

    reversed_pmos = model.endswith("pmos") and volts(drain) > volts(source)
    reversed_nmos = model.endswith("nmos") and volts(drain) < volts(source)
    return [source, gate, drain, body] if reversed_pmos or reversed_nmos else [drain, gate, source, body]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", choices=["vi", "buffer"], required=True)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--gain", type=float, choices=[8.0, 24.0], required=True)
    parser.add_argument("--level", type=float, required=True, help="sense level, % of full scale")
    parser.add_argument("--out", required=True)
    parser.add_argument("--schematic", action="store_true", help="every block from its schematic")
    args = parser.parse_args(argv)
    try:
        blocks = cell_netlists(args.schematic)
        devices = bench_devices(args.loop, blocks)
        deck = make_deck(args.loop, args.corner, args.gain, args.level, devices, blocks)
        values = run_deck(deck)
        write_operating_point(args.out, args.loop, devices, values)
    except ExtractError as error:
        print(f"opextract: {error}", file=sys.stderr)
        return 1
    print(f"opextract: wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
