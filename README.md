# Assmeris memristive synapse

A memristive synapse on SKY130 for an in-memory-computing block beside sky130 digital logic. The cell is the three-PMOS grounded memristor emulator of "New Zero Power Memristor Emulator Model and Its Application in Memristive Neural Computation" (Section II, Fig. 1), integrated with an on-chip cap_mim_m3_1 state capacitor and a discharge NMOS, M4, which gives the state node the return path that the published circuit lacks on silicon. Three cells and a read-out amplifier will form a 3x1 crossbar that sums row voltage times cell conductance.

Every layout is drawn by our own Python layout-primitive library (`assmeris/layout`), which writes Magic 8.3 Tcl. Schematics come from Jinja2 SPICE templates (`templates/`) and are written apart from the layouts, so LVS compares two views of one parameter set.

## Status

| cell | schematic | layout | DRC | LVS | guard rings | benches |
|---|---|---|---|---|---|---|
| memristor | yes | yes | clean | matches | 4 of 4 transistors ringed | idle, sine, lobe, retention |
| readout | no | no | | | | |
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

memristor.area_um2 is 1089.5 um2, from `signoff run signoff/synapse.toml` on the committed sources (the run of .ci/run recorded below), so the stretch area row (1155 um2) is met.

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

The largest idle current is the erased level at ff_hot, where M1 sees Vsg = VREF, and erase mode gives the same 0.070 nA. M1 in hvt cannot carry I_D at Vsg = VREF at any corner, so in emulate mode with no input M4 takes VC down to VSS and the cell draws close to what the erased level does (0.0632 nA at ff_hot in `make disturb`, sizing notes, Idle current over mismatch). The junction figure, 3.1 mV to 4.0 mV, comes from the start of each run: when the erase current falls, DECAY falls and couples VC that far below VSS through M4's gate-drain capacitance. Later every junction is reversed. The closest is PLUS's p+ at the input peak of 1.5 V against VNW at the corner's VDD, reversed by 0.1 V at ss_cold, 0.3 V at tt and 0.45 V at ff_hot, and VC stays at least 0.25 V above VSS in the last cycle (lowest VC in `make sweeps` on ea9866c). The retention row is missed at tt and ff_hot. It is a stretch row, listed in `signoff/pending`, and the sizing notes show why: at ff_hot the drift is the difference of M4's leakage out of VC and M1's drain junction into it, and at tt the net 22 fA out of VC, nearly all M4's channel, is 14 times what the row allows. The sizing notes also hold the frequency sweeps, the read disturb and the recorded attempts with the published circuit.

The two state-node faults of the plan, VC shorted to MINUS and VC shorted to VSS, are patches in `tests/faults/` that change both the schematic and the layout. signoff's faults check plants each in a copy and runs the lobe row, which each fails with a ratio of 988 % to 1005 % at every corner (`signoff run` on commit d396392), because the cell keeps no state and only its capacitive loop, which grows with frequency, is left.

`make gmin-check` repeats the sine, lobe and retention benches at every corner with gmin at 1e-18 S and 1e-17 S and writes `characterisation/gmin/results.md`. On commit a76751f the sine and lobe figures move by less than one part in a million, and the retention drift by at most 0.009 points (its README gives the detail).

## Guard-ring check

Extraction cannot see a guard ring, so the rings are checked on the GDS itself by `assmeris/measure/guard.py`, which runs under `$PYTHON_EXE` (the kit's Python with the klayout module) as signoff's guard bench. It takes every gate segment (diffusion under poly) as one transistor, a PMOS where it lies under the p+ implant and an NMOS under the n+ implant, and decides for each whether it is ringed.

| device | counts as ringed when |
|---|---|
| PMOS | a closed n-tap ring lies in the same n-well and encloses the gate, and that n-well lies inside a closed p-tap ring |
| NMOS | a closed p-tap ring encloses the gate and no n-well, and the gate is in no n-well |

A ring counts when its merged tap has a hole and carries at least one contact (licon). A gap of one grid step opens a ring, and so do sides that touch only at a corner. M4 lies in its own p-tap ring and in the cell's outer one, and the outer ring encloses the well, so only M4's own ring counts for it. The check prints `unringed_devices` (the guard_ring row) and `transistors_CELL` for each cell, and a line for every unringed device. It prints no figure and exits with an error when a GDS, its top cell or a layer that it needs is missing or empty, when a gate lies under both implants or neither, when a schematic cannot be read, or when the count of gate segments differs from the count of transistor lines in the cell's schematic (through every subcircuit that it places) or from the transistors of the netlist that signoff extracted from the same GDS. `make guard` runs it on the built layouts.

In `signoff run signoff/synapse.toml` on commit 9220d01 (the clean-clone run of .ci/run recorded below) the check finds the 4 transistors of the memristor, M1 to M4 with one gate segment each as counted by hand from the parameter set, and 0 unringed. Three planted faults in `tests/faults/` each delete the tap and contacts of one ring in the layout generator and leave its straps and labels. signoff's faults check catches each by the guard_ring row, with the counts by hand.

| fault | unringed devices |
|---|---|
| n-tap ring deleted | 3 (M1, M2, M3) |
| M4's p-tap ring deleted | 1 (M4) |
| outer p-tap ring deleted | 3 (M1, M2, M3) |

`tests/test_guard.py` draws its cases as small GDS files in each test's own temporary folder, because GDS is never committed, with their schematics in `tests/cases/guard/`. Among them are a PMOS in its ring, rings with a one-grid gap, a ring whose sides touch only at corners, a ring with no contact, a PMOS whose ring lies in another well, a well with no p-tap ring, an NMOS with and without its own ring inside an outer ring that encloses a well, two devices of which one is ringed in both orders of drawing and of place, a unit placed twice, and every refused input.

## Sizing study

`doc/sizing.rst` holds the sizing notes of the memristor: the published equations redone for the kit's devices, the discharge term, three recorded attempts with the published circuit alone, the choice of f_d, C, I_D and each W/L, the margins of every row, read disturb, the conductance spread and retention. Its figures come from runners under `characterisation/`, each with a README and a generated `results.md`. These runs are outside CI.

| command | runner | what it gives |
|---|---|---|
| `make devices` | `characterisation/devices` | Kp, abs(Vt), gamma and n of each flavour at the cell's sizes, against hand values from the model cards |
| `make published` | `characterisation/published` | the sine, lobe and idle benches on the published circuit without M4, three attempts |
| `make sweeps` | `characterisation/sweeps` | the sine bench from 102 Hz to 22 kHz at each corner, and `doc/sizing_frequency.png` |
| `make disturb` | `characterisation/disturb` | read disturb at every level and corner, and the idle bench over 40 mismatch samples |
| `make conductance` | `characterisation/conductance` | G against the width of M2 and M3, and the untrimmed spread of G over 40 samples at tt |
| `make choices` | `characterisation/choices` | the options compared for M1, M4, the read voltage and I_D, the hold current out of VC by part, and the retention bench with a longer M4 |
| `make sizing` | all of the above | |

## Use

| command | what it does |
|---|---|
| `make` | builds every netlist and layout into `build/` and runs `signoff run signoff/synapse.toml` |
| `make views` | builds netlists and layouts only |
| `make test` | runs the tests (pytest) |
| `make guard` | runs the guard-ring check on the built layouts |
| `make review-cases` | reruns the short review-case simulations of `characterisation/review_cases` |
| `make gmin-check` | extracts the memristor and reruns the gmin check of `characterisation/gmin` |
| `bash .ci/run` | what CI runs: installs, builds, tests, signs off and prints `signoff/pending` |

The project needs `signoff`, the sign-off command installed on this machine, together with Magic, Netgen, ngspice, KLayout, a Python with the klayout module in `$PYTHON_EXE` (`.ci/run` takes `/opt/eda/bin/python3` when it is unset) and the sky130A kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/synapse.toml` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

`signoff/synapse.limits.toml` is an exact copy of the team's locked specification, made once with `rsync -rl --exclude pending ../shared/lock/ .`; signoff compares it with the lock itself.

## Listed misses

A test case that fails stays in the suite, marked as a strict expected failure, so that it does not fail CI and an unexpected pass does.

| test | what it shows |
|---|---|
| `tests/test_measure.py::test_slow_second_decay_under_a_fast_one_is_unsettled` | the settle check sees only the faster of two decays in its last three cycles, so a slow second decay with 0.2 % still to go passes it |
| `tests/test_netlist.py::test_extraction_without_a_rule_fails` | `make -q` takes a file that the Makefile has no rule for as up to date, so the sizing runners would read such an extraction |

## CI

The last whole run of `.ci/run` on a clean clone of commit c07af74 with an empty HOME took 45 s on 8 cores (build, 527 tests and the 2 listed misses, and signoff with the memristor benches, the guard bench and the five planted faults) and ended with SIGNOFF OPEN, exit status 0. A run of commit 9220d01 held to 2 cores with `taskset` took 63 s. The sizing runners of `make sizing` are not part of CI.
