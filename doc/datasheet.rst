pucsen datasheet
================

pucsen is a high-side current-sense amplifier for peak-current-mode buck converters in IHP SG13G2. It measures the inductor current from the voltage across the converter's high-side PMOS power switch while the switch is on, and gives a ground-referred output

   OUT = 0.30 V + G (VIN - SW)

with G of 8 V/V for 0 to 120 mV of sense voltage or 24 V/V for 0 to 40 mV, set by the RANGE pin. Both ranges swing OUT from 0.30 V to 1.26 V. The gain is the ratio of two rppd resistors built from one unit, so it holds over process and temperature without trim. The sense bandwidth is at least 15 MHz at every corner, and OUT drives 1 pF and the gate of the next stage (a peak-current comparator or a slope-compensation summer). Every device is an sg13_hv device, and the IP runs from the converter input VIN.

While the power switch is off, a clamp holds the amplifier's sense input at VIN, so OUT rests at the 0.30 V pedestal and the loop stays in regulation. The first valid output after a turn-on edge comes 80 ns after the edge (see Timing).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VIN
     - supply, sense
     - Converter input, 3.0 to 3.6 V. Connect it at the source of the power switch, on the same metal as the switch, so that the sense voltage holds no supply wiring.
   * - SW
     - sense input
     - Switch node, at the drain of the power switch. SW may ring to 0.7 V below ground in the off-time.
   * - PG
     - input
     - Gate of the power switch, 0 V (switch on) to VIN (switch off), with edges of about 2 ns. Drive it from the gate driver that drives the switch.
   * - RANGE
     - input
     - Low (GND) selects 8 V/V, high (VIN) selects 24 V/V. VIN-level CMOS from the controller's level shifter.
   * - IBIAS
     - bias
     - Sink 10 uA from this pin with a transistor current sink. The pin sits at 0.62 V or more at every corner (0.628 V at ss_cold).
   * - OUT
     - output
     - 0.30 V + G (VIN - SW), into at most 1 pF and the next stage's gate.
   * - GND
     - ground
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VIN
     - 3.0 to 3.6 V
   * - Temperature
     - -40 to 125 C
   * - Sense voltage VIN - SW while the switch is on
     - 0 to 120 mV (x8), 0 to 40 mV (x24)
   * - IBIAS pin current
     - 10 uA, sunk
   * - OUT load
     - 1 pF and one gate
   * - Least on-time for a valid output
     - 80 ns
   * - Supply current at full-scale sense (tt, 3.3 V, 27 C)
     - 0.482 mA

The sign-off corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 125 C), ff_cold (3.6 V, -40 C) and ff_hot (3.6 V, 125 C). The slow corners take the kit's high-resistance and high-capacitance passives, and the fast corners the low ones.

Performance
-----------

The table holds every row of the sign-off with its worst figure over the five corners and both ranges, where it occurred, and what was simulated. Every block runs from its drawn layout, extracted with capacitance by the sign-off (Magic), with the parallel fingers of each device merged (``make extract``), and the wiring between the blocks carries estimated loads. The three model rows judge the Verilog-A model, fitted at each corner to these transistors. The figures come from ``make test`` (``signoff run`` on each block's configuration and on ``signoff/pucsen.toml``), and the table is rebuilt from their reports by ``make datasheet-rows``.

.. include:: datasheet_rows.rst

Three rows are missed and stand in ``signoff/pending``. OUT at full scale reaches 1.289 V at ss_hot under a fixed 10 uA bias current, which three recorded attempts show out of reach of a fixed pin current (see Output range and pedestal). The largest voltage across a sense-block device exceeds the momentary VIN by up to 1.6% (1.9% in discontinuous conduction) at ss_cold, because the package dips VIN by 0.25 V at the turn-on edge while PG and the driver nodes lag it.

Gain error over the sense range
   The secant gain error (OUT(VIN - SW) - OUT(0)) / (G (VIN - SW)) - 1 stays within -0.14% from 5% to 107.5% of full scale at tt, ss_hot and ff_cold (``make plots``, gain bench).

.. figure:: plot_gain_error.png

   Gain error over the sense range, both ranges, at tt, ss_hot and ff_cold. The footnote names the run.

Frequency response
   The bandwidth is least at 0% and 10% of full scale, where the pass device carries little more than the pedestal current, and rises by about 15 to 25% towards full scale (``make plots``, ac bench at tt: 29.0 to 34.2 MHz at x8, 25.9 to 31.7 MHz at x24).

.. figure:: plot_ac.png

   Closed-loop response from the sense voltage to OUT at tt, 10%, 50% and 90% of full scale.

Step response
   A full-scale step of the load current with the switch on settles to 1% within 21 to 36 ns at tt (``make plots``, settle bench) and within 54.2 ns at worst (ff_hot, x24, ``make test``).

.. figure:: plot_step.png

   OUT after a full-scale step of the load current up and back down, tt.

Offset
   The input-referred offset of the 30 mismatch samples at tt (``make plots``, gain bench with 30 samples) is 0.25 mV mean and 3.12 mV three sigma at x8, and 0.13 mV and 2.37 mV at x24. The worst of mean plus three sigma, 3.37 mV, meets the 4 mV stretch goal. The offset is untrimmed.

.. figure:: plot_offset.png

   Input-referred offset of 30 mismatch samples at tt in both ranges.

Supply rejection
   VIN ripple is rejected by at least 49.2 dB at 2 MHz, referred to the sense input, with the sense voltage held (worst corner ff_hot, x8). The rejection falls with frequency above about 1 MHz, to 10.8 dB at 178 MHz at worst (ss_cold, x8, from the model bench's transistor run in ``make psrr-spectrum``).

.. figure:: plot_psrr.png

   Input-referred rejection of VIN ripple over frequency at tt, from the model (lines) and from the transistors (markers).

Output range and pedestal
-------------------------

The pedestal is Ik times Rload, where Ik mirrors the IBIAS pin current about 3.11 times. Under a fixed 10 uA pin current it follows the absolute value of rppd, which spreads with process and temperature:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pedestal (V)
     - OUT at full scale (V)
   * - tt
     - 0.300
     - 1.259
   * - ss_cold
     - 0.322
     - 1.281
   * - ss_hot
     - 0.330 to 0.331
     - 1.289
   * - ff_cold
     - 0.274
     - 1.233
   * - ff_hot
     - 0.278 to 0.279
     - 1.237 to 1.238

The gain does not spread, because it is a ratio of rppd units. To hold the pedestal at 0.30 V, set the pin current from a bandgap voltage across an rppd resistor of the same unit (1.2 V across four 400 ohm units in series, divided down to 10 uA). The sheet resistance then cancels, and the pedestal stays within 0.296 to 0.304 V and OUT at full scale within 1.256 to 1.262 V over the corners (``make pedestal``, ``doc/pedestal.rst``). A converter that compares OUT with a threshold derived from the same bandgap and rppd ratio sees no pedestal spread.

Beyond full scale OUT keeps rising until the buffer or the pass device saturates, at 2.62 V (ss_hot) to 3.18 V (ff_cold). With SW above VIN (reverse inductor current) OUT falls below the pedestal, down to 23 to 57 mV. These limits come from the model bench's sweep of the transistors from -50% to 300% of full scale and are carried by the model as ``out_low`` and ``out_high``.

Timing
------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Figure
     - Source
   * - Settling to 1% after a full-scale step, switch on
     - 54.2 ns worst (ff_hot, x24)
     - settle bench, every corner
   * - Least on-time for 5% tracking at the end of the on-time
     - 80 ns
     - ``make on-time`` (``doc/on_time.rst``), tt, ss_cold and ss_hot
   * - Settling after a RANGE change, in an off-time or an on-time
     - 36.7 ns worst (ss_hot, x24)
     - range bench, every corner

Change RANGE at any time. OUT returns to its 1% band within 36.7 ns of the change, so a change in the off-time is settled by the next turn-on.

In discontinuous conduction the inductor current ramps from zero at each turn-on, and SW rings after it returns to zero, up to one diode above VIN (4.14 V at ff_cold). The sense block holds every device that sees SW within VIN. OUT lags the steeper ramp by its response time, so the tracking error from 100 ns after turn-on reads 3.2 to 5.7% of the swing (worst ss_hot, x24) in the cycle bench with ``--at discontinuous=1`` (1.8 V output, peak at 90% of full scale in a 220 ns on-time), against 1.4% at worst in continuous conduction. Allow for that lag in the current limit when the converter runs in discontinuous conduction at the slow corners.

Behavioural model
-----------------

``model/pucsen.va`` is a continuous-time Verilog-A model for OpenVAF, with the same pins as the IP. It holds the transfer in each range (gain, a square term and offset), the closed V-to-I loop as a second-order section with a zero at 0%, 10%, 50% and 90% of full scale, the load node's pole, the closed buffer as a second-order section with a zero, the supply path referred to the sense input, the output range, the sense switch and the clamp as on-resistances driven from PG, and the bias pin. The cards in ``model/cards`` hold its parameters for each sign-off corner, fitted by the model bench from block runs of the transistors (``make model-cards``).

Compile and load the model as follows::

    openvaf model/pucsen.va -o pucsen.osdi

    * in the netlist
    .include model/cards/pucsen_tt.spice
    N1 VIN SW PG RANGE IBIAS OUT GND pucsen_model

    * in the control block, before the circuit is read
    pre_osdi pucsen.osdi

The model bench (``signoff sim signoff/pucsen.toml model``) runs the transistor blocks at a corner, fits the parameters, runs the model in the same bench fixtures, and prints the model's bandwidth against the transistors' at 0%, 10%, 50%, 70% and 90% of full scale (the 70% point is not fitted), the model's gain error, OUT at zero sense and supply rejection at 2 MHz against the transistors'.

.. include:: datasheet_model.rst

The model's bandwidth lies within 3.1% of the transistors' at every corner, in both ranges and at every level (worst ss_hot, x24), its gain error within 0.01% and OUT at zero sense within 0.05 mV.

The long records run through the model. ``make linearity`` (``doc/linearity.rst``) sweeps the fitted model from 0 to full scale in 1% steps at every corner: its gain error lies between -0.094% and -0.034%, its integral nonlinearity within 0.0072% of the 0.96 V swing (the transistors' within 0.0081%), and its OUT within 0.04 mV of the transistors' sweep. ``make psrr-spectrum`` (``doc/psrr_spectrum.rst``) runs the fitted model's supply rejection from 10 kHz to 200 MHz: at 2 MHz it lies within -0.2 to +0.8 dB of the transistors, up to 100 MHz within 1.4 dB of them, and above 100 MHz, where the fit ends, it rejects up to 17.0 dB less (200 MHz, ss_hot, x24). Both records were made with every block extracted.

The model does not carry the turn-on and turn-off transients of the sense switch, the range change, start-up, noise or mismatch. Use the offset parameters (``offset8``, ``offset24``) to place a sample of the offset spread.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
   * - pucsen_sense
     - 20591
   * - pucsen_core
     - 6360
   * - pucsen_ea
     - 14729
   * - pucsen_buffer
     - 2657
   * - pucsen_bias
     - 5300
   * - Wiring between blocks (allowance, 15%)
     - 7445
   * - Total
     - 57082

Every block's area is the figure of its own sign-off report (``make area``, ``doc/area.rst``). The wiring between the blocks is not drawn, and the allowance of 15% of the blocks stands for its channels. The 8.4 pF hold capacitor of pucsen_sense (75 um square) is the largest device.

.. figure:: pucsen_sense_layout.png

   pucsen_sense: the sense and clamp paths as one drawing placed twice, the drivers below and the hold capacitor on A to the right.

.. figure:: pucsen_core_layout.png

   pucsen_core: the input pair interdigitated with dummies, the pass device, and the Rin, Rin' and Rload units in one array with dummy ends.

.. figure:: pucsen_ea_layout.png

   pucsen_ea: the Ib sinks, Ik units and reference stack in one common-centroid array, the gain stage and the Miller branches.

.. figure:: pucsen_buffer_layout.png

   pucsen_buffer: pair and mirror in common centroid, the Miller capacitor beside the pair's well.

.. figure:: pucsen_bias_layout.png

   pucsen_bias: the interdigitated mirror, the bent divider and the two capacitors.

The IP has no clocked logic. The range pin and PG drive transistor-level inverters, so no logic testbench, reset test or digital flow applies.
