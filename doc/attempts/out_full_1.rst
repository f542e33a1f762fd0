out_full, attempt 1: Ik centred at typical
==========================================

XMIK of pucsen_ea is 25 units drawn 0.5% narrow (w=49.75u), which puts the pedestal at 0.300 V at tt. Under the sign-off's fixed 10 uA pin current the pedestal follows the absolute rppd value, from 0.274 V (ff_cold, x8) to 0.331 V (ss_hot, x24), and OUT at full scale reaches 1.289 V at ss_hot, x24 and 1.279 V at ss_cold, x24, against 1.26 V. It is met at tt (1.259 V) and the fast corners. This is the committed cell.

Run: ``make test`` (gain bench at every corner, both ranges). With every block extracted the figure is 1.2887 V at ss_hot, x24.
