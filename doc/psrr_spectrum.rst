Supply rejection spectrum of the model
======================================

This page is written by ``make psrr-spectrum`` (``design/datasheet/psrr_spectrum.py``), so change the script rather than the page.

The Verilog-A model ``model/pucsen.va`` refers VIN ripple to the sense input through a third-order polynomial over one pole, which the model bench fits to the transistors up to 100 MHz at half of full scale. This page runs the fitted model over the whole band of the transistor run and compares the two.

``make psrr-spectrum`` first runs the model bench at every corner in both ranges::

    signoff sim signoff/pucsen.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/psrr_spectrum --at nominal_gain=8,24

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
     - 62.0
     - 61.6
     - 53.6
     - 50.2
     - 36.9
     - 15.3
     - 18.7
     - 15.3
     - 100 MHz
   * - tt
     - x8
     - transistors
     - 63.4
     - 60.4
     - 54.5
     - 49.9
     - 36.7
     - 15.7
     - 19.5
     - 15.6
     - 142 MHz
   * - tt
     - x24
     - model
     - 71.4
     - 70.7
     - 61.5
     - 58.7
     - 46.1
     - 22.1
     - 22.5
     - 21.7
     - 126 MHz
   * - tt
     - x24
     - transistors
     - 72.7
     - 69.4
     - 62.2
     - 58.4
     - 46.1
     - 22.4
     - 34.1
     - 22.2
     - 112 MHz
   * - ss_cold
     - x8
     - model
     - 61.3
     - 61.1
     - 54.6
     - 50.0
     - 36.6
     - 14.5
     - 11.8
     - 11.8
     - 200 MHz
   * - ss_cold
     - x8
     - transistors
     - 60.7
     - 61.5
     - 54.5
     - 49.6
     - 36.8
     - 15.1
     - 11.7
     - 10.8
     - 178 MHz
   * - ss_cold
     - x24
     - model
     - 70.7
     - 70.4
     - 62.1
     - 58.0
     - 45.9
     - 22.6
     - 19.8
     - 19.8
     - 200 MHz
   * - ss_cold
     - x24
     - transistors
     - 70.1
     - 70.8
     - 61.9
     - 57.7
     - 46.3
     - 21.3
     - 29.0
     - 18.7
     - 142 MHz
   * - ss_hot
     - x8
     - model
     - 62.1
     - 61.5
     - 53.3
     - 50.3
     - 35.9
     - 18.4
     - 23.1
     - 18.0
     - 79.6 MHz
   * - ss_hot
     - x8
     - transistors
     - 63.4
     - 60.2
     - 53.9
     - 49.7
     - 35.7
     - 19.1
     - 29.9
     - 18.8
     - 70.9 MHz
   * - ss_hot
     - x24
     - model
     - 71.6
     - 70.6
     - 61.3
     - 58.8
     - 44.1
     - 24.8
     - 27.3
     - 24.8
     - 89.3 MHz
   * - ss_hot
     - x24
     - transistors
     - 72.7
     - 69.2
     - 61.6
     - 58.3
     - 43.8
     - 25.7
     - 43.8
     - 25.5
     - 89.3 MHz
   * - ff_cold
     - x8
     - model
     - 60.8
     - 60.3
     - 52.7
     - 50.0
     - 37.9
     - 13.5
     - 17.6
     - 13.5
     - 100 MHz
   * - ff_cold
     - x8
     - transistors
     - 62.2
     - 59.1
     - 54.0
     - 50.0
     - 37.3
     - 13.5
     - 14.0
     - 12.9
     - 159 MHz
   * - ff_cold
     - x24
     - model
     - 70.1
     - 69.5
     - 61.1
     - 58.6
     - 47.5
     - 20.6
     - 21.8
     - 20.2
     - 126 MHz
   * - ff_cold
     - x24
     - transistors
     - 71.4
     - 68.2
     - 62.2
     - 58.6
     - 47.5
     - 20.5
     - 27.6
     - 19.7
     - 126 MHz
   * - ff_hot
     - x8
     - model
     - 64.0
     - 59.0
     - 52.4
     - 50.2
     - 36.5
     - 17.1
     - 24.2
     - 16.0
     - 70.9 MHz
   * - ff_hot
     - x8
     - transistors
     - 64.2
     - 58.8
     - 52.6
     - 49.5
     - 36.3
     - 17.9
     - 29.8
     - 16.6
     - 70.9 MHz
   * - ff_hot
     - x24
     - model
     - 73.7
     - 68.2
     - 61.6
     - 60.0
     - 45.2
     - 24.3
     - 30.7
     - 23.6
     - 79.6 MHz
   * - ff_hot
     - x24
     - transistors
     - 73.9
     - 67.9
     - 61.5
     - 59.2
     - 45.0
     - 25.5
     - 42.3
     - 24.1
     - 70.9 MHz

The difference is the model's rejection less the transistors', so a positive difference means that the model rejects more. At 2 MHz the difference lies between +0.0 and +0.8 dB. Up to 100 MHz, where the model bench ends its fit, the largest difference at the table's frequencies is -1.4 dB (10 kHz, tt, x8). Above it the difference reaches -16.5 dB (200 MHz, ss_hot, x24).

Over the band the transistors reject least, 10.8 dB, at 178 MHz (ss_cold, x8), and the model 11.8 dB at 200 MHz (ss_cold, x8).

.. figure:: plot_psrr.png

   Input-referred rejection at tt in both ranges, model as lines and transistors as markers (every fourth point), from ``make psrr-spectrum`` in ``build/psrr_spectrum``.

Failures
--------

Every run completed.
