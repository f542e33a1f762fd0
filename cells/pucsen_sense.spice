* pucsen_sense: sense switch and clamp

.subckt pucsen_sense VIN SW PG A GND

* Sense path
* Tie the series well to the inner node, so the well stays reverse-biased when SW rings below ground.
XSENSE_SERIES SW series_gate sense_mid sense_mid sg13_hv_pmos w=1000u l=0.45u ng=100 $ 1000 um at L 0.45u gives 5.3 ohm at Vsg 3.3 V, half of the 12 ohm path budget
XSENSE_SWITCH A sense_gate sense_mid VIN sg13_hv_pmos w=1000u l=0.45u ng=100 $ same 1000 um, 5.3 ohm, so (Ib + Ik) Ron stays near 0.45 mV

* Clamp path
* Copy the sense path device for device, so the off-time pedestal equals the on-time zero.
XCLAMP_SERIES VIN GND clamp_mid clamp_mid sg13_hv_pmos w=1000u l=0.45u ng=100 $ copy of the sense series device for equal Ron
XCLAMP_SWITCH A clamp_gate clamp_mid VIN sg13_hv_pmos w=1000u l=0.45u ng=100 $ copy of the sense switch for equal Ron

* Node A hold
* Hold A to VIN while both switches are open, because each switch pushes its channel charge into A as it breaks.
XHOLD A VIN cap_cmim w=75u l=75u $ 8.4 pF keeps the break kick near 0.2 V at most

* Sense switch driver
* Trip the first stage low, so the sense switch closes late on a falling PG and opens early on a rising one.
XSENSE_LOW_N sense_drive PG GND GND sg13_hv_nmos w=32u l=0.45u ng=4 $ 16:1 NMOS to PMOS width sets the trip point near 0.85 V
XSENSE_LOW_P sense_drive PG VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1 $ weak pull-up delays the make by about 3 ns

* Split the pull-up, so a moderate device breaks the switch and a strong one holds it off once open.
* A fast break pushes the channel charge into A and sense_mid, and a weak hold lets the SW edge lift the gate above VIN.
XSENSE_OUT_P sense_gate sense_drive VIN VIN sg13_hv_pmos w=100u l=0.45u ng=10 $ 20 mA pull-up opens the 2.2 pF switch gate in about 0.35 ns
XSENSE_OUT_N sense_gate sense_drive GND GND sg13_hv_nmos w=10u l=0.45u ng=1 $ 5.5 mA pull-down closes the switch over about 1.5 ns

* Delay the hold device by two inverters after the break.
XHOLD_DELAY1_N hold_delay sense_drive GND GND sg13_hv_nmos w=4u l=0.45u ng=1 $ small first stage, loads sense_drive lightly
XHOLD_DELAY1_P hold_delay sense_drive VIN VIN sg13_hv_pmos w=8u l=0.45u ng=1 $ 2:1 with the NMOS for a mid-rail trip point
XHOLD_DELAY2_N hold_drive hold_delay GND GND sg13_hv_nmos w=24u l=0.45u ng=3 $ 13 mA holds hold_drive at ground while the turn-on dip of VIN couples in through the bypass capacitor and the 300u gate
XHOLD_DELAY2_P hold_drive hold_delay VIN VIN sg13_hv_pmos w=160u l=0.45u ng=16 $ 30 ohm holds hold_drive within 25 mV of VIN against the 0.8 mA that the sense gate edge couples through the 300u hold device
XSENSE_HOLD_P sense_gate hold_drive VIN VIN sg13_hv_pmos w=300u l=0.45u ng=30 $ 60 mA hold keeps the off-state gate near VIN through the SW edge
* Tie hold_drive to VIN with 0.3 pF, so the break edge on the 300u drain cannot kick it above VIN.
XHOLD_BYPASS hold_drive VIN cap_cmim w=14u l=14u $ four times the gate-drain capacitance of the hold device

* Series gate driver
* Ground the series gate while the clamp is open, and hold it at two NMOS gate-source drops
* while the clamp is closed, so SW one diode below ground and SW one diode above VIN in a
* discontinuous ring both stay within VIN of it. Take the drive from the clamp gate, which
* falls late on a rising PG: the gate must stay grounded until SW has fallen, or the 1000 um
* channel couples the fall into it and pulls it below ground.
* Feed the pull-up from one NMOS drop below VIN, not from VIN, because the SW ring drags the
* gate below ground through the channel and a device from VIN would then see more than VIN.
XSERIES_UP_SOURCE VIN VIN up_source GND sg13_hv_nmos w=2u l=0.5u ng=1 $ source follower from VIN, sources the gate current and never drives up_source above VIN - Vtn
XSERIES_UP series_gate clamp_gate up_source up_source sg13_hv_pmos w=1u l=2u ng=1 $ W/L of 0.5 limits the current into the clamp; lifts the gate to its level about 70 ns after the clamp closes (cycle bench, tt), small gate so the clamp gate edge barely kicks up_source
* Hold up_source against the rising clamp gate, which the follower cannot pull down.
XUP_HOLD up_source GND cap_cmim w=8.2u l=8.2u $ 0.1 pF, ten times the pull-up's gate overlap and junction
XSERIES_DOWN series_gate clamp_gate GND GND sg13_hv_nmos w=200u l=0.45u ng=20 $ 5 ohm, holds the gate near ground against the channel charge of the 1000 um device while SW falls at 2 V/ns
XSERIES_CLAMP_HIGH series_gate series_gate series_low GND sg13_hv_nmos w=10u l=0.5u ng=1 $ two drops with body effect, 1.57 V at tt and 1.68 V at ff_cold in the cycle bench
XSERIES_CLAMP_LOW series_low series_low GND GND sg13_hv_nmos w=10u l=0.5u ng=1 $ second drop of the clamp

* Clamp driver
* Use one inverter that trips high, so the clamp opens early on a falling PG and closes late on a rising one.
* Open the clamp in about 1 ns, because a faster edge lifts clamp_mid above VIN through the gate charge.
XCLAMP_DRIVE_P clamp_gate PG VIN VIN sg13_hv_pmos w=30u l=0.45u ng=3 $ 6 mA pull-up, 30:1 with the pull-down for a 2.2 V trip point
XCLAMP_DRIVE_N clamp_gate PG GND GND sg13_hv_nmos w=1u l=0.45u ng=1 $ 0.55 mA pull-down closes the clamp over about 6 ns

.ends pucsen_sense
