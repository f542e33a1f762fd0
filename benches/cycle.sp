* pucsen cycle bench
.include ../cells/pucsen.spice
.include fixture.spice

.param full_scale = {0.96 / nominal_gain}
.param range_level = {nominal_gain > 16 ? vdd : 0}
.param period = 500n
.param on_time = 220n
.param inductance = 10u
.param start_sense = 10m
.param output_voltage = 1.2
.param on_time_ns = 0
.param discontinuous = 0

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
vrailref railref 0 {output_voltage}
rrailref railref 0 1meg
vontime ontarget 0 {on_time_ns}
rontime ontarget 0 1meg
vmode mode 0 {discontinuous}
rmode mode 0 1meg
.model power_diode d(is=1e-11 n=1.2 rs=0.1 cjo=40p)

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

* find the switch on-resistance at the valley current
op
let ron = (v(vin) - v(sw)) / abs(i(vrail))
let full = v(scale)

* place the ripple: 30% of the average current, peak at 90% of full scale
let peak = 0.9 * full / ron
let average = peak / 1.15
let valley = average * 0.85
let sense = valley * ron
let drop = average * ron
let rail = v(railref)

* set the rail for an asked on-time (on_time_ns), else keep the 1.2 V rail
* Below about 90 ns the rail that balances the inductor is negative. The stiff rail takes
* it, and SW still swings from VIN less the switch drop to one diode below ground.
let target = v(ontarget) * 1e-9
if target > 0
  let rail = target / 500n * (v(vin) - drop + 0.7) - 0.7
end
let duty = (rail + 0.7) / (v(vin) - drop + 0.7)
let on = duty * 500n
let henry = (v(vin) - drop - rail) * on / (0.3 * average)

* discontinuous conduction: the inductor starts each on-time from zero and peaks at 90% of
* full scale; with a 1.8 V output it reaches zero about 130 ns into the off-time, and SW then
* rings up to the power switch's body diode above VIN
if v(mode) > 0.5
  let rail = 1.8
  let on = 220n
  let henry = (v(vin) - 0.5 * peak * ron - rail) * on / peak
  let sense = 0
end
alterparam output_voltage = $&rail
alterparam start_sense = $&sense
alterparam on_time = $&on
alterparam inductance = $&henry
reset

* run three cycles
save v(vin) v(sw) v(pg) v(out) v(xdut.xloops.a) v(xdut.xloops.xsense.series_gate) v(xdut.xloops.xsense.series_low) v(xdut.xloops.xsense.up_source) v(xdut.xloops.xsense.sense_mid) v(xdut.xloops.xsense.clamp_mid) v(xdut.xloops.xsense.sense_drive) v(xdut.xloops.xsense.sense_gate) v(xdut.xloops.xsense.clamp_gate) v(xdut.xloops.xsense.hold_delay) v(xdut.xloops.xsense.hold_drive)
tran 100p 1.5u
let sense = v(vin) - v(sw)
wrdata cycle.dat sense v(out) v(xdut.xloops.a) v(pg) v(vin)
set filetype = ascii
write cycle_sense.raw v(vin) v(sw) v(pg) v(xdut.xloops.a) v(xdut.xloops.xsense.series_gate) v(xdut.xloops.xsense.series_low) v(xdut.xloops.xsense.up_source) v(xdut.xloops.xsense.sense_mid) v(xdut.xloops.xsense.clamp_mid) v(xdut.xloops.xsense.sense_drive) v(xdut.xloops.xsense.sense_gate) v(xdut.xloops.xsense.clamp_gate) v(xdut.xloops.xsense.hold_delay) v(xdut.xloops.xsense.hold_drive)
.endc
.end
