* pucsen bench fixture

* supply rail: input capacitor, package and 1.5 nF of on-chip decoupling
.subckt bench_vin source vin
rinput source rail 10m $ ESR of the converter input capacitor
lpackage rail pin 1n $ bond wires and package
rpackage pin vin 20m $ bond wires and package
xdecap vin decap cap_cmim w=1000u l=1000u $ 1.5 nF, keeps the switch edges from ringing VIN
rdecap decap 0 0.3 $ damps the package resonance to a Q near 2
.ends bench_vin

* high-side power switch, about 1 ohm on
.subckt bench_switch vin sw pg
xswitch sw pg vin vin sg13_hv_pmos w=6000u l=0.45u ng=600 $ about 0.9 ohm at tt, 120 mV at 130 mA
.ends bench_switch

* bench bias: a transistor sink mirrored from 10 uA, or from 1.2 V over rppd
* The ideal reference feeds the diode (scheme 0). Scheme 1 takes 1.2 V across four load
* units in series (0.3 V each, as in Rload) and feeds 1/75 of that current to the diode,
* so the pin current follows the absolute rppd value and the pedestal holds at 0.30 V.
.subckt bench_bias ibias scheme=0
iref 0 diode {10u * (1 - scheme)} $ the converter reference current
vbandgap gap 0 1.2 $ bandgap voltage
vreplica gap replica_top 0
xreplica1 replica_top replica1 0 rppd w=2u l=2.82u b=0 $ load unit geometry, tracks Rload
xreplica2 replica1 replica2 0 rppd w=2u l=2.82u b=0 $ load unit geometry
xreplica3 replica2 replica3 0 rppd w=2u l=2.82u b=0 $ load unit geometry
xreplica4 replica3 0 0 rppd w=2u l=2.82u b=0 $ load unit geometry
fref 0 diode vreplica {scheme / 75} $ 750 uA over 75 is 10 uA at 400 ohm a unit
xdiode diode diode 0 0 sg13_hv_nmos w=30u l=4u ng=3 $ gm/ID near 10 at 10 uA, 120 um2 for matching
xsink ibias diode 0 0 sg13_hv_nmos w=30u l=4u ng=3 $ 1:1 with the diode, L 4u for output resistance
csource ibias 0 1p $ pin and routing capacitance on the converter side
.ends bench_bias

* gate driver of the power switch, from the die-side VIN
.subckt bench_gate vin pg drive
xpull_up pg drive vin vin sg13_hv_pmos w=120u l=0.45u ng=12 $ 2 ns rising edge (10 to 90%) into the switch gate at tt
xpull_down pg drive 0 0 sg13_hv_nmos w=45u l=0.45u ng=5 $ 1.9 ns falling edge at tt, the NMOS carries about 2.7 times the current per um
.ends bench_gate

* output load of 1 pF and the next stage's gate
.subckt bench_load out
xcap out 0 cap_cmim w=25.8u l=25.8u $ 1 pF
xgate 0 out 0 0 sg13_hv_nmos w=10u l=1u ng=1 $ input gate of the next stage
.ends bench_load
