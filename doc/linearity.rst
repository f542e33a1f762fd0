Linearity of the model
======================

This page is written by ``make linearity`` (``design/datasheet/linearity.py``), so change the script rather than the page.

The Verilog-A model ``model/pucsen.va`` holds a square term in its DC transfer, so its nonlinearity is a single bow whose size the model bench fits to the transistors at each corner. This page runs the fitted model through its whole range and compares it with the transistor sweep from which it was fitted.

``make linearity`` first runs the model bench at every corner in both ranges::

    signoff sim signoff/pucsen.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3 --out build/linearity --at nominal_gain=8,24

Each run folder then holds the fitted card ``model_card.spice`` and the compiled ``pucsen.osdi``. In every folder ``benches/model/linearity.sp`` runs the model alone in the bench fixture and sweeps the load current so that the sense voltage goes from 0 to 100% of full scale in 1% steps. ngspice starts from the ``.spiceinit`` that signoff wrote for the model bench (``build/linearity/spice``).

Linearity
---------

The gain error is the slope of the straight line through OUT at 10% and 90% of full scale, over the nominal gain, less one. The integral nonlinearity (INL) is the largest deviation of OUT from that line between 0 and 100% of full scale, signed, in % of the 0.96 V output swing and, divided by the nominal gain, as an input-referred voltage. The transistor INL is the same figure on the model bench's transistor sweep ``transfer_up.dat``, whose points are 2.5% of full scale apart.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Gain error (%)
     - INL (% of swing)
     - INL, input (mV)
     - Transistor INL (% of swing)
   * - tt
     - x8
     - -0.0540
     - -0.0008
     - -0.0009
     - -0.0011
   * - tt
     - x24
     - -0.0460
     - -0.0008
     - -0.0003
     - -0.0011
   * - ss_cold
     - x8
     - -0.0492
     - -0.0004
     - -0.0005
     - 0.0004
   * - ss_cold
     - x24
     - -0.0427
     - -0.0005
     - -0.0002
     - -0.0005
   * - ss_hot
     - x8
     - -0.0661
     - -0.0046
     - -0.0055
     - 0.0085
   * - ss_hot
     - x24
     - -0.0591
     - -0.0048
     - -0.0019
     - 0.0085
   * - ff_cold
     - x8
     - -0.0825
     - -0.0040
     - -0.0048
     - -0.0053
   * - ff_cold
     - x24
     - -0.0659
     - -0.0039
     - -0.0015
     - -0.0052
   * - ff_hot
     - x8
     - -0.0877
     - -0.0011
     - -0.0013
     - -0.0089
   * - ff_hot
     - x24
     - -0.0723
     - -0.0016
     - -0.0006
     - -0.0086

In the runs that completed, the model's gain error lies between -0.088 and -0.043%. Its largest INL is -0.0048% of the swing, against -0.0089% for the transistors.

Model against transistors
-------------------------

The difference is model OUT less transistor OUT at the points of ``transfer_up.dat`` between 0 and 100% of full scale, the largest in magnitude and the one at zero sense.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Largest difference (mV)
     - Difference at zero (mV)
   * - tt
     - x8
     - -0.02 at 100%
     - 0.01
   * - tt
     - x24
     - 0.01 at 0%
     - 0.01
   * - ss_cold
     - x8
     - -0.02 at 100%
     - -0.00
   * - ss_cold
     - x24
     - -0.01 at 85%
     - -0.00
   * - ss_hot
     - x8
     - -0.05 at 0%
     - -0.05
   * - ss_hot
     - x24
     - -0.04 at 0%
     - -0.04
   * - ff_cold
     - x8
     - -0.04 at 97%
     - 0.03
   * - ff_cold
     - x24
     - 0.04 at 0%
     - 0.04
   * - ff_hot
     - x8
     - 0.07 at 0%
     - 0.07
   * - ff_hot
     - x24
     - 0.07 at 0%
     - 0.07

The largest model-to-transistor difference is 0.07 mV at OUT.

Failures
--------

Every run completed.
