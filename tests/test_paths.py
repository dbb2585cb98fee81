"""Timed paths gate tests

The OpenSTA output in tests/cases/paths is synthetic. The table checks read
build/lib/tt_025C_1v00.lib and fail if it is missing or lacks a cell. Run with
    build/venv/bin/python -m pytest -q tests/test_paths.py
"""
import dataclasses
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
TIE_TEXT = {0: "1'b0", 1: "1'b1"}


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

def test_parser_reads_every_path_slew_and_level():
    report = paths.parse_sta(good_report(), ["a", "b", "c"])
    print(f"read {len(report.arrivals)} path lines and {len(report.slews)} slew lines")
    assert report.arrivals[("b", "fall")] == 2.5
    assert report.slews[("ua2/B", "fall")] == 0.08
    assert report.throughs[("a", "rise")] == ("in_a", "ua1/A", "ua1/Y", "ua2/B", "ua2/Y", "out_a")
    assert report.levels == {"ua2/A": 1, "ua2/C": 1}
    assert len(report.arrivals) == 6


def test_parser_rejects_a_missing_path_line():
    text = "\n".join(line for line in good_report().splitlines()
                     if line != "path b fall 2.500000")
    with pytest.raises(PathsError, match=r"no path line.*'b', 'fall'"):
        paths.parse_sta(text, ["a", "b", "c"])


@pytest.mark.parametrize("old, new, message", [
    ("through b fall in_b ub1/A ub1/Y out_b\n", "", r"no through line.*'b', 'fall'"),
    ("level ua2/C 1", "level ua2/C X", "malformed"),
    ("level ua2/C 1", "level ua2/A 0", "repeats level ua2/A"),
    ("through c fall in_c", "through c sideways in_c", "malformed"),
])
def test_parser_rejects_a_garbled_through_or_level_line(old, new, message):
    assert good_report().count(old) == 1
    with pytest.raises(PathsError, match=message) as caught:
        paths.parse_sta(good_report().replace(old, new), ["a", "b", "c"])
    print(f"refused: {caught.value}")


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
    # Check that an odd path of inverting gates measures the opposite output edge
    assert "trig v(in_c) val=0.5 rise=1 targ v(out_c) val=0.5 fall=1" in deck
    assert "trig v(in_a) val=0.5 rise=1 targ v(out_a) val=0.5 rise=1" in deck
    assert len(re.findall(r"^x\w+ .* ifvt_\w+$", deck, re.M)) == len(netlist.instances)


def edited_chain(folder, *changes):
    """sta/chain.v with each (old, new) text replaced once, written to folder."""
    text = paths.CHAIN.read_text()
    for old, new in changes:
        assert text.count(old) == 1, f"{old!r} is not in sta/chain.v once"
        text = text.replace(old, new)
    path = Path(folder) / "chain.v"
    path.write_text(text)
    return path


def sta_text(netlist, found):
    """The OpenSTA output that sta/paths.tcl prints for a netlist timed as traced."""
    lines = []
    for name, stages in sorted(found.items()):
        pins = [f"{stage.name}/{pin}" for stage in stages for pin in (stage.pin, stage.output_pin)]
        for edge in paths.EDGES:
            lines += [f"path {name} {edge} 1.0",
                      f"through {name} {edge} in_{name} {' '.join(pins)} out_{name}"]
    for instance in netlist.instances:
        lines += [f"slew {instance.name}/{instance.pin} {edge} 0.1" for edge in paths.EDGES]
        lines += [f"level {instance.name}/{pin} {level}" for pin, level in instance.ties]
    return "\n".join(lines) + "\n"


def test_reader_takes_the_one_input_on_a_net_and_the_ties():
    netlist = paths.read_netlist()
    by_name = {instance.name: instance for instance in netlist.instances}
    print(by_name["ub2"])
    assert by_name["ub2"] == paths.Instance("ub2", "ifvt_aoi22_1", "A1", "b1", "b2", "Y",
                                            (("A2", 1), ("B1", 1), ("B2", 0)))
    assert by_name["uc1"].pin == "B" and by_name["uc1"].ties == (("A", 0),)
    assert by_name["ua1"].ties == ()


GARBLED_CHAINS = {
    "positional": ("ifvt_inv_1 ua1 (.A(in_a), .Y(a1));", "ifvt_inv_1 ua1 (in_a, a1);",
                   "cannot read connection"),
    "unknown level": (".B(1'b0), .Y(out_a)", ".B(1'bx), .Y(out_a)", "not a tie"),
    "pin left open": ("ifvt_nand3_1 ua2 (.A(a1), .B(1'b1), .C(1'b1), .Y(a2));",
                      "ifvt_nand3_1 ua2 (.A(a1), .B(1'b1), .Y(a2));", "has signal pins"),
    "two inputs on nets": ("ifvt_nand3_1 ua2 (.A(a1), .B(1'b1),", "ifvt_nand3_1 ua2 (.A(a1), .B(a1),",
                           "tie every input but one"),
    "supply pin": ("ifvt_inv_4 ua3 (.A(a2), .Y(a3));",
                   "ifvt_inv_4 ua3 (.A(a2), .VPWR(1'b1), .Y(a3));", "has signal pins"),
    "output tied": ("ifvt_inv_1 se3 (.A(e3), .Y(side_e3));", "ifvt_inv_1 se3 (.A(e3), .Y(1'b0));",
                    "not a tie of an input"),
    "unknown cell": ("ifvt_inv_1 se3", "ifvt_inv_9 se3", "cell netlist missing"),
}


@pytest.mark.parametrize("fault", sorted(GARBLED_CHAINS))
def test_reader_rejects_a_garbled_instance(fault, tmp_path):
    old, new, message = GARBLED_CHAINS[fault]
    with pytest.raises(PathsError, match=message) as caught:
        paths.read_netlist(edited_chain(tmp_path, (old, new)))
    print(f"{fault}: {caught.value}")


# Ties: each blocking case flips one tie of a timed gate past its sensitising level
BLOCKING_TIES = {
    "nand3 side low": ("ifvt_nand3_1 ua2 (.A(a1), .B(1'b1)", "ifvt_nand3_1 ua2 (.A(a1), .B(1'b0)",
                       "ua2 (ifvt_nand3_1) ties B=0 C=1"),
    "nor2 side high": (".A(a3), .B(1'b0), .Y(out_a)", ".A(a3), .B(1'b1), .Y(out_a)",
                       "ua4 (ifvt_nor2_1) ties B=1"),
    "aoi22 other pair on": (".A1(b1), .A2(1'b1), .B1(1'b1), .B2(1'b0)",
                            ".A1(b1), .A2(1'b1), .B1(1'b1), .B2(1'b1)",
                            "ub2 (ifvt_aoi22_1) ties A2=1 B1=1 B2=1"),
    "aoi22 own pair off": (".A1(b1), .A2(1'b1), .B1(1'b1), .B2(1'b0)",
                           ".A1(b1), .A2(1'b0), .B1(1'b1), .B2(1'b0)",
                           "ub2 (ifvt_aoi22_1) ties A2=0 B1=1 B2=0"),
    "off-path gate": ("ifvt_nor2_1 sa3 (.A(1'b0)", "ifvt_nor2_1 sa3 (.A(1'b1)",
                      "sa3 (ifvt_nor2_1) ties A=1"),
}


@pytest.mark.parametrize("case", sorted(BLOCKING_TIES))
def test_a_blocking_tie_fails_the_gate_with_a_message(case, tmp_path):
    old, new, message = BLOCKING_TIES[case]
    chain = edited_chain(tmp_path, (old, new))
    netlist = paths.read_netlist(chain)
    with pytest.raises(PathsError, match=re.escape(message) + ", which block its arc"):
        paths.check_ties(netlist, chain)
    # Fail the corner before any library, table or tool is read
    result = paths.time_corner(TABLE_CORNER, folder=tmp_path, chain=chain)
    print(f"{case}: {result.failure}")
    assert "which block its arc" in result.failure
    assert not paths.gate([result])


def test_every_sensitising_state_of_an_aoi22_passes(tmp_path):
    # Take the other two states of ub2's arc A1, each one tie away from the blocking ones
    for state in ("B1(1'b0), .B2(1'b0)", "B1(1'b0), .B2(1'b1)"):
        chain = edited_chain(tmp_path, (".A1(b1), .A2(1'b1), .B1(1'b1), .B2(1'b0)",
                                        f".A1(b1), .A2(1'b1), .{state}"))
        paths.check_ties(paths.read_netlist(chain), chain)
        print(f"ub2 A1 with {state}: sensitised")


def test_sta_must_take_the_traced_arcs_and_hold_the_ties():
    netlist = paths.read_netlist()
    found = paths.trace_paths(netlist)
    text = sta_text(netlist, found)
    paths.check_sta_arcs(netlist, found, paths.parse_sta(text, found))
    faults = {
        "another pin": ("ud2/C ud2/Y", "ud2/A ud2/Y", "OpenSTA timed path d"),
        "another level": ("level ua4/B 0", "level ua4/B 1", "constant inputs differ"),
        "a tie not held": ("level uc2/A2 0\n", "", "constant inputs differ"),
        "a constant not tied": ("level ua2/B 1\n", "level ua2/B 1\nlevel ua2/A 1\n",
                                "constant inputs differ"),
    }
    for fault, (old, new, message) in faults.items():
        count = text.count(old)
        assert count >= 1, fault
        report = paths.parse_sta(text.replace(old, new, 1), found)
        with pytest.raises(PathsError, match=message) as caught:
            paths.check_sta_arcs(netlist, found, report)
        print(f"{fault}: {caught.value}")


def test_deck_puts_side_pins_on_the_rails_in_subckt_order():
    netlist = paths.read_netlist()
    found = paths.trace_paths(netlist)
    arrivals = {(name, edge): 1.0 for name in found for edge in paths.EDGES}
    deck = paths.render_deck(TABLE_CORNER, netlist, found, 0.3, 0.01, arrivals,
                             waveform.Shape(waveform.blend(0.5)))
    # Ports in subckt order: inputs, VGND VNB VPB VPWR, Y (cells/ifvt_*.spice)
    expected = [
        "xua2 a1 vpwr vpwr 0 0 vpwr vpwr a2 ifvt_nand3_1",
        "xud2 vpwr vpwr d1 0 0 vpwr vpwr d2 ifvt_nand3_1",
        "xuc1 0 in_c 0 0 vpwr vpwr c1 ifvt_nor2_1",
        "xub2 b1 vpwr vpwr 0 0 0 vpwr vpwr b2 ifvt_aoi22_1",
        "xue1 vpwr 0 in_e vpwr 0 0 vpwr vpwr e1 ifvt_aoi22_1",
        "xua1 in_a 0 0 vpwr vpwr a1 ifvt_inv_1",
    ]
    for line in expected:
        assert re.search(rf"^{re.escape(line)}$", deck, re.M), line
    for cell in ("ifvt_nand3_1", "ifvt_nor2_1", "ifvt_aoi22_1"):
        assert f'.include "{paths.CELLS / cell}.spice"' in deck
    print("\n".join(expected))


def test_a_built_cell_missing_from_the_chain_fails(tmp_path, monkeypatch):
    netlist = paths.read_netlist()
    found = paths.trace_paths(netlist)
    monkeypatch.setattr(settings, "CELLS", settings.CELLS + ("ifvt_mux2_1",))
    with pytest.raises(PathsError, match="ifvt_mux2_1 on no path"):
        paths.check_design(netlist, found)
    monkeypatch.undo()
    # Replace every off-path NAND3 with an inverter
    chain = edited_chain(
        tmp_path,
        ("ifvt_nand3_1 sb1 (.A(1'b1), .B(1'b1), .C(b1),", "ifvt_inv_1 sb1 (.A(b1),"),
        ("ifvt_nand3_1 sc2 (.A(c1), .B(1'b1), .C(1'b1),", "ifvt_inv_1 sc2 (.A(c1),"),
        ("ifvt_nand3_1 sd4 (.A(1'b1), .B(d5), .C(1'b1),", "ifvt_inv_1 sd4 (.A(d5),"))
    netlist = paths.read_netlist(chain)
    with pytest.raises(PathsError, match="ifvt_nand3_1 loads no inner net") as caught:
        paths.check_design(netlist, paths.trace_paths(netlist, chain), chain)
    print(f"refused: {caught.value}")


def test_other_states_lists_only_the_edges_whose_worst_state_differs_from_the_ties():
    netlist = paths.read_netlist()
    stage = next(instance for instance in netlist.instances if instance.name == "ub2")
    arcs = [{"pin": "Y", "related_pin": "A1",
             "side_state": {"rise": "A2=1 B1=1 B2=0, input fall",
                            "fall": "A2=1 B1=0 B2=0, input rise"}},
            {"pin": "Y", "related_pin": "A2",
             "side_state": {"rise": "A1=1 B1=0 B2=0, input fall", "fall": ""}}]
    library = {"library": "ifvt__test", "cells": {"ifvt_aoi22_1": {"arcs": arcs}}}
    found = paths.other_states({"b": [stage]}, library)
    print(found)
    assert [(row["edge"], row["state"]) for row in found] == [("fall", "A2=1 B1=0 B2=0, input rise")]
    # Check that a state missing from the library is listed, and a missing arc fails
    swapped = dataclasses.replace(stage, pin="A2", ties=(("A1", 1), ("B1", 0), ("B2", 0)))
    found = paths.other_states({"b": [swapped]}, library)
    assert [(row["edge"], row["state"]) for row in found] == [("fall", "not recorded")]
    with pytest.raises(PathsError, match="0 arcs B1 to Y"):
        paths.other_states({"b": [dataclasses.replace(stage, pin="B1")]}, library)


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
    arrivals = paths.parse_sta(text, ["x"]).arrivals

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


# Take every input pin of the multi-input cells, each timed on its own
TIMED_PINS = [(cell, pin) for cell in ("ifvt_nand3_1", "ifvt_nor2_1", "ifvt_aoi22_1")
              for pin in paths.cell_netlist(cell)[0].inputs]


@pytest.mark.parametrize("cell, pin", TIMED_PINS)
def test_sta_takes_the_table_of_the_tied_gate_arc(cell, pin, tmp_path):
    library_path = ci_library(TABLE_CORNER)
    library = liberty.read(library_path)
    assert cell in library["cells"], f"{library_path} has no {cell}"
    tables = library["cells"][cell]
    found, arcs = paths.cell_netlist(cell)
    # Tie the other inputs to the arc's first sensitising state
    ties = dict(next(arc for arc in arcs if arc.related == pin).side_states[0])
    connections = [f".{name}({'in_x' if name == pin else TIE_TEXT[ties[name]]})"
                   for name in found.inputs]
    chain = tmp_path / "gate.v"
    chain.write_text(f"// One {cell} for the table check\nmodule chain (in_x, out_x);\n"
                     f"  input in_x;\n  output out_x;\n"
                     f"  {cell} ux1 ({', '.join(connections)}, .Y(out_x));\nendmodule\n")
    netlist = paths.read_netlist(chain)
    paths.check_ties(netlist, chain)
    index_1, index_2 = paths.cell_axes(tables)
    slew = (index_1[2] * index_1[3]) ** 0.5
    load = (index_2[2] * index_2[3]) ** 0.5
    report = paths.parse_sta(paths.run_sta(tmp_path, library_path, slew, load, chain), ["x"])
    paths.check_sta_arcs(netlist, paths.trace_paths(netlist, chain), report, chain)

    # Look up every arc of the cell: a rising input gives a falling output
    table = {arc["related_pin"]: {"rise": bilinear(index_1, index_2, arc["cell_fall"], slew, load),
                                  "fall": bilinear(index_1, index_2, arc["cell_rise"], slew, load)}
             for arc in tables["arcs"]}
    for edge in paths.EDGES:
        others = ", ".join(f"{name} {values[edge]:.6g}" for name, values in table.items()
                           if name != pin)
        print(f"{cell} {pin} input {edge}: OpenSTA {report.arrivals[('x', edge)]:.6g} ns, "
              f"table {table[pin][edge]:.6g} ns, other arcs {others}")
        assert report.arrivals[("x", edge)] == pytest.approx(table[pin][edge], rel=0.01), edge
    # Check that every other arc differs enough on some edge for a wrong arc to show
    for name, values in table.items():
        if name != pin:
            assert max(abs(values[edge] / table[pin][edge] - 1) for edge in paths.EDGES) > 0.02, name


def test_sta_slew_after_a_tied_gate_comes_from_its_timed_arc(tmp_path):
    library_path = ci_library(TABLE_CORNER)
    cells = liberty.read(library_path)["cells"]
    nand3, inverter = cells["ifvt_nand3_1"], cells["ifvt_inv_1"]
    index_1, index_2 = paths.cell_axes(nand3)
    slew = (index_1[2] * index_1[3]) ** 0.5
    chain = CASES / "tied.v"
    netlist = paths.read_netlist(chain)
    report = paths.parse_sta(paths.run_sta(tmp_path, library_path, slew, 0.001, chain), ["x"])
    paths.check_sta_arcs(netlist, paths.trace_paths(netlist, chain), report, chain)

    # Look up each arc's output slew into the inverter's pin capacitance of that edge
    transition = {arc["related_pin"]: {
        edge: bilinear(index_1, index_2, arc[f"{edge}_transition"], slew,
                       inverter["pins"]["A"][f"{edge}_capacitance"]) for edge in paths.EDGES}
        for arc in nand3["arcs"]}
    for edge in paths.EDGES:
        found = report.slews[("ux2/A", edge)]
        print(f"ux2/A {edge} slew: OpenSTA {found:.6g} ns, arc B {transition['B'][edge]:.6g}, "
              f"arc A {transition['A'][edge]:.6g}, arc C {transition['C'][edge]:.6g} ns")
        assert found == pytest.approx(transition["B"][edge], rel=0.01), edge
    # Check that the tied arcs would show, had OpenSTA taken them
    for pin in ("A", "C"):
        assert max(abs(transition[pin][edge] / transition["B"][edge] - 1)
                   for edge in paths.EDGES) > 0.02, pin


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
