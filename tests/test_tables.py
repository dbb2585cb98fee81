"""Table build tests: worst-of, interpolation ratio, probe span, pending rows

The solver and the slew probe are replaced by hand-made results, so these
tests need no LUT and no ngspice. Run with
    build/venv/bin/python -m pytest -q -s tests/test_tables.py
"""
import numpy as np
import pytest

from ifvtlut import circuit, kit, settings, solver, tables, waveform
from ifvtlut.cellgen import HD_MATCH, kit_names
from ifvtlut.circuit import Cell

CORNER = kit.parse_corner("tt_025C_1v00")
SLEW, LOAD = 50e-12, 5e-15
PS = 1e-12


def synthetic(function, inputs=("A", "B"), name="synthetic"):
    """A cell with no devices, only inputs, output Y and its function."""
    inputs = list(inputs)
    return Cell(name, inputs + ["Y"], [], inputs=inputs, outputs=["Y"], functions={"Y": function})


def fake_transient(cell, figures):
    """A solver.transient that answers each row from figures[(edge, side levels)].

    figures maps the input edge and the side levels (a tuple in input order)
    to (delay, slew, energy); the output edge follows the cell's function.
    """
    def transient(network, stimulus, output=None, workers=None):
        count = len(stimulus.vdd)
        others = [name for name in cell.inputs if name != stimulus.related]
        rows = []
        for position in range(count):
            edge = int(stimulus.edge[position])
            side = tuple(int(stimulus.side[name][position]) for name in others)
            levels = dict(zip(others, side))
            before = circuit.evaluate(cell.functions[output], {**levels, stimulus.related: edge < 0})
            rows.append((*figures[(edge, side)], 1 if not before else -1))
        delay, slew, energy, out_edge = (np.array(column) for column in zip(*rows))
        zeros = np.zeros(count)
        return solver.Result(delay=delay, slew=slew, output_edge=out_edge, energy=energy,
                             input_charge=zeros, input_charge_half=zeros, leakage_start=zeros,
                             leakage_end=zeros, steps=np.ones(count, dtype=int),
                             miss=np.full(count, "", dtype=object), dc_start=zeros[:, None],
                             dc_end=zeros[:, None], end_time=zeros)
    return transient


def solve_one_point(monkeypatch, cell, figures):
    monkeypatch.setattr(solver, "transient", fake_transient(cell, figures))
    points = tables.PointSolver(None, cell, CORNER, waveform.judge_shape())
    found = points.grid([SLEW], [LOAD])
    assert not points.misses, points.misses
    return {key: {kind: (value[0, 0] if kind != "state" else value) for kind, value in item.items()}
            for key, item in found.items()}


# Worst over side states and input edges

@pytest.mark.parametrize("worse", (0, 1))
def test_worst_side_state_keeps_the_larger_delay(monkeypatch, worse):
    # Ignore B in Y = !A, so both side states of B give the same edges
    cell = synthetic("!A")
    slow, fast = 30 * PS, 20 * PS
    figures = {}
    for level in (0, 1):
        # Give the faster state the larger slew, so delay and slew come from different states
        delay, slew, energy = (slow, 40 * PS, 7e-15) if level == worse else (fast, 55 * PS, 3e-15)
        figures[(1, (level,))] = (delay, slew, energy)
        figures[(-1, (level,))] = (delay + 1 * PS, slew + 1 * PS, energy + 1e-15)
    found = solve_one_point(monkeypatch, cell, figures)
    fall, rise = found[(0, "fall")], found[(0, "rise")]
    print(f"slower state B={worse}: fall delay {fall['delay'] / PS:.1f} ps, slew "
          f"{fall['slew'] / PS:.1f} ps, energy {fall['energy']:.3g} J, state '{fall['state']}', "
          f"rise delay {rise['delay'] / PS:.1f} ps, state '{rise['state']}'")
    assert fall["delay"] == slow and fall["slew"] == 55 * PS and fall["energy"] == 7e-15
    assert fall["state"] == f"B={worse}, input rise"
    assert rise["delay"] == slow + PS and rise["slew"] == 56 * PS and rise["energy"] == 8e-15
    assert rise["state"] == f"B={worse}, input fall"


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
        count = len(stimulus.vdd)
        delay = np.array([delay_of(s, l) for s, l in zip(stimulus.slew, stimulus.load)])
        zeros = np.zeros(count)
        return solver.Result(delay=delay, slew=0.5 * delay + 10 * PS, output_edge=-stimulus.edge,
                             energy=zeros, input_charge=zeros, input_charge_half=zeros,
                             leakage_start=zeros, leakage_end=zeros,
                             steps=np.ones(count, dtype=int), miss=np.full(count, "", dtype=object),
                             dc_start=zeros[:, None], dc_end=zeros[:, None], end_time=zeros)
    return transient


def bent_delay(slew, load):
    """A delay with a sharp bend near 8 ns of input slew, linear in load."""
    return 50 * PS + 100 * PS * np.exp(-((slew - 8e-9) / 2.5e-9) ** 2) + 1e4 * load


def refine(monkeypatch, cap):
    monkeypatch.setattr(solver, "transient", curved_transient(bent_delay))
    cell = synthetic("(!A)", inputs=("A",))
    points = tables.PointSolver(None, cell, CORNER, waveform.judge_shape())
    slews = [value * 1e-9 for value in tables.geometric(0.3, 20.0)]
    loads = [value * 1e-12 for value in tables.geometric(0.0005, 0.07)]
    slews, loads, _ = tables.refine_axes(points, slews, loads, cap)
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

    def probe(network, cell, arc, probe_vdds, slews, loads, shape):
        # Answer each (supply, load) case of the batch
        count = len(vdds)
        assert list(probe_vdds) == vdds + vdds and len(loads) == 2 * count
        kinds = ["light" if load == lightest[cell.name] else "heavy" for load in loads]
        assert kinds == ["light"] * count + ["heavy"] * count
        return np.concatenate([answers[(cell.name, "light")], answers[(cell.name, "heavy")]])
    monkeypatch.setattr(tables, "_probe", probe)
    monkeypatch.setattr(solver, "Network", lambda cell, process, temp: None)
    for order in (cells, cells[::-1]):
        low, high = tables.probe_span(order, "tt", 25, vdds, waveform.judge_shape())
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
