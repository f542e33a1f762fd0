* pucsen_buffer block bench

.param vdd=3.3
.param step_small=0.01
.temp 27
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/pucsen_buffer.spice
.options method=gear reltol=1e-4

* supply and bias
VVIN vin 0 {vdd} ac 0
ISINK vbp 0 10u
XBIAS vbp vbp vin vin sg13_hv_pmos w=4u l=1u ng=1

* load node source
VSRC src 0 dc 0.8 ac 1 pwl(0 0.8 100n 0.8 102n {0.8+step_small} 300n {0.8+step_small} 302n 0.3 400n 0.3 402n 1.26 500n 1.26 502n 0.3 600n 0.3)
RSRC src inp 9.6k

* device under test
VSUPPLY vin vin_cell 0
X1 vin_cell inp out out vbp 0 pucsen_buffer

* output load
XCL out 0 cap_cmim w=25.82u l=25.82u
XNEXT 0 out 0 0 sg13_hv_nmos w=10u l=1u

.control
set num_threads=1

* check offset and range
foreach level 0.25 0.8 1.35
  alter VSRC dc=$level
  op
  let offset_mv = (v(out) - v(inp))*1000
  print v(inp) offset_mv
end
alter VSRC dc=0.8

* measure bandwidth
ac dec 40 100k 1G
let gain_db = db(v(out)/v(inp))
meas ac bw_mhz when gain_db=-3
let bw_mhz = bw_mhz/1e6
print bw_mhz

* measure supply rejection
alter VSRC acmag=0
alter VVIN acmag=1
ac dec 40 100k 10M
let ripple_db = db(v(out))
meas ac psrr_db find ripple_db at=2e6
alter VVIN acmag=0
alter VSRC acmag=1

* measure settling
tran 0.1n 600n
let ivin = i(VSUPPLY)
meas tran ivin_ua avg ivin from=50n to=100n
let ivin_ua = ivin_ua*1e6
meas tran base_small find v(out) at=99n
meas tran final_small find v(out) at=299n
let error_small = abs(v(out) - final_small)/(final_small - base_small)
meas tran end_small when error_small=0.01 cross=last from=100n to=300n
let settle_small_ns = (end_small - 100n)*1e9
meas tran base_rise find v(out) at=399n
meas tran final_rise find v(out) at=499n
let error_rise = abs(v(out) - final_rise)/(final_rise - base_rise)
meas tran end_rise when error_rise=0.01 cross=last from=400n to=500n
let settle_rise_ns = (end_rise - 400n)*1e9
meas tran final_fall find v(out) at=599n
let error_fall = abs(v(out) - final_fall)/(final_rise - final_fall)
meas tran end_fall when error_fall=0.01 cross=last from=500n to=600n
let settle_fall_ns = (end_fall - 500n)*1e9
meas tran time_rise trig v(out) val=0.492 rise=1 td=400n targ v(out) val=1.068 rise=1 td=400n
meas tran time_fall trig v(out) val=1.068 fall=1 td=500n targ v(out) val=0.492 fall=1 td=500n
let slew_rise_vus = 0.576/time_rise/1e6
let slew_fall_vus = 0.576/time_fall/1e6
print ivin_ua settle_small_ns settle_rise_ns settle_fall_ns slew_rise_vus slew_fall_vus
.endc

.end
