"""Timed paths gate tests

The OpenSTA output in tests/cases/paths is synthetic. The table check reads
build/lib/tt_025C_1v00.lib and fails if it is missing. Run with
    build/venv/bin/python -m pytest -q tests/test_paths.py
"""
import json
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import bilinear
from ifvtlut import liberty, paths, settings, waveform
from ifvtlut.paths import PathsError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "paths"
TABLE_CORNER = "tt_025C_1v00"


def good_report():
    return (CASES / "sta_good.txt").read_text()


def ci_library(corner):
    path = paths.LIBRARIES / f"{corner}.lib"
    assert path.is_file(), (f"{path} is missing; build the CI libraries first "
                            f"(this test builds nothing)")
    return path


def rows_of(*pairs):
    """Rows with errors from (OpenSTA ns, ngspice ns) pairs."""
    return [{"path": f"p{index}", "edge": "rise", "sta_ns": sta, "spice_ns": spice,
             "error_pct": paths.error_pct(sta, spice)}
            for index, (sta, spice) in enumerate(pairs)]


# OpenSTA output parser

def test_parser_reads_every_path_and_slew():
    arrivals, slews = paths.parse_sta(good_report(), ["a", "b", "c"])
    print(f"read {len(arrivals)} path lines and {len(slews)} slew lines")
    assert arrivals[("b", "fall")] == 2.5
    assert slews[("ua2/A", "fall")] == 0.08
    assert len(arrivals) == 6


def test_parser_rejects_a_missing_path_line():
    text = "\n".join(line for line in good_report().splitlines()
                     if line != "path b fall 2.500000")
    with pytest.raises(PathsError, match=r"no path line.*'b', 'fall'"):
        paths.parse_sta(text, ["a", "b", "c"])


def test_parser_rejects_a_path_it_was_not_asked_for():
    with pytest.raises(PathsError, match="no path line"):
        paths.parse_sta(good_report(), ["a", "b", "c", "d"])


@pytest.mark.parametrize("line", ["Error: cell ifvt_inv_9 not found.",
                                  "Warning: chain.v line 12, module ifvt_inv_9 not found."])
def test_parser_rejects_error_and_warning_lines(line):
    text = good_report() + line + "\n"
    with pytest.raises(PathsError, match=re.escape(line.split(":")[0])):
        paths.parse_sta(text, ["a", "b", "c"])


# Error and gate

@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_magnitude_in_either_order(order):
    # +3 % against -7.5 %, then +9 % against -2 %
    first = rows_of((1.03, 1.0), (0.925, 1.0))[::order]
    second = rows_of((0.98, 1.0), (2.18, 2.0))[::order]
    print(f"errors {[round(row['error_pct'], 3) for row in first]} and "
          f"{[round(row['error_pct'], 3) for row in second]}")
    assert paths.worst(first)["error_pct"] == pytest.approx(-7.5)
    assert paths.worst(second)["error_pct"] == pytest.approx(9.0)


def test_error_sign_and_reference():
    # OpenSTA slower than ngspice is a positive error, taken on ngspice
    assert paths.error_pct(1.2, 1.0) == pytest.approx(20.0)
    assert paths.error_pct(1.0, 1.25) == pytest.approx(-20.0)


def test_gate_fails_just_past_the_bound_and_passes_just_inside():
    assert settings.PATH_ERROR_PCT == 10.0
    inside = rows_of((1.0, 1.0), (1.0999, 1.0), (0.9001, 1.0))
    past_high = rows_of((1.0, 1.0), (1.1001, 1.0))
    past_low = rows_of((0.8999, 1.0), (1.0, 1.0))
    assert paths.passes(inside)
    assert not paths.passes(past_high)
    assert not paths.passes(past_low)
    results = [paths.CornerResult("tt_025C_1v00", rows=inside),
               paths.CornerResult("tt_n40C_1v80", rows=past_high)]
    assert paths.gate(results[:1])
    assert not paths.gate(results)


def test_missing_library_fails_the_gate(tmp_path):
    result = paths.time_corner(TABLE_CORNER, folder=tmp_path)
    print(f"failure: {result.failure}")
    assert "library missing" in result.failure
    assert not paths.gate([result])
    with pytest.raises(PathsError, match="library missing"):
        paths.map_corner(TABLE_CORNER, folder=tmp_path)


# Design

def test_chain_meets_the_design_rules():
    netlist = paths.read_netlist()
    found = paths.trace_paths(netlist)
    paths.check_design(netlist, found)
    print({name: len(stages) for name, stages in found.items()})
    assert len(found) >= 3
    # The Yosys twin holds one inverter per instance of sta/chain.v
    assert paths.expected_inverters() == len(netlist.instances)


def test_deck_edges_and_measured_edges():
    netlist = paths.read_netlist()
    found = paths.trace_paths(netlist)
    arrivals = {(name, edge): 1.0 for name in found for edge in paths.EDGES}
    slew = 0.3
    shape = waveform.Shape(waveform.blend(0.5))
    deck = paths.render_deck(TABLE_CORNER, netlist, found, slew, 0.01, arrivals, shape)
    # Check that the 20 % to 80 % time of every input edge is the slew
    vdd = 1.0
    for port in netlist.inputs:
        words = re.search(rf"^v{port} {port} 0 pwl\(([^)]*)\)", deck, re.M).group(1).split()
        times = np.array([float(word) for word in words[0::2]])
        volts = np.array([float(word) for word in words[1::2]])
        top = int(np.argmax(volts))
        rise_t, rise_v = times[:top + 1], volts[:top + 1]
        fall_t, fall_v = times[top:], volts[top:]
        rise = np.interp(0.8 * vdd, rise_v, rise_t) - np.interp(0.2 * vdd, rise_v, rise_t)
        fall = np.interp(0.2 * vdd, fall_v[::-1], fall_t[::-1]) - \
            np.interp(0.8 * vdd, fall_v[::-1], fall_t[::-1])
        assert rise * 1e9 == pytest.approx(slew, rel=1e-3)
        assert fall * 1e9 == pytest.approx(slew, rel=1e-3)
    # Check that an odd path measures the opposite output edge
    assert "trig v(in_c) val=0.5 rise=1 targ v(out_c) val=0.5 fall=1" in deck
    assert "trig v(in_a) val=0.5 rise=1 targ v(out_a) val=0.5 rise=1" in deck
    assert deck.count(" ifvt_inv_") == len(netlist.instances)


# One point by a second method

def test_sta_delay_equals_the_table_interpolation(tmp_path):
    library_path = ci_library(TABLE_CORNER)
    tables = liberty.read(library_path)["cells"]["ifvt_inv_1"]
    arc = tables["arcs"][0]
    index_1, index_2 = paths.cell_axes(tables)
    # Take a point between grid points, so the interpolation counts
    slew = (index_1[2] * index_1[3]) ** 0.5
    load = (index_2[2] * index_2[3]) ** 0.5
    text = paths.run_sta(tmp_path, library_path, slew, load, netlist_file=CASES / "single.v")
    arrivals, _ = paths.parse_sta(text, ["x"])

    # A rising input gives a falling output on an inverter
    expected = {"rise": bilinear(index_1, index_2, arc["cell_fall"], slew, load),
                "fall": bilinear(index_1, index_2, arc["cell_rise"], slew, load)}
    print(f"slew {slew:.6g} ns, load {load:.6g} pF: OpenSTA {arrivals[('x', 'rise')]:.6g} and "
          f"{arrivals[('x', 'fall')]:.6g} ns, tables {expected['rise']:.6g} and "
          f"{expected['fall']:.6g} ns")
    # Check that the two edges differ enough for a swap to show
    assert abs(expected["rise"] / expected["fall"] - 1) > 0.05
    for edge in paths.EDGES:
        assert arrivals[("x", edge)] == pytest.approx(expected[edge], rel=0.01), edge


# Corners whose cells the table build left out

def write_misses(folder, corner, record):
    (folder / corner).mkdir(parents=True, exist_ok=True)
    (folder / corner / "misses.json").write_text(json.dumps(record))


def test_a_left_out_corner_is_not_timed_only_when_listed(tmp_path):
    corner = "tt_125C_0v50"
    record = {cell: {"reasons": [f"{cell} missed"], "pending": [f"ci:liberty:{corner}/present"]}
              for cell in ("ifvt_inv_1", "ifvt_inv_4")}
    write_misses(tmp_path, corner, record)
    listed = tmp_path / "pending"
    listed.write_text(f"ci:liberty:{corner}/present the refinement missed\nother:row reason\n")
    reason = paths.left_out(corner, {"ifvt_inv_1", "ifvt_inv_4"}, tmp_path, listed)
    print(f"listed: {reason}")
    assert "ifvt_inv_1, ifvt_inv_4 left out" in reason
    unlisted = tmp_path / "unlisted"
    unlisted.write_text("other:row reason\n")
    with pytest.raises(PathsError, match="not listed"):
        paths.left_out(corner, {"ifvt_inv_1"}, tmp_path, unlisted)
    # Time a corner whose misses name no cell of the design
    write_misses(tmp_path, "tt_025C_1v00", {})
    assert paths.left_out("tt_025C_1v00", {"ifvt_inv_1"}, tmp_path, unlisted) == ""


@pytest.mark.parametrize("text", [None, "{not json", '{"ifvt_inv_1": {"why": []}}'])
def test_a_missing_or_garbled_miss_record_fails(tmp_path, text):
    corner = "tt_125C_0v50"
    if text is not None:
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "misses.json").write_text(text)
    pending = tmp_path / "pending"
    pending.write_text("")
    with pytest.raises(PathsError) as caught:
        paths.left_out(corner, {"ifvt_inv_1"}, tmp_path, pending)
    print(f"refused: {caught.value}")


def test_gate_passes_over_left_out_corners_but_not_on_them_alone():
    timed = paths.CornerResult("tt_025C_1v00", rows=rows_of((1.05, 1.0)))
    outside = paths.CornerResult("tt_125C_0v50", left_out="cells left out")
    bad = paths.CornerResult("tt_n40C_0v50", rows=rows_of((1.2, 1.0)))
    for results in ([timed, outside], [outside, timed]):
        assert paths.gate(results)
    assert not paths.gate([outside])
    assert not paths.gate([outside, bad]) and not paths.gate([bad, outside])
