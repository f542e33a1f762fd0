* pucsen model fit, transfer and currents
.include header.spice
.include params.spice
.include cells.spice
.include top.spice
.include fixture.spice

.param full_scale = {0.96 / nominal_gain}
.param range_level = {nominal_gain > 16 ? vdd : 0}
.param load_current = 1m

* supply, power switch and load
vsupply supply 0 {vdd}
xvin supply vin bench_vin
xswitch vin sw pg bench_switch
.nodeset v(vin)={vdd} v(sw)={vdd - 0.05}
vpg pgdrive 0 0
rpg pgdrive pg 2
iload sw 0 {load_current}

* range pin, bias and output load
vrange rangedrive 0 {range_level}
rrange rangedrive range 1k
vpinmeter ibias sink 0
xbias sink bench_bias
xload out bench_load

* device under test
vswmeter sw swpin 0
xdut vin swpin pg range ibias out 0 pucsen
vscale scale 0 {full_scale}
rscale scale 0 1meg

.control
set num_threads=1

* find the switch on-resistance near full scale
op
let ron = (v(vin) - v(sw)) / 1m
let guess = v(scale) / ron
set guess = "$&guess"
alterparam load_current = $guess
reset
op
let ron = (v(vin) - v(sw)) / $guess
let top = 3 * v(scale) / ron
let step = top / 120
let bottom = -top / 6
set sweep_top = "$&top"
set sweep_step = "$&step"
set sweep_bottom = "$&bottom"

* sweep from zero to three times full scale, then below zero
dc iload 0 $sweep_top $sweep_step
let sense = v(vin) - v(sw)
wrdata transfer_up.dat sense v(out) v(xdut.xloops.l) i(vsupply) i(vswmeter) v(ibias) v(xdut.xloops.a) v(sw) i(vpinmeter)
dc iload $sweep_bottom 0 $sweep_step
let sense = v(vin) - v(sw)
wrdata transfer_down.dat sense v(out)
.endc
.end
