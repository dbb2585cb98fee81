"""Table build tests: worst-of, interpolation ratio, probe span, pending rows"""
import json

import numpy as np
import pytest

from conftest import solver_result
from ifvtlut import circuit, index, kit, settings, solver, tables, waveform
from ifvtlut.cellgen import HD_MATCH, kit_names
from ifvtlut.circuit import Cell

CORNER = kit.parse_corner("tt_025C_1v00")
SLEW, LOAD = 50e-12, 5e-15
PS = 1e-12


def synthetic(function, inputs=("A", "B"), name="synthetic"):
    """A cell with no devices, only inputs, output Y and its function."""
    inputs = list(inputs)
    return Cell(name, inputs + ["Y"], [], inputs=inputs, outputs=["Y"], functions={"Y": function})


OTHER_ARCS = (10 * PS, 10 * PS, 1e-15)


def fake_transient(cell, figures):
    """A solver.transient that answers each row from figures[(edge, side levels)].

    figures maps the input edge and the side levels (a tuple in input order)
    of input A's arc to (delay, slew, energy); the rows of the other arcs,
    which share the batch, get OTHER_ARCS. The output edge follows the
    cell's function.
    """
    def transient(network, stimulus, output=None, workers=None):
        count = len(stimulus.vdd)
        related = np.broadcast_to(np.asarray(stimulus.related, dtype=object), (count,))
        rows = []
        for position in range(count):
            others = [name for name in cell.inputs if name != related[position]]
            edge = int(stimulus.edge[position])
            side = tuple(int(stimulus.side[name][position]) for name in others)
            levels = dict(zip(others, side))
            before = circuit.evaluate(cell.functions[output], {**levels, related[position]: edge < 0})
            answer = figures[(edge, side)] if related[position] == "A" else OTHER_ARCS
            rows.append((*answer, 1 if not before else -1))
        delay, slew, energy, out_edge = (np.array(column) for column in zip(*rows))
        return solver_result(delay, slew, out_edge, energy)
    return transient


def solve_one_point(monkeypatch, cell, figures):
    monkeypatch.setattr(solver, "transient", fake_transient(cell, figures))
    points = tables.PointSolver(None, cell, CORNER, waveform.judge_shape())
    found = points.grid([SLEW], [LOAD])
    assert not points.misses, points.misses
    return {key: {kind: (value[0, 0] if kind != "state" else value) for kind, value in item.items()}
            for key, item in found.items()}


# Worst over side states and input edges

@pytest.mark.parametrize("worse", ((0, 1), (1, 1)))
def test_worst_side_state_keeps_the_larger_delay(monkeypatch, worse):
    # Use Y = !(A & (B | C)), whose arc from A has the side states (B, C) = 01, 10, 11;
    # the slower state is the first of them, then the last
    cell = synthetic("!(A&(B|C))", inputs=("A", "B", "C"))
    states = [tuple(level for _, level in state) for state in circuit.arcs(cell)[0].side_states]
    assert states == [(0, 1), (1, 0), (1, 1)]
    slow, fast = 30 * PS, 20 * PS
    figures = {}
    for state in states:
        # Give the faster states the larger slew, so delay and slew come from different states
        delay, slew, energy = (slow, 40 * PS, 7e-15) if state == worse else (fast, 55 * PS, 3e-15)
        figures[(1, state)] = (delay, slew, energy)
        figures[(-1, state)] = (delay + 1 * PS, slew + 1 * PS, energy + 1e-15)
    found = solve_one_point(monkeypatch, cell, figures)
    fall, rise = found[(0, "fall")], found[(0, "rise")]
    text = f"B={worse[0]} C={worse[1]}"
    print(f"slower state {text}: fall delay {fall['delay'] / PS:.1f} ps, slew "
          f"{fall['slew'] / PS:.1f} ps, energy {fall['energy']:.3g} J, state '{fall['state']}', "
          f"rise delay {rise['delay'] / PS:.1f} ps, state '{rise['state']}'")
    assert fall["delay"] == slow and fall["slew"] == 55 * PS and fall["energy"] == 7e-15
    assert fall["state"] == f"{text}, input rise"
    assert rise["delay"] == slow + PS and rise["slew"] == 56 * PS and rise["energy"] == 8e-15
    assert rise["state"] == f"{text}, input fall"


@pytest.mark.parametrize("worse", (1, -1))
def test_worst_input_edge_keeps_the_larger_delay(monkeypatch, worse):
    # Use Y = A^B, where input rise at B=0 and input fall at B=1 both give a rising output
    cell = synthetic("(A^B)")
    slow, fast = 42 * PS, 35 * PS
    figures = {(1, (1,)): (10 * PS, 10 * PS, 1e-15), (-1, (0,)): (11 * PS, 11 * PS, 1e-15)}
    figures[(worse, (0 if worse > 0 else 1,))] = (slow, 30 * PS, 6e-15)
    figures[(-worse, (0 if worse < 0 else 1,))] = (fast, 45 * PS, 2e-15)
    found = solve_one_point(monkeypatch, cell, figures)
    rise = found[(0, "rise")]
    side = 0 if worse > 0 else 1
    word = "rise" if worse > 0 else "fall"
    print(f"slower input {word}: rise delay {rise['delay'] / PS:.1f} ps, slew "
          f"{rise['slew'] / PS:.1f} ps, state '{rise['state']}'")
    assert rise["delay"] == slow and rise["slew"] == 45 * PS and rise["energy"] == 6e-15
    assert rise["state"] == f"B={side}, input {word}"


# Interpolation ratio

SLEWS = [10 * PS, 40 * PS, 160 * PS]
LOADS = [1e-15, 4e-15, 16e-15]


def ratio_case(grid, place, along, distance, bound):
    """Coarse and fine tables where one midpoint misses linear interpolation.

    The fine value at place sits distance bounds away from the linear
    guess; bound "pct" uses the 5 % bound and "ps" the 2 ps bound.
    Every other midpoint is exact.
    """
    if along == 0:
        guess = 0.5 * (grid[:-1, :] + grid[1:, :])
    elif along == 1:
        guess = 0.5 * (grid[:, :-1] + grid[:, 1:])
    else:
        guess = 0.25 * (grid[:-1, :-1] + grid[1:, :-1] + grid[:-1, 1:] + grid[1:, 1:])
    solved = guess.copy()
    share = settings.UNSEEN_DELAY_PCT / 100
    if bound == "pct":
        solved[place] = guess[place] / (1 + share * distance)
        assert share * solved[place] > settings.UNSEEN_DELAY_PS * PS
    else:
        solved[place] = guess[place] - distance * settings.UNSEEN_DELAY_PS * PS
        assert share * solved[place] < settings.UNSEEN_DELAY_PS * PS
    flat = np.full_like(grid, 20 * PS)
    coarse = {(0, "rise"): {"delay": grid, "slew": flat}}
    fine = {(0, "rise"): {"delay": solved, "slew": np.full_like(guess, 20 * PS)}}
    return coarse, fine


@pytest.mark.parametrize("bound, scale", [("pct", 1.0), ("ps", 0.05)])
@pytest.mark.parametrize("along, place", [(0, (1, 2)), (1, (2, 0)), (None, (1, 1))])
def test_ratio_just_past_and_just_inside_the_bound(bound, scale, along, place):
    # Make every corner differ, so no midpoint is exact by symmetry
    grid = scale * np.array([[80.0, 100.0, 130.0], [95.0, 121.0, 163.0], [112.0, 149.0, 204.0]]) * PS
    ratios = {}
    for distance in (1.01, 0.99):
        coarse, fine = ratio_case(grid, place, along, distance, bound)
        ratio, top = tables._interpolation_ratio(coarse, fine, along, lambda i, j: (i, j))
        assert top["ratio"] == pytest.approx(distance, rel=1e-9) and top["kind"] == "delay"
        assert (top["slew"], top["load"]) == place
        others = np.delete(ratio.ravel(), np.ravel_multi_index(place, ratio.shape))
        ratios[distance] = ratio[place]
        assert ratio[place] == pytest.approx(distance, rel=1e-9)
        assert np.all(others < 1e-9)
    print(f"along {along}, {bound} bound, midpoint {place}: ratio {ratios[1.01]:.6f} just past, "
          f"{ratios[0.99]:.6f} just inside")
    assert ratios[1.01] > 1.0 > ratios[0.99]


def test_table_linear_in_both_axes_has_ratio_zero():
    slews, loads = np.array(SLEWS)[:, None], np.array(LOADS)[None, :]
    delay = 5 * PS + 0.4 * slews + 2e3 * loads + 1.5e14 * slews * loads
    slew = 8 * PS + 0.1 * slews + 6e3 * loads
    coarse = {(0, "fall"): {"delay": delay, "slew": slew}}
    mid_slews = np.array(tables._midpoints(SLEWS))[:, None]
    mid_loads = np.array(tables._midpoints(LOADS))[None, :]

    def table(s, l):
        return {(0, "fall"): {"delay": 5 * PS + 0.4 * s + 2e3 * l + 1.5e14 * s * l,
                              "slew": 8 * PS + 0.1 * s + 6e3 * l + 0 * s * l}}
    worst = {}
    for along, fine in ((0, table(mid_slews, loads)), (1, table(slews, mid_loads)),
                        (None, table(mid_slews, mid_loads))):
        ratio, _ = tables._interpolation_ratio(coarse, fine, along, lambda i, j: (i, j))
        worst[along] = float(ratio.max())
    print(f"linear table: worst ratio along slew {worst[0]:.2e}, load {worst[1]:.2e}, "
          f"centre {worst[None]:.2e}")
    assert all(value < 1e-9 for value in worst.values())


# Index refinement and its cap

def curved_transient(delay_of):
    """A solver.transient for Y = !A whose delay is delay_of(slew, load) on both edges."""
    def transient(network, stimulus, output=None, workers=None):
        delay = np.array([delay_of(s, l) for s, l in zip(stimulus.slew, stimulus.load)])
        return solver_result(delay, 0.5 * delay + 10 * PS, -stimulus.edge)
    return transient


def bent_delay(slew, load):
    """A delay with a sharp bend near 8 ns of input slew, linear in load."""
    return 50 * PS + 100 * PS * np.exp(-((slew - 8e-9) / 2.5e-9) ** 2) + 1e4 * load


def refine(monkeypatch, cap, fixed=True, delay_of=bent_delay):
    monkeypatch.setattr(solver, "transient", curved_transient(delay_of))
    cell = synthetic("(!A)", inputs=("A",))
    points = tables.PointSolver(None, cell, CORNER, waveform.judge_shape())
    slews = [value * 1e-9 for value in index.geometric(0.3, 20.0)]
    loads = [value * 1e-12 for value in index.geometric(0.0005, 0.07)]
    slews, loads, _ = tables.refine_axes(points, slews, loads, cap, fixed)
    return points, slews, loads


def test_refinement_past_its_cap_records_a_miss_and_a_higher_cap_passes(monkeypatch):
    points, slews, loads = refine(monkeypatch, 10)
    print(f"cap 10: {len(slews)} slews, {len(loads)} loads, misses {points.misses}")
    assert len(points.misses) == 1 and "target unmet" in points.misses[0]
    assert len(slews) <= 10 and len(loads) == 7
    points, slews, loads = refine(monkeypatch, 25)
    print(f"cap 25: {len(slews)} slews, {len(loads)} loads, misses {points.misses}")
    assert not points.misses and 10 < len(slews) <= 25 and len(loads) == 7
    # Check the refined axis against the curve between its points
    for low, high in zip(slews[:-1], slews[1:]):
        middle = 0.5 * (low + high)
        guess = 0.5 * (bent_delay(low, loads[0]) + bent_delay(high, loads[0]))
        bound = max(0.05 * abs(bent_delay(middle, loads[0])), 2 * PS)
        assert abs(guess - bent_delay(middle, loads[0])) <= tables.REFINE_TARGET * bound


def test_refinement_halves_the_intervals_past_the_target():
    target = tables.REFINE_TARGET
    ratios = target * np.array([0.5, 10.0, 1.0, 1.001, 5.0])
    chosen = tables._choose(ratios)
    print(f"ratios {ratios.tolist()}: halved {chosen.tolist()}")
    assert chosen.tolist() == [False, True, False, True, True]
    assert tables._choose(ratios[::-1]).tolist() == [True, True, False, True, False]


def test_split_adds_the_solved_midpoints():
    axis = [1.0, 2.0, 5.0, 5.3]
    split = tables._split(axis, np.array([True, False, True]))
    print(f"split axis {split}")
    assert split == [1.0, 1.5, 2.0, 5.0, 5.15, 5.3]
    assert split[4] == tables._midpoints(axis)[2]


# Probe span

def test_probe_span_takes_least_low_and_greatest_high(monkeypatch):
    vdds = [1.8, 0.5]
    # Make inv_1's values bigger than inv_4's at 1.8 V and smaller at 0.5 V
    answers = {("ifvt_inv_1", "light"): [5 * PS, 2 * PS], ("ifvt_inv_1", "heavy"): [90 * PS, 300 * PS],
               ("ifvt_inv_4", "light"): [3 * PS, 4 * PS], ("ifvt_inv_4", "heavy"): [70 * PS, 400 * PS]}
    cells = [synthetic("(!A)", inputs=("A",), name=name) for name in ("ifvt_inv_1", "ifvt_inv_4")]
    lightest = {cell.name: kit.hd_cell(HD_MATCH[cell.name])["loads"][0] * 1e-12 for cell in cells}

    def probe(network, cell, arcs, probe_vdds, slews, loads, shape):
        # Answer each (supply, load) case of the batch, one row an arc
        count = len(vdds)
        assert list(probe_vdds) == vdds + vdds and len(loads) == 2 * count
        assert slews.shape == (len(arcs), 2 * count)
        kinds = ["light" if load == lightest[cell.name] else "heavy" for load in loads]
        assert kinds == ["light"] * count + ["heavy"] * count
        return np.array([np.concatenate([answers[(cell.name, "light")],
                                         answers[(cell.name, "heavy")]])] * len(arcs))
    monkeypatch.setattr(index, "_probe", probe)
    monkeypatch.setattr(solver, "Network", lambda cell, process, temp: None)
    for order in (cells, cells[::-1]):
        low, high = index.probe_span(order, "tt", 25, vdds, waveform.judge_shape())
        print(f"cells {[cell.name for cell in order]}: low {low / PS} ps, high {high / PS} ps")
        assert low.tolist() == [3 * PS, 2 * PS]
        assert high.tolist() == [90 * PS, 400 * PS]


# Pending rows of a missed cell

def test_pending_keys_name_the_configurations_that_judge_a_corner():
    ci = tables.pending_keys("ifvt_inv_1", "tt_025C_1v00")
    grid = tables.pending_keys("ifvt_inv_4", "tt_025C_0v90")
    hd_name = kit_names()["ifvt_inv_1"]
    kit_rows = tables.pending_keys(hd_name, "ff_100C_1v65", "kit")
    own_rows = tables.pending_keys(hd_name, "ff_100C_1v65", "kit_own")
    for rows in (ci, grid, kit_rows, own_rows):
        print(f"pending: {rows}")
    assert "tt_025C_1v00" in settings.CI_CORNERS and "tt_025C_0v90" not in settings.CI_CORNERS
    assert ci == ["ci:liberty:ifvt_inv_1/tt_025C_1v00/present",
                  "ifvt:liberty:ifvt_inv_1/tt_025C_1v00/present"]
    assert grid == ["ifvt:liberty:ifvt_inv_4/tt_025C_0v90/present"]
    assert kit_rows == [f"kit:liberty:{hd_name}/ff_100C_1v65/present"]
    assert own_rows == [f"kit_own:liberty:{hd_name}/ff_100C_1v65/present"]
    whole = tables.pending_keys(None, "tt_125C_0v50")
    print(f"pending for a whole corner: {whole}")
    assert whole == ["ci:liberty:tt_125C_0v50/present", "ifvt:liberty:tt_125C_0v50/present"]


# Side states solved after the first grid

def slower_state_transient(cell, solved):
    """A solver.transient for arc A of Y = !(A & (B | C)) whose slowest state turns at 60 ps.

    B=0 C=1 is the slower state below 60 ps of input slew and B=1 C=1 above;
    B=1 C=0 is never the slowest. Each row solved is appended to solved as
    (related input, input edge, side levels, input slew).
    """
    def transient(network, stimulus, output=None, workers=None):
        count = len(stimulus.vdd)
        related = np.broadcast_to(np.asarray(stimulus.related, dtype=object), (count,))
        delay = np.full(count, 10 * PS)
        for position in range(count):
            side = tuple(int(stimulus.side[name][position]) for name in cell.inputs
                         if name != related[position])
            solved.append((related[position], int(stimulus.edge[position]), side,
                           float(stimulus.slew[position])))
            if related[position] == "A":
                slowest = (0, 1) if stimulus.slew[position] < 60 * PS else (1, 1)
                delay[position] = 30 * PS if side == slowest else 20 * PS
        return solver_result(delay, delay, -np.asarray(stimulus.edge))
    return transient


def test_prune_keeps_every_state_that_was_worst_on_the_first_grid(monkeypatch):
    # Make B=0 C=1 the slower state at the faster slew and B=1 C=1 at the slower one;
    # B=1 C=0 is never the slowest and must drop out
    cell = synthetic("!(A&(B|C))", inputs=("A", "B", "C"))
    fast_slew, slow_slew = 50 * PS, 70 * PS
    solved = []
    monkeypatch.setattr(solver, "transient", slower_state_transient(cell, solved))
    points = tables.PointSolver(None, cell, CORNER, waveform.judge_shape())
    points.grid([fast_slew, slow_slew], [LOAD])
    first = {(row[0], row[1], row[2]) for row in solved if row[0] == "A"}
    assert len(first) == 6
    points.prune()
    solved.clear()
    points.solve([(60 * PS, LOAD)])
    later = sorted({(row[1], row[2]) for row in solved if row[0] == "A"})
    others = {row[0] for row in solved if row[0] != "A"}
    print(f"arc A solved {len(first)} edge and state pairs on the first grid, then {later}; "
          f"arcs {sorted(others)} kept")
    assert later == [(-1, (0, 1)), (-1, (1, 1)), (1, (0, 1)), (1, (1, 1))]
    assert others == {"B", "C"}


# Narrow rebuild of a planted fault

def test_narrow_rebuild_keeps_the_other_cells_files_and_records(monkeypatch, tmp_path):
    corner = "tt_n40C_1v80"
    cell_set = tables.CellSet("own", ("ifvt_inv_1", "ifvt_inv_4"), "cells", str(tmp_path))
    folder, _ = tables.corner_paths(corner, tmp_path)
    records = tmp_path / "tables" / corner
    for path in (folder, records):
        path.mkdir(parents=True)
    for name in ("ifvt_inv_1", "ifvt_inv_4"):
        (folder / f"{name}.lib").write_text("old\n")
        (records / f"{name}.json").write_text("{}\n")
    (records / "misses.json").write_text('{"ifvt_inv_4": {"reasons": ["kept"], "pending": []}}')
    monkeypatch.setattr(tables, "probe_slews", lambda corner, cells, shape: (1e-11, 1e-9))
    monkeypatch.setattr(waveform, "corner_shape", lambda name, **_: waveform.judge_shape())
    monkeypatch.setattr(tables, "characterise_set", lambda cells, *args, **kwargs: (
        {cell.name: (None, [f"{cell.name} planted miss"]) for cell in cells}, None))
    result = tables.build_corner(corner, cell_set, only=("ifvt_inv_1",))
    kept = sorted(path.name for path in folder.glob("*.lib"))
    record = (records / "misses.json").read_text()
    print(f"left after a narrow rebuild of ifvt_inv_1: {kept}; misses.json {record}")
    assert kept == ["ifvt_inv_4.lib"] and (records / "ifvt_inv_4.json").is_file()
    assert '"kept"' in record and "planted miss" in record
    assert list(result["misses"]) == ["ifvt_inv_1"]
    # Name only that cell, since another cell of the corner is still written
    assert f"ifvt_inv_1/{corner}" in record
    with pytest.raises(circuit.CircuitError):
        tables.build_corner(corner, cell_set, only=("ifvt_nocell_1",))


def test_points_needed_follow_the_square_law_just_past_the_target():
    target = tables.REFINE_TARGET
    axis = [1.0, 2.0, 3.0, 4.0]
    # Keep an interval at the target, cut one just past it in two, and one at 16 times it in four
    ratios = [target, target * 1.001, target * 16]
    needed = tables.points_needed(axis, ratios)
    print(f"ratios {ratios}: {needed} points for a 4-point axis")
    assert needed == 4 + 1 + 3
    assert tables.points_needed(axis, [target * 16.1, 0, 0]) == 4 + 4


def test_refinement_stops_before_solving_a_grid_past_the_cap(monkeypatch):
    # Make every midpoint miss by 100 times the target, 10 parts an interval: a 7-point axis
    # needs 61 points and is halved once, a 13-point axis needs 121 and stops there
    solved = []

    class Points:
        misses = []
        needed = {}
        capped = {}
        range_ends = []

        def grid(self, slews, loads):
            solved.append(len(slews))
            values = np.outer(np.arange(len(slews)), np.ones(len(loads)))
            return {(0, "rise"): {"delay": values * PS, "slew": values * PS}}

        def solve(self, pairs):
            pass

        def prune(self):
            pass
    points = Points()
    def ratio(coarse, fine, along, where):
        rows, columns = coarse[(0, "rise")]["delay"].shape
        shape = {0: (rows - 1, columns), 1: (rows, columns - 1), None: (rows - 1, columns - 1)}[along]
        return np.full(shape, 100 * tables.REFINE_TARGET), {
            "ratio": 100 * tables.REFINE_TARGET, "arc": (0, "rise"), "kind": "delay",
            "slew": 1e-9, "load": 1e-15, "table": 1e-12, "solver": 2e-12}
    monkeypatch.setattr(tables, "_interpolation_ratio", ratio)
    slews = [1e-9 * k for k in range(1, 8)]
    loads = [1e-15 * k for k in range(1, 8)]
    tables.refine_axes(points, slews, loads, cap=64, fixed=True)
    print(f"grids solved: {solved}; miss: {points.misses[-1]}")
    assert solved == [7, 6, 7, 6, 13, 12, 13, 12]
    assert "at least 121 points needed" in points.misses[-1]


def test_a_cell_listed_as_left_out_is_recorded_and_not_built(monkeypatch, tmp_path):
    corner = "tt_025C_1v00"
    cell_set = tables.CellSet("own", ("ifvt_inv_1", "ifvt_inv_4"), "cells", str(tmp_path))
    monkeypatch.setattr(settings, "LEFT_OUT", {corner: {"ifvt_inv_4": "planted figure"}})
    monkeypatch.setattr(tables, "probe_slews", lambda corner, cells, shape: (1e-11, 1e-9))
    monkeypatch.setattr(waveform, "corner_shape", lambda name, **_: waveform.judge_shape())
    built = []

    def characterise_set(cells, *args, **kwargs):
        built.extend(cell.name for cell in cells)
        return {cell.name: (None, ["not built here"]) for cell in cells}, None
    monkeypatch.setattr(tables, "characterise_set", characterise_set)
    result = tables.build_corner(corner, cell_set)
    print(f"characterised {built}; misses {result['misses']}")
    assert built == ["ifvt_inv_1"]
    assert result["misses"]["ifvt_inv_4"] == ["left out for a measured miss: planted figure"]


def test_a_corner_left_out_in_ci_is_recorded_whole_and_not_built(monkeypatch, tmp_path):
    corner = "tt_025C_1v00"
    cell_set = tables.CellSet("own", ("ifvt_inv_1", "ifvt_inv_4"), "cells", str(tmp_path))
    calls = []
    monkeypatch.setattr(tables, "probe_slews", lambda *args: calls.append("probe"))
    monkeypatch.setattr(tables, "characterise_set",
                        lambda *args, **kwargs: calls.append("characterise"))
    monkeypatch.setattr(waveform, "corner_shape", lambda name, **_: waveform.judge_shape())
    result = tables.build_corner(corner, cell_set, left_out="planted figure")
    record = json.loads((tmp_path / "tables" / corner / "misses.json").read_text())
    print(f"calls {calls}; record {record['ifvt_inv_1']}")
    assert calls == [] and result["written"] == []
    for name in ("ifvt_inv_1", "ifvt_inv_4"):
        assert result["misses"][name] == ["left out whole in CI, not built: planted figure"]
        # Expect the whole corner's rows, not the cell's
        assert record[name]["pending"] == [f"ci:liberty:{corner}/present", f"ifvt:liberty:{corner}/present"]


def test_a_point_solves_the_states_worst_at_its_neighbours(monkeypatch):
    # Make B=0 C=1 the slower state below 60 ps and B=1 C=1 above: a point between
    # 50 and 55 ps solves only the first, a point between 55 and 70 ps both
    cell = synthetic("!(A&(B|C))", inputs=("A", "B", "C"))
    solved = []
    monkeypatch.setattr(solver, "transient", slower_state_transient(cell, solved))
    points = tables.PointSolver(None, cell, CORNER, waveform.judge_shape())
    points.grid([50 * PS, 55 * PS, 70 * PS], [LOAD])
    points.prune()
    found = {}
    for middle in (52.5 * PS, 62.5 * PS):
        solved.clear()
        points.solve([(middle, LOAD)])
        found[middle] = sorted({row[2] for row in solved if row[0] == "A"})
    print(f"states of arc A solved between 50 and 55 ps: {found[52.5 * PS]}; "
          f"between 55 and 70 ps: {found[62.5 * PS]}")
    assert found[52.5 * PS] == [(0, 1)]
    assert found[62.5 * PS] == [(0, 1), (1, 1)]
