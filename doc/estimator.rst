Pole and zero estimator
=======================

The estimator in ``pucsen/estimator.py`` finds the poles of both loops by recursive shunt-circuit transformations (Transistor Frequency-Response Analysis: Recursive Shunt-Circuit Transformations, Sections 2.1 to 2.4). It works on the nodal matrices of a small-signal operating point. Each node forms a shunt circuit with its own resistance and capacitance, and every cross capacitance is split into an input and an output part by the low-frequency gain between its two nodes (Section 2.3). The time constant of node k is then the diagonal entry of C G^-1, and the sum of all of them equals the first coefficient a1 of the denominator.

The first pole comes from that sum, which is the open-circuit time-constant estimate and the dominant-terms root of Section 7.2. The node with the largest time constant is then shunted. Its resistance is removed and its capacitors are kept, so its voltage becomes the capacitive divider of the remaining nodes. Substituting the divider merges the capacitances and turns every current that the node controls into a conductance on its neighbours, which gives the capacitively divided gm of Sections 4.3 and 5.3 in place of the 1/gm that a short would give. The next pole is the largest time constant of the new shunt circuit, and the recursion goes on (Section 2.4).

Two further rules apply.

- A conductance that carries at least 99% of the conductance at both of its nodes, and whose corner with their capacitances lies above 1 GHz, is a wire, so its two nodes are merged. The x8 Miller switch (300 ohm between D1 and MILLER_SWITCH) is such a wire. Shunting one of its nodes alone would cut the switch along with the node's resistance.
- The coupled-pole sum of Section 6.1 is not applied inside the recursion. After the first shunt, the nodes coupled to the dominant one are the nulling-resistor branches and the load node, and the loop gain cancels their poles with zeros. Adding their time constants moved the second poles of both loops further from ngspice. ``coupled_poles_hz`` remains available as the rule of Section 6.1.

Cross capacitances feed forward and give the zeros (Section 4.3), moved by a nulling resistor in series with them. A series node may hold other capacitances (wire loads, a switch's junctions and gate) as long as they add up to less than the branch capacitor. The predicted crossover and margin come from a loop gain rebuilt from the DC loop gain, the first four estimated poles and the zeros below them. Four is the count whose margins came closest to the loop benches.

Operating points
----------------

``pucsen/opextract.py`` runs the circuit of a loop bench at one corner and level in ngspice, prints every device's small-signal values and writes them as an operating-point file. The file holds one line per element.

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
     - the loop is opened between the driver node and the load node, and the load's capacitances stay on the driver
   * - ``shunt OHMS``
     - the simulator's shunt on every node

PSP prints the overlap capacitances (cgsol, cgdol) and the junction capacitances (cjs, cjd) apart from the intrinsic ones, so the extractor adds them to cgs, cgd, csb and cdb. The kit's resistors print no capacitance. Each end of an rppd, rhigh or rsil gets the area and perimeter capacitance to its body that the kit's subcircuit computes (8.47 fF for each end of the 31 kohm nulling resistor, the same as an AC probe of the device shows). The bench's output load (1 pF and the next stage's gate) is taken along, because OUT is inside the buffer loop.

Before the poles are taken, off switches are opened and the nodes that they leave floating are dropped, and switches in triode become resistors. Nodes that the loop input does not reach, or whose currents never reach the loop output, are grounded. A line that cannot be read stops the estimator with its file name and line number.

Test circuits
-------------

``tests/test_estimator.py`` compares the first two estimated poles of three small circuits with the eigenvalues of their nodal matrices. The aim is 25%. You get the figures below, as printed, from ``python3 -m pytest -q -s tests/test_estimator.py``.

.. list-table::
   :header-rows: 1

   * - Circuit
     - First pole, estimate / exact
     - Second pole, estimate / exact
   * - Two common-source stages in cascade, Cgd on each (10 kohm source, 1 mS, 50 kohm, 100 fF and 20 fF)
     - 2.01 MHz / 2.10 MHz (-4.4%)
     - 119 MHz / 50.6 MHz (+136%, listed miss)
   * - Miller two-stage, 1 pF with a 2 kohm nulling resistor
     - 1572 Hz / 1572 Hz (0.0%)
     - 146 MHz / 161 MHz (-9.1%)
   * - Two Miller branches in parallel, 0.4 pF with 1 kohm and 0.6 pF with 600 ohm
     - 1572 Hz / 1572 Hz (0.0%)
     - 153 MHz / 148 MHz (+3.3%)

The cascade misses its second pole. After D1 is shunted, the first gate and the second drain sit at 1.2 ns and 1.3 ns, coupled through the divider at D1, and the estimator takes the larger alone. Their sum would give 63 MHz. The case stays in the suite as an expected failure that does not stop CI. The suite also checks a lone RC shunt, the dominant-terms roots of s^4 + 57 s^3 + 361 s^2 + 555 s + 250 (-0.45, -1.5, -6.3 and -57 rad/s against -1, -1, -5 and -50), the coupled-pole rule in both orders, the rational fit, and that a garbled or missing operating-point file fails.

Comparison with ngspice
-----------------------

``make estimate`` runs ``design/estimate/compare.py`` and then ``design/estimate/place.py``, and writes ``design/estimate/comparison.csv``. ``make estimate ESTIMATE_OUT=DIR`` puts the simulations and operating points in a folder of your own (``build/estimate`` by default).

For each case the loop bench runs through ``signoff sim`` at tt, and the double-injection loop gain from 1 Hz to 3 GHz is fitted with a ratio of polynomials by vector fitting. The fit with the lowest order whose largest error stays within 1% is reported. A pole with a left-half-plane zero within 25% of it is a doublet and drops out, so the first and second poles are the two lowest that remain. Near the second pole, poles and zeros crowd together, and fits of higher order share them out differently. The range of each pole over every fitting order up to 18 is therefore given as well. The same fit of the operating point's own loop gain, solved from its nodal matrices, separates extraction errors from estimator errors.

The table comes from ``make estimate`` on the cells as committed, at tt.

.. list-table::
   :header-rows: 1

   * - Loop and level
     - First pole, estimate / ngspice
     - Second pole, estimate / ngspice (range over fits)
     - Second pole of the operating point
     - Crossover and margin, estimate / ngspice
   * - V-to-I, x8, full scale (highest loop factor)
     - 35.1 Hz / 34.1 Hz (+3.1%)
     - 91.1 MHz at MILLER24 / 163 MHz (163 to 185 MHz), -44.1%, missed
     - 148 MHz
     - 58.6 MHz, 78.1 deg / 63.3 MHz, 71.0 deg
   * - V-to-I, x24, 10% (lowest loop factor)
     - 90.0 Hz / 90.9 Hz (-1.0%)
     - 112 MHz at L / 95.2 MHz (77.6 to 134 MHz), +17.4%
     - 118 MHz
     - 32.4 MHz, 64.4 deg / 40.0 MHz, 80.6 deg
   * - Buffer, OUT at 0%
     - 21.1 kHz / 19.6 kHz (+7.8%)
     - 106 MHz at DIODE / 130 MHz (91.7 to 148 MHz), -18.4%
     - 457 MHz
     - 44.5 MHz, 63.7 deg / 42.3 MHz, 70.3 deg
   * - Buffer, OUT at 100%
     - 9.49 kHz / 8.78 kHz (+8.1%)
     - 106 MHz at DIODE / 145 MHz (84.9 to 151 MHz), -27.0%, missed
     - 469 MHz
     - 45.6 MHz, 63.4 deg / 44.8 MHz, 70.2 deg

Six of the eight poles land within 25%, and every first pole within 8.1%. Every ngspice fit also shows doublets near 4 MHz and between 12 and 24 MHz, which the operating point does not show. Their source has not been traced.

Two second poles miss.

- V-to-I, x8, full scale: -44.1%. The estimator's second pole is the x24 nulling-resistor branch (MILLER24, between XRNULL24 and XCMILLER24), whose pole the loop gain cancels with the branch's own zero. The extracted operating point has its second pole at 148 MHz, within 9% of ngspice, so the miss lies in the estimator and not in the extraction. The estimator does not pair its own poles with its zeros, although its zero of the branch (-78 MHz) lies 14% below that pole. Taking the pair out would leave the load node L at 111 MHz, still 32% low.
- Buffer, OUT at 100%: -27.0%. The ngspice second pole ranges from 84.9 to 151 MHz over the fitting orders, and the estimate of 106 MHz lies inside that range. The lowest fitting order puts a pole and zero pair at 115 and 140 MHz, just outside the doublet rule, and moves the second pole up.

In the buffer the operating point's second pole reads 457 MHz, because its fit pairs an 84 MHz pole with a 103 MHz zero as a doublet. The extracted operating point still leaves 4 to 8 degrees more margin than ngspice (75.1, 88.0, 74.0 and 73.9 degrees in the order of the table). The cause has not been traced, and the file holds neither the transcapacitances nor the gate resistance of PSP.

Placement
---------

``design/estimate/place.py`` scales one compensation branch at a time in the operating-point file and predicts the crossover and margin at both levels of its range. The operating point does not depend on the compensation, so one ngspice run serves every step. A longer nulling resistor carries its end capacitance along. The capacitor is scaled from 0.5 to 2 times and the nulling resistor from 0.5 to 1.5 times the committed values. The script picks the step with the widest crossover at the lowest loop factor that keeps at least 60 degrees at both levels. The figures come from ``make estimate`` at tt.

.. list-table::
   :header-rows: 1

   * - Branch (committed)
     - Levels
     - Committed, lowest / highest loop factor
     - Estimator's pick
     - Pick, lowest / highest loop factor
   * - x24 Miller branch (70 fF, 31 kohm)
     - x24, 10% and 100%
     - 32.4 MHz, 64.4 deg / 43.3 MHz, 55.3 deg
     - 1.25 C, 1.5 R (88 fF, 46 kohm)
     - 28.1 MHz, 71.3 deg / 38.6 MHz, 62.8 deg
   * - x8 Miller branch (110 fF, 18 kohm)
     - x8, 10% and 100%
     - 40.7 MHz, 83.4 deg / 58.6 MHz, 78.1 deg
     - 0.75 C, 1.5 R (82 fF, 27 kohm)
     - 49.4 MHz, 83.8 deg / 72.0 MHz, 76.6 deg
   * - Buffer compensation (0.87 pF, 1.6 kohm)
     - OUT at 0% and 100%
     - 44.5 MHz, 63.7 deg / 45.6 MHz, 63.4 deg
     - 1 C (0.87 pF)
     - 44.5 MHz, 63.7 deg / 45.6 MHz, 63.4 deg

The estimator picks the committed 0.87 pF for the buffer. For the two Miller branches it picks other values than the committed cell, and neither pick is a sound basis for a change yet.

- At x24 10% the estimator reads 64.4 degrees where the loop bench reads 80.6, so it asks for a larger capacitor than the loop needs.
- At x8 the predicted margin jumps from 49 to 75 degrees between the 0.5 and 0.75 steps, because a branch zero enters or leaves the rebuilt loop gain below the fourth pole. The committed x8 branch therefore stays placed from loop_vi runs at the corners.

Before you change either branch, run its pick in ``loop_vi`` at the corners.
