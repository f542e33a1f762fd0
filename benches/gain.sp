* pucsen gain bench
.include ../cells/pucsen.spice
.include fixture.spice

.param full_scale = {0.96 / nominal_gain}
.param range_level = {nominal_gain > 16 ? vdd : 0}
.param load_current = 1m
.param bias_scheme = 0

* supply, power switch and load
* Start Newton near the on-state, because the load current otherwise drives SW far
* below ground in the first iterations and the operating point can fail.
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
xbias ibias bench_bias scheme={bias_scheme}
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
let top = 1.1 * v(scale) / ron
let step = top / 44
set sweep_top = "$&top"
set sweep_step = "$&step"

* sweep the sense voltage past full scale
dc iload 0 $sweep_top $sweep_step
let sense = v(vin) - v(sw)
let ron_sense = (v(swpin) - v(xdut.xloops.a)) / i(vswmeter)
wrdata gain_sweep.dat sense v(out) v(ibias)
wrdata sense_ron.dat ron_sense

* sweep VIN at zero sense, where OUT is the pedestal Ik Rload
alter iload 0
dc vsupply 3.0 3.6 0.05
wrdata gain_vin.dat v(vin) v(out)
.endc
.end
