#!/usr/bin/env python3
"""Miller branch and buffer compensation placed from the estimator"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pucsen import estimator, opextract  # noqa: E402

TARGET_MARGIN = 60.0
CAPACITOR_SCALES = [0.5, 0.75, 1.0, 1.25, 1.5, 2.0]
RESISTOR_SCALES = [0.5, 1.0, 1.5]

# branch, committed values, loop, gain, levels (the lowest loop factor first), capacitor, resistor
BRANCHES = [
    ("x24 Miller branch", "80 fF, 26 kohm", "vi", 24.0, [10, 100], "xdut.xea.xcmiller24", "xdut.xea.xrnull24"),
    ("x8 Miller branch", "110 fF, 18 kohm", "vi", 8.0, [10, 100], "xdut.xea.xcmiller8", "xdut.xea.xrnull8"),
    ("buffer compensation", "0.61 pF, 2.1 kohm", "buffer", 8.0, [0, 100], "xdut.xbuffer.xcomp", None),
]


def predict(path, capacitor, resistor, capacitor_scale, resistor_scale):
    circuit = estimator.read_operating_point(path)
    names = {cap[0] for cap in circuit.capacitances} | {r[0] for r in circuit.conductances}
    for name in filter(None, (capacitor, resistor)):
        if name not in names:
            raise SystemExit(f"place: {path.name} has no {name}")

    # a longer nulling resistor carries more end capacitance along
    def capacitance(name, value):
        if name == capacitor:
            return value * capacitor_scale
        if resistor and name.startswith(resistor + ".end"):
            return value * resistor_scale
        return value

    circuit.capacitances = [(n, a, b, capacitance(n, v)) for n, a, b, v in circuit.capacitances]
    circuit.conductances = [(n, a, b, v / resistor_scale if n == resistor else v)
                            for n, a, b, v in circuit.conductances]
    estimator.ground_quiet_nodes(circuit)
    return estimator.predicted_margin(circuit)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "estimate"), help="folder for operating points")
    args = parser.parse_args(argv)
    out_dir = pathlib.Path(args.out).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)

    for branch, committed, loop, gain, levels, capacitor, resistor in BRANCHES:
        paths = []
        for level in levels:
            path = out_dir / f"{loop}_{gain:g}_{level}.op"
            if opextract.main(["--loop", loop, "--gain", str(gain), "--level", str(level),
                               "--out", str(path)]) != 0:
                raise SystemExit("place: operating point failed")
            paths.append(path)
        print(f"place: {branch} (committed {committed}), loop {loop}, x{gain:g}, "
              f"levels {' and '.join(f'{v}%' for v in levels)}", flush=True)

        # sweep, then take the widest crossover at the lowest loop factor that keeps the margin
        best = None
        for resistor_scale in (RESISTOR_SCALES if resistor else [1.0]):
            for capacitor_scale in CAPACITOR_SCALES:
                results = [predict(p, capacitor, resistor, capacitor_scale, resistor_scale) for p in paths]
                least = min(margin for _, margin in results)
                text = ", ".join(f"{x / 1e6:.1f} MHz {m:.1f} deg" for x, m in results)
                mark = "" if least >= TARGET_MARGIN else f"  below {TARGET_MARGIN:g} deg"
                print(f"  C x{capacitor_scale:<4g} R x{resistor_scale:<4g} {text}{mark}", flush=True)
                if least >= TARGET_MARGIN and (best is None or results[0][0] > best[0]):
                    best = (results[0][0], capacitor_scale, resistor_scale, least)
        if best is None:
            print(f"place: {branch}: no step keeps {TARGET_MARGIN:g} degrees", flush=True)
        else:
            crossover, capacitor_scale, resistor_scale, least = best
            same = "the committed values" if (capacitor_scale, resistor_scale) == (1.0, 1.0) else "not the committed values"
            print(f"place: {branch} picks C x{capacitor_scale:g}, R x{resistor_scale:g}: "
                  f"{crossover / 1e6:.1f} MHz at the lowest loop factor, least margin {least:.1f} deg, "
                  f"{same}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
