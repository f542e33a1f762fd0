* pucsen_core: pair, pass device and strings

.subckt pucsen_core VIN A BP D1 D2 Y L RANGE RANGEB GND

* Input resistor, VIN side
XRIN1 VIN T1 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm, w 2u for matching
XRIN2 T1 MID GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRIN3 MID B GND rppd w=2u l=2.82u b=0 $ unit 400 ohm

* Input resistor, sense side
XRSENSE1 A T1_SENSE GND rppd w=2u l=2.82u b=0 $ unit 400 ohm, matches XRIN1
XRSENSE2 T1_SENSE MID_SENSE GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRSENSE3 MID_SENSE BP GND rppd w=2u l=2.82u b=0 $ unit 400 ohm

* Tap switches
* Each switch carries only the pair current, so its drop is matched and costs no gain.
* Size the VIN-side switches for their own resistance plus (Ib + Ik) Ron / Ib of the sense path,
* so they drop what the sense path drops and leave no mean offset without a replica on S1.
XSW24 S1 RANGEB T1 VIN sg13_hv_pmos w=47.4u l=0.5u ng=6 $ 125 ohm at tt, the sense copy's 98 ohm plus 51.25 / 20 times the 10.6 ohm sense path
XSW8 S1 RANGE B VIN sg13_hv_pmos w=47.4u l=0.5u ng=6 $ matches XSW24
XSW24_SENSE S2 RANGEB T1_SENSE VIN sg13_hv_pmos w=60u l=0.5u ng=6 $ 98 ohm at tt, 2 mV at 20 uA
XSW8_SENSE S2 RANGE BP VIN sg13_hv_pmos w=60u l=0.5u ng=6 $ matches XSW24_SENSE


* Common-gate pair
* The sense side is the diode, so S1 reaches D1 without inversion and the loop through the inverting gain stage is negative.
XM1 CASCODE_VIN PAIR_GATE S1 VIN sg13_hv_pmos w=40u l=1u ng=4 $ 20 uA for the loop crossover, gm/ID 7.6 at ss_hot; 80 um2 for the 4 mV offset stretch
XM2 CASCODE_SENSE PAIR_GATE S2 VIN sg13_hv_pmos w=40u l=1u ng=4 $ matches XM1

* Pair cascodes
* Both cascode gates sit one resistor drop below the pair gate, so M1 and M2 see the same source-drain voltage and D1 does not set the offset.
XMC1 D1 D2 CASCODE_VIN VIN sg13_hv_pmos w=40u l=0.5u ng=4 $ gm/ID 10 at 20 uA, low Vsg for pair headroom
XMC2 PAIR_GATE D2 CASCODE_SENSE VIN sg13_hv_pmos w=40u l=0.5u ng=4 $ matches XMC1
XRSHIFT PAIR_GATE D2 GND rppd w=1u l=8.9u b=6 $ 18 kohm, 0.36 V at 20 uA, leaves M1 and MC1 at least 108 mV at ff_hot

* Pass device
XMPASS L Y B VIN sg13_hv_pmos w=40u l=0.5u ng=4 $ half the old width takes 65 fF off Y and narrows the loop-factor spread; gm/ID 5 to 9 over 31 to 138 uA

* Load resistor
XRL1 L LOAD1 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm, same geometry as the input units
XRL2 LOAD1 LOAD2 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRL3 LOAD2 LOAD3 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRL4 LOAD3 LOAD4 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRL5 LOAD4 LOAD5 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRL6 LOAD5 LOAD6 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRL7 LOAD6 LOAD7 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRL8 LOAD7 LOAD8 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRL9 LOAD8 LOAD9 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRL10 LOAD9 LOAD10 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRL11 LOAD10 LOAD11 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRL12 LOAD11 LOAD12 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRL13 LOAD12 LOAD13 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRL14 LOAD13 LOAD14 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRL15 LOAD14 LOAD15 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRL16 LOAD15 LOAD16 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRL17 LOAD16 LOAD17 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRL18 LOAD17 LOAD18 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRL19 LOAD18 LOAD19 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRL20 LOAD19 LOAD20 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRL21 LOAD20 LOAD21 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRL22 LOAD21 LOAD22 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRL23 LOAD22 LOAD23 GND rppd w=2u l=2.82u b=0 $ unit 400 ohm
XRL24 LOAD23 GND GND rppd w=2u l=2.82u b=0 $ unit 400 ohm

* Range inverter
XRANGE_P RANGEB RANGE VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1 $ drives five switch gates within a few ns
XRANGE_N RANGEB RANGE GND GND sg13_hv_nmos w=1u l=0.5u ng=1 $ half the PMOS width for a mid-rail trip

.ends pucsen_core
