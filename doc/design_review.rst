Design review findings
======================

This is the project's own table of the design-review findings, with the fix
that the code carries and the test or run that covers each. The first fifteen
rows are the review of the first architecture. Rows R1 to R3 are the cases of
the second review of the plan, rows M1 to M4 the findings of the first step's
review, rows V1 to V4 the review of the changed plan, rows T1 to T5 and N1
to N5 the near-threshold review and its plan's review, and rows D1 to D22
are decisions the steps took where a measurement showed the plan's number
would not hold. Rows T3 and N1 are the stated range of each corner. A row
whose part is not built yet names the later step and stands in
``signoff/pending``.

Severity: *high* breaks a gate or ships a wrong number, *medium* costs CI time
or hides a fault, *low* is a documentation or naming risk.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30

   * - #
     - severity
     - fix in the code
     - covered by
   * - 1
     - high
     - LUT box Vgs -2.9 to 2.9 V, Vds 0 to 2.9 V, Vbs -3.0 to 0.9 V (wider
       than planned, see D1). A lookup outside it raises ``LutRangeError``
       naming the device and the bias. Newton iterates are held within
       0.895 V of the rails so that only a converged state can leave the box.
     - ``tests/test_lut.py::test_lookup_on_each_face_works_and_just_past_it_raises``;
       on stacked devices of NAND3 and NOR2,
       ``tests/test_cells.py::test_stacked_device_lookup_on_each_face_works_and_just_past_raises``,
       which also takes MUX2's transmission-gate devices X6 and X9. The
       unseen points hold 16 on MUX2's A0 to X with both A1 levels, so one
       off transmission-gate device reaches Vgs = -VDD at each
       (``tests/test_judge.py::test_mux2_a0_points_put_the_off_transmission_gate_at_minus_vdd``),
       and all 32 of their figures are within bound (``reports/judge.md``).
   * - 2
     - high
     - Currents are interpolated as asinh of (Id - Id(Vds=0)) / (1 - exp(-Vds/phi_t)),
       with the junction part Id(Vds=0) kept apart and points at 0.1, 2 and
       5 mV. Settling is judged against the solver's own DC state.
     - ``test_lut.py::test_small_vds_drain_current_matches_ngspice`` (2, 5
       and 8 mV), ``test_solver.py::test_high_output_level_at_half_a_volt_and_125c``.
       ``tests/test_cells.py::test_nor2_high_level_at_half_a_volt_and_125c``
       (NOR2 at 0.5 V and 125 C against ngspice DC).
   * - 3
     - high
     - Timed-path gate: OpenSTA's worst path to each output of the 4-bit
       adder ``synth/adder.v``, mapped by Yosys and ABC with each CI corner
       library, against a flat ngspice deck of the mapped netlist with every
       net loaded by its real fanout gates, 10 %.
       The monotonicity scan solves each pair of neighbouring supplies (20
       mV apart, 1.80 to 0.50 V) of every arc on one time grid and runs
       each step whose delay does not rise as VDD falls again in ngspice.
     - ``reports/paths.md``; ``reports/monotonic.md`` (``make monotonic``,
       four points) and ``build/monotonic_ci.md`` in CI;
       ``tests/test_monotonic.py``.
   * - 4
     - medium
     - CI builds a fixed sample (five grid corners and the 16 kit corners),
       one unseen-point session per temperature, and prints each stage's time.
     - The CI log on two cores (closing note of this step).
   * - 5
     - high
     - A miss is recorded per cell and corner with its reason, the build goes
       on, the cell is left out of the corner library, and the build prints
       the ``signoff/pending`` rows it needs.
     - ``test_solver.py::test_a_corner_that_cannot_settle_records_its_misses``.
   * - 6
     - high
     - The kit comparison is signoff's reference check on ``signoff/kit.toml``
       at all 16 kit corners, built from LUTs at each corner's process and
       temperature.
     - ``signoff run signoff/kit.toml`` in CI.
   * - 7
     - high
     - The cache holds only ngspice's own output, keyed by the deck, every
       included file and ``ngspice -v``. Every derived number is recomputed.
     - ``test_spice.py::test_unchanged_deck_hits_and_a_changed_byte_misses``,
       ``test_a_changed_byte_in_an_included_file_changes_the_key``, the charge fault.
   * - 8
     - medium
     - Not built yet: Monte Carlo with whitened samples, X(99) and the sample
       maximum.
     - The Monte Carlo step (``ifvtlut:design:monte_carlo``).
   * - 9
     - medium
     - Eight temperatures drawn once with seed 20261220, every arc and edge at
       each, one ngspice session per temperature.
     - ``ifvtlut/judge.py``; the judge stage time in the CI log.
   * - 10
     - medium
     - Each planted fault rebuilds only its cells at its corners, inside
       the range the corner's last build stated
       (``build/tables/<corner>/range.json``). The build's range check
       refuses the charge fault, whose output slews pass max_transition.
       LUTs are float32 ``.npy``. CI keeps no ngspice cache and the run
       folders keep no raw files.
     - The ``[[fault]]`` entries of ``signoff/ci.toml`` in CI;
       ``tests/test_stated_range.py::test_a_narrow_rebuild_keeps_the_recorded_range``.
   * - 11
     - medium
     - One memory bound for the whole pool (``POOL_MEMORY_BYTES``), split by
       the worker count into a batch size. LUTs are memory-mapped and shared.
     - ``test_solver.py::test_pool_stays_within_its_memory_bound`` (2 and 8
       workers), ``test_batch_peak_memory_is_within_the_per_circuit_figure``.
   * - 12
     - medium
     - Temperature by ``option temp`` after ``reset`` is proven equal to a
       ``.temp`` deck. The sensitivity sessions that use it are not built yet.
     - ``test_spice.py::test_in_session_temperature_matches_a_separate_deck``.
   * - 13
     - high
     - Not built yet: sigma of each transistor from the kit's whole delvto
       expression, and the tt_mm comparison.
     - The mismatch step (``ifvtlut:design:sigma_per_transistor``,
       ``ifvtlut:design:tt_mm_check``).
   * - 14
     - high
     - Charges come from terminal currents over transient ramps at 1 V/ns,
       less the conduction current that BSIM4 reports at the same time point
       (id, ibd, ibs, isub, igidl, igisl), integrated by the trapezoidal
       rule. Each ramp's DC start checks that sum.
     - ``test_lut.py::test_charge_jacobian_matches_ac_capacitance``.
   * - 15
     - high
     - The LUT stores forward operation in a sign-flipped frame for pfets and
       uses the driving sources' currents, so BSIM4's own polarity never
       enters. Negative Vds swaps source and drain.
     - ``test_lut.py::test_terminal_currents_match_ngspice_in_both_directions``.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30

   * - #
     - severity
     - what the project does
     - covered by
   * - R1
     - high
     - No gate takes a wider bound for a class of arcs. An arc, cell or corner
       that misses is left out and listed with its measured error.
     - The gates' own bounds in ``ifvtlut/settings.py``; no wider bound exists.
   * - R2
     - high
     - No kit corner is left out or listed for its median. ``signoff/kit.toml``
       keeps all 16 corners, and a median miss fails CI.
     - ``signoff run signoff/kit.toml`` in CI.
   * - R3
     - high
     - internal_power is the supply energy less leakage and less the load's
       C VDD^2 where the cell charges it. Leakage comes from DC terminal
       currents, junction and GIDL included. Pin capacitance, leakage and
       internal energy are each compared with a direct ngspice run at one
       point, and the path decks load each net with its real fanout gates.
     - ``tests/test_figures.py``: pin capacitance and internal energy of
       both inverters at tt_025C_1v00, leakage of every input state at
       tt_025C_1v00 and tt_n40C_1v80, each against a direct ngspice run
       within 2 %, 2 % and 3 %.

Findings of the first step's review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30

   * - #
     - severity
     - what the project does
     - covered by
   * - M1
     - high
     - Every ngspice run reads the kit's own init. ``spice.run`` writes the
       lines of ``libs.tech/ngspice/spinit`` (``ngbehavior=hsa``,
       ``ng_nomodcheck``), read from ``$PDK_ROOT`` at run time, and then
       ``set num_threads=1`` into the run folder's ``.spiceinit``. The cache
       key covers it. A missing or unreadable init, or one that selects no
       mode, stops the run with its path. The ``tool:`` row that blamed
       signoff for the ifvt_inv_4 rise at ff_n40C_1v76 and its stand-in test
       are gone.
     - ``tests/test_spice.py``: a run names the hsa mode, the inv_4 point
       lies within 1 % of signoff's 556.8 ps and more than 3 % from 587.6 ps,
       a missing or garbled init fails.
   * - M2
     - high
     - The kit comparison characterises hd's own netlists (pfet_01v8_hvt
       pull-ups included) under their own names with the same LUTs and
       solver, and ``signoff/kit.toml`` names no netlist, so signoff
       simulates the kit's SPICE. The own cells' offset from the kit is
       ``signoff/kit_own.toml``, run outside CI and reported.
     - ``signoff run signoff/kit.toml`` in CI; ``reports/kit.md``. hd's
       nand3_1, nor2_1, a22oi_1 and mux2_1 have joined with their own cells.
   * - M3
     - medium
     - ``default_max_transition`` and each input's ``max_transition`` are
       the corner's stated slew and each output's ``max_capacitance`` its
       stated load (T3), the largest index points of the library and of
       the cell.
     - ``tests/test_limits.py`` (OpenSTA on ``sta/chain.v`` at
       tt_n40C_1v80, with the built library and with one cut inside it),
       ``tests/test_liberty.py``.
   * - M4
     - high
     - The index refinement splits the intervals whose midpoint misses
       linear interpolation by more than 40 % of the arcs bound, up to 64
       points an axis. A refinement that would need more points ends with its
       target unmet: a miss with its measured interpolation error, the cell
       left out at that corner and listed. The solver takes at least 240
       steps across the input edge (60 before): for ifvt_inv_1 rise at
       tt_125C_0v70 with a 20 ns input and 1.5 fF, it gave 15.9 ps with 60
       steps and 19.1 ps with 240, where a direct ngspice deck gave 19.4 ps
       (runs made during this step and not kept).
     - ``tests/test_tables.py`` (a table past its cap misses, the same table
       under a higher cap passes), ``tests/test_grid_point.py`` (the
       tt_125C_0v70 point against ngspice, a listed miss since the
       refinement stops on its estimate of the points needed, decision
       D12), ``reports/grid.md``.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30

   * - #
     - severity
     - what the project does
     - covered by
   * - V1
     - high
     - No kit cell or corner is left out or listed for its median, and
       ``signoff/kit.toml`` must give SIGNOFF PASS. A kit cell that cannot
       be solved at a corner is still left out and listed, since that is a
       solver miss and not a median.
     - ``signoff run signoff/kit.toml`` in CI.
   * - V2
     - medium
     - The own cells are built at the 16 kit corners under hd names by
       ``make kit-own``, and signoff's reference check on them is reported
       beside the gated medians.
     - ``reports/kit.md``, naming both runs.
   * - V3
     - high
     - The LUT box is -2.9 to 2.9 V in Vgs, 0 to 2.9 V in Vds and -3.0 to
       0.9 V in Vbs (decision D1), wide enough for an inner node at 2.18 V.
     - ``tests/test_lut.py`` face test and
       ``tests/test_cells.py::test_hd_nor2_inner_node_peak_lies_in_the_box_and_matches_ngspice``:
       hd's nor2_1 at ff_n40C_1v95 (12 ps input, 1 fF), peak 2.190 V in the
       solver against 2.188 V in ngspice.
   * - V4
     - medium
     - Stage times are printed in the CI log. The unseen-point deck runs
       each point alone, and the LUT sweep and the solver are cheaper
       (decisions D10 and D11).
     - The CI log on two cores; the closing note of the NAND3, NOR2 and
       AOI22 issue gives each stage's time.

Decisions of the first step
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30

   * - #
     - decision and the measurement behind it
     - covered by
   * - D1
     - The LUT box is wider than planned. The kit corners reach 1.95 V, and a
       fast input at light load couples an output up to a third of VDD past a
       rail, where a swapped device sees Vbs and Vgs beyond the rails. One
       ngspice deck run during this step and not kept (ifvt_inv_4 at tt,
       -40 C, 1.8 V, 0.5 fF, a 2.9 ps input) overshot VDD by 0.62 V.
     - test of finding 1.
   * - D2
     - Between two LUT temperatures the solver interpolates linearly in 1/T,
       not in T. Subthreshold log-current is nearly linear in 1/T. In a
       one-off comparison during this step (ifvt_inv_1, 37 C, 0.73 V, 1 ns
       input, 3 fF) the solver's rise slew against ngspice went from 3.6 %
       off with T to 1.6 % with 1/T.
     - ``reports/judge.md``.
   * - D3
     - Each corner library carries a driver waveform (Liberty's
       normalized_driver_waveform), and signoff re-simulates with it. It blends
       a ramp with the measured fanout-four shape, calibrated per corner on
       driver and fanout pairs that are not the timed paths. In the first gate
       runs of this step, with a straight ramp, paths at tt_n40C_0v50 were 9 %
       to 14 % fast against ngspice,
       because near threshold a receiver follows its input's tail. One blend
       for all corners left two paths just past 10 % (tt_n40C_0v50 and
       tt_125C_0v50, in opposite directions), since the tail of a real edge
       grows as the temperature falls. With a blend per corner the worst path
       is +6.17 % (run of commit 0fc90a8, ``reports/paths.md``).
     - ``reports/waveform.md``, ``reports/paths.md``.
   * - D4
     - Pin capacitance is the charge an input draws up to its own 50 % point,
       over half the swing, at the middle of the index. A driver's delay ends
       at its 50 % point, before most of the receiver's Miller charge. At the
       middle of each CI corner's index the solver gave 0.83 to 0.93 of the
       charge over the whole swing (a run during this step), within signoff's
       factor of 1.35.
     - ``tests/test_figures.py``; signoff's capacitance items.
   * - D5
     - Index points are added where linear interpolation at an interval's
       midpoint misses the solver by more than 40 % of the 5 % or 2 ps bound,
       up to 16 points an axis (64 since finding M4). On 7-point geometric
       axes, the first ``signoff run signoff/ci.toml`` of this step failed five
       of its points between index points, by 5.4 % to 8.3 %.
     - signoff's ``between`` items.
   * - D6
     - The Vds charge ramps run down from the top of the box, so that each
       ramp's DC start exercises the high-field conduction terms. ngspice's
       trapezoidal currents ring after a ramp stops, although their integral
       is exact, so the hold after a ramp is not used as a check.
     - test of finding 14.
   * - D7
     - The DC current and the charge of every LUT are kept apart per
       terminal (drain, body). Gate current is checked to be zero, since the
       kit's 1.8 V devices model no gate tunnelling.
     - ``ifvtlut/lut.py`` raises if a sweep shows gate current.

Decisions of the second step
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30

   * - #
     - decision and the measurement behind it
     - covered by
   * - D8
     - The LUT sweeps Vgs at 20 mV, not 10 mV. Under the kit's init ngspice
       takes about four times the Newton iterations a DC point (2.16 million
       against 0.51 million on one pfet sweep, runs made during this step and
       not kept), and the LUT stage of the CI run of commit 702b4db took
       1,521 s of the 60 minutes on two cores. On a 5 by 5 table of each
       inverter at 25 C and 1.8, 1.0, 0.7 and 0.5 V, the solver on 20 mV LUTs
       moved delays and slews by at most 0.2 of the 5 % or 2 ps bound against
       the 10 mV LUTs, most near zero-crossing delays at 0.5 V, and by at most
       0.03 of it elsewhere (a comparison made during this step, not kept).
       Decision D18 replaces the 20 mV lines with a spline on 40 mV.
     - ``tests/test_lut.py`` against ngspice off the grid;
       ``reports/judge.md``; signoff's arcs check.
   * - D9
     - The solver takes at least 120 steps across the input edge (finding
       M4; 240 until the NAND3, NOR2 and AOI22 issue, whose CI took 60
       minutes with 240). For ifvt_inv_1 rise at tt_125C_0v70 with a 20 ns
       input and 1.5 fF, ngspice gives 19.4 ps and the solver 19.04 ps with
       120 steps, 16.75 ps with 160 and 19.64 ps with 240; over a 7 by 7
       table there, 120 steps moved delays by at most 0.06 of the 5 % or
       2 ps bound against 240 (runs made during this step, not kept).
     - ``tests/test_grid_point.py`` (a listed miss, decision D12);
       ``reports/judge.md``; signoff's arcs check.
   * - D10
     - The LUT sweep costs less. Every deck loads a trimmed copy of the
       kit's combined library (``build/models``, the three devices the cells
       use), which ngspice reads in about 0.1 s where the whole library takes
       about 9.5 s. The main DC sweep takes Vds at 10 mV up to 0.1 V and
       at 20 mV above, and the charge ramps are sampled every 20 ps (20 mV).
       One LUT session went from 77 s to 38 s (runs made during this step on
       a shared machine, not kept). Drain current midway between Vds lines
       stayed within 0.72 % of ngspice at 80 points, where 20 mV throughout
       gave 1.00 % at 30 mV.
     - ``tests/test_models.py`` (the trimmed library prints the same numbers
       as the whole one, DC sweep and transient, tt and ss);
       ``tests/test_lut.py`` against ngspice between Vds and Vgs lines.
   * - D11
     - The solver costs less. A compiled kernel (numba) evaluates every
       device of a model in a batch, the numpy path stays as its reference,
       every arc, edge and side state of a cell shares one batch, and after
       the first 7 by 7 grid each later point solves only the input edges
       and side states that were worst at the solved points around it.
       ifvt_aoi22_1 at tt_025C_1v00 went from 122 s to 61 s with every state
       that was worst on the first grid, and to 39 s with the states around
       each point and 120 steps an edge (decision D9); the five cells of
       that corner went from 482 s to about 125 s on one core with the first
       of these (runs made during this step, not kept).
     - ``tests/test_kernel.py`` (kernel equals the numpy path);
       ``tests/test_tables.py::test_prune_keeps_every_state_that_was_worst_on_the_first_grid``,
       ``tests/test_tables.py::test_a_point_solves_the_states_worst_at_its_neighbours``;
       the gates.
   * - D12
     - The refinement stops with a miss as soon as its estimate of the
       points an axis needs passes the cap of 64, each missing interval cut
       into sqrt(ratio / 0.4) parts as if its error fell with the square of
       its width, before it solves a grid of that size. At tt_125C_0v50 the
       five cells missed in 210 s of the CI build where halving on to the
       cap took ifvt_inv_1 alone from 15 s to 44 s. The estimate is not a
       bound: ifvt_inv_1 at tt_125C_0v70 now stops with 74 points
       estimated, where halving on met the target with 55 points (grid run
       of commit c73a6c9), and it is left out and listed.
     - ``tests/test_tables.py::test_refinement_stops_before_solving_a_grid_past_the_cap``,
       ``tests/test_tables.py::test_points_needed_follow_the_square_law_just_past_the_target``,
       ``tests/test_grid_point.py`` (listed miss).
   * - D13
     - A cell whose measured miss the build's own refinement cannot see is
       left out of its corner by ``settings.LEFT_OUT`` and listed with the
       figure. ifvt_nand3_1 at tt_n40C_0v50 was left out so, for a C to Y
       fall slew 5.8 % fast in signoff's arcs check. Its cause lay in the
       junction currents of the stacked nfets between the 0.3 V Vbs planes
       (finding T1, decision D17), and with that fixed the cell is back at
       that corner and the adder maps four cell kinds there again.
       ifvt_inv_1 at tt_125C_0v80 came back after the step levels of
       decision D19 and the whole-grid run (``reports/grid.md``). The list
       now holds the cells with a timed path past 10 % (decision D21).
     - ``tests/test_tables.py::test_a_cell_listed_as_left_out_is_recorded_and_not_built``;
       signoff's liberty check in CI, whose open rows are the listed cells.
   * - D14
     - The LUT sweep runs in two ngspice sessions a device: the body planes up
       to Vbs = 0.6 V in one, and the forward-biased plane at 0.9 V alone.
       Every instance of a session iterates until the slowest converges.
       Under the kit's init, a DC sweep of the 0.9 V plane alone took 11.5
       Newton iterations a point and one of the other planes alone 4.6 to
       5.3. The 14 planes together took 11.5 (0.42 um nfet, tt, 25 C, Vds
       0.12 to 2.9 V, runs made during this step, not kept). In two paired
       runs on one core of a shared machine, one LUT of the 0.65 um nfet at
       tt and 25 C took 44.3 and 56.5 s in one session and 29.5 and 37.8 s in
       two, a third less. Its arrays moved by at most 1.1e-4 in asinh units
       of current and 5.7e-19 C of charge.
     - ``tests/test_lut.py`` (sessions hold each plane once, a session deck
       holds only its planes, a build with a plane missing or repeated
       fails), and every LUT test against ngspice.
   * - D15
     - CI's libraries take most of its hour, so the solver and the job order
       cost less. The kernel compiles with three fast-math flags (contract,
       reassoc, arcp, never the ones that assume no NaN), and takes each
       sinh and cosh pair from one exp and exp(-Vds/phi_t) from expm1. In
       paired runs on one core, the first made the whole benchmark process
       0.91 times as long and the second 0.92 times (each about a fifth of
       the kernel's loop). The corner jobs start with the own cells' lowest
       supplies and then hd's cells at their highest, which were the slowest
       (258 to 280 s a corner at ff 1.65 to 1.95 V against 165 to 177 s at
       ss 1.28 to 1.44 V in the CI run of d6a61fa). The two CI sign-offs run
       side by side, and CI leaves tt_125C_0v50 out without building it
       (687 s of one worker to find that every cell misses).
     - ``tests/test_kernel.py`` (kernel against the numpy path within 1e-11
       of the largest value); ``tests/test_report.py`` (corner order, CI
       leave-out); the CI log's stage times.
   * - D16
     - The clean-clone CI run of 0674e9c ended in 3,593 s, with the unseen
       points at 418 s against their 300 s budget. 657 s of that stage's
       806 s over the eight temperatures went to the slew probe at each
       point's own supply. The judge now probes the span at the grid
       supplies next to the points and interpolates it in log slew, which
       took 297 s over the same temperatures (run of this step's code on two
       free cores, 234 s in all, 480 of 480 figures within bound). At
       7.4 C the interpolated span lay within 8 % of a probe at every
       point's supply above 0.6 V, and its low end 22 % high at 0.575 and
       0.576 V. The span only places the drawn slews. The Newton steps solve
       their small systems in a compiled loop with LAPACK's partial
       pivoting. In one build of ifvt_aoi22_1 and ifvt_mux2_1 at
       tt_025C_1v00 on one core, the 22,919 solves took 9.6 s with numpy's
       batched solve and 2.3 s compiled, of 91.1 and 78.1 s in all. The
       Liberty samples changed only in the tenth significant digit of a
       few values.
     - ``tests/test_judge.py`` (grid neighbours, a supply just past the
       grid, log interpolation by hand and in the last interval, the
       interpolated span against a probe at 1.1 V within 10 %);
       ``tests/test_kernel.py`` (batch solve against numpy, a zero first
       pivot, a singular matrix, a NaN carried through).
   * - D17
     - The junction parts of each LUT, the body current and the drain current
       at Vds = 0, are stored without ngspice's gmin share (g (2 Vbs - Vds)
       and -g Vbs, g = 1e-12 S), as asinh over 10 fA, and the lookup adds the
       share back (finding T1). At 1 fA these parts were close to log-linear
       between the 0.3 V Vbs planes, where gmin makes them linear. The body
       current of the 0.65 um nfet at -40 C, Vgs 0.37, Vds 0.02 and Vbs
       -0.1 V (X1 of ifvt_nand3_1 at C's 50 % point at tt_n40C_0v50) came
       out at -7.44e-14 A against ngspice's -2.397e-13 A, and is now
       -2.292e-13 A. With the solver of 9da2d32, Y's 50 % point of that cell
       (A = B = 1) moved from C = 315.33 to 309.56 mV against ngspice's
       309.54 mV, and its C to Y fall slew from -4.67 to -0.46 % of
       converged ngspice at 180.4 us and 1.289 fF, and from -7.15 to -0.42 %
       at 273.3 us and 0.5 fF. A plain 10 pA scale for the junction parts
       gave -0.43 and -0.39 %, but 19 to 600 times ngspice's forward body
       current between the 0 and 0.3 V planes at -40 C, where this form
       gives 0.25 to 0.77 of it. With the step levels of 557f0eb and
       decision D18 the two slews lie at -0.41 and -0.37 % (-4.62 and
       -7.00 % on the LUTs before). ifvt_aoi22_1's internal energy at
       tt_025C_1v00, a listed miss, now lies within bound: its inner node
       settles through junction leakage, and the window that the solver's
       end time sets for ngspice moved its reference at the output fall
       from 0.521 to 0.653 fJ against the solver's 0.658 fJ, and at the rise
       from 2.782 to 2.700 fJ against 2.652 fJ. The build fails where the
       deepest reverse plane shows another gmin.
     - ``tests/test_lut.py`` (body current between planes against ngspice,
       the forward point at +0.15 V a listed miss; the junction form on a
       synthetic LUT; a LUT without the form fails to open);
       ``tests/test_kernel.py`` (kernel equals the numpy path in the body
       sums); ``tests/test_cells.py`` (the NAND3 DC point and both slews);
       ``tests/test_figures.py`` (internal energy);
       ``tests/test_near_threshold.py`` (ifvt_inv_1 at tt_025C_1v80 within
       0.5 % of its figures on the LUTs before).
   * - D18
     - The LUT sweeps Vgs at 40 mV, and the lookup follows a natural cubic
       spline through the channel current in Vgs (its slopes stored beside
       it); the junction parts and charges stay linear. This replaces the
       straight lines on 20 mV of decision D8. On ifvt_inv_1's A fall at
       tt_125C_0v50 (455 ns, 28.46 fF, finding T2), solved with 2,000 steps
       across the edge at the first level and 0.1 % of VDD a step, the delay
       was -584.71 ps on straight lines at 20 mV, is -602.38 ps on the
       spline at 10 mV and -602.56 ps on the spline at 40 mV, against
       -604.68 ps in converged ngspice: the Vgs share went from +17.7 ps to
       -0.2 ps. With the solver's own steps the point moved from -586.51 to
       -604.36 ps (-3.00 to -0.06 %). Against 10 mV sweeps
       of both inverter devices at -40, 25 and 125 C, the spline on 40 mV
       lay within 0.24 % of the channel current (of its magnitude and 1 pA),
       straight lines on 20 mV within 1.2 %. A spline on the body current
       overshot up to 24 times where it crosses zero at forward body bias,
       so it stays linear, and within 3.4 % of the drain current there
       (Vbs +0.3 V, Vds up to 2 V), against 1.4 % at 20 mV. One LUT took
       24.2 to 26.7 s where it took 32.2 to 37.2 s (0.65 um nfet and 1 um
       pfet at tt and 25 C, paired, one core, cache off), and the kernel
       took 0.94 to 0.95 times as long a batch, measured in one process
       against the code of 9da2d32.
     - ``tests/test_lut.py`` (the spline on a synthetic LUT, a cubic
       reproduced exactly, drain current midway between Vgs lines against
       ngspice); ``tests/test_kernel.py``; ``tests/test_cells.py`` (the Vgs
       share at that point within 1 ps).

Findings of the near-threshold review
-------------------------------------

Found at the review of the first six cells by converged ngspice runs
(reltol 1e-6, a largest step of 1/500 to 1/8000 of the output slew, the
kit's init) against the solver on a clone of the landed code.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30

   * - #
     - severity
     - what the project does
     - covered by
   * - T1
     - high
     - The LUT stores the junction parts without ngspice's gmin share, over
       10 fA (decision D17). The body current midway between the -0.3 and
       0 V planes (0.65 um nfet, -40 C, Vgs 0.37 V, Vds 0.02 V, Vbs -0.1 V)
       went from 0.31 to 0.956 of ngspice's -2.397e-13 A. ifvt_nand3_1's
       DC 50 % point at tt_n40C_0v50 (A = B = 1) went from C = 315.33 to
       309.54 mV against ngspice's 309.54 mV, and its C to Y fall slews
       from -4.62 to -0.63 % (180.4 us, 1.289 fF) and from -7.00 to
       -0.71 % (273.3 us, 0.5 fF) of converged ngspice, with the solver
       that CI ran on commit 229fa84.
     - ``tests/test_lut.py`` (body current between planes, within 20 %);
       ``tests/test_cells.py`` (the DC point within 1 mV, both slews
       within 2 %).
   * - T2
     - high
     - The solver's step error is held within 0.2 of each delay's and
       slew's bound by an estimate (decision D19). ifvt_inv_1's rise at
       tt_125C_0v50 (455 ns, 28.46 fF) was -645.4 ps with 120 steps across
       the edge and -588.3 ps with 480, against converged ngspice's
       -604.7 ps. With the step levels alone it came to -586.51 ps
       (-3.00 %), the rest being the Vgs grid's share, and with the Vgs
       spline of decision D18 and the extrapolated levels it lies at
       -602.55 ps (-0.36 %).
     - ``tests/test_near_threshold.py::test_inv_1_rise_at_tt_125c_0v50_within_two_percent``.
   * - T3
     - high
     - Each corner library states the range its tables hold, and its
       indices end there. A cell's slew axis ends where the refinement's
       estimate passes 64 points an axis, below the first interval that
       would alone need more than 8 parts, or below a point past the step
       cap. max_transition is the least slew any cell holds, and each
       max_capacitance the largest load at which the cell's worst output
       slew stays within it. The build checks that no transition table
       passes the set's narrowest max_transition. In the grid build on
       the tree of 6184a5f (hd's 20 % to 80 % slews, the README's table) 29
       corners have a library, and eight state less than the set's output
       slews, among them tt_025C_0v60 678.5 of 1,796 ns and tt_125C_0v50
       13.51 of 2,480 ns, which holds no cell. No refinement miss is
       left inside a stated range.
     - ``tests/test_stated_range.py`` (a table that holds keeps its
       range, one that misses past a slew ends below it, a step-cap point
       ends it and is no miss, the consistency check just past and just
       inside and by the narrowest of unequal limits in both orders);
       ``reports/grid.md`` (each corner's range against the full span).
   * - T4
     - high
     - The unseen points' ngspice runs at reltol 1e-6 and abstol 1e-15 A,
       and each point takes its largest step from its own bound: the
       geometric mean of the smaller bound and the output slew, at most
       1/50 of the slew. A point whose ngspice figures ask for a finer step
       runs again at it. At the crossing point (ifvt_inv_1, Y rise at
       tt_025C_0v60, 1,318.5 ns, 0.6892 fF) the old settings gave +35.18 ps,
       the rule gives -1.84 ps and a converged run (abstol 1e-18, 1/2000 of
       the slew) -1.82 ps. On a fixed sample of two to three points in each
       VDD band, half the step and a ten times tighter reltol move no
       figure by more than 0.032 of its bound.
     - ``tests/test_judge.py::test_the_rule_moves_no_figure_by_more_than_a_tenth_of_its_bound``
       on ``tests/cases/judge_convergence.csv``, and the step rule's own
       cases in ``tests/test_judge.py``.
   * - T5
     - high
     - The held-out point (ifvt_inv_4, Y rise at 15 C, 0.574 V, 3,093 ns,
       3.664 fF) is a test case. The step error there is 0.006 of the
       bound, and the solver gave 10,061 ps against converged ngspice's
       6,753 ps (+49 %), and gives 9,638 ps (+43 %) with the junction form
       and the Vgs spline (decisions D17 and D18). The delay is 0.2 % of the input slew, where a
       0.4 mV shift of the switching level moves it by 3 ns, so the miss
       is the device tables' and not the step's. The stated range (T3)
       of its bracketing corners ends at 678.5 ns (tt_025C_0v60), below
       the point's 3,093 ns, so no library claims the point and the
       unseen points no longer draw there. The solver's miss stays listed.
     - ``tests/test_near_threshold.py::test_held_out_inv_4_rise_at_15c_and_0v574``
       (strict expected failure) and
       ``test_held_out_inv_4_point_lies_outside_the_stated_range``;
       ``signoff/pending`` row
       ``ifvtlut:unseen:held_out/ifvt_inv_4``.

Review of the near-threshold plan
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30

   * - #
     - severity
     - what the project does
     - covered by
   * - N1
     - high
     - Each cell must drive four inputs of the set's largest input pin
       capacitance (ifvt_inv_4's A, 5.19 to 6.26 fF at 0.5 and 0.6 V)
       within its corner's max_transition, or is left out and listed with
       its output slew there. At tt_125C_0v50 the range ends at 9.68 ns
       below the delays' zero crossings (D22), and no cell holds the
       floor: ifvt_inv_4 gives 19.12 ns at 24.05 fF, and ngspice gives it
       a worst output slew of 9.652 ns at its recorded max_capacitance of
       10.99 fF. The corner has no library, so the adders are not mapped
       there and both stand listed. The paths gate checks every
       mapped net against its driver's max_capacitance, runs OpenSTA's limit
       check on the whole netlist and checks every path pin's slew against
       max_transition.
     - ``tests/test_stated_range.py`` (the floor just past and just
       inside in both orders, and at tt_125C_0v50 with the measured slews
       solved again); ``tests/test_near_threshold.py`` (ifvt_inv_4's
       max_capacitance against ngspice); ``tests/test_paths.py`` and
       ``tests/test_limits.py`` (a cut library in OpenSTA);
       ``tests/test_synth.py`` (a library of single-input cells).
   * - N2
     - high
     - The order came first. Without backward Euler after the input's
       breakpoints and with each later level halving a fixed mesh, the
       step error at the tt_025C_0v60 crossing point (ifvt_inv_1, Y rise,
       1,200 ns, 0.6892 fF) falls as the square of the step: the
       differences of successive levels fall by 2.10 and 2.05 orders, and
       the estimate of each level lies within 8 % of its error against 64
       parts. The point meets 0.2 of its bound in four levels (1,305 steps
       in all), far inside the 20,000-step cap. A point whose next level would pass
       the cap is a miss that names its estimated error and keeps no value.
     - ``tests/test_solver_steps.py`` (the order, the estimate against a
       much finer level, the cap just past and just inside, the rule just
       past its target in both orders).
   * - N3
     - medium
     - reltol 1e-6 and a step from each point's own bound, never 1/8000 of
       the slew everywhere. On the gate's own 240 points the geometric mean
       never governs (slew over bound is at most 38) and no point runs
       again, so the steps stay at 1/50 of the slew and only the
       tolerances add cost: ngspice's time summed over the eight sessions
       went from 118.8 s to 126.2 s in one back-to-back pair on this
       machine (two workers, a shared machine).
     - The judge stage time in the CI log (closing note).
   * - N4
     - medium
     - f = D(125 C) - D(-40 C) can be flat near V*, so -40, 25 and 125 C
       of one circuit share one time grid (``solver.shared_mesh``) and f's
       step error is held within 0.02 ps, or a tenth of f where that is
       larger. V* is bisected to 1 mV and given with its uncertainty, the
       error of f against ngspice at the grid supplies around it over f's
       slope. ngspice's f must change sign within 10 mV of V* for one arc
       of each cell, with the same temperature slower on each side, and
       the window stays 10 mV. ifvt_inv_1's output fall has its V* at
       1.463 V with f's slope 0.014 ps per mV (``reports/inversion.md``).
       Every monotonicity finding is run again in ngspice.
     - ``reports/inversion.md`` (the ngspice check);
       ``tests/test_inversion.py`` (the swapped order, a zero on a grid
       supply, two brackets, a 17th halving, a NaN, f on one mesh against
       two separate solves); ``reports/monotonic.md``.
   * - N5
     - medium
     - The straight-line Vth law leaves residuals of a few mV, so the DC
       check runs at the Vth solved on the LUT, never at the law's own,
       and ngspice's own constant-current Vth is held against the law
       within the fit's largest residual. That bound is the LUT's own
       offset at the temperature of the largest residual, and
       nfet_01v8 0.65/0.15 um misses it at -40 C by 2.4 uV. pfet_01v8
       1/0.15 um misses the ute check (-0.6765 from ngspice's two
       temperatures against the fit's -0.5888 over seven, bound 0.05). Both
       stand listed with their figures.
     - ``reports/fits.md`` (``python -m ifvtlut.fit all``);
       ``tests/test_fit.py``; ``ifvtlut:fit:*`` rows in ``signoff/pending``.

Decisions of the near-threshold step
------------------------------------

Decisions D17 and D18, the junction form and the Vgs spline, stand with the
decisions of the second step above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30

   * - #
     - decision and the measurement behind it
     - covered by
   * - D19
     - The solver integrates every step by the trapezoidal rule and holds
       its step error by levels, replacing decision D9's 120 steps across
       the edge. Backward Euler after each breakpoint was the largest step
       error: at the T2 point it gave -60.8 ps at 120 steps and -26.4 ps at
       240, and without it -9.6 and -0.7 ps (runs made during this step,
       not kept). The first level adapts its steps (4 % of VDD a step, 30
       steps across the edge, each breakpoint landed on), and each later
       level halves every step of the first level's mesh, since a mesh
       that adapts again at each level gave errors that did not fall
       steadily (-305.7, -161.8 and -26.2 ps at the crossing point of N2)
       and estimates up to 3.4 times too small. A first level at 8 % of
       VDD and 15 steps an edge took a quarter fewer steps, but its
       estimates let figures up to 0.31 of the bound through (7 by 7
       tables of every cell at tt_025C_1v00, tt_n40C_0v50 and
       tt_125C_1v80). At 4 % and 30, the same tables came out within 0.14
       of the bound of a 32-part level, all of them in two levels but one
       point. Each point keeps the figure that its last two levels
       extrapolate to. With the fine figures instead, neighbouring points
       that stopped at different levels differed in their step error by up
       to 0.2 of the bound, and the index refinement of ifvt_inv_4 at
       tt_n40C_0v50 read that as curvature: it ended with 39 slew points,
       and with 21 on the extrapolated figures, whose refinement took 29 s
       of one worker. The whole corner had taken 663 s of one worker in the
       build with the fine figures (runs made during this step, not kept).
     - ``tests/test_solver_steps.py``; ``tests/test_near_threshold.py``.
   * - D20
     - Newton's last update is taken, with the currents and charges moved
       to first order by the Jacobians already at hand. Taking the
       evaluated iterate as converged left a residual of up to the Newton
       tolerance each step, and together with the straight-line start
       that drifted the crossing point's delay by 236 ps at 9,088 steps.
     - ``tests/test_solver_steps.py::test_step_error_estimate_against_a_much_finer_level``
       (the 64-part reference).
   * - D21
     - Every library takes hd's 20 to 80 % slews. The driver waveform holds
       a fast-input and a slow-input blend over the slew, or the fast blend
       alone where that leaves fewer cells with two-cell paths past 10 %.
     - ``tests/test_short_paths.py``; ``tests/test_hd_header.py``;
       ``reports/waveform.md``.
   * - D22
     - Where a delay crosses zero along the slew axis, ngspice judges the
       tables around the crossing, and where they miss the axis ends at an
       index point below that ngspice confirms.
     - ``tests/test_zero_crossing.py``; ``tests/test_stated_range.py``.
