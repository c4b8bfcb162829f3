# The published circuit on the project's benches

The circuit of "New Zero Power Memristor Emulator Model and Its Application in Memristive Neural Computation" (Section II, Fig. 1 and Table 1) has three PMOS and a capacitor, and nothing in it can lower the state node VC. Our cell adds M4 for that reason. We record here three attempts with the published circuit alone, without M4, on the project's own sine, lobe and idle benches, and the revised cell's schematic beside them as a reference.

| cell | M1 | M2, M3 | M1's gate |
|---|---|---|---|
| attempt1 | pfet_01v8 11/27 um | pfet_01v8 60/4.5 um, 10.5/28 um (Table 1) | VC (diode-connected, as in Fig. 1) |
| attempt2 | pfet_01v8 11/27 um | pfet_01v8 60/4.5 um, 10.5/28 um (Table 1) | VSS, a write line held low during the sine |
| attempt3 | M1 of PARAMS | M2 and M3 of PARAMS | VSS |
| revised | M1 of PARAMS | M2 and M3 of PARAMS | VC, with M4 from VC to VSS |

Every study cell is a subcircuit `memristor` with the ports PLUS MINUS DECAY VNW VSS, the state capacitor of PARAMS (4 x cap_mim_m3_1 15.5 x 15.5 um) from VC to MINUS, every n-well on VNW and DECAY left open. A device longer than 20 um is a series stack of segments (`Mos.devices()`), so M1 of Table 1 is two 13.5 um segments and M3 two 14 um segments. In attempts 2 and 3 the gate level is a 0 V source from VSS inside the subcircuit. The runner renders these netlists from `templates/characterisation/published_cell.spice.j2` with the device rows of `Mos.devices()`, because `memristor.schematic()` always has M4 and a diode-connected M1. The reference line is `memristor.schematic(PARAMS)`, not the extracted netlist. The sizes of attempt 3 and the reference are read from PARAMS at run time.

```
python3 characterisation/published/run.py
```

Each cell runs at tt, ss_cold and ff_hot with gmin = 1e-18 S, in four decks from `assmeris.benches`, each in its own folder under `build/characterisation/published/CELL/CORNER/`:

- `sine`, the project's sine bench (6 cycles at f_d and 40 at 10 f_d). The lobe figure comes from the same run.
- `long`, the sine bench with 30 cycles at f_d. Its run at 10 f_d is cut to 4 cycles, the fewest that the measurement takes, and not reported.
- `long_erased`, the same with `.ic v(xdut.vc)=0` added to the preamble. The bench's erase acts through M4, so a study cell starts wherever its operating point puts VC, and this run shows what happens from the level an erase would leave.
- `idle`, the project's idle bench.

The runner measures every sine run with `assmeris.measure.memristor.analyse_sine` and records what `settle_problems` reports instead of stopping on it, as signoff would. It adds VC at the end of every cycle and its range over the run, and a second idle figure, the largest current averaged over each 10 us of the run (see below). Every deck runs through the shared check `assmeris.ngspice.simulate`, so a log line that matches `ngspice.VOID`, a non-zero exit, a waveform file that was not written or a waveform that cannot be measured stops the run with an error and no table. The runner passes `gmin_stepping=True`, which lets one warning through: a singular matrix at the first operating point that ngspice's own gmin stepping resolves, which happens in the idle deck of attempt 1 (its emulate and erase cases, where VC has only leakage to VNW). `ngspice.stepped_lines` lists these warnings, and each such run is listed at the end of `results.md`. The whole run takes about 50 s with two ngspice runs at once.

## Results

The figures are from `python3 characterisation/published/run.py` on commit ba2bad8 (M1 pfet_01v8_hvt 2/20 um, M2 and M3 pfet_01v8_lvt 0.84/8 um, M4 nfet_01v8 1/10 um, f_d = 1.5 kHz, I_D = 0.5 nA, 40 cycles at 10 f_d). The full tables are in `results.md`, where each figure stands beside the bound of its row in the specification. The runner judges no row, which is signoff's work.

| cell | zero-crossing share (%) | lobe ratio (%) | peak power (uW) | junction bias (V) | idle, bench figure (nA) | idle, largest 10 us mean (nA) | VC at the end of the last cycle (V) |
|---|---|---|---|---|---|---|---|
| attempt1 | 97.99 to 98.80 | 1000 | 2.8e-5 to 3.4e-5 | 0.0007 | 0.0013 to 8765 | 0.0013 to 0.85 | 1.60 to 1.95 (VNW) |
| attempt2 | 4.27 to 14.98 | 771 to 810 | 0.011 to 0.025 | 0.068 | 0.0013 to 1.145 | 0.0013 to 1.114 | 0.85 to 1.07 |
| attempt3 | 4.54 to 10.10 | 659 to 722 | 0.0072 to 0.012 | 0 | 4e-5 to 0.074 | 4e-5 to 0.073 | 0.94 to 1.12 |
| revised | 0.0025 to 0.026 | 15.1 to 15.6 | 0.249 to 0.257 | 0.0042 | 3e-5 to 0.074 | 3e-5 to 0.074 | 0.26 to 0.43 |

Ranges are over the three corners. Every run of the bench settles within its 6 cycles, and only attempt 1's run from VC = 0 V does not (below).

Against the bounds of the specification, the pinch figure of every attempt is 2 to 50 times its limit of 2 % and the lobe ratio 22 to 33 times its limit of 30 %, at every corner. Attempt 1 meets the peak power and junction bounds only because almost no current flows, and its idle figure is a spike of the step control (below). Attempt 2 draws 1.145 nA in the idle bench at ff_hot, over the 1 nA bound. The revised cell's figures are inside every bound at every corner. These runs are nominal only, and mismatch does not close gaps of this size.

### Attempt 1: M1 diode-connected

M1 conducts only while PLUS is above VC by about its threshold, and then only into VC. Nothing takes charge out of VC except leakage, and the leakage of M1's p+ drain comes from its well on VNW. The operating point of the bench therefore puts VC at VNW (1.8000 V at tt, 1.6000 V at ss_cold, 1.9499 V at ff_hot), and VC stays there for all 30 cycles. The gates of M2 and M3 are then above every terminal, so both are off, and the cell is about 16 fF of capacitance on PLUS. The peak current is 0.083 to 0.100 nA, the zero-crossing share 98 % and the loop area exactly ten times larger at 10 f_d (lobe ratio 1000 %). Peak power and junction bias stay inside their bounds only because almost no current flows. The junction figure is VC coupled 0.5 to 0.7 mV above VNW.

Started from VC = 0 V, M1 pumps VC up at each input peak: 0.50 V after the first cycle at tt, 0.62 V after 6, 0.71 V after 30, and still 1.56 mV higher at the end of cycle 30 than at its start (0.59 V and 0.84 V after 30 cycles at ss_cold and ff_hot). VC rises quickly to about one M1 threshold below the input peak and then creeps up on M1's subthreshold current, and M2 and M3, of the same flavour, see no more than that threshold at the peak. The peak current is 0.9 to 1.0 nA, the share 13.7 % to 14.3 % in cycle 30, and every cycle still fails the settle check (peak current, peak power and both shares move by more than the tolerance), so signoff would measure nothing. G can only fall from cycle to cycle, and the end point is the one above, with VC at VNW.

The idle bench figure is 1349 nA at tt and 8765 nA at ff_hot. Both come from spikes of the step control in hold cases, about 0.2 ns long, with a few pA on either side: one at 0.5127 ms in the hold at 0.1 V at tt, and three at ff_hot in the holds at 0.2 V and 0.3 V. The largest 10 us mean is 0.061 nA and 0.85 nA. The real current at ff_hot is M1 charging VC from the erased level with Vsg = VREF, within the row by 15 %.

### Attempts 2 and 3: M1's gate at VSS

With its gate held low M1 conducts both ways whenever the higher of PLUS and VC is above its threshold. VC follows PLUS up to the input peak (1.5000 V) and down to about M1's threshold, where M1 turns off: 0.96 V at tt, 1.07 V at ss_cold and 0.85 V at ff_hot in attempt 2, and 1.04 V, 1.12 V and 0.94 V in attempt 3. M2's gate therefore follows its source in the positive half, and M3's gate stays above its source MINUS (VREF = 0.9 V) in the negative half, except for 50 mV at ff_hot in attempt 2. Neither carries much current. X is left floating between them and is lifted by their gate capacitance to 68 mV above VNW at ss_cold in attempt 2, the whole of that junction figure.

The input current is then the current that charges and discharges VC's capacitance (the MiM array and the gates of M2 and M3) through M1. It grows with frequency (peak 58.8 nA at f_d and 401 nA at 10 f_d in attempt 2 at tt), so the loop area grows too, and the lobe ratio is 659 % to 810 %. At the falling zero crossing VC is still above PLUS and still discharging through M1 towards its floor, which gives the zero-crossing share (the falling share is the larger at every corner, 4.3 % to 15.0 %). Both attempts settle within a cycle, because VC is tied to PLUS.

Peak power is 0.007 to 0.025 uW, ten to thirty-five times below the revised cell's 0.25 uW, because only capacitive current flows. Attempt 2 draws 1.145 nA at ff_hot in the idle bench (1.114 nA as a 10 us mean), in the hold cases, because M1 with its gate at VSS and its source at VREF conducts into VC from every stored level. Attempt 3's M1 is pfet_01v8_hvt and W/L 0.1, and draws at most 0.074 nA, the same as the revised cell's M1 at the erased level, where it sees the same Vsg. Note that these hold figures keep the gate at VSS. A write line that is raised in hold would be a different cell and was not run.

### Revised cell

The revised cell's schematic stays inside every bound at every corner, with a zero-crossing share of 0.0025 % to 0.026 %, a lobe ratio of 15.1 % to 15.6 % and 0.25 uW peak power. VC settles at 0.26 V to 0.43 V, one M1 threshold below the input peak, and M4 removes each cycle what M1 adds, so it moves by less than 1 nV in cycle 30 and is the same whether it starts from the bench's erase or from `.ic`. None of the three attempts comes near its pinch or lobe figures.

## Limits

- The study cells and the reference are schematic netlists without diffusion areas or perimeters, so junction leakage is only the models' gate-edge term, and the extracted reference is not run. The leakage into VC of attempt 1 sets how fast VC goes to VNW, not where it goes.
- The junction figure of the benches includes VSS against VC, for M4's n+ drain. The study cells have no such diffusion, but VC stays above 0.85 V in every bench run of theirs, so the term is never the largest.
- The idle bench's figure is the largest sample, and on attempt 1 a spike of the step control under 1 ns long sets it. The 10 us mean is added here to show that. `assmeris.measure` was not changed.
- No mismatch samples, no retention bench, and no corner beyond tt, ss_cold and ff_hot were run. The runs at 10 f_d were not lengthened.
- The figures of attempt 3 and the reference follow PARAMS at the time of the run.
