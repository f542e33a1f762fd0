* pucsen_bias bench: IBN and IBG from the bench sink
.include fixture.spice

* supply and bias pin
vsupply vin 0 {vdd} $ ideal rail, the block alone is judged
xbias_sink ibias bench_bias

* block under test
xbias vin ibias vbp ibn ibg 0 pucsen_bias

* IBN load: copy of the error amplifier's cascoded reference diode
vibn ibn ibn_diode 0 $ meter
xibn_reference ibn_low ibn_low 0 0 sg13_hv_nmos w=16u l=8u ng=8 $ copy of XMREF
xibn_cascode ibn_diode ibn_diode ibn_low 0 sg13_hv_nmos w=16u l=1u ng=8 $ copy of XMREF_CASCODE

* IBG load: copy of the gain line's cascoded reference diode
vibg ibg ibg_diode 0 $ meter
xibg_reference ibg_low ibg_low 0 0 sg13_hv_nmos w=16u l=4u ng=8 $ copy of XMREF_GAIN
xibg_cascode ibg_diode ibg_diode ibg_low 0 sg13_hv_nmos w=16u l=1u ng=8 $ copy of XMREF_GAIN_CASCODE

.control
set num_threads=1

* operating point
op
let ibn_ua = i(vibn) * 1e6
let ibg_ua = i(vibg) * 1e6
let ibias_pin_v = v(ibias)
print ibn_ua ibg_ua ibias_pin_v

* larger deviation of the two lines from 10 uA, with its sign
let ibn_error = 10 * (ibn_ua - 10)
let ibg_error = 10 * (ibg_ua - 10)
if abs(ibn_error) > abs(ibg_error)
  let current_error_pct = ibn_error
else
  let current_error_pct = ibg_error
end
print current_error_pct
.endc
.end
