# Sizing options compared

The sizing notes (`doc/sizing.rst`) chose M1's flavour and size, M4's size, the read polarity and I_D by comparing options that the sized cell does not carry. This runner repeats those comparisons at tt, ss_cold and ff_hot, so that every figure the notes give for an option that was not taken comes from the repository.

```
python3 characterisation/choices/run.py
```

The runner reads `PARAMS` from `assmeris/cells/memristor.py` at run time and writes `results.md`. It needs the extracted netlist `build/extracted/memristor.spice` and stops before any run when the Makefile does not hold that netlist up to date (`make -q`). `make choices` extracts the cell again first. Each run has its own folder under `build/characterisation/choices/`, the kit's models at the corner from `assmeris.corners.header`, gmin = 1e-18 S with Gear integration, and one ngspice thread, with two runs at a time. The runner stops with an error and writes no table when ngspice reports an error, a printed current or a waveform is missing or cannot be read, a dc sweep does not reach a requested VC, or a current flows against the direction of its device or read. The 75 runs take about 45 s on this machine.

## What is run

| table | netlist | held | figure |
|---|---|---|---|
| M1 alone | lone devices | source at VREF + read voltage (1.0 V), gate and drain at VC = `levels[0]` (0.1 V), well on VNW | drain current from an op point |
| M4 alone | lone devices | drain at the middle level (0.3 V), gate, source and body at VSS | drain current from an op point |
| read above and below VREF | extracted | hold, PLUS at 1.0 V or 0.8 V, VC held by a source on `xcell.vc` and swept from 0 V to 0.505 V in 5 mV steps | G = abs(I(PLUS)) / 0.1 V at VC = 0 V to 0.5 V |
| sine | extracted, schematic, schematic with M1 in pfet_01v8 | the project's sine bench with `design_frequency` and `decay_current` replaced | lobe ratio, zero-crossing share, peak power |

The lone devices are drawn as `Mos(...).devices()` lists them, so a 40 um device is a stack of two 20 um segments. M1 is run in pfet_01v8 and pfet_01v8_hvt at W/L = 0.42/20, 1/20, 2/20, 4/20, 2/10 and 2/40 um, and M1 of `PARAMS` also with its source at 0.95 V and 0.8 V. M4 is run in nfet_01v8 at 1/10, 0.5/10, 1/20, 0.42/20, 2/20 and 1/40 um. Each current is read from the `print` line of its drain source.

Note that the lone devices carry a token diffusion area (1e-6 um2). BSIM4 gives a junction with no area and no perimeter a saturation current of 1e-14 A, and with `ad` and `as` left out that floor was 10 fA on every device, which is a third of M4's off current at tt and all of M1's current at ss_cold with its source at 0.8 V. With the token area the figure is the channel current alone. One extra row in each table gives the device of `PARAMS` with the contacted diffusions that the layout draws (ad = as = 0.33 W um2, as Magic extracts them), so that the drain junction can be seen beside the channel. gmin carries about 2e-18 A at these biases, so figures of that order are not resolved.

The sine runs cover f = 1, 1.5 and 2 kHz. On the extracted netlist I_D is 0.3, 0.5 and 0.8 nA, and on the two schematic netlists 0.3 and 0.5 nA. The figures are those of `assmeris.measure.memristor` (`sine_runs`, `sine_figures`, `lobe_figures`). A run whose last two cycles do not agree within the bench's settling tolerance is kept with its figures in parentheses and its problems listed, and any other fault of its waveforms stops the runner.

## Results

From `python3 characterisation/choices/run.py` on commit 3330121, with `PARAMS` at M1 pfet_01v8_hvt 2/20 um, M2 and M3 pfet_01v8_lvt 0.84/8 um, M4 nfet_01v8 1/10 um, 4 MiM units of 15.5 um, read voltage 0.1 V and levels 0.1 V to 0.5 V. The full tables are in `results.md`.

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

### Lobe ratio at the three corners (%)

| cell | I_D (nA) | 1 kHz | 1.5 kHz | 2 kHz |
|---|---|---|---|---|
| extracted | 0.3 | 15.08 to 15.14 | 21.77 to 21.93 | 31.36 to 31.77, not settled |
| extracted | 0.5 | 13.11 to 13.34 | 16.59 to 16.81 | 21.79 to 22.21 |
| extracted | 0.8 | 12.44 to 13.36 | 14.26 to 14.56 | 17.20 to 17.57 |
| schematic | 0.3 | 14.05 to 14.33 | 19.44 to 19.88 | 27.26 to 28.11, not settled |
| schematic | 0.5 | 12.58 to 13.26 | 15.34 to 15.78 | 19.56 to 20.21 |
| schematic, M1 pfet_01v8 | 0.3 | 14.15 to 14.51 | 19.59 to 20.49 | 27.53 to 29.19, not settled |
| schematic, M1 pfet_01v8 | 0.5 | 12.68 to 13.04 | 15.45 to 15.91 | 19.70 to 20.54 |

- At 1.5 kHz the extracted cell gives 21.8 %, 16.65 % and 14.4 % at tt for I_D = 0.3, 0.5 and 0.8 nA. I_D = 0.5 nA at 2 kHz gives about the ratio of 0.3 nA at 1.5 kHz, so the step from 0.3 nA to 0.5 nA is worth a factor of 1.33 in frequency.
- The extracted cell's ratio is 1.0 to 2.3 points above its schematic's at 1.5 kHz, the most at 0.3 nA. M1 in pfet_01v8 raises the schematic's ratio by 0.1 to 0.6 points over hvt at 1.5 kHz.
- Every 2 kHz run at 0.3 nA misses the settling tolerance in its 10 f run (the loop area moved 1.5 % to 1.9 % over the last cycle), at every corner and on every netlist.
- The zero-crossing share stays at 0.041 % or less and peak power at 0.17 uW to 0.28 uW in every run. With M1 in pfet_01v8 peak power is about 0.06 uW lower than with hvt. We expect that M1's lower threshold puts VC higher and so gives M2 and M3 less drive, but VC is not recorded here.

## Not run

- The extracted cell with M1 in pfet_01v8. The runner extracts nothing, so that cell is compared on the schematic only.
- No mismatch samples, and no I_D of 0.8 nA on the schematic netlists.
- The lone devices are at dc. The junction rows use a single segment's drawn diffusions, and the junctions of the 40 um stacks are not drawn.
