"""Parallel fingers of an extracted netlist merged into multi-finger devices"""

import argparse
import pathlib
import re
import sys

AREA_KEYS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def parse_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    unit = match.group(2).lower()
    if unit not in scale:
        raise NetlistError(f"unknown scale {unit!r} in {text!r}")
    return float(match.group(1)) * scale[unit]


def merge_fingers(lines, models=("sg13_hv_pmos", "sg13_hv_nmos")):
    """Join MOS lines that share their four nets (drain and source either way), model, l and
    every other setting but the widths and diffusion sizes. Returns the new lines and the count
    of devices before and after."""
    groups, order, out = {}, [], []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6 or fields[5] not in models:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        settings = {}
        for field in fields[6:]:
            if "=" not in field:
                raise NetlistError(f"{name}: cannot read {field!r}")
            key, value = field.split("=", 1)
            settings[key.lower()] = value
        if "w" not in settings or "l" not in settings:
            raise NetlistError(f"{name}: no w or l")
        fixed = tuple(sorted((k, v) for k, v in settings.items() if k not in AREA_KEYS + ("w", "ng")))
        ends = tuple(sorted((drain, source)))
        key = (ends, gate, bulk, model, fixed)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "w": 0.0, "ng": 0,
                           "areas": dict.fromkeys(AREA_KEYS, 0.0), "fixed": fixed}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["w"] += parse_value(settings["w"])
        group["ng"] += int(settings.get("ng", "1"))
        # a finger drawn the other way round brings its drain area to the group's source
        flipped = drain != group["drain"]
        for area in AREA_KEYS:
            if area in settings:
                target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[area] if flipped else area
                group["areas"][target] += parse_value(settings[area])
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        group = groups[item]
        (ends, gate, bulk, model, fixed) = item
        parts = [group["name"], group["drain"], gate, group["source"], bulk, model,
                 f"w={group['w'] * 1e6:.6g}u", f"ng={group['ng']}"]
        parts += [f"{k}={v}" for k, v in fixed]
        parts += [f"{area}={value:.6g}" for area, value in group["areas"].items() if value]
        text.append(" ".join(parts))
    before = sum(groups[key]["ng"] for key in order)
    return text, before, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    source = pathlib.Path(args.source)
    if not source.is_file():
        print(f"netlist: {source} is missing")
        return 1
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"netlist: {source} holds no subcircuit")
        return 1
    try:
        merged, before, after = merge_fingers(lines)
    except NetlistError as error:
        print(f"netlist: {source}: {error}")
        return 1
    target = pathlib.Path(args.target)
    target.write_text(f"* {source.name} with its parallel fingers merged by pucsen/netlist.py\n" + "\n".join(merged) + "\n")
    print(f"netlist: {before} fingers in {after} devices, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
