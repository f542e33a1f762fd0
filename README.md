# pucsen

pucsen is a high-side current-sense amplifier for the peak-current-mode buck converters of a PMIC in IHP SG13G2, built from sg13_hv devices and powered from the converter input VIN (3.0 to 3.6 V, -40 to 125 C). It senses the voltage across the high-side power switch while the switch is on, forces it across an rppd input resistor, and develops OUT = 0.30 V + G (VIN - SW) across an rppd load, with G of 8 V/V (0 to 120 mV) or 24 V/V (0 to 40 mV) set by the RANGE pin. The gain is a ratio of identical rppd units, so it needs no trim, and OUT drives 1 pF and the next stage with at least 25 MHz of bandwidth at every corner (the specification asks for 15 MHz), which keeps OUT on the steeper current ramp of discontinuous conduction.

```
 VIN ---+---- Rin string (taps T1, B) -- tap switch -- S1 -+
        |                                                  +-- common-gate pair --- gain stage --- Y
        clamp (off-time)                                   |   (pucsen_core, drawn)  (pucsen_ea, drawn)
        |                                                  |
 SW --- series PMOS --- sense switch --- A --- Rin' string +-- S2
        (pucsen_sense, drawn)                   |
                                                BP -- cascoded Ik sink (pucsen_ea, drawn)

 pass device: source B, gate Y, drain L          L -- Rload (24 units) -- GND
 L -- two-stage Miller buffer (pucsen_buffer, drawn) -- OUT, into 1 pF and the next stage
 IBIAS (10 uA, held by an NMOS cascode) -- pucsen_bias (drawn) -- VBP, IBN and IBG to every block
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

The figures below come from `make test` on a clean clone, which runs `signoff run` on each block's configuration and then `signoff run signoff/pucsen.toml`, both ranges, at the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 125 C), ff_cold (3.6 V, -40 C) and ff_hot (3.6 V, 125 C). Every block runs from its drawn layout, extracted with capacitance by the sign-off (Magic) and with the parallel fingers of each device merged (`make extract`). Only the wiring between the blocks carries estimated loads. The main configuration ends in SIGNOFF OPEN, and each block's own configuration in SIGNOFF PASS.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Gain error | within 3% | -0.087% | ff_hot, x8 | met |
| Bandwidth, 10 to 90% of full scale | at least 15 MHz | 29.2 MHz | ss_hot, x24 | met |
| Settling to 1%, step up and step down | at most 100 ns | 53.8 ns | ss_hot, x24 | met |
| Phase margin, V-to-I loop | at least 55 deg | 62.5 deg | ff_cold, x24 | met |
| Phase margin, buffer | at least 55 deg | 60.5 deg | ff_hot, x8 | met |
| Offset, mean and 3 sigma of 30 samples | within 6 mV | 3.69 mV | tt, x8 | met |
| Offset, stretch | within 4 mV | 3.69 mV | tt, x8 | met (stretch) |
| Supply rejection at 2 MHz | at least 32 dB | 46.5 dB | ss_cold, x8 | met, stretch (40 dB) met |
| Supply current | at most 0.7 mA | 0.558 mA | tt, x24 | met |
| Tracking in a buck cycle, tt | at most 5% | 0.90% | tt, x8 | met |
| Tracking in a buck cycle | at most 5% | 1.07% | ss_hot, x8 | met |
| Model bandwidth against transistors, 0 to 90% of full scale | within 15% | -7.0% | ff_cold, x24 | met, model against the extracted IP |
| Tracking in discontinuous conduction (own row) | at most 5% | 3.86% | ss_hot, x8 | met |
| Bandwidth at 0% of full scale, wide (own row) | at least 25 MHz | 26.8 MHz | ss_hot, x24 | met |
| Bandwidth at 0% of full scale (own row) | at least 15 MHz | 26.8 MHz | ss_hot, x24 | met |
| Model's least bandwidth (own row) | at least 15 MHz | 29.9 MHz | ss_hot, x24 | met, model |
| Model's supply rejection at 2 MHz (own row) | at least 32 dB | 47.1 dB | ss_cold, x8 | met, model |
| Sense-block device voltage over VIN (own row) | at most 1 | 1.0155 | ss_cold, x24 | missed, listed |
| The same in discontinuous conduction (own row) | at most 1 | 1.0192 | ss_cold, x8 | missed, listed |
| IBIAS pin rejection at 2 MHz (own row) | at least 20 dB | 29.3 dB | ff_hot, x8 | met |
| Residual sense ripple in the psrr bench (own row) | at most -60 dB | -82.5 dB | ss_hot, x8 | met |
| IBIAS pin voltage (own row) | at least 0.5 V | 0.628 V | ss_cold | met |
| OUT at zero sense (own row) | 0.27 to 0.36 V | 0.273 V | ff_cold, x8 | met |
| OUT at full scale (own row) | at most 1.26 V | 1.290 V | ss_hot, x24 | missed, out of reach, listed |
| Settling after a RANGE change (own row) | at most 100 ns | 29.1 ns | ss_hot, x24 | met |
| pucsen_sense: DRC, LVS, sense against clamp path on-resistance | clean, match, within 8% | 5.56% | ss_hot | met |
| pucsen_core: DRC, LVS, core gain error | clean, match, within 3% | -0.086% | ff_hot, x8 | met |
| pucsen_ea: DRC, LVS, Ik over the Ib sinks | clean, match, 1.525 to 1.585 | 1.557 | ff_hot | met |
| pucsen_buffer: DRC, LVS, unity-gain bandwidth into 1 pF | clean, match, at least 40 MHz | 161 MHz | ff_hot | met |
| pucsen_bias: DRC, LVS, IBN and IBG against 10 uA | clean, match, within 3% | +1.45% | ff_hot | met |

In discontinuous conduction each on-time starts from zero inductor current, so the sense ramp at OUT is about three times steeper than in the continuous case, and OUT lags it by the chain's group delay. The cycle bench prints that lag as the mean error over the ramp's slope (`lag_ns`): at ss_hot it reads 8.45 ns in x24 and 9.20 ns in x8, against 13.4 ns before the bandwidth was raised, and the ac bench's group delay at 1 MHz is 10.3 ns (x24) and 10.7 ns (x8) at 0% of full scale and 7.6 and 8.0 ns at tt. The lag target of 8.5 ns at ss_hot is met in x24 and missed in x8, which `signoff/pending` lists as `chain_lag`. The least on-time that holds 5% tracking is now 60 ns (`make on-time`, `doc/on_time.rst`). The input-referred noise at 1 MHz is 12.5 nV/rtHz (x24) and 16.2 nV/rtHz (x8) at tt, 92 and 116 uV rms over the bandwidth, estimates from .noise (`make noise`, `doc/noise.rst`).

Open items are listed in `signoff/pending`, which CI prints. OUT at full scale exceeds 1.26 V at the slow corners because the pedestal follows the absolute rppd value under a fixed bias current (`doc/pedestal.rst`). OUT at full scale carries three recorded attempts (`doc/attempts`) and is marked out of reach. The sense-block rows compare each device voltage with the momentary VIN, which the package dips by 0.25 V at the turn-on edge. Their 1.6% (1.9% in discontinuous conduction) holds in steady switching; the first turn-on after a long off-time with SW near ground, as at converter start-up, fails the row by more, and the cycle bench, which starts with the switch on, does not run it. In discontinuous conduction SW rings to 4.14 V (ff_cold), and the series device, whose gate follows the cycle, stays within VIN. The project does not measure the rules LU.b and the wide-metal spacing with a script of its own: the sign-off's DRC runs the kit's deck, which holds both rules, and the project writes no second check of what its sign-off checks. That row stays in `signoff/pending` with this reason. The chopper-stabilized low range (pucsen_null) is not built yet and stands in `signoff/pending` as well, so x24 runs with its untrimmed offset.

The datasheet, `doc/datasheet.rst`, is the user guide: pins, operating conditions, every row with its worst figure and source, the pedestal's spread and the bias scheme that removes it, the offset over the corners, the noise, the output range, timing, the behavioural model and its use in a converter, and area. The Verilog-A model `model/pucsen.va` comes with a card for each corner in `model/cards`.

pucsen has no clocked logic. RANGE and PG drive transistor-level inverters, so no logic testbench, reset test or digital flow applies.

The crossings outside the corners are in `doc/crossings.rst`, the review of the plan and of each landing with the run behind each case in `doc/design_review.rst`, design failures met on the way in `doc/design_notes.rst`, the five drawn blocks in `doc/layout.rst`, the pole and zero estimator in `doc/estimator.rst`, the offset over the corners in `doc/offset_corners.rst`, the model in a buck converter in `doc/converter.rst`, and the fitted model's linearity and supply rejection against the transistors in `doc/linearity.rst` and `doc/psrr_spectrum.rst`.

## Getting started

You need the sign-off tool `signoff` on the PATH (installed on the project's machines under /opt/signoff), ngspice 45, OpenVAF, KLayout with its Python module, Magic, Netgen and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine, two commands set up and run the project:

```
make        # draws and extracts every block, runs the whole circuit in a 2 MHz buck cycle at typical
            # in both ranges, in continuous and discontinuous conduction, and plots OUT against
            # 0.30 V + G (VIN - SW) in continuous conduction into build/main/cycle.png
make test   # runs the Python tests, signoff run on each block's configuration, then on signoff/pucsen.toml
```

`make` exits 0 when the function row is met in both ranges, and names any other row that missed and whether it is listed in `signoff/pending`. `.ci/run` installs the packages that these use and calls `make test`.

While designing you can run one bench at one corner, for example `make sim BENCH=psrr CORNER=ss_hot GAIN=24`. Other targets:

| Target | What it runs |
|---|---|
| `make layout` | every script `layout/pucsen_*.py`, which write `build/gds/BLOCK.gds` |
| `make extract` | the layouts, then each block extracted through `signoff extract` with its parallel fingers merged (`pucsen/netlist.py`) into `build/extracted/BLOCK_merged.spice`, which the main configuration simulates |
| `make drawn` | `signoff run` on each block's own configuration `signoff/BLOCK.toml`: DRC, LVS and the block's bench on its extracted netlist |
| `make layout-plots` | the picture of each block's layout into `doc/BLOCK_layout.png` |
| `make core` | `signoff run signoff/pucsen_core.toml` alone |
| `make wake-up` | the start-up bench at ss_cold in both ranges: the time from VIN at 90% to OUT at its pedestal, the datasheet's wake-up time |
| `make on-time` | the cycle bench at 60 to 120 ns on-times at tt and the slow corners, into `doc/on_time.rst` |
| `make pedestal` | the gain bench with the fixed and the bandgap bias schemes, into `doc/pedestal.rst` |
| `make linearity` | the model bench at every corner, then the fitted model from 0 to full scale, into `doc/linearity.rst` |
| `make psrr-spectrum` | the model bench at every corner, then the fitted model's supply rejection from 10 kHz to 200 MHz, into `doc/psrr_spectrum.rst` |
| `make crossings` | the benches and block testbenches at the crossings, into `build/crossings` |
| `make estimate` | the extracted blocks, the estimator against ngspice at typical for both loops, and the compensation placement (`PLACE_CORNERS=ss_hot,ff_cold` for other corners), into `design/estimate/comparison.csv` |
| `make blocks` | the block testbenches in `benches/blocks` at typical |
| `make gmid` | the gm/ID tables in `design/gmid` |
| `make plots` | the gain, ac and settle benches and 30 offset samples through `signoff sim` into `build/datasheet`, drawn into `doc/plot_*.png` |
| `make area` | `make drawn`, then each block's area from its sign-off report and an allowance for the wiring between blocks, into `doc/area.rst` |
| `make model-cards` | the model bench at every corner in both ranges, which fits the model cards `model/cards/pucsen_CORNER.spice` |
| `make converter` | the Verilog-A model in a 2 MHz peak-current-mode buck at every card, both ranges, both conduction modes, into `doc/converter.rst` |
| `make noise` | the noise bench (.noise) at tt and ss_hot in both ranges, into `doc/noise.rst` |
| `make offset-corners` | 30 offset samples at every corner in both ranges with both bias schemes, into `doc/offset_corners.rst` |
| `make datasheet-rows` | the datasheet's tables of rows and model figures from the reports of `make test` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit for each block, and the top level `pucsen` in `pucsen.spice` |
| `layout/` | One gdstk script for each block, the classes they share (`parts.py`), and the script that plots a layout |
| `benches/` | The ngspice decks that signoff runs, their shared fixture, `measure.py`, which turns each run into figures, the model bench and its decks, and the script behind `make` |
| `signoff/` | The main sign-off configuration, one configuration for each drawn block, the locked limits and the list of open items |
| `pucsen/` | The pole and zero estimator, the operating-point extraction, the finger merge of extracted netlists and the model's parameter fit |
| `model/` | The Verilog-A model and its fitted card for each corner |
| `design/` | gm/ID tables, the estimator's comparison and placement scripts, the crossing runner, the datasheet plots, row tables and area estimate, and the drivers of the long records (on-time, pedestal, linearity, supply rejection spectrum, noise, offset over the corners, the converter) |
| `tests/` | Tests of the measurements, the estimator, the model fit and card, the model sweeps, the datasheet plots and the area estimate, their inputs in `tests/cases`, and planted faults in `tests/faults` |
| `doc/` | Datasheet, design review, design notes, layout, crossings, minimum on-time, pedestal, offset over the corners, noise, estimator, area, the model's linearity, supply rejection and converter runs, and the datasheet plots |

The planted faults each patch a copy of the project. In the main configuration each patches a block's schematic and its layout script alike and rebuilds with `make extract`: the clamp switch's gate wired to PG (`clamp_gate_on_pg`, caught by function_tt), the buffer's Miller capacitor entered with both sides doubled (`buffer_miller_length`, which slows the buffer and with it the fitted model, caught by model_least_bandwidth), one Ik unit left out of the error amplifier's array (`ik_unit_missing`, caught by out_zero) and the x24 nulling resistor entered at its length from before the pair current was doubled (`null_resistor_stale`, caught by phase_margin_vi). In `signoff/pucsen_core.toml` a pair finger typed on the wrong side (`pair_column_typo`) and crossed tap-switch gates (`crossed_tap_switches`) in the layout script are caught by LVS.
