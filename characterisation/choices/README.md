# Sizing options compared

The sizing notes (`doc/sizing.rst`) chose M1's flavour and size, M4's size, the read polarity and I_D by comparing options that the sized cell does not carry. This runner repeats those comparisons at tt, ss_cold and ff_hot, so that every figure the notes give for an option that was not taken comes from the repository.

```
python3 characterisation/choices/run.py
```

The runner reads `PARAMS` from `assmeris/cells/memristor.py` at run time and writes `results.md`. It needs the extracted netlist `build/extracted/memristor.spice` and stops before any run when the Makefile does not hold that netlist up to date (`make -q`). `make choices` extracts the cell again first. Each run has its own folder under `build/characterisation/choices/`, the kit's models at the corner from `assmeris.corners.header`, gmin = 1e-18 S with Gear integration, and one ngspice thread, with two runs at a time. The runner stops with an error and writes no table when ngspice reports an error, a printed current or a waveform is missing or cannot be read, a dc sweep does not reach a requested VC, or a current flows against the direction of its device or read. The 87 runs take about 70 s on this machine.

## What is run

| table | netlist | held | figure |
|---|---|---|---|
| M1 alone | lone devices | source at VREF + read voltage (1.0 V), gate and drain at VC = `levels[0]` (0.1 V), well on VNW | drain current from an op point |
| M4 alone | lone devices | drain at the middle level (0.3 V), gate, source and body at VSS | drain current from an op point |
| read above and below VREF | extracted | hold, PLUS at 1.0 V or 0.8 V, VC held by a source on `xcell.vc` and swept from 0 V to 0.505 V in 5 mV steps | G = abs(I(PLUS)) / 0.1 V at VC = 0 V to 0.5 V |
| hold current out of VC | extracted, without M4, M4 alone, and with M4 at 1/20 and 1/40 um | hold, PLUS and MINUS at VREF, VC held at the middle level (0.3 V) by a source on the cell's VC | the current that the source supplies, out of VC, from an op point |
| retention with a longer M4 | extracted, and with M4 at 1/20 and 1/40 um | the project's retention bench | `drift_pct`, and VC at the second read less VC at the first |
| sine | extracted, schematic, schematic with M1 in pfet_01v8 | the project's sine bench with `design_frequency` and `decay_current` replaced | lobe ratio, zero-crossing share, peak power |

A longer M4 in the extracted cell replaces M4's line by the segments that `Mos(...).devices()` lists at M4's width, and each segment takes the ad, as, pd and ps that Magic extracted for M4, so that the drain junction on VC stays as drawn and each segment's inner node carries a contacted junction of the same size. The runner stops before any run when M4's line cannot be found as the only nfet_01v8 of the extraction or gives no readable w, ad, as, pd and ps. The variants of the hold table each become a subcircuit of their own name in one deck.

The lone devices are drawn as `Mos(...).devices()` lists them, so a 40 um device is a stack of two 20 um segments. M1 is run in pfet_01v8 and pfet_01v8_hvt at W/L = 0.42/20, 1/20, 2/20, 4/20, 2/10 and 2/40 um, and M1 of `PARAMS` also with its source at 0.95 V and 0.8 V. M4 is run in nfet_01v8 at 1/10, 0.5/10, 1/20, 0.42/20, 2/20 and 1/40 um. Each current is read from the `print` line of its drain source.

Note that the lone devices carry a token diffusion area (1e-6 um2). BSIM4 gives a junction with no area and no perimeter a saturation current of 1e-14 A, and with `ad` and `as` left out that floor was 10 fA on every device, which is a third of M4's off current at tt and all of M1's current at ss_cold with its source at 0.8 V. With the token area the figure is the channel current alone. One extra row in each table gives the device of `PARAMS` with the contacted diffusions that the layout draws (ad = as = 0.33 W um2, as Magic extracts them), so that the drain junction can be seen beside the channel. gmin carries about 2e-18 A at these biases, so figures of that order are not resolved.

The sine runs cover f = 1, 1.5 and 2 kHz. On the extracted netlist I_D is 0.3, 0.5 and 0.8 nA, and on the two schematic netlists 0.3 and 0.5 nA. The figures are those of `assmeris.measure.memristor` (`sine_runs`, `sine_figures`, `lobe_figures`). A run whose last two cycles do not agree within the bench's settling tolerance is kept with its figures in parentheses and its problems listed, and any other fault of its waveforms stops the runner.

## Results

From `python3 characterisation/choices/run.py` on commit 02ae887, with `PARAMS` at M1 pfet_01v8_hvt 2/20 um, M2 and M3 pfet_01v8_lvt 0.84/8 um, M4 nfet_01v8 1/10 um, 4 MiM units of 15.5 um, read voltage 0.1 V and levels 0.1 V to 0.5 V. The full tables are in `results.md`.

### M1 at the read bias of the highest level (pA)

| device | W/L (um) | source (V) | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| pfet_01v8 | 2/20 | 1.0 | 66.8 | 2.95 | 700 |
| pfet_01v8_hvt | 0.42/20 | 1.0 | 15.2 | 0.544 | 185 |
| pfet_01v8_hvt | 1/20 | 1.0 | 7.85 | 0.155 | 139 |
| pfet_01v8_hvt | 2/20 | 1.0 | 4.68 | 0.0632 | 115 |
| pfet_01v8_hvt | 4/20 | 1.0 | 5.79 | 0.0644 | 157 |
| pfet_01v8_hvt | 2/10 | 1.0 | 9.36 | 0.125 | 231 |
| pfet_01v8_hvt | 2/40 (2 segments) | 1.0 | 2.50 | 0.0327 | 63.4 |
| pfet_01v8_hvt | 2/20 | 0.95 | 0.788 | 0.0060 | 29.6 |
| pfet_01v8_hvt | 2/20 | 0.8 | 0.0031 | not resolved | 0.374 |

- In hvt, 2/20 um leaks least of the single 20 um segments at every corner. The narrower devices leak more (narrow-width effect), and so does 4/20 um, by 24 % at tt, 37 % at ff_hot and 2 % at ss_cold. The two-segment 2/40 um stack halves the current at every corner.
- hvt leaks 6.1 times less than pfet_01v8 at ff_hot and 14 times less at tt at the same 2/20 um.
- At ff_hot a read 0.1 V below VREF cuts M1's current about 300 times, and a read 0.05 V above VREF cuts it 3.9 times.
- With the drawn diffusions M1's drain junction adds 2.9 pA at ff_hot (117.8 pA against 114.9 pA) and nothing visible at tt or ss_cold.

### M4 off at the middle level (pA)

| W/L (um) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1/10 | 0.0228 | 0.000047 | 1.57 |
| 0.5/10 | 0.0146 | 0.000035 | 0.946 |
| 1/20 | 0.0118 | 0.000025 | 0.802 |
| 0.42/20 | 0.0125 | 0.000058 | 0.590 |
| 2/20 | 0.0224 | 0.000042 | 1.59 |
| 1/40 (2 segments) | 0.0063 | 0.000013 | 0.441 |
| 1/10, drawn diffusions | 0.0241 | 0.000047 | 3.65 |

- 1/20 um halves M4's off current at ff_hot and tt, and the 1/40 um stack cuts it 3.6 times at both.
- With the drawn diffusions M4's drain junction more than doubles the current out of VC at ff_hot (3.65 pA against 1.57 pA), so the channel's off current is not the whole of what M4 takes from VC.
- A lone M4 without diffusion area shows the 10 fA floor on top of its channel: 33 fA at tt for 1/10 um and 0.45 pA at ff_hot for the 1/40 um stack, against 22.8 fA and 0.441 pA here.

### G for a read above and below VREF, extracted cell (nS)

| corner | PLUS (V) | VC = 0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 V |
|---|---|---|---|---|---|---|---|
| tt | 1.0 | 1036 | 665 | 353 | 131 | 29.5 | 4.47 |
| tt | 0.8 | 616 | 309 | 104 | 21.2 | 2.97 | 0.265 |
| ss_cold | 1.0 | 594 | 212 | 38.7 | 4.65 | 0.379 | 0.0147 |
| ss_cold | 0.8 | 163 | 26.1 | 2.95 | 0.207 | 0.0069 | 0.00016 |
| ff_hot | 1.0 | 1329 | 1004 | 716 | 463 | 253 | 104 |
| ff_hot | 0.8 | 969 | 681 | 429 | 224 | 84.6 | 21.1 |

A read below VREF gives 0.46 of G at tt and 0.12 at ss_cold at the highest level (VC = 0.1 V). At the lower levels the loss is far larger, 0.059 of G at tt and 0.011 at ss_cold at VC = 0.5 V, because the stack then has 0.1 V less gate drive in a steeper part of its curve.

### Hold current out of VC at the middle level (fA, positive out of VC)

| corner | cell, M4 1/10 | cell without M4 | M4 1/10 alone | cell, M4 1/20 | M4 1/20 alone | cell, M4 1/40 | M4 1/40 alone |
|---|---|---|---|---|---|---|---|
| tt | 22.3 | -1.78 | 24.1 | 11.3 | 13.1 | 6.29 | 8.07 |
| ss_cold | 0.045 | -0.0022 | 0.047 | 0.023 | 0.025 | 0.011 | 0.013 |
| ff_hot | 640 | -3011 | 3651 | -126 | 2885 | -246 | 2766 |

- With VC held at 0.3 V, the rest of the cell feeds VC from the well, 1.8 fA at tt and 3.0 pA at ff_hot, and most of it is M1's p+ drain junction on VNW (2.9 pA at ff_hot in the drawn row of the M1 table, at VC = 0.1 V). M4 takes 24 fA at tt and 3.65 pA at ff_hot out of VC, so at ff_hot the net 0.64 pA out is the small difference of two currents each more than five times larger.
- A longer M4 cuts its channel current but not its drain junction, so the net current at ff_hot turns round: 0.13 pA into VC at 1/20 um and 0.25 pA at 1/40 um. At tt, where the junction is small, the net falls with M4's channel current, to 11.3 fA and 6.3 fA out.
- A stack here gives each segment M4's extracted diffusions, so the inner nodes add a junction of their own that the drawn stack, with uncontacted gaps between its gates, would have smaller. This makes M4 1/40 alone 2.77 pA at ff_hot against 0.44 pA of channel and about 2.1 pA of drain junction for M4 1/10.

### Retention bench with a longer M4

| M4 (um) | drift tt (%) | drift ss_cold (%) | drift ff_hot (%) | change of VC tt (mV) | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|---|---|---|
| 1/10 (extracted) | 13.25 | 0.0459 | 53.89 | -10.29 | -0.0205 | -98.82 |
| 1/20 | 6.58 | 0.0255 | 24.64 | -5.21 | -0.0114 | +51.4 |
| 1/40 | 3.64 | 0.0146 | 47.77 | -2.91 | -0.0065 | +106.3 |

- The extracted cell repeats signoff's retention figures (13.25 %, 0.0459 % and 53.89 % in `signoff run signoff/synapse.toml` on commit d396392) to the digits shown, so this runner's netlist and deck agree with signoff's.
- At tt the drift falls with M4's channel current, 3.6 times for the 1/40 um stack, and stays 3.6 times over the 1 % of the stretch row. At ff_hot VC rises instead, 106 mV over 1 s with the 1/40 um stack, because M1's drain junction now wins.

### Lobe ratio at the three corners (%)

| cell | I_D (nA) | 1 kHz | 1.5 kHz | 2 kHz |
|---|---|---|---|---|
| extracted | 0.3 | 14.74 to 14.89 | 20.36 to 20.78 | 28.25 to 29.11, not settled at tt and ss_cold |
| extracted | 0.5 | 13.08 to 13.32 | 16.34 to 16.61 | 21.01 to 21.55 |
| extracted | 0.8 | 12.44 to 13.36 | 14.24 to 14.54 | 17.07 to 17.47 |
| schematic | 0.3 | 13.78 to 14.13 | 18.22 to 18.93 | 24.48 to 25.84, not settled at tt and ss_cold |
| schematic | 0.5 | 12.56 to 13.25 | 15.14 to 15.64 | 18.90 to 19.68 |
| schematic, M1 pfet_01v8 | 0.3 | 13.89 to 14.19 | 18.42 to 19.11 | 24.83 to 26.07, not settled |
| schematic, M1 pfet_01v8 | 0.5 | 12.66 to 13.02 | 15.28 to 15.67 | 19.10 to 19.76 |

- At 1.5 kHz the extracted cell gives 20.5 %, 16.4 % and 14.4 % at tt for I_D = 0.3, 0.5 and 0.8 nA. I_D = 0.5 nA at 2 kHz gives 21.1 %, about the ratio of 0.3 nA at 1.5 kHz, so the step from 0.3 nA to 0.5 nA is worth a factor of about 1.33 in frequency.
- The extracted cell's ratio is 1.0 to 2.1 points above its schematic's at 1.5 kHz, the most at 0.3 nA. M1 in pfet_01v8 raises the schematic's ratio by 0.0 to 0.3 points over hvt at 1.5 kHz.
- The 2 kHz runs at 0.3 nA still drift in their 10 f run after 40 cycles at tt and ss_cold on every netlist, and at ff_hot with M1 in pfet_01v8 (0.10 % to 0.16 % of peak current left, against the 0.1 % that the settle check allows).
- The zero-crossing share stays at 0.041 % or less and peak power at 0.17 uW to 0.28 uW in every run. With M1 in pfet_01v8 peak power is about 0.06 uW lower than with hvt. We expect that M1's lower threshold puts VC higher and so gives M2 and M3 less drive, but VC is not recorded here.

## Not run

- The extracted cell with M1 in pfet_01v8. The runner extracts nothing, so that cell is compared on the schematic only.
- No mismatch samples, and no I_D of 0.8 nA on the schematic netlists.
- The lone devices are at dc. The junction rows use a single segment's drawn diffusions, and the junctions of the 40 um stacks are not drawn.
- A longer M4 was not drawn and extracted. Its runs redraw only M4's netlist line in the extraction of the 1/10 um cell, and a 40 um M4 would not fit under the capacitor array, which is about 32 um wide.
