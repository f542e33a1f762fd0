Pole and zero estimator
=======================

The estimator in ``pucsen/estimator.py`` finds the poles of both loops by recursive shunt-circuit transformations (Transistor Frequency-Response Analysis: Recursive Shunt-Circuit Transformations, Sections 2.1 to 2.4). It works on the nodal matrices of a small-signal operating point. Each node forms a shunt circuit with its own resistance and capacitance, and every cross capacitance is split into an input and an output part by the low-frequency gain between its two nodes (Section 2.3). The time constant of node k is then the diagonal entry of C G^-1, and the sum of all of them equals the first coefficient a1 of the denominator.

The first pole comes from that sum, which is the open-circuit time-constant estimate and the dominant-terms root of Section 7.2. The node with the largest time constant is then shunted. Its resistance is removed and its capacitors are kept, so its voltage becomes the capacitive divider of the remaining nodes. Substituting the divider merges the capacitances and turns every current that the node controls into a conductance on its neighbours, which gives the capacitively divided gm of Sections 4.3 and 5.3 in place of the 1/gm that a short would give. The next pole is the largest time constant of the new shunt circuit, and the recursion goes on (Section 2.4).

Two further rules apply.

- A conductance that carries at least 99% of the conductance at both of its nodes, and whose corner with their capacitances lies above 1 GHz, is a wire, so its two nodes are merged. The x8 Miller switch (1.2 kohm between D1 and MILLER_SWITCH) is such a wire. Shunting one of its nodes alone would cut the switch along with the node's resistance.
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

The table comes from ``make estimate`` on the cells as committed, at tt. The loop benches run with ``--schematic``, so both sides see the same schematic core.

.. list-table::
   :header-rows: 1

   * - Loop and level
     - First pole, estimate / ngspice
     - Second pole, estimate / ngspice (range over fits)
     - Second pole of the operating point
     - Crossover and margin, estimate / ngspice
   * - V-to-I, x8, full scale (highest loop factor)
     - 14.0 Hz / 15.5 Hz (-9.6%)
     - 88.0 MHz at MILLER24 / 188 MHz (140 to 188 MHz), -53.3%, missed
     - 185 MHz
     - 59.4 MHz, 84.8 deg / 63.3 MHz, 77.3 deg
   * - V-to-I, x24, 10% (lowest loop factor)
     - 30.1 Hz / 33.7 Hz (-10.7%)
     - 61.9 MHz at MILLER8 / 135 MHz (82.0 to 135 MHz), -54.1%, missed
     - 129 MHz
     - 27.8 MHz, 65.2 deg / 33.6 MHz, 86.0 deg
   * - Buffer, OUT at 0%
     - 18.3 kHz / 16.9 kHz (+7.9%)
     - 114 MHz at DIODE / 106 MHz (106 to 338 MHz), +7.8%
     - 347 MHz
     - 46.3 MHz, 60.9 deg / 44.8 MHz, 66.7 deg
   * - Buffer, OUT at 100%
     - 10.5 kHz / 9.72 kHz (+8.1%)
     - 114 MHz at DIODE / 126 MHz (102 to 314 MHz), -9.1%
     - 351 MHz
     - 47.1 MHz, 60.6 deg / 44.8 MHz, 66.6 deg

Six of the eight poles land within 25%, and every first pole within 10.7%. Every ngspice fit also shows pole and zero doublets between 1 and 20 MHz (listed in the CSV file), which the operating point does not show. Their source has not been traced.

Two second poles miss.

- V-to-I, x8, full scale: -53.3%. The estimator's second pole is the x24 nulling-resistor branch (MILLER24, between XRNULL24 and XCMILLER24), whose pole the loop gain cancels with the branch's own zero. The extracted operating point has its second pole at 185 MHz, within 2% of ngspice, so the miss lies in the estimator and not in the extraction. The estimator does not pair its own poles with its zeros.
- V-to-I, x24, 10%: -54.1%. In x24 the x8 branch is held at D1_COPY through a 0.3 Mohm device, so its series node MILLER8 forms a pole with XRNULL8 and XCMILLER8 that the loop again cancels with that branch's zero. The operating point's own second pole is 129 MHz, within 5% of ngspice.

In the buffer the operating point's second pole reads near 350 MHz, because its fit pairs a lower pole with a nearby zero as a doublet. The extracted operating point still leaves 1 to 7 degrees more margin than ngspice (82.8, 87.5, 73.4 and 73.3 degrees in the order of the table). The cause has not been traced, and the file holds neither the transcapacitances nor the gate resistance of PSP.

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
   * - x24 Miller branch (80 fF, 31 kohm)
     - x24, 10% and 100%
     - 27.8 MHz, 65.2 deg / 37.3 MHz, 56.8 deg
     - 1 C, 1.5 R (80 fF, 46 kohm)
     - 30.0 MHz, 69.9 deg / 41.8 MHz, 60.6 deg
   * - x8 Miller branch (110 fF, 18 kohm)
     - x8, 10% and 100%
     - 39.7 MHz, 88.9 deg / 59.4 MHz, 84.8 deg
     - 0.5 C, 1.5 R (55 fF, 27 kohm)
     - 53.2 MHz, 79.7 deg / 76.0 MHz, 71.7 deg
   * - Buffer compensation (0.61 pF, 2.1 kohm)
     - OUT at 0% and 100%
     - 46.3 MHz, 60.9 deg / 47.1 MHz, 60.6 deg
     - 1 C (0.61 pF)
     - 46.3 MHz, 60.9 deg / 47.1 MHz, 60.6 deg

The estimator picks the committed buffer compensation. For the two Miller branches it picks other values than the committed cell, and neither pick is a sound basis for a change yet.

- At x24, 10%, the estimator reads 65.2 degrees where the loop bench reads 86.0, so it asks for a larger nulling resistor than the loop needs.
- At x8 it reads the committed branch at 84.8 degrees and would halve the capacitor, but its second pole there is the misplaced MILLER24 pole above, so the prediction at the highest loop factor is not trusted.

Both Miller branches were therefore placed from ``loop_vi`` runs at the corners, where the least margin is 63.1 degrees (ss_cold, x24, full scale, with the extracted core, from ``signoff run signoff/pucsen.toml``). Before you change either branch, run its pick in ``loop_vi`` at the corners.
