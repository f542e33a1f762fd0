Supply rejection spectrum of the model
======================================

This page is written by ``make psrr-spectrum`` (``benches/psrr_spectrum.py``), so change the script rather than the page.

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
     - 62.1
     - 61.5
     - 53.8
     - 50.8
     - 38.0
     - 16.3
     - 18.7
     - 16.3
     - 100 MHz
   * - tt
     - x8
     - transistors
     - 63.3
     - 60.2
     - 54.6
     - 50.3
     - 38.6
     - 16.5
     - 19.6
     - 16.4
     - 142 MHz
   * - tt
     - x24
     - model
     - 69.3
     - 69.3
     - 65.0
     - 60.3
     - 45.0
     - 25.4
     - 29.2
     - 25.3
     - 89.3 MHz
   * - tt
     - x24
     - transistors
     - 72.4
     - 69.0
     - 61.2
     - 57.9
     - 46.6
     - 23.2
     - 34.8
     - 22.6
     - 126 MHz
   * - ss_cold
     - x8
     - model
     - 61.2
     - 61.0
     - 54.7
     - 50.4
     - 37.3
     - 15.7
     - 12.6
     - 12.6
     - 200 MHz
   * - ss_cold
     - x8
     - transistors
     - 60.6
     - 61.3
     - 54.7
     - 49.8
     - 38.4
     - 15.9
     - 11.5
     - 11.3
     - 178 MHz
   * - ss_cold
     - x24
     - model
     - 70.5
     - 70.0
     - 61.2
     - 57.8
     - 46.7
     - 24.3
     - 22.0
     - 22.0
     - 200 MHz
   * - ss_cold
     - x24
     - transistors
     - 69.9
     - 70.4
     - 60.8
     - 57.0
     - 47.2
     - 22.0
     - 29.7
     - 18.4
     - 142 MHz
   * - ss_hot
     - x8
     - model
     - 62.2
     - 61.2
     - 53.7
     - 51.2
     - 37.1
     - 18.8
     - 22.3
     - 18.7
     - 89.3 MHz
   * - ss_hot
     - x8
     - transistors
     - 63.3
     - 60.0
     - 53.9
     - 50.1
     - 37.4
     - 19.7
     - 29.9
     - 19.4
     - 70.9 MHz
   * - ss_hot
     - x24
     - model
     - 69.6
     - 69.4
     - 62.9
     - 57.6
     - 42.5
     - 26.4
     - 28.6
     - 26.4
     - 89.3 MHz
   * - ss_hot
     - x24
     - transistors
     - 72.4
     - 68.6
     - 60.1
     - 57.4
     - 43.2
     - 25.7
     - 44.7
     - 25.7
     - 100 MHz
   * - ff_cold
     - x8
     - model
     - 61.0
     - 60.3
     - 52.9
     - 50.6
     - 38.7
     - 15.0
     - 18.5
     - 15.0
     - 100 MHz
   * - ff_cold
     - x8
     - transistors
     - 62.1
     - 59.0
     - 54.2
     - 50.3
     - 38.9
     - 14.4
     - 14.5
     - 13.8
     - 178 MHz
   * - ff_cold
     - x24
     - model
     - 70.3
     - 69.2
     - 61.1
     - 59.6
     - 49.0
     - 21.9
     - 20.8
     - 20.6
     - 159 MHz
   * - ff_cold
     - x24
     - transistors
     - 71.2
     - 67.9
     - 61.7
     - 58.5
     - 49.5
     - 21.7
     - 28.3
     - 20.4
     - 142 MHz
   * - ff_hot
     - x8
     - model
     - 64.0
     - 58.8
     - 52.8
     - 50.8
     - 37.8
     - 18.5
     - 25.1
     - 17.6
     - 70.9 MHz
   * - ff_hot
     - x8
     - transistors
     - 64.1
     - 58.6
     - 52.7
     - 50.0
     - 38.4
     - 18.7
     - 30.0
     - 17.5
     - 70.9 MHz
   * - ff_hot
     - x24
     - model
     - 68.4
     - 68.4
     - 64.3
     - 59.6
     - 44.4
     - 26.7
     - 33.7
     - 25.9
     - 70.9 MHz
   * - ff_hot
     - x24
     - transistors
     - 73.5
     - 67.4
     - 60.9
     - 59.1
     - 44.9
     - 26.2
     - 43.2
     - 25.5
     - 79.6 MHz

The difference is the model's rejection less the transistors', so a positive difference means that the model rejects more. At 2 MHz the difference lies between +0.2 and +2.4 dB. Up to 100 MHz, where the model bench ends its fit, the largest difference at the table's frequencies is -5.1 dB (10 kHz, ff_hot, x24). Above it the difference reaches -16.0 dB (200 MHz, ss_hot, x24).

Over the band the transistors reject least, 11.3 dB, at 178 MHz (ss_cold, x8), and the model 12.6 dB at 200 MHz (ss_cold, x8).

.. figure:: plot_psrr.png

   Input-referred rejection at tt in both ranges, model as lines and transistors as markers (every fourth point), from ``make psrr-spectrum`` in ``build/psrr_spectrum``.

Failures
--------

Every run completed.
