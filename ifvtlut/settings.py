"""Project settings"""

# Supply and temperature grid of the product
GRID_VDD = (1.80, 1.60, 1.40, 1.20, 1.00, 0.90, 0.80, 0.70, 0.60, 0.50)
GRID_TEMP = (-40, 25, 125)

# LUT temperatures per kit process
LUT_TEMPS = {
    "tt": (-40, -10, 25, 55, 85, 100, 125),
    "ss": (-40, 100),
    "ff": (-40, 100),
}

# LUT box, source-referred, in volts
# A fast input at light load couples an output up to a third of VDD past a
# rail (0.62 V for ifvt_inv_4 at 1.8 V, -40 C, 0.5 fF and a 2.9 ps input in
# ngspice). Newton iterates may reach SOLVER_NODE_MARGIN past either rail,
# so the box holds every bias that nodes within [-0.9, VDD + 0.9] V give at
# VDD = 1.95 V, the highest kit supply.
# Sweep Vgs at 40 mV: the lookup follows a cubic spline through the channel
# current in Vgs, which lies closer to ngspice there than straight lines on
# 20 mV did, and the sweep costs about three quarters (decision D18)
VGS_MIN, VGS_MAX, VGS_STEP = -2.90, 2.90, 0.040
# Sweep Vds at 10 mV up to 0.1 V, where the current bends most, and at 20 mV
# above: drain current midway between lines stays within 0.5 % of ngspice,
# where 20 mV throughout gave 1.0 % at 30 mV
VDS_MAX, VDS_STEP = 2.90, 0.020
VDS_FINE_MAX, VDS_FINE_STEP = 0.10, 0.010
VDS_EXTRA = (0.0001, 0.002, 0.005)
VBS_POINTS = (-3.00, -2.70, -2.40, -2.10, -1.80, -1.50, -1.20, -0.90, -0.60, -0.30, 0.00, 0.30,
              0.60, 0.90)
# Sweep the planes up to this body bias in one ngspice session and each
# plane above it in a session of its own (sweep.plane_groups)
VBS_SHARED_MAX = 0.60

# Charge ramps: one per step of Vgs at each Vbs, Vds ramped at 1 V/ns and
# sampled every 20 ps, one point per charge grid line
CHARGE_VGS_STEP = 0.025
CHARGE_VDS_STEP = 0.020
RAMP_RATE = 1e9
RAMP_LEAD = 0.1e-9
RAMP_HOLD = 0.1e-9
RAMP_TSTEP = 20e-12

# Current normalisation of the asinh interpolation
CURRENT_SCALE = 1e-15
# Store the junction parts (ib, i0) without the share of ngspice's gmin
# across each junction, linear in voltage, and the diode current left over
# about its reverse current: at 1 fA they came out close to log-linear
# between the Vbs planes, a third of ngspice's at -40 C (decision D17)
JUNCTION_SCALE = 1e-14
JUNCTION_CONDUCTANCE = 1e-12

# Transient solver
# The first level of a point adapts its steps; each later level halves them
SOLVER_DV_FRACTION = 0.04     # largest node change per step of the first level, share of VDD
SOLVER_RAMP_STEPS = 30        # least steps across the input edge at the first level
SOLVER_STEP_TARGET = 0.2      # step error of each delay and slew, share of its 5 % or 2 ps bound
SOLVER_STEP_ORDER = 2         # measured order of the step error (tests/test_solver_steps.py)
SOLVER_MAX_STEPS = 20000      # steps of a level, past which a point counts as a miss
SOLVER_MAX_NEWTON = 60        # Newton iterations per step
SOLVER_NEWTON_TOL = 1e-6      # share of VDD
SOLVER_DAMP = 0.2             # largest Newton update, share of VDD
SOLVER_NODE_MARGIN = 0.895    # V past a rail that a Newton iterate may reach
SETTLE_FRACTION = 0.01        # settled: every node within this share of VDD of DC
# Step target of a delay difference on a shared mesh (solver.shared_mesh):
# 0.02 ps, or a tenth of the difference where that is larger, since its sign
# then cannot change
SHARED_STEP_TARGET = 0.02e-12
SHARED_STEP_SHARE = 0.1

# Memory bound for the whole worker pool, in bytes
POOL_MEMORY_BYTES = 8 * 2**30

# Seeds
SEED_UNSEEN = 20261220

# Unseen points
UNSEEN_TEMPS = 8
UNSEEN_DELAY_PCT = 5.0
UNSEEN_DELAY_PS = 2.0
# Tolerances of the unseen points' ngspice. abstol 1e-15 A, since the default
# 1e-12 A governs the step control near zero delay at 0.6 V and 25 C, where
# reltol 1e-6 and 1e-7 then gave the same delay 3.9 ps off; 1e-18 A stopped
# ifvt_inv_4 with a timestep too small there and at 0.7 V and 125 C
UNSEEN_RELTOL = 1e-6
UNSEEN_ABSTOL = 1e-15
# Largest ngspice step: the geometric mean of the point's bound and output
# slew, since the step error of a crossing grows with the step squared over
# the slew, and at most this share of the output slew
UNSEEN_STEP_SLEW_SHARE = 0.02
# Run a point again when its ngspice figures ask for a step this many times finer
UNSEEN_STEP_RERUN = 1.1
# Convergence sample: half the largest step, or reltol ten times tighter,
# moves no figure by more than this share of its bound
UNSEEN_MOVE_SHARE = 0.1
UNSEEN_BANDS = ((0.5, 0.6), (0.6, 0.8), (0.8, 1.2), (1.2, 1.8))
SEED_CONVERGENCE = 20261222

# Temperature laws: the constant-current threshold (100 nA a square at
# |Vds| = 50 mV, body at source), the linear-region conductance at 0.8 V
# over it, the least LUT temperatures of a law, and the second
# simulation's bounds
FIT_SQUARE_CURRENT = 100e-9
FIT_VDS = 0.05
FIT_OVERDRIVE = 0.8
FIT_LEAST_TEMPS = 3
FIT_CURRENT_LIMIT_PCT = 2.0
FIT_UTE_LIMIT = 0.05

# Temperature inversion: the reference point, the bisection's resolution and
# halvings, the ngspice check's window, and ngspice's step as a share of the
# judge's largest step, since f is a small difference of two delays
INVERSION_SLEW = 0.1e-9
INVERSION_LOAD = 5e-15
INVERSION_RESOLUTION = 1e-3
INVERSION_MAX_HALVINGS = 16
INVERSION_CHECK_WINDOW = 10e-3
INVERSION_STEP_SHARE = 0.25

# Scaling study: the second draw's seed, temperatures and supply split,
# its largest size, and the report's bands, temperature spans and bound
SCALING_SEED = 20261226
SCALING_TEMPS = 8                # temperatures of the second draw
SCALING_LOW_VDD = 0.7            # half the second draw lies below this supply
SCALING_MOST_POINTS = 500
SCALING_BANDS = UNSEEN_BANDS
SCALING_TEMP_SPANS = ((-40, 25), (25, 125))
SCALING_WITHIN_PCT = 5.0
SCALING_WITHIN_PS = 2.0

# Monotonicity scan
# Scan supplies in mV, 1.80 V down to 0.50 V in 20 mV steps
MONOTONIC_VDD_TOP_MV = 1800
MONOTONIC_VDD_BOTTOM_MV = 500
MONOTONIC_VDD_STEP_MV = 20
MONOTONIC_TEMPS = (-40, 25, 125)
# (input slew, load) points: the reference point in CI, four in the make run
MONOTONIC_CI_POINTS = ((0.1e-9, 5e-15),)
MONOTONIC_POINTS = ((0.1e-9, 5e-15), (0.1e-9, 50e-15), (1e-9, 5e-15), (1e-9, 50e-15))
# ngspice's difference is resolved when half the step moves it by less than this share of itself
MONOTONIC_MOVE_SHARE = 0.1
# Significant digits of ngspice's printed figures (5.569333e-11), whose last
# digit must also lie within that share of the difference
MONOTONIC_PRINT_DIGITS = 7

# Timed paths
PATH_ERROR_PCT = 10.0
PATH_WINDOW_FACTOR = 1.5      # the window after the input edge, in the path's arrivals
PATH_SETTLED_SHARE = 0.1      # the output ends the window within this share of VDD of its rail
# Take ngspice steps of up to 5 % of min(input slew, arrival): the longest adder path
# at tt_025C_1v00 moves by 0.13 % against 1 %, and the decks run four times faster
PATH_STEP_SHARE = 0.05
# Tighten tolerances for the pA currents at 0.5 V and -40 C, but keep abstol
# at 1e-15, since 1e-16 stalls the first step at 1.8 V and 125 C
PATH_SPICE_OPTIONS = "reltol=1e-4 abstol=1e-15 vntol=1e-7"
# Least cell kinds in the mapped adder
PATH_CELL_KINDS = 4
# Vector search of a path: one gate-level simulation before and after the
# start edge, and at most 200 SAT calls (the sixteen-bit adder's longest
# path takes 1 + 2 x 67 stages + 32 inputs = 167)
PATH_SENSITISE_SIMULATIONS = 2
PATH_SENSITISE_SAT_CALLS = 200
# Paths timed per design and corner: OpenSTA's worst to each output and
# edge, or this many of the largest arrival where there are more
PATH_LARGEST_COUNT = 10

# Corners built in CI and on the grid
CI_CORNERS = ("tt_n40C_1v80", "tt_125C_1v80", "tt_025C_1v00", "tt_n40C_0v50", "tt_125C_0v50")

# Corners whose sixteen-bit adder paths the gate times, and the reason for
# each CI corner it leaves to the four-bit adder alone. The Yosys and paths
# stages have 120 s on two cores together, and the sixteen-bit adder's ten
# flat decks take five to seventeen times the four-bit adder's at each
# corner, so the gate times it at one corner, tt_n40C_1v80, the cheapest
# (108.7 s of one core against 546.4 s at tt_025C_1v00, reports/paths.md
# of the clean-clone CI runs of commits ccc39b9 and 46d125e)
PATH_ADDER16_CORNERS = ("tt_n40C_1v80",)
_ADDER16_COST = ("its ten flat decks take five to seventeen times the four-bit adder's, and the stage's "
                 "120 s on two cores hold them at one corner, tt_n40C_1v80, where they cost least")
PATH_ADDER16_LEFT = {
    "tt_125C_1v80": _ADDER16_COST,
    "tt_025C_1v00": _ADDER16_COST,
}
KIT_CORNERS = (
    "ff_100C_1v65", "ff_100C_1v95", "ff_n40C_1v56", "ff_n40C_1v65", "ff_n40C_1v76", "ff_n40C_1v95",
    "ss_100C_1v40", "ss_100C_1v60", "ss_n40C_1v28", "ss_n40C_1v35", "ss_n40C_1v40", "ss_n40C_1v44",
    "ss_n40C_1v60", "ss_n40C_1v76", "tt_025C_1v80", "tt_100C_1v80",
)

# Cells left out of a corner's library for a measured miss that the build's
# own refinement does not see, each with its worst figure. The short-path
# survey of tests/test_short_paths.py at the path gate's slew, and at the
# two CI corners the two-cell paths behind a loaded first cell, time each
# cell of the set as the second cell; a cell with a path past 10 % is out
LEFT_OUT = {
    "tt_025C_0v50": {
        "ifvt_inv_1": "a short path, ifvt_inv_1 with seven extra ifvt_inv_1 inputs into ifvt_inv_1 A falling with four "
                      "ifvt_inv_1 loads at 207.6 ns, lies -14.72 % from flat ngspice (612.4 against 718.1 ns), past the"
                      " 10 % path bound",
        "ifvt_inv_4": "a short path, ifvt_inv_4 into ifvt_inv_4 A rising with one ifvt_inv_1 load at 207.6 ns, lies "
                      "+11.94 % from flat ngspice (204.5 against 182.7 ns), past the 10 % path bound",
        "ifvt_mux2_1": "a short path, ifvt_inv_1 with seven extra ifvt_inv_1 inputs into ifvt_mux2_1 A0 falling (A1 "
                       "high, S low) with one ifvt_inv_1 load at 207.6 ns, lies -15.41 % from flat ngspice (724.8 "
                       "against 856.9 ns), past the 10 % path bound",
        "ifvt_nor2_1": "a short path, ifvt_inv_1 with seven extra ifvt_inv_1 inputs into ifvt_nor2_1 A falling (B low) "
                       "with four ifvt_inv_1 loads at 207.6 ns, lies -16.12 % from flat ngspice (680.2 against 810.9 "
                       "ns), past the 10 % path bound",
    },
    "tt_025C_0v60": {
        "ifvt_aoi22_1": "a short path, ifvt_inv_1 with seven extra ifvt_inv_1 inputs into ifvt_aoi22_1 A1 falling (A2 "
                        "high, B1 high, B2 low) with one ifvt_inv_1 load at 77.74 ns, lies -12.32 % from flat ngspice "
                        "(118.4 against 135 ns), past the 10 % path bound",
        "ifvt_inv_1": "a short path, ifvt_inv_1 with seven extra ifvt_inv_1 inputs into ifvt_inv_1 A falling with four "
                      "ifvt_inv_1 loads at 77.74 ns, lies -12.93 % from flat ngspice (111.2 against 127.7 ns), past the"
                      " 10 % path bound",
        "ifvt_inv_4": "a short path, ifvt_inv_1 with seven extra ifvt_inv_1 inputs into ifvt_inv_4 A rising with four "
                      "ifvt_inv_1 loads at 77.74 ns, lies -11.47 % from flat ngspice (110.8 against 125.2 ns), past the"
                      " 10 % path bound",
        "ifvt_nand3_1": "a short path, ifvt_inv_1 with seven extra ifvt_inv_1 inputs into ifvt_nand3_1 C falling (A high,"
                        " B high) with four ifvt_inv_1 loads at 77.74 ns, lies -13.12 % from flat ngspice (112.8 against "
                        "129.9 ns), past the 10 % path bound",
        "ifvt_nor2_1": "a short path, ifvt_inv_1 with seven extra ifvt_inv_1 inputs into ifvt_nor2_1 A falling (B low) "
                       "with one ifvt_inv_1 load at 77.74 ns, lies -12.01 % from flat ngspice (113.8 against 129.3 ns), "
                       "past the 10 % path bound",
    },
    "tt_025C_0v70": {
        "ifvt_aoi22_1": "a short path, ifvt_inv_1 into ifvt_aoi22_1 A2 rising (A1 high, B1 low, B2 low) with one "
                        "ifvt_inv_1 load at 20.52 ns, lies +11.79 % from flat ngspice (25.28 against 22.61 ns), past the "
                        "10 % path bound",
        "ifvt_inv_1": "a short path, ifvt_inv_4 into ifvt_inv_1 A rising with four ifvt_inv_1 loads at 20.52 ns, lies "
                      "+13.32 % from flat ngspice (19.06 against 16.82 ns), past the 10 % path bound",
        "ifvt_mux2_1": "a short path, ifvt_inv_4 into ifvt_mux2_1 S rising (A0 low, A1 high) with one ifvt_inv_1 load at"
                       " 20.52 ns, lies +18.19 % from flat ngspice (25.33 against 21.43 ns), past the 10 % path bound",
        "ifvt_nand3_1": "a short path, ifvt_inv_1 into ifvt_nand3_1 B rising (A high, C high) with one ifvt_inv_1 load at"
                        " 20.52 ns, lies +10.59 % from flat ngspice (25.45 against 23.01 ns), past the 10 % path bound",
        "ifvt_nor2_1": "a short path, ifvt_inv_1 into ifvt_nor2_1 A rising (B low) with four ifvt_inv_1 loads at 20.52 "
                       "ns, lies +13.97 % from flat ngspice (23.87 against 20.95 ns), past the 10 % path bound",
    },
    "tt_025C_0v80": {
        "ifvt_aoi22_1": "a short path, ifvt_inv_1 into ifvt_aoi22_1 B1 rising (A1 high, A2 low, B2 high) with four "
                        "ifvt_inv_1 loads at 4.896 ns, lies +10.22 % from flat ngspice (6.55 against 5.943 ns), past the "
                        "10 % path bound",
        "ifvt_inv_1": "a short path, ifvt_inv_1 into ifvt_inv_1 A rising with four ifvt_inv_1 loads at 4.896 ns, lies "
                      "+10.93 % from flat ngspice (5.915 against 5.332 ns), past the 10 % path bound",
        "ifvt_nor2_1": "a short path, ifvt_inv_1 into ifvt_nor2_1 A rising (B low) with four ifvt_inv_1 loads at 4.896 "
                       "ns, lies +11.53 % from flat ngspice (6.005 against 5.384 ns), past the 10 % path bound",
    },
    "tt_025C_1v00": {
        "ifvt_inv_1": "a two-cell path, ifvt_inv_1 with 15 extra ifvt_inv_1 inputs from a 0.05 ns falling source into "
                      "ifvt_inv_1 A rising with four ifvt_inv_1 loads, lies -10.23 % from flat ngspice (1.667 against "
                      "1.857 ns), past the 10 % path bound",
    },
    "tt_125C_0v70": {
        "ifvt_aoi22_1": "a short path, ifvt_inv_1 with seven extra ifvt_inv_1 inputs into ifvt_aoi22_1 A1 falling (A2 "
                        "high, B1 high, B2 low) with four ifvt_inv_1 loads at 2.616 ns, lies -10.84 % from flat ngspice "
                        "(5.455 against 6.118 ns), past the 10 % path bound",
        "ifvt_inv_1": "a short path, ifvt_inv_4 into ifvt_inv_1 A rising with one ifvt_inv_1 load at 2.616 ns, lies "
                      "+12.14 % from flat ngspice (1.543 against 1.376 ns), past the 10 % path bound",
        "ifvt_mux2_1": "a short path, ifvt_inv_1 with seven extra ifvt_inv_1 inputs into ifvt_mux2_1 A0 falling (A1 "
                       "high, S low) with one ifvt_inv_1 load at 2.616 ns, lies -10.19 % from flat ngspice (6.229 "
                       "against 6.935 ns), past the 10 % path bound",
        "ifvt_nor2_1": "a short path, ifvt_inv_4 into ifvt_nor2_1 B rising (A low) with one ifvt_inv_1 load at 2.616 ns,"
                       " lies +11.60 % from flat ngspice (1.585 against 1.42 ns), past the 10 % path bound",
    },
    "tt_125C_0v80": {
        "ifvt_mux2_1": "a short path, ifvt_inv_4 into ifvt_mux2_1 S rising (A0 low, A1 high) with one ifvt_inv_1 load at"
                       " 1.59 ns, lies +10.32 % from flat ngspice (1.354 against 1.227 ns), past the 10 % path bound",
        "ifvt_nor2_1": "a short path, ifvt_inv_1 with seven extra ifvt_inv_1 inputs into ifvt_nor2_1 A rising (B low) "
                       "with four ifvt_inv_1 loads at 1.59 ns, lies -10.11 % from flat ngspice (2.084 against 2.319 ns),"
                       " past the 10 % path bound",
    },
    "tt_125C_0v90": {
        "ifvt_inv_1": "a short path, ifvt_inv_4 into ifvt_inv_1 A rising with one ifvt_inv_1 load at 0.835 ns, lies "
                      "+11.40 % from flat ngspice (0.4287 against 0.3848 ns), past the 10 % path bound",
        "ifvt_nor2_1": "a short path, ifvt_inv_4 into ifvt_nor2_1 A rising (B low) with one ifvt_inv_1 load at 0.835 ns,"
                       " lies +11.42 % from flat ngspice (0.4704 against 0.4222 ns), past the 10 % path bound",
    },
    "tt_125C_1v20": {
        "ifvt_mux2_1": "a short path, ifvt_inv_4 into ifvt_mux2_1 S rising (A0 low, A1 high) with one ifvt_inv_1 load at"
                       " 0.604 ns, lies +22.44 % from flat ngspice (0.2891 against 0.2361 ns), past the 10 % path bound",
    },
    "tt_n40C_0v50": {
        "ifvt_aoi22_1": "a two-cell path, ifvt_inv_1 with 15 extra ifvt_inv_1 inputs from a 2,914 ns falling source into "
                        "ifvt_aoi22_1 A1 rising (A2 high, B1 low, B2 low) with four ifvt_inv_1 loads, lies -20.21 % from "
                        "flat ngspice (18,668 against 23,397 ns), past the 10 % path bound",
        "ifvt_inv_1": "a two-cell path, ifvt_inv_1 with 15 extra ifvt_inv_1 inputs from a 2,914 ns falling source into "
                      "ifvt_inv_1 A rising with four ifvt_inv_1 loads, lies -27.19 % from flat ngspice (14,892 against "
                      "20,455 ns), past the 10 % path bound",
        "ifvt_inv_4": "a two-cell path, ifvt_inv_1 with 15 extra ifvt_inv_1 inputs from a 2,914 ns falling source into "
                      "ifvt_inv_4 A rising with four ifvt_inv_1 loads, lies -22.04 % from flat ngspice (15,827 against "
                      "20,301 ns), past the 10 % path bound",
        "ifvt_mux2_1": "a two-cell path, ifvt_inv_1 with 15 extra ifvt_inv_1 inputs from a 2,914 ns falling source into "
                       "ifvt_mux2_1 A0 rising (A1 low, S low) with four ifvt_inv_1 loads, lies -19.86 % from flat "
                       "ngspice (23,646 against 29,507 ns), past the 10 % path bound",
        "ifvt_nand3_1": "a two-cell path, ifvt_inv_1 with 15 extra ifvt_inv_1 inputs from a 2,914 ns falling source into "
                        "ifvt_nand3_1 A rising (B high, C high) with four ifvt_inv_1 loads, lies -15.98 % from flat "
                        "ngspice (21,370 against 25,435 ns), past the 10 % path bound",
        "ifvt_nor2_1": "a two-cell path, ifvt_inv_1 with 15 extra ifvt_inv_1 inputs from a 2,914 ns falling source into "
                       "ifvt_nor2_1 A rising (B low) with four ifvt_inv_1 loads, lies -27.31 % from flat ngspice (15,037"
                       " against 20,687 ns), past the 10 % path bound",
    },
    "tt_n40C_0v60": {
        "ifvt_aoi22_1": "a short path, ifvt_inv_4 into ifvt_aoi22_1 A2 rising (A1 high, B1 low, B2 low) with four "
                        "ifvt_inv_1 loads at 1,746 ns, lies +13.35 % from flat ngspice (1,912 against 1,686 ns), past the"
                        " 10 % path bound",
        "ifvt_inv_1": "a short path, ifvt_inv_4 into ifvt_inv_1 A rising with four ifvt_inv_1 loads at 1,746 ns, lies "
                      "+11.91 % from flat ngspice (1,664 against 1,487 ns), past the 10 % path bound",
        "ifvt_mux2_1": "a short path, ifvt_inv_4 into ifvt_mux2_1 S rising (A0 low, A1 high) with one ifvt_inv_1 load at"
                       " 1,746 ns, lies +15.24 % from flat ngspice (2,118 against 1,838 ns), past the 10 % path bound",
        "ifvt_nand3_1": "a short path, ifvt_inv_4 into ifvt_nand3_1 C rising (A high, B high) with one ifvt_inv_1 load at"
                        " 1,746 ns, lies +11.41 % from flat ngspice (1,790 against 1,607 ns), past the 10 % path bound",
        "ifvt_nor2_1": "a short path, ifvt_inv_4 into ifvt_nor2_1 A rising (B low) with four ifvt_inv_1 loads at 1,746 "
                       "ns, lies +12.54 % from flat ngspice (1,678 against 1,491 ns), past the 10 % path bound",
    },
    "tt_n40C_0v70": {
        "ifvt_aoi22_1": "a short path, ifvt_inv_4 into ifvt_aoi22_1 A2 rising (A1 high, B1 low, B2 low) with four "
                        "ifvt_inv_1 loads at 324.8 ns, lies +10.07 % from flat ngspice (337 against 306.1 ns), past the "
                        "10 % path bound",
        "ifvt_inv_1": "a short path, ifvt_inv_1 with seven extra ifvt_inv_1 inputs into ifvt_inv_1 A rising with four "
                      "ifvt_inv_1 loads at 178.2 ns, lies -10.16 % from flat ngspice (428.8 against 477.3 ns), past "
                      "the 10 % path bound, on the corner's library with ifvt_aoi22_1 left out",
        "ifvt_nor2_1": "a short path, ifvt_inv_1 with seven extra ifvt_inv_1 inputs into ifvt_nor2_1 B rising (A low) "
                       "with four ifvt_inv_1 loads at 178.2 ns, lies -10.07 % from flat ngspice (430.4 against 478.7 "
                       "ns), past the 10 % path bound, on the corner's library with ifvt_aoi22_1 left out",
    },
    "tt_n40C_0v80": {
        "ifvt_aoi22_1": "a short path, ifvt_inv_1 with seven extra ifvt_inv_1 inputs into ifvt_aoi22_1 A2 rising (A1 "
                        "high, B1 low, B2 low) with four ifvt_inv_1 loads at 28.64 ns, lies -23.47 % from flat ngspice "
                        "(55.64 against 72.7 ns), past the 10 % path bound",
        "ifvt_inv_1": "a short path, ifvt_inv_1 with seven extra ifvt_inv_1 inputs into ifvt_inv_1 A rising with four "
                      "ifvt_inv_1 loads at 28.64 ns, lies -21.24 % from flat ngspice (52.31 against 66.41 ns), past the"
                      " 10 % path bound",
        "ifvt_inv_4": "a short path, ifvt_inv_1 with seven extra ifvt_inv_1 inputs into ifvt_inv_4 A rising with four "
                      "ifvt_inv_1 loads at 28.64 ns, lies -17.34 % from flat ngspice (58.57 against 70.85 ns), past the"
                      " 10 % path bound",
        "ifvt_mux2_1": "a short path, ifvt_inv_1 with seven extra ifvt_inv_1 inputs into ifvt_mux2_1 A1 rising (A0 high,"
                       " S high) with one ifvt_inv_1 load at 28.64 ns, lies -23.25 % from flat ngspice (57.2 against "
                       "74.53 ns), past the 10 % path bound",
        "ifvt_nand3_1": "a short path, ifvt_inv_1 with seven extra ifvt_inv_1 inputs into ifvt_nand3_1 C rising (A high, "
                        "B high) with four ifvt_inv_1 loads at 28.64 ns, lies -23.04 % from flat ngspice (56.69 against "
                        "73.65 ns), past the 10 % path bound",
        "ifvt_nor2_1": "a short path, ifvt_inv_1 with seven extra ifvt_inv_1 inputs into ifvt_nor2_1 A rising (B low) "
                       "with four ifvt_inv_1 loads at 28.64 ns, lies -21.35 % from flat ngspice (52.56 against 66.84 "
                       "ns), past the 10 % path bound",
    },
}

# CI corners that CI leaves out whole without building, each with the
# measured reason. tt_125C_0v50 is built again since its library states
# the range its tables hold (design review T3).
CI_LEFT_OUT = {}

# Cells built so far
CELLS = ("ifvt_inv_1", "ifvt_inv_4", "ifvt_nand3_1", "ifvt_nor2_1", "ifvt_aoi22_1", "ifvt_mux2_1")

# Tries of ngspice below a delay's zero crossing before the cell is a miss
CROSSING_ROUNDS = 6

# Calibration family: ifvt_inv_1 loads on the stage before the driver, none
# for an edge like the driver's own and many for a slow input to the driver;
# the first gives the waveform's fast blend and the last its slow blend
CALIBRATION_LEAD_LOADS = (0, 15)
CALIBRATION_WINDOW = 60          # transient length, in typical stage slews

# Corners whose driver waveform holds the fast blend at every slew, the
# single blend of the tables before the slow blend came in. Each is a
# corner where the short-path survey and the two-cell paths behind a
# loaded first cell leave fewer cells past 10 % with the single blend than
# with both (doc/method.rst, Driver waveform)
SINGLE_BLEND_CORNERS = (
    "tt_025C_0v70", "tt_025C_0v80", "tt_025C_0v90", "tt_025C_1v00", "tt_025C_1v20",
    "tt_125C_0v90", "tt_125C_1v20",
    "tt_n40C_0v60", "tt_n40C_0v70", "tt_n40C_0v90", "tt_n40C_1v00", "tt_n40C_1v20",
)

# Rows of the driver waveform between its fast and slow blends. signoff
# takes the shape of the nearest row where Liberty interpolates between
# rows, and at tt_n40C_0v50 two rows alone moved an output slew by 19 %
# at 2,804 ns; 16 rows spaced geometrically leave a step of a sixteenth
DRIVER_ROWS_BETWEEN = 16

# Measured driver shape: (time in units of the 20 % to 80 % time, share of
# swing), the output of an ifvt_inv_1 stage at fanout four in ngspice,
# averaged over both edges at tt_025C_1v80, tt_025C_1v00, tt_n40C_0v50 and
# tt_125C_0v50 (`python -m ifvtlut.waveform shape`). Each corner blends it
# with a straight ramp at two slews, calibrated in ifvtlut/data/driver_blend.csv.
DRIVER_SHAPE = (
    (0.0, 0.0),
    (0.0183, 0.005),
    (0.0367, 0.01),
    (0.0662, 0.02),
    (0.133, 0.05),
    (0.2189, 0.1),
    (0.3631, 0.2),
    (0.4981, 0.3),
    (0.6365, 0.4),
    (0.7858, 0.5),
    (0.9433, 0.6),
    (1.1187, 0.7),
    (1.3631, 0.8),
    (1.7053, 0.9),
    (1.9862, 0.95),
    (2.2903, 0.98),
    (2.5087, 0.99),
    (2.7477, 0.995),
    (2.9867, 1.0),
)

# Blend of the unseen points' edges, where solver and ngspice see one input
JUDGE_BLEND = 0.5
