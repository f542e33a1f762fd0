Design review
=============

The plan was reviewed before any circuit was designed (R1 to R11 and C1), the first transistor-level cut was reviewed by reading its cells and running extra decks against it (L1 to L11), the built specification with its drawn core was reviewed by running CI and extra decks (M1 to M5), the drawn IP by running extra decks and the model in a converter (N1 to N7), the plans for the raised bandwidth (P1 to P4) and the chopped low range (X1 to X5, Y1 to Y4) by hand, and the datasheet of the faster circuit (W1). Every case is listed below with the circuit change or bench condition that answers it and the run that covers it. The figures of the R, C and L rows come from ``make test`` of the landing that answered them (``signoff run signoff/pucsen_core.toml`` and ``signoff run signoff/pucsen.toml``), with pucsen_core simulated from its extracted layout and the other blocks from their schematics, unless another command is named. They were not rerun with every block drawn, except where the row says so. The figures of the M, N and P rows come from every block extracted.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 40

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - R1
     - With PG at 0 V the switch's on-resistance moves with VIN ripple, so the psrr bench measured the power switch (27 to 33 dB for a perfect IP).
     - serious
     - The psrr bench drives PG's low level with the same ripple, so the switch's Vsg holds and the sense voltage stays put. The residual sense ripple is an own row (sense_ripple, at most -60 dB).
     - psrr at ss_cold, x8: residual sense ripple -82.5 dB, rejection 49.7 dB at 90% of full scale. Row sense_ripple: worst -80.4 dB (ss_hot, x8).
   * - R2
     - A load step behind the inductor ramps over microseconds, so settle_ns would read the inductor.
     - serious
     - Every bench but cycle and range loads SW with a current source stepped in 2 ns.
     - settle: VIN - SW rises in 1.58 ns (10% to 90%) at tt, x8, and 1.59 ns at ss_hot, x24.
   * - R3
     - With SW caught at -0.7 V, the sense switch saw VIN + 0.7 V (4.3 V at ff_cold).
     - serious
     - A series PMOS with its gate at GND and its well on its source sits between SW and the sense switch and stops its inner node near 0.5 V.
     - cycle at ff_cold, x8: largest device voltage 3.71 V. The off-time stress is gone. At the PG edges the largest device voltage still stands 1.3 to 1.7% above the momentary VIN (own row sense_device_voltage, listed in signoff/pending, see L7).
   * - R4
     - A matched switch in series with Rin carries the signal current and costs 2.9% (tt) to 4.8% (ss_hot) of gain at x24.
     - serious
     - Nothing sits in series with Rin. The sense path is 1000 um of series PMOS plus a 1000 um switch, about 11 ohm at tt, and its (Ib + Ik) drop is matched in the VIN-side Ib branch, which carries only Ib: first by a 120 um replica, and since the pair current was doubled by the VIN-side tap switches themselves, drawn narrower (47.4 um against 60 um) by (Ib + Ik) Ron / Ib (P1).
     - gain at ss_hot, x24: gain error -0.046%, sense path 17.3 ohm. At tt, x8, the mean offset is -0.07 mV without mismatch.
   * - R5
     - The loop factor spans 0.13 to 0.61, and one Miller capacitor sized for the lowest leaves 34 degrees at the highest.
     - serious
     - The Miller capacitor is split into an 80 fF branch that is always in and a 110 fF branch switched in for x8, each with its own nulling resistor.
     - loop_vi: 71.1 degrees at ff_cold, x8 full scale, and 88.9 degrees at ss_hot, x24 (least over levels). The least over every corner is 63.1 degrees (ss_cold, x24, full scale). The estimator's first poles are within 10.7% of ngspice at typical (doc/estimator.rst).
   * - R6
     - A VIN-referenced IBIAS pin with 1 pF of bench capacitance puts 2 MHz ripple into Ik (26.5 dB at x8).
     - serious
     - The pin is the source of an NMOS cascode whose gate sits on a filtered divider (case C1 below). The bench sinks the pin current through an sg13_hv NMOS mirror with 1 pF at the pin (L4).
     - psrr at every corner: least 49.7 dB (ff_hot, x8). gain at tt, x8: offset -0.07 mV, pedestal moves 5.9 mV per volt of VIN.
   * - R7
     - The clamp and the sense switch overlap at both edges, so the supply shorts into SW at -0.7 V.
     - moderate
     - Break-before-make drive from PG by inverters with skewed thresholds, a split pull-up for the sense switch and a hold capacitor on node A.
     - cycle: least voltage of node A 2.85 V (ss_cold, x8, VIN 3.0 V), on-time tracking error at most 1.44% (ss_hot, x24).
   * - R8
     - Budgeted offset left out the mean and the Ik chain, giving 5.3 to 7.3 mV.
     - moderate
     - The Ik sink and its diode are cascoded, the pair is 40 um2 a device, the pair loads and the reference stack are 8 um long, the bias mirror is 36 um2 a device, and the replica removes the sense path's mean (L6).
     - gain, 30 mismatch samples at tt: x8 from -2.52 to 3.21 mV (mean 0.34 mV, sigma 0.96 mV), x24 from -2.64 to 3.14 mV. The 4 mV stretch is met.
   * - R9
     - The pedestal follows the absolute rppd value.
     - moderate
     - The buffer works from 0.25 V to 1.35 V. Own rows out_zero and out_full hold the absolute output (L5).
     - gain, x8: OUT at 0% and 100% of full scale is 0.274 V and 1.233 V at ff_cold, 0.300 V and 1.259 V at tt, 0.330 V and 1.289 V at ss_hot (x24).
   * - R10
     - Gain error, ramp lag and the clamp's on-resistance share the cycle row's 5%.
     - moderate
     - The clamp is a copy of the sense path, and the gain error stays under 0.1%.
     - cycle at x24: tracking error 1.17% at tt, 1.44% at ss_hot.
   * - R11
     - Chain bandwidth, load-node pole and lowest S1 were misstated.
     - moderate
     - The budget carries the corrected figures.
     - ac at ss_hot, x24, with the extracted core: 16.9 MHz at 10% of full scale and 15.7 MHz at 0%, the least of every corner (limit 15 MHz).
   * - C1
     - A PMOS cascode with its drain at IBIAS cannot hold the pin, so the pin follows VIN and the 1 pF bench capacitance modulates the pedestal (26.5 dB at x8).
     - serious
     - Fixed. An NMOS cascode has its source at IBIAS and its drain at the PMOS mirror diode, and its gate sits on an rhigh divider from VIN (12/23) filtered by 1.9 pF to ground.
     - psrr at ff_hot, x8: the pin carries -29.1 dB of the VIN ripple, and rejection is 49.7 dB. The own row bias_pin_rejection holds the pin at 20 dB or more at every corner (least 29.1 dB).

Review of the first transistor-level cut
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 40

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - L1
     - A full-scale step down missed 100 ns (104.7 ns at ss_hot, x8), because the gain stage's load shared IBN with the precision sinks.
     - serious
     - settle steps the load up and down in one run and prints the worse as settle_ns. The gain stage has its own bias line (IBG). VBP is held to VIN by 0.5 pF and IBN to ground by 1 pF, which removed a slow tail through the 8 um reference stack.
     - settle at every corner: step down at most 51.2 ns, step up at most 38.2 ns (both ss_hot, x24).
   * - L2
     - The estimator shorted the dominant capacitor, so its second poles missed and it could not place the x8 branch.
     - serious
     - The estimator shunts as the reference does (the resistance goes, the capacitor stays, the rest are merged and split), is tested on three circuits against eigenvalues, and is compared with vector-fitted ngspice poles.
     - make estimate at tt: six of eight poles within 25%. The V-to-I second poles miss by -53.3% (x8, full scale) and -54.1% (x24, 10%), because the estimator does not pair a nulling branch's pole with its zero. The Miller branches stay placed from loop_vi runs (doc/estimator.rst). The cascade test circuit misses its second pole and is kept as a listed miss.
   * - L3
     - A RANGE change kicked OUT by up to 0.66 V and took up to 80 ns to recover.
     - serious
     - The switched Miller plate is held at a copy of D1's level in x24, the Miller switch is smaller and has a half-size dummy on RANGEB. A range bench toggles RANGE in an off-time and in an on-time, with the own row range_settle.
     - range at every corner: back in band within 36.9 ns (ss_hot, x8). The largest off-time glitch is 289 mV (ff_hot, x8, x8 to x24), against 0.74 V before these changes.
   * - L4
     - The IBIAS pin sat at 0.31 V, too low for a transistor current sink.
     - serious
     - The bench sinks the pin current through an sg13_hv NMOS mirror fed from 10 uA. The cascode gate divider is 12/23 of VIN. Own row bias_pin_voltage, at least 0.5 V.
     - gain: least pin voltage 0.628 V (ss_cold).
   * - L5
     - OUT exceeded 1.26 V at the slow corners, and no row saw the absolute pedestal.
     - serious
     - Own rows out_zero (0.27 to 0.36 V) and out_full (at most 1.26 V). Ik is trimmed 0.5% low, which centres the pedestal on 0.300 V at tt. make pedestal shows the bandgap bias scheme that holds the pedestal.
     - gain: out_zero 0.274 V (ff_cold) to 0.331 V (ss_hot), met. out_full 1.289 V at ss_hot, x24, missed and listed in signoff/pending with its analysis. With the bandgap scheme OUT at full scale stays at or below 1.263 V (doc/pedestal.rst).
   * - L6
     - Two 4 um2 bias mirror devices dominated the Ik chain's offset.
     - moderate
     - Mirror devices of 36 um2, pair loads and reference stack 8 um long, and the sense-path replica for the mean.
     - gain, 30 samples at tt: 3.21 mV (x8) and 3.14 mV (x24), inside the 4 mV stretch.
   * - L7
     - The sense-device voltage row was judged against a PG driven from beyond the package.
     - moderate
     - PG comes from a bench gate driver (sg13_hv inverter) on the die-side VIN. The hold_drive pull-up and pull-down of pucsen_sense were strengthened.
     - cycle at every corner: 1.0133 to 1.0171 (ff_cold, x8), against 1.0242 to 1.0269 with the new driver alone. Still missed, listed in signoff/pending, six attempts in doc/design_notes.rst.
   * - L8
     - A 60 ns on-time missed the 5% tracking limit.
     - moderate
     - make on-time sweeps the cycle bench's on-time (60, 80, 100 and 120 ns) at tt and the slow corners, and reads the error at the end of each on-time where the blanking leaves no window.
     - make on-time: the least on-time is 80 ns (3.95% at ss_hot, x8). At 60 ns, ss_hot reads 6.0% (x8) and 6.9% (x24) (doc/on_time.rst).
   * - L9
     - Thin margins: 56.9 degrees with slow passives at cold, and M1 and M2 23 mV above saturation at ff_hot.
     - moderate
     - The level shift grew from 20 to 33 kohm and the x24 Miller capacitor from 70 to 80 fF. The buffer pair is 40u/1u, with 0.61 pF and 2.1 kohm of compensation.
     - make crossings: least margin 64.7 degrees (V-to-I, ff_cold_wcs) and 61.5 degrees (buffer, ff_hot_3v0). Saturation margin is 100 mV or more at every locked corner and at four of the six crossings, and 92 mV (XM2, ss_hot_bcs) and 96 mV (XMC2, ff_hot_wcs) at the other two (doc/crossings.rst).
   * - L10
     - Measurement gaps in benches/measure.py.
     - minor
     - sense_peak_mv is read in the on-time windows. psrr reads the pin and sense ripple at every level. The residual sense ripple is an own row. ac prints bw_0_mhz with an own row, and loop_vi includes the 0% level. Each fix has a short test in tests/test_measure.py.
     - cycle: sense_peak_mv at most 112 mV (ss_hot, x8). loop_vi: least margin at 0% is 81.8 degrees. Own rows sense_ripple (-80.4 dB) and bandwidth_at_zero (15.7 MHz) met.
   * - L11
     - make, the first command of the README, stopped with an error after x8.
     - minor
     - make draws the core, runs the cycle bench in both ranges, plots OUT against 0.30 V + G (VIN - SW) into build/main/cycle.png, and exits 0 when function_tt is met, naming the listed rows that missed.
     - make on a clean clone: exit 0, function_tt 1.15% (x8) and 1.17% (x24), sense_device_voltage named as listed.

Review of the built specification
---------------------------------

Figures in this table come from ``make test`` with all five blocks drawn and extracted, unless another command is named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 40

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - M1
     - The estimator's cascade test missed its second pole by +136%, and the V-to-I second poles by -53% and -54%, because coupled nodes were taken alone and nulling-branch poles were counted without their zeros.
     - moderate
     - The coupled-pole rule of Section 6.1 applies inside the recursion to nodes coupled across a transconductance by a gate or drawn capacitance within a decade. A nulling branch's node is paired with its own zero and drops out as a doublet.
     - ``python3 -m pytest tests/test_estimator.py``: the cascade's second pole is 62.9 MHz against 50.6 MHz exact (+24.3%) and passes. ``make estimate``: 7 of 8 poles within 25%; the V-to-I second poles read -47.8% (x8, full scale, listed miss) and -9.9% (x24, 10%) (doc/estimator.rst).
   * - M2
     - doc/layout.rst claimed that extracted figures lean optimistic on bandwidth because of ``pre_layout=0``.
     - minor
     - The claim is replaced with the measured figure and its command.
     - ac at ss_hot, x24 on the extracted core netlist with ``pre_layout=1``: 17.14 MHz against 16.93 MHz as extracted (+1.2%), 15.92 against 15.75 MHz at 0% (doc/layout.rst).
   * - M3
     - out_full stood in signoff/pending with three attempts but without out_of_reach.
     - minor
     - The own row carries out_of_reach with the three attempts' records (doc/attempts), stays in signoff/pending and is printed as unmet.
     - signoff run signoff/pucsen.toml: out_full 1.2887 V at ss_hot, x24, missed, out of reach, listed.
   * - M4
     - The least bandwidth was 15.7 MHz with only the core drawn, and drawing the rest adds capacitance to D1, Y, L and the buffer's nodes.
     - moderate
     - Each block was drawn with its node capacitance against the old estimates (doc/layout.rst). The extracted error amplifier lost its gain stage's model overlap and left 48.6 degrees at ss_cold, x24, so the x24 nulling resistor went from 31 to 26 kohm, which raised both margin and bandwidth.
     - Every block extracted: bandwidth 17.8 MHz and bandwidth_at_zero 16.5 MHz (ss_hot, x24), V-to-I margin 70.7 degrees (ff_cold, x8; 78.2 at ss_cold, x24), buffer margin 62.1 degrees (ff_hot, x8).
   * - M5
     - In discontinuous conduction SW rings one diode above VIN (4.05 V at ff_cold), and the series PMOS with its gate at ground saw it from gate to drain, 12% above VIN.
     - serious
     - The series gate is grounded only while the clamp is open and rests at two NMOS gate-source drops in the off-time, from a pull-up fed by a follower one threshold under VIN (doc/design_notes.rst, Series device gate in a discontinuous ring). The cycle bench has a discontinuous case (``--at discontinuous=1``, 1.8 V output), judged by the own row sense_device_voltage_discontinuous.
     - cycle with discontinuous=1 at every corner, both ranges: SW peaks at 4.14 V (ff_cold), every device that sees SW stays within VIN, and the row reads 1.0103 to 1.0192, the worst being PG and driver nodes above the momentary VIN (the case of L7), listed. Tracking in that case reads 3.2 to 5.7% (worst ss_hot, x24), because the inductor ramps from zero to 90% of full scale at about three times the slope of the continuous case and OUT lags the ramp by its response time. No row judges it, and the datasheet states it.

Review of the drawn IP
----------------------

The landing that drew every block was read and run beyond CI: the cycle bench's discontinuous case, the estimator on the buffer's operating points, a .noise run, the fault list and the model in a converter deck. Figures in this table come from ``make test`` with all five blocks drawn and extracted, with the pair at 20 uA and the faster buffer, unless another command is named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 40

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - N1
     - In discontinuous conduction the tracking error read 5.75% (ss_hot, x24) and 5.48% (x8), over the function row's 5%, and no row judged it. The error is the chain's group delay (13.4 ns at ss_hot) on a ramp three times steeper than in continuous conduction.
     - serious
     - Own rows function_discontinuous (cycle with ``discontinuous=1``, at most 5%) and bandwidth_wide (ac.bw_0_mhz, at least 25 MHz), every corner and range. The bandwidth was raised by P1 to P3, and the cycle bench prints the lag (``lag_ns``, the mean error over the ramp's slope).
     - function_discontinuous: worst 3.86% (ss_hot, x8), 2.9% at tt. bandwidth_wide: worst 26.8 MHz (ss_hot, x24). Lag at ss_hot 8.45 ns (x24) and 9.20 ns (x8).
   * - N2
     - The estimator coupled two nodes through a rounding residue (1.4e-8 S against 1e-4 S of own conductance), dropped the buffer's compensation zero and predicted 32 degrees where ngspice read 67.
     - serious
     - Two nodes couple only through a gate capacitance or drawn capacitor whose amplifier carries at least 0.1 of the smaller node's conductance (Recursive Shunt-Circuit Transformations, Sections 6.1 and 6.2), and extracted wiring never counts as a cross-amplifier capacitance.
     - ``tests/test_estimator.py``: the residue case stays uncoupled in both element orders (93.6 against 89.9 MHz and 135 against 141 MHz from the eigenvalues), and 5e-4 S does couple. ``make estimate`` on the slower buffer: 65.3 against 67.4 degrees. On the faster buffer OUT and the tail form a real coupled pair and the estimate reads 35.9 against 64.9 degrees at tt, a listed miss (doc/estimator.rst).
   * - N3
     - The coupled-pole rule returned two real poles where a common-source stage into a follower has a complex pair (Q about 0.6), and the follower's Cgs was split by the reverse gain.
     - moderate
     - A coupled pair whose quadratic (Section 7.2) has complex roots is returned as a complex pair. The forward split of Section 2.3 is kept, where the gain across the capacitance is at least 0.5.
     - ``tests/test_estimator.py``: 228 MHz, Q 0.72 against 239 MHz, Q 0.63 from the eigenvalues (-4.9%), first pole 10.95 against 11.81 MHz, both orders. Splits on a follower case: reverse 78.8 MHz (-2.6%), forward 83.8 MHz (+3.5%) against 80.9 MHz. The clustered follower's first pole misses by -42.3% and stays in as an expected failure.
   * - N4
     - No planted fault guarded the V-to-I loop's phase margin once the error amplifier was drawn.
     - moderate
     - Fault ``null_resistor_stale``: the x24 nulling resistor entered at l=24u, its length before the pair current was doubled, in the schematic and the layout script alike.
     - ``signoff run signoff/pucsen.toml``: caught by phase_margin_vi, 47.3 degrees at ss_cold, x24. The other faults: buffer_miller_length 13.1 MHz (model_least_bandwidth), clamp_gate_on_pg 348% (function_tt), ik_unit_missing 0.262 V (out_zero).
   * - N5
     - The datasheet gave the offset at typical only, while the pedestal's shift under a fixed pin current adds about 3.7 mV in x8 at the slow, hot corners.
     - moderate
     - ``make offset-corners`` runs the 30 samples at every corner, both ranges, with the fixed pin current and with the bandgap-over-rppd scheme (doc/offset_corners.rst), and the datasheet gives it.
     - Worst mean plus three sigma: 7.51 mV (x8) and 4.30 mV (x24) with the fixed current, at ss_hot; 4.37 mV (x8) and 3.21 mV (x24) with the bandgap scheme.
   * - N6
     - The datasheet gave no noise.
     - moderate
     - A noise bench (``benches/noise.sp``, .noise from the load current to OUT, divided by the simulated gain) that checks rppd makes its thermal noise, run by ``make noise`` at tt and ss_hot before and after the bandwidth change (doc/noise.rst), marked as .noise estimates.
     - rppd unit against 4kTR: ratio 1.000. At tt, x24: 14.1 nV/rtHz at 1 MHz and 78 uV rms over 29.8 MHz before, 12.5 nV/rtHz and 92 uV rms over 51.1 MHz after. Worst after: 19.8 nV/rtHz and 119 uV rms (ss_hot, x8).
   * - N7
     - The model stopped with 'timestep too small' on its implicit-equation nodes under PG switching, and in a behavioural buck every run with the default solver stopped at a PG edge.
     - serious
     - Each section is two lags on their own capacitors, the switches and limits are smooth and bounded, and the supply path's derivatives roll off at 1 GHz. A committed converter deck (``benches/model/converter.sp``, ``make converter``) and a 20 us switching test in CI; the datasheet's model section says how parameters, IBIAS and the offsets are used.
     - ``make converter`` on the refitted cards: 20 of 20 runs complete with the default solver in at most 1.4 s, error at the trip -4.12% to +2.15% of full scale, dynamic part -0.74% to -1.43%. ``tests/test_model_switching.py`` passes in CI. model_bandwidth: worst -7.0% (ff_cold, x24).

Review of the bandwidth plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 40

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - P1
     - With the crossover doubled, S1 and S1_TAP carried about 0.53 pF, mostly the sense-path replica, behind about 0.56 kohm, a pole near 540 MHz that costs 20 degrees at the highest loop factor.
     - serious
     - The replica is folded into the VIN-side tap switches (47.4 um against 60 um for the sense side, 125 against 98 ohm at tt), so S1 is the tap switches' drain and M1's source. S1 and B are nodes of the estimator's V-to-I loop.
     - loop_vi, x8, full scale, ff_cold: 63.4 degrees at 96 MHz with every block extracted (70.7 degrees at 89.5 MHz before, at half the pair current). The mean offset at tt stays at 0.01 mV (x8) and -0.03 mV (x24) (``make plots``).
   * - P2
     - The poles around D1 and Y leave about 53 degrees at x24, full scale, ff_cold if only the pair current moves.
     - serious
     - The pass device is half as wide (40u, 65 fF off Y). The gain stage stays at 80 uA and was narrowed from 48u to 24u, which lowers D1 for the cascode's headroom and unloads D1; the loop then met its margin without the planned 1.5 times gm. The nulling resistors went to 17.5 and 9.3 kohm and the x24 Miller capacitor to 70 fF (doc/design_notes.rst).
     - loop_vi: least 62.5 degrees (ff_cold, x24, full scale). Supply current 0.558 mA at tt (pair +20 uA, buffer +56 uA, gain stage unchanged) against 0.66 mA budgeted.
   * - P3
     - The stage targets summed to more than 8.5 ns of lag, and PAIR_GATE was missing from the budget.
     - serious
     - The lag is budgeted as 1/wu for each loop plus 1/w for each pole outside them, and the cycle bench prints the measured lag. The buffer's lag is measured (2.28 ns at ss_hot) rather than taken as 1/wu (2.04 ns), because its nulling zero sits below the crossover.
     - V-to-I crossover at ss_hot, x24: 28.6 MHz at 0% and 31.7 MHz at 10% (target 45). Buffer: 78.2 MHz at ss_hot (target 70). Lag at ss_hot: 8.45 ns (x24), 9.20 ns (x8), listed in ``signoff/pending`` as chain_lag; ac group delay at 1 MHz, 0%: 10.3 and 10.7 ns. Bandwidth 26.8 MHz worst.
   * - P4
     - The nulling loop's section budgeted 15 MHz and 55 degrees and left out that the auxiliary pair's current adds to the loop's transconductance.
     - serious
     - The section now budgets 25 MHz, 8.5 ns and 60 degrees. The auxiliary pair, its update gain and the compensation are sized when the chopped low range is built, for the pair current that this landing sets.
     - Not run yet: pucsen_null is not built (``signoff/pending``). The pair current it is sized for is 20 uA, gm1 0.151 mS at ss_hot and 0.213 mS at ss_cold (operating point of the ac bench, schematic).

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 40

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - W1
     - No wake-up time was given, and the 1.6% device-voltage excess was not limited to steady switching.
     - moderate
     - A wake-up row and hold-off sentence; first turn-on from SW near ground written as failing.
     - make wake-up: 3.20 us (ss_cold, x24).

Review of the chopped low range plan
------------------------------------

These findings were made on the plan of the chopped low range (architecture.md, Chopped low range). The cell pucsen_null is not built yet and stands in ``signoff/pending``, so none of them has been run. Each row names the run that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 40

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Run and figure
   * - X1
     - 200 ohm chopper switches on D1 and the diode node would add about 0.6 pF to D1 and move the diode-node pole from about 90 to 40 MHz.
     - serious
     - No switch in the wideband path. The nulling loop injects at the cascode sources and reads S1 and S2 through small gates.
     - Not run yet: loop_vi and ac with pucsen_null in the circuit.
   * - X2
     - A chopper that alternates the offset between on-times leaves the cycle-by-cycle limit as it was and drives a period-two pattern (about 17% of full scale in the valley current).
     - serious
     - The offset is nulled in the amplifier by a slow loop, so every on-time carries the same, nulled offset.
     - Not run yet: null bench and the null-converge run.
   * - X3
     - Benches that hold PG fixed never clock the flip-flop, and Newton's method can return the latch's balanced solution.
     - serious
     - The flip-flop's outputs are printed, and a level between 20% and 80% of VIN fails (own row).
     - Not run yet: flip-flop level row in the null bench at every corner.
   * - X4
     - A swap at the rising PG edge coincides with a 0.86 V fall still 6.4 mV off 70 ns later, and above 80% duty the off-time is under 100 ns.
     - moderate
     - The loop integrates only in a window a fixed delay after the rising edge, and the datasheet states the least off-time that updates.
     - Not run yet: make null-off-time.
   * - X5
     - The terms outside the chopper (top units, Ik chain, buffer) leave about 0.6 mV at three sigma in x24, so a 0.5 mV aim is out of reach.
     - moderate
     - The nulled-offset target is 1 mV.
     - Not run yet: null_offset row, 30 samples at tt, both ranges.
   * - Y1
     - A window that ends at the falling PG edge weighs each phase by its off-time, so pulse skipping or alternating off-times leave up to 3 mV.
     - serious
     - A fixed-length window from a one-shot, the phase toggled only after a completed window, no update after a short off-time; the null bench prints half the difference between the phases.
     - Not run yet: null bench, half the difference between the phases.
   * - Y2
     - The clamp breaks about 1 ns after the falling PG edge while a mid-rail window gate trips later, and a RANGE edge inside the window moves the correction by about 1.8 mV.
     - serious
     - The falling PG edge reaches the clamp driver through the window's closed state, and a RANGE edge closes the window and restarts its delay.
     - Not run yet: cycle and range benches with pucsen_null in the circuit.
   * - Y3
     - With PG held low the integrator floats to a rail in ngspice and on silicon powers up at a rail (an 8 mV correction for about 68 updates).
     - serious
     - A preset holds the integrator at mid-scale and sets the flip-flop at power-on and after PG has been low for about 2 us.
     - Not run yet: every bench that holds PG low, with the flip-flop levels printed.
   * - Y4
     - A correction injected at the cascode sources changes the string currents and leaves 8% (x24) to 19% (x8) of the pair's offset.
     - moderate
     - The correction steers a small auxiliary pair beside M1 and M2, and the sinks are raised by its common-mode current.
     - Not run yet: null_offset in both ranges.
