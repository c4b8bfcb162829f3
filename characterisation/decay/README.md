# Lobe ratio against f and I_D

The lobe ratio of the pinched loop, the loop area at ten times the design frequency f over that at f, depends on f and on the decay current I_D. The sizing notes (`doc/sizing.rst`) compare it, with the zero-crossing share and peak power, for options that the sized cell does not carry: other values of f and I_D, and M1 in pfet_01v8. This runner repeats the project's sine bench for each of those options at tt, ss_cold and ff_hot.

```
make decay
```

The runner reads `PARAMS` from `assmeris/cells/memristor.py` at run time and writes `results.md`. It needs the extracted netlist `build/extracted/memristor.spice` and stops before any run when the Makefile does not hold that netlist up to date (`make -q`). `make decay` extracts the cell again first. The two schematic netlists are written from `PARAMS` under `build/characterisation/decay/netlists/`. The decks are the project's sine bench (`assmeris.benches.bench("sine", ...)`) with `design_frequency` and `decay_current` replaced. Each run goes through `assmeris.ngspice.simulate`, the check that every runner shares, and has its own folder under `build/characterisation/decay/`, the kit's models at the corner from `assmeris.corners.header`, gmin = 1e-18 S with Gear integration and one ngspice thread, with two runs at a time. The 63 runs take about 75 s.

| netlist | I_D (nA) | f (kHz) |
|---|---|---|
| extracted | 0.3, 0.5, 0.8 | 1, 1.5, 2 |
| schematic of `PARAMS` | 0.3, 0.5 | 1, 1.5, 2 |
| schematic with M1 in pfet_01v8 | 0.3, 0.5 | 1, 1.5, 2 |

The figures are those of `assmeris.measure.memristor` (`sine_runs`, `sine_figures`, `lobe_figures`). A run whose last two cycles do not agree within the bench's settling tolerance is kept with its figures in parentheses and its problems listed. The runner stops with an error and writes no table when ngspice reports an error or exits with an error, a waveform file is not written, or any other fault of the waveforms is found.

## Results

From `make decay` on commit 56deecf, with `PARAMS` at M1 pfet_01v8_hvt 2/20 um, M2 and M3 pfet_01v8_lvt 0.84/8 um, M4 nfet_01v8 1/10 um and 4 MiM units of 15.5 um. The table is the same, figure for figure, as that of the choices runner on commits 02ae887 and ac959b8, before the studies had a runner each. The full table, with the zero-crossing share and peak power of every run, is in `results.md`.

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
