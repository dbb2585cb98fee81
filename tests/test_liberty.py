"""Liberty writer, merger and reader tests"""
import copy
import itertools
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ifvtlut import circuit, liberty
from ifvtlut.liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "liberty"
CORNER = "tt_025C_1v00"
MERGED_CELLS = ("ifvt_inv_1", "ifvt_inv_4", "ifvt_nor2_1")


def load(cell, corner=CORNER):
    return json.loads((CASES / f"{cell}__{corner}.json").read_text())


def largest(tables, axis):
    """Largest point of index_1 or index_2 over a cell's arcs."""
    return max(point for arc in tables["arcs"] for point in arc.get(axis, tables[axis]))


def with_limits(tables):
    """Tables as read() gives them back, with the pin limits taken from the index."""
    expected = copy.deepcopy(tables)
    for pin in expected["pins"].values():
        if pin["direction"] == "input":
            pin["max_transition"] = largest(tables, "index_1")
        else:
            pin["max_capacitance"] = largest(tables, "index_2")
    return expected


def assert_same(expected, found, where="tables"):
    """Compare two table trees, numbers to rel 1e-9."""
    if isinstance(expected, dict):
        assert isinstance(found, dict), where
        assert sorted(found) == sorted(expected), f"{where}: keys differ"
        for key in expected:
            assert_same(expected[key], found[key], f"{where}.{key}")
    elif isinstance(expected, (list, tuple)):
        assert isinstance(found, (list, tuple)) and len(found) == len(expected), f"{where}: length differs"
        for index, (item, other) in enumerate(zip(expected, found)):
            assert_same(item, other, f"{where}[{index}]")
    elif isinstance(expected, str):
        assert found == expected, where
    else:
        assert found == pytest.approx(expected, rel=1e-9, abs=0.0), where


@pytest.fixture(scope="module")
def merged(tmp_path_factory):
    """Per-cell files of three cells at one corner and their merged library."""
    folder = tmp_path_factory.mktemp("liberty")
    paths = [liberty.write_cell(load(cell), folder / f"{cell}.lib") for cell in MERGED_CELLS]
    # Give the files in reverse order to check that merge sorts the cells
    out = liberty.merge(list(reversed(paths)), folder / f"ifvt__{CORNER}.lib", CORNER)
    print(f"merged {len(paths)} cells into {out.name}")
    return out


# Round trip

def test_round_trip_gives_back_the_numbers(tmp_path):
    tables = load("ifvt_inv_1")
    arc = tables["arcs"][0]
    for table in liberty.ARC_TABLES:
        values = [value for row in arc[table] for value in row]
        assert len(set(values)) == 49, f"{table} needs 49 distinct entries"
    path = liberty.write_cell(tables, tmp_path / "ifvt_inv_1.lib")
    library = liberty.read(path)
    print(f"read back {path.name}: {list(library['cells'])}")
    assert library["library"] == f"ifvt__{CORNER}"
    assert library["vdd"] == 1.0 and library["temp"] == 25.0
    assert_same(with_limits(tables), library["cells"]["ifvt_inv_1"])


def test_round_trip_keeps_side_state_and_arc_axes(tmp_path):
    tables = load("ifvt_nor2_1")
    found = liberty.read(liberty.write_cell(tables, tmp_path / "ifvt_nor2_1.lib"))["cells"]["ifvt_nor2_1"]
    print(f"side_state read back: {[arc['side_state'] for arc in found['arcs']]}")
    assert_same(with_limits(tables), found)


def test_numbers_are_plain_decimals(tmp_path):
    text = liberty.write_cell(load("ifvt_inv_1"), tmp_path / "ifvt_inv_1.lib").read_text()
    assert "value : 0.000019;" in text
    assert not re.search(r"\d[eE][-+]?\d", text), "an exponent was written"
    assert liberty.number(1e-05) == "0.00001"
    assert liberty.number(0.012345678951) == "0.01234567895"


# Validation

def _set(table, row, column, value):
    def change(tables):
        tables["arcs"][0][table][row][column] = value
    return change


def _drop_column(tables):
    tables["arcs"][0]["cell_rise"][3].pop()


def _drop_row(tables):
    tables["arcs"][0]["fall_power"].pop()


def _repeat_index(tables):
    tables["index_1"][3] = tables["index_1"][2]


def _zero_load(tables):
    tables["index_2"][0] = 0.0


def _drop_area(tables):
    del tables["area"]


def _drop_table(tables):
    del tables["arcs"][0]["cell_fall"]


def _zero_capacitance(tables):
    tables["pins"]["A"]["rise_capacitance"] = 0.0


def _wrong_corner(tables):
    tables["vdd"] = 1.1


def _wrong_max_capacitance(tables):
    tables["pins"]["Y"]["max_capacitance"] = 0.1


FAULTS = {
    "NaN in cell_fall": (_set("cell_fall", 2, 3, math.nan), ("arc 0", "cell_fall")),
    "inf in rise_power": (_set("rise_power", 6, 6, math.inf), ("arc 0", "rise_power")),
    "zero slew": (_set("rise_transition", 0, 0, 0.0), ("arc 0", "rise_transition")),
    "7x6 table": (_drop_column, ("arc 0", "cell_rise", "row 3")),
    "6x7 table": (_drop_row, ("arc 0", "fall_power")),
    "repeated index_1 point": (_repeat_index, ("index_1",)),
    "zero load in index_2": (_zero_load, ("index_2",)),
    "missing area": (_drop_area, ("area",)),
    "missing arc table": (_drop_table, ("arc 0", "cell_fall")),
    "zero capacitance": (_zero_capacitance, ("pin A", "rise_capacitance")),
    "vdd off the corner": (_wrong_corner, ("vdd",)),
    "max_capacitance off the index": (_wrong_max_capacitance, ("pin Y", "max_capacitance")),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_fault_raises(fault, tmp_path):
    change, words = FAULTS[fault]
    tables = copy.deepcopy(load("ifvt_inv_1"))
    change(tables)
    with pytest.raises(LibertyError) as error:
        liberty.write_cell(tables, tmp_path / "fault.lib")
    message = str(error.value)
    print(f"{fault}: {message}")
    for word in ("ifvt_inv_1", CORNER) + words:
        assert word in message
    assert not (tmp_path / "fault.lib").exists()


def test_negative_delay_is_written(tmp_path):
    tables = load("ifvt_inv_1")
    tables["arcs"][0]["cell_rise"][6][0] = -0.004
    found = liberty.read(liberty.write_cell(tables, tmp_path / "negative.lib"))
    assert found["cells"]["ifvt_inv_1"]["arcs"][0]["cell_rise"][6][0] == pytest.approx(-0.004, rel=1e-9)


# Design limits

@pytest.mark.parametrize("case", sorted(path.stem for path in CASES.glob("*.json")))
def test_limits_are_the_largest_index_points(case, tmp_path):
    cell, corner = case.split("__")
    tables = load(cell, corner)
    path = liberty.write_cell(tables, tmp_path / f"{case}.lib")
    text = path.read_text()
    slew, capacitance = largest(tables, "index_1"), largest(tables, "index_2")
    print(f"{case}: default_max_transition {slew} ns, max_capacitance {capacitance} pF")
    outputs = [name for name, pin in tables["pins"].items() if pin["direction"] == "output"]
    assert re.findall(r"default_max_transition : (\S+);", text) == [liberty.number(slew)]
    assert len(re.findall(r"max_capacitance : ", text)) == len(outputs)
    library = liberty.read(path)
    assert library["default_max_transition"] == slew
    for name, pin in library["cells"][cell]["pins"].items():
        key, expected = ("max_capacitance", capacitance) if name in outputs else ("max_transition", slew)
        assert pin[key] == expected, f"{name} {key}"


@pytest.mark.parametrize("arc", [0, 1])
def test_limits_take_the_larger_arc_axes(arc, tmp_path):
    tables = load("ifvt_nor2_1")
    for other in tables["arcs"]:
        other.pop("index_1", None)
        other.pop("index_2", None)
    # Stretch the last point of both axes of one arc only
    slews, loads = list(tables["index_1"]), list(tables["index_2"])
    slews[-1], loads[-1] = 1.2 * slews[-1], 1.5 * loads[-1]
    tables["arcs"][arc]["index_1"], tables["arcs"][arc]["index_2"] = slews, loads
    library = liberty.read(liberty.write_cell(tables, tmp_path / "ifvt_nor2_1.lib"))
    pins = library["cells"]["ifvt_nor2_1"]["pins"]
    print(f"larger axes on arc {arc}: default_max_transition {library['default_max_transition']} ns, "
          f"max_capacitance {pins['Y']['max_capacitance']} pF")
    assert library["default_max_transition"] == pytest.approx(slews[-1], rel=1e-9)
    assert pins["Y"]["max_capacitance"] == pytest.approx(loads[-1], rel=1e-9)
    assert pins["A"]["max_transition"] == pins["B"]["max_transition"] == library["default_max_transition"]


@pytest.mark.parametrize("larger", ["ifvt_inv_1", "ifvt_inv_4"])
def test_merge_takes_the_larger_slew_index(larger, tmp_path):
    cells = {cell: load(cell) for cell in ("ifvt_inv_1", "ifvt_inv_4")}
    cells[larger]["index_1"][-1] = 2.0
    paths = [liberty.write_cell(tables, tmp_path / f"{cell}.lib") for cell, tables in cells.items()]
    # Merge with the larger cell given first and last; the file sorts ifvt_inv_1 first
    for order in (paths, paths[::-1]):
        library = liberty.read(liberty.merge(order, tmp_path / "merged.lib", CORNER))
        print(f"larger {larger}, inputs {[path.stem for path in order]}: "
              f"default_max_transition {library['default_max_transition']} ns")
        assert library["default_max_transition"] == 2.0
        for cell, tables in cells.items():
            pins = library["cells"][cell]["pins"]
            assert pins["A"]["max_transition"] == (2.0 if cell == larger else 1.45)
            assert pins["Y"]["max_capacitance"] == largest(tables, "index_2")


def _drop(key):
    def change(text):
        return re.sub(rf"\n\s*{key} : [^;]+;", "", text, count=1)
    return change


def _put(key, value):
    def change(text):
        return re.sub(rf"\b{key} : [^;]+;", f"{key} : {value};", text, count=1)
    return change


LIMIT_FAULTS = {
    "missing max_capacitance": (_drop("max_capacitance"), ("cell ifvt_inv_1", "pin Y", "max_capacitance")),
    "garbled max_capacitance": (_put("max_capacitance", "0.1x8"), ("cell ifvt_inv_1", "pin Y", "0.1x8")),
    "max_capacitance off the index": (_put("max_capacitance", "0.09"),
                                      ("cell ifvt_inv_1", "pin Y", "max_capacitance")),
    "missing max_transition": (_drop("max_transition"), ("cell ifvt_inv_1", "pin A", "max_transition")),
    "max_transition off the index": (_put("max_transition", "1.5"),
                                     ("cell ifvt_inv_1", "pin A", "max_transition")),
    "missing default_max_transition": (_drop("default_max_transition"), ("default_max_transition",)),
    "default_max_transition off the index": (_put("default_max_transition", "1.5"),
                                             ("default_max_transition", "cell ifvt_inv_1")),
}


@pytest.mark.parametrize("fault", sorted(LIMIT_FAULTS))
def test_limit_fault_in_a_file_fails(fault, tmp_path):
    change, words = LIMIT_FAULTS[fault]
    text = liberty.write_cell(load("ifvt_inv_1"), tmp_path / "whole.lib").read_text()
    garbled = tmp_path / "limits.lib"
    garbled.write_text(change(text))
    assert garbled.read_text() != text
    with pytest.raises(LibertyError) as error:
        liberty.read(garbled)
    message = str(error.value)
    print(f"{fault}: {message}")
    for word in ("limits.lib",) + words:
        assert word in message


# Merge

def test_merge_keeps_one_header_and_every_cell(merged):
    text = merged.read_text()
    assert text.count("library (") == 1
    assert text.count("operating_conditions (") == 1
    assert text.count("lu_table_template (") == 1
    assert re.findall(r'\bcell \("(\w+)"\)', text) == list(MERGED_CELLS)
    library = liberty.read(merged)
    print(f"merged cells: {list(library['cells'])}")
    for cell in MERGED_CELLS:
        assert_same(with_limits(load(cell)), library["cells"][cell], cell)
    # Expect the slew limit of ifvt_nor2_1's B arc, the largest of the three cells
    expected = max(largest(load(cell), "index_1") for cell in MERGED_CELLS)
    print(f"merged default_max_transition {library['default_max_transition']} ns")
    assert expected == 1.5 and library["default_max_transition"] == expected


def test_merge_of_two_corners_raises(tmp_path):
    near = liberty.write_cell(load("ifvt_inv_4"), tmp_path / "ifvt_inv_4.lib")
    far = liberty.write_cell(load("ifvt_inv_1", "tt_n40C_1v80"), tmp_path / "ifvt_inv_1_cold.lib")
    with pytest.raises(LibertyError, match="ifvt_inv_1_cold.lib") as error:
        liberty.merge([near, far], tmp_path / "merged.lib", CORNER)
    print(f"two corners: {error.value}")
    assert not (tmp_path / "merged.lib").exists()


def test_merge_of_one_cell_twice_raises(tmp_path):
    path = liberty.write_cell(load("ifvt_inv_1"), tmp_path / "ifvt_inv_1.lib")
    with pytest.raises(LibertyError, match="ifvt_inv_1"):
        liberty.merge([path, path], tmp_path / "merged.lib", CORNER)


def test_merge_of_nothing_raises(tmp_path):
    with pytest.raises(LibertyError, match="no cell files"):
        liberty.merge([], tmp_path / "merged.lib", CORNER)


# Garbled files

@pytest.mark.parametrize("place", ["inside cell_fall values", "before the last brace"])
def test_truncated_file_fails(place, tmp_path):
    text = liberty.write_cell(load("ifvt_inv_1"), tmp_path / "whole.lib").read_text()
    cut = text.index("cell_fall") + 300 if place.startswith("inside") else text.rindex("}")
    garbled = tmp_path / "truncated.lib"
    garbled.write_text(text[:cut])
    with pytest.raises(LibertyError, match="truncated.lib") as error:
        liberty.read(garbled)
    print(f"truncated {place}: {error.value}")


def test_non_number_in_table_fails(tmp_path):
    text = liberty.write_cell(load("ifvt_inv_1"), tmp_path / "whole.lib").read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace('values("', 'values("0.0x1, ', 1))
    with pytest.raises(LibertyError, match="0.0x1") as error:
        liberty.read(garbled)
    print(f"garbled: {error.value}")


# Tools

def _run(command, where):
    tool = shutil.which(command[0])
    assert tool, f"{command[0]} is not on PATH"
    result = subprocess.run(command, cwd=where, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def test_opensta_reads_merged_library(merged):
    script = merged.parent / "read_liberty.tcl"
    script.write_text(
        f"read_liberty {merged}\n"
        "foreach cell [get_lib_cells */*] {\n"
        '    puts "lib_cell [get_name $cell]"\n'
        "}\n")
    code, output = _run(["sta", "-no_splash", "-exit", str(script)], merged.parent)
    cells = sorted(re.findall(r"lib_cell (\S+)", output))
    print(f"OpenSTA exit {code}, cells: {cells}")
    assert code == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert cells == list(MERGED_CELLS)


def test_yosys_reads_merged_library(merged):
    code, output = _run(["yosys", "-p", f"read_liberty -lib {merged}"], merged.parent)
    print(f"Yosys exit {code}")
    assert code == 0, output
    assert "ERROR" not in output, output
    assert f"Imported {len(MERGED_CELLS)} cell types" in output, output


# Command line

def test_command_line_writes_and_merges(tmp_path):
    outputs = []
    for cell in ("ifvt_inv_1", "ifvt_inv_4"):
        out = tmp_path / f"{cell}.lib"
        result = subprocess.run([sys.executable, "-m", "ifvtlut.liberty", "write",
                                 str(CASES / f"{cell}__{CORNER}.json"), str(out)],
                                cwd=ROOT, capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stderr
        assert f"wrote {out}" in result.stdout
        outputs.append(str(out))
    merged = tmp_path / "merged.lib"
    result = subprocess.run([sys.executable, "-m", "ifvtlut.liberty", "merge", str(merged), CORNER]
                            + outputs, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    assert "ifvt_inv_1 ifvt_inv_4" in result.stdout


# Driver waveform

def test_driver_waveform_round_trips_and_opensta_reads_it(tmp_path):
    tables = load("ifvt_inv_1")
    points = [[0.0, 0.0], [0.3, 0.2], [0.8, 0.5], [1.3, 0.8], [2.5, 1.0]]
    tables["driver_waveform"] = points
    path = liberty.write_cell(tables, tmp_path / "one.lib")
    text = path.read_text()
    print(f"wrote {path} with a driver waveform of {len(points)} points")
    assert "normalized_driver_waveform" in text and 'driver_waveform_rise : "ifvt_driver"' in text
    library = liberty.read(path)
    found = library["driver_waveform"]
    assert [share for _, share in found] == [share for _, share in points]
    for (time, _), (expected, _) in zip(found, points):
        assert time == pytest.approx(expected, rel=1e-9, abs=1e-12)
    # Check that OpenSTA reads the group without a word
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    code, output = _run(["sta", "-no_splash", "-exit", str(script)], tmp_path)
    assert code == 0 and "Warning" not in output and "Error" not in output, output


def test_driver_waveform_over_slews_round_trips_and_opensta_reads_it(tmp_path):
    tables = load("ifvt_inv_1")
    ramp = [[0.0, 0.0], [0.3333333333, 0.2], [0.8333333333, 0.5], [1.3333333333, 0.8], [1.6666666667, 1.0]]
    tail = [[0.0, 0.0], [0.3, 0.2], [0.8, 0.5], [1.3, 0.8], [2.5, 1.0]]
    waveform = {"slews": [0.05, 0.4, 3.0], "rows": [ramp, ramp, tail]}
    tables["driver_waveform"] = waveform
    path = liberty.write_cell(tables, tmp_path / "one.lib")
    text = path.read_text()
    print(f"wrote {path} with a driver waveform of {len(waveform['rows'])} rows")
    assert 'index_1("0.05, 0.4, 3.0");' in text
    # Hand value: the last row's 80 % point lies 1.3 slews of 3 ns after its start
    assert "3.9" in text.split("normalized_driver_waveform")[1].split("}")[0]
    found = liberty.read(path)["driver_waveform"]
    assert found["slews"] == pytest.approx(waveform["slews"])
    for row, expected in zip(found["rows"], waveform["rows"]):
        assert [share for _, share in row] == [share for _, share in expected]
        assert [time for time, _ in row] == pytest.approx([time for time, _ in expected], rel=1e-9, abs=1e-9)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    code, output = _run(["sta", "-no_splash", "-exit", str(script)], tmp_path)
    assert code == 0 and "Warning" not in output and "Error" not in output, output


def test_cells_with_different_driver_waveforms_over_slews_do_not_merge(tmp_path):
    first, second = load("ifvt_inv_1"), load("ifvt_inv_4")
    ramp = [[0.0, 0.0], [1 / 3, 0.2], [4 / 3, 0.8], [5 / 3, 1.0]]
    tail = [[0.0, 0.0], [0.4, 0.2], [1.4, 0.8], [2.0, 1.0]]
    first["driver_waveform"] = {"slews": [0.1, 1.0], "rows": [ramp, tail]}
    second["driver_waveform"] = {"slews": [0.1, 2.0], "rows": [ramp, tail]}
    paths = [liberty.write_cell(first, tmp_path / "a.lib"), liberty.write_cell(second, tmp_path / "b.lib")]
    with pytest.raises(LibertyError, match="driver waveform"):
        liberty.merge(paths, tmp_path / "merged.lib", CORNER)
    # Merge cells that carry one waveform over slews
    second["driver_waveform"] = first["driver_waveform"]
    paths[1] = liberty.write_cell(second, tmp_path / "b.lib")
    liberty.merge(paths, tmp_path / "merged.lib", CORNER)
    assert liberty.read(tmp_path / "merged.lib")["driver_waveform"]["slews"] == pytest.approx([0.1, 1.0])


def test_cells_with_different_driver_waveforms_do_not_merge(tmp_path):
    first, second = load("ifvt_inv_1"), load("ifvt_inv_4")
    first["driver_waveform"] = [[0.0, 0.0], [0.4, 0.2], [1.4, 0.8], [2.0, 1.0]]
    second["driver_waveform"] = [[0.0, 0.0], [0.5, 0.2], [1.5, 0.8], [2.0, 1.0]]
    paths = [liberty.write_cell(first, tmp_path / "a.lib"), liberty.write_cell(second, tmp_path / "b.lib")]
    with pytest.raises(LibertyError, match="driver waveform"):
        liberty.merge(paths, tmp_path / "merged.lib", CORNER)


# Slew thresholds

OTHER_SHARES = [0.5, 0.9]
# Hand values of a 50 % to 90 % slew's thresholds: a fall's mirror a rise's
OTHER_THRESHOLDS = {"slew_lower_threshold_pct_rise": 50.0, "slew_upper_threshold_pct_rise": 90.0,
                  "slew_lower_threshold_pct_fall": 10.0, "slew_upper_threshold_pct_fall": 50.0}


def _written_thresholds(text):
    return {key: float(value) for key, value in re.findall(r"\b(slew_\w+_threshold_pct_\w+) : ([^;]+);", text)}


def test_slew_thresholds_by_hand():
    found = liberty.slew_thresholds(OTHER_SHARES)
    hd = liberty.slew_thresholds([0.2, 0.8])
    print(f"thresholds at 50-90 %: {found}, at 20-80 %: {hd}")
    assert sorted(found) == sorted(OTHER_THRESHOLDS)
    for key, value in OTHER_THRESHOLDS.items():
        assert found[key] == pytest.approx(value, abs=1e-9), key
    assert hd == pytest.approx({"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
                                "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0},
                               abs=1e-9)


def test_own_slew_thresholds_round_trip_and_opensta_reads_them(tmp_path):
    tables = load("ifvt_inv_1")
    tables["slew_shares"] = OTHER_SHARES
    path = liberty.write_cell(tables, tmp_path / "own.lib")
    written = _written_thresholds(path.read_text())
    print(f"wrote {path.name} with thresholds {written}")
    assert written == OTHER_THRESHOLDS
    library = liberty.read(path)
    print(f"read back slew shares {library['slew_shares']}")
    assert library["slew_shares"] == pytest.approx(OTHER_SHARES, abs=1e-12)
    assert library["cells"]["ifvt_inv_1"]["slew_shares"] == pytest.approx(OTHER_SHARES, abs=1e-12)
    # Check that OpenSTA reads the thresholds without a word
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    code, output = _run(["sta", "-no_splash", "-exit", str(script)], tmp_path)
    assert code == 0 and "Warning" not in output and "Error" not in output, output


def test_fixture_slew_thresholds_are_hd_ones(tmp_path):
    path = liberty.write_cell(load("ifvt_inv_1"), tmp_path / "hd.lib")
    written = _written_thresholds(path.read_text())
    print(f"fixture thresholds {written}")
    assert set(written.values()) == {20.0, 80.0}
    assert liberty.read(path)["slew_shares"] == pytest.approx([0.2, 0.8], abs=1e-12)


@pytest.mark.parametrize("key, value", [("slew_lower_threshold_pct_fall", 20),
                                        ("slew_upper_threshold_pct_fall", 60),
                                        ("slew_lower_threshold_pct_rise", 40)])
def test_slew_thresholds_that_do_not_mirror_fail(key, value, tmp_path):
    tables = load("ifvt_inv_1")
    tables["slew_shares"] = OTHER_SHARES
    text = liberty.write_cell(tables, tmp_path / "whole.lib").read_text()
    garbled = tmp_path / "skewed.lib"
    garbled.write_text(_put(key, value)(text))
    assert garbled.read_text() != text
    with pytest.raises(LibertyError) as error:
        liberty.read(garbled)
    print(f"{key} {value}: {error.value}")
    assert "skewed.lib" in str(error.value) and "mirror" in str(error.value)


@pytest.mark.parametrize("shares, problem", [
    ([0.9, 0.5], "falling shares"),
    ([0.0, 0.5], "a share at 0"),
    ([0.5, 1.0], "a share at 1"),
    ([0.5], "one share"),
    (0.5, "a single number"),
    ([0.5, "ninety"], "a word"),
    (None, "no slew shares"),
])
def test_check_refuses_slew_shares(shares, problem):
    tables = copy.deepcopy(load("ifvt_inv_1"))
    # Drop the key for None, so that check meets a record without it
    if shares is None:
        del tables["slew_shares"]
    else:
        tables["slew_shares"] = shares
    with pytest.raises(LibertyError) as error:
        liberty.check(tables)
    print(f"{problem}: {error.value}")
    assert "ifvt_inv_1" in str(error.value) and "slew_shares" in str(error.value)


def test_cells_with_different_slew_shares_do_not_merge(tmp_path):
    first, second = load("ifvt_inv_1"), load("ifvt_inv_4")
    second["slew_shares"] = OTHER_SHARES
    paths = [liberty.write_cell(first, tmp_path / "a.lib"), liberty.write_cell(second, tmp_path / "b.lib")]
    with pytest.raises(LibertyError, match="slew shares") as error:
        liberty.merge(paths, tmp_path / "merged.lib", CORNER)
    print(f"20-80 and 50-90 cells: {error.value}")
    assert not (tmp_path / "merged.lib").exists()


# Timing groups of the NAND3, NOR2, AOI22 and MUX2 cells

# hd's functions and senses, written out by hand
OWN_FUNCTIONS = {
    "ifvt_nand3_1": "(!A) | (!B) | (!C)",
    "ifvt_nor2_1": "(!A&!B)",
    "ifvt_aoi22_1": "(!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)",
    "ifvt_mux2_1": "(A0&!S) | (A1&S)",
}
OWN_INPUTS = {"ifvt_nand3_1": ["A", "B", "C"], "ifvt_nor2_1": ["A", "B"],
              "ifvt_aoi22_1": ["A1", "A2", "B1", "B2"], "ifvt_mux2_1": ["A0", "A1", "S"]}
OWN_OUTPUT = {"ifvt_mux2_1": "X"}
OWN_SENSES = {"ifvt_mux2_1": ["positive_unate", "positive_unate", "non_unate"]}


def own_cell_tables(name):
    """Tables of one own cell: pins, arcs and function from circuit, numbers from the NOR2 case."""
    cell = circuit.read_cell(name, ROOT / circuit.CELLS)
    template = load("ifvt_nor2_1")
    numbers = {key: template["arcs"][0][key] for key in liberty.ARC_TABLES}
    tables = copy.deepcopy(template)
    tables["cell"] = name
    tables["pins"] = {pin: dict(template["pins"]["A"]) for pin in cell.inputs}
    tables["pins"].update({output: {"direction": "output", "function": cell.functions[output]}
                           for output in cell.outputs})
    tables["arcs"] = [{"pin": arc.output, "related_pin": arc.related, "timing_sense": arc.sense,
                       "timing_type": "combinational", **copy.deepcopy(numbers)}
                      for arc in circuit.arcs(cell)]
    # Give every input state a leakage group on the cell's own pins
    value = template["leakage"][0]["value"]
    states = itertools.product((0, 1), repeat=len(cell.inputs))
    tables["leakage"] = [{"when": "&".join(pin if level else f"!{pin}"
                                           for pin, level in zip(cell.inputs, state)), "value": value}
                         for state in states]
    return tables


@pytest.mark.parametrize("name", sorted(OWN_FUNCTIONS))
def test_own_cell_timing_groups_follow_the_function(name, tmp_path):
    path = liberty.write_cell(own_cell_tables(name), tmp_path / f"{name}.lib")
    found = liberty.read(path)["cells"][name]
    text = path.read_text()
    arcs = [(arc["pin"], arc["related_pin"], arc["timing_sense"], arc["timing_type"])
            for arc in found["arcs"]]
    output = OWN_OUTPUT.get(name, "Y")
    senses = OWN_SENSES.get(name, ["negative_unate"] * len(OWN_INPUTS[name]))
    print(f"{name}: function {found['pins'][output]['function']!r}, timing groups {arcs}")
    assert found["pins"][output]["function"] == OWN_FUNCTIONS[name]
    assert f'function : "{OWN_FUNCTIONS[name]}";' in text
    assert arcs == [(output, pin, sense, "combinational")
                    for pin, sense in zip(OWN_INPUTS[name], senses)]
    assert text.count("timing () {") == len(OWN_INPUTS[name])
    for sense in set(senses):
        assert text.count(f'timing_sense : "{sense}";') == senses.count(sense)


def test_opensta_and_yosys_read_the_own_cells(tmp_path):
    paths = [liberty.write_cell(own_cell_tables(name), tmp_path / f"{name}.lib")
             for name in sorted(OWN_FUNCTIONS)]
    merged = liberty.merge(paths, tmp_path / f"ifvt__{CORNER}.lib", CORNER)
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_liberty {merged}\n"
        "foreach cell [get_lib_cells */*] {\n"
        '    puts "lib_cell [get_name $cell]"\n'
        "}\n")
    code, output = _run(["sta", "-no_splash", "-exit", str(script)], tmp_path)
    cells = sorted(re.findall(r"lib_cell (\S+)", output))
    print(f"OpenSTA exit {code}, cells: {cells}")
    assert code == 0 and "Warning" not in output and "Error" not in output, output
    assert cells == sorted(OWN_FUNCTIONS)
    code, output = _run(["yosys", "-p", f"read_liberty -lib {merged}"], tmp_path)
    print(f"Yosys exit {code}")
    assert code == 0 and "ERROR" not in output, output
    assert f"Imported {len(OWN_FUNCTIONS)} cell types" in output, output


def test_fault_build_command_writes_nor2_negative_unate(tmp_path):
    # Run the command that the nor2_positive_unate fault of signoff/ci.toml runs, unpatched
    tables = tmp_path / "ifvt_nor2_1.json"
    tables.write_text(json.dumps(own_cell_tables("ifvt_nor2_1")))
    out = tmp_path / "ifvt_nor2_1.lib"
    result = subprocess.run([sys.executable, "-m", "ifvtlut.liberty", "write", str(tables), str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    senses = re.findall(r'timing_sense : "(\w+)";', out.read_text())
    assert senses == ["negative_unate", "negative_unate"]


def test_driver_waveforms_read_back_from_other_indices_are_one():
    from ifvtlut.liberty import WAVEFORM_TIME_TOLERANCE, _same_waveform
    shape = [(0.0, 0.0), (0.5, 0.2), (1.6667, 1.0)]
    just_inside = [(0.0, 0.0), (0.5 + WAVEFORM_TIME_TOLERANCE * 0.9, 0.2), (1.6667, 1.0)]
    just_past = [(0.0, 0.0), (0.5 + WAVEFORM_TIME_TOLERANCE * 1.1, 0.2), (1.6667, 1.0)]
    other_share = [(0.0, 0.0), (0.5, 0.3), (1.6667, 1.0)]
    for first, second in ((shape, just_inside), (just_inside, shape)):
        assert _same_waveform(first, second)
    for first, second in ((shape, just_past), (just_past, shape), (shape, other_share),
                          (shape, shape[:2]), (shape, None), (None, shape)):
        assert not _same_waveform(first, second)
    assert _same_waveform(None, None)
    print(f"waveforms within {WAVEFORM_TIME_TOLERANCE:g} slews are one; past it, or with another "
          "share, length or none, they differ")


def test_hd_slew_shares_are_twenty_to_eighty():
    found = liberty.hd_slew_shares()
    print(f"hd's slew shares: {found}")
    assert found == pytest.approx((0.2, 0.8), abs=1e-12)


def test_slew_thresholds_that_do_not_mirror_are_refused_by_hand():
    found = liberty.slew_thresholds((0.2, 0.8))
    assert liberty.slew_shares_of(found, "hand") == pytest.approx([0.2, 0.8])
    found["slew_upper_threshold_pct_fall"] = 70.0
    with pytest.raises(liberty.LibertyError, match="mirror"):
        liberty.slew_shares_of(found, "hand")
    print("an upper fall threshold of 70 % against a lower rise one of 20 % is refused")
