# Assmeris memristive synapse

A memristive synapse on SKY130 for an in-memory-computing block beside sky130 digital logic. The cell is the three-PMOS grounded memristor emulator of "New Zero Power Memristor Emulator Model and Its Application in Memristive Neural Computation" (Section II, Fig. 1), integrated with an on-chip cap_mim_m3_1 state capacitor. Three cells and a read-out amplifier will form a 3x1 crossbar that sums row voltage times cell conductance.

Every layout is drawn by our own Python layout-primitive library (`assmeris/layout`), which writes Magic 8.3 Tcl. Schematics come from Jinja2 SPICE templates (`templates/`) and are written apart from the layouts, so LVS compares two views of one parameter set.

## Status

| cell | schematic | layout | DRC | LVS | benches |
|---|---|---|---|---|---|
| memristor | yes | yes | clean | matches | none yet |
| readout | no | no | | | |
| crossbar3x1 | no | no | | | |

The memristor still has the sizes of Table 1 (Section III) of the emulator paper, with M1 in pfet_01v8, M2 and M3 in pfet_01v8_lvt and a 2 x 2 array of 15.5 um MiM units (about 2 pF). They are provisional until the sizing study. Every open item is listed in `signoff/pending`.

## Memristor cell

| port | role |
|---|---|
| PLUS | input, source of M1 and M2 |
| MINUS | grounded terminal (the column in the crossbar), source of M3 and the capacitor's bottom plate |
| VDD | bias of every n-well, draws only junction leakage |
| VSS | substrate, through the cell's p-tap ring |

The state node VC is labelled on met4 for the benches. M1 (11/27 um) is drawn as two 13.5 um segments and M3 (10.5/28 um) as two 14 um segments, because the kit's models bin L up to 20 um. M2 (60/4.5 um) is six 10 um fingers. The three devices share one n-well inside a closed n-tap ring, with two n-tap rungs between the device rows to keep every p+ diffusion within 15 um of a tap. The cell is enclosed by a closed p-tap ring on VSS. The capacitor lies on met3 and capm over the transistors.

memristor.area_um2 is 1715.6 um2, from `signoff run signoff/synapse.toml` on the committed sources (the run of .ci/run recorded below). The stretch row asks for 1155 um2.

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

The last whole run of `.ci/run` on a clean clone with an empty HOME took 5 s on 8 cores (build, 46 tests and signoff) and ended with SIGNOFF OPEN, exit status 0.
