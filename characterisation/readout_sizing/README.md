# Sizing attempts of the read-out

The read-out's sizes were settled by three attempts, each a set of variants of the parameter set, judged by the least psrr and phase margin over tt, ss_cold and ff_hot and over the runs with Rf's temperature coefficient at ss_cold and ff_hot. This runner repeats the read-out before the study and the variants that doc/readout.rst (Sizing) quotes.

```
make readout-sizing
```

This extracts the memristor if its netlist is out of date and runs `python3 characterisation/readout_sizing/run.py`, which writes `results.md`.

## Method

Each variant is the parameter set of `assmeris/cells/readout.py` with the fields of the read-out before the study spelled out in full and the variant's own changes on top, so that a later change of the design does not move the variants. Every variant keeps the second stage balanced, with the sink carrying the tail current times half the count of drivers, which `tests/test_readout_sizing.py` checks, and exactly one variant is the design.

Each variant runs the project's psrr and loop benches at tt, ss_cold and ff_hot, and again at ss_cold and ff_hot with Rf and Rz drawn to their value with the kit's temperature coefficient, through the functions of `characterisation/readout/run.py`. The table gives the least psrr and the least phase margin over the three cases of the loop bench, without and with the coefficient, and the least margins of the read at the lowest level and of program mode over all five runs.

The runner stops with an error and writes nothing when ngspice reports an error, a level is not held, a measurement fails or the extracted netlist is stale. Every run has its own folder under `build/characterisation/readout_sizing/`, one ngspice thread and gmin = 1e-18 S, and three runs go at once.

## Results

The table is in `results.md`, and doc/readout.rst (Sizing) reads it.
