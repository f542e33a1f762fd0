* pucsen_bias block bench

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/pucsen_bias.spice
.param vdd=3.3
.temp 27
.options method=gear reltol=1e-4

* Supply with ripple input and start-up ramp
VSUPPLY vin 0 DC {vdd} AC 1 PWL(0 0 1u 0 6u {vdd})

* Bench bias source
ISINK ibias 0 10u
RSINK ibias 0 10meg
CSINK ibias 0 1p

* Error amplifier reference stack
VIBN ibn ibn_diode 0
XEA_REF ibn_low ibn_low 0 0 sg13_hv_nmos w=16u l=8u ng=8 $ copy of the error amplifier's reference diode
XEA_REF_CASCODE ibn_diode ibn_diode ibn_low 0 sg13_hv_nmos w=16u l=1u ng=8 $ copy of its cascode diode

* Gain stage line load
XEA_GAIN_REF ibg_low ibg_low 0 0 sg13_hv_nmos w=16u l=4u ng=8 $ copy of the gain line's reference diode
XEA_GAIN_REF_CASCODE ibg ibg ibg_low 0 sg13_hv_nmos w=16u l=1u ng=8 $ copy of its cascode diode

* VBP probe unit
VPROBE probe_drain 0 0
XPROBE probe_drain vbp vin vin sg13_hv_pmos w=4u l=1u ng=1

XDUT vin ibias vbp ibn ibg 0 pucsen_bias

.control
set num_threads=1

* Operating point
op
let vsg_vbp = v(vin)-v(vbp)
let ibn_ua = i(VIBN)*1e6
let probe_ua = i(VPROBE)*1e6
let supply_ua = -i(VSUPPLY)*1e6
let bias_ua = supply_ua - probe_ua
let pin_v = v(ibias)
let gate_v = v(xdut.cascode_gate)
let cascode_drain_v = v(vbp)
let cascode_vds = cascode_drain_v - pin_v
let ibn_v = v(ibn)
print vsg_vbp ibn_ua probe_ua bias_ua pin_v gate_v cascode_drain_v cascode_vds ibn_v
let vnom = v(vin)
set nominal = $&vnom
set ibn_nominal = $&ibn_ua

* Sensitivity to VIN at DC
dc VSUPPLY 2.9 3.7 0.05
let dpin = deriv(v(ibias))
let dibn = deriv(i(VIBN))*1e9
meas dc pin_dc_sens find dpin at=$nominal
meas dc ibn_dc_sens_na find dibn at=$nominal

* Sensitivity to VIN at 2 MHz
ac dec 10 1k 100meg
let pin_mag = abs(v(ibias))
let ibn_mag_na = abs(i(VIBN))*1e9
let vsg_mag = abs(v(vin)-v(vbp))
meas ac pin_2meg find pin_mag at=2meg
meas ac ibn_2meg_na find ibn_mag_na at=2meg
meas ac vsg_2meg find vsg_mag at=2meg
let pin_2meg_db = 20*log10(pin_2meg)
let ibn_2meg_pct = ibn_2meg_na/$ibn_nominal/10
print pin_2meg_db ibn_2meg_pct

* Start-up from VIN = 0 V
tran 10n 30u
meas tran ibn_final find i(VIBN) at=29u
let ibn_99 = 0.99*ibn_final
meas tran ibn_start when i(VIBN)=ibn_99 rise=1
meas tran vin_at_start find v(vin) when i(VIBN)=ibn_99 rise=1
meas tran pin_final find v(ibias) at=29u
let pin_99 = 0.99*pin_final
meas tran pin_settle when v(ibias)=pin_99 rise=1
let ibn_start_us = ibn_start*1e6
let pin_settle_us = pin_settle*1e6
let ibn_final_ua = ibn_final*1e6
print ibn_start_us pin_settle_us ibn_final_ua
.endc
.end
