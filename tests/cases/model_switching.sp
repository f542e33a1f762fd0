* pucsen model through 20 us of switching
.include card.spice
.include case.spice

* 2 ns PG edges at 2 MHz: SW 60 to 100 mV under VIN with the switch on, -0.4 V with it off
vvin vin 0 {vdd}
vpg pg 0 pulse({vdd} 0 100n 2n 2n 200n 500n)
vramp ramp 0 pulse(0.06 0.1 100n 200n 1n 1n 500n)
vswitch switch 0 pulse(-0.4 {vdd} 100n 2n 2n 200n 500n)
bsw sw 0 v = min(v(switch), {vdd} - v(ramp))
vrange range 0 {range_level}
ibias ibias 0 10u
cload out 0 1p
n1 vin sw pg range ibias out 0 pucsen_model

.control
set num_threads=1
pre_osdi pucsen.osdi
* Save every vector, because save does not take the model's internal node n1#a by name.
save all
tran 1n 20u
wrdata switching.dat v(out) v(vin) v(sw) v(pg) v(n1#a)
.endc
.end
