* pucsen psrr bench
.include ../cells/pucsen.spice
.include fixture.spice

.param full_scale = {0.96 / nominal_gain}
.param range_level = {nominal_gain > 16 ? vdd : 0}
.param load_current = 1m

* rippled supply, with the switch gate riding on the ripple so its Vsg holds
vsupply supply 0 dc {vdd} ac 1
xvin supply vin bench_vin
xswitch vin sw pg bench_switch
.nodeset v(vin)={vdd} v(sw)={vdd - 0.05}
vpg pgdrive 0 dc 0 ac 1
rpg pgdrive pg 2
iload sw 0 {load_current}

* range pin, bias and output load
vrange rangedrive 0 {range_level}
rrange rangedrive range 1k
xbias ibias bench_bias
xload out bench_load

* device under test
xdut vin sw pg range ibias out 0 pucsen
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

* sweep the ripple frequency at each sense level
foreach level 10 50 90
  let current = $level / 100 * $full / $ron
  alterparam load_current = $&current
  reset
  ac dec 20 100k 100meg
  let sense = v(vin) - v(sw)
  wrdata psrr_{$level}.dat v(vin) sense v(out) v(ibias)
end
.endc
.end
