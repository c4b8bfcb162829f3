# Random offset of the read-out

The read-out holds COL at VREF only to within its input offset. Every cell on the column passes that offset times its conductance into the read, so beside an erased neighbour of about 1.1 uS at ff_hot a few millivolts of offset are nanoamperes against a 2 nA level (design review R11). We measure the offset over the kit's local mismatch at tt, work out the same sigma from the kit's matching coefficients, and run a verify read of the lowest level at ff_hot with that offset, read in one phase and in the two phases of the project's read.

```
make readout-offset
```

This extracts the memristor if its netlist is out of date and runs `python3 characterisation/readout_offset/run.py`, which writes `results.md`. The runner stops with an error and writes nothing when the extraction is stale, a run is void under `ngspice.simulate`, a printed value is missing, garbled or printed twice, a held VC is off its source by more than 0.1 mV, or the meter's search misses the level by more than 0.1 %. The 41 offset runs and the verify run take about 8 s on this machine, three runs at a time.

## Offset over mismatch

The read-out's schematic (`readout.schematic(PARAMS)`) runs alone with COL and FB joined, VREF = 0.9 V, PROG at 0 V and 1 pF (`benches.LOAD`) on OUT, and nothing else on the column. No current flows in Rf, so OUT sits at COL and V(COL) - VREF at the operating point is the input offset. The deck is `templates/characterisation/readout_offset_sample.sp.j2`, run at tt with the nominal models and with `corners.header(corner, seed=N)` for N = 1 to 40. Each run also prints gm, gds, the drain current and delvto of every transistor instance of the pair, the load, the second stage, the tail and the reference diode.

Two settings differ from the benches:

- The operating point runs at reltol = 1e-6, vntol = 1 nV and abstol = 1e-15 A. At the default tolerances V(COL) of one sample came out about 1 uV apart on two convergence paths, which is about 1 % of the nominal offset.
- COL and OUT are given a nodeset at VREF. From zero, Newton needs gmin stepping in every run, and for seed 13 the dynamic gmin stepping failed before true gmin stepping converged, which `ngspice.simulate` voids. With the nodeset some samples still go through dynamic gmin stepping, and it completes.

## Hand value of the offset

The kit draws local mismatch only in delvto. In `models_fet.spice` each transistor subcircuit adds `sw_mm_vth0_sky130_fd_pr__MODEL * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1.0,1) / sqrt(l*w*mult)`, one standard normal draw for each instance, with the coefficients of `models_global.spice`:

| model | coefficient A (mV um) | where the draw enters |
|---|---|---|
| nfet_01v8_lvt | 5.456 | added to delvto |
| pfet_01v8_lvt | 10.89 | added to delvto |
| nfet_01v8 | 3.356 | inside swx_vth, which delvto multiplies by its geometry factor (1.27 for a 1/2 um unit) |

The mobility and oxide draws (`mulu0`, `deltox`) of these subcircuits are commented out, so the threshold is the only local variation. The runner reads the coefficients from the kit and evaluates each subcircuit's delvto expression with the draw at one and at zero for every instance's W and L, and it fails when a model draws mismatch in any other parameter. Every finger and every repeated unit is an instance of its own, so a group of instances in parallel has a sigma of sqrt(sum (gm_k sigma_k)^2) / sum gm_k, which is A / sqrt(W L) of the whole group for equal units. The pair's four fingers of 7.5/1 um therefore give 0.996 mV per side, and each 1/1 um load device 10.89 mV.

With each delta_X the rise of a group's threshold magnitude, the offset is

```
Vos = (delta_MINN - delta_MINP) + (gm_MLM / gm_MINP) (delta_MLM - delta_MLD) - D / A1
D   = delta_MDRV - delta_MLD - k_S (delta_MSINK - delta_MND) + k_T (delta_MTAIL - delta_MND)
A1  = gm_MINP / (gds_MINP + gds_MLM),   k_S = (gm/I)_MSINK / (gm/I)_MDRV,   k_T = (gm/I)_MTAIL / (gm/I)_MLD
```

The second line is the voltage by which the second stage needs STAGE1 to differ from MIRROR, which the first stage supplies with an input of D / A1. The tail and the sink both mirror MND, so MND counts only through their unequal efficiencies. The mirror's bias (MREF, MPD, MPM) scales every NMOS current alike and drops out to first order. sigma(Vos) is the root sum of squares of each group's sigma times its weight, with gm, gds and I from the nominal operating point at tt. The same weights applied to the delvto printed in each sample predict that sample's offset, which checks the formula and its signs one sample at a time.

## Verify read

The verify deck, `templates/characterisation/readout_offset_verify.sp.j2`, runs at ff_hot with three extracted cells on the column. The bench's meter search finds the VC of the lowest weight level (20 nS at the 0.1 V read) by bisection. Row 1 holds its cell at that VC, rows 2 and 3 hold theirs at 0 V as erased cells, and each VC is held through the 1e9 H inductor, as in the psrr bench. A DC source between the VREF source and the read-out's VREF pin stands for the offset. It takes 0 V, plus and minus the sample sigma of the offset runs, and the offset of the largest sample. For each, phase 1 puts row 1 at VREF + 0.1 V and the others at VREF, and phase 2 every row at VREF.

The column current is taken from the row sources and from OUT, as (VREF - V(OUT)) / R_T. The row sources also feed M1's current into the held VC, which is largest in an erased cell with VC at 0 V, and that current never reaches the column. Each MINUS is therefore joined to COL through a 0 V source, and R_T is V(OUT) of the offset-free phase 1 over the current through those sources. Each error is the read's change from the offset-free read, in per cent of the level's current (20 nS x 0.1 V = 2 nA), for the one-point read (phase 1) and the two-point read (phase 1 less phase 2).

The hand value of the one-point error is -Vos (2 g_erased + g_level) from the row sources, where g is each cell's conductance near zero bias, and from OUT also -Vos / R_T, because OUT follows COL. g comes from the meter cell with its VC forced and PLUS at VREF + 0.1 V and at VREF - 0.1 V. A current of the form a (exp(v / v0) - 1) through both chords G+ and G- has a zero-bias conductance of G+ x / (exp(x) - 1), with x = ln(G+ / G-). The erased cell's chords, 1329 nS and 969 nS, are those of the conductance runner's table at ff_hot and VC = 0 V. The hand value of the two-point error is zero. A cell in weak inversion depends on MINUS only through its reverse current, and MINUS sits at VREF plus the offset in both phases.

## Results

From `python3 characterisation/readout_offset/run.py` (what `make readout-offset` runs) on commit 9c109e3. The full tables are in `results.md`.

| figure | simulated | hand |
|---|---|---|
| nominal offset at tt (mV) | -0.120 | |
| mean over 40 samples (mV) | 0.479 | |
| sample standard deviation (mV) | 3.125 | 3.570 from the kit's coefficients |
| largest magnitude, seed 39 (mV) | 8.184 | 10.820 from its drawn delvto |
| one-point error at plus one sigma, row sources (%) | -350.72 | -354.01 |
| one-point error at plus one sigma, from OUT (%) | -396.10 | -398.24 |
| one-point error for the largest sample, from OUT (%) | -1045.20 | -1042.74 |
| two-point error at plus / minus one sigma, from OUT (%) | +0.408 / -0.407 | 0 |
| two-point error for the largest sample, from OUT (%) | +1.069 | 0 |

- The offset sigma is 3.125 mV, 4 % above the plan's 3 mV. The load mirror dominates, with 2.227 mV from MLD and 2.407 mV from MLM (84 % of the hand variance). Its lvt PMOS has twice the NMOS coefficient on a thirtieth of the pair's area, so each load device has a threshold sigma of 10.89 mV. With its gm at 0.22 of the pair's, it still gives more than twice the pair's share. The input pair gives 0.996 mV per side, and the second stage, the tail and MND together 0.057 mV.
- Sample by sample, the simulated offset follows the one predicted from the drawn delvto with a correlation of 0.99465, so the formula's signs and relative weights hold, but the slope is only 0.782 and the two lie 0.925 mV rms apart. The kit's sigma of 3.570 mV is 14 % above the simulated 3.125 mV. The predicted offsets have a sigma of 3.975 mV, 11 % above the kit's, which is about one standard error of a sigma from 40 draws. The slope below one brings them down to the simulated sigma (0.782 x 3.975 mV = 3.11 mV), so it accounts for all of the 14 %. The conductance study found that a delvto step moves a device's current by less than the same step of its gate, which is the likely cause here as well, but it was not checked on the read-out's devices. The mean lies 0.60 mV from the nominal offset, 1.2 standard errors of the mean (3.125 mV / sqrt(40) = 0.49 mV).
- One sigma of offset moves the one-point verify read by -7.0 nA at the row sources on a 2 nA level, in line with the plan's figure of about 8 nA for 3 mV against 1.3 uS neighbours, with 3.125 mV and 1.13 uS at zero bias here. The hand value holds within 2 % at the row sources and within 1.4 % from OUT. R_T lies only 0.4 % below the feedback resistance that OUT moves with, because the offset-free phase 1 carries the read-out's own offset of 0.028 mV at ff_hot on 1.9418 nA of column current.
- The two-point read leaves 0.408 % of the level at one sigma and 1.069 % for the largest of 40 samples, odd in the offset. Seen from COL, the tested cell's conductance is 4.125 nS with the read across it and 6.828 nS at zero bias, where the weak-inversion picture has them equal, and their difference times the offset is the residual. A cell is verified and later read through the same offset, so we expect the residual to move the written cell's true conductance rather than its MAC read, which was not simulated.
- The row sources carry 0.1350 nA more than the column in the offset-free phase 1, M1's current into the held VC of the two erased cells. A bench that takes the column current from its row sources with erased cells held at VC = 0 V counts it, about 7 % of the 20 nS level's current at ff_hot.

## Limits

- 40 samples give the sigma to within about 11 % (one standard error), and only at tt. The verify uses the tt sigma at ff_hot, and the offset was not sampled at ss_cold or ff_hot.
- The verify runs with the nominal read-out plus a source at VREF, not with the mismatched read-out, and its cells are nominal.
- Every figure is at the operating point. Settling and noise of the two phases are not part of this runner.
