"""OpenSTA check of the design limits

Runs sta/limits.tcl on the chain netlist with the corner library that the flow
builds, build/lib/tt_025C_1v00.lib, and reads report_check_types strictly. Its
slew index reaches 10 ns, past hd's 1.5 ns default_max_transition. The chain
does not link at tt_n40C_0v50, where ifvt_nand3_1 is left out and listed. A
missing library, a missing sta, a lost report section or any line that does
not parse fails the test. Run with
    build/venv/bin/python -m pytest -q -s tests/test_limits.py
"""
import functools
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from ifvtlut import liberty, synth
from ifvtlut.liberty import LibertyError

CORNER = "tt_025C_1v00"
LIBRARY = ROOT / "build" / "lib" / f"{CORNER}.lib"
SCRIPT = ROOT / "sta" / "limits.tcl"
CHAIN = ROOT / "sta" / "chain.v"
NETLIST = synth.read_netlist(CHAIN)
PAST = 1.1

# Name each report section by its title and the column of its measured value
SECTIONS = {"max slew": ("max_slew", "Slew"), "max capacitance": ("max_capacitance", "Cap")}
NUMBER = r"(-?\d+\.\d+)"
ROW = re.compile(rf"^(\S+)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((VIOLATED|MET)\)$")
COUNT = re.compile(r"^limits violations (max_slew|max_capacitance) (\d+)$")
BEGIN, END = "limits report begin", "limits report end"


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


def same(found, expected, scale=None):
    """Equal to OpenSTA's 6 printed digits and its 32-bit floats.

    OpenSTA keeps times in seconds as 32-bit floats, so a slack of two values
    near 90000 ns is off by up to a few ps; scale gives the size of those values.
    """
    scale = abs(expected) if scale is None else scale
    return abs(found - expected) <= 1e-6 + 1e-6 * scale


def run_limits(folder, slew, load):
    """Run sta/limits.tcl at one input slew (ns) and output load (pF); return its output."""
    tool = shutil.which("sta")
    if tool is None:
        pytest.fail("sta (OpenSTA) is not on PATH", pytrace=False)
    wrapper = folder / "limits.tcl"
    wrapper.write_text(f"set liberty_file {{{LIBRARY}}}\n"
                       f"set netlist_file {{{CHAIN}}}\n"
                       f"set top_module chain\n"
                       f"set input_slew {slew!r}\n"
                       f"set output_load {load!r}\n"
                       f"source {{{SCRIPT}}}\n")
    print(f"sta: {wrapper.name} at input slew {slew:.6g} ns, output load {load:.6g} pF", flush=True)
    done = subprocess.run([tool, "-no_splash", "-exit", str(wrapper)], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    (folder / "limits.log").write_text(text)
    assert done.returncode == 0, f"OpenSTA exited {done.returncode}:\n{text}"
    return text


def parse_report(text):
    """Violators per check, {"max_slew": {pin: (limit, value, slack)}, "max_capacitance": ...}.

    Fails on an Error or Warning line, a missing marker or count line, a
    section without rows, a row that does not parse, a MET row, a slack that
    is not limit minus value, and a count that differs from the rows.
    """
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        assert not re.search(r"\b(error|warning)\b", line, re.IGNORECASE), \
            f"OpenSTA line {number}: {line}"
    assert lines.count(BEGIN) == 1 and lines.count(END) == 1, f"report markers missing:\n{text}"
    start, stop = lines.index(BEGIN), lines.index(END)
    assert start < stop, f"report markers out of order:\n{text}"

    # Walk the report: title, column header, rule, then rows
    found, section, state = {}, None, None
    for number, line in enumerate(lines[start + 1:stop], start + 2):
        line = line.rstrip()
        if not line:
            continue
        if line in SECTIONS:
            assert state in (None, "rows"), f"line {number}: section {line!r} follows no rows"
            check, column = SECTIONS[line]
            assert check not in found, f"line {number}: section {line!r} given twice"
            section, state = found.setdefault(check, {}), "title"
            continue
        if state == "title":
            assert re.fullmatch(rf"Pin\s+Limit\s+{column}\s+Slack", line), \
                f"line {number}: not the {column} column header: {line!r}"
            state = "header"
            continue
        if state == "header":
            assert re.fullmatch(r"-+", line), f"line {number}: not a rule: {line!r}"
            state = "rule"
            continue
        match = ROW.match(line)
        assert state in ("rule", "rows") and match, f"line {number}: unparsed: {line!r}"
        pin, limit, value, slack, verdict = match.groups()
        limit, value, slack = float(limit), float(value), float(slack)
        assert verdict == "VIOLATED", f"line {number}: -violators printed a met check: {line!r}"
        assert slack < 0.0 and same(slack, limit - value, max(abs(limit), abs(value))), \
            f"line {number}: slack is not limit minus value: {line!r}"
        assert pin not in section, f"line {number}: pin {pin} given twice"
        section[pin] = (limit, value, slack)
        state = "rows"
    assert state in (None, "rows"), f"report ends inside a section:\n{text}"

    # Check the counts against the rows
    counts = {}
    for line in lines[stop + 1:]:
        match = COUNT.match(line.strip())
        assert match, f"unparsed line after the report: {line!r}"
        assert match.group(1) not in counts, f"count line given twice: {line!r}"
        counts[match.group(1)] = int(match.group(2))
    for check, _ in SECTIONS.values():
        assert check in counts, f"no count line for {check}:\n{text}"
        assert counts[check] == len(found.get(check, {})), \
            f"{check}: {counts[check]} violations counted, {len(found.get(check, {}))} rows"
        found.setdefault(check, {})
    print(f"violators: max_slew {sorted(found['max_slew'])}, "
          f"max_capacitance {sorted(found['max_capacitance'])}")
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
    found = parse_report(run_limits(tmp_path, slew, load))
    assert found == {"max_slew": {}, "max_capacitance": {}}


def test_input_slew_past_the_index_violates_max_slew(tmp_path):
    library = corner_library()
    last = max(max(slews(library["cells"][cell])) for cell in used_cells())
    assert same(library["default_max_transition"], last)
    slew = PAST * last
    load = max(min(loads(library["cells"][cell])) for cell in output_drivers().values())
    found = parse_report(run_limits(tmp_path, slew, load))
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


@pytest.mark.parametrize("driver", sorted(set(output_drivers().values())))
def test_output_load_past_the_index_violates_max_capacitance(driver, tmp_path):
    library = corner_library()
    last = max(loads(library["cells"][driver]))
    assert same(library["cells"][driver]["pins"]["Y"]["max_capacitance"], last)
    load = PAST * last
    slew = min(min(slews(library["cells"][cell])) for cell in first_stage_pins().values())
    violators = parse_report(run_limits(tmp_path, slew, load))["max_capacitance"]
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
    "missing end": GOOD.replace("limits report end\n", ""),
    "warning": GOOD + "Warning: chain.v line 3, module foo not found.\n",
}


def test_parser_reads_a_report():
    assert parse_report(GOOD) == {"max_slew": {"ua1/A": (1.45, 1.6, -0.15)}, "max_capacitance": {}}


@pytest.mark.parametrize("fault", sorted(GARBLED))
def test_parser_rejects_a_garbled_report(fault):
    with pytest.raises(AssertionError) as error:
        parse_report(GARBLED[fault])
    print(f"{fault}: {str(error.value).splitlines()[0]}")
