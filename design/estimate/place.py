#!/usr/bin/env python3
"""Miller capacitor placement from the estimator"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pucsen import estimator, opextract  # noqa: E402

TARGET_MARGIN = 60.0

# loop, gain, level, compensation capacitors scaled together, scales
SWEEPS = [
    ("vi", 24.0, 10, ["xdut.xea.xcmiller24"], [0.5, 0.75, 1.0, 1.25, 1.5]),
    ("vi", 24.0, 100, ["xdut.xea.xcmiller24"], [0.5, 0.75, 1.0, 1.25, 1.5]),
    ("vi", 8.0, 10, ["xdut.xea.xcmiller24", "xdut.xea.xcmiller8"], [0.5, 0.75, 1.0, 1.25, 1.5]),
    ("vi", 8.0, 100, ["xdut.xea.xcmiller24", "xdut.xea.xcmiller8"], [0.5, 0.75, 1.0, 1.25, 1.5]),
    ("buffer", 8.0, 0, ["xdut.xbuffer.xcomp"], [0.5, 0.75, 1.0, 1.25, 1.5]),
    ("buffer", 8.0, 100, ["xdut.xbuffer.xcomp"], [0.5, 0.75, 1.0, 1.25, 1.5]),
]


def predict(path, names, scale):
    circuit = estimator.read_operating_point(path)
    found = [cap for cap in circuit.capacitances if cap[0] in names]
    if len(found) != len(names):
        raise SystemExit(f"place: {path.name} lacks one of {names}")
    circuit.capacitances = [(n, a, b, v * scale if n in names else v) for n, a, b, v in circuit.capacitances]
    estimator.ground_quiet_nodes(circuit)
    return estimator.predicted_margin(circuit)


def main():
    out_dir = ROOT / "build" / "estimate"
    out_dir.mkdir(parents=True, exist_ok=True)
    for loop, gain, level, names, scales in SWEEPS:
        path = out_dir / f"{loop}_{gain:g}_{level}.op"
        if opextract.main(["--loop", loop, "--gain", str(gain), "--level", str(level),
                           "--out", str(path)]) != 0:
            raise SystemExit("place: operating point failed")
        print(f"place: loop {loop}, x{gain:g}, {level}%, scaling {', '.join(names)}", flush=True)
        for scale in scales:
            crossover, margin = predict(path, names, scale)
            mark = "" if margin >= TARGET_MARGIN else f"  below {TARGET_MARGIN:g} degrees"
            print(f"  x{scale:<5g} crossover {crossover / 1e6:6.1f} MHz, margin {margin:5.1f} deg{mark}",
                  flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
