#!/usr/bin/env python3
"""Main bench at typical in both ranges"""

import pathlib
import sys

import numpy as np

from benches import measure
from benches.sim import ROOT, RunError, pending_rows, row_status, run_folder, signoff_sim

OUT = ROOT / "build" / "main"
GAINS = (8, 24)
FUNCTION_ROW = "function_tt"


def plot_cycles(runs, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(runs), 1, figsize=(9, 3.2 * len(runs)), sharex=True)
    for axis, (gain, folder) in zip(np.atleast_1d(axes), runs):
        t, (vs, out, _, pg, vin) = measure.read_wrdata(folder / "cycle.dat", 5)
        # show the ideal output inside the on-times and the 0.30 V pedestal outside them
        _, turn_off = measure.edges(t, pg, vin)
        on = t <= turn_off[0]
        for start, stop in measure.on_times(t, pg, vin):
            on |= (t >= start) & (t <= stop)
        ideal = measure.PEDESTAL_V + gain * vs
        axis.plot(t * 1e9, np.where(on, ideal, np.nan), color="0.6", linewidth=2.5,
                  label="0.30 V + G (VIN - SW)")
        axis.plot(t * 1e9, np.where(on, np.nan, measure.PEDESTAL_V), color="0.6", linewidth=2.5,
                  linestyle="--", label="0.30 V, switch off")
        axis.plot(t * 1e9, out, color="tab:blue", linewidth=1.0, label="OUT")
        axis.set_ylim(0.0, 1.4)
        axis.set_ylabel("V")
        axis.set_title(f"x{gain}, tt, 2 MHz buck cycle")
        axis.grid(alpha=0.3)
        axis.legend(loc="upper right", fontsize=8)
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    # run the cycle bench in both ranges
    try:
        _, lines = signoff_sim(["cycle"], ["tt"], {"nominal_gain": GAINS}, OUT)
        runs = [(gain, run_folder(OUT, "cycle", "tt", nominal_gain=gain)) for gain in GAINS]
    except RunError as error:
        print(f"main: {error}")
        return 1

    # draw OUT against the ideal output
    picture = OUT / "cycle.png"
    try:
        plot_cycles(runs, picture)
    except measure.MeasureError as error:
        print(f"main: {error}")
        return 1
    print(f"main: OUT against 0.30 V + G (VIN - SW) drawn in {picture.relative_to(ROOT)}")

    # judge by the function row, and name every other row that missed
    status = row_status(lines)
    listed = pending_rows()
    missed = sorted(row for row, verdict in status.items() if verdict != "met" and row != FUNCTION_ROW)
    for row in missed:
        where = "listed in signoff/pending" if row in listed else "not listed in signoff/pending"
        print(f"main: row {row} {status[row]} at tt ({where})")
    verdict = status.get(FUNCTION_ROW)
    if verdict != "met":
        print(f"main: row {FUNCTION_ROW} {verdict or 'was not reported'} in x8 and x24")
        return 1
    print(f"main: row {FUNCTION_ROW} met in x8 and x24")
    return 0


if __name__ == "__main__":
    sys.exit(main())
