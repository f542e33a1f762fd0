"""Pole and zero estimator by recursive shunt-circuit transformations"""

import math
import pathlib

import numpy as np

GROUND_NAMES = {"0", "gnd"}
FLOATING_OHMS = 1e11


class OperatingPointError(Exception):
    pass


class SmallSignalCircuit:
    """Linear nodal model: conductances, transconductances and capacitances"""

    def __init__(self):
        self.nodes = {}
        self.conductances = []      # (name, a, b, siemens)
        self.transconductances = []  # (name, out+, out-, in+, in-, siemens)
        self.capacitances = []      # (name, a, b, farads)
        self.grounded = set()
        self.output = None
        self.input = None

    def node(self, name):
        name = name.lower()
        if name in GROUND_NAMES or name in self.grounded:
            return None
        if name not in self.nodes:
            self.nodes[name] = len(self.nodes)
        return self.nodes[name]

    def add_resistor(self, name, a, b, ohms):
        if ohms <= 0:
            raise OperatingPointError(f"{name}: resistance {ohms} is not positive")
        self.conductances.append((name, a.lower(), b.lower(), 1.0 / ohms))

    def add_conductance(self, name, a, b, siemens):
        if siemens < 0:
            raise OperatingPointError(f"{name}: conductance {siemens} is negative")
        self.conductances.append((name, a.lower(), b.lower(), siemens))

    def add_capacitor(self, name, a, b, farads):
        if farads < 0:
            raise OperatingPointError(f"{name}: capacitance {farads} is negative")
        if farads > 0:
            self.capacitances.append((name, a.lower(), b.lower(), farads))

    def add_vccs(self, name, out_plus, out_minus, in_plus, in_minus, siemens):
        # current siemens * v(in+, in-) flows from out+ through the element to out-
        self.transconductances.append((name, out_plus.lower(), out_minus.lower(),
                                       in_plus.lower(), in_minus.lower(), siemens))

    def add_mosfet(self, name, d, g, s, b, gm, gds, gmb, cgs, cgd, cgb, cdb, csb):
        self.add_vccs(f"{name}.gm", d, s, g, s, gm)
        self.add_vccs(f"{name}.gmb", d, s, b, s, gmb)
        self.add_conductance(f"{name}.gds", d, s, gds)
        for label, x, y, value in (("cgs", g, s, cgs), ("cgd", g, d, cgd), ("cgb", g, b, cgb),
                                   ("cdb", d, b, cdb), ("csb", s, b, csb)):
            self.add_capacitor(f"{name}.{label}", x, y, abs(value))

    # Matrices

    def freeze(self):
        for name in list(self.grounded):
            self.nodes.pop(name, None)
        self.nodes = {}
        for element in self.conductances + self.capacitances:
            self.node(element[1])
            self.node(element[2])
        for element in self.transconductances:
            for node in element[1:5]:
                self.node(node)
        if not self.nodes:
            raise OperatingPointError("circuit has no node off ground")
        size = len(self.nodes)
        g = np.zeros((size, size))
        for _, a, b, value in self.conductances:
            stamp(g, self.node(a), self.node(b), value)
        for _, op, om, ip, im, value in self.transconductances:
            for out, sign_out in ((self.node(op), 1.0), (self.node(om), -1.0)):
                if out is None:
                    continue
                for control, sign_in in ((self.node(ip), 1.0), (self.node(im), -1.0)):
                    if control is not None:
                        g[out, control] += sign_out * sign_in * value
        return g

    def resistance_seen(self, g, a, b, shorted):
        # driving-point resistance between a and b with the capacitors in shorted as wires
        size = g.shape[0]
        matrix = g.copy()
        big = 1e6 * max(1.0, np.abs(g).max())
        for _, x, y, _ in shorted:
            stamp(matrix, self.node(x), self.node(y), big)
        current = np.zeros(size)
        ia, ib = self.node(a), self.node(b)
        if ia is not None:
            current[ia] += 1.0
        if ib is not None:
            current[ib] -= 1.0
        try:
            voltage = np.linalg.solve(matrix, current)
        except np.linalg.LinAlgError:
            return math.inf
        va = voltage[ia] if ia is not None else 0.0
        vb = voltage[ib] if ib is not None else 0.0
        return abs(va - vb)


def stamp(matrix, a, b, value):
    if a is not None:
        matrix[a, a] += value
    if b is not None:
        matrix[b, b] += value
    if a is not None and b is not None:
        matrix[a, b] -= value
        matrix[b, a] -= value


# Single rules

def rc_pole_hz(ohms, farads):
    if ohms <= 0 or farads <= 0:
        raise ValueError("a shunt circuit needs positive R and C")
    return 1.0 / (2 * math.pi * ohms * farads)


def coupled_poles_hz(f_a, f_b):
    # two coupled RC corners less than a decade apart: p1 = fI || fO, p2 = p1 fO / fI with fI < fO
    if f_a <= 0 or f_b <= 0:
        raise ValueError("corner frequencies must be positive")
    f_in, f_out = sorted((f_a, f_b))
    first = 1.0 / (1.0 / f_in + 1.0 / f_out)
    return first, first * f_out / f_in


def dominant_term_roots(coefficients):
    # coefficients from the highest power down; each root is minus the ratio of neighbours
    values = [float(c) for c in coefficients]
    if len(values) < 2 or any(c == 0 for c in values):
        raise ValueError("every coefficient must be non-zero")
    values = values[::-1]
    return [-values[k] / values[k + 1] for k in range(len(values) - 1)]


# Recursive transformation

def estimate_poles(circuit, count=3):
    g = circuit.freeze()
    shorted = []
    poles = []
    remaining = list(circuit.capacitances)
    for _ in range(count):
        constants = []
        for cap in remaining:
            _, a, b, value = cap
            resistance = circuit.resistance_seen(g, a, b, shorted)
            # a capacitor held only through an open switch forms a doublet, not a pole
            if math.isfinite(resistance) and resistance < FLOATING_OHMS:
                constants.append((resistance * value, cap))
        constants = [item for item in constants if item[0] > 0]
        if not constants:
            break
        total = sum(tau for tau, _ in constants)
        poles.append(1.0 / (2 * math.pi * total))
        # the capacitor with the largest time constant shunts its resistance away
        _, dominant = max(constants, key=lambda item: item[0])
        shorted.append(dominant)
        remaining.remove(dominant)
    return poles, [cap[0] for cap in shorted]


def estimate_zeros(circuit):
    # each cross capacitance feeds forward, and cancels its own transconductance at gm / C,
    # moved by a nulling resistor in series with it to 1 / (C (1/gm - Rz))
    zeros = []
    for name, a, b, value in circuit.capacitances:
        for x, y in ((a, b), (b, a)):
            control, series = series_resistor(circuit, x, name)
            forward = sum(gm for _, op, om, ip, im, gm in circuit.transconductances
                          if ip == control and op == y and im != y)
            if forward > 0:
                denominator = 1.0 / forward - series
                if denominator != 0:
                    zeros.append((name, 1.0 / (2 * math.pi * value * denominator)))
    return zeros


def series_resistor(circuit, node, capacitor):
    # a node held only by one resistor and this capacitor is a series branch
    links = [e for e in circuit.conductances if node in (e[1], e[2])]
    others = [e for e in circuit.capacitances if node in (e[1], e[2]) and e[0] != capacitor]
    controls = [e for e in circuit.transconductances if node in e[1:5]]
    if len(links) == 1 and not others and not controls:
        _, a, b, conductance = links[0]
        return (b if a == node else a), 1.0 / conductance
    return node, 0.0


# Operating-point files

def read_operating_point(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise OperatingPointError(f"{path} is missing")
    circuit = SmallSignalCircuit()
    seen_elements = 0
    breaks = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        kind = fields[0].lower()
        where = f"{path.name}:{number}"
        try:
            if kind == "ground":
                circuit.grounded.update(f.lower() for f in fields[1:])
                continue
            if kind == "output":
                circuit.output = fields[1].lower()
                continue
            if kind == "break" and len(fields) == 3:
                breaks.append((fields[1].lower(), fields[2].lower()))
                continue
            if kind == "r" and len(fields) == 5:
                circuit.add_resistor(fields[1], fields[2], fields[3], float(fields[4]))
            elif kind == "c" and len(fields) == 5:
                circuit.add_capacitor(fields[1], fields[2], fields[3], float(fields[4]))
            elif kind == "g" and len(fields) == 7:
                circuit.add_vccs(fields[1], *fields[2:6], float(fields[6]))
            elif kind == "m" and len(fields) == 14:
                values = [float(f) for f in fields[6:]]
                circuit.add_mosfet(fields[1], *fields[2:6], *values)
            else:
                raise OperatingPointError(f"{where}: cannot read {raw.strip()[:60]!r}")
        except ValueError:
            raise OperatingPointError(f"{where}: a value is not a number: {raw.strip()[:60]!r}")
        seen_elements += 1
    if seen_elements == 0:
        raise OperatingPointError(f"{path.name}: no elements")
    for value in (v for element in circuit.conductances + circuit.capacitances for v in element[3:]):
        if not math.isfinite(value):
            raise OperatingPointError(f"{path.name}: a value is not finite")
    for load, drive in breaks:
        open_loop(circuit, load, drive)
    return circuit


def open_loop(circuit, load, drive):
    # the loop input drives only the transconductances; every load on it stays on the driver
    def move(node):
        return drive if node == load else node

    circuit.conductances = [(n, move(a), move(b), v) for n, a, b, v in circuit.conductances]
    circuit.capacitances = [(n, move(a), move(b), v) for n, a, b, v in circuit.capacitances]
    circuit.transconductances = [(n, move(op), move(om), ip, im, v)
                                 for n, op, om, ip, im, v in circuit.transconductances]
    circuit.grounded.add(load)
    circuit.input = load
    circuit.output = drive


def ground_quiet_nodes(circuit, share=1e-9):
    # Nodes that the loop input does not reach at DC (bias lines, filters, logic), and nodes
    # whose currents never reach the loop output (the stage after a gate), are outside the
    # loop, so they are grounded and their capacitances drop out of the estimate.
    if circuit.input is None or circuit.output is None:
        return []
    g = circuit.freeze()
    excitation = np.zeros(g.shape[0])
    for _, op, om, ip, im, gm in circuit.transconductances:
        sign = 1.0 if ip == circuit.input else -1.0 if im == circuit.input else 0.0
        for node, direction in ((op, -1.0), (om, 1.0)):
            index = circuit.node(node)
            if sign and index is not None:
                excitation[index] += direction * sign * gm
    reach = np.abs(np.linalg.solve(g, excitation))
    output = circuit.node(circuit.output)
    if output is None:
        raise OperatingPointError(f"loop output {circuit.output} is grounded")
    probe = np.zeros(g.shape[0])
    probe[output] = 1.0
    seen = np.abs(np.linalg.solve(g.T, probe))
    if reach.max() == 0 or seen.max() == 0:
        raise OperatingPointError("the loop input reaches no node")
    quiet = [name for name, index in circuit.nodes.items()
             if reach[index] < share * reach.max() or seen[index] < share * seen.max()]
    circuit.grounded.update(quiet)
    return quiet
