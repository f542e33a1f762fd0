Pole and zero estimator
=======================

The estimator in ``pucsen/estimator.py`` finds the poles of both loops by recursive shunt-circuit transformations (Transistor Frequency-Response Analysis: Recursive Shunt-Circuit Transformations, Sections 2.1 to 2.4). It works on the nodal matrices of a small-signal operating point. Each node forms a shunt circuit with its own resistance and capacitance, and every cross capacitance is split into an input and an output part by the low-frequency gain between its two nodes (Section 2.3). The time constant of node k is then the diagonal entry of C G^-1, and the sum of all of them equals the first coefficient a1 of the denominator.

The first pole comes from that sum, which is the open-circuit time-constant estimate and the dominant-terms root of Section 7.2. The node with the largest time constant is then shunted. Its resistance is removed and its capacitors are kept, so its voltage becomes the capacitive divider of the remaining nodes. Substituting the divider merges the capacitances and turns every current that the node controls into a conductance on its neighbours, which gives the capacitively divided gm of Sections 4.3 and 5.3 in place of the 1/gm that a short would give. The next pole is the largest time constant of the new shunt circuit, and the recursion goes on (Section 2.4).

Four further rules apply.

- A conductance that carries at least 99% of the conductance at both of its nodes, and whose corner with their capacitances lies above 1 GHz, is a wire, so its two nodes are merged. The x8 Miller switch (1.2 kohm between D1 and MILLER_SWITCH) is such a wire. Shunting one of its nodes alone would cut the switch along with the node's resistance.
- After the first shunt, two kept nodes that a cross-amplifier capacitance couples across a transconductance, and whose time constants lie within a decade, are coupled poles (Section 6.1). Their time constants add for the lower pole, p1 = 1 / (2 pi (tau_a + tau_b)), and the higher one is p1 tau_a / tau_b. Only gate capacitances and drawn capacitors count as cross-amplifier capacitances, because a common-gate stage decouples its ends (Section 6.2), and a coupling may run through a node already shunted.
- The middle node of a nulling branch (a node held by one resistor and controlling nothing) is paired with the branch's own zero, its resistor with every capacitance on the node. Where the two lie within a factor of 2, they form a doublet, so neither counts among the poles nor in the predicted margin. The next shunt circuit gives the next pole.
- ``coupled_poles_hz`` is the rule of Section 6.1 on two given corners.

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
     - 62.9 MHz / 50.6 MHz (+24.3%)
   * - Miller two-stage, 1 pF with a 2 kohm nulling resistor
     - 1572 Hz / 1572 Hz (0.0%)
     - 146 MHz / 161 MHz (-9.1%)
   * - Two Miller branches in parallel, 0.4 pF with 1 kohm and 0.6 pF with 600 ohm
     - 1572 Hz / 1572 Hz (0.0%)
     - 153 MHz / 148 MHz (+3.3%)

After D1 is shunted, the first gate and the second drain sit at 1.2 ns and 1.3 ns, coupled through the divider at D1 by the two gate-drain capacitances, so the coupled-pole rule adds them and the second pole lands within 25%. With the larger taken alone it read 119 MHz (+136%). The suite also checks a lone RC shunt, the dominant-terms roots of s^4 + 57 s^3 + 361 s^2 + 555 s + 250 (-0.45, -1.5, -6.3 and -57 rad/s against -1, -1, -5 and -50), the coupled-pole rule in both orders, the rational fit, and that a garbled or missing operating-point file fails.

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
     - 14.0 Hz / 15.5 Hz (-9.5%)
     - 104 MHz at L / 200 MHz (190 to 222 MHz), -47.8%, missed
     - 206 MHz
     - 71.4 MHz, 112.8 deg / 59.8 MHz, 78.0 deg
   * - V-to-I, x24, 10% (lowest loop factor)
     - 30.1 Hz / 33.7 Hz (-10.7%)
     - 105 MHz at L / 117 MHz (117 to 117 MHz), -9.9%
     - 162 MHz
     - 29.8 MHz, 84.3 deg / 30.0 MHz, 83.1 deg
   * - Buffer, OUT at 0%
     - 18.3 kHz / 16.9 kHz (+7.9%)
     - 115 MHz at DIODE / 109 MHz (109 to 353 MHz), +5.4%
     - 354 MHz
     - 42.2 MHz, 32.6 deg / 44.8 MHz, 66.9 deg
   * - Buffer, OUT at 100%
     - 10.5 kHz / 9.73 kHz (+8.1%)
     - 115 MHz at DIODE / 104 MHz (104 to 135 MHz), +10.3%
     - 359 MHz
     - 42.8 MHz, 31.7 deg / 47.5 MHz, 66.8 deg

The table comes from ``make estimate`` with every block's schematic, after the x24 nulling resistor went from 31 to 26 kohm. Seven of the eight poles land within 25%, and every first pole within 10.7%. The nulling branch of the active x24 Miller capacitor (MILLER24 in x8) and the held x8 branch in x24 (MILLER8) are paired with their zeros, at 111 MHz against 71 MHz and at 64 MHz against 77 MHz, so the second pole of each V-to-I case is now the load node L.

One second pole misses.

- V-to-I, x8, full scale: -47.8%. L carries the 9.6 kohm load, so its time constant is the largest left, but the loop reaches L only through the pass device's output conductance. Its pole therefore sits in the loop gain with a nearby zero that the estimator does not find, and ngspice's second pole (200 MHz) lies near the gain stage's output Y, which the estimator places at 180 MHz, coupled with B through the pass device's gate-source capacitance. The operating point's own second pole is 206 MHz, within 3% of ngspice, so the miss lies in the estimator.

The coupled-pole rule costs the buffer's predicted margin. The pair's common source (tail) and OUT are coupled through the feedback device's gate-source capacitance and lie within a decade, so they become two poles at 109 and 148 MHz, and the rebuilt loop gain reads 32 degrees where ngspice reads 67. The poles themselves land within 10.3%. Before the rule the prediction read 61 degrees. The extracted operating point leaves 5 to 7 degrees more margin than ngspice (85.4, 84.9, 73.7 and 73.7 degrees in the order of the table). The cause has not been traced, and the file holds neither the transcapacitances nor the gate resistance of PSP.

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
   * - x24 Miller branch (80 fF, 26 kohm)
     - x24, 10% and 100%
     - 29.8 MHz, 84.3 deg / 41.9 MHz, 76.6 deg
     - 0.75 C, 1 R (60 fF, 26 kohm)
     - 36.7 MHz, 76.0 deg / 50.1 MHz, 65.1 deg
   * - x8 Miller branch (110 fF, 18 kohm)
     - x8, 10% and 100%
     - 42.3 MHz, 106.8 deg / 71.4 MHz, 112.8 deg
     - 0.5 C, 1.5 R (55 fF, 27 kohm)
     - 57.2 MHz, 100.7 deg / 91.6 MHz, 102.6 deg
   * - Buffer compensation (0.61 pF, 2.1 kohm)
     - OUT at 0% and 100%
     - 42.2 MHz, 32.6 deg / 42.8 MHz, 31.7 deg
     - 1.5 C (0.92 pF)
     - 32.0 MHz, 61.6 deg / 32.5 MHz, 61.2 deg

None of the picks is a sound basis for a change. The x8 pick rests on predicted margins that read up to 35 degrees above ngspice, the x24 pick would give up margin that the extracted loop needs at ss_cold (where the committed branch gives 78.2 degrees at x24, full scale), and the buffer pick rests on the coupled pair of tail and OUT, which reads 34 degrees under ngspice. The branches were placed from ``loop_vi`` runs at the corners with every block extracted (``make test``). Before you change one, run its pick in ``loop_vi`` at the corners.
