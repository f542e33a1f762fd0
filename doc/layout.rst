pucsen_core layout
==================

The core (pair, cascodes, tap switches, replica, pass device, range inverter and the rppd strings of cells/pucsen_core.spice) is drawn by ``layout/pucsen_core.py``. The script places the kit's PCells (pmosHV, nmosHV and rppd from the SG13_dev library), draws the wiring itself as rectangles and vias on Metal1 to Metal3, and writes ``build/gds/pucsen_core.gds``. You build it with::

   make layout

The device sizes sit in a table at the top of the script, one line a device, so a size change is a one-line edit. The GDS is never committed.

.. figure:: pucsen_core_layout.png

   The drawn core, 64.0 x 99.3 um. Made by ``python3 layout/plot.py build/gds/pucsen_core.gds doc/pucsen_core_layout.png``.

Floorplan
---------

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
     - XRANGE_P, XSW8, XSW24, XSW24_SENSE, XSW8_SENSE, XREPLICA, XMPASS, gates up
   * - Resistor array
     - Two rows of 17 rppd columns (Rin, Rin', Rload and dummies), XRANGE_N at the left end
   * - Level shift
     - XRSHIFT, turned a quarter and placed under the lower array row

Each row faces a routing channel of horizontal Metal2 tracks. Sources and drains reach the tracks on Metal1 stubs from the diffusion side, and gates on Metal1 from a poly head with one contact a finger.

Pair and cascodes
-----------------

Both pairs are split into single-finger units and placed in the column pattern ``D A B A B B A B A D`` (A is XM1 or XMC1, B is XM2 or XMC2, D is a dummy). The pattern is interdigitated and common centroid, so a linear gradient in either direction moves both sides alike. Each cascode finger stands directly above the pair finger of the same side, and a straight Metal1 strap joins its source to the pair finger's drain, so both cascode nodes have the same wiring. The dummies have gate, source and drain on VIN and are dropped by LVS. One poly-head bar joins the eight active gates of each row.

Switch row
----------

The tap switches are drawn as the matched pairs XSW24 with XSW24_SENSE and XSW8 with XSW8_SENSE. The order XSW8, XSW24, XSW24_SENSE, XSW8_SENSE puts both pairs on one centroid. Every device of this row is one multi-finger PCell, with its even stripes on one net and its odd stripes on the other.

Resistor array
--------------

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
--------------

The n-well carries a ring of 1 um n+ ties, and two more tie strips run beside the pair rows, so every p+ area in the well lies within 20 um of a tie (LU.a). A ring of 1 um p+ ties encloses the array, the level-shift resistor and XRANGE_N, the only n+ area outside the well (LU.b). The n-well and the thick-oxide layer are each one rectangle over all the PMOS devices.

Routing and ports
-----------------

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
------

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

Extracted core in the main sign-off
-----------------------------------

``signoff/pucsen.toml`` gives pucsen_core its layout, so every bench there simulates the extracted core, and cells/pucsen_core.spice no longer holds estimated wire loads. The table compares the extracted core with its schematic, now without wire loads (``signoff sim signoff/pucsen.toml BENCH --corner CORNER --at nominal_gain=G --samples 0``, with ``--schematic`` for the schematic):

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
---------------------

Two slips in the layout script are planted by ``signoff run signoff/pucsen_core.toml``, each with ``build = "make layout"``, and both are caught by LVS:

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
   * - ``pair_column_typo``
     - The last active column of the pair pattern is typed as B, so XM2 and XMC2 get five units and XM1 and XMC1 three
   * - ``crossed_tap_switches``
     - The VIN-side tap switches take the opposite range level to the sense-side ones
