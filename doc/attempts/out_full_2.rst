out_full, attempt 2: Ik 9.1% low
================================

XMIK at 45.2u (9.1% under the typical centre) brings OUT at full scale to 1.257 V at ss_hot, x24. The pedestal then falls to 0.247 V at ff_cold and 0.270 V at tt, under the 0.27 V of the out_zero row, and the mean offset at tt, x8, moves to -3.76 mV, so out_zero and the offset row would fail.

Run: ``signoff sim signoff/pucsen.toml gain --corner ss_hot,ff_cold,tt --at nominal_gain=8,24 --samples 0`` on a copy of the project with that XMIK, while pucsen_core alone was drawn.
