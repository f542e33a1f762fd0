"""Pole and zero estimator by recursive shunt-circuit transformations"""

import math
import pathlib

import numpy as np

GROUND_NAMES = {"0", "gnd"}
FLOATING_OHMS = 1e11
OFF_SIEMENS = 1e-8
TRIODE_SHARE = 0.05
CLUSTER_SPAN = 10.0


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
        # An off switch is open, because its leakage would only hang a doublet on the node
        # behind it. A switch in triode is a plain resistor.
        if gm >= OFF_SIEMENS or gds >= OFF_SIEMENS:
            if gm >= TRIODE_SHARE * gds:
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
        # time constants within a decade of the largest are coupled and add (Section 6.1);
        # those further down have not started to shunt yet
        largest = max(tau for tau, _ in constants)
        total = sum(tau for tau, _ in constants if tau >= largest / CLUSTER_SPAN)
        poles.append(1.0 / (2 * math.pi * total))
        # the capacitor with the largest time constant shunts its resistance away
        _, dominant = max(constants, key=lambda item: item[0])
        shorted.append(dominant)
        remaining.remove(dominant)
    return poles, [cap[0] for cap in shorted]


def estimate_zeros(circuit):
    # Each cross capacitance feeds forward and cancels its own transconductance at gm / C.
    # A nulling resistor in series on either side moves the zero to 1 / (C (1/gm - Rz)).
    zeros = []
    for name, a, b, value in circuit.capacitances:
        for x, y in ((a, b), (b, a)):
            control, series_in = series_resistor(circuit, x, name, value)
            output, series_out = series_resistor(circuit, y, name, value)
            forward = sum(gm for _, op, om, ip, im, gm in circuit.transconductances
                          if ip == control and op == output and im != output)
            if forward > 0:
                denominator = 1.0 / forward - series_in - series_out
                if denominator != 0:
                    zeros.append((name, 1.0 / (2 * math.pi * value * denominator)))
    return zeros


def series_resistor(circuit, node, capacitor, farads, depth=0):
    # a node held only by one resistor and this capacitor (wire loads aside) is a series branch
    links = [e for e in circuit.conductances if node in (e[1], e[2]) and not e[0].startswith("shunt.")]
    others = [e for e in circuit.capacitances
              if node in (e[1], e[2]) and e[0] != capacitor and e[3] > 0.3 * farads]
    controls = [e for e in circuit.transconductances if node in e[1:5]]
    if len(links) == 1 and not others and not controls:
        _, a, b, conductance = links[0]
        far = b if a == node else a
        # follow a second series element, such as the switch of a range-switched branch
        beyond, more = series_resistor(circuit, far, capacitor, farads, 1) if depth == 0 else (far, 0.0)
        return beyond, 1.0 / conductance + more
    return node, 0.0


# Operating-point files

def read_operating_point(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise OperatingPointError(f"{path} is missing")
    circuit = SmallSignalCircuit()
    seen_elements = 0
    breaks = []
    shunt = None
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
            if kind == "shunt" and len(fields) == 2:
                shunt = float(fields[1])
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
    if shunt is not None:
        # the simulator's own shunt on every node, so the DC gains agree
        nodes = {n for e in circuit.conductances + circuit.capacitances for n in e[1:3]}
        for node in sorted(nodes - GROUND_NAMES):
            circuit.add_resistor(f"shunt.{node}", node, "0", shunt)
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
    drop_floating_nodes(circuit)
    g = circuit.freeze()
    reach = np.abs(input_response(circuit, g))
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


def input_response(circuit, g):
    # DC node voltages for 1 V at the loop input, which drives only transconductances
    excitation = np.zeros(g.shape[0])
    for _, op, om, ip, im, gm in circuit.transconductances:
        sign = 1.0 if ip == circuit.input else -1.0 if im == circuit.input else 0.0
        for node, direction in ((op, -1.0), (om, 1.0)):
            index = circuit.node(node)
            if sign and index is not None:
                excitation[index] += direction * sign * gm
    return np.linalg.solve(g, excitation)


def dc_loop_gain(circuit):
    # the loop gain is minus the driver's answer to the load side
    g = circuit.freeze()
    output = circuit.node(circuit.output)
    if circuit.input is None or output is None:
        raise OperatingPointError("the loop has no break")
    return -float(input_response(circuit, g)[output])


def drop_floating_nodes(circuit):
    # nodes with no DC path to ground once off switches are open leave with all their elements
    links = {}
    for name, a, b, _ in circuit.conductances:
        if name.startswith("shunt."):
            continue
        links.setdefault(a, set()).add(b)
        links.setdefault(b, set()).add(a)
    for _, op, om, _, _, _ in circuit.transconductances:
        links.setdefault(op, set()).add(om)
        links.setdefault(om, set()).add(op)
    anchored = set(GROUND_NAMES) | set(circuit.grounded)
    frontier = list(anchored)
    while frontier:
        node = frontier.pop()
        for other in links.get(node, ()):
            if other not in anchored:
                anchored.add(other)
                frontier.append(other)
    nodes = set(links) | {n for e in circuit.capacitances for n in e[1:3]}
    floating = nodes - anchored
    if floating:
        circuit.conductances = [e for e in circuit.conductances if not floating & set(e[1:3])]
        circuit.capacitances = [e for e in circuit.capacitances if not floating & set(e[1:3])]
        circuit.transconductances = [e for e in circuit.transconductances if not floating & set(e[1:5])]
    return sorted(floating)


def loop_zeros(circuit):
    # zeros of the capacitances left inside the loop, after quiet nodes are grounded
    inside = [cap for cap in circuit.capacitances
              if circuit.node(cap[1]) is not None and circuit.node(cap[2]) is not None]
    names = {cap[0] for cap in inside}
    return [(name, value) for name, value in estimate_zeros(circuit) if name in names]


def effective_second_pole(second_pole, zeros):
    # one pole that lags as the rest do near crossover: 1/p = 1/p2 + sum of 1/z, where a
    # left-half-plane zero counts negative
    lag = 1.0 / second_pole + sum(1.0 / value for _, value in zeros)
    if lag <= 0:
        raise OperatingPointError("the zeros lead more than the higher poles lag")
    return 1.0 / lag


def predicted_margin(circuit, count=3):
    # loop gain rebuilt from the DC gain, the first estimated poles and the loop zeros below them
    gain = dc_loop_gain(circuit)
    if gain <= 1:
        raise OperatingPointError(f"DC loop gain {gain:.3g} is not above 1")
    poles, _ = estimate_poles(circuit, count=count)
    zeros = [value for _, value in loop_zeros(circuit) if abs(value) < max(poles)]

    def loop_gain(freq):
        s = 1j * freq
        value = gain + 0j
        for zero in zeros:
            value *= 1 + s / -zero
        for pole in poles:
            value /= 1 + s / pole
        return value

    low, high = poles[0], 1e12
    if abs(loop_gain(high)) >= 1:
        raise OperatingPointError("loop gain stays above 1")
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(middle)) > 1 else (low, middle)
    crossover = math.sqrt(low * high)
    phase = -sum(math.atan(crossover / pole) for pole in poles)
    phase += sum(math.atan(crossover / -zero) for zero in zeros)
    return crossover, 180.0 + math.degrees(phase)
