Noise
=====

This page is written by ``make noise`` (``design/datasheet/noise.py``), so change the script rather than the page.

The figures are estimates from an ngspice .noise analysis of the whole circuit at half of full scale, with the power switch on and every block extracted. The bench (``benches/noise.sp``) takes the noise at OUT and divides it by the simulated gain from the sense voltage (VIN - SW) to OUT, so the density is referred to the sense input. ngspice has no periodic noise analysis, so the switching of the sense path and the clamp is not in it. The input-referred noise is integrated from 1 kHz to the -3 dB bandwidth of the same run, and the output noise from 1 kHz to 1 GHz. The bench also checks that one rppd unit makes its thermal noise 4kTR (ratio 1), because a resistor model without noise would hide the largest sources. The record before the bandwidth was raised ran the same bench on the cells of the commit that it names.

Measured as built, written by make noise (design/datasheet/noise.py --label after) on commit 3985111::

    signoff sim signoff/pucsen.toml noise --corner tt,ss_hot -j 2 --out build/noise/after --at nominal_gain=8,24

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - At 1 MHz (nV/rtHz)
     - At 10 MHz (nV/rtHz)
     - Input, over the bandwidth (uV rms)
     - Bandwidth (MHz)
     - OUT, to 1 GHz (mV rms)
     - rppd over 4kTR
   * - tt
     - x8
     - 16.2
     - 14.6
     - 116
     - 53.5
     - 1.51
     - 1.000
   * - tt
     - x24
     - 12.5
     - 12.2
     - 92
     - 51.1
     - 3.15
     - 1.000
   * - ss_hot
     - x8
     - 19.8
     - 18.4
     - 118
     - 36.6
     - 1.47
     - 1.000
   * - ss_hot
     - x24
     - 15.8
     - 15.6
     - 95
     - 34.9
     - 3.14
     - 1.000

Measured before the bandwidth was raised, written by make noise (design/datasheet/noise.py --label before) on commit ae18d24::

    signoff sim signoff/pucsen.toml noise --corner tt,ss_hot -j 2 --out build/noise/before --at nominal_gain=8,24

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - At 1 MHz (nV/rtHz)
     - At 10 MHz (nV/rtHz)
     - Input, over the bandwidth (uV rms)
     - Bandwidth (MHz)
     - OUT, to 1 GHz (mV rms)
     - rppd over 4kTR
   * - tt
     - x8
     - 17.4
     - 16.0
     - 96
     - 32.6
     - 1.08
     - 1.000
   * - tt
     - x24
     - 14.1
     - 13.9
     - 78
     - 29.8
     - 2.42
     - 1.000
   * - ss_hot
     - x8
     - 21.4
     - 20.4
     - 101
     - 22.8
     - 1.07
     - 1.000
   * - ss_hot
     - x24
     - 17.8
     - 17.9
     - 82
     - 20.5
     - 2.46
     - 1.000
