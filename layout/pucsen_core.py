# pucsen_core layout

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from parts import (ACTIV, ARRAY_PITCH, DEVICE_GAP, GATPOLY, METAL1, NWELL, PAIR_PITCH, PSD, QUIET_PITCH, TIE,  # noqa: E402
                   THICKGATEOX, Channel, Mos, PCell, Risers, device_key, snap, tie, tie_ring, start)

# device table, sizes from cells/pucsen_core.spice
PAIR_UNIT = ("pmosHV", {"w": "10u", "l": "1u", "ng": "1"})         # XM1, XM2: four units each
CASCODE_UNIT = ("pmosHV", {"w": "10u", "l": "0.5u", "ng": "1"})    # XMC1, XMC2: four units each
TAP_SWITCH = ("pmosHV", {"w": "60u", "l": "0.5u", "ng": "6"})      # XSW24_SENSE, XSW8_SENSE
TAP_SWITCH_VIN = ("pmosHV", {"w": "47.4u", "l": "0.5u", "ng": "6"})  # XSW24, XSW8
PASS = ("pmosHV", {"w": "40u", "l": "0.5u", "ng": "4"})            # XMPASS
RANGE_P = ("pmosHV", {"w": "2u", "l": "0.5u", "ng": "1"})          # XRANGE_P
RANGE_N = ("nmosHV", {"w": "1u", "l": "0.5u", "ng": "1"})          # XRANGE_N
RES_UNIT = ("rppd", {"w": "2u", "l": "2.82u", "b": "0"})           # XRIN*, XRSENSE*, XRL*: 400 ohm
RES_SHIFT = ("rppd", {"w": "1u", "l": "8.9u", "b": "6"})           # XRSHIFT: 18 kohm

# pair columns: A is XM1 under XMC1, B is XM2 under XMC2, D is a dummy
PAIR_PATTERN = "DABABBABAD"
PAIR_NETS = {"A": ("CASCODE_VIN", "S1"), "B": ("CASCODE_SENSE", "S2"), "D": ("VIN", "VIN")}
CASCODE_NETS = {"A": ("CASCODE_VIN", "D1"), "B": ("CASCODE_SENSE", "PAIR_GATE"), "D": ("VIN", "VIN")}

# switch row, left to right: device, net of the even stripes, net of the odd stripes, gate
SWITCH_ROW = [
    ("XRANGE_P", RANGE_P, "VIN", "RANGEB", "RANGE"),
    ("XSW8", TAP_SWITCH_VIN, "B", "S1", "RANGE"),
    ("XSW24", TAP_SWITCH_VIN, "T1", "S1", "RANGEB"),
    ("XSW24_SENSE", TAP_SWITCH, "T1_SENSE", "S2", "RANGEB"),
    ("XSW8_SENSE", TAP_SWITCH, "BP", "S2", "RANGE"),
    ("XMPASS", PASS, "B", "L", "Y"),
]

# resistor array: two rows of 17 columns, dummies at both ends; (row, column): name, top net, bottom net
ARRAY_COLUMNS = 17
DUMMY_COLUMNS = (0, ARRAY_COLUMNS - 1)
INPUT_UNITS = {
    (1, 8): ("XRIN1", "VIN", "T1"),
    (2, 12): ("XRIN2", "MID", "T1"),
    (1, 4): ("XRIN3", "B", "MID"),
    (2, 8): ("XRSENSE1", "A", "T1_SENSE"),
    (1, 12): ("XRSENSE2", "T1_SENSE", "MID_SENSE"),
    (2, 4): ("XRSENSE3", "MID_SENSE", "BP"),
}
LOAD_UNITS = 24

# risers: supplies and logic on the bus left of the core, loop nets beside their devices
BUS_NETS = ["VIN", "GND", "RANGE", "RANGEB", "A"]
LOCAL_RISERS = ["S1", "S2", "PAIR_GATE", "D1", "D2", "Y", "L", "B", "T1", "T1_SENSE", "BP"]
PORTS = ["VIN", "A", "BP", "D1", "D2", "Y", "L", "RANGE", "RANGEB", "GND"]

def load_string():
    """Snake Rload over both rows, two units a row at a time, so each inner node stays in one channel."""
    rows = [1] + [2, 2, 1, 1] * 5 + [2, 2, 1]
    taken = {column for _, column in INPUT_UNITS}
    columns = [c for c in range(1, ARRAY_COLUMNS - 1) if c not in taken]
    used = {1: 0, 2: 0}
    units = {}
    for index, row in enumerate(rows):
        column = columns[used[row]]
        used[row] += 1
        upper = "L" if index == 0 else f"LOAD{index}"
        lower = "GND" if index == LOAD_UNITS - 1 else f"LOAD{index + 1}"
        # a unit entered from the middle channel has its upper node at the middle
        entered_from_middle = index > 0 and rows[index - 1] != row
        if row == 1:
            top, bottom = (lower, upper) if entered_from_middle else (upper, lower)
        else:
            top, bottom = (upper, lower) if entered_from_middle else (lower, upper)
        units[(row, column)] = (f"XRL{index + 1}", top, bottom)
    return units


def main():
    d, output, folder = start("pucsen_core")

    print("layout: drawing the kit's PCells")
    for device in (PAIR_UNIT, CASCODE_UNIT, TAP_SWITCH, TAP_SWITCH_VIN, PASS, RANGE_P, RANGE_N, RES_UNIT, RES_SHIFT):
        d.pcells[device_key(device)] = PCell(device, folder)
        d.library.add(d.pcells[device_key(device)].cell)
    unit = d.pcells[device_key(RES_UNIT)].shapes
    unit_heads = sorted(unit[(METAL1, 0)], key=lambda s: s[1])
    shift = d.pcells[device_key(RES_SHIFT)].shapes
    shift_heads = sorted(shift[(METAL1, 0)], key=lambda s: s[1])

    # floorplan in x
    risers = Risers(d, BUS_NETS, LOCAL_RISERS, PORTS)
    ring_left = 1.5
    core_left = ring_left + 3.5
    nmos_x = core_left
    column_x = [core_left + 3.0 + i * ARRAY_PITCH for i in range(ARRAY_COLUMNS)]

    # channels, top to bottom; where rows face each other, the upper row's nets come first
    # Space the loop's tracks wider and keep VIN between the swinging nets (L, B, Y) and the pair's
    # sources, because coupling from L or B into S1 and S2 is a feedforward path around the loop.
    g_cascode = Channel(d, "cascode gates", ["D2", "VIN"], pitch=QUIET_PITCH)
    sd_pair = Channel(d, "pair", ["D1", "VIN", "PAIR_GATE", "CASCODE_VIN", "CASCODE_SENSE", None, "S1", "S2"],
                      pitch=QUIET_PITCH)
    g_switch = Channel(d, "gates", ["PAIR_GATE", "VIN", "RANGE", "RANGEB", "Y"], pitch=QUIET_PITCH)
    sd_switch = Channel(d, "switches", ["S1", "T1", None, "S2", "T1_SENSE", "BP", "VIN", "B", "RANGEB", "L"],
                        pitch=QUIET_PITCH)
    c_top = Channel(d, "array top", pack=True)
    c_middle = Channel(d, "array middle", pack=True)
    c_bottom = Channel(d, "array bottom", pack=True)

    # resistor stubs in x; row 1 leaves the middle channel on the left of each head, row 2 on the right
    units = load_string()
    units.update(INPUT_UNITS)
    head_top = unit_heads[-1]
    head_bottom = unit_heads[0]
    res_stubs = []
    for (row, column), (name, top, bottom) in sorted(units.items()):
        x = column_x[column]
        if row == 1:
            res_stubs += [(c_top, top, x + 1.0, (1, "top")), (c_middle, bottom, x + 0.35, (1, "bottom"))]
        else:
            res_stubs += [(c_middle, top, x + 1.65, (2, "top")), (c_bottom, bottom, x + 1.0, (2, "bottom"))]
    for channel, net, x, _ in res_stubs:
        channel.stub(net, x, 0.0)

    # range inverter NMOS left of the upper row, level shift resistor turned under the lower row
    nmos_gate_x, nmos_stripes = nmos_x + 0.59, (nmos_x + 0.15, nmos_x + 1.03)
    c_top.stub("RANGE", nmos_gate_x, 0.0)
    c_middle.stub("GND", nmos_stripes[0], 0.0)
    c_middle.stub("RANGEB", nmos_stripes[1], 0.0)
    # the turned resistor's heads fall between the stubs of the lower row
    shift_x = column_x[8] + 1.92
    shift_right_head = shift_x - (shift_heads[0][1] + shift_heads[0][3]) / 2
    shift_left_head = shift_x - (shift_heads[-1][1] + shift_heads[-1][3]) / 2
    c_bottom.stub("PAIR_GATE", shift_right_head, 0.0)
    c_bottom.stub("D2", shift_left_head, 0.0)

    print("layout: planning the tracks")
    heights = {ch.name: ch.plan(risers) for ch in (g_cascode, sd_pair, g_switch, sd_switch, c_top, c_middle, c_bottom)}

    # floorplan in y, from the top
    nwell_top = 0.0
    ntap_top = nwell_top - 0.8
    y = ntap_top - TIE - 0.8
    g_cascode.place(y)
    cascode_gate = y - heights["cascode gates"] - 0.6
    y = cascode_gate - 10.0 - 0.3
    sd_pair.place(y)
    pair_diffusion = y - heights["pair"] - 0.3
    pair_gate = pair_diffusion - 10.0
    y = pair_gate - 0.9
    g_switch.place(y)
    switch_gate = y - heights["gates"] - 0.6
    y = switch_gate - 10.0 - 0.4
    sd_switch.place(y)
    ntap_bottom = y - heights["switches"] - 0.8
    nwell_bottom = ntap_bottom - 0.8
    ptap_top = nwell_bottom - 3.0
    y = ptap_top - TIE - 0.6
    c_top.place(y)
    row1_origin = y - heights["array top"] - 0.3 - head_top[3]
    y = row1_origin + head_bottom[1] - 0.3
    c_middle.place(y)
    row2_origin = y - heights["array middle"] - 0.3 - head_top[3]
    y = row2_origin + head_bottom[1] - 0.3
    c_bottom.place(y)
    # the resistor is turned a quarter left, so its PCell x becomes y and its PCell y becomes -x
    shift_top = y - heights["array bottom"] - 0.5
    shift_y = shift_top - max(s[2] for s in shift[(PSD, 0)])
    ptap_bottom = shift_y + min(s[0] for s in shift[(PSD, 0)]) - 1.5 - TIE

    print("layout: placing the pair, cascodes and switches")
    switches = []
    x = core_left
    for name, device, even, odd, gate in SWITCH_ROW:
        mos = Mos(d, device, x, switch_gate, True)
        switches.append((mos, even, odd, gate))
        x = mos.right + DEVICE_GAP
    switch_right = x - DEVICE_GAP
    pair_width = len(PAIR_PATTERN) * PAIR_PITCH - 0.6
    pair_left = snap((core_left + switch_right - pair_width) / 2)
    cascodes = [Mos(d, CASCODE_UNIT, pair_left + i * PAIR_PITCH, cascode_gate, True) for i in range(len(PAIR_PATTERN))]
    pairs = [Mos(d, PAIR_UNIT, pair_left + i * PAIR_PITCH, pair_gate, False) for i in range(len(PAIR_PATTERN))]

    # gates of the active units on one bar each row, dummy gates to VIN
    for row, channel, net in ((cascodes, g_cascode, "D2"), (pairs, g_switch, "PAIR_GATE")):
        active = [m for m, role in zip(row, PAIR_PATTERN) if role != "D"]
        for m in row:
            bar_y = m.gate_bar()
            if m not in active:
                channel.stub("VIN", m.finger_x(0), bar_y)
        d.rect(METAL1, active[0].finger_x(0), bar_y - 0.13, active[-1].finger_x(0), bar_y + 0.13)
        for m in active[3:5]:
            channel.stub(net, m.finger_x(0), bar_y)

    # straps from each cascode source to the pair drain under it
    for role, cascode, pair in zip(PAIR_PATTERN, cascodes, pairs):
        strap, cascode_drain = CASCODE_NETS[role]
        _, pair_source = PAIR_NETS[role]
        x = cascode.stripes[0]
        d.vwire(METAL1, x, pair.diffusion_edge, cascode.diffusion_edge)
        sd_pair.stub(strap, x, sd_pair.track_y[strap])
        sd_pair.stub(cascode_drain, cascode.stripes[1], cascode.diffusion_edge)
        sd_pair.stub(pair_source, pair.stripes[1], pair.diffusion_edge)

    # switch row: sources and drains down, gates up
    for mos, even, odd, gate in switches:
        for k, x in enumerate(mos.stripes):
            sd_switch.stub(odd if k % 2 else even, x, mos.diffusion_edge)
        g_switch.stub(gate, mos.finger_x(len(mos.fingers) // 2), mos.gate_bar())

    print("layout: placing the resistor array")
    row_origin = {1: row1_origin, 2: row2_origin}
    for (row, column) in units:
        d.place(RES_UNIT, column_x[column], row_origin[row])
    for row in (1, 2):
        for column in DUMMY_COLUMNS:
            x = column_x[column]
            d.place(RES_UNIT, x, row_origin[row])
            # short each dummy across its body, so LVS drops it
            d.rect(METAL1, x + head_bottom[0], row_origin[row] + head_bottom[1],
                   x + head_bottom[2], row_origin[row] + head_top[3])
    d.place(RES_SHIFT, shift_x, shift_y, rotation=math.pi / 2)
    nmos = Mos(d, RANGE_N, nmos_x, row1_origin + 1.9, True)
    d.rect(THICKGATEOX, nmos_x - 0.27, nmos.diffusion_edge - 0.52, nmos_x + 1.45, nmos.gate_edge + 0.9)

    # resistor stubs start at their heads
    head_y = {}
    for row in (1, 2):
        head_y[(row, "top")] = row_origin[row] + (head_top[1] + head_top[3]) / 2
        head_y[(row, "bottom")] = row_origin[row] + (head_bottom[1] + head_bottom[3]) / 2
    for channel in (c_top, c_middle, c_bottom):
        channel.stubs = []
    for channel, net, x, where in res_stubs:
        channel.stub(net, x, head_y[where])
    c_top.stub("RANGE", nmos_gate_x, nmos.gate_bar())
    c_middle.stub("GND", nmos_stripes[0], nmos.diffusion_edge)
    c_middle.stub("RANGEB", nmos_stripes[1], nmos.diffusion_edge)
    c_bottom.stub("PAIR_GATE", shift_right_head, shift_y + (shift_heads[0][0] + shift_heads[0][2]) / 2)
    c_bottom.stub("D2", shift_left_head, shift_y + (shift_heads[-1][0] + shift_heads[-1][2]) / 2)

    print("layout: routing")
    channels = (g_cascode, sd_pair, g_switch, sd_switch, c_top, c_middle, c_bottom)
    risers.choose(channels)
    for channel in channels:
        channel.draw(risers)
    risers.draw(channels)

    # wells, implants and tie rings
    core_right = max(switch_right, pair_left + pair_width)
    nwell = (ring_left, nwell_bottom, core_right + 3.0, nwell_top)
    d.rect(NWELL, *nwell)
    d.rect(THICKGATEOX, *nwell)
    d.rect(PSD, core_left - 0.4, switch_gate - 10.4, switch_right + 0.4, switch_gate + 0.4)
    d.rect(PSD, pair_left - 0.4, cascode_gate - 10.4, pair_left + pair_width + 0.4, cascode_gate + 0.4)
    d.rect(PSD, pair_left - 0.4, pair_gate - 0.4, pair_left + pair_width + 0.4, pair_gate + 10.4)

    # well ties beside the pair rows, which lie too far from the ring
    for x in (pair_left - 2.0, pair_left + pair_width + 1.0):
        tie(d, x, pair_gate - 0.3, x + TIE, ntap_top - TIE + 0.5, False)
    vin_rows = [ch.track_y["VIN"] for ch in (g_cascode, sd_pair, g_switch, sd_switch)]
    tie_ring(d, ring_left + 0.8, ntap_bottom, nwell[2] - 0.8, ntap_top, False, vin_rows)
    gnd_rows = [ch.track_y["GND"] for ch in (c_top, c_middle, c_bottom) if "GND" in ch.track_y]
    array_right = column_x[-1] + 2.0
    tie_ring(d, ring_left, ptap_bottom, max(array_right, shift_x + 1.0, nwell[2]) + 1.5 + TIE, ptap_top, True, gnd_rows)

    d.library.write_gds(output)
    (left, bottom), (right, top) = d.top.bounding_box()
    print(f"layout: wrote {output}, {right - left:.1f} x {top - bottom:.1f} um")


if __name__ == "__main__":
    main()
