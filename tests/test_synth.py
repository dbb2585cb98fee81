"""Adder mapping tests"""
import json
from collections import Counter
from pathlib import Path

import pytest

from conftest import ROOT
from ifvtlut import liberty, settings, synth
from ifvtlut.synth import SynthError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "paths"
CORNER = "tt_n40C_1v80"
LIBRARY = ROOT / "build" / "lib" / f"{CORNER}.lib"


def corner_library():
    assert LIBRARY.is_file(), f"{LIBRARY} is missing; build the CI libraries first"
    return liberty.read(LIBRARY)


# Netlist reader

def test_reader_takes_vector_ports_and_named_connections():
    netlist = synth.read_netlist(CASES / "mapped.v")
    print(f"inputs {netlist.inputs}, outputs {netlist.outputs}")
    assert netlist.module == "mapped"
    assert netlist.inputs == ("a[1]", "a[0]", "s[1]", "s[0]", "t")
    assert netlist.outputs == ("y", "z", "z2")
    u3 = netlist.by_name("u3")
    assert u3.connections == (("A1", "n1"), ("A2", "s[1]"), ("B1", "s[0]"), ("B2", "t"),
                              ("Y", "y"))
    assert netlist.driver("n0").name == "u1" and netlist.driver("a[0]") is None
    assert sorted(name for name, _ in
                  [(instance.name, pin) for instance, pin in netlist.readers("n0")]) == ["u2", "u4"]


GARBLED = {
    "unknown cell": ("ifvt_inv_4 u4", "ifvt_inv_9 u4", "cell netlist missing"),
    "pin left open": ("    .B2(t),\n", "", "has signal pins"),
    "two drivers": (".Y(z)", ".Y(n1)", "more than one driver"),
    "undriven net": (".A(a[1]),\n    .Y(n2)", ".A(n9),\n    .Y(n2)", "undriven"),
    "assign": ("endmodule", "  assign z = t;\nendmodule", "cannot read"),
    "escaped name": ("ifvt_inv_1 u5", "ifvt_inv_1 \\u5$x ", "escaped name"),
    "output tied": (".Y(z2)", ".Y(1'b0)", "ties its output"),
}


@pytest.mark.parametrize("fault", sorted(GARBLED))
def test_reader_rejects_a_garbled_netlist(fault, tmp_path):
    old, new, message = GARBLED[fault]
    text = (CASES / "mapped.v").read_text()
    assert text.count(old) == 1, fault
    path = tmp_path / "mapped.v"
    path.write_text(text.replace(old, new))
    with pytest.raises(SynthError, match=message) as caught:
        synth.read_netlist(path)
    print(f"{fault}: {caught.value}")


def test_reader_takes_the_ties_of_the_hand_written_chain():
    netlist = synth.read_netlist(ROOT / "sta" / "chain.v")
    ua2 = netlist.by_name("ua2")
    print(ua2)
    assert ua2.cell == "ifvt_nand3_1" and ua2.net("B") == "1'b1"


# Cell checks

def fake_library(cells):
    return {"library": "ifvt__test", "cells": {cell: {} for cell in cells}}


def netlist_of(counts):
    """A stand-in netlist with instances of the given cells."""
    instances = tuple(synth.Instance(f"u{index}", cell, (("Y", f"n{index}"),), (), "Y")
                      for index, cell in enumerate(cell for cell, count in counts.items()
                                                   for _ in range(count)))
    return synth.Netlist("adder", (), (), instances)


def test_fewer_than_four_kinds_fail_and_four_pass(tmp_path):
    assert settings.PATH_CELL_KINDS == 4
    library = fake_library(synth.spice_cells())
    four = Counter({"ifvt_inv_1": 5, "ifvt_nor2_1": 4, "ifvt_nand3_1": 1, "ifvt_aoi22_1": 2})
    assert synth.check_cells(netlist_of(four), library, CORNER) == ""
    three = Counter({"ifvt_inv_1": 5, "ifvt_nor2_1": 4, "ifvt_aoi22_1": 2})
    with pytest.raises(SynthError, match="3 cell kinds") as caught:
        synth.check_cells(netlist_of(three), library, CORNER)
    print(f"refused: {caught.value}")


def test_the_placeholder_or_a_foreign_cell_fails():
    library = fake_library(["ifvt_inv_1", "ifvt_nor2_1", "ifvt_nand3_1", "ifvt_aoi22_1"])
    cells = Counter({"ifvt_inv_1": 1, "ifvt_nor2_1": 1, "ifvt_nand3_1": 1, "ifvt_aoi22_1": 1})
    with pytest.raises(SynthError, match="placeholder"):
        synth.check_cells(netlist_of(cells + Counter({synth.PLACEHOLDER: 1})), library, CORNER)
    with pytest.raises(SynthError, match=r"not in library.*ifvt_inv_4"):
        synth.check_cells(netlist_of(cells + Counter({"ifvt_inv_4": 1})), library, CORNER)


def test_fewer_kinds_pass_only_when_the_missing_cell_is_left_out_and_listed(tmp_path):
    corner = "tt_n40C_0v50"
    (tmp_path / corner).mkdir()
    (tmp_path / corner / "misses.json").write_text(json.dumps(
        {"ifvt_nand3_1": {"reasons": ["measured miss"],
                          "pending": [f"ci:liberty:ifvt_nand3_1/{corner}/present"]}}))
    library = fake_library([cell for cell in synth.spice_cells() if cell != "ifvt_nand3_1"])
    three = netlist_of(Counter({"ifvt_inv_1": 3, "ifvt_nor2_1": 2, "ifvt_aoi22_1": 1}))
    listed = tmp_path / "pending"
    listed.write_text(f"ci:liberty:ifvt_nand3_1/{corner}/present left out\n")
    with pytest.raises(SynthError, match="no row ifvtlut:design:adder_cells"):
        synth.check_cells(three, library, corner, tmp_path, listed)
    listed.write_text(f"ci:liberty:ifvt_nand3_1/{corner}/present left out\n"
                      f"{synth.kinds_key(corner)} short of kinds\n")
    note = synth.check_cells(three, library, corner, tmp_path, listed)
    print(f"listed: {note}")
    assert "ifvt_nand3_1 left out" in note
    # Fail where the missing cell is not listed
    listed.write_text(f"{synth.kinds_key(corner)} short of kinds\n")
    with pytest.raises(SynthError, match="not listed"):
        synth.check_cells(three, library, corner, tmp_path, listed)


def test_yosys_mapping_with_one_cell_kind_fails(tmp_path):
    corner_library()
    with pytest.raises(SynthError, match="1 cell kinds") as caught:
        synth.map_corner(CORNER, output=tmp_path, design=CASES / "nand_only.v", top="nand_only")
    print(f"refused: {caught.value}")
    # Check that Yosys did map it, to the NAND3 alone
    netlist = synth.read_netlist(tmp_path / f"{CORNER}.v")
    assert synth.cell_counts(netlist) == Counter({"ifvt_nand3_1": 1})


def test_placeholder_is_the_smallest_inverter_turned_buffer(tmp_path):
    library = corner_library()
    area, cell, pin = synth.inverter(library)
    assert cell == "ifvt_inv_1" and pin == "A"
    path = synth.write_placeholder(LIBRARY, library, tmp_path / "placeholder.lib")
    text = path.read_text()
    print(text.splitlines()[0])
    assert text.count("cell (") == 1 and f'cell ("{synth.PLACEHOLDER}")' in text
    assert 'function : "A"' in text and "negative_unate" not in text
    assert f"area : {area * 100:g};" in text


# Cells left out by the table build

def write_misses(folder, corner, record):
    (folder / corner).mkdir(parents=True, exist_ok=True)
    (folder / corner / "misses.json").write_text(json.dumps(record))


def test_a_left_out_corner_counts_only_when_listed(tmp_path):
    corner = "tt_125C_0v50"
    record = {cell: {"reasons": [f"{cell} missed"], "pending": [f"ci:liberty:{corner}/present"]}
              for cell in synth.spice_cells()}
    write_misses(tmp_path, corner, record)
    listed = tmp_path / "pending"
    listed.write_text(f"ci:liberty:{corner}/present the refinement missed\nother:row reason\n")
    reason = synth.wholly_left_out(corner, tmp_path, tmp_path, listed)
    print(f"listed: {reason}")
    assert "ifvt_aoi22_1, ifvt_inv_1" in reason
    unlisted = tmp_path / "unlisted"
    unlisted.write_text("other:row reason\n")
    with pytest.raises(SynthError, match="not listed"):
        synth.wholly_left_out(corner, tmp_path, tmp_path, unlisted)
    # Fail a corner without a library where only some cells are left out
    write_misses(tmp_path, corner, {"ifvt_inv_1": record["ifvt_inv_1"]})
    with pytest.raises(SynthError, match="library missing"):
        synth.wholly_left_out(corner, tmp_path, tmp_path, listed)


@pytest.mark.parametrize("text", [None, "{not json", '{"ifvt_inv_1": {"why": []}}'])
def test_a_missing_or_garbled_miss_record_fails(tmp_path, text):
    corner = "tt_125C_0v50"
    if text is not None:
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "misses.json").write_text(text)
    pending = tmp_path / "pending"
    pending.write_text("")
    with pytest.raises(SynthError) as caught:
        synth.left_out(corner, {"ifvt_inv_1"}, tmp_path, pending)
    print(f"refused: {caught.value}")


def test_missing_library_fails_the_mapping(tmp_path):
    with pytest.raises(SynthError, match="library missing"):
        synth.map_corner(CORNER, folder=tmp_path, output=tmp_path)


def test_a_library_of_single_input_cells_is_not_mapped_only_when_listed(tmp_path):
    corner_library()
    folder = ROOT / "build" / "lib" / CORNER
    inverters = [folder / "ifvt_inv_1.lib", folder / "ifvt_inv_4.lib"]
    liberty.merge(inverters, tmp_path / f"{CORNER}.lib", CORNER)
    others = sorted(set(synth.spice_cells()) - {"ifvt_inv_1", "ifvt_inv_4"})
    record = {cell: {"reasons": [f"{cell} below the floor"],
                     "pending": [f"ci:liberty:{cell}/{CORNER}/present"]} for cell in others}
    write_misses(tmp_path, CORNER, record)
    rows = "".join(f"ci:liberty:{cell}/{CORNER}/present below the floor\n" for cell in others)
    listed = tmp_path / "pending"
    listed.write_text(rows + f"{synth.adder_key(CORNER)} not timed\n")
    reason = synth.not_mapped(CORNER, tmp_path, tmp_path, listed)
    print(f"listed: {reason}")
    assert "only single-input cells (ifvt_inv_1, ifvt_inv_4)" in reason
    # Fail without the adder's row, and without the cells' rows
    no_adder = tmp_path / "no_adder"
    no_adder.write_text(rows)
    with pytest.raises(SynthError, match="has no row"):
        synth.not_mapped(CORNER, tmp_path, tmp_path, no_adder)
    no_cells = tmp_path / "no_cells"
    no_cells.write_text(f"{synth.adder_key(CORNER)} not timed\n")
    with pytest.raises(SynthError, match="not listed"):
        synth.not_mapped(CORNER, tmp_path, tmp_path, no_cells)
    # Map a library that holds a multi-input cell
    assert synth.single_input_only(CORNER, LIBRARY.parent, tmp_path, listed) == ""
