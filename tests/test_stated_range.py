"""Stated range of a corner library"""
import copy
import math

import numpy as np
import pytest

from conftest import solver_result
from ifvtlut import cellgen, index, kit, liberty, solver, tables, waveform
from ifvtlut.circuit import Cell

CORNER = kit.parse_corner("tt_125C_0v50")
PS, NS, FF = 1e-12, 1e-9, 1e-15
SLEWS = [value * NS for value in index.geometric(0.3, 20.0)]
LOADS = [value * 1e-12 for value in index.geometric(0.0005, 0.07)]


def inverter(name="synthetic"):
    """A cell with no devices, input A and output Y = !A."""
    return Cell(name, ["A", "Y"], [], inputs=["A"], outputs=["Y"], functions={"Y": "(!A)"})


def fake_transient(delay_of, slew_of=None, capped_above=None, charge=2 * FF):
    """A solver.transient for Y = !A from delay_of(slew, load) and slew_of(slew, load, cell).

    Rows whose input slew passes capped_above miss at the step cap; the
    related input draws charge times half the swing up to its 50 % point.
    """
    def transient(network, stimulus, output=None, workers=None):
        name = getattr(getattr(network, "cell", None), "name", "synthetic")
        delay = np.array([delay_of(s, l) for s, l in zip(stimulus.slew, stimulus.load)])
        slew = (np.array([slew_of(s, l, name) for s, l in zip(stimulus.slew, stimulus.load)])
                if slew_of else 0.5 * delay + 10 * PS)
        result = solver_result(delay, slew, -stimulus.edge)
        result.input_charge_half = stimulus.edge * charge * CORNER.vdd / 2
        result.capped = np.zeros(len(delay), dtype=bool)
        if capped_above is not None:
            capped = np.asarray(stimulus.slew) > capped_above
            result.capped = capped
            result.miss = np.where(capped, "step error not met within 20000 steps: planted",
                                   result.miss).astype(object)
            result.delay = np.where(capped, np.nan, result.delay)
            result.slew = np.where(capped, np.nan, result.slew)
        return result
    return transient


def smooth_delay(slew, load):
    return 50 * PS + 0.3 * slew + 1e4 * load


def crossing_delay(slew, load):
    """A delay that falls steeply through zero past 8 ns of input slew."""
    return 50 * PS - 30 * PS * np.exp((slew - 8 * NS) / (0.3 * NS)) + 1e4 * load


def refine(monkeypatch, transient, cap=64, fixed=False, slews=SLEWS, loads=LOADS):
    monkeypatch.setattr(solver, "transient", transient)
    points = tables.PointSolver(None, inverter(), CORNER, waveform.judge_shape())
    slews, loads, found = tables.refine_axes(points, slews, loads, cap, fixed)
    print(f"refined to {len(slews or [])} slews ending at "
          f"{slews[-1] / NS if slews else float('nan'):.4g} ns, {len(loads)} loads; "
          f"ends {[item['reason'][:60] for item in points.range_ends]}; misses {points.misses}")
    return points, slews, loads


def midpoints_hold(delay_of, slews, load):
    """Whether linear interpolation at each slew midpoint holds REFINE_TARGET of the bound."""
    for low, high in zip(slews[:-1], slews[1:]):
        middle = 0.5 * (low + high)
        guess = 0.5 * (delay_of(low, load) + delay_of(high, load))
        bound = max(0.05 * abs(delay_of(middle, load)), 2 * PS)
        if abs(guess - delay_of(middle, load)) > tables.REFINE_TARGET * bound:
            return False
    return True


# Range of one table

def test_a_table_that_meets_its_target_everywhere_keeps_its_full_range(monkeypatch):
    points, slews, loads = refine(monkeypatch, fake_transient(smooth_delay))
    assert not points.misses and not points.range_ends
    assert slews[-1] == SLEWS[-1] and loads[-1] == LOADS[-1]


def test_a_table_that_misses_past_a_slew_ends_below_it(monkeypatch):
    points, slews, loads = refine(monkeypatch, fake_transient(crossing_delay), cap=20)
    assert not points.misses
    assert len(points.range_ends) >= 1 and "target unmet" in points.range_ends[0]["reason"]
    assert slews[-1] < 8 * NS and len(slews) <= 20
    assert midpoints_hold(crossing_delay, slews, loads[0])
    # Expect the same table to miss where its range is fixed
    points, _, _ = refine(monkeypatch, fake_transient(crossing_delay), cap=20, fixed=True)
    assert len(points.misses) == 1 and "target unmet" in points.misses[0]


def test_a_point_past_the_step_cap_ends_the_range_below_it_and_is_no_miss(monkeypatch):
    limit = 5 * NS
    points, slews, loads = refine(monkeypatch, fake_transient(smooth_delay, capped_above=limit))
    assert not points.misses
    assert slews[-1] < limit and all(value < limit for value in slews)
    assert "step cap" in points.range_ends[0]["reason"] and "planted" in points.range_ends[0]["reason"]
    # Expect a capped point inside a fixed range to miss
    points, _, _ = refine(monkeypatch, fake_transient(smooth_delay, capped_above=limit), fixed=True)
    assert len(points.misses) == 1 and "inside the stated range" in points.misses[0]


def test_a_step_cap_below_the_second_slew_point_holds_nothing(monkeypatch):
    points, _, _ = refine(monkeypatch, fake_transient(smooth_delay, capped_above=0.5 * NS))
    assert len(points.misses) == 1 and "no slew interval is held" in points.misses[0]


def test_the_fitting_prefix_drops_the_intervals_past_the_cap():
    slews = [1.0, 2.0, 3.0, 4.0, 5.0]
    loads = [1.0, 2.0]
    target = tables.REFINE_TARGET
    # Make the last slew interval need 100 parts and the others meet the target
    ratio_slew = np.array([[0.1], [0.1], [0.1], [target * 100 ** 2]]) * np.ones((1, 2))
    ratio_load = np.full((5, 1), 0.1)
    ratio_centre = np.full((4, 1), 0.1)
    k = tables.fitting_prefix(slews, loads, ratio_slew, ratio_load, ratio_centre, cap=20)
    print(f"prefix ends at slew index {k}")
    assert k == 3
    # Expect no prefix where the first interval alone needs too many points
    ratio_slew[0] = target * 100 ** 2
    assert tables.fitting_prefix(slews, loads, ratio_slew, ratio_load, ratio_centre, cap=20) is None


# max_capacitance

def linear_slew(gain):
    """Output slew of 0.5 of the input slew plus gain per farad of load."""
    return lambda slew, load, name: 0.5 * slew + gain * load


@pytest.mark.parametrize("root_share", (0.3, 0.97))
def test_max_capacitance_lands_just_inside_the_root(monkeypatch, root_share):
    # Put the root in a middle interval of the load axis and in its last one
    stated = 10 * NS
    root = LOADS[0] + root_share * (LOADS[-1] - LOADS[0])
    gain = 0.5 * stated / root
    monkeypatch.setattr(solver, "transient", fake_transient(smooth_delay, linear_slew(gain)))
    points = tables.PointSolver(None, inverter(), CORNER, waveform.judge_shape())
    axis = [value for value in SLEWS if value < stated] + [stated]
    load, slew, text = tables.max_capacitance(points, axis, LOADS, stated)
    print(f"root {root / FF:.5g} fF: max_capacitance {load / FF:.5g} fF, worst slew "
          f"{slew / NS:.5g} ns ({text})")
    assert load <= root and slew <= stated
    assert slew >= tables.RANGE_SLEW_CLOSE * stated
    assert math.isclose(slew, 0.5 * stated + gain * load, rel_tol=1e-9)


def test_max_capacitance_is_the_whole_load_range_where_the_slew_stays_inside(monkeypatch):
    stated = 10 * NS
    gain = 0.4 * stated / LOADS[-1]
    monkeypatch.setattr(solver, "transient", fake_transient(smooth_delay, linear_slew(gain)))
    points = tables.PointSolver(None, inverter(), CORNER, waveform.judge_shape())
    axis = [value for value in SLEWS if value < stated] + [stated]
    load, _, text = tables.max_capacitance(points, axis, LOADS, stated)
    assert load == LOADS[-1] and text == "the hd load range"


def test_max_capacitance_is_none_where_the_lightest_load_passes(monkeypatch):
    stated = 10 * NS
    gain = 0.6 * stated / LOADS[0]
    monkeypatch.setattr(solver, "transient", fake_transient(smooth_delay, linear_slew(gain)))
    points = tables.PointSolver(None, inverter(), CORNER, waveform.judge_shape())
    axis = [value for value in SLEWS if value < stated] + [stated]
    load, slew, _ = tables.max_capacitance(points, axis, LOADS, stated)
    assert load is None and slew > stated


def test_worst_output_slew_takes_the_greater_edge_in_both_orders(monkeypatch):
    for faster in (1, -1):
        def transient(network, stimulus, output=None, workers=None, faster=faster):
            slew = np.where(np.asarray(stimulus.edge) == faster, 1 * NS, 3 * NS)
            return solver_result(np.full(len(slew), 10 * PS), slew, -stimulus.edge)
        monkeypatch.setattr(solver, "transient", transient)
        points = tables.PointSolver(None, inverter(), CORNER, waveform.judge_shape())
        worst = tables.worst_output_slew(points, [1 * NS, 2 * NS], 1 * FF)
        print(f"faster input edge {faster:+d}: worst output slew {worst / NS:g} ns")
        assert worst == 3 * NS


# Usability floor and the whole set

class Network:
    """A stand-in for solver.Network that only names its cell."""

    def __init__(self, cell, process, temp):
        self.cell = cell


def characterise_pair(monkeypatch, gains, charges, capped=None):
    """characterise_set on two synthetic inverters with the given slew gains and pin charges."""
    def slew_of(slew, load, name):
        return 0.5 * slew + gains[name] * load

    def transient(network, stimulus, output=None, workers=None):
        name = network.cell.name
        result = fake_transient(smooth_delay, slew_of, (capped or {}).get(name),
                                charges[name])(network, stimulus, output)
        return result
    monkeypatch.setattr(solver, "transient", transient)
    monkeypatch.setattr(solver, "Network", Network)
    monkeypatch.setattr(tables, "leakage_states", lambda network, cell, vdd: (
        [{"when": "!A", "value": 1.0}, {"when": "A", "value": 2.0}], []))
    monkeypatch.setattr(kit, "hd_cell", lambda name: {"area": 3.75, "loads": [0.0005, 0.07]})
    monkeypatch.setattr(cellgen, "hd_short", lambda name: name)
    cells = [inverter(name) for name in gains]
    index_1 = [value / NS for value in SLEWS]
    index_2 = {cell.name: [value * 1e12 for value in LOADS] for cell in cells}
    found, summary = tables.characterise_set(cells, CORNER, index_1, index_2,
                                             waveform.judge_shape())
    print(f"stated {summary['max_transition']} ns, floor {summary['floor']} pF; "
          + "; ".join(f"{name}: {item[1] or item[0]['index_2'][-1]}" for name, item in found.items()))
    return found, summary


@pytest.mark.parametrize("order", ("weak first", "strong first"))
def test_a_cell_just_past_the_floor_is_left_out_and_one_just_inside_kept(monkeypatch, order):
    stated = SLEWS[-1]
    floor = 4 * 3 * FF
    # Put the weak cell's root just below the floor and the strong one's just above it
    gains = {"weak": 0.5 * stated / (floor * 0.999), "strong": 0.5 * stated / (floor * 1.02)}
    charges = {"weak": 3 * FF, "strong": 2 * FF}
    if order == "strong first":
        gains = dict(reversed(list(gains.items())))
    found, summary = characterise_pair(monkeypatch, gains, charges)
    assert summary["largest_input"][:2] == ["weak", "A"]
    assert math.isclose(summary["floor"] * 1e-12, floor, rel_tol=1e-9)
    assert found["weak"][0] is None and "usability floor unmet" in found["weak"][1][0]
    assert "output slew" in found["weak"][1][0]
    strong = found["strong"][0]
    assert strong is not None and strong["index_2"][-1] >= summary["floor"]
    assert strong["index_1"][-1] == pytest.approx(stated / NS)


@pytest.mark.parametrize("order", ("narrow first", "wide first"))
def test_the_corner_states_the_least_slew_any_cell_holds(monkeypatch, order):
    limit = 5 * NS
    gains = {"narrow": 1e-3 / FF * NS, "wide": 1e-3 / FF * NS}
    charges = {"narrow": 2 * FF, "wide": 2 * FF}
    capped = {"narrow": limit}
    if order == "wide first":
        gains = dict(reversed(list(gains.items())))
    found, summary = characterise_pair(monkeypatch, gains, charges, capped)
    held = max(value for value in SLEWS if value < limit) / NS
    assert summary["max_transition"] == pytest.approx(held)
    assert summary["binding"] == ["narrow"]
    for name in ("narrow", "wide"):
        assert found[name][1] == [] and found[name][0]["index_1"][-1] == pytest.approx(held)


# Consistency of a written set

def cell_tables(name, max_transition, worst_slew):
    """Checked tables of one cell whose slew index ends at max_transition (ns)."""
    slews = [max_transition / 4, max_transition / 2, max_transition]
    loads = [0.001, 0.002, 0.004]
    transition = [[worst_slew * (0.5 + 0.1 * i + 0.1 * j) for j in range(3)] for i in range(3)]
    transition[2][2] = worst_slew
    grid = [[0.1 * (1 + i + j) for j in range(3)] for i in range(3)]
    return {"cell": name, "corner": "tt_125C_0v50", "process": "tt", "vdd": 0.5, "temp": 125.0,
            "area": 3.75, "index_1": slews, "index_2": loads,
            "pins": {"A": {"direction": "input", "rise_capacitance": 0.002, "fall_capacitance": 0.002},
                     "Y": {"direction": "output", "function": "(!A)"}},
            "arcs": [{"pin": "Y", "related_pin": "A", "timing_sense": "negative_unate",
                      "timing_type": "combinational", "cell_rise": grid, "cell_fall": grid,
                      "rise_transition": transition, "fall_transition": copy.deepcopy(grid),
                      "rise_power": grid, "fall_power": grid}],
            "leakage": [{"when": "A", "value": 1.0}], "cell_leakage_power": 1.0,
            "slew_shares": [0.5, 0.9]}


def test_an_output_slew_just_past_max_transition_fails_and_just_inside_passes():
    liberty.check_range({"inv": cell_tables("inv", 20.0, 20.0 * 0.999)})
    with pytest.raises(liberty.LibertyError, match="passes the set's narrowest max_transition"):
        liberty.check_range({"inv": cell_tables("inv", 20.0, 20.0 * 1.001)})


@pytest.mark.parametrize("narrow_first", (True, False))
def test_a_set_with_unequal_limits_is_judged_by_the_narrowest(narrow_first):
    # Let the wide cell's slews pass the narrow cell's limit but not its own
    narrow, wide = cell_tables("narrow", 10.0, 5.0), cell_tables("wide", 20.0, 15.0)
    cells = {"narrow": narrow, "wide": wide} if narrow_first else {"wide": wide, "narrow": narrow}
    with pytest.raises(liberty.LibertyError, match=r"cell wide .* 10 ns \(cell narrow\)"):
        liberty.check_range(cells)
    liberty.check_range({"wide": wide})


def test_a_cut_library_states_the_set_span_and_reads_it_back(tmp_path):
    tables_record = cell_tables("inv", 20.0, 15.0)
    tables_record["range"] = {"full_slew": [1.0, 2547.0]}
    path = liberty.write_cell(tables_record, tmp_path / "inv.lib")
    text = path.read_text()
    assert ("stated range: input slews up to 20.0 ns of the set's own output slews from 1.0 to "
            "2547.0 ns") in text
    assert liberty.read(path)["full_slew"] == [1.0, 2547.0]
    merged = liberty.merge([path], tmp_path / "corner.lib", "tt_125C_0v50")
    assert liberty.read(merged)["full_slew"] == [1.0, 2547.0]


def test_a_garbled_stated_range_fails_to_read(tmp_path):
    tables_record = cell_tables("inv", 20.0, 15.0)
    tables_record["range"] = {"full_slew": [1.0, 2547.0]}
    path = liberty.write_cell(tables_record, tmp_path / "inv.lib")
    path.write_text(path.read_text().replace("from 1.0 to 2547.0 ns", "from 30.0 to 25.0 ns"))
    with pytest.raises(liberty.LibertyError, match="does not lie inside"):
        liberty.read(path)


def test_the_slew_axis_ends_below_the_first_interval_halving_cannot_fix():
    limit = tables.REFINE_TARGET * tables.REFINE_END_PARTS ** 2
    ratio_slew, ratio_load, ratio_centre = np.full((5, 3), 0.1), np.full((6, 2), 0.1), np.full((5, 2), 0.1)
    assert tables.hopeless_end(ratio_slew, ratio_load, ratio_centre) is None
    # Keep an interval just inside the limit and end below one just past it
    ratio_slew[1, 2] = limit * 0.999
    ratio_slew[3, 0] = limit * 1.001
    assert tables.hopeless_end(ratio_slew, ratio_load, ratio_centre) == 3
    # Take the first of a slew interval and a row past the limit, in both orders
    ratio_load[2, 1] = limit * 2
    assert tables.hopeless_end(ratio_slew, ratio_load, ratio_centre) == 1
    ratio_load[2, 1] = 0.1
    ratio_load[5, 0] = limit * 2
    ratio_centre[2, 1] = limit * 2
    print(f"limit {limit:g}: end {tables.hopeless_end(ratio_slew, ratio_load, ratio_centre)}")
    assert tables.hopeless_end(ratio_slew, ratio_load, ratio_centre) == 2


# The committed record

def test_the_committed_record_holds_the_ci_build_of_each_ci_corner():
    from conftest import ROOT
    from ifvtlut import judge, settings
    record = judge.read_record(tables.RANGE_RECORD)
    for corner in settings.CI_CORNERS:
        rows = {row["cell"]: row for row in tables.range_rows(ROOT / "build", [corner])}
        for cell, row in rows.items():
            held = record[(corner, cell)]
            print(f"{corner} {cell}: built present {row['present']} max_transition "
                  f"{row['max_transition_ns']} ns max_capacitance {row['max_capacitance_pf']} pF")
            assert bool(row["present"]) == (held.max_transition is not None), (corner, cell)
            if row["present"]:
                assert math.isclose(row["max_transition_ns"] * 1e-9, held.max_transition, rel_tol=1e-6)
                assert math.isclose(row["max_capacitance_pf"] * 1e-12, held.max_capacitance,
                                    rel_tol=1e-6)


def test_a_written_record_reads_back(tmp_path):
    from ifvtlut import judge
    rows = [row for row in judge_rows()]
    path = tables.write_range_record(rows, "planted command", "a planted build", tmp_path / "record.csv")
    record = judge.read_record(path)
    print(f"read back {len(record)} rows")
    assert len(record) == len(rows)


def judge_rows():
    """One row per grid corner and cell, every cell present, ranges that differ by corner."""
    from ifvtlut import settings
    for number, (temp, vdd) in enumerate((t, v) for t in settings.GRID_TEMP for v in settings.GRID_VDD):
        corner = kit.corner_name("tt", temp, vdd)
        for position, cell in enumerate(settings.CELLS):
            yield {"corner": corner, "cell": cell, "present": 1, "max_transition_ns": 10.0 + number,
                   "full_low_ns": 1.0, "full_high_ns": 100.0,
                   "max_capacitance_pf": 0.01 + 0.001 * position}


# Usability floor at tt_125C_0v50, from the CI build

FLOOR_CORNER = "tt_125C_0v50"
MEASURED = r"output slew (\S+) ns at (\S+) fF"


def test_the_floor_at_tt_125c_0v50_keeps_only_the_cells_that_drive_it():
    import json
    import re
    from conftest import ROOT
    from ifvtlut import circuit
    folder = ROOT / "build" / "tables" / FLOOR_CORNER
    for name in ("range.json", "misses.json"):
        assert (folder / name).is_file(), f"{folder / name} missing; make libs builds it"
    summary = json.loads((folder / "range.json").read_text())
    misses = json.loads((folder / "misses.json").read_text())
    stated, floor = summary["max_transition"], summary["floor"]
    print(f"{FLOOR_CORNER}: max_transition {stated:.4g} ns, floor {floor * 1e3:.4g} fF")
    for cell, item in summary["cells"].items():
        kept = (folder / f"{cell}.json").is_file()
        print(f"  {cell}: max_capacitance {item['max_capacitance']}, kept {kept}")
        if kept:
            assert item["max_capacitance"] >= floor
            continue
        reason = misses[cell]["reasons"][0]
        assert reason.startswith("usability floor unmet"), reason
        slew, load = (float(value) for value in re.search(MEASURED, reason).groups())
        assert slew > stated and math.isclose(load * 1e-3, floor, rel_tol=1e-3)
    # Solve one left-out cell's output slew at the floor again, at the stated slew
    cell = circuit.read_cell("ifvt_nand3_1")
    corner = kit.parse_corner(FLOOR_CORNER)
    points = tables.PointSolver(solver.Network(cell, corner.process, corner.temp), cell, corner,
                                waveform.corner_shape(FLOOR_CORNER))
    at_floor = tables._round_load_up(floor * 1e-12)
    again = tables.worst_output_slew(points, [stated * 1e-9], at_floor)
    recorded = float(re.search(MEASURED, misses[cell.name]["reasons"][0]).group(1))
    print(f"ifvt_nand3_1 at {at_floor / FF:.4g} fF and {stated:.4g} ns input: {again / NS:.4g} ns "
          f"again, {recorded:.4g} ns recorded over the whole slew axis")
    assert again > stated * 1e-9
    assert math.isclose(again / NS, recorded, rel_tol=0.02)


# Narrow rebuild inside a recorded range

def test_a_narrow_rebuild_keeps_the_recorded_range(monkeypatch):
    gains = {"kept": 1e-3 / FF * NS, "low": 1e-3 / FF * NS, "unnamed": 1e-3 / FF * NS}
    charges = {name: 2 * FF for name in gains}

    def transient(network, stimulus, output=None, workers=None):
        return fake_transient(smooth_delay, lambda s, l, n: 0.5 * s + gains[n] * l,
                              None, charges[network.cell.name])(network, stimulus, output)
    monkeypatch.setattr(solver, "transient", transient)
    monkeypatch.setattr(solver, "Network", Network)
    monkeypatch.setattr(tables, "leakage_states", lambda network, cell, vdd: (
        [{"when": "!A", "value": 1.0}], []))
    monkeypatch.setattr(kit, "hd_cell", lambda name: {"area": 3.75, "loads": [0.0005, 0.07]})
    monkeypatch.setattr(cellgen, "hd_short", lambda name: name)
    record = {"max_transition": 5.0, "full_slew": [0.3, 20.0], "floor": 0.008,
              "cells": {"kept": {"max_capacitance": 0.03}, "low": {"max_capacitance": 0.004}}}
    index_1 = [value / NS for value in SLEWS]
    index_2s = {name: [value * 1e12 for value in LOADS] for name in gains}
    found = tables.rebuild_in_range([inverter(name) for name in gains], CORNER, index_1, index_2s,
                                    waveform.judge_shape(), record)
    for name, (result, misses) in found.items():
        print(f"{name}: {misses or (result['index_1'][-1], result['index_2'][-1])}")
    kept = found["kept"][0]
    assert kept["index_1"][-1] == pytest.approx(5.0) and kept["index_2"][-1] == pytest.approx(0.03)
    assert kept["index_1"][0] == pytest.approx(0.3)
    for name in ("low", "unnamed"):
        assert found[name][0] is None and "left out in the build" in found[name][1][0]


# Zero crossings of a delay along the slew axis

class CrossingPoints:
    """The cache of a solved cell: delay columns on a slew and a load axis."""

    def __init__(self, columns, slews, loads):
        self.arcs = ["A->Y"]
        self.cache = {(slew, load): {} for slew in slews for load in loads}
        for (word, load), values in columns.items():
            for slew, value in zip(slews, values):
                self.cache[(slew, load)][(0, word)] = (value, 1e-9, 0.0, "input fall")


def test_crossing_columns_orders_by_the_first_crossing():
    slews, loads = [1e-9, 2e-9, 3e-9, 4e-9], [1e-15, 2e-15]
    for first, second in ((loads[0], loads[1]), (loads[1], loads[0])):
        points = CrossingPoints({("rise", first): [3e-9, 1e-9, -1e-9, -2e-9],
                                 ("rise", second): [3e-9, 2e-9, 1e-9, -1e-9],
                                 ("fall", first): [1e-9, 2e-9, 3e-9, 4e-9]}, slews, loads)
        found = tables.crossing_columns(points, slews, loads)
        print(f"crossings with the early column at {first * 1e15:g} fF: {found}")
        assert found == [(2, 0, "rise", first), (3, 0, "rise", second)]


def test_crossing_columns_takes_zero_and_negative_starts_and_skips_missing():
    slews, loads = [1e-9, 2e-9, 3e-9], [1e-15, 2e-15]
    points = CrossingPoints({("rise", loads[0]): [2e-9, 0.0, -1e-9],
                             ("fall", loads[0]): [-2e-9, -1e-9, 1e-9],
                             ("rise", loads[1]): [2e-9, math.nan, -1e-9]}, slews, loads)
    found = tables.crossing_columns(points, slews, loads)
    print(f"crossings: {found}")
    assert found == [(1, 0, "rise", loads[0]), (2, 0, "fall", loads[0])]
    assert tables.crossing_columns(CrossingPoints({}, slews, loads), slews, loads) == []
