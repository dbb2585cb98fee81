"""Solver step control: order, estimate, rule and cap"""
import numpy as np
import pytest

from ifvtlut import circuit, kit, settings, solver, waveform

# A zero-crossing point: ifvt_inv_1, A falls and Y rises, at tt_025C_0v60
# with 0.6892 fF, as in design review T3 and N2. In the corner's waveform
# over slews the delay crosses zero near a 1,200 ns input (+316 ps there),
# where 1,318.5 ns, the point of T3, now gives -15.9 ns
CROSSING = ("ifvt_inv_1", "tt_025C_0v60", "A", -1, 1200e-9, 0.6892e-15)
# The order the step rule assumes, less what the measurement scatters by
# between pairs of levels (2.0 and 2.3 at the levels below, 2026-12-21)
ORDER_FLOOR = settings.SOLVER_STEP_ORDER - 0.2


def batch_of(case, luts):
    cell, corner_name, related, edge, slew, load = case
    corner = kit.parse_corner(corner_name)
    network = solver.Network(circuit.read_cell(cell), corner.process, corner.temp, luts)
    stimulus = solver.Stimulus(related=related, vdd=np.array([corner.vdd]), slew=np.array([slew]),
                               load=np.array([load]), edge=np.array([edge]), side={},
                               shape=waveform.corner_shape(corner_name))
    return network, stimulus, solver._Batch(network, stimulus, None)


# Levels of the crossing point, solved once for the tests that read them
SOLVED = {}
REFERENCE_PARTS = 64


def crossing_levels(luts):
    """Delays of the crossing point at 1, 2, 4, 8 and REFERENCE_PARTS parts, solved once."""
    if not SOLVED:
        _, _, batch = batch_of(CROSSING, luts)
        print("ifvt_inv_1 at tt_025C_0v60, 1200 ns, 0.6892 fF, Y rise:")
        SOLVED.update(levels_of(batch, (2, 4, 8, REFERENCE_PARTS))[1])
    return SOLVED


def levels_of(batch, parts_list):
    """Delay of the first level and of each mesh halving in parts_list."""
    rows = np.arange(1)
    base = solver._integrate(batch, rows)
    assert base.miss[0] == "", base.miss[0]
    delays = {1: float(base.delay[0])}
    for parts in parts_list:
        level = solver._integrate(batch, rows, base.mesh, parts)
        assert level.miss[0] == "", level.miss[0]
        delays[parts] = float(level.delay[0])
        print(f"  {parts:4d} parts: {level.accepted[0]:6d} steps, delay {delays[parts] * 1e12:.4f} ps",
              flush=True)
    return base, delays


# Order of the step error at the crossing point

def test_step_error_order_at_the_zero_crossing_point(luts):
    delays = crossing_levels(luts)
    differences = [delays[2] - delays[1], delays[4] - delays[2], delays[8] - delays[4]]
    orders = [float(np.log2(abs(a / b))) for a, b in zip(differences[:-1], differences[1:])]
    print(f"differences {[f'{d * 1e12:.3f}' for d in differences]} ps, orders "
          f"{[f'{o:.2f}' for o in orders]}, floor {ORDER_FLOOR:g}")
    assert min(orders) >= ORDER_FLOOR


def test_step_error_estimate_against_a_much_finer_level(luts):
    # Check the estimate of three levels against the error from 64 parts
    delays = crossing_levels(luts)
    reference = delays[REFERENCE_PARTS]
    for coarse, fine in ((1, 2), (2, 4), (4, 8)):
        estimate = float(solver.step_error(delays[coarse], delays[fine]))
        actual = abs(delays[fine] - reference)
        print(f"{fine} parts: estimate {estimate * 1e12:.3f} ps, error {actual * 1e12:.3f} ps, "
              f"ratio {estimate / actual:.2f}")
        # Catch a factor of 2 either way
        assert 0.7 <= estimate / actual <= 1.6


def test_extrapolated_figure_lies_within_the_fine_figure_estimate(luts):
    delays = crossing_levels(luts)
    reference = delays[REFERENCE_PARTS]
    for coarse, fine in ((1, 2), (2, 4), (4, 8)):
        estimate = float(solver.step_error(delays[coarse], delays[fine]))
        extrapolated = float(solver.extrapolate(delays[coarse], delays[fine]))
        error = abs(extrapolated - reference)
        print(f"{fine} parts: extrapolated {extrapolated * 1e12:.3f} ps, error {error * 1e12:.3f} ps, "
              f"estimate of the fine figure {estimate * 1e12:.3f} ps")
        assert error <= 0.25 * estimate


def test_extrapolation_by_hand():
    # A second-order pair: the error falls by four, so 10 and 7 point to 6
    value = solver.extrapolate(np.array([10.0, 7.0]), np.array([7.0, 10.0]))
    print(f"extrapolated {value}")
    assert value.tolist() == pytest.approx([6.0, 11.0])


def test_solved_crossing_point_is_within_its_target_of_a_finer_level(luts):
    network, stimulus, _ = batch_of(CROSSING, luts)
    result = solver.transient(network, stimulus, workers=1)
    assert result.miss[0] == "", result.miss[0]
    reference = crossing_levels(luts)[REFERENCE_PARTS]
    error = abs(float(result.delay[0]) - reference)
    limit = settings.SOLVER_STEP_TARGET * float(solver.bound(result.delay[0]))
    print(f"solved delay {result.delay[0] * 1e12:.4f} ps in {result.steps[0]} steps and "
          f"{result.levels[0]} levels, estimate {result.step_error[0]:.3f} of the bound; "
          f"{REFERENCE_PARTS} parts {reference * 1e12:.4f} ps, error {error * 1e12:.3f} ps, "
          f"target {limit * 1e12:.3f} ps")
    assert error <= limit


# The rule just past its target

def shares_for(delay_error, slew_error, delay=10e-12, slew=100e-12):
    """Shares of a pair of levels whose fine figures err by the given shares of their bounds."""
    factor = 2.0 ** settings.SOLVER_STEP_ORDER - 1.0
    fine = {"delay": np.array([delay]), "slew": np.array([slew])}
    coarse = {kind: fine[kind] + factor * error * solver.bound(fine[kind])
              for kind, error in (("delay", delay_error), ("slew", slew_error))}
    return solver.step_shares(coarse, fine)


@pytest.mark.parametrize("governing", ("delay", "slew"))
def test_rule_just_past_and_just_inside_its_target(governing):
    target = settings.SOLVER_STEP_TARGET
    for share, expected in ((target * 1.01, False), (target * 0.99, True)):
        errors = (share, 0.01) if governing == "delay" else (0.01, share)
        shares, met = shares_for(*errors)
        print(f"{governing} at {share:.4f} of its bound, the other at 0.01: share {shares[0]:.4f}, "
              f"met {met[0]}")
        assert met[0] == expected
        assert shares[0] == pytest.approx(share)


def test_rule_takes_the_larger_share_in_both_orders():
    first, _ = shares_for(0.15, 0.05)
    second, _ = shares_for(0.05, 0.15)
    print(f"delay 0.15 and slew 0.05: {first[0]:.4f}; delay 0.05 and slew 0.15: {second[0]:.4f}")
    assert first[0] == pytest.approx(0.15) and second[0] == pytest.approx(0.15)


def test_rule_fails_a_figure_that_is_not_finite():
    fine = {"delay": np.array([10e-12, np.nan]), "slew": np.array([100e-12, 100e-12])}
    coarse = {"delay": np.array([10e-12, 10e-12]), "slew": np.array([100e-12, 100e-12])}
    shares, met = solver.step_shares(coarse, fine)
    print(f"shares {shares}, met {met}")
    assert met.tolist() == [True, False]


def test_bound_is_five_percent_or_two_picoseconds_in_both_orders():
    values = solver.bound(np.array([100e-12, -100e-12, 20e-12, 60e-12]))
    print(f"bounds {values * 1e12} ps")
    assert values * 1e12 == pytest.approx([5.0, 5.0, 2.0, 3.0])


# The step cap

def test_a_point_past_the_step_cap_keeps_no_value_and_names_its_error(luts, monkeypatch):
    network, stimulus, batch = batch_of(CROSSING, luts)
    base = solver._integrate(batch, np.arange(1))
    first = int(base.accepted[0])
    # Allow the first halving but not the second, which needs four times the first level
    monkeypatch.setattr(settings, "SOLVER_MAX_STEPS", 4 * first - 1)
    result = solver.transient(network, stimulus, workers=1)
    print(f"cap {4 * first - 1}: levels {result.levels[0]}, miss {result.miss[0]!r}")
    assert result.levels[0] == 2
    assert result.miss[0].startswith(f"step error not met within {4 * first - 1} steps: estimated at")
    assert np.isnan(result.delay[0]) and np.isnan(result.slew[0]) and np.isnan(result.energy[0])


def test_a_point_just_inside_the_step_cap_takes_the_next_level(luts, monkeypatch):
    network, stimulus, batch = batch_of(CROSSING, luts)
    base = solver._integrate(batch, np.arange(1))
    first = int(base.accepted[0])
    monkeypatch.setattr(settings, "SOLVER_MAX_STEPS", 4 * first)
    result = solver.transient(network, stimulus, workers=1)
    print(f"cap {4 * first}: levels {result.levels[0]}, miss {result.miss[0]!r}")
    assert result.levels[0] >= 3


# Mesh halving

def test_a_halved_level_lands_on_every_point_of_the_first_mesh(luts):
    _, _, batch = batch_of(CROSSING, luts)
    rows = np.arange(1)
    base = solver._integrate(batch, rows)
    assert base.miss[0] == ""
    halved = solver._integrate(batch, rows, base.mesh, 2)
    count = int(base.accepted[0])
    print(f"first level {count} steps, halved {halved.accepted[0]}")
    assert halved.accepted[0] >= 2 * count - 1


# Crossing by parabola

def parabola(times, a, b, c):
    return a * times ** 2 + b * times + c


def test_parabola_crossing_matches_a_hand_solution():
    # v = 2 t^2 + t on (0, 1, 2); v = 4 at t = (-1 + sqrt(33)) / 4 = 1.1861
    times = np.array([[0.0], [1.0], [2.0]])
    values = parabola(times, 2.0, 1.0, 0.0)
    found = solver._quadratic_crossing(times, values, np.array([4.0]), np.array([1.0]),
                                       np.array([2.0]), np.array([1.3]))
    expected = (-1 + np.sqrt(33)) / 4
    print(f"parabola crossing {found[0]:.6f}, hand {expected:.6f}")
    assert found[0] == pytest.approx(expected, rel=1e-12)


def test_parabola_crossing_of_a_straight_line():
    times = np.array([[0.0], [1.0], [3.0]])
    values = 0.5 * times + 1.0
    found = solver._quadratic_crossing(times, values, np.array([2.0]), np.array([1.0]),
                                       np.array([3.0]), np.array([2.5]))
    print(f"line crossing {found[0]:.6f}, hand 2")
    assert found[0] == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("guess, expected", ((0.4, 0.5), (1.4, 1.5)))
def test_parabola_with_two_roots_takes_the_one_nearer_the_guess(guess, expected):
    # v = (t - 0.5)(t - 1.5) crosses 0 at 0.5 and 1.5, both inside [0, 2]
    times = np.array([[0.0], [1.0], [2.0]])
    values = parabola(times, 1.0, -2.0, 0.75)
    found = solver._quadratic_crossing(times, values, np.array([0.0]), np.array([0.0]),
                                       np.array([2.0]), np.array([guess]))
    print(f"guess {guess}: crossing {found[0]:.6f}")
    assert found[0] == pytest.approx(expected, rel=1e-12)


def test_parabola_without_a_crossing_in_the_interval_gives_nan():
    times = np.array([[0.0, 0.0], [1.0, 1.0], [2.0, 2.0]])
    values = np.stack([parabola(times[:, 0], 1.0, 0.0, 1.0), [0.0, np.nan, 2.0]], axis=1)
    found = solver._quadratic_crossing(times, values, np.array([0.5, 1.0]), np.array([1.0, 1.0]),
                                       np.array([2.0, 2.0]), np.array([1.5, 1.5]))
    print(f"no crossing: {found}")
    assert np.isnan(found).all()
