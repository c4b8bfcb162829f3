# Read-out noise and the read window

A read takes the column current from OUT through R_T, averaged over a window in each phase, and the two-point read subtracts the phase with every row at VREF from the phase with the read vector. This runner measures the output noise of the read-out in a verify of the lowest level (20 nS, 2 nA at the 0.1 V read), integrates it over read windows of 5 us to 80 us and finds the shortest window per phase that holds one two-point read within 0.5 % of the level (10 pA), at tt, ss_cold and ff_hot. The plan expects Rf's thermal noise to dominate and about 40 us per phase to hold the read (design review R14).

```
make readout-noise
```

This extracts the memristor if its netlist is out of date and runs `python3 characterisation/readout_noise/run.py`, which writes `results.md`. The whole run takes about 10 s on this machine.

## Method

One deck per corner (`templates/characterisation/readout_noise.sp.j2`) holds the read-out's schematic from `readout.schematic(readout.PARAMS)` with COL and FB joined, PROG at 0 and 1 pF on OUT, and a column of three cells of `build/extracted/memristor.spice`. The read cell sits at the 20 nS level with its row at VREF + 0.1 V, and its two neighbours have their rows at VREF. The neighbours are either erased (VC at 0 V), as in R11's verify of the first cell after an erase, or at the highest level (400 nS), the largest load that written neighbours can put on the column. The levels are found by the benches' meter search at the 0.1 V read.

- Each VC is held through an inductor as in the psrr bench (R18). The psrr bench's 1e9 H resonates in series with the state capacitor near 3.4 Hz, which shorts COL through the cell. In a scratch run of this deck at tt with 1e9 H, the output density showed a peak at 3.44 Hz about 22 times the trend around it. The runner therefore uses 1e14 H, which puts the resonance near 0.01 Hz, a decade below the sweep.
- ngspice turns the body of the kit's xhigh poly resistor into a behavioural source, which has no noise. In a scratch deck a 0.35/70.8 um segment gave 1.9 nV per root hertz, the noise of its two heads only, against 92 nV for a linear resistor of its value. The deck restores Rf's thermal noise with a linear resistor of Rf's value, shorted by a 0 V source whose current a unity current-controlled source puts between OUT and COL. Rz has no noise either, which matters little because Cc blocks it below the loop's bandwidth.
- The noise command runs on V(OUT) from 0.1 Hz to 1 GHz at 50 points per decade, once with Rf's noise restored and once without it, and the spectra are written with wrdata. A third run with PROG at VDD makes the amplifier a follower and gives its input-referred voltage noise, referred to the source on VREF.
- The operating point gives V(OUT), V(COL) and the current into the read-out's COL through a 0 V source. R_T is (VREF - V(OUT)) over that current. An erased neighbour's M1 and the junctions on its VC draw from its row into the hold (76.5 pA at ff_hot, close to the 70 pA that idle_mismatch gives for the erased level there), so the rows' sum is not the column current. Rf is the current of a copy of the resistor chain between voltage copies of COL and OUT.
- The meter at the neighbours' VC gives their conductance at the read voltage and, from PLUS at VREF plus and minus 1 mV, at zero bias.

The output density is divided by R_T to give the noise of the column current as the user reads it. A phase averages over a window T, with the power response sinc^2(pi f T), and the two-point read has the response sinc^2(pi f T) 4 sin^2(pi f T). The variance under each weight is the trapezoid integral on the swept points. The sweep must hold the read's noise, so a two-point variance of which the lowest or the highest decade of the sweep carries more than 1 % fails the run. A phase is held to that bound at the top only, because the amplifier's 1/f noise makes its variance grow as the sweep's lower end falls, and the table gives the share of its lowest decade instead. The shortest window is found by a scan of 100 windows per decade from 1 us to 1 ms and bisection inside the first step that meets 10 pA. A corner where no window of the scan meets it is reported as none, with the least sigma of the scan.

`tests/test_readout_noise.py` holds the integration to 1 % of the closed forms on the runner's sweep for a flat spectrum (S / 2T per phase, S / T for the two-point read) and for a 1/f spectrum K / f (K (ln(1 / (pi f_start T)) + 3/2 - gamma - ln 2) per phase, 4 K ln 2 for the two-point read), and checks the pick of the window with the bound just met and just missed.

## Hand values

Densities are compared at 31.6 kHz, above the amplifier's 1/f corner and below the pole of Rf and Cf at about 200 kHz to 260 kHz. Each hand density is a current at COL and is scaled by Rf / R_T, because a current at COL reads as that share of itself through R_T.

- Rf, sqrt(4 k T / Rf), with T the corner's temperature and Rf from the copy of the chain. At 4.2 MOhm and 27 C this is 63 fA per root hertz. The simulated share is the root of the difference of the two read runs' densities.
- The amplifier, e_n (1 / Rf + G_read + 2 G_neighbour), with e_n the follower run's input noise at 31.6 kHz, G_read the 20 nS of the level and G_neighbour the meter's conductance at zero bias.
- The cells, the root of 4 k T 2 G_neighbour, the thermal noise of the neighbours at zero bias, plus 2 q I of the read cell's 2 nA.
- The sigma of a window takes the root sum of the three as white and adds the amplifier's 1/f noise as K / f from 0.1 Hz, with K = f (e_n(f)^2 - e_n(31.6 kHz)^2) (1 / Rf + sum of G)^2 at f = 1 kHz, in the closed forms above.

## Results

From `python3 characterisation/readout_noise/run.py` (what `make readout-noise` runs) on commit 9c109e3. The tables are in `results.md`.

Two-point sigma of the 20 nS level, in per cent of its 2 nA:

| corner | neighbours | at 40 us (%) | shortest window for 0.5 % (us) | density at 31.6 kHz (fA/rtHz) | Rf's share (fA/rtHz) |
|---|---|---|---|---|---|
| tt | erased | 1.408 | none up to 1 ms | 169.6 | 61.3 |
| ss_cold | erased | 0.806 | 131.8 | 97.7 | 49.6 |
| ff_hot | erased | 1.911 | none up to 1 ms | 230.7 | 75.6 |
| tt | highest level | 0.827 | 124.9 | 102.5 | 61.5 |
| ss_cold | highest level | 0.650 | 72.9 | 79.8 | 49.6 |
| ff_hot | highest level | 1.016 | 200.3 | 126.6 | 76.0 |

- The plan's 40 us does not hold at any corner. Rf carries only 11 % to 26 % of the noise power with erased neighbours and 36 % to 39 % with neighbours at the highest level.
- The neighbours dominate. At zero bias an erased cell conducts 331.5 nS to 1123.5 nS, and its thermal noise current exceeds Rf's. The same conductance multiplies the amplifier's input noise, 32.40 to 35.52 nV per root hertz at 31.6 kHz, by a noise gain of 1 + Rf (G_read + 2 G_neighbour), 4.3 to 9.0 with erased neighbours.
- The amplifier's 1/f noise on that conductance does not fall with the window, so with erased neighbours the least two-point sigma in the scan is 11.16 pA at tt and 15.28 pA at ff_hot, both at 1 ms.
- The hand Rf density is 0.7 % to 2.0 % above the simulated share at every corner. The hand total is 7 % to 13 % above the simulated density. If the hand shares of the amplifier and of the read cell's shot noise are right, the simulated neighbours give 0.64 to 0.83 of 4 k T G. The hand two-point sigma is 7 % to 31 % above the simulated one, most at 5 us, and the hand sigma of a phase is within -5 % to +21 % of it.
- A phase's sigma is set in part by the sweep's lower end. Its lowest decade carries 1.8 % to 22.3 % of the variance, most at long windows, so it is not a figure of one read.

## Limits and what was not run

- The read-out is the schematic, the cells are the extracted netlist, and there is no mismatch.
- Rf is at its 25 C value at every corner, because ngspice drops the xhigh poly model's temperature coefficient. The coefficient would move Rf's own share of the current noise by about -5 % at ss_cold and +5 % at ff_hot, and the other shares hardly.
- The two phases are taken as the same stationary noise. In the second phase the read cell's row is at VREF, which moves the column's conductance by at most 3 %.
- No transient-noise run of a verify was made, so the scatter of a written level (R14's test) is still open.
