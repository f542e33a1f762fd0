#!/usr/bin/env python3
"""Miller branch and buffer compensation placed from the estimator"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pucsen import estimator, opextract  # noqa: E402

CAPACITOR_SCALES = [0.5, 0.75, 1.0, 1.25, 1.5, 2.0]
RESISTOR_SCALES = [0.5, 0.75, 1.0, 1.5]

# Each branch is found by the nets of its capacitor and nulling resistor, because an extracted
# netlist numbers its elements anew. Levels run from the lowest loop factor up.
BRANCHES = [
    ("x24 Miller branch", "vi", 24.0, [10, 100], ("xdut.xea.miller24", "xdut.d1"), ("drive", "xdut.xea.miller24")),
    ("x8 Miller branch", "vi", 8.0, [10, 100], ("xdut.xea.miller8", "xdut.xea.miller_switch"),
     ("drive", "xdut.xea.miller8")),
    ("buffer compensation", "buffer", 8.0, [0, 100], ("xdut.xbuffer.miller", "out"),
     ("xdut.xbuffer.first", "xdut.xbuffer.miller")),
]


class PlaceError(Exception):
    pass


def branch_elements(circuit, path, capacitor_nets, resistor_nets):
    # the drawn capacitor (not wiring, not a device's own) and the kit resistor between the nets
    def between(element, nets):
        return {element[1], element[2]} == set(nets)

    capacitors = [c for c in circuit.capacitances if between(c, capacitor_nets) and estimator.is_drawn(c[0])]
    if not capacitors:
        raise PlaceError(f"{path.name} has no capacitor between {' and '.join(capacitor_nets)}")
    capacitor = max(capacitors, key=lambda c: c[3])
    resistor = None
    if resistor_nets:
        resistors = [r for r in circuit.conductances if between(r, resistor_nets) and not r[0].startswith("shunt.")
                     and not r[0].endswith(".gds")]
        if len(resistors) != 1:
            raise PlaceError(f"{path.name} has {len(resistors)} resistors between {' and '.join(resistor_nets)}, "
                             f"not one")
        resistor = resistors[0]
    return capacitor, resistor


def predict(path, capacitor_nets, resistor_nets, capacitor_scale, resistor_scale):
    circuit = estimator.read_operating_point(path)
    capacitor, resistor = branch_elements(circuit, path, capacitor_nets, resistor_nets)

    # a longer nulling resistor carries more end capacitance along
    def capacitance(name, value):
        if name == capacitor[0]:
            return value * capacitor_scale
        if resistor and name.startswith(resistor[0] + ".end"):
            return value * resistor_scale
        return value

    circuit.capacitances = [(n, a, b, capacitance(n, v)) for n, a, b, v in circuit.capacitances]
    if resistor:
        circuit.conductances = [(n, a, b, v / resistor_scale if n == resistor[0] else v)
                                for n, a, b, v in circuit.conductances]
    estimator.ground_quiet_nodes(circuit)
    return estimator.predicted_margin(circuit)


def committed(path, capacitor_nets, resistor_nets):
    capacitor, resistor = branch_elements(estimator.read_operating_point(path), path, capacitor_nets, resistor_nets)
    text = f"{capacitor[3] * 1e15:.0f} fF"
    return text + (f", {1e-3 / resistor[3]:.1f} kohm" if resistor else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "estimate"), help="folder for operating points")
    parser.add_argument("--corner", default="tt",
                        help="corners, comma separated; the first one's lowest loop factor sets the crossover")
    parser.add_argument("--margin", type=float, default=60.0, help="least margin at every corner and level, deg")
    parser.add_argument("--crossover-mhz", type=float, default=None,
                        help="least crossover at the lowest loop factor of the first corner")
    args = parser.parse_args(argv)
    corners = args.corner.split(",")
    for corner in corners:
        if corner not in opextract.CORNERS:
            parser.error(f"unknown corner {corner}, known: {', '.join(sorted(opextract.CORNERS))}")
    out_dir = pathlib.Path(args.out).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)

    failed = False
    for branch, loop, gain, levels, capacitor_nets, resistor_nets in BRANCHES:
        # one operating point per corner and level, since the compensation does not move it
        paths = []
        for corner in corners:
            for level in levels:
                path = out_dir / f"{loop}_{gain:g}_{level}_{corner}.op"
                if opextract.main(["--loop", loop, "--gain", str(gain), "--level", str(level), "--corner", corner,
                                   "--out", str(path)]) != 0:
                    raise SystemExit("place: operating point failed")
                paths.append((corner, level, path))
        try:
            values = committed(paths[0][2], capacitor_nets, resistor_nets)
        except PlaceError as error:
            print(f"place: {branch}: {error}", flush=True)
            failed = True
            continue
        print(f"place: {branch} (as built, at {corners[0]}: {values}), loop {loop}, x{gain:g}, levels "
              f"{' and '.join(f'{v}%' for v in levels)}, corners {', '.join(corners)}", flush=True)

        # sweep, then take the widest crossover at the lowest loop factor that keeps the margin
        best = None
        for resistor_scale in (RESISTOR_SCALES if resistor_nets else [1.0]):
            for capacitor_scale in CAPACITOR_SCALES:
                results = [predict(p, capacitor_nets, resistor_nets, capacitor_scale, resistor_scale)
                           for _, _, p in paths]
                least = min(margin for _, margin in results)
                text = ", ".join(f"{c} {v}% {x / 1e6:.1f} MHz {m:.1f} deg"
                                 for (c, v, _), (x, m) in zip(paths, results))
                mark = "" if least >= args.margin else f"  below {args.margin:g} deg"
                print(f"  C x{capacitor_scale:<4g} R x{resistor_scale:<4g} {text}{mark}", flush=True)
                if least >= args.margin and (best is None or results[0][0] > best[0]):
                    best = (results[0][0], capacitor_scale, resistor_scale, least)
        if best is None:
            print(f"place: {branch}: no step keeps {args.margin:g} degrees", flush=True)
            continue
        crossover, capacitor_scale, resistor_scale, least = best
        same = "the committed values" if (capacitor_scale, resistor_scale) == (1.0, 1.0) else "not the committed values"
        verdict = ""
        if args.crossover_mhz is not None:
            verdict = (", meets" if crossover >= args.crossover_mhz * 1e6 else ", misses") + \
                      f" {args.crossover_mhz:g} MHz"
        print(f"place: {branch} picks C x{capacitor_scale:g}, R x{resistor_scale:g}: "
              f"{crossover / 1e6:.1f} MHz at {corners[0]}, {levels[0]}% (the lowest loop factor){verdict}, "
              f"least margin {least:.1f} deg, {same}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
