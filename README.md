# ifvtlut

ifvtlut gives an EDA developer trusted delay-versus-(VDD, T) data to test a timer's voltage and
temperature scaling code. It characterises its own sky130 cells from the kit's nominal 1.8 V down
to 0.5 V at -40, 25 and 125 C, near threshold included. A transient solver that runs on device
look-up tables (LUTs) writes the Liberty tables, and ngspice judges every number it writes.

This step holds six cells: `ifvt_inv_1`, `ifvt_inv_4`, `ifvt_nand3_1`, `ifvt_nor2_1`,
`ifvt_aoi22_1` and the transmission-gate `ifvt_mux2_1`. The timed-path gate runs on a four-bit
and a sixteen-bit ripple-carry adder that Yosys and ABC map to each corner library. The statistical parts are listed in
`signoff/pending`.

## Design

| stage | command | writes |
|---|---|---|
| cells | `python -m ifvtlut.cellgen` | `cells/*.spice` from the hd netlists, with `pfet_01v8` pull-ups (committed) |
| LUTs | `python -m ifvtlut.lut own kit` | `build/lut/<process>/<device>/T<t>/`, float32 arrays from one ngspice session each |
| tables | `python -m ifvtlut.tables grid\|ci\|kit\|kit-own\|CORNER` | `build/tables/<corner>/`, `build/lib/<corner>/<cell>.lib` |
| corner libraries | `make`, a pattern rule on `python -m ifvtlut.liberty merge` | `build/lib/<corner>.lib` |
| unseen points | `python -m ifvtlut.judge` | `build/judge.csv`, `reports/judge.md` |
| Yosys mapping | `python -m ifvtlut.synth` | `build/yosys/<corner>.v` and `build/yosys/adder16/<corner>.v`, the four- and sixteen-bit adders mapped to each corner library |
| timed paths | `python -m ifvtlut.paths` | `build/paths.csv`, `reports/paths.md` (`make paths-all`: `reports/paths_all.md`, the sixteen-bit adder at every CI corner) |
| temperature laws | `python -m ifvtlut.fit ci\|all` | `build/fits.md` (CI's four devices), `reports/fits.md` (all seven) |
| inversion voltages | `python -m ifvtlut.inversion` | `reports/inversion.md` |
| scaling study | `python -m ifvtlut.scaling` (`make scaling`) | `build/scaling.csv`, `reports/scaling.md`, `reports/reference_points.csv` (448 golden points) |
| histograms | `python -m ifvtlut.plots ci\|all` | `build/plots/`, `reports/plots/`, `reports/histograms.md` |
| monotonicity scan | `python -m ifvtlut.monotonic` | 39,000 pairs of neighbouring supplies at four points; 15 findings, all ifvt_inv_4's output rise at 125 C with a 1 ns input and 5 fF from 1.80 down to 1.50 V, each confirmed by ngspice; no solver artefact | `reports/monotonic.md` |
| performance | `make performance` (outside CI) | `reports/performance.md`, the solver's time against ngspice's |

Every ngspice run reads the kit's own init (`libs.tech/ngspice/spinit`, the hsa compatibility
mode), as signoff does, and loads a trimmed copy of the kit's combined library that holds the
three devices the cells use and the lvt pair of the temperature laws (`build/models`, shown to
print the same numbers as the whole one).
The solver evaluates devices in a compiled kernel (numba). The kit comparison characterises hd's
own netlists, `pfet_01v8_hvt` pull-ups included, with the same LUTs and solver (`build/kit`). The
method, the LUT box and the gates are described in `doc/method.rst`, and the project's table of
design-review findings, with the test or run that covers each, is in `doc/design_review.rst`.

## Set-up and use

You need Python 3.11, ngspice, OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT`, and
`signoff`, the machine's sign-off command. Two commands do everything on a fresh machine:

```
make          # the main job: LUTs, the 30-corner grid library in build/lib, the temperature study
make test     # the CI job: the CI sample, unit tests, gates, signoff, and signoff/pending
```

Both create the virtual environment in `build/venv` first. `IFVT_JOBS` sets the worker count
(default: the cores this process may use). ngspice's output is cached in `build/cache`;
`IFVT_CACHE` names another folder, or `off` runs without a cache. CI runs `.ci/run`, which
installs what is missing and then runs `make test`.

Three more targets run outside CI. `make signoff-grid` signs off the whole grid
(`reports/grid.md` through `python -m ifvtlut.report grid`). `make kit-own` builds the own cells
under hd names at the 16 kit corners and runs signoff's reference check on them, and
`make kit-report` writes both sets of kit medians to `reports/kit.md`.

## Sign-off

`signoff` is the project's sign-off and a tool the project needs. `make test` runs
`signoff run signoff/ci.toml` (the five CI corners) and `signoff run signoff/kit.toml` (hd's own
netlists at the 16 kit corners). Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every
unmet figure, every cell or corner left out of a library and every part of the design not built
yet, each with its reason. No release is cut while it holds a row.

## Results

Each report names its command and commit. The grid libraries and the whole-grid sign-off come from
runs on 2026-12-26 on the tree of commit f399852 (`make grid`, then `signoff run signoff/ifvt.toml`).
The short-path survey ran the same day with each driver waveform on builds of the tree of commit
077f59a with every cell present, and again on the final libraries of f399852 that keep both
inverters (`reports/survey.md`). The unseen points,
the timed paths, the inversion voltages, the histograms and the CI sign-offs come from the
clean-clone CI run of commit ccc39b9, 2026-12-26. The libraries measure slews from 20 % to 80 %.
The scaling study, the monotonicity scan and `make paths-all` ran on the libraries of commit
491a8f9, which measured slews from 50 % to 90 %, and were not run again. The temperature laws,
which use no driver waveform, ran on commit 19ed889.

| gate | command | result | report |
|---|---|---|---|
| unseen points (5 % or 2 ps) | `python -m ifvtlut.judge` | 480 of 480 delays and slews of 240 points within bound, worst +2.67 % (ifvt_aoi22_1 B1 to Y, output fall delay, 7.4 C, 0.826 V); 224 points inside the stated range, and 16 where every bracketing corner leaves the cell out, drawn in the whole span | `reports/judge.md` |
| timed paths (10 %) | `python -m ifvtlut.synth`, then `python -m ifvtlut.paths` | the four-bit adder's worst path to each output for each edge, 10 a corner, worst +3.42 % (tt_n40C_1v80), and the sixteen-bit adder's ten worst at tt_n40C_1v80, worst -1.66 %, each vector found by SAT in the path's cone; every net within its driver's max_capacitance and every path pin within max_transition; tt_n40C_0v50 and tt_125C_0v50 have no library, listed | `reports/paths.md` |
| timed paths, both adders at every CI corner | `make paths-all` | on the libraries of 491a8f9 (50 % to 90 % slews), not run again: the sixteen-bit adder's ten worst paths at each of the four mapped corners within 10 %, worst -4.40 % (tt_n40C_0v50) | `reports/paths_all.md` |
| kit median (25 %) | `signoff run signoff/kit.toml` | hd's own netlists of the six cells: 8.2 to 20.3 % over the 16 kit corners, highest at ss_100C_1v40 | `reports/signoff.md` |
| signoff, CI sample | `signoff run signoff/ci.toml` | SIGNOFF OPEN, the open rows being ifvt_inv_1 at tt_025C_1v00 and the corners without a library, tt_n40C_0v50 and tt_125C_0v50; faults 3 of 3 caught | `reports/signoff.md` |
| signoff, kit corners | `signoff run signoff/kit.toml` | SIGNOFF PASS | `reports/signoff.md` |
| temperature laws (second simulation) | `python -m ifvtlut.fit all` | kt1 and ute of seven devices with residuals of at most 3.28 mV and 1.39 %; 8 of the 10 ngspice checks pass, and the two that miss are listed (nfet 0.65/0.15 um's Vth at -40 C lies 2.4 uV past its bound, pfet 1/0.15 um's two-temperature ute 0.088 from the seven-temperature fit) | `reports/fits.md` |
| inversion voltages (10 mV ngspice check) | `python -m ifvtlut.inversion` | 19 of the 50 arcs, input edges and side states invert, all output falls, V* from 0.987 to 1.655 V with uncertainties of at most 1.70 mV; ngspice changes sign within 10 mV at the five cells that invert, and keeps ifvt_mux2_1's sign where its f is least | `reports/inversion.md` |
| monotonicity scan | `python -m ifvtlut.monotonic` | on the tree of 491a8f9 (50 % to 90 % slews), not run again: 39,000 pairs of neighbouring supplies at four points; 15 findings, all ifvt_inv_4's output rise at 125 C with a 1 ns input and 5 fF from 1.80 down to 1.50 V, each confirmed by ngspice; CI's scan of the reference point passes on the head | `reports/monotonic.md` |
| short paths (10 %) | `build/venv/bin/python tests/test_short_paths.py build/lib/CORNER.lib`, and the two-cell paths behind a loaded first cell of `tests/test_short_paths.py` | every arc and output edge of the set's cells as the second cell after ifvt_inv_1, ifvt_inv_4 or ifvt_inv_1 with seven extra ifvt_inv_1 inputs, with one or four ifvt_inv_1 loads, at the timed-path gate's input slew, at 28 corners with each driver waveform (tt_125C_0v60 holds no ifvt_inv_1 and tt_125C_0v50 no library). With each corner's waveform, 13 corners have paths past 10 % and the 45 cells in them are left out (`settings.LEFT_OUT`); at the other 15 corners the worst is -9.90 % (tt_125C_1v60). Where the survey can still run on a corner's final library, whose slew index follows the cells it keeps, tt_125C_0v80 and tt_125C_1v20 stay within 10 % (worst -9.80 %), and at tt_n40C_0v70 ifvt_inv_1 and ifvt_nor2_1 then lie at -10.16 and -10.07 % and are left out too. Where ifvt_inv_1 is left out the survey cannot run on the final library, and the cells kept there were surveyed only on the build with every cell present. At tt_025C_1v00 (single blend), 29 of the 30 paths behind ifvt_inv_1 with 2 to 15 extra inputs or ifvt_inv_4 with 31 lie within 10 %, the worst -10.23 % (ifvt_inv_1 with 15 into ifvt_inv_1 A), so ifvt_inv_1 is left out there. At tt_n40C_0v50 the same paths lie 20 of 30 past 10 %, the worst -27.31 % (ifvt_inv_1 with 15 into ifvt_nor2_1 A), and every cell misses with either waveform, so the corner has no library | `reports/survey.md` |
| signoff, whole grid | `make signoff-grid` | SIGNOFF OPEN: 27 of the 30 corners have a library, 121 of the 180 cells and corners present, arcs all passed (3079 of 3079); every open row a left-out cell or corner | `reports/grid.md` |

Each corner library states the range its tables hold. Where a delay crosses zero under a slow
input, the 2 ps floor of the bound meets delays that change by hundreds of picoseconds per
nanosecond of input slew, and the tables' offset from ngspice grows with the input slew. Where
ngspice does not meet the tables around the crossing, the slew index ends below it, at an index
point where ngspice meets them, and `max_transition` (every input pin and
`default_max_transition`) and each output's `max_capacitance` say where the tables end. A
library whose range is narrower than the set's own output slews says so in a header comment. Each
cell must drive four inputs of the set's largest input pin capacitance within `max_transition`,
or it is left out and listed. Slews are from 20 % to 80 % of the swing, as in hd's Liberty. In the grid
build on the tree of commit f399852 (`make grid`, 2026-12-26), these corners hold fewer than six
cells or state less than the set's span:

| corner | max_transition (ns) | set's output slews (ns) | cells present |
|---|---|---|---|
| tt_n40C_0v50 | - | - | 0 of 6 |
| tt_n40C_0v60 | 17,086 | 54.95 to 17,086 | 1 of 6 |
| tt_n40C_0v70 | 3,301 | 9.615 to 3,301 | 3 of 6 |
| tt_n40C_0v80 | - | - | 0 of 6 |
| tt_025C_0v50 | 2,467 | 21.98 to 18,498 | 2 of 6 |
| tt_025C_0v60 | 1,796 | 2.122 to 1,796 | 1 of 6 |
| tt_025C_0v70 | 257.3 | 0.4298 to 257.3 | 1 of 6 |
| tt_025C_0v80 | 55.53 | 0.121 to 55.53 | 3 of 6 |
| tt_025C_1v00 | 10.03 | 0.02694 to 10.03 | 5 of 6 |
| tt_125C_0v50 | 13.51 | 2.441 to 2,480 | 0 of 6 |
| tt_125C_0v60 | 9.77 | 0.4665 to 365.1 | 1 of 6 |
| tt_125C_0v70 | 11.92 | 0.1133 to 87.1 | 1 of 6 |
| tt_125C_0v80 | 8.881 | 0.03787 to 29.38 | 4 of 6 |
| tt_125C_0v90 | 6.251 | 0.02069 to 14.99 | 4 of 6 |
| tt_125C_1v20 | 4.519 | 0.01079 to 4.519 | 5 of 6 |

At tt_125C_0v50 the slew axis ends below the delays' zero crossings, where the tables miss
ngspice, and no cell drives four inputs of ifvt_inv_4 within 13.51 ns, so the corner has no library
and stands listed, with the adders that ABC cannot map there. At tt_125C_0v60 the axis ends where
the tables miss ngspice by 2.0 ps around a crossing (bound 2 ps), and only ifvt_inv_4 drives the
floor. A cell with a short path or a two-cell path past 10 % in the survey below is left out
(`settings.LEFT_OUT`), and at tt_n40C_0v50 and tt_n40C_0v80 that is every cell, so they have no
library and tt_n40C_0v50's adders are listed as not mapped. The solver holds the step error of every delay and slew within 0.2 of its
bound, and a point that cannot meet that within 20,000 steps ends the stated range below it.

With the solver of commit 20df4b0, before the step levels and the unseen points' tighter
reference, the solver ran 7.6 times faster than ngspice on the same table points at tt_025C_1v00
and tt_n40C_0v50, one core each (`make performance` on 20df4b0, 2026-12-21,
`reports/performance.md`, not run again). The own cells lie 10.1 to 33.1 % (median) from the kit's
tables at the kit corners (`make kit-own` and `python -m ifvtlut.report kit-medians` on commit
c4395df, 2026-12-21, reported and not gated, not run again with the present LUTs and driver blends), since they use
pfet_01v8 where
hd uses pfet_01v8_hvt. Six ss corners lie above 25 %, and the own MUX2 is furthest at each. The driver waveform of each corner and its calibration are in
`reports/waveform.md`.
