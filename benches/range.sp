* pucsen range bench
.include ../cells/pucsen.spice
.include fixture.spice

* The range is changed inside a running buck cycle, with the inductor and the low-side diode,
* so the off-time case starts from the clamped pedestal and the on-time case from a loop that
* tracks a ramp, as in a converter. The ripple peaks at 90% of the x24 full scale in both
* starting ranges, so OUT stays in its range after the change.
* The off-time change waits 70 ns after turn-off, because at x24 OUT is still a few mV above
* its pedestal after the fall from the peak. The duty is held at 0.5, which leaves at least
* 150 ns after either change to watch OUT settle.
.param full_scale = {0.96 / 24}
.param range_level = {nominal_gain > 16 ? vdd : 0}
.param other_level = {nominal_gain > 16 ? 0 : vdd}
.param period = 500n
.param duty = 0.5
.param on_time = {duty * period}
.param inductance = 10u
.param start_sense = 10m
.param output_voltage = 1.2

* supply and high-side switch, gate driver on the die-side VIN, 2 MHz
vsupply supply 0 {vdd}
xvin supply vin bench_vin
xswitch vin sw pg bench_switch
.nodeset v(vin)={vdd} v(sw)={vdd - 0.05}
vdrive drive 0 pulse({vdd} 0 {on_time - 1n} 0.5n 0.5n {period - on_time - 0.5n} {period})
xdriver vin pg drive bench_gate

* power stage: inductor, low-side diode and a stiff output rail
* The rail starts one sense voltage below VIN and steps to its value at once, so the
* operating point leaves the inductor at its valley current with the switch on.
lpower sw output {inductance}
dlow 0 sw power_diode
vrail output 0 pwl(0 {vdd - start_sense} 1p {output_voltage})
.model power_diode d(is=1e-11 n=1.2 rs=0.1 cjo=40p)

* range pin: to the other range 70 ns into the first off-time, back 90 ns into the next on-time
vrange rangedrive 0 pwl(0 {range_level} {on_time + 70n} {range_level} {on_time + 72n} {other_level}
+ {period + 90n} {other_level} {period + 92n} {range_level})
rrange rangedrive range 1k

* bias and output load
xbias ibias bench_bias
xload out bench_load

* device under test
xdut vin sw pg range ibias out 0 pucsen
vscale scale 0 {full_scale}
rscale scale 0 1meg
vduty dutylevel 0 {duty}
rduty dutylevel 0 1meg

.options method=gear reltol=1e-4

.control
set num_threads=1

* find the switch on-resistance at the valley current
op
let ron = (v(vin) - v(sw)) / abs(i(vrail))
let full = v(scale)

* place the ripple: 30% of the average current, peak at 90% of the x24 full scale
let peak = 0.9 * full / ron
let average = peak / 1.15
let valley = average * 0.85
let sense = valley * ron
let drop = average * ron

* set the rail that balances the inductor at the fixed duty
let rail = v(dutylevel) * (v(vin) - drop + 0.7) - 0.7
let henry = (v(vin) - drop - rail) * v(dutylevel) * 500n / (0.3 * average)
alterparam start_sense = $&sense
alterparam output_voltage = $&rail
alterparam inductance = $&henry
reset

* run three cycles with both range changes
save v(vin) v(sw) v(pg) v(out) v(range)
tran 100p 1.5u
let sense = v(vin) - v(sw)
wrdata range.dat sense v(out) v(pg) v(vin) v(range)
.endc
.end
