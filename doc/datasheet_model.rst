.. This table is written by make datasheet-rows (design/datasheet/rows.py) from the model
   bench's runs in make test, so change the script or rerun it rather than editing the table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Bandwidth, transistors (MHz)
     - Bandwidth, model (MHz)
     - Worst bandwidth error (%)
     - Gain error, transistors (%)
     - Gain error, model (%)
     - OUT at zero, model less transistors (mV)
     - Rejection at 2 MHz, transistors (dB)
     - Rejection at 2 MHz, model (dB)
   * - tt
     - x8
     - 28.49
     - 28.53
     - 0.45
     - -0.049
     - -0.051
     - -0.00
     - 50.26
     - 50.83
   * - tt
     - x24
     - 24.52
     - 24.90
     - 1.78
     - -0.042
     - -0.043
     - -0.00
     - 57.94
     - 60.33
   * - ss_cold
     - x8
     - 27.74
     - 28.00
     - 1.50
     - -0.039
     - -0.041
     - -0.01
     - 49.75
     - 50.38
   * - ss_cold
     - x24
     - 24.97
     - 25.44
     - 2.48
     - -0.034
     - -0.035
     - -0.01
     - 57.03
     - 57.79
   * - ss_hot
     - x8
     - 19.80
     - 20.05
     - 2.39
     - -0.050
     - -0.052
     - -0.04
     - 50.12
     - 51.17
   * - ss_hot
     - x24
     - 16.89
     - 17.25
     - 3.39
     - -0.046
     - -0.046
     - -0.04
     - 57.36
     - 57.55
   * - ff_cold
     - x8
     - 40.32
     - 39.58
     - -1.86
     - -0.083
     - -0.086
     - 0.02
     - 50.27
     - 50.58
   * - ff_cold
     - x24
     - 35.25
     - 35.39
     - 3.10
     - -0.068
     - -0.068
     - 0.02
     - 58.48
     - 59.58
   * - ff_hot
     - x8
     - 27.38
     - 26.82
     - -2.05
     - -0.094
     - -0.095
     - 0.02
     - 50.00
     - 50.84
   * - ff_hot
     - x24
     - 22.25
     - 21.99
     - 1.62
     - -0.079
     - -0.079
     - 0.02
     - 59.07
     - 59.64

