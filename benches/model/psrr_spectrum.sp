* pucsen model, supply rejection from 10 kHz to 200 MHz
.include header.spice
.include params.spice
.include fixture.spice
.include model_card.spice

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

* the model in place of pucsen
nmodel vin sw pg range ibias out 0 pucsen_fit
vscale scale 0 {full_scale}
rscale scale 0 1meg

.control
set num_threads=1
pre_osdi pucsen.osdi

* set half of full scale as circuit_psrr.sp does
op
let ron = (v(vin) - v(sw)) / 1m
let current = 0.5 * v(scale) / ron
alterparam load_current = $&current
reset
ac dec 20 10k 200meg
let sense = v(vin) - v(sw)
wrdata psrr_spectrum.dat v(vin) sense v(out)
.endc
.end
