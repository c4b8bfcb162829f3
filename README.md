# Assmeris memristive synapse

A memristive synapse on SKY130 for an in-memory-computing block beside sky130 digital logic. The cell is the three-PMOS grounded memristor emulator of "New Zero Power Memristor Emulator Model and Its Application in Memristive Neural Computation" (Section II, Fig. 1), integrated with an on-chip cap_mim_m3_1 state capacitor and a discharge NMOS, M4, which gives the state node the return path that the published circuit lacks on silicon. Three cells and a read-out amplifier will form a 3x1 crossbar that sums row voltage times cell conductance.

Every layout is drawn by our own Python layout-primitive library (`assmeris/layout`), which writes Magic 8.3 Tcl. Schematics come from Jinja2 SPICE templates (`templates/`) and are written apart from the layouts, so LVS compares two views of one parameter set.

## Status

| cell | schematic | layout | DRC | LVS | guard rings | benches |
|---|---|---|---|---|---|---|
| memristor | yes | yes | clean | matches | 4 of 4 transistors ringed | idle, sine, lobe, retention |
| readout | yes | yes | clean | matches | 214 of 214 transistors ringed | psrr, loop |
| crossbar3x1 | no | no | | | | |

The memristor is sized by the sizing study (`doc/sizing.rst`): M1 pfet_01v8_hvt 2/20 um, M2 and M3 pfet_01v8_lvt 0.84/8 um, M4 nfet_01v8 1/10 um, and a 2 x 2 array of 15.5 um MiM units (about 2 pF). Every open item is listed in `signoff/pending`.

## Memristor cell

| port | role |
|---|---|
| PLUS | input, source of M1 and M2 |
| MINUS | grounded terminal (the column in the crossbar), drain of M3 and the capacitor's bottom plate |
| DECAY | gate of M4; the bias of a current mirror in emulate mode, VSS in hold, VDD to erase |
| VNW | bias of every n-well, at the corner's VDD but quiet, supplied from outside the block; draws only junction leakage |
| VSS | substrate and M4's source, through the cell's p-tap rings |

M1 is diode-connected from PLUS onto the state node VC. M2 and M3 are in series from PLUS to MINUS with their gates on VC, and M4 runs from VC to VSS. The state capacitor lies from VC (top plate) to MINUS (bottom plate). VC is labelled on met4 for the benches.

The cell has four modes, set by DECAY and by the voltage on PLUS. MINUS is at VREF (0.9 V) in each.

| mode | DECAY | PLUS | what happens |
|---|---|---|---|
| emulate | gate of a mirror carrying I_D | VREF + input | pinched hysteresis; M4 removes I_D from VC and M1 returns it at each input peak |
| hold and read | VSS | VREF, or VREF + read voltage | VC held, G read below M1's charging threshold |
| program | VSS | pulses above VC + abs(Vtp1) | VC rises, so G falls |
| erase | VDD | VREF | VC falls to VSS, so G is at its highest |

The three PMOS share one n-well inside a closed n-tap ring on VNW. M4 lies outside the well inside a closed p-tap ring of its own, and the well and M4's ring are enclosed by the cell's outer p-tap ring. Both p-tap rings are on VSS and are joined on met1. M2 and M3 sit side by side under M1, and M4 below the well. The capacitor lies on met3 and capm over all of it, with its middle gap over M3's drain so that MINUS rises straight to the bottom plate. VC reaches the top plates through a met3 island beside the array, which is the only part of the cell outside the capacitor. Every device is a single gate segment at these sizes. A device longer than 20 um is drawn as a series stack of segments, because the kit's models bin L up to 20 um, and the schematic lists each segment.

memristor.area_um2 is 1089.2 um2, from `signoff run signoff/synapse.toml` on commit 9c109e3, so the stretch area row (1155 um2) is met. The via pads there are the smallest squares that meet each metal's width, area and enclosure rules, which took 0.3 um2 off the 1089.5 um2 of the pads drawn before.

## Memristor benches

Four benches measure the memristor's rows on the extracted netlist at tt, ss_cold and ff_hot, with 40 mismatch samples at tt on the pinch row. Each is a Jinja2 template in `templates/benches/`, rendered by `make views` into a plain ngspice deck in `build/benches/`, with a JSON file of the settings that its measurement needs. signoff runs each deck and then `python3 -m assmeris.measure BENCH`, which reads the waveforms that the deck wrote with `wrdata` and prints the figures. The measurement prints nothing and exits with an error when a waveform is missing, garbled, cut short or of the wrong frequency, a figure is undefined, or the sine has not settled.

| bench | mode | stimulus | figures |
|---|---|---|---|
| idle | hold at every level and at the erased level (VC preset by `.ic`), emulate, erase (DECAY at VDD) | PLUS = MINUS = VREF for 1 ms, one cell per case | `current_na`, the largest magnitude of the input current over every case |
| sine | emulate, from an erase | PLUS = VREF + 0.6 V sin(2 pi f t), 6 cycles at f_d and 40 at 10 f_d, last cycle measured | `zero_cross_pct`, `peak_power_uw` (at f_d), `junction_forward_v` (both runs) |
| lobe | emulate, from an erase | the same deck without the inner probes | `ratio_pct`, the loop area at 10 f_d over that at f_d |
| retention | hold, VC at the middle level | a 100 us read at VREF + 0.1 V, 1 s at VREF, a second read | `drift_pct`, the change of G between the two reads |

The operating point is part of the cell's parameter set (`assmeris/cells/memristor.py`), chosen by the sizing study: f_d = 1.5 kHz, I_D = 0.5 nA and a read voltage of 0.1 V. The stored levels at VC = 0.1 V to 0.5 V in steps of 0.1 V stand in for the weight table. MINUS is at VREF = 0.9 V and VNW at the corner's VDD in every bench. In emulate mode DECAY comes from a diode-connected nfet_01v8 of M4's size carrying I_D from an ideal source. The sine and lobe decks start that source at 1 uA for 1 us, so the operating point puts VC at VSS, and need no `.ic` on VC, which a faulted layout may not have. Every deck sets gmin to 1e-18 S and Gear integration, because the trapezoidal rule rang on the read current after each edge of the retention bench by 0.8 %.

The loop area is the sum of the absolute values of the integral of I dV over each half cycle, between zero crossings of V(PLUS, MINUS). The junction figure takes, over the whole run, the largest of each p+ node (PLUS, X, VC, MINUS) against VNW, VSS against VC's n+ drain and VSS against VNW, floored at zero. A sine run counts as settled when, in each of its runs, peak current, peak power and loop area move by less than 1 % over the last cycle and the drift left after it, taken from the last three cycles as a geometric series, is under 0.1 % (both with a floor of 1e-4 of peak voltage times peak current on the area), and each zero-crossing share moves by less than 0.05 points with under 0.005 points left. A change under 1e-5 of the figure counts as solver noise, and a drift that does not shrink from one cycle to the next is unsettled. At 10 f_d the loop area settles by about a quarter of what is left in each cycle, so that run has 40 cycles; with 16 it printed a lobe ratio 1.5 % above the settled one. The check assumes one geometric decay: a slow second decay under a faster one can pass it, which `tests/test_measure.py` holds as a listed miss.

The measurements are tested in `tests/test_benches.py` on decks rendered from the same templates with the cell replaced by a known circuit from `tests/cases/benches/`, and a stand-in resistor for the mirror's nfet so that no models are loaded. An ideal capacitor gives a loop area of pi C w A^2 within 1 %, a resistor gives A^2/R peak power within 1 % with no loop, and a resistor with a capacitor across it gives the zero-crossing share w C / sqrt(1/R^2 + (w C)^2) within 2 %. Circuits just past each limit print 2.1 % share, 31 % lobe ratio, 0.31 V junction bias, 1.1 nA idle and 1.1 % drift. `tests/test_measure.py` holds the cases on hand-made waveforms.

The figures of `signoff run signoff/synapse.toml` on commit d396392 at every corner, with the margin of each row, are in the sizing notes (`doc/sizing.rst`, Margins), which hold the one table of them. Every row that gates is met at tt, ss_cold and ff_hot, and the closest is the lobe ratio at 16.61 % against 30 % at ff_hot. The pinch row is judged on the 40 mismatch samples at tt, and the pinch_corners row, which the specification added later, holds the same limit on the nominal cell at tt, ss_cold and ff_hot.

The largest idle current is the erased level at ff_hot, where M1 sees Vsg = VREF, and erase mode gives the same 0.070 nA. M1 in hvt cannot carry I_D at Vsg = VREF at any corner, so in emulate mode with no input M4 takes VC down to VSS and the cell draws close to what the erased level does (0.0632 nA at ff_hot in `make idle-mismatch` on commit 56deecf, sizing notes, Idle current over mismatch). The junction figure, 3.1 mV to 4.0 mV, comes from the start of each run: when the erase current falls, DECAY falls and couples VC that far below VSS through M4's gate-drain capacitance. Later every junction is reversed. The closest is PLUS's p+ at the input peak of 1.5 V against VNW at the corner's VDD, reversed by 0.1 V at ss_cold, 0.3 V at tt and 0.45 V at ff_hot, and VC stays at least 0.25 V above VSS in the last cycle (lowest VC in `make sweeps` on ea9866c). The retention row is missed at tt and ff_hot. It is a stretch row, listed in `signoff/pending`, and the sizing notes show why: at ff_hot the drift is the difference of M4's leakage out of VC and M1's drain junction into it, and at tt the net 22 fA out of VC, nearly all M4's channel, is 14 times what the row allows. The sizing notes also hold the frequency sweeps, the read disturb and the recorded attempts with the published circuit.

The two state-node faults of the plan, VC shorted to MINUS and VC shorted to VSS, are patches in `tests/faults/` that change both the schematic and the layout. signoff's faults check plants each in a copy and runs the lobe row, which each fails with a ratio of 988 % to 1005 % at every corner (`signoff run` on commit d396392), because the cell keeps no state and only its capacitive loop, which grows with frequency, is left.

`make gmin-check` repeats the sine, lobe and retention benches at every corner with gmin at 1e-18 S and 1e-17 S and writes `characterisation/gmin/results.md`. On commit a76751f the sine and lobe figures move by less than one part in a million, and the retention drift by at most 0.009 points (its README gives the detail).

## Guard-ring check

Extraction cannot see a guard ring, so the rings are checked on the GDS itself by `assmeris/measure/guard.py`, which runs under `$PYTHON_EXE` (the kit's Python with the klayout module) as signoff's guard bench. It takes every gate segment (diffusion under poly) as one transistor, a PMOS where it lies under the p+ implant and an NMOS under the n+ implant, and decides for each whether it is ringed.

| device | counts as ringed when |
|---|---|
| PMOS | a closed n-tap ring lies in the same n-well and encloses the gate, and that n-well lies inside a closed p-tap ring |
| NMOS | a closed p-tap ring encloses the gate and no n-well, and the gate is in no n-well |

A ring counts when its merged tap has a hole and carries at least one contact (licon). A gap of one grid step opens a ring, and so do sides that touch only at a corner. M4 lies in its own p-tap ring and in the cell's outer one, and the outer ring encloses the well, so only M4's own ring counts for it. The check prints `unringed_devices` (the guard_ring row) and `transistors_CELL` for each cell, and a line for every unringed device. It prints no figure and exits with an error when a GDS, its top cell or a layer that it needs is missing or empty, when a gate lies under both implants or neither, when a schematic cannot be read, or when the count of gate segments differs from the count of transistor lines in the cell's schematic (through every subcircuit that it places) or from the transistors of the netlist that signoff extracted from the same GDS. `make guard` runs it on the built layouts.

signoff's guard bench runs it on both layouts at once. The bench's netlist is the memristor's, so the read-out's count of gate segments is held to its schematic alone and not also to its extraction. In `signoff run signoff/synapse.toml` on commit 9c109e3 the check finds the 4 transistors of the memristor, M1 to M4 with one gate segment each, and the 214 of the read-out, one for each finger and dummy and two for the reference's segments (150 sink, 13 bias and tail, 10 in the pair, 2, 2 and 1 in the reference, switch and inverter, and 4, 25, 4, 2 and 1 in the well), both as counted by hand from the parameter sets, and 0 unringed. Three planted faults in `tests/faults/` each delete the tap and contacts of one ring of the memristor's layout generator and leave its straps and labels, and a fourth draws the read-out's NMOS ring into a layout that is thrown away. signoff's faults check catches each by the guard_ring row, with the counts by hand.

| fault | unringed devices |
|---|---|
| n-tap ring deleted | 3 (M1, M2, M3) |
| M4's p-tap ring deleted | 1 (M4) |
| outer p-tap ring deleted | 3 (M1, M2, M3) |
| read-out's NMOS ring deleted | 178 (every NMOS of the read-out, whose only other ring encloses the n-well) |

`tests/test_guard.py` draws its cases as small GDS files in each test's own temporary folder, because GDS is never committed, with their schematics in `tests/cases/guard/`. Among them are a PMOS in its ring, rings with a one-grid gap, a ring whose sides touch only at corners, a ring with no contact, a PMOS whose ring lies in another well, a well with no p-tap ring, an NMOS with and without its own ring inside an outer ring that encloses a well, two devices of which one is ringed in both orders of drawing and of place, a unit placed twice, and every refused input.

## Read-out amplifier

The read-out is a transimpedance amplifier that holds the crossbar's column at VREF. A two-stage Miller amplifier has its inverting input on COL and its non-inverting input on VREF, and Rf with Cf across it runs from OUT to FB, which the crossbar joins to COL. The input pair is nfet_01v8_lvt, and the load mirror and the second stage are pfet_01v8_lvt. The bias comes from a long nfet_01v8 with its gate on VREF, mirrored by PMOS into an nfet_01v8 diode that sets the tail and the second stage's sink, so the block has no bias port and needs no start-up circuit. In program mode PROG closes a transmission gate from OUT to FB, and the amplifier becomes a follower that holds COL at VREF while a row pulse drives up to 1 uA into the column. The schematic comes from `assmeris/cells/readout.py` and `templates/readout.spice.j2`, and the layout from the same parameter set in the same module.

| port | role |
|---|---|
| COL | inverting input, the column |
| FB | end of Rf and Cf, joined to COL in the crossbar; the loop bench breaks the loop here |
| OUT | output, VREF less the column current times the transresistance |
| VREF | non-inverting input and bias, 0.9 V, quiet |
| PROG | logic input, VDD in program mode |
| VDD | supply, and every n-well |
| VSS | ground and substrate |

| device | model | size (um) | role |
|---|---|---|---|
| MREF | nfet_01v8 | 1/24, two segments | bias reference, gate on VREF |
| MPD, MPM | pfet_01v8_lvt | 2/2 | diode and mirror of the reference |
| MND, MTAIL, MSINK | nfet_01v8 | 1/2 each, 1, 12 and 150 units | diode, tail and second-stage sink |
| MINN, MINP | nfet_01v8_lvt | 30/1, four fingers of 7.5/1 | input pair on COL and on VREF |
| MIND | nfet_01v8_lvt | 7.5/1, two | the pair's dummies, drain and source on TAIL, gate on VSS |
| MLD, MLM | pfet_01v8_lvt | 1/1 | load mirror |
| MLDD, MPBD | pfet_01v8_lvt | 1/1 and 2/2, two each | the mirrors' dummies, drain and source on the drain beside them, gate on VDD |
| MDRV | pfet_01v8_lvt | 1/1 each, 25 units | second stage |
| CC, RZ | cap_mim_m3_1, res_xhigh_po_0p35 | 17 x 17 (about 0.59 pF); 0.35/2.0 (about 14.5 kOhm) | Miller capacitor and its zero resistor |
| RF | res_xhigh_po_0p35 | 0.35/70.8 each, 8 in series (about 4.17 MOhm) | feedback resistor |
| CF | cap_mim_m3_1 | 9 x 9 (about 0.17 pF) | feedback capacitor |
| MSWN, MSWP | nfet_01v8_lvt, pfet_01v8_lvt | 10/0.5, two fingers of 5/0.5 | program switch from OUT to FB |
| MINVN, MINVP | nfet_01v8, pfet_01v8 | 0.42/0.5, 0.84/0.5 | inverter for the switch's PMOS gate |

The sizes are those of the read-out study (`doc/readout.rst`), which characterises the read-out at every corner, with Rf's temperature coefficient, over 40 mismatch samples and in program mode, and records the sizing attempts. The study raised the tail from 8 to 12 units and the second stage from 40 to 150 sink units on a 1/1 um load, for psrr and for the program-mode margin with the coefficient, at a supply current of 93.5 uA at tt. The switch is lvt, because with the signal at 0.9 V and VDD at 1.6 V a gate of nfet_01v8 and pfet_01v8 is barely on at ss_cold. The inverter and the switch are 0.5 um long, because the finger row's gate strap needs a gate of at least 0.33 um (licon.1 and licon.8a).

The weight levels are conductance targets at the 0.1 V read, 400, 150, 55 and 20 nS, fields of the memristor's operating point beside the stand-in levels of the memristor benches. At tt, ss_cold and ff_hot the erased cell lies above 400 nS, so the highest level is within its range: the psrr bench's meter puts the VC of 400 nS at 0.183, 0.045 and 0.328 V, above VSS (`signoff run signoff/synapse.toml` on commit 963b516, as in the table of the extracted read-out below). The write procedure itself is not built yet (step 7). At ss, -40 C with VDD and VNW at 1.95 V, a crossing that no bench runs, a probe of the extracted cell with VC forced to VSS, which is not among the project's runners and was not rerun, read the erased cell below 400 nS, so the 400 nS level cannot be written there. G of a written level follows the thresholds of M2 and M3 while VC is held, and the same probe found it changing strongly with temperature and with VNW, so levels are written and verified at the temperature and VNW at which they are read, and written again when either moves. Until the crossbar's weight table exists, the read-out's benches find the VC of a level themselves. A fourth cell, alone with its rows on ideal sources, has its VC forced by a source, and the control script bisects that VC until the cell carries the level's conductance times 0.1 V. The three cells on the column are then held at that VC through 1e9 H inductors, a short at DC and about 6e13 Ohm at 10 kHz.

| bench | circuit | stimulus | figures |
|---|---|---|---|
| psrr | COL and FB joined, three extracted cells at 400 nS with their rows at VREF + 0.1 V, DECAY at VSS, VNW and VREF quiet, 1 pF on OUT | 1 V AC on the read-out's VDD alone | `psrr_db` at 10 kHz; V(OUT), COL - VREF, the column current and each V(VC) |
| loop | as psrr with the loop broken between FB and COL by a voltage source and a current source, VDD quiet | one AC run from each source, 1 Hz to 1 GHz, in each of three cases: read with the cells at 20 nS, read at 400 nS, program mode (PROG at VDD) at 400 nS | `phase_margin_deg`, the least of the cases; each case's margin, crossover and DC figures |

Both are Jinja2 templates in `templates/benches/`, and `assmeris/measure/readout.py` reads what they write. The loop gain is Middlebrook's double injection, T = (Tv Ti - 1) / (Tv + Ti + 2). A case fails with no figure when its loop gain is below one at 1 Hz, is not negative feedback there, or crosses unity other than once. Either bench fails with no figure when the meter's search ends more than 0.1 % off the level, or when a held VC or the column current is more than 1 % off its level.

### Read-out layout

The layout (`doc/readout.rst`, Layout) stacks its rows in three regions: Rf at the bottom in a p-tap ring of its own, the NMOS rows and Rz in one p-tap ring that encloses no n-well, and the PMOS rows in one n-well on VDD with a closed n-tap ring, all inside an outer p-tap ring on VSS. Every transistor is a finger row of `assmeris/layout/fingers.py`: fingers on one diffusion with shared contacted columns, gates strapped in poly on lanes beside the diffusion, sources and drains on met2 tracks. The input pair is a common-centroid matched pair, A B B A in units of two fingers that share a drain, so every outer column is TAIL and the dummy at each end loads no drain. Rf and Rz are xhigh poly resistors of `assmeris/layout/resistor.py`, straight segments joined on li, drawn 0.16 um shorter than the schematic's l, because Magic extracts l from one contact slot to the other. The rows are right-aligned and each brings its nets out on met2 to a channel of one met3 trunk per net beside them. Cc and Cf lie over the second stage's sink rows on one met3 plate. The ports are labelled on the met3 trunks at the top edge of the cell, and VSS on the outer ring's top strap.

The figures of `signoff run signoff/synapse.toml` on commit 9c109e3, on the extracted read-out with three extracted cells:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| psrr at 10 kHz (dB, at least 40) | 56.71 | 54.56 | 55.73 |
| phase margin, read at 20 nS (degrees, crossover) | 89.9, 4.55 MHz | 94.1, 4.23 MHz | 85.2, 4.50 MHz |
| phase margin, read at 400 nS | 93.6, 4.21 MHz | 97.8, 3.92 MHz | 89.3, 4.15 MHz |
| phase margin, program mode (at least 60) | 79.9, 20.9 MHz | 79.8, 19.5 MHz | 73.4, 18.9 MHz |
| V(OUT) at full scale (V) | 0.400 | 0.324 | 0.476 |
| COL - VREF at full scale (mV) | 0.17 | 0.12 | 0.33 |
| column current at full scale (nA, 120 by the levels) | 119.9 | 119.9 | 119.7 |
| VC of 400 nS (V) | 0.183 | 0.045 | 0.328 |
| VC of 20 nS (V) | 0.422 | 0.232 | 0.622 |

| layout figure | value |
|---|---|
| readout.area_um2 | 9976.8 um2 |
| DRC (kit's KLayout deck and Magic's full rules) | no violation |
| LVS | 225 devices and 7 ports match |
| readout.wiring_fF | 600.6 fF |

Both rows are met on the extracted read-out at every corner and have left `signoff/pending`. On the schematic of the same commit the program-mode margin is 4.1 to 4.8 degrees higher and psrr 1.7 dB to 3.5 dB lower at tt and ss_cold (`make readout` and `make readout-extracted`, `doc/readout.rst`, Extracted read-out). Two planted faults guard the read-out. `tests/faults/cf_deleted.patch` leaves Cf out of the schematic and the layout, and signoff's faults check catches it by the stability row with 16.5 to 18.5 degrees. `tests/faults/readout_nmos_ring_deleted.patch` deletes the NMOS region's p-tap ring, and the guard_ring row catches it with 178 unringed devices, every NMOS of the read-out as counted by hand from the rows (150 + 13 + 10 + 2 + 2 + 1). Both from the run of commit 9c109e3. The program case of the loop bench holds the rows at the read voltage, so it does not show the loop while a pulse drives current through the switch into OUT. `make readout-program` runs that loop with up to an erased cell's current for a pulse at VDD, and the crossbar's write runs will cover it in the procedure (step 7). ngspice drops the temperature coefficient of the xhigh poly body, so Rf and Rz are at their 25 C value at ss_cold and ff_hot in these runs, and `signoff/pending` keeps a 'tool:' row for it with the figures of the stand-in run on the extracted read-out (70.4 degrees at worst).

The benches' operating point starts from COL at VREF and OUT at VREF / 2 (`.nodeset`). From ngspice's own start, with gmin at 1e-18 S, the psrr bench of `make readout` on the schematic at tt settled on a state with COL at 2.70 V, above the 1.8 V supply, which these sources cannot reach (two runs on a working copy before commit 9c109e3, where the pair had just been split into four fingers a side).

`tests/test_readout_benches.py` runs both benches on known circuits from `tests/cases/readout/`: a linear stand-in cell, G = 1 uS exp(-VC / 0.1 V), and stand-in read-outs built from ideal elements. A loop of two known poles gives the hand margin within 1 degree, and one just below 60 degrees prints 59.5. A loop with no unity crossing and one with a notch that crosses three times fail. A capacitive share of VDD on the reference input gives the hand PSRR within 0.1 dB, and a case at 39.9 dB prints under 40. With the hold inductors replaced by 1 TOhm the bench fails with no figure. `tests/test_readout_measure.py` holds the measurement on written files: each 1 % bound just inside and just past, the least margin in either order of the cases, and garbled and missing files.

The phase margin is checked once against a second simulation by `make loop-step` (`characterisation/loop_step`). A transient steps the voltage source and then the current source at the loop's break, and the two responses give the step of T / (1 + T) in the time domain, which is set beside the same step computed from the loop bench's T. In its run on commit c4fd539, with the sizes of the read-out study, the two overshoots agree within 1.47 points in every case at every corner for the design and two variants of lower margin, while taking 15 degrees of phase from T moves the computed overshoot by 6.6 to 39.2 points wherever the margin is below 75 degrees and some margin is left after the turn. On the two-pole loops of the tests the overshoot gives the margin back within 1 degree near 45 and near 60 degrees.

## Sizing study

`doc/sizing.rst` holds the sizing notes of the memristor: the published equations redone for the kit's devices, the discharge term, three recorded attempts with the published circuit alone, the choice of f_d, C, I_D and each W/L, the margins of every row, read disturb, the conductance spread and retention. Its figures come from runners under `characterisation/`, each with a README and a generated `results.md`. These runs are outside CI.

Every runner renders its decks from Jinja2 templates under `templates/characterisation/` (or the signoff benches' own), and runs each deck in a folder of its own under `build/characterisation/` through `assmeris.ngspice.simulate`. That removes the waveform files the deck will write, runs ngspice with one thread, and fails the run on a non-zero exit, a waveform file not written, or any log line of the one list `assmeris.ngspice.VOID` (an error, a failed measure, a step too small, a singular matrix, a node, vector or model that does not exist). A runner writes no table when any of its runs fails. The first line of each `results.md` names the command and the commit that it ran on. G and its slope against VC are measured only by the conductance runner, which writes `characterisation/conductance/conductance.json` with the digest of the extraction it ran on, and the disturb runner refuses a table of another extraction.

| command | runner | what it gives |
|---|---|---|
| `make devices` | `characterisation/devices` | Kp, abs(Vt), gamma and n of each flavour at the cell's sizes, against hand values from the model cards |
| `make published` | `characterisation/published` | the sine, lobe and idle benches on the published circuit without M4, three attempts |
| `make sweeps` | `characterisation/sweeps` | the sine bench from 102 Hz to 22 kHz at each corner, and `doc/sizing_frequency.png` |
| `make conductance` | `characterisation/conductance` | G and d ln G / d VC for a read above and below VREF at every corner and level (the table that the other studies read), G against the width of M2 and M3, and the untrimmed spread of G over 40 samples at tt |
| `make disturb` | `characterisation/disturb` | read disturb at every level and corner |
| `make idle-mismatch` | `characterisation/idle_mismatch` | the idle bench over 40 mismatch samples at every corner |
| `make leakage` | `characterisation/leakage` | M1 and M4 alone at the options compared for their flavour and size |
| `make hold` | `characterisation/hold` | the hold current out of VC by part, and the retention bench with a longer M4 |
| `make decay` | `characterisation/decay` | lobe ratio, zero-crossing share and peak power against f and I_D |
| `make sizing` | all of the above, and the review cases, the gmin check and the loop step below | |

## Use

| command | what it does |
|---|---|
| `make` | builds every netlist and layout into `build/` and runs `signoff run signoff/synapse.toml` |
| `make views` | builds netlists and layouts only |
| `make test` | runs the tests (pytest) |
| `make guard` | runs the guard-ring check on the built layouts |
| `make review-cases` | reruns the short review-case simulations of `characterisation/review_cases` |
| `make gmin-check` | extracts the memristor and reruns the gmin check of `characterisation/gmin` |
| `make loop-step` | compares the read-out's loop gain with a closed-loop step (`characterisation/loop_step`) |
| `make readout-study` | the read-out study of `doc/readout.rst`: `make readout`, `readout-extracted`, `readout-offset`, `readout-noise` and `readout-program`; `make readout-sizing` repeats its sizing attempts |
| `make readout-extracted` | the figures of `make readout` on the extracted read-out |
| `bash .ci/run` | what CI runs: installs, builds, tests, signs off and prints `signoff/pending` |

The project needs `signoff`, the sign-off command installed on this machine, together with Magic, Netgen, ngspice, KLayout, a Python with the klayout module in `$PYTHON_EXE` (`.ci/run` takes `/opt/eda/bin/python3` when it is unset) and the sky130A kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/synapse.toml` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

`signoff/synapse.limits.toml` is an exact copy of the team's locked specification, made once with `rsync -rl --exclude pending ../shared/lock/ .`; signoff compares it with the lock itself.

## Listed misses

A test case that fails stays in the suite, marked as a strict expected failure, so that it does not fail CI and an unexpected pass does.

| test | what it shows |
|---|---|
| `tests/test_measure.py::test_slow_second_decay_under_a_fast_one_is_unsettled` | the settle check sees only the faster of two decays in its last three cycles, so a slow second decay with 0.2 % still to go passes it |
| `tests/test_netlist.py::test_extraction_without_a_rule_fails` | `make -q` takes a file that the Makefile has no rule for as up to date, so the sizing runners would read such an extraction |
| `tests/test_readout_benches.py::test_loop_with_a_notch_between_sweep_points_fails` | the loop bench sweeps at 20 points a decade, so a dip of the loop gain below unity that is narrower than one step and lies between points is not seen, and the loop counts one crossing |

## CI

The last whole run of `.ci/run` on a clean clone of commit b374319 with an empty HOME took 163 s on 8 cores (build, 998 tests and the 3 listed misses, and signoff with DRC, LVS and extraction of the memristor and the read-out, the memristor benches, the psrr and loop benches on the extracted read-out, the guard bench on both layouts and the seven planted faults) and ended with SIGNOFF OPEN, exit status 0. A run of the same commit on a clean clone held to 2 cores with `taskset` took 244 s and ended the same way. The runners of `make sizing` are not part of CI. With `make -j3 sizing` they took 4 min 23 s on 8 cores on commit 56deecf. The runners of `make readout-study`, `make readout-sizing` and `make loop-step` are outside CI as well. On 8 cores `make readout` took 2 min 47 s and `make readout-extracted` 3 min 3 s side by side on commit 9c109e3, `make readout-offset` and `make readout-noise` under a minute each on that commit, and `make readout-program` 9 min and `make loop-step` 7 min on commit c4fd539.
