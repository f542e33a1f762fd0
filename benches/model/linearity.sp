* pucsen model, transfer from zero to full scale
.include header.spice
.include params.spice
.include fixture.spice
.include model_card.spice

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
xbias ibias bench_bias
xload out bench_load

* the model in place of pucsen
nmodel vin sw pg range ibias out 0 pucsen_fit
vscale scale 0 {full_scale}
rscale scale 0 1meg

.control
set num_threads=1
pre_osdi pucsen.osdi

* find the switch on-resistance at full scale
op
let ron = (v(vin) - v(sw)) / 1m
let guess = v(scale) / ron
set guess = "$&guess"
alterparam load_current = $guess
reset
op
let ron = (v(vin) - v(sw)) / $guess
let top = v(scale) / ron
let step = top / 100
set sweep_top = "$&top"
set sweep_step = "$&step"

* sweep from zero to full scale in 1% steps
dc iload 0 $sweep_top $sweep_step
let sense = v(vin) - v(sw)
wrdata linearity.dat sense v(out) v(ibias)
.endc
.end
