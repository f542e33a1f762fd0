# pucsen_sense layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import gdstk  # noqa: E402

from parts import (ACTIV, CONTACT, DEVICE_GAP, METAL1, METAL2, METAL3, NWELL, PIN, PSD, TIE, THICKGATEOX,  # noqa: E402
                   VIA, VIA1, VIA2, Channel, Mos, PCell, Risers, device_key, snap, tie, tie_ring, start)

METAL5, TOPMETAL1, MIM = 67, 126, 36

# device table, sizes from cells/pucsen_sense.spice
PATH = ("pmosHV", {"w": "1000u", "l": "0.45u", "ng": "100"})       # XSENSE_SERIES, XSENSE_SWITCH, XCLAMP_SERIES, XCLAMP_SWITCH
SENSE_LOW_P = ("pmosHV", {"w": "2u", "l": "0.45u", "ng": "1"})
SENSE_LOW_N = ("nmosHV", {"w": "32u", "l": "0.45u", "ng": "4"})
SENSE_OUT_P = ("pmosHV", {"w": "100u", "l": "0.45u", "ng": "10"})
SENSE_OUT_N = ("nmosHV", {"w": "10u", "l": "0.45u", "ng": "1"})
DELAY1_N = ("nmosHV", {"w": "4u", "l": "0.45u", "ng": "1"})
DELAY1_P = ("pmosHV", {"w": "8u", "l": "0.45u", "ng": "1"})
DELAY2_N = ("nmosHV", {"w": "24u", "l": "0.45u", "ng": "3"})
DELAY2_P = ("pmosHV", {"w": "160u", "l": "0.45u", "ng": "16"})
SENSE_HOLD = ("pmosHV", {"w": "300u", "l": "0.45u", "ng": "30"})
UP_SOURCE = ("nmosHV", {"w": "2u", "l": "0.5u", "ng": "1"})
SERIES_UP = ("pmosHV", {"w": "1u", "l": "2u", "ng": "1"})
SERIES_DOWN = ("nmosHV", {"w": "200u", "l": "0.45u", "ng": "20"})
SERIES_CLAMP = ("nmosHV", {"w": "10u", "l": "0.5u", "ng": "1"})    # XSERIES_CLAMP_HIGH, XSERIES_CLAMP_LOW
CLAMP_DRIVE_P = ("pmosHV", {"w": "30u", "l": "0.45u", "ng": "3"})
CLAMP_DRIVE_N = ("nmosHV", {"w": "1u", "l": "0.45u", "ng": "1"})
HOLD = ("cmim", {"w": "75u", "l": "75u"})                         # XHOLD
HOLD_BYPASS = ("cmim", {"w": "14u", "l": "14u"})                  # XHOLD_BYPASS
UP_HOLD = ("cmim", {"w": "8.2u", "l": "8.2u"})                    # XUP_HOLD
TOP_PLATE_TAP = ("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                               "vt1_columns": 1, "vt1_rows": 1})
BOTTOM_PLATE_TAP = ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2})

# the two paths, left to right: series drain, mid node, series gate, switch gate; both are the same copy
PATHS = [
    ("SW", "sense_mid", "series_gate", "sense_gate"),
    ("VIN", "clamp_mid", "GND", "clamp_gate"),
]
GATE_FINGERS = (12, 37, 62, 87)

# driver rows, left to right: device, net of the even stripes, net of the odd stripes, gate
PMOS_ROW = [
    (SENSE_LOW_P, "VIN", "sense_drive", "PG"),
    (SENSE_OUT_P, "VIN", "sense_gate", "sense_drive"),
    (SENSE_HOLD, "VIN", "sense_gate", "hold_drive"),
    (DELAY1_P, "VIN", "hold_delay", "sense_drive"),
    (DELAY2_P, "VIN", "hold_drive", "hold_delay"),
    (CLAMP_DRIVE_P, "VIN", "clamp_gate", "PG"),
]
NMOS_ROW = [
    (SENSE_LOW_N, "GND", "sense_drive", "PG"),
    (SENSE_OUT_N, "GND", "sense_gate", "sense_drive"),
    (DELAY1_N, "GND", "hold_delay", "sense_drive"),
    (DELAY2_N, "GND", "hold_drive", "hold_delay"),
    (CLAMP_DRIVE_N, "GND", "clamp_gate", "PG"),
    (SERIES_DOWN, "GND", "series_gate", "clamp_gate"),
    (SERIES_CLAMP, "series_low", "series_gate", "series_gate"),
    (SERIES_CLAMP, "GND", "series_low", "series_low"),
    (UP_SOURCE, "up_source", "VIN", "VIN"),
]
# small capacitors under the middle channel: device, top plate, bottom plate
SMALL_CAPS = [(HOLD_BYPASS, "hold_drive", "VIN"), (UP_HOLD, "up_source", "GND")]

# risers; the empty bus columns leave room for wide VIN and GND
BUS_NETS = ["PG", "bus_gap1", "GND", "bus_gap2", "bus_gap3", "VIN"]
WIDE_BUS = ("VIN", "GND")
LOCAL_RISERS = ["sense_gate", "clamp_gate", "series_gate", "sense_drive", "hold_delay", "hold_drive", "series_low"]
RISER_PORTS = ["PG", "GND"]

# gaps, um
PATH_GAP = 4.0      # between the two paths, wells of different nets
WELL_GAP = 1.8      # NWell to NWell of another net
TAP_DROP = 3.0      # small capacitor plate taps above the MIM edge
VIN_BAR = 2.0       # height of the VIN bar above the series devices


def box(shapes, layer):
    boxes = shapes[(layer, 0)]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def label(d, layer, net, x0, y0, x1, y1):
    """Pin rectangle and text of a port on one metal."""
    d.rect(layer, x0, y0, x1, y1, datatype=PIN)
    d.top.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer, texttype=PIN))


def via_column(d, x, y0, y1):
    """Metal1 strap on a source or drain stripe, with Via1 up to the plate over the device."""
    d.vwire(METAL1, x, y0, y1)
    count = int((y1 - y0 - 0.6) / 0.6) + 1
    start = (y0 + y1) / 2 - (count - 1) * 0.3
    for i in range(count):
        d.square(VIA1, x, start + i * 0.6, VIA)


def main():
    d, output, folder = start("pucsen_sense")

    print("layout: drawing the kit's PCells")
    devices = [PATH, HOLD, TOP_PLATE_TAP, BOTTOM_PLATE_TAP]
    devices += [row[0] for row in PMOS_ROW + NMOS_ROW] + [SERIES_UP] + [cap[0] for cap in SMALL_CAPS]
    for device in devices:
        if device_key(device) not in d.pcells:
            d.pcells[device_key(device)] = PCell(device, folder)
            d.library.add(d.pcells[device_key(device)].cell)

    def shapes(device):
        return d.pcells[device_key(device)].shapes

    def height(device):
        return float(device[1]["w"].rstrip("u")) / int(device[1]["ng"])

    path_width = box(shapes(PATH), ACTIV)[2]

    # floorplan in x
    risers = Risers(d, BUS_NETS, LOCAL_RISERS, RISER_PORTS)
    ring_left = 1.5
    path_x = [ring_left + TIE + 2.0, ring_left + TIE + 2.0 + path_width + PATH_GAP]
    path_right = path_x[-1] + path_width
    well_right = path_right + 0.62
    ring_right = well_right + 1.0 + TIE
    stack_x = ring_right + 2.5
    hold_x = stack_x + 3.0

    # channels, top to bottom; the nets that come from above take the upper tracks
    top = Channel(d, "series gates", ["series_gate", "GND", None, None, "VIN"])
    gates = Channel(d, "gates", ["VIN", "sense_gate", "clamp_gate", "PG", "sense_drive", "hold_drive", "hold_delay"])
    middle = Channel(d, "middle", ["VIN", "up_source", "sense_drive", "sense_gate", "hold_delay", "hold_drive",
                                   "clamp_gate", "series_gate", "series_low", "GND"])
    bottom = Channel(d, "bottom", ["PG", "sense_drive", "hold_delay", "clamp_gate", "series_gate", "series_low",
                                   "VIN"])
    channels = (top, gates, middle, bottom)

    print("layout: planning the tracks")
    heights = {ch.name: ch.plan(risers) for ch in channels}

    # floorplan in y, from the top
    ring_top = 0.0
    top.place(ring_top - TIE - 1.0)
    vin_bar_y = top.track_y["VIN"]
    series_gate = snap(vin_bar_y - VIN_BAR / 2 - 0.65)
    series_diffusion = series_gate - height(PATH)
    mid_tie_top = series_diffusion - 0.8
    mid_well_bottom = mid_tie_top - TIE - 0.7
    switch_diffusion = snap(mid_well_bottom - WELL_GAP - 0.1 - 0.62)
    switch_gate = switch_diffusion - height(PATH)
    vin_tie_top = switch_gate - 1.0
    gates.place(vin_tie_top - TIE - 0.3)
    pmos_gate = gates.track_y[gates.tracks[-1][0]] - 0.45 - 0.6
    pmos_diffusion = pmos_gate - max(height(row[0]) for row in PMOS_ROW)
    middle.place(pmos_diffusion - 0.3)
    nmos_diffusion = middle.track_y["GND"] - 0.45 - 0.3
    nmos_gate = nmos_diffusion - max(height(row[0]) for row in NMOS_ROW)
    bottom.place(nmos_gate - 0.9)

    print("layout: placing the sense and clamp paths")
    gate_stubs = []
    for x0, (drain, mid, series_net, switch_net) in zip(path_x, PATHS):
        series = Mos(d, PATH, x0, series_gate, True)
        switch = Mos(d, PATH, x0, switch_gate, False)

        # Join the two devices stripe for stripe on the mid node, so both copies carry their
        # current straight down across the well gap.
        for k, x in enumerate(series.stripes):
            if k % 2:
                via_column(d, x, series_diffusion, series_gate)
                via_column(d, x, switch_gate, switch_diffusion)
            else:
                d.vwire(METAL1, x, switch_gate, series_gate)
        d.rect(METAL2, x0, series_diffusion, x0 + path_width, series_gate)

        # series well on its own source, tied across its lower edge
        tie(d, x0, mid_tie_top - TIE, x0 + path_width, mid_tie_top, False)
        well = (x0 - 0.62, mid_well_bottom, x0 + path_width + 0.62, series_gate + 0.62)
        d.rect(NWELL, *well)
        d.rect(THICKGATEOX, *well)

        # gates: the series device up to the top channel, the switch down to the gates channel
        top_bar = series.gate_bar()
        bottom_bar = switch.gate_bar()
        for finger in GATE_FINGERS:
            top.stub(series_net, series.finger_x(finger), top_bar)
            gates.stub(switch_net, switch.finger_x(finger), bottom_bar)
            gate_stubs.append(switch.finger_x(finger))

    # drain plates: SW alone, VIN joined up to its bar and out to the hold capacitor, A over both switches
    sw_plate = (path_x[0], series_diffusion, path_x[0] + path_width, series_gate)
    vin_plate = (path_x[1], series_diffusion, path_x[1] + path_width, series_gate)
    label(d, METAL2, "SW", *sw_plate)
    d.rect(METAL2, path_x[1], series_gate, path_right, vin_bar_y)
    d.rect(METAL2, risers.columns["VIN"] - 0.7, vin_bar_y - VIN_BAR / 2, path_right, vin_bar_y + VIN_BAR / 2)
    vin_stack_y = (series_diffusion + series_gate) / 2
    d.rect(METAL2, path_right, vin_stack_y - 2.0, stack_x + 0.35, vin_stack_y + 2.0)
    label(d, METAL2, "VIN", *vin_plate)
    a_plate = (path_x[0], switch_gate, stack_x + 0.35, switch_diffusion)
    d.rect(METAL2, *a_plate)
    label(d, METAL2, "A", path_x[0], switch_gate, path_right, switch_diffusion)

    # VIN ties under the switches, broken where the gate stubs pass
    edges = [path_x[0]] + [e for x in sorted(gate_stubs) for e in (x - 0.75, x + 0.75)] + [path_right]
    for left, right in zip(edges[0::2], edges[1::2]):
        if right - left < 2.0:
            continue
        tie(d, left, vin_tie_top - TIE, right, vin_tie_top, False)
        gates.stub("VIN", (left + right) / 2, vin_tie_top - TIE / 2)

    print("layout: placing the drivers")
    pmos_left = path_x[0] + 1.0
    x = pmos_left
    pmos = []
    for device, even, odd, gate in PMOS_ROW:
        mos = Mos(d, device, x, pmos_gate, True)
        pmos.append((mos, even, odd, gate))
        x = mos.right + DEVICE_GAP
    pmos_right = x - DEVICE_GAP

    # XSERIES_UP in a well of its own, tied to up_source on its left
    up_well_left = pmos_right + 0.62 + WELL_GAP + 0.2
    up_tie = up_well_left + 0.7
    up_x = up_tie + TIE + 1.0
    up = Mos(d, SERIES_UP, up_x, pmos_gate, True)
    tie(d, up_tie, pmos_gate - 2.0, up_tie + TIE, pmos_gate, False)
    middle.stub("up_source", up_tie + TIE / 2, pmos_gate - 1.5)
    pmos.append((up, "up_source", "series_gate", "clamp_gate"))
    up_well = (up_well_left, pmos_gate - 2.0 - 0.7, up.right + 0.7, pmos_gate + 0.9)

    for mos, even, odd, gate in pmos:
        for k, stripe in enumerate(mos.stripes):
            middle.stub(odd if k % 2 else even, stripe, mos.diffusion_edge)
        gates.stub(gate, mos.finger_x(len(mos.fingers) // 2), mos.gate_bar())

    nmos_left = snap(up_well[2] + 2.0)
    x = nmos_left
    nmos = []
    for device, even, odd, gate in NMOS_ROW:
        mos = Mos(d, device, x, nmos_diffusion - height(device), False)
        nmos.append((mos, even, odd, gate))
        x = mos.right + DEVICE_GAP
    nmos_right = x - DEVICE_GAP
    for mos, even, odd, gate in nmos:
        for k, stripe in enumerate(mos.stripes):
            middle.stub(odd if k % 2 else even, stripe, mos.diffusion_edge)
        bottom.stub(gate, mos.finger_x(len(mos.fingers) // 2), mos.gate_bar())

    print("layout: placing the capacitors")
    # small capacitors hang under the middle channel, right of the NMOS row, taps up
    tap_y = middle.track_y["GND"] - 0.45 - 0.3 - 0.5
    cap_x = nmos_right + 2.5
    cap_bottom = tap_y
    for device, top_net, bottom_net in SMALL_CAPS:
        mim = box(shapes(device), MIM)
        plate = box(shapes(device), TOPMETAL1)
        cap_y = snap(tap_y - TAP_DROP - mim[3])
        d.place(device, cap_x, cap_y)
        bottom_tap, top_tap = cap_x + 1.5, cap_x + 6.0
        d.place(BOTTOM_PLATE_TAP, bottom_tap, tap_y)
        d.rect(METAL5, bottom_tap - 0.5, cap_y + mim[3] + 0.3, bottom_tap + 0.5, tap_y + 0.31)
        d.place(TOP_PLATE_TAP, top_tap, tap_y)
        d.rect(TOPMETAL1, top_tap - 0.82, cap_y + plate[3] - 1.0, top_tap + 0.82, tap_y + 0.82)
        middle.stub(bottom_net, bottom_tap, tap_y)
        middle.stub(top_net, top_tap, tap_y)
        cap_x = snap(cap_x + mim[2] + 3.0)
        cap_bottom = min(cap_bottom, cap_y - 0.6)

    # hold capacitor beside the switches: its top plate on A, its bottom plate on VIN
    hold_mim = box(shapes(HOLD), MIM)
    hold_plate = box(shapes(HOLD), TOPMETAL1)
    hold_y = snap(series_gate + 4.0 - hold_mim[3])
    d.place(HOLD, hold_x, hold_y)
    a_stack_y = (switch_gate + switch_diffusion) / 2
    d.place(TOP_PLATE_TAP, stack_x, a_stack_y)
    d.rect(TOPMETAL1, stack_x - 0.82, a_stack_y - 1.5, hold_x + hold_plate[0] + 1.0, a_stack_y + 1.5)
    d.place(BOTTOM_PLATE_TAP, stack_x, vin_stack_y)
    d.rect(METAL5, stack_x - 0.35, vin_stack_y - 1.5, hold_x - 0.3, vin_stack_y + 1.5)

    print("layout: routing")
    risers.choose(channels)
    for channel in channels:
        channel.draw(risers)
    risers.draw(channels)

    # widen the supply risers and join them to the VIN bar
    for net in WIDE_BUS:
        low, high = risers.span(net, channels)
        d.rect(METAL3, risers.columns[net] - 0.7, low, risers.columns[net] + 0.7, max(high, vin_bar_y + 0.9))
    for dx in (-0.45, 0.45):
        for dy in (-0.6, 0.0, 0.6):
            d.square(VIA2, risers.columns["VIN"] + dx, vin_bar_y + dy, VIA)

    # wells, implants and thick oxide
    vin_well = (path_x[0] - 0.62, vin_tie_top - TIE - 0.7, well_right, switch_diffusion + 0.62)
    driver_well = (path_x[0] - 0.62, pmos_diffusion - 0.62, pmos_right + 0.62, vin_well[1] + 0.1)
    for well in (vin_well, driver_well, up_well):
        d.rect(NWELL, *well)
        d.rect(THICKGATEOX, *well)
    d.rect(PSD, pmos_left - 0.18, pmos_diffusion - 0.4, pmos_right + 0.18, pmos_gate + 0.4)
    d.rect(THICKGATEOX, nmos_left - 0.27, nmos_gate - 0.9, nmos_right + 0.27, nmos_diffusion + 0.52)

    # substrate ring around the devices
    gnd_rows = [ch.track_y["GND"] for ch in channels if "GND" in ch.track_y]
    ring_bottom = min(bottom.track_y[bottom.tracks[-1][0]] - 0.45 - 0.6, cap_bottom - 1.0) - TIE
    tie_ring(d, ring_left, ring_bottom, ring_right, ring_top, True, gnd_rows)

    d.library.write_gds(output)
    (left, low), (right, high) = d.top.bounding_box()
    print(f"layout: wrote {output}, {right - left:.1f} x {high - low:.1f} um")


if __name__ == "__main__":
    main()
