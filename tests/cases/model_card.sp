* pucsen model card check
.include ../../model/cards/pucsen_tt.spice

* ideal pins: VIN, the sense voltage, switch on, RANGE, 10 uA bias and 1 pF
vvin vin 0 3.3
vsense vin sw dc {sense} ac 1
vpg pg 0 0
vrange range 0 {range_level}
ibias ibias 0 10u
cload out 0 1p
n1 vin sw pg range ibias out 0 pucsen_model

.param sense = 0
.param range_level = 0

.control
set num_threads=1
pre_osdi pucsen.osdi
dc vsense 0 0.12 0.012
wrdata transfer_8.dat v(out)
alterparam range_level = 3.3
reset
dc vsense 0 0.04 0.004
wrdata transfer_24.dat v(out)
alterparam sense = 0.06
alterparam range_level = 0
reset
op
ac dec 40 100k 1g
wrdata ac_8.dat v(out)

* between the fitted levels: 30% and 70% of full scale
foreach level 30 70
  let volts = $level / 100 * 0.12
  alterparam sense = $&volts
  reset
  op
  ac dec 40 100k 1g
  wrdata ac_8_{$level}.dat v(out)
end
.endc
.end
