"""Model decks in the model bench's run folders"""

import os
import re
import shutil
import subprocess
import time

from benches.measure import MeasureError
from benches.model import SPICE_ERROR
from benches.sim import ROOT, RunError, run_folder, signoff_sim

DECKS = ROOT / "benches" / "model"
GAINS = (8, 24)
NEEDED = ("header.spice", "params.spice", "fixture.spice", "model_card.spice", "pucsen.osdi")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
IGNORED = re.compile(r"unrecognized parameter \((\w+)\) - ignored")


def last_line(path):
    if not path.is_file():
        return f"{path.name} is missing"
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    return lines[-1] if lines else f"{path.name} is empty"


def bench_figures(folder):
    # collect the figures that benches/model.py printed as name = value
    text = (folder / "command.log").read_text(errors="replace")
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return figures


def card_parameters(folder):
    parameters = {}
    for line in (folder / "model_card.spice").read_text().splitlines():
        if line.startswith("+"):
            name, _, value = line[1:].strip().partition("=")
            parameters[name] = float(value)
    return parameters


def check_run(out, corner, gain, started):
    # A run folder counts only when this run wrote it and the model bench got to its last figure.
    folder = run_folder(out, "model", corner, nominal_gain=gain)
    log = folder / "command.log"
    if not log.is_file() or log.stat().st_mtime < started:
        raise RunError("the model bench left no log in this run")
    figures = bench_figures(folder)
    if "bw_error_pct" not in figures:
        raise RunError(f"the model bench stopped: {last_line(log)}")
    for name in NEEDED:
        if not (folder / name).is_file():
            raise RunError(f"{name} is missing from the run folder")
    return folder, figures


def run_model_bench(corners, out, jobs=3):
    # Run the model bench at every corner and range. Returns the command, a failure of signoff
    # itself or None, and for each corner and range either (folder, bench figures) or the
    # reason the run failed.
    started = time.time() - 1
    failure = None
    try:
        command, _ = signoff_sim(["model"], corners, {"nominal_gain": GAINS}, out, jobs=jobs)
    except RunError as error:
        command, failure = "signoff sim of the model bench", str(error)
        print(f"model runs: {error}", flush=True)
    command = command.replace(str(out), str(out.relative_to(ROOT)))
    runs = {}
    for corner in corners:
        for gain in GAINS:
            try:
                runs[corner, gain] = check_run(out, corner, gain, started)
            except (RunError, OSError) as error:
                runs[corner, gain] = str(error)
                print(f"model runs: {corner} x{gain}: {error}", flush=True)
    return command, failure, runs


def run_deck(out, folder, deck):
    # Copy the deck in, because a run folder holds the decks of the run that made it, and
    # start ngspice from the .spiceinit that signoff gave the model bench.
    shutil.copy(DECKS / deck, folder / deck)
    spice = out / "spice"
    if not (spice / ".spiceinit").is_file():
        raise RunError(f"{spice.relative_to(ROOT)}/.spiceinit is missing")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(spice), PDK="ihp-sg13g2")
    log = folder / (deck.rsplit(".", 1)[0] + ".log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              env=environment)
    text = log.read_text(errors="replace")
    found = SPICE_ERROR.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {done.returncode}"
        raise RunError(f"ngspice {deck}: {reason}; see {log.relative_to(ROOT)}")
    return sorted(set(IGNORED.findall(text)))


def measure_runs(name, runs, measure, describe):
    # measure each run folder that the model bench left, keeping a failure as its reason
    results = {}
    for (corner, gain), run in runs.items():
        if isinstance(run, str):
            results[corner, gain] = run
            continue
        folder, figures = run
        try:
            results[corner, gain] = result = measure(folder, gain)
        except (RunError, MeasureError, OSError, ValueError) as error:
            results[corner, gain] = str(error)
            print(f"{name}: {corner} x{gain}: failed: {error}", flush=True)
            continue
        print(f"{name}: {corner} x{gain}: {describe(result, figures)}", flush=True)
    return results


def failed_runs(name, results, where):
    failures = [key for key, result in results.items() if isinstance(result, str)]
    print(f"{name}: {len(results) - len(failures)} of {len(results)} runs measured, {where}")
    return failures


def failure_lines(failure, failed, more=()):
    # the Failures section of a generated page; a run that failed is named with its reason
    lines = ["Failures", "--------", ""]
    if failure:
        lines += [f"signoff sim failed: {failure}", ""]
    if failed:
        lines += [f"- {corner}, x{gain}: {reason}" for corner, gain, reason in failed] + [""]
    lines += [f"- {line}" for line in more] + ([""] if more else [])
    if not failure and not failed and not more:
        lines += ["Every run completed.", ""]
    return lines
