The method
==========

This guide describes how ifvtlut turns the kit's device models into Liberty
tables, and how each number is judged. Every count, step, range and seed it
uses is set once in ``ifvtlut/settings.py``, and every limit is a count of
points, steps or iterations, never of seconds. The architecture of the whole product,
with its later steps, is the project's design; this page covers what the code
does now.

Cells
-----

``python -m ifvtlut.cellgen`` writes ``cells/<cell>.spice`` from the matching
hd netlist (ifvt_inv_1, ifvt_inv_4, ifvt_nand3_1, ifvt_nor2_1 and
ifvt_aoi22_1 from hd's inv_1, inv_4, nand3_1, nor2_1 and a22oi_1): hd's ports,
order, topology and sizes, with
``sky130_fd_pr__pfet_01v8`` where hd uses ``pfet_01v8_hvt``. The netlists are
committed, and signoff simulates the very same files. ``--hd FOLDER`` writes
hd's own netlists under their own names, with hd's devices, for the kit
comparison, and ``--renamed FOLDER`` writes the own cells under hd names for
their offset from the kit.

ifvt_mux2_1 takes only hd mux2_1's ports and sizes. Its topology is the
architecture's: A0 and A1 are inverted, transmission gates on S and S_N pass
A0_N while S is low and A1_N while S is high onto an inner node Z, an
inverter makes S_N, and the output inverter drives X, so X = S ? A1 : A0.
The output inverter has hd's sizes on X (0.65 and 1.0 um) and the other ten
devices hd's inner size (0.42 um), so the set needs the 0.42 um LUTs.
A0 to X and A1 to X are positive_unate. S to X is non_unate, and each of
its two side states (A0 and A1 unequal) gives one output edge for each
input edge. hd's own mux2_1, a pair of clocked inverters with hvt pull-ups,
joins the kit comparison with its own topology.

ngspice
-------

Every ngspice run, from the LUT sweeps to the test decks, reads the kit's own
init as the kit and signoff do. ``ifvtlut/spice.py`` writes the lines of
``$PDK_ROOT/sky130A/libs.tech/ngspice/spinit`` (``set ngbehavior=hsa`` and
``set ng_nomodcheck``), read when the run is made, and then
``set num_threads=1`` into the run folder's ``.spiceinit``. ngspice then
prints ``Compatibility modes selected: hs a``. Without this init, BSIM4's
parameter check clamps A1 and A2 in several pfet bins and the ifvt_inv_4 rise
at ff_n40C_1v76 (27.67 ps input, 368.8 fF) moves from 556.8 ps to 587.6 ps. A
missing or unreadable init stops the run with its path.

Every project deck loads ``build/models/sky130.lib.spice``, which
``kit.model_library`` writes from the kit's combined library: each corner
section keeps its parameters and the global model file and loads only the
three devices the cells use. ngspice reads it in about 0.1 s, where the whole
library takes about 9.5 s, and ``tests/test_models.py`` shows that a DC sweep
and a transient print the same numbers with either.

Device LUTs
-----------

Two ngspice sessions sweep one device at one process and temperature
(``ifvtlut/decks/lut.sp``). One instance per body plane follows two master
sources through unity-gain VCVS copies, so the copies' branch currents are the
terminal currents. A pfet is driven with every sign flipped, so one code path
serves both types. The first session holds the planes up to Vbs = 0.6 V and
the second the forward-biased plane at 0.9 V alone, since every plane of a
session iterates until the slowest converges. Under the kit's init the
forward-biased plane takes about 11 Newton iterations a DC point and the
others about 5, so the split halves the DC sweep (decision D14).

.. list-table::
   :header-rows: 1

   * - axis
     - range
     - step
   * - Vgs
     - -2.9 to 2.9 V
     - 40 mV
   * - Vds
     - 0 to 2.9 V
     - 10 mV up to 0.1 V and 20 mV above, with points at 0.1, 2 and 5 mV
   * - Vbs
     - -3.0 to 0.9 V
     - 0.3 V
   * - charge ramps
     - one per 25 mV of Vgs at each Vbs
     - Vds ramped down at 1 V/ns, sampled every 20 ps

LUT temperatures are -40, -10, 25, 55, 85, 100 and 125 C for tt, and -40 and
100 C for ss and ff. ``python -m ifvtlut.lut own kit`` sweeps what CI and the
grid need: the own cells' devices at every tt temperature, and hd's own
devices (pfet_01v8_hvt included) at the temperatures that bracket the kit
corners. ``kit-own`` adds the own devices at the kit corners.

The channel current is stored as asinh of (Id - Id(Vds=0)) /
(1 - exp(-Vds/phi_t)) over 1 fA, beside its slope in Vgs from a natural
cubic spline along each line of the Vgs axis. The junction parts, the body
current and Id(Vds=0), are stored without the share of ngspice's gmin
(1e-12 S across each junction), which is linear in voltage, and the diode
current that is left is stored as asinh over 10 fA, about its reverse
current. The lookup adds the gmin share back exactly. Each LUT's
``axes.json`` records both scales and the conductance, and a LUT without
them fails to open.

The lookup follows the spline in Vgs (a cubic Hermite on the stored
slopes) and is linear in Vds and Vbs. The junction parts and the charges
are linear in every axis: the body current crosses zero at forward body
bias, where a spline overshoots. Between LUT temperatures the lookup is
linear in 1/T. A lookup outside the box raises an error that names the
device and its bias.

The arrays are float32 ``.npy`` files under ``build/lut``, opened
memory-mapped. The cache under ``build/cache`` holds only what ngspice wrote,
keyed by the deck, every file it includes, the init and ``ngspice -v``; set
``IFVT_CACHE=off`` to run without it, as CI does.

Solver
------

The solver integrates one cell driving a capacitor, many circuits at once as
numpy arrays, each with its own step. Every arc, input edge and side state
of a cell shares one batch. A compiled kernel (``ifvtlut/kernel.py``, numba)
evaluates the devices, and the numpy path it replaces stays as its reference
in ``tests/test_kernel.py``. At every output and internal node the
terminal currents plus the time derivative of the terminal charges plus
C_load dV/dt sum to zero. The charges are integrated by the trapezoidal rule
on every step, and a damped Newton iteration solves each step from the
straight line through the last two accepted points. Newton's last update is
taken with its currents and charges to first order. A point has settled when
every node lies within 1 % of VDD of the solver's own DC state for the final
input. A point whose Newton iteration does not converge in 60 iterations is
a miss.

Each point runs in levels until the step error of its delay and its slew is
known to lie within 0.2 of the figure's 5 % or 2 ps bound.

.. list-table::
   :header-rows: 1

   * - level
     - steps
   * - first
     - adaptive: at most 4 % of VDD on any node and 1/30 of the input edge
       a step, landing on each breakpoint of the edge
   * - each later one
     - every step of the first level's mesh cut into 2, 4, 8 and so on
       equal steps, then adaptive again once the mesh ends

The step error of a level's figure is estimated as its difference from the
level before, over 2^p - 1 with p = 2. Halving a fixed mesh makes the error
of a smooth figure fall as the square of the step, which
``tests/test_solver_steps.py`` measures at a zero-crossing point
(ifvt_inv_1, Y rise at tt_025C_0v60, 1,200 ns, 0.6892 fF, +316 ps): the
differences of successive levels fall by 2.10 and 2.05 orders, and each
estimate lies within 8 % of the error against a level of 64 parts. A point
keeps the figure its last two levels extrapolate to, the fine figure plus
its difference from the coarse one over 2^p - 1. At the crossing point that
figure errs by 2.77, 0.15 and 0.17 ps at 2, 4 and 8 parts, where the fine
figure's estimates are 39.5, 9.2 and 2.2 ps
(``build/venv/bin/python -m pytest -s tests/test_solver_steps.py``). Neighbouring table points that
stop at different levels then differ far less in their step error, which the
index refinement would otherwise read as curvature: ifvt_inv_4 at
tt_n40C_0v50 refined to 39 slew points with the fine figures and to 21 with
the extrapolated ones. Where the next level would take more
than 20,000 steps, the point is a miss that names its estimated error and
keeps no figure.

The output's crossings at 50 % and at the slew's two shares lie on the parabola through three
accepted points on one side of every breakpoint of the input edge. An
interval that starts on a breakpoint takes the point after it, and one that
starts and ends on breakpoints is interpolated linearly.

The compiled kernel evaluates every transistor of one device model in a
batch and adds its terminal currents, charges and Jacobians into the node
sums. A bias outside the LUT box returns a status, and the numpy path then
raises the error that names the device and the bias. The kernel compiles
with LLVM's contract, reassoc and arcp flags and never with those that
assume no NaN, so that a NaN bias still fails the box check (decision D15).
Each Newton step's small linear system is solved in a compiled loop with
partial pivoting (decision D16).

``make performance`` (outside CI) pins one core and times the solver and
ngspice in turn on every table point of each own cell's 7 by 7 starting
index at tt_025C_1v00 and tt_n40C_0v50, every arc, input edge and side
state, ngspice in one uncached session a cell with the unseen points'
deck. It writes ``reports/performance.md``.

Driver waveform
---------------

Every library measures a slew from 20 % to 80 % of the swing, as the
header of hd's Liberty gives it (``liberty.hd_slew_shares``). Every slew
index, transition table, ``max_transition`` and input slew is in this unit,
and each library repeats hd's four ``slew_*_threshold_pct_*`` attributes.

Every input edge follows the corner's driver waveform, which each library
carries as ``normalized_driver_waveform``, one row for each of several
slews, its times in ns and its levels in shares of the swing. Each row
blends a straight ramp with the measured output shape of an ifvt_inv_1
stage at fanout four (``settings.DRIVER_SHAPE``, from ``python -m
ifvtlut.waveform shape``), the two mixed at one 20 % to 80 % time.

Below threshold a receiver's current grows exponentially with its input, so
it switches on the top of its input edge, and one 20 % to 80 % time does
not fix that top. A driver with a fast input gives an edge with a short foot and a
slow tail. A driver with an input several times slower than its output
gives one with a long foot and a fast top. The calibration family is 32
pairs of a real driver and a cell under test, both edges: ifvt_inv_1 or
ifvt_inv_4 with 0 or 2 extra loads drives ifvt_inv_1 or ifvt_inv_4 at
fanout 1 or 4. The driver's own input comes from an ifvt_inv_1 with 0 extra
loads (a fast input) or 15 (a slow input). An ideal source at the real
edge's slew stands in for each real driver, and each member's stage delay
error is taken as linear in the blend between its values at the ramp and at
the measured shape.

* The members with a fast input give the fast blend, the least squares one
  in 0 to 1, at the geometric mean of their real slews.
* The members with a slow input give the slow blend at theirs.
* Between the two slews each share's time is linear in the slew, as Liberty
  interpolates the rows, and outside them the edge keeps the nearer blend.
* Each library writes rows at both slews, 16 more spaced geometrically
  between them (``settings.DRIVER_ROWS_BETWEEN``) and rows at the ends of
  the set's own slew span. A reader that interpolates between rows never
  extrapolates, and signoff, which takes the nearest row's shape, sees an
  edge within a sixteenth of the step between the two blends.

At the corners of ``settings.SINGLE_BLEND_CORNERS`` the waveform holds the
fast blend at every slew. This is the single blend of the tables before the
slow blend came in, fitted on the same fast-input members. The slow blend
suits a slow-input driver but not a driver with a fast input and a real
fanout, whose edge has a slow tail at the same slew. The choice was made
by timing each grid corner's cells as the second cell of two-cell paths
with both waveforms:

* the short-path survey, ``build/venv/bin/python tests/test_short_paths.py
  build/lib/CORNER.lib``, with ifvt_inv_1, ifvt_inv_4 and ifvt_inv_1 with
  seven extra ifvt_inv_1 inputs as the first cell, at the timed-path gate's
  input slew;
* at tt_025C_1v00 and tt_n40C_0v50, the two-cell paths behind a first cell
  with 2 to 31 extra inputs of ``tests/test_short_paths.py``.

A corner takes the single blend where it leaves fewer cells with a path past
10 % (``reports/survey.md`` gives both runs at each corner). Where both leave as many, it keeps the two blends. Each cell with a
path past 10 % under the corner's waveform is left out of that corner's
library (``settings.LEFT_OUT``) and listed with its worst path. The slew
index follows the cells a corner keeps, so the survey runs again on the
final library wherever ifvt_inv_1 and ifvt_inv_4 remain, and a cell that
then misses is left out too. Where ifvt_inv_1 is left out the survey cannot
run on the final library.

``python -m ifvtlut.waveform calibrate`` writes ``ifvtlut/data/driver_blend.csv``
and ``reports/waveform.md``, which gives each corner's blends, slews and
errors over the family. signoff re-simulates every table with the library's
waveform and thresholds.

Near threshold no waveform that depends on the slew alone holds both kinds
of edge within 10 %, since their slews overlap. At tt_n40C_0v50 the two blends
put a two-cell path behind ifvt_inv_1 with 15 extra inputs at -27.31 %
(ifvt_nor2_1 A), and the single blend puts ifvt_inv_4 from a 133,815 ns
source into ifvt_nor2_1 A at +22.74 %. At tt_n40C_0v50 and tt_n40C_0v80
every cell of the set misses with either waveform, so these two corners have
no library.

Tables and Liberty
------------------

For each corner, the slew index starts as a 7-point geometric axis over the
output slews the cell set itself produces there, and each cell's load index
over its hd match's own load range. Index points are then added where linear
interpolation at an interval's midpoint misses the solver by more than 40 %
of the 5 % or 2 ps bound, by halving those intervals, up to 64 an axis.
Each arc's tables take the worst over the input edges and side states that
give an output edge, at each table point, and the state that gave the delay
is recorded in the tables. The first 7 by 7 grid solves every input edge and
side state; each point added after it solves, for each arc, the edges and
states that gave the worst delay or slew at the solved points around it, the
nearest below and above on each axis. ifvt_aoi22_1 has three side states for
each of its four arcs.

.. list-table::
   :header-rows: 1

   * - Liberty figure
     - definition
   * - cell_rise, cell_fall
     - input 50 % to output 50 %
   * - rise_transition, fall_transition
     - output 20 % to 80 %, derate 1.0, as hd's header gives them
   * - rise_power, fall_power
     - supply energy of the event less leakage and less C_load VDD^2 where
       the cell charges the load, in pJ
   * - rise_capacitance, fall_capacitance
     - charge the input draws up to its 50 % point over half the swing, at
       the index points nearest the geometric middle of the stated range,
       solved at every side state
   * - leakage_power
     - VDD times the DC supply current in each input state, in nW, with
       ngspice's default gmin (1e-12 S across each junction) included. In
       most states at low supply that share outweighs the devices' own
       leakage, so the figure bounds the cell's leakage from above.
   * - default_max_transition, max_transition
     - the corner's stated slew, the library's largest slew index point
   * - max_capacitance
     - the output's stated load, its cell's largest load index point

Stated range
~~~~~~~~~~~~

Near threshold a delay can cross zero under a slow input, where it changes
by hundreds of picoseconds per nanosecond of slew and the bound falls to
2 ps. No table of a practical size holds that crossing, so each corner
library states the range its tables hold, and its indices end there.
signoff, the unseen points and the timed paths then judge only what the
library claims. The rule has four parts.

1. Each cell is first refined on the whole starting axes. Where the
   refinement's estimate of the points it needs passes 64 an axis, the slew
   axis ends at the longest prefix whose estimate fits, and the refinement
   goes on inside it. Where a point passes the solver's step cap, the slew
   axis ends at the index point below it. Where a delay changes sign along
   the slew axis, at any load index point, the axis ends below the first
   crossing. There the bound falls to 2 ps while the tables' offset from
   ngspice grows with the input slew, so ngspice runs each crossing load
   at the index point below the crossing and midway below it, by the unseen
   points' rule, and the axis ends at the highest index point where every
   delay and slew meets 5 % or 2 ps, trying 1, 2, 4 and so on index points
   lower, at most 6 times. A cell that holds no slew interval is a miss.
2. The corner's ``max_transition``, on every input pin and as
   ``default_max_transition``, is the least slew that any cell holds.
3. Each output's ``max_capacitance`` is the largest load at which the
   cell's worst output slew, over its arcs, edges and slews up to
   ``max_transition``, stays within ``max_transition``. The search solves
   loads between the two that bracket it, interpolating in log load and
   log slew, and ends within 2 % below it or after 8 loads.
4. Each cell must drive four inputs of the set's largest input pin
   capacitance within ``max_transition`` (the usability floor). A cell that
   cannot is left out and listed with its output slew at that load.

Each kept cell is then refined again inside its stated range, which no
longer moves, and a miss there leaves the cell out as before. Before any
file is written the build checks that no transition table of a cell passes
the narrowest ``max_transition`` of the set (``liberty.check_range``), since
any output may drive any input. A library whose range is narrower than the
set's own slews says so in a header comment, ``stated range: input slews up
to S ns of the set's own output slews from LOW to HIGH ns``, which the reader
and the merge carry through. ``build/tables/<corner>/range.json`` records
the corner's range, the cell that set it and why each slew axis ended.
``python -m ifvtlut.tables record --built TEXT`` writes the grid's ranges to
``ifvtlut/data/stated_range.csv``, which the unseen points read.

A narrow rebuild (``--cells``, a planted fault's) keeps the rest of the
corner library, so it refines the named cells on the recorded slew span up
to the recorded ``max_transition`` and on each cell's recorded
``max_capacitance``, and the range check then judges them with the cells
kept.

``python -m ifvtlut.tables grid|ci|kit|kit-own|CORNER`` writes
``build/tables/<corner>/<cell>.json`` and one Liberty file per cell in
``build/lib/<corner>/`` (``build/kit`` for hd's cells at the kit corners,
``build/kit_own`` for the own cells under hd names). A pattern rule of the
Makefile merges each corner library, ``build/lib/<corner>.lib``, from its
per-cell files with ``python -m ifvtlut.liberty merge``, so a changed cell
remerges only its corners. A cell with a missed point is left out of its
corner library, its reason is written to ``misses.json``, and the build
prints the ``signoff/pending`` rows it needs.

Figures signoff checks loosely
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff compares pin capacitance, leakage and energy only within a factor
of 1.35, so ``tests/test_figures.py`` solves one point of each own cell at
tt_025C_1v00 on the tt LUTs at 25 C and compares it with ngspice on the same
cell, edge and load. Leakage is also compared at tt_n40C_1v80, where the
channel current collapses and the junction current counts.

.. list-table::
   :header-rows: 1

   * - figure
     - solver
     - ngspice
     - bound
   * - pin capacitance
     - input charge to the 50 % point over half the swing
     - input source charge to its 50 % point
     - 2 %
   * - leakage
     - ``tables.leakage_states``
     - VDD times the VPWR source current at ``.op``
     - 2 %
   * - internal energy
     - ``Result.energy``
     - supply energy less leakage and C_load VDD^2
     - 3 % or 0.01 fJ

Kit comparison
--------------

``signoff/kit.toml`` judges hd's own netlists of the cells the own cells
match, built by the same LUTs and solver at the 16 corners where hd ships
Liberty. It names no netlist, so signoff simulates the kit's SPICE, and its
reference check sets the tables against the kit's with nothing changed but
the layout parasitics that plain netlists lack. Every corner and cell stays
in this gate, and a median above 25 % fails CI.

The own cells use pfet_01v8 where hd uses pfet_01v8_hvt, so their offset
from the kit is by design. ``make kit-own`` builds them under hd names at the
kit corners and runs ``signoff run signoff/kit_own.toml --only reference``.
``make kit-report`` writes both sets of medians to ``reports/kit.md``.

``python -m ifvtlut.report`` reads what signoff wrote under ``build/signoff``.
With ``ci kit`` (the default) it writes the verdicts, checks and kit medians
to ``reports/signoff.md``, with ``kit-medians`` the median signed error per
corner, cell and table to ``reports/kit.md``, and with ``grid`` the
whole-grid run's worst items per corner, the stated ranges and the left-out
rows to ``reports/grid.md``.

Gates
-----

.. list-table::
   :header-rows: 1

   * - gate
     - command
     - bound
   * - unseen points
     - ``python -m ifvtlut.judge``
     - each delay and slew within 5 % or 2 ps of ngspice
   * - Yosys mapping
     - ``python -m ifvtlut.synth``
     - every corner library maps ``synth/adder.v`` to at least four cell kinds
   * - timed paths
     - ``python -m ifvtlut.paths``
     - each worst path of the adder within 10 % of flat ngspice
   * - kit median
     - ``signoff run signoff/kit.toml`` (reference check)
     - median within 25 % at every kit corner
   * - signoff
     - ``signoff run signoff/ci.toml`` and ``signoff/kit.toml``
     - SIGNOFF PASS, or OPEN with only left-out rows

The unseen points use eight temperatures drawn once with seed 20261220, off
the LUT temperatures, and one point per arc and edge at each, at one of the
arc's sensitising side states drawn with the seed, with VDD off the grid and
slew and load off the index. The slew is drawn log-uniform inside the span
that the table rule's probe gives. The probe runs at the grid supplies next to
the points, and the span at each point's VDD is interpolated between them in
log slew, which costs a third of a probe at every point's own supply. A
non_unate arc (MUX2's S to X) gets one point
for each output edge of each input edge, from the states that give it. One
ngspice session per temperature holds them all, and each point runs alone in
its own transient analysis.

The unseen points draw only inside the range the libraries state.
``python -m ifvtlut.judge`` reads ``ifvtlut/data/stated_range.csv``, and a
missing file or any line it cannot read stops the run with that line. For
each point, the bracketing corners are the grid temperatures on either side
of its temperature crossed with the grid supplies on either side of its VDD,
one of each where the point sits on a grid value. The slew span ends at the
smaller of the probe's interpolated top and the least max_transition of the
bracketing corners that hold the point's cell, and the load span at the
smaller of the hd load index top and the least max_capacitance of the cell
at those corners. The low ends stay the probe's and the hd index's, and a
span whose top ends at or below its low end fails. Where no bracketing
corner holds the cell, no library claims the point. It keeps the whole span,
and ``reports/judge.md`` counts and lists it. The load is still drawn over
the whole hd index with the same seed, and only its share of the log span is
placed in the stated span, so the record moves no other draw.

The reference must sit well inside the 2 ps floor of the bound, so the
sessions run at reltol 1e-6 and abstol 1e-15 A, and each point takes its own
largest step: the geometric mean of its smaller bound (delay or slew) and its
output slew, and at most 1/50 of the slew. The first session takes the step
from the solver's figures. A point whose ngspice figures ask for a step more
than 1.1 times finer runs again at that step in a second session, and fails
if it asks again. At the crossing point of design review T3 the old settings
(reltol 1e-4, 1/50 of the slew) gave +35.18 ps, this rule -1.84 ps, and a
converged run (reltol 1e-6, abstol 1e-18, 1/2000 of the slew) -1.82 ps.
abstol stays at 1e-15 A: at the default 1e-12 A a ten times tighter reltol
moved nothing while the delay sat 3.9 ps off, and 1e-18 A stopped ifvt_inv_4
at 0.6 V with a timestep too small.

``tests/cases/judge_convergence.csv`` holds a fixed sample of two or more
points in each VDD band (0.5 to 0.6, 0.6 to 0.8, 0.8 to 1.2 and 1.2 to 1.8 V),
drawn by ``python -m ifvtlut.judge sample`` with seed 20261222.
``python -m ifvtlut.judge convergence`` runs each point three ways, by the
rule, at half its largest step and at a ten times tighter reltol, and
``tests/test_judge.py`` fails if any figure moves by more than 0.1 of its
bound. The largest move is 0.032 of the bound (half the step, ifvt_nor2_1's
A fall delay at tt_125C_0v80).

Timed paths
-----------

The designs are ``synth/adder.v``, a four-bit ripple-carry adder of four
mirror full adders (9 inputs), and ``synth/adder16.v``, the same full adders
over sixteen bits (33 inputs). Each full adder is a carry block and a sum
block that keep their hierarchy through ABC, since ABC maps a flat adder to
NOR2 gates and inverters only. ``python -m ifvtlut.synth`` maps each design
to each corner library with ``synth/map.tcl`` (``abc -liberty`` and ABC's
default script), flattens it and writes ``build/yosys/<corner>.v`` and
``build/yosys/adder16/<corner>.v``. ABC's mapper crashes on a library
without a buffer, so it also reads a placeholder buffer copied from the
library's smallest inverter at 100 times its area, and the stage fails if the
netlist uses it. The stage fails unless every cell is from the corner library
and ``cells/``, and the netlist holds at least four cell kinds, or fewer only
where the missing kinds are left out of that library and listed.

``python -m ifvtlut.paths`` then runs ``sta/paths.tcl``, which reports
OpenSTA's worst path to each output for each output edge, and times the ten
of largest arrival (``settings.PATH_LARGEST_COUNT``): all ten of the
four-bit adder and ten of the sixteen-bit adder's 34.

For each path, ``ifvtlut.sensitise`` finds the levels of the other inputs
under which a toggle of the start input moves every pin of the path with
OpenSTA's edges. It works only on the transitive fan-in cone of the path's
nets and its side inputs' nets, and an input outside the cone holds 0. It
writes the cone twice in CNF, before and after the edge, with one clause per
row of each cell's truth table from its Liberty function. The two copies
share the held inputs, and the constants and the path's edges are unit
clauses. PySAT's MiniSat 2.2 then takes, from the top down, the most stages
whose side inputs hold the library's worst side state for that arc, input
edge and output edge, then the most stages whose side inputs do not switch.
It takes the lowest vector last, read as a binary number with the inputs in
port order, msb first, by fixing each input of the cone to 0 where that stays
satisfiable. A logic simulation of the mapped netlist
(``ifvtlut.circuit.evaluate`` on each cell's Liberty function) then checks the
vector before and after the edge. The path fails if the vector does not move
every pin of the path, or if its counts differ from those the solver proved.
It also fails when no vector sensitises it, when the solver's answer misses
a variable or breaks an edge, or past 2 simulations
(``settings.PATH_SENSITISE_SIMULATIONS``) or 200 SAT calls
(``settings.PATH_SENSITISE_SAT_CALLS``). ``tests/test_sensitise.py`` shows that
the choice is the exhaustive search's on every OpenSTA path of the four-bit
adder at the CI corners, on all 562 of its structural paths and edges, and
on the ten sixteen-bit paths whose cones hold at most ten inputs. You rebuild
its cases after you change the cells or the mapping with
``PYTHONPATH=. build/venv/bin/python tests/cases/sensitise/make_cases.py``.

A held input does not switch, but OpenSTA carries its input transition into
the output slew of each gate it reaches. With every input at the input slew,
OpenSTA was up to 15 % slow at tt_025C_1v00 and 41 % at tt_n40C_0v50
(``reports/paths.md`` shows this error beside the gated one). ``sta/held.tcl``
therefore times each path again through the same pins with the held inputs
at the smallest slew index point, and the gate compares that arrival.

ABC maps the adder without regard to max_capacitance, so before timing the
gate checks the mapped netlist against the corner library's stated range.
Each net's load, its readers' pin capacitances (the larger of rise and fall)
plus the ``set_load`` capacitor on an output port, must lie within its
driver's max_capacitance. ``sta/limits.tcl`` then runs OpenSTA's
``report_check_types -max_slew -max_capacitance`` on the whole netlist at the
gate's input slew and output load, and every input pin on each timed path,
all switching and held quiet, must see a slew within its max_transition. A
net or pin past its limit, or any violator OpenSTA names, fails the corner.
``reports/paths.md`` gives, for each corner, the nets checked and the
largest load and slew as a share of their limits.

A flat ngspice deck of the whole netlist drives the start input with one edge
in the driver waveform, holds the other inputs at the vector, loads each
output with the ``set_load`` capacitor and measures the 50 % to 50 % delay to
the output's last crossing. Each path must lie within 10 %
(``settings.PATH_ERROR_PCT``).

The sixteen-bit adder's ten flat decks take five to seventeen times the four-bit
adder's ngspice time at each corner (``reports/paths_all.md``), so the
gate, whose budget in CI is 120 s on two cores with the mapping, times it at
``settings.PATH_ADDER16_CORNERS`` only, tt_n40C_1v80, where its decks cost
least (at tt_025C_1v00 they took 546 s of one core), and each other CI
corner on the four-bit adder alone, with the reason in ``reports/paths.md``.
``make paths-all`` (outside CI) times both designs at every CI corner and
writes ``reports/paths_all.md``.

Temperature laws
----------------

``python -m ifvtlut.fit ci`` fits two temperature laws to each own device's
tt LUTs. ``all`` adds the lvt pair (nfet_01v8_lvt 0.65/0.15 um and
pfet_01v8_lvt 1/0.35 um, LUT group ``lvt``) and hd's inv_1 pull-up
(pfet_01v8_hvt 1/0.15 um, group ``hvt``), which ``python -m ifvtlut.lut lvt
hvt`` sweeps outside CI (``make lut-laws``).

The threshold is the constant-current one, the Vgs at which |Id| = 100 nA x
W/L at |Vds| = 50 mV and Vbs = 0, solved on ``DeviceModel.forward`` at each of
the seven tt LUT temperatures. The crossing is bracketed on the Vgs grid
lines and found between them by Brent's method on the interpolant. A current
that does not cross once upward, or that would cross outside the LUT's Vgs
range, stops the run with the device and temperature. A least-squares line
gives Vth(T) = Vth(298.15 K) + kt1 x (T / 298.15 K - 1). The conductance
g = |Id| / |Vds| at |Vds| = 50 mV and Vgs = Vth(T) + 0.8 V gives
g(T) = g(298.15 K) x (T / 298.15 K)^ute by least squares in log g. A law
needs three temperatures, and a missing or garbled LUT stops the run.

Beside each fitted term the report gives the kt1 and ute of the kit's tt bin.
``fit.model_bin`` reads ``continuous/models_fet.spice`` with the parameters of
the library's ``.lib tt`` section and takes the card with lmin <= L < lmax
and wmin <= W / nf < wmax. It then evaluates BSIM4's size terms
P + lP / Leff + wP / Weff + pP / (Leff Weff), with Leff = L - 2 lint and
Weff = W - 2 wint. The statistical functions of the parameter files count at
their nominal values. ngspice's ``show`` must name the same bin. The kit's
terms are model parameters at its tnom of 30 C and the fitted ones are
effective terms at 25 C that carry every other temperature effect of the
model, so the two are reported and not gated.

The second simulation runs ngspice (``ifvtlut/decks/fit.sp``, reltol 1e-5)
on nfet_01v8 0.65/0.15 um and pfet_01v8 1/0.15 um:

* A DC at the LUT-solved threshold at -40 C and 125 C must give 100 nA x W/L
  within 2 %.
* ngspice's own threshold there, from a 1 mV sweep interpolated in log |Id|,
  must lie on the law within the fit's largest residual.
* The conductance ratio between 25 C and 125 C, each at ngspice's own
  threshold plus 0.8 V, must give ute within 0.05 of the fit.

A miss exits non-zero unless ``signoff/pending`` lists its key
(``ifvtlut:fit:<check>/<device>/<temperature>``), and a listed key that no
longer misses fails too. The limits are ``settings.FIT_*``. CI writes
``build/fits.md`` and ``reports/fits.md`` comes from ``all``.

Temperature inversion
---------------------

``python -m ifvtlut.inversion`` finds, for every arc, input edge and
sensitising side state of the six cells, the supply V* where
f(V) = D(V, 125 C) - D(V, -40 C) changes sign. Every point sits at the
reference point, a 0.1 ns input in the unseen points' edge and 5 fF.

The solver takes -40, 25 and 125 C of one circuit on one time grid
(``solver.shared_mesh``). Each temperature's first level adapts its steps,
the union of their accepted times becomes the circuit's mesh, and each later
level halves it for all of them, so that their step errors move together and
largely cancel in f. A circuit is done once each delay and slew meets the
solver's usual target and the step error of f lies within 0.02 ps, or within
a tenth of f where that is larger, since f's sign cannot change then
(``settings.SHARED_STEP_TARGET`` and ``SHARED_STEP_SHARE``).

The VDD grid is scanned for sign changes of f. A zero on a grid supply is
its own V*. Every bracket of a cell is halved together until it is 1 mV
wide, each halving one batch at -40 and 125 C. A bracket that 16 halvings do
not close is a miss that keeps no value, and so is an arc whose scan or
halving point the solver misses. V* is the middle of the last bracket.

f can be flat: ifvt_inv_1's output fall changes f by 0.018 ps per mV near
its V* (``reports/inversion.md``). So V* is given with its uncertainty, the larger error of f against
ngspice at the two grid supplies around it over f's slope between them.
ngspice runs with the unseen points' tolerances at a quarter of their
largest step (``settings.INVERSION_STEP_SHARE``).

For the first inverting arc of each cell, ngspice's f must change sign
between V* - 10 mV and V* + 10 mV with the same temperature slower on each
side as the solver's, at that step and at half of it. A cell with no inverting
arc is checked instead at the grid supply where its f comes nearest to zero,
where ngspice must give f the solver's sign. A miss stands in
``signoff/pending`` as ``ifvtlut:inversion:<cell>/<arc>/<input edge>/<side
state>`` with both figures, and the command fails on a miss that is not
listed and on a listed key that no longer misses. The window is never
widened.

``reports/inversion.md`` also marks which side state the Liberty tables take
near V* (the largest delay at 25 C at the nearest grid supply) and lists each
arc and grid supply where 25 C is the slowest or the fastest of the three
temperatures.

VDD monotonicity
----------------

``python -m ifvtlut.monotonic`` checks that every arc's delay rises at each
step as VDD falls at a fixed temperature. It takes every arc, input edge and
sensitising side state of the six cells with the unseen points' input edge,
VDD from 1.80 V down to 0.50 V in 20 mV steps (66 supplies) at -40, 25 and
125 C. ``ci`` scans the reference point (0.1 ns, 5 fF) and writes
``build/monotonic_ci.md``. Without an argument the scan takes 0.1 and 1 ns
at 5 and 50 fF and writes ``reports/monotonic.md``.

Each pair of neighbouring supplies is one group of ``solver.shared_mesh``,
the lower supply first, so that D(lower) - D(higher) meets the shared mesh's
step target (0.02 ps, or a tenth of the difference). One pool job takes a
cell at one temperature, its pairs in as few batches as the memory bound
allows. A difference at or below zero is a finding. A pair the solver misses,
or a batch that leaves the LUT box, fails the run and names each pair.

Each finding runs again in ngspice at both supplies with the unseen points'
settings (reltol 1e-6, abstol 1e-15 A and the largest-step rule), at the
rule's step and at half of it. ngspice's difference is resolved when it keeps
its sign, moves by less than a tenth of itself, and the last of the seven
digits ngspice prints is less than a tenth of it. A resolved difference at
or below zero confirms the finding, one above zero makes it a solver
artefact, and one that does not settle is reported as unresolved with its
figures. None of them fails the run or stands in ``signoff/pending``: the
scan reports what the cells do. ``tests/test_monotonic.py`` holds ifvt_inv_1's
output rise between 1.20 and 1.22 V at 25 C against ngspice.

A shared mesh can follow a femtosecond step with one of many nanoseconds,
where the union of two members' times puts two points close together. The
solver's Newton start therefore extrapolates at most twice the last step.
Without that limit a start at ifvt_aoi22_1's A2 input (-40 C, 1.76 and 1.78
V, 0.1 ns, 5 fF) landed at the node clamp and left the LUT box.

Scaling study
-------------

``python -m ifvtlut.scaling`` (``make scaling``, after ``make grid`` and
``make judge``, outside CI) computes delay and output slew between the grid
corners as a timer's scaling code does. Each bracketing corner looks up the
arc's worst-state table as OpenSTA's TableModel does. It interpolates
bilinearly on the interval that holds the point and, outside the index,
extrapolates linearly along the first or last interval without clamping, so
a point on the last index point takes that point's value. It clips a negative
output slew to zero. Within each bracketing temperature, VDD is then
interpolated linearly in the log of the figure, or linearly where a bracketing
figure is zero or negative, and temperature last, linearly.

The study scores this against ngspice at the judge's unseen points and at a
second draw (seed 20261226) of 448 points, half below 0.7 V, run with the
judge's converged settings. Each point of the second draw sits at its
libraries' stated side state, within their stated range, and is driven by
their interpolated driver waveform. Those points and ngspice's figures are
committed as ``reports/reference_points.csv`` for testing a timer's scaling
code. Points that a bracketing library leaves out have no scaled figure and
are listed, and so are the points that a corner without a library brackets,
one whose every cell the stated-range record lists as left out. Extrapolated points and linear-VDD points are counted apart. The
errors are reported in ``reports/scaling.md``, not gated.

Error histograms
----------------

``python -m ifvtlut.plots ci`` (``make plots-ci``, in CI after the
sign-offs) draws one histogram per error population that CI produces: the
unseen points' delays and slews in % and ps (``build/judge.csv``), signoff's
arcs items of ``ci`` and ``kit`` (table_ps against ngspice_ps in
``build/signoff/<config>/report.json``), the kit reference errors
(``build/signoff/kit/models/reference.<corner>.csv``, pooled and per corner)
and the timed paths (``build/paths.csv``). ``all`` (``make plots``) adds the
grid's sign-off, the fit residuals (``build/fits.csv``), the inversion check
(``build/inversion.csv``) and the scaling study (``build/scaling.csv``).

Every signed error is the model less the reference over the reference's
magnitude, so a positive error is a slow model on a negative delay too. The
judge, the performance report, the kit medians, the paths gate and the
driver calibration all take that form. Each kind has fixed bins of one width
with an underflow and an overflow bin, and a value on an edge counts in the
bin above it. Each histogram marks its bound where there is one. A missing,
garbled or empty input fails the population and the command. The PNGs go to
``build/plots/`` and, at most 80 kB each, to ``reports/plots/``.
``reports/histograms.md`` names each input and its run and gives each
histogram's bin counts, median, worst and share within bound.

