# Timed paths

You use this gate to check that OpenSTA, reading the ifvt libraries, times real paths
as ngspice does. The design is `sta/chain.v`, module `chain`: inverter chains from
port `in_<path>` to port `out_<path>` that mix `ifvt_inv_1` and `ifvt_inv_4`. Off-path
inverters give some nets a fanout of 2 to 4 and end in their own `side_*` ports.

| Path | Stages | Cells from input to output | Gate inputs on each inner net |
|---|---|---|---|
| a | 4 | inv_1, inv_4, inv_1, inv_4 | 2, 3, 1 |
| b | 5 | inv_4, inv_1, inv_4, inv_1, inv_4 | 4, 1, 2, 1 |
| c | 3 | inv_1, inv_1, inv_4 | 4, 1 |
| d | 6 | inv_4, inv_1, inv_1, inv_4, inv_1, inv_4 | 1, 3, 1, 2, 2 |

`sta/paths.tcl` reads one corner library, sets the input transition on every input and
`set_load` on every output, and prints the arrival at `out_<path>` for a rising and a
falling input. `ifvtlut/paths.py` builds a flat ngspice deck of the same netlist from
`cells/*.spice` (template `ifvtlut/decks/paths.sp`), drives each input with an
edge in the driver waveform whose 20 % to 80 % time is the OpenSTA input slew, loads each output with the same
capacitor and measures 50 % to 50 % delays. The input slew is the middle point of the
cell_rise index_1 and the load the middle point of the shorter index_2, and the gate
fails if any instance sees a slew or load outside its table axes.

## Running

From the checkout's root you run

```
build/venv/bin/python -m ifvtlut.paths
```

which wrote this report and `build/paths.csv`. OpenSTA's wrapper and log for each corner
are in `build/paths/<corner>/`, and ngspice's deck and output in `build/runs/w<N>/paths.*`.
Error is (OpenSTA - ngspice) / ngspice.
The gate fails if any |error| exceeds 10 % (settings.PATH_ERROR_PCT) or anything
fails to run, and then exits with a non-zero status.

## Results

| Corner | Input slew (ns) | Output load (pF) | Worst error (%) | Status |
|---|---|---|---|---|
| tt_n40C_1v80 | 0.25752 | 0.00654295 | -3.44 | pass |
| tt_125C_1v80 | 0.169561 | 0.0134962 | -3.42 | pass |
| tt_025C_1v00 | 0.45583 | 0.0095206 | -7.30 | pass |
| tt_n40C_0v50 | 4764.8 | 0.0095206 | -10.17 | fail |
| tt_125C_0v50 | 40.628 | 0.0095206 | +10.34 | fail |

| Corner | Path | Edge | OpenSTA (ns) | ngspice (ns) | Error (%) |
|---|---|---|---|---|---|
| tt_n40C_1v80 | a | rise | 0.245048 | 0.241404 | +1.51 |
| tt_n40C_1v80 | a | fall | 0.32581 | 0.327489 | -0.51 |
| tt_n40C_1v80 | b | rise | 0.285254 | 0.287162 | -0.66 |
| tt_n40C_1v80 | b | fall | 0.313038 | 0.318041 | -1.57 |
| tt_n40C_1v80 | c | rise | 0.293672 | 0.294724 | -0.36 |
| tt_n40C_1v80 | c | fall | 0.38342 | 0.397073 | -3.44 |
| tt_n40C_1v80 | d | rise | 0.306923 | 0.314553 | -2.43 |
| tt_n40C_1v80 | d | fall | 0.336782 | 0.341555 | -1.40 |
| tt_125C_1v80 | a | rise | 0.239823 | 0.239879 | -0.02 |
| tt_125C_1v80 | a | fall | 0.263314 | 0.267949 | -1.73 |
| tt_125C_1v80 | b | rise | 0.272927 | 0.276678 | -1.36 |
| tt_125C_1v80 | b | fall | 0.268302 | 0.273036 | -1.73 |
| tt_125C_1v80 | c | rise | 0.2814 | 0.285359 | -1.39 |
| tt_125C_1v80 | c | fall | 0.310629 | 0.321428 | -3.36 |
| tt_125C_1v80 | d | rise | 0.313736 | 0.324849 | -3.42 |
| tt_125C_1v80 | d | fall | 0.310056 | 0.320252 | -3.18 |
| tt_025C_1v00 | a | rise | 1.11409 | 1.15066 | -3.18 |
| tt_025C_1v00 | a | fall | 1.45623 | 1.49592 | -2.65 |
| tt_025C_1v00 | b | rise | 1.47541 | 1.52961 | -3.54 |
| tt_025C_1v00 | b | fall | 1.33634 | 1.40933 | -5.18 |
| tt_025C_1v00 | c | rise | 1.2956 | 1.34976 | -4.01 |
| tt_025C_1v00 | c | fall | 1.67504 | 1.80163 | -7.03 |
| tt_025C_1v00 | d | rise | 1.6907 | 1.82389 | -7.30 |
| tt_025C_1v00 | d | fall | 1.74225 | 1.8378 | -5.20 |
| tt_n40C_0v50 | a | rise | 15178.5 | 16026.6 | -5.29 |
| tt_n40C_0v50 | a | fall | 15353.7 | 16141.3 | -4.88 |
| tt_n40C_0v50 | b | rise | 17173.1 | 18417.8 | -6.76 |
| tt_n40C_0v50 | b | fall | 16266.4 | 17250.4 | -5.70 |
| tt_n40C_0v50 | c | rise | 17627.4 | 19191.3 | -8.15 |
| tt_n40C_0v50 | c | fall | 17327.7 | 19290.4 | -10.17 |
| tt_n40C_0v50 | d | rise | 20568.4 | 22661.3 | -9.24 |
| tt_n40C_0v50 | d | fall | 20164.1 | 21834 | -7.65 |
| tt_125C_0v50 | a | rise | 88.8226 | 87.8895 | +1.06 |
| tt_125C_0v50 | a | fall | 53.3029 | 48.3057 | +10.34 |
| tt_125C_0v50 | b | rise | 85.7534 | 84.8774 | +1.03 |
| tt_125C_0v50 | b | fall | 65.3761 | 61.7132 | +5.94 |
| tt_125C_0v50 | c | rise | 107.458 | 108.312 | -0.79 |
| tt_125C_0v50 | c | fall | 55.9477 | 52.3049 | +6.96 |
| tt_125C_0v50 | d | rise | 96.5415 | 94.6581 | +1.99 |
| tt_125C_0v50 | d | fall | 73.9865 | 72.4226 | +2.16 |

The gate fails: 2 of 5 corners are outside the bound or did not run.

## Mapping with Yosys

`build/venv/bin/python -m ifvtlut.paths yosys` maps `synth/chain.v` (module `chain_behav`, the same
chains with each inverter in a kept module) to each corner library with
`synth/map.tcl`. ABC refuses a library whose cells all have one function, so the
script matches inverters with `extract` against the cells that `read_liberty` builds
from the library's own functions. The check fails unless the flat netlist
`build/yosys/<corner>.v` holds only cells of that library and one per inverter.

| Corner | Inverters | Expected | Cells | Library unchanged since the mapping |
|---|---|---|---|---|
| tt_n40C_1v80 | 32 | 32 | ifvt_inv_1:32 | no, run it again |
| tt_125C_1v80 | 32 | 32 | ifvt_inv_1:32 | no, run it again |
| tt_025C_1v00 | 32 | 32 | ifvt_inv_1:32 | no, run it again |
| tt_n40C_0v50 | 32 | 32 | ifvt_inv_1:32 | no, run it again |
| tt_125C_0v50 | 32 | 32 | ifvt_inv_1:32 | no, run it again |
