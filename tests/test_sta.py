"""OpenSTA report tests"""
from pathlib import Path

import pytest

from conftest import bilinear
from ifvtlut import liberty, paths, sta
from ifvtlut.sta import StaError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "paths"
LIBRARY = ROOT / "build" / "lib" / "tt_n40C_1v80.lib"
PAIR = {(port, edge) for port in ("out_x", "out_y") for edge in sta.EDGES}


def report():
    return (CASES / "sta_report.txt").read_text()


def library_file():
    assert LIBRARY.is_file(), f"{LIBRARY} is missing; build the CI libraries first"
    return LIBRARY


# Reading

def test_parser_reads_every_section():
    found = sta.parse(report(), PAIR)
    path = found[("out_y", "fall")]
    print(f"read {len(found)} paths; out_y fall at {path.arrival} ns through "
          f"{[point.pin for point in path.points]}")
    assert sorted(found) == sorted(PAIR)
    assert path.startpoint == "in_x" and path.start_edge == "fall"
    assert [point.pin for point in path.points] == ["in_x", "u1/A", "u1/Y", "u3/A", "u3/Y",
                                                    "out_y"]
    assert [point.edge for point in path.points] == ["fall", "fall", "rise", "rise", "fall",
                                                     "fall"]
    assert path.points[2] == sta.Point("u1/Y", "ifvt_inv_1", "rise", 0.266961, 0.502202)
    assert path.arrival == 0.813223
    assert path.stages() == [("u1", "ifvt_inv_1", "A", "fall", "Y", "rise"),
                             ("u3", "ifvt_inv_1", "A", "rise", "Y", "fall")]


GARBLED = {
    "missing section": ("path begin out_y rise", "path start out_y rise", "malformed"),
    "missing end line": ("path end out_x fall\n", "", "no line 'path end out_x fall'"),
    "unparsed row": ("0.161901    0.423354    0.423354 v u1/Y", "0.161901    0.423354 v u1/Y",
                     "cannot read"),
    "wrong count": ("paths 4", "paths 5", "counted 5 paths"),
    "no count": ("paths 4\n", "", "no 'paths' count line"),
    "no arrival": ("0.813223   data arrival time", "0.813223   data required time",
                   "cannot read"),
    "other endpoint": ("Endpoint: out_x (output port)", "Endpoint: out_z (output port)",
                       "expected 'Endpoint: out_x"),
    "no header": ("       Slew       Delay        Time   Description\n", "",
                  "no column header"),
    "constrained": ("(Path is unconstrained)", "(Path is constrained)", "unconstrained"),
    "warning": ("paths 4", "Warning: pair.v line 3, module ifvt_inv_9 not found.\npaths 4",
                "Warning"),
    "error": ("paths 4", "Error: cannot read file.\npaths 4", "Error"),
}


@pytest.mark.parametrize("fault", sorted(GARBLED))
def test_parser_rejects_a_garbled_or_missing_section(fault):
    old, new, message = GARBLED[fault]
    assert old in report(), fault
    with pytest.raises(StaError, match=message) as caught:
        sta.parse(report().replace(old, new, 1), PAIR)
    print(f"{fault}: {caught.value}")


def test_parser_rejects_a_section_not_asked_for_and_one_missing():
    with pytest.raises(StaError, match="not asked for"):
        sta.parse(report(), {key for key in PAIR if key != ("out_y", "rise")})
    with pytest.raises(StaError, match="no path section"):
        sta.parse(report(), PAIR | {("out_z", "rise")})


# Running

def test_sta_delay_equals_the_table_interpolation(tmp_path):
    library = liberty.read(library_file())
    tables = library["cells"]["ifvt_inv_1"]
    arc = tables["arcs"][0]
    index_1, index_2 = paths.cell_axes(tables)
    # Take a point between grid points, so the interpolation counts
    slew = (index_1[2] * index_1[3]) ** 0.5
    load = (index_2[2] * index_2[3]) ** 0.5
    text = sta.run(tmp_path, LIBRARY, CASES / "single.v", "single", slew, load)
    found = sta.parse(text, {("out_x", edge) for edge in sta.EDGES})

    # A falling output comes from a rising input on an inverter
    expected = {"fall": bilinear(index_1, index_2, arc["cell_fall"], slew, load),
                "rise": bilinear(index_1, index_2, arc["cell_rise"], slew, load)}
    for edge in sta.EDGES:
        print(f"slew {slew:.6g} ns, load {load:.6g} pF, output {edge}: OpenSTA "
              f"{found[('out_x', edge)].arrival:.6g} ns, table {expected[edge]:.6g} ns")
        assert found[("out_x", edge)].arrival == pytest.approx(expected[edge], rel=0.01), edge
    # Check that the two edges differ enough for a swap to show
    assert abs(expected["rise"] / expected["fall"] - 1) > 0.05


@pytest.mark.parametrize("long_pin", ["A", "B"])
def test_sta_reports_the_longer_of_two_paths_in_either_order(long_pin, tmp_path):
    text = (CASES / "longer.v").read_text()
    if long_pin == "B":
        text = text.replace(".A(n3), .B(q)", ".A(q), .B(n3)")
    netlist = tmp_path / "longer.v"
    netlist.write_text(text)
    # Take an input slew near the corner's stage slews, so the four stages outlast the one
    found = sta.parse(sta.run(tmp_path, library_file(), netlist, "longer", 0.05, 0.005),
                      {("y", edge) for edge in sta.EDGES})
    for edge in sta.EDGES:
        path = found[("y", edge)]
        print(f"long path on pin {long_pin}, output {edge}: from {path.startpoint}, "
              f"{len(path.stages())} stages, {path.arrival:.6g} ns")
        assert path.startpoint == "p" and len(path.stages()) == 4
        assert path.stages()[-1][2] == long_pin


def test_held_inputs_at_a_faster_slew_time_the_same_pins(tmp_path):
    expected = {("y", edge) for edge in sta.EDGES}
    first = sta.parse(sta.run(tmp_path / "all", library_file(), CASES / "longer.v", "longer",
                              0.5, 0.005), expected)
    extra = sta.held_text([(first[key], ["q"]) for key in sorted(expected)], 0.01)
    again = sta.parse(sta.run(tmp_path / "held", library_file(), CASES / "longer.v", "longer",
                              0.5, 0.005, sta.HELD_SCRIPT, extra), expected)
    for key in sorted(expected):
        print(f"{key}: all inputs at 0.5 ns {first[key].arrival:.6g} ns, q held at 0.01 ns "
              f"{again[key].arrival:.6g} ns")
        assert [(point.pin, point.edge) for point in again[key].points] == \
            [(point.pin, point.edge) for point in first[key].points]
        assert again[key].arrival <= first[key].arrival


def test_a_missing_library_fails_the_run(tmp_path):
    with pytest.raises(StaError, match="exited"):
        sta.run(tmp_path, tmp_path / "none.lib", CASES / "single.v", "single", 0.5, 0.005)
