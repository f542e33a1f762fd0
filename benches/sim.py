"""Bench runs through signoff sim"""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/pucsen.toml"
ROW = re.compile(r"^row (\w+), (met|missed|not measured)\b")


class RunError(Exception):
    pass


def signoff_sim(benches, corners, at, out, jobs=2, samples=None):
    # Run benches through signoff sim in its own folder and echo every line as it comes.
    # signoff sim exits 1 whenever a row misses, so the caller reads the rows it needs.
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "-j", str(jobs),
               "--out", str(out)]
    for name, values in at.items():
        command += ["--at", f"{name}={','.join(str(value) for value in values)}"]
    if samples is not None:
        command += ["--samples", str(samples)]
    print("run:", " ".join(command), flush=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise RunError(f"signoff sim does not start: {error}")
    lines = []
    for line in process.stdout:
        print(line, end="", flush=True)
        lines.append(line.rstrip("\n"))
    process.wait()
    if process.returncode not in (0, 1):
        raise RunError(f"signoff sim exited with {process.returncode}")
    return " ".join(command), lines


def row_status(lines):
    status = {}
    for line in lines:
        match = ROW.match(line)
        if match:
            status[match.group(1)] = match.group(2)
    return status


def pending_rows(path=ROOT / "signoff" / "pending"):
    rows = set()
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("pucsen:spec:"):
            rows.add(fields[0].split(":", 2)[2])
    return rows


def run_folder(out, bench, corner, **parameters):
    # signoff names a run folder after its corner and its parameters in alphabetical order
    name = "_".join([corner] + [f"{key}_{float(parameters[key]):.1f}" for key in sorted(parameters)])
    folder = pathlib.Path(out) / "spec" / bench / name
    if not folder.is_dir():
        raise RunError(f"run folder {folder} is missing")
    return folder
