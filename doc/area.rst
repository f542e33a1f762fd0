Area
====

This page is written by ``make area`` (``design/datasheet/area.py``), so change the script rather than the page.

The area of a drawn block is the figure ``BLOCK.area_um2`` of its sign-off report ``build/signoff/BLOCK/report.json``, which ``make drawn`` writes from ``build/gds/BLOCK.gds``. The report must have been made for the schematic in ``cells/`` as it stands.

The device area of every block is measured in the same way from its schematic, so the last column shows how much room the drawing takes beyond its devices.

.. list-table::
   :header-rows: 1

   * - Block
     - Source
     - Devices
     - Device area (um2)
     - Area (um2)
     - Area over device area
   * - pucsen_sense
     - drawn, sign-off PASS
     - 23
     - 10918
     - 20591
     - 1.89
   * - pucsen_core
     - drawn, sign-off PASS
     - 42
     - 1013
     - 6245
     - 6.17
   * - pucsen_ea
     - drawn, sign-off PASS
     - 24
     - 4469
     - 20764
     - 4.65
   * - pucsen_buffer
     - drawn, sign-off PASS
     - 9
     - 1142
     - 4168
     - 3.65
   * - pucsen_bias
     - drawn, sign-off PASS
     - 8
     - 2812
     - 5300
     - 1.88
   * - Wiring between blocks
     - allowance, 15% of the blocks
     -
     -
     - 8560
     -
   * - Total
     -
     - 106
     - 20354
     - 65627
     -

The total of 65627 um2 (0.066 mm2) holds 57067 um2 of drawn blocks, 0 um2 of estimated blocks and 8560 um2 for the wiring between blocks. The wiring between blocks is not drawn, so its share is an allowance for the channels that carry A, BP, D1, D2, Y, L, OUT and the bias lines between the blocks.

You rebuild the page with ``make area``, which signs off every drawn block first.
