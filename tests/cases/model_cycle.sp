* pucsen model card in a switching cycle
.include ../../model/cards/pucsen_tt.spice

* ideal pins: the switch node is 60 mV below VIN while PG is low, 0.5 V below ground while PG is high
vvin vin 0 3.3
vpg pg 0 pulse(3.3 0 100n 2n 2n 200n 500n)
bsw sw 0 v = {3.3 - 0.06 * (3.3 - v(pg)) / 3.3 - 3.8 * v(pg) / 3.3}
vrange range 0 0
ibias ibias 0 10u
cload out 0 1p
n1 vin sw pg range ibias out 0 pucsen_model

.control
set num_threads=1
pre_osdi pucsen.osdi
tran 0.2n 1.6u
wrdata cycle.dat v(out) v(pg)
.endc
.end
