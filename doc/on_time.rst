Minimum on-time
===============

This page is written by ``make on-time`` (``design/datasheet/on_time.py``), so change the script rather than the page.

OUT follows the sense voltage only once the loop has recovered from the turn-on edge, so a converter that trips its peak-current comparator early in the on-time reads an error. The cycle bench is run here at shorter on-times (``on_time_ns``). It sets the stiff output rail to the value whose duty gives that on-time at 2 MHz, so the inductor current still ramps from 67% to 90% of full scale. Below about 90 ns that rail is negative, which the bench accepts because SW still swings between VIN less the switch drop and one diode below ground.

The function rows blank the first 100 ns after turn-on, so an on-time of 100 ns or less has no window for ``track_error_pct`` (the cycle measurement stops with an error there). The sweep therefore also reads ``end_error_pct``, the largest error over the last 20 ns of each on-time, where a peak-current comparator trips. The least on-time is the shortest one from which every longer on-time holds the 5% limit of the function rows in both figures. At the same ripple a shorter on-time has a steeper ramp, so OUT lags further behind it and the error at the end of the on-time grows.

You run the sweep with ``make on-time``, which calls::

    signoff sim signoff/pucsen.toml cycle --corner tt,ss_cold,ss_hot -j 2 --out build/on_time --at nominal_gain=8,24 --at on_time_ns=60,80,100,120

and reads each run's ``cycle.dat`` with ``benches/measure.py``. The figures are from the extracted pucsen_core and the schematics of the other blocks.

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Asked on-time (ns)
     - Measured on-time (ns)
     - end_error_pct (%)
     - track_error_pct (%)
   * - tt
     - x8
     - 60
     - 59.1
     - 2.92
     - within blanking
   * - tt
     - x8
     - 80
     - 79.1
     - 2.26
     - within blanking
   * - tt
     - x8
     - 100
     - 99.1
     - 1.85
     - within blanking
   * - tt
     - x8
     - 120
     - 119.1
     - 1.58
     - 1.58
   * - tt
     - x24
     - 60
     - 59.1
     - 2.47
     - within blanking
   * - tt
     - x24
     - 80
     - 79.1
     - 1.94
     - within blanking
   * - tt
     - x24
     - 100
     - 99.1
     - 1.61
     - within blanking
   * - tt
     - x24
     - 120
     - 119.1
     - 1.38
     - 1.38
   * - ss_cold
     - x8
     - 60
     - 59.1
     - 2.89
     - within blanking
   * - ss_cold
     - x8
     - 80
     - 79.1
     - 2.24
     - within blanking
   * - ss_cold
     - x8
     - 100
     - 99.1
     - 1.84
     - within blanking
   * - ss_cold
     - x8
     - 120
     - 119.1
     - 1.56
     - 1.56
   * - ss_cold
     - x24
     - 60
     - 59.1
     - 2.43
     - within blanking
   * - ss_cold
     - x24
     - 80
     - 79.1
     - 1.90
     - within blanking
   * - ss_cold
     - x24
     - 100
     - 99.1
     - 1.57
     - within blanking
   * - ss_cold
     - x24
     - 120
     - 119.1
     - 1.34
     - 1.34
   * - ss_hot
     - x8
     - 60
     - 58.9
     - 3.73
     - within blanking
   * - ss_hot
     - x8
     - 80
     - 78.9
     - 2.89
     - within blanking
   * - ss_hot
     - x8
     - 100
     - 98.9
     - 2.37
     - within blanking
   * - ss_hot
     - x8
     - 120
     - 118.9
     - 2.02
     - 2.02
   * - ss_hot
     - x24
     - 60
     - 58.9
     - 3.20
     - within blanking
   * - ss_hot
     - x24
     - 80
     - 78.9
     - 2.49
     - within blanking
   * - ss_hot
     - x24
     - 100
     - 98.9
     - 2.07
     - within blanking
   * - ss_hot
     - x24
     - 120
     - 118.9
     - 1.78
     - 1.78

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Least on-time (ns)
   * - tt
     - x8
     - 60
   * - tt
     - x24
     - 60
   * - ss_cold
     - x8
     - 60
   * - ss_cold
     - x24
     - 60
   * - ss_hot
     - x8
     - 60
   * - ss_hot
     - x24
     - 60

The least on-time that holds the 5% limit at every swept corner and in both ranges is 60 ns.
