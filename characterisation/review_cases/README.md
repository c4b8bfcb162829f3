# Review cases 1, 2 and 5 on the memristor cell

We test three cases from the second review of the plan (Design review, table "Second review of the plan") on the provisional memristor cell, with the sizes of Table 1 of the emulator paper, M1 in pfet_01v8, M2 and M3 in pfet_01v8_lvt, and every n-well on VDD. Each case is a plain ngspice deck rendered from a template in `templates/review_cases/`, run at tt and 27 C with ideal sources only and one thread, in its own folder under `build/review_cases/`. The runner renders the PDK path and the cell netlist into each deck, fails on any ngspice error or missing figure, and writes `results.md`.

```
python3 -m assmeris build memristor
PDK_ROOT=/path/to/pdk python3 characterisation/review_cases/run.py
```

VC is internal to the cell. ngspice flattens subcircuits by name, so the benches hold it with a top-level source on `xcell.vc` (or `xprobe.vc`) and set it with `.ic v(xcell.vc)`. The state level is VC = 0.40 V in cases 1 and 2, which gives a read current of 12.3 nA at PLUS = 1.0 V and MINUS = 0.9 V.

## Results

The full tables are in `results.md`, which the runner writes. Every figure below is from one run of `python3 characterisation/review_cases/run.py` with the templates above, on the netlist from `python3 -m assmeris build memristor`. The whole run takes about 30 s.

| case | claim | figures | held |
|---|---|---|---|
| 1, supply on the wells | a 50 mV supply shift changes G by 5 % to 30 % | G is 123.1 nS at VDD = 1.80 V and 103.8 nS at 1.85 V, so -15.6 % per 50 mV | yes |
| 2, write then hold | the stored level leaks up through M1 | with gmin 1e-18, VC rises 6.5 uV in 1 ms and 64.8 uV in 10 ms, G -0.12 % in 10 ms | in part |
| 5, gmin | default gmin feeds about 1.2 pA into VC and moves VC by about 9 mV per cycle | 1.24 pA into VC, mean VC rises 5.2 mV in the last cycle against 0.11 mV with gmin 1e-18 | current yes, step no |

### Case 1

With VC held at 0.40 V, raising VDD by 50 mV lowers G by 15.6 %. The wells are the body of M2 and M3, so a higher VDD raises their threshold, and at this low overdrive G follows the threshold exponentially. The claim holds. As a hand check, a body-effect slope of about 0.2 V per volt moves the threshold by 10 mV, and in subthreshold with n = 1.3 that gives exp(-10 mV / (1.3 x 25.9 mV)) = 0.74, a fall of 26 %, within a factor of two of the simulated 15.6 %. Supply ripple on VDD is therefore a direct error on the read current, which the psrr bench can see only with the rows at a read voltage.

### Case 2

VC starts at 0.40 V from `.ic` with PLUS = MINUS = 0.9 V and VDD = 1.8 V, and is left floating for 10 ms. A probe copy of the cell, with VC held by a source, gives the current into VC at the start and G at the start and at the final VC.

The stored level does leak up, but the source is the n-well junctions on VDD and not PLUS. About half of the 20 fA enters VC at M1's drain diffusion, and the other half comes from M1's middle node, which the same well leakage holds 84 mV above PLUS. M1's upper segment therefore carries current back into PLUS, and M1 passes no net current from PLUS to VC at Vsg = 0.5 V. This run covers only the hold. The write side of the case holds by reasoning and was not simulated: with M1's gate on VC, M1 is off whenever PLUS is below VC, so nothing in the cell pulls VC down and a low level cannot be written. On the hold alone we count the case as held in part. The level rises and half of the charge passes M1's channel, but the half that enters at the drain diffusion on VC stays whatever M1's gate is tied to. At tt the drift is slow (a linear extrapolation gives 1 % of G in about 80 ms). The default gmin makes it a hundred times faster, which is an artefact of the simulator.

The current and the slope give a state capacitance of 3.15 pF in both runs, which is the 2 pF MiM plus the gate capacitance of M1 to M3 and agrees with the transient. The 10 us step was checked against 1 us, and reltol 1e-5 against the default, and VC after 10 ms moved by less than 0.05 %.

### Case 5

PLUS is 0.9 V + 0.6 V sin(2 pi 70 Hz t), MINUS is 0.9 V, VDD is 1.8 V, and VC starts at 0.9 V for five cycles.

The default gmin feeds 1.24 pA into VC, as the case says, and it moves the mean VC by 5.2 mV per cycle, not 9 mV. The 9 mV follows from the 2 pF MiM alone, while the state node carries 3.15 pF (case 2), which gives 5.6 mV at the start and less as VC rises towards VDD. After five cycles the default gmin has lowered the peak current by 25 %, so the benches must run with a low gmin as the review asks. The zero-crossing currents are below 0.05 % of peak in both runs. They sit at the numerical floor of the run and are well inside the 2 % pinch row.

The step is a 20000th of a period. With gmin 1e-18 the last step of the mean VC came out at -0.25 mV with a 2000th and 0.05 mV with an 8000th, against 0.11 mV with a 20000th, so the coarser steps are ruled by integration error. At a 20000th it changed by 0.2 uV when reltol was tightened to 1e-5.

## Limits

- Every run is at tt and 27 C. Junction leakage grows steeply with temperature, so case 2 at ff_hot will drift much faster.
- The cell netlist gives no diffusion areas or perimeters (ad, as, pd, ps are 0), so the model's junction leakage is only the gate-edge term. The extracted netlist will leak more, and case 2 should be repeated on it.
- ngspice prints `meas` results to seven digits and stores them that way, so case 2 takes the change of VC inside a vector before it measures.
