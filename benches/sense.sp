* pucsen_sense bench: on-resistance of the sense and clamp paths

* supply with board impedance
vsupply supply 0 {vdd}
rsupply supply vin 20m
cdecouple vin 0 10n

* power switch with 2 ns gate edges
vgate gate_source 0 pulse({vdd} 0 200n 2n 2n 150n 1u)
rgate gate_source pg 3
xpower sw pg vin vin sg13_hv_pmos w=20000u l=0.45u ng=2000

* inductor current and low-side diode
ilow sw 0 0.44
dlow 0 sw low_diode
.model low_diode d(is=1e-12 n=1 rs=0.05)

* Rin' string, carrying Ib + Ik out of A
rstring a bottom 1.2k
istring bottom 0 41.25u

xdut vin sw pg a 0 pucsen_sense

.control
set num_threads=1
save v(vin) v(sw) v(a)
tran 20p 400n

* clamp on before the falling edge, sense path on late in the on-time
let sense_drop_wave = v(sw) - v(a)
let clamp_drop_wave = v(vin) - v(a)
meas tran sense_drop find sense_drop_wave at=345n
meas tran clamp_drop find clamp_drop_wave at=195n
let sense_ron_ohm = sense_drop / 41.25u
let clamp_ron_ohm = clamp_drop / 41.25u
let ron_mismatch_pct = 100 * (sense_ron_ohm - clamp_ron_ohm) / clamp_ron_ohm
print sense_ron_ohm clamp_ron_ohm ron_mismatch_pct
.endc
.end
