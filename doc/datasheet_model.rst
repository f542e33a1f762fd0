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
     - 44.76
     - 46.42
     - 5.29
     - -0.052
     - -0.054
     - 0.01
     - 48.07
     - 48.84
   * - tt
     - x24
     - 42.39
     - 43.82
     - 3.75
     - -0.046
     - -0.046
     - 0.01
     - 56.78
     - 57.67
   * - ss_cold
     - x8
     - 41.63
     - 42.75
     - 4.63
     - -0.047
     - -0.049
     - -0.00
     - 46.51
     - 47.11
   * - ss_cold
     - x24
     - 41.35
     - 42.49
     - 3.89
     - -0.042
     - -0.043
     - -0.00
     - 55.12
     - 55.75
   * - ss_hot
     - x8
     - 30.99
     - 31.56
     - 2.82
     - -0.064
     - -0.066
     - -0.05
     - 48.57
     - 49.41
   * - ss_hot
     - x24
     - 29.19
     - 29.95
     - 3.40
     - -0.059
     - -0.059
     - -0.04
     - 56.96
     - 57.70
   * - ff_cold
     - x8
     - 64.97
     - 68.74
     - -6.34
     - -0.079
     - -0.083
     - 0.03
     - 47.96
     - 48.54
   * - ff_cold
     - x24
     - 60.85
     - 62.06
     - -7.00
     - -0.066
     - -0.066
     - 0.04
     - 56.84
     - 57.68
   * - ff_hot
     - x8
     - 44.78
     - 45.82
     - 2.85
     - -0.087
     - -0.088
     - 0.07
     - 49.99
     - 50.94
   * - ff_hot
     - x24
     - 39.99
     - 41.06
     - 3.63
     - -0.073
     - -0.072
     - 0.07
     - 58.93
     - 59.85

