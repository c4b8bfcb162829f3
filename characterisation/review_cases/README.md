# Review cases 1, 2 and 5 on the memristor cell

We test three cases from the second review of the plan (Design review, table "Second review of the plan") on the revised memristor cell at the sizes of the sizing study (doc/sizing.rst): M1 pfet_01v8_hvt 2/20 um, M2 and M3 pfet_01v8_lvt 0.84/8 um, M4 nfet_01v8 1/10 um, about 2 pF of MiM, and every n-well on VNW. Each case is a plain ngspice deck rendered from a template in `templates/characterisation/review_cases/`, run at tt and 27 C with ideal sources only and one thread, in its own folder under `build/characterisation/review_cases/`. The runner renders the PDK path and the cell netlist into each deck and runs it through the shared checked run `assmeris.ngspice.simulate`, which copies the kit's ngspice init into the run folder as `.spiceinit` (the kit's HSPICE compatibility mode, which signoff's runs also use). The runs before the memristor benches were made without that init. Rerun with it, one figure of case 5 changed in its fourth digit. A log line that matches the shared list of void patterns or a non-zero exit stops the runner. The figures are read from the `print` lines with `assmeris.study.read_printed`, so a figure that is missing, printed twice or not a number stops it too. Otherwise the runner checks that the read current of case 1 lies within 1 nA to 60 nA and writes `results.md`. The figures below are from the run on commit c4b487d, after M1 moved to pfet_01v8_hvt; the case 2 deck takes the model names of M1 and M4 from the cell's parameter set.

```
python3 -m assmeris build memristor
PDK_ROOT=/path/to/pdk python3 characterisation/review_cases/run.py
```

VC is internal to the cell. ngspice flattens subcircuits by name, so the benches hold it with a top-level source on `xcell.vc` (or `xprobe.vc`) and set it with `.ic v(xcell.vc)`. DECAY is at VSS in every case, so M4 is off and the cell is in hold. The state level is VC = 0.40 V in cases 1 and 2, which gives a read current of 2.95 nA at PLUS = 1.0 V and MINUS = 0.9 V.

## Results

The full tables are in `results.md`, which the runner writes. Every figure below is from one run of `python3 characterisation/review_cases/run.py` with the templates above, on the netlist from `python3 -m assmeris build memristor` of the revised cell. The whole run takes about 35 s.

| case | claim | figures on the revised cell | held |
|---|---|---|---|
| 1, bias on the wells | a 50 mV shift of the well bias changes G by 5 % to 30 % | G is 29.53 nS at VNW = 1.80 V and 25.06 nS at 1.85 V, so -15.1 % per 50 mV | yes, now on VNW |
| 2, write then hold | the stored level leaks up through M1 | with gmin 1e-18, VC falls 11.4 uV in 1 ms and 114 uV in 10 ms, G +0.19 % in 10 ms | no, it leaks down through M4 |
| 5, gmin | default gmin feeds about 1.2 pA into VC and moves VC by about 9 mV per cycle | 0.024 pA out of VC at both gmin values, mean VC moves -0.15 mV and -0.16 mV in the last cycle | no, at VC = 0.9 V |

The same runs on the cell of Table 1 (Section III) of the emulator paper, with its wells on VDD and no M4, are in the results committed with f8c59cb. They gave -15.6 % per 50 mV of VDD, a rise of 64.8 uV in 10 ms, and 1.24 pA of gmin current into VC that lifted the mean VC by 5.2 mV per 70 Hz cycle. The design review table quotes them beside these.

### Case 1

With VC held at 0.40 V, raising VNW by 50 mV lowers G by 15.1 %. The wells are the body of M2 and M3, so a higher VNW raises their threshold, and at this low overdrive G follows the threshold exponentially. As a hand check, a body-effect slope of about 0.2 V per volt moves the threshold by 10 mV, and in subthreshold with n = 1.3 that gives exp(-10 mV / (1.3 x 25.9 mV)) = 0.74, a fall of 26 %, within a factor of two of the simulated 15.1 %. The sensitivity is the same as with the wells on VDD. The revision moves the wells to VNW, a quiet bias from outside the block, so supply ripple no longer reaches them, and the datasheet must give this sensitivity to the user who supplies VNW.

### Case 2

VC starts at 0.40 V from `.ic` with PLUS = MINUS = 0.9 V, VNW = 1.8 V and DECAY at VSS, and is left floating for 10 ms. A probe copy of the cell, with VC held by a source, gives the current into VC at the start, the drain currents of M1 and M4, and G at the start and at the final VC.

With gmin at 1e-18 S the level now leaks down. M4's off current takes 23 fA out of VC, M1 passes 0.013 fA (0.26 fA with M1 in pfet_01v8), and VC falls 114 uV in 10 ms, so G rises 0.19 %. The current and the slope give a state capacitance of 2.03 pF, the 2 pF MiM plus the small gates of M1 to M3. The write side of the case is answered by M4, which these runs do not simulate: an erase (DECAY at VDD) takes VC to VSS, and program pulses on PLUS raise it again to the level. A linear extrapolation of this hold gives about 1 % of G in 50 ms at tt, so the stretch retention row (1 % in 1 s) is not met at these sizes. The sizing study (doc/sizing.rst, Retention) gives the reasons. With the default gmin the drift reverses and is about forty times larger, an artefact of the simulator (case 5).

### Case 5

PLUS is 0.9 V + 0.6 V sin(2 pi 70 Hz t), MINUS is 0.9 V, VNW is 1.8 V, DECAY is at VSS, and VC starts at 0.9 V for five cycles.

The revised state node has two junctions: M1's p+ drain in the well on VNW and M4's n+ drain in the substrate on VSS. The default gmin across each feeds gmin x (VNW - VC) into VC and takes gmin x VC out, so the two cancel at VC = 0.9 V and the 0.024 pA that remains is M4's off current, the same at both gmin values. At VC = 0.40 V they do not cancel, and case 2 shows the hand value: 1e-12 S x (1.4 V - 0.4 V) less the 23 fA of M4 is 0.977 pA, as simulated. This run therefore no longer shows the case at VC = 0.9 V, while case 2 does, and the memristor benches will still run at gmin 1e-18 S with the ten-times check per corner. The peak current is only 14.7 nA here because no discharge current flows and VC stays near the input peak less M1's threshold. With M1 in hvt, VC now falls a little from its 0.9 V start in each cycle (0.15 mV in the last), through M4's off current, since M1 barely conducts at the 1.5 V peak.

The step is a 20000th of a period, which on the earlier cell held the integration error of the mean VC below 0.2 uV per cycle.

## Limits

- Every run is at tt and 27 C. Junction leakage and M4's off current grow steeply with temperature, so case 2 at ff_hot will drift much faster.
- The cell netlist gives no diffusion areas or perimeters (ad, as, pd, ps are 0), so the model's junction leakage is only the gate-edge term. The extracted netlist will leak more, and the retention bench runs on it.
- ngspice prints `meas` results to seven digits and stores them that way, so case 2 takes the change of VC inside a vector before it measures.
