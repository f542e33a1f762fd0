#!/usr/bin/env python3
"""Estimated loop poles against ngspice"""

import argparse
import csv
import math
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402
from pucsen import estimator, opextract  # noqa: E402

CASES = [
    ("vi", 8.0, 100, "V-to-I, x8, full scale (highest loop factor)"),
    ("vi", 24.0, 10, "V-to-I, x24, 10% (lowest loop factor)"),
    ("buffer", 8.0, 0, "buffer, OUT at 0%"),
    ("buffer", 8.0, 100, "buffer, OUT at 100%"),
]
AIM = 0.25
COMMAND = "make estimate"


def ngspice_loop(out_dir, loop, gain, level):
    # run the loop bench through signoff in a folder of its own and read its two injections
    run_dir = out_dir / f"sim_{loop}_{gain:g}"
    folder = run_dir / "spec" / f"loop_{loop}" / f"tt_nominal_gain_{gain:.1f}"
    if not folder.is_dir():
        command = ["signoff", "sim", "signoff/pucsen.toml", f"loop_{loop}", "--corner", "tt",
                   "--at", f"nominal_gain={gain:g}", "--schematic", "--out", str(run_dir)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
        if result.returncode not in (0, 1) or not folder.is_dir():
            raise SystemExit(f"compare: loop_{loop} bench failed\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    freq, (v_driver, v_load) = measure.read_wrdata(folder / f"loop_{level}_v.dat", 2, True)
    _, (i_driver,) = measure.read_wrdata(folder / f"loop_{level}_i.dat", 1, True)
    return freq, measure.middlebrook(v_driver, v_load, i_driver)


def percent(estimate, reference):
    return 100.0 * (estimate / reference - 1.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "estimate"), help="folder for runs and operating points")
    args = parser.parse_args(argv)
    out_dir = pathlib.Path(args.out).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    for stale in out_dir.glob("sim_*"):
        shutil.rmtree(stale)

    rows = []
    for loop, gain, level, label in CASES:
        print(f"compare: {label}", flush=True)

        # estimate from the operating point
        op_file = out_dir / f"{loop}_{gain:g}_{level}.op"
        if opextract.main(["--loop", loop, "--gain", str(gain), "--level", str(level),
                           "--out", str(op_file)]) != 0:
            raise SystemExit("compare: operating point failed")
        circuit = estimator.read_operating_point(op_file)
        estimator.ground_quiet_nodes(circuit)
        every = estimator.shunt_steps(circuit, count=estimator.MARGIN_POLES)
        steps = [s for s in every if s["zero_hz"] is None]
        crossover, margin = estimator.predicted_margin(circuit)
        print("  shunt circuits: " + ", ".join(
            f"{s['pole_hz']:.3g} Hz at {s['node']}" + (f" (paired with its zero at {s['zero_hz']:.3g} Hz)"
                                                       if s["zero_hz"] else "")
            + (f" (coupled with {s['coupled']})" if s["coupled"] else "") for s in every), flush=True)
        print("  zeros: " + (", ".join(f"{z:.3g} Hz ({name})" for name, z in estimator.loop_zeros(circuit)) or "none"),
              flush=True)

        # ngspice and the operating point's own loop gain, each fitted over the whole sweep
        freq, simulated = ngspice_loop(out_dir, loop, gain, level)
        sim_margin, sim_crossover = measure.phase_margin_deg(freq, simulated)
        fit = estimator.fitted_loop_poles(freq, simulated)
        model_gain = estimator.loop_gain(circuit, freq)
        model = estimator.fitted_loop_poles(freq, model_gain)
        model_margin, model_crossover = measure.phase_margin_deg(freq, model_gain)
        doublets = ", ".join(f"{p / 1e6:.3g}/{z / 1e6:.3g} MHz" for p, z in fit["doublets_hz"])
        print(f"  ngspice fit: order {fit['order']}, largest error {100 * fit['error']:.2g}%, "
              f"doublets (pole/zero) {doublets or 'none'}", flush=True)
        print(f"  margin: estimate {margin:.1f} deg at {crossover / 1e6:.3g} MHz, "
              f"operating point {model_margin:.1f} deg at {model_crossover / 1e6:.3g} MHz, "
              f"ngspice {sim_margin:.1f} deg at {sim_crossover / 1e6:.3g} MHz", flush=True)

        for index in range(2):
            estimate, reference = steps[index]["pole_hz"], fit["poles_hz"][index]
            error = percent(estimate, reference)
            within = abs(estimate / reference - 1.0) <= AIM
            low, high = fit["spread_hz"][index]
            print(f"  pole {index + 1}: estimate {estimate:.4g} Hz at {steps[index]['node']}, "
                  f"operating point {model['poles_hz'][index]:.4g} Hz, ngspice {reference:.4g} Hz "
                  f"({low:.3g} to {high:.3g} Hz over the fitting orders), "
                  f"{error:+.1f}%{'' if within else ', missed'}", flush=True)
            rows.append({"loop": loop, "gain": f"{gain:g}", "level_pct": level, "case": label,
                         "pole": index + 1, "estimate_hz": f"{estimate:.4g}",
                         "shunted_node": steps[index]["node"],
                         "operating_point_hz": f"{model['poles_hz'][index]:.4g}",
                         "ngspice_hz": f"{reference:.4g}", "ngspice_low_hz": f"{low:.4g}",
                         "ngspice_high_hz": f"{high:.4g}", "error_pct": f"{error:.1f}",
                         "within_aim": "yes" if within else "no",
                         "estimate_crossover_hz": f"{crossover:.4g}", "estimate_margin_deg": f"{margin:.1f}",
                         "operating_point_margin_deg": f"{model_margin:.1f}",
                         "ngspice_crossover_hz": f"{sim_crossover:.4g}", "ngspice_margin_deg": f"{sim_margin:.1f}",
                         "ngspice_fit_order": fit["order"], "ngspice_doublets": doublets})

    path = ROOT / "design" / "estimate" / "comparison.csv"
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by `{COMMAND}` (design/estimate/compare.py) at tt\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    misses = [r for r in rows if r["within_aim"] == "no"]
    print(f"compare: {len(rows) - len(misses)} of {len(rows)} poles within {100 * AIM:g}%, "
          f"misses listed in {path.relative_to(ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
