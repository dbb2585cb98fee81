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
| monotonicity scan | `python -m ifvtlut.monotonic [ci]` | `build/monotonic_ci.md` (the reference point), `reports/monotonic.md` (four points) |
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

Each figure below comes from runs on 2026-12-22, and each report names its command and commit.
The unseen points and CI sign-offs come from the clean-clone CI run of commit 8155ebc (where no
lock lies beside the clone, so signoff's lock check is not applicable; `signoff lock` passes in the
working checkout). The timed paths were run again on commit 9565baa, whose changes since 8155ebc
are the wording of the report's row for a corner it does not time and documents, with the same
paths and figures. The grid libraries were built on
0ae3b45 and signed off with the configuration and pending rows of acbaa75. The temperature laws and
the monotonicity scan ran on commit 19ed889 and the inversion voltages on the commit after it,
which changes only how the report prints the uncertainty. Both adders were timed at every CI
corner on commit a53f499 (`make paths-all`).

| gate | command | result | report |
|---|---|---|---|
| unseen points (5 % or 2 ps) | `python -m ifvtlut.judge` | 480 of 480 delays and slews of 240 points within bound, all inside the stated range, worst +2.67 % (ifvt_aoi22_1 B1 to Y, input fall, delay, 7.4 C, 0.826 V) | `reports/judge.md` |
| timed paths (10 %) | `python -m ifvtlut.synth`, then `python -m ifvtlut.paths` | the four-bit adder's worst path to each output for each edge, 10 a corner, worst +9.72 % (tt_n40C_0v50), and the sixteen-bit adder's ten worst at tt_n40C_0v50, worst +4.41 %, each vector found by SAT in the path's cone; every net within its driver's max_capacitance and every path pin within max_transition; tt_125C_0v50 not mapped, its library holding only ifvt_inv_4, listed | `reports/paths.md` |
| timed paths, both adders at every CI corner | `make paths-all` | the sixteen-bit adder's ten worst paths at each of the four mapped corners within 10 %, worst +4.68 % (tt_025C_1v00); its decks take 5.0 to 7.3 times the four-bit adder's ngspice time | `reports/paths_all.md` |
| kit median (25 %) | `signoff run signoff/kit.toml` | hd's own netlists of the six cells: 8.7 to 21.4 % over the 16 kit corners, highest at ss_n40C_1v28 | `reports/signoff.md` |
| signoff, CI sample | `signoff run signoff/ci.toml` | SIGNOFF OPEN, the open rows being the five cells that tt_125C_0v50 leaves out below the usability floor | `reports/signoff.md` |
| signoff, kit corners | `signoff run signoff/kit.toml` | SIGNOFF PASS | `reports/signoff.md` |
| temperature laws (second simulation) | `python -m ifvtlut.fit all` | kt1 and ute of seven devices with residuals of at most 3.28 mV and 1.39 %; 8 of the 10 ngspice checks pass, and the two that miss are listed (nfet 0.65/0.15 um's Vth at -40 C lies 2.4 uV past its bound, pfet 1/0.15 um's two-temperature ute 0.088 from the seven-temperature fit) | `reports/fits.md` |
| inversion voltages (10 mV ngspice check) | `python -m ifvtlut.inversion` | 19 of the 50 arcs, input edges and side states invert, all output falls, V* from 0.987 to 1.655 V with uncertainties of at most 1.7 mV; ngspice changes sign within 10 mV at the five cells that invert, and keeps ifvt_mux2_1's sign where its f is least | `reports/inversion.md` |
| monotonicity scan | `python -m ifvtlut.monotonic` | 39,000 pairs of neighbouring supplies at four points; 12 findings, all ifvt_inv_4's output rise at 125 C with a 1 ns input and 5 fF from 1.80 down to 1.56 V, each confirmed by ngspice; no solver artefact | `reports/monotonic.md` |
| signoff, whole grid | `make signoff-grid` | SIGNOFF OPEN: all 30 corners have a library, 171 of the 180 cells and corners present, arcs 4307 of 4308 with the one left a `tool:` row where signoff's own ngspice lies 4.8 ps from a converged run | `reports/grid.md` |

Each corner library states the range its tables hold. Where a delay crosses zero under a slow
input, the 2 ps floor of the bound meets delays that change by hundreds of picoseconds per
nanosecond of input slew, and no table of up to 64 points an axis holds that crossing. The slew
index then ends below it, and `max_transition` (every input pin and `default_max_transition`) and
each output's `max_capacitance` say where the tables end. A library whose range is narrower than
the set's own output slews says so in a header comment. Each cell must drive four inputs of the
set's largest input pin capacitance within `max_transition`, or it is left out and listed. In the
grid build of commit 0ae3b45 (`make signoff-grid`, 2026-12-22) five corners state less than the
set's span:

| corner | max_transition (ns) | set's output slews (ns) | cells present |
|---|---|---|---|
| tt_025C_0v60 | 766 | 2.128 to 1,887 | 6 of 6 |
| tt_025C_0v50 | 1,841 | 22.1 to 19,180 | 4 of 6 |
| tt_125C_0v70 | 23.71 | 0.1137 to 94.62 | 6 of 6 |
| tt_125C_0v60 | 20.44 | 0.4695 to 387.5 | 4 of 6 |
| tt_125C_0v50 | 24.76 | 2.441 to 2,547 | 1 of 6 |

At tt_125C_0v50 only ifvt_inv_4 drives four of its own inputs within 24.76 ns, so ABC cannot map
the adder there, and that corner is listed. The solver holds the step error of every delay and
slew within 0.2 of its bound, and a point that cannot meet that within 20,000 steps ends the
stated range below it.

With the solver of commit 20df4b0, before the step levels and the unseen points' tighter
reference, the solver ran 7.6 times faster than ngspice on the same table points at tt_025C_1v00
and tt_n40C_0v50, one core each (`make performance` on 20df4b0, 2026-12-21,
`reports/performance.md`, not run again). The own cells lie 10.1 to 33.1 % (median) from the kit's
tables at the kit corners (`make kit-own` and `python -m ifvtlut.report kit-medians` on commit
c4395df, 2026-12-21, reported and not gated, not run again with the present LUTs), since they use
pfet_01v8 where
hd uses pfet_01v8_hvt. Six ss corners lie above 25 %, and the own MUX2 is furthest at each. The driver waveform of each corner and its calibration are in
`reports/waveform.md`.
