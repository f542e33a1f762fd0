"""Pole and zero estimator by recursive shunt-circuit transformations"""

import math
import pathlib

import numpy as np

GROUND_NAMES = {"0", "gnd"}
OFF_SIEMENS = 1e-8
TRIODE_SHARE = 0.05
WIRE_SHARE = 0.99
WIRE_HZ = 1e9
# poles in the rebuilt loop gain, the count whose margins came closest to the loop benches
MARGIN_POLES = 4
SPARE_SHARE = 1e-6
# transistor capacitances by kind, and those that can bridge an amplifier
DEVICE_KINDS = {"cgs", "cgd", "cgb", "cdb", "csb"}
# extracted wiring, which lies across no amplifier of its own
WIRE_KIND = "wire"
CROSS_KINDS = {"cgs", "cgd"}
# Frequencies across the loops' band. A gate reached through its Cgs at 1% of the best node's
# reach is kept, with the nodes that its own DC network moves by 1% of its own voltage.
AC_PROBES_HZ = (1e7, 1e8, 1e9)
AC_SHARE = 1e-2
# A node's pole within 1.25 of its own zero is a doublet, as the fit of a simulated loop takes
# it; up to a decade apart the zero stays in the rebuilt loop gain.
NODE_DOUBLET = 1.25
NODE_ZERO = 10.0
# a nulling branch's pole within this ratio of its zero is a doublet
BRANCH_PAIR = 2.0
# a cross capacitance that couples two kept nodes, as a share of the dominant node's own
COUPLING_SHARE = 1e-3
# An amplifier across that capacitance must carry a transconductance of at least a tenth of
# the smaller node's own conductance, which is a voltage gain of 0.1 or more between the nodes.
# Below it, the capacitance's Miller split moves by less than 10% and the pair is decoupled.
# Rounding residues through shunted dividers sit near 1e-4 of the node conductance.
COUPLING_GAIN = 0.1
# The forward split C (1 - 1/A) applies where the input end drives the output end with a gain of
# at least 0.5 (a follower or a gain stage). A smaller gain is a path through the rest of the
# circuit, and 1/A would scale the capacitance by more than 3.
FORWARD_GAIN = 0.5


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

    def capacitance_matrix(self, kinds=None):
        # kinds: the capacitor name endings to take, for example the gate capacitances alone
        c = np.zeros((len(self.nodes), len(self.nodes)))
        for name, a, b, value in self.capacitances:
            if kinds is None or name.rsplit(".", 1)[-1] in kinds or "." not in name or is_drawn(name):
                stamp(c, self.node(a), self.node(b), value)
        return c

    def name_of(self, index):
        return next(name for name, number in self.nodes.items() if number == index)


def is_drawn(name):
    # a capacitor of its own (a kit cap_cmim), not one of a transistor's parts
    return name.rsplit(".", 1)[-1] not in DEVICE_KINDS | {WIRE_KIND}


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

def shunt_circuit(g, c, shunted, kept, divided_by=None):
    # Past its pole a shunted node is held by its capacitors alone, so its conductances are
    # dropped and its voltage is the capacitive divider of the kept nodes. Substituting that
    # divider merges the capacitances and turns every current into the node's neighbours into
    # a conductance on the kept nodes (the capacitively divided gm).
    if not shunted:
        return g.copy(), c.copy()
    whole = c if divided_by is None else divided_by
    divider = -np.linalg.solve(whole[np.ix_(shunted, shunted)], whole[np.ix_(shunted, kept)])
    g_kept = g[np.ix_(kept, kept)] + g[np.ix_(kept, shunted)] @ divider
    c_kept = c[np.ix_(kept, kept)] + c[np.ix_(kept, shunted)] @ divider
    return g_kept, c_kept


def node_time_constants(g, c, split="forward"):
    # R_k C_k of every node, each cross capacitance split between its two nodes.
    # The reverse split takes the gain that node k itself drives into the other node (inject at
    # k, v = G^-1 e_k, so C_k v_k = (C G^-1)_kk); these add up to a1 exactly. The forward split of
    # Section 2.3 reads the amplifier's output end with its forward gain, C (1 - 1/A), which takes
    # a follower's Cgs off its output.
    try:
        resistance = np.linalg.inv(g)
    except np.linalg.LinAlgError:
        raise OperatingPointError("a kept node has no resistive path once the shunted nodes are removed")
    reverse = np.diag(c @ resistance).copy()
    ohms = np.diag(resistance).copy()
    if split == "reverse":
        return reverse, ohms
    if split != "forward":
        raise ValueError(f"unknown split {split!r}")
    taus = reverse.copy()
    for k in range(len(taus)):
        for j in range(len(taus)):
            if j == k or c[k, j] == 0 or resistance[j, j] == 0:
                continue
            driven = resistance[j, k] / ohms[k]
            forward = resistance[k, j] / resistance[j, j]
            if abs(forward) > abs(driven) and abs(forward) >= FORWARD_GAIN:
                # node k is the output end: swap the reverse share for the forward one
                taus[k] += ohms[k] * -c[k, j] * ((1 - 1 / forward) - (1 - driven))
    return taus, ohms


def pair_quadratic(g, c, a, b):
    # The pair's dominant terms (Section 7.2): a1 is the sum of its two time constants and a2
    # its principal minor of C G^-1, the pair's share of the s^2 coefficient.
    matrix = c @ np.linalg.inv(g)
    first = matrix[a, a] + matrix[b, b]
    second = matrix[a, a] * matrix[b, b] - matrix[a, b] * matrix[b, a]
    return first, second


def wired_nodes(circuit, g, c):
    # A conductance that carries nearly all of the conductance at both of its nodes, and whose
    # corner with their capacitances lies above WIRE_HZ (a switch in triode between two
    # high-impedance nodes), is a wire in the shunt circuit, so its nodes are merged. Shunting
    # one of them alone would cut the wire along with the node's own resistance.
    size = g.shape[0]
    group = list(range(size))

    def root(k):
        while group[k] != k:
            k = group[k]
        return k

    for a in range(size):
        for b in range(a + 1, size):
            link = min(-g[a, b], -g[b, a])
            if link <= 0 or link < WIRE_SHARE * g[a, a] or link < WIRE_SHARE * g[b, b]:
                continue
            series = c[a, a] * c[b, b] / (c[a, a] + c[b, b]) if c[a, a] + c[b, b] > 0 else 0.0
            if link >= 2 * math.pi * WIRE_HZ * series:
                group[root(b)] = root(a)
    roots = sorted({root(k) for k in range(size)})
    merge = np.zeros((size, len(roots)))
    for k in range(size):
        merge[k, roots.index(root(k))] = 1.0
    names = ["+".join(circuit.name_of(k) for k in range(size) if root(k) == r) for r in roots]
    return merge.T @ g @ merge, merge.T @ c @ merge, names, merge


def shunt_steps(circuit, count=3, split="forward"):
    """Poles of the recursive shunt-circuit transformation, one shunt circuit a pole"""
    g, c, names, merge = wired_nodes(circuit, circuit.freeze(), circuit.capacitance_matrix())
    cross = merge.T @ circuit.capacitance_matrix(CROSS_KINDS) @ merge
    loop = None
    if circuit.input is not None and circuit.output is not None and circuit.node(circuit.output) is not None:
        loop = (merge.T @ input_excitation(circuit, merge.shape[0]), int(np.argmax(merge[circuit.node(circuit.output)])))
    branches = series_branch_nodes(g)
    zeros = branch_zeros(g, c, branches)
    shunted, steps = [], []
    while sum(1 for s in steps if s["zero_hz"] is None) < count and len(shunted) < g.shape[0]:
        kept = [k for k in range(g.shape[0]) if k not in shunted]
        g_kept, c_kept = shunt_circuit(g, c, shunted, kept)
        taus, resistances = node_time_constants(g_kept, c_kept, split)
        dominant = int(np.argmax(taus))
        if taus[dominant] <= 0:
            break

        # Below the first pole every resistance is in place, so all node time constants add
        # (open-circuit time constants, the same a1 as the dominant terms of Section 7.2).
        # Each later pole is the largest time constant of its own shunt circuit (Section 2.4).
        reverse = node_time_constants(g_kept, c_kept, "reverse")[0]
        total = reverse.sum() if not shunted else taus[dominant]
        partner = None if not shunted else coupled_partner(g_kept, shunt_circuit(g, cross, shunted, kept, c)[1],
                                                           c_kept, taus, dominant,
                                                           [kept[k] in branches for k in range(len(kept))])
        if partner is not None:
            # Two nodes coupled across an amplifier and less than a decade apart share their
            # time constants (Section 6.1): p1 = 1 / (2 pi (tau_a + tau_b)), p2 = p1 tau_a / tau_b.
            # Where the pair's quadratic has complex roots, they are the pair.
            first, second = pair_quadratic(g_kept, c_kept, dominant, partner)
            if first * first < 4 * second:
                natural = 1.0 / (2 * math.pi * math.sqrt(second))
                quality = math.sqrt(second) / first
                found = [(dominant, partner, natural), (partner, dominant, natural)]
            else:
                pair = sorted((dominant, partner), key=lambda k: -reverse[k])
                lower = 1.0 / (2 * math.pi * first)
                quality = None
                found = [(pair[0], pair[1], lower), (pair[1], pair[0], lower * reverse[pair[0]] / reverse[pair[1]])]

            # a pair beside the loop's path (a bias line and its diode) is a doublet as a whole
            ratio = math.inf
            if loop is not None:
                ratio = node_zero_ratio(g, c, *loop, [kept[dominant], kept[partner]], found[0][2], found[1][2])
            for k, other, pole in found:
                doublet = pole * ratio if 1 / NODE_DOUBLET <= ratio <= NODE_DOUBLET else None
                steps.append(step(names[kept[k]], pole, resistances[k], taus[k], doublet, names[kept[other]],
                                  quality))
            shunted += [kept[dominant], kept[partner]]
            continue

        # A nulling branch's node comes with the branch's own zero, and the pair is a doublet.
        pole = 1.0 / (2 * math.pi * total)
        zero = zeros.get(kept[dominant])
        paired = zero if zero is not None and max(pole, zero) / min(pole, zero) <= BRANCH_PAIR else None
        own = None
        if paired is None and zero is None and loop is not None:
            # a node beside the loop's path carries a zero with its pole
            ratio = node_zero_ratio(g, c, *loop, [kept[dominant]], pole, pole)
            if 1 / NODE_DOUBLET <= ratio <= NODE_DOUBLET:
                paired = pole * ratio
            elif 1 / NODE_ZERO < ratio < NODE_ZERO:
                own = pole * ratio
        steps.append(step(names[kept[dominant]], pole, resistances[dominant], taus[dominant], paired, None))
        steps[-1]["own_zero_hz"] = own

        # shunt the dominant resistance away and keep its capacitors
        shunted.append(kept[dominant])
    return steps


def step(node, pole, ohms, tau, zero, coupled, quality=None):
    # quality is the Q of a complex pair, None for a real pole
    return {"node": node, "pole_hz": pole, "ohms": ohms, "farads": tau / ohms, "zero_hz": zero, "coupled": coupled,
            "q": quality, "own_zero_hz": None}


def node_zero_ratio(g, c, excitation, output, nodes, low, high):
    # Zero over pole of what a node (or a coupled pair) adds to the loop gain. Grounding the
    # nodes takes their poles out together with whatever zeros come with them, so the loop gain
    # over the grounded one falls by z/p from a decade below the lower pole to a decade above
    # the higher. A node on the loop's own path cuts the loop when grounded and has no zero.
    if output in nodes:
        return math.inf
    kept = [k for k in range(g.shape[0]) if k not in nodes]
    ratios = []
    for freq in (low / 10, high * 10):
        matrix = g + 2j * math.pi * freq * c
        full = np.linalg.solve(matrix, excitation)[output]
        grounded = np.linalg.solve(matrix[np.ix_(kept, kept)], excitation[kept])[kept.index(output)]
        if abs(grounded) <= 1e-9 * abs(full):
            return math.inf
        ratios.append(abs(full / grounded))
    return ratios[0] / ratios[1]


def series_branch_nodes(g, share=1e-6):
    # a node held by one resistor alone and controlling nothing: the middle of a nulling branch
    nodes = set()
    for k in range(g.shape[0]):
        row = [j for j in range(g.shape[0]) if j != k and abs(g[k, j]) > share * abs(g[k, k])]
        column = [j for j in range(g.shape[0]) if j != k and abs(g[j, k]) > share * abs(g[k, k])]
        if len(row) == 1 and row == column and math.isclose(g[k, row[0]], g[row[0], k], rel_tol=1e-9):
            nodes.add(k)
    return nodes


def branch_zeros(g, c, branches):
    # A branch node's own corner, its series resistor with every capacitance on it, is the
    # zero that the branch puts in the impedance of the node that it hangs on.
    found = {}
    for k in branches:
        neighbour = next(j for j in range(g.shape[0]) if j != k and g[k, j] != 0)
        found[k] = rc_pole_hz(-1.0 / g[k, neighbour], c[k, k])
    return found


def coupled_partner(g, cross, c, taus, dominant, is_branch):
    # The kept node with the largest time constant within a decade of the dominant one that a
    # cross-amplifier capacitance couples to it across a transconductance. Only gate and
    # drawn capacitors count, because a common-gate stage decouples its ends (Section 6.2).
    best = None
    for k in range(len(taus)):
        if k == dominant or is_branch[k] or is_branch[dominant] or taus[k] <= 0:
            continue
        crossing = abs(cross[dominant, k]) > COUPLING_SHARE * c[dominant, dominant]
        amplified = abs(g[dominant, k] - g[k, dominant]) >= COUPLING_GAIN * min(g[dominant, dominant], g[k, k])
        if crossing and amplified and taus[dominant] / taus[k] < 10:
            if best is None or taus[k] > taus[best]:
                best = k
    return best


def estimate_poles(circuit, count=3, split="forward"):
    steps = [s for s in shunt_steps(circuit, count, split) if s["zero_hz"] is None][:count]
    return [s["pole_hz"] for s in steps], [s["node"] for s in steps]


def distinct_poles(steps):
    # one entry per real pole or complex pair, as (hertz, Q or None, nodes), lowest first
    found = []
    for item in steps:
        if item["zero_hz"] is not None:
            continue
        if item["q"] is not None and found and found[-1][2][-1] == item["coupled"] and found[-1][1] is not None:
            found[-1] = (found[-1][0], found[-1][1], found[-1][2] + [item["node"]])
            continue
        found.append((item["pole_hz"], item["q"], [item["node"]]))
    return found


def estimate_zeros(circuit):
    # Each cross capacitance feeds forward and cancels its own transconductance at gm / C.
    # A nulling resistor in series on either side moves the zero to 1 / (C (1/gm - Rz)).
    zeros, branches = [], {}
    for name, a, b, value in circuit.capacitances:
        for x, y in ((a, b), (b, a)):
            control, series_in = series_resistor(circuit, x, name, value)
            output, series_out = series_resistor(circuit, y, name, value)
            forward = sum(gm for _, op, om, ip, im, gm in circuit.transconductances
                          if ip == control and op == output and im != output)
            if forward > 0 and series_in + series_out > 0:
                branches.setdefault((control, output, forward), []).append((name, value, series_in + series_out))
            elif forward > 0:
                zeros.append((name, 1.0 / (2 * math.pi * value * (1.0 / forward))))

    # Nulling branches in parallel across one stage give one zero between them, at
    # 1 / (C / gm - tau) with their whole C and their capacitance-weighted R C; the other
    # roots of the numerator fall on the branches' own poles.
    for (_, _, forward), group in branches.items():
        farads = sum(value for _, value, _ in group)
        tau = sum(value * value * ohms for _, value, ohms in group) / farads
        denominator = farads / forward - tau
        if abs(denominator) > 1e-9 * tau:
            zeros.append(("+".join(name for name, _, _ in group), 1.0 / (2 * math.pi * denominator)))
    return zeros


def series_resistor(circuit, node, capacitor, farads, depth=0):
    # A node held only by one resistor and this capacitor is a series branch. Its other
    # capacitances (wire loads, a switch's junctions and gate) may add up to less than the
    # branch capacitor.
    links = [e for e in circuit.conductances if node in (e[1], e[2]) and not e[0].startswith("shunt.")]
    others = sum(e[3] for e in circuit.capacitances if node in (e[1], e[2]) and e[0] != capacitor)
    controls = [e for e in circuit.transconductances if node in e[1:5]]
    if len(links) == 1 and others < farads and not controls:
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
    c = circuit.capacitance_matrix()
    output = circuit.node(circuit.output)
    if output is None:
        raise OperatingPointError(f"loop output {circuit.output} is grounded")
    excitation = input_excitation(circuit, g.shape[0])
    probe = np.zeros(g.shape[0])
    probe[output] = 1.0
    reach = np.abs(np.linalg.solve(g, excitation))
    seen = np.abs(np.linalg.solve(g.T, probe))
    if reach.max() == 0 or seen.max() == 0:
        raise OperatingPointError("the loop input reaches no node")
    inside = (reach >= share * reach.max()) & (seen >= share * seen.max())

    # A gate that the loop reaches only through its device's Cgs (the pair's gate behind M1) is
    # inside the loop's small-signal path, and so is the network that holds it at DC, which
    # sets its impedance (M2, its cascode and the level shift).
    reach_ac = [np.abs(np.linalg.solve(g + 2j * math.pi * freq * c, excitation)) for freq in AC_PROBES_HZ]
    gates = set()
    for name, _, _, control, source, _ in circuit.transconductances:
        gate, source = circuit.node(control), circuit.node(source)
        if name.endswith(".gm") and gate is not None and source is not None and inside[source] and not inside[gate]:
            if any(r[gate] >= AC_SHARE * r.max() for r in reach_ac) and seen[gate] >= share * seen.max():
                gates.add(gate)
    for gate in sorted(gates):
        unit = np.zeros(g.shape[0])
        unit[gate] = 1.0
        local = np.abs(np.linalg.solve(g, unit))
        inside |= (local >= AC_SHARE * local[gate]) & (seen >= share * seen.max())
    quiet = [name for name, index in circuit.nodes.items() if not inside[index]]
    circuit.grounded.update(quiet)
    return quiet


def input_excitation(circuit, size):
    # node currents for 1 V at the loop input, which drives only transconductances
    excitation = np.zeros(size)
    for _, op, om, ip, im, gm in circuit.transconductances:
        sign = 1.0 if ip == circuit.input else -1.0 if im == circuit.input else 0.0
        for node, direction in ((op, -1.0), (om, 1.0)):
            index = circuit.node(node)
            if sign and index is not None:
                excitation[index] += direction * sign * gm
    return excitation


def input_response(circuit, g):
    # DC node voltages for 1 V at the loop input, which drives only transconductances
    excitation = input_excitation(circuit, g.shape[0])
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
    return [(name, value) for name, value in estimate_zeros(circuit) if set(name.split("+")) <= names]


def effective_second_pole(second_pole, zeros):
    # one pole that lags as the rest do near crossover: 1/p = 1/p2 + sum of 1/z, where a
    # left-half-plane zero counts negative
    lag = 1.0 / second_pole + sum(1.0 / value for _, value in zeros)
    if lag <= 0:
        raise OperatingPointError("the zeros lead more than the higher poles lag")
    return 1.0 / lag


def predicted_margin(circuit, count=MARGIN_POLES):
    # loop gain rebuilt from the DC gain, the first estimated poles and the loop zeros below them
    gain = dc_loop_gain(circuit)
    if gain <= 1:
        raise OperatingPointError(f"DC loop gain {gain:.3g} is not above 1")
    every = shunt_steps(circuit, count=count)
    steps = [s for s in every if s["zero_hz"] is None][:count]
    if len(steps) >= 2 and steps[-1]["q"] is not None and steps[-2]["q"] is None:
        # a complex pair cut in half at the count would count as one real pole
        steps = steps[:-1]
    poles = distinct_poles(steps)
    paired = [s["zero_hz"] for s in every if s["zero_hz"] is not None]
    zeros = [value for _, value in loop_zeros(circuit) if abs(value) < max(p for p, _, _ in poles)
             and not any(math.isclose(abs(value), z, rel_tol=1e-9) for z in paired)]
    zeros += [-s["own_zero_hz"] for s in steps if s["own_zero_hz"] is not None]

    def factors(freq):
        s = 1j * freq
        for zero in zeros:
            yield 1 + s / -zero, 1
        for pole, quality, _ in poles:
            yield (1 + s / pole, -1) if quality is None else (1 + s / (pole * quality) + (s / pole) ** 2, -1)

    def loop_gain(freq):
        value = gain + 0j
        for factor, power in factors(freq):
            value *= factor ** power
        return value

    low, high = poles[0][0], 1e12
    if abs(loop_gain(high)) >= 1:
        raise OperatingPointError("loop gain stays above 1")
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(middle)) > 1 else (low, middle)
    crossover = math.sqrt(low * high)
    phase = sum(power * np.angle(factor) for factor, power in factors(crossover))
    return crossover, 180.0 + math.degrees(phase)


# Loop gain of the operating point

def loop_gain(circuit, freq):
    # the opened loop's response at each frequency, from the full nodal matrices
    g = circuit.freeze()
    c = circuit.capacitance_matrix()
    output = circuit.node(circuit.output)
    if circuit.input is None or output is None:
        raise OperatingPointError("the loop has no break")
    excitation = input_excitation(circuit, g.shape[0])
    return np.array([-np.linalg.solve(g + 2j * math.pi * f * c, excitation)[output] for f in freq])


# Rational fit of a simulated response

def vector_fit(freq, response, order, iterations=40):
    # Vector fitting with a relative weight. The data are mirrored to negative frequencies, so
    # the complex least-squares solution keeps conjugate pole pairs together.
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    s = 2j * math.pi * np.concatenate([freq, -freq])
    h = np.concatenate([response, np.conj(response)])
    weight = 1.0 / np.abs(h)

    # start from lightly damped pairs spread over the band, and one real pole for an odd order
    low, high = math.log10(2 * math.pi * freq[0]), math.log10(2 * math.pi * freq[-1])
    spread = np.logspace(low, high, order // 2)
    poles = np.concatenate([-spread / 100 + 1j * spread, -spread / 100 - 1j * spread])
    if order % 2:
        poles = np.append(poles, -10 ** ((low + high) / 2))
    for _ in range(iterations):
        basis = 1.0 / (s[:, None] - poles[None, :])
        matrix = np.hstack([basis, np.ones((len(s), 1)), -h[:, None] * basis]) * weight[:, None]
        scale = np.linalg.norm(matrix, axis=0)
        solution = np.linalg.lstsq(matrix / scale, h * weight, rcond=None)[0] / scale
        relocated = np.linalg.eigvals(np.diag(poles) - np.outer(np.ones(len(poles)), solution[len(poles) + 1:]))
        # an unstable pole is flipped into the left half plane
        poles = np.where(relocated.real > 0, -relocated.real + 1j * relocated.imag, relocated)

    # residues and zeros of the final poles
    basis = 1.0 / (s[:, None] - poles[None, :])
    matrix = np.hstack([basis, np.ones((len(s), 1))]) * weight[:, None]
    scale = np.linalg.norm(matrix, axis=0)
    solution = np.linalg.lstsq(matrix / scale, h * weight, rcond=None)[0] / scale
    residues, direct = solution[:-1], solution[-1]
    error = float(np.max(np.abs(basis @ residues + direct - h) / np.abs(h)))
    # A response that falls to nothing has no direct term, which leaves its zeros undefined, so
    # a direct term far below the data stands in. It moves the zeros in the band by much less
    # than the fit error and puts the extra ones far above it.
    floor = 1e-9 * np.min(np.abs(h))
    if abs(direct) < floor:
        direct = floor
    zeros = np.linalg.eigvals(np.diag(poles) - np.outer(np.ones(len(poles)), residues) / direct)

    # a pole whose share of the response at its own frequency is nil is spare order
    at_pole = 1j * np.abs(poles)
    fitted = np.array([np.sum(residues / (x - poles)) + direct for x in at_pole])
    share = np.abs(residues / (at_pole - poles)) / np.abs(fitted)
    return poles[share > SPARE_SHARE], zeros, error


def fitted_loop_poles(freq, response, max_error=0.01, orders=range(2, 19), doublet=1.25):
    """First poles of a simulated loop gain, with pole and zero doublets taken out"""
    fits = []
    for order in orders:
        poles, zeros, error = vector_fit(freq, response, order)
        if error <= max_error:
            fits.append((order, error, *loop_poles(poles, zeros, doublet)))
    if not fits:
        raise OperatingPointError(f"no rational fit up to order {orders[-1]} is within {100 * max_error:g}%")

    # The lowest order that fits is reported. Where poles and zeros crowd near a pole, higher
    # orders share them out differently, so each pole's range over every fitting order is kept.
    order, error, kept, doublets = fits[0]
    spread = [(min(f[2][k] for f in fits if len(f[2]) > k), max(f[2][k] for f in fits if len(f[2]) > k))
              for k in range(len(kept))]
    return {"poles_hz": kept, "doublets_hz": doublets, "order": order, "error": error, "spread_hz": spread}


def loop_poles(poles, zeros, doublet):
    # one entry per real pole or conjugate pair, in hertz, lowest first
    def upper(values):
        return sorted((v for v in values if v.imag >= -1e-6 * abs(v)), key=abs)

    left_zeros = [abs(z) / (2 * math.pi) for z in upper(zeros) if z.real < 0]
    kept, doublets = [], []
    for pole in upper(poles):
        hz = abs(pole) / (2 * math.pi)
        partner = next((z for z in left_zeros if max(z, hz) / min(z, hz) <= doublet), None)
        if partner is None:
            kept.append(hz)
        else:
            left_zeros.remove(partner)
            doublets.append((hz, partner))
    return kept, doublets
