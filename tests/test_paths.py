"""Timed paths gate tests"""
import re
from pathlib import Path

import numpy as np
import pytest

from ifvtlut import kit, liberty, paths, settings, spice, sta, synth, waveform
from ifvtlut.paths import PathsError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "paths"
CORNER = "tt_025C_1v00"
LIBRARY = ROOT / "build" / "lib" / f"{CORNER}.lib"

# Liberty functions of the cells the hand-made netlists use
FUNCTIONS = {
    "ifvt_inv_1": (("A",), "(!A)"),
    "ifvt_inv_4": (("A",), "(!A)"),
    "ifvt_nor2_1": (("A", "B"), "(!A&!B)"),
    "ifvt_aoi22_1": (("A1", "A2", "B1", "B2"), "(!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)"),
}


def corner_library():
    assert LIBRARY.is_file(), f"{LIBRARY} is missing; build the CI libraries first"
    return liberty.read(LIBRARY)


def hand_path(start_edge, *pins):
    """An OpenSTA path from (pin, cell) pairs, edges alternating at each cell output."""
    points, edge, time = [], start_edge, 0.0
    for index, (pin, cell) in enumerate(pins):
        # Flip the edge at each cell output, since every cell here inverts
        if index and cell != "out" and index % 2 == 0:
            edge = "fall" if edge == "rise" else "rise"
        points.append(sta.Point(pin, cell, edge, 0.1, time))
        time += 0.1
    return sta.StaPath(pins[-1][0], edge, points[-1].time, tuple(points))


def path_to_y():
    """a[0] rise through u1, u2 pin B and u3 pin A1 to y fall in mapped.v."""
    return hand_path("rise", ("a[0]", "in"), ("u1/A", "ifvt_inv_1"), ("u1/Y", "ifvt_inv_1"),
                     ("u2/B", "ifvt_nor2_1"), ("u2/Y", "ifvt_nor2_1"),
                     ("u3/A1", "ifvt_aoi22_1"), ("u3/Y", "ifvt_aoi22_1"), ("y", "out"))


def rows_of(*pairs):
    """Rows with errors from (OpenSTA ns, ngspice ns) pairs."""
    return [{"design": "adder", "endpoint": f"p{index}", "edge": "rise", "sta_ns": sta_ns,
             "spice_ns": spice_ns,
             "error_pct": paths.error_pct(sta_ns, spice_ns)}
            for index, (sta_ns, spice_ns) in enumerate(pairs)]


# Vector search

def test_a_sensitising_vector_toggles_every_pin_of_the_path():
    netlist = synth.read_netlist(CASES / "mapped.v")
    path = path_to_y()
    stages = paths.path_stages(path, netlist)
    tables = paths.truth_tables(FUNCTIONS)
    vector = paths.sensitise(netlist, tables, path, stages, {})
    levels = dict(vector.levels)
    print(f"vector {dict(vector.levels)} of {vector.candidates} candidates")
    # Hold t low for the NOR2 and s[1] high for the AOI22's A pair
    assert vector.candidates == 4
    assert levels["t"] == 0 and levels["s[1]"] == 1
    order = paths.topological(netlist)
    before = paths.simulate(order, tables, dict(levels, **{"a[0]": 0}))
    after = paths.simulate(order, tables, dict(levels, **{"a[0]": 1}))
    assert [(before[net], after[net]) for net in ("n0", "n1", "y")] == [(1, 0), (0, 1), (1, 0)]


@pytest.mark.parametrize("state, expected", [
    ("A2=1 B1=1 B2=0, input rise", "a=0R s=11 t=0"),
    ("A2=1 B1=0 B2=0, input rise", "a=0R s=10 t=0"),
    (None, "a=0R s=10 t=0"),
])
def test_the_library_worst_state_wins_over_the_lowest_vector(state, expected):
    # The AOI22 stage leaves B1 free: s[0] = 1 is the second candidate, s[0] = 0 the first
    netlist = synth.read_netlist(CASES / "mapped.v")
    path = path_to_y()
    stages = paths.path_stages(path, netlist)
    states = {("ifvt_nor2_1", "B", "Y", "rise"): [({"A": 0}, "fall")]}
    if state:
        states[("ifvt_aoi22_1", "A1", "Y", "fall")] = [paths.parse_state(state)]
    vector = paths.sensitise(netlist, paths.truth_tables(FUNCTIONS), path, stages, states)
    print(f"worst state {state}: vector {dict(vector.levels)}, "
          f"{vector.matches} of {len(stages)} stages at it")
    assert paths.vector_text(vector.levels, netlist.inputs, "a[0]", "rise") == expected
    assert vector.matches == (2 if state else 1) and vector.steady == 3


def test_a_false_path_fails():
    netlist = synth.read_netlist(CASES / "mapped.v")
    path = hand_path("rise", ("a[1]", "in"), ("u5/A", "ifvt_inv_1"), ("u5/Y", "ifvt_inv_1"),
                     ("u6/B", "ifvt_nor2_1"), ("u6/Y", "ifvt_nor2_1"), ("z2", "out"))
    stages = paths.path_stages(path, netlist)
    with pytest.raises(PathsError, match="false path") as caught:
        paths.sensitise(netlist, paths.truth_tables(FUNCTIONS), path, stages, {})
    print(f"refused: {caught.value}")


def test_a_path_through_pins_the_netlist_does_not_connect_fails():
    netlist = synth.read_netlist(CASES / "mapped.v")
    faults = {
        "other pin": (("u2/B", "ifvt_nor2_1"), ("u2/A", "ifvt_nor2_1"), "after net n0"),
        "other cell": (("u3/A1", "ifvt_aoi22_1"), ("u4/A", "ifvt_inv_4"),
                       "not one cell.s input and output"),
    }
    for fault, (old, new, message) in faults.items():
        pins = [new if pin == old else pin for pin in
                [("a[0]", "in"), ("u1/A", "ifvt_inv_1"), ("u1/Y", "ifvt_inv_1"),
                 ("u2/B", "ifvt_nor2_1"), ("u2/Y", "ifvt_nor2_1"), ("u3/A1", "ifvt_aoi22_1"),
                 ("u3/Y", "ifvt_aoi22_1"), ("y", "out")]]
        with pytest.raises((PathsError, sta.StaError), match=message) as caught:
            paths.path_stages(hand_path("rise", *pins), netlist)
        print(f"{fault}: {caught.value}")


def test_side_state_text_reads_and_garbled_text_fails():
    assert paths.parse_state("A2=1 B1=0 B2=0, input rise") == ({"A2": 1, "B1": 0, "B2": 0}, "rise")
    assert paths.parse_state("input fall") == ({}, "fall")
    with pytest.raises(PathsError, match="cannot read side state"):
        paths.parse_state("A2=1 B1, input rise")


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
    with pytest.raises(PathsError, match="not positive"):
        paths.error_pct(1.0, 0.0)


def test_a_negative_ngspice_delay_is_refused_and_a_slow_path_is_positive():
    # A path's delay is positive; the error divides by |ngspice| like every other signed error
    print(f"slow path: {paths.error_pct(1.1, 1.0):+.3f} %")
    assert paths.error_pct(1.1, 1.0) == pytest.approx(10.0)
    with pytest.raises(PathsError, match="not positive"):
        paths.error_pct(-0.9, -1.0)


def test_gate_fails_just_past_the_bound_and_passes_just_inside():
    assert settings.PATH_ERROR_PCT == 10.0
    inside = rows_of((1.0, 1.0), (1.0999, 1.0), (0.9001, 1.0))
    past_high = rows_of((1.0, 1.0), (1.1001, 1.0))
    past_low = rows_of((0.8999, 1.0), (1.0, 1.0))
    assert paths.passes(inside)
    assert not paths.passes(past_high)
    assert not paths.passes(past_low)
    results = [paths.CornerResult(CORNER, rows=inside),
               paths.CornerResult("tt_n40C_1v80", rows=past_high)]
    assert paths.gate(results[:1])
    assert not paths.gate(results)


def test_gate_passes_over_left_out_corners_but_not_on_them_alone():
    timed = paths.CornerResult(CORNER, rows=rows_of((1.05, 1.0)))
    outside = paths.CornerResult("tt_125C_0v50", left_out="cells left out")
    bad = paths.CornerResult("tt_n40C_0v50", rows=rows_of((1.2, 1.0)))
    failed = paths.CornerResult("tt_n40C_1v80", failure="ngspice exited 1")
    for results in ([timed, outside], [outside, timed]):
        assert paths.gate(results)
    assert not paths.gate([outside])
    assert not paths.gate([outside, bad]) and not paths.gate([bad, outside])
    assert not paths.gate([timed, failed])


def test_an_output_that_did_not_settle_fails():
    path = path_to_y()
    paths.check_settled(path, 0.05)
    with pytest.raises(PathsError, match="not settled"):
        paths.check_settled(path, 0.5)


def test_a_corner_without_a_mapping_fails(tmp_path):
    results = paths.time_corners([CORNER], yosys=tmp_path)
    print(f"failure: {results[0].failure}")
    assert "no usable mapping" in results[0].failure
    assert not paths.gate(results)


# Design limits

def two_inverters(order):
    """a to y through u1 (ifvt_inv_1) and u2 (ifvt_inv_4), instances in the order given."""
    instances = (synth.Instance("u1", "ifvt_inv_1", (("A", "a"), ("Y", "n0")), ("A",), "Y"),
                 synth.Instance("u2", "ifvt_inv_4", (("A", "n0"), ("Y", "y")), ("A",), "Y"))
    return synth.Netlist("two", ("a",), ("y",), instances[::order])


def limits_library(n0_share, y_share, port_load, slew_limits=(1.0, 1.0)):
    """A hand-built library whose max_capacitance puts nets n0 and y at the shares given.

    u2's A pin has a larger fall than rise capacitance, so n0 carries the fall one.
    """
    rise, fall = 0.004, 0.006
    return {"library": "hand", "cells": {
        "ifvt_inv_1": {"pins": {
            "A": {"direction": "input", "rise_capacitance": 0.002, "fall_capacitance": 0.002,
                  "max_transition": slew_limits[0]},
            "Y": {"direction": "output", "function": "(!A)", "max_capacitance": fall / n0_share}}},
        "ifvt_inv_4": {"pins": {
            "A": {"direction": "input", "rise_capacitance": rise, "fall_capacitance": fall,
                  "max_transition": slew_limits[1]},
            "Y": {"direction": "output", "function": "(!A)",
                  "max_capacitance": port_load / y_share}}}}}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("worst_net", ["n0", "y"])
def test_a_net_past_its_max_capacitance_fails_and_one_inside_passes(worst_net, order):
    netlist = two_inverters(order)
    port_load = 0.005
    other = {"n0": "y", "y": "n0"}[worst_net]
    for share, passing in ((0.9999, True), (1.0001, False)):
        shares = {worst_net: share, other: 0.6}
        library = limits_library(shares["n0"], shares["y"], port_load)
        if passing:
            nets, worst_load = paths.check_loads(netlist, library, port_load)
            print(f"order {order}: {nets} nets, largest share {worst_load.share:.4f} on "
                  f"{worst_load.place}")
            assert nets == 2 and worst_load.share == pytest.approx(share)
            assert worst_load.place.startswith(f"net {worst_net} ")
            continue
        with pytest.raises(PathsError, match="max_capacitance") as caught:
            paths.check_loads(netlist, library, port_load)
        print(f"order {order}: refused: {caught.value}")
        driver = {"n0": "u1/Y, ifvt_inv_1", "y": "u2/Y, ifvt_inv_4"}[worst_net]
        load = {"n0": 0.006, "y": port_load}[worst_net]
        assert "1 of 2 nets" in str(caught.value)
        assert f"net {worst_net} (driver {driver}) {load:.6g} pF" in str(caught.value)
        assert f"net {other} " not in str(caught.value)


def test_every_net_past_its_limit_is_counted_worst_first():
    library = limits_library(1.2, 1.5, 0.005)
    for order in (1, -1):
        with pytest.raises(PathsError, match="2 of 2 nets") as caught:
            paths.check_loads(two_inverters(order), library, 0.005)
        print(f"order {order}: refused: {caught.value}")
        assert str(caught.value).index("net y ") < str(caught.value).index("net n0 ")


def test_a_library_without_a_limit_fails():
    library = limits_library(0.5, 0.5, 0.005)
    del library["cells"]["ifvt_inv_4"]["pins"]["Y"]["max_capacitance"]
    with pytest.raises(PathsError, match="ifvt_inv_4 pin Y has no max_capacitance") as caught:
        paths.check_loads(two_inverters(1), library, 0.005)
    print(f"refused: {caught.value}")
    library = limits_library(0.5, 0.5, 0.005)
    del library["cells"]["ifvt_inv_1"]["pins"]["A"]["max_transition"]
    with pytest.raises(PathsError, match="ifvt_inv_1 pin A has no max_transition"):
        paths.check_slews(two_inverters(1), library, slew_path(0.1, 0.1))


def slew_path(first, second):
    """a rise to y rise through two_inverters, with the slews given at u1/A and u2/A."""
    points = (sta.Point("a", "in", "rise", first, 0.0),
              sta.Point("u1/A", "ifvt_inv_1", "rise", first, 0.0),
              sta.Point("u1/Y", "ifvt_inv_1", "fall", second, 0.1),
              sta.Point("u2/A", "ifvt_inv_4", "fall", second, 0.1),
              sta.Point("u2/Y", "ifvt_inv_4", "rise", 0.2, 0.2),
              sta.Point("y", "out", "rise", 0.2, 0.2))
    return sta.StaPath("y", "rise", 0.2, points)


@pytest.mark.parametrize("worst_pin", ["u1/A", "u2/A"])
def test_a_slew_past_its_max_transition_fails_and_one_inside_passes(worst_pin):
    limits = (0.4, 0.8)
    other = {"u1/A": "u2/A", "u2/A": "u1/A"}[worst_pin]
    for share, passing in ((0.9999, True), (1.0001, False)):
        shares = {worst_pin: share, other: 0.5}
        path = slew_path(shares["u1/A"] * limits[0], shares["u2/A"] * limits[1])
        library = limits_library(0.5, 0.5, 0.005, limits)
        if passing:
            worst_slew = paths.check_slews(two_inverters(1), library, path)
            print(f"largest slew share {worst_slew.share:.4f} at {worst_slew.place}")
            assert worst_slew.share == pytest.approx(share)
            assert worst_slew.place.startswith(worst_pin)
            continue
        with pytest.raises(PathsError, match="max_transition") as caught:
            paths.check_slews(two_inverters(1), library, path)
        print(f"refused: {caught.value}")
        assert f"{worst_pin} " in str(caught.value) and f"{other} " not in str(caught.value)


def test_an_opensta_limit_violator_fails_the_corner():
    paths.check_violators({"max_slew": {}, "max_capacitance": {}})
    found = {"max_slew": {"u1/A": (0.4, 0.5, -0.1)},
             "max_capacitance": {"u2/Y": (0.01, 0.011, -0.001)}}
    with pytest.raises(PathsError, match="names 2 violators") as caught:
        paths.check_violators(found)
    print(f"refused: {caught.value}")
    assert str(caught.value).index("max_slew on u1/A") < \
        str(caught.value).index("max_capacitance on u2/Y")
    with pytest.raises(PathsError, match="no result for max_capacitance"):
        paths.check_violators({"max_slew": {}})


def test_the_report_gives_the_limits_checked(tmp_path):
    result = paths.CornerResult(CORNER, slew=0.2, load=0.005, nets=48, load_share=0.5,
                                slew_share=0.25, rows=rows_of((1.05, 1.0)))
    for row in result.rows:
        row.update(design="adder", corner=CORNER, start="a[0]", start_edge="rise", cells="inv_1",
                   vector="a=R", worst_states="1/1", steady="1/1", worst_ns=1.05,
                   switching_pct=5.0)
    result.paths_found = 1
    result.deck_seconds = 12.5
    report = paths.write_report([result], "python -m ifvtlut.paths", tmp_path / "paths.md",
                                skipped=[("tt_n40C_0v50", "its decks take 900 s")])
    text = report.read_text()
    line = next(line for line in text.splitlines() if line.startswith(f"| adder | {CORNER} | 0.2 "))
    print(line)
    assert "| 48 | 50.0 | 25.0 | 1 of 1 | 12.5 | +5.00 | pass |" in line
    assert "| adder16 | tt_n40C_0v50 |" in text and "its decks take 900 s" in text


# Decks

def test_deck_drives_the_start_edge_and_holds_the_vector():
    corner_library()
    netlist = synth.read_netlist(CASES / "mapped.v")
    path = path_to_y()
    levels = (("a[1]", 1), ("s[1]", 1), ("s[0]", 0), ("t", 0))
    slew = 0.3
    shape = waveform.Shape(waveform.blend(0.5))
    deck = paths.render_deck(CORNER, netlist, path, levels, slew, 0.01, shape)
    # Check that the start edge's time between the shape's slew shares is the slew
    vdd = kit.parse_corner(CORNER).vdd
    low, high = shape.slew_shares
    words = re.search(r"^va_0 a_0 0 pwl\(([^)]*)\)", deck, re.M).group(1).split()
    times = np.array([float(word) for word in words[0::2]])
    volts = np.array([float(word) for word in words[1::2]])
    rise = np.interp(high * vdd, volts, times) - np.interp(low * vdd, volts, times)
    assert rise * 1e9 == pytest.approx(slew, rel=1e-3)
    # Check the held inputs, the loads, the measurement and the subckt port order
    for line in ("va_1 a_1 0 1", "vs_1 s_1 0 1", "vs_0 s_0 0 0", "vt t 0 0", "cz2 z2 0 1e-14",
                 "xu3 n1 s_1 s_0 t 0 0 vpwr vpwr y ifvt_aoi22_1",
                 "meas tran delay trig v(a_0) val=0.5 rise=1 targ v(y) val=0.5 fall=last"):
        assert re.search(rf"^{re.escape(line)}$", deck, re.M), line
    assert len(re.findall(r"^x\w+ .* ifvt_\w+$", deck, re.M)) == len(netlist.instances)
    print("\n".join(line for line in deck.splitlines() if line.startswith(("v", "meas"))))


def test_path_delay_matches_a_second_deck(tmp_path):
    library = corner_library()
    netlist = synth.read_netlist(CASES / "pair.v")
    path = hand_path("rise", ("in_x", "in"), ("u1/A", "ifvt_inv_1"), ("u1/Y", "ifvt_inv_1"),
                     ("u2/A", "ifvt_inv_1"), ("u2/Y", "ifvt_inv_1"), ("out_x", "out"))
    slew, load = 0.5, 0.005
    shape = waveform.Shape(library["driver_waveform"], library["slew_shares"])
    deck = paths.render_deck(CORNER, netlist, path, (), slew, load, shape)
    gate_ns, share, _ = paths.run_deck(("pair", deck, 1.0))
    paths.check_settled(path, share)

    # Write the same circuit by hand and read the crossings from the raw waveforms
    point = kit.parse_corner(CORNER)
    cell = paths.CELLS / "ifvt_inv_1.spice"
    start = 3e-9
    text = "\n".join([
        "* Two inverters and an off-path inverter, written by tests/test_paths.py",
        f'.lib "{kit.model_library()}" {point.process}', f".temp {point.temp:g}",
        f'.include "{cell}"', f"vpwr vpwr 0 {point.vdd:g}",
        f"vin in 0 pwl(0 0 {shape.pwl(start, slew * 1e-9, 0.0, point.vdd, True)})",
        "x1 in 0 0 vpwr vpwr mid ifvt_inv_1", "x2 mid 0 0 vpwr vpwr out ifvt_inv_1",
        "x3 mid 0 0 vpwr vpwr side ifvt_inv_1",
        f"cout out 0 {load * 1e-12:g}", f"cside side 0 {load * 1e-12:g}",
        ".control", f"option {settings.PATH_SPICE_OPTIONS}", "tran 1e-12 8e-9 0 1e-12",
        "write pair.raw v(in) v(out)", ".endc", ".end", ""])
    files = spice.run(text, tmp_path, outputs=("pair.raw",), name="pair")
    vectors = {name.lower(): values
               for name, values in spice.read_raw(files["pair.raw"])[0]["vectors"].items()}
    time = np.asarray(vectors["time"])
    trig = waveform.crossing(time, np.asarray(vectors["v(in)"]), point.vdd / 2, True)
    targ = waveform.crossing(time, np.asarray(vectors["v(out)"]), point.vdd / 2, True)
    hand_ns = (targ - trig) * 1e9
    print(f"two inverters at {CORNER}, slew {slew} ns, load {load} pF: gate deck "
          f"{gate_ns:.6g} ns, hand deck {hand_ns:.6g} ns")
    assert gate_ns == pytest.approx(hand_ns, rel=0.005)


def test_worst_paths_keeps_the_largest_arrivals_in_both_orders():
    print("three paths, the two of largest arrival kept whatever the order")
    def path(arrival):
        return sta.StaPath("y", "rise", arrival, ())
    found = {("a", "rise"): path(1.0), ("b", "rise"): path(3.0), ("c", "fall"): path(2.0)}
    for items in (list(found.items()), list(reversed(found.items()))):
        kept = paths.worst_paths(dict(items), 2)
        assert set(kept) == {("b", "rise"), ("c", "fall")}
    assert paths.worst_paths(found, 10) == dict(sorted(found.items()))
