* pucsen_sense block bench

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/pucsen_sense.spice
.param vdd=3.3
.temp 27
.options method=gear reltol=1e-4

* Supply with board impedance
VSUPPLY supply 0 {vdd}
RSUPPLY supply vin 20m
CDECOUPLE vin 0 10n

* Power switch and gate drive
VGATE gate_source 0 PULSE({vdd} 0 200n 2n 2n 150n 1u)
RGATE gate_source pg 3
XPOWER sw pg vin vin sg13_hv_pmos w=20000u l=0.45u ng=2000

* Inductor current and low-side diode
* Hold the inductor current constant, so SW falls onto the diode at -0.7 V as soon as the switch opens.
ILOAD sw 0 0.44
DLOW 0 sw low_diode
.model low_diode D(is=1e-12 n=1 rs=0.05)

* Rin' string equivalent
RSTRING a bottom 1.2k
ISTRING bottom 0 41.25u

XDUT vin sw pg a 0 pucsen_sense

.control
set num_threads=1
save v(vin) v(sw) v(pg) v(a) v(xdut.series_gate) v(xdut.sense_mid) v(xdut.clamp_mid) v(xdut.sense_gate) v(xdut.clamp_gate) v(xdut.sense_drive)
tran 20p 700n
let supply_max = vecmax(v(vin))

* Measure on-resistance of each path
let sense_drop_wave = v(sw)-v(a)
let clamp_drop_wave = v(vin)-v(a)
let vsense_wave = v(vin)-v(sw)
meas tran sense_drop find sense_drop_wave at=345n
meas tran clamp_drop find clamp_drop_wave at=195n
meas tran vsense find vsense_wave at=345n
let sense_ron_ohm = sense_drop/41.25u
let clamp_ron_ohm = clamp_drop/41.25u
let sense_offset_mv = sense_drop*1e3
let vsense_mv = vsense*1e3
print sense_ron_ohm clamp_ron_ohm sense_offset_mv vsense_mv

* Break-before-make gaps
* Count a switch as conducting once its gate sits 0.5 V below VIN.
let sense_vsg = v(vin)-v(xdut.sense_gate)
let clamp_vsg = v(vin)-v(xdut.clamp_gate)
meas tran clamp_off when clamp_vsg=0.5 fall=1
meas tran sense_on when sense_vsg=0.5 rise=1
meas tran sense_off when sense_vsg=0.5 fall=1
meas tran clamp_on when clamp_vsg=0.5 rise=1
let gap_on_ns = (sense_on - clamp_off)*1e9
let gap_off_ns = (clamp_on - sense_off)*1e9
print gap_on_ns gap_off_ns

* Measure edge delays from PG at half supply
let half = supply_max/2
meas tran pg_fall when v(pg)=half fall=1
meas tran pg_rise when v(pg)=half rise=1
meas tran sense_gate_fall when v(xdut.sense_gate)=half fall=1
meas tran sense_gate_rise when v(xdut.sense_gate)=half rise=1
meas tran clamp_gate_rise when v(xdut.clamp_gate)=half rise=1
meas tran clamp_gate_fall when v(xdut.clamp_gate)=half fall=1
let delay_clamp_open_ns = (clamp_gate_rise - pg_fall)*1e9
let delay_sense_close_ns = (sense_gate_fall - pg_fall)*1e9
let delay_sense_open_ns = (sense_gate_rise - pg_rise)*1e9
let delay_clamp_close_ns = (clamp_gate_fall - pg_rise)*1e9
print delay_clamp_open_ns delay_sense_close_ns delay_sense_open_ns delay_clamp_close_ns

* Node A at the edges
meas tran a_min_on min v(a) from=195n to=260n
meas tran a_min_off min v(a) from=345n to=420n
meas tran sw_on find v(sw) at=345n
let a_over_vin_wave = v(a)-v(vin)
meas tran a_over_vin max a_over_vin_wave
meas tran sw_min min v(sw)
meas tran mid_off_min min v(xdut.sense_mid) from=360n to=700n

* Largest voltage across any two terminals
let gnd = 0*v(vin)
let sw = v(sw)
let mid = v(xdut.sense_mid)
let series_gate = v(xdut.series_gate)
let cmid = v(xdut.clamp_mid)
let sg = v(xdut.sense_gate)
let cg = v(xdut.clamp_gate)
let sd = v(xdut.sense_drive)
let vn = v(vin)
let na = v(a)
let pgv = v(pg)
let series_ds = vecmax(abs(sw-mid))
let series_gs = vecmax(abs(mid-series_gate))
let series_gd = vecmax(abs(sw-series_gate))
let switch_dg = vecmax(abs(na-sg))
let switch_sg = vecmax(abs(mid-sg))
let switch_ds = vecmax(abs(na-mid))
let switch_bs = vecmax(abs(vn-mid))
let switch_bg = vecmax(abs(vn-sg))
let switch_bd = vecmax(abs(vn-na))
let clamp_series_ds = vecmax(abs(vn-cmid))
let clamp_series_gs = vecmax(abs(cmid-gnd))
let clamp_dg = vecmax(abs(na-cg))
let clamp_sg = vecmax(abs(cmid-cg))
let clamp_ds = vecmax(abs(na-cmid))
let clamp_bg = vecmax(abs(vn-cg))
let drive_gate = vecmax(abs(vn-pgv))
let drive_gate_gnd = vecmax(abs(pgv-gnd))
let drive_sense = vecmax(abs(vn-sd))
let drive_sense_gnd = vecmax(abs(sd-gnd))
let drive_out_gnd = vecmax(abs(sg-gnd))
let drive_clamp_gnd = vecmax(abs(cg-gnd))
compose stress values $&series_ds $&series_gs $&series_gd $&switch_dg $&switch_sg $&switch_ds $&switch_bs $&switch_bg $&switch_bd $&clamp_series_ds $&clamp_series_gs $&clamp_dg $&clamp_sg $&clamp_ds $&clamp_bg $&drive_gate $&drive_gate_gnd $&drive_sense $&drive_sense_gnd $&drive_out_gnd $&drive_clamp_gnd
let device_max_v = vecmax(stress)
let device_over_vin_mv = (device_max_v - supply_max)*1e3
print series_ds series_gs switch_ds clamp_series_gs clamp_sg
print device_max_v supply_max device_over_vin_mv
.endc
.end
