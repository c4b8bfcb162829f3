# Read disturb

A read raises PLUS to VREF plus the read voltage with MINUS at VREF and DECAY at VSS. M1 is diode-connected from PLUS onto VC, so every read also charges the state capacitor a little, VC rises and G falls (design review R2). M4's off current and the leakage of the cell's diffusions move VC at the same time, so the drift of G is set by their sum. This folder measures that drift on the extracted cell and gives the reads allowed between writes. The idle bench over mismatch (design review R8), which this runner used to carry, is now `characterisation/idle_mismatch`.

```
python3 characterisation/disturb/run.py
```

The runner reads the parameter set from `assmeris/cells/memristor.py` at run time and refuses to run when the Makefile does not hold the extracted netlist `build/extracted/memristor.spice` up to date (`make -q`). A change to the cell's generator, template or layout code therefore needs a fresh extraction first, which `make disturb` makes. It also reads d ln G / d VC from the conductance runner's table, `characterisation/conductance/conductance.json`, and stops when that table is missing or was measured on another extraction, so `make disturb` runs `make conductance` first.

The decks are the templates `templates/characterisation/disturb_bias.sp.j2` and `disturb_read.sp.j2`, rendered with the values and device rows that the runner computes. Each run has its own folder under `build/characterisation/disturb/`, one ngspice thread, and gmin = 1e-18 S with Gear integration. Two runs go at once. Each run goes through `assmeris.ngspice.simulate`, which voids it on any log line of the shared list `ngspice.VOID`, a non-zero exit or a waveform file that the run did not write. The runner writes `results.md`, and stops with an error and writes nothing when a run is void or a figure cannot be measured. The whole run takes about 6 s on this machine.

## What is run

Read disturb, at ff_hot, tt and ss_cold without mismatch:

- A read deck presets VC by `.ic` at each stored level of the parameter set, from the highest (`levels[0]`, the largest G and the largest M1 current) down, and holds PLUS at VREF + 0.1 V for 100 read windows of 20 us (2 ms without a break). G is I(PLUS) over the read voltage, taken at the start, after 1, 10 and 100 windows. The reads allowed are the whole windows before G has moved 1 % from its start, and the longest single read is the instant at which it does.
- A bias deck holds VC of a second copy of the extracted cell with a source on `xprobe.vc` and sweeps it in 1 mV steps at the read bias. It gives the net current into VC and the currents of lone copies of M1, M4 and the M2/M3 stack built from the parameter set. The same deck ramps the four MiM units by 1 V in 1 us to give C.
- d ln G / d VC at each level is read from the conductance table at the corner, with PLUS at VREF + read voltage (`study.conductance_at`). The conductance runner takes it as a central difference over the level plus and minus 2 mV on a 0.5 mV grid.

The hand value of the review is Delta G / G = -I_M1 t_read / (C n UT), with UT = kT/q at the corner's temperature and n from the steepest subthreshold slope of the lone stack above 1 pA. Beside it the table gives d ln G / d VC times the VC step that each current gives on C in one window, which separates M1's part, M4's part and the net.

The read decks run with reltol = 1e-6, abstol = 1e-16 A and vntol = 1 nV. With ngspice's defaults, the operating point at the preset VC was off by 1e-5 of G, which showed at ss_cold as a step of -0.006 % in the first nanoseconds, settling to -0.001 %, and was all of the drift there. The bias deck keeps the defaults, because its sweep gave the same currents to within 1e-6 with the tight tolerances, while these made Newton fail at some sweep points at ss_cold and fall back to pseudo-transient steps.

## Results

Figures from `make disturb` on commit 56deecf, the same to the digits shown as the run on commit ae77a9d (M1 pfet_01v8_hvt 2/20 um, M2 and M3 pfet_01v8_lvt 0.84/8 um, M4 nfet_01v8 1/10 um, 4 MiM units of 15.5 um, read voltage 0.1 V, levels 0.1 V to 0.5 V). The full tables are in `results.md`.

| corner | level | G at the start (nS) | drift after 1, 10, 100 windows (%) | reads allowed for 1 % | longest read (us) |
|---|---|---|---|---|---|
| ff_hot | highest (VC 0.1 V) | 1004 | -0.35, -3.1, -16.7 | 2 | 59.4 |
| ff_hot | level 2 (VC 0.2 V) | 716 | -0.042, -0.42, -3.7 | 24 | 493 |
| ff_hot | level 3 (VC 0.3 V) | 463 | -0.0018, -0.018, -0.18 | more than 100 (about 560 by linear extrapolation) | more than 2000 |
| tt | highest | 665 | -0.022, -0.22, -2.1 | 46 | 938 |
| ss_cold | highest | 212 | -0.0007, -0.007, -0.07 | more than 100 (about 1400) | more than 2000 |

- At ff_hot and the highest level, M1 passes 115 pA into VC during a read, and VC rises 57 mV over the 100 windows. G has moved 1 % after 59 us, so at most two reads of 20 us are allowed between writes at that level, and a single read must end within 59 us. At the next level (VC = 0.2 V) 24 reads are allowed, and at VC = 0.3 V the drift is 190 times smaller than at the highest level.
- The review's form gives -3.3 % per window at ff_hot and the highest level, 9.4 times the simulated -0.35 %. The M2/M3 stack is in strong inversion there (VSG near 0.9 V), and the measured d ln G / d VC is -3.0 /V against 1/(n UT) = 24 /V (n = 1.27, UT = 32.2 mV). With the measured slope, the net current and the MiM's 1.72 pF the hand value is -0.40 %. The rest of the difference is the capacitance of the cell's own devices and wiring on VC, since the net current and the VC step of the first window give 2.02 pF.
- M4 pulls VC down while M1 charges it. At the highest level at ff_hot M4 takes 1.5 pA out of VC against M1's 115 pA, so its part (+0.005 % per window) hardly matters. At VC = 0.3 V M1 gives 1.06 pA, M4 takes 1.58 pA and the leakage of the extracted diffusions (the drain junctions of M1 and M4 beyond the lone copies) adds 0.88 pA, so the net is 0.35 pA and the drift is a third of M1's own part. At tt and VC = 0.3 V M4 wins and G rises by 0.0125 % over 100 windows.
- The hand values with the measured slope agree with the simulation within 16 % in every row, the gap being the cell's capacitance above the MiM's.
- Until commit ac959b8 the slope came from the bias deck's own held cell, by a central difference of 1 mV on a 1 mV grid. The conductance table's slope differs from it by at most 0.002 %, and no figure of `results.md` moved.

## Limits and what was not run

- The read is held for 2 ms without a break. Between separate reads VC sits in hold, where M4 and leakage move it the other way (the retention bench), so the reads allowed are for back-to-back reads. Reads beyond 100 windows are a linear extrapolation of the 100-window drift, marked as such.
- The read disturb runs without mismatch, at the five stored levels of the parameter set, which stand in for the weight table. The read window of 20 us is a constant of the runner, not of the parameter set.
- n is taken at the 1 pA floor in every corner, where the stack's slope is still steepening, so a lower floor gives a smaller n and a larger review value. The lone devices have no diffusion areas, so their junction leakage is in the rest column and not in I_M1 or I_M4.
- G includes M1's current, which flows in through PLUS (0.11 % of I(PLUS) at ff_hot and the highest level).
