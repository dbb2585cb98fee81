"""Side-state worst-of tests: the state that gives each table entry

tables.PointSolver.solve takes, at each table point and for each output
edge, the worst delay over the side-input states that sensitise the arc,
the worst slew over the same states, and records the state of the worst
delay. These tests replace solver.transient by a stub that answers chosen
figures per side state, so they need no LUT and no ngspice. The cell is
ifvt_aoi22_1, whose every arc has three sensitising states, and
ifvt_mux2_1 for its non_unate S to X, whose two states give opposite
output edges. A cell with an
input that no state sensitises must stop before anything is solved. Run with
    build/venv/bin/python -m pytest -q -s tests/test_side_states.py
"""
import dataclasses

import numpy as np
import pytest

from conftest import solver_result
from ifvtlut import circuit, kit, solver, tables, waveform
from ifvtlut.circuit import CircuitError

CORNER = kit.parse_corner("tt_025C_1v00")
PS = 1e-12
FJ = 1e-15
POINTS = [(20 * PS, 2 * FJ), (80 * PS, 2 * FJ), (80 * PS, 9 * FJ)]
EDGE_WORD = {1: "rise", -1: "fall"}


def stub_transient(cell, figures, calls):
    """A solver.transient that answers figures(arc input, state index, input edge, point).

    figures returns (delay, slew, energy) in s and J. The related input may
    be one name for the batch or one per row. The output edge follows the
    cell's function in each row's side state, so a non_unate arc gives
    both. Each row asked is appended to calls as (input, state index, edge,
    point).
    """
    arcs = {arc.related: arc for arc in circuit.arcs(cell)}

    def transient(network, stimulus, output=None, workers=None):
        count = len(stimulus.vdd)
        related = np.broadcast_to(np.asarray(stimulus.related, dtype=object), (count,))
        rows, output_edges = [], []
        for position in range(count):
            arc = arcs[related[position]]
            others = [name for name in cell.inputs if name != arc.related]
            levels = tuple(sorted((name, int(stimulus.side[name][position])) for name in others))
            state = arc.side_states.index(levels)
            edge = int(stimulus.edge[position])
            point = (float(stimulus.slew[position]), float(stimulus.load[position]))
            calls.append((arc.related, state, edge, point))
            rows.append(figures(arc.related, state, edge, point))
            follows = circuit.evaluate(cell.functions[arc.output], {**dict(levels), arc.related: 1})
            output_edges.append(edge if follows else -edge)
        delay, slew, energy = (np.array(column) for column in zip(*rows))
        return solver_result(delay, slew, np.array(output_edges), energy)
    return transient


def state_text(state, edge):
    """The state as PointSolver records it."""
    return " ".join(f"{name}={level}" for name, level in state) + f", input {EDGE_WORD[edge]}"


@pytest.fixture
def aoi22(in_repo):
    return circuit.read_cell("ifvt_aoi22_1")


# Worst state first and last

@pytest.mark.parametrize("place", ("first", "last"))
def test_worst_state_first_and_last_is_taken_and_recorded(monkeypatch, aoi22, place):
    arcs = circuit.arcs(aoi22)
    worst = 0 if place == "first" else 2
    # Give the three states unequal delays, and the largest slew to a state that is not the slowest
    delays = {worst: 31 * PS, 1: 23 * PS, 2 - worst: 17 * PS}
    slews = {worst: 40 * PS, 1: 44 * PS, 2 - worst: 47 * PS}
    energies = {worst: 6 * FJ, 1: 2 * FJ, 2 - worst: 4 * FJ}
    arc_shift = {arc.related: k * PS for k, arc in enumerate(arcs)}

    def figures(related, state, edge, point):
        # Make the input fall one picosecond slower, so each output edge has its own figure
        extra = arc_shift[related] + (PS if edge < 0 else 0.0)
        return delays[state] + extra, slews[state] + extra, energies[state]

    calls = []
    monkeypatch.setattr(solver, "transient", stub_transient(aoi22, figures, calls))
    points = tables.PointSolver(None, aoi22, CORNER, waveform.judge_shape())
    points.solve(POINTS)
    assert not points.misses, points.misses
    # Expect every arc, state, input edge and point to be solved once
    expected_rows = [(arc.related, state, edge, point) for arc in arcs for state in range(3)
                     for edge in (1, -1) for point in POINTS]
    assert sorted(calls) == sorted(expected_rows)
    for point in POINTS:
        for arc_index, arc in enumerate(arcs):
            for edge in (1, -1):
                output = EDGE_WORD[-edge]
                delay, slew, energy, state = points.cache[point][(arc_index, output)]
                extra = arc_shift[arc.related] + (PS if edge < 0 else 0.0)
                expected = state_text(arc.side_states[worst], edge)
                if point == POINTS[0] and edge > 0:
                    print(f"worst state {place}: {arc.related} output {output}: delay "
                          f"{delay / PS:.1f} ps, slew {slew / PS:.1f} ps, energy {energy / FJ:.1f} fJ, "
                          f"recorded '{state}'")
                assert delay == pytest.approx(31 * PS + extra, rel=1e-12, abs=0.0)
                assert slew == pytest.approx(47 * PS + extra, rel=1e-12, abs=0.0)
                assert energy == 6 * FJ
                assert state == expected


# A different worst state at each table point

def test_each_table_point_takes_its_own_worst_state(monkeypatch, aoi22):
    arcs = circuit.arcs(aoi22)
    slews, loads = [20 * PS, 80 * PS], [2 * FJ, 9 * FJ]
    grid = [(slew, load) for slew in slews for load in loads]
    # Make state 2 the slowest at one point and state 0 at the other three
    worst_at = {point: 0 for point in grid}
    worst_at[grid[1]] = 2
    base = {point: (20 + 30 * k) * PS for k, point in enumerate(grid)}

    def figures(related, state, edge, point):
        delay = base[point] + (9 * PS if state == worst_at[point] else state * PS)
        return delay, 2 * delay, 1 * FJ

    monkeypatch.setattr(solver, "transient", stub_transient(aoi22, figures, []))
    points = tables.PointSolver(None, aoi22, CORNER, waveform.judge_shape())
    found = points.grid(slews, loads)
    assert not points.misses, points.misses
    for arc_index, arc in enumerate(arcs):
        table = found[(arc_index, "fall")]
        for k, point in enumerate(grid):
            i, j = divmod(k, len(loads))
            delay, slew, _, state = points.cache[point][(arc_index, "fall")]
            assert delay == table["delay"][i, j] == pytest.approx(base[point] + 9 * PS, rel=1e-12, abs=0.0)
            assert slew == table["slew"][i, j] == pytest.approx(2 * delay, rel=1e-12, abs=0.0)
            assert state == state_text(arc.side_states[worst_at[point]], 1)
        # Expect the table to name the state that gave most of its points
        assert table["state"] == state_text(arc.side_states[0], 1)
    table = found[(0, "fall")]
    print(f"{arcs[0].related} fall delays {np.round(table['delay'] / PS, 3).tolist()} ps; at "
          f"{grid[1][0] / PS:g} ps, {grid[1][1] / FJ:g} fF from "
          f"'{points.cache[grid[1]][(0, 'fall')][3]}'; table state '{table['state']}'")


# Both output edges of a non_unate arc

@pytest.mark.parametrize("slower", ("input rise", "input fall"))
def test_non_unate_arc_has_both_output_edges_and_takes_the_slower_input_edge(monkeypatch, in_repo,
                                                                            slower):
    # MUX2's S to X: with A0=0 A1=1 the output follows S, with A0=1 A1=0 it inverts S
    mux2 = circuit.read_cell("ifvt_mux2_1")
    arcs = circuit.arcs(mux2)
    s_arc = next(k for k, arc in enumerate(arcs) if arc.related == "S")
    assert arcs[s_arc].sense == "non_unate"
    states = arcs[s_arc].side_states
    follows = states.index((("A0", 0), ("A1", 1)))
    inverts = states.index((("A0", 1), ("A1", 0)))
    slow_edge = 1 if slower == "input rise" else -1
    # Give the slower input edge more delay but less slew, so each is taken on its own
    def figures(related, state, edge, point):
        if related != "S":
            return 10 * PS, 10 * PS, 1 * FJ
        slow = edge == slow_edge
        return (37 * PS if slow else 29 * PS), (41 * PS if slow else 53 * PS), (5 if slow else 3) * FJ

    monkeypatch.setattr(solver, "transient", stub_transient(mux2, figures, []))
    points = tables.PointSolver(None, mux2, CORNER, waveform.judge_shape())
    points.solve(POINTS[:1])
    assert not points.misses, points.misses
    for output in ("rise", "fall"):
        delay, slew, energy, state = points.cache[POINTS[0]][(s_arc, output)]
        # Expect the output edge's slower input edge and the state that gives it
        output_sign = 1 if output == "rise" else -1
        chosen = follows if slow_edge == output_sign else inverts
        expected = state_text(states[chosen], slow_edge)
        print(f"{slower} slower: S to X {output}: delay {delay / PS:.1f} ps, slew {slew / PS:.1f} ps, "
              f"energy {energy / FJ:.1f} fJ, recorded '{state}'")
        assert delay == pytest.approx(37 * PS, rel=1e-12, abs=0.0)
        assert slew == pytest.approx(53 * PS, rel=1e-12, abs=0.0)
        assert energy == 5 * FJ
        assert state == expected


# No sensitising state

def test_cell_with_an_input_no_state_sensitises_stops_before_solving(monkeypatch, in_repo):
    # Give the NOR2 netlist a function that ignores B, so B has no arc
    cell = dataclasses.replace(circuit.read_cell("ifvt_nor2_1"), functions={"Y": "(!A)"})
    calls = []
    monkeypatch.setattr(solver, "transient", lambda *args, **kwargs: calls.append(args))
    with pytest.raises(CircuitError) as caught:
        tables.PointSolver(None, cell, CORNER, waveform.judge_shape())
    message = str(caught.value)
    print(f"ifvt_nor2_1 with Y = !A: {message}")
    assert "ifvt_nor2_1" in message and "input B" in message
    assert not calls
