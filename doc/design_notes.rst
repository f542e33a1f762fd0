Design notes
============

Each design failure met while building pucsen is kept here with its cause and its fix. The figures name the run that showed them.

Voltage-to-current loop
-----------------------

Positive feedback with the VIN-side diode
   With M1 (VIN side) diode-connected and the gain stage fed from D2, the loop had two inversions and latched. M2 (sense side) is now the diode and the gain stage is fed from D1, which also keeps the diode's pole out of the loop. The loop phase starts at 0 degrees in loop_vi.

Phase margin of 44 degrees at ff_cold, x8 full scale
   One 3 kohm nulling resistor shared by both Miller branches, with a slow 16u/1u gain device, left the zero too high at the highest loop factor. The gain device was shortened to 0.5 um and each branch got its own nulling resistor.

Phase margin of 22 degrees with one large nulling resistor
   A single large nulling resistor put the x8 zero so low that the loop gain flattened and the crossover jumped to 234 MHz at ff_cold. The resistor was split by branch.

Systematic offset from unequal pair drain voltages
   Without cascodes the drains of M1 and M2 differed by about 1.4 V, which through their output conductance gave about 3 mV of input offset (estimated from gds/ID). PMOS cascodes with a 20 kohm level shift from the pair gate now hold both drains at the same voltage.

Output buffer
-------------

Supply ripple through the input pair's well
   With the PMOS pair's well at VIN, 2 MHz ripple reached OUT at -48 dB through the 9.6 kohm load node. The well is tied to the pair's sources, which gives -80 to -88 dB.

Input pair in triode at 0.25 V
   With the well at the sources, the pair ran out of drain voltage at the lowest output level (DC gain 44 dB at tt). A wider driver and a mirror sized to its Vgs lowered the first-stage output.

Margin lost to the load node's impedance
   Driven through the 9.6 kohm load node rather than an ideal source, the buffer lost up to 18 degrees. A 60u/0.5u pair in place of 80u/1u recovered the margin and raised the ss_hot bandwidth from 31 to 40 MHz.

Node name null
   A Miller midpoint named ``null`` coupled AC signal between separate buffer instances in one deck. The node was renamed, and no net is called ``null``.

Benches
-------

Settling read 209 ns behind a ringing supply
   The first supply model (2 nH, 10 nF, 30 mohm) rang at 35 MHz with a Q of 15, and the ripple reached OUT. The fixture now models the converter's input capacitor, 1 nH of package and 1.5 nF of damped on-chip decoupling, and the settle bench reads 30.6 ns at tt, x8.

A 1.2 V spike on VIN at turn-off
   With 7 pF of on-chip decoupling, the package inductance carrying the switch current rang VIN up to about 4.5 V at each turn-off, so every device of the sense block appeared over-stressed. The 1.5 nF decoupling above removes it.

Tracking error read at the switching edge
   The on-time window first ended where PG rose through half of VIN, but the sense switch opens ahead of the power switch and the gate edge couples into SW, so the window caught the edge and read 32% (x8) and 8.4% (x24). The window now ends 0.5 ns before PG rises through 5% of VIN.

Supply bench operating point at VIN = 0 V
   ngspice could not find an operating point with every source at zero. The supply transient now starts from zero with uic, which is the state that the bench means to show.

Control vectors lost across reset
   Vectors made with ``let`` belong to the plot of their analysis and are gone after ``reset``, so a later ``op`` could not use the on-resistance found earlier. The benches keep such values in control variables with ``set``.
