* pucsen noise bench
.include ../cells/pucsen.spice
.include fixture.spice

.param full_scale = {0.96 / nominal_gain}
.param range_level = {nominal_gain > 16 ? vdd : 0}
.param load_current = 1m

* supply, power switch and load
* Start Newton near the on-state, because the load current otherwise drives SW far
* below ground in the first iterations and the operating point can fail.
vsupply supply 0 {vdd}
xvin supply vin bench_vin
xswitch vin sw pg bench_switch
.nodeset v(vin)={vdd} v(sw)={vdd - 0.05}
vpg pgdrive 0 0
rpg pgdrive pg 2
iload sw 0 dc {load_current} ac 1m

* range pin, bias and output load
vrange rangedrive 0 {range_level}
rrange rangedrive range 1k
xbias ibias bench_bias
xload out bench_load

* device under test
xdut vin sw pg range ibias out 0 pucsen
vscale scale 0 {full_scale}
rscale scale 0 1meg

* one load unit alone, to show that the kit's rppd makes thermal noise
icheck 0 check dc 1u ac 1
xcheck check 0 0 rppd w=2u l=2.82u b=0
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg

.control
set num_threads=1

* find the switch on-resistance, then sit at half of full scale
op
let ron = (v(vin) - v(sw)) / 1m
let full = v(scale)
let current = 0.5 * full / ron
alterparam load_current = $&current
reset

* transfer from the sense voltage to OUT
ac dec 20 1k 1g
let sense = v(vin) - v(sw)
wrdata noise_gain.dat sense v(out)

* noise at OUT
noise v(out) iload dec 20 1k 1g
setplot noise1
wrdata noise_out.dat onoise_spectrum

* the check resistor: its resistance, then its noise at 10 kHz
op
let check_ohm = v(check) / 1u
let check_temp_c = v(temperature)
print check_ohm
print check_temp_c
noise v(check) icheck dec 10 1k 100k
setplot noise3
wrdata noise_check.dat onoise_spectrum
.endc
.end
