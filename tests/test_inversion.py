"""Inversion search tests"""
import math

import numpy as np
import pytest

from ifvtlut import circuit, inversion, settings, solver, waveform

GRID = sorted(settings.GRID_VDD)


def linear_f(root, slope=0.02e-12 / 1e-3):
    """A synthetic f (s) of supply (V) that crosses zero at root, 0.02 ps per mV."""
    return lambda supplies: np.array([slope * (v - root) for v in supplies])


def run_bisect(f, brackets, **limits):
    values = [(low, high, float(f([low])[0]), float(f([high])[0])) for low, high in brackets]
    return inversion.bisect(values, lambda which, supplies: (f(supplies), [""] * len(supplies)), **limits)


def test_swapped_temperature_order_gives_one_bracket_and_its_root():
    print("swapped order: -40 C slowest below 1.2 V, 125 C slowest above")
    root = 1.2345
    delays = {-40: np.array([300.0 - 100 * v for v in GRID]) * 1e-12}
    delays[125] = delays[-40] + linear_f(root)(GRID)
    delays[25] = 0.5 * (delays[-40] + delays[125])
    f = delays[125] - delays[-40]
    assert np.argmax([delays[-40][0], delays[125][0]]) == 0
    assert np.argmax([delays[-40][-1], delays[125][-1]]) == 1
    brackets = inversion.sign_changes(GRID, f)
    assert brackets == [(1.2, 1.4)]
    (low, high, halvings, miss), = run_bisect(linear_f(root), brackets)
    print(f"V* {0.5 * (low + high):.5f} V after {halvings} halvings")
    assert miss == ""
    assert high - low <= settings.INVERSION_RESOLUTION
    assert low <= root <= high
    assert halvings == 8


def test_zero_on_a_grid_supply_counts_once():
    print("f exactly zero at 1.0 V")
    f = linear_f(1.0)(GRID)
    f[GRID.index(1.0)] = 0.0
    brackets = inversion.sign_changes(GRID, f)
    assert brackets == [(1.0, 1.0)]
    (low, high, halvings, miss), = run_bisect(linear_f(1.0), brackets)
    assert (low, high, halvings, miss) == (1.0, 1.0, 0, "")


def test_two_brackets_in_one_arc():
    print("f crosses zero at 0.75 V and again at 1.3 V")

    def f(supplies):
        return np.array([(v - 0.75) * (v - 1.3) * 1e-12 for v in supplies])
    brackets = inversion.sign_changes(GRID, f(GRID))
    assert brackets == [(0.7, 0.8), (1.2, 1.4)]
    found = run_bisect(f, brackets)
    for (low, high, _, miss), root in zip(found, (0.75, 1.3)):
        assert miss == "" and low <= root <= high and high - low <= 1e-3


def test_bracket_needing_a_seventeenth_halving_is_a_miss():
    width = settings.INVERSION_RESOLUTION * 2 ** settings.INVERSION_MAX_HALVINGS
    print(f"a bracket of {width:g} V closes in 16 halvings, one 1.5 times wider does not")
    (_, _, halvings, miss), = run_bisect(linear_f(0.3 * width), [(0.0, width)])
    assert halvings == 16 and miss == ""
    (low, high, halvings, miss), = run_bisect(linear_f(0.3 * width), [(0.0, 1.5 * width)])
    assert halvings == 16
    assert "still wider than 1 mV after 16 halvings" in miss
    assert high - low > settings.INVERSION_RESOLUTION


def test_nan_delay_fails():
    print("a NaN in f or in a halving fails")
    f = linear_f(1.0)(GRID)
    f[3] = np.nan
    with pytest.raises(inversion.InversionError, match="not finite"):
        inversion.sign_changes(GRID, f)
    with pytest.raises(inversion.InversionError, match="not finite"):
        inversion.bisect([(0.9, 1.2, -1e-12, 1e-12)], lambda which, supplies: ([math.nan], [""]))
    delays = {temp: np.ones(len(GRID)) for temp in inversion.TEMPS}
    delays[25][2] = np.nan
    with pytest.raises(inversion.InversionError, match="not finite"):
        inversion.temperature_order(delays, GRID)
    with pytest.raises(inversion.InversionError, match="supplies and"):
        inversion.sign_changes(GRID, f[:-1])


def test_solver_miss_in_a_halving_is_a_miss_without_a_value():
    print("the solver misses the second halving of one of two brackets")
    calls = []

    def evaluate(which, supplies):
        calls.append(list(which))
        values = linear_f(1.0)(supplies)
        misses = ["the solver missed it: step cap" if len(calls) == 2 and k == 0 else "" for k in which]
        return values, misses
    found = inversion.bisect([(0.9, 1.2, -1e-12, 1e-12), (0.9, 1.2, -1e-12, 1e-12)], evaluate)
    assert found[0][3] == "the solver missed it: step cap (halving 2)"
    assert found[1][3] == "" and found[1][1] - found[1][0] <= settings.INVERSION_RESOLUTION
    assert all(0 not in which for which in calls[2:])


def test_room_temperature_slowest_and_fastest_in_both_orders():
    print("25 C above both, below both and between, with -40 and 125 C in both orders")
    supplies = [0.5, 0.6, 0.7, 0.8]
    delays = {-40: np.array([2.0, 3.0, 2.0, 3.0]), 125: np.array([3.0, 2.0, 3.0, 2.0]),
              25: np.array([4.0, 4.0, 1.0, 2.5])}
    assert inversion.temperature_order(delays, supplies) == [
        (0.5, "slowest"), (0.6, "slowest"), (0.7, "fastest")]


def test_uncertainty_by_hand():
    print("0.1 ps of error over 0.02 ps/mV is 5 mV")
    value, error, slope = inversion.uncertainty([0.05e-12, -0.1e-12], -2e-12, 2e-12, 1.2, 1.4)
    assert slope == pytest.approx(20e-12)
    assert error == pytest.approx(0.1e-12)
    assert value == pytest.approx(5e-3)
    with pytest.raises(inversion.InversionError, match="no slope"):
        inversion.uncertainty([1e-13], 1e-12, 1e-12, 1.2, 1.4)


def test_pending_keys():
    row = inversion.Row("ifvt_nor2_1", "A", "Y", 1, {"B": 0})
    key = inversion.miss_key(row)
    assert key == "ifvtlut:inversion:ifvt_nor2_1/A-Y/rise/B=0"
    text = f"{key} not met: figures\nifvtlut:design:inversion not built yet\n"
    assert inversion.listed_keys(text) == {key}


def test_union_mesh_sorts_and_drops_repeats():
    first = np.array([[1e-12, 3e-12, np.nan]])
    second = np.array([[2e-12, 3e-12 + 1e-24, 4e-12]])
    union = inversion.solver.union_mesh([first, second], np.array([1e-10]))
    assert np.array_equal(union, np.array([[1e-12, 2e-12, 3e-12, 4e-12]]))


def test_shared_mesh_difference_against_separate_solves():
    print("ifvt_inv_1 A rise at 1.3 V: f on one mesh against the two delays solved apart")
    cell = circuit.read_cell("ifvt_inv_1")
    shape = waveform.judge_shape()
    row = inversion.Row(cell.name, "A", "Y", 1, {})
    results, f, error, misses = inversion.solve(cell, [row], [1.3], (inversion.COLD, inversion.HOT), shape)
    assert misses == [""]
    apart = {}
    for temp in (inversion.COLD, inversion.HOT):
        alone = solver.transient(solver.Network(cell, "tt", temp), inversion.stimulus(cell, [row], [1.3], shape))
        apart[temp] = alone.delay[0]
        assert results[temp].delay[0] == pytest.approx(alone.delay[0], abs=0.05e-12)
    difference = apart[inversion.HOT] - apart[inversion.COLD]
    print(f"f {f[0] * 1e12:+.4f} ps on one mesh, {difference * 1e12:+.4f} ps apart, "
          f"step error {error[0] * 1e15:.2f} fs")
    assert error[0] <= settings.SHARED_STEP_TARGET
    assert f[0] == pytest.approx(difference, abs=0.1e-12)
    assert f[0] == pytest.approx(results[inversion.HOT].delay[0] - results[inversion.COLD].delay[0], abs=1e-18)


def test_identical_members_differ_by_nothing():
    print("the same network twice on one mesh gives f = 0 exactly")
    cell = circuit.read_cell("ifvt_inv_1")
    shape = waveform.judge_shape()
    row = inversion.Row(cell.name, "A", "Y", -1, {})
    stimulus = inversion.stimulus(cell, [row], [1.0], shape)
    network = solver.Network(cell, "tt", 25)
    _, (difference, _) = solver.shared_mesh([(network, stimulus), (network, stimulus)], "Y",
                                            differences=[(0, 1)])
    assert difference[0, 0] == 0.0
