* pucsen_ea: error amplifier loads and gain stage

.subckt pucsen_ea VIN D1 D2 BP Y RANGE RANGEB IBN IBG GND

* Reference diode stack
XMREF IBN_LOW IBN_LOW GND GND sg13_hv_nmos w=16u l=8u ng=8 $ 8 units of 1.25 uA, L 8u for gm/ID near 5 and 128 um2
XMREF_CASCODE IBN IBN IBN_LOW GND sg13_hv_nmos w=16u l=1u ng=8 $ 8 units, sets the cascode gates

* Hold the cascode gate line with 1 pF, because D1 swings across the sink cascode's gate-drain capacitance in every
* large step, and the kick then drains through the 8u-long reference stack over about 50 ns.
XIBN_HOLD IBN GND cap_cmim w=25.5u l=25.5u $ 1 pF, five times the cascode gates on IBN

* Pair loads
XMSINK1 SINK1_LOW IBN_LOW GND GND sg13_hv_nmos w=32u l=8u ng=16 $ 16 units, 20 uA, 256 um2 at gm/ID 5
XMSINK1_CASCODE D1 IBN SINK1_LOW GND sg13_hv_nmos w=32u l=1u ng=16 $ holds XMSINK1 at the diode voltage
XMSINK2 SINK2_LOW IBN_LOW GND GND sg13_hv_nmos w=32u l=8u ng=16 $ matches XMSINK1
XMSINK2_CASCODE D2 IBN SINK2_LOW GND sg13_hv_nmos w=32u l=1u ng=16 $ matches XMSINK1_CASCODE

* Pedestal sink
XMIK IK_LOW IBN_LOW GND GND sg13_hv_nmos w=49.75u l=8u ng=25 $ 25 units trimmed 0.5% narrow, 31.1 uA, centres the pedestal on 0.300 V at tt
XMIK_CASCODE BP IBN IK_LOW GND sg13_hv_nmos w=50u l=1u ng=25 $ 25 units, output resistance for Ik against VIN

* Gain stage
* The stage is referred to VIN, so D1, Y and the Miller capacitors all follow VIN ripple and inject no current into D1.
XMGAIN Y D1 VIN VIN sg13_hv_pmos w=24u l=0.5u ng=8 $ gm/ID 7 at 80 uA; narrow, so D1 sits low enough for 119 mV on XMC1 at ff_hot, x8, full scale, and loads D1 lightly
XMGAIN_LOAD LOAD_LOW IBG_LOW GND GND sg13_hv_nmos w=128u l=4u ng=64 $ 64 units, 80 uA
XMGAIN_LOAD_CASCODE Y IBG LOAD_LOW GND sg13_hv_nmos w=128u l=1u ng=64 $ 64 units, holds XMGAIN_LOAD at the diode voltage

* Gain stage bias line
XMREF_GAIN IBG_LOW IBG_LOW GND GND sg13_hv_nmos w=16u l=4u ng=8 $ 8 units of 1.25 uA, sets the load's 1:8
XMREF_GAIN_CASCODE IBG IBG IBG_LOW GND sg13_hv_nmos w=16u l=1u ng=8 $ 8 units, sets the load cascode gate

* Miller compensation
* Add the second branch in x8, where the loop factor is about three times higher.
* Keep the loop gain above the nulling zeros, about k gm1 Rz, under 0 dB at the highest loop factor. A larger
* resistor lifts that shelf over 0 dB and moves the crossover onto the higher poles (54 degrees at ss_cold, x8).
XRNULL24 Y MILLER24 GND rppd w=1u l=16u b=3 $ 17.5 kohm, bent in four segments
XCMILLER24 MILLER24 D1 cap_cmim w=6.8u l=6.8u $ 70 fF, 28 MHz crossover at ss_hot, x24, 0% with 20 uA in the pair, 63 degrees at ff_cold, x24, full scale with the drawn D1
XRNULL8 Y MILLER8 GND rppd w=1u l=8u b=3 $ 9.3 kohm, 6 kohm with the x24 branch in parallel
XCMILLER8 MILLER8 MILLER_SWITCH cap_cmim w=8.5u l=8.5u $ 110 fF more in x8
XSWMILLER MILLER_SWITCH RANGE D1 VIN sg13_hv_pmos w=8u l=0.5u ng=1 $ 1.2 kohm at tt, small beside the nulling resistor, and little channel charge
* Cancel the switch's gate charge on D1 with a half-size device on RANGEB, because D1 is the high-impedance node.
XSWMILLER_DUMMY D1 RANGEB D1 VIN sg13_hv_pmos w=4u l=0.5u ng=1 $ half of XSWMILLER, shorted
* Hold the switched plate at a copy of D1's level in x24, so closing the switch dumps no charge into D1.
* The hold must not touch D1 itself, because every femtofarad on D1 costs phase margin.
XMILLER_HOLD MILLER_SWITCH RANGEB D1_COPY VIN sg13_hv_pmos w=0.5u l=4u ng=1 $ about 0.3 Mohm, light on Y at the crossover, 40 ns to follow D1
XD1_COPY D1_COPY D1_COPY VIN VIN sg13_hv_pmos w=3u l=0.5u ng=1 $ one eighth of XMGAIN at one eighth of its current, so D1_COPY sits at D1's level
XD1_COPY_SINK D1_COPY_LOW IBG_LOW GND GND sg13_hv_nmos w=16u l=4u ng=8 $ 8 units, 10 uA
XD1_COPY_CASCODE D1_COPY IBG D1_COPY_LOW GND sg13_hv_nmos w=16u l=1u ng=8 $ matches the load cascode

.ends pucsen_ea
