# Read-out in program mode

In program mode PROG is at VDD and the transmission gate MSWN/MSWP joins OUT to FB, which the crossbar joins to COL. The amplifier is then a follower that holds COL at VREF and sinks the row pulse's current through its output stage, the sink units MSINK against the drivers MDRV (design review R17). This runner measures how much current the follower takes, how its loop margin moves with that current, and what COL does around one program pulse and when PROG opens again. Every figure is taken at ss_cold, tt and ff_hot, in that order.

```
make readout-program
```

The target runs `python3 characterisation/readout_program/run.py`, which writes `results.md`. Every size comes from `assmeris.cells.readout.PARAMS`, and the cells are `build/extracted/memristor.spice`.

## Method

Each corner runs six kinds of deck, all rendered from `templates/characterisation/readout_program_*.sp.j2` except the loop bench:

- `limit`: the read-out alone with COL and FB joined, PROG at VDD, 1 pF on OUT and an ideal DC current into COL. The control script bisects, in 24 steps, for the largest current with |V(COL) - VREF| within 5 mV, and for the current at which the drivers' summed drain current falls to 1 % of its value without pulse. That is how we see the sink run out: the pulse current leaves OUT through MSINK, so the drivers give up one ampere for every ampere of pulse current until they are off. Python interpolates each figure between the bisection's last two points and fails when the limit is not between them. The same deck prints the operating point without pulse and COL at 0.3 uA and 1 uA.
- `cells`: the meter search for the VC of the highest level, two extracted cells with VC forced to VSS, MINUS at VREF and PLUS at VDD or at 1.1 V (the current that a program pulse starts with), and an AC run of the column in read mode for the capacitance on COL.
- `loop`: the project's loop bench, run as `characterisation/loop_step/run.py` runs it, for the margin of its program case.
- `loop_current`: the loop bench's circuit and program case with a DC current into COL, at 0.3 uA, 1 uA and the erased cell's current for a pulse of VDD (and at the largest current within the bound, if that is below 1 uA). The meter and every VC are checked as in the loop bench. The column current is printed but not held to the level, because the pulse current moves COL.
- `pulse`: three extracted cells on COL, FB joined to COL, VC preset with `.ic` (no `uic` and no source). The cell under test is erased (VC = 0 V) and the other two sit at the highest level's VC from the meter search. Its row is a PULSE from VREF to the amplitude for 1 us, the other rows are PULSE sources held at VREF, and PROG is at VDD from 0.5 us before the row's rising edge to 0.5 us after its falling edge. The amplitudes are VDD of the corner and 1.1 V, and every edge takes 1 ns or 10 ns, with a maximum time step of a tenth of the edge. The run ends 10 us after PROG opens.

From the pulse run we take COL's largest excursion from VREF as PROG closes, during the pulse (from the row's rising edge until PROG opens) and after PROG opens, all signed. We also take COL's shift halfway through the pulse from its value at the row's rising edge, and the times after PROG starts to open for COL to stay within 0.5 mV of its final value and for OUT to stay within 0.5 % of its largest excursion from its final value. OUT's level hardly moves when PROG opens (its step, final less its value at the opening, is listed), so the band is set by its excursion. A final value that moves by more than its band over the last microsecond fails the run.

The runner stops with an error and writes nothing when ngspice reports an error, a measurement fails or the extracted netlist is stale. Every run has its own folder under `build/characterisation/readout_program/`, gmin = 1e-18 S with Gear integration and one ngspice thread, and three runs go at once. The bisection's operating points run with `itl1 = 5000`, because at gmin = 1e-18 S Newton from zero stalls on this loop and the gmin stepping that follows failed at ss_cold. A whole run takes about 8 minutes on this machine.

## Hand values

| figure | hand value | inputs |
|---|---|---|
| current at which the sink runs out | stage2_units x I_ref | I_ref is MREF's drain current in the operating point without pulse. MPM copies it 1:1 into MND, one unit of the sink's size, and each sink unit copies MND. |
| COL's shift for a DC current I | I / (gm_drv A1) | gm_drv is the summed gm of the MDRV units, A1 = gm / (gds + gds) of MINP and MLM, all from the operating point without pulse. |
| COL's shift halfway through the pulse | the same, for the cell's current at that instant | |
| margin with a pulse current I | 90 - atan(tan(90 - PM0) / (1 - I / I_drv)) degrees | PM0 is the loop bench's program margin and I_drv the drivers' current without pulse. The loop is taken as two poles whose crossover stays while the second pole follows the drivers' gm, which is proportional to their current. |
| COL after PROG opens | Q / C | Q and C as below. |

Q is the charge left on FB when PROG falls, half of each device's channel charge and each gate's swing after its device has turned off through its overlap capacitance:

Q = 1/2 W L (Cox_p (V_FB - |V_th,p|) - Cox_n (VDD - V_FB - V_th,n)) + C_ov,p (VDD - V_FB + |V_th,p|) - C_ov,n (V_FB + V_th,n)

with each overdrive floored at zero and each swing limited to VDD. W and L are switch_w and switch_l. Cox = epsrox eps0 / toxe of the kit's model bin for one finger (switch_w / switch_fingers by switch_l), read from `models_fet.spice` of the kit (nlowvt_model for nfet_01v8_lvt, toxe = 4.148 nm, and plowvt_model for pfet_01v8_lvt, toxe = 4.23 nm). C_ov is the overlap capacitance `cgdo` that ngspice reports, summed over the fingers, W times the bin's cgdo (2.39e-10 F/m for the nfet and 2e-11 F/m for the pfet, so the nfet's is about 12 times the pfet's). V_th of each device comes from the operating point in program mode, with V_FB = VREF. C is the capacitance on COL at 100 MHz with the switch open and every row at VREF, from the `cells` deck's AC run, which holds each VC at its level through a large inductor.

## Results

From `python3 characterisation/readout_program/run.py` (what `make readout-program` runs) on commit c4fd539, with the sizes of the read-out study. The tables are in `results.md`.

The follower takes far more current than a pulse needs. COL stays within 5 mV of VREF up to 67.2 uA at ss_cold, 75.4 uA at tt and 60.3 uA at ff_hot, and the sink runs out at 69.2, 84.8 and 98.5 uA against the hand values of 68.4, 80.5 and 90.5 uA. The simulated sink is 1 % to 9 % above the hand value, because the sink units sit at about 0.9 V of drain voltage while MND is diode connected. At ff_hot the 5 mV bound is reached well before the sink runs out, so there the follower's error and not the sink sets the limit. An erased cell draws 1.69, 2.67 and 3.42 uA for a pulse of VDD and 0.18 to 0.31 uA at 1.1 V, so the bound leaves a factor of 17 or more. Note that the pulse at VDD draws more than the 1 uA top of the range in design review R17. COL's DC shift at 0.3 uA and 1 uA lies 3 % to 8 % above the hand value I / (gm_drv A1).

The program-mode margin without pulse current is 84.6, 84.6 and 77.5 degrees, and it falls by at most 1.6 degrees up to the erased cell's current (83.0 degrees at 1.69 uA at ss_cold). At tt and ff_hot the hand value lies within 0.3 degrees of every simulated margin. At ss_cold it predicts a fall of 0.1 degrees against the simulated 1.6 degrees. There the nfet half of the switch is off (0.70 V of gate drive against a threshold of 0.731 V), so the pfet alone carries the pulse current, and the two-pole picture does not include the switch.

During the pulse COL's excursion comes from the row's edges. It reaches +79.5 to +103.8 mV with 1 ns edges and +28.4 to +36.7 mV with 10 ns edges at a pulse of VDD, and -2.6 to +10.8 mV at 1.1 V, while halfway through the pulse COL has moved by only 7 to 71 uV. For comparison, the clamped read-out of design review R17 let COL rise by 0.3 V to 0.4 V for the whole pulse. At 1.1 V the cell's current hardly changes during the pulse and the mid-pulse shift meets the DC hand value within 3 %. At VDD the current falls as VC rises, and the shift is 35 % to 56 % of the DC hand value, which does not cover a changing current.

When PROG opens, COL falls by 10.4 to 22.7 mV with 1 ns edges and 5.3 to 12.2 mV with 10 ns edges, and is back within 0.5 mV in at most 0.09 us. OUT moves by 7 to 31 mV as the loop takes the charge off COL through Cf, and it settles within 0.5 % of that excursion in 2.4 to 4.95 us, longest at ss_cold. The hand value (-2.87 to -5.15 mV) has the right sign, which the nfet's overlap capacitance sets, because the two channel charges alone leave +0.7 to +2.1 fC on FB. In size it falls short by 1.9 to 2.4 times with 10 ns edges and 3.5 to 4.4 times with 1 ns edges, so it misses the factor-of-2 check. A scratch rerun of the tt deck on commit 42d6486, with 1 ns edges and PROGB recorded, shows why. COL had already fallen to -16.4 mV and OUT to -10.5 mV when PROG was down to 0.88 V, before PROGB had begun to rise. The charge therefore arrives while the pfet still joins FB to OUT and before the loop can answer, and the split that the hand value assumes does not hold.
