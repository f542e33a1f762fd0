* pucsen_buffer: output buffer

.subckt pucsen_buffer VIN INP FEEDBACK OUT VBP GND

* tail source
XTAIL tail VBP VIN VIN sg13_hv_pmos w=16u l=1u ng=4 $ four times the W/L of the 12u/3u VBP diode, slew into the Miller capacitor; with the shorter length tail and load draw 177 uA at tt, not 150

* input pair
* Tie the pair's well to its sources. With the well at VIN, ripple at 2 MHz reaches OUT
* at only -48 dB through the 9.6 kohm load node, against -85 dB here.
XINPUT first INP tail tail sg13_hv_pmos w=40u l=1u ng=4 $ gm/ID 12, 20 uA, 40 um2, higher Vsg for 100 mV of headroom at 0.27 V
XFEEDBACK diode FEEDBACK tail tail sg13_hv_pmos w=40u l=1u ng=4 $ matched to XINPUT

* mirror load
XDIODE diode diode GND GND sg13_hv_nmos w=40u l=1.5u ng=4 $ gm/ID 12, 20 uA, 60 um2 for offset, low Vgs for pair headroom at 0.25 V
XMIRROR first diode GND GND sg13_hv_nmos w=40u l=1.5u ng=4 $ matched to XDIODE

* output stage
* Size the driver for the mirror's Vgs, not its current density, because the lengths
* differ. Node first then sits within 50 mV of the diode at every corner.
XDRIVER OUT first GND GND sg13_hv_nmos w=120u l=0.5u ng=12 $ gm/ID 16, 110 uA, short L for a small gate load on node first
XLOAD OUT VBP VIN VIN sg13_hv_pmos w=44u l=1u ng=11 $ eleven times the W/L of the VBP diode, sets gm of the driver

* miller compensation
XNULL first miller GND rppd w=1u l=8u b=0 $ 2.1 kohm, zero in the left half plane near the second pole, for 60 degrees with the smaller Miller capacitor
* Keep the bottom plate on OUT, where its parasitic adds to the load.
XCOMP miller OUT cap_cmim w=20u l=20u $ 0.61 pF, 62 degrees at ff_hot with the 40u/1u pair, chain bandwidth near 17 MHz at ss_hot

.ends pucsen_buffer
