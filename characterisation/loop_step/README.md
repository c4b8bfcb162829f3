# Loop gain against a closed-loop step

The loop bench measures the read-out's loop gain T by double injection and gives the phase margin from it. This runner checks T once against a second simulation of the same circuit, a transient step, at tt, ss_cold and ff_hot.

```
make loop-step
```

This extracts the memristor if its netlist is out of date and runs `python3 characterisation/loop_step/run.py`, which writes `results.md`.

## Method

Each corner runs the project's loop bench (`assmeris.benches.bench("loop", ...)`) and a step deck rendered from `templates/benches/step.sp.j2` on the read-out's schematic and three cells of `build/extracted/memristor.spice`, with the kit's models at the corner. The step deck has the loop bench's circuit, the same level search and hold, and the same three cases: read with the cells at the lowest and at the highest level, and program mode with the cells at the highest level. Each case runs three transients of 10 us after a step at 1 us with a 1 ns edge, at a 1 ns step and reltol = 1e-5:

- a 1 mV step in the voltage source at the loop's break, recording V(COL),
- a 2 nA step in the current source there, recording the current into the COL side through a 0 V source,
- a 1 mV step on VREF with both sources at zero, recording V(COL).

The first two give the step responses of 1 / (1 + Tv) and 1 / (1 + Ti) of Middlebrook's method, and their sum is the step response of 1 / (1 + T), so the applied step less that sum is the step response of T / (1 + T) in the time domain (`assmeris.measure.readout.break_step`). The same response is computed from the loop bench's T by `closed_loop_step`, which interpolates magnitude and phase of T / (1 + T) on log f onto a grid of 25 kHz up to 500 MHz and takes the running sum of its inverse FFT. The table sets the two overshoots side by side. A phase margin that is wrong by 15 degrees would move the computed overshoot by far more than the two differ, so the last column repeats the computation with T turned by 15 degrees of phase at every frequency.

The VREF step is the one a user sees. It also passes through the amplifier's non-inverting side, whose path differs from the COL side's, so its response has the loop's poles but other zeros than T / (1 + T), and its overshoot is listed for reference.

Three designs run: the read-out as it is, one with Rz drawn at 4.3 um instead of 2.0 um (about 31 kOhm instead of 14.5 kOhm), which leaves 14 to 42 degrees in program mode, and one with the currents and Cc of the plan's scratch table (4 tail and 8 sink units, a second stage of 4 units, Cc of 14 x 14 um, about 0.4 pF) and the design's other devices. On known loops of two poles built from ideal elements, `tests/test_readout_benches.py` holds the margin from either step's overshoot through the two-pole relation within 1 degree of the loop bench's, near 45 and near 60 degrees. The runner stops with an error and writes nothing when ngspice reports an error, a measurement fails or the extracted netlist is stale. Every run has its own folder under `build/characterisation/loop_step/`, one ngspice thread and gmin = 1e-18 S, and three runs go at once. The run of commit c4fd539 took 7 minutes on 8 cores.

## Results

From `python3 characterisation/loop_step/run.py` (what `make loop-step` runs) on commit c4fd539, with the sizes of the read-out study (doc/readout.rst). The table is in `results.md`.

In every case the overshoot of the transient at the break lies within 1.47 points of the one computed from the loop bench's T (33.78 % against 35.25 % in program mode at ss_cold for the longer Rz, 0.24 % against 0.24 % in the design's program mode at ff_hot). Wherever the margin is below 75 degrees, turning T by 15 degrees moves the computed overshoot by 6.6 to 39.2 points. The one exception is the longer Rz in program mode at ss_cold, whose 14.1 degrees leave no margin after the turn, so its computed step does not settle and the figure in that column means nothing. Above about 85 degrees neither the steps nor the turn show much, because those loops hardly overshoot.

The design's least margin is in program mode, 77.5 to 84.6 degrees, with 0.18 % to 0.24 % of overshoot at the break. The longer Rz leaves 14.1 to 41.8 degrees and 14.5 % to 33.8 %, and the plan's currents and Cc 15.2 to 22.1 degrees and 55.2 % to 68.0 %. For a VREF step the overshoot of COL is up to 18.8 points lower than at the break in the plan's variant, because the non-inverting side adds its own zeros, and within 3.8 points of it in the design and the longer Rz. The read cases at the lowest level overshoot by 2.3 % to 4.2 % with margins of 87 to 96 degrees in the design, and the computation from T shows the same, so that overshoot comes from the closed loop's zeros and not from a lack of margin.
