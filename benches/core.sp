* pucsen_core bench: V-to-I loop gain
.include ../cells/pucsen_ea.spice
.include ../cells/pucsen_bias.spice
.include fixture.spice

.param full_scale = {0.96 / nominal_gain}
.param range_level = {nominal_gain > 16 ? vdd : 0}

* supply and sense input
* Drive A from an ideal source below VIN, because the sense block is not part of this bench.
vsupply vin 0 {vdd} $ ideal rail, the core alone is judged
vsense vin a 0 $ swept from 0 to 90% of full scale

* range pin and bias
vrange range 0 {range_level} $ low for x8, VIN for x24
xbias_sink ibias bench_bias

* core under test, closed through the schematic error amplifier
xcore vin a bp d1 d2 y l range rangeb 0 pucsen_core
xea vin d1 d2 bp y range rangeb ibn ibg 0 pucsen_ea
xbias vin ibias vbp ibn ibg 0 pucsen_bias
xbuffer_input vin l vin vin sg13_hv_pmos w=20u l=1u ng=1 $ buffer input pair gate
vscale scale 0 {full_scale} $ carries full scale into the control block
rscale scale 0 1meg $ keeps the scale node from floating

.control
set num_threads=1

* sweep the sense voltage from 0 to 90% of full scale in tenths
op
let full = v(scale)
let step = full / 10
let top = 0.9 * full
set full = "$&full"
set step = "$&step"
set top = "$&top"
dc vsense 0 $top $step

* two-point fit through 10% and 90% of full scale
let points = length(v(l))
if points < 10
  echo "core: the sweep stopped early"
  quit 1
end
let slope = (v(l)[9] - v(l)[1]) / (0.8 * $full)
let gain = 0.96 / $full
let gain_error_pct = 100 * (slope / gain - 1)
let out_zero_v = v(l)[0]
let out_high_v = v(l)[9]
print gain_error_pct
print out_zero_v
print out_high_v
.endc
.end
