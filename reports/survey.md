# Short-path survey of the grid

You read here how each grid corner's cells time as the second cell of a two-cell path, with both
driver waveforms, and which waveform each corner takes. The figures come from runs on 2026-12-26.

## Runs

Each corner's library was built with `python -m ifvtlut.tables grid` twice, once with the two
blends of `ifvtlut/data/driver_blend.csv` and once with the slow blend set to the fast one, on
the tree of commit 077f59a with every cell of `settings.LEFT_OUT` present. Then each library was
surveyed with

```
build/venv/bin/python tests/test_short_paths.py build/lib/CORNER.lib
```

which times every arc and output edge of the library's cells as the second cell after ifvt_inv_1,
ifvt_inv_4 or ifvt_inv_1 with seven extra ifvt_inv_1 inputs, with one or four ifvt_inv_1 loads, at
the timed-path gate's input slew, against flat ngspice. tt_125C_0v60 holds no ifvt_inv_1 and
tt_125C_0v50 no library, so 28 corners were surveyed. A cell counts as missing where one of its
paths lies past 10 %.

## Results

| corner | two blends: paths past 10 %, worst | cells | single blend: paths past 10 %, worst | cells | taken |
|---|---|---|---|---|---|
| tt_025C_0v50 | 20 of 84, -16.12 % | 4 | 12 of 84, -11.98 % | 4 | two blends |
| tt_025C_0v60 | 22 of 168, -13.12 % | 5 | 17 of 168, +13.54 % | 5 | two blends |
| tt_025C_0v70 | 20 of 168, -13.56 % | 6 | 36 of 168, +18.19 % | 5 | single blend |
| tt_025C_0v80 | 19 of 168, -13.20 % | 5 | 8 of 168, +11.53 % | 3 | single blend |
| tt_025C_0v90 | 21 of 168, -13.58 % | 5 | 0 of 168, +8.56 % | 0 | single blend |
| tt_025C_1v00 | 14 of 168, -11.48 % | 5 | 0 of 168, +7.77 % | 0 | single blend |
| tt_025C_1v20 | 2 of 168, -10.27 % | 1 | 0 of 168, +6.48 % | 0 | single blend |
| tt_025C_1v40 | 0 of 168, -9.70 % | 0 | 0 of 168, +6.61 % | 0 | two blends |
| tt_025C_1v60 | 0 of 168, -8.37 % | 0 | 0 of 168, +6.48 % | 0 | two blends |
| tt_025C_1v80 | 0 of 168, -8.02 % | 0 | 0 of 168, -6.27 % | 0 | two blends |
| tt_125C_0v70 | 13 of 132, +12.14 % | 4 | 17 of 132, +17.46 % | 4 | two blends |
| tt_125C_0v80 | 2 of 168, +10.32 % | 2 | 18 of 168, +15.47 % | 5 | two blends |
| tt_125C_0v90 | 24 of 168, -15.91 % | 5 | 4 of 168, +11.42 % | 2 | single blend |
| tt_125C_1v00 | 0 of 168, -9.12 % | 0 | 19 of 168, +19.95 % | 5 | two blends |
| tt_125C_1v20 | 5 of 168, -10.87 % | 3 | 4 of 168, +22.44 % | 1 | single blend |
| tt_125C_1v40 | 0 of 168, -8.74 % | 0 | 0 of 168, -6.30 % | 0 | two blends |
| tt_125C_1v60 | 0 of 168, -9.90 % | 0 | 0 of 168, -7.20 % | 0 | two blends |
| tt_125C_1v80 | 0 of 168, -7.90 % | 0 | 0 of 168, -7.64 % | 0 | two blends |
| tt_n40C_0v50 | 16 of 168, -12.22 % | 6 | 34 of 168, +15.49 % | 6 | two blends |
| tt_n40C_0v60 | 34 of 168, -20.66 % | 6 | 38 of 168, +15.24 % | 5 | single blend |
| tt_n40C_0v70 | 26 of 168, -20.76 % | 6 | 1 of 168, +10.07 % | 1 | single blend |
| tt_n40C_0v80 | 26 of 168, -23.47 % | 6 | 25 of 168, -11.96 % | 6 | two blends |
| tt_n40C_0v90 | 26 of 168, -21.93 % | 6 | 0 of 168, +8.93 % | 0 | single blend |
| tt_n40C_1v00 | 25 of 168, -18.43 % | 6 | 0 of 168, +8.91 % | 0 | single blend |
| tt_n40C_1v20 | 1 of 168, -10.11 % | 1 | 0 of 168, +7.77 % | 0 | single blend |
| tt_n40C_1v40 | 0 of 168, -8.12 % | 0 | 0 of 168, +6.82 % | 0 | two blends |
| tt_n40C_1v60 | 0 of 168, -7.64 % | 0 | 0 of 168, +7.23 % | 0 | two blends |
| tt_n40C_1v80 | 0 of 168, +6.75 % | 0 | 0 of 168, +7.35 % | 0 | two blends |

A corner takes the single blend where it leaves fewer cells missing, and keeps the two blends on a
tie (`settings.SINGLE_BLEND_CORNERS`). At the two CI corners the 30 two-cell paths behind a first
cell with 2 to 31 extra inputs of `tests/test_short_paths.py` count too:

| corner | two blends | single blend |
|---|---|---|
| tt_025C_1v00 | 23 of 30 past 10 %, worst -17.80 % | 1 of 30, -10.23 % (ifvt_inv_1 with 15 extra inputs into ifvt_inv_1 A) |
| tt_n40C_0v50 | 20 of 30, worst -27.31 % (ifvt_inv_1 with 15 into ifvt_nor2_1 A) | the slow-input rows lie +11.49 to +22.74 % |

Each cell that misses under its corner's waveform is left out and listed (`settings.LEFT_OUT`,
`signoff/pending`). The slew index follows the cells a corner keeps, so the survey ran again on the
final libraries of commit f399852 that keep both inverters:

| corner | paths past 10 % | worst |
|---|---|---|
| tt_125C_0v80 | 0 of 108 | -9.80 % |
| tt_125C_1v20 | 0 of 132 | +7.75 % |
| tt_n40C_0v70 | 2 of 120 | -10.16 % (ifvt_inv_1 with seven extra inputs into ifvt_inv_1 A) |

ifvt_inv_1 and ifvt_nor2_1 are therefore left out at tt_n40C_0v70 too. Where ifvt_inv_1 is left
out, the survey cannot run on the final library, and the cells kept there were surveyed only on the
build with every cell present.
