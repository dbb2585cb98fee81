"""Scaling tests: OpenSTA's table lookup, VDD and temperature interpolation, and library faults"""
import math
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from ifvtlut import kit, liberty, scaling, settings

CASES = ROOT / "tests" / "cases"
SAMPLE = ROOT / "liberty" / "tt_n40C_1v80.lib"


def figure(slew, load, temp, vdd, kind):
    """The synthetic figure (ns): bilinear in slew and load, log-linear in VDD, linear in T."""
    base = (0.02 + 0.8 * slew + 3.0 * load + 5.0 * slew * load) if kind == "delay" else \
        (0.01 + 0.3 * slew + 6.0 * load + 2.0 * slew * load)
    return base * math.exp(-2.5 * vdd) * (1 + 0.004 * temp)


def tables(index_1, index_2, values):
    """One ifvt_inv_1 as liberty.read gives it, with the same values for both edges and kinds.

    values maps kind to a grid; max_transition and max_capacitance are the last index points.
    """
    arc = {"pin": "Y", "related_pin": "A", "side_state": {"rise": "input fall", "fall": "input rise"}}
    for edge in ("rise", "fall"):
        arc[f"cell_{edge}"] = values["delay"]
        arc[f"{edge}_transition"] = values["slew"]
    return {"cell": "ifvt_inv_1", "corner": "", "index_1": index_1, "index_2": index_2,
            "pins": {"A": {"direction": "input", "max_transition": index_1[-1]},
                     "Y": {"direction": "output", "max_capacitance": index_2[-1]}},
            "arcs": [arc]}


def synthetic(temps, vdds):
    """Libraries of the corners at temps and vdds, each with axes of its own."""
    libraries = {}
    for k, (temp, vdd) in enumerate((t, v) for t in temps for v in vdds):
        index_1 = [0.01 * (1 + 0.07 * k), 0.05, 0.2 * (1 + 0.03 * k), 1.0 + 0.1 * k]
        index_2 = [0.0005, 0.004 * (1 + 0.05 * k), 0.02, 0.1 * (1 + 0.02 * k)]
        values = {kind: [[figure(s, c, temp, vdd, kind) for c in index_2] for s in index_1]
                  for kind in scaling.KINDS}
        cell = tables(index_1, index_2, values)
        libraries[kit.corner_name("tt", temp, vdd)] = {"cells": {"ifvt_inv_1": cell}}
    return libraries


def constant(values):
    """Libraries of four corners, each a table of one value per corner: {(temp, vdd): (delay, slew)}."""
    libraries = {}
    for (temp, vdd), (delay, slew) in values.items():
        grid = {"delay": [[delay] * 2] * 2, "slew": [[slew] * 2] * 2}
        libraries[kit.corner_name("tt", temp, vdd)] = {
            "cells": {"ifvt_inv_1": tables([0.01, 1.0], [0.001, 0.1], grid)}}
    return libraries


def scaled(libraries, temp, vdd, slew, load, edge="fall"):
    return scaling.scale(libraries, "ifvt_inv_1", "A", "Y", edge, temp, vdd, slew, load)


# Off the grid in every axis

POINTS = (
    # (name, temp, vdd, slew ns, load pF)
    ("inside, off every axis", 61.3, 0.93, 0.12, 0.011),
    ("last slew and load intervals", 97.0, 1.47, 0.9, 0.09),
    ("on a grid temperature, off VDD", 25.0, 0.56, 0.07, 0.003),
    ("on a grid supply, off T", -12.5, 1.2, 0.3, 0.05),
    ("last T and VDD intervals", 110.0, 1.75, 0.5, 0.03),
)


@pytest.mark.parametrize("name, temp, vdd, slew, load", POINTS, ids=[point[0] for point in POINTS])
def test_off_grid(name, temp, vdd, slew, load):
    temps, vdds = scaling.bracket(temp, vdd)
    libraries = synthetic(temps, vdds)
    found = scaled(libraries, temp, vdd, slew, load)
    for kind in scaling.KINDS:
        expected = figure(slew, load, temp, vdd, kind)
        print(f"scaling: {name}: {kind} {found[kind]:.9g} ns, expected {expected:.9g} ns")
        assert found[kind] == pytest.approx(expected, rel=1e-12)
    assert found["outside"] == "no" and not found["delay_linear"] and not found["left_out"]
    assert len(found["corners"]) == len(temps) * len(vdds)


def test_on_corner():
    libraries = synthetic([25.0], [1.0])
    cell = libraries["tt_025C_1v00"]["cells"]["ifvt_inv_1"]
    slew, load = cell["index_1"][2], cell["index_2"][1]
    found = scaled(libraries, 25.0, 1.0, slew, load)
    print(f"scaling: on tt_025C_1v00 at an index point: {found['delay']:.9g} ns")
    assert found["corners"] == ["tt_025C_1v00"]
    assert found["delay"] == cell["arcs"][0]["cell_fall"][2][1]
    assert found["slew"] == cell["arcs"][0]["fall_transition"][2][1]


# Interpolation order and non-positive delays

def test_vdd_within_each_temperature_first():
    # Scale VDD in log at each temperature, then T linearly: 2 at 25 C, sqrt(6) at 125 C
    libraries = constant({(25, 0.6): (1.0, 1.0), (25, 0.7): (4.0, 1.0),
                          (125, 0.6): (2.0, 1.0), (125, 0.7): (3.0, 1.0)})
    found = scaled(libraries, 75.0, 0.65, 0.1, 0.01)
    expected = (2.0 + math.sqrt(6.0)) / 2
    print(f"scaling: VDD first, then T: {found['delay']:.9g} ns, expected {expected:.9g} ns "
          f"(T first would give {math.sqrt(1.5 * 3.5):.9g} ns)")
    assert found["delay"] == pytest.approx(expected, rel=1e-12)


def test_negative_bracketing_delay():
    # Interpolate linearly at 25 C, where 0.8 V holds a negative delay, and in log at 125 C
    libraries = constant({(25, 0.7): (0.004, 0.05), (25, 0.8): (-0.002, 0.04),
                          (125, 0.7): (0.003, 0.045), (125, 0.8): (0.0015, 0.035)})
    found = scaled(libraries, 50.0, 0.74, 0.1, 0.01)
    at_25 = 0.6 * 0.004 + 0.4 * -0.002
    at_125 = math.exp(0.6 * math.log(0.003) + 0.4 * math.log(0.0015))
    expected = 0.75 * at_25 + 0.25 * at_125
    print(f"scaling: negative bracketing delay: {found['delay']:.9g} ns, expected {expected:.9g} ns")
    assert found["delay"] == pytest.approx(expected, rel=1e-12)
    assert found["delay_linear"] and not found["slew_linear"]


# Extrapolation as OpenSTA does it

def test_past_last_index_point():
    # Take the last interval's slope past the end: 60 + 20 * 1 on slew, 60 + 200 * 0.05 on load
    grid = {"delay": [[10.0, 11.0, 12.0], [20.0, 22.0, 24.0], [60.0, 65.0, 70.0]],
            "slew": [[0.5, 0.5, 0.5], [2.0, 2.0, 2.0], [4.0, 4.0, 4.0]]}
    arc = tables([1.0, 2.0, 4.0], [0.01, 0.02, 0.05], grid)
    libraries = {"tt_025C_1v00": {"cells": {"ifvt_inv_1": arc}}}
    cases = (("on the last slew point", 4.0, 0.01, 60.0, "no"),
             ("past the last slew point", 5.0, 0.01, 80.0, "past limit"),
             ("past the last load point", 4.0, 0.0525, 70.0 + 0.0025 / 0.03 * 5.0, "past limit"),
             ("below the first slew point", 0.5, 0.01, 5.0, "below index"))
    for name, slew, load, expected, outside in cases:
        found = scaled(libraries, 25.0, 1.0, slew, load)
        print(f"scaling: {name}: {found['delay']:.9g} ns, expected {expected:.9g} ns, {found['outside']}")
        assert found["delay"] == pytest.approx(expected, rel=1e-12)
        assert found["outside"] == outside
    # Clip an extrapolated negative output slew to zero, as OpenSTA does
    assert scaled(libraries, 25.0, 1.0, 0.2, 0.01)["slew"] == 0.0


def _opensta(slew, load, folder):
    """OpenSTA's table values of ifvt_inv_1 in the committed sample: {(edge, kind): ns}."""
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH; the lookup check cannot run", pytrace=False)
    wrapper = folder / "wrapper.tcl"
    wrapper.write_text(f"set liberty_file {SAMPLE}\nset netlist_file {CASES / 'scaling_one.v'}\n"
                       f"set input_slew {slew}\nset output_load {load}\n"
                       f"source {CASES / 'scaling_dcalc.tcl'}\n")
    done = subprocess.run(["sta", "-no_splash", "-exit", str(wrapper)], capture_output=True, text=True,
                          cwd=folder, timeout=60)
    if done.returncode != 0:
        pytest.fail(f"OpenSTA failed: {done.stderr[-500:]}", pytrace=False)
    values, edge = {}, None
    for line in done.stdout.splitlines():
        heading = re.match(r"A [v^] -> Y ([v^])", line)
        if heading:
            edge, kinds = ("rise" if heading.group(1) == "^" else "fall"), iter(scaling.KINDS)
        found = re.match(r"Table value = (\S+)", line)
        if found:
            values[(edge, next(kinds))] = float(found.group(1))
    if len(values) != 4:
        pytest.fail(f"OpenSTA printed {len(values)} table values, expected 4:\n{done.stdout}", pytrace=False)
    return values


def test_lookup_against_opensta(tmp_path):
    libraries = {"tt_n40C_1v80": scaling.read_libraries(ROOT / "liberty", ["tt_n40C_1v80"])["tt_n40C_1v80"]}
    # Inside the index, and past the last slew and load points (1.6478 ns, 0.18128 pF)
    for slew, load in ((0.5, 0.012), (3.0, 0.25)):
        sta = _opensta(slew, load, tmp_path)
        for edge in ("rise", "fall"):
            found = scaled(libraries, -40.0, 1.8, slew, load, edge)
            for kind in scaling.KINDS:
                print(f"scaling: {slew} ns, {load} pF, {edge} {kind}: {found[kind]:.8g} ns, "
                      f"OpenSTA {sta[(edge, kind)]:.8g} ns")
                # OpenSTA computes in single precision
                assert found[kind] == pytest.approx(sta[(edge, kind)], rel=1e-5)


# One point by hand from the committed sample

def test_hand_worked_point():
    # ifvt_inv_1 A to Y fall at tt_n40C_1v80, 0.5 ns and 0.012 pF: slew index 0.44785 and
    # 0.644 ns, load index 0.0095206 and 0.0134962 pF, cell_fall and fall_transition rows
    # 9 and 10, columns 10 and 11 of the sample, counted from 1
    along_slew = (0.5 - 0.44785) / (0.644 - 0.44785)
    along_load = (0.012 - 0.0095206) / (0.0134962 - 0.0095206)
    corners = {"delay": (0.1351863207, 0.1637480792, 0.1545203035, 0.1894601746),
               "slew": (0.1124218654, 0.1294354662, 0.1404860034, 0.1608414493)}
    libraries = scaling.read_libraries(ROOT / "liberty", ["tt_n40C_1v80"])
    found = scaled(libraries, -40.0, 1.8, 0.5, 0.012)
    for kind, (low_low, low_high, high_low, high_high) in corners.items():
        by_hand = ((1 - along_slew) * ((1 - along_load) * low_low + along_load * low_high)
                   + along_slew * ((1 - along_load) * high_low + along_load * high_high))
        print(f"scaling: hand-worked {kind} {by_hand:.6g} ns, scaling.py {found[kind]:.6g} ns")
        assert found[kind] == pytest.approx(by_hand, rel=1e-3)


# Faults

def test_missing_and_garbled_library(tmp_path):
    with pytest.raises(scaling.ScalingError, match="grid library missing"):
        scaling.read_libraries(tmp_path, ["tt_025C_1v00"])
    print("scaling: a missing library fails")
    text = SAMPLE.read_text()
    (tmp_path / "tt_025C_1v00.lib").write_text(text[: len(text) // 2])
    with pytest.raises(scaling.ScalingError, match="unreadable"):
        scaling.read_libraries(tmp_path, ["tt_025C_1v00"])
    print("scaling: a cut-off library fails")
    (tmp_path / "tt_025C_0v90.lib").write_text(text)
    with pytest.raises(scaling.ScalingError, match="holds corner tt_n40C_1v80, not tt_025C_0v90"):
        scaling.read_libraries(tmp_path, ["tt_025C_0v90"])
    print("scaling: a library of another corner fails")
    libraries = synthetic([25.0], [0.9])
    with pytest.raises(scaling.ScalingError, match="no library for tt_025C_1v00"):
        scaled(libraries, 25.0, 0.95, 0.1, 0.01)
    print("scaling: a point without one of its bracketing libraries fails")


def test_left_out_cell():
    libraries = synthetic([25.0, 125.0], [0.5, 0.6])
    libraries["tt_125C_0v50"]["cells"] = {}
    found = scaled(libraries, 80.0, 0.55, 0.1, 0.01)
    print(f"scaling: left out by {found['left_out']}")
    assert found["left_out"] == ["tt_125C_0v50"] and "delay" not in found


def test_a_corner_left_out_whole_stands_without_cells(tmp_path):
    # Take the committed record, where tt_125C_0v50 lists every cell left out, and one that keeps a cell
    text = (ROOT / "ifvtlut" / "data" / "stated_range.csv").read_text()
    rows = [line for line in text.splitlines() if line.startswith("tt_125C_0v50,")]
    assert len(rows) == len(settings.CELLS) and all(row.split(",")[2] == "0" for row in rows), rows
    (tmp_path / "whole.csv").write_text(text)
    libraries = scaling.read_libraries(tmp_path, ["tt_125C_0v50"], tmp_path / "whole.csv")
    print(f"scaling: tt_125C_0v50 left out whole stands as {libraries}")
    assert libraries == {"tt_125C_0v50": {"corner": "tt_125C_0v50", "cells": {}}}
    kept = next(row for row in rows if row.startswith("tt_125C_0v50,ifvt_inv_4,"))
    (tmp_path / "kept.csv").write_text(text.replace(kept, "tt_125C_0v50,ifvt_inv_4,1,13.51,2.4406,2479.5,0.011"))
    with pytest.raises(scaling.ScalingError, match="grid library missing"):
        scaling.read_libraries(tmp_path, ["tt_125C_0v50"], tmp_path / "kept.csv")
    print("scaling: a missing library of a corner that keeps a cell fails")


# Driver blends of a drawn point

def _grid_blends(fast_at):
    """Blends of every grid corner: fast blend fast_at(temp, vdd), slews 100 and 300 ns a volt."""
    return {kit.corner_name("tt", temp, vdd): (fast_at(temp, vdd), 100.0 * vdd, 0.0, 300.0 * vdd)
            for temp in settings.GRID_TEMP for vdd in settings.GRID_VDD}


def test_point_blend_by_hand_off_the_grid_in_both_axes():
    # Make the fast blend differ at all four bracketing corners: 0.1 + vdd / 10 + temp / 1000
    blends = _grid_blends(lambda temp, vdd: 0.1 + vdd / 10 + temp / 1000)
    fast, fast_slew, slow, slow_slew = scaling.point_blend(0.0, 0.55, blends)
    # Hand values: linear in VDD and temperature for the blend, in log for each slew
    by_hand = 0.1 + 0.055 + 0.0
    print(f"scaling: blends at 0 C, 0.55 V: {fast} to {fast_slew} ns, {slow} from {slow_slew} ns")
    assert fast == pytest.approx(by_hand, abs=1e-4)
    assert fast_slew == pytest.approx(math.sqrt(50.0 * 60.0), rel=1e-3)
    assert slow_slew == pytest.approx(math.sqrt(150.0 * 180.0), rel=1e-3)
    assert slow == 0.0


def test_point_blend_in_the_last_interval():
    blends = _grid_blends(lambda temp, vdd: 0.2 + temp / 1000)
    fast, fast_slew, _, _ = scaling.point_blend(100.0, 1.7, blends)
    # Hand values: 25 to 125 C at 0.2 + T / 1000 gives 0.3 at 100 C; 160 and 180 ns give 169.7 at 1.7 V
    assert fast == pytest.approx(0.3, abs=1e-4)
    assert fast_slew == pytest.approx(math.sqrt(160.0 * 180.0), rel=1e-3)


def test_point_blend_without_a_bracketing_corner_fails():
    blends = _grid_blends(lambda temp, vdd: 0.5)
    del blends["tt_025C_0v60"]
    with pytest.raises(KeyError):
        scaling.point_blend(0.0, 0.55, blends)
