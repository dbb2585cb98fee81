"""OpenSTA check of the design limits"""
import copy
import functools
import json
from pathlib import Path

import pytest

from conftest import ROOT
from ifvtlut import liberty, paths, sta, synth
from ifvtlut.liberty import LibertyError
from ifvtlut.sta import StaError

CORNER = "tt_n40C_1v80"
LIBRARY = ROOT / "build" / "lib" / f"{CORNER}.lib"
TABLES = ROOT / "build" / "tables" / CORNER
CHAIN = ROOT / "sta" / "chain.v"
NETLIST = synth.read_netlist(CHAIN)
PAST = 1.1
INSIDE = 0.999

# Compare with OpenSTA's printed digits as the product parser does
same = sta.printed_same


@functools.lru_cache(maxsize=None)
def corner_library():
    """The corner library read back; fail, never skip, when it is missing or unreadable."""
    if not LIBRARY.is_file():
        pytest.fail(f"library missing: {LIBRARY}; make ci-lib builds it", pytrace=False)
    try:
        library = liberty.read(LIBRARY)
    except LibertyError as error:
        pytest.fail(f"library unreadable: {error}", pytrace=False)
    missing = sorted(set(used_cells()) - set(library["cells"]))
    if missing:
        pytest.fail(f"{LIBRARY} has no cell {', '.join(missing)}", pytrace=False)
    return library


def run_limits(folder, slew, load, library_file=LIBRARY):
    """Run sta/limits.tcl on the chain at one input slew (ns) and output load (pF)."""
    name = f"{Path(library_file).parent.name}/{Path(library_file).name}"
    print(f"sta: limits of the chain with {name} at input slew {slew:.6g} ns, output load "
          f"{load:.6g} pF", flush=True)
    found = sta.run_limits(folder, library_file, CHAIN, "chain", slew, load)
    print(f"violators: max_slew {sorted(found['max_slew'])}, "
          f"max_capacitance {sorted(found['max_capacitance'])}", flush=True)
    return found


def first_stage_pins():
    """Switching input pin of each instance that an input port drives, with its cell."""
    return {f"{instance.name}/{pin}": instance.cell for instance in NETLIST.instances
            for pin in instance.inputs if instance.net(pin) in NETLIST.inputs}


def output_drivers():
    """Output pin of each instance that drives an output port, with its cell."""
    return {f"{instance.name}/{instance.output}": instance.cell
            for instance in NETLIST.instances if instance.output_net in NETLIST.outputs}


def used_cells():
    """Names of the cells that the chain netlist uses."""
    return sorted({instance.cell for instance in NETLIST.instances})


def slew_limit(library, pin, cell):
    """The limit OpenSTA should hold a pin to: max_transition on an input, the default on Y."""
    pins = library["cells"][cell]["pins"]
    name = pin.split("/")[1]
    if pins[name]["direction"] == "input":
        return pins[name]["max_transition"]
    return library["default_max_transition"]


def slews(tables):
    """Every slew index point (ns) of a cell's arcs."""
    return [point for arc in tables["arcs"] for point in arc.get("index_1", tables["index_1"])]


def loads(tables):
    """Every load index point (pF) of a cell's arcs."""
    return [point for arc in tables["arcs"] for point in arc.get("index_2", tables["index_2"])]


# Limits

def test_inside_the_index_reports_no_violation(tmp_path):
    library = corner_library()
    cells = [library["cells"][cell] for cell in used_cells()]
    # Take the library's first slew point and a first load point that every cell holds
    slew = min(min(slews(tables)) for tables in cells)
    load = max(min(loads(tables)) for tables in cells)
    found = run_limits(tmp_path, slew, load)
    assert found == {"max_slew": {}, "max_capacitance": {}}


def check_slew_violators(found, library, slew):
    """Every first-stage input violates max_slew at the set slew, and no tied input or load does."""
    violators = found["max_slew"]
    # Expect no violation on a tied input, which holds a constant
    instances = {f"{instance.name}/{pin}": instance.cell for instance in NETLIST.instances
                 for pin, net in instance.connections if net not in synth.CONSTANTS}
    # Expect every first-stage input, held to its cell's max_transition
    missing = sorted(set(first_stage_pins()) - set(violators))
    assert not missing, f"no max_slew violation on {missing}"
    for pin, (limit, value, _) in violators.items():
        assert pin in instances, f"max_slew violation on unknown pin {pin}"
        assert same(limit, slew_limit(library, pin, instances[pin])), f"{pin} limit {limit}"
        if pin in first_stage_pins():
            assert same(value, slew), f"{pin} slew {value}, set {slew}"
    assert found["max_capacitance"] == {}


def test_input_slew_past_the_index_violates_max_slew(tmp_path):
    library = corner_library()
    last = max(max(slews(library["cells"][cell])) for cell in used_cells())
    assert same(library["default_max_transition"], last)
    slew = PAST * last
    load = max(min(loads(library["cells"][cell])) for cell in output_drivers().values())
    check_slew_violators(run_limits(tmp_path, slew, load), library, slew)


@pytest.mark.parametrize("driver", sorted(set(output_drivers().values())))
def test_output_load_past_the_index_violates_max_capacitance(driver, tmp_path):
    library = corner_library()
    last = max(loads(library["cells"][driver]))
    assert same(library["cells"][driver]["pins"]["Y"]["max_capacitance"], last)
    load = PAST * last
    slew = min(min(slews(library["cells"][cell])) for cell in first_stage_pins().values())
    violators = run_limits(tmp_path, slew, load)["max_capacitance"]
    # Expect exactly the port drivers whose cell holds less than the load
    expected = sorted(pin for pin, cell in output_drivers().items()
                      if library["cells"][cell]["pins"]["Y"]["max_capacitance"] < load)
    assert any(output_drivers()[pin] == driver for pin in expected)
    assert sorted(violators) == expected
    for pin, (limit, value, _) in violators.items():
        cell = output_drivers()[pin]
        assert same(limit, library["cells"][cell]["pins"]["Y"]["max_capacitance"]), \
            f"{pin} limit {limit}"
        assert same(value, load), f"{pin} capacitance {value}, set {load}"


# Cut range

def built_tables():
    """The chain's cells as the table build wrote them; fail, never skip, when one is missing."""
    found = {}
    for cell in used_cells():
        path = TABLES / f"{cell}.json"
        if not path.is_file():
            pytest.fail(f"tables missing: {path}; the table build writes them", pytrace=False)
        tables = json.loads(path.read_text())
        if any("index_1" in arc or "index_2" in arc for arc in tables["arcs"]):
            pytest.fail(f"{path}: an arc has its own axes, which this test does not cut",
                        pytrace=False)
        found[cell] = tables
    return found


def inner_loads(cells):
    """Largest load (pF) that each cell drives on an inner net of the chain."""
    found = {}
    for instance in NETLIST.instances:
        if instance.output_net not in NETLIST.outputs:
            total = paths.net_load(NETLIST, {"cells": cells}, instance.output_net, 0.0)
            found[instance.cell] = max(found.get(instance.cell, 0.0), total)
    return found


def load_points(tables, slew):
    """Load index points kept when index_1 ends at slew: every output transition within slew.

    Counts the leading load points at which the rise and fall transitions of
    every arc, at every kept slew, stay within slew.
    """
    rows = tables["index_1"].index(slew) + 1
    columns = 0
    while columns < len(tables["index_2"]) and all(
            row[columns] <= slew for arc in tables["arcs"]
            for table in liberty.TRANSITION_TABLES for row in arc[table][:rows]):
        columns += 1
    return columns


def cut(tables, slew, columns):
    """A cell's tables with index_1 ending at slew and index_2 at its columns-th point."""
    rows = tables["index_1"].index(slew) + 1
    tables = copy.deepcopy(tables)
    tables["index_1"] = tables["index_1"][:rows]
    tables["index_2"] = tables["index_2"][:columns]
    for arc in tables["arcs"]:
        for table in liberty.ARC_TABLES:
            arc[table] = [row[:columns] for row in arc[table][:rows]]
    return tables


@functools.lru_cache(maxsize=None)
def cut_range():
    """(slew, {cell: load points}): the lowest interior slew point that every cell holds
    at which each cell keeps a load point that still holds its inner nets."""
    cells = built_tables()
    needed = inner_loads(cells)
    common = sorted(set.intersection(*(set(tables["index_1"]) for tables in cells.values())))
    tried = []
    for slew in common[1:-1]:
        columns = {cell: load_points(tables, slew) for cell, tables in cells.items()}
        short = [cell for cell, count in columns.items()
                 if count < 2 or cells[cell]["index_2"][count - 1] < needed[cell]]
        if not short:
            return slew, columns
        tried.append(f"{slew:g} ns: {', '.join(short)}")
    pytest.fail(f"no interior slew point of {CORNER} lets every cell keep a load point whose "
                f"transitions stay within it and that holds the chain's inner nets "
                f"({needed}); short cells by slew point: {'; '.join(tried)}", pytrace=False)


@pytest.fixture(scope="module")
def cut_library(tmp_path_factory):
    """The chain's cells cut to a narrow range and merged into one corner library."""
    cells = built_tables()
    slew, columns = cut_range()
    folder = tmp_path_factory.mktemp("cut")
    written = [liberty.write_cell(cut(cells[cell], slew, columns[cell]),
                                  folder / "cells" / f"{cell}.lib") for cell in sorted(cells)]
    path = liberty.merge(written, folder / f"{CORNER}.lib", CORNER)
    library = liberty.read(path)
    limits = ", ".join(f"{cell} {tables['pins']['Y']['max_capacitance']:g} pF"
                       for cell, tables in sorted(library["cells"].items()))
    print(f"cut library {path.name}: max_transition {slew:g} ns, max_capacitance {limits}",
          flush=True)
    return path, library


def port_limit(library):
    """The smallest max_capacitance of a cell that drives an output port (pF)."""
    return min(library["cells"][cell]["pins"]["Y"]["max_capacitance"]
               for cell in output_drivers().values())


def test_cut_library_states_its_range(cut_library):
    _, library = cut_library
    slew, _ = cut_range()
    assert same(library["default_max_transition"], slew)
    for cell, tables in library["cells"].items():
        for name, pin in tables["pins"].items():
            if pin["direction"] == "input":
                assert same(pin["max_transition"], slew), f"{cell} {name}"
            else:
                assert same(pin["max_capacitance"], tables["index_2"][-1]), f"{cell} {name}"


def test_inside_the_cut_range_reports_no_violation(cut_library, tmp_path):
    path, library = cut_library
    # Stay a hair inside max_transition, where OpenSTA's float rounding cannot flag the limit itself
    slew = INSIDE * cut_range()[0]
    found = run_limits(tmp_path, slew, port_limit(library), path)
    assert found == {"max_slew": {}, "max_capacitance": {}}


def test_slew_past_the_cut_max_transition_violates_max_slew(cut_library, tmp_path):
    path, library = cut_library
    slew = PAST * cut_range()[0]
    check_slew_violators(run_limits(tmp_path, slew, port_limit(library), path), library, slew)


def test_load_past_the_cut_max_capacitance_violates_it(cut_library, tmp_path):
    path, library = cut_library
    slew = INSIDE * cut_range()[0]
    load = PAST * port_limit(library)
    found = run_limits(tmp_path, slew, load, path)
    # Expect every port driver of the least max_capacitance, and none that holds the load.
    # OpenSTA 3.1.0 left an ifvt_aoi22_1 output at -0.89 fF of slack out of -violators while it
    # listed the ifvt_nor2_1 outputs at -1.10 fF, so a driver just past its limit may be missing
    least = sorted(pin for pin, cell in output_drivers().items()
                   if same(library["cells"][cell]["pins"]["Y"]["max_capacitance"], port_limit(library)))
    allowed = sorted(pin for pin, cell in output_drivers().items()
                     if library["cells"][cell]["pins"]["Y"]["max_capacitance"] < load)
    print(f"least-limit drivers {least}, drivers below the load {allowed}, "
          f"OpenSTA {sorted(found['max_capacitance'])}")
    assert least and set(least) <= set(found["max_capacitance"]) <= set(allowed)
    expected = allowed
    for pin, (limit, value, _) in found["max_capacitance"].items():
        cell = output_drivers()[pin]
        assert same(limit, library["cells"][cell]["pins"]["Y"]["max_capacitance"]), \
            f"{pin} limit {limit}"
        assert same(value, load), f"{pin} capacitance {value}, set {load}"
    # Allow a slew violation only where OpenSTA extrapolates past the load index
    assert set(found["max_slew"]) <= set(expected), sorted(found["max_slew"])


# Parser

ROW_LINE = "ua1/A                                   1.450000    1.600000   -0.150000 (VIOLATED)\n"
GOOD = ("limits report begin\n"
        "max slew\n"
        "\n"
        "Pin                                        Limit        Slew       Slack\n"
        "------------------------------------------------------------------------\n"
        + ROW_LINE +
        "\n"
        "limits report end\n"
        "limits violations max_slew 1\n"
        "limits violations max_capacitance 0\n")

GARBLED = {
    "missing section": GOOD.replace("max slew\n", ""),
    "missing count": GOOD.replace("limits violations max_capacitance 0\n", ""),
    "count off the rows": GOOD.replace("max_slew 1", "max_slew 2"),
    "unparsed row": GOOD.replace("1.600000", "1.6x"),
    "section without rows": GOOD.replace(ROW_LINE, "").replace("max_slew 1", "max_slew 0"),
    "met row": GOOD.replace("(VIOLATED)", "(MET)"),
    "slack not limit minus value": GOOD.replace("-0.150000", "-0.250000"),
    "missing begin": GOOD.replace("limits report begin\n", ""),
    "missing end": GOOD.replace("limits report end\n", ""),
    "warning": GOOD + "Warning: chain.v line 3, module foo not found.\n",
    "error": "Error: cannot read file.\n" + GOOD,
}


def test_parser_reads_a_report():
    assert sta.parse_limits(GOOD) == {"max_slew": {"ua1/A": (1.45, 1.6, -0.15)},
                                      "max_capacitance": {}}


@pytest.mark.parametrize("fault", sorted(GARBLED))
def test_parser_rejects_a_garbled_report(fault):
    with pytest.raises(StaError) as error:
        sta.parse_limits(GARBLED[fault])
    print(f"{fault}: {error.value}")
