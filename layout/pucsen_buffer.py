# pucsen_buffer layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from parts import (ACTIV, METAL1, METAL3, NWELL, PSD, QUIET_PITCH, TIE, THICKGATEOX,  # noqa: E402
                   Channel, Mos, PCell, Risers, device_key, snap, tie, start)

# device table, sizes from cells/pucsen_buffer.spice
PAIR_UNIT = ("pmosHV", {"w": "12u", "l": "0.67u", "ng": "2"})    # XINPUT, XFEEDBACK: four units each
MIRROR_UNIT = ("nmosHV", {"w": "18u", "l": "1.3u", "ng": "2"})   # XMIRROR, XDIODE: four units each
TAIL = ("pmosHV", {"w": "24u", "l": "1u", "ng": "4"})            # XTAIL
LOAD = ("pmosHV", {"w": "56u", "l": "1u", "ng": "8"})            # XLOAD
DRIVER = ("nmosHV", {"w": "170u", "l": "0.45u", "ng": "34"})     # XDRIVER
NULL = ("rppd", {"w": "1u", "l": "14.5u", "b": "0"})             # XNULL: 3.7 kohm
COMP = ("cmim", {"w": "17.75u", "l": "17.75u"})                  # XCOMP: 0.48 pF

# upper layers, for the capacitor plates
VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1 = 49, 50, 66, 67, 125, 126

# columns: A is XINPUT over XMIRROR, B is XFEEDBACK over XDIODE, D is a dummy
PATTERN = "DABABBABAD"
PAIR_GATES = {"A": "INP", "B": "FEEDBACK"}
DRAINS = {"A": "first", "B": "diode"}

# risers: supplies and bias on the bus left of the block, signal nets beside their devices
BUS_NETS = ["VIN", "GND", "VBP"]
LOCAL_RISERS = ["OUT", "INP", "FEEDBACK", "miller"]
PORTS = ["VIN", "INP", "FEEDBACK", "OUT", "VBP", "GND"]

# gaps, um
ROW_GAP = 1.5       # between a device and a tie strip or the resistor
COLUMN_GAP = 0.6    # between the active areas of two columns
MIDDLE_GAP = 1.0    # between the active areas of the middle columns and the tie between them


def via_stack(d, x, y):
    """Metal3 to Metal5 at one point."""
    d.square(VIA3, x, y, 0.19)
    d.square(METAL4, x, y, 0.5)
    d.square(VIA4, x, y, 0.19)


def strap_dummy(d, mos, bar_y):
    """Join a dummy's gate bar to all of its stripes, so LVS drops it."""
    toward_bar = 1 if bar_y > mos.gate_edge else -1
    for x in mos.stripes:
        d.rect(METAL1, x - 0.08, mos.gate_edge - toward_bar * 0.3, x + 0.08, bar_y + toward_bar * 0.13)
    d.rect(METAL1, mos.stripes[0] - 0.08, bar_y - 0.13, mos.stripes[-1] + 0.08, bar_y + 0.13)


def main():
    d, output, folder = start("pucsen_buffer")

    print("layout: drawing the kit's PCells")
    for device in (PAIR_UNIT, MIRROR_UNIT, TAIL, LOAD, DRIVER, NULL, COMP):
        d.pcells[device_key(device)] = PCell(device, folder)
        d.library.add(d.pcells[device_key(device)].cell)
    null_heads = sorted(d.pcells[device_key(NULL)].shapes[(METAL1, 0)], key=lambda s: s[1])
    null_bottom = (null_heads[0][1] + null_heads[0][3]) / 2
    null_top = (null_heads[-1][1] + null_heads[-1][3]) / 2
    null_extent = d.pcells[device_key(NULL)].cell.bounding_box()
    comp_extent = d.pcells[device_key(COMP)].cell.bounding_box()

    def active_width(device):
        boxes = d.pcells[device_key(device)].shapes[(ACTIV, 0)]
        return max(s[2] for s in boxes) - min(s[0] for s in boxes)

    def finger_height(device):
        return float(device[1]["w"].rstrip("u")) / int(device[1]["ng"])

    # floorplan in x
    risers = Risers(d, BUS_NETS, LOCAL_RISERS, PORTS)
    core_left = 5.0
    column_left = core_left + TIE + ROW_GAP
    unit_width = max(active_width(PAIR_UNIT), active_width(MIRROR_UNIT))
    pitch = snap(unit_width + COLUMN_GAP)
    # The pair's well is too wide for ties at its sides alone (latch-up, 20 um), so a tie strip
    # splits the columns at the middle of the pattern, where it keeps the array symmetric.
    half = len(PATTERN) // 2
    column_x = [column_left + i * pitch + (TIE + 2 * MIDDLE_GAP if i >= half else 0.0)
                for i in range(len(PATTERN))]
    tail_left_tie = column_left - 2.0
    vin_left_tie = column_left - 2.0

    # channels, top to bottom
    # Run INP at the edge of its channel beside FEEDBACK, which follows it in unity gain, and keep
    # a free track on each side of first, so that little of their wiring load is to other nets.
    c_gates = Channel(d, "bias", ["VIN", "VBP"], pitch=QUIET_PITCH)
    c_supply = Channel(d, "supply", ["VIN", "OUT", "tail", "FEEDBACK", "INP"], pitch=QUIET_PITCH)
    c_pair = Channel(d, "pair", ["tail", None, "first", None, "diode", "GND"], pitch=QUIET_PITCH)
    c_output = Channel(d, "output", ["GND", "OUT", "miller"], pitch=QUIET_PITCH)
    channels = (c_gates, c_supply, c_pair, c_output)

    print("layout: planning the tracks")
    heights = {ch.name: ch.plan(risers) for ch in channels}

    # floorplan in y, from the top
    well_top = 0.0
    ntap_top = well_top - 0.8
    y = ntap_top - TIE - 0.8
    c_gates.place(y)
    load_gate = y - heights["bias"] - 0.6
    load_diffusion = load_gate - max(finger_height(TAIL), finger_height(LOAD))
    y = load_diffusion - 0.3
    c_supply.place(y)
    pair_gate = y - heights["supply"] - 0.6
    pair_diffusion = pair_gate - finger_height(PAIR_UNIT)
    y = pair_diffusion - 0.3
    c_pair.place(y)
    mirror_diffusion = y - heights["pair"] - 0.3
    mirror_gate = mirror_diffusion - finger_height(MIRROR_UNIT)
    driver_gate = y - heights["pair"] - 0.6
    driver_diffusion = driver_gate - finger_height(DRIVER)
    y = min(mirror_gate - 0.9, driver_diffusion - 0.3)
    c_output.place(y)

    print("layout: placing the pair and the mirror")
    # Line up the drain stripes of the pair and mirror units in each column, so that both
    # drain stubs of a column meet their track at one point.
    def drain_offset(device):
        stripes = sorted(s for s in d.pcells[device_key(device)].shapes[(METAL1, 0)] if s[3] - s[1] > 0.5)
        return (stripes[1][0] + stripes[1][2]) / 2

    middle = max(drain_offset(PAIR_UNIT), drain_offset(MIRROR_UNIT))
    pairs = [Mos(d, PAIR_UNIT, snap(x + middle - drain_offset(PAIR_UNIT)), pair_gate, True) for x in column_x]
    mirrors = [Mos(d, MIRROR_UNIT, snap(x + middle - drain_offset(MIRROR_UNIT)), mirror_gate, False)
               for x in column_x]
    pair_right = pairs[-1].right
    mirror_right = mirrors[-1].right
    pair_middle = snap((pairs[half - 1].right + pairs[half].right - active_width(PAIR_UNIT)) / 2)
    mirror_middle = snap((mirrors[half - 1].right + mirrors[half].right - active_width(MIRROR_UNIT)) / 2)

    # Each unit has two fingers around one drain stripe, so the drain junction on first and
    # diode is half that of two single fingers. Connect each pair gate to its own track,
    # dummies to the tail.
    for role, mos in zip(PATTERN, pairs):
        bar_y = mos.gate_bar()
        if role == "D":
            strap_dummy(d, mos, bar_y)
            c_pair.stub("tail", mos.stripes[0], mos.diffusion_edge)
            continue
        c_supply.stub(PAIR_GATES[role], mos.finger_x(0), bar_y)
        c_pair.stub(DRAINS[role], mos.stripes[1], mos.diffusion_edge)
        for x in (mos.stripes[0], mos.stripes[2]):
            c_pair.stub("tail", x, mos.diffusion_edge)

    # join the mirror gates on one bar and strap each diode drain down to it
    active = [m for m, role in zip(mirrors, PATTERN) if role != "D"]
    for role, mos in zip(PATTERN, mirrors):
        bar_y = mos.gate_bar()
        if role == "D":
            strap_dummy(d, mos, bar_y)
            c_pair.stub("GND", mos.stripes[0], mos.diffusion_edge)
            continue
        if DRAINS[role] == "diode":
            x = mos.stripes[1]
            d.rect(METAL1, x - 0.08, bar_y, x + 0.08, mos.gate_edge + 0.3)
        c_pair.stub(DRAINS[role], mos.stripes[1], mos.diffusion_edge)
        for x in (mos.stripes[0], mos.stripes[2]):
            c_pair.stub("GND", x, mos.diffusion_edge)
    d.rect(METAL1, active[0].finger_x(0) - 0.13, bar_y - 0.13, active[-1].finger_x(0) + 0.13, bar_y + 0.13)

    print("layout: placing the output stage")
    ptap_middle = mirror_right + ROW_GAP
    null_x = ptap_middle + TIE + ROW_GAP - null_extent[0][0]
    null_y = mirror_diffusion - null_extent[1][1]
    d.place(NULL, null_x, null_y)
    null_stub_x = null_x + (null_heads[0][0] + null_heads[0][2]) / 2
    c_pair.stub("first", null_stub_x, null_y + null_top)
    c_output.stub("miller", null_stub_x, null_y + null_bottom)

    driver_x = null_x + null_extent[1][0] + ROW_GAP
    driver = Mos(d, DRIVER, driver_x, driver_gate, True)
    for k, x in enumerate(driver.stripes):
        c_output.stub("OUT" if k % 2 else "GND", x, driver.diffusion_edge)
    c_pair.stub("first", driver.finger_x(0), driver.gate_bar())
    ptap_right = driver.right + ROW_GAP

    print("layout: placing the tail and the load")
    tail = Mos(d, TAIL, column_left, load_gate, True)
    load = Mos(d, LOAD, tail.right + 1.0, load_gate, True)
    for mos, drain in ((tail, "tail"), (load, "OUT")):
        for k, x in enumerate(mos.stripes):
            c_supply.stub(drain if k % 2 else "VIN", x, mos.diffusion_edge)
        c_gates.stub("VBP", mos.finger_x(len(mos.fingers) // 2), mos.gate_bar())

    print("layout: drawing the ties")
    # tie the substrate beside the mirror and the driver
    ptap_low = min(mirror_gate, driver_diffusion)
    for x in (core_left, ptap_middle, ptap_right):
        tie(d, x, ptap_low, x + TIE, mirror_diffusion, True)
        c_pair.stub("GND", x + TIE / 2, mirror_diffusion - 0.5)
    c_output.stub("GND", ptap_right + TIE / 2, ptap_low + 0.5)
    tie(d, mirror_middle - TIE / 2, mirror_gate, mirror_middle + TIE / 2, mirror_diffusion, True)
    c_pair.stub("GND", mirror_middle, mirror_diffusion - 0.5)

    # Tie the pair's well to the tail on both sides and at the middle. The left tie also carries
    # XTAIL's current from the supply channel to the pair channel, so the tail needs no riser.
    tail_right_tie = pair_right + 1.0
    for x in (tail_left_tie, pair_middle - TIE / 2, tail_right_tie):
        tie(d, x, pair_diffusion, x + TIE, pair_gate, False)
        c_pair.stub("tail", x + TIE / 2, pair_diffusion + 0.5)
    c_supply.stub("tail", tail_left_tie + TIE / 2, pair_gate - 0.5)

    # tie the VIN well on three sides of the tail and load row
    vin_right_tie = load.right + 1.0
    tie(d, vin_left_tie, ntap_top - TIE, vin_right_tie + TIE, ntap_top, False)
    for x in (vin_left_tie, vin_right_tie):
        tie(d, x, load_diffusion, x + TIE, ntap_top - TIE, False)
    c_gates.stub("VIN", vin_left_tie + TIE / 2, c_gates.track_y["VIN"])
    vin_well = (vin_left_tie - 0.8, load_diffusion - 0.8, vin_right_tie + TIE + 0.8, well_top)
    tail_well = (tail_left_tie - 0.8, pair_diffusion - 0.8, tail_right_tie + TIE + 0.8, pair_gate + 0.8)

    print("layout: routing")
    risers.choose(channels)
    for channel in channels:
        channel.draw(risers)
    risers.draw(channels)

    print("layout: placing the Miller capacitor")
    # Put the capacitor right of the pair's well, over the output stage, where only OUT runs under
    # it. A Metal5 tab of the bottom plate (OUT) and a TopMetal1 tab of the top plate (miller)
    # leave its lower edge, each over its riser.
    (comp_left, comp_bottom), (comp_right, comp_top) = comp_extent
    comp_x = snap(tail_well[2] + 0.5 - comp_left)
    comp_y = snap(well_top - comp_top)
    out_x, miller_x = risers.columns["OUT"], risers.columns["miller"]
    plate_left, plate_right = comp_x + comp_left, comp_x + comp_right
    if abs(out_x - miller_x) < 2.5 or not all(plate_left + 2.0 < x < plate_right - 2.0 for x in (out_x, miller_x)):
        raise SystemExit("layout: the OUT and miller risers do not fit under the capacitor tabs")
    d.place(COMP, comp_x, comp_y)
    plate_bottom = comp_y + comp_bottom
    mim_bottom = comp_y
    top_via_y = plate_bottom - 1.2
    stack_y = plate_bottom - 2.2
    d.rect(METAL5, out_x - 0.5, plate_bottom + 0.6, out_x + 0.5, stack_y - 0.5)
    d.rect(METAL5, miller_x - 0.5, plate_bottom - 0.7, miller_x + 0.5, stack_y - 0.5)
    d.square(TOPVIA1, miller_x, top_via_y, 0.42)
    d.rect(TOPMETAL1, miller_x - 0.82, mim_bottom + 1.0, miller_x + 0.82, top_via_y - 0.65)
    via_stack(d, out_x, stack_y)
    via_stack(d, miller_x, stack_y)
    _, miller_high = risers.span("miller", channels)
    d.vwire(METAL3, miller_x, miller_high, stack_y + 0.25)
    out_low, out_high = risers.span("OUT", channels)
    if not (out_low < stack_y - 0.25 and stack_y + 0.25 < out_high):
        raise SystemExit("layout: the OUT riser does not pass the capacitor tab")

    # draw the wells, implants and thick oxide
    for well in (vin_well, tail_well):
        d.rect(NWELL, *well)
        d.rect(THICKGATEOX, *well)
    d.rect(PSD, column_left - 0.4, load_diffusion - 0.4, load.right + 0.4, load_gate + 0.4)
    d.rect(PSD, column_left - 0.4, pair_diffusion - 0.4, pairs[half - 1].right + 0.4, pair_gate + 0.4)
    d.rect(PSD, pairs[half].right - active_width(PAIR_UNIT) - 0.4, pair_diffusion - 0.4, pair_right + 0.4,
           pair_gate + 0.4)
    d.rect(THICKGATEOX, column_left - 0.27, mirror_gate - 0.9, mirror_right + 0.27, mirror_diffusion + 0.52)
    d.rect(THICKGATEOX, driver_x - 0.27, driver_diffusion - 0.52, driver.right + 0.27, driver_gate + 0.9)

    d.library.write_gds(output)
    (left, bottom), (right, top) = d.top.bounding_box()
    print(f"layout: wrote {output}, {right - left:.1f} x {top - bottom:.1f} um")


if __name__ == "__main__":
    main()
