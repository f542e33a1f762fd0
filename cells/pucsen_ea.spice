* pucsen_ea: error amplifier loads and gain stage

.subckt pucsen_ea VIN D1 D2 BP Y RANGE RANGEB IBN IBG GND

* Reference diode stack
XMREF IBN_LOW IBN_LOW GND GND sg13_hv_nmos w=16u l=8u ng=8 $ 8 units of 1.25 uA, L 8u for gm/ID near 5 and 128 um2
XMREF_CASCODE IBN IBN IBN_LOW GND sg13_hv_nmos w=16u l=1u ng=8 $ 8 units, sets the cascode gates

* Hold the cascode gate line with 1 pF, because D1 swings across the sink cascode's gate-drain capacitance in every
* large step, and the kick then drains through the 8u-long reference stack over about 50 ns.
XIBN_HOLD IBN GND cap_cmim w=25.5u l=25.5u $ 1 pF, five times the cascode gates on IBN

* Pair loads
XMSINK1 SINK1_LOW IBN_LOW GND GND sg13_hv_nmos w=16u l=8u ng=8 $ 10 uA, 128 um2 at gm/ID 5, about 0.25 mV of offset
XMSINK1_CASCODE D1 IBN SINK1_LOW GND sg13_hv_nmos w=16u l=1u ng=8 $ holds XMSINK1 at the diode voltage
XMSINK2 SINK2_LOW IBN_LOW GND GND sg13_hv_nmos w=16u l=8u ng=8 $ matches XMSINK1
XMSINK2_CASCODE D2 IBN SINK2_LOW GND sg13_hv_nmos w=16u l=1u ng=8 $ matches XMSINK1_CASCODE

* Pedestal sink
XMIK IK_LOW IBN_LOW GND GND sg13_hv_nmos w=49.75u l=8u ng=25 $ 25 units trimmed 0.5% narrow, 31.1 uA, centres the pedestal on 0.300 V at tt
XMIK_CASCODE BP IBN IK_LOW GND sg13_hv_nmos w=50u l=1u ng=25 $ 25 units, output resistance for Ik against VIN

* Gain stage
* The stage is referred to VIN, so D1, Y and the Miller capacitors all follow VIN ripple and inject no current into D1.
XMGAIN Y D1 VIN VIN sg13_hv_pmos w=48u l=0.5u ng=8 $ gm/ID 8 at 80 uA, short for a small gate load on D1
XMGAIN_LOAD LOAD_LOW IBG_LOW GND GND sg13_hv_nmos w=128u l=4u ng=64 $ 64 units, 80 uA
XMGAIN_LOAD_CASCODE Y IBG LOAD_LOW GND sg13_hv_nmos w=128u l=1u ng=64 $ 64 units, holds XMGAIN_LOAD at the diode voltage

* Gain stage bias line
XMREF_GAIN IBG_LOW IBG_LOW GND GND sg13_hv_nmos w=16u l=4u ng=8 $ 8 units of 1.25 uA, sets the load's 1:8
XMREF_GAIN_CASCODE IBG IBG IBG_LOW GND sg13_hv_nmos w=16u l=1u ng=8 $ 8 units, sets the load cascode gate

* Miller compensation
* Add the second branch in x8, where the loop factor is about three times higher.
* Give each branch its own nulling resistor, because both zeros sit near 80 MHz to cancel the Y pole, which the gain stage's gate load on D1 keeps low.
XRNULL24 Y MILLER24 GND rppd w=1u l=24u b=3 $ 26 kohm; 31 kohm left 48 degrees at ss_cold, x24, full scale, once the extracted gain stage lost its model overlap, and the lower value keeps the Miller branch active past 60 MHz; bent in four segments, 99.8u effective
XCMILLER24 MILLER24 D1 cap_cmim w=7.25u l=7.25u $ 80 fF, 60 degrees at the highest x24 loop factor at ss_cold
XRNULL8 Y MILLER8 GND rppd w=1u l=16.55u b=3 $ 18 kohm, same zero as the x24 branch; bent in four segments, 70u effective
XCMILLER8 MILLER8 MILLER_SWITCH cap_cmim w=8.5u l=8.5u $ 110 fF more in x8
XSWMILLER MILLER_SWITCH RANGE D1 VIN sg13_hv_pmos w=8u l=0.5u ng=1 $ 1.2 kohm at tt, small beside the nulling resistor, and little channel charge
* Cancel the switch's gate charge on D1 with a half-size device on RANGEB, because D1 is the high-impedance node.
XSWMILLER_DUMMY D1 RANGEB D1 VIN sg13_hv_pmos w=4u l=0.5u ng=1 $ half of XSWMILLER, shorted
* Hold the switched plate at a copy of D1's level in x24, so closing the switch dumps no charge into D1.
* The hold must not touch D1 itself, because every femtofarad on D1 costs phase margin.
XMILLER_HOLD MILLER_SWITCH RANGEB D1_COPY VIN sg13_hv_pmos w=0.5u l=4u ng=1 $ about 0.3 Mohm, light on Y at the crossover, 40 ns to follow D1
XD1_COPY D1_COPY D1_COPY VIN VIN sg13_hv_pmos w=6u l=0.5u ng=1 $ one eighth of XMGAIN at one eighth of its current, so D1_COPY sits at D1's level
XD1_COPY_SINK D1_COPY_LOW IBG_LOW GND GND sg13_hv_nmos w=16u l=4u ng=8 $ 8 units, 10 uA
XD1_COPY_CASCODE D1_COPY IBG D1_COPY_LOW GND sg13_hv_nmos w=16u l=1u ng=8 $ matches the load cascode

.ends pucsen_ea
