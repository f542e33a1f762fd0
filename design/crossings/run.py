#!/usr/bin/env python3
"""Crossing runs of pucsen outside the locked corners"""

import concurrent.futures
import csv
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "crossings"
KIT_MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# name, process, VIN, temperature, passives
CROSSINGS = [
    ("ss_cold_3v6", "ss", 3.6, -40, "wcs"),
    ("ff_hot_3v0", "ff", 3.0, 125, "bcs"),
    ("ss_cold_bcs", "ss", 3.0, -40, "bcs"),
    ("ss_hot_bcs", "ss", 3.0, 125, "bcs"),
    ("ff_cold_wcs", "ff", 3.6, -40, "wcs"),
    ("ff_hot_wcs", "ff", 3.6, 125, "wcs"),
]
BENCHES = ["gain", "ac", "settle", "loop_vi", "loop_buffer"]
GAINS = [8, 24]

# devices whose saturation margin the crossings must keep at 100 mV or more
SATURATED = [
    ("xcore.xm1", "p"), ("xcore.xm2", "p"), ("xcore.xmc1", "p"), ("xcore.xmc2", "p"),
    ("xcore.xmpass", "p"), ("xea.xmsink1", "n"), ("xea.xmsink1_cascode", "n"),
    ("xea.xmsink2", "n"), ("xea.xmsink2_cascode", "n"), ("xea.xmik", "n"),
    ("xea.xmik_cascode", "n"), ("xea.xmgain", "p"), ("xea.xmgain_load", "n"),
    ("xea.xmgain_load_cascode", "n"), ("xbias.xpin_cascode", "n"),
    ("xbuffer.xinput", "p"), ("xbuffer.xfeedback", "p"), ("xbuffer.xdriver", "n"),
    ("xbuffer.xload", "p"), ("xbuffer.xtail", "p"),
]


def copy_project():
    # copy the tracked tree and any built layout, then add the crossings as corners
    target = WORK / "project"
    if target.exists():
        shutil.rmtree(target)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.split()
    for name in files:
        destination = target / name
        destination.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, destination)
    if (ROOT / "build" / "gds").is_dir():
        shutil.copytree(ROOT / "build" / "gds", target / "build" / "gds")
    config = target / "signoff" / "pucsen.toml"
    text = config.read_text()
    for name, process, vdd, temp, passives in CROSSINGS:
        text += (f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\n'
                 f'temp = {temp}\nres = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"\n')
    config.write_text(text)
    return target


def figures(text, bench):
    line = next((l for l in text.splitlines() if l.startswith(f"{bench} ")), None)
    if line is None:
        return None
    return dict(re.findall(r"(\w+)=([-+\d.eE]+)", line.split(":", 1)[1]))


def run_bench(project, crossing, bench, gain):
    folder = WORK / "runs" / f"{bench}_{crossing}_{gain}"
    command = ["signoff", "sim", "signoff/pucsen.toml", bench, "--corner", crossing,
               "--at", f"nominal_gain={gain}", "--samples", "0", "--schematic", "--out", str(folder)]
    result = subprocess.run(command, cwd=project, capture_output=True, text=True, timeout=1800,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = figures(result.stdout, bench)
    if found is None:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        return {"error": " / ".join(tail)}
    return found


def saturation_margins(crossing, gain):
    # rerun the gain bench's operating point and print each device's vds and vdss
    source = WORK / "runs" / f"gain_{crossing}_{gain}" / "spec" / "gain"
    decks = list(source.glob("*/run.sp"))
    if not decks:
        return None
    folder = WORK / "margins" / f"{crossing}_{gain}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy2(decks[0].parent / "cells.spice", folder)
    shutil.copy2(KIT_MODELS / ".spiceinit", folder)
    deck = decks[0].read_text()
    lines = ["op"]
    for device, kind in SATURATED:
        model = "sg13_hv_pmos" if kind == "p" else "sg13_hv_nmos"
        probe = f"@n.xdut.xloops.{device}.n{model}"
        lines.append(f"print {probe}[vds] {probe}[vdss]")
    control = ".control\nset num_threads=1\n" + "\n".join(lines) + "\n.endc\n.end\n"
    (folder / "run.sp").write_text(deck[:deck.index(".control")] + control)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    pattern = r"^@n\.xdut\.xloops\.(\S+)\.nsg13_hv_[pn]mos\[(\w+)\] = (\S+)"
    values = {(device, quantity): float(value)
              for device, quantity, value in re.findall(pattern, result.stdout, re.M)}
    margins = {}
    for device, _ in SATURATED:
        if (device, "vds") not in values or (device, "vdss") not in values:
            return None
        margins[device] = abs(values[(device, "vds")]) - abs(values[(device, "vdss")])
    worst = min(margins, key=margins.get)
    return worst, margins[worst]


def run_block(crossing):
    # rewrite each block deck's corner lines and run it by hand
    name, process, vdd, temp, passives = crossing
    results = {}
    for deck in sorted((ROOT / "benches" / "blocks").glob("*.sp")):
        folder = WORK / "blocks" / f"{deck.stem}_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy2(KIT_MODELS / ".spiceinit", folder)
        text = deck.read_text()
        text = re.sub(r"^\.lib cornerMOShv\.lib \w+", f".lib cornerMOShv.lib mos_{process}", text, flags=re.M)
        text = re.sub(r"^\.lib cornerRES\.lib \w+", f".lib cornerRES.lib res_{passives}", text, flags=re.M)
        text = re.sub(r"^\.lib cornerCAP\.lib \w+", f".lib cornerCAP.lib cap_{passives}", text, flags=re.M)
        text = re.sub(r"^\.temp .*", f".temp {temp}", text, flags=re.M)
        text = re.sub(r"^\.param vdd=\S+", f".param vdd={vdd}", text, flags=re.M)
        text = text.replace("../../cells/", f"{ROOT}/cells/")
        (folder / "run.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=900,
                                env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
        found = re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)", result.stdout, re.M)
        if result.returncode != 0 or not found:
            results[deck.stem] = {"error": f"ngspice exit {result.returncode}"}
        else:
            results[deck.stem] = dict(found)
    return name, results


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    print("crossings: copying the project", flush=True)
    project = copy_project()
    jobs = [(c[0], b, g) for c in CROSSINGS for b in BENCHES for g in GAINS]
    rows = []
    workers = int(os.environ.get("CROSSING_JOBS", "3"))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(run_bench, project, *job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            crossing, bench, gain = futures[future]
            found = future.result()
            print(f"crossings: {bench} {crossing} x{gain}: {found}", flush=True)
            rows.append((crossing, bench, gain, found))
        blocks = list(pool.map(run_block, CROSSINGS))
    margins = {}
    for crossing, *_ in CROSSINGS:
        for gain in GAINS:
            margins[(crossing, gain)] = saturation_margins(crossing, gain)
            print(f"crossings: saturation {crossing} x{gain}: {margins[(crossing, gain)]}", flush=True)

    with open(WORK / "benches.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "bench", "gain", "figure", "value"])
        for crossing, bench, gain, found in sorted(rows):
            for key, value in found.items():
                writer.writerow([crossing, bench, gain, key, value])
        for (crossing, gain), result in sorted(margins.items()):
            writer.writerow([crossing, "saturation", gain, "least_margin_v",
                             "error" if result is None else f"{result[1]:.4f} {result[0]}"])
    with open(WORK / "blocks.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "block", "figure", "value"])
        for crossing, results in blocks:
            for block, found in results.items():
                for key, value in found.items():
                    writer.writerow([crossing, block, key, value])
    failed = [r for r in rows if "error" in r[3]] + [k for k, v in margins.items() if v is None]
    print(f"crossings: {len(rows)} bench runs, {len(failed)} without figures; "
          f"tables in {WORK}/benches.csv and blocks.csv", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
