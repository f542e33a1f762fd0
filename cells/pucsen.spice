* pucsen: high-side current-sense amplifier
.include pucsen_sense.spice
.include pucsen_core.spice
.include pucsen_ea.spice
.include pucsen_buffer.spice
.include pucsen_bias.spice

.subckt pucsen VIN SW PG RANGE IBIAS OUT GND
xloops VIN SW PG RANGE IBIAS OUT GND Y Y OUT pucsen_loops
.ends pucsen

* The two feedback loops are closed one level up, so the loop benches can open them.
.subckt pucsen_loops VIN SW PG RANGE IBIAS OUT GND Y_DRIVE Y FEEDBACK

* blocks
xsense VIN SW PG A GND pucsen_sense
xcore VIN A BP D1 D2 Y L RANGE RANGEB GND pucsen_core
xea VIN D1 D2 BP Y_DRIVE RANGE RANGEB IBN IBG GND pucsen_ea
xbuffer VIN L FEEDBACK OUT VBP GND pucsen_buffer
xbias VIN IBIAS VBP IBN IBG GND pucsen_bias

* wire loads between blocks
* A and BP run from the sense block along the resistor array, about 60 um of Metal2 each
xwire_a A GND cparasitic c=12f
xwire_bp BP GND cparasitic c=8f
xwire_d1 D1 GND cparasitic c=4f
xwire_d2 D2 GND cparasitic c=4f
xwire_y Y_DRIVE GND cparasitic c=6f
xwire_l L GND cparasitic c=10f
xwire_out OUT GND cparasitic c=15f
xwire_range RANGE GND cparasitic c=5f
xwire_rangeb RANGEB GND cparasitic c=5f
* VBP runs over a VIN shield, so its wire load is to VIN
xwire_vbp VBP VIN cparasitic c=20f
xwire_ibn IBN GND cparasitic c=6f
xwire_ibg IBG GND cparasitic c=6f
xwire_pg PG GND cparasitic c=8f
xwire_ibias IBIAS GND cparasitic c=10f

.ends pucsen_loops
