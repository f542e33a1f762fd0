#!/usr/bin/env python3
"""Estimated loop poles against ngspice"""

import argparse
import csv
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402
from pucsen import estimator, opextract  # noqa: E402

# The buffer bench runs 0, 50 and 100% only, so its lowest loop factor is read at x24, 0%.
CASES = [
    ("vi", 24.0, 10, "V-to-I, x24, 10% (lowest loop factor)"),
    ("vi", 8.0, 100, "V-to-I, x8, full scale (highest loop factor)"),
    ("buffer", 24.0, 0, "buffer, x24, OUT at 0%"),
    ("buffer", 8.0, 100, "buffer, x8, OUT at full scale"),
]
AIM = 0.25
TABLE = ROOT / "design" / "estimate" / "comparison.csv"


def ngspice_loop(out_dir, loop, gain, level, corner):
    # run the loop bench through signoff in a folder of its own and read its two injections
    run_dir = out_dir / f"sim_{loop}_{gain:g}_{corner}"
    folder = run_dir / "spec" / f"loop_{loop}" / f"{corner}_nominal_gain_{gain:.1f}"
    if not folder.is_dir():
        command = ["signoff", "sim", "signoff/pucsen.toml", f"loop_{loop}", "--corner", corner,
                   "--at", f"nominal_gain={gain:g}", "--out", str(run_dir)]
        print("compare: run " + " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
        if result.returncode not in (0, 1) or not folder.is_dir():
            raise SystemExit(f"compare: loop_{loop} bench failed\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    voltages, currents = folder / f"loop_{level}_v.dat", folder / f"loop_{level}_i.dat"
    for path in (voltages, currents):
        if not path.is_file():
            raise SystemExit(f"compare: loop_{loop} wrote no {path.name}, the bench runs other levels")
    freq, (v_driver, v_load) = measure.read_wrdata(voltages, 2, True)
    _, (i_driver,) = measure.read_wrdata(currents, 1, True)
    return freq, measure.middlebrook(v_driver, v_load, i_driver)


def percent(estimate, reference):
    return 100.0 * (estimate / reference - 1.0)


def describe(pole):
    hertz, quality, nodes = pole
    where = " and ".join(nodes)
    return f"{hertz:.4g} Hz at {where}" + ("" if quality is None else f" (complex pair, Q {quality:.2f})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "estimate"), help="folder for runs and operating points")
    parser.add_argument("--corner", choices=sorted(opextract.CORNERS), default="tt")
    args = parser.parse_args(argv)
    out_dir = pathlib.Path(args.out).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    for stale in out_dir.glob(f"sim_*_{args.corner}"):
        shutil.rmtree(stale)

    rows, loops = [], []
    for loop, gain, level, label in CASES:
        print(f"compare: {label}, {args.corner}", flush=True)

        # estimate from the operating point
        op_file = out_dir / f"{loop}_{gain:g}_{level}_{args.corner}.op"
        if opextract.main(["--loop", loop, "--gain", str(gain), "--level", str(level),
                           "--corner", args.corner, "--out", str(op_file)]) != 0:
            raise SystemExit("compare: operating point failed")
        circuit = estimator.read_operating_point(op_file)
        quiet = estimator.ground_quiet_nodes(circuit)
        every = estimator.shunt_steps(circuit, count=estimator.MARGIN_POLES)
        poles = estimator.distinct_poles(every)
        crossover, margin = estimator.predicted_margin(circuit)
        print(f"  nodes kept {len(circuit.nodes)}, grounded outside the loop {len(quiet)}: "
              + " ".join(sorted(circuit.nodes)), flush=True)
        print("  shunt circuits: " + ", ".join(
            f"{s['pole_hz']:.3g} Hz at {s['node']}" + (f" (paired with its zero at {s['zero_hz']:.3g} Hz)"
                                                       if s["zero_hz"] else "")
            + (f" (coupled with {s['coupled']}" + (f", Q {s['q']:.2f})" if s["q"] else ")") if s["coupled"] else "")
            for s in every), flush=True)
        print("  zeros: " + (", ".join(f"{z:.3g} Hz ({name})" for name, z in estimator.loop_zeros(circuit)) or "none"),
              flush=True)

        # ngspice and the operating point's own loop gain, each fitted over the whole sweep
        freq, simulated = ngspice_loop(out_dir, loop, gain, level, args.corner)
        sim_margin, sim_crossover = measure.phase_margin_deg(freq, simulated)
        fit = estimator.fitted_loop_poles(freq, simulated)
        model_gain = estimator.loop_gain(circuit, freq)
        model = estimator.fitted_loop_poles(freq, model_gain)
        model_margin, model_crossover = measure.phase_margin_deg(freq, model_gain)
        doublets = ", ".join(f"{p / 1e6:.3g}/{z / 1e6:.3g} MHz" for p, z in fit["doublets_hz"])
        print(f"  ngspice fit: order {fit['order']}, largest error {100 * fit['error']:.2g}%, "
              f"doublets (pole/zero) {doublets or 'none'}", flush=True)
        print(f"  crossover and margin: estimate {crossover / 1e6:.3g} MHz, {margin:.1f} deg; "
              f"operating point {model_crossover / 1e6:.3g} MHz, {model_margin:.1f} deg; "
              f"ngspice {sim_crossover / 1e6:.3g} MHz, {sim_margin:.1f} deg", flush=True)
        loops.append((label, crossover, margin, model_crossover, model_margin, sim_crossover, sim_margin))

        for index in range(2):
            if index >= len(poles) or index >= len(fit["poles_hz"]):
                raise SystemExit(f"compare: {label} has fewer than two poles")
            estimate, reference = poles[index][0], fit["poles_hz"][index]
            error = percent(estimate, reference)
            within = abs(estimate / reference - 1.0) <= AIM
            low, high = fit["spread_hz"][index]
            print(f"  pole {index + 1}: estimate {describe(poles[index])}, "
                  f"operating point {model['poles_hz'][index]:.4g} Hz, ngspice {reference:.4g} Hz "
                  f"({low:.3g} to {high:.3g} Hz over the fitting orders), "
                  f"{error:+.1f}%{'' if within else ', missed'}", flush=True)
            rows.append({"corner": args.corner, "loop": loop, "gain": f"{gain:g}", "level_pct": level, "case": label,
                         "pole": index + 1, "estimate_hz": f"{estimate:.4g}",
                         "estimate_q": "" if poles[index][1] is None else f"{poles[index][1]:.2f}",
                         "shunted_node": " ".join(poles[index][2]),
                         "operating_point_hz": f"{model['poles_hz'][index]:.4g}",
                         "ngspice_hz": f"{reference:.4g}", "ngspice_low_hz": f"{low:.4g}",
                         "ngspice_high_hz": f"{high:.4g}", "error_pct": f"{error:.1f}",
                         "within_aim": "yes" if within else "no",
                         "estimate_crossover_hz": f"{crossover:.4g}", "estimate_margin_deg": f"{margin:.1f}",
                         "operating_point_crossover_hz": f"{model_crossover:.4g}",
                         "operating_point_margin_deg": f"{model_margin:.1f}",
                         "ngspice_crossover_hz": f"{sim_crossover:.4g}", "ngspice_margin_deg": f"{sim_margin:.1f}",
                         "ngspice_fit_order": fit["order"], "ngspice_doublets": doublets})

    # summary of both loops
    print(f"compare: crossover and margin at {args.corner}, estimate / operating point / ngspice", flush=True)
    for label, crossover, margin, model_crossover, model_margin, sim_crossover, sim_margin in loops:
        print(f"  {label}: {crossover / 1e6:.1f} / {model_crossover / 1e6:.1f} / {sim_crossover / 1e6:.1f} MHz, "
              f"{margin:.1f} / {model_margin:.1f} / {sim_margin:.1f} deg, "
              f"margin {margin - sim_margin:+.1f} deg from ngspice", flush=True)

    path = TABLE if args.corner == "tt" else out_dir / f"comparison_{args.corner}.csv"
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by design/estimate/compare.py (make estimate) at {args.corner}, "
                     f"every block extracted; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    misses = [r for r in rows if r["within_aim"] == "no"]
    print(f"compare: {len(rows) - len(misses)} of {len(rows)} poles within {100 * AIM:g}%, written to {path}",
          flush=True)
    for row in misses:
        print(f"compare: missed, {row['case']}, pole {row['pole']}: {row['error_pct']}%", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
