* pucsen model fit, the model in the same benches
.include header.spice
.include params.spice
.include fixture.spice
.include model_card.spice

.param full_scale = {0.96 / nominal_gain}
.param range_level = {nominal_gain > 16 ? vdd : 0}
.param load_current = 1m
.param sense_ac = 1m
.param ripple_ac = 0

* supply, power switch and load; the switch gate rides on any ripple
vsupply supply 0 dc {vdd} ac {ripple_ac}
xvin supply vin bench_vin
xswitch vin sw pg bench_switch
.nodeset v(vin)={vdd} v(sw)={vdd - 0.05}
vpg pgdrive 0 dc 0 ac {ripple_ac}
rpg pgdrive pg 2
iload sw 0 dc {load_current} ac {sense_ac}

* range pin, bias and output load
vrange rangedrive 0 {range_level}
rrange rangedrive range 1k
xbias ibias bench_bias
xload out bench_load

* the model in place of pucsen
nmodel vin sw pg range ibias out 0 pucsen_fit
vscale scale 0 {full_scale}
rscale scale 0 1meg

.control
set num_threads=1
pre_osdi pucsen.osdi

* find the switch on-resistance
op
let ron = (v(vin) - v(sw)) / 1m
let full = v(scale)
set ron = $&ron
set full = $&full

* transfer from zero to 110% of full scale
let top = 1.1 * $full / $ron
let step = top / 110
set sweep_top = "$&top"
set sweep_step = "$&step"
dc iload 0 $sweep_top $sweep_step
let sense = v(vin) - v(sw)
wrdata model_transfer.dat sense v(out)

* sense to OUT at each level
foreach level 0 10 50 70 90
  let current = $level / 100 * $full / $ron
  alterparam load_current = $&current
  reset
  ac dec 40 100k 2g
  let sense = v(vin) - v(sw)
  wrdata model_sense_{$level}.dat sense v(out)
end

* supply ripple at half of full scale
let current = 0.5 * $full / $ron
alterparam load_current = $&current
alterparam sense_ac = 0
alterparam ripple_ac = 1
reset
ac dec 20 10k 200meg
let sense = v(vin) - v(sw)
wrdata model_psrr_50.dat v(vin) sense v(out)
.endc
.end
