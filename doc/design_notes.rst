Design notes
============

Each design failure met while building pucsen is kept here with its cause and its fix. The figures name the run that showed them. Where a note names a bench, a corner and a range, the figure comes from ``signoff sim signoff/pucsen.toml BENCH --corner CORNER --at nominal_gain=G`` on the cells of that moment, and where it names the sign-off, from ``make test``.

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

Supply rejection of 31.6 dB through the Miller capacitors
   The first error amplifier drove the pass gate Y from an NMOS common-source stage, so its input D1 was ground-referenced while Y follows VIN. The Miller capacitors from Y to D1, and the junctions of the cascode at D1, carried the 2 MHz ripple into D1, and the loop could only cancel it with a pair error of 17 mV per volt (psrr at tt, x8: 31.6 dB). The gain stage is now a PMOS with its source at VIN, so D1, Y and the Miller capacitors all follow VIN. The least rejection over the corners is now 46.0 dB.

Phase margin of 47 to 57 degrees after the PMOS gain stage
   The PMOS gate adds about 65 fF at D1, which weakens the pole splitting. The stage now runs at 80 uA with larger Miller capacitors, and larger nulling resistors put their zeros near 80 MHz against the Y pole.

Margin lost to the larger level shift
   A 35 kohm level shift (0.35 V in place of 0.2 V) moved M1 and M2 out of near-triode, which raised the pair's gm and the loop gain. The x24 margin at ss_cold, full scale, fell from 60.9 to 55.2 degrees (``signoff sim signoff/pucsen.toml loop_vi --corner ss_cold --at nominal_gain=24``). The x24 Miller capacitor grew from 70 to 80 fF.

Pair of 80 um2 for the offset stretch
   Doubling M1 and M2 to 80u/1u raised their gm at the same current, and the V-to-I margin in loop_vi fell to 53 degrees at tt and 41.8 degrees at ff_cold, x8 full scale. A 40u/2u pair kept the margin but cut the crossover at x8, 10%, from 42 to 30 MHz. The pair stays at 40u/1u, and the offset was reached through the bias mirror and the pair loads instead.

Miller plate hold on D1
   A weak PMOS that held the switched Miller plate at D1 in x24 hung its gate capacitance on D1, which is the high-impedance node of the error amplifier. The x24 margin in loop_vi at ss_cold fell to 42.4 degrees with a 0.5u/20u device and to 30.3 degrees with 0.5u/100u, because every femtofarad on D1 lowers the non-dominant pole. The hold now ties the plate to D1_COPY, a diode-connected copy of the gain device at one eighth of its current, and the x24 margin at ss_cold is 65.5 degrees.

Range change kick
   Toggling RANGE in an off-time of the cycle bench at tt, x8 (a hand-edited copy of the deck) kicked OUT by 0.22 V for 33 ns (x8 to x24) and 0.21 V for 17 ns (x24 to x8) with the plate held at D1_COPY through 0.5u/20u. The plate was still 0.3 V off D1 after 500 ns in x24, because it follows Y through the Miller capacitor in every on-time. A 0.5u/4u hold follows within about 40 ns, and the x24 to x8 kick fell to 93 mV and 23 ns. The x8 to x24 kick comes from the unequal tap nodes (the replica sits on the VIN side only) and stays at 0.21 V for 33 ns.

Miller switch that could not pass D1
   The x8 Miller branch was switched by an NMOS on RANGEB, which stops conducting once D1 sits near VIN - 0.8 V. It is now a PMOS with its gate on RANGE.

Output buffer
-------------

Supply ripple through the input pair's well
   With the PMOS pair's well at VIN, 2 MHz ripple reached OUT at -48 dB through the 9.6 kohm load node. The well is tied to the pair's sources, which gives -80 to -88 dB.

Input pair in triode at 0.25 V
   With the well at the sources, the pair ran out of drain voltage at the lowest output level (DC gain 44 dB at tt). A wider driver and a mirror sized to its Vgs lowered the first-stage output.

Margin lost to the load node's impedance
   Driven through the 9.6 kohm load node rather than an ideal source, the buffer lost up to 18 degrees. A 60u/0.5u pair in place of 80u/1u recovered the margin and raised the ss_hot bandwidth from 31 to 40 MHz.

Pair headroom at the pedestal
   At ff_hot the pedestal is 0.28 V, and the 60u/0.5u pair sat only 65 mV above saturation in the gain bench's operating point (46 mV at ff, 125 C, 3.0 V, from ``make crossings``). Shortening the mirror to 1u lowered its Vgs by only 4 mV. A 40u/1u pair raises the pair's Vsg and leaves 156 mV, but its lower gm cut the buffer's crossover to 24 MHz at ss_hot and the chain bandwidth to 15.8 MHz at ss_hot, x24. The Miller capacitor came down from 0.87 to 0.7 pF, which gave 63 degrees at ff_hot and 17.4 MHz of chain bandwidth on the schematic. With the extracted core the chain bandwidth at 0% of full scale read 15.4 MHz at ss_hot, x24, so the capacitor came down again to 0.61 pF with a 2.1 kohm nulling resistor, which gives 61.7 degrees at ff_hot and 15.7 MHz.

Node name null
   A Miller midpoint named ``null`` coupled AC signal between separate buffer instances in one deck. The node was renamed, and no net is called ``null``.

Sense switch and bias
---------------------

Node A lifted 0.36 V above VIN at the clamp break
   A floats while both switches are open, so the channel charge of the breaking clamp lifted it. An 8.4 pF cmim from A to VIN now holds it.

clamp_mid and the sense gate above VIN
   A fast clamp break lifted clamp_mid 34 mV above VIN, and the SW turn-on edge coupled into the off sense gate and lifted it 0.14 V above VIN. The clamp driver was slowed (+13 mV left), and the sense switch got a split pull-up: a 100 um device breaks the switch and a 300 um device, turned on two inverters later, holds it off. A single strong pull-up had broken the switch in 0.1 ns and pushed A 0.3 V above VIN.

Slow close of the sense switch at ss_hot
   A first driver stage of 8u/1u made the close take 10 to 19 ns, and A followed SW down to 2.29 V at ss_hot. The stage is back at 32u/2u.

IBN cascode out of saturation
   A PMOS cascode on the IBN output left the pin cascode 0.18 V at ss_cold and fell out of saturation on the error amplifier's stacked diode (IBN node at 1.89 V). IBN is now a plain unit.

VBP wire load to ground
   Capacitance from VBP to ground set IBN's 2 MHz sensitivity near 9% per volt. The VBP wire load is taken to a VIN shield, and the pin cascode's gate filter grew from 1 to 1.9 pF.

IBIAS pin at 0.31 V
   With the cascode gate divider at 9/23 of VIN, the pin sat at 0.315 V at ss_cold in the gain bench, too low for a transistor current sink. The divider is now 12/23, and the pin sits above 0.6 V at every corner.

Ik chain offset from small mirror devices
   The 4u/1u reference diode and IBN unit each gave 0.41 mV of input-referred offset (1 sigma, x8), and the 64 um2 pair loads 0.46 mV each. The diode and IBN unit are now 12u/3u, and the reference stack, pair loads and Ik sink are 8 um long. With the sense-path replica in the VIN-side branch (mean 0.31 mV at tt, x8, against 0.79 mV before), the 30-sample gain bench at tt gave 3.02 mV at x8 and 2.55 mV at x24 (mean plus or minus 3 sigma), inside the 4 mV stretch. The final cells give 3.21 and 3.14 mV in ``make test``.

Gain-stage load on the precision bias line
   The 64-unit gain-stage load cascode shared IBN with the pair loads and Ik, so the Y swing of a load step kicked IBN by 9 mV and Ik with it. The gain stage now has its own line (IBG) from its own PMOS unit and reference stack. The falling step at ss_hot, x24, came down from 117 to 50 ns (``signoff sim signoff/pucsen.toml settle --corner ss_hot --at nominal_gain=24``).

Slow tail after a falling step at cold and at tt, x8
   With its own gain-stage line in place, the falling step still took 72 to 78 ns at tt, x8, and at ff_cold. OUT came within 3 mV in 40 ns, then rose by 3 mV and fell back with a time constant near 50 ns. The longer reference stack (8 um devices, about 1.8 pF on IBN_LOW against 50 uS) made every kick on IBN slow to drain. Two kicks were found by probing the settle deck: the package ringing reached VBP through its load to ground and moved the IBN unit's current, and D1's swing crossed the sink cascodes' gate-drain capacitance into IBN. A 0.5 pF capacitor from VBP to VIN and a 1 pF capacitor from IBN to ground brought the falling step to 25 ns at ff_cold, x8, and 35.5 ns at ss_cold, x8, and left the supply rejection at 47.6 dB (ff_hot, x8).

Device voltages above the momentary VIN
   In the buck cycle the gate-driver nodes of pucsen_sense stood up to 0.12 V above VIN at the PG edges (ratio 1.044 at ss_cold, x24). Three attempts were recorded. A 48u pull-up for hold_drive in place of 16u brought the ratio to 1.033. A 0.3 pF capacitor from hold_drive to VIN brought it to 1.027, and that cell is the committed one. A 1 pF capacitor reached only 1.0271, because the worst point moved to the turn-on edge, where the package inductance dips VIN by 0.14 V under nodes that the drivers hold at the old VIN. The row stays open in signoff/pending.
   With PG from a bench gate driver on the die-side VIN, the row still read 1.0242 to 1.0269. Probing the cycle deck at ss_cold, x24, found hold_drive 80 mV above VIN at the turn-off edge, where the sense gate's break edge couples through the 300u hold device into a node held only by the 48u pull-up. A 160u pull-up brought ss_cold to 1.0198 (fourth attempt). At ff_cold the worst point was then the turn-on edge, where the package dips VIN by 0.25 V and the 0.3 pF bypass and the hold device's gate pulled hold_drive 80 mV below ground against the 8u pull-down. A 24u pull-down gives 1.0133 to 1.0171 over the corners and both ranges (fifth attempt). A stronger first delay stage, meant to make hold_delay follow the dip, moved the slow corners back to 1.0188 and was not kept (sixth attempt). The row stays listed in signoff/pending with its best figure.

Series device gate in a discontinuous ring
   In discontinuous conduction SW rings up to the power switch's body diode above VIN (4.14 V at ff_cold, x8, in the cycle bench with ``--at discontinuous=1``), and the series PMOS, whose gate sat at ground, saw all of it from gate to drain. The gate now goes to ground only while the clamp is open and rests at two NMOS gate-source drops (1.57 V at tt, 1.68 V at ff_cold) in the off-time. Four drives failed on the way, each in the cycle bench at ff_cold, x8. An inverter from sense_drive released the gate before SW fell, and the channel of the 1000 um device dragged it to -2.1 V (ratio 1.57). Taking the drive from clamp_gate, which falls late on a rising PG, with a 20u pull-down still left -0.66 V (1.18), because the channel charge couples the SW fall into the gate. A pull-up fed through a PMOS diode let the SW rise at turn-on lift its source to 4.5 V through the pull-up's well (1.23). A pull-up cascoded with its gate at ground let the falling clamp gate pull the floating middle node to -0.39 V (1.107). The committed drive has a 200u pull-down, a pull-up fed from an NMOS follower on VIN, so that its source never rises above VIN less one threshold, and 0.1 pF on that source against the clamp gate's edge. The worst device is then the old hold_drive stage at the turn-on dip (1.0170 continuous, 1.0116 discontinuous).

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

Operating points lost to the first Newton step
   With every node starting at 0 V, the 100 mA load current drove SW far below ground, the rppd models warned of voltages beyond their range, and some operating points failed even on ngspice's transient fallback (4 or 5 of the 60 mismatch runs). Each bench now sets a nodeset of VIN and SW near the on-state, and every run has a 10 Gohm shunt on each node, which removed every failure.

Psrr read one frequency point
   ``ac lin 2`` between 2 MHz and 2.001 MHz gave one row. The bench now sweeps 100 kHz to 100 MHz and takes the value at 2 MHz.

Planted fault that moved only the pedestal
   Crossing the sense-side tap switches leaves the gain at 8 and 24 and moves only the pedestal, which the tracking error takes from the off-time, so function_tt still passed (3.5% and 2.0%). The gain bench's offset sees it. The planted fault crosses the VIN-side tap switches instead, which gives each range the other's gain.

Planted fault on a cell that became drawn
   The crossed tap switches were planted in cells/pucsen_core.spice. Once the core runs from its extracted layout, that schematic is no longer simulated, so the patch could not move function_tt. The same slip is now planted in the layout script, where LVS catches it, and the circuit fault moved to the sense block: a clamp switch entered at one tenth of its width reads 6.1% in function_tt at tt, x24.

Layout builds that ran at once
   Two planted layout faults built their GDS in parallel, and one build stopped in the kit's PCell library, which writes and removes a file of a fixed name in the temporary folder. The layout script now gives the library a temporary folder of its own under the build folder.

Pedestal and OUT at full scale over the corners
   Ik mirrors the fixed 10 uA bench current into the absolute rppd load, so OUT at full scale follows the rppd sheet resistance: 1.289 V at ss_hot and 1.279 V at ss_cold, x24, against the specification's highest output of 1.26 V. The pedestal spreads by 57 mV (0.274 to 0.331 V) over the corners, while OUT at full scale within 1.26 V and a pedestal of at least 0.27 V leave a window of 30 mV, so no fixed Ik meets both. Three attempts are recorded. Ik trimmed 0.5% low centres the pedestal at 0.300 V at tt (1.259 V at full scale) and leaves 1.289 V at ss_hot, which is the committed cell (first attempt). Ik 9.1% lower (XMIK 45.2u) brings ss_hot to 1.257 V, but the pedestal falls to 0.247 V at ff_cold and 0.270 V at tt, and the mean offset at tt, x8, to -3.76 mV, so out_zero and the offset row would fail (second attempt, ``signoff sim signoff/pucsen.toml gain --corner ss_hot,ff_cold,tt --at nominal_gain=8,24 --samples 0`` on that copy). A pin current from a bandgap voltage over rppd holds the pedestal within 0.297 to 0.304 V and OUT at full scale within 1.256 to 1.263 V (third attempt, ``make pedestal``), which is the scheme that the datasheet gives the converter, but the sign-off's bench sinks a fixed 10 uA. The row stays listed in signoff/pending with 1.289 V as its figure under the sign-off's bias.


Drawn blocks
------------

Margin of 48 degrees once the error amplifier was extracted
   With pucsen_ea drawn, loop_vi read 48.6 degrees at ss_cold, x24, full scale, against 63.5 degrees with its schematic. The extracted transistors carry ``pre_layout=0``, which drops the model's gate overlap, and the extraction does not add back the gate-drain overlap of the gain stage XMGAIN. That capacitance acted as a second Miller path without a nulling resistor. Setting ``pre_layout=1`` on XMGAIN alone in a copy of the extracted netlist gave 65.0 degrees. A larger x24 Miller capacitor did not help (97 fF: 49.6 degrees, and bw_0_mhz at ss_hot, x24 fell from 15.98 to 13.45 MHz). A 31 kohm nulling resistor kept the branch's impedance high past 60 MHz, so the branch stopped splitting the poles near crossover. The x24 nulling resistor is now 26 kohm, which gives 78.2 degrees at ss_cold, x24 and 16.5 MHz at 0% of full scale at ss_hot, x24, with every block extracted.

Cycle runs of five minutes with the sense block extracted
   Magic extracts each finger of a multi-finger PCell as a device of its own, so the drawn sense block came out as 498 devices in place of 20, and one cycle run took about five minutes against 40 s. The main configuration now simulates every block from Magic's netlist with its parallel fingers merged (``make extract``, ``pucsen/netlist.py``), which keeps every net, size, diffusion area and capacitor, and signoff still matches it against the schematic. A cycle run then takes about 25 s.

Planted faults on blocks that became drawn
   The narrow clamp, the buffer's Miller length and the x8 nulling resistor on the wrong node were patches of the schematics alone, and once the blocks run from their extracted layouts the patches could no longer move a row. Each circuit fault now patches the schematic and the layout script's table alike. The x8 nulling resistor on the x24 node cannot be written that way, because the drawn x8 capacitor then has no resistor head to reach, so a missing Ik unit takes its place (caught by out_zero at ff_cold, 0.263 V). The clamp switch drawn at a tenth of its width cannot be written either, because both paths are one PCell drawn twice, so the clamp gate wired to PG takes its place (function_tt 306%). The buffer's Miller capacitor is entered at l=36u, because the layout script cannot place it at l=40u (model_least_bandwidth 13.5 MHz against 18.1 MHz).

Open LVS net on the Miller hold device
   The shared Mos class keeps only source and drain stripes taller than 0.5 um, so the 0.5 um wide XMILLER_HOLD of pucsen_ea got no contacts and LVS found it open. The error amplifier's script takes that device's stripes from the PCell's Metal1.

Contact errors where tie strips met the ring
   The horizontal substrate ties inside pucsen_ea overlapped the tie ring's side contacts (CntB.a, Cnt.b). The strips now stop at the ring's inner edges.

Sinks on one side of the centre
   The first array plan put every XMSINK1 unit left of the centre and every XMSINK2 unit right of it. The sinks now take the slots nearest the centre in alternation, so both share one centroid.

Switch row drawn over the series row
   The sense block's switch row was placed from its diffusion edge where the Mos class takes the gate edge of a device facing down, so the switches overlapped the series devices. DRC reported about 6000 errors and LVS found VIN shorted to SW, A and GND. The switches are now placed by their gate edge.

A ground track with no stubs
   A GND track in the sense block's bottom channel had no stub and shrank to a 0.3 um square of Metal2, under the minimum area (M2.d), while the ring's via landed on nothing (M2.c1). GND left that channel's list.

On-resistance row that the schematic misses
   A limit of 12 ohm on the sense path's on-resistance fails on the schematic at the slow corners (13.4 ohm at ss_cold, 18.0 ohm at ss_hot), so the sense block's own row bounds the mismatch between the sense and clamp paths instead (2.7 to 5.6% over the corners, limit 8%). The offset that the larger on-resistance adds is inside the offset rows.

Block areas above the first floorplans
   The buffer's first floorplan put the Miller capacitor below the output stage (3881 um2); it now sits beside the pair's well (2657 um2). The bias block's hold capacitor first sat beside the mirror (6213 um2); it now sits on the filter capacitor (5300 um2).

Behavioural model
-----------------

The load node is not a plain RC
   The first fit took the V-to-I loop as the pass current, L over the sense voltage divided by the load node's impedance from a test current into L. That impedance peaks by 0.7 dB near 50 MHz, because L couples back into the loop through the pass device's gate-drain capacitance, so the quotient carried a resonance near 130 MHz that no second-order section follows. The model's chain came out 5% slow (tt, x8). The V-to-I section now takes what an RC of the load node's low-frequency resistance and capacitance (below 5 MHz) leaves of L over the sense voltage, so the load node's coupling back into the loop is carried by the loop's section.

Fits that depended on their band
   An unweighted fit of each block up to 1, 2 or 3 times its own bandwidth put the model's bandwidth anywhere from 8% low to 21% high (tt, x8, 10 to 90%), because the part of the V-to-I response above 60 MHz, where the chain has little gain, pulled the poles. Each block is now fitted up to twice the chain's bandwidth with every frequency weighted by the square of the chain's normalized response, which keeps the error within 2% at tt for any band from 1.5 to 10 times.

Unstable starts and collapsed poles at x24
   The linearised (Sanathanan-Koerner) fit returned a negative t2^2 at tt, ss_cold and ss_hot in x24, where the V-to-I response is one pole and a right-half-plane zero. The fit now searches on log t1 and log t2^2, starts also from a single pole at the response's -3 dB frequency and keeps the better start, and holds the logs to +-60, so that a collapsed second pole cannot overflow.

Interpolating the loop between sense levels
   With fits at 10% and 90% only and a straight line between them in f0 and q, the 50% bandwidth was 18% high at ss_cold, x8, because q fell from 0.15 to 0.05 as the second pole ran away. Lines in t1, t2 and tz between fits at 0%, 10%, 50% and 90% follow the rise of the bandwidth from 0% to 10% of full scale, which two or three fits missed by 5 to 7%. A 70% run, which is not fitted, checks the lines in between.

Supply path
   A ripple path of p0 + p1 s referred to the sense input missed the transistors' rejection at 2 MHz by 7.5 dB (tt, x8), because the path rises through a pole near 0.8 MHz and then with the square of frequency above 10 MHz. The path is now (p0 + p1 s + p2 s^2 + p3 s^3) / (1 + s/wp), fitted on the log of the response from 10 kHz to 100 MHz.

OUT at zero counted twice
   The first long record (``make linearity``) found the model's OUT 2 to 17 mV above the transistors' over the whole range, worst at ss_hot, x24. The offset was fitted against the sense voltage at the pins, which already holds the bias current's drop across the sense switch, and the model then drew that current through its own switch again (3.6 mV at tt, x8, 10.8 mV at x24). The pedestal was also scaled by the bench sink's pin current over a nominal 10 uA, while that sink draws 9.93 to 10.11 uA. The fit now takes the switch drop out of the offset and sets the model's nominal pin current to the metered one, and OUT at zero agrees within 0.05 mV. The same record showed that ngspice ignored two card parameters whose names the model did not have, so the model bench now fails on any unrecognized parameter.

Raising the bandwidth
---------------------

The notes below come from raising the least bandwidth towards 25 MHz for discontinuous conduction. Runs marked schematic used ``signoff sim ... --schematic`` with the old buffer.

Loop gain above the nulling zeros over 0 dB
   With the pair current doubled to 20 uA, the loop gain above the nulling zeros (about k gm1 Rz) stood at +1 to +6 dB from 40 to 190 MHz at ss_cold, x8, full scale, so the crossover sat on a flat shelf and moved onto the higher poles: 54 degrees at 179 MHz (schematic, 26 and 18 kohm nulling resistors). A larger x8 Miller capacitor made it worse (189 MHz), and a 40 kohm x24 resistor, tried to cancel more of the Y pole, left 34 degrees at ff_cold, x24. The nulling resistors went down to 17.5 kohm (x24) and 9.3 kohm (x8), which keeps the shelf under 0 dB: 63 to 84 degrees over the corners on the schematic.

Pair cascode 10 mV above saturation
   After the pair current doubled, XMC1 had 10 mV of drain-source margin at ff_hot, x8, full scale, because D1 sat only one short gain-stage Vsg under VIN while S1 had fallen by the larger string drop. The gain stage went from 48u to 24u at the same 80 uA, which lowers D1 and gives XMC1 119 mV there; its smaller gate also unloads D1. XD1_COPY followed at one eighth (3u).

Seven degrees lost to the drawn sink array
   With 16-unit sinks the matched units spilled out of the array's centre rows, so D1 ran through three channels and rose from 30.8 to 47.5 fF of extracted wiring. The V-to-I margin at ff_cold, x24, full scale fell from 62.7 degrees (schematic) to 54.5 degrees (extracted). Widening the array until the sinks fill its two centre rows brought D1 to 41.5 fF and gained one degree. The x24 Miller capacitor went from 60 to 70 fF, which gives 62.8 degrees there at a cost of 3.5 MHz of crossover at ss_hot, x24, 0%.

LVS mismatch in the widened sink array
   The first draw of the 16-unit sinks placed some units in rows whose channel has no riser for SINK1_LOW and SINK2_LOW, so LVS found 22 NMOS devices and four extra nets in the layout. The array is now wide enough that the matched sinks share one channel.

Metal2 area fault after the replica left the core
   Removing the sense-path replica left its GND gate track in the switch channel with no stub, so the riser drew a lone 0.3 um square of Metal2 (rule M2.d). The track was taken out of the channel's order.

Lag of 9.2 ns at ss_hot, x8, in discontinuous conduction
   With every block redrawn the cycle bench's discontinuous case reads 9.20 ns of lag at ss_hot, x8, against the plan's 8.5 ns (8.45 ns in x24). A smaller x8 Miller capacitor (90 fF in place of 110 fF) cut it to 8.80 ns, with 3.69% tracking, but left 57.5 degrees at ff_cold, x8, full scale (loop_vi, extracted), under the 60 degree target, so the capacitor stayed at 110 fF. The x8 lag holds part of the static error over the ramp's slope, because the ac bench's group delay at 1 MHz differs by only 0.35 ns between the ranges.

Buffer margin of 50 degrees at the fast corners
   A first faster buffer that only raised the tail current and cut the Miller capacitor crossed over at 62 MHz at ss_hot but kept only 50 to 52 degrees at ff_cold and ff_hot (loop_buffer). A 3.7 kohm nulling resistor, which puts its zero below the crossover, and a wider 0.45 um output driver brought the least margin to 61.2 degrees (ff_hot, x8).

Buffer pair headroom of 52 mV
   With a 54u/0.75u pair, node first sat 64 mV above the mirror diode at ss_hot, and the pair kept only 52 mV of drain-source margin at OUT = 0.25 V. Sizing the wider driver for the mirror's Vgs brought node first back and the margin to 110 mV.

Buffer margin lost to a wider pair
   A wider pair for more transconductance cost 6 degrees, because its gate capacitance works against the 9.6 kohm load node L. The pair was made smaller (48u/0.67u, 32 um2) and the mirror larger (72u/1.3u, 94 um2), which carries the matching.

Buffer crossover against its lag
   A larger Miller capacitor with a larger nulling resistor showed up to 92 MHz of crossover but 2.8 ns of lag from an ideal source, because the zero below the crossover lifts it above gm1 / Cc while the lag follows Cc / gm1. The capacitor was sized from the measured lag: 0.48 pF gives 2.28 ns at ss_hot. A 4.1 kohm nulling resistor left 55.1 degrees at ss_cold, x24, where the loop gain stayed near 1 from 100 to 180 MHz, so it went to 3.7 kohm.

Buffer offset from the short pair
   With a 1.15 um mirror the buffer's own offset (300 samples at tt, extracted) came out 5% above the old design, because the 0.67 um pair's length mismatch adds about 0.65 mV that a threshold-only estimate misses. A 1.3 um mirror brought it to 2.00 mV one sigma (2.04 before).

DRC and latch-up faults in the redrawn buffer
   The pair and mirror drain stubs met their track 0.13 um apart and left Metal1 notches, fixed by lining up the drain stripes in each column. The wider pair well failed the latch-up rule with side ties alone, so a tie now runs through the middle of the pair row and a substrate tie through the middle of the mirror row.

Buffer Miller fault no longer caught at twice the capacitor
   With the faster buffer, a Miller capacitor of twice its value (one side doubled) left the model's least bandwidth at 15.0 MHz, on the limit, so the planted fault now doubles both sides of the capacitor (four times the value), which takes the model to 10.6 MHz at ss_hot, x24 (``signoff run signoff/pucsen.toml --only faults``).

Estimator and model
-------------------

Margins of -21 to 1 degrees from the extracted nets
   Keeping every node that the loop reaches through a capacitance let the extracted dummy nets, held by 1e15 ohm, dominate the first pole's sum. Only gates reached through their own Cgs are kept now, with the network that holds them at DC.

Pole at 157 kHz from the forward split
   Splitting a cross capacitance by C (1 - 1/A) with no floor on the gain blew up where A was small and put a 157 kHz pole on Y. The forward split applies only where the gain is at least 0.5.

Buffer nodes coupled through extracted wiring
   Extracted wiring across the buffer's common-gate feedback device coupled DIODE and TAIL as if it were a cross-amplifier capacitance. Wiring never counts as one now.

Model stopped at 'timestep too small'
   The model multiplied ddt terms by coefficients that depend on the level or the range, so OpenVAF made implicit-equation nodes without a conductance of their own, and rounding noise on them drove the timestep to zero, even in a static state (2.17 ns with tran 1n, node BD). Each second-order section is now two lags with feedback, every node on a capacitor of its own.

Model stalled under KLU
   A first rewrite with derivative nodes coupled across each other let KLU take steps of about 1e-15 s after a PG edge (ff_cold, x24: ten minutes and 1 GB). One capacitor on every node fixed it (0.2 s a run).

Model supply path running away in the converter deck
   The supply path's pure differentiator nodes ran away at the first turn-on with VIN ripple (1e10 V at 501 ns). Each derivative now rolls off on its own node at 1 GHz; a roll-off at 300 MHz moved the fitted 2 MHz rejection by up to 3.7 dB and lost the pole at ff_hot, x8, so it sits at 1 GHz with a third starting point for the fit.
