Crossings
=========

The five sign-off corners pair slow devices with low supply and high-resistance passives, and fast devices with high supply and low-resistance passives. The specification's ranges also allow the crossings below, where a block can fail that every corner passes. They are run outside CI, once for each change of the circuits, with::

   make crossings

which calls ``design/crossings/run.py``. The script copies the tracked tree into ``build/crossings/project``, adds the crossings as corners to that copy's ``signoff/pucsen.toml`` and runs ``signoff sim ... --samples 0 --schematic`` of the gain, ac, settle, loop_vi and loop_buffer benches in both ranges. The lock check would fail in that copy, which is expected, and none of these runs is a sign-off. For each gain run it then repeats the operating point with every analog device's Vds and Vdsat printed, and reports the device nearest to triode. It also runs each block testbench of ``benches/blocks`` by hand with its corner lines rewritten. The tables are written to ``build/crossings/benches.csv`` and ``blocks.csv``.

The runs use the transistor-level schematics, because the saturation margins are read from the schematic's device names. Every block is drawn, so no block schematic carries wire loads any more (the sign-off supplies them from the layouts), and these figures leave out the wiring inside the blocks. The table comes from ``make crossings`` with the x24 nulling resistor at 26 kohm.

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
     - -0.076
     - 27.9 / 26.3
     - 32.1
     - 80.1 / 70.9
     - 1.285
     - 197 (XM2)
   * - ff_hot_3v0
     - -0.044
     - 24.3 / 21.6
     - 59.9
     - 72.3 / 61.7
     - 1.235
     - 108 (XM2)
   * - ss_cold_bcs
     - -0.037
     - 36.8 / 33.5
     - 38.4
     - 71.8 / 63.7
     - 1.228
     - 146 (XM2)
   * - ss_hot_bcs
     - -0.053
     - 23.0 / 20.5
     - 61.3
     - 73.3 / 62.8
     - 1.233
     - 92 (XM2)
   * - ff_cold_wcs
     - -0.083
     - 29.6 / 27.9
     - 29.9
     - 77.1 / 69.9
     - 1.287
     - 215 (XDRIVER)
   * - ff_hot_wcs
     - -0.094
     - 19.6 / 18.1
     - 42.2
     - 82.5 / 68.0
     - 1.294
     - 96 (XMC2)

Every locked row's limit holds at every crossing, and both loops keep at least 60 degrees (least 61.7 degrees, buffer, ff_hot_3v0). OUT at full scale exceeds 1.26 V wherever the passives are high (wcs), as it does at the slow corners, for the reason given in ``doc/pedestal.rst``.

The pair and its cascodes share one budget. The level shift (XRSHIFT, 33 kohm at 10 uA) gives M1 and M2 their Vds and takes it from MC1 and MC2, and its drop moves with the rppd corner while the devices' Vth moves with the MOS corner. At 125 C the two margins add up to about 205 mV, so the 100 mV aim cannot hold on both sides over both passive corners. The shift is placed so that the locked corners keep 100 mV or more on both sides, and two crossings fall short: XM2 at 92 mV with ss devices and bcs passives at 125 C, and XMC2 at 96 mV with ff devices and wcs passives at 125 C. Both devices are still in saturation, and neither crossing misses a row.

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
     - 46.5 MHz (ff_hot_wcs) to 78.7 MHz (ss_cold_bcs)
   * - pucsen_buffer
     - Full-scale settling, rising and falling
     - at most 30.5 ns (ff_hot_wcs)
   * - pucsen_sense
     - Break-before-make gap at turn-on and turn-off
     - 0.71 to 2.20 ns
   * - pucsen_sense
     - Least voltage of node A in the on-time
     - 2.77 V (ss_hot_bcs, VIN 3.0 V)
   * - V-to-I loop (vi_loop)
     - Crossover and phase at x8 full scale
     - 46 to 120 MHz, -95.6 to -116.6 degrees
   * - V-to-I loop (vi_loop)
     - x24, 10%, closed-loop bandwidth to L
     - 19.2 MHz (ff_hot_wcs) to 34.2 MHz (ss_cold_bcs)
