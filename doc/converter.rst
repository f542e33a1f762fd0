The model in a buck converter
=============================

This page is written by ``make converter`` (``design/datasheet/converter.py``), so change the script or the deck rather than the page.

The deck ``benches/model/converter.sp`` drops the Verilog-A model into a 2 MHz peak-current-mode buck, as a converter designer would. A behavioural power switch (1.2 ohm in x8, 0.4 ohm in x24, so that G times its on-resistance is 9.6 V/A in both ranges) feeds a 10 uH inductor, a Schottky diode and a 1.8 V output on 10 uF. A clock sets the latch every 500 ns and stays high for 40 ns of leading-edge blanking, and a comparator resets it when the model's OUT reaches the command less a compensation ramp of half the inductor's down-slope. The latch drives PG with 2 ns edges. The supply has 50 mohm of source resistance and 10 uF on VIN, so VIN carries the switching ripple. The command places the peak at 90% of full scale in continuous conduction and at 30% in discontinuous conduction, where the inductor current returns to zero in every cycle and SW rings. Each run lasts 40 us with ngspice's default solver and its default options, on the committed card of the corner at the corner's supply.

The error is OUT at the comparator's trip against 0.30 V + G (VIN - SW) at the same instant, referred to the sense input, over the 60 trips after 10 us, as a mean in mV and as a share of full scale (FS, 120 mV in x8 and 40 mV in x24). The static part is what the card's DC transfer gives at the same sense voltage: its offset, which carries the corner's pedestal shift, its gain and square term, and the bias drop of A through the sense switch. The dynamic part is the rest, mostly the lag of OUT behind the sense ramp. The off-time column gives the largest VIN - A once PG has been high for 20 ns, where A is the model's sense node. It equals the bias current through the clamp, and a leak of SW into A would add a share of the 3.3 to 4.3 V between VIN and SW.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Conduction
     - Trips
     - Sense at trip (% of FS)
     - Error, mean (mV)
     - Error, mean (% of FS)
     - Error, worst (% of FS)
     - Static (% of FS)
     - Dynamic (% of FS)
     - Off-time VIN - A (mV)
     - Run time (s)
   * - tt
     - x8
     - continuous
     - 60
     - 91.5
     - -1.366
     - -1.14
     - -1.14
     - -0.22
     - -0.92
     - 0.554
     - 1.0
   * - tt
     - x8
     - discontinuous
     - 60
     - 30.3
     - -1.500
     - -1.25
     - -1.25
     - -0.19
     - -1.06
     - 0.554
     - 1.1
   * - tt
     - x24
     - continuous
     - 60
     - 91.4
     - -0.427
     - -1.07
     - -1.07
     - -0.13
     - -0.94
     - 0.554
     - 1.1
   * - tt
     - x24
     - discontinuous
     - 60
     - 30.0
     - -0.460
     - -1.15
     - -1.15
     - -0.10
     - -1.05
     - 0.554
     - 0.9
   * - ss_cold
     - x8
     - continuous
     - 60
     - 88.8
     - +2.040
     - +1.70
     - +1.70
     - +2.44
     - -0.74
     - 0.668
     - 1.0
   * - ss_cold
     - x8
     - discontinuous
     - 60
     - 30.2
     - +1.950
     - +1.63
     - +1.63
     - +2.46
     - -0.84
     - 0.668
     - 1.2
   * - ss_cold
     - x24
     - continuous
     - 60
     - 88.6
     - +0.728
     - +1.82
     - +1.82
     - +2.56
     - -0.74
     - 0.668
     - 1.1
   * - ss_cold
     - x24
     - discontinuous
     - 60
     - 29.8
     - +0.710
     - +1.77
     - +1.77
     - +2.58
     - -0.81
     - 0.668
     - 1.2
   * - ss_hot
     - x8
     - continuous
     - 60
     - 88.5
     - +2.455
     - +2.05
     - +2.05
     - +3.03
     - -0.98
     - 0.886
     - 1.2
   * - ss_hot
     - x8
     - discontinuous
     - 60
     - 29.9
     - +2.306
     - +1.92
     - +1.92
     - +3.06
     - -1.14
     - 0.886
     - 1.2
   * - ss_hot
     - x24
     - continuous
     - 60
     - 88.2
     - +0.858
     - +2.15
     - +2.15
     - +3.17
     - -1.02
     - 0.886
     - 1.2
   * - ss_hot
     - x24
     - discontinuous
     - 60
     - 29.5
     - +0.823
     - +2.06
     - +2.06
     - +3.20
     - -1.14
     - 0.886
     - 1.1
   * - ff_cold
     - x8
     - continuous
     - 60
     - 94.3
     - -4.826
     - -4.02
     - -4.02
     - -3.15
     - -0.87
     - 0.374
     - 1.4
   * - ff_cold
     - x8
     - discontinuous
     - 60
     - 31.7
     - -4.921
     - -4.10
     - -4.10
     - -3.10
     - -1.00
     - 0.374
     - 1.2
   * - ff_cold
     - x24
     - continuous
     - 60
     - 94.2
     - -1.582
     - -3.96
     - -3.96
     - -3.08
     - -0.87
     - 0.374
     - 1.1
   * - ff_cold
     - x24
     - discontinuous
     - 60
     - 31.5
     - -1.607
     - -4.02
     - -4.02
     - -3.05
     - -0.97
     - 0.374
     - 1.3
   * - ff_hot
     - x8
     - continuous
     - 60
     - 94.3
     - -4.766
     - -3.97
     - -3.98
     - -2.76
     - -1.21
     - 0.516
     - 1.0
   * - ff_hot
     - x8
     - discontinuous
     - 60
     - 31.7
     - -4.943
     - -4.12
     - -4.12
     - -2.71
     - -1.41
     - 0.516
     - 1.4
   * - ff_hot
     - x24
     - continuous
     - 60
     - 94.2
     - -1.576
     - -3.94
     - -3.94
     - -2.69
     - -1.25
     - 0.516
     - 1.1
   * - ff_hot
     - x24
     - discontinuous
     - 60
     - 31.5
     - -1.627
     - -4.07
     - -4.07
     - -2.64
     - -1.43
     - 0.516
     - 1.2

20 of 20 runs completed. The largest error at a trip is -4.12% of full scale, its largest dynamic part -1.43%, the largest off-time VIN - A is 0.886 mV, and the longest run took 1.4 s.

.. figure:: plot_converter.png

   Two cycles at tt, x8, in continuous and in discontinuous conduction. A follows SW while the switch is on and holds at VIN while PG is high, also while SW rings in discontinuous conduction.

Failures
--------

Every run completed.
