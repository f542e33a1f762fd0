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

* bench bias sink of 10 uA with its source impedance
.subckt bench_bias ibias
isink ibias 0 10u $ the converter reference current
rsource ibias 0 10meg
csource ibias 0 1p
.ends bench_bias

* output load of 1 pF and the next stage's gate
.subckt bench_load out
xcap out 0 cap_cmim w=25.8u l=25.8u $ 1 pF
xgate 0 out 0 0 sg13_hv_nmos w=10u l=1u ng=1 $ input gate of the next stage
.ends bench_load
