"""Performance run tests: table points, worst differences, ratios and the report

The figures are checked on synthetic points against hand calculations, and
one cell is measured end to end on a 2 x 2 corner of its table, where the
solver is held against ngspice and ngspice's own time against the wall
time outside it. Run with
    build/venv/bin/python -m pytest -q -s tests/test_performance.py
"""
import math
import os
import subprocess
import sys
import time

import pytest

from conftest import ROOT
from ifvtlut import circuit, index, judge, kit, performance, waveform
from ifvtlut.performance import PerformanceError

CORNER = kit.parse_corner("tt_025C_1v00")
INDEX_1 = [0.01, 0.021544, 0.046416, 0.1, 0.21544, 0.46416, 1.0]


# Table points

@pytest.mark.parametrize("name, arcs, states, expected", (
    ("ifvt_inv_1", 1, 1, 98), ("ifvt_nand3_1", 3, 1, 294), ("ifvt_aoi22_1", 4, 3, 1176)))
def test_table_points_cover_every_arc_pair_edge_and_state(in_repo, name, arcs, states, expected):
    cell = circuit.read_cell(name)
    index_2 = performance.load_index(cell)
    points = performance.table_points(cell, CORNER, INDEX_1, index_2)
    print(f"{name}: {len(points)} points = {arcs} arcs x 49 pairs x 2 edges x {states} states")
    assert len(points) == expected == arcs * 49 * 2 * states
    keys = {(item["related"], item["slew"], item["load"], item["edge"], tuple(sorted(item["side"].items())))
            for item in points}
    assert len(keys) == len(points)
    assert sorted({item["slew"] for item in points}) == pytest.approx([value * 1e-9 for value in INDEX_1])
    assert sorted({item["load"] for item in points}) == pytest.approx([value * 1e-12 for value in index_2])
    assert all(item["vdd"] == 1.0 and item["temp"] == 25.0 for item in points)


def test_load_index_spans_the_hd_cells_loads(in_repo):
    # hd's inv_1 loads run from 0.0005 to 0.181284 pF
    index = performance.load_index(circuit.read_cell("ifvt_inv_1"))
    print(f"ifvt_inv_1 load index: {index} pF")
    assert index[0] == 0.0005 and index[-1] == pytest.approx(0.18128)
    assert index[3] == pytest.approx(math.sqrt(0.0005 * 0.181284), rel=1e-4)


def test_slew_index_is_the_probe_span_as_the_table_build_takes_it(monkeypatch):
    monkeypatch.setattr(index, "probe_slews", lambda corner, cells, shape: (10e-12, 1e-9))
    assert performance.starting_index(CORNER, [], None) == INDEX_1


# Worst difference

def scored(delay_reference, delay_model, slew_reference=1e-9, slew_model=1e-9):
    return {"cell": "ifvt_inv_1", "related": "A", "output": "Y", "side": {}, "edge": 1, "vdd": 1.0,
            "slew": 1e-10, "load": 1e-15, "ngspice_delay": delay_reference,
            "solver_delay": delay_model, "ngspice_slew": slew_reference, "solver_slew": slew_model}


def test_worst_difference_is_the_largest_share_of_the_bound_in_either_order():
    # 1 ns at +4 % is 0.8 of its 50 ps bound; 10 ps at +1.9 ps is 0.95 of its 2 ps bound
    large, small = scored(1e-9, 1.04e-9), scored(10e-12, 11.9e-12)
    for order in ((large, small), (small, large)):
        percent, picoseconds, share, item = performance.worst_difference(list(order), "delay")
        print(f"worst: {percent:+.3f} % ({picoseconds:+.3f} ps), {share:.3f} of the bound")
        assert item is small
        assert percent == pytest.approx(19.0) and picoseconds == pytest.approx(1.9)
        assert share == pytest.approx(0.95)


def test_worst_slew_is_read_from_the_slews():
    items = [scored(1e-9, 1e-9, 2e-9, 1.9e-9), scored(1e-9, 1.01e-9, 2e-9, 2.02e-9)]
    percent, picoseconds, _, item = performance.worst_difference(items, "slew")
    assert item is items[0] and percent == pytest.approx(-5.0) and picoseconds == pytest.approx(-100.0)


def test_a_solver_above_a_negative_ngspice_delay_is_slow():
    # ifvt_inv_4 at tt_n40C_0v50 printed -1.03 % for +7.57e+03 ps before the share of |ngspice|
    percent, picoseconds, _, _ = performance.worst_difference([scored(-735e-9, -727.43e-9)], "delay")
    print(f"ngspice -735 ns, solver -727.43 ns: {percent:+.3f} % ({picoseconds:+.4g} ps)")
    assert percent == pytest.approx(100 * 7.57 / 735) and picoseconds == pytest.approx(7570.0)


@pytest.mark.parametrize("reference, model", ((0.0, 1e-9), (math.nan, 1e-9), (1e-9, math.inf)))
def test_an_unusable_figure_fails(reference, model):
    with pytest.raises(PerformanceError) as caught:
        performance.worst_difference([scored(1e-9, 1e-9), scored(reference, model)], "delay")
    print(f"refused: {caught.value}")


@pytest.mark.parametrize("delay_model, slew_model, beyond, case", (
    (1.0499e-9, 2e-9, 0, "delay 4.99 % slow"),
    (1.0501e-9, 2e-9, 1, "delay 5.01 % slow"),
    (1e-9, 1.8999e-9, 1, "slew 5.01 % fast"),
    (1.0501e-9, 1.8999e-9, 1, "both past, one point"),
))
def test_points_beyond_the_bound_are_counted_once_each(delay_model, slew_model, beyond, case):
    items = [scored(1e-9, delay_model, 2e-9, slew_model), scored(10e-12, 11.99e-12, 2e-9, 2e-9)]
    print(f"{case}: {performance.beyond_bound(items)} beyond")
    assert performance.beyond_bound(items) == beyond


def test_no_points_fail():
    with pytest.raises(PerformanceError):
        performance.worst_difference([], "delay")


# Times and ratios

def test_summary_ratio_is_ngspice_analyses_over_the_solver():
    # ngspice 12.5 s with 0.5 s of model load, solver 3 s: analyses 12 s, ratio 4
    row = performance.summarise("ifvt_inv_1", "tt_025C_1v00", [scored(1e-9, 1.001e-9)], 3.0, 12.5,
                                0.5, 12.4)
    print(f"ratio {row['ratio']:.3f}, analyses {row['ngspice_analyses_s']:.3f} s")
    assert row["ngspice_analyses_s"] == pytest.approx(12.0) and row["ratio"] == pytest.approx(4.0)
    assert row["delay_pct"] == pytest.approx(0.1)


@pytest.mark.parametrize("solver_time, ngspice_time, load", ((0.0, 5.0, 0.5), (3.0, 0.5, 0.5),
                                                              (3.0, 0.4, 0.5)))
def test_unusable_times_fail(solver_time, ngspice_time, load):
    with pytest.raises(PerformanceError):
        performance.summarise("c", "k", [scored(1e-9, 1e-9)], solver_time, ngspice_time, load, 1.0)


def test_corner_totals_add_the_cells_and_take_the_ratio_of_the_sums():
    rows = [{"corner": "a", "points": 98, "beyond": 0, "solver_s": 2.0, "ngspice_analyses_s": 10.0,
             "ngspice_load_s": 0.5},
            {"corner": "a", "points": 294, "beyond": 3, "solver_s": 6.0, "ngspice_analyses_s": 6.0,
             "ngspice_load_s": 0.7},
            {"corner": "b", "points": 98, "beyond": 5, "solver_s": 1.0, "ngspice_analyses_s": 99.0,
             "ngspice_load_s": 0.5}]
    total = performance.totals(rows, "a")
    assert total["points"] == 392 and total["solver_s"] == 8.0 and total["beyond"] == 3
    assert total["ngspice_load_s"] == pytest.approx(1.2) and total["ratio"] == pytest.approx(2.0)
    with pytest.raises(PerformanceError):
        performance.totals(rows, "c")


def test_the_run_pins_itself_to_its_lowest_core():
    allowed = sorted(os.sched_getaffinity(0))
    code = ("import os; from ifvtlut import performance; core = performance.pin_one_core(); "
            "print(core, sorted(os.sched_getaffinity(0)))")
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True,
                          check=True)
    print(f"allowed {allowed}: {done.stdout.strip()}")
    assert done.stdout.split()[0] == str(allowed[0])
    assert done.stdout.strip().endswith(f"[{allowed[0]}]")


# Report

def test_report_names_the_run_and_every_cell(tmp_path, monkeypatch):
    monkeypatch.setattr(performance, "REPORT", tmp_path / "performance.md")
    item = scored(1e-9, 1.001e-9)
    rows = [performance.summarise(name, corner, [item], 2.0, 9.0, 0.5, 8.9)
            for corner in performance.CORNERS for name in ("ifvt_inv_1", "ifvt_nor2_1")]
    run = {"command": "python -m ifvtlut.performance", "commit": "abc1234", "date": "2026-12-21",
           "core": 3, "cores": 8, "load_start": "1.00 1.00 1.00", "load_end": "2.00 2.00 2.00"}
    performance.write(rows, {corner: (INDEX_1, 1.5) for corner in performance.CORNERS}, run)
    text = (tmp_path / "performance.md").read_text()
    print(text.splitlines()[2])
    assert "`python -m ifvtlut.performance` on commit abc1234, 2026-12-21" in text
    for corner in performance.CORNERS:
        for name in ("ifvt_inv_1", "ifvt_nor2_1", "all"):
            assert f"| {corner} | {name} |" in text
    # Each cell row: 2 s solver, 8.5 s of analyses, ratio 4.25
    assert "| tt_025C_1v00 | ifvt_inv_1 | 1 | 2.0 | 8.5 | 0.50 | 4.25 | +0.10 |" in text
    assert text.count("| 0 |\n") == 6


# One cell end to end on a 2 x 2 corner of its table

def test_one_cell_measured_end_to_end(in_repo, tmp_path, monkeypatch):
    monkeypatch.setattr(performance, "FOLDER", tmp_path)
    monkeypatch.setattr(performance, "load_index", lambda cell: [0.002, 0.02])
    cell = circuit.read_cell("ifvt_nor2_1")
    shape = waveform.corner_shape(CORNER.name)
    # Solve once first, so that neither timing below holds the kernel's compilation
    points = performance.table_points(cell, CORNER, [0.05, 0.2], [0.002, 0.02])
    judge.solve_points(points[:1], CORNER.temp, [cell], shape)
    print("performance: ifvt_nor2_1 at tt_025C_1v00, 2 x 2 points", flush=True)
    row = performance.measure_cell(cell, CORNER, [0.05, 0.2], shape)
    started = time.perf_counter()
    judge.solve_points(points, CORNER.temp, [cell], shape)
    again = time.perf_counter() - started
    print(f"solver {row['solver_s']:.3f} s in the run, {again:.3f} s timed again outside it")
    assert 0.5 * again < row["solver_s"] < 2 * again
    print({key: row[key] for key in ("points", "solver_s", "ngspice_s", "ngspice_load_s",
                                     "ngspice_own_total_s", "ratio", "delay_pct", "slew_pct")})
    assert row["points"] == 2 * 4 * 2
    # The solver lies within the gate bound of ngspice on these points
    assert abs(row["delay_pct"]) < 5 and abs(row["slew_pct"]) < 5
    # ngspice's own total lies within the process's wall time, and near it
    assert 0.5 * row["ngspice_s"] < row["ngspice_own_total_s"] <= row["ngspice_s"]
    assert (tmp_path / CORNER.name / cell.name / "session.out").is_file()
