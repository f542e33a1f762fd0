#!/usr/bin/env python3
"""Noise estimate from the noise bench"""

import argparse
import csv
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from benches.measure import MeasureError, printed_value  # noqa: E402
from benches.sim import ROOT, RunError, run_folder, signoff_sim  # noqa: E402
from design.datasheet.rst import list_table  # noqa: E402

OUT = ROOT / "build" / "noise"
DOC = ROOT / "doc" / "noise.rst"
CORNERS = ("tt", "ss_hot")
GAINS = (8, 24)
FIGURES = ("en_1mhz_nv", "en_10mhz_nv", "input_rms_uv", "noise_bw_mhz", "output_rms_mv", "rppd_noise_ratio")
LABELS = {"before": "before the bandwidth was raised", "after": "as built"}


def record_path(label):
    return DOC.parent / f"noise_{label}.csv"


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError("git rev-parse does not name the commit of this run")
    return result.stdout.strip()


def write_record(label, command, values):
    path = record_path(label)
    with path.open("w") as table:
        table.write(f"# written by make noise (design/datasheet/noise.py --label {label}) on commit {commit()}\n")
        table.write(f"# {command}\n")
        writer = csv.writer(table)
        writer.writerow(("corner", "gain", *FIGURES))
        for (corner, gain), figures in sorted(values.items()):
            writer.writerow((corner, gain, *(f"{figures[name]:.4g}" for name in FIGURES)))
    return path


def read_record(path):
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    notes = [line[2:] for line in lines if line.startswith("# ")]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    values = {}
    for row in rows:
        try:
            values[row["corner"], int(row["gain"])] = {name: float(row[name]) for name in FIGURES}
        except (KeyError, ValueError):
            raise RunError(f"{path.name}: cannot read {row}")
    missing = [(corner, gain) for corner in CORNERS for gain in GAINS if (corner, gain) not in values]
    if missing or len(notes) < 2:
        raise RunError(f"{path.name} lacks {missing[0] if missing else 'its header'}")
    return notes, values


def write_doc():
    lines = [
        "Noise",
        "=====",
        "",
        "This page is written by ``make noise`` (``design/datasheet/noise.py``), so change the script rather than the page.",
        "",
        "The figures are estimates from an ngspice .noise analysis of the whole circuit at half of "
        "full scale, with the power switch on and every block extracted. The bench "
        "(``benches/noise.sp``) takes the noise at OUT and divides it by the simulated gain from the "
        "sense voltage (VIN - SW) to OUT, so the density is referred to the sense input. ngspice has "
        "no periodic noise analysis, so the switching of the sense path and the clamp is not in it. "
        "The input-referred noise is integrated from 1 kHz to the -3 dB bandwidth of the same run, "
        "and the output noise from 1 kHz to 1 GHz. The bench also checks that one rppd unit makes "
        "its thermal noise 4kTR (ratio 1), because a resistor model without noise would hide the "
        "largest sources. The record before the bandwidth was raised ran the same bench on the "
        "cells of the commit that it names.",
        "",
    ]
    for label in ("after", "before"):
        path = record_path(label)
        if not path.is_file():
            continue
        notes, values = read_record(path)
        lines += [f"Measured {LABELS[label]}, {notes[0]}::", "", f"    {notes[1]}", ""]
        rows = []
        for corner in CORNERS:
            for gain in GAINS:
                figures = values[corner, gain]
                rows.append((corner, f"x{gain}", f"{figures['en_1mhz_nv']:.1f}", f"{figures['en_10mhz_nv']:.1f}",
                             f"{figures['input_rms_uv']:.0f}", f"{figures['noise_bw_mhz']:.1f}",
                             f"{figures['output_rms_mv']:.2f}", f"{figures['rppd_noise_ratio']:.3f}"))
        lines += list_table(("Corner", "Range", "At 1 MHz (nV/rtHz)", "At 10 MHz (nV/rtHz)",
                             "Input, over the bandwidth (uV rms)", "Bandwidth (MHz)", "OUT, to 1 GHz (mV rms)",
                             "rppd over 4kTR"), rows)
    DOC.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--label", choices=sorted(LABELS), default="after",
                        help="record name; 'before' was run once on the circuit before the bandwidth change")
    args = parser.parse_args()

    # run the noise bench at typical and at the slow, hot corner
    out = OUT / args.label
    try:
        command, _ = signoff_sim(["noise"], CORNERS, {"nominal_gain": GAINS}, out)
        command = command.replace(str(out), str(out.relative_to(ROOT)))
        values = {}
        for corner in CORNERS:
            for gain in GAINS:
                log = run_folder(out, "noise", corner, nominal_gain=gain) / "post.log"
                values[corner, gain] = {name: printed_value(log, name) for name in FIGURES}
        path = write_record(args.label, command, values)
        write_doc()
    except (RunError, MeasureError) as error:
        print(f"noise: {error}")
        return 1
    for (corner, gain), figures in sorted(values.items()):
        print(f"noise: {corner} x{gain}: {figures['en_1mhz_nv']:.1f} nV/rtHz at 1 MHz, "
              f"{figures['input_rms_uv']:.0f} uV rms over {figures['noise_bw_mhz']:.1f} MHz", flush=True)
    print(f"noise: record in {path.relative_to(ROOT)}, table in {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
