* pucsen_ea: error amplifier loads and gain stage

.subckt pucsen_ea VIN D1 D2 BP Y RANGE RANGEB VBP IBN GND

* Reference diode stack
XMREF IBN_LOW IBN_LOW GND GND sg13_hv_nmos w=16u l=4u ng=8 $ 8 units of 1.25 uA, gm/ID 7.6 for mirror matching
XMREF_CASCODE IBN IBN IBN_LOW GND sg13_hv_nmos w=16u l=1u ng=8 $ 8 units, sets the cascode gates

* Pair loads
* Leave the D1 sink without a cascode, because D1 sits only one gain-stage Vgs above ground.
* D1 sits about 85 mV below the reference diode, which costs about 0.3 mV of input offset.
XMSINK1 D1 IBN_LOW GND GND sg13_hv_nmos w=16u l=4u ng=8 $ 10 uA, 64 um2 for offset
XMSINK2 SINK2_LOW IBN_LOW GND GND sg13_hv_nmos w=16u l=4u ng=8 $ matches XMSINK1
XMSINK2_CASCODE D2 IBN SINK2_LOW GND sg13_hv_nmos w=16u l=1u ng=8 $ holds XMSINK2 at the diode voltage

* Pedestal sink
XMIK IK_LOW IBN_LOW GND GND sg13_hv_nmos w=50u l=4u ng=25 $ 25 units, 31.25 uA
XMIK_CASCODE BP IBN IK_LOW GND sg13_hv_nmos w=50u l=1u ng=25 $ 25 units, output resistance for Ik against VIN

* Gain stage
XMGAIN Y D1 GND GND sg13_hv_nmos w=24u l=0.5u ng=4 $ gm/ID 14 at 40 uA, short for the Y pole
XMGAIN_LOAD Y VBP VIN VIN sg13_hv_pmos w=16u l=1u ng=4 $ 4 VBP units, 40 uA

* Miller compensation
* Add the second branch in x8, where the loop factor is about three times higher.
* Give each branch its own nulling resistor, because the x24 zero sits well above 1/gm to cancel the gate pole and the same resistor would leave a flat loop gain with the larger x8 capacitor.
XRNULL24 Y MILLER24 GND rppd w=1u l=70u b=0 $ 18 kohm, zero near 190 MHz against the Y pole
XCMILLER24 MILLER24 D1 cap_cmim w=5.7u l=5.7u $ 50 fF for 40 MHz at the lowest x24 loop factor
XRNULL8 Y MILLER8 GND rppd w=1u l=35u b=0 $ 9 kohm, same zero with the x8 capacitors in parallel
XCMILLER8 MILLER8 MILLER_SWITCH cap_cmim w=8.5u l=8.5u $ 110 fF more in x8
* MILLER_SWITCH floats in x24 and is held only by the switch junctions, so expect a short step on D1 when the range changes.
XSWMILLER MILLER_SWITCH RANGEB D1 GND sg13_hv_nmos w=8u l=0.5u ng=2 $ 500 ohm at ss_hot, small beside the nulling resistor

* Wire loads
XC_D1 D1 GND cparasitic c=5f
XC_D2 D2 GND cparasitic c=5f
XC_BP BP GND cparasitic c=5f
XC_Y Y GND cparasitic c=8f
XC_IBN IBN GND cparasitic c=5f
XC_IBN_LOW IBN_LOW GND cparasitic c=8f
XC_SINK2_LOW SINK2_LOW GND cparasitic c=2f
XC_IK_LOW IK_LOW GND cparasitic c=3f
XC_VBP VBP GND cparasitic c=5f
XC_MILLER24 MILLER24 GND cparasitic c=3f
XC_MILLER8 MILLER8 GND cparasitic c=3f
XC_MILLER_SWITCH MILLER_SWITCH GND cparasitic c=3f
XC_RANGE RANGE GND cparasitic c=2f
XC_RANGEB RANGEB GND cparasitic c=3f

.ends pucsen_ea
