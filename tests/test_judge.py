"""Unseen-point tests: scoring, drawing, slew placement, the session and its step rule"""
import dataclasses
import math
import re
import time

import pytest

from conftest import ROOT, deck_head, run_deck
from ifvtlut import cellgen, circuit, index, judge, kit, settings, spice, tables, waveform
from ifvtlut.spice import SpiceError

SAMPLE = ROOT / judge.SAMPLE
RECORD = ROOT / "tests" / "cases" / "stated_range.csv"
# Give points made by hand the limits of a point that a library claims
CLAIMED = {"corners": ["tt_025C_0v70", "tt_025C_0v80", "tt_125C_0v70", "tt_125C_0v80"],
           "slew": 100e-9, "load": 0.03e-12}


def point(reference, model, slew_reference=None, slew_model=None):
    """One scored point; the slew pair defaults to an exact match."""
    slew_reference = reference if slew_reference is None else slew_reference
    slew_model = slew_reference if slew_model is None else slew_model
    return {"cell": "ifvt_inv_1", "related": "A", "output": "Y", "side": {}, "edge": 1,
            "temp": 31.7, "vdd": 0.733, "slew": 50e-12, "load": 3e-15, "stated": CLAIMED,
            "ngspice_delay": reference, "solver_delay": model,
            "ngspice_slew": slew_reference, "solver_slew": slew_model}


def delay_row(rows):
    (row,) = [row for row in rows if row["kind"] == "delay"]
    return row


# Bound and worst pick

CASES = (
    # (name, ngspice delay, solver delay, passes)
    ("1 ns, 4.99 % slow", 1e-9, 1.0499e-9, True),
    ("1 ns, 5.01 % slow", 1e-9, 1.0501e-9, False),
    ("1 ns, 4.99 % fast", 1e-9, 0.9501e-9, True),
    ("1 ns, 5.01 % fast", 1e-9, 0.9499e-9, False),
    ("10 ps, 1.99 ps slow", 10e-12, 11.99e-12, True),
    ("10 ps, 2.01 ps slow", 10e-12, 12.01e-12, False),
    ("10 ps, 1.99 ps fast", 10e-12, 8.01e-12, True),
    ("10 ps, 2.01 ps fast", 10e-12, 7.99e-12, False),
)


@pytest.mark.parametrize("name, reference, model, passes", CASES, ids=[case[0] for case in CASES])
def test_bound_is_five_percent_or_two_picoseconds(name, reference, model, passes):
    row = delay_row(judge.score([point(reference, model)]))
    print(f"{name}: error {row['error_pct']:+.3f} % ({row['error_ps']:+.3f} ps), "
          f"bound {row['bound_ps']:.3f} ps, passed {row['passed']}")
    assert row["passed"] is passes
    assert row["bound_ps"] == pytest.approx(max(0.05 * reference, 2e-12) * 1e12)


def test_worst_picks_the_largest_error_against_its_bound():
    # Give the large delay the larger error but the smaller share of its bound (0.8 and 0.95)
    large = point(1e-9, 1.04e-9)
    small = point(10e-12, 11.9e-12)
    for order in ((large, small), (small, large)):
        rows = judge.score(list(order))
        top = judge.worst(rows)
        print(f"worst of {[round(row['error_ps'], 3) for row in rows]} ps: "
              f"{top['error_ps']:+.3f} ps against {top['bound_ps']:.3f} ps")
        assert top["ngspice_ns"] == pytest.approx(0.010) and top["kind"] == "delay"
        assert top["error_ps"] == pytest.approx(1.9)


def test_worst_of_no_rows_raises():
    with pytest.raises(judge.JudgeError):
        judge.worst([])


@pytest.mark.parametrize("reference, model, expected", (
    (-100e-12, -90e-12, 10.0), (-100e-12, -110e-12, -10.0), (100e-12, 110e-12, 10.0)))
def test_the_error_sign_says_slow_for_a_solver_above_ngspice(reference, model, expected):
    # Take the share of |ngspice|, so that a negative delay keeps the sign of the error
    row = delay_row(judge.score([point(reference, model, 1e-9)]))
    print(f"ngspice {reference * 1e12:+g} ps, solver {model * 1e12:+g} ps: {row['error_pct']:+.3f} % "
          f"({row['error_ps']:+.3f} ps)")
    assert row["error_pct"] == pytest.approx(expected)
    assert (row["error_pct"] > 0) == (row["error_ps"] > 0)


@pytest.mark.parametrize("value", (math.nan, math.inf, -math.inf))
@pytest.mark.parametrize("where", ("solver_delay", "ngspice_delay", "solver_slew", "ngspice_slew"))
def test_a_non_finite_value_raises(where, value):
    bad = point(1e-9, 1.01e-9)
    bad[where] = value
    with pytest.raises(judge.JudgeError) as caught:
        judge.score([point(1e-9, 1.0e-9), bad])
    print(f"{where} = {value}: {str(caught.value)[:60]}")


# Drawn temperatures and points

def test_drawn_temperatures_are_off_the_luts_and_repeat():
    first, second = judge.draw_temperatures(), judge.draw_temperatures()
    temps = settings.LUT_TEMPS["tt"]
    print(f"drawn temperatures: {first}")
    assert first == second
    assert len(first) == settings.UNSEEN_TEMPS == 8 and len(set(first)) == 8
    assert all(min(abs(value - temp) for temp in temps) >= 1.0 for value in first)
    assert all(temps[0] < value < temps[-1] for value in first)


@pytest.fixture(scope="module")
def root():
    """Run the module's tests from the checkout root, which the package reads by relative paths."""
    import os
    from conftest import ROOT
    old = os.getcwd()
    os.chdir(ROOT)
    yield ROOT
    os.chdir(old)


@pytest.fixture(scope="module")
def cells(root):
    return [circuit.read_cell(name) for name in settings.CELLS]


@pytest.fixture(scope="module")
def record():
    """The stated-range fixture, read once."""
    return judge.read_record(RECORD)


def test_each_arc_and_edge_has_one_point_a_temperature_at_one_of_its_states(cells, record):
    points = judge.draw_points(cells, record)
    temps = judge.draw_temperatures()
    arcs = [(cell, arc) for cell in cells for arc in circuit.arcs(cell)]
    unate = [item for item in arcs if item[1].sense != "non_unate"]
    print(f"{len(points)} points for {len(arcs)} arcs ({len(arcs) - len(unate)} non_unate) at "
          f"{len(temps)} temperatures")
    # Expect one point an input edge for a unate arc and one an output edge too for a non_unate one
    assert len(points) == 2 * (len(unate) + 2 * (len(arcs) - len(unate))) * settings.UNSEEN_TEMPS == 240
    for cell, arc in arcs:
        for edge in (1, -1):
            mine = [item for item in points if (item["cell"], item["related"], item["edge"])
                    == (cell.name, arc.related, edge)]
            per_temp = 1 if arc.sense != "non_unate" else 2
            assert sorted(item["temp"] for item in mine) == sorted(temps * per_temp)
            for item in mine:
                assert tuple(sorted(item["side"].items())) in arc.side_states
            if arc.sense == "non_unate":
                # Expect each temperature to hold one point of each output edge
                for temp in temps:
                    outputs = {circuit.evaluate(cell.functions[arc.output],
                                                {**item["side"], arc.related: int(edge > 0)})
                               for item in mine if item["temp"] == temp}
                    assert outputs == {False, True}, f"{arc.related} edge {edge} at {temp} C"
    # AOI22 has three states an arc, and the draw must use more than one
    drawn = {tuple(sorted(item["side"].items())) for item in points if item["cell"] == "ifvt_aoi22_1"}
    print(f"ifvt_aoi22_1: {len(drawn)} side states drawn")
    assert len(drawn) > 4


def test_sense_groups_split_a_non_unate_arc_by_output_edge(cells):
    mux2 = next(cell for cell in cells if cell.name == "ifvt_mux2_1")
    by_input = {arc.related: judge.sense_groups(mux2, arc) for arc in circuit.arcs(mux2)}
    print(f"ifvt_mux2_1 sense groups: {by_input}")
    assert by_input["A0"] == [[(("A1", 0), ("S", 0)), (("A1", 1), ("S", 0))]]
    # A rising S raises X with A0=0 A1=1 and lowers it with A0=1 A1=0
    assert by_input["S"] == [[(("A0", 0), ("A1", 1))], [(("A0", 1), ("A1", 0))]]


def test_mux2_a0_points_put_the_off_transmission_gate_at_minus_vdd(cells, record, luts):
    # Finding 1: with S low, the A1 transmission gate is off, and one of its
    # devices sees Vgs = -VDD at one end of each A0 edge, whichever A1 is
    from ifvtlut import solver
    import numpy as np
    mux2 = next(cell for cell in cells if cell.name == "ifvt_mux2_1")
    points = [item for item in judge.draw_points(cells, record)
              if item["cell"] == "ifvt_mux2_1" and item["related"] == "A0"]
    drawn = {item["side"]["A1"] for item in points}
    print(f"{len(points)} A0 to X points, A1 levels drawn {sorted(drawn)}")
    assert drawn == {0, 1} and all(item["side"]["S"] == 0 for item in points)
    # Solve one point of each A1 level and read the off gate's bias at both ends
    network = solver.Network(mux2, "tt", 25, luts)
    devices = {instance.name: instance for instance in mux2.instances}
    for a1 in (0, 1):
        item = next(point for point in points if point["side"]["A1"] == a1)
        vdd = item["vdd"]
        stimulus = solver.Stimulus(related="A0", vdd=np.array([vdd]), slew=np.array([50e-12]),
                                   load=np.array([2e-15]), edge=np.array([item["edge"]]),
                                   side={name: np.array([float(level)])
                                         for name, level in item["side"].items()},
                                   shape=waveform.judge_shape())
        result = solver.transient(network, stimulus, "X")
        assert result.miss[0] == ""
        off = devices["X8"] if a1 == 0 else devices["X9"]
        lowest = 0.0
        for state in (result.dc_start[0], result.dc_end[0]):
            level = {name: state[network.index[name]] for name in network.nodes}
            gate, ends = level[off.gate], (level[off.drain], level[off.source])
            # Take the source-referred Vgs in the stored frame, source at the end nearer the bulk rail
            if off.device.polarity > 0:
                vgs = gate - min(ends)
            else:
                vgs = -(gate - max(ends))
            lowest = min(lowest, vgs)
        print(f"A1={a1}: off device {off.name} ({off.device.name}) reaches Vgs {lowest:.4f} V "
              f"at VDD {vdd:.3f} V")
        assert lowest == pytest.approx(-vdd, abs=0.01 * vdd)


def test_the_draw_repeats_with_the_seed_and_changes_with_another(cells, record):
    first, second = judge.draw_points(cells, record), judge.draw_points(cells, record)
    other = judge.draw_points(cells, record, seed=settings.SEED_UNSEEN + 7)
    states = [tuple(sorted(item["side"].items())) for item in first if item["cell"] == "ifvt_aoi22_1"]
    other_states = [tuple(sorted(item["side"].items())) for item in other if item["cell"] == "ifvt_aoi22_1"]
    assert first == second
    assert states != other_states
    assert [item["vdd"] for item in first] != [item["vdd"] for item in other]


# Slew placement: index from 10 ps to 1 ns is 0.01, 0.021544, 0.046416, 0.1, ... ns

@pytest.mark.parametrize("draw, expected_ns, case", (
    (0.5, 0.1 * 1.03, "on the middle index point, stepped up 3 %"),
    (math.log10(0.1 * 1.019 / 0.01) / 2, 0.1 * 1.019 * 1.03, "1.9 % above an index point, stepped up"),
    (math.log10(0.1 * 1.021 / 0.01) / 2, 0.1 * 1.021, "2.1 % above an index point, kept"),
    (1.0, 0.99, "at the top, held under it"),
    (0.0, 0.01 * 1.03, "at the bottom, stepped up"),
))
def test_slew_lies_in_the_span_and_off_the_index(draw, expected_ns, case):
    value = judge.slew_in_span(draw, 10e-12, 1e-9)
    print(f"draw {draw:.4f} ({case}): {value * 1e9:.6g} ns, expected {expected_ns:.6g} ns")
    assert value == pytest.approx(expected_ns * 1e-9, rel=1e-4)


# Slew span between grid supplies

@pytest.mark.parametrize("vdds, expected, case", (
    ([1.1], [1.0, 1.2], "between two supplies"),
    ([1.0], [1.0], "on a supply"),
    ([0.55, 1.75], [0.5, 0.6, 1.6, 1.8], "in the first and the last interval"),
    ([1.75, 0.55], [0.5, 0.6, 1.6, 1.8], "in the other order"),
))
def test_bracketing_supplies_are_the_grid_neighbours(vdds, expected, case):
    chosen = judge.bracketing_supplies(vdds)
    print(f"{case}: {vdds} V gives {chosen}")
    assert chosen == pytest.approx(expected)


@pytest.mark.parametrize("vdd", (0.4999, 1.8001))
def test_a_supply_just_past_the_grid_fails(vdd):
    with pytest.raises(judge.JudgeError, match="outside the grid"):
        judge.bracketing_supplies([1.0, vdd])


@pytest.mark.parametrize("vdd, expected, case", (
    (1.1, 2e-9, "geometric mean halfway, by hand"),
    (1.0, 1e-9, "on the first supply"),
    (1.3, math.sqrt(4e-9 * 5e-9), "halfway in the last interval, by hand"),
    (1.4, 5e-9, "on the last supply"),
))
def test_log_interpolation_is_linear_in_log_slew(vdd, expected, case):
    value = judge.log_interpolate([1.0, 1.2, 1.4], [1e-9, 4e-9, 5e-9], vdd)
    print(f"{case}: {vdd} V gives {value:.6g} s, expected {expected:.6g} s")
    assert value == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("vdd, values, match", (
    (0.99, [1e-9, 4e-9, 5e-9], "outside the probed"),
    (1.41, [1e-9, 4e-9, 5e-9], "outside the probed"),
    (1.1, [1e-9, 0.0, 5e-9], "not positive"),
    (1.1, [1e-9, float("nan"), 5e-9], "not positive"),
))
def test_log_interpolation_past_the_ends_or_on_a_bad_span_fails(vdd, values, match):
    with pytest.raises(judge.JudgeError, match=match):
        judge.log_interpolate([1.0, 1.2, 1.4], values, vdd)


def test_interpolated_span_agrees_with_a_probe_at_the_supply(luts):
    """The span between grid supplies against a direct probe at 1.1 V.

    The 10 % bound catches a span read from the wrong supply or end; the
    error across the judge's points is up to 8 % above 0.6 V and 22 % at
    the low end just above 0.5 V.
    """
    from ifvtlut import index
    inverter = [circuit.read_cell("ifvt_inv_1")]
    shape = waveform.judge_shape()
    low, high = index.probe_span(inverter, "tt", 25, [1.0, 1.1, 1.2], shape)
    for name, values in (("low", low), ("high", high)):
        value = judge.log_interpolate([1.0, 1.2], [values[0], values[2]], 1.1)
        error = value / values[1] - 1
        print(f"{name} end at 1.1 V: interpolated {value * 1e9:.5g} ns, probed {values[1] * 1e9:.5g} ns, "
              f"{100 * error:+.2f} %")
        assert abs(error) < 0.10


# Stated range: the record, the bracketing corners and the limits

def test_the_fixture_record_reads_every_grid_corner_and_cell(record):
    whole = [corner for corner in judge.grid_corners()
             if not any(record[(corner, cell)].present for cell in settings.CELLS)]
    left_out = sorted((corner, cell) for (corner, cell), item in record.items()
                      if not item.present and corner not in whole)
    print(f"{RECORD.name}: {len(record)} rows, corners left out whole {whole}, cells left out {left_out}")
    assert len(record) == len(judge.grid_corners()) * len(settings.CELLS) == 180
    inverter = record[("tt_n40C_0v50", "ifvt_inv_1")]
    assert inverter.present and inverter.line == 58
    assert inverter.max_transition == pytest.approx(27.26e-9, rel=1e-12)
    assert inverter.max_capacitance == pytest.approx(0.0020775e-12, rel=1e-12)
    assert inverter.full_slew == pytest.approx((0.19e-9, 1414e-9), rel=1e-12)
    nand3 = record[("tt_n40C_0v50", "ifvt_nand3_1")]
    assert not nand3.present and nand3.max_transition is None and nand3.max_capacitance is None
    assert whole == ["tt_025C_0v50", "tt_125C_0v60", "tt_125C_0v50"]
    assert record[("tt_025C_0v50", "ifvt_mux2_1")].full_slew is None
    assert record[("tt_125C_0v50", "ifvt_mux2_1")].full_slew == pytest.approx((2.197e-9, 2547e-9))
    # Expect one max_transition a corner, and every corner's its own
    stated = {corner: {record[(corner, cell)].max_transition for cell in settings.CELLS
                       if record[(corner, cell)].present} for corner in judge.grid_corners()}
    assert all(len(values) == 1 for corner, values in stated.items() if corner not in whole)
    values = [value for values in stated.values() for value in values]
    assert len(values) == len(set(values)) == 27


PRESENT = ("tt_n40C_0v50", "ifvt_inv_1")
LEFT_OUT = ("tt_n40C_0v50", "ifvt_nand3_1")


def line_of(lines, corner, cell):
    """The position in lines of a corner's and cell's row."""
    return next(position for position, line in enumerate(lines) if line.startswith(f"{corner},{cell},"))


def set_field(corner, cell, column, value):
    """An edit that sets one field of one row; it returns the row's line number."""
    def edit(lines):
        position = line_of(lines, corner, cell)
        fields = lines[position].split(",")
        fields[tables.RANGE_COLUMNS.index(column)] = value
        lines[position] = ",".join(fields)
        return position + 1
    return edit


def set_line(position, text):
    def edit(lines):
        lines[position] = text
        return position + 1
    return edit


def repeat_row(lines):
    position = line_of(lines, "tt_n40C_0v50", "ifvt_inv_1")
    lines.insert(position + 1, lines[position])
    return position + 2


def drop_header(lines):
    del lines[2]
    return 3


def drop_last_field(lines):
    position = line_of(lines, *PRESENT)
    lines[position] = lines[position].rsplit(",", 1)[0]
    return position + 1


def drop_row(lines):
    del lines[line_of(lines, "tt_n40C_0v50", "ifvt_inv_1")]
    return None


def insert_line(text):
    def edit(lines):
        position = line_of(lines, "tt_n40C_0v50", "ifvt_inv_1")
        lines.insert(position, text)
        return position + 1
    return edit


HEADER = ",".join(tables.RANGE_COLUMNS)
RECORD_FAULTS = (
    # (case, edit of the fixture's lines that returns the line to name, words of the message)
    ("a renamed column", set_line(2, HEADER.replace("_pf", "_ff")), "expected the header"),
    ("columns in another order",
     set_line(2, HEADER.replace("full_low_ns,full_high_ns", "full_high_ns,full_low_ns")), "expected the header"),
    ("no header", drop_header, "expected the header"),
    ("a comment below the header", insert_line("# a late note"), "found 1"),
    ("a blank line", insert_line(""), "found 0"),
    ("a short row", drop_last_field, "found 6"),
    ("a long row", set_field(*PRESENT, "max_capacitance_pf", "0.002,"), "found 8"),
    ("an unknown corner", set_field(*PRESENT, "corner", "tt_025C_0v55"), "unknown corner"),
    ("a kit corner", set_field(*PRESENT, "corner", "ss_n40C_1v60"), "unknown corner"),
    ("an unknown cell", set_field(*PRESENT, "cell", "ifvt_xor2_1"), "unknown cell"),
    ("a repeated row", repeat_row, "repeats line 58"),
    ("a missing row", drop_row, "no row for tt_n40C_0v50 ifvt_inv_1"),
    ("present 2", set_field(*PRESENT, "present", "2"), "not 0 or 1"),
    ("present yes", set_field(*PRESENT, "present", "yes"), "not 0 or 1"),
    ("present empty", set_field(*PRESENT, "present", ""), "not 0 or 1"),
    ("present 1.0", set_field(*PRESENT, "present", "1.0"), "not 0 or 1"),
    ("a present row without max_transition", set_field(*PRESENT, "max_transition_ns", ""),
     "without max_transition_ns"),
    ("a present row without max_capacitance", set_field(*PRESENT, "max_capacitance_pf", ""),
     "without max_capacitance_pf"),
    ("a left-out row with max_transition", set_field(*LEFT_OUT, "max_transition_ns", "27.26"),
     "left-out cell with max_transition_ns"),
    ("a left-out row with max_capacitance", set_field(*LEFT_OUT, "max_capacitance_pf", "0.001"),
     "left-out cell with max_capacitance_pf"),
    ("a zero max_transition", set_field(*PRESENT, "max_transition_ns", "0"), "not a positive finite"),
    ("a negative max_transition", set_field(*PRESENT, "max_transition_ns", "-27.26"),
     "not a positive finite"),
    ("a NaN max_transition", set_field(*PRESENT, "max_transition_ns", "nan"), "not a positive finite"),
    ("an infinite max_transition", set_field(*PRESENT, "max_transition_ns", "inf"),
     "not a positive finite"),
    ("a word for max_transition", set_field(*PRESENT, "max_transition_ns", "ten"), "not a number"),
    ("a zero max_capacitance", set_field(*PRESENT, "max_capacitance_pf", "0"), "not a positive finite"),
    ("a NaN max_capacitance", set_field(*PRESENT, "max_capacitance_pf", "NaN"), "not a positive finite"),
    ("a negative full_low", set_field(*PRESENT, "full_low_ns", "-0.19"), "not a positive finite"),
    ("an infinite full_high", set_field(*PRESENT, "full_high_ns", "inf"), "not a positive finite"),
    ("a full_high without full_low", set_field(*PRESENT, "full_low_ns", ""), "not a number"),
    ("a full span upside down", set_field(*PRESENT, "full_low_ns", "2000"), "not below"),
    ("a max_transition unlike the corner's", set_field("tt_n40C_0v50", "ifvt_mux2_1", "max_transition_ns",
                                                       "27.27"), "differs from line 58"),
    ("a slew span unlike the corner's", set_field("tt_n40C_0v50", "ifvt_mux2_1", "full_high_ns", "1415"),
     "differs from line 58"),
)


@pytest.mark.parametrize("case, edit, words", RECORD_FAULTS, ids=[case[0] for case in RECORD_FAULTS])
def test_a_garbled_record_fails_and_names_the_line(tmp_path, case, edit, words):
    lines = RECORD.read_text().splitlines()
    line = edit(lines)
    path = tmp_path / "stated_range.csv"
    path.write_text("\n".join(lines) + "\n")
    where = re.escape(f"{path}: line {line}: ") if line else re.escape(f"{path}: ")
    with pytest.raises(judge.JudgeError, match=where + ".*" + re.escape(words)) as caught:
        judge.read_record(path)
    print(f"{case}: {str(caught.value).replace(str(tmp_path), '')}")


@pytest.mark.parametrize("case, text, line", (
    ("an empty file", "", 1), ("comments only", "# one\n# two\n", 3)))
def test_a_record_without_a_header_fails(tmp_path, case, text, line):
    path = tmp_path / "stated_range.csv"
    path.write_text(text)
    with pytest.raises(judge.JudgeError, match=f"line {line}: expected the header") as caught:
        judge.read_record(path)
    print(f"{case}: {str(caught.value).replace(str(tmp_path), '')}")


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(judge.JudgeError, match="stated-range record missing") as caught:
        judge.read_record(tmp_path / "stated_range.csv")
    print(str(caught.value).replace(str(tmp_path), ""))


# Expect the limits of the fixture's ifvt_mux2_1 rows, max_transition (ns) and max_capacitance (pF)
# tt_025C_0v70 110.2, 0.031374   tt_025C_0v80 132.4, 0.094641
# tt_125C_0v70  95.3, 0.029643   tt_125C_0v80 190.5, 0.08945    tt_n40C_0v50 27.26, 0.0019655
@pytest.mark.parametrize("temp, vdd, corners, slew_ns, load_pf, case", (
    (31.7, 0.733, ["tt_025C_0v70", "tt_025C_0v80", "tt_125C_0v70", "tt_125C_0v80"], 95.3, 0.029643,
     "between two temperatures and two supplies"),
    (25.0, 0.733, ["tt_025C_0v70", "tt_025C_0v80"], 110.2, 0.031374, "on a grid temperature"),
    (31.7, 0.8, ["tt_025C_0v80", "tt_125C_0v80"], 132.4, 0.08945, "on a grid supply"),
    (-40.0, 0.5, ["tt_n40C_0v50"], 27.26, 0.0019655, "on a grid corner"),
))
def test_the_bracketing_corners_and_their_least_limits(record, temp, vdd, corners, slew_ns, load_pf, case):
    limits = judge.stated_limits(record, "ifvt_mux2_1", temp, vdd)
    print(f"{case}: {temp:g} C, {vdd:g} V gives {limits['corners']}, slew up to "
          f"{limits['slew'] * 1e9:.6g} ns, load up to {limits['load'] * 1e12:.6g} pF")
    assert judge.bracketing_corners(temp, vdd) == limits["corners"] == corners
    assert limits["slew"] == pytest.approx(slew_ns * 1e-9, rel=1e-12)
    assert limits["load"] == pytest.approx(load_pf * 1e-12, rel=1e-12)


@pytest.mark.parametrize("temp, vdd", ((-40.1, 1.0), (125.1, 1.0), (25.0, 0.4999), (25.0, 1.8001)))
def test_a_point_outside_the_grid_has_no_bracket(temp, vdd):
    with pytest.raises(judge.JudgeError, match="outside the grid") as caught:
        judge.bracketing_corners(temp, vdd)
    print(f"{temp:g} C, {vdd:g} V: {caught.value}")


@pytest.mark.parametrize("lower_first", (True, False), ids=("smaller slew at 0.7 V", "smaller slew at 0.8 V"))
def test_the_least_of_unequal_limits_wins_in_either_order(record, lower_first):
    # Give one corner the smaller slew and the larger load and the other the reverse, so that
    # each limit comes from its own corner
    first, second = ("tt_025C_0v70", "tt_025C_0v80") if lower_first else ("tt_025C_0v80", "tt_025C_0v70")
    edited = dict(record)
    edited[(first, "ifvt_nor2_1")] = dataclasses.replace(
        record[(first, "ifvt_nor2_1")], max_transition=50e-9, max_capacitance=0.02e-12)
    edited[(second, "ifvt_nor2_1")] = dataclasses.replace(
        record[(second, "ifvt_nor2_1")], max_transition=70e-9, max_capacitance=0.01e-12)
    limits = judge.stated_limits(edited, "ifvt_nor2_1", 25.0, 0.75)
    print(f"{first} 50 ns and 0.02 pF, {second} 70 ns and 0.01 pF: slew up to "
          f"{limits['slew'] * 1e9:g} ns, load up to {limits['load'] * 1e12:g} pF")
    assert limits["slew"] == 50e-9 and limits["load"] == 0.01e-12


def test_a_corner_that_leaves_the_cell_out_states_nothing_for_it(record):
    # Ignore tt_125C_0v70, which leaves ifvt_nor2_1 out but states 95.3 ns for ifvt_mux2_1, the
    # least of the four corners. Give the left-out row limits below all others as well
    edited = dict(record)
    edited[("tt_125C_0v70", "ifvt_nor2_1")] = dataclasses.replace(
        record[("tt_125C_0v70", "ifvt_nor2_1")], max_transition=1e-12, max_capacitance=1e-18)
    for name, source in (("fixture", record), ("left-out row with limits", edited)):
        limits = judge.stated_limits(source, "ifvt_nor2_1", 31.7, 0.733)
        print(f"{name}: slew up to {limits['slew'] * 1e9:.6g} ns, load up to {limits['load'] * 1e12:.6g} pF")
        assert limits["slew"] == pytest.approx(110.2e-9, rel=1e-12)
        assert limits["load"] == pytest.approx(0.015663e-12, rel=1e-12)


def test_a_cell_left_out_at_all_four_corners_is_claimed_by_no_library(record):
    # Expect no holder, since tt_025C_0v50, tt_125C_0v50 and tt_125C_0v60 are left out whole
    # and tt_025C_0v60 leaves ifvt_inv_1 out
    limits = judge.stated_limits(record, "ifvt_inv_1", 51.5, 0.55)
    print(f"ifvt_inv_1 at 51.5 C, 0.55 V: {limits}")
    assert limits == {"corners": ["tt_025C_0v50", "tt_025C_0v60", "tt_125C_0v50", "tt_125C_0v60"],
                      "slew": None, "load": None}
    assert judge.stated_limits(record, "ifvt_nor2_1", 51.5, 0.55)["slew"] == pytest.approx(77.06e-9)


def test_a_record_without_the_cell_fails(record):
    with pytest.raises(judge.JudgeError, match="no row for ifvt_xor2_1"):
        judge.stated_limits(record, "ifvt_xor2_1", 31.7, 0.733)


# Draws inside the stated range

def hd_loads(cells):
    """Each cell's hd load index, in pF."""
    loads = {cell.name: kit.hd_cell(cellgen.hd_short(cell.name))["loads"] for cell in cells}
    return {name: index.geometric(values[0], values[-1]) for name, values in loads.items()}


def test_each_load_lies_below_the_least_stated_load_or_in_the_hd_index(cells, record):
    points = judge.draw_points(cells, record)
    loads = hd_loads(cells)
    free = [item for item in points if item["stated"]["load"] is None]
    cut = 0
    for item in points:
        axis, limit = loads[item["cell"]], item["stated"]["load"]
        top = axis[-1] if limit is None else min(axis[-1], limit * 1e12)
        cut += top < axis[-1]
        assert axis[0] * 1e-12 < item["load"] < top * 1e-12, judge.name_point(item)
        assert (item["stated"]["slew"] is None) == (limit is None)
    print(f"{len(points)} points, {cut} with the load span cut by the record, {len(free)} claimed by no "
          f"library: {[judge.name_point(item) for item in free]}")
    assert cut > 100
    for item in free:
        assert not any(record[(corner, item["cell"])].present for corner in item["stated"]["corners"])


def test_the_record_moves_no_draw_but_the_load(cells, record):
    # Let every corner hold every cell far beyond the hd index, so that the loads lie off the
    # hd index as before and every other draw matches the fixture's
    wide = {key: dataclasses.replace(item, present=True, max_transition=1.0, max_capacitance=1.0)
            for key, item in record.items()}
    narrow, loose = judge.draw_points(cells, record), judge.draw_points(cells, wide)
    loads = hd_loads(cells)
    keep = ("cell", "related", "output", "side", "edge", "temp", "vdd", "slew_draw")
    moved = sum(a["load"] != b["load"] for a, b in zip(narrow, loose))
    print(f"{len(narrow)} points: {moved} loads moved by the fixture's limits, no other draw")
    assert [[item[key] for key in keep] for item in narrow] == [[item[key] for key in keep] for item in loose]
    for item in loose:
        axis = loads[item["cell"]]
        assert min(abs(item["load"] * 1e12 / value - 1) for value in axis) >= 0.02 * (1 - 1e-9)
        assert item["stated"]["load"] == 1.0
    assert moved > 100


def test_a_cell_left_out_everywhere_is_counted_at_every_point(cells, record):
    edited = {key: (dataclasses.replace(item, present=False, max_transition=None, max_capacitance=None)
                    if key[1] == "ifvt_inv_1" else item) for key, item in record.items()}
    points = judge.draw_points(cells, edited)
    free = [item for item in points if item["stated"]["slew"] is None]
    inverters = [item for item in points if item["cell"] == "ifvt_inv_1"]
    print(f"ifvt_inv_1 left out everywhere: {len(free)} points claimed by no library, "
          f"{len(inverters)} of them inverter points")
    assert len(inverters) == 2 * settings.UNSEEN_TEMPS
    assert all(item["stated"]["slew"] is None and item["stated"]["load"] is None for item in inverters)


def fake_probe(low, high):
    """An index.probe_span that gives the same span (s) at every supply."""
    def probe(cells, process, temp, vdds, shape):
        return [low] * len(vdds), [high] * len(vdds)
    return probe


def test_each_slew_lies_below_the_least_stated_slew_or_in_the_probed_span(monkeypatch):
    monkeypatch.setattr(judge.index, "probe_span", fake_probe(10e-12, 1e-9))
    claimed = {**CLAIMED, "slew": 0.2e-9}
    free = {**CLAIMED, "slew": None, "load": None}
    loose = {**CLAIMED, "slew": 5e-9}
    draws = [k / 20 for k in range(21)]
    points = [{**point(1e-9, 1e-9), "slew_draw": draw, "stated": stated}
              for stated in (claimed, free, loose) for draw in draws]
    judge.place_slews(points, 31.7, [])
    for name, stated, top in (("stated 0.2 ns", claimed, 0.2e-9), ("no library", free, 1e-9),
                              ("stated 5 ns", loose, 1e-9)):
        slews = [item["slew"] for item in points if item["stated"] is stated]
        print(f"{name}: slews {min(slews) * 1e12:.4g} to {max(slews) * 1e12:.4g} ps, top {top * 1e12:g} ps")
        assert all(10e-12 < value < top for value in slews)
        assert max(slews) == pytest.approx(0.99 * top, rel=1e-4)


@pytest.mark.parametrize("share, passes", ((1 + 1e-6, True), (1.0, False), (0.5, False)),
                         ids=("just above the low end", "at the low end", "below the low end"))
def test_a_slew_span_top_just_above_its_low_end_passes_and_one_at_it_fails(monkeypatch, share, passes):
    monkeypatch.setattr(judge.index, "probe_span", fake_probe(2.197e-9, 2547e-9))
    # Take the low end as place_slews interpolates it, to the last bit
    supplies = judge.bracketing_supplies([0.733])
    low = judge.log_interpolate(supplies, [2.197e-9] * len(supplies), 0.733)
    items = [{**point(1e-9, 1e-9), "slew_draw": draw, "stated": {**CLAIMED, "slew": low * share}}
             for draw in (0.0, 0.5, 1.0)]
    if passes:
        judge.place_slews(items, 31.7, [])
        slews = [round(item["slew"] * 1e9, 7) for item in items]
        print(f"stated {low * share * 1e9:.7g} ns: slews {slews} ns")
        assert all(low < item["slew"] < low * share for item in items)
    else:
        with pytest.raises(judge.JudgeError, match="slew span of ifvt_inv_1 A to Y rise, 31.7 C, 0.733 V "
                                                   "ends at .* at or below its low end") as caught:
            judge.place_slews(items, 31.7, [])
        print(f"stated {low * share * 1e9:.7g} ns: {caught.value}")


@pytest.mark.parametrize("share, passes", ((1 + 1e-6, True), (1.0, False)),
                         ids=("just above the low end", "at the low end"))
def test_a_load_span_top_just_above_its_low_end_passes_and_one_at_it_fails(cells, record, share, passes):
    # State every load just above or at 0.5 fF, where each hd load index starts
    edited = {key: dataclasses.replace(item, max_capacitance=0.5e-15 * share) if item.present else item
              for key, item in record.items()}
    if passes:
        points = judge.draw_points(cells, edited)
        claimed = [item for item in points if item["stated"]["load"] is not None]
        print(f"stated {0.5 * share:.7g} fF: {len(claimed)} claimed loads from "
              f"{min(item['load'] for item in claimed) * 1e15:.7g} to "
              f"{max(item['load'] for item in claimed) * 1e15:.7g} fF")
        assert all(0.5e-15 < item["load"] < 0.5e-15 * share for item in claimed)
    else:
        with pytest.raises(judge.JudgeError, match="load span of .* at or below its low end") as caught:
            judge.draw_points(cells, edited)
        print(f"stated {0.5 * share:.7g} fF: {caught.value}")


@pytest.mark.parametrize("low, high", ((1.0, 1.001), (1.0, 1.01), (1.0, 1.03), (2.197, 15.73)))
def test_a_value_lies_inside_a_narrow_or_wide_span(low, high):
    values = [judge.value_in_span(share, low, high) for share in (0.0, 0.25, 0.5, 0.75, 1.0)]
    print(f"[{low:g}, {high:g}]: {[round(value, 6) for value in values]}")
    assert all(low < value < high for value in values)


# Session deck

def solved(items):
    """Give points the solver's figures that set the analysis's time scale."""
    for position, item in enumerate(items):
        item.update(slew=(position + 1) * 1e-11, solver_delay=2e-11, solver_slew=3e-11,
                    output_edge=-item["edge"])
    return items


def test_one_session_per_temperature_holds_one_instance_a_cell(cells, record):
    points = judge.draw_points(cells, record)
    temp = judge.draw_temperatures()[0]
    members = solved([item for item in points if item["temp"] == temp])
    text = judge.session_deck("tt", temp, list(enumerate(members)), waveform.judge_shape(), "test")
    lines = text.splitlines()
    print(f"{len(members)} points at {temp:g} C in {len(lines)} lines")
    assert sum(line.startswith(".lib ") for line in lines) == 1
    assert text.count(".temp ") == 1 and f".temp {temp:g}" in text
    assert [line.split()[-1] for line in lines if line.startswith("x_")] == list(settings.CELLS)
    assert sum(line.startswith("tran ") for line in lines) == len(members)
    for key, item in enumerate(members):
        name, cell = item["cell"], next(cell for cell in cells if cell.name == item["cell"])
        assert f"alter v_{name}_vdd dc = {item['vdd']:.9g}" in text
        assert f"alter c_{name} = {item['load']:.9g}" in text
        assert f"meas tran delay{key} " in text and f"meas tran slew{key} " in text
        for port in cell.inputs:
            assert f"alter @v_{name}_{port}[pwl]" in text
    # Each point leaves its cell at 0 V
    for cell in cells:
        count = sum(item["cell"] == cell.name for item in members)
        assert text.count(f"alter v_{cell.name}_vdd dc = 0\n") == count


def test_a_point_that_names_no_arc_of_its_cell_fails(cells):
    bad = solved([{"cell": "ifvt_inv_1", "related": "B", "output": "Y", "side": {}, "edge": 1,
                   "temp": 25.0, "vdd": 1.0, "load": 1e-15}])
    with pytest.raises(judge.JudgeError, match="names no arc"):
        judge.session_deck("tt", 25.0, list(enumerate(bad)), waveform.judge_shape(), "test")


def test_analysis_resolves_the_output_and_stops_after_it():
    shape = waveform.judge_shape()
    item = {"slew": 40e-12, "solver_delay": -5e-12, "solver_slew": 100e-12}
    # Largest step 100 ps / 50, stop twice the edge, |delay| and two output slews
    stop = 2 * (shape.times[-1] * 40e-12 + 5e-12 + 200e-12)
    expected = f"tran {0.5e-12:.4g} {stop:.4g} 0 {2e-12:.4g}"
    print(f"analysis: {judge.analysis(item, shape)}; by hand: {expected}")
    assert judge.analysis(item, shape) == expected


def test_analysis_takes_the_point_step_and_its_share():
    shape = waveform.judge_shape()
    item = {"slew": 40e-12, "solver_delay": -5e-12, "solver_slew": 100e-12, "step": 3e-12,
            "step_scale": 0.5}
    words = judge.analysis(item, shape).split()
    print(f"analysis at step 3 ps and share 0.5: {' '.join(words)}")
    assert float(words[4]) == pytest.approx(1.5e-12) and float(words[1]) == pytest.approx(0.375e-12)


# Step rule: the geometric mean of the smaller bound and the slew, at most a fiftieth of the slew

STEP_CASES = (
    # (case, delay, slew, largest step by hand)
    ("delay's 2 ps bound below the slew's 5 ns, mean governs", 1e-12, 100e-9, math.sqrt(2e-12 * 100e-9)),
    ("delay's 2 ps bound, 40 ps delay, mean governs", 40e-12, 100e-9, math.sqrt(2e-12 * 100e-9)),
    ("delay's 2.5 ps bound, 50 ps delay, mean governs", -50e-12, 100e-9, math.sqrt(2.5e-12 * 100e-9)),
    ("slew's 2 ps bound below the delay's 50 ps, fiftieth governs", 1e-9, 10e-12, 10e-12 / 50),
    ("slew's 5 ns bound below the delay's 50 ns, fiftieth governs", 1e-6, 100e-9, 100e-9 / 50),
    ("5.1 ns slew, mean just under the fiftieth", 0.0, 5.1e-9, math.sqrt(2e-12 * 5.1e-9)),
    ("4.9 ns slew, fiftieth just under the mean", 0.0, 4.9e-9, 4.9e-9 / 50),
)


@pytest.mark.parametrize("case, delay, slew, expected", STEP_CASES, ids=[case[0] for case in STEP_CASES])
def test_largest_step_follows_the_rule(case, delay, slew, expected):
    value = judge.largest_step(delay, slew)
    print(f"{case}: delay {delay:.4g} s, slew {slew:.4g} s: {value:.6g} s, by hand {expected:.6g} s")
    assert value == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("smaller", ("delay", "slew"))
def test_largest_step_takes_the_smaller_bound_in_either_order(monkeypatch, smaller):
    # Lift the fiftieth, so that the bound alone sets the step
    monkeypatch.setattr(settings, "UNSEEN_STEP_SLEW_SHARE", 10.0)
    delay, slew = (10e-12, 1e-9) if smaller == "delay" else (1e-9, 10e-12)
    bound = 2e-12 if smaller == "delay" else max(0.05 * slew, 2e-12)
    value = judge.largest_step(delay, slew)
    print(f"{smaller}'s bound smaller: {value:.6g} s, by hand {math.sqrt(bound * slew):.6g} s")
    assert value == pytest.approx(math.sqrt(bound * slew), rel=1e-12)


@pytest.mark.parametrize("delay, slew", ((1e-12, 0.0), (1e-12, -1e-12), (math.nan, 1e-9),
                                         (1e-12, math.inf)))
def test_no_step_for_an_unusable_figure(delay, slew):
    with pytest.raises(judge.JudgeError, match="no step rule"):
        judge.largest_step(delay, slew)


@pytest.mark.parametrize("ratio, runs_again", ((1.09, False), (1.11, True)))
def test_a_point_runs_again_only_past_the_rerun_ratio(ratio, runs_again):
    needed = judge.largest_step(-1.8e-12, 276e-9)
    item = {"ngspice_delay": -1.8e-12, "ngspice_slew": 276e-9, "step": ratio * needed}
    finer = judge.finer_step(item)
    print(f"step {ratio} times the {needed:.4g} s that ngspice's figures ask for: {finer}")
    assert (finer is not None) is runs_again
    if runs_again:
        assert finer == pytest.approx(needed)


# Reference: the rule's step from the solver, then again from ngspice

def reference_points():
    """Two inverter points whose solver figures give a step of 0.2 ns."""
    return [{"cell": "ifvt_inv_1", "related": "A", "output": "Y", "side": {}, "edge": edge,
             "temp": 25.0, "vdd": 0.6, "slew": 1e-6, "load": 1e-15, "output_edge": -edge,
             "solver_delay": 100e-9, "solver_slew": 10e-9} for edge in (1, -1)]


def scripted_runner(answers, decks):
    """A runner that keeps each deck and answers each session with the next figures."""
    def runner(text, keys, name):
        decks.append((name, text, list(keys)))
        figures = answers[len(decks) - 1]
        return {key: figures[str(key)[0]] for key in keys}, (0.5, 1.0)
    return runner


def test_a_point_whose_ngspice_figures_ask_a_finer_step_runs_again_alone():
    # Give point 1 an ngspice delay of 1 ps, which asks for sqrt(2 ps x 10 ns) = 141 ps
    points, decks = reference_points(), []
    answers = [{"0": (100e-9, 10e-9), "1": (1e-12, 10e-9)}, {"1": (1.1e-12, 10e-9)}]
    sessions, again, figures = judge.reference(points, 25.0, waveform.judge_shape(),
                                               scripted_runner(answers, decks), "test")
    print(f"sessions {[name for name, _, _ in decks]}, again {again}, steps "
          f"{[point['step'] for point in points]}")
    assert [name for name, _, _ in decks] == ["unseen", "again"] and again == [1]
    assert decks[1][2] == ["1"] and len(sessions) == 2
    assert points[0]["step"] == pytest.approx(0.2e-9)
    assert points[1]["step"] == pytest.approx(math.sqrt(2e-12 * 10e-9))
    assert f" 0 {points[1]['step']:.4g}" in decks[1][1]
    assert points[1]["ngspice_delay"] == 1.1e-12 and figures[1]["rule"] == (1.1e-12, 10e-9)


def test_a_point_that_asks_a_finer_step_twice_fails():
    points, decks = reference_points(), []
    answers = [{"0": (100e-9, 10e-9), "1": (1e-12, 10e-9)}, {"1": (1e-12, 1e-9)}]
    with pytest.raises(judge.JudgeError, match="asks for a step") as caught:
        judge.reference(points, 25.0, waveform.judge_shape(), scripted_runner(answers, decks), "test")
    print(caught.value)


def test_the_gate_session_runs_at_the_unseen_tolerances_without_option_lines(cells):
    points = solved([{"cell": "ifvt_inv_1", "related": "A", "output": "Y", "side": {}, "edge": 1,
                      "temp": 25.0, "vdd": 1.0, "load": 1e-15}] * 2)
    text = judge.session_deck("tt", 25.0, list(enumerate(points)), waveform.judge_shape(), "test")
    print([line for line in text.splitlines() if line.startswith(".options")])
    assert f".options reltol={settings.UNSEEN_RELTOL:.6g} abstol={settings.UNSEEN_ABSTOL:.6g}\n" in text
    assert "option reltol" not in text and "option temp" not in text


def test_a_point_of_its_own_reltol_and_temperature_sets_them_before_its_analysis(cells):
    base = {"cell": "ifvt_inv_1", "related": "A", "output": "Y", "side": {}, "edge": 1,
            "temp": 25.0, "vdd": 1.0, "load": 1e-15}
    points = solved([dict(base), dict(base, reltol=1e-7), dict(base, reltol=1e-7, temp=125.0),
                     dict(base)])
    text = judge.session_deck("tt", 25.0, list(enumerate(points)), waveform.judge_shape(), "test")
    options = [line for line in text.splitlines() if line.startswith(("option ", "* point", "tran "))]
    print("\n".join(options))
    assert [line for line in options if line.startswith("option ")] == [
        "option reltol=1e-07", "option temp=125", "option reltol=1e-06", "option temp=25"]
    # Expect each option line before the analysis of the point that asks for it
    assert options.index("option reltol=1e-07") < options.index("* point 1: " + judge.describe(points[1]))


# ngspice's printed times

TIMES = "Netlist loading time= 0.84\nd0 = 1e-10\nTotal elapsed time (seconds) = 5.25 \n"


def test_session_times_read_load_and_total():
    assert judge.session_times(TIMES) == (0.84, 5.25)


@pytest.mark.parametrize("text, case", (
    (TIMES.replace("Netlist loading time= 0.84\n", ""), "no loading time"),
    (TIMES + "Total elapsed time (seconds) = 6.0\n", "two totals"),
    (TIMES.replace("= 5.25", "= five"), "a garbled total"),
    (TIMES.replace("= 5.25", "= 0.5"), "a load longer than the total"),
))
def test_missing_or_garbled_session_times_fail(text, case):
    with pytest.raises(judge.JudgeError) as caught:
        judge.session_times(text)
    print(f"{case}: {caught.value}")


def test_a_value_ngspice_did_not_print_fails(monkeypatch, tmp_path):
    output = tmp_path / "unseen.out"
    output.write_text("delay0 = 1e-10\nslew0 = 2e-10\ndelay1 = 1e-10\n" + TIMES)
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: {"unseen.out": output})
    with pytest.raises(SpiceError, match="slew1"):
        judge.run_session("deck", [0, 1], tmp_path)


def test_part_totals_add_each_part_over_the_jobs():
    timing = [{"times": {"slew placement": 60.0, "solver": 3.0, "ngspice": 5.0}},
              {"times": {"slew placement": 70.5, "solver": 2.5, "ngspice": 6.5}}]
    assert judge.part_totals(timing) == {"slew placement": 130.5, "solver": 5.5, "ngspice": 11.5}


# The session against a deck of its own for each point

SESSION_TEMP = 25.0


def session_points():
    """Two inverter points at unequal supplies and loads, then an AOI22 point with side inputs."""
    return [
        {"cell": "ifvt_inv_1", "related": "A", "output": "Y", "side": {}, "edge": 1,
         "temp": SESSION_TEMP, "vdd": 1.23, "slew": 80e-12, "load": 40e-15, "stated": CLAIMED},
        {"cell": "ifvt_inv_1", "related": "A", "output": "Y", "side": {}, "edge": -1,
         "temp": SESSION_TEMP, "vdd": 0.87, "slew": 30e-12, "load": 2e-15, "stated": CLAIMED},
        {"cell": "ifvt_aoi22_1", "related": "B1", "output": "Y", "side": {"A1": 1, "A2": 0, "B2": 1},
         "edge": 1, "temp": SESSION_TEMP, "vdd": 0.95, "slew": 60e-12, "load": 8e-15, "stated": CLAIMED},
    ]


def own_deck(item, shape):
    """One point alone in a deck of plain sources, written without the session code."""
    cell = circuit.read_cell(item["cell"])
    vdd = item["vdd"]
    nets = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", item["related"]: "in",
            item["output"]: "out"}
    sources = [f"vdd vdd 0 {vdd}",
               f"vin in 0 pwl({shape.pwl(0.0, item['slew'], 0.0, vdd, item['edge'] > 0)})"]
    for name, level in item["side"].items():
        nets[name] = name.lower()
        sources.append(f"v{name.lower()} {name.lower()} 0 {vdd if level else 0}")
    in_word = "rise" if item["edge"] > 0 else "fall"
    out_word = "rise" if item["output_edge"] > 0 else "fall"
    # Take the output slew between the shape's shares, along the output edge
    low, high = (share if item["output_edge"] > 0 else 1.0 - share for share in shape.slew_shares)
    return "\n".join(deck_head("one point alone", SESSION_TEMP) + [
        f".options reltol={settings.UNSEEN_RELTOL} abstol={settings.UNSEEN_ABSTOL}",
        f'.include "{(circuit.CELLS / (item["cell"] + ".spice")).resolve()}"',
        *sources, f"x1 {' '.join(nets[port] for port in cell.ports)} {item['cell']}",
        f"c1 out 0 {item['load']}", ".control", judge.analysis(item, shape),
        f"meas tran delay trig v(in) val={vdd / 2} {in_word}=1 targ v(out) val={vdd / 2} {out_word}=1",
        f"meas tran slew trig v(out) val={low * vdd} {out_word}=1 targ v(out) val={high * vdd} {out_word}=1",
        "print delay", "print slew", ".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def session(tmp_path_factory, cells):
    """The three points in one session, with its wall time, and each in a deck of its own."""
    folder = tmp_path_factory.mktemp("session")
    shape = waveform.judge_shape()
    items = session_points()
    judge.solve_points(items, SESSION_TEMP, cells, shape)
    text = judge.session_deck("tt", SESSION_TEMP, list(enumerate(items)), shape, "session test")
    print("ngspice: running the session of three points", flush=True)
    started = time.perf_counter()
    values, times = judge.run_session(text, range(len(items)), folder / "run", cache=folder / "cache")
    wall = time.perf_counter() - started
    # Load the same library and cells for one operating point of the idle
    # cells, for a second look at the load; batch mode refuses a deck with no analysis
    lines = text.splitlines()
    first, last = lines.index("rusage netloadtime"), lines.index("rusage totalcputime")
    load_only = "\n".join(lines[:first + 1] + ["op"] + lines[last:]) + "\n"
    started = time.perf_counter()
    spice.run(load_only, folder / "load", cache=folder / "cache", name="load")
    load_wall = time.perf_counter() - started
    alone = []
    for position, item in enumerate(items):
        files = run_deck(own_deck(item, shape), folder / f"alone{position}", "alone")
        printed = spice.read_values(files["alone.out"], ["delay", "slew"])
        alone.append((printed["delay"], printed["slew"]))
    return items, values, times, (wall, load_wall), alone


def test_each_session_point_matches_its_own_deck(session):
    # A load, supply or side level left from the point before would move a figure by far more
    items, values, _, _, alone = session
    for position, item in enumerate(items):
        for kind, got, own in zip(("delay", "slew"), values[position], alone[position]):
            print(f"{judge.describe(item)}: {kind} session {got:.6e} s, own deck {own:.6e} s, "
                  f"solver {item['solver_' + kind]:.6e} s")
            assert got == pytest.approx(own, rel=1e-3)
    # The two inverter points differ by far more than the bound above, so a
    # state left from the first would show in the second
    assert abs(values[0][0] / values[1][0] - 1) > 0.2 and abs(values[0][1] / values[1][1] - 1) > 0.2


def test_each_session_point_lies_within_the_gate_bound_of_the_solver(session):
    items, values, _, _, _ = session
    for position, item in enumerate(items):
        item["ngspice_delay"], item["ngspice_slew"] = values[position]
    rows = judge.score(items)
    for row in rows:
        print(f"{row['cell']} {row['kind']}: {row['error_pct']:+.3f} % ({row['error_ps']:+.3f} ps)")
    assert all(row["passed"] for row in rows)


def test_session_times_agree_with_the_wall_time_outside(session):
    _, _, (load, total), (wall, load_wall), _ = session
    print(f"ngspice: model load {load:.3f} s, total {total:.3f} s; wall time outside {wall:.3f} s, "
          f"of a run that only loads {load_wall:.3f} s")
    assert 0 < load < total
    assert 0.5 * wall < total <= wall * 1.02
    assert 0.5 * load_wall < load < 2 * load_wall


# Convergence sample: half the step and a ten times tighter reltol against the rule

def ways(rule, half=None, tight=None):
    """The three ways' (delay, slew) of one point; the others default to the rule's."""
    return {"rule": rule, "half step": half or rule, "tight reltol": tight or rule}


def sample_point():
    return {"cell": "ifvt_inv_1", "related": "A", "output": "Y", "side": {}, "edge": -1,
            "temp": 25.0, "vdd": 0.6, "slew": 1e-6, "load": 1e-15, "step": 1e-9}


MOVE_CASES = (
    # (case, rule (delay, slew), way, index moved, move in s, passes)
    ("2 ps bound, delay moves 0.199 ps by half step", (1e-12, 1e-9), "half step", 0, 0.199e-12, True),
    ("2 ps bound, delay moves 0.201 ps by half step", (1e-12, 1e-9), "half step", 0, 0.201e-12, False),
    ("2 ps bound, delay moves 0.201 ps the other way", (1e-12, 1e-9), "half step", 0, -0.201e-12, False),
    ("2 ps bound, delay moves 0.199 ps by tight reltol", (1e-12, 1e-9), "tight reltol", 0, 0.199e-12, True),
    ("2 ps bound, delay moves 0.201 ps by tight reltol", (1e-12, 1e-9), "tight reltol", 0, 0.201e-12, False),
    ("50 ps bound, slew moves 4.99 ps by half step", (1e-12, 1e-9), "half step", 1, 4.99e-12, True),
    ("50 ps bound, slew moves 5.01 ps by half step", (1e-12, 1e-9), "half step", 1, 5.01e-12, False),
    ("50 ps bound, slew moves 5.01 ps by tight reltol", (1e-12, 1e-9), "tight reltol", 1, -5.01e-12, False),
)


@pytest.mark.parametrize("case, rule, way, index, move, passes", MOVE_CASES,
                         ids=[case[0] for case in MOVE_CASES])
def test_a_figure_passes_only_within_a_tenth_of_its_bound(case, rule, way, index, move, passes):
    moved = list(rule)
    moved[index] += move
    results = {0: ways(rule, **{"half" if way == "half step" else "tight": tuple(moved)})}
    rows = judge.convergence_rows([sample_point()], results)
    row = rows[index]
    share = row["half_share"] if way == "half step" else row["tight_share"]
    print(f"{case}: {row['kind']} moves {share:.4f} of its {row['bound_ps']:.4g} ps bound, "
          f"passed {row['passed']}")
    assert row["passed"] is passes and rows[1 - index]["passed"]


@pytest.mark.parametrize("results, case", (
    ({0: {"rule": (1e-12, 1e-9), "half step": (1e-12, 1e-9)}}, "no tight reltol way"),
    ({}, "no ways at all"),
    ({0: ways((1e-12, 1e-9), half=(math.nan, 1e-9))}, "a NaN delay"),
    ({0: ways((1e-12, math.inf))}, "an infinite slew"),
))
def test_a_missing_way_or_a_non_finite_figure_fails(results, case):
    with pytest.raises(judge.JudgeError) as caught:
        judge.convergence_rows([sample_point()], results)
    print(f"{case}: {caught.value}")


@pytest.mark.parametrize("vdd, band", ((0.5, "0.5-0.6"), (0.5999, "0.5-0.6"), (0.6, "0.6-0.8"),
                                       (0.8, "0.8-1.2"), (1.2, "1.2-1.8"), (1.8, "1.2-1.8")))
def test_bands_hold_their_low_end_and_the_top_its_high_end(vdd, band):
    assert judge.band_name(judge.band_of(vdd)) == band


@pytest.mark.parametrize("vdd", (0.4999, 1.8001))
def test_a_supply_outside_every_band_fails(vdd):
    with pytest.raises(judge.JudgeError, match="no band"):
        judge.band_of(vdd)


def edited_sample(tmp_path, edit):
    """The committed sample with one edit of its text."""
    path = tmp_path / "sample.csv"
    path.write_text(edit(SAMPLE.read_text()))
    return path


def drop_column(text, name):
    lines = text.splitlines()
    header = lines[1].split(",")
    where = header.index(name)
    return "\n".join(lines[:1] + [",".join(value for k, value in enumerate(line.split(","))
                                            if k != where) for line in lines[1:]]) + "\n"


def replace_field(text, row, name, value):
    lines = text.splitlines()
    where = lines[1].split(",").index(name)
    fields = lines[row + 1].split(",")
    fields[where] = value
    lines[row + 1] = ",".join(fields)
    return "\n".join(lines) + "\n"


SAMPLE_FAULTS = (
    ("no slew_ns column", lambda text: drop_column(text, "slew_ns"), "columns missing"),
    ("no solver_delay_ps column", lambda text: drop_column(text, "solver_delay_ps"), "columns missing"),
    ("no comment line", lambda text: text.split("\n", 1)[1], "first line"),
    ("a garbled load", lambda text: replace_field(text, 1, "load_ff", "ten"), "unreadable"),
    ("an empty solver slew", lambda text: replace_field(text, 1, "solver_slew_ps", ""), "unreadable"),
    ("a negative slew", lambda text: replace_field(text, 1, "slew_ns", "-1"), "out of range"),
    ("a wrong band", lambda text: replace_field(text, 1, "band", "1.2-1.8"), "names band"),
    ("an unknown edge word", lambda text: replace_field(text, 1, "edge", "up"), "unreadable"),
    ("an unknown cell", lambda text: replace_field(text, 1, "cell", "ifvt_xor9_1"), "unreadable"),
    ("an unknown shape", lambda text: replace_field(text, 1, "shape", "tt_025C_9v99"), "unreadable"),
    ("a side state the arc does not have", lambda text: replace_field(text, 1, "side", "A1=1 A2=1 B2=1"),
     "no arc"),
    ("a short row", lambda text: text.rstrip("\n").rsplit(",", 1)[0] + "\n", "unreadable"),
    ("no point in the top band", lambda text: "\n".join(line for line in text.splitlines()
                                                       if not line.startswith("1.2-1.8")) + "\n",
     "no point in bands"),
)


@pytest.mark.parametrize("case, edit, match", SAMPLE_FAULTS, ids=[case[0] for case in SAMPLE_FAULTS])
def test_a_missing_or_garbled_sample_fails(in_repo, tmp_path, case, edit, match):
    with pytest.raises(judge.JudgeError, match=match) as caught:
        judge.read_sample(edited_sample(tmp_path, edit))
    print(f"{case}: {str(caught.value)[:160]}")


def test_a_missing_sample_fails(in_repo, tmp_path):
    with pytest.raises(judge.JudgeError, match="missing"):
        judge.read_sample(tmp_path / "none.csv")


def test_the_committed_sample_reads_with_two_points_a_band_and_the_crossing_point(in_repo):
    points = judge.read_sample(SAMPLE)
    comment = SAMPLE.read_text().splitlines()[0]
    print(comment)
    for band in settings.UNSEEN_BANDS:
        members = [point for point in points if point["band"] == judge.band_name(band)]
        print(f"band {judge.band_name(band)} V: {len(members)} points")
        assert len(members) >= 2
    crossing = [point for point in points if point["shape_name"] == "tt_025C_0v60"
                and (point["cell"], point["related"], point["edge"]) == ("ifvt_inv_1", "A", -1)]
    assert len(crossing) == 1 and crossing[0]["band"] == "0.6-0.8"
    assert crossing[0]["slew"] == pytest.approx(1318.5e-9) and crossing[0]["load"] == pytest.approx(0.6892e-15)
    assert "seed" in comment and "python -m ifvtlut.judge sample" in comment


PENDING = (
    "ifvt:liberty:ifvt_inv_1/tt_125C_0v70/present left out: the index refinement stops where the delay "
    "lies near or crosses zero under slow input slews; ifvt_inv_1 A to Y rise delay at (32.87 ns, 2.868 fF) "
    "table -60.14 ps against solver -52.41 ps\n"
    "ifvt:liberty:tt_025C_0v50/present left out whole: where the delay lies near or crosses zero under slow "
    "input slews; ifvt_aoi22_1 B1 to Y rise delay at (7.025 us, 2.506 fF) table -4539 ps\n"
    "ci:liberty:tt_025C_0v50/present left out whole: crosses zero; ifvt_aoi22_1 B1 to Y rise delay at "
    "(7.025 us, 2.506 fF) table -4539 ps\n"
    "ifvt:liberty:ifvt_inv_1/tt_125C_0v80/present left out for a measured miss: ifvt_inv_1 A to Y rise "
    "delay between index points at 11.52 ns input\n"
)


def test_near_zero_misses_are_read_once_each_with_their_input_edge(in_repo):
    rows = judge.near_zero_misses(PENDING)
    for row in rows:
        print(row)
    assert [(row["shape"], row["cell"], row["edge"], row["band"]) for row in rows] == [
        ("tt_125C_0v70", "ifvt_inv_1", "fall", "0.6-0.8"), ("tt_025C_0v50", "ifvt_aoi22_1", "fall", "0.5-0.6")]
    assert rows[1]["slew_ns"] == "7025" and rows[1]["side"] == "A1=0 A2=0 B2=1" and rows[1]["temp"] == "25"


def gate_rows(cell, vdd, delay_ns, count, temp="51.5"):
    """build/judge.csv rows of count points of one cell: 100 ps input, 50 ps output slew."""
    rows = []
    for number in range(count):
        common = {"cell": cell, "related": "A", "output": "Y", "side": "", "edge": "fall",
                  "temp": temp, "vdd": f"{vdd + 0.001 * number:g}", "slew_ns": "0.1",
                  "load_pf": "0.002"}
        rows += [{**common, "kind": "delay", "solver_ns": f"{delay_ns:g}"},
                 {**common, "kind": "slew", "solver_ns": "0.05"}]
    return rows


MISS = {"band": "0.5-0.6", "cell": "ifvt_inv_1", "related": "A", "output": "Y", "side": "",
        "edge": "fall", "temp": "25", "vdd": "0.5", "slew_ns": "100", "load_ff": "1",
        "shape": "tt_025C_0v50"}


def test_the_sample_draw_fills_each_band_from_the_near_zero_cells_and_repeats(in_repo):
    rows = []
    for vdd in (0.52, 0.65, 0.9, 1.3):
        # Add three cheap inverter points, one past the step limit, and a cell of no near-zero point
        rows += gate_rows("ifvt_inv_1", vdd, 0.05, 3) + gate_rows("ifvt_inv_1", vdd + 0.01, 2.0, 1)
        rows += gate_rows("ifvt_nand3_1", vdd, 0.05, 3)
    first = judge.draw_sample(rows, [MISS])
    second = judge.draw_sample(rows, [MISS])
    for row in first:
        print(row)
    assert first == second
    counts = {band: sum(row["band"] == band for row in first) for band in ("0.5-0.6", "0.6-0.8", "0.8-1.2",
                                                                           "1.2-1.8")}
    assert counts == {"0.5-0.6": 2, "0.6-0.8": 2, "0.8-1.2": 2, "1.2-1.8": 2}
    gate = [row for row in first if row["shape"] == "judge"]
    assert len(gate) == 6 and all(row["cell"] == "ifvt_inv_1" for row in gate)
    assert all(row["solver_delay_ps"] == "50" and row["solver_slew_ps"] == "50" for row in gate)
    assert judge.CROSSING in first and MISS in first


@pytest.mark.parametrize("share, drawn", ((1.001, True), (0.999, False)))
def test_a_gate_point_joins_the_sample_only_within_the_step_limit(in_repo, share, drawn):
    # Give the tested point a 0.3 ns delay, so that it spans more steps than the others
    rows = gate_rows("ifvt_inv_1", 1.3, 0.3, 1)
    steps = judge.gate_steps(rows[0], rows[1])
    others = gate_rows("ifvt_inv_1", 0.52, 0.05, 1) + gate_rows("ifvt_inv_1", 0.65, 0.05, 1)
    others += gate_rows("ifvt_inv_1", 0.9, 0.05, 2)
    print(f"the 1.3 V point spans {steps:.1f} largest steps; limit {share} of that")
    if drawn:
        sample = judge.draw_sample(rows + gate_rows("ifvt_inv_1", 1.35, 0.05, 1) + others, [MISS],
                                   most_steps=share * steps)
        assert sum(row["band"] == "1.2-1.8" for row in sample) == 2
    else:
        with pytest.raises(judge.JudgeError, match="band 1.2-1.8 holds 1"):
            judge.draw_sample(rows + gate_rows("ifvt_inv_1", 1.35, 0.05, 1) + others, [MISS],
                              most_steps=share * steps)


def test_a_band_short_of_gate_points_fails_the_draw(in_repo):
    rows = gate_rows("ifvt_inv_1", 0.52, 0.05, 1) + gate_rows("ifvt_inv_1", 0.65, 0.05, 1)
    rows += gate_rows("ifvt_inv_1", 0.9, 0.05, 2) + gate_rows("ifvt_inv_1", 1.3, 0.05, 1)
    with pytest.raises(judge.JudgeError, match="band 1.2-1.8 holds 1") as caught:
        judge.draw_sample(rows, [MISS])
    print(caught.value)


def test_a_session_output_without_a_measure_fails(tmp_path):
    output = tmp_path / "ways.out"
    output.write_text("delay0 = 1e-12\nslew0 = 1e-9\ndelay0h = 1e-12\n" + TIMES)
    with pytest.raises(SpiceError, match="slew0h"):
        judge.session_values(output, ["0", "0h"])


# Edges the sample was drawn with: each shape's blend then, its slews 20 % to 80 %
SAMPLE_SHARES = (0.2, 0.8)
SAMPLE_BLENDS = {"judge": settings.JUDGE_BLEND, "tt_025C_0v50": 0.570, "tt_025C_0v60": 0.755,
                 "tt_125C_0v70": 0.911, "tt_125C_0v80": 1.000}


@pytest.fixture(scope="module")
def convergence(tmp_path_factory, root):
    """The committed sample three ways, one session a cell, with a cache of its own."""
    folder = tmp_path_factory.mktemp("convergence")
    points = judge.read_sample(SAMPLE)
    # Drive each point with the edge of its draw, which its slew and solver figures belong to
    for item in points:
        blend = SAMPLE_BLENDS[item["shape_name"]]
        item["shape"] = waveform.Shape(waveform.blend(blend, slew_shares=SAMPLE_SHARES), SAMPLE_SHARES)
    print(f"ngspice: the convergence sample, {len(points)} points", flush=True)

    def runner(cell_name, text, keys, name):
        files = run_deck(text, folder / cell_name / name, name)
        return judge.session_values(files[f"{name}.out"], keys)
    started = time.perf_counter()
    results, sessions = judge.converge(points, runner)
    print(f"ngspice: {len(sessions)} sessions, ngspice total {sum(total for _, total in sessions):.1f} s, "
          f"wall {time.perf_counter() - started:.1f} s", flush=True)
    return points, judge.convergence_rows(points, results)


@pytest.mark.parametrize("band", [judge.band_name(band) for band in settings.UNSEEN_BANDS])
def test_the_rule_moves_no_figure_by_more_than_a_tenth_of_its_bound(convergence, band):
    _, rows = convergence
    members = [row for row in rows if row["band"] == band]
    print("| band | point | kind | rule (ps) | bound (ps) | step (ps) | half step | tight reltol |")
    for row in members:
        print(judge.convergence_line(row))
    assert len(members) >= 4
    assert all(row["passed"] for row in members)


def test_the_crossing_point_ran_again_at_the_step_of_its_ngspice_figures(convergence):
    points, _ = convergence
    crossing = next(point for point in points if point["shape_name"] == "tt_025C_0v60")
    expected = judge.largest_step(crossing["ngspice_delay"], crossing["ngspice_slew"])
    print(f"crossing point: solver {crossing['solver_delay'] * 1e12:.3f} ps, ngspice "
          f"{crossing['ngspice_delay'] * 1e12:.3f} ps, step {crossing['step'] * 1e12:.1f} ps")
    first = judge.largest_step(crossing["solver_delay"], crossing["solver_slew"])
    assert crossing["step"] == pytest.approx(expected, rel=0.05) and crossing["step"] < first / 1.1


# Report and verdict

def timing_records():
    return [{"temp": 31.7, "times": {"slew placement": 60.0, "solver": 3.0, "ngspice": 5.0},
             "load": 0.8, "total": 4.9, "cached": False, "again": 2}]


def test_a_failed_point_is_listed_with_its_figures_and_fails_the_gate(in_repo, monkeypatch, tmp_path):
    monkeypatch.setattr(judge, "CSV", tmp_path / "judge.csv")
    monkeypatch.setattr(judge, "REPORT", tmp_path / "judge.md")
    # 1 ns against 1.06 ns misses by 6 %; the other point passes
    points = [point(1e-9, 1.06e-9), point(2e-9, 2.01e-9)]
    monkeypatch.setattr(judge, "RANGE_RECORD", RECORD)
    monkeypatch.setattr(judge, "draw_points", lambda cells, record: [dict(item) for item in points])
    monkeypatch.setattr(judge, "run", lambda drawn: (drawn, timing_records()))
    with pytest.raises(SystemExit) as caught:
        judge.main([])
    text = (tmp_path / "judge.md").read_text()
    failed = text.split("## Failed points")[1].split("## Nearest their bound")[0]
    print(failed.strip())
    assert caught.value.code == 1
    assert "Failed: 1." in text and failed.count("| ifvt_inv_1 |") == 1
    assert "| 1 | 1.06 | +6.00 | +60 |" in failed
    assert "| 31.7 | 60.0 | 3.0 | 5.0 | 0.8 | 4.9 | 2 | run now |" in text
    assert "2 points ran again" in text


def test_a_gate_with_every_point_within_bound_passes(in_repo, monkeypatch, tmp_path):
    monkeypatch.setattr(judge, "CSV", tmp_path / "judge.csv")
    monkeypatch.setattr(judge, "REPORT", tmp_path / "judge.md")
    points = [point(1e-9, 1.049e-9), point(2e-9, 2.01e-9)]
    monkeypatch.setattr(judge, "RANGE_RECORD", RECORD)
    monkeypatch.setattr(judge, "draw_points", lambda cells, record: [dict(item) for item in points])
    monkeypatch.setattr(judge, "run", lambda drawn: (drawn, timing_records()))
    judge.main([])
    text = (tmp_path / "judge.md").read_text()
    assert "Failed: 0." in text and "## Failed points" not in text
    assert "Points that no library claims: 0." in text and "## Points no library claims" not in text


def test_the_report_counts_and_lists_the_points_no_library_claims(in_repo, monkeypatch, tmp_path):
    monkeypatch.setattr(judge, "CSV", tmp_path / "judge.csv")
    monkeypatch.setattr(judge, "REPORT", tmp_path / "judge.md")
    monkeypatch.setattr(judge, "RANGE_RECORD", RECORD)
    corners = ["tt_025C_0v50", "tt_025C_0v60", "tt_125C_0v50", "tt_125C_0v60"]
    free = {**point(1e-9, 1.01e-9), "temp": 51.5, "vdd": 0.55,
            "stated": {"corners": corners, "slew": None, "load": None}}
    points = [point(1e-9, 1.02e-9), free, point(2e-9, 2.01e-9)]
    monkeypatch.setattr(judge, "draw_points", lambda cells, record: [dict(item) for item in points])
    monkeypatch.setattr(judge, "run", lambda drawn: (drawn, timing_records()))
    judge.main([])
    text = (tmp_path / "judge.md").read_text()
    section = text.split("## Points no library claims")[1].split("## Nearest their bound")[0]
    print(section.strip())
    assert "Points inside the stated range: 2. Points that no library claims: 1." in text
    assert section.count("| ifvt_inv_1 |") == 1
    assert "| 51.5 | 0.550 | 0.05 | 3 | tt_025C_0v50, tt_025C_0v60, tt_125C_0v50, tt_125C_0v60 |" in section
    import csv
    with (tmp_path / "judge.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    assert [row["claimed"] for row in rows] == ["True"] * 2 + ["False"] * 2 + ["True"] * 2
    assert rows[0]["stated_slew_ns"] == "100.0" and rows[2]["stated_slew_ns"] == ""
