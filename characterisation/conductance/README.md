# Conductance of the memristor cell in hold

M2 and M3 form the cell's conductance, in series from PLUS through X to MINUS with both gates on VC and both wells on VNW ("New Zero Power Memristor Emulator Model and Its Application in Memristive Neural Computation", Section II). We measure how G depends on the width of each device (design review R5) and how far it spreads over local mismatch when no cell is trimmed (design review R12), and we give the table that the crossbar needs to place its levels.

```
python3 characterisation/conductance/run.py
```

The runner reads the sizes and levels from `PARAMS` at run time and writes `results.md`. It needs the extracted netlist `build/extracted/memristor.spice` and stops with an error when the Makefile does not hold that netlist up to date (`make -q`), so a stale extraction is never measured. `make conductance` extracts the cell again first.

## Method

Every run holds one cell at tt: DECAY at VSS, MINUS at VREF = 0.9 V, PLUS at VREF + read voltage (1.0 V) and VNW at the corner's VDD. VC is held by a top-level source on `xcell.vc` and swept by a dc analysis in 0.5 mV steps past each end of the levels, so the same cell, with the same mismatch draw, is read at every level. G is I(PLUS) divided by the read voltage, interpolated in ln G at each level. The slope d ln G / d VC is a central difference over the level plus and minus 2 mV. Current that leaves PLUS but does not reach MINUS (M1's subthreshold current into VC, and junction leakage) is printed as a check and stays below 0.01 % of I(PLUS).

| run | netlist | count |
|---|---|---|
| width sensitivity: nominal, M2 halved, M3 halved | `memristor.schematic()` with `dataclasses.replace(PARAMS, m2_w=...)` or `m3_w` | 3 |
| untrimmed spread | extracted, nominal and `corners.header(tt, seed=N)` for N = 1 to 40 | 41 |
| threshold sigma of the stack | test deck of M2 and M3 alone, gate swept 50 mV past the levels, nominal and seeds 1 to 40 | 41 |

Every deck sets gmin = 1e-18 S and Gear integration as the benches do, copies the kit's ngspice init, and runs in its own folder under `build/characterisation/conductance/` with one ngspice thread, two runs at a time. A run fails, and no table is written, on any ngspice error, a missing or garbled sweep file, a sweep cut short, a conductance that is not positive, or a device parameter that ngspice did not print. The 85 runs take about 14 s.

The threshold sigma is found in three ways:

- The gate shift. In each seeded test deck, the shift of the common gate voltage that restores the nominal stack current at each level. This is the sigma_Vt that the prediction needs, because it folds in both devices with their real leverage.
- The kit coefficient. The models draw local mismatch only as `delvto`, with sigma A / sqrt(W L) per device, and A = 10.89 mV um for pfet_01v8_lvt (`sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt` in `models_global.spice`), so 4.20 mV for each 0.84/8 um device. The stack sigma is sqrt((w2 sigma2)^2 + (w3 sigma3)^2), where each weight w is the change of ln I for 1 mV of that device's `delvto` (set by `alter` on the nominal test deck) over the change for 1 mV of the gate.
- The cell's own draws. The runner prints the `delvto` of M2 and M3 in every seeded cell run, and predicts each sample's ln G from them with the same weights and the cell's slope.

## Results

From the run of `python3 characterisation/conductance/run.py` on commit ae77a9d, where `PARAMS` has M1 in pfet_01v8_hvt, M2 and M3 pfet_01v8_lvt 0.84/8 um, and levels at VC = 0.1 V to 0.5 V.

### Width sensitivity

Halving the W of either device scales G by nearly the same factor, 0.652 to 0.661 with M2 halved and 0.654 to 0.658 with M3 halved, against 0.667 from the series formula with a = L/W. The two ratios differ by at most 0.76 points, and which one is lower changes between levels.

M3 nevertheless carries most of the read voltage, 57 % at VC = 0.1 V rising to 79 % at 0.5 V. Its source sits at X, below PLUS, so its source-gate voltage and its overdrive are smaller, and its source-to-well bias is larger. Its threshold also weighs more in G (weight 0.42 to 0.54, against 0.33 to 0.40 for M2). A width change acts differently, because the two devices share their gate and their body. The stack then behaves as one channel whose L/W is a2 + a3, so halving either W of two equal devices takes the sum from 2 to 3 units, wherever X sits. The series formula with the nominal resistances of M2 and M3 taken from V(X) is wrong for this reason (0.70 to 0.82 with M2 halved, 0.56 to 0.64 with M3 halved), because it ignores that halving M2 also lowers X and so starves M3. The remaining 0.6 to 1.5 points below 0.667 are not resolved by this run. We expect they come from the models' dependence on W at 0.42 um.

For the planted width fault, the device that dominates G is therefore M3 by voltage share and threshold weight, but not by width sensitivity. Both devices are 0.84 um wide, so the fault draws either at 0.42 um and meets the plan's rule. Either fault moves G by 34 % to 35 %, so the 2.7 % shift that R5 found at the paper's unequal sizes does not arise at these sizes.

### Untrimmed spread and the crossbar's levels

| level (VC, V) | G (nS) | d ln G / d VC (1/V) | sigma measured (%) | worst of 40 (%) | sigma predicted, gate shift (%) | sigma predicted, kit coefficient (%) |
|---|---|---|---|---|---|---|
| 0.1 | 665.3 | -5.19 | 1.20 | -2.99 | 1.34 | 1.17 |
| 0.2 | 352.7 | -7.78 | 1.98 | -4.80 | 2.21 | 1.92 |
| 0.3 | 130.9 | -12.4 | 3.39 | -7.95 | 3.78 | 3.29 |
| 0.4 | 29.53 | -17.1 | 4.85 | -11.21 | 5.40 | 4.69 |
| 0.5 | 4.472 | -20.7 | 5.92 | -13.89 | 6.60 | 5.73 |

Sigma measured is sigma over mean of G over seeds 1 to 40, and the worst sample is the one farthest from nominal G (seed 5 at every level). The prediction is sigma_Vt times the slope. The spread grows with VC because G falls one e-fold per 193 mV at the highest G and per 48 mV at the lowest. At the lowest level the figures agree with R12's estimate (5.9 % sigma and about 14 % for the worst of 40).

- The gate-shift sigma_Vt is 2.58 mV at VC = 0.1 V to 3.18 mV at 0.5 V and predicts about 11 % more spread than measured. The test deck's draws came out high (delvto sigma 4.8 mV and 4.97 mV against 4.20 mV), while the cell's came out near the coefficient (4.05 mV and 4.26 mV). With 40 samples a sigma carries about 11 % of sampling error, and the two sets of runs draw different numbers from the same seed, because their netlists differ.
- The kit coefficient gives 2.25 mV to 2.76 mV for the stack and predicts 2.5 % to 3.3 % less than the measured sigma. This is below the 4.20 mV of each device, because each device holds only part of the gate's leverage, and below R12's 3.0 mV, because a `delvto` step moves the current by only 75 % (VC = 0.1 V) to 92 % (0.5 V) of an equal gate step. The model's mobility depends on the threshold, so the weights sum to less than one.
- The cell's own draws predict each sample's ln G within 0.03 % rms (VC = 0.1 V) to 0.33 % rms (0.5 V), and its sigma about 1 % below the measured figure (`results.md`). So the spread is the threshold mismatch of M2 and M3, and what is left is small beside it.

## Not run

- Only tt. The slope, and with it the spread, will differ at ss_cold and ff_hot.
- Only dc reads with VC held by a source. A transient read, the drift of VC during a read, and noise are not included.
- The written (trimmed) run of R12 and the mac bench do not exist yet, so the figures here are the untrimmed spread only.
- The width variants were run on the schematic netlist only. The planted width fault in signoff's faults check, with its layout, was not run.
