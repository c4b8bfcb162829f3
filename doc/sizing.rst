Memristor cell sizing
=====================

The cell is the three-PMOS emulator of *New Zero Power Memristor Emulator Model and Its Application in Memristive Neural Computation* (Section II, Fig. 1) with the state capacitor on chip, every n-well on VNW, and the discharge NMOS M4 that gives VC a path down. These notes record how its devices and operating point were chosen, what the published circuit does without M4 on our benches, and the margins of the sized cell at the three corners of the specification.

.. list-table:: Sizes and operating point
   :header-rows: 1
   :widths: 16 26 58

   * - Item
     - Value
     - Reason
   * - M1
     - ``pfet_01v8_hvt``, 2/20 um
     - The highest threshold of the 1.8 V PMOS flavours, so that a read or an idle input leaks little into VC (R2, R8). W = 2 um leaks least of the single 20 um segments, because of the narrow-width effect, and 20 um is the longest segment that the models bin.
   * - M2, M3
     - ``pfet_01v8_lvt``, 0.84/8 um each
     - The lowest threshold, so that their overdrive near abs(Vtp1) - abs(Vtp2) is 0.5 V to 0.7 V at every corner. W = 0.84 um leaves 0.42 um when the width fault halves it. L = 8 um gives 6.7 um2 of gate each for matching, about 55 fF (W L Cox at 8.2 fF/um2) against the 2 pF capacitor.
   * - M4
     - ``nfet_01v8``, 1/10 um
     - Carries I_D in weak inversion from a mirror of its own size. Its off current in hold sets the retention figure.
   * - C
     - 4 units of ``cap_mim_m3_1`` 15.5 x 15.5 um, 1.959 pF at tt (1.723 pF to 2.211 pF over the corners, ``make sweeps`` on ea9866c)
     - The largest array that lies over the devices within the 1155 um2 stretch area.
   * - I_D
     - 0.5 nA
     - Sets the state ripple, and with it the lobe at f_d. With M1 in hvt the idle row no longer bounds it (see Idle current).
   * - f_d
     - 1.5 kHz
     - The lobe ratio stays at or under two thirds of its row up to about 1.75 kHz at every corner.
   * - read voltage
     - 0.1 V above VREF = 0.9 V
     - At the highest level (VC = 0.1 V) M1 then sits 0.2 V to 0.4 V below its threshold with the body effect of the read bias.

We take margin to mean that each memristor row's figure stays at or under two thirds of its limit at every corner, and over the 40 mismatch samples where the row has them.

Device parameters
-----------------

``make devices`` (``characterisation/devices``) measures the square-law Kp and abs(Vt), the body coefficient and the subthreshold slope factor n of each flavour at the cell's own sizes and compares each with a hand value from the model cards. At tt:

.. list-table:: Device parameters at tt, fitted (hand value from the model card)
   :header-rows: 1

   * - Device
     - Kp' = mu Cox / 2 (uA/V2)
     - abs(Vt) (V)
     - gamma (V^0.5)
     - n
   * - ``pfet_01v8`` 2/20
     - 29.3 (41.8)
     - 0.980 (1.041)
     - 0.466 (0.440)
     - 1.30 (1.24)
   * - ``pfet_01v8_hvt`` 2/20 (M1)
     - 25.8 (34.7)
     - 1.031 (1.082)
     - 0.499 (0.476)
     - 1.38 (1.26)
   * - ``pfet_01v8_lvt`` 0.84/8 (M2, M3)
     - 18.9 (10.2)
     - 0.418 (0.398)
     - 0.541 (0.648)
     - 1.42 (1.36)
   * - ``nfet_01v8`` 1/10 (M4)
     - 97.3 (119)
     - 0.529 (0.527)
     -
     - 1.46 (1.26)

The fitted Kp' is 0.70 to 0.74 of the hand value for the standard and hvt PMOS at tt, because the models divide by a bulk-charge factor near 1.3, and 1.9 times the hand value for lvt, whose bin carries a mobility that rises with field. The folder's README gives each cause and the ss_cold and ff_hot columns. Across the corners abs(Vt) of M1 runs from 0.89 V (ff_hot) to 1.16 V (ss_cold) and that of M2 from 0.16 V to 0.66 V. For M2 about 40 % of that spread is process and the rest temperature: in the hand values of ``make devices`` on ae77a9d the corner's delvto moves lvt by 0.096 V either way (0.19 V in all) and the temperature term kt1 by 0.29 V. For M1 in hvt delvto gives only 0.04 V of the 0.25 V. The difference abs(Vtp1) - abs(Vtp2) is 0.61 V at tt, 0.50 V at ss_cold and 0.73 V at ff_hot, so the two flavours do not shift by the same amount, but their difference stays within 0.12 V of its tt value.

The published equations on SKY130
---------------------------------

Equation (1) holds for M1 as drawn, with Vin the voltage of PLUS and Vc that of VC, and M1 charges the capacitor only while Vin - Vc is above abs(Vtp1). The paper's steps (2) to (8) drop Vin^2, 2 Vin abs(Vtp) and abs(Vtp)^2 as small and then set Vtp to zero. With abs(Vtp1) near 1 V and Vin up to 1.5 V those are the largest terms (2.25, 3.1 and 1.06 V2 at the input peak, against 0.9 V2 for 2 Vc abs(Vtp) at Vc = 0.45 V), so the flux-linear state of (8) does not arise here. What (1) gives instead is a charge pump: Vc rises at each input peak to about Vin,pk - abs(Vtp1) and stays there, because nothing in the published circuit lowers it. The three recorded attempts below show that on the benches.

Equations (9) and (10) hold for M2 and M3 as one triode device of W/L = 1 / (L2/W2 + L3/W3) = 0.0525, so G = 2 Kp' (W/L) (Vsg2 - abs(Vt2)) for a small read voltage. With the fitted lvt values and the body effect at Vsb = VNW - PLUS, this gives 165 nS at VC = 0.3 V and 560 nS at VC = 0.1 V at tt, against 131 nS and 665 nS from ``make conductance``. For the input peak the stack is in saturation (0.6 V across it) and Kp' (W/L) (Vsg2 - abs(Vt2))^2 gives 316 nA, 362 nA and 286 nA at tt, ss_cold and ff_hot against 402 nA, 392 nA and 410 nA at the crest of the 1.5 kHz sine (the current at the crest in ``make sweeps`` on ea9866c). The largest current of the cycle is 437 nA, 427 nA and 444 nA in the same run. The hand value is low by up to 30 %, which we put down to the lvt mobility term above, and it would show a factor of 2.

Equation (13) has the memductance swing fall as 1/f, because the flux that M1 integrates falls as 1/f. The same law holds in our cell, for a different reason, which the next section gives.

The discharge term
------------------

With M4 the state equation gains the constant term of the plan:

   C dVc/dt = Kp1 (Vin - Vc - abs(Vtp1))^2 - I_D   (while M1 conducts, and -I_D otherwise)

**Settled VC.** In steady state M1 returns at each input peak the charge I_D / f that M4 removed over the cycle. M1 then conducts only near the peak, and its Vsg at the peak is close to its threshold with the body effect of the well on VNW (source at 1.5 V, Vsb = VDD - 1.5 V). From the fitted abs(Vt) and gamma, abs(Vtp1) at the peak is 1.107 V at tt, 1.189 V at ss_cold and 1.006 V at ff_hot, which puts VC at 0.39 V, 0.31 V and 0.49 V. The sine bench has VC at 0.435 V, 0.345 V and 0.540 V at the crest (``make sweeps`` on ea9866c), so M1 carries the charge about 40 mV to 50 mV below its threshold.

**Ripple.** Between peaks M4 lowers VC by about I_D / (C f). With C at each corner (1.959 pF, 2.211 pF and 1.723 pF) that is 170 mV, 151 mV and 194 mV at f_d, against 123 mV, 108 mV and 139 mV simulated (``make sweeps`` on ea9866c). The simulated ripple is 72 % of the hand value at every corner, because M1 refills VC over the part of the cycle around the peak, and M4 drains it over the rest only. At 10 f_d (15 kHz) the hand value is 15.1 mV to 19.4 mV and the simulated ripple 18.6 mV to 28.2 mV in the runs of 24 cycles at f, because PLUS now also couples into VC through M2's gate-to-source capacitance (about 1.2 V x 28 fF to 37 fF / 2 pF, 17 mV to 22 mV), which the hand value leaves out.

**The lobe above f_d.** The conductance swing follows the ripple, so the memristive lobe falls as 1/f. The input capacitance of PLUS (mostly M2's gate, and the junctions in the well) adds a capacitive loop of pi C_in w A^2, which grows as f. The lobe ratio is therefore about (m / 10 + 10 c) / (m + c), where m and c are the memristive and capacitive areas at f_d and c / m grows as f^2. It is 10 % while the capacitive loop is negligible, reaches 20 % when c / m is 0.010 at f_d and 30 % when it is 0.021. From the simulated 16.40 % at f_d and tt this form puts the 20 % and 30 % crossings at 1.88 kHz and 2.65 kHz, against 1.83 kHz and 2.61 kHz from the sweep below. The capacitive loop at 10 f is equivalent to 21 fF to 32 fF on PLUS over the corners (``make sweeps`` on ea9866c). M2's gate is about 55 fF (6.72 um2 at 8.2 fF/um2), and the share that couples PLUS to a VC that the capacitor holds still is its gate-to-source capacitance, about half of the gate in triode (28 fF) and two thirds in saturation (37 fF). M3's gate lies between VC and the nodes X and MINUS, so it does not load PLUS directly. No run separates these parts.

**Triode overdrive.** At the input peak M2 sees Vsg2 = 1.5 V - VC, one M1 threshold, and its overdrive is abs(Vtp1) - abs(Vtp2) plus the difference of the two body effects. From the fitted values that is 0.56 V at tt, 0.47 V at ss_cold and 0.67 V at ff_hot. Because VC finds this level by itself at every corner, the current at the crest moves by only 5 % over the corners (392 nA to 410 nA, ``make sweeps`` on ea9866c) while Kp' of lvt moves by a factor of 2.6.

**Idle current in each mode.** PLUS and MINUS are both at VREF with no input, so M2 and M3 carry nothing and the input current is M1's subthreshold current at Vsg1 = VREF - VC.

.. list-table:: Idle current by mode
   :header-rows: 1
   :widths: 20 80

   * - Mode
     - Input current
   * - hold at a level
     - M1 at Vsg1 = 0.9 V - VC, well below its threshold. The largest is at the highest level.
   * - hold, erased
     - M1 at Vsg1 = 0.9 V, the largest of every mode: 4.7 pA at tt and 115 pA at ff_hot for M1 alone with its source at 1.0 V and its drain at 0.1 V (``make leakage`` on 56deecf), and 2.6 pA and 70 pA in the idle bench, where VNW - VREF adds body effect.
   * - emulate, no input
     - M4 draws I_D from VC and VC falls until M1 can return it. M1 carries at most 0.12 nA at Vsg1 = 0.9 V at any corner, below I_D = 0.5 nA, so VC falls to VSS, M4 leaves saturation, and the input current is that of the erased level. The cell erases itself.
   * - erase
     - DECAY at VDD holds VC at VSS, the erased level again.
   * - program
     - Not idle. A pulse above VC + abs(Vtp1) charges VC.

With M1 in ``pfet_01v8`` of the same size the erased level drew 0.50 nA at ff_hot (0.7 nA for M1 alone), and in emulate mode M1 could return I_D at ff_hot, so the idle row bound I_D there. With hvt M1 leaks 6 times less at ff_hot and 14 times less at tt at Vsg1 = 0.9 V, and I_D is free of the idle row.

The published circuit alone
---------------------------

``make published`` (``characterisation/published``) runs the project's sine, lobe and idle benches at the three corners with gmin = 1e-18 S on three cells with the three PMOS and the capacitor and no M4, each with every n-well on VNW, and on the revised cell's schematic for reference. Figures are from the run on commit ba2bad8, ranges over the three corners.

.. list-table:: Recorded attempts with the published circuit
   :header-rows: 1
   :widths: 22 13 13 13 13 26

   * - Cell
     - Zero-crossing share (%)
     - Lobe ratio (%)
     - Peak power (uW)
     - Junction bias (V)
     - Figures outside their bounds
   * - Attempt 1: Table 1 sizes (M1 11/27, M2 60/4.5, M3 10.5/28 um, ``pfet_01v8``), M1 diode-connected as in Fig. 1
     - 98.0 to 98.8
     - 1000
     - 3e-5
     - 0.0007
     - pinch and lobe_ratio at every corner
   * - Attempt 2: Table 1 sizes, M1's gate at VSS (a write line held low)
     - 4.3 to 15.0
     - 771 to 810
     - 0.011 to 0.025
     - 0.068
     - pinch and lobe_ratio at every corner, idle_current at ff_hot (1.15 nA)
   * - Attempt 3: the revised M1, M2 and M3, M1's gate at VSS
     - 4.5 to 10.1
     - 659 to 722
     - 0.007 to 0.012
     - 0
     - pinch and lobe_ratio at every corner
   * - Revised cell with M4 (schematic)
     - 0.0025 to 0.026
     - 15.1 to 15.6
     - 0.25 to 0.26
     - 0.004
     - none

In attempt 1 M1 can only raise VC, and the leakage of its drain comes from the well on VNW, so the operating point already puts VC at VNW. M2 and M3 are then off and the cell is about 16 fF on PLUS: a 98 % share and exactly ten times the loop area at 10 f_d. Started from VC = 0 V instead, M1 pumps VC to 0.50 V in the first cycle at tt and 0.71 V after 30 cycles, still rising by 1.6 mV per cycle, so the sine never settles and the bench prints nothing. With M1's gate held low (attempts 2 and 3) M1 conducts both ways, VC follows PLUS up to 1.5 V and down to about M1's threshold (0.85 V to 1.12 V), and M2 and M3 see almost no gate drive. The input current is then the capacitor's charge and discharge through M1, which grows with frequency, and the lobe ratio of 659 % to 810 % is close to the 1000 % of a capacitor alone. None of the three comes near the pinch or lobe rows, and none meets them after all. The idle bench prints 1349 nA at tt and 8765 nA at ff_hot for attempt 1, but these are spikes of the step control about 0.2 ns long in hold cases whose VC has no path but leakage, and the largest mean over 10 us is 0.85 nA. The bench's figure is the largest single sample, so such a spike would also fail the idle row on a real cell. None shows on the revised cell. The folder's README holds the detail, including VC over 30 cycles.

Choice of the operating point
-----------------------------

``make sweeps`` (``characterisation/sweeps``) runs the project's sine bench on the extracted cell at six frequencies a decade from 102 Hz to 22 kHz at each corner. Each run gives the figures at f and the lobe ratio at f (area at 10 f over area at f). The figures below are from the run on commit ea9866c.

.. figure:: sizing_frequency.png
   :width: 100%

   Loop area, lobe ratio, zero-crossing share and peak power against the input frequency at tt, ss_cold and ff_hot, with the row limits (dashed) and f_d = 1.5 kHz (dotted). Open circles settled only with four times the bench's cycles, and crosses did not settle and are left out of the curves.

.. list-table:: Where the lobe ratio crosses 20 % and 30 %
   :header-rows: 1

   * - Corner
     - Lobe ratio at f_d (%)
     - Below 30 % from
     - Below 20 % from
     - Above 20 % from
     - Above 30 % from
   * - tt
     - 16.40
     - 167 Hz
     - 212 Hz
     - 1.83 kHz
     - 2.61 kHz
   * - ss_cold
     - 16.34
     - 168 Hz
     - 226 Hz
     - 1.84 kHz
     - 2.63 kHz
   * - ff_hot
     - 16.61
     - 171 Hz
     - 210 Hz
     - 1.79 kHz
     - 2.55 kHz

The lobe ratio is the only memristor row that the frequency moves near its limit. Over the settled points of the sweep the zero-crossing share stays at 0.0044 % to 0.16 %, peak power at 0.17 uW to 0.27 uW and the junction bias at 4.4 mV or less. Above f_d the ratio rises as the capacitive loop of PLUS catches up with the memristive lobe. Below about 300 Hz it rises again, because the ripple I_D / (C f) grows past the 0.35 V to 0.55 V between VC's settled top and VSS, so the cell forgets its state within each cycle and the lobe at f stops growing.

**f_d = 1.5 kHz** is the highest round frequency at which the lobe ratio stays under 20 % at every corner, a factor of 1.7 below the 30 % edge at ff_hot. The paper simulated 5 kHz. Since the memristive lobe scales with I_D / C and the capacitive loop with C_in, the upper edge moves as the square root of I_D / (C C_in), so 5 kHz at the same ratio would need about eleven times more I_D / C. That is more than the three ways to get it allow: I_D is kept below 1 nA, C is set by read disturb and retention, and C_in by the gate area of M2 and M3, which matching needs (R12). The sine bench also stops settling within its 6 and 40 cycles from about 3 kHz, because M1 tops VC up only a little at each peak.

**I_D = 0.5 nA.** A larger I_D enlarges the lobe at f_d and raises the upper edge. With M1 in hvt the idle row does not bound it, because with no input M1 carries at most 0.12 nA whatever I_D is (see Idle current in each mode), but we keep it below 1 nA as the plan asks, so that the mirror and M4 stay in weak inversion with their 10 um2 of gate. ``make decay`` (``characterisation/decay``, run on commit 56deecf) gives a lobe ratio of 20.5 %, 16.4 % and 14.4 % at 1.5 kHz and tt on the extracted cell for I_D = 0.3 nA, 0.5 nA and 0.8 nA, so the step from 0.3 nA to 0.5 nA is worth a factor of about 1.3 in f_d.

**C = 2 pF.** The array of four 15.5 um units lies over the devices, and the cell's area, 1089.5 um2 from the ``signoff run`` named under Margins, is that of the array and the met3 island beside it that brings VC to the top plates. The stretch area row (1155 um2) is met with 6 % to spare, and a larger C would need a larger array. A smaller C would raise f_d as the square root, but read disturb and retention both scale as 1 / C.

**W/L.** M1 leaks least at read bias as a single 2/20 um hvt segment. At the read bias of the highest level (Vsg1 = 0.9 V) and ff_hot, M1 alone in ``make leakage`` on 56deecf carries 185 pA at 0.42/20 um, 139 pA at 1/20 um, 115 pA at 2/20 um and 157 pA at 4/20 um, so the narrow-width effect rules out a narrower M1. A two-segment 2/40 um stack carries 63 pA, half as much, for another 40 um2 of gate, but a 40 um device is longer than the capacitor array (about 32 um wide), so the cell would grow past the stretch area. M2 and M3 keep 0.84/8 um, the smallest width that the width fault may halve, and the shortest length that gives the matching below (R12). M4 keeps 1/10 um. Its off current sets retention (1.57 pA of channel current at ff_hot, 3.65 pA with its drain junction). A 1/20 um M4 halves the channel current and a 1/40 um stack cuts it 3.6 times, but neither brings the retention row within reach (see Retention).

Margins
-------

From ``signoff run signoff/synapse.toml`` on commit d396392, on the extracted netlist. This table is the project's one record of the signed-off figures of the memristor. The pinch row is judged on 40 mismatch samples at tt, and the pinch_corners row on the nominal cell at every corner.

.. list-table:: Memristor rows against their limits
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Worst against limit
   * - idle_current (nA)
     - at most 1
     - 0.0026
     - 0.000027
     - 0.070
     - 7 %
   * - pinch and pinch_corners (%)
     - at most 2
     - 0.0123 to 0.0146 over 40 samples (0.0130 nominal)
     - 0.0067
     - 0.0272
     - 1.4 %
   * - lobe_ratio (%)
     - at most 30
     - 16.40
     - 16.34
     - 16.61
     - 55 %
   * - peak_power (uW)
     - at most 1
     - 0.255
     - 0.250
     - 0.258
     - 26 %
   * - junction_bias (V)
     - at most 0.3
     - 0.0035
     - 0.0031
     - 0.0040
     - 1.3 %
   * - guard_ring (devices)
     - at most 0
     - 0
     - 0
     - 0
     -
   * - retention (%, stretch)
     - at most 1
     - 13.25
     - 0.046
     - 53.89
     - missed
   * - area (um2, stretch)
     - at most 1155
     - 1089.5
     -
     -
     - 94 %

Every row that gates keeps its figure under two thirds of its limit at every corner. The lobe ratio is the closest, at 55 %. Its bench runs 40 cycles at 10 f_d and counts the run as settled only when the drift left after the last cycle, taken from the last three as a geometric series, is under 0.1 %. With the earlier 16 cycles the ratio printed was 16.65 % at tt, 1.5 % above its settled value. The idle bench runs with ngspice's default absolute current tolerance of 1 pA, so its ss_cold figure and the stored levels at tt are below what the run resolves, though far inside the row.

Conductance: width sensitivity and spread
-----------------------------------------

``make conductance`` (``characterisation/conductance``) holds VC of one cell in hold at tt by a source and reads G = I(PLUS) / 0.1 V at each stored level. The same runner measures G and d ln G / d VC at every corner for a read above and below VREF, and the other studies take G from its table. The figures are from the run on commit 56deecf.

**Width (R5).** With a = L/W, halving the width of M2 scales G by (a2 + a3) / (2 a2 + a3) in the series picture, and halving M3 by (a2 + a3) / (a2 + 2 a3). With M2 and M3 of equal size both give 0.667. The cell bench on the schematic gives 0.652 to 0.661 with M2 halved and 0.654 to 0.658 with M3 halved over the five levels, within 1.5 points of the formula. M3 dominates G by voltage: its source is X, below PLUS, so its overdrive is the smaller, and it takes 57 % of the read voltage at VC = 0.1 V and 79 % at 0.5 V. By width the two are equal, because they share gate and body and act as one channel of L/W = a2 + a3. The planted width fault (crossbar step) therefore halves M3, which is 0.84 um wide and is drawn at 0.42 um when halved, and it moves G by 34 % to 35 %, far outside the 5 % MAC row.

**Untrimmed spread (R12).** Over 40 mismatch samples on the extracted cell:

.. list-table:: Conductance of one cell at each level, tt
   :header-rows: 1

   * - VC (V)
     - G (nS)
     - d ln G / d VC (1/V)
     - sigma measured (%)
     - Worst of 40 (%)
     - sigma predicted (%)
   * - 0.1
     - 665.3
     - -5.19
     - 1.30
     - +3.57
     - 1.17
   * - 0.2
     - 352.7
     - -7.78
     - 2.13
     - +5.77
     - 1.92
   * - 0.3
     - 130.9
     - -12.4
     - 3.67
     - +9.88
     - 3.29
   * - 0.4
     - 29.53
     - -17.1
     - 5.31
     - +14.61
     - 4.69
   * - 0.5
     - 4.472
     - -20.7
     - 6.60
     - +18.61
     - 5.73

The prediction is sigma_Vt of the M2/M3 stack times the slope, with sigma_Vt from the kit's coefficient for ``pfet_01v8_lvt`` (10.89 mV um, 4.20 mV for each device) weighted by each device's share of the gate's leverage, 2.25 mV to 2.76 mV over the levels. It falls 10 % to 13 % below the measured sigma. A gate shift found on a test deck of the two devices gives 2.58 mV to 3.18 mV and predicts within 4 % of it, and the delvto that each sample of the cell drew, weighted the same way, within 4.4 %. At the lowest level the untrimmed cell is 6.6 % sigma and 18.6 % for the worst of 40, as R12 estimated, so the crossbar must trim (its written run), and its levels are best placed where the slope is small: each level's sigma is its VC step for one sigma of G, 2.5 mV at VC = 0.1 V and 3.2 mV at 0.5 V. The run is at tt only.

The run on commit ae77a9d gave 1.20 % to 5.92 % sigma and a worst of -13.9 % on the same seeds. Commit 1bdee83 (the gate end cap at poly.8) changed the order of the instances in the extraction, and ngspice draws each instance's mismatch in the order of the netlist, so the same seeds now fall on other devices. Nominal G did not move.

Read disturb
------------

A read holds PLUS at VREF + 0.1 V with MINUS at VREF and DECAY at VSS. M1, diode-connected from PLUS, then charges VC a little, so G falls, while M4's off current and the junctions of VC pull it the other way. ``make disturb`` (``characterisation/disturb``) presets VC at each stored level on the extracted cell, holds the read for 100 windows of 20 us, and compares the drift with hand values. d ln G / d VC comes from the conductance runner's table. Figures are from the run on commit 56deecf.

.. list-table:: Read disturb at ff_hot, read windows of 20 us
   :header-rows: 1

   * - VC (V)
     - G (nS)
     - I_M1 (pA)
     - Drift per window (%)
     - I_M1 t / (C n UT) (%)
     - Measured slope x net current (%)
     - Reads allowed for 1 %
   * - 0.1
     - 1004
     - 115
     - -0.348
     - -3.26
     - -0.403
     - 2 (59 us in one read)
   * - 0.2
     - 716
     - 11.7
     - -0.042
     - -0.33
     - -0.048
     - 24
   * - 0.3
     - 463
     - 1.06
     - -0.0018
     - -0.030
     - -0.0021
     - more than 100 (about 560)
   * - 0.4
     - 253
     - 0.10
     - +0.0047
     - -0.0028
     - +0.0052
     - more than 100 (about 220)
   * - 0.5
     - 104
     - 0.018
     - +0.0082
     - -0.0005
     - +0.0091
     - more than 100 (about 120)

The review's form Delta G / G = I_M1 t_read / (C n UT) overstates the drift at the highest levels by a factor of 8 to 9, because the M2/M3 stack is in strong inversion there and G falls only 3.0 /V with VC, against 1 / (n UT) = 24 /V. With the measured slope and the net current into VC the hand value agrees with the simulation within 16 % in every row, the rest being the capacitance of the devices on VC above the MiM's 1.72 pF. At the lower levels M4 outweighs M1 and G rises a little. At tt the highest level allows 46 reads, and every level at ss_cold more than 100.

We keep the read at VREF + 0.1 V for a read window of 20 us. With the stored levels at fixed VC, as the benches use them until the weight table exists, the highest level at ff_hot allows only 2 reads between writes. The weight table will place the levels as conductance targets that every corner can reach. The highest G at ss_cold is 594 nS at the erased level and 212 nS at VC = 0.1 V (``make conductance`` on 56deecf). At ff_hot 594 nS lies between VC = 0.2 V and 0.3 V, where 24 to more than 100 reads are allowed, and 212 nS between 0.4 V and 0.5 V, where more than 100 are. The top level of the table therefore sets the reads allowed between writes, and the crossbar step must check it. Reading with PLUS 0.1 V below VREF would cut M1's current at ff_hot by about 300 times (0.37 pA against 115 pA in ``make leakage`` on 56deecf), but the stack then has 0.1 V less gate drive. At VC = 0.1 V that leaves 0.46 of G at tt and 0.12 at ss_cold, and at VC = 0.5 V 0.059 and 0.011. We hold that option for the crossbar if its top level needs it.

Idle current over mismatch
--------------------------

``make idle-mismatch`` (``characterisation/idle_mismatch``) repeats the project's idle bench over 40 mismatch samples at each corner, with the mirror of the bench and the cell both mismatched. Figures are from the run on commit 56deecf.

.. list-table:: Idle current, largest over 40 samples (nA)
   :header-rows: 1

   * - Corner
     - Erased level
     - Emulate, no input
     - Erase
     - Stored levels
   * - ff_hot
     - 0.0728 (0.0701 nominal)
     - 0.0660 (0.0632)
     - 0.0734 (0.0701)
     - 0.0039
   * - tt
     - 0.00269 (0.00256)
     - about the erased level
     - about the erased level
     - under 0.001
   * - ss_cold
     - 0.0000292
     - about the erased level
     - about the erased level
     - under 0.001

Every case holds the 1 nA row in every sample with at least 13 times margin. Mismatch raises the erased, erase and emulate cases by at most 4.8 % at ff_hot, because their current is M1's at Vsg1 near VREF and M1 has 40 um2 of gate. The mirror's mismatch does not enter the emulate case at all, since I_D is more than M1 can supply at VREF and VC goes to VSS whatever I_D is. With M1 in ``pfet_01v8`` the erased level drew 0.50 nA at ff_hot (``signoff run`` on commit 960760a), a margin of 2.

Retention
---------

The stretch row asks that G move by at most 1 % over 1 s of hold from the middle level (VC = 0.3 V). The retention bench gives 13.25 % at tt, 0.046 % at ss_cold and 53.89 % at ff_hot (Margins), so the row is missed at tt and ff_hot. VC falls 10.3 mV at tt and 98.8 mV at ff_hot over the hold (``make hold`` on 56deecf, which repeats the bench on the same extraction to the digits given).

The drift is the difference of two leakages of VC. With VC held at 0.3 V in hold, M4 takes 24 fA at tt and 3.65 pA at ff_hot out of VC through its channel and its n+ drain junction, while the rest of the cell feeds 1.8 fA and 3.0 pA into VC, most of it through M1's p+ drain junction from the well on VNW (``make hold`` on 56deecf, hold current table). At ff_hot the net 0.64 pA out at 0.3 V is therefore the small difference of two currents each more than five times larger. It shrinks as VC falls, to about 0.17 pA on average over the hold. At tt M1's junction is small, and M4's channel alone sets the drift.

We argue the row from tt, where the balance does not hide it. At the middle level G moves 12.4 % per 10 mV of VC at tt (Conductance), so 1 % allows 0.8 mV over 1 s, a net 1.6 fA on the state capacitance, against 22 fA. With 1.8 fA coming in, M4 could take at most about 3.4 fA, of which 1.3 fA is its drain junction, so its channel would have to carry 11 times less than at 1/10 um. Its off current falls about as 1/L (22.8 fA, 11.8 fA and 6.3 fA at 1/10, 1/20 and 1/40 um in the M4 table), so M4 would need to be at least about 110 um long, six 20 um segments and more than three times the width of the capacitor array, which takes the cell past the stretch area row. A larger C needs more area for the same reason. A longer M4 also turns the drift round at ff_hot, because it cuts M4's channel and leaves both junctions as they are, so VC rises over the hold.

.. list-table:: Recorded attempts at the retention row, drift over 1 s (%)
   :header-rows: 1

   * - Cell
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - M1 in ``pfet_01v8``, other sizes as now (the cell before this study)
     - 8.73
     - 0.034
     - 6.75
     - ``make gmin-check`` on 960760a
   * - Sized cell, M4 1/10 um
     - 13.25
     - 0.046
     - 53.89 (VC falls 98.8 mV)
     - ``signoff run`` on d396392
   * - M4 1/20 um
     - 6.58
     - 0.026
     - 24.64 (VC rises 51 mV)
     - ``make hold`` on 56deecf
   * - M4 1/40 um, two segments
     - 3.64
     - 0.015
     - 47.77 (VC rises 106 mV)
     - ``make hold`` on 56deecf

With M1 in ``pfet_01v8`` its subthreshold current into VC offset more of M4's, which is why the earlier figures were lower. That offset is the same current that reads and idle inputs put into VC (R2, R8), so we gave it up for the hvt M1. The longer M4 runs redraw only M4's netlist line in the extraction of the 1/10 um cell, with M4's extracted diffusions on each segment, because a 40 um M4 does not fit under the array. None of the four meets the row at tt and ff_hot together, and the balance that would hold at ff_hot depends on two junctions matching to within about 0.1 % of each, which no sizing keeps over the corners. The row stays missed and listed in ``signoff/pending`` with these figures. The refresh interval that the crossbar needs follows from them and belongs in the datasheet, and this study does not measure it.

What was not run
----------------

- Mismatch samples for the lobe ratio, peak power and junction rows, which signoff judges at the three corners without mismatch. Only the pinch row has 40 samples.
- The frequency sweeps, the width sensitivity and the conductance spread at other I_D, C or amplitudes, and the conductance spread at ss_cold and ff_hot.
- The options compared in ``make leakage``, ``make hold`` and ``make decay`` were run without mismatch, and M1 in ``pfet_01v8`` on the schematic only.
- A longer M4 drawn and extracted. Its retention runs change only M4's line in the extracted netlist.
