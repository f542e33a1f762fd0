Pole and zero estimator
=======================

The estimator in ``pucsen/estimator.py`` finds the poles of both loops by recursive shunt-circuit transformations (Transistor Frequency-Response Analysis: Recursive Shunt-Circuit Transformations, Sections 2.1 to 2.4). It works on the nodal matrices of a small-signal operating point. Each node forms a shunt circuit with its own resistance and capacitance, and every cross capacitance is split between its two nodes by the voltage gain across it (Section 2.3).

The first pole comes from the sum of all node time constants, the open-circuit time-constant estimate and the dominant-terms root of Section 7.2. For that sum each cross capacitance is split by the gain that the node itself drives into the other end, the diagonal of C G^-1, because those time constants add up to the first coefficient a1 of the denominator exactly. The node with the largest time constant is then shunted. Its resistance is removed and its capacitors are kept, so its voltage becomes the capacitive divider of the remaining nodes. Substituting the divider merges the capacitances and turns every current that the node controls into a conductance on its neighbours, which gives the capacitively divided gm of Sections 4.3 and 5.3 in place of the 1/gm that a short would give. The next pole is the largest time constant of the new shunt circuit, and the recursion goes on (Section 2.4). From the second shunt circuit on, the output end of an amplifier takes its share of a cross capacitance by the forward gain A across it, C (1 - 1/A), as Section 2.3 writes it, which removes most of a follower's Cgs from its output. The forward split applies where the gain is at least 0.5, since a smaller gain belongs to a path through the rest of the circuit and 1/A would scale the capacitance by more than 3.

These further rules apply.

- A conductance that carries at least 99% of the conductance at both of its nodes, and whose corner with their capacitances lies above 1 GHz, is a wire, so its two nodes are merged. The x8 Miller switch (1.2 kohm between D1 and MILLER_SWITCH) is such a wire.
- After the first shunt, two kept nodes are a coupled pair (Section 6.1) when a gate capacitance or a drawn capacitor joins them, possibly through a node already shunted, their time constants lie within a decade, and an amplifier across them carries a transconductance of at least a tenth of the smaller node's own conductance. Below that share the amplifier changes the capacitance's split by less than 10%, and the two nodes stay decoupled as Section 6.2 leaves them. A rounding residue through a shunted divider sits near 1e-4 of the node conductance and never couples. Extracted wiring lies across no amplifier of its own and never couples either.
- A coupled pair's own dominant terms (Section 7.2) are the sum of its two time constants for a1 and its principal minor of C G^-1 for a2. Where that quadratic has complex roots, the pair is a complex pole pair with natural frequency 1/(2 pi sqrt(a2)) and Q = sqrt(a2)/a1. Otherwise the time constants add for the lower pole, p1 = 1/(2 pi (tau_a + tau_b)), and the higher one is p1 tau_a/tau_b.
- The middle node of a nulling branch (a node held by one resistor and controlling nothing) is paired with the branch's own zero. Where the two lie within a factor of 2, they form a doublet, so neither counts among the poles nor in the predicted margin.
- A node beside the loop's path carries a zero with its pole. Grounding the node takes both out, so the loop gain over the grounded one falls by z/p from a decade below the pole to a decade above it. Where z/p lies within 1.25, the node is a doublet and drops out of the poles, as it does from the fit of a simulated loop. Up to a decade apart, the zero stays in the rebuilt loop gain. A node on the loop's own path cuts the loop when grounded and has no zero of its own.
- Nulling branches in parallel across one stage give one zero between them, at 1/(2 pi (C/gm - tau)) with their whole capacitance C and their capacitance-weighted R C as tau. A single branch gives the usual 1/(2 pi C (1/gm - Rz)).

Cross capacitances feed forward and give the zeros (Section 4.3), moved by a nulling resistor in series with them. The predicted crossover and margin come from a loop gain rebuilt from the DC loop gain, the first four estimated poles (a complex pair as a second-order factor) and the zeros below them.

Operating points
----------------

``pucsen/opextract.py`` runs the circuit of a loop bench at one corner and level in ngspice, prints every device's small-signal values and writes them as an operating-point file. Each block comes from the netlist that ``signoff/pucsen.toml`` simulates, so a drawn block comes from ``build/extracted`` and you must run ``make extract`` first. A missing extracted netlist, a device model without a small-signal reading and a value that ngspice did not print each stop the extractor with the element's name. ``--schematic`` takes every block from ``cells``.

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

PSP prints its values with the source at the end that acts as one, while Magic names drain and source of a symmetric device in no particular order. The extractor therefore reads the terminal voltages and swaps drain and source of a PMOS whose drain sits above its source (an NMOS the other way round). PSP also prints the overlap capacitances (cgsol, cgdol) and the junction capacitances (cjs, cjd) apart from the intrinsic ones, so they are added to cgs, cgd, csb and cdb. The kit's resistors print no capacitance, so each end of an rppd, rhigh or rsil gets the area and perimeter capacitance to its body that the kit's subcircuit computes (8.47 fF for each end of a 1u/120u rppd). Extracted wiring capacitors carry the name ending ``.wire``. The bench's output load (1 pF and the next stage's gate) is taken along, because OUT is inside the buffer loop.

Before the poles are taken, off switches are opened, the nodes that they leave floating are dropped, and switches in triode become resistors. Nodes that the loop input does not reach at DC, or whose currents never reach the loop output, are grounded. A gate that the loop reaches only through its device's Cgs stays in, when it reaches 1% of the best node's response at 10 MHz, 100 MHz or 1 GHz, together with the nodes that its own DC network moves by 1% of its voltage. In the V-to-I loop this keeps PAIR_GATE, D2, CASCODE_SENSE and S2, because S1 drives PAIR_GATE through M1's Cgs, and PAIR_GATE's impedance is set by M2 and the level shift. S1, S1_TAP and B are reached at DC and are kept as they are. In the exact loop gain of the operating point (x8, full scale, tt), grounding PAIR_GATE changes the loop gain by at most 15% and 7 degrees between 100 and 300 MHz, so inside the V-to-I loop PAIR_GATE and D2 form a doublet (23 and 45 MHz with their zeros within 8%). In the chain PAIR_GATE stays a pole outside the loop. In the buffer loop the same rule keeps L, the gate of the buffer's input device.

Test circuits
-------------

``tests/test_estimator.py`` compares the estimator with the eigenvalues of the nodal matrices of small circuits. The aim is 25% on the first and second poles. You get the figures below, as printed, from ``python3 -m pytest -q -s tests/test_estimator.py``. The eigenvalue cases, the coupling cases and the follower pair also run with their elements in the opposite order, with the same result.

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
   * - Common-source stage into a source follower through its Cgs (60 fF, 300 fF load)
     - 10.95 MHz / 11.81 MHz (-7.3%)
     - complex pair 228 MHz, Q 0.72 / 239 MHz, Q 0.63 (-4.9%)
   * - The same follower with a 1 pF load behind a 5 kohm gate (forward split)
     - 29.6 MHz / 51.3 MHz (-42.3%), listed miss
     - 83.8 MHz at the output / 80.9 MHz (+3.5%)
   * - Two nodes within a decade joined by 20 fF and a 2.6e-8 S residue
     - 159 kHz / 159 kHz
     - 93.6 MHz / 89.9 MHz (+4.1%), uncoupled

The follower's first pole misses because its first two poles lie only 1.6 apart, so their sum of time constants holds both. The test stays in as an expected failure with that figure. The same circuit compares the two splits of the follower's Cgs. The reverse split puts all of Cgs on the output and gives 78.8 MHz (-2.6%), the forward split of Section 2.3 gives 83.8 MHz (+3.5%), and both keep the first pole at the exact sum of time constants. For a follower of gain 0.744 alone, the forward split makes the output's time constant 416 ps against 536 ps. The estimator keeps the forward split, which is what the reference prescribes.

The same residue as a gain of 5 (5e-4 S against 1e-4 S of own conductance) makes the two nodes a coupled pair. Two parallel nulling branches give one right-half-plane zero at 255.1 MHz against the numerator's exact root at 254.9 MHz. A gate reached only through a 10 fF Cgs stays in the loop, and the rebuilt margin lands at 77.0, 81.9 and 83.9 degrees against the exact 84.1 degrees for 200, 30 and 1 fF on the gate. The suite also checks a lone RC shunt, the dominant-terms roots of s^4 + 57 s^3 + 361 s^2 + 555 s + 250 (-0.45, -1.5, -6.3 and -57 rad/s against -1, -1, -5 and -50), the coupled-pole rule in both orders, the rational fit, and that a garbled or missing operating-point file fails.

Comparison with ngspice
-----------------------

``make estimate`` runs ``design/estimate/compare.py`` and then ``design/estimate/place.py``. ``compare.py`` writes ``design/estimate/comparison.csv``, which is generated and is not edited by hand. ``make estimate ESTIMATE_OUT=DIR`` puts the simulations and operating points in a folder of your own (``build/estimate`` by default). ``python3 design/estimate/compare.py --corner ss_hot`` runs another corner and writes its table into the run folder.

For each case the loop bench runs through ``signoff sim`` with every block extracted, and the double-injection loop gain from 1 Hz to 3 GHz is fitted with a ratio of polynomials by vector fitting. The fit with the lowest order whose largest error stays within 1% is reported. A pole with a left-half-plane zero within 25% of it is a doublet and drops out, so the first and second poles are the two lowest that remain. The range of each pole over every fitting order up to 18 is given as well, because fits of higher order share out the poles and zeros near the second pole differently. The same fit of the operating point's own loop gain, solved from its nodal matrices, separates extraction errors from estimator errors. The buffer bench runs at 0, 50 and 100% only, so its lowest loop factor is taken at x24, 0%.

The tables come from ``make estimate`` on the blocks as extracted by ``make extract``, at tt.

.. list-table::
   :header-rows: 1

   * - Loop and level
     - First pole, estimate / ngspice
     - Second pole, estimate / ngspice (range over fits)
     - Second pole of the operating point
   * - V-to-I, x24, 10% (lowest loop factor)
     - 31.5 Hz / 35.0 Hz (-10.0%)
     - 122 MHz at Y / 90.8 MHz (86.6 to 147 MHz), +34.5%, missed
     - 134 MHz
   * - V-to-I, x8, full scale (highest loop factor)
     - 14.3 Hz / 15.7 Hz (-8.7%)
     - 108 MHz at L / 206 MHz (170 to 212 MHz), -47.6%, missed
     - 179 MHz
   * - Buffer, x24, OUT at 0%
     - 18.2 kHz / 17.5 kHz (+4.2%)
     - 119 MHz at DIODE / 131 MHz (98 to 340 MHz), -9.3%
     - 83 MHz
   * - Buffer, x8, OUT at full scale
     - 10.5 kHz / 10.1 kHz (+4.3%)
     - 118 MHz at DIODE / 120 MHz (108 to 330 MHz), -1.8%
     - 83 MHz

.. list-table::
   :header-rows: 1

   * - Loop and level
     - Crossover, estimate / operating point / ngspice
     - Margin, estimate / operating point / ngspice
   * - V-to-I, x24, 10%
     - 31.3 / 30.0 / 33.6 MHz
     - 80.3 / 80.8 / 84.6 deg
   * - V-to-I, x8, full scale
     - 52.7 / 63.3 / 67.1 MHz
     - 73.1 / 80.9 / 79.4 deg
   * - Buffer, x24, OUT at 0%
     - 46.3 / 44.8 / 44.8 MHz
     - 65.3 / 67.9 / 67.4 deg
   * - Buffer, x8, OUT at full scale
     - 47.1 / 47.5 / 47.5 MHz
     - 65.3 / 67.9 / 67.3 deg

Six of the eight poles land within 25%, every first pole within 10%, and every predicted margin within 6.3 degrees of ngspice. At tt the operating point's own loop gain reads its margin within 4 degrees of ngspice in every case, so the extraction holds there. At the corners that bound the compensation, ``compare.py --corner ss_hot`` and ``--corner ff_cold`` give the figures below.

.. list-table::
   :header-rows: 1

   * - Corner, loop and level
     - Crossover, estimate / ngspice
     - Margin, estimate / ngspice
   * - ss_hot, V-to-I, x24, 10%
     - 21.8 / 22.5 MHz
     - 82.3 / 87.2 deg
   * - ss_hot, V-to-I, x8, full scale
     - 39.8 / 44.8 MHz
     - 85.3 / 85.0 deg
   * - ss_hot, buffer, x24, 0% and x8, full scale
     - 34.0 and 34.7 / 33.6 and 33.6 MHz
     - 68.5 and 68.4 / 69.3 and 69.2 deg
   * - ff_cold, V-to-I, x24, 10%
     - 41.4 / 44.8 MHz
     - 76.5 / 79.8 deg
   * - ff_cold, V-to-I, x8, full scale
     - 67.4 / 89.5 MHz
     - 68.2 / 70.7 deg
   * - ff_cold, buffer, x24, 0% and x8, full scale
     - 57.5 and 52.6 / 59.8 and 59.8 MHz
     - 46.0 and 29.0 / 63.7 and 63.6 deg, missed

These are the misses.

- V-to-I second pole, tt: +34.5% at x24, 10% and -47.6% at x8, full scale. At ss_hot +42.1% and -44.1%, at ff_cold -49.6% at x8, full scale. L carries the 9.6 kohm load and reaches the loop only through the pass device's output conductance. At x24, 10% its zero lies within 1.25 of its pole and L drops out as a doublet, so the second pole falls on Y, while the fit finds a pole near 91 MHz whose position moves from 87 to 147 MHz with the fitting order. At x8, full scale L's zero sits 1.41 above its pole, so L stays as the second pole at 108 MHz where ngspice has no pole below 170 MHz. At x8 the operating point's own second pole (179 MHz) lies within 13% of ngspice, so that miss lies in the estimator. At x24 the operating point's own fit (134 MHz) misses by as much as the estimate.
- V-to-I crossover at the highest loop factor: 52.7 against 67.1 MHz at tt and 67.4 against 89.5 MHz at ff_cold (-21% and -25%). The margin still lands within 2.5 to 6.3 degrees.
- V-to-I first pole at ff_cold: -50.7% (x24, 10%) and -45.3% (x8, full scale). The operating point's own fit gives the same 31.0 and 14.0 Hz as the estimator, against 62.9 and 25.6 Hz in ngspice, so the operating point holds about twice the DC gain of the bench at ff_cold. The cause has not been traced. Crossover and margin are not affected.
- Buffer second pole at ss_hot, x24, 0%: +80.0% (99.7 against 55.4 MHz, which moves from 55.4 to 273 MHz with the fitting order).
- Buffer margin at ff_cold: 46.0 and 29.0 degrees against 63.7 and 63.6. L and the buffer's tail form a coupled pair across the input device's Cgs. In the exact loop gain of the operating point, grounding L costs only 6 degrees (70.6 against 64.7 degrees at x8, full scale), while the pair costs 50 degrees in the estimate (79.0 degrees with L grounded). At tt and ss_hot the same pair lands within 2.1 degrees.

Placement
---------

``design/estimate/place.py`` scales one compensation branch at a time in the operating-point file and predicts the crossover and margin at both levels of its range, at every corner given with ``--corner`` (comma separated, tt by default). The operating point does not depend on the compensation, so one ngspice run serves every step. Each branch is found by the nets of its capacitor and its nulling resistor, which are the only names that the script holds, and a branch that is not found stops it with a message. A longer nulling resistor carries its end capacitance along. The capacitor is scaled from 0.5 to 2 times and the nulling resistor from 0.5 to 1.5 times the built values. The script picks the step with the widest crossover at the lowest loop factor of the first corner that keeps at least ``--margin`` degrees (60 by default) at every corner and level, and ``--crossover-mhz`` reports whether the pick reaches a crossover.

.. list-table::
   :header-rows: 1

   * - Branch (as built at tt)
     - Levels
     - Built, lowest / highest loop factor, tt
     - Pick at tt, lowest / highest loop factor
   * - x24 Miller branch (80 fF, 25.6 kohm)
     - x24, 10% and 100%
     - 31.3 MHz, 80.3 deg / 44.3 MHz, 75.5 deg
     - 0.75 C, 1 R: 38.9 MHz, least margin 63.7 deg
   * - x8 Miller branch (110 fF, 18.0 kohm)
     - x8, 10% and 100%
     - 37.3 MHz, 77.2 deg / 52.7 MHz, 73.1 deg
     - 0.5 C, 1.5 R: 48.8 MHz, least margin 64.2 deg
   * - Buffer compensation (603 fF, 2.1 kohm)
     - x8, OUT at 0% and 100%
     - 46.3 MHz, 65.3 deg / 47.1 MHz, 65.3 deg
     - the built values

For the raised bandwidth you run ``python3 design/estimate/place.py --corner ss_hot,ff_cold --crossover-mhz 45``, which reads the crossover at ss_hot and the margin at both corners. On the current circuit no step of a single branch reaches 45 MHz at the lowest loop factor. The x24 branch keeps its built values with 21.8 MHz at ss_hot, x24, 10% (least margin 70.5 degrees, at ff_cold, x24, full scale). Its widest step, 0.5 C and 1.5 R, gives 38.0 MHz but only 47.4 degrees at ff_cold, x24, full scale. The x8 branch picks 0.75 C and 1.5 R with 30.6 MHz at ss_hot, x8, 10% (least margin 65.9 degrees). The doubled crossover therefore needs the circuit itself to change (pair current, gain stage, the capacitance on Y and S1) before the branches are re-placed. The buffer's picks rest on its ff_cold margins, which are a listed miss, so they are no basis for a change. Before you change a branch, run its pick in ``loop_vi`` and ``loop_buffer`` at the corners.
