"""Timed paths gate

OpenSTA times the paths of sta/chain.v on each corner library, a flat
ngspice deck of the same netlist times the same paths, and every path and
input edge must agree within settings.PATH_ERROR_PCT. Side inputs are tied
to levels that sensitise each gate's timed arc, and the gate checks that
OpenSTA takes the same arcs. A second command maps synth/chain.v to each
corner library with Yosys.

Command line (from the checkout's root):
    python -m ifvtlut.paths [CORNER ...]          timed paths, default CI corners
    python -m ifvtlut.paths yosys [CORNER ...]    Yosys mapping, default CI corners
"""
import csv
import functools
import hashlib
import json
import math
import os
import re
import shlex
import subprocess
import sys
from collections import Counter
from datetime import date
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from . import circuit, kit, liberty, pool, settings, spice, waveform

ROOT = Path(__file__).resolve().parent.parent
LIBRARIES = ROOT / "build" / "lib"
CELLS = ROOT / "cells"
CHAIN = ROOT / "sta" / "chain.v"
STA_SCRIPT = ROOT / "sta" / "paths.tcl"
STA_FOLDER = ROOT / "build" / "paths"
CSV_FILE = ROOT / "build" / "paths.csv"
REPORT = ROOT / "reports" / "paths.md"
SYNTH_CHAIN = ROOT / "synth" / "chain.v"
MAP_SCRIPT = ROOT / "synth" / "map.tcl"
YOSYS_FOLDER = ROOT / "build" / "yosys"
YOSYS_SUMMARY = YOSYS_FOLDER / "summary.csv"
TABLES = ROOT / "build" / "tables"
PENDING = ROOT / "signoff" / "pending"

EDGES = ("rise", "fall")
STAGES_MIN, STAGES_MAX = 3, 6
FANOUT_MIN, FANOUT_MAX = 2, 4



class PathsError(RuntimeError):
    """A netlist, OpenSTA report, deck or mapping that the gate cannot use."""


# Netlist

TIES = {"1'b0": 0, "1'b1": 1}


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pin: str         # the one input pin on a net
    input: str       # its net
    output: str      # net on the output pin
    output_pin: str
    ties: tuple = ()  # (pin, level) of every other input, tied to 1'b0 or 1'b1


@dataclass(frozen=True)
class Netlist:
    inputs: tuple
    outputs: tuple
    instances: tuple

    def fanout(self, net):
        return [instance for instance in self.instances if instance.input == net]

    def driver(self, net):
        drivers = [instance for instance in self.instances if instance.output == net]
        return drivers[0] if drivers else None


@functools.lru_cache(maxsize=None)
def cell_netlist(cell):
    """The cell read from cells/<cell>.spice, with its pins and arcs."""
    try:
        found = circuit.read_cell(cell, CELLS)
        return found, tuple(circuit.arcs(found))
    except circuit.CircuitError as error:
        raise PathsError(f"cell {cell}: {error}") from None


_INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\(([^;]*)\)\s*;", re.MULTILINE)
_CONNECTION = re.compile(r"^\s*\.(\w+)\s*\(\s*(\w+|\d+'b\w+)\s*\)\s*$")
_STATEMENT = re.compile(r"^\s*(\w+)\s+\w+\s*\(", re.MULTILINE)
_KEYWORDS = {"module", "endmodule", "input", "output", "wire"}


def _instance(path, cell, name, text):
    """One instance from its named connections: one input on a net, the rest tied."""
    connections = {}
    for part in text.split(","):
        match = _CONNECTION.match(part)
        if not match or match.group(1) in connections:
            raise PathsError(f"{path}: instance {name}: cannot read connection {part.strip()!r}")
        connections[match.group(1)] = match.group(2)
    found, _ = cell_netlist(cell)
    expected = set(found.inputs) | set(found.outputs)
    if set(connections) != expected:
        raise PathsError(f"{path}: instance {name} connects {sorted(connections)}, "
                         f"{cell} has signal pins {sorted(expected)}")
    for pin, net in connections.items():
        if "'" in net and (net not in TIES or pin not in found.inputs):
            raise PathsError(f"{path}: instance {name} pin {pin}: {net} is not a tie of an input "
                             f"to 1'b0 or 1'b1")
    nets = [pin for pin in found.inputs if connections[pin] not in TIES]
    if len(nets) != 1 or len(found.outputs) != 1:
        raise PathsError(f"{path}: instance {name} has inputs {nets} on nets; tie every input "
                         f"but one to 1'b0 or 1'b1")
    output_pin = found.outputs[0]
    ties = tuple((pin, TIES[connections[pin]]) for pin in sorted(found.inputs) if pin != nets[0])
    return Instance(name, cell, nets[0], connections[nets[0]], connections[output_pin],
                    output_pin, ties)


def read_netlist(path=CHAIN):
    """Read the structural Verilog of one module of single-output cells."""
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    ports = {}
    for direction in ("input", "output"):
        names = []
        for match in re.finditer(rf"\b{direction}\s+([^;]+);", text):
            names += [name.strip() for name in match.group(1).split(",")]
        ports[direction] = tuple(names)
    instances = tuple(_instance(path, cell, name, connections)
                      for cell, name, connections in _INSTANCE.findall(text)
                      if cell not in _KEYWORDS)
    # Check that every line that starts an instance was read as one
    statements = [match for match in _STATEMENT.finditer(text)
                  if match.group(1) not in _KEYWORDS]
    if len(statements) != len(instances):
        raise PathsError(f"{path}: read {len(instances)} instances from {len(statements)} "
                         f"statements; use named connections, one instance a statement")
    outputs = [instance.output for instance in instances]
    doubled = sorted({net for net in outputs if outputs.count(net) > 1})
    if doubled:
        raise PathsError(f"{path}: nets with more than one driver: {doubled}")
    return Netlist(ports["input"], ports["output"], instances)


def timed_arc(instance):
    """The cell's arc from the instance's input pin to its output."""
    _, arcs = cell_netlist(instance.cell)
    for arc in arcs:
        if arc.related == instance.pin and arc.output == instance.output_pin:
            return arc
    raise PathsError(f"{instance.cell} has no arc from {instance.pin} to {instance.output_pin}")


def check_ties(netlist, where=CHAIN):
    """Fail unless every instance's ties form a side state that sensitises its arc."""
    for instance in netlist.instances:
        arc = timed_arc(instance)
        if instance.ties not in arc.side_states:
            text = " ".join(f"{pin}={level}" for pin, level in instance.ties)
            states = "; ".join(" ".join(f"{pin}={level}" for pin, level in state)
                               for state in arc.side_states)
            raise PathsError(f"{where}: {instance.name} ({instance.cell}) ties {text}, which "
                             f"block its arc {instance.pin} to {instance.output_pin}; the arc "
                             f"needs one of: {states}")


def output_edge(stages, edge):
    """The edge at a path's output for an input edge, from the senses of its arcs."""
    for stage in stages:
        sense = timed_arc(stage).sense
        if sense not in ("negative_unate", "positive_unate"):
            raise PathsError(f"{stage.name} ({stage.cell}): arc {stage.pin} to "
                             f"{stage.output_pin} is {sense}; the gate times unate arcs only")
        if sense == "negative_unate":
            edge = "fall" if edge == "rise" else "rise"
    return edge


def trace_paths(netlist, where=CHAIN):
    """Follow each in_<name> port to its out_<name> port; return {name: [Instance]}."""
    paths = {}
    for port in netlist.inputs:
        if not port.startswith("in_"):
            continue
        name = port[3:]
        target = f"out_{name}"
        if target not in netlist.outputs:
            raise PathsError(f"{where}: input {port} has no output port {target}")
        stages = _walk(netlist, port, target)
        if stages is None:
            raise PathsError(f"{where}: no path from {port} to {target}")
        paths[name] = stages
    if not paths:
        raise PathsError(f"{where}: no in_* input ports")
    return paths


def _walk(netlist, net, target):
    if net == target:
        return []
    for instance in netlist.fanout(net):
        rest = _walk(netlist, instance.output, target)
        if rest is not None:
            return [instance] + rest
    return None


def check_design(netlist, paths, where=CHAIN):
    """Check the rules of the gate's design: stage counts, cell mix, fanout and ties."""
    if len(paths) < 3:
        raise PathsError(f"{where}: {len(paths)} paths, the gate needs at least 3")
    for name, stages in paths.items():
        if not STAGES_MIN <= len(stages) <= STAGES_MAX:
            raise PathsError(f"{where}: path {name} has {len(stages)} stages, "
                             f"not {STAGES_MIN} to {STAGES_MAX}")
        if len({stage.cell for stage in stages}) < 2:
            raise PathsError(f"{where}: path {name} uses one cell only")
    fanouts = {instance.output: len(netlist.fanout(instance.output))
               for instance in netlist.instances}
    if max(fanouts.values()) < FANOUT_MIN:
        raise PathsError(f"{where}: no net drives {FANOUT_MIN} or more gate inputs")
    crowded = sorted(net for net, count in fanouts.items() if count > FANOUT_MAX)
    if crowded:
        raise PathsError(f"{where}: nets drive more than {FANOUT_MAX} gate inputs: {crowded}")
    dangling = sorted(net for net, count in fanouts.items()
                      if count == 0 and net not in netlist.outputs)
    if dangling:
        raise PathsError(f"{where}: nets drive nothing and reach no port: {dangling}")

    # Time every built cell on a path and load an inner net with each
    staged = {stage for stages in paths.values() for stage in stages}
    inner = {stage.output for stages in paths.values() for stage in stages[:-1]}
    loading = {instance.cell for instance in netlist.instances
               if instance not in staged and instance.input in inner}
    for what, cells in (("on no path", {stage.cell for stage in staged}),
                        ("loads no inner net off the paths", loading)):
        missing = sorted(set(settings.CELLS) - cells)
        if missing:
            raise PathsError(f"{where}: {', '.join(missing)} {what}")
    check_ties(netlist, where)


# Library

def library_file(corner, folder=LIBRARIES):
    path = Path(folder) / f"{corner}.lib"
    if not path.is_file():
        raise PathsError(f"library missing: {path}; build it before running this gate")
    return path


def cell_axes(tables):
    """Slew axis (index_1) and load axis (index_2) of a cell's cell_rise tables."""
    slews = {tuple(arc.get("index_1", tables["index_1"])) for arc in tables["arcs"]}
    loads = {tuple(arc.get("index_2", tables["index_2"])) for arc in tables["arcs"]}
    if len(slews) != 1 or len(loads) != 1:
        raise PathsError(f"cell {tables['cell']}: arcs have different table axes")
    return list(slews.pop()), list(loads.pop())


def operating_point(library, cells):
    """Input slew and output load (ns, pF) at middle points of the library's axes.

    The slew is the middle point of the first cell's index_1 and the load the
    middle point of the shortest index_2, so both lie inside every cell's axes.
    """
    axes = {cell: cell_axes(_cell(library, cell)) for cell in sorted(cells)}
    first_slews = axes[sorted(cells)[0]][0]
    slew = first_slews[(len(first_slews) - 1) // 2]
    shortest = min((loads for _, loads in axes.values()), key=lambda loads: loads[-1])
    load = shortest[(len(shortest) - 1) // 2]
    for cell, (slews, loads) in axes.items():
        if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
            raise PathsError(f"slew {slew} ns or load {load} pF lies outside the axes of {cell}")
    return slew, load


def _cell(library, cell):
    if cell not in library["cells"]:
        raise PathsError(f"library {library['library']} has no cell {cell}")
    return library["cells"][cell]


def net_loads(netlist, library, load):
    """Capacitance (pF) on each instance output: fanout pins plus the port load."""
    loads = {}
    for instance in netlist.instances:
        total = load if instance.output in netlist.outputs else 0.0
        for reader in netlist.fanout(instance.output):
            pin = _cell(library, reader.cell)["pins"][reader.pin]
            total += max(pin["rise_capacitance"], pin["fall_capacitance"])
        loads[instance.output] = total
    return loads


def check_ranges(netlist, library, load, slews):
    """Fail if any instance sees a slew or a load outside its cell's table axes."""
    loads = net_loads(netlist, library, load)
    outside = []
    for instance in netlist.instances:
        slew_axis, load_axis = cell_axes(_cell(library, instance.cell))
        if not load_axis[0] <= loads[instance.output] <= load_axis[-1]:
            outside.append(f"{instance.name} load {loads[instance.output]:.6g} pF")
        for edge in EDGES:
            key = (f"{instance.name}/{instance.pin}", edge)
            if key not in slews:
                raise PathsError(f"OpenSTA printed no {edge} slew for {key[0]}")
            if not slew_axis[0] <= slews[key] <= slew_axis[-1]:
                outside.append(f"{key[0]} {edge} slew {slews[key]:.6g} ns")
    if outside:
        raise PathsError(f"outside the table axes, so OpenSTA extrapolates: {outside[:6]}")


# OpenSTA

def sta_wrapper(liberty_file, netlist_file, slew, load):
    """Tcl that sets the inputs of sta/paths.tcl and sources it."""
    return (f"# Timed paths at one corner, written by ifvtlut.paths\n"
            f"set liberty_file {{{liberty_file}}}\n"
            f"set netlist_file {{{netlist_file}}}\n"
            f"set input_slew {slew!r}\n"
            f"set output_load {load!r}\n"
            f"source {{{STA_SCRIPT}}}\n")


def run_sta(folder, liberty_file, slew, load, netlist_file=CHAIN):
    """Run OpenSTA on sta/paths.tcl in folder; return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / "sta.tcl"
    wrapper.write_text(sta_wrapper(liberty_file, netlist_file, slew, load))
    done = subprocess.run(["sta", "-no_splash", "-exit", str(wrapper)], cwd=folder,
                          capture_output=True, text=True, check=False)
    text = done.stdout + done.stderr
    (folder / "sta.log").write_text(text)
    if done.returncode != 0:
        raise PathsError(f"OpenSTA exited {done.returncode} on {wrapper}: "
                         f"{' | '.join(text.strip().splitlines()[-4:])}")
    return text


class StaReport(NamedTuple):
    arrivals: dict   # (path, edge): arrival, ns
    slews: dict      # (pin, edge): slew, ns
    throughs: dict   # (path, edge): pins from the input port to the output port
    levels: dict     # pin: 0 or 1, the constant OpenSTA holds on a tied input


def parse_sta(text, names):
    """Read the path, through, slew and level lines of sta/paths.tcl.

    Any Error or Warning line, a malformed, missing or doubled line and any
    path not asked for fail.
    """
    found = StaReport({}, {}, {}, {})
    for number, line in enumerate(text.splitlines(), 1):
        where = f"OpenSTA line {number}"
        if re.search(r"\b(error|warning)\b", line, re.IGNORECASE):
            raise PathsError(f"{where}: {line.strip()}")
        words = line.split()
        if not words or words[0] not in ("path", "through", "slew", "level"):
            continue
        if words[0] == "level":
            if len(words) != 3 or words[2] not in ("0", "1"):
                raise PathsError(f"{where} is malformed: {line.strip()}")
            table, key, value = found.levels, words[1], int(words[2])
        elif len(words) < 4 or words[2] not in EDGES:
            raise PathsError(f"{where} is malformed: {line.strip()}")
        elif words[0] == "through":
            table, key, value = found.throughs, (words[1], words[2]), tuple(words[3:])
        else:
            if len(words) != 4:
                raise PathsError(f"{where} is malformed: {line.strip()}")
            try:
                value = float(words[3])
            except ValueError:
                raise PathsError(f"{where}: {words[3]!r} is not a number") from None
            if not math.isfinite(value) or value <= 0.0:
                raise PathsError(f"{where}: {value} is not a positive time")
            table = found.arrivals if words[0] == "path" else found.slews
            key = (words[1], words[2])
        if key in table:
            raise PathsError(f"{where} repeats {words[0]} {' '.join(words[1:3])}")
        table[key] = value
    expected = {(name, edge) for name in names for edge in EDGES}
    for kind, table in (("path", found.arrivals), ("through", found.throughs)):
        missing = sorted(expected - set(table))
        if missing:
            raise PathsError(f"OpenSTA printed no {kind} line for {missing}")
        extra = sorted(set(table) - expected)
        if extra:
            raise PathsError(f"OpenSTA printed unexpected {kind} lines for {extra}")
    return found


def check_sta_arcs(netlist, paths, report, where=CHAIN):
    """Fail unless OpenSTA timed the arcs the deck measures and holds the netlist's ties."""
    for name, stages in sorted(paths.items()):
        pins = (f"in_{name}",
                *[f"{stage.name}/{pin}" for stage in stages for pin in (stage.pin, stage.output_pin)],
                f"out_{name}")
        for edge in EDGES:
            if report.throughs[(name, edge)] != pins:
                raise PathsError(f"OpenSTA timed path {name} ({edge} input) through "
                                 f"{' '.join(report.throughs[(name, edge)])}, {Path(where).name} "
                                 f"through {' '.join(pins)}")
    ties = {f"{instance.name}/{pin}": level for instance in netlist.instances
            for pin, level in instance.ties}
    differ = sorted(set(ties.items()) ^ set(report.levels.items()))
    if differ:
        raise PathsError(f"OpenSTA's constant inputs differ from the ties of {Path(where).name}: "
                         f"{differ[:6]}")


# ngspice

def subckt_ports(cell):
    """Port order of one cell's .subckt line in cells/<cell>.spice."""
    path = CELLS / f"{cell}.spice"
    if not path.is_file():
        raise PathsError(f"cell netlist missing: {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return path, words[2:]
    raise PathsError(f"{path}: no .subckt {cell}")


def render_deck(corner, netlist, paths, slew, load, arrivals, shape):
    """The flat ngspice deck of the netlist at one corner."""
    point = kit.parse_corner(corner)
    vdd = point.vdd
    half = vdd / 2
    seconds = 1e-9

    # Set the edges and the window from the slew and OpenSTA's longest arrival
    swing = float(shape.duration(slew * seconds))
    window = settings.PATH_WINDOW_FACTOR * max(arrivals.values()) * seconds
    rise_start = swing
    fall_start = rise_start + swing + window
    stop = fall_start + swing + window
    max_step = settings.PATH_STEP_SHARE * min(slew, min(arrivals.values())) * seconds

    # Connect supplies by port name (VPWR and VPB high, VGND and VNB low) and ties to the rails
    supply = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    includes, instances = [], []
    for cell in sorted({instance.cell for instance in netlist.instances}):
        path, _ = subckt_ports(cell)
        includes.append(f'.include "{path}"')
    for instance in netlist.instances:
        _, ports = subckt_ports(instance.cell)
        rules = dict(supply, **{pin: ("vpwr" if level else "0") for pin, level in instance.ties},
                     **{instance.pin: instance.input, instance.output_pin: instance.output})
        unknown = [port for port in ports if port not in rules]
        if unknown:
            raise PathsError(f"cell {instance.cell}: ports {unknown} have no connection rule")
        nodes = [rules[port] for port in ports]
        instances.append(f"x{instance.name} {' '.join(nodes)} {instance.cell}")

    sources = []
    for port in netlist.inputs:
        # Drive each input with the library's driver waveform, rising then falling
        points = " ".join(["0 0", shape.pwl(rise_start, slew * seconds, 0.0, vdd, True),
                           shape.pwl(fall_start, slew * seconds, 0.0, vdd, False)])
        sources.append(f"v{port} {port} 0 pwl({points})")
    loads = [f"c{port} {port} 0 {load * 1e-12:.9g}" for port in netlist.outputs]

    measures, prints = [], []
    for name, stages in sorted(paths.items()):
        for edge in EDGES:
            out_edge = output_edge(stages, edge)
            measure = measure_name(name, edge)
            measures.append(f"meas tran {measure} trig v(in_{name}) val={half:.6g} {edge}=1 "
                            f"targ v(out_{name}) val={half:.6g} {out_edge}=1")
            prints.append(f"print {measure}")

    return spice.render(
        "paths.sp", corner=corner, library=kit.model_library(), process=point.process,
        temp=f"{point.temp:g}", vdd=f"{vdd:g}", includes="\n".join(includes),
        rise_start=f"{rise_start:.6g}", fall_start=f"{fall_start:.6g}",
        sources="\n".join(sources), instances="\n".join(instances), loads="\n".join(loads),
        options=settings.PATH_SPICE_OPTIONS, step=f"{max_step:.6g}", stop=f"{stop:.9g}",
        max_step=f"{max_step:.6g}", measures="\n".join(measures), prints="\n".join(prints))


def measure_name(path, edge):
    return f"delay_{path}_{edge}"


# Comparison

def error_pct(sta_ns, spice_ns):
    """OpenSTA's error on ngspice, in percent."""
    if spice_ns <= 0.0:
        raise PathsError(f"ngspice delay {spice_ns} ns is not positive")
    return (sta_ns - spice_ns) / spice_ns * 100.0


def worst(rows):
    """The row with the largest |error_pct|."""
    if not rows:
        raise PathsError("no rows to compare")
    return max(rows, key=lambda row: abs(row["error_pct"]))


def passes(rows, bound=settings.PATH_ERROR_PCT):
    """True when every row lies within the bound."""
    return bool(rows) and abs(worst(rows)["error_pct"]) <= bound


@dataclass
class CornerResult:
    corner: str
    slew: float = math.nan
    load: float = math.nan
    rows: list = field(default_factory=list)
    failure: str = ""
    left_out: str = ""
    states: list = field(default_factory=list)


def other_states(paths, library):
    """Timed arcs whose ties differ from the side state the library took as worst, per edge."""
    found = []
    for stages in paths.values():
        for stage in (stage for stage in stages if stage.ties):
            ties = " ".join(f"{pin}={level}" for pin, level in stage.ties)
            arc = [arc for arc in _cell(library, stage.cell)["arcs"]
                   if arc["related_pin"] == stage.pin and arc["pin"] == stage.output_pin]
            if len(arc) != 1:
                raise PathsError(f"{library['library']}: {len(arc)} arcs {stage.pin} to "
                                 f"{stage.output_pin} in {stage.cell}")
            for edge in EDGES:
                text = arc[0]["side_state"][edge]
                if not text.startswith(f"{ties}, "):
                    found.append({"stage": stage.name, "cell": stage.cell, "pin": stage.pin,
                                  "ties": ties, "edge": edge, "state": text or "not recorded"})
    return found


# Cells left out by the table build

def listed_keys(path=PENDING):
    """The keys of signoff/pending, the first word of each row."""
    if not Path(path).is_file():
        raise PathsError(f"{path} missing")
    return {line.split()[0] for line in Path(path).read_text().splitlines() if line.strip()}


def left_out(corner, cells, tables=TABLES, pending=PENDING):
    """Why the gate cannot run at a corner whose cells the table build left out, or ''.

    Each cell the design needs and misses.json names must stand in
    signoff/pending under every key that the build asked for; otherwise the
    gate fails here.
    """
    record_path = Path(tables) / corner / "misses.json"
    if not record_path.is_file():
        raise PathsError(f"{record_path} missing; build the corner before running this gate")
    try:
        record = json.loads(record_path.read_text())
        missed = {cell: record[cell] for cell in sorted(cells) if cell in record}
        keys = {key for item in missed.values() for key in item["pending"]}
    except (ValueError, KeyError, TypeError) as error:
        raise PathsError(f"{record_path}: unreadable: {error!r}") from None
    if not missed:
        return ""
    unlisted = sorted(keys - listed_keys(pending))
    if unlisted:
        raise PathsError(f"{', '.join(missed)} left out at {corner} but not listed in "
                         f"{Path(pending).name}: {unlisted}")
    return (f"{', '.join(missed)} left out of the library ({'; '.join(sorted(keys))}): "
            f"{next(iter(missed.values()))['reasons'][0]}")


def time_corner(corner, folder=LIBRARIES, chain=CHAIN):
    """Time every path at one corner with OpenSTA and ngspice, recording any gate fault."""
    result = CornerResult(corner)
    try:
        kit.parse_corner(corner)
        # Check the design first, so that a blocking tie fails at every corner
        netlist = read_netlist(chain)
        paths = trace_paths(netlist, chain)
        check_design(netlist, paths, chain)
        cells = {instance.cell for instance in netlist.instances}

        # Record a corner whose cells are left out and listed, and time nothing there
        result.left_out = left_out(corner, cells)
        if result.left_out:
            print(f"{corner}: not timed: {result.left_out}", flush=True)
            return result
        liberty_file = library_file(corner, folder)
        library = liberty.read(liberty_file)
        if library["corner"] != corner:
            raise PathsError(f"{liberty_file} holds corner {library['corner']}, not {corner}")
        result.slew, result.load = operating_point(library, cells)
        print(f"{corner}: slew {result.slew} ns, load {result.load} pF, running OpenSTA",
              flush=True)

        # Time the paths with OpenSTA and check that it took the deck's arcs
        text = run_sta(STA_FOLDER / corner, liberty_file, result.slew, result.load, chain)
        report = parse_sta(text, paths)
        check_sta_arcs(netlist, paths, report, chain)
        check_ranges(netlist, library, result.load, report.slews)
        result.states = other_states(paths, library)
        arrivals = report.arrivals

        # Time the same paths with ngspice
        print(f"{corner}: running ngspice", flush=True)
        if not library.get("driver_waveform"):
            raise PathsError(f"{liberty_file} has no normalized_driver_waveform")
        shape = waveform.Shape(library["driver_waveform"])
        deck = render_deck(corner, netlist, paths, result.slew, result.load, arrivals, shape)
        files = spice.run(deck, pool.run_folder(), name="paths")
        names = [measure_name(name, edge) for name in sorted(paths) for edge in EDGES]
        values = spice.read_values(files["paths.out"], names)
        for name in sorted(paths):
            for edge in EDGES:
                spice_ns = values[measure_name(name, edge)] * 1e9
                sta_ns = arrivals[(name, edge)]
                result.rows.append({
                    "corner": corner, "path": name, "edge": edge,
                    "stages": len(paths[name]), "sta_ns": sta_ns, "spice_ns": spice_ns,
                    "error_pct": error_pct(sta_ns, spice_ns)})
        print(f"{corner}: worst error {worst(result.rows)['error_pct']:+.2f} %", flush=True)
    except (PathsError, spice.SpiceError, liberty.LibertyError, kit.KitError, OSError) as error:
        result.failure = str(error)
        print(f"{corner}: FAILED: {error}", flush=True)
    return result


def gate(results, bound=settings.PATH_ERROR_PCT):
    """True when every corner ran, or was left out and listed, and every path lies within the bound."""
    timed = [result for result in results if not result.left_out]
    return bool(timed) and all(not result.failure and passes(result.rows, bound)
                               for result in timed)


# Yosys

def expected_inverters(path=SYNTH_CHAIN):
    """Count of inverter instances in synth/chain.v."""
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    return len(re.findall(r"^\s*inverter\s+\w+\s*\(", text, re.MULTILINE))


_MAPPED_INSTANCE = re.compile(r"^\s*(\\?\S+)\s+(\\?\S+)\s*\($")
_ALIAS = re.compile(r"^\s*assign\s+(\\\S+\s|\w+)\s*=\s*(\\\S+\s|\w+)\s*;$")


def mapped_cells(path):
    """Cell types instantiated in a netlist that Yosys wrote; fail on any logic left."""
    counts = Counter()
    modules = 0
    for line in Path(path).read_text().splitlines():
        if line.startswith("module "):
            modules += 1
            continue
        if line.lstrip().startswith("assign"):
            if not _ALIAS.match(line):
                raise PathsError(f"{path}: logic left unmapped: {line.strip()}")
            continue
        match = _MAPPED_INSTANCE.match(line)
        if match and match.group(1) != "module":
            counts[match.group(1)] += 1
    if modules != 1:
        raise PathsError(f"{path}: {modules} modules; the mapped design must be flat")
    return counts


def map_corner(corner, folder=LIBRARIES):
    """Map synth/chain.v to one corner library with Yosys and check the cells."""
    liberty_file = library_file(corner, folder)
    library = liberty.read(liberty_file)
    YOSYS_FOLDER.mkdir(parents=True, exist_ok=True)
    netlist_file = YOSYS_FOLDER / f"{corner}.v"
    log = YOSYS_FOLDER / f"{corner}.log"
    netlist_file.unlink(missing_ok=True)

    # Use a short TMPDIR, since ABC hangs on a long one
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["yosys", "-q", "-l", str(log), "-p",
               f"tcl {MAP_SCRIPT} {liberty_file} {netlist_file}"]
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True,
                          check=False)
    if done.returncode != 0 or not netlist_file.is_file():
        text = (done.stdout + done.stderr).strip().splitlines()
        raise PathsError(f"yosys exited {done.returncode} for {corner}, log {log}: "
                         f"{' | '.join(text[-4:])}")
    counts = mapped_cells(netlist_file)
    foreign = sorted(set(counts) - set(library["cells"]))
    if foreign:
        raise PathsError(f"{netlist_file}: cells not in {liberty_file.name}: {foreign}")
    expected = expected_inverters()
    if sum(counts.values()) != expected:
        raise PathsError(f"{netlist_file}: {sum(counts.values())} inverters, "
                         f"synth/chain.v has {expected}")
    return {"corner": corner, "library": library["library"],
            "library_sha256": hashlib.sha256(liberty_file.read_bytes()).hexdigest(),
            "inverters": sum(counts.values()), "expected": expected,
            "cells": " ".join(f"{cell}:{count}" for cell, count in sorted(counts.items()))}


def run_yosys(corners, folder=LIBRARIES):
    """Map for each corner; print progress; return (rows, failures, left out)."""
    rows, failures, outside = [], [], []
    for corner in corners:
        try:
            # Map nothing at a corner whose every cell is left out and listed
            if not (Path(folder) / f"{corner}.lib").is_file():
                reason = left_out(corner, settings.CELLS)
                if reason and all(cell in reason for cell in settings.CELLS):
                    print(f"yosys {corner}: not mapped: {reason}", flush=True)
                    outside.append(corner)
                    continue
            row = map_corner(corner, folder)
            rows.append(row)
            print(f"yosys {corner}: {row['inverters']} of {row['expected']} inverters "
                  f"mapped to {row['cells']}", flush=True)
        except (PathsError, liberty.LibertyError, kit.KitError, OSError) as error:
            failures.append((corner, str(error)))
            print(f"yosys {corner}: FAILED: {error}", flush=True)
    return rows, failures, outside


# Outputs

CSV_COLUMNS = ("corner", "path", "edge", "stages", "sta_ns", "spice_ns", "error_pct")


def write_csv(results, path=CSV_FILE):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=CSV_COLUMNS)
        writer.writeheader()
        for result in results:
            for row in result.rows:
                writer.writerow({key: (f"{row[key]:.6g}" if isinstance(row[key], float) else row[key])
                                 for key in CSV_COLUMNS})
    return path


def _yosys_rows():
    """Rows of the last Yosys run whose library is still the one on disk."""
    if not YOSYS_SUMMARY.is_file():
        return []
    rows = []
    with YOSYS_SUMMARY.open() as handle:
        for row in csv.DictReader(handle):
            path = LIBRARIES / f"{row['corner']}.lib"
            current = path.is_file() and hashlib.sha256(path.read_bytes()).hexdigest() == row["library_sha256"]
            rows.append(dict(row, current=current))
    return rows


def _stage_text(stage):
    """A stage as the report names it: cell, timed pin and ties."""
    ties = " ".join(f"{pin}={level}" for pin, level in stage.ties)
    cell = stage.cell.replace("ifvt_", "")
    return f"{cell} {stage.pin} ({ties})" if ties else cell


def write_report(results, command, path=REPORT):
    """Write reports/paths.md."""
    netlist = read_netlist()
    paths = trace_paths(netlist)
    bound = settings.PATH_ERROR_PCT
    from .report import commit as checkout_commit
    commit = checkout_commit()
    lines = [
        "# Timed paths",
        "",
        f"Generated by `{command}` on commit {commit}, {date.today().isoformat()}.",
        "",
        "You use this gate to check that OpenSTA, reading the ifvt libraries, times real paths",
        "as ngspice does. The design is `sta/chain.v`, module `chain`: paths from port",
        "`in_<path>` to port `out_<path>` through every cell of the set, which together time",
        "every input pin of the multi-input cells. Every other input of a gate is tied to",
        "`1'b1` or `1'b0`, at a level that sensitises the timed arc (`ifvtlut.circuit.arcs`).",
        "Off-path gates of every cell give some inner nets a fanout of 2 to 4 and end in their",
        "own `side_*` ports.",
        "",
        "| Path | Stages | Cell and timed pin of each stage, with its ties | Gate inputs on each inner net |",
        "|---|---|---|---|",
    ]
    for name, stages in sorted(paths.items()):
        cells = ", ".join(_stage_text(stage) for stage in stages)
        fanout = ", ".join(str(len(netlist.fanout(stage.output))) for stage in stages[:-1])
        lines.append(f"| {name} | {len(stages)} | {cells} | {fanout} |")
    lines += [
        "",
        "`sta/paths.tcl` reads one corner library, sets the input transition on every input and",
        "`set_load` on every output, and prints the arrival at `out_<path>` for a rising and a",
        "falling input, the pins of each path and the constant OpenSTA holds on each tied pin.",
        "`ifvtlut/paths.py` builds a flat ngspice deck of the same netlist from `cells/*.spice`",
        "(template `ifvtlut/decks/paths.sp`) with tied pins on the supply rails, drives each",
        "input with an edge in the driver waveform whose 20 % to 80 % time is the OpenSTA input",
        "slew, loads each output with the same capacitor and measures 50 % to 50 % delays. The",
        "input slew is the middle point of the first cell's cell_rise index_1 and the load the",
        "middle point of the shortest index_2. The gate fails if a tie blocks its gate's arc, if",
        "OpenSTA times a path through other pins or holds other constants than the netlist ties,",
        "or if any instance sees a slew or load outside its table axes.",
        "",
        "## Running",
        "",
        "From the checkout's root you run",
        "",
        "```",
        command,
        "```",
        "",
        "which wrote this report and `build/paths.csv`. OpenSTA's wrapper and log for each corner",
        "are in `build/paths/<corner>/`, and ngspice's deck and output in `build/runs/w<N>/paths.*`.",
        "Error is (OpenSTA - ngspice) / ngspice.",
        f"The gate fails if any |error| exceeds {bound:g} % (settings.PATH_ERROR_PCT) or anything",
        "fails to run, and then exits with a non-zero status.",
        "",
        "## Results",
        "",
        "| Corner | Input slew (ns) | Output load (pF) | Worst error (%) | Status |",
        "|---|---|---|---|---|",
    ]
    for result in results:
        if result.failure:
            lines.append(f"| {result.corner} | | | | failed to run |")
            continue
        if result.left_out:
            lines.append(f"| {result.corner} | | | | not timed: cells left out and listed |")
            continue
        bad = worst(result.rows)["error_pct"]
        status = "pass" if passes(result.rows, bound) else "fail"
        lines.append(f"| {result.corner} | {result.slew:.6g} | {result.load:.6g} | "
                     f"{bad:+.2f} | {status} |")
    lines += ["", "| Corner | Path | Edge | OpenSTA (ns) | ngspice (ns) | Error (%) |",
              "|---|---|---|---|---|---|"]
    for result in results:
        for row in result.rows:
            lines.append(f"| {row['corner']} | {row['path']} | {row['edge']} | "
                         f"{row['sta_ns']:.6g} | {row['spice_ns']:.6g} | {row['error_pct']:+.2f} |")
    states = [(result.corner, row) for result in results for row in result.states]
    if states:
        lines += ["", "Each table holds the worst delay over the sensitising side states, and a tie",
                  "holds one state. Where the library took another state as worst, OpenSTA times",
                  "that state and ngspice the tied one:", "",
                  "| Corner | Gate | Timed pin | Ties | Output edge | Library's worst state |",
                  "|---|---|---|---|---|---|"]
        lines += [f"| {corner} | {row['stage']} ({row['cell'].replace('ifvt_', '')}) | "
                  f"{row['pin']} | {row['ties']} | {row['edge']} | {row['state']} |"
                  for corner, row in states]
    failures = [result for result in results if result.failure]
    if failures:
        lines += ["", "Corners that failed to run:", ""]
        lines += [f"- {result.corner}: {result.failure}" for result in failures]
    outside = [result for result in results if result.left_out]
    if outside:
        lines += ["", "Corners not timed, because the table build left the chain's cells out and "
                      "`signoff/pending` lists them:", ""]
        lines += [f"- {result.corner}: {result.left_out}" for result in outside]
    timed = [result for result in results if not result.left_out]
    missed = sum(1 for result in timed if result.failure or not passes(result.rows, bound))
    verdict = "passes" if gate(results, bound) else "fails"
    verb = "is" if missed == 1 else "are"
    lines += ["", f"The gate {verdict}: {missed} of {len(timed)} timed corners {verb} outside the "
                  f"bound or did not run, and {len(outside)} {'is' if len(outside) == 1 else 'are'} "
                  f"left out.", ""]

    # Add the last Yosys mapping, marking any whose library has changed since
    lines += [
        "## Mapping with Yosys",
        "",
        f"`{_command(['yosys'])}` maps `synth/chain.v` (module `chain_behav`, four",
        "inverter chains with each inverter in a kept module) to each corner library with",
        "`synth/map.tcl`. The script matches inverters with `extract` against the cells that",
        "`read_liberty` builds from the library's own functions, which also serves a library",
        "of inverters alone, where ABC finds no two-input gate. The check fails unless the flat netlist",
        "`build/yosys/<corner>.v` holds only cells of that library and one per inverter.",
        "",
    ]
    yosys_rows = _yosys_rows()
    if yosys_rows:
        lines += ["| Corner | Inverters | Expected | Cells | Library unchanged since the mapping |",
                  "|---|---|---|---|---|"]
        for row in yosys_rows:
            current = "yes" if row["current"] else "no, run it again"
            lines.append(f"| {row['corner']} | {row['inverters']} | {row['expected']} | "
                         f"{row['cells']} | {current} |")
    else:
        lines.append("No Yosys mapping has been recorded yet.")
    lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def write_yosys_summary(rows):
    YOSYS_FOLDER.mkdir(parents=True, exist_ok=True)
    columns = ("corner", "library", "library_sha256", "inverters", "expected", "cells")
    with YOSYS_SUMMARY.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)


# Command line

def _command(argv):
    """The command line as you type it from the checkout's root."""
    python = Path(sys.executable)
    try:
        python = python.relative_to(ROOT)
    except ValueError:
        python = Path("python")
    return " ".join([str(python), "-m", "ifvtlut.paths"] + [shlex.quote(word) for word in argv])


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    # Run from the checkout's root, where pool and spice keep build/runs and build/cache
    os.chdir(ROOT)
    if argv and argv[0] == "yosys":
        corners = argv[1:] or list(settings.CI_CORNERS)
        rows, failures, outside = run_yosys(corners)
        write_yosys_summary(rows)
        if failures:
            print(f"yosys: {len(failures)} of {len(corners)} corners failed", flush=True)
            return 1
        if not rows:
            print("yosys: no corner mapped", flush=True)
            return 1
        print(f"yosys: {len(rows)} of {len(corners)} corners mapped, {len(outside)} left out and "
              f"listed in signoff/pending", flush=True)
        return 0

    corners = argv or list(settings.CI_CORNERS)
    results = pool.run_all(functools.partial(time_corner, folder=LIBRARIES), corners, "paths")
    write_csv(results)
    report = write_report(results, _command(argv))
    print(f"{'corner':14} {'path':4} {'edge':4} {'OpenSTA ns':>12} {'ngspice ns':>12} {'error %':>8}")
    for result in results:
        for row in result.rows:
            print(f"{row['corner']:14} {row['path']:4} {row['edge']:4} {row['sta_ns']:12.6g} "
                  f"{row['spice_ns']:12.6g} {row['error_pct']:+8.2f}")
        if result.failure:
            print(f"{result.corner}: failed to run: {result.failure}")
        if result.left_out:
            print(f"{result.corner}: not timed: {result.left_out}")
    ok = gate(results)
    print(f"wrote {CSV_FILE.relative_to(ROOT)} and {report.relative_to(ROOT)}; gate "
          f"{'passes' if ok else 'FAILS'} (bound {settings.PATH_ERROR_PCT:g} %)", flush=True)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
