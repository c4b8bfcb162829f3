Design review
=============

We keep this table for the findings R1 to R9 of the design review of the plan. Each row gives the failing case, the severity that the review gave it, the fix that is taken or planned, and the test or run that covers it. Most of these tests are not built yet, and for those the row names the step of the plan's order of work that will supply them. The first step, the memristor cell through layout and sign-off in CI, shows only the two points given under R1 and R2. The second table holds the five cases raised in a second review of the plan, which was made by reading the plan and the specification. Cases 1, 2 and 5 were run once at tt on the provisional cell by ``python3 characterisation/review_cases/run.py``, whose figures are in ``characterisation/review_cases/results.md``.

.. list-table:: Design review findings
   :header-rows: 1
   :widths: 5 28 8 31 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the wells on PLUS or MINUS, some p+ diffusion of M1 to M3 is forward-biased during each sine cycle, whatever the sizing. The junction clamps and discharges VC and injects into the substrate through a vertical PNP that the models do not show.
     - high
     - Taken in the cell. Every n-well is tied to VDD (at least 1.6 V, above the 1.5 V input peak), so that each diffusion-to-well junction is reverse-biased at every corner.

       Planned. The sizing study (step 4) redoes the equations with the body effect and reports the conductance against VDD. If VC needs a discharge path, it is a drawn and modelled device path and not a forward-biased junction.
     - Shown now. The schematic template ``templates/memristor.spice.j2`` ties every PMOS body to VDD, and signoff's lvs check matches the layout to that netlist.

       Still to come with the memristor benches (step 2): the junction_bias row of the sine and lobe benches at every corner and both frequencies, and the idle bench at ff_hot with VC at its highest level.
   * - R2
     - M1 and M2 share source, gate, well and device flavour, so a read with PLUS above VREF also charges VC through M1. The stored weight then decays within microseconds, well inside the read-out's settling time.
     - high
     - Planned. The sizing study sets a write threshold above the read voltage (for example M1 in ``pfet_01v8`` with M2 and M3 in ``pfet_01v8_lvt``, or reads below VREF). The read drift Delta G / G = I_M1 t_read / (C n UT) must stay at or below 1 % at ff_hot. The datasheet states the read voltage, the read duration and the reads allowed between writes. The weight table and the mac bench use the same read timing, and the MAC error is taken at the end of the read window.

       A first step is in the cell, which has M1 in ``pfet_01v8`` and M2 and M3 in ``pfet_01v8_lvt``. Its sizes are still those of Table 1 (Section III) of *New Zero Power Memristor Emulator Model and Its Application in Memristive Neural Computation* and are provisional.
     - A read-disturb run that holds the read for 100 read windows and compares the drift of G with C n UT / (rho I_read), sizing study (step 4).

       The mac bench measured at two instants of the read window, crossbar mac bench (step 6).
   * - R3
     - A PMOS lvt input pair leaves its tail about 0.02 V at ss_cold with VDD at 1.6 V. At ff_hot, levels held as fixed VC and a feedback resistor some 30 % low would push OUT about 1.7 V below VREF, which clips and lets COL leave VREF.
     - high
     - Planned. The read-out uses an NMOS lvt input pair, with the tail headroom checked at ss_cold. The weight levels are conductance targets, the same at every corner, and the weight table holds the VC of each level per corner. The feedback resistor is sized with res low for the largest column current at any corner.
     - The mac bench at ss_cold and ff_hot with every cell at its highest level, printing the smallest V(OUT) and the largest \|V(COL) - VREF\|, crossbar mac bench (step 6).

       An operating-point report of the tail's vds against vdsat at ss_cold, read-out psrr and loop benches (step 5).
   * - R4
     - The 2 to 3 pF that the cells put on COL and the MOhm feedback resistor leave the loop with a phase margin of a few degrees at the lowest levels. An .ac run still prints a finite PSRR for such a loop.
     - medium
     - Planned. A MiM capacitor across the feedback resistor, sized at ss_cold with res and cap high and the cells at their lowest level. A new row, stability, holds the phase margin at 60 degrees or more.
     - The loop bench (compared once with the two-pole hand value) and a row-step transient that prints the overshoot, read-out psrr and loop benches (step 5).
   * - R5
     - M2 and M3 are in series, so halving the width of M2 at the paper's sizes moves G by only about 2.7 %. That is inside the 5 % MAC row, and with the cell mismatch the fault would be caught only by chance.
     - medium
     - Planned. The planted fault halves the width of the triode device that dominates the conductance. The sizing notes give the sensitivity to the other device's width, (a2 + a3) / (2 a2 + a3) with a = L/W. The design is not changed to catch the fault.
     - Signoff's faults check with the width fault planted, at every corner, crossbar mac bench (step 6).

       A hand check of the series formula against the cell's G with the width halved at tt, sizing study (step 4).
   * - R6
     - The current of an lvt device at ff_hot is about 340 times that at ss_cold at Vsg = 0.5 V. Pinch at ss_cold limits f_d from above and the lobe edge at ff_hot limits it from below, and with every device in lvt no f_d is left between them.
     - high
     - Planned. The sizing study sweeps frequency at all three locked corners before choosing f_d, and prefers an operating point with a small corner spread of the conductance. The weak M1 of R2 lowers the lobe edge. If no sizing opens the window, the rows that cannot be met are recorded as out of reach with the analysis and three recorded attempts, and stay printed as unmet with their best figures.
     - The sine and lobe benches swept over frequency at tt, ss_cold and ff_hot, plotted in the sizing notes with the chosen f_d marked, sizing study (step 4).
   * - R7
     - The idle current flows out of PLUS when VC is above VREF, so a signed figure passes by being negative. The guard-ring count reads 0 and passes when the script finds no transistor at all.
     - medium
     - Planned. The idle figure is the largest magnitude of the input current over its window. The guard check counts the transistors in each layout and fails when the count differs from the schematic's, or when a file or cell is missing.
     - Guard cases in ``tests/cases``. An empty GDS and a wrong top cell must fail, and a ring with a one-grid gap must count as unringed, guard-ring check (step 3).

       An idle case with a small negative current, which must pass, memristor benches (step 2).
   * - R8
     - Levels that carry read current hold VC below VREF, so M1 conducts in idle and the stored level leaks away. With lvt devices the idle current exceeds the 1 nA row at ff_hot, and the pattern bench fails there unless each cell is read within about 1 us of its write.
     - high
     - Planned. M1 is made weak as R2 asks, with its leakage at ff_hot counted in the budget. The idle bench runs over every level and not only the highest.
     - The idle bench swept over the levels at tt and ff_hot, memristor benches (step 2) with the sizes of the sizing study (step 4).

       The pattern bench at ff_hot, crossbar mac bench (step 6).
   * - R9
     - The cells' conductance raises the read-out's noise gain to 1 + Rf g_col. With fixed-VC levels that gain is about 4 at tt and 25 at ff_hot, and PSRR at 10 kHz falls to about 28 dB and 12 dB against the 40 dB row.
     - high
     - Planned. Conductance-target levels (R3) bound the column current at every corner. The psrr bench loads COL with three cells at their highest level, and the loop bench runs at the lowest and the highest levels. The amplifier's own supply rejection at 10 kHz is set to 40 dB plus 20 log10 of the largest noise gain.
     - The psrr bench at every corner with the highest levels, read-out psrr and loop benches (step 5).

       The mac bench at ff_hot with the full-scale input vector, printing the smallest V(OUT), crossbar mac bench (step 6).

.. list-table:: Second review of the plan
   :header-rows: 1
   :widths: 5 35 22 38

   * - Case
     - Failing case
     - Applies to
     - Status
   * - 1
     - Supply ripple reaches the n-wells through VDD and moves the stored conductance by the body effect. With the rows at VREF the cells carry no current, so the psrr bench cannot see the change and can pass.
     - memristor cell wells, psrr bench, mac bench
     - Held in simulation. With VC held at 0.40 V at tt, G falls by 15.6 % when VDD rises from 1.80 V to 1.85 V (review case 1 run, ``characterisation/review_cases``).

       Still open (listed). The cell's wells are on VDD as R1 asks. Whether the wells need a separate well-bias port is decided by the sizing study (step 4). The psrr bench must run with every row at its largest read voltage. The case is on the pending list.
   * - 2
     - M1's source is VC during a write and PLUS at VREF in idle, so with M1's gate on any fixed node the cell cannot write a low VC and then hold it.
     - memristor cell (M1 gate), sine and lobe benches, pattern bench
     - Held. With M1's gate on VC, M1 turns off whenever PLUS is below VC, so no path pulls VC down and a low level cannot be written at all (found by reasoning, not simulated). The hold itself is slow at tt: VC rises 65 uV in 10 ms with gmin at 1e-18 S, half of it from well leakage at M1's drain diffusion, which no gate connection removes (review case 2 run).

       Still open (listed). The provisional cell keeps M1's gate on VC, as in Fig. 1 (Section II) of the emulator paper. The sizing study (step 4) must decide the gate connection, possibly with a write line port, and the pattern bench (step 6) must write the cells one after another.
   * - 3
     - The mac bench sums the row currents, so an error at OUT (a feedback resistor 30 % low at ff_hot, or OUT not yet settled) never reaches the MAC figure.
     - mac bench
     - Not built yet. The mac bench will compute the column current from V(OUT) at the end of the read, with one datasheet transresistance for every corner.
   * - 4
     - Row pulses of fixed count cannot write the conductance levels, and the mac bench avoids this by presetting VC.
     - weight table, mac bench, pattern bench
     - Not built yet. Cells will be written by pulse and read-back with one procedure at every corner and from any old level, and the MAC figure will be the worse of the preset run and the written run.
   * - 5
     - The default ngspice gmin of 1e-12 S across each junction can act as the missing return path of VC, and give a lobe and a retention figure that silicon would not show.
     - memristor benches (idle, sine, lobe, retention)
     - Held in simulation. Under a 70 Hz sine at tt the default gmin feeds 1.24 pA into VC, lifts the mean VC by 5.2 mV per cycle (3.15 pF on the node, not 2 pF) and lowers the peak current by 25 % after five cycles, against 0.11 mV per cycle with 1e-18 S (review case 5 run).

       Not built yet. The memristor benches will set gmin to 1e-18 S and check once per corner that the sine, lobe and retention figures do not move when gmin is raised ten times.
