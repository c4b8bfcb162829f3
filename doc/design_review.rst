Design review
=============

We keep this table for the findings R1 to R9 of the design review of the plan (Memristive synapse on SKY130). Each row gives the failing case, the severity that the review gave it, the fix that is taken or planned, and the test or run that covers it. Most of these tests are not built yet, and for those the row names the step of the plan's order of work that will supply them. The memristor cell through layout and sign-off in CI (step 1) and its revision with the discharge NMOS M4 (step 2) show the points given under R1 and R2. The memristor benches (step 3) run R1 and R8, take the idle half of R7, and run case 5 of the second review. The sizing study (step 4, ``doc/sizing.rst``) takes R2, R5, R6, R8 and R12 as far as the cell alone can. The guard-ring check (step 5) takes the other half of R7, and R13. The figures come from ``signoff run signoff/synapse.toml`` on commit a76751f, from ``make gmin-check`` (``characterisation/gmin/results.md``) and from the sizing study's runners in ``characterisation/``.

The second table holds the five cases raised in a second review of the plan, which was made by reading the plan and the specification. Cases 1, 2 and 5 were first run once at tt on the cell of Table 1 (Section III) of *New Zero Power Memristor Emulator Model and Its Application in Memristive Neural Computation*, with its wells on VDD and no M4, in the review-case run committed with f8c59cb. They were run again on the revised cell by ``python3 characterisation/review_cases/run.py``, whose figures are in ``characterisation/review_cases/results.md``. The third table holds the findings R10 to R14 of the review of the revised plan, and the fourth the findings R15 to R19 of the review of the read-out and write plan. The read-out's schematic with its psrr and loop benches (step 6) takes R3, R4, R9, R17 and R18 as far as the schematic can, with three extracted cells on its column. The read-out study (``doc/readout.rst``, step 6) sizes it at every corner and runs R9, R14, R17 and R18 further with the runners ``make readout``, ``make readout-sizing``, ``make readout-noise`` and ``make readout-program``.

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
     - Taken in the cell. Every n-well is tied to the well-bias port VNW, which is at the corner's VDD (at least 1.6 V, above the 1.5 V input peak), so that each diffusion-to-well junction is reverse-biased at every corner. The discharge path of VC is M4, a drawn and modelled nfet_01v8 from VC to VSS, and not a forward-biased junction.

       Taken in the sizing study. The equations are redone with the body effect of the wells on VNW, measured for each flavour by ``make devices``. G against VNW is for the datasheet (step 8).
     - Shown now. The cell's parameter set ties every PMOS body to VNW and M4's body to VSS, the schematic tests check it, and signoff's lvs check matches the layout to that netlist.

       Run by the sine bench, which prints the largest forward bias of every junction of the cell over the whole run at f_d and 10 f_d, on the extracted netlist. The figure is 3.5 mV at tt, 3.1 mV at ss_cold and 4.0 mV at ff_hot, from the start of the run, where the end of the erase couples VC a few mV below VSS. In the last two cycles every junction is reversed, by at least 0.1 V (PLUS at its 1.5 V peak against VNW at ss_cold). The idle bench runs at every corner over every level and the erased level, the highest conductance, and gives 0.070 nA at ff_hot at the erased level.
   * - R2
     - M1 and M2 share source, gate, well and device flavour, so a read with PLUS above VREF also charges VC through M1. The stored weight then decays within microseconds, well inside the read-out's settling time.
     - high
     - Taken in the cell by the sizing study. M1 is ``pfet_01v8_hvt`` (2/20 um), whose threshold is 0.61 V above that of M2 and M3 in ``pfet_01v8_lvt`` at tt, and which leaks 6 times less than ``pfet_01v8`` at the read bias at ff_hot. The read is 0.1 V above VREF for 20 us. With the stand-in levels at fixed VC, the highest level (VC = 0.1 V) allows 2 reads between writes at ff_hot, the next 24, and the others more than 100. With conductance-target levels the top level of the weight table sets the reads allowed: at ff_hot the 594 nS that ss_cold reaches at its erased level sits between VC = 0.2 V and 0.3 V (24 to more than 100 reads), and 212 nS between 0.4 V and 0.5 V (more than 100). A read below VREF, which cuts M1's current at ff_hot about 300 times, is held in reserve. The datasheet states the read voltage, the read duration and the reads allowed between writes. The weight table and the mac bench use the same read timing, and the MAC error is taken at the end of the read window (step 7).
     - Run. ``make disturb`` holds the read for 100 windows of 20 us at every level and corner and compares the drift with I_M1 t_read / (C n UT), which overstates it 8 to 9 times at the highest levels, where the M2/M3 stack is in strong inversion. With the measured d ln G / d VC the hand value is within 16 % of the run (sizing notes, Read disturb).

       The mac bench measured at two instants of the read window, crossbar mac bench (step 7).
   * - R3
     - A PMOS lvt input pair leaves its tail about 0.02 V at ss_cold with VDD at 1.6 V. At ff_hot, levels held as fixed VC and a feedback resistor some 30 % low would push OUT about 1.7 V below VREF, which clips and lets COL leave VREF.
     - high
     - Taken in the read-out's schematic. The input pair is nfet_01v8_lvt, 30/1 um in two fingers. The weight levels are conductance targets at the 0.1 V read (400, 150, 55 and 20 nS), fields of the memristor's operating point, and the psrr and loop benches find the VC of the highest and the lowest level at each corner on a cell alone. The weight table of the crossbar replaces that search (step 7).
     - The mac bench at ss_cold and ff_hot with every cell at its highest level, printing the smallest V(OUT) and the largest \|V(COL) - VREF\|, crossbar mac bench (step 7).

       Run on the read-out's schematic. The psrr bench holds three extracted cells at 400 nS, found at each corner by the bench's own search on a fourth cell (VC of 0.183 V at tt, 0.045 V at ss_cold and 0.328 V at ff_hot). In ``signoff run signoff/synapse.toml`` on commit 961bb53 it prints V(OUT) of 0.400 V, 0.325 V and 0.476 V, COL 0.27 mV, 0.20 mV and 0.44 mV above VREF, and a column current of 119.8 nA, 119.9 nA and 119.6 nA against 120 nA. The input pair is nfet_01v8_lvt.

       An operating-point report of the tail's vds against vdsat at ss_cold, read-out study at every corner (step 6). Not built yet.
   * - R4
     - The 2 to 3 pF that the cells put on COL and the MOhm feedback resistor leave the loop with a phase margin of a few degrees at the lowest levels. An .ac run still prints a finite PSRR for such a loop.
     - medium
     - Taken in the read-out's schematic. Cf of about 0.1 pF in MiM lies across Rf. COL carries far less than the review's 2 to 3 pF, because each state capacitor is in series with the small capacitance of its VC (Memristive synapse on SKY130, Read-out amplifier). The row stability holds the phase margin at 60 degrees or more.
     - Run. The loop bench measures T by double injection between FB and COL with the cells at the lowest and at the highest level and in program mode. In ``signoff run signoff/synapse.toml`` on commit 961bb53 the least margin is the program mode at every corner, 73.4 degrees at tt, 76.8 at ss_cold and 65.0 at ff_hot, against at least 78.8 degrees in read mode.

       Run on the extracted read-out. In ``signoff run signoff/synapse.toml`` on commit 9c109e3 the least margin is the program mode at every corner, 79.9 degrees at tt, 79.8 at ss_cold and 73.4 at ff_hot, against at least 85.2 degrees in read mode.

       Run. On loops of two known poles built from ideal elements (``tests/test_readout_benches.py``) the bench gives the hand margin within 1 degree, and the overshoot of a closed-loop step gives it back within 1 degree near 45 and near 60 degrees. On the read-out, ``make loop-step`` (``characterisation/loop_step/results.md``, commit c4fd539, with the sizes of the read-out study) steps the two injection sources in a transient, which gives the step of T / (1 + T), and finds its overshoot within 1.47 points of the one computed from the bench's T, in every case at every corner, while 15 degrees less phase in T moves the computed one by 6.6 to 39.2 points wherever the margin is below 75 degrees and some margin is left after the turn.
   * - R5
     - M2 and M3 are in series, so halving the width of M2 at the paper's sizes moves G by only about 2.7 %. That is inside the 5 % MAC row, and with the cell mismatch the fault would be caught only by chance.
     - medium
     - Planned. The planted fault halves the width of the triode device that dominates the conductance. The sizing notes give the sensitivity to the other device's width, (a2 + a3) / (2 a2 + a3) with a = L/W. The design is not changed to catch the fault.
     - Signoff's faults check with the width fault planted, at every corner, crossbar mac bench (step 7).

       Run. ``make conductance`` halves M2 and M3 in turn at tt. G falls to 0.652 to 0.661 of nominal, against 0.667 from the series formula, for either device, because the two are of equal size. M3 dominates G by its share of the read voltage (57 % to 79 %), and the fault halves it to 0.42 um (sizing notes, Conductance).
   * - R6
     - The current of an lvt device at ff_hot is about 340 times that at ss_cold at Vsg = 0.5 V. Pinch at ss_cold limits f_d from above and the lobe edge at ff_hot limits it from below, and with every device in lvt no f_d is left between them.
     - high
     - Taken in the cell. M4 with I_D sets the state's time constant, and VC settles one M1 threshold below the input peak, so M2 and M3 see 0.47 V to 0.67 V of overdrive at every corner and the current at the input crest moves by 5 % over the corners. The lobe ratio stays under 20 % from about 230 Hz to 1.79 kHz at every corner, and f_d is 1.5 kHz.
     - Run. ``make sweeps`` sweeps the sine bench from 102 Hz to 22 kHz at tt, ss_cold and ff_hot on the extracted cell, plotted in ``doc/sizing_frequency.png`` with f_d marked. In the run on commit ea9866c the lobe ratio at f_d is 16.3 % to 16.6 % and the zero-crossing share at most 0.028 %.
   * - R7
     - The idle current flows out of PLUS when VC is above VREF, so a signed figure passes by being negative. The guard-ring count reads 0 and passes when the script finds no transistor at all.
     - medium
     - Taken in the idle bench. Its figure is the largest magnitude of the input current over its window and over every case.

       Taken in the guard check (``assmeris/measure/guard.py``). It counts the gate segments of each layout and prints no figure when that count differs from the schematic's transistor lines or from the transistors of signoff's extracted netlist, when a GDS, its cell or a layer that it needs is missing or empty, or when a schematic cannot be read.
     - Run. ``tests/test_guard.py`` draws its cases as small GDS files, with their schematics in ``tests/cases/guard``. An empty file, an empty cell, a wrong top cell, an unreadable GDS or schematic, a missing layer, a count that differs from the schematic's or from the extraction, and a gate under both or neither implant each fail with no figure, and an n-tap or p-tap ring with a gap of one 5 nm grid step counts its PMOS as unringed. On the memristor the check finds 4 transistors, the count by hand of M1 to M4 with one gate segment each (``signoff run signoff/synapse.toml`` on commit 9220d01).

       Run. In ``tests/test_benches.py`` the idle bench with a known circuit that pushes 50 pA out of PLUS prints 0.05 nA, and circuits whose current is largest at the highest or at the erased level each give the larger one.
   * - R8
     - Levels that carry read current hold VC below VREF, so M1 conducts in idle and the stored level leaks away. With lvt devices the idle current exceeds the 1 nA row at ff_hot, and the pattern bench fails there unless each cell is read within about 1 us of its write.
     - high
     - Planned. M1 is made weak as R2 asks, with its leakage at ff_hot counted in the budget. The idle bench runs over every level and not only the highest.
     - Run at the sizes of the sizing study. The idle bench covers VC = 0.1 V to 0.5 V and the erased level at every corner. At ff_hot the held levels draw at most 0.0036 nA and the erased level 0.070 nA, against the 1 nA row (0.50 nA with M1 in ``pfet_01v8``). ``make idle-mismatch`` repeats it over 40 mismatch samples at each corner, and the largest is 0.073 nA (run on commit 56deecf).

       The pattern bench at ff_hot, crossbar mac bench (step 7).
   * - R9
     - The cells' conductance raises the read-out's noise gain to 1 + Rf g_col. With fixed-VC levels that gain is about 4 at tt and 25 at ff_hot, and PSRR at 10 kHz falls to about 28 dB and 12 dB against the 40 dB row.
     - high
     - Taken. Conductance-target levels (R3) bound the column current at every corner. The psrr bench loads COL with three cells at their highest level, and the loop bench runs at the lowest and the highest levels. The amplifier's gain-bandwidth sets its own rejection at 10 kHz, because the ripple reaches OUT mainly through Cc, so the tail carries twelve and the second stage 150 times the bias reference's current (the read-out study, ``doc/readout.rst``, Sizing).
     - Run on the read-out's schematic. The psrr bench holds three extracted cells at 400 nS with every row at the 0.1 V read and 1 V of ripple on the read-out's VDD alone. In ``signoff run signoff/synapse.toml`` on commit 42d6486, with the sizes of the read-out study, it gives 55.11 dB at tt, 51.12 dB at ss_cold and 55.85 dB at ff_hot. ngspice drops the temperature coefficient of the xhigh poly body, so signoff's runs hold Rf and Rz at their 25 C value. ``make readout`` on 42d6486 repeats the bench with both drawn to their value with the coefficient and gives 50.83 dB at ss_cold and 56.67 dB at ff_hot, and ``make readout-sizing`` on the same commit gives the psrr of the read-out before the study (44.98 dB at its worst with the coefficient) and of each sizing attempt. The 'tool:' row stays on ``signoff/pending``.

       The mac bench at ff_hot with the full-scale input vector, printing the smallest V(OUT), crossbar mac bench (step 7).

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
     - Held in simulation. With VC held at 0.40 V at tt, G falls by 15.6 % when VDD rises from 1.80 V to 1.85 V (review-case run of f8c59cb, cell of Table 1).

       Changed by the revision. The wells are on VNW, a quiet bias supplied from outside the block like VREF, so supply ripple no longer reaches them. The sensitivity stays: G falls by 15.1 % when VNW rises from 1.80 V to 1.85 V at VC = 0.40 V (review-case run of the revised cell).

       Still open (listed). The psrr bench must run with every row at its largest read voltage (step 6), and the datasheet must give G against VNW (step 8).
   * - 2
     - M1's source is VC during a write and PLUS at VREF in idle, so with M1's gate on any fixed node the cell cannot write a low VC and then hold it.
     - memristor cell (M1 gate), sine and lobe benches, pattern bench
     - Held. With M1's gate on VC, M1 turns off whenever PLUS is below VC, so no path pulls VC down and a low level cannot be written at all (found by reasoning, not simulated). The hold itself is slow at tt: VC rises 65 uV in 10 ms with gmin at 1e-18 S, half of it from well leakage at M1's drain diffusion, which no gate connection removes (review-case run of f8c59cb, cell of Table 1).

       Changed by the revision. M1's gate stays on VC, as in Fig. 1 (Section II) of the emulator paper, and M4 on DECAY gives VC the path down. An erase (DECAY at VDD) takes VC to VSS, and program pulses on PLUS raise it to the level, which the hold then keeps with DECAY at VSS. In hold at tt VC now falls 114 uV in 10 ms, nearly all through M4's off current of 23 fA, so G rises 0.19 % (review-case run of the sized cell). The erase and program modes were not simulated in that run.

       Run in the sizing study. With M1's gate at VSS (attempts 2 and 3 of ``make published``) VC follows PLUS down to M1's threshold, 0.85 V to 1.12 V, so M2 and M3 see almost no gate drive and the pinch and lobe rows are missed at every corner.

       Still open (listed). The pattern bench (step 7) must write levels and read them back.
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
     - Held in simulation. Under a 70 Hz sine at tt the default gmin feeds 1.24 pA into VC, lifts the mean VC by 5.2 mV per cycle (3.15 pF on the node, not 2 pF) and lowers the peak current by 25 % after five cycles, against 0.11 mV per cycle with 1e-18 S (review-case run of f8c59cb, cell of Table 1).

       Changed by the revision. VC now has a junction to VNW at M1's drain and one to VSS at M4's drain, and their gmin currents cancel at VC = VNW / 2. At VC = 0.9 V the two gmin values give the same 0.024 pA, which is M4's off current, while at VC = 0.40 V the default gmin still feeds 0.98 pA into VC and reverses the hold drift (review-case run of the revised cell, cases 5 and 2).

       Run. Every memristor bench sets gmin to 1e-18 S. ``make gmin-check`` repeats the sine, lobe and retention benches at each corner with 1e-17 S. The sine and lobe figures move by less than one part in a million, and the retention drift by at most 0.009 points (0.034 % against 0.025 % at ss_cold, where the device leakage is smallest). The idle bench is not part of that check.

.. list-table:: Review of the revised plan
   :header-rows: 1
   :widths: 5 28 8 31 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R10
     - A weight table taken from the cell alone with an ideal current meter, read through one datasheet R_T, leaves the preset mac run 37 % off at ss_cold and 28 % off at ff_hot with a correct design, because the xhigh poly feedback resistor spreads that far. The width fault would then be caught there for the wrong reason.
     - high
     - Planned. The weight table holds, per corner and level, the VC at which the write procedure stops when it runs on the crossbar through its own read-out, so the table carries the resistor's spread as written cells do. The cell-alone table stays for the cell's datasheet conductance.
     - The preset mac run at ss_cold and ff_hot, and the table generator printing R_T at each corner beside the resistor's value, crossbar mac bench (step 7). Not built yet (listed).
   * - R11
     - After a column erase the two other cells carry about 1.3 uS each at ff_hot, so the read-out's offset (about 1.7 mV sigma for a 10/2 um NMOS lvt pair) puts about 4.5 nA into the verify read of a 1 nA level, and cells are trimmed to the wrong conductance.
     - high
     - Planned. Every read is a two-point read, with the read vector on the rows and then every row at VREF, and the difference is taken. It cancels the offset current of every cell and the read-out's own offset.
     - A verify of one cell with both neighbours erased at ff_hot over the read-out's mismatch samples, printing the written conductance error, and the pattern and written mac runs with mismatch, crossbar mac bench (step 7). Not built yet (listed).
   * - R12
     - The 0.84/8 um lvt stack has about 3.0 mV of threshold sigma, and near VC = 0.45 to 0.5 V the conductance moves one e-fold per 51 mV at tt. An untrimmed cell at the lowest level is about 5.9 % sigma, and the worst of 40 samples about 14 %, against the 5 % MAC row.
     - high
     - Planned. The 40 mismatch samples run the written mac run, whose verify trims each sample's cells. The preset run holds at every corner at nominal, and its untrimmed spread is printed for the datasheet.
     - Run. ``make conductance`` on commit 56deecf gives the untrimmed sigma of one cell over 40 samples at tt, 1.30 % at VC = 0.1 V to 6.60 % at 0.5 V (worst of 40, 18.6 %). The threshold sigma of the stack from the kit's coefficient (2.25 mV to 2.76 mV) times the slope of ln G against VC predicts 10 % to 13 % less, and the gate shift of a test deck of the two devices (2.58 mV to 3.18 mV) within 4 % (sizing notes, Conductance).

       The mac bench over 40 samples at tt with the written run, crossbar mac bench (step 7). Not built yet (listed).
   * - R13
     - M4 lies inside its own p-tap ring and inside the cell's outer p-tap ring, so a guard check that accepts any enclosing p-tap ring still counts M4 as ringed when either ring is deleted. A fault that deletes every ring at once hides this.
     - medium
     - Taken in the cell. M4 has a closed p-tap ring of its own that encloses no n-well, apart from the outer ring, and the PMOS devices have a closed n-tap ring in a well that lies inside the outer ring.

       Taken in the guard check. An NMOS counts as ringed only by a closed p-tap ring that encloses no n-well, and a PMOS only by a closed n-tap ring inside its own n-well, with that n-well inside a closed p-tap ring. Three faults delete one ring each.
     - Shown now on the drawn shapes by the layout tests of the cell (``tests/test_memristor_layout.py``): each ring is closed around its devices, M4's own ring encloses no well, and each ring opens when any one side is removed.

       Run. ``tests/test_guard.py`` has an NMOS inside an outer p-tap ring that encloses a well, with and without a ring of its own (0 and 1 unringed), and a PMOS whose ring lies in another well (1 unringed). In ``signoff run signoff/synapse.toml`` on commit 9220d01 the guard bench prints 0 unringed devices on the memristor, and signoff's faults check catches each deleted ring by the guard_ring row: the n-tap ring with 3 unringed (M1 to M3), M4's ring with 1 (M4) and the outer ring with 3 (M1 to M3), the counts by hand.
   * - R14
     - kT/C of a 0.4 pF feedback capacitor is about 20 pA rms through 5 MOhm, 2 % of a 1 nA level, and the amplifier's noise adds to it. The write procedure stops at the first read at or below target, so noise stops it early and scatters the levels, while every bench is a noiseless transient.
     - medium
     - Planned. Each phase of a read averages over a window that holds the noise of one read below 0.5 % of the lowest level, and the lowest level is chosen with that in view.
     - Run in part. ``make readout-noise`` on commit 42d6486 runs ngspice's noise analysis on a verify of the 20 nS level at each corner and integrates it over the read windows. With erased neighbours a two-point read with 40 us per phase has a sigma of 1.41 %, 0.81 % and 1.91 % of the level at tt, ss_cold and ff_hot, and with neighbours at 400 nS 0.83 %, 0.65 % and 1.02 %. The neighbours' own thermal current and the amplifier's noise on their conductance dominate, not Rf or Cf, so the 40 us per phase of the plan does not hold the 0.5 % (``doc/readout.rst``, Noise).

       Transient-noise runs of the verify at the lowest level once per corner, outside CI, printing the scatter of the written conductance, with the read window and the lowest level set again, crossbar mac bench (step 7). Not built yet (listed).

.. list-table:: Review of the read-out and write plan
   :header-rows: 1
   :widths: 5 28 8 31 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R15
     - signoff runs a row with samples at the typical corner only, so the 40 mac samples never run at ss_cold or ff_hot. In the samples every cell is written, and with M3 halved the erased cell at tt is still about 680 nS, so the verify trims every faulted cell back to its target and the row passes.
     - high
     - Taken in the specification. pinch_corners and mac_corners hold the same limits at every corner without mismatch.

       Planned. Each mac sample reports the worse of the written run and a preset full-scale vector with every cell at the top level, where the halved width gives about -34 %.
     - Run. pinch_corners is printed at the three corners, 0.0130 %, 0.0067 % and 0.0272 % in ``signoff run signoff/synapse.toml`` on commit d396392.

       The width fault failing mac in signoff's faults check, and mac_corners at the three corners, crossbar mac bench (step 7). Not built yet (listed).
   * - R16
     - With M1 in hvt 2/20 um on 2 pF and 1 us pulses, repeated pulses at one amplitude still raise VC by about 19 mV to 9 mV at tt, so one pulse moves the lowest level's G by 29 % and finer amplitude steps do not help.
     - high
     - Planned. The final approach uses short pulses, whose step in VC scales with their width, sized so that one pulse moves G by at most 1 % at every level and corner.
     - The weight-table generator printing the largest change of G per final pulse for every level and corner, and the pattern and written mac runs, crossbar mac bench (step 7). Not built yet (listed).
   * - R17
     - A program pulse drives 0.3 uA to 1 uA into COL, several times the read-out's linear range, so COL rises and couples into VC through the state capacitor, and the amplitude that a level needs depends on the neighbours.
     - high
     - Taken in the read-out's schematic. PROG closes a transmission gate of nfet_01v8_lvt and pfet_01v8_lvt, 10/0.5 um each, from OUT to FB, so the amplifier becomes a follower that holds COL at VREF. Its devices are lvt, because with the signal at 0.9 V and VDD at 1.6 V a gate of nfet_01v8 and pfet_01v8 is barely on at ss_cold.
     - Run. The loop bench's program case, PROG at VDD with the cells at the highest level, has a margin of 84.8, 84.9 and 77.6 degrees at tt, ss_cold and ff_hot (``signoff run signoff/synapse.toml`` on commit 42d6486). ``make readout-program`` on the same commit holds COL within 5 mV of VREF up to 67.3 uA of pulse current at ss_cold, keeps 83.3 degrees there with an erased cell's 1.69 uA flowing, and gives COL's excursion around a pulse: up to 79.5 mV at ss_cold at the pulse's 1 ns edges, within 23 uV mid-pulse, and a kick of 10.6 mV when PROG opens that settles in 0.09 us (``doc/readout.rst``, Program mode). On the extracted read-out the program case keeps 79.9, 79.8 and 73.4 degrees (``signoff run signoff/synapse.toml`` on commit 9c109e3).

       COL's largest excursion during a pulse in the write procedure at ss_cold, crossbar pattern bench (step 7). Not built yet (listed).
   * - R18
     - M1's read current and the leakage on VC are picoamperes, so a 1 TOhm tie moves VC in .op and .ac, and the psrr bench ran at half of full-scale conductance, about 3 dB flattering.
     - high
     - Taken in the psrr and loop benches. Each VC is held through 1e9 H, and the measurement prints each V(VC) and the column current and fails with no figure when either is more than 1 % off its level.
     - Run. ``tests/test_readout_benches.py`` replaces the inductors by 1 TOhm on a stand-in cell whose VC leaks, and the bench fails; ``tests/test_readout_measure.py`` holds each check just inside and just past 1 %. The column current at the highest level is 119.87 nA, 119.93 nA and 119.71 nA against 3 x 400 nS x 0.1 V (``signoff run signoff/synapse.toml`` on commit 42d6486). The noise runner of the read-out study found that 1e9 H resonates with the state capacitor near 3.4 Hz, which lies in the loop bench's sweep from 1 Hz, far below its crossover of several MHz, and below the psrr bench's sweep. That runner holds VC through 1e14 H, because its sweep starts at 0.1 Hz.
   * - R19
     - signoff's faults check reruns a faulted row alone with one job, so 40 written mac samples of the width fault would take about 40 minutes on top of the clean run.
     - high
     - Planned. Each mac sample runs the preset vector first and skips the written run when the preset already fails the row, and says so.
     - CI time on 2 cores with the width fault, recorded in the README, crossbar mac bench (step 7). Not built yet (listed).
