Area
====

This page is written by ``make area`` (``design/datasheet/area.py``), so change the script rather than the page.

pucsen is five blocks, and only pucsen_core is drawn. Its area is the figure ``pucsen_core.area_um2`` of the sign-off report ``build/signoff/pucsen_core/report.json``, which ``make core`` writes from ``build/gds/pucsen_core.gds``. The areas of pucsen_sense, pucsen_ea, pucsen_buffer and pucsen_bias are estimates, because those blocks have no layout yet.

An estimate draws each device of the block's schematic in ``cells/`` alone as the kit's PCell (pmosHV, nmosHV, rppd, rhigh or cmim from SG13_dev) with the schematic's sizes, and takes the bounding box of that PCell as the device's footprint. The footprints of a block are summed and multiplied by 2.0 for placement and routing. The wire loads (cparasitic) stand for wiring and are not devices, so they are left out.

.. list-table::
   :header-rows: 1

   * - Block
     - Source
     - Devices
     - Device area (um2)
     - Area (um2)
   * - pucsen_core
     - drawn layout
     - 43
     - 1288
     - 6360
   * - pucsen_sense
     - estimate, 2.0 x device area
     - 17
     - 10586
     - 21171
   * - pucsen_ea
     - estimate, 2.0 x device area
     - 24
     - 4161
     - 8322
   * - pucsen_buffer
     - estimate, 2.0 x device area
     - 9
     - 1056
     - 2112
   * - pucsen_bias
     - estimate, 2.0 x device area
     - 8
     - 2812
     - 5624
   * - Total
     -
     - 101
     - 19902
     - 43590

The total of 43590 um2 (0.044 mm2) holds 6360 um2 from the drawn layout (sign-off verdict PASS) and 37230 um2 of estimates, so 85% of it is estimated. The device area of pucsen_core is its schematic's PCells measured in the same way. The drawn core takes 4.94 times that area, more than the 2.0 of the estimates.

The largest device is XHOLD in pucsen_sense (cmim, w=75u l=75u), with 5806 um2 or 31% of the device area of the estimated blocks.

You rebuild the page with ``make area``. It runs ``make core`` first when the report is missing or older than ``layout/pucsen_core.py`` or ``cells/pucsen_core.spice``.

Devices of the estimated blocks
-------------------------------

Each footprint is the bounding box of one PCell, width by height.

.. list-table:: pucsen_sense
   :header-rows: 1

   * - Device
     - PCell
     - Parameters
     - Footprint (um)
     - Area (um2)
   * - XSENSE_SERIES
     - pmosHV
     - w=1000u l=0.45u ng=100
     - 84.54 x 11.24
     - 950
   * - XSENSE_SWITCH
     - pmosHV
     - w=1000u l=0.45u ng=100
     - 84.54 x 11.24
     - 950
   * - XCLAMP_SERIES
     - pmosHV
     - w=1000u l=0.45u ng=100
     - 84.54 x 11.24
     - 950
   * - XCLAMP_SWITCH
     - pmosHV
     - w=1000u l=0.45u ng=100
     - 84.54 x 11.24
     - 950
   * - XHOLD
     - cmim
     - w=75u l=75u
     - 76.20 x 76.20
     - 5806
   * - XSENSE_LOW_N
     - nmosHV
     - w=32u l=0.45u ng=4
     - 4.16 x 9.04
     - 38
   * - XSENSE_LOW_P
     - pmosHV
     - w=2u l=0.45u ng=1
     - 2.37 x 3.24
     - 8
   * - XSENSE_OUT_P
     - pmosHV
     - w=100u l=0.45u ng=10
     - 9.84 x 11.24
     - 111
   * - XSENSE_OUT_N
     - nmosHV
     - w=10u l=0.45u ng=1
     - 1.67 x 11.04
     - 18
   * - XHOLD_DELAY1_N
     - nmosHV
     - w=4u l=0.45u ng=1
     - 1.67 x 5.04
     - 8
   * - XHOLD_DELAY1_P
     - pmosHV
     - w=8u l=0.45u ng=1
     - 2.37 x 9.24
     - 22
   * - XHOLD_DELAY2_N
     - nmosHV
     - w=24u l=0.45u ng=3
     - 3.33 x 9.04
     - 30
   * - XHOLD_DELAY2_P
     - pmosHV
     - w=160u l=0.45u ng=16
     - 14.82 x 11.24
     - 167
   * - XSENSE_HOLD_P
     - pmosHV
     - w=300u l=0.45u ng=30
     - 26.44 x 11.24
     - 297
   * - XHOLD_BYPASS
     - cmim
     - w=14u l=14u
     - 15.20 x 15.20
     - 231
   * - XCLAMP_DRIVE_P
     - pmosHV
     - w=30u l=0.45u ng=3
     - 4.03 x 11.24
     - 45
   * - XCLAMP_DRIVE_N
     - nmosHV
     - w=1u l=0.45u ng=1
     - 1.67 x 2.04
     - 3

.. list-table:: pucsen_ea
   :header-rows: 1

   * - Device
     - PCell
     - Parameters
     - Footprint (um)
     - Area (um2)
   * - XMREF
     - nmosHV
     - w=16u l=8u ng=8
     - 67.88 x 3.04
     - 206
   * - XMREF_CASCODE
     - nmosHV
     - w=16u l=1u ng=8
     - 11.88 x 3.04
     - 36
   * - XIBN_HOLD
     - cmim
     - w=25.5u l=25.5u
     - 26.70 x 26.70
     - 713
   * - XMSINK1
     - nmosHV
     - w=16u l=8u ng=8
     - 67.88 x 3.04
     - 206
   * - XMSINK1_CASCODE
     - nmosHV
     - w=16u l=1u ng=8
     - 11.88 x 3.04
     - 36
   * - XMSINK2
     - nmosHV
     - w=16u l=8u ng=8
     - 67.88 x 3.04
     - 206
   * - XMSINK2_CASCODE
     - nmosHV
     - w=16u l=1u ng=8
     - 11.88 x 3.04
     - 36
   * - XMIK
     - nmosHV
     - w=49.75u l=8u ng=25
     - 210.34 x 3.03
     - 637
   * - XMIK_CASCODE
     - nmosHV
     - w=50u l=1u ng=25
     - 35.34 x 3.04
     - 107
   * - XMGAIN
     - pmosHV
     - w=48u l=0.5u ng=8
     - 8.58 x 7.24
     - 62
   * - XMGAIN_LOAD
     - nmosHV
     - w=128u l=4u ng=64
     - 281.16 x 3.04
     - 855
   * - XMGAIN_LOAD_CASCODE
     - nmosHV
     - w=128u l=1u ng=64
     - 89.16 x 3.04
     - 271
   * - XMREF_GAIN
     - nmosHV
     - w=16u l=4u ng=8
     - 35.88 x 3.04
     - 109
   * - XMREF_GAIN_CASCODE
     - nmosHV
     - w=16u l=1u ng=8
     - 11.88 x 3.04
     - 36
   * - XRNULL24
     - rppd
     - w=1u l=120u b=0
     - 1.40 x 121.22
     - 170
   * - XCMILLER24
     - cmim
     - w=7.25u l=7.25u
     - 8.45 x 8.45
     - 71
   * - XRNULL8
     - rppd
     - w=1u l=70u b=0
     - 1.40 x 71.22
     - 100
   * - XCMILLER8
     - cmim
     - w=8.5u l=8.5u
     - 9.70 x 9.70
     - 94
   * - XSWMILLER
     - pmosHV
     - w=8u l=0.5u ng=1
     - 2.42 x 9.24
     - 22
   * - XSWMILLER_DUMMY
     - pmosHV
     - w=4u l=0.5u ng=1
     - 2.42 x 5.24
     - 13
   * - XMILLER_HOLD
     - pmosHV
     - w=0.5u l=4u ng=1
     - 5.92 x 1.74
     - 10
   * - XD1_COPY
     - pmosHV
     - w=6u l=0.5u ng=1
     - 2.42 x 7.24
     - 18
   * - XD1_COPY_SINK
     - nmosHV
     - w=16u l=4u ng=8
     - 35.88 x 3.04
     - 109
   * - XD1_COPY_CASCODE
     - nmosHV
     - w=16u l=1u ng=8
     - 11.88 x 3.04
     - 36

.. list-table:: pucsen_buffer
   :header-rows: 1

   * - Device
     - PCell
     - Parameters
     - Footprint (um)
     - Area (um2)
   * - XTAIL
     - pmosHV
     - w=16u l=1u ng=4
     - 7.06 x 5.24
     - 37
   * - XINPUT
     - pmosHV
     - w=40u l=1u ng=4
     - 7.06 x 11.24
     - 79
   * - XFEEDBACK
     - pmosHV
     - w=40u l=1u ng=4
     - 7.06 x 11.24
     - 79
   * - XDIODE
     - nmosHV
     - w=40u l=1.5u ng=4
     - 8.36 x 11.04
     - 92
   * - XMIRROR
     - nmosHV
     - w=40u l=1.5u ng=4
     - 8.36 x 11.04
     - 92
   * - XDRIVER
     - nmosHV
     - w=120u l=0.5u ng=12
     - 11.40 x 11.04
     - 126
   * - XLOAD
     - pmosHV
     - w=44u l=1u ng=11
     - 16.72 x 5.24
     - 88
   * - XNULL
     - rppd
     - w=1u l=8u b=0
     - 1.40 x 9.22
     - 13
   * - XCOMP
     - cmim
     - w=20u l=20u
     - 21.20 x 21.20
     - 449

.. list-table:: pucsen_bias
   :header-rows: 1

   * - Device
     - PCell
     - Parameters
     - Footprint (um)
     - Area (um2)
   * - XDIVIDER_TOP
     - rhigh
     - w=0.5u l=50u b=10
     - 7.70 x 52.52
     - 404
   * - XDIVIDER_BOTTOM
     - rhigh
     - w=0.5u l=50u b=11
     - 8.38 x 51.93
     - 435
   * - XFILTER
     - cmim
     - w=36u l=36u
     - 37.20 x 37.20
     - 1384
   * - XPIN_CASCODE
     - nmosHV
     - w=20u l=1u ng=2
     - 3.60 x 11.04
     - 40
   * - XMIRROR_DIODE
     - pmosHV
     - w=12u l=3u ng=2
     - 8.30 x 7.24
     - 60
   * - XVBP_HOLD
     - cmim
     - w=18u l=18u
     - 19.20 x 19.20
     - 369
   * - XIBN_UNIT
     - pmosHV
     - w=12u l=3u ng=2
     - 8.30 x 7.24
     - 60
   * - XIBG_UNIT
     - pmosHV
     - w=12u l=3u ng=2
     - 8.30 x 7.24
     - 60
