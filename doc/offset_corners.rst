Offset over the corners
=======================

This page is written by ``make offset-corners`` (``design/datasheet/offset_corners.py``), so change the script rather than the page.

The specification states the offset from 30 mismatch samples at typical. A converter designer budgets the current limit over every corner, so the gain bench runs its 30 samples (seed fixed by signoff) at each corner as well, in both ranges and with both bias schemes of the pedestal page. With the fixed 10 uA pin current the pedestal follows the absolute rppd value, and its shift divided by the gain adds to the input-referred offset. With the bandgap-over-rppd pin current the pedestal holds, and the spread is left to mismatch and the sense path. The offset is the intercept of the two-point fit at 10% and 90% of full scale, referred to the sense input.

You rebuild the table with ``make offset-corners``, which calls::

    signoff sim signoff/pucsen.toml gain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 6 --out build/offset_corners --at nominal_gain=8,24 --at bias_scheme=0,1 --samples 30

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Mean, fixed (mV)
     - Sigma, fixed (mV)
     - Mean + 3 sigma, fixed (mV)
     - Mean, bandgap (mV)
     - Sigma, bandgap (mV)
     - Mean + 3 sigma, bandgap (mV)
   * - tt
     - x8
     - +0.01
     - 1.23
     - 3.69
     - -0.16
     - 1.25
     - 3.92
   * - tt
     - x24
     - -0.03
     - 1.00
     - 3.04
     - -0.09
     - 1.01
     - 3.12
   * - ss_cold
     - x8
     - +2.80
     - 1.27
     - 6.62
     - -0.58
     - 1.26
     - 4.37
   * - ss_cold
     - x24
     - +0.90
     - 1.00
     - 3.91
     - -0.23
     - 0.99
     - 3.21
   * - ss_hot
     - x8
     - +3.85
     - 1.22
     - 7.51
     - -0.17
     - 1.21
     - 3.80
   * - ss_hot
     - x24
     - +1.27
     - 1.01
     - 4.30
     - -0.07
     - 0.99
     - 3.05
   * - ff_cold
     - x8
     - -3.29
     - 1.22
     - 6.95
     - +0.05
     - 1.29
     - 3.90
   * - ff_cold
     - x24
     - -1.14
     - 0.99
     - 4.12
     - -0.03
     - 1.02
     - 3.10
   * - ff_hot
     - x8
     - -2.69
     - 1.17
     - 6.21
     - +0.24
     - 1.24
     - 3.95
   * - ff_hot
     - x24
     - -0.93
     - 1.00
     - 3.92
     - +0.05
     - 1.03
     - 3.14

The worst absolute mean plus three sigma is 7.51 mV in x8 and 4.30 mV in x24 with the fixed pin current, and 4.37 mV in x8 and 3.21 mV in x24 with the bandgap-over-rppd current. The specification's 6 mV (stretch 4 mV) applies at typical.
