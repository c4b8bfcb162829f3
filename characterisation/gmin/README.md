# gmin check of the memristor benches

The memristor benches run with gmin = 1e-18 S. The default 1e-12 S across each junction of the state node VC would feed a current into VC that could stand in for a discharge path the silicon does not have (second review of the plan, case 5). This run repeats the sine, lobe and retention benches at every corner of the specification with gmin ten times larger, 1e-17 S, and puts the figures side by side.

```
make gmin-check
```

The runner renders the decks from the same templates and the same cell parameters as the signoff benches, loads the kit's models at each corner with the corner's temperature and VDD, and runs the extracted netlist that `signoff extract signoff/synapse.toml memristor` writes. It copies the kit's ngspice init into each run folder as `.spiceinit`, because signoff's runs use the kit's HSPICE compatibility mode, which the kit's models need. No run without it is recorded. The lobe figure comes from the sine run, because the lobe bench runs the same deck without the inner probes. Each run has its own folder under `build/characterisation/gmin/` and one ngspice thread, and two runs go at once. The runner stops with an error and writes no table when ngspice reports an error, a figure cannot be measured, or a sine run has not settled.

## Results

The table is in `results.md`, which the runner writes. From the run of `make gmin-check` on commit a76751f, with the sized cell (M1 in pfet_01v8_hvt, f_d = 1.5 kHz, I_D = 0.5 nA):

- Every sine and lobe figure moves by less than one part in a million at every corner. The two junction gmins on VC nearly cancel at the VC levels of the sine (0.33 V to 0.46 V at tt), and the current that remains is far below I_D.
- The retention drift moves by 0.007 points at tt, 0.009 points at ss_cold and 0.0005 points at ff_hot. The net gmin current into VC is gmin x (VNW - 2 VC), from M1's drain junction to VNW less M4's drain junction to VSS. Raising gmin from 1e-18 S to 1e-17 S adds 9 aA at ss_cold (VNW = 1.6 V, VC = 0.3 V), which moves VC by 4.5 uV over 1 s on 2 pF, close to the simulated 3.9 uV. The device leakage is smallest at ss_cold, so the ss_cold drift (0.046 %) is partly a gmin figure, and far inside the row.
- VC falls over the hold at every corner: 10.3 mV at tt, 0.020 mV at ss_cold and 98.8 mV at ff_hot. The sizing notes (doc/sizing.rst, Retention) give the reasons.

The check was run at the three corners of the specification only, without mismatch, and not for the idle bench.
