# Read-out at every corner

The read-out's schematic is characterised at tt, ss_cold and ff_hot, so that its sizes are settled before the layout freezes them. The figures feed doc/readout.rst.

```
make readout
```

This extracts the memristor if its netlist is out of date and runs `python3 characterisation/readout/run.py`, which writes `results.md`. The same study runs on the read-out's layout with

```
make readout-extracted
```

which extracts the read-out and the memristor where their netlists are out of date and writes `results-extracted.md` (see Extracted read-out).

## Method

Each corner runs five decks on the read-out's schematic, rendered from `assmeris.cells.readout.PARAMS`, with the kit's models at the corner and 1 pF on OUT:

| deck | what it gives |
|---|---|
| the project's psrr bench | PSRR at 10 kHz, OUT at full scale, COL - VREF at full scale, and R_T = (VREF - V(OUT)) / I_col from the bench's held level of three cells at 400 nS with every row at the 0.1 V read |
| the project's loop bench | the phase margin and crossover of each of its three cases |
| `templates/characterisation/readout_gain.sp.j2` | open-loop gain against column current |
| `templates/characterisation/readout_settle.sp.j2` | 0.5 % settling of OUT when every row steps to the read and back |
| `templates/characterisation/readout_rf.sp.j2` | Rf's eight segments alone at the corner |

The gain deck opens the loop at AC only. A 1e9 H inductor joins COL to FB, so the loop sets the operating point, and 1 F from each to ground holds both at AC ground, so OUT drives Rf and Cf into ground as it does into the closed loop's virtual ground. A 1 V AC source in series with the VREF input drives the amplifier. An ideal current source on FB stands for the column and steps from 0 to 300 nA in 5 nA steps, past the current that takes OUT to ground at the corner with the lowest Rf. At each step an operating point gives V(OUT), V(COL), the supply current and the drain currents of the reference, one tail unit and one sink unit of the second stage (the tail and sink currents are the unit's times the count of units), and an AC sweep from 1 Hz to 1 GHz gives the DC gain (at 1 Hz, where the phase must be within 1 degree of zero) and the unity-gain frequency. The OUT at which the DC gain has fallen to half its value with no column current is interpolated along the sweep.

The settling deck closes the loop on three extracted cells, each state node held through the bench's inductor, whose current stays at its operating-point value over the run, so VC floats as it does in a read. Every row steps from VREF to the 0.1 V read at 1 us with a 10 ns edge and back after 10 us, and the run ends at 21 us. The settling time is the time from the edge to the last instant at which OUT lies outside 0.5 % of its step around its final value, which is the mean over the last tenth of the phase and must itself stay within the band. Two cases run, all three cells at 400 nS and at 20 nS. The deck runs at reltol = 1e-4, because 1e-5 stopped at ff_hot with a time step too small 0.1 ns into the run. At tt the two gave the same settling times to 1 ns.

Rf's value is the chain's resistance with 1 V across it at the corner, as the kit's model gives it, which is at its 25 C value (see below).

## Rf's temperature coefficient

The kit's xhigh poly body is a behavioural resistor whose model carries tc1 = -1.47e-3 - 5e-7 rs /K (rs being the corner's sheet resistance parameter) and tc2 = 2.7e-6 /K2 about 25 C, and ngspice drops both. The stand-in evaluates the two expressions at each corner as source values inside ngspice, forms the factor 1 + tc1 dT + tc2 dT2 at the corner's temperature, and draws Rf's segments and Rz longer or shorter by it. The length is found from the resistance at the drawn length and at twice it, taking the resistance as affine in length, and rounded to the 5 nm grid, because the read-out's schematic takes no other length. The run fails unless the resistor drawn at the new length reads the factor times its old value within 0.1 % plus the share of half a grid step. The psrr and loop benches then run again at ss_cold and ff_hot. Rz is scaled too, because it is the same kind of resistor and sets the compensation zero.

The kit's tc1 depends on the sheet resistance, which gives -2.62e-3 /K at ss_cold and -2.32e-3 /K at ff_hot, not the -1.47e-3 /K of its constant term alone.

## Extracted read-out

With `--extracted` the runner includes `build/extracted/readout.spice` in every deck in place of the schematic. That netlist is written by `signoff extract signoff/synapse.toml readout` from the layout. It is flat, keeps the schematic's ports and most of its net names, numbers the devices X0, X1 and so on, and adds the wiring capacitance. The decks, benches, corners, measurements and the drawn Rf chain are those of the schematic's run, and the runs go to `build/characterisation/readout/extracted/`. The netlist is taken only while `make -q build/extracted/readout.spice` finds it up to date, as for the memristor's, so a stale or missing one stops the run with the reason before any deck runs.

The temperature stand-in rewrites the extracted netlist itself. Rf's segments and Rz are recognised by their drawn lengths (`rf_l` and `rz_l` within 1 ppm) on the `sky130_fd_pr__res_xhigh_po_0p35` lines, and their `l=` is set to the scaled length. The run fails when the netlist does not hold exactly `rf_segments` lines of Rf and one of Rz, or when a line of that resistor has a length that is neither or no single readable `l=`. The same check runs on the drawn lengths before the study starts.

The following figures are not measured on the extracted netlist, because they come from probes of named devices (`@m.xdut.xmref_0_0.msky130_fd_pr__nfet_01v8[id]` and the like) and the extraction renumbers the devices:

- reference, tail and sink currents
- the tail's and the input pair's Vds - Vdsat

results-extracted.md lists them and leaves them out of its table, and results.md gives them for the schematic.

## Checks

The runner stops with an error and writes nothing when ngspice reports an error, a measurement fails, a level is not held or the extracted netlist is stale. tests/test_readout_study.py holds each measurement on known curves: the gain and unity-gain frequency of a one-pole response, the half-gain interpolation, the settling time of an exponential step against tau ln 200, the reading of the kit's body model, the temperature factor and the affine length, with a case just past each bound and missing or garbled files. They also hold the rewrite of the extracted Rf and Rz lines (a count one short or one over, a length just past the tolerance, a garbled or missing `l=`), the refusal of a stale or missing extracted read-out, and the extracted mode's table without the probed figures. Every run has its own folder under `build/characterisation/readout/`, one ngspice thread and gmin = 1e-18 S, and three corners run at once.

## Comparison with a second calculation

R_T from the psrr bench's full-scale point is set beside the resistance of the drawn chain alone at each corner. In the run named in results.md the two agree within about 0.1 %, as they must for a loop gain above 60 dB. The settling time's measurement is held to the closed form of an exponential in the tests.
