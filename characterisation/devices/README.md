# Device parameters for the sizing study

The sizing notes recompute equations (1) to (13) of "New Zero Power Memristor Emulator Model and Its Application in Memristive Neural Computation" (Section II) with figures for the kit's own devices. This run measures them on single transistors at the cell's sizes and compares each with a hand value read from the kit's model files.

```
python3 characterisation/devices/run.py
```

(`make devices` runs the same.) Every number below comes from that command on commit ae77a9d, with the sizes of `assmeris/cells/memristor.py`: M1 2/20 um for pfet_01v8 and pfet_01v8_hvt, M2 0.84/8 um for pfet_01v8_lvt and M4 1/10 um for nfet_01v8. The runner reads PARAMS each time, so a new sizing only needs a rerun.

## What is run

One ngspice deck per device and corner (tt, ss_cold, ff_hot), each in its own folder under `build/characterisation/devices/`, two at a time, with the kit's ngspice init, gmin = 1e-18 S and Gear integration. The deck is rendered from `templates/characterisation/devices.sp.j2` with the sizes, biases and sweep limits that the runner computes. It runs through the shared checked run `assmeris.ngspice.simulate`, which stops the runner on any log line that matches the shared list of void patterns, a non-zero exit of ngspice or a sweep file that was not written. The n-well is on the corner's VDD. A deck holds 35 copies of the device, one for each source-to-well reverse bias Vsb from 0 V to 1.7 V in 50 mV steps, and sweeps Vsg from -0.8 V to 2.0 V in 5 mV steps with the drain 1.2 V below the source. The current is read by an ammeter in the source, so the drain junction's leakage does not enter the subthreshold fit. The nfet has one copy with its body on ground. A device longer than 20 um would be simulated as the same stack of segments that the schematic lists.

| figure | how it is taken |
|---|---|
| Kp, \|Vt\| | line through sqrt(Id) against Vsg over \|Vt\| + 0.15 V to \|Vt\| + 0.4 V at Vsb = 0; the window follows the threshold until it moves by less than 0.1 mV. Kp' = Kp / (W/L) with drawn W/L |
| gamma | Vt = Vt0 + gamma (sqrt(2 phiF + Vsb) - sqrt(2 phiF)) over Vsb = 0 V to 0.9 V, with \|Vt\| from the square-law fit at each bias and 2 phiF = 0.819 V, BSIM4's surface potential for the bins' Ndep of 1.7e17 cm^-3 at tnom |
| dVt/dVsb | slope of \|Vt\| against Vsb within 0.1 V of the read bias, Vsb = VDD - (VREF + read voltage) = 0.8 V, 0.6 V and 0.95 V |
| n | slope of ln(Id) against Vsg over \|Vt\| - 0.6 V to \|Vt\| - 0.4 V at Vsb = 0, with UT at the corner's temperature |

The hand values come from `continuous/models_fet.spice` and the corner's `parameters_fet_*.spice` under `$PDK_ROOT/sky130A/libs.tech/combined`. The bin is the one with lmin <= L < lmax and wmin <= W < wmax, and each parameter is taken with its length, width and area terms at Leff and Weff, because several bins' bare u0 or vth0 mean nothing alone (pshort_model.34 has a negative u0). The runner checks that ngspice reports the same bin and the same Leff and Weff within 0.01 %, and stops otherwise.

| figure | hand value |
|---|---|
| Kp' | u0 Cox / 2, Cox = 3.9 eps0 / toxe |
| \|Vt\| | \|vth0 + delvto\|, delvto from the subcircuit's own expression with the corner's sw_vth0 |
| gamma | k1 |
| dVt/dVsb | k1 / (2 sqrt(2 phiF + Vsb)) |
| n | 1 + k1 / (2 sqrt(2 phiF)) |

Each fit stops with an error on too few points, a window off the sweep, a current that does not rise through its window, a threshold that does not rise with Vsb, or a residual above its limit (1 % of sqrt(Id), 0.05 in ln(Id), 5 mV on the gamma fit). The runner then writes no table. The fits are tested in `tests/test_devices.py` on synthetic square-law, exponential and body-effect curves with known values, and on missing and garbled data.

## Results

The tables are in `results.md`. At tt:

| device | Kp' (uA/V^2) | \|Vt\| (V) | gamma (V^0.5) | dVt/dVsb at read | n |
|---|---|---|---|---|---|
| pfet_01v8 | 29.3 | 0.980 | 0.466 | 0.184 | 1.30 |
| pfet_01v8_hvt | 25.8 | 1.031 | 0.499 | 0.198 | 1.38 |
| pfet_01v8_lvt | 18.9 | 0.418 | 0.541 | 0.204 | 1.42 |
| nfet_01v8 | 97.3 | 0.529 | | | 1.46 |

Across the corners \|Vt\| of M1 in hvt runs from 0.89 V (ff_hot) to 1.16 V (ss_cold) and that of M2 in lvt from 0.16 V to 0.66 V. Their difference, which sets the overdrive of M2 and M3 when VC sits one M1 threshold below the input peak, is 0.61 V at tt, 0.50 V at ss_cold and 0.73 V at ff_hot. The flavours do not shift together by the same amount.

Most of the corner spread comes from temperature, but not all of it. The corner's delvto is 0.011 V for pfet_01v8, 0.021 V for hvt, 0.096 V for lvt and 0.018 V for the nfet, either way from tt. For lvt that is 0.19 V of the 0.48 V spread of the hand value with its kt1 term (about 40 %), and for hvt 0.04 V of 0.25 V. The continuous models also apply no mobility or oxide corner: `mulu0` and `deltox` are commented out in `models_fet.spice`, although `parameters_fet_*.spice` list sw_u0 and sw_tox for each corner. Kp' therefore changes between corners only through temperature and the threshold, and the hand value of Kp' is the same at every corner apart from the few nm of sw_activecd in Weff.

## Where the hand values are more than 20 % off

The table "Terms left out of the hand values" in `results.md` gives the size of each term named here.

- **Kp' of pfet_01v8 and hvt at tt and ff_hot** (ratios 0.70 and 0.74 at tt, 0.53 and 0.57 at ff_hot). The square law of the model has the bulk-charge factor in its denominator, Abulk = 1.28 for pfet_01v8 and 1.41 for hvt, and the hand value leaves it out. At ff_hot the mobility also falls with temperature (mobility factor 0.81 and 0.86). At ss_cold the colder mobility (1.33 and 1.53) cancels Abulk, so the ratio falls within 20 % there only by chance. u0 Cox / 2 times the mobility factor over Abulk lands within 0.84 to 0.95 of the fit at every corner.
- **Kp' of pfet_01v8_lvt** (1.86 at tt, 3.15 at ss_cold, 1.18 at ff_hot). The lvt bin's u0 (2.5e-3 m^2/Vs binned) is a quarter of the other PMOS' u0, and its ua is negative (-2.9e-9 m/V binned), so the model's mobility rises with the vertical field. At the middle of the window that factor is 2.25 at tt and 3.96 at ss_cold. The hand value from u0 alone is a factor of 2 to 3 low because this bin carries its mobility in u0 and ua together. It is not a fault of the fit. With the mobility factor and Abulk the fit is still 1.24 to 1.30 times the estimate, so for lvt we take Kp' from the fit only.
- **Kp' of nfet_01v8 at ff_hot** (0.66). Its mobility falls steeply with temperature (binned ute = -1.29, mobility factor 0.77 at 100 C), and Abulk is 1.36.
- **\|Vt\| of pfet_01v8_lvt at ss_cold and ff_hot** (1.35 and 0.54). The hand value is at tnom = 30 C. The binned kt1 of -0.63 V adds 0.147 V to \|Vt\| at -40 C and takes 0.145 V off at 100 C, which is large against a 0.4 V threshold. With that term the hand value is within 4 % of the fit at every corner. The same term moves the other devices by 0.07 V to 0.11 V, within 20 % of their larger thresholds.
- **gamma and dVt/dVsb of pfet_01v8_lvt at ss_cold** (0.75 and 0.72; 0.84 and 0.80 at tt). The lvt bin's k2 is negative (-0.036 binned), which takes 0.036 V/V off the body slope, and k1 alone gives too steep a slope. For pfet_01v8 and hvt, k2 is +0.015 and the fit lies between 1 % below and 14 % above k1.

The subthreshold slope factor is within 20 % of 1 + k1 / (2 sqrt(2 phiF)) everywhere (1.30 to 1.46 fitted against 1.24 to 1.36). BSIM4 forms n from nfactor, 1 + nfactor Cdep / Cox, which is 1.27 to 1.46 and within 3 % of every fit. n does not stay constant towards threshold (table "Local slope factor"). For M1 in hvt at tt it is 1.38 at \|Vt\| - 0.5 V, 1.46 at \|Vt\| - 0.3 V and 1.79 at \|Vt\| - 0.15 V. A read holds M1 at Vsg = 0.5 V to 0.9 V, that is 0.13 V to 0.53 V below its threshold at tt, so the read-disturb formula should take n near the level in question and not the deep-subthreshold value. pfet_01v8 has a shoulder in its local n (about 2.2 to 2.3 from 0.85 V to 1.0 V at tt), so its subthreshold window was placed at 0.6 V to 0.4 V below \|Vt\|, where the local n of every device is flat.

## Notes and limits

- The brief for this run gave the cell's reverse bias as 0 V to 0.9 V. With VNW at VDD and PLUS between 0.3 V and 1.5 V the source of M1 and M2 is 0.3 V to 1.5 V below the well at tt, 0.1 V to 1.3 V at ss_cold and 0.45 V to 1.65 V at ff_hot. gamma is fitted over 0 V to 0.9 V as asked, and the sweep runs to 1.7 V. Over that whole range the fit misses the measured \|Vt\| by at most 5.6 mV for pfet_01v8 and hvt and 13 mV for lvt (table "Body-effect fit").
- M2's L of 8 um lies on the border between plowvt_model.29 (8 um to 20.2 um) and .30, and M4's W of 1 um on the border between nshort_model.25 and .33. ngspice takes the bin whose lower limit holds the size, as the runner does. We did not check the model's continuity across those borders.
- Not run: mismatch, the sf and fs corners, other drain voltages than 1.2 V, and the body effect of the nfet (M4's source is on its body). The hand values are at tnom and include no temperature term. The gamma fit uses one fixed 2 phiF for every corner and so absorbs the temperature dependence of the surface potential. The stack of segments for devices longer than 20 um is only covered by the unit test of the rendered deck, because no current device is that long.
