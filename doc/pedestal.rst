Pedestal and bias scheme
========================

This page is written by ``make pedestal`` (``design/datasheet/pedestal.py``), so change the script rather than the page.

The pedestal sink Ik mirrors the IBIAS pin current at about 3.11 times into Rload, so the pedestal is the pin current times an absolute rppd resistance. A fixed pin current leaves the pedestal, and OUT at full scale with it, to follow the rppd sheet resistance and its temperature coefficient. When the converter sets the pin current from a bandgap voltage over an rppd resistor, the sheet resistance cancels and the pedestal holds at 0.30 V.

The gain bench has both bias schemes, selected by the deck parameter ``bias_scheme``. Each sinks the pin current through an sg13_hv NMOS mirror with 1 pF at the pin.

.. list-table::
   :header-rows: 1

   * - ``bias_scheme``
     - Pin current
   * - 0 (sign-off)
     - 10 uA, fixed
   * - 1
     - 1.2 V over four Rload units in series, divided by 75 (10 uA at 400 ohm a unit)

You rebuild the table with ``make pedestal``, which calls::

    signoff sim signoff/pucsen.toml gain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/pedestal --at nominal_gain=8,24 --at bias_scheme=0,1 --samples 0

The figures are ``out_zero_v`` (pedestal) and ``out_full_v`` (OUT at full scale) of the gain bench with every block extracted. The specification's highest output is 1.26 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Pedestal, fixed (V)
     - Pedestal, bandgap (V)
     - Full scale, fixed (V)
     - Full scale, bandgap (V)
   * - tt
     - x8
     - 0.300
     - 0.300
     - 1.259
     - 1.259
   * - tt
     - x24
     - 0.301
     - 0.301
     - 1.259
     - 1.260
   * - ss_cold
     - x8
     - 0.322
     - 0.297
     - 1.281
     - 1.256
   * - ss_cold
     - x24
     - 0.324
     - 0.298
     - 1.282
     - 1.257
   * - ss_hot
     - x8
     - 0.330
     - 0.300
     - 1.289
     - 1.259
   * - ss_hot
     - x24
     - 0.332
     - 0.302
     - 1.290
     - 1.260
   * - ff_cold
     - x8
     - 0.273
     - 0.302
     - 1.232
     - 1.261
   * - ff_cold
     - x24
     - 0.274
     - 0.303
     - 1.233
     - 1.261
   * - ff_hot
     - x8
     - 0.278
     - 0.303
     - 1.237
     - 1.262
   * - ff_hot
     - x24
     - 0.279
     - 0.304
     - 1.237
     - 1.262

With the fixed current the pedestal spans 0.273 to 0.332 V and OUT reaches 1.290 V at full scale. With the bandgap current it spans 0.297 to 0.304 V and OUT reaches 1.262 V.
