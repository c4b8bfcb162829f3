# Frequency sweeps of the memristor cell

The memristor's rows are signed off at one input frequency, the design frequency f_d. This sweep moves the input frequency f of the sine bench from about 100 Hz to 20 kHz at tt, ss_cold and ff_hot, with the cell's sizes, I_D and state capacitor unchanged, to show how far the rows are from their limits on either side of f_d and what sets the lobe ratio.

```
make sweeps
```

This extracts the memristor if its netlist is out of date and runs `python3 characterisation/sweeps/run.py`, which runs every point, writes `sweep.csv` (also under `build/characterisation/sweeps/`) and `results.md`, and draws the figures. `python3 characterisation/sweeps/plot.py` redraws the figures from `sweep.csv` without simulating.

## Method

The grid has six points a decade through f_d, from 102 Hz to 22 kHz at f_d = 1.5 kHz. Each point is the project's sine bench, `assmeris.benches.bench("sine", ...)` (rendered from `templates/benches/sine.sp.j2`) with `dataclasses.replace(PARAMS, design_frequency=f)`, on the extracted netlist `build/extracted/memristor.spice` with the kit's models at the corner. One deck runs f and then 10 f, so one run gives the lobe ratio at f (loop area at 10 f over the area at f) and the figures at f from its last cycle: loop area, zero-crossing share, peak power, peak current and the largest junction forward bias. The figures come from `assmeris.measure.memristor` (`analyse_sine` and `settle_problems`), so they are the figures that signoff would print with f_d moved to f.

Four columns are added for the hand analysis. The input current and VC at the positive crest of the input in the last whole cycle at f give the triode current and the settled state that the sizing notes compare with their hand values. The ripple of VC is the maximum less the minimum of `v(xdut.vc)` over the last cycle at f. Its hand value is I_D / (C f), with I_D = `PARAMS.decay_current` and C the MiM instances of the extracted netlist as the kit's model computes them at the corner, C = 2 fF/um2 x (W + 0.15 um) x (L + 0.15 um) per unit at tt. That gives 1.959 pF at tt, 2.211 pF at ss_cold and 1.723 pF at ff_hot (cap corners high and low), as `results.md` prints them.

Each point first runs with the bench's own cycle counts (6 at f, 40 at 10 f). A point whose run has not settled is kept in the table with its problems, in parentheses and drawn as a cross, and is run once more with four times as many cycles. The curves join only settled points, and a point that settled only in the longer run is drawn as an open circle. The lobe ratio needs both runs settled, and the other figures only the run at f. Every deck runs through the shared check `assmeris.ngspice.simulate`. The runner stops with an error and writes nothing when a log line matches `ngspice.VOID`, ngspice exits non-zero, a waveform file is not written or cannot be measured, or the Makefile does not hold the extracted netlist up to date (a stale extraction). Every run has its own folder under `build/characterisation/sweeps/CORNER/`, one ngspice thread, gmin = 1e-18 S and Gear integration, and two runs go at once. The whole sweep takes about 2 minutes on this machine.

## Results

From `python3 characterisation/sweeps/run.py` (what `make sweeps` runs) on commit ea9866c (M1 pfet_01v8_hvt 2/20 um, M2 and M3 pfet_01v8_lvt 0.84/8 um, M4 1/10 um, 4 MiM units of 15.5 um, I_D = 0.5 nA). The full table is in `results.md`, and the figures are `doc/sizing_frequency.png` (loop area, lobe ratio, zero-crossing share and peak power against f, with the row limits and f_d) and `doc/sizing_frequency_ripple.png` (ripple of VC against its hand value).

| corner | lobe ratio at f_d (%) | ratio falls below 30 % | below 20 % | rises above 20 % | above 30 % |
|---|---|---|---|---|---|
| tt | 16.40 | 167 Hz | 212 Hz | 1.83 kHz | 2.61 kHz |
| ss_cold | 16.34 | 168 Hz | 226 Hz | 1.84 kHz | 2.63 kHz |
| ff_hot | 16.61 | 171 Hz | 210 Hz | 1.79 kHz | 2.55 kHz |

The crossings are interpolated on log f between neighbouring settled points. With I_D and C as they are, the lobe ratio stays under its 30 % bound for f between about 170 Hz and 2.55 kHz at every corner, so f_d = 1.5 kHz has a factor of 1.7 in frequency above it and 8.8 below. The corners differ little although C moves by -12 % to +13 %, because the capacitive loop of PLUS moves the other way (see below).

The other rows are far from their limits over the whole sweep. The zero-crossing share at f is 0.0044 % to 0.16 % over the settled points (limit 2 %), largest at ff_hot and rising with f, and 0.25 % at 22 kHz and ff_hot, where the run does not settle. Peak power is 0.17 uW to 0.27 uW (limit 1 uW). The junction forward bias is at most 4.4 mV, from the start of each run as in the signoff benches.

### What sets the lobe ratio

Above f_d the ratio rises because the two parts of the loop go opposite ways. The memristive lobe comes from the ripple of VC, which is about I_D / (C f), so its area falls about as 1/f. Loop area times f stays within 52 to 62 nV A kHz at tt from 474 Hz to 3.2 kHz. The input also sees a capacitive loop, pi C_p w A^2, which grows as f. At 10 f above about 50 kHz the loop is almost all capacitive. The equivalent capacitance A(10 f) / (pi w A^2), from the loop area and lobe ratio of the settled points from 4.74 kHz to 10.2 kHz in `results.md` (10 f from 47 kHz to 102 kHz), is nearly constant there, 25 fF to 28 fF at tt, 21 fF to 24 fF at ss_cold and 29 fF to 32 fF at ff_hot. The gate of M2 is W L Cox = 6.72 um2 x 8.2 fF/um2, about 55 fF, and the part of it between PLUS and a VC that the state capacitor holds still is M2's gate-to-source share, about half of that in triode (28 fF) and two thirds in saturation (37 fF). M3's gate lies between VC and the nodes X and MINUS, so it does not load PLUS directly. We take the loop to be mostly M2's gate-to-source capacitance, but no run separates it. Its product with C differs by about 7 % between the corners, which fits the ratio hardly moving with the corner. With area A_m / f memristive and k f capacitive, the ratio is about

R(f) = 10 % + (R(f_d) - 10 %) (f / f_d)^2

where the 10 % is the memristive lobe at 10 f and the square term is the capacitive loop at 10 f over the memristive lobe at f. From R(f_d) = 16.40 % at tt this puts 20 % at 1.5 kHz x sqrt(10 / 6.40) = 1.88 kHz and 30 % at 1.5 kHz x sqrt(20 / 6.40) = 2.65 kHz, against 1.83 kHz and 2.61 kHz simulated. If the memristive lobe grows in proportion to the ripple, which we have not checked, a larger I_D / C moves the upper crossing up as its square root, because the capacitive loop does not depend on I_D.

Below about 300 Hz the ratio rises again for another reason. The hand ripple passes 0.8 V, more than VC can swing, so M4 takes VC down to VSS in every cycle (lowest VC 16 mV at 323 Hz and below 0.2 mV at 220 Hz and lower, at tt). The cell then forgets its state within the cycle, the lobe at f stops growing and shrinks (largest near 220 Hz to 323 Hz), while the lobe at 10 f is still near that peak. The ratio passes 30 % near 170 Hz.

### Ripple of VC

Between 474 Hz and 3.2 kHz the simulated ripple is 0.66 to 0.78 of I_D / (C f) at every corner (0.72 at f_d). The hand value takes the whole period and the MiM alone. VC falls at I_D only while M1 is off, and VC has more capacitance than the MiM units (93 fF of extracted wiring to MINUS, and the gates of M1 to M3). Above about 10 kHz the ripple exceeds the hand value and falls more slowly than 1/f, to 18.6 mV to 28.2 mV at 15 kHz against a hand value of 15.07 mV to 19.35 mV (the runs of 24 cycles at f). We take this to be the input reaching VC through the device capacitances, about 2 % of the 1.2 V swing, but no run separates it. Below 323 Hz the ripple stays at 0.42 V to 0.63 V, the range from VSS up to where M1 charges VC.

### Settling

A run counts as settled when each figure moves by less than the bench's change tolerance over its last cycle and the drift that is left after it, taken from the last three cycles as a geometric series, is under 0.1 % of the figure (0.005 points for a share). With the bench's own counts the runs settle up to 2.2 kHz at every corner. At 3.23 kHz the 10 f run still drifts (peak current and peak power, about 0.15 % left after 40 cycles), and from 4.74 kHz up the run at f does not settle in 6 cycles, because M1 tops VC up only a little at each peak. With four times the cycles every point up to 10.2 kHz settles. At 15 kHz the 10 f run and at 22 kHz the run at f still drift after 160 and 24 cycles (about 0.3 % of peak current left), so those figures are in parentheses and show the trend rather than the steady state. A design frequency above about 2.5 kHz would therefore also need more cycles in the sine bench.

## Not run

- No mismatch samples. The sweep is at the three corners of the specification only.
- Only the extracted netlist of the current sizes. I_D, C and the amplitude (0.6 V) were not varied, so the crossings above hold for I_D = 0.5 nA and 2 pF only.
- The figures of the 10 f runs other than their loop area are not tabulated.
- No check of how far the longer runs are from steady state beyond the settling test, which assumes a single geometric decay over the last three cycles.
