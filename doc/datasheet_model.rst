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
     - 28.95
     - 28.91
     - -0.58
     - -0.048
     - -0.050
     - -0.00
     - 49.93
     - 49.99
   * - tt
     - x24
     - 25.86
     - 26.15
     - 1.37
     - -0.041
     - -0.042
     - -0.00
     - 58.41
     - 58.51
   * - ss_cold
     - x8
     - 28.18
     - 28.40
     - 1.34
     - -0.038
     - -0.040
     - -0.01
     - 49.57
     - 49.91
   * - ss_cold
     - x24
     - 26.17
     - 26.64
     - 2.44
     - -0.034
     - -0.034
     - -0.01
     - 57.66
     - 57.93
   * - ss_hot
     - x8
     - 20.17
     - 20.40
     - 2.17
     - -0.049
     - -0.051
     - -0.04
     - 49.66
     - 50.08
   * - ss_hot
     - x24
     - 17.76
     - 18.08
     - 3.09
     - -0.045
     - -0.045
     - -0.04
     - 58.31
     - 58.69
   * - ff_cold
     - x8
     - 40.86
     - 40.11
     - -1.84
     - -0.082
     - -0.085
     - 0.02
     - 49.96
     - 49.77
   * - ff_cold
     - x24
     - 37.26
     - 36.91
     - 1.86
     - -0.067
     - -0.067
     - 0.02
     - 58.58
     - 58.46
   * - ff_hot
     - x8
     - 27.88
     - 27.23
     - -2.34
     - -0.093
     - -0.094
     - 0.02
     - 49.45
     - 50.04
   * - ff_hot
     - x24
     - 23.60
     - 23.24
     - -1.55
     - -0.078
     - -0.077
     - 0.02
     - 59.21
     - 59.99

