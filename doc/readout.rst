Read-out amplifier
==================

The read-out is a transimpedance amplifier that holds the column at VREF and turns the column current into a voltage below VREF at OUT. A two-stage Miller amplifier with an ``nfet_01v8_lvt`` input pair, a ``pfet_01v8_lvt`` load mirror and a ``pfet_01v8_lvt`` common-source second stage drives OUT. Rf, a chain of ``sky130_fd_pr__res_xhigh_po`` segments, and Cf, a MiM capacitor, run from OUT to FB, which the crossbar joins to COL. The bias comes from a long ``nfet_01v8`` with its gate on VREF, mirrored through PMOS into NMOS units of 1/2 um that form the tail and the second stage's sink. In program mode PROG closes a transmission gate from OUT to FB, so the amplifier becomes a follower that holds COL at VREF and sinks the row pulse's current.

These notes settle the sizes at tt, ss_cold and ff_hot, describe the layout that the sizes became, and set the figures of the extracted read-out beside those of its schematic. Every figure comes from the read-out with three extracted memristor cells on its column and 1 pF on OUT, from its schematic unless the text says the extracted netlist, and names the runner that made it. The runners are listed under Runs at the end.

.. list-table:: Ports
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Use
   * - COL
     - input
     - inverting input, the column
   * - FB
     - inout
     - far end of Rf and Cf, joined to COL by the crossbar; the loop bench breaks the loop here
   * - OUT
     - output
     - VREF less R_T times the column current
   * - VREF
     - input
     - quiet reference, 0.9 V, also the bias's gate
   * - PROG
     - input
     - logic, at VDD in program mode
   * - VDD, VSS
     - supply
     - 1.6 V to 1.95 V over the corners

.. list-table:: Sizes
   :header-rows: 1
   :widths: 18 30 52

   * - Item
     - Value
     - Reason
   * - input pair
     - ``nfet_01v8_lvt``, four fingers of 7.5/1 um a side
     - Weak inversion at 3.3 uA a side, so gm is set by the tail current. Its 30 um2 a side keeps its share of the offset at 1.0 mV.
   * - load mirror
     - ``pfet_01v8_lvt``, 1/1 um
     - The smallest load keeps the second stage's gate capacitance small (see Sizing). In strong inversion its share of the offset does not grow as it shrinks, because gm falls with the root of W while the threshold spread grows with it.
   * - second stage
     - 25 units of the load's size, sink of 150 units
     - The drivers carry the load's current density, so the systematic offset stays below 0.34 mV. Their 86 uA at tt set the second pole for the program-mode loop.
   * - tail
     - 12 units of ``nfet_01v8`` 1/2 um
     - 6.5 uA at tt, which sets gm1 and with it the gain-bandwidth that psrr needs.
   * - Cc, Rz
     - 17 x 17 um MiM (about 0.6 pF), xhigh poly 0.35/2.0 um (14.5 kOhm at tt)
     - Rz puts the compensation zero near the second pole. Its tolerance is narrow (see Sizing).
   * - Rf
     - 8 segments of xhigh poly 0.35/70.8 um, 4.17 MOhm at tt
     - Full scale (120 nA) swings OUT 0.5 V below VREF at tt.
   * - Cf
     - 9 x 9 um MiM, about 0.17 pF
     - Keeps the read loop's crossover near 4.5 MHz with at least 84 degrees at every level.
   * - program switch
     - ``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` of 10/0.5 um in two fingers, inverter of 0.42 and 0.84/0.5 um
     - Closes OUT to FB with PROG at VDD.

Figures at each corner
----------------------

From ``make readout`` (``characterisation/readout/results.md``) on commit 9c109e3. DC gain and unity-gain frequency are those of the amplifier alone with Rf and Cf loading OUT into AC ground, from an open-loop AC run with an ideal current source on the column. psrr, the phase margins, OUT at full scale, COL - VREF at full scale and R_T come from the project's psrr and loop benches.

.. list-table:: Read-out at each corner
   :header-rows: 1
   :widths: 55 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - DC gain, no column current / at full scale (dB)
     - 64.6 / 64.0
     - 63.3 / 62.9
     - 62.9 / 62.0
   * - unity-gain frequency, no column current / at full scale (MHz)
     - 29.6 / 28.2
     - 36.3 / 32.7
     - 24.9 / 24.2
   * - phase margin, read, cells at the lowest level (deg)
     - 92.0
     - 96.3
     - 87.1
   * - phase margin, read, cells at the highest level (deg)
     - 95.7
     - 99.9
     - 91.3
   * - phase margin, program mode (deg)
     - 84.6
     - 84.6
     - 77.5
   * - loop crossover, read / program mode (MHz)
     - 4.89 / 24.7
     - 4.54 / 22.7
     - 4.83 / 21.9
   * - PSRR at 10 kHz, three cells at 400 nS, every row at the read (dB)
     - 55.06
     - 51.09
     - 55.84
   * - OUT at full scale, 120 nA (V)
     - 0.400
     - 0.324
     - 0.476
   * - OUT at which the DC gain has fallen to half (V)
     - 0.199
     - 0.159
     - 0.240
   * - 0.5 % settling of a read step, cells at 400 nS, to the read / back to VREF (us)
     - 3.77 / 3.63
     - 5.02 / 4.77
     - 2.75 / 2.67
   * - 0.5 % settling of a read step, cells at 20 nS, to the read / back to VREF (us)
     - 3.39 / 3.37
     - 4.56 / 4.53
     - 2.35 / 2.34
   * - COL - VREF, no column current / at full scale (mV)
     - -0.120 / 0.169
     - -0.261 / 0.117
     - 0.023 / 0.334
   * - supply current, no column current (uA)
     - 93.5
     - 77.1
     - 108.3
   * - reference / tail / second-stage sink current (uA)
     - 0.537 / 6.53 / 85.9
     - 0.456 / 5.29 / 70.9
     - 0.603 / 7.65 / 99.4
   * - tail's and input pair's Vds - Vdsat, least (mV)
     - 294 / 566
     - 258 / 301
     - 332 / 785
   * - R_T at full scale (MOhm)
     - 4.173
     - 4.800
     - 3.546
   * - Rf, the drawn chain alone (MOhm)
     - 4.175
     - 4.801
     - 3.549
   * - R_T against Rf (%)
     - -0.05
     - -0.03
     - -0.08

R_T follows Rf within 0.1 % at every corner, as a loop gain above 60 dB gives, so the datasheet's transresistance is the resistor's value at the corner. Its spread over the corners (+15 % and -15 % from tt) is that of the sheet resistance alone, because ngspice drops the temperature coefficient (see Rf's temperature coefficient, where the spread grows to +36 % and -29 %).

OUT at full scale stays 165 mV or more above the OUT at which the gain halves at 25 C. With Rf's coefficient at ss_cold OUT falls to 0.220 V, 61 mV above it. A read settles to 0.5 % within 5.0 us at ss_cold, a fraction of any read window that noise allows (see Noise). The input pair keeps 0.3 V of Vds above its saturation voltage at ss_cold and the tail 0.26 V, so the headroom that set the NMOS pair holds.

Margins
-------

From ``make readout`` and ``make readout-extracted`` on commit 9c109e3, on the schematic and on the extracted read-out, whose figures at 25 C are also those of ``signoff run signoff/synapse.toml`` on that commit. A third of the limit above it is 53.3 dB for psrr and 80 degrees for stability.

.. list-table:: Read-out rows against their limits
   :header-rows: 1

   * - Row
     - Netlist
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ss_cold, ff_hot with Rf's coefficient
     - Worst against limit
   * - psrr (dB)
     - schematic
     - at least 40
     - 55.06
     - 51.09
     - 55.84
     - 50.79, 56.66
     - 27 % above
   * - psrr (dB)
     - extracted
     - at least 40
     - 56.71
     - 54.56
     - 55.73
     - 55.43, 56.88
     - 36 % above
   * - stability (deg)
     - schematic
     - at least 60
     - 84.6
     - 84.6
     - 77.5
     - 76.4, 74.1
     - 24 % above
   * - stability (deg)
     - extracted
     - at least 60
     - 79.9
     - 79.8
     - 73.4
     - 73.0, 70.4
     - 17 % above

Both rows are met at every corner with Rf's coefficient on the schematic and on the extracted read-out. On the extracted read-out psrr keeps more than a third of its limit at every corner, with and without the coefficient, and stability stays inside a third, by 9.6 degrees in program mode at ff_hot with the coefficient. Sizing records the three attempts on the schematic and why the last third is out of reach at this supply current, and Layout how the wiring was arranged to keep the loss after extraction small.

Sizing
------

The read-out before this study (8 tail units, a 40-unit sink, an 8/1 um load, Rz of 2.74 um and Cf of 7 x 7 um) met both rows, with 44.98 dB and 62.8 degrees at its worst with Rf's coefficient (``make readout-sizing``, ``characterisation/readout_sizing/results.md``, on commit 42d6486, which also gives every variant below).

psrr is set by the loop gain at 10 kHz. A ripple on VDD reaches the amplifier's input as the supply ripple divided by its gain at 10 kHz, because above the dominant pole Cc holds the driver's gate to OUT and OUT follows VDD. COL moves by that much, each VC follows COL through its state capacitor, and OUT moves by COL's ripple times the noise gain, 1 plus Rf times the cells' conductance with VC following (design review R9, R27). psrr therefore rises with the gain-bandwidth gm1 / Cc, 6 dB for each doubling. The program-mode loop closes the same amplifier as a follower, with unity feedback, so its crossover is the gain-bandwidth itself, and its margin needs the second pole (gm2 over the 1 pF on OUT) and the pole of Rz with the driver's gate capacitance well above it. Raising psrr therefore raises the second stage's current or shrinks its gate.

.. list-table:: Sizing attempts, least over tt, ss_cold and ff_hot and the runs with Rf's coefficient
   :header-rows: 1
   :widths: 6 44 10 10 10 10 10

   * - Attempt
     - Variant
     - Sink units
     - psrr (dB)
     - psrr with coefficient (dB)
     - Margin (deg)
     - Margin with coefficient (deg)
   * - 
     - previous design
     - 40
     - 46.04
     - 44.98
     - 65.0
     - 62.8
   * - 1
     - tail 12 units, sink 60, Rz 2.0 um
     - 60
     - 50.47
     - 49.67
     - 60.5
     - 57.4
   * - 1
     - driver 20 units, sink 80, Rz 2.0 um
     - 80
     - 45.99
     - 44.94
     - 70.2
     - 68.0
   * - 1
     - Cc 20 x 20 um
     - 40
     - 42.35
     - 41.18
     - 78.5
     - 69.2
   * - 2
     - load 4/1, driver 20, sink 80, Rz 2.0, Cf 9 x 9
     - 80
     - 46.33
     - 45.27
     - 73.0
     - 70.2
   * - 2
     - load 2/1, tail 12, driver 20, sink 120, Rz 2.0, Cf 9 x 9
     - 120
     - 51.93
     - 51.27
     - 74.9
     - 64.6
   * - 3
     - load 1/1, tail 12, driver 20, sink 120, Rz 2.2, Cf 9 x 9
     - 120
     - 51.13
     - 50.84
     - 75.1
     - 71.6
   * - 3
     - load 1/1, tail 12, driver 25, sink 150, Rz 2.0, Cf 9 x 9 (the design)
     - 150
     - 51.12
     - 50.83
     - 77.6
     - 74.2
   * - 3
     - the design with Rz of 1.9 um
     - 150
     - 51.12
     - 50.83
     - 76.6
     - 73.1
   * - 3
     - the design with Rz of 2.1 um
     - 150
     - 51.12
     - 50.83
     - 78.5
     - 71.5
   * - 3
     - load 1/1, tail 12, driver 28, sink 168, Rz 1.9, Cf 9 x 9
     - 168
     - 51.12
     - 50.83
     - 78.7
     - 75.3
   * - 3
     - load 1/1, tail 14, driver 25, sink 175, Rz 1.8, Cf 9 x 9
     - 175
     - 52.73
     - 53.06
     - 76.5
     - 73.2
   * - 3
     - the design with a 20/0.5 um switch
     - 150
     - 52.50
     - 52.60
     - 77.1
     - 73.5

**Attempt 1, currents, Cc and Rz with the 8/1 load.** Half as much again tail current gives 4.4 dB of psrr and costs the program-mode margin 4.5 degrees. A stage of twice the current gives back 5 degrees and no psrr, and a larger Cc buys margin only with psrr. At the 8/1 load the driver's gate is 80 um2 of ``pfet_01v8_lvt`` and its pole with Rz sits near the program-mode crossover, so every step towards psrr costs margin.

**Attempt 2, the load and driver width.** The drivers carry the load's current density, so a narrower load lets the same current flow through a smaller gate. At 2/1 um the tail of 12 units gives 51.9 dB with 74.9 degrees at 25 C, but with Rf's coefficient the program-mode margin falls to 64.6 degrees, because Rz moves the other way from the drivers' 1/gm over temperature. Rz is xhigh poly with a tc1 near -2.5e-3 /K, so it rises 18 % at -40 C while 1/gm of the drivers in weak inversion falls, and the zero that cancels the second pole at 25 C overshoots it at both extremes.

**Attempt 3, a 1/1 load, the stage's current and Rz.** With the 1/1 load the margin with the coefficient rises with the stage's current, 71.6 degrees at 120 units, 74.2 at 150 and 75.3 at 168, and the Rz that gives the best margin moves down as the current rises. The Rz that is best at 25 C is not the best with the coefficient, and 0.1 um of Rz either way moves the margin with the coefficient by 1.1 and 2.7 degrees (73.1 degrees at 1.9 um and 71.5 at 2.1 um against 74.2). More tail current gives psrr, 53.06 dB with 14 units, and takes the margin back down to 73.2 degrees. The switch at 20/0.5 um raises psrr by 1.4 dB, most likely through its PMOS junctions to the well on VDD, which add a path from VDD to FB whose phase partly cancels the main one. We have not run that path down and do not rely on a parasitic that the layout will change, so the switch stays at 10/0.5 um.

The design takes the 150-unit stage with Rz of 2.0 um: both rows keep 24 % or more above their limit with the coefficient in the sizing runs, and the offset and the noise of the read do not grow with the 1/1 load (see Offset and Noise). Reaching a third of the limit on both rows together needs 2.5 dB more psrr, a third more gain-bandwidth, and 5.8 degrees more margin with the coefficient at the same time. Along attempt 3 the margin with the coefficient gains about 1 degree for 18 more sink units, and more gain-bandwidth takes margin back, so we estimate (by extrapolation, not by a run) a second stage of about twice the present 86 uA at tt. A compensation that changes with PROG, so that the follower runs at a lower gain-bandwidth than the read loop, would lift the program-mode margin without that current. That is a change of circuit and is left to a later revision. The cost of the present sizes is the supply current, 93.5 uA at tt against 28.4 uA before.

Rf's temperature coefficient
----------------------------

ngspice ignores the temperature coefficient of the kit's xhigh poly body. Its resistance is an expression of its own terminal voltages, and the model's tc1 and tc2 are dropped, so a 0.35/70 um segment reads 516.10 kOhm at -40 C, 27 C and 100 C alike (``tests/test_readout_schematic.py``). The model gives tc1 = -1.47e-3 - 5e-7 rs /K and tc2 = 2.7e-6 /K2 about 25 C, where rs is the corner's sheet-resistance parameter (2000 Ohm at nominal, 2300 at res high, 1700 at res low). The sheet-resistance term is as large as the constant one, so tc1 is -2.62e-3 /K at ss_cold and -2.32e-3 /K at ff_hot, and the factor on the body at the corner's temperature is 1.182 at ss_cold (-40 C) and 0.841 at ff_hot (100 C). The plan's +11 % and -10 % took the constant term alone.

``make readout`` therefore draws Rf's segments and Rz longer or shorter by that factor and runs the psrr and loop benches again at ss_cold and ff_hot (commit 9c109e3, on the schematic). ``make readout-extracted`` does the same on the extracted read-out by rewriting the length of each Rf and Rz line of its netlist (Extracted read-out).

.. list-table:: Stand-in with the body's coefficient
   :header-rows: 1

   * - Figure
     - ss_cold at 25 C
     - ss_cold with the coefficient
     - ff_hot at 25 C
     - ff_hot with the coefficient
   * - Rf (MOhm)
     - 4.801
     - 5.674
     - 3.549
     - 2.985
   * - Rz (kOhm)
     - 16.65
     - 19.67
     - 12.30
     - 10.36
   * - psrr (dB)
     - 51.09
     - 50.79
     - 55.84
     - 56.66
   * - phase margin, read at the lowest level / highest level / program mode (deg)
     - 96.3 / 99.9 / 84.6
     - 99.8 / 101.6 / 76.4
     - 87.1 / 91.3 / 77.5
     - 84.9 / 89.2 / 74.1
   * - OUT at full scale (V)
     - 0.324
     - 0.220
     - 0.476
     - 0.543
   * - R_T at full scale (MOhm)
     - 4.800
     - 5.671
     - 3.546
     - 2.982

Both rows hold with the coefficient, on the schematic and on the extracted read-out (Extracted read-out). signoff's own runs carry Rf and Rz at their 25 C value, so signoff/pending keeps the 'tool:' row with the extracted figures until its simulation carries the coefficient. The body's head resistors (tc1 = -4.3e-4 /K) are left at their 25 C value, which moves Rf by less than 0.1 %.

Offset
------

From ``make readout-offset`` (``characterisation/readout_offset/results.md``) on commit 9c109e3. The read-out alone at tt, COL joined to FB with no column current, gives the input offset as V(COL) - VREF for the nominal models and 40 mismatch samples. The kit draws local mismatch only as a threshold shift of every instance, with coefficients of 5.456 mV um for ``nfet_01v8_lvt``, 10.89 mV um for ``pfet_01v8_lvt`` and 3.356 mV um for ``nfet_01v8``.

.. list-table:: Offset at tt
   :header-rows: 1

   * - Figure
     - Simulated (mV)
     - Hand (mV)
   * - systematic offset, nominal models
     - -0.120
     -
   * - mean over 40 samples
     - 0.479
     -
   * - sample standard deviation
     - 3.125
     - 3.570
   * - largest magnitude (seed 39)
     - 8.184
     - 10.820

The load mirror gives 3.3 mV of the hand sigma, the pair 1.4 mV and the second stage, tail and sink under 0.06 mV. The hand value is 14 % above the samples, because it weighs the load by its gm at the nominal point, and the 1/1 load in strong inversion moves its own current with its threshold (the samples track the hand prediction with a slope of 0.78 and a correlation of 0.995). The pair's four fingers a side are drawn as separate instances, so the samples differ from those of the run on commit 42d6486 with two fingers a side (2.810 mV), with the same hand sigma.

Beside two erased neighbours at ff_hot the offset is a large error in a one-point verify of the 20 nS level. One sigma moves the read by -351 % of the level's 2 nA at the row sources (hand -354 %, the offset times the three cells' zero-bias conductances of 1130, 1130 and 5.8 nS), and -396 % through OUT. The two-point read takes the offset out to 0.41 % of the level per sigma and 1.07 % for the largest sample, not exactly as the plan expected. Seen from COL the tested cell is 4.13 nS in the read phase and 6.83 nS in the phase with its row at VREF, so the offset's share through that cell differs between the phases (design review R11).

Noise
-----

From ``make readout-noise`` (``characterisation/readout_noise/results.md``) on commit 9c109e3. The column is as in a verify of the 20 nS level, the tested row at the read and its two neighbours at VREF, erased or at 400 nS, with each VC held through 1e14 H, because the bench's 1e9 H resonates with the state capacitor near 3.4 Hz, inside the sweep. ngspice's noise analysis runs on OUT from 0.1 Hz to 1 GHz and the output density is taken to the column through R_T. ngspice gives the kit's xhigh poly body no noise, because it is a behavioural resistor, so the deck adds Rf's thermal noise back through a linear resistor of Rf's value, and Rz's is left out.

.. list-table:: Current-noise density at 31.6 kHz, neighbours erased (fA per root hertz)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - simulated, at the column
     - 169.6
     - 97.7
     - 230.7
   * - Rf's share, simulated / hand sqrt(4 k T / Rf)
     - 61.3 / 62.2
     - 49.6 / 50.6
     - 75.6 / 76.5
   * - amplifier, its input noise times 1/Rf plus the cells' conductance, hand
     - 60.7
     - 28.2
     - 90.9
   * - cells, hand
     - 162.8
     - 93.5
     - 217.6
   * - total, hand
     - 184.6
     - 110.0
     - 247.9

The amplifier's input noise is 33.0, 32.4 and 35.5 nV per root hertz at tt, ss_cold and ff_hot. The hand total lies 7 % to 13 % above the simulated density, because the kit's model gives an erased cell less than 4 k T G at zero bias.

The noise of a read is not Rf's, as the plan assumed, but that of the erased neighbours. Each carries its own thermal current of 4 k T G with G about 0.8 uS at zero bias at tt and 1.1 uS at ff_hot, and their conductance turns the amplifier's input noise, whose 1/f part the two-point read does not remove, into current. A two-point read of the 20 nS level with 40 us per phase has a sigma of 1.41 % of the level at tt, 0.81 % at ss_cold and 1.91 % at ff_hot with erased neighbours, and 0.83 %, 0.65 % and 1.02 % with neighbours at 400 nS. The shortest window per phase that holds one read within 0.5 % is 125 us at tt, 73 us at ss_cold and 200 us at ff_hot with neighbours at 400 nS. With erased neighbours ss_cold needs 132 us, and no window up to 1 ms reaches 0.5 % at tt (least 11.2 pA) or ff_hot (least 15.3 pA), where the amplifier's 1/f noise sets the floor. The amplifier's share is the smaller one at every corner (hand table above), so the plan's 40 us per phase for the 20 nS level is out of reach at the read-out, and the write procedure must take the lowest level with longer windows, with its neighbours written first, or at a higher conductance. The finding stays on signoff/pending for the crossbar (design review R14).

Program mode
------------

From ``make readout-program`` (``characterisation/readout_program/results.md``) on commit c4fd539. With PROG at VDD and an ideal current into COL, the follower holds COL within 5 mV of VREF up to 67.2 uA at ss_cold (75.4 uA at tt, 60.3 uA at ff_hot). At ss_cold and tt the sink runs out at about its bias current, 150 units times the unit current (68.4 uA by hand at ss_cold against 69.2 uA), and at ff_hot the follower's error reaches 5 mV first. An erased cell with its row at VDD draws 1.69 uA at ss_cold and 3.42 uA at ff_hot, more than the 0.3 uA to 1 uA of design review R17, and still a few per cent of the range. At DC 1 uA moves COL by 42 uV at ss_cold, against 39 uV by hand from the drivers' gm and the first stage's gain.

The phase margin with PROG at VDD is 84.6 degrees at ss_cold, 84.6 at tt and 77.5 at ff_hot, and with the erased cell's current for a pulse at VDD flowing it is 83.0, 84.1 and 76.9 degrees.

.. list-table:: COL around a program pulse on an erased cell, pulse at VDD, 1 ns and 10 ns edges
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - largest excursion of COL during the pulse, 1 ns / 10 ns edges (mV)
     - 90.6 / 28.4
     - 79.5 / 36.7
     - 103.8 / 34.8
   * - COL's shift mid-pulse (uV)
     - 40.0
     - 21.9
     - 71.2
   * - COL after PROG opens, 1 ns / 10 ns edges (mV)
     - -17.0 / -9.3
     - -10.5 / -5.3
     - -22.7 / -12.2
   * - hand value of that kick from the switch's charge (mV)
     - -4.73
     - -2.87
     - -5.15
   * - COL back within 0.5 mV (us)
     - 0.08
     - 0.09
     - 0.07
   * - OUT settled to 0.5 % of its excursion after PROG opens (us)
     - 3.75
     - 4.89
     - 2.78

The row's edges reach COL through the cell before the follower can answer, so the excursion during a pulse is set by the edge and lasts a few tens of nanoseconds. Mid-pulse COL sits within 71 uV of its value before the pulse. When PROG opens, the switch's charge kicks COL down by 5 mV to 23 mV, and COL is back within 0.5 mV in under 0.1 us. OUT then needs up to 4.9 us at ss_cold, so the verify that follows each pulse must start that much later. The hand value of the kick misses by a factor of 1.9 to 2.4 with 10 ns edges and 3.5 to 4.4 with 1 ns edges. It splits the switch's channel and overlap charge over the capacitance on COL, but in the run COL has already fallen most of the way before the PMOS half opens, while the PMOS still joins FB to OUT, so the charge does not split as the hand model assumes. We list it as a figure that its hand value does not hold within a factor of 2.

Layout
------

The layout is drawn from the same parameter set by ``assmeris/cells/readout.py`` with the project's layout primitives and written as Magic Tcl (``make views``). Rf lies at the bottom in a p-tap ring of its own, its eight segments side by side and turned along x, with both ends on the right. Above it the NMOS rows and Rz lie in one p-tap ring that encloses no n-well, and the PMOS rows in one n-well on VDD with a closed n-tap ring. Both rings have a tap rung between every two rows, so that no diffusion lies farther than LU.2 (15 um) from a tap. An outer p-tap ring on VSS encloses everything, and every ring is tied to it on met1.

Every transistor is a finger row, fingers of one length on one diffusion with each contacted column shared by the fingers beside it. Gates are strapped in poly on lanes above or below the diffusion and brought out on li to a pad at the row's right end, and sources and drains run on met2 tracks, which met1 strips from the columns reach across the lanes. The schematic lists every finger, dummies included, under the names that the runners probe.

.. list-table:: Rows, bottom to top
   :header-rows: 1
   :widths: 14 30 56

   * - Region
     - Row
     - Layout
   * - p-tap ring
     - Rf
     - 8 segments of 0.35/70.8 um joined on li at alternate ends
   * - NMOS ring
     - second stage's sink
     - 5 rows of 30 fingers of 1/2 um, OUT above and VSS below
   * - NMOS ring
     - bias and tail
     - 13 fingers of 1/2 um, the diode on NBIAS at one end and the 12 tail fingers
   * - NMOS ring
     - reference
     - the long-L ``nfet_01v8`` of two 12 um segments
   * - NMOS ring
     - program switch and inverter
     - 2 fingers of 5/0.5 um, and 0.42/0.5 um
   * - NMOS ring
     - Rz
     - one segment of 0.35/2.0 um, beside the pair and the load mirror
   * - NMOS ring
     - input pair
     - common centroid, A B B A in units of two fingers of 7.5/1 um that share a drain, a dummy at each end
   * - n-well
     - load mirror
     - dummy, MLD, MLM, dummy around one VDD column
   * - n-well
     - driver
     - 25 fingers of 1/1 um
   * - n-well
     - bias mirror
     - dummy, MPD, MPM, dummy around one VDD column
   * - n-well
     - program switch and inverter
     - 2 fingers of 5/0.5 um, and 0.84/0.5 um

In the input pair every outer column is a source (TAIL), so the dummies, whose drain and source are both on TAIL and whose gate is on VSS, load neither drain. COL is strapped on the source side of the pair, away from the drain tracks, and VREF on the drain side. The mirrors take one finger a side around a shared source with their dummies on the drains and gates on VDD.

The rows are stacked with their right ends aligned, and each brings its tracks and gate pads out to the right on met2 to a channel of thirteen met3 trunks, one for each net, so no two nets cross on one layer. VSS and VDD tracks and the dummies' gates go to the right side of their own ring instead. Cc and Cf lie over the lower sink rows, which carry no metal above met2, on one met3 bottom plate that reaches the OUT trunk, the first in the channel, without crossing another trunk. Their top plates reach the ZERO and FB trunks on met4. The ports are labelled on the met3 trunks at the top edge, and VSS on the outer ring's top strap.

.. list-table:: Layout figures, ``signoff run signoff/synapse.toml`` on commit 9c109e3
   :header-rows: 1

   * - Figure
     - Value
   * - readout.area_um2
     - 9976.8 um2, about 90.1 by 107.8 um
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS
     - 225 devices and 7 ports match
   * - wiring capacitance (readout.wiring_fF)
     - 600.6 fF
   * - guard check
     - 214 transistors, 0 unringed

The first arrangement had the rows left-aligned, Rz beside Rf, the pair in two fingers a side with its dummies on the drains, and the channel in another order. On a working copy before commit 9c109e3, ``signoff sim`` on its extracted netlist gave 42.96 dB at ss_cold and 62.1 degrees in program mode at ff_hot, 8.4 dB and 14.6 degrees below the schematic. With every wiring capacitor taken out of a copy of that netlist the psrr came back to 53.1 dB, and with only those on FB to 52.7 dB, and the margin came back most with those on MIRROR and STAGE1. The stubs from the short rows ran up to 65 um side by side to the channel, MIRROR beside STAGE1 and COL's gate pad beside MIRROR, and FB met PROGB and VDD. The arrangement above shortens every stub, keeps quiet nets between FB and COL and the nodes that follow VDD, and between MIRROR and STAGE1, and moves the pair's dummies off MIRROR. While they still sat on MIRROR, taking them out of a copy of the netlist gave back 4 degrees at ff_hot. What is left is a loss of 4.1 to 4.8 degrees in program mode (Extracted read-out). On a working copy one step before commit 9c109e3, taking every wiring capacitor out of the netlist gave back 2.6 degrees at ff_hot, and taking out every junction area 1.5 degrees.

Extracted read-out
------------------

``make readout-extracted`` runs the study's decks on ``build/extracted/readout.spice``, the netlist that ``signoff extract`` writes from the layout, in place of the schematic (``characterisation/readout/results-extracted.md``, commit 9c109e3). The extraction renumbers the devices, so the currents and headrooms read from device probes are not measured on it.

.. list-table:: Schematic and extracted read-out, ``make readout`` and ``make readout-extracted`` on commit 9c109e3
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt schematic
     - tt extracted
     - ss_cold schematic
     - ss_cold extracted
     - ff_hot schematic
     - ff_hot extracted
   * - DC gain, no column current / at full scale (dB)
     - 64.6 / 64.0
     - 64.6 / 64.0
     - 63.3 / 62.9
     - 63.3 / 62.9
     - 62.9 / 62.0
     - 62.9 / 62.0
   * - unity-gain frequency, no column current / at full scale (MHz)
     - 29.6 / 28.2
     - 23.5 / 22.7
     - 36.3 / 32.7
     - 26.1 / 24.5
     - 24.9 / 24.2
     - 20.7 / 20.3
   * - phase margin, read at the lowest / highest level (deg)
     - 92.0 / 95.7
     - 89.9 / 93.6
     - 96.3 / 99.9
     - 94.1 / 97.8
     - 87.1 / 91.3
     - 85.2 / 89.3
   * - phase margin, program mode (deg)
     - 84.6
     - 79.9
     - 84.6
     - 79.8
     - 77.5
     - 73.4
   * - loop crossover, read at the lowest level / program mode (MHz)
     - 4.89 / 24.7
     - 4.55 / 20.9
     - 4.54 / 22.7
     - 4.23 / 19.5
     - 4.83 / 21.9
     - 4.50 / 18.9
   * - PSRR at 10 kHz (dB)
     - 55.06
     - 56.71
     - 51.09
     - 54.56
     - 55.84
     - 55.73
   * - OUT at full scale / where the gain halves (V)
     - 0.400 / 0.199
     - 0.400 / 0.199
     - 0.324 / 0.159
     - 0.324 / 0.159
     - 0.476 / 0.240
     - 0.476 / 0.240
   * - 0.5 % settling, cells at 400 nS, to the read / back (us)
     - 3.77 / 3.63
     - 4.27 / 4.12
     - 5.02 / 4.77
     - 5.57 / 5.31
     - 2.75 / 2.67
     - 3.17 / 3.09
   * - 0.5 % settling, cells at 20 nS, to the read / back (us)
     - 3.39 / 3.37
     - 3.88 / 3.86
     - 4.56 / 4.53
     - 5.11 / 5.08
     - 2.35 / 2.34
     - 2.79 / 2.77
   * - supply current, no column current / at full scale (uA)
     - 93.54 / 89.19
     - 93.54 / 89.19
     - 77.07 / 72.01
     - 77.07 / 72.01
     - 108.29 / 104.62
     - 108.29 / 104.62
   * - R_T at full scale (MOhm)
     - 4.173
     - 4.173
     - 4.800
     - 4.800
     - 3.546
     - 3.546
   * - phase margin in program mode with Rf's coefficient (deg)
     -
     -
     - 76.4
     - 73.0
     - 74.1
     - 70.4
   * - PSRR with Rf's coefficient (dB)
     -
     -
     - 50.79
     - 55.43
     - 56.66
     - 56.88

The extraction lowers the amplifier's unity-gain frequency by 17 % to 28 %, and the program-mode loop, whose crossover follows that gain-bandwidth, loses 4.1 to 4.8 degrees. A read settles about 0.5 us later. DC figures, swing, supply current and R_T do not move, because the extraction adds no wire resistance and the devices are the schematic's. PSRR rises at tt and ss_cold. We have not traced that rise to one capacitor. In the first arrangement the wiring capacitance cost 10 dB at ss_cold, so psrr after extraction depends on how the wiring is arranged, and a change of the layout can move it either way.

Runs
----

.. list-table:: Runners of this study
   :header-rows: 1
   :widths: 28 72

   * - Command
     - What it runs
   * - ``make readout``
     - every figure at each corner, the margins, and the stand-in with Rf's coefficient
   * - ``make readout-extracted``
     - the same on the extracted read-out, except the figures read from device probes
   * - ``make readout-sizing``
     - the psrr and loop benches on the design before the study and the variants of each attempt
   * - ``make readout-offset``
     - the offset over 40 samples at tt and the verify read with an offset at ff_hot
   * - ``make readout-noise``
     - the noise analysis of a verify of the lowest level at each corner
   * - ``make readout-program``
     - the follower's current range, its margin with pulse current, and COL around a program pulse
   * - ``make loop-step``
     - the loop bench's margins against a closed-loop step at each corner
