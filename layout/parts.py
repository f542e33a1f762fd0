# Layout parts shared by the block scripts

import os
import sys

import gdstk

# layers
ACTIV, GATPOLY, PSD, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = 1, 5, 14, 6, 8, 19, 10, 29, 30
NWELL, THICKGATEOX = 31, 44
PIN = 2

# routing, um
WIRE = 0.3
VIA = 0.19
CONTACT = 0.16
TRACK_PITCH = 0.6
QUIET_PITCH = 0.9
BUS_PITCH = 0.8
ARRAY_PITCH = 3.0
PAIR_PITCH = 2.28
DEVICE_GAP = 1.0
TIE = 1.0
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def device_key(device):
    kind, params = device
    return kind + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p")


class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)
        self.pcells = {}

    def rect(self, layer, x0, y0, x1, y1, datatype=0):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def vwire(self, layer, x, y0, y1):
        self.rect(layer, x - WIRE / 2, y0, x + WIRE / 2, y1)

    def hwire(self, layer, y, x0, x1):
        self.rect(layer, x0, y - WIRE / 2, x1, y + WIRE / 2)

    def place(self, device, x, y, reflect=False, rotation=0.0):
        self.top.add(gdstk.Reference(self.pcells[device_key(device)].cell, (snap(x), snap(y)),
                                     rotation=rotation, x_reflection=reflect))


class PCell:
    """One kit PCell, drawn by the klayout module, written to GDS and read back."""

    def __init__(self, device, folder):
        kind, params = device
        key = device_key(device)
        path = os.path.join(folder, key + ".gds")

        # draw the PCells one at a time
        import klayout.db as db
        root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
        for entry in (os.path.join(root, "pycell4klayout-api/source/python"), root):
            if entry not in sys.path:
                sys.path.insert(0, entry)

        # Give the kit's PCell library a temporary folder of its own, because it writes and removes
        # fixed file names there, and two builds at once (planted faults) collide.
        import tempfile
        private = os.path.join(os.path.abspath(folder), "tmp")
        os.makedirs(private, exist_ok=True)
        tempfile.tempdir = private
        import sg13g2_pycell_lib  # noqa: F401

        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"layout: the kit has no PCell {kind}")
        cell.name = key
        layout.write(path)

        self.shapes = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in cell.shapes(index).each():
                if shape.is_box() or shape.is_polygon():
                    box = shape.dbbox()
                    self.shapes.setdefault((info.layer, info.datatype), []).append(
                        (box.left, box.bottom, box.right, box.top))
        self.cell = [c for c in gdstk.read_gds(path).cells if c.name == key][0]


class Mos:
    """A placed MOS PCell; its gates face up (toward +y) or down from the gate edge y_gate."""

    def __init__(self, drawing, device, x0, y_gate, up):
        self.drawing = drawing
        shapes = drawing.pcells[device_key(device)].shapes
        height = float(device[1]["w"].rstrip("u")) / int(device[1]["ng"])
        self.up = up
        self.sign = 1 if up else -1
        self.gate_edge = y_gate
        self.diffusion_edge = y_gate - self.sign * height
        drawing.place(device, x0, y_gate - height if up else y_gate + height, reflect=not up)

        stripes = sorted(s for s in shapes[(METAL1, 0)] if s[3] - s[1] > 0.5)
        self.stripes = [x0 + (s[0] + s[2]) / 2 for s in stripes]
        self.fingers = sorted((x0 + s[0], x0 + s[2]) for s in shapes[(GATPOLY, 0)])
        self.right = x0 + max(s[2] for s in shapes[(ACTIV, 0)])

    def finger_x(self, index):
        left, right = self.fingers[index]
        return (left + right) / 2

    def gate_bar(self):
        """Poly head with a contact on every finger, under one Metal1 bar; returns the bar's y."""
        d, edge, sign = self.drawing, self.gate_edge, self.sign
        for left, right in self.fingers:
            d.rect(GATPOLY, left, edge + sign * 0.18, right, edge + sign * 0.56)
            d.square(CONT, (left + right) / 2, edge + sign * 0.41, CONTACT)
        d.rect(METAL1, self.finger_x(0) - 0.13, edge + sign * 0.28, self.finger_x(-1) + 0.13, edge + sign * 0.54)
        return edge + sign * 0.41


class Channel:
    """Horizontal Metal2 tracks between two rows, reached by Metal1 stubs from either side.

    Riser nets get a track each; other nets share tracks where their spans allow. None in the
    order leaves a track empty, to space sensitive nets apart.
    """

    def __init__(self, drawing, name, order=(), pack=False, pitch=TRACK_PITCH):
        self.drawing, self.name, self.pack, self.pitch = drawing, name, pack, pitch
        self.order = list(order)
        self.stubs = []

    def stub(self, net, x, y_from):
        self.stubs.append((net, x, y_from))

    def plan(self, risers):
        nets = list(self.order)
        for net, _, _ in self.stubs:
            if net not in nets:
                nets.append(net)
        tracks = []
        local = []
        for net in nets:
            if net is None or net in risers.nets or not self.pack:
                tracks.append([net])
            else:
                xs = [x for n, x, _ in self.stubs if n == net]
                local.append((min(xs), max(xs), net))

        # left-edge packing of the nets that stay in this channel
        ends = []
        for left, right, net in sorted(local):
            for i, end in enumerate(ends):
                if end + 0.8 < left:
                    tracks[i - len(ends)].append(net)
                    ends[i] = right
                    break
            else:
                tracks.append([net])
                ends.append(right)
        self.tracks = tracks
        return self.pitch * (len(tracks) - 1) + 0.9

    def place(self, y_top):
        self.track_y = {}
        for i, nets in enumerate(self.tracks):
            for net in nets:
                if net is not None:
                    self.track_y[net] = y_top - 0.45 - self.pitch * i

    def draw(self, risers):
        d = self.drawing
        for net, y in self.track_y.items():
            xs = [x for n, x, _ in self.stubs if n == net]
            if net in risers.nets:
                xs.append(risers.columns[net])
                d.square(VIA2, risers.columns[net], y, VIA)
            d.hwire(METAL2, y, min(xs) - WIRE / 2, max(xs) + WIRE / 2)
        spans = []
        for net, x, y_from in self.stubs:
            y = self.track_y[net]
            far = y - WIRE / 2 if y_from > y else y + WIRE / 2
            d.vwire(METAL1, x, y_from, far)
            d.square(VIA1, x, y, VIA)
            spans.append((x, min(y_from, far), max(y_from, far), net))

        # stubs from opposite sides must not meet
        for i, (x, low, high, net) in enumerate(spans):
            for x2, low2, high2, net2 in spans[i + 1:]:
                if net != net2 and abs(x - x2) < WIRE + 0.2 and low < high2 + 0.2 and low2 < high + 0.2:
                    raise SystemExit(f"layout: stubs of {net} and {net2} meet in channel {self.name} at x {x:.2f}")


class Risers:
    """Vertical Metal3 wires, one a net, that join a net's tracks in several channels.

    Supplies and logic run on a bus left of the core; signal nets rise beside their own devices.
    """

    def __init__(self, drawing, bus_nets, local_nets, ports=()):
        self.drawing = drawing
        self.ports = list(ports)
        self.local = list(local_nets)
        self.nets = set(bus_nets) | set(local_nets)
        self.columns = {net: -BUS_PITCH * (len(bus_nets) - 1 - i) for i, net in enumerate(bus_nets)}

    def span(self, net, channels):
        ys = [ch.track_y[net] for ch in channels if net in ch.track_y]
        return min(ys) - 0.4, max(ys) + 0.4

    def choose(self, channels):
        """Put each local riser at the middle of its stubs, moved right until it clears the risers before it."""
        placed = []
        for net in self.local:
            xs = sorted(x for ch in channels for n, x, _ in ch.stubs if n == net)
            low, high = self.span(net, channels)
            x = snap(xs[len(xs) // 2] + 0.4)
            while any(abs(x - other) < BUS_PITCH and low < other_high and other_low < high
                      for other, other_low, other_high in placed):
                x = snap(x + BUS_PITCH)
            self.columns[net] = x
            placed.append((x, low, high))

    def draw(self, channels):
        d = self.drawing
        for net in sorted(self.nets):
            if not any(net in ch.track_y for ch in channels):
                continue
            x = self.columns[net]
            low, high = self.span(net, channels)
            d.vwire(METAL3, x, low, high)
            if net in self.ports:
                d.rect(METAL3, x - WIRE / 2, high - 0.8, x + WIRE / 2, high, datatype=PIN)
                d.top.add(gdstk.Label(net, (snap(x), snap(high - 0.4)), layer=METAL3, texttype=PIN))
        missing = [net for net in self.ports if not any(net in ch.track_y for ch in channels)]
        if missing:
            raise SystemExit(f"layout: ports without a wire: {' '.join(missing)}")


def tie(drawing, x0, y0, x1, y1, implant):
    """A 1 um strip of Activ with a row of contacts under Metal1; a substrate tie gets pSD."""
    d = drawing
    d.rect(ACTIV, x0, y0, x1, y1)
    d.rect(METAL1, x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2)
    if implant:
        d.rect(PSD, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    horizontal = x1 - x0 > y1 - y0
    length = (x1 - x0) if horizontal else (y1 - y0)
    for i in range(int((length - 0.76) / 0.5) + 1):
        along = 0.38 + i * 0.5
        if horizontal:
            d.square(CONT, x0 + along, (y0 + y1) / 2, CONTACT)
        else:
            d.square(CONT, (x0 + x1) / 2, y0 + along, CONTACT)


def tie_ring(drawing, x0, y0, x1, y1, implant, via_rows):
    """Tie ring; vias join it to every track of its net that crosses the left side."""
    tie(drawing, x0, y0, x1, y0 + TIE, implant)
    tie(drawing, x0, y1 - TIE, x1, y1, implant)
    tie(drawing, x0, y0 + TIE, x0 + TIE, y1 - TIE, implant)
    tie(drawing, x1 - TIE, y0 + TIE, x1, y1 - TIE, implant)
    for y in via_rows:
        drawing.square(VIA1, x0 + TIE / 2, y, VIA)


def start(name):
    """The drawing of one block, its GDS path from the command line and its private PCell folder."""
    output = sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{name}.gds"
    folder = os.path.join(os.path.dirname(output) or ".", "pcells", name)
    os.makedirs(folder, exist_ok=True)
    return Drawing(name), output, folder
