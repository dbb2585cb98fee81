"""Cell netlist and function tests: logic, arcs and netlist errors

Needs the kit's hd Liberty for the own cells' functions, no LUT and no
ngspice. Netlists with errors are written in each test's tmp_path. Run with
    build/venv/bin/python -m pytest -q -s tests/test_circuit.py
"""
import itertools

import pytest

from ifvtlut import circuit
from ifvtlut.circuit import Cell, CircuitError

GOOD_DEVICES = ["X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15"]


def synthetic(function, inputs=("A", "B")):
    """A cell with no devices, only inputs, output Y and its function."""
    inputs = list(inputs)
    return Cell("synthetic", inputs + ["Y"], [], inputs=inputs, outputs=["Y"],
                functions={"Y": function})


def write_netlist(folder, name, subckt, devices):
    lines = ["* Test netlist", f".subckt {subckt} A VGND VNB VPB VPWR Y", *devices, ".ends"]
    (folder / f"{name}.spice").write_text("\n".join(lines) + "\n")


# Function evaluation

@pytest.mark.parametrize("function, truth", [
    ("(!A)", lambda a, b: not a),
    ("A&B", lambda a, b: a and b),
    ("A|B", lambda a, b: a or b),
    ("!(A&B)", lambda a, b: not (a and b)),
    ("A B", lambda a, b: a and b),
    ("(A^B)", lambda a, b: a != b),
    ("!A B", lambda a, b: (not a) and b),
    ("(A)(B)", lambda a, b: a and b),
])
def test_evaluate_over_all_inputs(function, truth):
    rows = []
    for a, b in itertools.product((0, 1), repeat=2):
        found = circuit.evaluate(function, {"A": a, "B": b})
        rows.append(f"{a}{b}->{int(found)}")
        assert found == bool(truth(a, b)), f"{function} at A={a} B={b}"
    print(f"{function!r}: {' '.join(rows)}")


def test_evaluate_with_unknown_name_raises():
    with pytest.raises(CircuitError) as caught:
        circuit.evaluate("A&C", {"A": 1, "B": 0})
    print(f"unknown name: {caught.value}")


# Arcs

def test_inverter_has_one_negative_unate_arc(in_repo):
    cell = circuit.read_cell("ifvt_inv_1")
    found = circuit.arcs(cell)
    print(f"ifvt_inv_1 ({cell.functions}): {found}")
    assert found == [circuit.Arc("Y", "A", "negative_unate", ((),))]


def test_input_the_function_ignores_raises_naming_cell_and_input():
    # Expect a stop, since the library could not carry an arc from B
    with pytest.raises(CircuitError) as caught:
        circuit.arcs(synthetic("!A"))
    message = str(caught.value)
    print(f"Y = !A with inputs A, B: {message}")
    assert "cell synthetic" in message and "input B" in message
    assert "input A" not in message


def test_only_the_input_that_sensitises_nothing_is_named():
    # Give B a sensitising state and C none, with C listed before B
    cell = synthetic("!(A&B)", inputs=("A", "C", "B"))
    with pytest.raises(CircuitError) as caught:
        circuit.arcs(cell)
    print(f"Y = !(A&B) with inputs A, C, B: {caught.value}")
    assert "input C" in str(caught.value) and "input B" not in str(caught.value)


def test_nand_arcs_need_the_other_input_high():
    found = circuit.arcs(synthetic("!(A&B)"))
    print(f"Y = !(A&B): {found}")
    assert [(arc.related, arc.sense, arc.side_states) for arc in found] == [
        ("A", "negative_unate", ((("B", 1),),)), ("B", "negative_unate", ((("A", 1),),))]


def test_cell_without_sensitising_input_raises():
    with pytest.raises(CircuitError) as caught:
        circuit.arcs(synthetic("A | !A"))
    print(f"Y = A | !A: {caught.value}")


def test_sense_that_changes_with_side_state_is_non_unate():
    found = circuit.arcs(synthetic("(A^B)"))
    print(f"Y = A^B: {found}")
    assert [(arc.related, arc.sense) for arc in found] == [("A", "non_unate"), ("B", "non_unate")]
    assert all(len(arc.side_states) == 2 for arc in found)


def test_positive_and_negative_sides_of_a_mux():
    # Build a mux that gives B when S is high and A otherwise, so only S is non_unate
    found = circuit.arcs(synthetic("(A&!S)|(B&S)", inputs=("A", "B", "S")))
    print(f"mux: {[(arc.related, arc.sense, arc.side_states) for arc in found]}")
    senses = {arc.related: arc.sense for arc in found}
    assert senses == {"A": "positive_unate", "B": "positive_unate", "S": "non_unate"}
    by_input = {arc.related: arc for arc in found}
    assert by_input["A"].side_states == ((("B", 0), ("S", 0)), (("B", 1), ("S", 0)))


# Arcs of the own cells, by hand from each cell's logic

NOR2_ARCS = [("A", ((("B", 0),),)), ("B", ((("A", 0),),))]
NAND3_ARCS = [("A", ((("B", 1), ("C", 1)),)), ("B", ((("A", 1), ("C", 1)),)),
              ("C", ((("A", 1), ("B", 1)),))]
# An AND pair passes its input when its partner is high and the other pair is not both high
AOI22_ARCS = [
    ("A1", ((("A2", 1), ("B1", 0), ("B2", 0)), (("A2", 1), ("B1", 0), ("B2", 1)),
            (("A2", 1), ("B1", 1), ("B2", 0)))),
    ("A2", ((("A1", 1), ("B1", 0), ("B2", 0)), (("A1", 1), ("B1", 0), ("B2", 1)),
            (("A1", 1), ("B1", 1), ("B2", 0)))),
    ("B1", ((("A1", 0), ("A2", 0), ("B2", 1)), (("A1", 0), ("A2", 1), ("B2", 1)),
            (("A1", 1), ("A2", 0), ("B2", 1)))),
    ("B2", ((("A1", 0), ("A2", 0), ("B1", 1)), (("A1", 0), ("A2", 1), ("B1", 1)),
            (("A1", 1), ("A2", 0), ("B1", 1)))),
]


@pytest.mark.parametrize("name, inputs, expected", [
    ("ifvt_nor2_1", ["A", "B"], NOR2_ARCS),
    ("ifvt_nand3_1", ["A", "B", "C"], NAND3_ARCS),
    ("ifvt_aoi22_1", ["A1", "A2", "B1", "B2"], AOI22_ARCS),
])
def test_own_cell_arcs_follow_the_function(in_repo, name, inputs, expected):
    cell = circuit.read_cell(name)
    found = circuit.arcs(cell)
    print(f"{name} ({cell.functions['Y']}): "
          + "; ".join(f"{arc.related} {arc.sense} {len(arc.side_states)} states" for arc in found))
    assert cell.inputs == inputs and cell.outputs == ["Y"]
    assert [(arc.related, arc.side_states) for arc in found] == expected
    assert {(arc.output, arc.sense) for arc in found} == {("Y", "negative_unate")}


def test_mux2_arcs_are_positive_unate_on_data_and_non_unate_on_select(in_repo):
    cell = circuit.read_cell("ifvt_mux2_1")
    found = circuit.arcs(cell)
    print("ifvt_mux2_1 (" + cell.functions["X"] + "): "
          + "; ".join(f"{arc.related} {arc.sense} {arc.side_states}" for arc in found))
    assert cell.inputs == ["A0", "A1", "S"] and cell.outputs == ["X"]
    assert [(arc.related, arc.sense, arc.side_states) for arc in found] == [
        ("A0", "positive_unate", ((("A1", 0), ("S", 0)), (("A1", 1), ("S", 0)))),
        ("A1", "positive_unate", ((("A0", 0), ("S", 1)), (("A0", 1), ("S", 1)))),
        # The select passes only where the data inputs differ, in either sense
        ("S", "non_unate", ((("A0", 0), ("A1", 1)), (("A0", 1), ("A1", 0)))),
    ]


# Netlist errors

def test_good_netlist_reads(in_repo, tmp_path):
    write_netlist(tmp_path, "ifvt_inv_1", "ifvt_inv_1", GOOD_DEVICES)
    cell = circuit.read_cell("ifvt_inv_1", folder=tmp_path)
    print(f"test netlist: inputs {cell.inputs}, outputs {cell.outputs}, "
          f"devices {[device.name for device in cell.devices]}")
    assert cell.inputs == ["A"] and cell.outputs == ["Y"] and len(cell.instances) == 2


@pytest.mark.parametrize("line, problem", [
    ("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8", "device line without sizes"),
    ("X0 VGND A Y", "device line cut short"),
    ("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w0.65 l=0.15", "parameter without ="),
    ("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 l=0.15 m=1", "width missing"),
    ("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=wide l=0.15", "width not a number"),
])
def test_garbled_device_line_raises(in_repo, tmp_path, line, problem):
    write_netlist(tmp_path, "ifvt_inv_1", "ifvt_inv_1", [line, GOOD_DEVICES[1]])
    # Report any other exception as a fault of read_cell, not of the test
    outcome = f"read_cell accepted {line!r}"
    try:
        circuit.read_cell("ifvt_inv_1", folder=tmp_path)
    except CircuitError as error:
        print(f"{problem}: {error}")
        return
    except Exception as error:
        outcome = f"read_cell raised {type(error).__name__} ({error}), not CircuitError"
    pytest.fail(f"{problem}: {outcome}", pytrace=False)


def test_model_outside_sky130_fd_pr_raises(in_repo, tmp_path):
    line = "X0 VGND A Y VNB nokit__nfet_01v8 w=0.65 l=0.15"
    write_netlist(tmp_path, "ifvt_inv_1", "ifvt_inv_1", [line, GOOD_DEVICES[1]])
    with pytest.raises(CircuitError) as caught:
        circuit.read_cell("ifvt_inv_1", folder=tmp_path)
    print(f"foreign model: {caught.value}")
    assert "nokit__nfet_01v8" in str(caught.value)


def test_subckt_named_other_than_the_file_raises(in_repo, tmp_path):
    write_netlist(tmp_path, "ifvt_inv_1", "ifvt_inv_4", GOOD_DEVICES)
    with pytest.raises(CircuitError) as caught:
        circuit.read_cell("ifvt_inv_1", folder=tmp_path)
    print(f"subckt name: {caught.value}")
