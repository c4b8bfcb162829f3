# Loop gain against a closed-loop step

The loop bench measures the read-out's loop gain T by double injection and gives the phase margin from it. This runner checks T once against a second simulation of the same circuit, a transient step, at tt, ss_cold and ff_hot.

```
make loop-step
```

This extracts the memristor if its netlist is out of date and runs `python3 characterisation/loop_step/run.py`, which writes `results.md`.

## Method

Each corner runs the project's loop bench (`assmeris.benches.bench("loop", ...)`) and a step deck rendered from `templates/benches/step.sp.j2` on the read-out's schematic and three cells of `build/extracted/memristor.spice`, with the kit's models at the corner. The step deck has the loop bench's circuit with FB and COL joined, the same level search and hold, and the same three cases: read with the cells at the lowest and at the highest level, and program mode with the cells at the highest level. VREF steps by 1 mV at 1 us with a 1 ns edge, and V(COL) is recorded for 10 us after it at a 1 ns step.

COL follows VREF through T / (1 + T), so its overshoot can be computed from the loop bench's T alone. `assmeris.measure.readout.closed_loop_step` takes T / (1 + T) at the swept points, interpolates magnitude and phase on log f onto a grid of 25 kHz up to 500 MHz, and takes the running sum of its inverse FFT as the step response. The overshoot of that response is set beside the overshoot of V(COL) in the transient. A phase margin that is wrong by 15 degrees would move the computed overshoot by far more than the two differ, so the last column repeats the computation with T turned by 15 degrees of phase at every frequency. The two-pole column gives the overshoot of an integrator and one pole with the loop bench's margin, for reference only, because the read-out's loop is not of that form.

Two designs run: the read-out as it is, and one with Rz drawn at 4.3 um instead of 2.74 um (about 31 kOhm), which leaves about 45 degrees in program mode at tt. On known loops of two poles built from ideal elements, `tests/test_readout_benches.py` holds the margin from the step's overshoot through the two-pole relation within 1 degree of the loop bench's, near 45 and near 60 degrees. The runner stops with an error and writes nothing when ngspice reports an error, a measurement fails or the extracted netlist is stale. Every run has its own folder under `build/characterisation/loop_step/`, one ngspice thread and gmin = 1e-18 S, and three runs go at once. The whole run takes about a minute on this machine.

## Results

From `python3 characterisation/loop_step/run.py` (what `make loop-step` runs) on commit COMMIT. The table is in `results.md`.

In every case the overshoot computed from the loop bench's T lies within 2.0 points of the simulated one, and it is the larger of the two by 0.0 to 2.0 points. Turning T by 15 degrees moves the computed overshoot by 3 to 17 points wherever the margin is below 90 degrees. In program mode the design shows 0.00 % to 1.15 % at margins of 65.0 to 76.8 degrees, and the variant with the longer Rz shows 9.2 % to 17.5 % at 55.5 to 33.6 degrees. The read cases at the lowest level overshoot by 4.3 % to 7.8 % with margins above 78 degrees, because T / (1 + T) there has a zero from Cf and the column below crossover, and the computation from T shows the same.
