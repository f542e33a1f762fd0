* pucsen_bias: bias mirror and pin cascode

.subckt pucsen_bias VIN IBIAS VBP IBN IBG GND

* Cascode gate divider
* Filter the gate near 100 kHz, so the pin stays still against VIN ripple at 2 MHz.
XDIVIDER_TOP VIN cascode_gate GND rhigh w=0.5u l=50u b=10 $ 11 segments of 50u rhigh, 1.65 Mohm, keeps the divider under 1 uA
XDIVIDER_BOTTOM cascode_gate GND GND rhigh w=0.5u l=50u b=11 $ 12 segments, ratio 12/23 puts the gate near 1.57 V at 3.0 V and the pin above 0.6 V
XFILTER cascode_gate GND cap_cmim w=36u l=36u $ 1.9 pF against the 0.86 Mohm divider source

* Pin cascode
* Hold IBIAS one Vgs below the filtered gate, so the pin capacitance carries no VIN ripple.
XPIN_CASCODE VBP cascode_gate IBIAS GND sg13_hv_nmos w=20u l=1u ng=2 $ gm/ID 15, 10 uA, L 1u

* Reference diode
XMIRROR_DIODE VBP VBP VIN VIN sg13_hv_pmos w=12u l=3u ng=2 $ 36 um2, so the IBN copy adds under 0.15 mV of offset

* VBP hold
* Tie VBP to VIN with a real capacitor, because its wire and junction loads to ground let the package ringing at a load step
* through to IBN, and the long reference stack then recovers over about 50 ns.
* Route VBP over a VIN shield (the mirror's well), so most of its wire load returns to VIN and not to ground.
XVBP_HOLD VBP VIN cap_cmim w=18u l=18u $ 0.5 pF, ten times VBP's load to ground

* IBN source
* Leave the IBN unit without a cascode, because the error amplifier's cascoded diode sits up to 1.9 V and leaves no headroom for one.
XIBN_UNIT IBN VBP VIN VIN sg13_hv_pmos w=12u l=3u ng=2 $ matches the diode, 10 uA to the precision sinks

* IBG source
* Feed the gain stage's load from a line of its own, so the swing on Y does not kick the precision sinks.
XIBG_UNIT IBG VBP VIN VIN sg13_hv_pmos w=12u l=3u ng=2 $ copy of the IBN unit, 10 uA

.ends pucsen_bias
