Design review
=============

The plan was reviewed before any circuit was designed, and a second set of cases was read against it later. Every case is listed below with the circuit change or bench condition that answers it and the run that covers it. Figures come from ``signoff run signoff/pucsen.toml`` on the transistor-level schematic (the core is not drawn yet), unless another command is named.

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
     - The psrr bench drives PG's low level with the same ripple, so the switch's Vsg holds and the sense voltage stays put.
     - psrr at x8, ss_cold: residual sense ripple -82.0 dB (limit -60 dB), rejection 47.7 dB at 90% of full scale.
   * - R2
     - A load step behind the inductor ramps over microseconds, so settle_ns would read the inductor.
     - serious
     - Every bench but cycle loads SW with a current source stepped in 2 ns.
     - settle: VIN - SW rises in 1.58 ns (10% to 90%) at tt, x8, and 1.59 ns at ss_hot, x24.
   * - R3
     - With SW caught at -0.7 V, the sense switch saw VIN + 0.7 V (4.3 V at ff_cold).
     - serious
     - A series PMOS with its gate at GND and its well on its source sits between SW and the sense switch and stops its inner node near 0.5 V.
     - cycle at ff_cold, x8: largest device voltage 3.71 V against VIN 3.6 V. The off-time stress is gone, but gate-driver nodes overshoot the momentary VIN by 2.3 to 2.7% at the PG edges (row sense_device_voltage, listed in signoff/pending).
   * - R4
     - A matched switch in series with Rin carries the signal current and costs 2.9% (tt) to 4.8% (ss_hot) of gain at x24.
     - serious
     - Nothing sits in series with Rin. The sense path is 1000 um of series PMOS plus a 1000 um switch, about 11 ohm at tt.
     - gain at ss_hot, x24: gain error -0.036%, sense path 17.3 ohm. At tt the sense path is 11.1 ohm.
   * - R5
     - The loop factor spans 0.13 to 0.61, and one Miller capacitor sized for the lowest leaves 34 degrees at the highest.
     - serious
     - The Miller capacitor is split into a 70 fF branch that is always in and a 110 fF branch switched in for x8, each with its own nulling resistor.
     - loop_vi: 62.2 degrees at ff_cold, x8 full scale, 84.9 degrees at ss_hot, x24 10%. The estimator's first pole is within 8 to 11% of ngspice at typical (doc/estimator.rst).
   * - R6
     - A VIN-referenced IBIAS pin with 1 pF of bench capacitance puts 2 MHz ripple into Ik (26.5 dB at x8).
     - serious
     - The pin is the source of an NMOS cascode whose gate sits on a filtered divider (case C1 below).
     - psrr with the 10 Mohm and 1 pF bench source at every corner: least 46.0 dB (ff_hot, x8). gain at tt, x8: offset 0.79 mV, pedestal moves 4.1 mV per volt of VIN.
   * - R7
     - The clamp and the sense switch overlap at both edges, so the supply shorts into SW at -0.7 V.
     - moderate
     - Break-before-make drive from PG by inverters with skewed thresholds, a split pull-up for the sense switch and a hold capacitor on node A.
     - cycle at ss_hot, x8: least voltage of node A 2.87 V (VIN 3.0 V), on-time tracking error 1.67%.
   * - R8
     - Budgeted offset left out the mean and the Ik chain, giving 5.3 to 7.3 mV.
     - moderate
     - The Ik sink and its diode are cascoded, the pair is 40 um2 a device, and the D1 and D2 sinks are both cascoded.
     - gain, 30 mismatch samples at tt: x8 mean 1.00 mV, sigma 1.51 mV, limits -3.52 to 5.53 mV; x24 mean 0.53 mV, sigma 1.13 mV. The 4 mV stretch is missed.
   * - R9
     - The pedestal follows the absolute rppd value.
     - moderate
     - No row depends on the absolute pedestal, and the buffer works from 0.25 V to 1.35 V.
     - gain, x8: OUT at 0% and 100% of full scale is 0.279 V and 1.238 V at ff_cold, 0.307 V and 1.266 V at tt, 0.340 V and 1.299 V at ss_hot.
   * - R10
     - Gain error, ramp lag and the clamp's on-resistance share the cycle row's 5%.
     - moderate
     - The clamp is a copy of the sense path, and the gain error stays under 0.1%.
     - cycle at x24: tracking error 1.34% at tt, 1.77% at ss_hot.
   * - R11
     - Chain bandwidth, load-node pole and lowest S1 were misstated.
     - moderate
     - The budget carries the corrected figures.
     - ac at ss_hot, x24, 10% of full scale: 20.9 MHz, the least of every corner (limit 15 MHz).
   * - C1
     - A PMOS cascode with its drain at IBIAS cannot hold the pin, so the pin follows VIN and the 1 pF bench capacitance modulates the pedestal (26.5 dB at x8).
     - serious
     - Fixed. An NMOS cascode has its source at IBIAS and its drain at the PMOS mirror diode, and its gate sits on an rhigh divider from VIN filtered by 1.9 pF to ground.
     - psrr at ff_hot, x8: the pin carries -31.3 dB of the VIN ripple, and rejection is 46.0 dB, the least of every corner. The project's own row bias_pin_rejection holds the pin at 20 dB or more at every corner (least 31.3 dB).
