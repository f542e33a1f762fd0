Layout
======

Every block of pucsen is drawn by a short gdstk script of its own in ``layout/``, which places the kit's PCells (pmosHV, nmosHV, rppd, rhigh, cmim and via_stack from the SG13_dev library) one at a time and draws the wiring itself as rectangles and vias. The classes shared by the scripts (the drawing, a placed MOS device, routing channels, risers and tie rings) are in ``layout/parts.py``. The device sizes sit in a table at the top of each script, one line a device, so a changed size redraws the block. You build every GDS with::

   make layout

and it lands in ``build/gds``, which is never committed. Each block has a sign-off configuration of kind analog, ``signoff/BLOCK.toml``, with the five corners of the main configuration, the kit's DRC, LVS against ``cells/BLOCK.spice``, a capacitance extraction, and one row on a bench of the block alone. ``make drawn`` runs all five, and the table comes from that run.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Wiring (fF)
     - Own row
     - Worst over the corners
   * - pucsen_sense
     - 20591
     - 1232
     - on-resistance of the sense path against the clamp path, within 8%
     - 5.56% (ss_hot)
   * - pucsen_core
     - 6245
     - 275
     - gain error of the V-to-I loop alone, within 3%
     - -0.086% (ff_hot, x8)
   * - pucsen_ea
     - 20764
     - 1139
     - Ik over the mean of the two Ib sinks, 1.525 to 1.585
     - 1.557 (ff_hot)
   * - pucsen_buffer
     - 4168
     - 157
     - unity-gain bandwidth into 1 pF and the next stage, at least 40 MHz
     - 161 MHz (ff_hot)
   * - pucsen_bias
     - 5300
     - 146
     - deviation of IBN and IBG from 10 uA, within 3%
     - +1.45% (ff_hot)

The main configuration, ``signoff/pucsen.toml``, runs every locked row with all five blocks extracted. ``make extract`` draws the blocks, has signoff extract each with Magic (``signoff extract``), and merges the parallel fingers of every device into one multi-finger device (``pucsen/netlist.py``), because Magic writes one device a finger and the 100-finger switches of the sense block alone came out as 480 devices. The merge keeps every net, width, length, diffusion area and capacitor, and signoff matches the merged netlist against the schematic before it simulates it. A cycle run takes about 25 s on the merged netlists and about five minutes with one device a finger. The top level ``cells/pucsen.spice`` keeps only the estimated wire loads between the blocks.

The figures of the layouts are made with ``make layout-plots``, which runs ``layout/plot.py`` on each GDS.

pucsen_core
-----------

The core (pair, cascodes, tap switches, pass device, range inverter and the rppd strings of cells/pucsen_core.spice) is drawn by ``layout/pucsen_core.py``.

.. figure:: pucsen_core_layout.png

   The drawn core, 64.0 x 97.5 um.

Floorplan
~~~~~~~~~

Every PMOS has its body on VIN, so one n-well holds them all. The resistor array and the range NMOS sit in the substrate below it, inside their own tie ring. From the top:

.. list-table::
   :header-rows: 1

   * - Region
     - Contents
   * - Cascode row
     - XMC1 and XMC2, ten 10u/0.5u fingers, gates up
   * - Pair row
     - XM1 and XM2, ten 10u/1u fingers, gates down
   * - Switch row
     - XRANGE_P, XSW8, XSW24, XSW24_SENSE, XSW8_SENSE, XMPASS, gates up. The VIN-side tap switches carry the sense path's drop that the replica used to, so they are drawn with 7.9 um fingers against 10 um for their sense-side copies
   * - Resistor array
     - Two rows of 17 rppd columns (Rin, Rin', Rload and dummies), XRANGE_N at the left end
   * - Level shift
     - XRSHIFT, turned a quarter and placed under the lower array row

Each row faces a routing channel of horizontal Metal2 tracks. Sources and drains reach the tracks on Metal1 stubs from the diffusion side, and gates on Metal1 from a poly head with one contact a finger.

Pair and cascodes
~~~~~~~~~~~~~~~~~

Both pairs are split into single-finger units and placed in the column pattern ``D A B A B B A B A D`` (A is XM1 or XMC1, B is XM2 or XMC2, D is a dummy). The pattern is interdigitated and common centroid, so a linear gradient in either direction moves both sides alike. Each cascode finger stands directly above the pair finger of the same side, and a straight Metal1 strap joins its source to the pair finger's drain, so both cascode nodes have the same wiring. The dummies have gate, source and drain on VIN and are dropped by LVS. One poly-head bar joins the eight active gates of each row.

Switch row
~~~~~~~~~~

The tap switches are drawn as the matched pairs XSW24 with XSW24_SENSE and XSW8 with XSW8_SENSE. The order XSW8, XSW24, XSW24_SENSE, XSW8_SENSE puts both pairs on one centroid. Every device of this row is one multi-finger PCell, with its even stripes on one net and its odd stripes on the other.

Resistor array
~~~~~~~~~~~~~~

All 400 ohm units (w 2 um, l 2.82 um) share one array of two rows and 17 columns at a 3 um pitch. The end columns are dummies, shorted across their body by Metal1 so that LVS drops them. The input strings sit in columns 4, 8 and 12, and Rload fills the other twelve columns of each row:

.. list-table::
   :header-rows: 1

   * - Column
     - Upper row
     - Lower row
   * - 4
     - XRIN3
     - XRSENSE3
   * - 8
     - XRIN1
     - XRSENSE1
   * - 12
     - XRSENSE2
     - XRIN2

XRIN1 and XRSENSE1, the units that are active in the x24 range, share the centre column. Rin and Rin' are mirror images of each other, and both have their centroid in the centre column, as Rload has. Rload runs from column to column, two units a row at a time, so every inner node of a string (LOAD1 to LOAD23, MID, MID_SENSE) stays in one channel. The level-shift resistor (w 1 um, l 18 um, six bends) is the kit's PCell, turned so that both of its heads reach the channel under the lower row.

Wells and ties
~~~~~~~~~~~~~~

The n-well carries a ring of 1 um n+ ties, and two more tie strips run beside the pair rows, so every p+ area in the well lies within 20 um of a tie (LU.a). A ring of 1 um p+ ties encloses the array, the level-shift resistor and XRANGE_N, the only n+ area outside the well (LU.b). The n-well and the thick-oxide layer are each one rectangle over all the PMOS devices.

Routing and ports
~~~~~~~~~~~~~~~~~

Vertical Metal3 risers join a net's tracks in different channels. VIN, GND, RANGE, RANGEB and A run on a bus left of the core. The loop's signal nets (S1, S2, PAIR_GATE, D1, D2, Y, L, B, T1, T1_SENSE, BP) rise beside their own devices, which keeps their wiring short. In the transistor channels the tracks lie on a 0.9 um pitch, and VIN runs between the swinging nets (L, B, RANGEB) and the pair sources, because coupling from L or B into S1 and S2 bypasses the loop.

Every port is labelled on a Metal3 pin at the top of its riser in the top cell. The coordinates are those of the label in um. The origin lies on the rightmost bus riser, level with the top edge of the n-well.

.. list-table::
   :header-rows: 1

   * - Port
     - Label (x, y)
     - Riser
   * - VIN
     - (-3.20, -3.95)
     - Bus
   * - GND
     - (-2.40, -37.75)
     - Bus
   * - RANGE
     - (-1.60, -35.95)
     - Bus
   * - RANGEB
     - (-0.80, -36.85)
     - Bus
   * - A
     - (0.00, -76.03)
     - Bus
   * - D2
     - (27.56, -3.05)
     - Over the cascode row
   * - D1
     - (32.56, -15.75)
     - Over the cascode row
   * - Y
     - (49.27, -38.65)
     - Over XMPASS
   * - BP
     - (29.23, -55.95)
     - Over XSW8_SENSE
   * - L
     - (47.95, -59.55)
     - Over XMPASS

Checks
~~~~~~

The core has its own sign-off configuration, ``signoff/pucsen_core.toml``, with the five corners of the main configuration and one bench (``benches/core.sp``). The bench closes the V-to-I loop of the extracted core with the schematic error amplifier and bias cells, drives A below VIN from an ideal source, sinks IBIAS through the bench's NMOS mirror, sweeps the sense voltage from 0 to 90% of full scale and prints the gain error of the two-point fit at 10% and 90%. Run it with::

   make core

which runs ``signoff run signoff/pucsen_core.toml``. The result of that run:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit KLayout deck (main and maximal rule sets)
     - No violation. Density and antenna rules were not run.
   * - LVS, Magic extraction and netgen
     - 43 devices and 10 ports match
   * - Area
     - 6360.2 um2 (64.0 x 99.3 um)
   * - Wiring capacitance (pex), coupling included
     - 338.4 fF
   * - core_gain_error, five corners, both ranges
     - -0.086% (ff_hot, x8) to -0.026% (ss_cold, x24), limit 3%
   * - Planted faults pair_column_typo and crossed_tap_switches
     - Both caught by LVS

The core alone extracted
~~~~~~~~~~~~~~~~~~~~~~~~

The runs below were made while the core was the only drawn block, with the other four as schematics with their estimated wire loads. The table compares the extracted core with its schematic, now without wire loads (``signoff sim signoff/pucsen.toml BENCH --corner CORNER --at nominal_gain=G --samples 0``, with ``--schematic`` for the schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted core
     - Schematic core
   * - gain_error_pct, tt, x8
     - -0.049%
     - -0.047%
   * - bw_mhz, ss_hot, x24
     - 16.9 MHz
     - 17.8 MHz
   * - bw_0_mhz, ss_hot, x24
     - 15.7 MHz
     - 16.5 MHz
   * - pm_deg (loop_vi), ss_cold, x24
     - 63.1 deg
     - 70.2 deg
   * - psrr_db, ff_hot, x8
     - 49.7 dB
     - 46.9 dB

The extracted core raises the V-to-I loop's crossover at ss_cold, x24, full scale, from 75 to 95 MHz, and costs 7 degrees there. The extracted transistors carry ``pre_layout=0``, with which the kit's model drops its gate fringe capacitance (cfrw) and shortens the gate overlap, on the assumption that the extraction adds them back. The effect on bandwidth is small and goes the other way from what that suggests. The same extracted core netlist with ``pre_layout=1``, which restores the model's own estimate, gives 17.14 MHz against 16.93 MHz as extracted (``bw_mhz``, +1.2%) and 15.92 MHz against 15.75 MHz at 0% of full scale (``bw_0_mhz``, +1.1%), in the ac bench at ss_hot, x24. The run took ``signoff extract signoff/pucsen_core.toml pucsen_core``, copied the netlist with ``pre_layout=1``, and ran ``signoff sim CONFIG ac --corner ss_hot --at nominal_gain=24`` on a copy of signoff/pucsen.toml whose pucsen_core entry names each netlist with ``extracted``. Both rows hold with the extracted core at every corner (``make test``).

Planted layout faults
~~~~~~~~~~~~~~~~~~~~~

Two slips in the layout script are planted by ``signoff run signoff/pucsen_core.toml``, each with ``build = "make layout"``, and both are caught by LVS:

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
   * - ``pair_column_typo``
     - The last active column of the pair pattern is typed as B, so XM2 and XMC2 get five units and XM1 and XMC1 three
   * - ``crossed_tap_switches``
     - The VIN-side tap switches take the opposite range level to the sense-side ones

pucsen_sense
------------

.. figure:: pucsen_sense_layout.png

   The drawn sense block, 263.0 x 78.3 um.

The sense path and the clamp path are one drawing placed twice, 4 um apart and in the same orientation, so their on-resistances match (11.05 and 10.62 ohm at tt, extracted). Each path is a 100-finger series PCell above an identical switch PCell, joined stripe for stripe on its mid node, so the current runs straight down across the gap between their wells. Each series device sits in a well of its own, tied to its mid node along its lower edge. SW, VIN and A are Metal2 plates over the stripes, with vias on every stripe, and the ports are labelled on those plates. The drivers sit in two rows below the paths, the two small capacitors below them, and the 8.4 pF hold capacitor on A to the right. XSERIES_UP has a well of its own on up_source.

A private extraction with wire resistance put about 0.5 ohm of wiring in each path, matched within 0.01 ohm, which is about 20 uV of (Ib + Ik) Ron. The driver supplies run on 0.3 um tracks and risers, except the VIN and GND bus risers (1.4 um) and a 2 um VIN bar. Capacitance-only extraction cannot see their resistance, which the 20 to 60 mA driver edges draw through. The area holds an empty corner below the hold capacitor.

.. list-table:: Extracted wiring of pucsen_sense against the removed estimates
   :header-rows: 1

   * - Net
     - Estimate (fF)
     - Extracted (fF)
   * - A
     - 20
     - 274
   * - sense_mid, clamp_mid
     - 10, 10
     - 269, 265
   * - sense_gate, clamp_gate
     - 15, 15
     - 183, 159
   * - series_gate
     - 10
     - 166
   * - PG
     - 5
     - 31

Most of the mid-node and A capacitance is the stripes under the Metal2 plates, about 87 fF each way, and it is alike in both paths.

pucsen_ea
---------

.. figure:: pucsen_ea_layout.png

   The drawn error amplifier, 223.5 x 92.9 um.

The two Ib sinks (16 units each), the Ik units and the reference stack share one common-centroid array of six rows and 16 columns with a dummy column at each end. The array is as wide as the matched sinks need to fill its two centre rows in alternation, so D1 and D2 share one routing channel, and the outer rows hold the Ik and reference units among dummies, and the script stops if a device's unit count in the array differs from its table. The gain-stage line sits above the array, and the PMOS devices (XMGAIN, the Miller switch and its dummy, the hold device and XD1_COPY) between the two in a VIN well. The Miller capacitors and the bent nulling resistors (three bends each) form a side column, and the 1 pF IBN hold capacitor lies over the lower array rows.

.. list-table:: Extracted capacitance of pucsen_ea against the removed estimates
   :header-rows: 1

   * - Net
     - Estimate to GND (fF)
     - Extracted, all couplings (fF)
     - Extracted to GND (fF)
   * - D1
     - 5
     - 41.6
     - 13.9
   * - D2
     - 5
     - 46.8
     - 8.3
   * - BP
     - 5
     - 67.2
     - 16.9
   * - Y
     - 8
     - 38.6
     - 7.9
   * - IBN, IBN_LOW
     - 5, 8
     - 291, 445
     - 79, 253

D1 runs along the two centre rows of the array, about 200 um. With sinks of 16 units the first draw spread them over four rows and D1 over three channels (47.5 fF), which cost 7 degrees of V-to-I margin at ff_cold, x24, full scale against the schematic. The widened array brings D1 to 41.6 fF, and the x24 Miller capacitor of 70 fF gives 62.5 degrees there with every block extracted (doc/design_notes.rst, Raising the bandwidth).

pucsen_buffer
-------------

.. figure:: pucsen_buffer_layout.png

   The drawn buffer, 92.4 x 45.1 um.

The input pair (48u/0.67u) and the mirror (72u/1.3u) are drawn as units of two fingers around a shared drain, in the column pattern ``D A B A B B A B A D`` with the pair directly above the mirror, and each diode drain is strapped on Metal1 to the mirror's gate bar. The pair sits in its own well on tail, apart from the VIN well of XTAIL and XLOAD, with a tail tie through the middle of the pair row and a substrate tie through the middle of the mirror row for the latch-up rule. The Miller capacitor sits beside the pair's well over the output stage, with only OUT under it. The extracted wiring and couplings are 34 fF on node first, 42 fF on diode and 48 fF on OUT.

pucsen_bias
-----------

.. figure:: pucsen_bias_layout.png

   The drawn bias block, 73.0 x 72.6 um.

Each 12u/3u mirror device is drawn as two 6u units in the order ``D A B C C B A D`` (A the diode, B the IBN unit, C the IBG unit, D a dummy), so each device's two units share one centroid, in one VIN well with ties on three sides. The two bent rhigh PCells sit beside the pin cascode, with the 1.9 pF filter capacitor below and the 0.5 pF VBP hold capacitor on top of it. The VBP and VIN tracks run over the VIN-tied well, which shields VBP from the substrate: VBP has 29 fF to VIN and 3 fF to ground, against 30 and 20 fF estimated. Magic writes each bent rhigh body as a floating net of about 40 fF held by a 1e15 ohm resistor, which changes no figure.
