Pole and zero estimator
=======================

The estimator in ``pucsen/estimator.py`` places the compensation of both loops by recursive shunt-circuit transformations (Transistor Frequency-Response Analysis: Recursive Shunt-Circuit Transformations, Sections 2.1 to 2.4). It reads a small-signal operating point, finds for every capacitor the resistance that it sees, and takes the first pole from the sum of the time constants. The capacitor with the largest time constant then shunts its resistance away, which is modelled by shorting it, and the next pole comes from the time constants that remain. Cross capacitances feed forward and give the zeros, moved by any nulling resistor in series with them (Section 2.2). Where two corners lie less than a decade apart, the coupled-pole rule of Section 6.1 gives both poles from their two time constants.

Operating points
----------------

``pucsen/opextract.py`` runs the loop bench's circuit at one corner and level in ngspice, prints every device's small-signal values and writes them as an operating-point file. The file holds one line per element.

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - ``m NAME d g s b gm gds gmb cgs cgd cgb cdb csb``
     - a MOS device
   * - ``r NAME a b OHMS``, ``c NAME a b FARADS``, ``g NAME out+ out- in+ in- SIEMENS``
     - resistor, capacitor, transconductance
   * - ``ground NODE ...``
     - nodes held at AC ground by the bench
   * - ``break LOAD DRIVE``
     - the loop is opened between the driver node and the load node; the load's capacitances stay on the driver
   * - ``shunt OHMS``
     - the simulator's shunt on every node

Before the poles are taken, off switches are opened and the nodes that they leave floating are dropped, switches in triode become resistors, and nodes that the loop input does not reach, or whose currents never reach the loop output, are grounded. A line that cannot be read stops the estimator with its file name and line number.

Comparison with ngspice
-----------------------

``make estimate`` runs ``design/estimate/compare.py``, which compares the estimate with the loop benches at typical and writes ``design/estimate/comparison.csv``, and then ``design/estimate/place.py``. The ngspice first pole is the -3 dB point of the loop gain from double injection. The ngspice second pole is the single pole that leaves the simulated phase margin at the crossover once the first pole is taken out, so it lumps every higher pole and zero. The estimate's second pole is lumped the same way from its own crossover and margin, which come from the DC loop gain, the first three estimated poles and the loop zeros below them. Time constants within a decade of the largest one are coupled and add (Section 6.1), and smaller ones are left for the next pole.

The table comes from ``make estimate`` on the cells as committed. The aim is 25%.

.. list-table::
   :header-rows: 1

   * - Loop and level
     - First pole, estimate / ngspice
     - Second pole, estimate / ngspice
     - Crossover and margin, estimate / ngspice
   * - V-to-I, x8, full scale (highest loop factor)
     - 38.3 Hz / 34.1 Hz (+12.4%)
     - 12.7 MHz / 184 MHz (-93.1%, missed)
     - 39.3 MHz, 18.0 deg / 63.3 MHz, 71.0 deg
   * - V-to-I, x24, 10% (lowest loop factor)
     - 105 Hz / 90.9 Hz (+15.9%)
     - 114 MHz / 241 MHz (-52.7%, missed)
     - 37.5 MHz, 71.8 deg / 40.0 MHz, 80.6 deg
   * - Buffer, OUT at the pedestal
     - 21.9 kHz / 19.6 kHz (+12.0%)
     - 147 MHz / 118 MHz (+24.9%)
     - 46.6 MHz, 72.5 deg / 42.3 MHz, 70.3 deg
   * - Buffer, OUT at full scale
     - 9.78 kHz / 8.78 kHz (+11.5%)
     - 150 MHz / 124 MHz (+21.1%)
     - 47.4 MHz, 72.5 deg / 44.8 MHz, 70.2 deg

Six of the eight poles land within 25%. The two misses are the second poles of the V-to-I loop, and they stay listed here and in the CSV file. At x8 two Miller branches, each with its own nulling resistor, sit in parallel between Y and D1. The estimator shunts them one after the other and reads a margin of 18 degrees where the loop has 71, so it cannot yet place the x8 branch. The cause of the x24 miss has not been traced.

Placement
---------

``design/estimate/place.py`` scales the compensation capacitors of each loop in the operating-point file and predicts the crossover and margin for each scale. The operating point does not depend on the capacitors, so one ngspice run serves every scale. The committed values are scale 1.

.. list-table::
   :header-rows: 1

   * - Loop and level
     - Scale 0.75
     - Scale 1
     - Scale 1.25
   * - V-to-I, x24, 10%, 70 fF branch
     - 46.0 MHz, 61.4 deg
     - 37.5 MHz, 71.8 deg
     - 31.7 MHz, 79.2 deg
   * - V-to-I, x24, full scale
     - 59.2 MHz, 55.6 deg
     - 50.0 MHz, 66.7 deg
     - 43.4 MHz, 75.2 deg
   * - Buffer, OUT at the pedestal, 0.87 pF
     - 58.7 MHz, 64.5 deg
     - 46.6 MHz, 72.5 deg
     - 38.5 MHz, 78.0 deg

The capacitors were first sized in loop-gain runs, and the sweep was run on the result. In x24 the 70 fF branch is the smallest of these steps that keeps 60 degrees at both levels, and it leaves the most crossover at the lowest loop factor. The buffer's 0.87 pF is predicted at 72.5 degrees, 8 degrees above the next smaller step, which covers the spread to ff_hot, where the loop_buffer bench reads 64.4 degrees. The x8 branch stays placed from loop_vi runs at the corners, because the estimator's x8 predictions do not follow the simulation.
