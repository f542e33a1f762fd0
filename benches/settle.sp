* pucsen settle bench
.include ../cells/pucsen.spice
.include fixture.spice

.param full_scale = {0.96 / nominal_gain}
.param range_level = {nominal_gain > 16 ? vdd : 0}
.param initial_current = 1m
.param load_current = 1m

* supply, power switch and load stepped up and back down in 2 ns
vsupply supply 0 {vdd}
xvin supply vin bench_vin
xswitch vin sw pg bench_switch
.nodeset v(vin)={vdd} v(sw)={vdd - 0.05}
vpg pgdrive 0 0
rpg pgdrive pg 2
iload sw meter pwl(0 {initial_current} 30n {initial_current} 32n {load_current} 280n {load_current} 282n {initial_current})
vloadmeter meter 0 0

* range pin, bias and output load
vrange rangedrive 0 {range_level}
rrange rangedrive range 1k
xbias ibias bench_bias
xload out bench_load

* device under test
xdut vin sw pg range ibias out 0 pucsen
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
alterparam initial_current = $guess
reset
op
let ron = (v(vin) - v(sw)) / $guess
let full = v(scale) / ron
alterparam initial_current = 0
alterparam load_current = $&full
reset

* step the load up and down and follow OUT
save v(vin) v(sw) v(out) i(vloadmeter)
tran 50p 530n
let sense = v(vin) - v(sw)
wrdata settle.dat sense v(out) i(vloadmeter)
.endc
.end
