# ifvtlut

ifvtlut gives an EDA developer trusted delay-versus-(VDD, T) data to test a timer's voltage and
temperature scaling code. It characterises its own sky130 cells from the kit's nominal 1.8 V down
to 0.5 V at -40, 25 and 125 C, near threshold included. A transient solver that runs on device
look-up tables (LUTs) writes the Liberty tables, and ngspice judges every number it writes.

This step holds the first two cells, `ifvt_inv_1` and `ifvt_inv_4`. The other four cells, the
adder and the statistical parts are listed in `signoff/pending`.

## Design

| stage | command | writes |
|---|---|---|
| cells | `python -m ifvtlut.cellgen` | `cells/*.spice` from the hd netlists, with `pfet_01v8` pull-ups (committed) |
| LUTs | `python -m ifvtlut.lut` | `build/lut/<process>/<device>/T<t>/`, float32 arrays from one ngspice session each |
| tables | `python -m ifvtlut.tables grid\|ci\|kit\|CORNER` | `build/tables/<corner>/`, `build/lib/<corner>/<cell>.lib`, `build/lib/<corner>.lib` |
| unseen points | `python -m ifvtlut.judge` | `build/judge.csv`, `reports/judge.md` |
| timed paths | `python -m ifvtlut.paths` | `build/paths.csv`, `reports/paths.md` |
| Yosys mapping | `python -m ifvtlut.paths yosys` | `build/yosys/` |

The method, the LUT box and the gates are described in `doc/method.rst`, and the project's table of
design-review findings, with the test or run that covers each, is in `doc/design_review.rst`.

## Set-up and use

You need Python 3.11, ngspice, OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT`, and
`signoff`, the machine's sign-off command. Two commands do everything on a fresh machine:

```
make          # the main job: LUTs and the 30-corner grid library in build/lib
make test     # the CI job: the CI sample, unit tests, gates, signoff, and signoff/pending
```

Both create the virtual environment in `build/venv` first. `IFVT_JOBS` sets the worker count
(default: the cores this process may use). ngspice's output is cached in `build/cache`;
`IFVT_CACHE` names another folder, or `off` runs without a cache. CI runs `.ci/run`, which installs what is missing and
then runs `make test`.

## Sign-off

`signoff` is the project's sign-off and a tool the project needs. `make test` runs
`signoff run signoff/ci.toml` (the five CI corners) and `signoff run signoff/kit.toml` (the
cells under their hd names at the 16 kit corners). Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists
every unmet figure and every part of the design not built yet, each with its reason. No release
is cut while it holds a row.

## Results

Each figure below comes from a run on commit 0fc90a8 on 2026-12-20, and each report names its
command and commit.

| gate | command | result | report |
|---|---|---|---|
| unseen points (5 % or 2 ps) | `python -m ifvtlut.judge` | 64 of 64 delays and slews within bound, worst +0.88 % (ifvt_inv_1 slew, -19.8 C, 0.986 V) | `reports/judge.md` |
| timed paths (10 %) | `python -m ifvtlut.paths` | worst per corner -3.53, -3.68, +4.34, -4.02 and +6.17 % (tt_n40C_1v80, tt_125C_1v80, tt_025C_1v00, tt_n40C_0v50, tt_125C_0v50) | `reports/paths.md` |
| kit median (25 %) | `signoff run signoff/kit.toml` | 8.6 to 24.8 % over the 16 kit corners, highest at ss_n40C_1v28 | `reports/signoff.md` |
| signoff, CI sample | `signoff run signoff/ci.toml` | SIGNOFF PASS, both planted faults caught | `reports/signoff.md` |
| signoff, kit corners | `signoff run signoff/kit.toml` | SIGNOFF OPEN, one arcs item on a `tool:` row | `reports/signoff.md` |

The driver waveform of each corner and its calibration are in `reports/waveform.md`. The kit
medians are highest at the ss corners, where the kit's cells use hvt pull-ups and these use
pfet_01v8, and where the kit's tables include layout parasitics that plain netlists lack.
