# pucsen_ea layout

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from parts import (ACTIV, DEVICE_GAP, METAL1, METAL2, METAL3, NWELL, PSD, QUIET_PITCH, TIE, THICKGATEOX,  # noqa: E402
                   VIA, VIA1, VIA2, Channel, Mos, PCell, Risers, device_key, snap, tie, tie_ring, start)

VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1 = 49, 50, 66, 67, 125, 126

# device table, sizes from cells/pucsen_ea.spice
SINK_UNIT = ("nmosHV", {"w": "2u", "l": "8u", "ng": "1"})          # XMSINK1, XMSINK2, XMREF: one unit
IK_UNIT = ("nmosHV", {"w": "1.99u", "l": "8u", "ng": "1"})         # XMIK: one unit
CASCODE_UNIT = ("nmosHV", {"w": "2u", "l": "1u", "ng": "1"})       # every cascode of the array: one unit
LOAD_BOTTOM = ("nmosHV", {"w": "32u", "l": "4u", "ng": "16"})      # XMGAIN_LOAD: a quarter
LINE_BOTTOM = ("nmosHV", {"w": "16u", "l": "4u", "ng": "8"})       # XMREF_GAIN, XD1_COPY_SINK
LOAD_CASCODE = ("nmosHV", {"w": "32u", "l": "1u", "ng": "16"})     # XMGAIN_LOAD_CASCODE: a quarter
LINE_CASCODE = ("nmosHV", {"w": "16u", "l": "1u", "ng": "8"})      # XMREF_GAIN_CASCODE, XD1_COPY_CASCODE
GAIN = ("pmosHV", {"w": "24u", "l": "0.5u", "ng": "8"})            # XMGAIN
SWITCH = ("pmosHV", {"w": "8u", "l": "0.5u", "ng": "1"})           # XSWMILLER
SWITCH_DUMMY = ("pmosHV", {"w": "4u", "l": "0.5u", "ng": "1"})     # XSWMILLER_DUMMY
HOLD = ("pmosHV", {"w": "0.5u", "l": "4u", "ng": "1"})             # XMILLER_HOLD
COPY = ("pmosHV", {"w": "3u", "l": "0.5u", "ng": "1"})             # XD1_COPY
NULL24 = ("rppd", {"w": "1u", "l": "16u", "b": "3"})               # XRNULL24
NULL8 = ("rppd", {"w": "1u", "l": "8u", "b": "3"})                 # XRNULL8
MILLER24 = ("cmim", {"w": "6.8u", "l": "6.8u"})                    # XCMILLER24
MILLER8 = ("cmim", {"w": "8.5u", "l": "8.5u"})                     # XCMILLER8
IBN_HOLD = ("cmim", {"w": "25.5u", "l": "25.5u"})                  # XIBN_HOLD

# precision array: device, bottom unit, bottom drain, cascode drain, units; the sinks come first
ARRAY_DEVICES = [
    ("XMSINK1", SINK_UNIT, "SINK1_LOW", "D1", 16),
    ("XMSINK2", SINK_UNIT, "SINK2_LOW", "D2", 16),
    ("XMREF", SINK_UNIT, "IBN_LOW", "IBN", 8),
    ("XMIK", IK_UNIT, "IK_LOW", "BP", 25),
]
MATCHED = 2
ARRAY_ROWS = 6
UNIT_GAP = 0.6

# gain line rows, top to bottom: device, net of the even stripes, net of the odd stripes, gate
BOTTOM_ROWS = [
    [(LOAD_BOTTOM, "GND", "LOAD_LOW", "IBG_LOW"), (LOAD_BOTTOM, "GND", "LOAD_LOW", "IBG_LOW")],
    [(LOAD_BOTTOM, "GND", "LOAD_LOW", "IBG_LOW"), (LOAD_BOTTOM, "GND", "LOAD_LOW", "IBG_LOW")],
    [(LINE_BOTTOM, "GND", "IBG_LOW", "IBG_LOW"), (LINE_BOTTOM, "GND", "D1_COPY_LOW", "IBG_LOW")],
]
# the two cascode rows face each other, so columns that line up carry the same nets where they can
CASCODE_ROWS = [
    [(LINE_CASCODE, "IBG_LOW", "IBG", "IBG"), (LOAD_CASCODE, "LOAD_LOW", "Y", "IBG"),
     (LOAD_CASCODE, "LOAD_LOW", "Y", "IBG")],
    [(LINE_CASCODE, "D1_COPY_LOW", "D1_COPY", "IBG"), (LOAD_CASCODE, "LOAD_LOW", "Y", "IBG"),
     (LOAD_CASCODE, "LOAD_LOW", "Y", "IBG")],
]
# PMOS row in the VIN well, left to right
PMOS_ROW = [
    (COPY, "VIN", "D1_COPY", "D1_COPY"),
    (HOLD, "D1_COPY", "MILLER_SWITCH", "RANGEB"),
    (SWITCH_DUMMY, "D1", "D1", "RANGEB"),
    (SWITCH, "D1", "MILLER_SWITCH", "RANGE"),
    (GAIN, "VIN", "Y", "D1"),
]

BUS_NETS = ["VIN", "GND", "RANGE", "RANGEB"]
LOCAL_RISERS = ["D1", "Y", "MILLER_SWITCH", "D2", "BP", "IBN", "IBN_LOW", "IK_LOW", "IBG", "IBG_LOW", "LOAD_LOW",
                "D1_COPY", "D1_COPY_LOW"]
PORTS = ["VIN", "D1", "D2", "BP", "Y", "RANGE", "RANGEB", "IBN", "IBG", "GND"]


def array_plan():
    """Give each device pairs of slots mirrored through the array centre; returns {(row, column): index or None}."""
    total = sum(units for *_, units in ARRAY_DEVICES)
    matched = sum(ARRAY_DEVICES[i][4] for i in range(MATCHED))
    # Widen the array until the matched sinks fill its two centre rows, so D1 and D2 stay in one channel.
    columns = max(math.ceil(total / ARRAY_ROWS), math.ceil(matched / 2))
    centre_row, centre_column = (ARRAY_ROWS - 1) / 2, (columns - 1) / 2

    def mirror(slot):
        return ARRAY_ROWS - 1 - slot[0], columns - 1 - slot[1]

    half = [(r, c) for r in range(ARRAY_ROWS) for c in range(columns) if (r, c) < mirror((r, c))]
    half.sort(key=lambda s: (abs(s[0] - centre_row), abs(s[1] - centre_column), s))
    plan = {}

    # matched sinks take the slots nearest the centre and alternate along each row
    matched_pairs = sum(ARRAY_DEVICES[i][4] // 2 for i in range(MATCHED))
    for k, slot in enumerate(sorted(half[:matched_pairs])):
        plan[slot] = plan[mirror(slot)] = k % MATCHED
    free = [s for s in half if s not in plan]

    # the other devices spread evenly over what is left, in raster order
    free.sort()
    rest = list(range(MATCHED, len(ARRAY_DEVICES)))
    pairs = {i: ARRAY_DEVICES[i][4] // 2 for i in rest}
    taken = set()
    for i in rest[:-1]:
        for k in range(pairs[i]):
            pick = int((k + 0.5) * len(free) / pairs[i])
            while free[pick] in taken:
                pick = (pick + 1) % len(free)
            taken.add(free[pick])
            plan[free[pick]] = plan[mirror(free[pick])] = i
    last = rest[-1]
    left = [s for s in free if s not in taken]
    for slot in left[:pairs[last]]:
        plan[slot] = plan[mirror(slot)] = last
    left = left[pairs[last]:]

    # odd unit counts: one unit beside the centre, its mirror stays a dummy
    left.sort(key=lambda s: (abs(s[0] - centre_row) + abs(s[1] - centre_column), s))
    for index, (*_, units) in enumerate(ARRAY_DEVICES):
        if units % 2:
            if index < MATCHED:
                raise SystemExit("layout: a matched sink needs an even number of units")
            plan[left.pop(0)] = index
    for slot in left:
        plan[slot] = plan[mirror(slot)] = None
    for r in range(ARRAY_ROWS):
        for c in range(columns):
            plan.setdefault((r, c), None)
    for index, (name, *_, units) in enumerate(ARRAY_DEVICES):
        drawn = sum(1 for v in plan.values() if v == index)
        if drawn != units:
            raise SystemExit(f"layout: {name} has {drawn} units in the array, not {units}")
    return plan, columns


def via_stack(d, x, y, low, high):
    """Vias and landing pads from metal level low up to level high (1 is Metal1, 6 is TopMetal1)."""
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
    vias = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]
    for level in range(low, high + 1):
        if level == 6:
            d.square(TOPMETAL1, x, y, 1.64)
        elif level == 5 and high == 6:
            d.square(METAL5, x, y, 0.62)
        else:
            d.square(metals[level - 1], x, y, 0.48)
        if level < high:
            d.square(vias[level - 1], x, y, 0.42 if level == 5 else VIA)


class Fixed:
    """Extra riser ends where the Metal4 wires of the capacitors and resistors land."""

    def __init__(self):
        self.track_y = {}
        self.stubs = []


def main():
    d, output, folder = start("pucsen_ea")

    print("layout: drawing the kit's PCells")
    devices = [SINK_UNIT, IK_UNIT, CASCODE_UNIT, LOAD_BOTTOM, LINE_BOTTOM, LOAD_CASCODE, LINE_CASCODE, GAIN, SWITCH,
               SWITCH_DUMMY, HOLD, COPY, NULL24, NULL8, MILLER24, MILLER8, IBN_HOLD]
    for device in devices:
        if device_key(device) not in d.pcells:
            d.pcells[device_key(device)] = PCell(device, folder)
            d.library.add(d.pcells[device_key(device)].cell)

    def width(device):
        return max(s[2] for s in d.pcells[device_key(device)].shapes[(ACTIV, 0)])

    def height(device):
        return float(device[1]["w"].rstrip("u")) / int(device[1]["ng"])

    plan, columns = array_plan()
    print(f"layout: array of {ARRAY_ROWS} rows and {columns} columns, dummies at both ends")
    for r in range(ARRAY_ROWS):
        line = "".join("." if plan[(r, c)] is None else "ABRK"[plan[(r, c)]] if plan[(r, c)] < 4 else "?"
                       for c in range(columns))
        print(f"layout:   row {r}: {line}")

    # floorplan in x
    risers = Risers(d, BUS_NETS, LOCAL_RISERS, PORTS)
    ring_left = 1.5

    def row_width(row, gap):
        return sum(width(device) for device, *_ in row) + gap * (len(row) - 1)

    unit_width = width(SINK_UNIT) + UNIT_GAP + width(CASCODE_UNIT) + UNIT_GAP
    shift = snap(unit_width / 2)
    array_width = (columns + 2) * unit_width + shift - UNIT_GAP
    content_width = max([array_width] + [row_width(row, UNIT_GAP) for row in BOTTOM_ROWS])
    centre_x = snap(ring_left + TIE + 2.0 + content_width / 2)
    left = snap(centre_x - array_width / 2)

    pmos_width = row_width(PMOS_ROW, DEVICE_GAP)
    gain_x = pmos_width - width(GAIN) / 2
    pmos_left = snap(centre_x - gain_x)
    cascode_width = max(row_width(row, UNIT_GAP) for row in CASCODE_ROWS)
    cascode_left = snap(centre_x - cascode_width / 2)

    # channels, top to bottom
    g_top = Channel(d, "gain top gates", ["IBG_LOW"])
    sd_load = Channel(d, "load", ["GND", "LOAD_LOW"])
    g_load = Channel(d, "load gates", ["IBG_LOW"])
    g_line = Channel(d, "line gates", ["IBG_LOW"])
    m_line = Channel(d, "line", ["GND", "IBG_LOW", "D1_COPY_LOW", "IBG"])
    sd_cascode = Channel(d, "cascodes", ["IBG_LOW", "IBG", "LOAD_LOW", "Y", "D1_COPY_LOW", "D1_COPY"])
    # Keep VIN between Y and D1, because their coupling adds to the Miller capacitor.
    sd_pmos = Channel(d, "pmos", ["IBG", "Y", "VIN", "D1_COPY", "MILLER_SWITCH", "D1"], pitch=QUIET_PITCH)
    g_pmos = Channel(d, "pmos gates", ["D1_COPY", "RANGEB", "RANGE", "D1", "IBN_LOW", "IBN"])
    array_channels = []
    for pair in range(ARRAY_ROWS // 2):
        nets = set()
        for r in (2 * pair, 2 * pair + 1):
            for c in range(columns):
                index = plan[(r, c)]
                if index is not None:
                    _, _, low, out, _ = ARRAY_DEVICES[index]
                    nets |= {low, out}
        order = ["GND"] + [n for n in ("IBN_LOW", "SINK1_LOW", "SINK2_LOW", "IK_LOW", "IBN", "BP", "D2") if n in nets]
        if "D1" in nets:
            order += [None, "D1"]
        gates_above = Channel(d, f"array gates {pair} above", ["IBN_LOW", "IBN"]) if pair else g_pmos
        gates_below = Channel(d, f"array gates {pair} below", ["IBN_LOW", "IBN"])
        array_channels.append((gates_above, Channel(d, f"array {pair}", order), gates_below))

    print("layout: placing the gain line")
    rows = []        # (row of (mos, even, odd, gate), channel of the gates, channel of the diffusion)
    units = []       # precision array units: (bottom, cascode, index or None, row)

    # plan all stubs at y 0 first, to size the channels; the real rows are placed after
    def place_row(row, x0, y_gate, up, gap):
        placed = []
        x = x0
        for device, even, odd, gate in row:
            mos = Mos(d, device, x, y_gate, up)
            if not mos.stripes:
                # Mos takes stripes taller than 0.5 um only, which leaves out a 0.5 um wide device
                shapes = d.pcells[device_key(device)].shapes[(METAL1, 0)]
                mos.stripes = sorted(x + (s[0] + s[2]) / 2 for s in shapes)
            placed.append((mos, even, odd, gate))
            x = x + width(device) + gap
        return placed

    # heights of each channel come from the nets alone, because every net has its own track
    def plan_height(channel, extra=()):
        for net in channel.order:
            if net is not None:
                channel.stub(net, 0.0, 0.0)
        for net in extra:
            channel.stub(net, 0.0, 0.0)
        height = channel.plan(risers)
        channel.stubs = []
        return height

    heights = {}
    for ch in (g_top, sd_load, g_load, g_line, m_line, sd_cascode, sd_pmos, g_pmos):
        heights[ch.name] = plan_height(ch)
    for above, sd, below in array_channels:
        for ch in (above, sd, below):
            if ch.name not in heights:
                heights[ch.name] = plan_height(ch)

    # floorplan in y, from the top
    ring_top = 0.0
    y = ring_top - TIE - 0.6
    g_top.place(y)
    load_gate_1 = y - heights[g_top.name] - 0.6
    y = load_gate_1 - height(LOAD_BOTTOM) - 0.3
    sd_load.place(y)
    load_gate_2 = y - heights[sd_load.name] - 0.3 - height(LOAD_BOTTOM)
    y = load_gate_2 - 0.6
    g_load.place(y)
    tie_1 = y - heights[g_load.name] - 0.6
    y = tie_1 - TIE - 0.6
    g_line.place(y)
    line_gate = y - heights[g_line.name] - 0.6
    y = line_gate - height(LINE_BOTTOM) - 0.3
    m_line.place(y)
    cascode_gate_1 = y - heights[m_line.name] - 0.6
    y = cascode_gate_1 - height(LOAD_CASCODE) - 0.3
    sd_cascode.place(y)
    cascode_gate_2 = y - heights[sd_cascode.name] - 0.3 - height(LOAD_CASCODE)
    nwell_top = cascode_gate_2 - 2.0
    y = nwell_top - 1.0
    sd_pmos.place(y)
    pmos_height = max(height(device) for device, *_ in PMOS_ROW)
    pmos_gate = y - heights[sd_pmos.name] - 0.3 - pmos_height
    nwell_bottom = pmos_gate - 1.6
    y = nwell_bottom - 0.4
    g_pmos.place(y)
    y -= heights[g_pmos.name]
    array_rows = []
    array_ties = []
    for pair, (above, sd, below) in enumerate(array_channels):
        if pair:
            array_ties.append(y - 0.6)
            y = y - 0.6 - TIE - 0.6
            above.place(y)
            y -= heights[above.name]
        upper_gate = y - 0.6
        y = upper_gate - height(SINK_UNIT) - 0.3
        sd.place(y)
        lower_gate = y - heights[sd.name] - 0.3 - height(SINK_UNIT)
        y = lower_gate - 0.6
        below.place(y)
        y -= heights[below.name]
        array_rows += [(upper_gate, True), (lower_gate, False)]
    ring_bottom = y - 0.6 - TIE

    # gain line rows
    for index, row in enumerate(BOTTOM_ROWS):
        x0 = snap(centre_x - row_width(row, UNIT_GAP) / 2)
        gate_y, up = [(load_gate_1, True), (load_gate_2, False), (line_gate, True)][index]
        placed = place_row(row, x0, gate_y, up, UNIT_GAP)
        rows.append((placed, [g_top, g_load, g_line][index], [sd_load, sd_load, m_line][index]))
    for index, row in enumerate(CASCODE_ROWS):
        gate_y, up = [(cascode_gate_1, True), (cascode_gate_2, False)][index]
        placed = place_row(row, cascode_left, gate_y, up, UNIT_GAP)
        rows.append((placed, [m_line, sd_pmos][index], sd_cascode))

    print("layout: placing the PMOS row")
    pmos = place_row(PMOS_ROW, pmos_left, pmos_gate, False, DEVICE_GAP)
    rows.append((pmos, g_pmos, sd_pmos))

    print("layout: placing the precision array")
    for r, (gate_y, up) in enumerate(array_rows):
        x = left + (0 if r % 2 == 0 else shift)
        for c in range(-1, columns + 1):
            index = plan.get((r, c)) if 0 <= c < columns else None
            bottom_device = ARRAY_DEVICES[index][1] if index is not None else SINK_UNIT
            bottom = Mos(d, bottom_device, x, gate_y, up)
            cascode = Mos(d, CASCODE_UNIT, x + width(bottom_device) + UNIT_GAP, gate_y, up)
            units.append((bottom, cascode, index, r))
            x += unit_width

    # stubs of the rows: sources and drains toward the diffusion channel, one gate stub a device
    for placed, gates, diffusion in rows:
        for mos, even, odd, gate in placed:
            for k, x in enumerate(mos.stripes):
                diffusion.stub(odd if k % 2 else even, x, mos.diffusion_edge)
            gates.stub(gate, mos.finger_x(len(mos.fingers) // 2), mos.gate_bar())
    for bottom, cascode, index, r in units:
        above, sd, below = array_channels[r // 2]
        gates = above if r % 2 == 0 else below
        if index is None:
            # short a dummy across its terminals, and tie it to GND
            for mos in (bottom, cascode):
                mos.gate_bar()
                edge, sign = mos.gate_edge, mos.sign
                d.rect(METAL1, mos.stripes[0] - 0.08, edge - sign * 0.3, mos.stripes[-1] + 0.08, edge + sign * 0.54)
            sd.stub("GND", bottom.stripes[0], bottom.diffusion_edge)
            sd.stub("GND", cascode.stripes[0], cascode.diffusion_edge)
            continue
        _, _, low, out, _ = ARRAY_DEVICES[index]
        sd.stub("GND", bottom.stripes[0], bottom.diffusion_edge)
        sd.stub(low, bottom.stripes[1], bottom.diffusion_edge)
        sd.stub(low, cascode.stripes[0], cascode.diffusion_edge)
        sd.stub(out, cascode.stripes[1], cascode.diffusion_edge)
        gates.stub("IBN_LOW", bottom.finger_x(0), bottom.gate_bar())
        gates.stub("IBN", cascode.finger_x(0), cascode.gate_bar())

    # well ties of the PMOS row, at both ends
    pmos_right = pmos_left + pmos_width
    ntaps = [pmos_left - DEVICE_GAP - 0.6 - TIE, pmos_right + DEVICE_GAP + 0.6]
    for x in ntaps:
        tie(d, x, pmos_gate, x + TIE, pmos_gate + pmos_height, False)
        sd_pmos.stub("VIN", x + TIE / 2, pmos_gate + pmos_height - 0.4)

    print("layout: placing the capacitors and resistors")
    fixed = Fixed()
    passives_left = max(ntaps[1] + TIE + 0.8 + 2.0, cascode_left + cascode_width + 2.5,
                        snap(centre_x + row_width(BOTTOM_ROWS[-1], UNIT_GAP) / 2) + 2.5)
    passives_bottom = g_pmos.track_y["D1_COPY"] + 0.45 + 1.2
    miller24 = d.pcells[device_key(MILLER24)].shapes
    miller8 = d.pcells[device_key(MILLER8)].shapes
    m24_size = max(s[2] for s in miller24[(36, 0)])
    m8_size = max(s[2] for s in miller8[(36, 0)])

    # Miller capacitors in one column, the x24 one lowest and nearest D1, the Y wire between them
    cap_x = passives_left + 0.6
    m24_y = passives_bottom + 0.6
    d.place(MILLER24, cap_x, m24_y)
    y_wire = m24_y + m24_size + 0.6 + 1.5
    m8_y = y_wire + 1.5 + 0.6
    d.place(MILLER8, cap_x, m8_y)

    # nulling resistors turned a quarter right, heads to the left beside the capacitors; each
    # resistor's Miller head sits level with its capacitor's centre
    null24 = d.pcells[device_key(NULL24)].shapes
    heads = sorted(null24[(METAL1, 0)], key=lambda s: s[0])
    head_offsets = [((hy0 + hy1) / 2, -(hx0 + hx1) / 2) for hx0, hy0, hx1, hy1 in heads]
    resistor_x = cap_x + max(m24_size, m8_size) + 0.6 + 4.0
    heads_at = {}
    for device, nets, miller, centre in ((NULL24, ("Y", "MILLER24"), 1, m24_y + m24_size / 2),
                                         (NULL8, ("MILLER8", "Y"), 0, m8_y + m8_size / 2)):
        # a quarter turn right takes the PCell's (x, y) to (y, -x)
        ry = centre - head_offsets[miller][1]
        d.place(device, resistor_x, ry, rotation=-math.pi / 2)
        for (dx, dy), net in zip(head_offsets, nets):
            heads_at.setdefault(net, []).append((resistor_x + dx, ry + dy))
    resistor_length = max(s[3] for s in null24[(PSD, 0)])
    passives_right = resistor_x + resistor_length

    # IBN hold capacitor over the lower array rows
    hold = d.pcells[device_key(IBN_HOLD)].shapes
    hold_size = max(s[2] for s in hold[(36, 0)])
    hold_x = left + array_width - hold_size - 2.0
    hold_y = ring_bottom + TIE + 2.0

    fixed.track_y["D1"] = m24_y + m24_size / 2
    fixed.track_y["MILLER_SWITCH"] = m8_y + m8_size / 2
    fixed.track_y["Y"] = y_wire
    fixed.track_y["IBN"] = hold_y + hold_size / 2

    print("layout: routing")
    channels = [g_top, sd_load, g_load, g_line, m_line, sd_cascode, sd_pmos, g_pmos]
    for above, sd, below in array_channels:
        channels += [ch for ch in (above, sd, below) if ch not in channels]
    risers.choose(channels + [fixed])
    for ch in channels:
        ch.draw(risers)
    risers.draw(channels + [fixed])

    # capacitor bottom plates to their risers on Metal5 tabs
    for net, x0, y0, size in (("D1", cap_x, m24_y, m24_size), ("MILLER_SWITCH", cap_x, m8_y, m8_size)):
        x = risers.columns[net]
        y = fixed.track_y[net]
        d.rect(METAL5, x - 0.31, y - 0.31, x0, y + 0.31)
        via_stack(d, x, y, 3, 5)

    # capacitor top plates to the resistor heads on TopMetal1
    for net, x0, y0, size in (("MILLER24", cap_x, m24_y, m24_size), ("MILLER8", cap_x, m8_y, m8_size)):
        hx, hy = heads_at[net][0]
        pad_x = x0 + size + 0.6 + 1.2
        d.rect(TOPMETAL1, x0 + size / 2, hy - 0.82, pad_x + 0.82, hy + 0.82)
        via_stack(d, pad_x, hy, 4, 6)
        d.rect(METAL4, pad_x - 0.24, hy - 0.24, hx, hy + 0.24)
        via_stack(d, hx, hy, 1, 4)

    # Y heads joined on Metal4, then left to the Y riser between the capacitors
    y_heads = heads_at["Y"]
    joint_x = min(x for x, _ in y_heads) - 1.2
    for hx, hy in y_heads:
        via_stack(d, hx, hy, 1, 4)
        d.rect(METAL4, joint_x - 0.24, hy - 0.24, hx, hy + 0.24)
    d.rect(METAL4, joint_x - 0.24, min(hy for _, hy in y_heads) - 0.24, joint_x + 0.24,
           max(hy for _, hy in y_heads) + 0.24)
    d.rect(METAL4, risers.columns["Y"] - 0.24, y_wire - 0.24, joint_x + 0.24, y_wire + 0.24)
    via_stack(d, risers.columns["Y"], y_wire, 3, 4)

    # IBN hold: top plate to the IBN riser, bottom plate to the GND ring
    d.place(IBN_HOLD, hold_x, hold_y)
    y = fixed.track_y["IBN"]
    pad_x = hold_x - 0.6 - 1.5
    d.rect(TOPMETAL1, pad_x - 0.82, y - 0.82, hold_x + hold_size / 2, y + 0.82)
    via_stack(d, pad_x, y, 4, 6)
    d.rect(METAL4, risers.columns["IBN"] - 0.24, y - 0.24, pad_x, y + 0.24)
    via_stack(d, risers.columns["IBN"], y, 3, 4)

    # wells, implants and ties
    ring_right = max(centre_x + content_width / 2, passives_right) + 2.0 + TIE
    for placed, _, _ in rows[:-1]:
        mos_list = [m for m, *_ in placed]
        x0 = min(m.fingers[0][0] for m in mos_list) - 0.8
        x1 = max(m.right for m in mos_list) + 0.27
        gate, edge = mos_list[0].gate_edge, min(m.diffusion_edge for m in mos_list) if mos_list[0].up else \
            max(m.diffusion_edge for m in mos_list)
        d.rect(THICKGATEOX, x0, edge - mos_list[0].sign * 0.52, x1, gate + mos_list[0].sign * 0.9)
    for r, (gate_y, up) in enumerate(array_rows):
        x = left + (0 if r % 2 == 0 else shift)
        sign = 1 if up else -1
        d.rect(THICKGATEOX, x - 0.27, gate_y - sign * (height(SINK_UNIT) + 0.52), x + (columns + 2) * unit_width,
               gate_y + sign * 0.9)
    nwell = (ntaps[0] - 0.8, nwell_bottom, ntaps[1] + TIE + 0.8, nwell_top)
    d.rect(NWELL, *nwell)
    d.rect(THICKGATEOX, *nwell)
    d.rect(PSD, pmos_left - 0.4, pmos_gate - 0.4, pmos_right + 0.4, pmos_gate + pmos_height + 0.4)
    for y in [tie_1] + array_ties:
        tie(d, ring_left + TIE, y - TIE, ring_right - TIE, y, True)
    gnd_rows = [ch.track_y["GND"] for ch in channels if "GND" in ch.track_y]
    tie_ring(d, ring_left, ring_bottom, ring_right, ring_top, True, gnd_rows)

    # GND on the ring's right side for the hold capacitor's bottom plate
    y = hold_y + 2.0
    d.rect(METAL5, hold_x + hold_size, y - 0.31, ring_right - TIE / 2 + 0.31, y + 0.31)
    via_stack(d, ring_right - TIE / 2, y, 1, 5)

    d.library.write_gds(output)
    (x0, y0), (x1, y1) = d.top.bounding_box()
    print(f"layout: wrote {output}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
