* pucsen model fit, V-to-I loop and load node
.include header.spice
.include params.spice
.include cells.spice
.include top.spice
.include fixture.spice

.param full_scale = {0.96 / nominal_gain}
.param range_level = {nominal_gain > 16 ? vdd : 0}
.param load_current = 1m
.param sense_ac = 1m
.param inject_ac = 0

* supply, power switch and load
vsupply supply 0 {vdd}
xvin supply vin bench_vin
xswitch vin sw pg bench_switch
.nodeset v(vin)={vdd} v(sw)={vdd - 0.05}
vpg pgdrive 0 0
rpg pgdrive pg 2
iload sw 0 dc {load_current} ac {sense_ac}

* range pin, bias and output load
vrange rangedrive 0 {range_level}
rrange rangedrive range 1k
xbias ibias bench_bias
xload out bench_load

* device under test, with a test current into the load node
xdut vin sw pg range ibias out 0 pucsen
iinject 0 xdut.xloops.l dc 0 ac {inject_ac}
vscale scale 0 {full_scale}
rscale scale 0 1meg

.control
set num_threads=1

* find the switch on-resistance
op
let ron = (v(vin) - v(sw)) / 1m
let full = v(scale)
set ron = $&ron
set full = $&full

* sense to load node and OUT, then the load node's impedance
foreach level 0 10 50 70 90
  let current = $level / 100 * $full / $ron
  alterparam load_current = $&current
  alterparam sense_ac = 1m
  alterparam inject_ac = 0
  reset
  ac dec 40 100k 2g
  let sense = v(vin) - v(sw)
  wrdata sense_{$level}.dat sense v(xdut.xloops.l) v(out)
  alterparam sense_ac = 0
  alterparam inject_ac = 1
  reset
  ac dec 40 100k 2g
  wrdata load_{$level}.dat v(xdut.xloops.l) v(out)
end
.endc
.end
