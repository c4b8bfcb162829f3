# Idle current over mismatch

With no input, PLUS and MINUS both sit at VREF and the cell should draw almost nothing from the input. The idle_current row of `signoff/synapse.limits.toml` bounds the largest magnitude of that input current at 1 nA, and signoff checks it at each corner without mismatch. This folder repeats the idle bench over 40 local mismatch samples at each corner (design review R8 and the review of the revised plan), to show how far mismatch moves the figure.

```
python3 characterisation/idle_mismatch/run.py
```

The runner reads the parameter set from `assmeris/cells/memristor.py` and the bound from the idle_current row at run time. It refuses to run when the Makefile does not hold the extracted netlist `build/extracted/memristor.spice` up to date (`make -q`), and `make idle-mismatch` extracts the cell again first. The deck is the project's idle bench (`assmeris.benches.bench("idle", ...)`, template `templates/benches/idle.sp.j2`). Each run has its own folder under `build/characterisation/idle_mismatch/`, one ngspice thread, and gmin = 1e-18 S with Gear integration. Two runs go at once. Each run goes through `assmeris.ngspice.simulate`, which voids it on any log line of the shared list `ngspice.VOID`, a non-zero exit or a waveform file that the run did not write. The runner writes `results.md`, and stops with an error and writes nothing when a run is void or its waveform cannot be read. The 123 runs take about 15 s on this machine.

## What is run

The idle bench holds PLUS = MINUS = VREF for 1 ms in every case: hold at each stored level, the erased level (VC at VSS), emulate and erase. It runs on the extracted cell at ff_hot, tt and ss_cold without mismatch and with mismatch seeds 1 to 40 (`assmeris.corners.header(corner, seed=N)`). The figure of each case is the largest magnitude of its input current over the run (`assmeris.measure.memristor.idle_currents`, which the bench's own `idle_figures` also takes). The table gives, per corner and case, the figure without mismatch, the mean and the largest over the samples, and the seed of the largest. The bound of the idle_current row is printed above the table, and the verdict on the row is left to signoff.

## Results

From `make idle-mismatch` on commit 56deecf, with M1 pfet_01v8_hvt 2/20 um, M2 and M3 pfet_01v8_lvt 0.84/8 um, M4 nfet_01v8 1/10 um, 4 MiM units of 15.5 um and levels 0.1 V to 0.5 V. The table is the same, figure for figure, as the one that the read-disturb runner printed on commit ac959b8. The full table is in `results.md`. The run on commit ae77a9d gave other samples (0.0732 nA, seed 23, for the erased level at ff_hot), because commit 1bdee83 changed the order of the instances in the extraction and ngspice draws each instance's mismatch in netlist order.

Idle current, largest over 40 samples against the idle_current row (at most 1 nA):

| corner | case with the largest current | nominal (nA) | mean (nA) | largest (nA) | seed |
|---|---|---|---|---|---|
| ff_hot | erased level | 0.0701 | 0.0699 | 0.0728 | 19 |
| ff_hot | erase | 0.0701 | 0.0703 | 0.0734 | 26 |
| ff_hot | emulate | 0.0632 | 0.0628 | 0.0660 | 21 |
| ff_hot | stored levels | at most 0.0036 | | at most 0.0039 | 34 |
| tt | erased level | 0.00256 | 0.00256 | 0.00269 | 19 |
| ss_cold | erased level | 0.0000275 | 0.0000274 | 0.0000292 | 19 |

- Every case stays below the row in every sample, with at least 13 times margin at ff_hot. Mismatch raises the erased, erase and emulate cases by at most 4.8 % over nominal at ff_hot, 6.1 % at tt and 8.1 % at ss_cold, because their current is M1's at VSG near VREF and M1 has 40 um2 of gate.
- The emulate case draws nearly what the erased level does at every corner. M1 in hvt cannot return I_D = 0.5 nA at VSG = VREF, so with no input M4 takes VC down to VSS.

## Limits and what was not run

- The idle bench runs with ngspice's default tolerances (abstol 1 pA). Figures below about 0.001 nA (the stored levels at tt and every case at ss_cold) are under that tolerance, though far inside the row.
- The idle over mismatch was run at all three corners with the same seeds. Mismatch draws the kit's local variation only, without global process variation.
