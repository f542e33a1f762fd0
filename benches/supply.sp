* pucsen supply bench
.include ../cells/pucsen.spice
.include fixture.spice

.param full_scale = {0.96 / nominal_gain}
.param range_level = {nominal_gain > 16 ? vdd : 0}
.param ramp = 0
.param load_current = 1m

* supply ramped from 0 V, full-scale load stepped in 2 ns at 3 us
vsupply supply 0 pwl(0 {vdd * (1 - ramp)} 1u {vdd})
xvin supply vin bench_vin
xswitch vin sw pg bench_switch
.nodeset v(vin)={vdd} v(sw)={vdd - 0.05}
vpg pgdrive 0 0
rpg pgdrive pg 2
iload sw meter pwl(0 {load_current * (1 - ramp)} 3u {load_current * (1 - ramp)} 3.002u {load_current})
vloadmeter meter 0 0

* range pin follows the supply, as the controller drives it
vrange rangedrive 0 pwl(0 {range_level * (1 - ramp)} 1u {range_level})
rrange rangedrive range 1k
xbias ibias bench_bias
xload out bench_load

* device under test, with meters on both of its supply paths
vvinmeter vin vinpin 0
vswmeter sw swpin 0
xdut vinpin swpin pg range ibias out 0 pucsen
vscale scale 0 {full_scale}
rscale scale 0 1meg

.options method=gear reltol=1e-4

.control
set num_threads=1

* find the switch on-resistance near full scale
op
let ron = (v(vin) - v(sw)) / 1m
let full = v(scale) / ron
set guess = "$&full"
alterparam load_current = $guess
reset
op
let ron = (v(vin) - v(sw)) / $guess
let full = v(scale) / ron
alterparam load_current = $&full
alterparam ramp = 1
reset

* ramp the supply, then load it
save v(vin) v(out) i(vvinmeter) i(vswmeter) i(vloadmeter)
tran 1n 4u uic
let current = i(vvinmeter) + i(vswmeter)
wrdata supply.dat current v(out) v(vin) i(vloadmeter)
.endc
.end
