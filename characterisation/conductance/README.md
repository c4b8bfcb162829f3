# Conductance of the memristor cell in hold

M2 and M3 form the cell's conductance, in series from PLUS through X to MINUS with both gates on VC and both wells on VNW ("New Zero Power Memristor Emulator Model and Its Application in Memristive Neural Computation", Section II). We measure G against VC at every corner of the specification for a read above and below VREF, how G depends on the width of each device (design review R5) and how far it spreads over local mismatch when no cell is trimmed (design review R12), and we give the table that the crossbar needs to place its levels.

```
python3 characterisation/conductance/run.py
```

The runner reads the sizes and levels from `PARAMS` at run time and writes `results.md` and `conductance.json`. It needs the extracted netlist `build/extracted/memristor.spice` and stops with an error when the Makefile does not hold that netlist up to date (`make -q`), so a stale extraction is never measured. `make conductance` extracts the cell again first.

## Method

### G against VC at every corner

Each run holds the extracted cell in hold at one corner of `signoff/synapse.limits.toml`, with DECAY at VSS, MINUS at VREF = 0.9 V, VNW at the corner's VDD, and PLUS at VREF + read voltage (1.0 V) or VREF - read voltage (0.8 V). VC is held by a top-level source on `xcell.vc` and swept by a dc analysis from -4 mV to 504 mV in 0.5 mV steps. The grid holds VC = 0 V and every level exactly, and reaches 4 mV beyond both ends, so that the slope can be taken at VC = 0 V and at the highest level. G is -I(PLUS) / (PLUS - MINUS), taken at the sweep point of each VC, so the read may be of either sign, and a current against the read fails the run. d ln G / d VC is the same central difference over VC plus and minus 2 mV as below.

The runner writes these figures, for every corner, both reads, VC = 0 V and every level, to `conductance.json` through `assmeris.study.write_conductance`, with the SHA-256 of the extracted netlist that they were measured on. Other runners read G and its slope from this table (`study.read_conductance` and `study.conductance_at`) and refuse a table measured on another extraction. `make disturb` therefore runs this runner first. `results.md` prints G in the table "Conductance for a read above and below VREF".

### Studies at tt

The width, spread and threshold runs hold one cell at tt: DECAY at VSS, MINUS at VREF = 0.9 V, PLUS at VREF + read voltage (1.0 V) and VNW at the corner's VDD. VC is held by a top-level source on `xcell.vc` and swept by a dc analysis in 0.5 mV steps past each end of the levels, so the same cell, with the same mismatch draw, is read at every level. G is I(PLUS) divided by the read voltage, interpolated in ln G at each level. The slope d ln G / d VC is a central difference over the level plus and minus 2 mV. Current that leaves PLUS but does not reach MINUS (M1's subthreshold current into VC, and junction leakage) is printed as a check and stays below 0.01 % of I(PLUS).

| run | netlist | count |
|---|---|---|
| width sensitivity: nominal, M2 halved, M3 halved | `memristor.schematic()` with `dataclasses.replace(PARAMS, m2_w=...)` or `m3_w` | 3 |
| untrimmed spread | extracted, nominal and `corners.header(tt, seed=N)` for N = 1 to 40 | 41 |
| threshold sigma of the stack | test deck of M2 and M3 alone, gate swept 50 mV past the levels, nominal and seeds 1 to 40 | 41 |
| G against VC | extracted, every corner, PLUS at 1.0 V and 0.8 V | 6 |

The decks are Jinja2 templates, `templates/characterisation/conductance_cell.sp.j2` for the cell and `conductance_stack.sp.j2` for the test deck, rendered with the sizes, sweep limits and device rows that the runner computes. Every deck sets gmin = 1e-18 S and Gear integration as the benches do, copies the kit's ngspice init, and runs in its own folder under `build/characterisation/conductance/` with one ngspice thread, two runs at a time. Each run goes through `assmeris.ngspice.simulate`, which voids it on any log line of the shared list `ngspice.VOID`, a non-zero exit or a sweep file that the run did not write. A run also fails on a garbled sweep file, a sweep cut short, a conductance that is not positive, or a device parameter that ngspice did not print or printed in a form that does not read as a number (`study.read_printed`). No table is written when any run fails. The 91 runs take about 12 s.

The threshold sigma is found in three ways:

- The gate shift. In each seeded test deck, the shift of the common gate voltage that restores the nominal stack current at each level. This is the sigma_Vt that the prediction needs, because it folds in both devices with their real leverage.
- The kit coefficient. The models draw local mismatch only as `delvto`, with sigma A / sqrt(W L) per device, and A = 10.89 mV um for pfet_01v8_lvt (`sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt` in `models_global.spice`), so 4.20 mV for each 0.84/8 um device. The stack sigma is sqrt((w2 sigma2)^2 + (w3 sigma3)^2), where each weight w is the change of ln I for 1 mV of that device's `delvto` (set by `alter` on the nominal test deck) over the change for 1 mV of the gate.
- The cell's own draws. The runner prints the `delvto` of M2 and M3 in every seeded cell run, and predicts each sample's ln G from them with the same weights and the cell's slope.

## Results

### G for a read above and below VREF, extracted cell (nS)

From `make conductance` on commit 56deecf. The table is the same, figure for figure, as the one that the choices runner printed on commits 02ae887 and ac959b8, when it swept VC in 5 mV steps from 0 V, because this runner's 0.5 mV grid holds the same points. The full table, with the ratio rows, is in `results.md`.

| corner | PLUS (V) | VC = 0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 V |
|---|---|---|---|---|---|---|---|
| tt | 1.0 | 1036 | 665 | 353 | 131 | 29.5 | 4.47 |
| tt | 0.8 | 616 | 309 | 104 | 21.2 | 2.97 | 0.265 |
| ss_cold | 1.0 | 594 | 212 | 38.7 | 4.65 | 0.379 | 0.0147 |
| ss_cold | 0.8 | 163 | 26.1 | 2.95 | 0.207 | 0.0069 | 0.00016 |
| ff_hot | 1.0 | 1329 | 1004 | 716 | 463 | 253 | 104 |
| ff_hot | 0.8 | 969 | 681 | 429 | 224 | 84.6 | 21.1 |

A read below VREF gives 0.46 of G at tt and 0.12 at ss_cold at the highest level (VC = 0.1 V). At the lower levels the loss is far larger, 0.059 of G at tt and 0.011 at ss_cold at VC = 0.5 V, because the stack then has 0.1 V less gate drive in a steeper part of its curve.

### Studies at tt

From the run of `make conductance` on commit 56deecf, where `PARAMS` has M1 in pfet_01v8_hvt, M2 and M3 pfet_01v8_lvt 0.84/8 um, and levels at VC = 0.1 V to 0.5 V.

#### Width sensitivity

Halving the W of either device scales G by nearly the same factor, 0.652 to 0.661 with M2 halved and 0.654 to 0.658 with M3 halved, against 0.667 from the series formula with a = L/W. The two ratios differ by at most 0.76 points, and which one is lower changes between levels.

M3 nevertheless carries most of the read voltage, 57 % at VC = 0.1 V rising to 79 % at 0.5 V. Its source sits at X, below PLUS, so its source-gate voltage and its overdrive are smaller, and its source-to-well bias is larger. Its threshold also weighs more in G (weight 0.42 to 0.54, against 0.33 to 0.40 for M2). A width change acts differently, because the two devices share their gate and their body. The stack then behaves as one channel whose L/W is a2 + a3, so halving either W of two equal devices takes the sum from 2 to 3 units, wherever X sits. The series formula with the nominal resistances of M2 and M3 taken from V(X) is wrong for this reason (0.70 to 0.82 with M2 halved, 0.56 to 0.64 with M3 halved), because it ignores that halving M2 also lowers X and so starves M3. The remaining 0.6 to 1.5 points below 0.667 are not resolved by this run. We expect they come from the models' dependence on W at 0.42 um.

For the planted width fault, the device that dominates G is therefore M3 by voltage share and threshold weight, but not by width sensitivity. Both devices are 0.84 um wide, so the fault draws either at 0.42 um and meets the plan's rule. Either fault moves G by 34 % to 35 %, so the 2.7 % shift that R5 found at the paper's unequal sizes does not arise at these sizes.

#### Untrimmed spread and the crossbar's levels

The run on commit ae77a9d gave 1.20 % to 5.92 % sigma with seed 5 the worst (-13.9 % at VC = 0.5 V). Commit 1bdee83 changed the order of the instances in the extraction, and ngspice draws each instance's mismatch in netlist order, so the same seeds now fall on other devices. The nominal figures and the test deck's figures are the same in both runs.

| level (VC, V) | G (nS) | d ln G / d VC (1/V) | sigma measured (%) | worst of 40 (%) | sigma predicted, gate shift (%) | sigma predicted, kit coefficient (%) |
|---|---|---|---|---|---|---|
| 0.1 | 665.3 | -5.19 | 1.30 | +3.57 | 1.34 | 1.17 |
| 0.2 | 352.7 | -7.78 | 2.13 | +5.77 | 2.21 | 1.92 |
| 0.3 | 130.9 | -12.4 | 3.67 | +9.88 | 3.78 | 3.29 |
| 0.4 | 29.53 | -17.1 | 5.31 | +14.61 | 5.40 | 4.69 |
| 0.5 | 4.472 | -20.7 | 6.60 | +18.61 | 6.60 | 5.73 |

Sigma measured is sigma over mean of G over seeds 1 to 40, and the worst sample is the one farthest from nominal G (seed 15 at every level). The prediction is sigma_Vt times the slope. The spread grows with VC because G falls one e-fold per 193 mV at the highest G and per 48 mV at the lowest. At the lowest level the figures are near R12's estimate (5.9 % sigma and about 14 % for the worst of 40), at 6.6 % and 18.6 %.

- The gate-shift sigma_Vt is 2.58 mV at VC = 0.1 V to 3.18 mV at 0.5 V and predicts within 4 % of the measured spread. The test deck drew delvto sigmas of 4.8 mV and 4.97 mV against 4.20 mV, and the cell 4.8 mV in M2 and 4.05 mV in M3. With 40 samples a sigma carries about 11 % of sampling error, and the two sets of runs draw different numbers from the same seed, because their netlists differ.
- The kit coefficient gives 2.25 mV to 2.76 mV for the stack and predicts 10 % to 13 % less than the measured sigma. This is below the 4.20 mV of each device, because each device holds only part of the gate's leverage, and below R12's 3.0 mV, because a `delvto` step moves the current by only 75 % (VC = 0.1 V) to 92 % (0.5 V) of an equal gate step. The model's mobility depends on the threshold, so the weights sum to less than one.
- The cell's own draws predict each sample's ln G within 0.04 % rms (VC = 0.1 V) to 0.38 % rms (0.5 V), and its sigma 1 % to 4.4 % below the measured figure (`results.md`). So the spread is the threshold mismatch of M2 and M3, and what is left is small beside it.

## Not run

- The width, spread and threshold studies run at tt only. The slope at ss_cold and ff_hot is in `conductance.json`, but the spread there was not run.
- Only dc reads with VC held by a source. A transient read, the drift of VC during a read, and noise are not included.
- The written (trimmed) run of R12 and the mac bench do not exist yet, so the figures here are the untrimmed spread only.
- The width variants were run on the schematic netlist only. The planted width fault in signoff's faults check, with its layout, was not run.
