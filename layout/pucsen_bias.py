# pucsen_bias layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from parts import (ACTIV, METAL1, NWELL, PSD, THICKGATEOX, TIE, TRACK_PITCH, VIA, VIA1,  # noqa: E402
                   Channel, Mos, PCell, Risers, device_key, snap, tie, tie_ring, start)

METAL5, TOPMETAL1, MIM, EXTBLOCK = 67, 126, 36, 111

# device table, sizes from cells/pucsen_bias.spice
MIRROR_UNIT = ("pmosHV", {"w": "6u", "l": "3u", "ng": "1"})        # XMIRROR_DIODE, XIBN_UNIT, XIBG_UNIT: two units each
PIN_CASCODE = ("nmosHV", {"w": "20u", "l": "1u", "ng": "2"})        # XPIN_CASCODE
DIVIDER_TOP = ("rhigh", {"w": "0.5u", "l": "50u", "b": "10"})       # XDIVIDER_TOP
DIVIDER_BOTTOM = ("rhigh", {"w": "0.5u", "l": "50u", "b": "11"})    # XDIVIDER_BOTTOM
FILTER = ("cmim", {"w": "36u", "l": "36u"})                         # XFILTER
VBP_HOLD = ("cmim", {"w": "18u", "l": "18u"})                       # XVBP_HOLD
TOP_PLATE_TAP = ("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                               "vt1_columns": 1, "vt1_rows": 1})
BOTTOM_PLATE_TAP = ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2})

# mirror row: A is the diode, B the IBN unit, C the IBG unit, D a dummy
MIRROR_PATTERN = "DABCCBAD"
MIRROR_DRAINS = {"A": "VBP", "B": "IBN", "C": "IBG", "D": "VIN"}

# risers: supplies on the bus left of the block, bias lines beside their devices
BUS_NETS = ["VIN", "GND"]
LOCAL_RISERS = ["VBP", "IBN", "IBG", "IBIAS"]
PORTS = ["VIN", "IBIAS", "VBP", "IBN", "IBG", "GND"]

# plate taps sit this far below a capacitor's lower MIM edge
TAP_DROP = 3.0


def box(shapes, layer):
    """Bounding box of one layer of a PCell."""
    boxes = shapes[(layer, 0)]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def plate_taps(d, cap, x, y):
    """Tabs below a MIM capacitor placed at (x, y), each down to a via stack; returns the bottom and top plate taps."""
    plate = box(d.pcells[device_key(cap)].shapes, TOPMETAL1)
    tap_y = y - TAP_DROP
    bottom_x, top_x = x + 1.5, x + 6.0
    d.place(BOTTOM_PLATE_TAP, bottom_x, tap_y)
    d.rect(METAL5, bottom_x - 0.5, tap_y - 0.31, bottom_x + 0.5, y - 0.3)
    d.place(TOP_PLATE_TAP, top_x, tap_y)
    d.rect(TOPMETAL1, top_x - 0.82, tap_y - 0.82, top_x + 0.82, y + plate[1] + 1.0)
    return (bottom_x, tap_y), (top_x, tap_y)


def main():
    d, output, folder = start("pucsen_bias")

    print("layout: drawing the kit's PCells")
    for device in (MIRROR_UNIT, PIN_CASCODE, DIVIDER_TOP, DIVIDER_BOTTOM, FILTER, VBP_HOLD, TOP_PLATE_TAP,
                   BOTTOM_PLATE_TAP):
        d.pcells[device_key(device)] = PCell(device, folder)
        d.library.add(d.pcells[device_key(device)].cell)
    mirror = d.pcells[device_key(MIRROR_UNIT)].shapes
    mirror_width = box(mirror, ACTIV)[2]
    mirror_height = float(MIRROR_UNIT[1]["w"].rstrip("u")) / int(MIRROR_UNIT[1]["ng"])
    mirror_pitch = snap(mirror_width + 0.6)
    cascode = d.pcells[device_key(PIN_CASCODE)].shapes
    cascode_width = box(cascode, ACTIV)[2]
    cascode_height = float(PIN_CASCODE[1]["w"].rstrip("u")) / int(PIN_CASCODE[1]["ng"])
    top_heads = sorted(d.pcells[device_key(DIVIDER_TOP)].shapes[(METAL1, 0)], key=lambda s: s[1])
    bottom_heads = sorted(d.pcells[device_key(DIVIDER_BOTTOM)].shapes[(METAL1, 0)], key=lambda s: s[0])
    top_extent = box(d.pcells[device_key(DIVIDER_TOP)].shapes, EXTBLOCK)
    bottom_extent = box(d.pcells[device_key(DIVIDER_BOTTOM)].shapes, EXTBLOCK)
    filter_mim = box(d.pcells[device_key(FILTER)].shapes, MIM)
    hold_mim = box(d.pcells[device_key(VBP_HOLD)].shapes, MIM)

    # channels; VBP takes the track next to the mirror, with VIN beside it inside the well
    risers = Risers(d, BUS_NETS, LOCAL_RISERS, PORTS)
    g_mirror = Channel(d, "mirror gates", ["VIN", "VBP"])
    middle = Channel(d, "middle", ["VBP", "VIN", "IBN", "IBG", "IBIAS"])
    bottom = Channel(d, "bottom", ["cascode_gate", "GND"])
    channels = (g_mirror, middle, bottom)
    heights = {ch.name: ch.plan(risers) for ch in channels}

    # floorplan in x
    ring_left = 1.5
    nwell_left = ring_left + TIE + 1.0
    well_tie_left = nwell_left + 0.8
    cascode_x = well_tie_left + TIE + 1.0
    mirror_left = snap(max(cascode_x + cascode_width + 0.6, well_tie_left + TIE + 1.2))
    mirror_right = mirror_left + (len(MIRROR_PATTERN) - 1) * mirror_pitch + mirror_width
    unit_centres = [mirror_left + i * mirror_pitch + mirror_width / 2 for i in range(len(MIRROR_PATTERN))]
    well_tie_right = mirror_right + 1.2
    hold_x = well_tie_right + TIE + 1.0 + 0.6

    # The divider's upper head rises between two mirror stripes, so its stub meets none of theirs.
    top_head_x = (top_heads[-1][0] + top_heads[-1][2]) / 2
    lowest = cascode_x + cascode_width + 1.5 - top_extent[0] + top_head_x
    top_x = snap(min(c for c in unit_centres if c >= lowest) - top_head_x)
    bottom_x = snap(top_x + top_extent[2] + 1.0 - bottom_extent[0])
    filter_x = snap(bottom_x + bottom_extent[2] + 2.0 + 0.6)

    # floorplan in y: the middle channel hangs from y = 0, the mirror row sits on it
    middle.place(0.0)
    mirror_diffusion = 0.3
    mirror_gate = mirror_diffusion + mirror_height
    gates_top = mirror_gate + 0.6 + heights["mirror gates"]
    g_mirror.place(gates_top)
    well_tie_bottom = gates_top + 0.8
    nwell_bottom = middle.track_y["VIN"] - TRACK_PITCH / 2

    # lower row: cascode, divider and filter, all from the middle channel down to the bottom channel
    row_top = -heights["middle"] - 0.3
    cascode_gate = row_top - cascode_height
    divider_y = row_top - top_heads[-1][3]
    filter_span = 0.9 + TAP_DROP + filter_mim[3] + 0.6 + 0.5
    bottom_top = min(divider_y + min(top_heads[0][1], bottom_heads[0][1], bottom_heads[-1][1]) - 0.3,
                     row_top - filter_span)
    bottom.place(bottom_top)
    filter_y = bottom_top + 0.9 + TAP_DROP
    ptap_bottom = bottom_top - heights["bottom"] - 0.6 - TIE

    # The hold capacitor stands on the filter beside the mirror, over the middle channel's tracks.
    hold_y = filter_y + filter_mim[3] + 0.6 + 2.0 + TAP_DROP
    nwell_top = max(well_tie_bottom + TIE + 0.8, hold_y + hold_mim[3] + 0.6 + 1.0)
    ptap_top = nwell_top + 1.0 + TIE

    print("layout: placing the mirror and the pin cascode")
    units = [Mos(d, MIRROR_UNIT, mirror_left + i * mirror_pitch, mirror_gate, True) for i in range(len(MIRROR_PATTERN))]
    pin = Mos(d, PIN_CASCODE, cascode_x, cascode_gate, False)
    d.rect(THICKGATEOX, cascode_x - 0.27, cascode_gate - 0.9, cascode_x + cascode_width + 0.27,
           pin.diffusion_edge + 0.52)

    # gates of the active units on one bar, dummy gates to VIN
    active = [m for m, role in zip(units, MIRROR_PATTERN) if role != "D"]
    for m, role in zip(units, MIRROR_PATTERN):
        bar_y = m.gate_bar()
        if role == "D":
            g_mirror.stub("VIN", m.finger_x(0), bar_y)
    d.rect(METAL1, active[0].finger_x(0) - 0.13, bar_y - 0.13, active[-1].finger_x(0) + 0.13, bar_y + 0.13)
    middle_units = len(active) // 2
    for m in active[middle_units - 1:middle_units + 1]:
        g_mirror.stub("VBP", m.finger_x(0), bar_y)

    # sources and drains down; the right half is mirrored, so each pair of units shares its centroid
    for i, (m, role) in enumerate(zip(units, MIRROR_PATTERN)):
        nets = ["VIN", MIRROR_DRAINS[role]]
        if i >= len(MIRROR_PATTERN) // 2:
            nets.reverse()
        for x, net in zip(m.stripes, nets):
            middle.stub(net, x, m.diffusion_edge)

    # pin cascode: drain to VBP, sources to IBIAS, gate down to the divider
    for k, x in enumerate(pin.stripes):
        middle.stub("VBP" if k % 2 else "IBIAS", x, pin.diffusion_edge)
    bottom.stub("cascode_gate", pin.finger_x(0), pin.gate_bar())

    print("layout: placing the divider and the capacitors")
    d.place(DIVIDER_TOP, top_x, divider_y)
    d.place(DIVIDER_BOTTOM, bottom_x, divider_y)
    head = top_heads[-1]
    middle.stub("VIN", top_x + (head[0] + head[2]) / 2, divider_y + (head[1] + head[3]) / 2)
    head = top_heads[0]
    bottom.stub("cascode_gate", top_x + (head[0] + head[2]) / 2, divider_y + (head[1] + head[3]) / 2)
    for head, net in zip(bottom_heads, ("cascode_gate", "GND")):
        bottom.stub(net, bottom_x + (head[0] + head[2]) / 2, divider_y + (head[1] + head[3]) / 2)

    d.place(FILTER, filter_x, filter_y)
    ground_tap, gate_tap = plate_taps(d, FILTER, filter_x, filter_y)
    bottom.stub("GND", *ground_tap)
    bottom.stub("cascode_gate", *gate_tap)
    d.place(VBP_HOLD, hold_x, hold_y)
    vin_tap, vbp_tap = plate_taps(d, VBP_HOLD, hold_x, hold_y)
    middle.stub("VIN", *vin_tap)
    middle.stub("VBP", *vbp_tap)

    print("layout: routing")
    risers.choose(channels)
    for channel in channels:
        channel.draw(risers)
    risers.draw(channels)

    # The well reaches under the VBP and VIN tracks of the middle channel and under the hold
    # capacitor and its taps, so VBP runs over VIN all the way and its wire load returns to VIN.
    right = max(filter_x + filter_mim[2] + 0.6, hold_x + hold_mim[2] + 0.6)
    nwell = (nwell_left, nwell_bottom, hold_x + hold_mim[2] + 0.6 + 1.0, nwell_top)
    hold_well = (hold_x - 1.0, vbp_tap[1] - 1.5, nwell[2], nwell_bottom)
    for region in (nwell, hold_well):
        d.rect(NWELL, *region)
        d.rect(THICKGATEOX, *region)
    d.rect(PSD, mirror_left - 0.4, mirror_diffusion - 0.4, mirror_right + 0.4, mirror_gate + 0.4)

    # well ties above and on both sides of the mirror
    tie(d, well_tie_left, well_tie_bottom, nwell[2] - 0.8, well_tie_bottom + TIE, False)
    for x in (well_tie_left, well_tie_right):
        tie(d, x, mirror_diffusion, x + TIE, well_tie_bottom, False)
    d.square(VIA1, well_tie_left + TIE / 2, g_mirror.track_y["VIN"], VIA)

    # substrate ring around the block
    ring_right = max(right, nwell[2]) + 1.5 + TIE
    tie_ring(d, ring_left, ptap_bottom, ring_right, ptap_top, True, [bottom.track_y["GND"]])

    d.library.write_gds(output)
    (left, low), (right, high) = d.top.bounding_box()
    print(f"layout: wrote {output}, {right - left:.1f} x {high - low:.1f} um")


if __name__ == "__main__":
    main()
