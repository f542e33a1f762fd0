* vi_loop: V-to-I loop gain and bandwidth

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/pucsen_core.spice
.include ../../cells/pucsen_ea.spice
.temp 27
.param vdd=3.3

* Supply and sense input
* Drive A from an ideal source below VIN, because the sense switch is not part of this block bench.
VVIN VIN 0 {vdd}
VRANGE RANGE 0 0
VSENSE VIN A DC 0.12

* Loop under test
* Break the loop at the pass gate, with the gain stage on Y and the pass device on Y_CORE.
XCORE VIN A BP D1 D2 Y_CORE L RANGE RANGEB 0 pucsen_core
XEA VIN D1 D2 BP Y RANGE RANGEB IBN IBG 0 pucsen_ea
VINJECT Y_CORE Y DC 0 AC 1
IINJECT 0 Y_CORE DC 0 AC 0

* Bias lines
IIBN VIN IBN 10u
IIBG VIN IBG 10u

* Buffer input load
XBUFFER_INPUT VIN L VIN VIN sg13_hv_pmos w=20u l=1u ng=1 $ buffer input pair gate
CLOAD L 0 20f

.options method=gear reltol=1e-4

.control
set num_threads=1

* Inject voltage, then current, at x8 full scale
ac dec 40 1k 10g
alter VINJECT acmag = 0
alter IINJECT acmag = 1
ac dec 40 1k 10g

* Repeat at x24 and 10% of full scale
alter VRANGE dc = 3.3
alter VSENSE dc = 0.004
alter VINJECT acmag = 1
alter IINJECT acmag = 0
ac dec 40 1k 10g
alter VINJECT acmag = 0
alter IINJECT acmag = 1
ac dec 40 1k 10g

* Combine each pair of runs into the loop gain
let loop8 = -1/(1-1/(2*(ac1.i(vinject)*ac2.v(y_core)-ac1.v(y_core)*ac2.i(vinject))+ac1.v(y_core)+ac2.i(vinject)))
let loop24 = -1/(1-1/(2*(ac3.i(vinject)*ac4.v(y_core)-ac3.v(y_core)*ac4.i(vinject))+ac3.v(y_core)+ac4.i(vinject)))
let loop8_db = db(loop8)
let loop8_deg = 180/pi*cph(loop8)
let loop24_db = db(loop24)
let loop24_deg = 180/pi*cph(loop24)

* Find unity gain and phase margin
meas ac fu8_hz when loop8_db=0
meas ac phase8_deg find loop8_deg at=fu8_hz
meas ac fu24_hz when loop24_db=0
meas ac phase24_deg find loop24_deg at=fu24_hz
let pm8_deg = 180+phase8_deg
let pm24_deg = 180+phase24_deg
echo x8 full scale unity-gain $&fu8_hz Hz phase margin $&pm8_deg deg
echo x24 tenth scale unity-gain $&fu24_hz Hz phase margin $&pm24_deg deg

* Measure the closed-loop bandwidth from the sense voltage to L
alter VINJECT acmag = 0
alter IINJECT acmag = 0
alter VSENSE acmag = 1
ac dec 40 1k 2g
let gain_db = db(v(l))
let corner_db = gain_db[0]-3
meas ac bw24_hz when gain_db=corner_db fall=1
echo x24 tenth scale bandwidth $&bw24_hz Hz
.endc

.end
