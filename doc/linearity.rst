Linearity of the model
======================

This page is written by ``make linearity`` (``design/datasheet/linearity.py``), so change the script rather than the page.

The Verilog-A model ``model/pucsen.va`` holds a square term in its DC transfer, so its nonlinearity is a single bow whose size the model bench fits to the transistors at each corner. This page runs the fitted model through its whole range and compares it with the transistor sweep from which it was fitted.

``make linearity`` first runs the model bench at every corner in both ranges::

    signoff sim signoff/pucsen.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/linearity --at nominal_gain=8,24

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
     - -0.0498
     - -0.0027
     - -0.0032
     - -0.0027
   * - tt
     - x24
     - -0.0417
     - -0.0026
     - -0.0010
     - -0.0027
   * - ss_cold
     - x8
     - -0.0400
     - -0.0010
     - -0.0012
     - 0.0011
   * - ss_cold
     - x24
     - -0.0342
     - -0.0011
     - -0.0004
     - 0.0012
   * - ss_hot
     - x8
     - -0.0505
     - -0.0034
     - -0.0041
     - 0.0063
   * - ss_hot
     - x24
     - -0.0451
     - -0.0035
     - -0.0014
     - 0.0063
   * - ff_cold
     - x8
     - -0.0851
     - -0.0072
     - -0.0086
     - -0.0080
   * - ff_cold
     - x24
     - -0.0673
     - -0.0068
     - -0.0027
     - -0.0076
   * - ff_hot
     - x8
     - -0.0937
     - -0.0068
     - -0.0082
     - -0.0079
   * - ff_hot
     - x24
     - -0.0771
     - -0.0070
     - -0.0028
     - -0.0081

In the runs that completed, the model's gain error lies between -0.094 and -0.034%. Its largest INL is -0.0072% of the swing, against -0.0081% for the transistors.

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
     - -0.02 at 82%
     - -0.00
   * - tt
     - x24
     - -0.01 at 75%
     - -0.00
   * - ss_cold
     - x8
     - -0.02 at 90%
     - -0.01
   * - ss_cold
     - x24
     - -0.01 at 77%
     - -0.01
   * - ss_hot
     - x8
     - -0.04 at 0%
     - -0.04
   * - ss_hot
     - x24
     - -0.03 at 0%
     - -0.03
   * - ff_cold
     - x8
     - -0.04 at 85%
     - 0.02
   * - ff_cold
     - x24
     - 0.02 at 0%
     - 0.02
   * - ff_hot
     - x8
     - 0.02 at 0%
     - 0.02
   * - ff_hot
     - x24
     - 0.03 at 0%
     - 0.03

The largest model-to-transistor difference is -0.04 mV at OUT.

Failures
--------

Every run completed.
