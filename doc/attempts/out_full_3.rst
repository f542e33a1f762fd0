out_full, attempt 3: bandgap-over-rppd pin current
==================================================

A pin current made from a bandgap voltage across rppd units of the load's geometry (1.2 V over four 400 ohm units, divided down to 10 uA) cancels the sheet resistance. The pedestal holds within 0.296 to 0.304 V and OUT at full scale within 1.256 to 1.262 V over the corners, so ff_hot still reads 2 mV over 1.26 V. The sign-off benches sink a fixed 10 uA, so this scheme is given to the converter in the datasheet and not judged by the row.

Run: ``make pedestal`` (``doc/pedestal.rst``), the gain bench with both bias schemes at every corner.

The pedestal spread of the fixed bias (57 mV) is wider than the 30 mV window that out_zero (at least 0.27 V) and the specification's 1.26 V leave, so no fixed Ik meets both rows at every corner.
