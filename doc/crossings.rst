Crossings
=========

The five sign-off corners pair slow devices with low supply and high-resistance passives, and fast devices with high supply and low-resistance passives. The specification's ranges also allow the crossings below, where a block can fail that every corner passes. They are run outside CI, once for each change of the circuits, with::

   make crossings

which calls ``design/crossings/run.py``. The script copies the tracked tree into ``build/crossings/project``, adds the crossings as corners to that copy's ``signoff/pucsen.toml`` and runs ``signoff sim ... --samples 0 --schematic`` of the gain, ac, settle, loop_vi and loop_buffer benches in both ranges. The lock check would fail in that copy, which is expected, and none of these runs is a sign-off. For each gain run it then repeats the operating point with every analog device's Vds and Vdsat printed, and reports the device nearest to triode. It also runs each block testbench of ``benches/blocks`` by hand with its corner lines rewritten. The tables are written to ``build/crossings/benches.csv`` and ``blocks.csv``.

The runs use the transistor-level schematics, because the saturation margins are read from the schematic's device names. Every block is drawn, so no block schematic carries wire loads any more (the sign-off supplies them from the layouts), and these figures leave out the wiring inside the blocks. The tables come from ``make crossings`` on the circuit with the pair at 20 uA, the half-width pass device and the faster buffer.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VIN (V)
     - Temperature (C)
     - Passives
   * - ss_cold_3v6
     - ss
     - 3.6
     - -40
     - wcs
   * - ff_hot_3v0
     - ff
     - 3.0
     - 125
     - bcs
   * - ss_cold_bcs
     - ss
     - 3.0
     - -40
     - bcs
   * - ss_hot_bcs
     - ss
     - 3.0
     - 125
     - bcs
   * - ff_cold_wcs
     - ff
     - 3.6
     - -40
     - wcs
   * - ff_hot_wcs
     - ff
     - 3.6
     - 125
     - wcs

Results
-------

Each cell gives the worse of the two ranges. Saturation margin is Vds minus Vdsat of the device nearest to triode, at the gain bench's first operating point (near zero sense, where the pair and the buffer input sit lowest).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain error (%)
     - Bandwidth, 10 to 90% / 0% (MHz)
     - Settling (ns)
     - Margin, V-to-I / buffer (deg)
     - OUT at full scale (V)
     - Saturation margin (mV)
   * - ss_cold_3v6
     - -0.079
     - 42.3 / 39.5
     - 28.4
     - 77.4 / 62.0
     - 1.286
     - 195 (XM2)
   * - ff_hot_3v0
     - -0.045
     - 40.1 / 35.3
     - 48.5
     - 65.6 / 59.2
     - 1.235
     - 105 (XM2)
   * - ss_cold_bcs
     - -0.046
     - 57.1 / 51.3
     - 29.7
     - 67.3 / 61.5
     - 1.229
     - 142 (XM2)
   * - ss_hot_bcs
     - -0.071
     - 37.6 / 33.2
     - 49.9
     - 67.0 / 60.8
     - 1.235
     - 88 (XM2)
   * - ff_cold_wcs
     - -0.082
     - 45.4 / 42.4
     - 29.0
     - 76.4 / 59.1
     - 1.287
     - 214 (XM2)
   * - ff_hot_wcs
     - -0.091
     - 31.4 / 28.8
     - 47.8
     - 74.2 / 64.5
     - 1.294
     - 132 (XMC2)

Every locked row's limit holds at every crossing, and the least bandwidth at 0% of full scale, 28.8 MHz (ff_hot_wcs, x24), holds the 25 MHz of the own row bandwidth_wide. The V-to-I loop keeps at least 65.6 degrees. The buffer keeps 59.1 degrees at ff_cold_wcs and 59.2 degrees at ff_hot_3v0, under the 60 degree target of the design and above the 55 degree limit. These runs leave out the wiring inside the blocks, which at the locked corners cost the buffer about 1 degree. OUT at full scale exceeds 1.26 V wherever the passives are high (wcs), as it does at the slow corners, for the reason given in ``doc/pedestal.rst``.

The pair and its cascodes share one budget. The level shift (XRSHIFT, 18 kohm at 20 uA) gives M1 and M2 their Vds and takes it from MC1 and MC2, and its drop moves with the rppd corner while the devices' Vth moves with the MOS corner, so the 100 mV aim cannot hold on both sides over both passive corners at 125 C. The shift is placed so that the locked corners keep 100 mV or more on both sides, and one crossing falls short: XM2 at 88 mV with ss devices and bcs passives at 125 C (92 mV before the pair current was doubled). The device is still in saturation, and the crossing misses no row.

Block testbenches
-----------------

The block testbenches of ``benches/blocks`` drive each block from ideal sources, so they show a block that stops working rather than a row. No block stopped working at any crossing.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Range over the crossings
   * - pucsen_bias
     - IBIAS pin voltage (ideal 10 uA sink)
     - 0.63 V (ss_cold_bcs) to 1.05 V (ff_hot_wcs)
   * - pucsen_bias
     - IBN current
     - 10.06 to 10.14 uA
   * - pucsen_bias
     - IBN settled after the VIN ramp
     - 3.7 to 4.8 us
   * - pucsen_buffer
     - Closed-loop bandwidth into 1 pF
     - 130 MHz (ss_hot_bcs) to 290 MHz (ff_cold_wcs)
   * - pucsen_buffer
     - Full-scale settling, rising and falling
     - at most 23.7 ns (ff_cold_wcs)
   * - pucsen_sense
     - Break-before-make gap at turn-on and turn-off
     - 0.71 to 2.20 ns
   * - pucsen_sense
     - Least voltage of node A in the on-time
     - 2.77 V (ss_hot_bcs, VIN 3.0 V)
   * - V-to-I loop (vi_loop)
     - Crossover and phase at x8 full scale
     - 54 to 88 MHz, -100.6 to -112.9 degrees
   * - V-to-I loop (vi_loop)
     - x24, 10%, closed-loop bandwidth to L
     - 30.7 MHz (ff_hot_wcs) to 51.5 MHz (ss_cold_bcs)
