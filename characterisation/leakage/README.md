# Leakage of M1 and M4 alone

The sizing notes (`doc/sizing.rst`) chose M1's flavour and size and M4's size by comparing devices that the sized cell does not carry. This runner biases each of those devices alone as the cell would, M1 at the read bias of the highest level and M4 off in hold, and reads its current at tt, ss_cold and ff_hot, so that every leakage figure the notes give for an option that was not taken comes from the repository.

```
make leakage
```

The runner reads `PARAMS` from `assmeris/cells/memristor.py` at run time and writes `results.md`. It needs no extracted netlist. The decks are rendered from `templates/characterisation/leakage.sp.j2`, one deck for the M1 devices and one for the M4 devices at each corner, with the rows that `Mos(...).devices()` lists. Each run goes through `assmeris.ngspice.simulate`, the check that every runner shares, and has its own folder under `build/characterisation/leakage/`, the kit's models at the corner from `assmeris.corners.header`, gmin = 1e-18 S with Gear integration and one ngspice thread, with two runs at a time. The runner stops with an error and writes no table when ngspice reports an error or exits with an error, a printed current is missing or cannot be read, or a current flows against the direction of its device. The 6 runs take about 1 s.

## What is run

| table | held | figure |
|---|---|---|
| M1 alone | source at VREF + read voltage (1.0 V), gate and drain at VC = `levels[0]` (0.1 V), well on VNW | drain current from an op point |
| M4 alone | drain at the middle level (0.3 V), gate, source and body at VSS | drain current from an op point |

The lone devices are drawn as `Mos(...).devices()` lists them, so a 40 um device is a stack of two 20 um segments. M1 is run in pfet_01v8 and pfet_01v8_hvt at W/L = 0.42/20, 1/20, 2/20, 4/20, 2/10 and 2/40 um, and M1 of `PARAMS` also with its source at 0.95 V and 0.8 V. M4 is run in nfet_01v8 at 1/10, 0.5/10, 1/20, 0.42/20, 2/20 and 1/40 um. Each current is read from the `print` line of its drain source.

Note that the lone devices carry a token diffusion area (1e-6 um2). BSIM4 gives a junction with no area and no perimeter a saturation current of 1e-14 A, and with `ad` and `as` left out that floor was 10 fA on every device, which is a third of M4's off current at tt and all of M1's current at ss_cold with its source at 0.8 V. With the token area the figure is the channel current alone. One extra row in each table gives the device of `PARAMS` with the contacted diffusions that the layout draws (ad = as = 0.33 W um2, as Magic extracts them), so that the drain junction can be seen beside the channel. gmin carries about 2e-18 A at these biases, so figures of that order are not resolved.

## Results

From `make leakage` on commit 56deecf, with `PARAMS` at M1 pfet_01v8_hvt 2/20 um, M4 nfet_01v8 1/10 um, read voltage 0.1 V and levels 0.1 V to 0.5 V. The tables are the same, figure for figure, as those of the choices runner on commits 02ae887 and ac959b8, before the studies had a runner each. The full tables are in `results.md`.

### M1 at the read bias of the highest level (pA)

| device | W/L (um) | source (V) | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| pfet_01v8 | 2/20 | 1.0 | 66.8 | 2.95 | 700 |
| pfet_01v8_hvt | 0.42/20 | 1.0 | 15.2 | 0.544 | 185 |
| pfet_01v8_hvt | 1/20 | 1.0 | 7.85 | 0.155 | 139 |
| pfet_01v8_hvt | 2/20 | 1.0 | 4.68 | 0.0632 | 115 |
| pfet_01v8_hvt | 4/20 | 1.0 | 5.79 | 0.0644 | 157 |
| pfet_01v8_hvt | 2/10 | 1.0 | 9.36 | 0.125 | 231 |
| pfet_01v8_hvt | 2/40 (2 segments) | 1.0 | 2.50 | 0.0327 | 63.4 |
| pfet_01v8_hvt | 2/20 | 0.95 | 0.788 | 0.0060 | 29.6 |
| pfet_01v8_hvt | 2/20 | 0.8 | 0.0031 | not resolved | 0.374 |

- In hvt, 2/20 um leaks least of the single 20 um segments at every corner. The narrower devices leak more (narrow-width effect), and so does 4/20 um, by 24 % at tt, 37 % at ff_hot and 2 % at ss_cold. The two-segment 2/40 um stack halves the current at every corner.
- hvt leaks 6.1 times less than pfet_01v8 at ff_hot and 14 times less at tt at the same 2/20 um.
- At ff_hot a read 0.1 V below VREF cuts M1's current about 300 times, and a read 0.05 V above VREF cuts it 3.9 times.
- With the drawn diffusions M1's drain junction adds 2.9 pA at ff_hot (117.8 pA against 114.9 pA) and nothing visible at tt or ss_cold.

### M4 off at the middle level (pA)

| W/L (um) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1/10 | 0.0228 | 0.000047 | 1.57 |
| 0.5/10 | 0.0146 | 0.000035 | 0.946 |
| 1/20 | 0.0118 | 0.000025 | 0.802 |
| 0.42/20 | 0.0125 | 0.000058 | 0.590 |
| 2/20 | 0.0224 | 0.000042 | 1.59 |
| 1/40 (2 segments) | 0.0063 | 0.000013 | 0.441 |
| 1/10, drawn diffusions | 0.0241 | 0.000047 | 3.65 |

- 1/20 um halves M4's off current at ff_hot and tt, and the 1/40 um stack cuts it 3.6 times at both.
- With the drawn diffusions M4's drain junction more than doubles the current out of VC at ff_hot (3.65 pA against 1.57 pA), so the channel's off current is not the whole of what M4 takes from VC.
- A lone M4 without diffusion area shows the 10 fA floor on top of its channel: 33 fA at tt for 1/10 um and 0.45 pA at ff_hot for the 1/40 um stack, against 22.8 fA and 0.441 pA here.

## Not run

- No mismatch samples.
- The lone devices are at dc. The junction rows use a single segment's drawn diffusions, and the junctions of the 40 um stacks are not drawn.
