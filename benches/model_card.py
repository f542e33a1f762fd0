#!/usr/bin/env python3
"""Model cards of pucsen for every corner"""

import re
import sys

from benches.sim import ROOT, RunError, run_folder, signoff_sim

OUT = ROOT / "build" / "model_cards"
CARDS = ROOT / "model" / "cards"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
GAINS = (8, 24)
PARAMETER = re.compile(r"^\+ (\w+)=(\S+)$")


def read_card(path):
    if not path.is_file():
        raise RunError(f"{path} is missing; the model bench did not finish")
    parameters = {}
    for line in path.read_text().splitlines():
        match = PARAMETER.match(line)
        if match:
            parameters[match.group(1)] = float(match.group(2))
    if not parameters:
        raise RunError(f"{path} holds no parameters")
    return parameters


def range_of(name):
    # gain8, psr1_24, t1_vi8_50: the range whose run fits the parameter, or None if shared
    match = re.search(r"vi(8|24)_", name) or re.search(r"(?<![0-9])(8|24)$", name)
    return int(match.group(1)) if match else None


def merge(corner):
    # Take the shared parameters from the x8 run, and each range's own from its run.
    merged = {}
    for gain in GAINS:
        parameters = read_card(run_folder(OUT, "model", corner, nominal_gain=gain) / "model_card.spice")
        for name, value in parameters.items():
            own = range_of(name)
            if own == gain or own is None and gain == GAINS[0]:
                merged[name] = value
    return merged


def write_card(corner, parameters, command):
    lines = [
        f"* pucsen model card, corner {corner}",
        "* Written by make model-cards (benches/model_card.py) from the model bench's fits, so rerun",
        f"* the target rather than editing the card. Run: {command}",
        "* Compile model/pucsen.va with openvaf, load it with pre_osdi and instantiate",
        "* N1 VIN SW PG RANGE IBIAS OUT GND pucsen_model",
        ".model pucsen_model pucsen",
    ]
    lines += [f"+ {name}={value:.6g}" for name, value in sorted(parameters.items())]
    CARDS.mkdir(parents=True, exist_ok=True)
    path = CARDS / f"pucsen_{corner}.spice"
    path.write_text("\n".join(lines) + "\n")
    print(f"model-cards: wrote {path.relative_to(ROOT)}", flush=True)


def main():
    command, lines = signoff_sim(["model"], CORNERS, {"nominal_gain": GAINS}, OUT, jobs=4)
    command = command.replace(f"{ROOT}/", "")
    for corner in CORNERS:
        write_card(corner, merge(corner), command)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RunError as error:
        print(f"model-cards: {error}", file=sys.stderr)
        sys.exit(1)
