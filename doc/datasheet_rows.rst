.. This table is written by make datasheet-rows (design/datasheet/rows.py) from the
   reports of make test, so change the script or rerun it rather than editing the table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Status
   * - Gain error against 8 and 24 V/V, two-point fit at 10% and 90% of full scale
     - -3 to 3 %
     - -0.08714
     - ff_hot nominal_gain=8
     - every block extracted
     - met
   * - -3 dB bandwidth, sense voltage to OUT, least over 10%, 50% and 90% of full scale
     - at least 15 MHz
     - 29.19
     - ss_hot nominal_gain=24
     - every block extracted
     - met
   * - Time to stay within 1% of the final output after a full-scale sense step, power switch on
     - at most 100 ns
     - 53.76
     - ss_hot nominal_gain=24
     - every block extracted
     - met
   * - Phase margin of the voltage-to-current loop (error amplifier and pass device), least over sense levels
     - at least 55 deg
     - 62.51
     - ff_cold nominal_gain=24
     - every block extracted
     - met
   * - Phase margin of the unity-gain output buffer into 1 pF and the next stage, least over output levels
     - at least 55 deg
     - 60.51
     - ff_hot nominal_gain=8
     - every block extracted
     - met
   * - Input-referred offset, mean -/+ 3 sigma of 30 mismatch samples
     - -6 to 6 mV
     - 3.691
     - tt nominal_gain=8, 3sigma of 30 samples
     - every block extracted
     - met
   * - Input-referred offset, stretch goal
     - -4 to 4 mV
     - 3.691
     - tt nominal_gain=8, 3sigma of 30 samples
     - every block extracted
     - met (stretch)
   * - Input-referred rejection of VIN ripple at 2 MHz, sense voltage held
     - at least 32 dB
     - 46.46
     - ss_cold nominal_gain=8
     - every block extracted
     - met
   * - Input-referred rejection of VIN ripple at 2 MHz, stretch goal
     - at least 40 dB
     - 46.46
     - ss_cold nominal_gain=8
     - every block extracted
     - met (stretch)
   * - Current from VIN (VIN and SW pins) at full-scale sense
     - at most 0.7 mA
     - 0.5583
     - tt nominal_gain=24
     - every block extracted
     - met
   * - Largest on-time tracking error of OUT against the pedestal plus G times the sense voltage, share of full-scale swing, typical corner
     - at most 5 %
     - 0.8986
     - tt nominal_gain=8
     - every block extracted
     - met
   * - Largest on-time tracking error of OUT against the pedestal plus G times the sense voltage, share of full-scale swing
     - at most 5 %
     - 1.071
     - ss_hot nominal_gain=8
     - every block extracted
     - met
   * - Bandwidth of the Verilog-A model against the transistors, model parameters from block runs at the same corner
     - -15 to 15 %
     - -6.997
     - ff_cold nominal_gain=24
     - model, fitted to the transistors at the corner
     - met
   * - Largest voltage across any two terminals of a pucsen_sense device in the buck cycle, over VIN at the same instant
     - at most 1
     - 1.016
     - ss_cold nominal_gain=24
     - every block extracted
     - missed, listed in signoff/pending
   * - Largest voltage across any two terminals of a pucsen_sense device over VIN at the same instant, discontinuous conduction with a 1.8 V output
     - at most 1
     - 1.019
     - ss_cold discontinuous=1 nominal_gain=8
     - every block extracted
     - missed, listed in signoff/pending
   * - Largest on-time tracking error of OUT against the pedestal plus G times the sense voltage, share of full-scale swing, discontinuous conduction with a 1.8 V output
     - at most 5 %
     - 3.865
     - ss_hot discontinuous=1 nominal_gain=8
     - every block extracted
     - met
   * - Rejection of VIN ripple at the IBIAS pin at 2 MHz, worst sense level, bench sink of an NMOS mirror from 10 uA and 1 pF
     - at least 20 dB
     - 29.25
     - ff_hot nominal_gain=8
     - every block extracted
     - met
   * - Residual VIN ripple on the sense voltage in the psrr bench at 2 MHz, over VIN ripple, worst sense level
     - at most -60 dB
     - -82.49
     - ss_hot nominal_gain=8
     - every block extracted
     - met
   * - -3 dB bandwidth, sense voltage to OUT, at 0% of full scale
     - at least 15 MHz
     - 26.85
     - ss_hot nominal_gain=24
     - every block extracted
     - met
   * - -3 dB bandwidth, sense voltage to OUT, at 0% of full scale, where it is least
     - at least 25 MHz
     - 26.85
     - ss_hot nominal_gain=24
     - every block extracted
     - met
   * - Least IBIAS pin voltage over the gain sweep, sunk by an sg13_hv NMOS mirror from 10 uA
     - at least 0.5 V
     - 0.6283
     - ss_cold nominal_gain=8
     - every block extracted
     - met
   * - OUT at zero sense voltage (the pedestal), switch on
     - 0.27 to 0.36 V
     - 0.2733
     - ff_cold nominal_gain=8
     - every block extracted
     - met
   * - OUT at full-scale sense voltage, switch on
     - at most 1.26 V
     - 1.29
     - ss_hot nominal_gain=24
     - every block extracted
     - missed, listed in signoff/pending
   * - Time for OUT to return to its band after a RANGE change in an off-time and in an on-time of a buck cycle, the worse of the two
     - at most 100 ns
     - 29.09
     - ss_hot nominal_gain=24
     - every block extracted
     - met
   * - Least -3 dB bandwidth of the Verilog-A model over 10%, 50% and 90% of full scale, parameters from block runs at the corner
     - at least 15 MHz
     - 29.95
     - ss_hot nominal_gain=24
     - model, fitted to the transistors at the corner
     - met
   * - Input-referred rejection of VIN ripple at 2 MHz by the Verilog-A model, half of full scale
     - at least 32 dB
     - 47.11
     - ss_cold nominal_gain=8
     - model, fitted to the transistors at the corner
     - met
   * - On-resistance of the sense path (SW to A) against the clamp path (VIN to A), each with Ib + Ik flowing
     - -8 to 8 %
     - 5.56
     - ss_hot
     - extracted pucsen_sense
     - met
   * - Gain error of the V-to-I loop alone, two-point fit at 10% and 90% of full scale
     - -3 to 3 %
     - -0.08644
     - ff_hot nominal_gain=8
     - extracted pucsen_core
     - met
   * - Pedestal sink current Ik over the mean of the two pair sinks Ib, in the closed V-to-I loop at half of the x8 full scale
     - 1.525 to 1.585
     - 1.557
     - ff_hot
     - extracted pucsen_ea
     - met
   * - Unity-gain -3 dB bandwidth into 1 pF and the next stage's gate, least of OUT at 0.3, 0.78 and 1.26 V
     - at least 40 MHz
     - 161.1
     - ff_hot
     - extracted pucsen_buffer
     - met
   * - Larger deviation of IBN and IBG from 10 uA, bench sink of an NMOS mirror from 10 uA, cascoded diode loads
     - -3 to 3 %
     - 1.452
     - ff_hot
     - extracted pucsen_bias
     - met

