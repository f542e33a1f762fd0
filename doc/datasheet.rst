pucsen datasheet
================

pucsen is a high-side current-sense amplifier for peak-current-mode buck converters in IHP SG13G2. It measures the inductor current from the voltage across the converter's high-side PMOS power switch while the switch is on, and gives a ground-referred output

   OUT = 0.30 V + G (VIN - SW)

with G of 8 V/V for 0 to 120 mV of sense voltage or 24 V/V for 0 to 40 mV, set by the RANGE pin. Both ranges swing OUT from 0.30 V to 1.26 V. The gain is the ratio of two rppd resistors built from one unit, so it holds over process and temperature without trim. The sense bandwidth is at least 25 MHz at every corner (the specification asks for 15 MHz), so that OUT keeps up with the steeper current ramp of discontinuous conduction, and OUT drives 1 pF and the gate of the next stage (a peak-current comparator or a slope-compensation summer). Every device is an sg13_hv device, and the IP runs from the converter input VIN.

While the power switch is off, a clamp holds the amplifier's sense input at VIN, so OUT rests at the 0.30 V pedestal and the loop stays in regulation. The first valid output after a turn-on edge comes 60 ns after the edge (see Timing).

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
     - 60 ns
   * - Supply current at full-scale sense (tt, 3.3 V, 27 C)
     - 0.558 mA
   * - Wake-up time: VIN at 90% of its level, with 10 uA sunk from IBIAS, to OUT within 1% of the swing of its pedestal
     - 3.2 us (ss_cold: 3.19 us at x8, 3.20 us at x24)

Hold off switching, or blank the current limit, until the wake-up time has passed: OUT first sits near 0.04 V, below its 0.30 V pedestal, which a peak-current comparator reads as no current, and then passes above the pedestal (to 1.12 V at x24 and 0.54 V at x8) before it comes to rest. The time is set by the cascode gate of the bias block, whose divider and 1.9 pF filter (near 100 kHz) must charge before the pin current reaches the amplifier. The figure is from ``make wake-up``: the start-up bench steps VIN from 0 V to 3.0 V in 20 ns with the switch held off, 1 pF and a gate on OUT, at ss_cold in both ranges; no other corner was run.

The sign-off corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 125 C), ff_cold (3.6 V, -40 C) and ff_hot (3.6 V, 125 C). The slow corners take the kit's high-resistance and high-capacitance passives, and the fast corners the low ones.

Performance
-----------

The table holds every row of the sign-off with its worst figure over the five corners and both ranges, where it occurred, and what was simulated. Every block runs from its drawn layout, extracted with capacitance by the sign-off (Magic), with the parallel fingers of each device merged (``make extract``), and the wiring between the blocks carries estimated loads. The three model rows judge the Verilog-A model, fitted at each corner to these transistors. The figures come from ``make test`` (``signoff run`` on each block's configuration and on ``signoff/pucsen.toml``), and the table is rebuilt from their reports by ``make datasheet-rows``.

.. include:: datasheet_rows.rst

Three rows are missed and stand in ``signoff/pending``. OUT at full scale reaches 1.290 V at ss_hot under a fixed 10 uA bias current, which three recorded attempts show out of reach of a fixed pin current (see Output range and pedestal). In steady switching the largest voltage across a sense-block device exceeds the momentary VIN by up to 1.6% (1.9% in discontinuous conduction) at ss_cold, because the package dips VIN by 0.25 V at the turn-on edge while PG and the driver nodes lag it. The first turn-on after a long off-time with SW near ground, as at converter start-up, fails that row by more: the rising SW lifts the series device's gate above the momentary VIN, across the device that pulls that gate to ground. The cycle bench starts with the switch on, so it does not run that case. ``signoff/pending`` also lists the design's own lag target of 8.5 ns at ss_hot, which the x8 range misses by 0.7 ns (see Timing); no row of the specification depends on it.

Gain error over the sense range
   The secant gain error (OUT(VIN - SW) - OUT(0)) / (G (VIN - SW)) - 1 stays within -0.18% from 5% to 107.5% of full scale at tt, ss_hot and ff_cold (``make plots``, gain bench).

.. figure:: plot_gain_error.png

   Gain error over the sense range, both ranges, at tt, ss_hot and ff_cold. The footnote names the run.

Frequency response
   The bandwidth is least at 0% and 10% of full scale, where the pass device carries little more than the pedestal current, and rises by about 30% towards full scale (``make plots``, ac bench at tt: 44.8 to 58.4 MHz at x8, 42.4 to 55.9 MHz at x24). The least bandwidth over the corners is 26.8 MHz, at 0% of full scale at ss_hot, x24 (``make test``). The chain's group delay at 1 MHz, which is what a ramp sees, is 7.6 ns (x24) and 8.0 ns (x8) at tt and 10.3 and 10.7 ns at ss_hot, at 0% of full scale, where it is largest (ac bench). The V-to-I loop crosses over at 28 MHz or more at its lowest loop factor (ss_hot, x24, 0%), and the output buffer, a two-stage Miller amplifier in unity gain, at 78 MHz or more into 1 pF and the next stage's gate, with at least 60.5 degrees of margin in each loop at every corner, range and level (loop_vi and loop_buffer in ``make test``).

.. figure:: plot_ac.png

   Closed-loop response from the sense voltage to OUT at tt, 10%, 50% and 90% of full scale.

Step response
   A full-scale step of the load current with the switch on settles to 1% within 19 to 40 ns at tt (``make plots``, settle bench) and within 53.8 ns at worst (ss_hot, x24, ``make test``).

.. figure:: plot_step.png

   OUT after a full-scale step of the load current up and back down, tt.

Offset
   The input-referred offset of the 30 mismatch samples at tt (``make plots``, gain bench with 30 samples) is 0.01 mV mean and 3.68 mV three sigma at x8, and -0.03 mV and 3.00 mV at x24. The worst of mean plus three sigma, 3.69 mV, meets the 4 mV stretch goal. The offset is untrimmed.

   Over the corners the pedestal's shift under a fixed pin current adds to the offset, divided by the gain. ``make offset-corners`` (``doc/offset_corners.rst``) runs the 30 samples at every corner: with the fixed 10 uA pin current the worst mean plus three sigma is 7.51 mV in x8 and 4.30 mV in x24 (ss_hot), and with the bandgap-over-rppd pin current of the pedestal page it is 4.37 mV in x8 and 3.21 mV in x24. Budget the converter's current limit over the corners with these figures.

.. figure:: plot_offset.png

   Input-referred offset of 30 mismatch samples at tt in both ranges.

Supply rejection
   VIN ripple is rejected by at least 46.5 dB at 2 MHz, referred to the sense input, with the sense voltage held (worst corner ss_cold, x8). The rejection falls with frequency above about 1 MHz, to 8.5 dB at 200 MHz at worst (ss_cold, x8, from the model bench's transistor run in ``make psrr-spectrum``).

.. figure:: plot_psrr.png

   Input-referred rejection of VIN ripple over frequency at tt, from the model (lines) and from the transistors (markers).

Noise
   The input-referred noise density at 1 MHz is 12.5 nV/rtHz in x24 and 16.2 nV/rtHz in x8 at tt, and 15.8 and 19.8 nV/rtHz at ss_hot. Integrated from 1 kHz to the bandwidth it is 92 uV rms (x24) and 116 uV rms (x8) at tt, and at most 119 uV rms (ss_hot, x8), which is 0.6% of full scale at six sigma in x8 and 1.4% in x24. These are estimates from an ngspice .noise analysis at half of full scale with the switch on (``make noise``, ``doc/noise.rst``). The wider bandwidth raised the integrated noise by about a fifth against the slower design (78 and 96 uV rms at tt), while the density fell, because the pair now runs at twice the current.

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
     - 0.322 to 0.324
     - 1.281 to 1.282
   * - ss_hot
     - 0.330 to 0.332
     - 1.289 to 1.290
   * - ff_cold
     - 0.273 to 0.274
     - 1.232 to 1.233
   * - ff_hot
     - 0.278 to 0.279
     - 1.237

The gain does not spread, because it is a ratio of rppd units. To hold the pedestal at 0.30 V, set the pin current from a bandgap voltage across an rppd resistor of the same unit (1.2 V across four 400 ohm units in series, divided down to 10 uA). The sheet resistance then cancels, and the pedestal stays within 0.297 to 0.304 V and OUT at full scale within 1.256 to 1.262 V over the corners (``make pedestal``, ``doc/pedestal.rst``). A converter that compares OUT with a threshold derived from the same bandgap and rppd ratio sees no pedestal spread.

Beyond full scale OUT keeps rising until the buffer or the pass device saturates, at 2.62 V (ss_hot) to 3.18 V (ff_cold). With SW above VIN (reverse inductor current) OUT falls below the pedestal, down to 23 to 57 mV. These limits come from the model bench's sweep of the transistors from -50% to 300% of full scale and are carried by the model as ``out_low`` and ``out_high``.

Timing
------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Figure
     - Source
   * - Settling to 1% after a full-scale step, switch on
     - 53.8 ns worst (ss_hot, x24)
     - settle bench, every corner
   * - Least on-time for 5% tracking at the end of the on-time
     - 60 ns
     - ``make on-time`` (``doc/on_time.rst``), tt, ss_cold and ss_hot
   * - Group delay, sense voltage to OUT, at 1 MHz and 0% of full scale
     - 10.7 ns worst (ss_hot, x8), 8.0 ns at tt
     - ac bench, tt and ss_hot
   * - Lag of OUT behind the ramp in discontinuous conduction
     - 9.20 ns worst (ss_hot, x8), 7.0 ns at tt
     - cycle bench with ``discontinuous=1``, every corner
   * - Settling after a RANGE change, in an off-time or an on-time
     - 29.1 ns worst (ss_hot, x24)
     - range bench, every corner

Change RANGE at any time. OUT returns to its 1% band within 29.1 ns of the change, so a change in the off-time is settled by the next turn-on.

In discontinuous conduction the inductor current ramps from zero at each turn-on, and SW rings after it returns to zero, up to one diode above VIN (4.14 V at ff_cold). The sense block holds every device that sees SW within VIN. The sense ramp is about three times steeper than in continuous conduction, and OUT lags it by the chain's group delay. In the cycle bench with ``--at discontinuous=1`` (1.8 V output, peak at 90% of full scale in a 220 ns on-time) the tracking error from 100 ns after turn-on is at most 3.86% of the swing (ss_hot, x8; 2.9% at tt), against 1.07% at worst in continuous conduction, and the own row function_discontinuous holds it to 5% at every corner (``make test``). The bench prints the lag, the mean error over the ramp's slope: 8.45 ns (x24) and 9.20 ns (x8) at ss_hot, 6.1 and 7.0 ns at tt. A peak-current comparator sees a current error of the ramp's slope times this lag, so allow for it in the current limit.

Behavioural model
-----------------

``model/pucsen.va`` is a continuous-time Verilog-A model for OpenVAF, with the same pins as the IP. It holds the transfer in each range (gain, a square term and offset), the closed V-to-I loop as a second-order section with a zero at 0%, 10%, 50% and 90% of full scale, the load node's pole, the closed buffer as a second-order section with a zero, the supply path referred to the sense input, the output range, the sense switch and the clamp driven from PG, and the bias pin. Between the fitted levels the model follows a monotone cubic through the fits. The cards in ``model/cards`` hold its parameters for each sign-off corner, fitted by the model bench from block runs of the transistors (``make model-cards``).

Compile and load the model as follows::

    openvaf model/pucsen.va -o pucsen.osdi

    * in the netlist
    .include model/cards/pucsen_tt.spice
    N1 VIN SW PG RANGE IBIAS OUT GND pucsen_model

    * in the control block, before the circuit is read
    pre_osdi pucsen.osdi

Parameters
   Every parameter is a model parameter, so give it on a ``.model`` card. ngspice refuses a parameter on the instance line (``unknown parameter (gain8)``) and stops. To change a value for one instance, copy the card under a new model name, change the line there and point the instance at the new name. A parameter that a card leaves out takes its default in ``model/pucsen.va``, which is the typical card's value, rounded.

Bias pin
   The model draws the IBIAS pin current from VIN through ``r_pin`` from the pin's open-circuit level ``v_pin`` (0.88 V). Sink 10 uA from the pin, as the converter does. The pedestal, the bias current drawn from the sense node and the quiescent current scale with the pin current over ``i_bias``. With the pin left open the model has no pedestal, and OUT at zero sense falls to its lower limit. The model then prints ``pucsen: IBIAS carries ... A against i_bias ... A`` once after an operating point, at the start of each transient and in each AC analysis. A DC sweep does not print it.

Offset
   ``offset8`` and ``offset24`` are referred to the sense input, and the fit takes the pedestal as 0.30 V, so each card's offsets already hold that corner's pedestal shift divided by the gain. To place a mismatch sample, add its input-referred offset to the card's value of the range that you study, for example ``offset8`` = card value + 2.5 mV. Never replace the card's value, because the corner's pedestal shift would be lost. The spread of 30 samples is given under Offset, at tt and over the corners.

Switching
   PG drives the sense switch and the clamp break before make, as in the IP. The clamp (``r_clamp``, VIN to A) is half open at VIN - PG = ``pg_clamp`` (1.1 V), and the sense switch (``r_sense``, SW to A) is half closed at VIN - PG = ``pg_sense`` (2.45 V), each as a tanh 0.1 V wide, after the trip points of the drawn drivers at 3.3 V. Between the two, both paths are open and ``c_hold`` (8.4 pF from A to VIN) holds A. In the off-time A sits at VIN less the bias current through the clamp and takes nothing from SW, also while SW rings in discontinuous conduction. While the sense switch is closed OUT follows A, so a stimulus in which SW moves during a PG edge kicks OUT, as it kicks the IP. Give the comparator leading-edge blanking. Hold PG at 0 V or at VIN in a DC analysis, because with VIN - PG between ``pg_clamp`` and ``pg_sense`` the bias current pulls A down and OUT goes to its upper limit.

   Every internal node of the model sits on a capacitor of its own with a finite conductance, and every switching and limiting function is smooth and bounded, so the model runs with ngspice's default solver and default options. The derivatives of the supply path roll off at ``f_psr_roll`` (1 GHz), well above the 100 MHz to which the model bench fits them, so that a fast edge on VIN cannot drive them without bound. ``tests/test_model_switching.py`` runs the model through 20 us of switching with the default solver in CI.

The model bench (``signoff sim signoff/pucsen.toml model``) runs the transistor blocks at a corner, fits the parameters, runs the model in the same bench fixtures, and prints the model's bandwidth against the transistors' at 0%, 10%, 50%, 70% and 90% of full scale (the 70% point is not fitted), the model's gain error, OUT at zero sense and supply rejection at 2 MHz against the transistors'.

.. include:: datasheet_model.rst

The model's bandwidth lies within 7.0% of the transistors' at every corner, in both ranges and at every level (worst ff_cold, x24, ``make test``), its gain error within 0.003% and OUT at zero sense within 0.01 mV. The faster loop has more poles near its crossover than the model's second-order sections hold, so the error grew from 3.1% on the slower design.

The long records run through the model. ``make linearity`` (``doc/linearity.rst``) sweeps the fitted model from 0 to full scale in 1% steps at every corner: its gain error lies between -0.088% and -0.043%, and its integral nonlinearity within 0.0048% of the 0.96 V swing (the transistors' within 0.0089%). ``make psrr-spectrum`` (``doc/psrr_spectrum.rst``) runs the fitted model's supply rejection from 10 kHz to 200 MHz: at 2 MHz the model rejects 0.6 to 0.9 dB more than the transistors, up to 100 MHz at most 3.0 dB more, and at 200 MHz, above the fit, up to 9.4 dB more (ss_cold, x8). Both records were made with every block extracted.

Model in a buck converter
   ``make converter`` (``doc/converter.rst``) runs the model in a behavioural 2 MHz peak-current-mode buck (``benches/model/converter.sp``) at every card in both ranges. The buck has a 10 uH inductor, a Schottky diode, a 1.8 V output, a clock that sets the latch with 40 ns of leading-edge blanking, and a comparator with slope compensation that trips on OUT. It runs in continuous conduction with the peak at 90% of full scale and in discontinuous conduction with the peak at 30%. Every run completes 40 us with ngspice's default solver in at most 1.4 s. At the comparator's trip, OUT lies between -4.12% (ff_hot, x8, discontinuous) and +2.15% (ss_hot, x24, continuous) of full scale from 0.30 V + G (VIN - SW), referred to the sense input. Of this, -3.15% to +3.20% is the card's DC transfer, nearly all of it the corner's pedestal shift, and -0.74% to -1.43% is the lag of OUT behind the sense ramp, largest at ff_hot, where the 3.6 V supply makes the ramp steepest. In every off-time VIN - A stays at 0.37 to 0.89 mV, the bias current through the clamp.

The model does not carry the switching kick of the sense switch's channel charge on A, the range change, start-up, noise or mismatch.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
   * - pucsen_sense
     - 20591
   * - pucsen_core
     - 6245
   * - pucsen_ea
     - 20764
   * - pucsen_buffer
     - 4168
   * - pucsen_bias
     - 5300
   * - Wiring between blocks (allowance, 15%)
     - 8560
   * - Total
     - 65627

Every block's area is the figure of its own sign-off report (``make area``, ``doc/area.rst``). The wiring between the blocks is not drawn, and the allowance of 15% of the blocks stands for its channels. The 8.4 pF hold capacitor of pucsen_sense (75 um square) is the largest device.

.. figure:: pucsen_sense_layout.png

   pucsen_sense: the sense and clamp paths as one drawing placed twice, the drivers below and the hold capacitor on A to the right.

.. figure:: pucsen_core_layout.png

   pucsen_core: the input pair interdigitated with dummies, the pass device, and the Rin, Rin' and Rload units in one array with dummy ends.

.. figure:: pucsen_ea_layout.png

   pucsen_ea: the Ib sinks in the two centre rows of one common-centroid array with the Ik units and the reference stack, the gain stage and the Miller branches.

.. figure:: pucsen_buffer_layout.png

   pucsen_buffer: pair and mirror in common centroid, the Miller capacitor beside the pair's well.

.. figure:: pucsen_bias_layout.png

   pucsen_bias: the interdigitated mirror, the bent divider and the two capacitors.

The IP has no clocked logic. The range pin and PG drive transistor-level inverters, so no logic testbench, reset test or digital flow applies.
