* pucsen model fit, output buffer alone
.include header.spice
.include params.spice
.include cells.spice
.include top.spice
.include fixture.spice

.param input_level = 0.6

* supply and bias
vsupply supply 0 {vdd}
xvin supply vin bench_vin
xbias ibias bench_bias
xbias_block vin ibias vbp ibn ibg 0 pucsen_bias

* buffer in unity gain, driven as from the load node, loaded as in pucsen
vinput input 0 dc {input_level} ac 1
xbuffer vin input out out vbp 0 pucsen_buffer
xwire_out out 0 cparasitic c=15f
xwire_vbp vbp vin cparasitic c=20f
xload out bench_load

.control
set num_threads=1

foreach level 0 10 50 70 90
  let input = 0.3 + $level / 100 * 0.96
  alterparam input_level = $&input
  reset
  ac dec 40 100k 2g
  wrdata buffer_{$level}.dat v(input) v(out)
end
.endc
.end
