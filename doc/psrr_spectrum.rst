Supply rejection spectrum of the model
======================================

This page is written by ``make psrr-spectrum`` (``design/datasheet/psrr_spectrum.py``), so change the script rather than the page.

The Verilog-A model ``model/pucsen.va`` refers VIN ripple to the sense input through a third-order polynomial over one pole, which the model bench fits to the transistors up to 100 MHz at half of full scale. This page runs the fitted model over the whole band of the transistor run and compares the two.

``make psrr-spectrum`` first runs the model bench at every corner in both ranges::

    signoff sim signoff/pucsen.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3 --out build/psrr_spectrum --at nominal_gain=8,24

In every run folder ``benches/model/psrr_spectrum.sp`` then runs the model alone in the bench fixture, with 1 V of AC ripple on the supply from 10 kHz to 200 MHz (20 points a decade) and the sense voltage held at 50% of full scale. The gate of the power switch rides on the same ripple, so the sense voltage holds. ngspice starts from the ``.spiceinit`` that signoff wrote for the model bench (``build/psrr_spectrum/spice``). The transistor figures come from the model bench's own run ``psrr_50.dat`` in the same folder.

The rejection is referred to the input, 20 log10(G |v(vin)| / |v(out)|) with G the nominal gain, so it compares directly with the sense voltage.

Results
-------

.. list-table:: Input-referred rejection (dB)
   :header-rows: 1

   * - Corner
     - Range
     - Run
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - 2 MHz
     - 10 MHz
     - 100 MHz
     - 200 MHz
     - Least
     - At
   * - tt
     - x8
     - model
     - 62.4
     - 61.1
     - 50.6
     - 48.8
     - 41.4
     - 18.9
     - 18.9
     - 18.4
     - 142 MHz
   * - tt
     - x8
     - transistors
     - 63.5
     - 59.8
     - 51.0
     - 48.1
     - 42.2
     - 16.4
     - 12.8
     - 12.3
     - 178 MHz
   * - tt
     - x24
     - model
     - 71.9
     - 70.3
     - 59.6
     - 57.7
     - 48.7
     - 24.0
     - 23.4
     - 23.1
     - 159 MHz
   * - tt
     - x24
     - transistors
     - 72.9
     - 69.1
     - 59.7
     - 56.8
     - 49.3
     - 21.7
     - 19.9
     - 17.9
     - 159 MHz
   * - ss_cold
     - x8
     - model
     - 61.2
     - 60.5
     - 50.2
     - 47.1
     - 39.8
     - 19.1
     - 17.9
     - 17.8
     - 178 MHz
   * - ss_cold
     - x8
     - transistors
     - 60.7
     - 61.0
     - 49.9
     - 46.5
     - 40.8
     - 16.9
     - 8.5
     - 8.5
     - 200 MHz
   * - ss_cold
     - x24
     - model
     - 70.7
     - 69.8
     - 58.9
     - 55.8
     - 47.3
     - 23.9
     - 20.6
     - 20.6
     - 200 MHz
   * - ss_cold
     - x24
     - transistors
     - 70.1
     - 70.3
     - 58.5
     - 55.1
     - 48.0
     - 22.1
     - 15.0
     - 14.4
     - 178 MHz
   * - ss_hot
     - x8
     - model
     - 62.3
     - 60.6
     - 51.1
     - 49.4
     - 39.8
     - 20.1
     - 20.9
     - 20.0
     - 112 MHz
   * - ss_hot
     - x8
     - transistors
     - 63.3
     - 59.4
     - 50.9
     - 48.6
     - 40.5
     - 17.1
     - 19.4
     - 15.5
     - 142 MHz
   * - ss_hot
     - x24
     - model
     - 71.8
     - 69.7
     - 59.9
     - 57.7
     - 46.2
     - 24.7
     - 25.2
     - 24.4
     - 126 MHz
   * - ss_hot
     - x24
     - transistors
     - 72.6
     - 68.6
     - 59.3
     - 57.0
     - 46.6
     - 21.7
     - 27.5
     - 20.5
     - 126 MHz
   * - ff_cold
     - x8
     - model
     - 61.2
     - 60.0
     - 50.2
     - 48.5
     - 42.6
     - 18.2
     - 17.8
     - 17.4
     - 142 MHz
   * - ff_cold
     - x8
     - transistors
     - 62.3
     - 58.7
     - 51.1
     - 48.0
     - 43.3
     - 16.0
     - 10.2
     - 10.2
     - 200 MHz
   * - ff_cold
     - x24
     - model
     - 70.5
     - 69.3
     - 59.3
     - 57.7
     - 50.3
     - 23.8
     - 23.0
     - 22.6
     - 159 MHz
   * - ff_cold
     - x24
     - transistors
     - 71.6
     - 67.9
     - 60.0
     - 56.8
     - 51.1
     - 21.8
     - 16.7
     - 16.3
     - 178 MHz
   * - ff_hot
     - x8
     - model
     - 64.1
     - 58.3
     - 51.7
     - 50.9
     - 42.6
     - 17.4
     - 16.5
     - 16.5
     - 178 MHz
   * - ff_hot
     - x8
     - transistors
     - 64.3
     - 58.1
     - 51.5
     - 50.0
     - 43.3
     - 15.8
     - 20.1
     - 15.4
     - 126 MHz
   * - ff_hot
     - x24
     - model
     - 73.6
     - 67.7
     - 61.0
     - 59.8
     - 49.2
     - 23.2
     - 22.5
     - 22.4
     - 159 MHz
   * - ff_hot
     - x24
     - transistors
     - 73.8
     - 67.4
     - 60.5
     - 58.9
     - 49.9
     - 21.5
     - 27.5
     - 21.2
     - 112 MHz

The difference is the model's rejection less the transistors', so a positive difference means that the model rejects more. At 2 MHz the difference lies between +0.6 and +0.9 dB. Up to 100 MHz, where the model bench ends its fit, the largest difference at the table's frequencies is +3.0 dB (100 MHz, ss_hot, x8). Above it the difference reaches +9.4 dB (200 MHz, ss_cold, x8).

Over the band the transistors reject least, 8.5 dB, at 200 MHz (ss_cold, x8), and the model 16.5 dB at 178 MHz (ff_hot, x8).

.. figure:: plot_psrr.png

   Input-referred rejection at tt in both ranges, model as lines and transistors as markers (every fourth point), from ``make psrr-spectrum`` in ``build/psrr_spectrum``.

Failures
--------

Every run completed.
