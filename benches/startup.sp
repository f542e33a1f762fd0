* pucsen start-up bench
* VIN steps from 0 to its level in 20 ns with 10 uA already sunk from IBIAS and the power
* switch held off; OUT is read until it rests at its pedestal (measure.py startup).
.include ../cells/pucsen.spice
.include fixture.spice

.param range_high = {nominal_gain > 16 ? 1 : 0}
.param vin_start = 100n $ 100 ns at 0 V, so the run starts from a dead circuit
.param vin_edge = 20n $ a fast rise, so the wake-up time is the circuit's and not the supply's

* supply: the converter input rises in 20 ns behind the package and the on-chip decoupling
vsupply supply 0 pwl(0 0 {vin_start} 0 {vin_start + vin_edge} {vdd})
xvin supply vin bench_vin

* power switch held off: the driver input sits low, so PG follows VIN
xswitch vin sw pg bench_switch
vdrive drive 0 0
xdriver vin pg drive bench_gate
* the inductor into an output capacitor that is still empty holds SW near ground
rsw sw 0 1k

* range pin: high (at VIN, as the controller's level shifter gives it) for x24, low for x8
erange rangedrive 0 vin 0 {range_high}
rrange rangedrive range 1k $ output resistance of the level shifter, as in the other benches

* bias: the converter's 10 uA sink is on from the start; output load
xbias ibias bench_bias
xload out bench_load

* device under test
xdut vin sw pg range ibias out 0 pucsen

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vin) v(out)
* the cascode gate filter of pucsen_bias sits near 100 kHz, so 10 us holds its settling
tran 1n 10u 0 5n
wrdata startup.dat v(vin) v(out)
.endc
.end
