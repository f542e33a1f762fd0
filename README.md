# pucsen

pucsen is a high-side current-sense amplifier for the peak-current-mode buck converters of a PMIC in IHP SG13G2, built from sg13_hv devices and powered from the converter input VIN (3.0 to 3.6 V, -40 to 125 C). It senses the voltage across the high-side power switch while the switch is on, forces it across an rppd input resistor, and develops OUT = 0.30 V + G (VIN - SW) across an rppd load, with G of 8 V/V (0 to 120 mV) or 24 V/V (0 to 40 mV) set by the RANGE pin. The gain is a ratio of identical rppd units, so it needs no trim, and OUT drives 1 pF and the next stage with at least 15 MHz of bandwidth.

```
 VIN ---+---- Rin string (taps T1, B) ---- tap switch -- S1 --+
        |                                                    +-- common-gate pair --- gain stage --- Y
        clamp (off-time)                                     |   (pucsen_core)        (pucsen_ea)
        |                                                    |
 SW --- series PMOS --- sense switch --- A --- Rin' string --+-- S2
        (pucsen_sense)                          |
                                                BP -- cascoded Ik sink (pucsen_ea)

 pass device: source B, gate Y, drain L          L -- Rload (24 units) -- GND
 L -- two-stage Miller buffer (pucsen_buffer) -- OUT, into 1 pF and the next stage
 IBIAS (10 uA, held by an NMOS cascode) -- pucsen_bias -- VBP and IBN to every block
```

| Pin | Direction | Description |
|---|---|---|
| VIN | supply, sense | Converter input, 3.0 to 3.6 V, at the power switch's source |
| SW | sense input | Switch node, drain of the power switch |
| PG | input | Power-switch gate (low: switch on), 0 to VIN |
| RANGE | input | Low: 8 V/V. High (VIN): 24 V/V |
| IBIAS | bias | The converter sinks 10 uA from this pin |
| OUT | output | 0.30 V + G (VIN - SW), into 1 pF and the next stage |
| GND | ground | |

## Results

The figures below come from `signoff run signoff/pucsen.toml` on the transistor-level schematic with estimated wire loads, both ranges, at the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 125 C), ff_cold (3.6 V, -40 C) and ff_hot (3.6 V, 125 C). The core is not drawn yet, so no figure is from an extracted layout, and the run ends in SIGNOFF OPEN.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Gain error | within 3% | -0.092% | ff_hot, x8 | met |
| Bandwidth | at least 15 MHz | 20.9 MHz | ss_hot, x24 | met |
| Settling to 1% | at most 100 ns | 35.3 ns | ss_hot, x8 | met |
| Phase margin, V-to-I loop | at least 55 deg | 60.9 deg | ss_cold, x24 | met |
| Phase margin, buffer | at least 55 deg | 64.4 deg | ff_hot, x8 | met |
| Offset, mean and 3 sigma of 30 samples | within 6 mV | 5.53 mV | tt, x8 | met |
| Offset, stretch | within 4 mV | 5.53 mV | tt, x8 | missed (stretch) |
| Supply rejection at 2 MHz | at least 32 dB | 46.0 dB | ff_hot, x8 | met, stretch met |
| Supply current | at most 0.7 mA | 0.441 mA | tt, x24 | met |
| Tracking in a buck cycle, tt | at most 5% | 1.34% | tt, x24 | met |
| Tracking in a buck cycle | at most 5% | 1.77% | ss_hot, x24 | met |
| Model bandwidth against transistors | within 15% | | | pending, no model yet |
| IBIAS pin rejection at 2 MHz (own row) | at least 20 dB | 31.3 dB | ff_hot | met |
| Sense-block device voltage over VIN (own row) | at most 1 | 1.027 | ss_cold, x24 | pending |

Open items are listed in `signoff/pending`, which CI prints. The review of the plan and the runs that cover it are in `doc/design_review.rst`, design failures met on the way in `doc/design_notes.rst`, and the pole and zero estimator with its comparison against ngspice in `doc/estimator.rst`.

## Getting started

You need the sign-off tool `signoff` on the PATH (installed on the project's machines under /opt/signoff), ngspice 45, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine, two commands set up and run the project:

```
make        # runs the main bench, the whole circuit in a 2 MHz buck cycle, at typical in both ranges
make test   # runs the Python tests, then signoff run signoff/pucsen.toml on every row, corner and planted fault
```

`.ci/run` installs the packages that these use and calls `make test`.

While designing you can run one bench at one corner, for example `make sim BENCH=psrr CORNER=ss_hot GAIN=24`. `make estimate` compares the estimator with ngspice, `make blocks` runs the block testbenches in `benches/blocks`, and `make gmid` rebuilds the gm/ID tables in `design/gmid`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit for each block, and the top level `pucsen` in `pucsen.spice` |
| `benches/` | The ngspice decks that signoff runs, their shared fixture, and `measure.py`, which turns each run into figures |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `pucsen/` | The pole and zero estimator and the operating-point extraction |
| `design/` | gm/ID tables and the estimator's comparison and placement scripts |
| `tests/` | Tests of the measurements and the estimator, their inputs in `tests/cases`, and planted faults in `tests/faults` |
| `doc/` | Design review, design notes and the estimator |
