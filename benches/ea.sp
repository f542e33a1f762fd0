* pucsen_ea bench: pedestal sink ratio in the closed V-to-I loop
.include ../cells/pucsen_core.spice
.include ../cells/pucsen_bias.spice
.include fixture.spice

* supply, sense input and range
* Hold the sense voltage at half of the x8 full scale, with A driven from an ideal source below VIN.
vsupply vin 0 {vdd} $ ideal rail, the error amplifier alone is judged
vsense vin a 0.06 $ half of the x8 full scale
vrange range 0 0 $ x8, both Miller branches on
xbias_sink ibias bench_bias

* error amplifier under test, with its three sinks metered
xea vin d1 d2 bp y range rangeb ibn ibg 0 pucsen_ea
vd1 d1_core d1 0 $ meters the XMSINK1 stack
vd2 d2_core d2 0 $ meters the XMSINK2 stack
vbp bp_core bp 0 $ meters the XMIK stack

* loop around it: schematic core and bias
xcore vin a bp_core d1_core d2_core y l range rangeb 0 pucsen_core
xbias vin ibias vbp ibn ibg 0 pucsen_bias
xbuffer_input vin l vin vin sg13_hv_pmos w=20u l=1u ng=1 $ buffer input pair gate

.control
set num_threads=1
op

* Ik over the mean of the two Ib sinks
let ib1_ua = 1e6 * i(vd1)
let ib2_ua = 1e6 * i(vd2)
let ik_ua = 1e6 * i(vbp)
let ik_over_ib = 2 * ik_ua / (ib1_ua + ib2_ua)
let ib_split_pct = 100 * (ib1_ua - ib2_ua) / (ib1_ua + ib2_ua)
let d1_v = v(d1)
let y_v = v(y)
print ik_over_ib
print ik_ua
print ib1_ua
print ib2_ua
print ib_split_pct
print d1_v
print y_v
.endc
.end
