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
     - 91.9
     - -1.795
     - -1.50
     - -1.50
     - -0.21
     - -1.29
     - 0.445
     - 0.8
   * - tt
     - x8
     - discontinuous
     - 60
     - 30.7
     - -1.976
     - -1.65
     - -1.65
     - -0.18
     - -1.46
     - 0.445
     - 1.2
   * - tt
     - x24
     - continuous
     - 60
     - 91.9
     - -0.644
     - -1.61
     - -1.61
     - -0.19
     - -1.43
     - 0.445
     - 0.9
   * - tt
     - x24
     - discontinuous
     - 60
     - 30.6
     - -0.695
     - -1.74
     - -1.74
     - -0.16
     - -1.58
     - 0.445
     - 1.0
   * - ss_cold
     - x8
     - continuous
     - 60
     - 89.1
     - +1.717
     - +1.43
     - +1.43
     - +2.42
     - -0.98
     - 0.538
     - 1.1
   * - ss_cold
     - x8
     - discontinuous
     - 60
     - 30.4
     - +1.591
     - +1.33
     - +1.33
     - +2.44
     - -1.11
     - 0.538
     - 1.2
   * - ss_cold
     - x24
     - continuous
     - 60
     - 89.0
     - +0.544
     - +1.36
     - +1.36
     - +2.44
     - -1.08
     - 0.538
     - 1.0
   * - ss_cold
     - x24
     - discontinuous
     - 60
     - 30.2
     - +0.513
     - +1.28
     - +1.28
     - +2.45
     - -1.17
     - 0.538
     - 1.1
   * - ss_hot
     - x8
     - continuous
     - 60
     - 88.9
     - +1.920
     - +1.60
     - +1.60
     - +2.99
     - -1.39
     - 0.713
     - 1.0
   * - ss_hot
     - x8
     - discontinuous
     - 60
     - 30.4
     - +1.701
     - +1.42
     - +1.42
     - +3.02
     - -1.60
     - 0.713
     - 1.1
   * - ss_hot
     - x24
     - continuous
     - 60
     - 88.9
     - +0.579
     - +1.45
     - +1.45
     - +3.02
     - -1.57
     - 0.713
     - 0.9
   * - ss_hot
     - x24
     - discontinuous
     - 60
     - 30.2
     - +0.520
     - +1.30
     - +1.30
     - +3.04
     - -1.74
     - 0.713
     - 1.0
   * - ff_cold
     - x8
     - continuous
     - 60
     - 94.6
     - -5.166
     - -4.31
     - -4.31
     - -3.10
     - -1.20
     - 0.301
     - 1.0
   * - ff_cold
     - x8
     - discontinuous
     - 60
     - 31.9
     - -5.294
     - -4.41
     - -4.41
     - -3.06
     - -1.35
     - 0.301
     - 1.2
   * - ff_cold
     - x24
     - continuous
     - 60
     - 94.6
     - -1.755
     - -4.39
     - -4.39
     - -3.08
     - -1.31
     - 0.301
     - 1.0
   * - ff_cold
     - x24
     - discontinuous
     - 60
     - 31.9
     - -1.794
     - -4.49
     - -4.49
     - -3.04
     - -1.44
     - 0.301
     - 1.2
   * - ff_hot
     - x8
     - continuous
     - 60
     - 94.7
     - -5.340
     - -4.45
     - -4.46
     - -2.73
     - -1.72
     - 0.415
     - 1.1
   * - ff_hot
     - x8
     - discontinuous
     - 60
     - 32.1
     - -5.590
     - -4.66
     - -4.66
     - -2.68
     - -1.98
     - 0.415
     - 1.1
   * - ff_hot
     - x24
     - continuous
     - 60
     - 94.8
     - -1.850
     - -4.62
     - -4.63
     - -2.70
     - -1.93
     - 0.415
     - 1.1
   * - ff_hot
     - x24
     - discontinuous
     - 60
     - 32.2
     - -1.930
     - -4.83
     - -4.83
     - -2.66
     - -2.17
     - 0.415
     - 1.1

20 of 20 runs completed. The largest error at a trip is -4.83% of full scale, its largest dynamic part -2.17%, the largest off-time VIN - A is 0.713 mV, and the longest run took 1.2 s.

.. figure:: plot_converter.png

   Two cycles at tt, x8, in continuous and in discontinuous conduction. A follows SW while the switch is on and holds at VIN while PG is high, also while SW rings in discontinuous conduction.

Failures
--------

Every run completed.
