* pucsen_buffer: output buffer

.subckt pucsen_buffer VIN INP FEEDBACK OUT VBP GND

* tail source
XTAIL tail VBP VIN VIN sg13_hv_pmos w=24u l=1u ng=4 $ six times the W/L of the 12u/3u VBP diode, 70 uA at tt with the shorter length, 150 V/us into the Miller capacitor

* input pair
* Tie the pair's well to its sources. With the well at VIN, ripple at 2 MHz reaches OUT
* at only -48 dB through the 9.6 kohm load node, against -85 dB here.
* Keep the pair's gate area small, because its gate load on the 9.6 kohm load node costs margin,
* and let the mirror carry the area for offset.
XINPUT first INP tail tail sg13_hv_pmos w=48u l=0.67u ng=8 $ gm/ID 10, 35 uA, 32 um2, 110 mV of headroom at 0.25 V (ss_hot)
XFEEDBACK diode FEEDBACK tail tail sg13_hv_pmos w=48u l=0.67u ng=8 $ matched to XINPUT

* mirror load
XDIODE diode diode GND GND sg13_hv_nmos w=72u l=1.3u ng=8 $ gm/ID 14, 35 uA, 94 um2, so that pair and mirror give no more offset than the 40u/1u pair and 40u/1.5u mirror did (1.9 mV, one sigma), low Vgs for pair headroom at 0.25 V
XMIRROR first diode GND GND sg13_hv_nmos w=72u l=1.3u ng=8 $ matched to XDIODE

* output stage
* Size the driver for the mirror's Vgs, not its current density, because the lengths
* differ. Node first then sits 80 mV below to 25 mV above the diode over the corners and
* the output range, and highest at ss_hot, where XINPUT keeps 110 mV of headroom.
XDRIVER OUT first GND GND sg13_hv_nmos w=170u l=0.45u ng=34 $ gm/ID 17, 163 uA, shortest L and 5u fingers for the most gm against the gate load on node first
XLOAD OUT VBP VIN VIN sg13_hv_pmos w=56u l=1u ng=8 $ fourteen times the W/L of the VBP diode, sets gm of the driver

* miller compensation
XNULL first miller GND rppd w=1u l=14.5u b=0 $ 3.7 kohm, zero in the left half plane below the crossover, for 60 degrees at ff_hot without losing them at ss_cold
* Keep the bottom plate on OUT, where its parasitic adds to the load.
XCOMP miller OUT cap_cmim w=17.75u l=17.75u $ 0.48 pF, sets the buffer's lag: 2.3 ns at ss_hot with the 48u/0.67u pair

.ends pucsen_buffer
