* pucsen_buffer bench: unity-gain bandwidth
.include ../cells/pucsen_bias.spice
.include fixture.spice

* supply and bias
vsupply vin 0 {vdd}
xbias_sink ibias bench_bias
xbias vin ibias vbp ibn ibg 0 pucsen_bias
vibn ibn 0 1 $ stands in for the error amplifier's sinks
vibg ibg 0 1 $ stands in for the gain stage's load

* buffer under test in unity gain, driven from an ideal source
vinput inp 0 dc 0.3 ac 1
xbuffer vin inp out out vbp 0 pucsen_buffer
xload out bench_load

.control
set num_threads=1

* -3 dB bandwidth at the bottom, middle and top of the output range
set levels = ( 0.3 0.78 1.26 )
set index = 0
foreach level $levels
  let index = $index + 1
  set index = "$&index"
  alter vinput dc=$level
  ac dec 40 100k 2g
  let gain_db = db(v(out))
  meas ac bw when gain_db=-3
  let bw_mhz_$index = bw / 1e6
  print bw_mhz_$index
  set bw_$index = "$&bw"
end
let bw_mhz = min($bw_1, min($bw_2, $bw_3)) / 1e6
print bw_mhz
.endc
.end
