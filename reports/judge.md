# Unseen points

Run: `python -m ifvtlut.judge` on commit uncommitted, 2026-12-20.

The solver against ngspice at points off every grid: eight temperatures drawn with seed 20261220, off the LUT temperatures, one point per arc and edge at each, VDD off the grid and slew and load off the index. A point passes within 5 % or 2 ps, whichever is larger.

Points scored: 64 (32 points, delay and slew each). Failed: 3.

| cell | arc | edge | T (C) | VDD (V) | kind | ngspice (ns) | solver (ns) | error (%) |
|---|---|---|---|---|---|---|---|---|
| ifvt_inv_4 | A to Y | rise | 104.5 | 1.495 | slew | 0.030622 | 0.02721 | -11.14 |
| ifvt_inv_4 | A to Y | fall | -32.4 | 1.104 | slew | 0.10008 | 0.092354 | -7.72 |
| ifvt_inv_1 | A to Y | rise | 123.3 | 0.956 | slew | 0.063928 | 0.059568 | -6.82 |
| ifvt_inv_4 | A to Y | rise | -32.4 | 0.938 | slew | 2.2178 | 2.1274 | -4.08 |
| ifvt_inv_4 | A to Y | fall | 77.6 | 1.287 | slew | 0.022192 | 0.020781 | -6.36 |
| ifvt_inv_1 | A to Y | rise | -19.8 | 1.241 | slew | 0.018114 | 0.017033 | -5.97 |
| ifvt_inv_4 | A to Y | rise | 51.5 | 1.684 | slew | 0.2092 | 0.20418 | -2.40 |
| ifvt_inv_4 | A to Y | rise | 104.5 | 1.495 | delay | 0.044066 | 0.044878 | +1.84 |
| ifvt_inv_1 | A to Y | rise | 104.5 | 1.683 | slew | 0.012776 | 0.01205 | -5.68 |
| ifvt_inv_1 | A to Y | rise | 123.3 | 0.956 | delay | 0.15124 | 0.15386 | +1.73 |
| ifvt_inv_1 | A to Y | rise | 77.6 | 1.718 | slew | 0.033387 | 0.032722 | -1.99 |
| ifvt_inv_4 | A to Y | rise | -19.8 | 1.451 | slew | 0.0078744 | 0.0072301 | -8.18 |

The table lists the 12 points nearest their bound. Worst: ifvt_inv_4 slew at 104.5 C, 1.495 V, -11.14 %. Every point is in build/judge.csv.
