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

The tables come from ``make estimate`` on the blocks as extracted by ``make extract``, at tt, with the pair at 20 uA, the pass device at 40u, the Miller branches at 70 fF with 17.5 kohm (x24) and 110 fF with 9.3 kohm (x8), and the buffer at 0.48 pF with 3.7 kohm.

.. list-table::
   :header-rows: 1

   * - Loop and level
     - First pole, estimate / ngspice
     - Second pole, estimate / ngspice (range over fits)
     - Second pole of the operating point
   * - V-to-I, x24, 10% (lowest loop factor)
     - 98.5 Hz / 104 Hz (-5.4%)
     - 256 MHz at MILLER24 / 183 MHz (169 MHz to 1.07 GHz), +39.6%, missed
     - 205 MHz
   * - V-to-I, x8, full scale (highest loop factor)
     - 37.6 Hz / 39.5 Hz (-4.8%)
     - 124 MHz at Y / 1.10 GHz (230 MHz to 1.10 GHz), -88.7%, missed
     - 861 MHz
   * - Buffer, x24, OUT at 0%
     - 48.0 kHz / 43.4 kHz (+10.5%)
     - 111 MHz at DIODE / 2.66 MHz (2.66 to 512 MHz), missed
     - 189 MHz
   * - Buffer, x8, OUT at full scale
     - 30.0 kHz / 27.1 kHz (+10.7%)
     - 112 MHz at DIODE / 253 MHz (5.3 to 253 MHz), -55.5%, missed
     - 199 MHz

.. list-table::
   :header-rows: 1

   * - Corner, loop and level
     - Crossover, estimate / operating point / ngspice
     - Margin, estimate / operating point / ngspice
   * - tt, V-to-I, x24, 10%
     - 42.1 / 40.5 / 45.2 MHz
     - 62.0 / 68.0 / 75.5 deg
   * - tt, V-to-I, x8, full scale
     - 63.2 / 69.6 / 73.1 MHz
     - 49.1 / 68.9 / 68.9 deg
   * - tt, buffer, x24, 0%
     - 62.7 / 111.7 / 109.3 MHz
     - 35.9 / 64.0 / 64.9 deg
   * - tt, buffer, x8, full scale
     - 61.7 / 115.9 / 112.7 MHz
     - 35.1 / 63.5 / 64.7 deg
   * - ss_hot, V-to-I, x24, 10%
     - 30.2 / 28.9 / 31.7 MHz
     - 65.8 / 71.1 / 78.5 deg
   * - ss_hot, V-to-I, x8, full scale
     - 48.9 / 49.2 / 51.7 MHz
     - 62.5 / 73.1 / 73.3 deg
   * - ss_hot, buffer, x24, 0% and x8, full scale
     - 45.5 and 44.5 / 80.5 and 83.7 / 79.5 and 82.3 MHz
     - 37.0 and 35.7 / 67.3 and 66.8 / 68.5 and 68.1 deg
   * - ff_cold, V-to-I, x24, 10%
     - 54.3 / 52.5 / 59.4 MHz
     - 57.5 / 63.8 / 71.0 deg
   * - ff_cold, V-to-I, x8, full scale
     - 80.4 / 90.7 / 96.1 MHz
     - 42.9 / 63.3 / 62.9 deg
   * - ff_cold, buffer, x24, 0% and x8, full scale
     - 79.9 and 78.8 / 138.3 and 143.7 / 134.8 and 138.8 MHz
     - 32.6 and 31.8 / 60.8 and 60.3 / 61.4 and 61.2 deg

The ss_hot and ff_cold rows come from ``python3 design/estimate/compare.py --corner ss_hot`` and ``--corner ff_cold``. Four of the eight poles land within 25% at tt, four at ss_hot and two at ff_cold, and every first pole within 11%. The operating point's own loop gain reads its margin within 7 degrees of ngspice in every case and its crossover within 11%, so the extraction holds. The estimator itself reads every margin low, by 11 to 20 degrees in the V-to-I loop and by 29 to 32 degrees in the buffer. These are the misses.

- V-to-I second pole: +39.6% at x24, 10% and -88.7% at x8, full scale (tt). With the faster loop the nulling branches, L and the pair gate all sit between 100 and 300 MHz, and the estimator takes a pole at Y or MILLER24 where ngspice's fit finds doublets that move with the fitting order. The predicted crossover still lands within 7% to 16%, but the poles just above it cost the estimate 13 to 20 degrees of margin.
- Buffer second pole and margin: OUT and the buffer's tail form a coupled pair at 45 to 80 MHz across the feedback device, which the exact loop gain of the operating point does not show (it reads 60 to 67 degrees). The estimator predicts 32 to 37 degrees against 61 to 69 degrees. ngspice's fit at x24, 0% finds a low pole and zero near 2.7 MHz that does not drop out as a doublet, so its second pole is no basis for that row.
- The first poles at ff_cold, which missed by about -50% on the slower circuit, now land within 13%.

Placement
---------

``design/estimate/place.py`` scales one compensation branch at a time in the operating-point file and predicts the crossover and margin at both levels of its range, at every corner given with ``--corner`` (comma separated, tt by default). The operating point does not depend on the compensation, so one ngspice run serves every step. Each branch is found by the nets of its capacitor and its nulling resistor, which are the only names that the script holds, and a branch that is not found stops it with a message. A longer nulling resistor carries its end capacitance along. The capacitor is scaled from 0.5 to 2 times and the nulling resistor from 0.5 to 1.5 times the built values. The script picks the step with the widest crossover at the lowest loop factor of the first corner that keeps at least ``--margin`` degrees (60 by default) at every corner and level, and ``--crossover-mhz`` reports whether the pick reaches a crossover.

.. list-table::
   :header-rows: 1

   * - Branch (as built)
     - Levels
     - Pick at tt (``make estimate``)
     - Built values in loop_vi and loop_buffer, every corner
   * - x24 Miller branch (70 fF, 17.4 kohm)
     - x24, 10% and 100%
     - 1.25 C, 1.5 R: 36.8 MHz at tt, least estimated margin 64.0 deg
     - 45.2 MHz at tt, least margin 62.5 deg (ff_cold, x24)
   * - x8 Miller branch (110 fF, 9.2 kohm)
     - x8, 10% and 100%
     - 1.25 C, 1.5 R: 40.5 MHz at tt, least estimated margin 61.5 deg
     - least margin 63.4 deg (ff_cold, x8)
   * - Buffer compensation (475 fF, 3.7 kohm)
     - x8, OUT at 0% and 100%
     - 1.5 C, 0.5 R: 61.4 MHz at tt, least estimated margin 63.8 deg
     - 109 MHz at tt, least margin 60.5 deg (ff_hot, x8)

The picks and the built values differ, because the estimator reads the margins 11 to 32 degrees low on this circuit (see the misses above): every pick asks for more capacitance than the loops need. The built branches were therefore placed and confirmed in ``loop_vi`` and ``loop_buffer`` at every corner, range and level with every block extracted (``make test``), and the estimator's picks were not drawn. The doubled crossover came from the circuit itself (the pair at 20 uA, the pass device at half width, the replica folded into the tap switches), which ``place.py`` cannot scale. Before you change a branch, run its pick in ``loop_vi`` and ``loop_buffer`` at the corners.
