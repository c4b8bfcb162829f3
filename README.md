# Assmeris memristive synapse

A memristive synapse on SKY130 for an in-memory-computing block beside sky130 digital logic. The cell is the three-PMOS grounded memristor emulator of "New Zero Power Memristor Emulator Model and Its Application in Memristive Neural Computation" (Section II, Fig. 1), integrated with an on-chip cap_mim_m3_1 state capacitor and a discharge NMOS, M4, which gives the state node the return path that the published circuit lacks on silicon. Three cells and a read-out amplifier will form a 3x1 crossbar that sums row voltage times cell conductance.

Every layout is drawn by our own Python layout-primitive library (`assmeris/layout`), which writes Magic 8.3 Tcl. Schematics come from Jinja2 SPICE templates (`templates/`) and are written apart from the layouts, so LVS compares two views of one parameter set.

## Status

| cell | schematic | layout | DRC | LVS | benches |
|---|---|---|---|---|---|
| memristor | yes | yes | clean | matches | none yet |
| readout | no | no | | | |
| crossbar3x1 | no | no | | | |

The memristor has provisional sizes, taken from the scratch decks of the plan (Memristive synapse on SKY130, section Memristor cell) until the sizing study: M1 pfet_01v8 2/20 um, M2 and M3 pfet_01v8_lvt 0.84/8 um, M4 nfet_01v8 1/10 um, and a 2 x 2 array of 15.5 um MiM units (about 2 pF). Every open item is listed in `signoff/pending`.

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

## Use

| command | what it does |
|---|---|
| `make` | builds every netlist and layout into `build/` and runs `signoff run signoff/synapse.toml` |
| `make views` | builds netlists and layouts only |
| `make test` | runs the tests (pytest) |
| `make review-cases` | reruns the short review-case simulations of `characterisation/review_cases` |
| `bash .ci/run` | what CI runs: installs, builds, tests, signs off and prints `signoff/pending` |

The project needs `signoff`, the sign-off command installed on this machine, together with Magic, Netgen, ngspice, KLayout and the sky130A kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/synapse.toml` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

`signoff/synapse.limits.toml` is an exact copy of the team's locked specification, made once with `rsync -rl --exclude pending ../shared/lock/ .`; signoff compares it with the lock itself.

## CI

The last whole run of `.ci/run` on a clean clone with an empty HOME took 8 s on 8 cores (build, 60 tests and signoff) and ended with SIGNOFF OPEN, exit status 0.
