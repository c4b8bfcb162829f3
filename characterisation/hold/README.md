# Hold current out of VC

In hold the state node VC drifts by the difference of two leakages: M4 takes current out of VC through its channel and its drain junction, and the rest of the cell feeds VC from the well. This runner splits the hold current of the extracted cell into those parts and repeats the retention bench with M4 redrawn longer, at tt, ss_cold and ff_hot. The sizing notes (`doc/sizing.rst`, Retention) draw on both tables.

```
make hold
```

The runner reads `PARAMS` from `assmeris/cells/memristor.py` at run time and writes `results.md`. It needs the extracted netlist `build/extracted/memristor.spice` and stops before any run when the Makefile does not hold that netlist up to date (`make -q`). `make hold` extracts the cell again first. Each run goes through `assmeris.ngspice.simulate`, the check that every runner shares, and has its own folder under `build/characterisation/hold/`, the kit's models at the corner from `assmeris.corners.header`, gmin = 1e-18 S with Gear integration and one ngspice thread, with two runs at a time. The runner stops with an error and writes no table when ngspice reports an error or exits with an error, a waveform file is not written, or a printed current or a waveform is missing or cannot be read. The 12 runs take about 3 s.

## What is run

| table | netlist | held | figure |
|---|---|---|---|
| hold current out of VC | extracted, without M4, M4 alone, and with M4 at 1/20 and 1/40 um | hold, PLUS and MINUS at VREF, VC held at the middle level (0.3 V) by a source on the cell's VC | the current that the source supplies, out of VC, from an op point |
| retention with a longer M4 | extracted, and with M4 at 1/20 and 1/40 um | the project's retention bench | `drift_pct`, and VC at the second read less VC at the first |

The variants are written once under `build/characterisation/hold/netlists/` from `templates/characterisation/hold_cell.spice.j2`. The runner picks the extraction's lines, and the template keeps them as they are and types the subcircuit wrapper and any new M4 segments. A longer M4 replaces M4's line by the segments that `Mos(...).devices()` lists at M4's width, and each segment takes the ad, as, pd and ps that Magic extracted for M4, so that the drain junction on VC stays as drawn and each segment's inner node carries a contacted junction of the same size. The runner stops before any run when the extraction does not hold exactly one memristor subcircuit, or when M4's line cannot be found in it as the only nfet_01v8 or gives no readable w, ad, as, pd and ps. The variants of the hold table each become a subcircuit of their own name (`memristor_cell`, `memristor_no_m4` and so on), so that one deck from `templates/characterisation/hold_balance.sp.j2` holds them all.

## Results

From `make hold` on commit 56deecf, with `PARAMS` at M1 pfet_01v8_hvt 2/20 um, M2 and M3 pfet_01v8_lvt 0.84/8 um, M4 nfet_01v8 1/10 um and 4 MiM units of 15.5 um. The tables are the same, figure for figure, as those of the choices runner on commits 02ae887 and ac959b8, before the studies had a runner each. The full tables are in `results.md`.

### Hold current out of VC at the middle level (fA, positive out of VC)

| corner | cell, M4 1/10 | cell without M4 | M4 1/10 alone | cell, M4 1/20 | M4 1/20 alone | cell, M4 1/40 | M4 1/40 alone |
|---|---|---|---|---|---|---|---|
| tt | 22.3 | -1.78 | 24.1 | 11.3 | 13.1 | 6.29 | 8.07 |
| ss_cold | 0.045 | -0.0022 | 0.047 | 0.023 | 0.025 | 0.011 | 0.013 |
| ff_hot | 640 | -3011 | 3651 | -126 | 2885 | -246 | 2766 |

- With VC held at 0.3 V, the rest of the cell feeds VC from the well, 1.8 fA at tt and 3.0 pA at ff_hot, and most of it is M1's p+ drain junction on VNW (2.9 pA at ff_hot in the drawn row of the M1 table of `characterisation/leakage`, at VC = 0.1 V). M4 takes 24 fA at tt and 3.65 pA at ff_hot out of VC, so at ff_hot the net 0.64 pA out is the small difference of two currents each more than five times larger.
- A longer M4 cuts its channel current but not its drain junction, so the net current at ff_hot turns round: 0.13 pA into VC at 1/20 um and 0.25 pA at 1/40 um. At tt, where the junction is small, the net falls with M4's channel current, to 11.3 fA and 6.3 fA out.
- A stack here gives each segment M4's extracted diffusions, so the inner nodes add a junction of their own that the drawn stack, with uncontacted gaps between its gates, would have smaller. This makes M4 1/40 alone 2.77 pA at ff_hot against 0.44 pA of channel (`characterisation/leakage`) and about 2.1 pA of drain junction for M4 1/10.

### Retention bench with a longer M4

| M4 (um) | drift tt (%) | drift ss_cold (%) | drift ff_hot (%) | change of VC tt (mV) | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|---|---|---|
| 1/10 (extracted) | 13.25 | 0.0459 | 53.89 | -10.29 | -0.0205 | -98.82 |
| 1/20 | 6.58 | 0.0255 | 24.64 | -5.21 | -0.0114 | +51.4 |
| 1/40 | 3.64 | 0.0146 | 47.77 | -2.91 | -0.0065 | +106.3 |

- The extracted cell repeats signoff's retention figures (13.25 %, 0.0459 % and 53.89 % in `signoff run signoff/synapse.toml` on commit d396392) to the digits shown, so this runner's netlist and deck agree with signoff's.
- At tt the drift falls with M4's channel current, 3.6 times for the 1/40 um stack, and stays 3.6 times over the 1 % of the stretch row. At ff_hot VC rises instead, 106 mV over 1 s with the 1/40 um stack, because M1's drain junction now wins.

## Not run

- No mismatch samples.
- A longer M4 was not drawn and extracted. Its runs redraw only M4's netlist line in the extraction of the 1/10 um cell, and a 40 um M4 would not fit under the capacitor array, which is about 32 um wide.
