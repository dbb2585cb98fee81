"""Timed paths gate"""
import argparse
import csv
import itertools
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from datetime import date
from pathlib import Path

from . import circuit, kit, liberty, pool, settings, spice, sta, synth, waveform
from . import sensitise as vector_search
from .report import commit as checkout_commit

ROOT = synth.ROOT
CELLS = synth.CELLS
STA_FOLDER = ROOT / "build" / "paths"
CSV_FILE = ROOT / "build" / "paths.csv"
REPORT = ROOT / "reports" / "paths.md"
ALL_REPORT = ROOT / "reports" / "paths_all.md"
ALL_CSV = ROOT / "build" / "paths_all.csv"
EDGES = sta.EDGES
COMMAND = "ifvtlut.paths"


class PathsError(RuntimeError):
    """A path, vector, deck or measurement that the gate cannot use."""


ERRORS = (PathsError, sta.StaError, synth.SynthError, spice.SpiceError, liberty.LibertyError,
          kit.KitError, circuit.CircuitError, waveform.WaveformError, OSError)


# Logic

def truth_tables(functions):
    """{cell: (inputs, {levels: output})} from {cell: (inputs, Liberty function)}."""
    tables = {}
    for cell, (inputs, function) in functions.items():
        tables[cell] = (tuple(inputs), {
            levels: int(circuit.evaluate(function, dict(zip(inputs, levels))))
            for levels in itertools.product((0, 1), repeat=len(inputs))})
    return tables


def library_functions(library, netlist):
    """{cell: (input pins, function)} of the cells the netlist uses, from the library."""
    functions = {}
    for cell in sorted({instance.cell for instance in netlist.instances}):
        if cell not in library["cells"]:
            raise PathsError(f"library {library['library']} has no cell {cell}")
        pins = library["cells"][cell]["pins"]
        outputs = [name for name, pin in pins.items() if pin["direction"] == "output"]
        inputs, output = synth.cell_pins(cell)
        if outputs != [output] or set(inputs) != {name for name in pins if name not in outputs}:
            raise PathsError(f"cell {cell}: the library's pins differ from cells/{cell}.spice")
        functions[cell] = (inputs, pins[output]["function"])
    return functions


def topological(netlist):
    """Instances ordered so that each comes after the drivers of its inputs."""
    ordered, known = [], set(netlist.inputs) | set(synth.CONSTANTS)
    waiting = list(netlist.instances)
    while waiting:
        ready = [instance for instance in waiting
                 if all(instance.net(pin) in known for pin in instance.inputs)]
        if not ready:
            raise PathsError(f"module {netlist.module} has a combinational loop through "
                             f"{sorted(instance.name for instance in waiting)[:6]}")
        for instance in ready:
            ordered.append(instance)
            known.add(instance.output_net)
            waiting.remove(instance)
    return ordered


def simulate(order, tables, levels):
    """Level of every net, from the input port levels."""
    values = dict(levels, **synth.CONSTANTS)
    for instance in order:
        inputs, table = tables[instance.cell]
        values[instance.output_net] = table[tuple(values[instance.net(pin)] for pin in inputs)]
    return values


# Side states

def parse_state(text):
    """({input: level}, input edge) from a side_state text such as 'A=1 B=0, input fall'."""
    match = re.fullmatch(r"((?:\w+=[01]\s*)*),?\s*input (rise|fall)", text.strip())
    if not match:
        raise PathsError(f"cannot read side state {text!r}")
    levels = dict((pin, int(level)) for pin, level in
                  (word.split("=") for word in match.group(1).split()))
    return levels, match.group(2)


def worst_states(library):
    """{(cell, input pin, output pin, output edge): [(levels, input edge)]} from the library."""
    found = {}
    for cell, tables in library["cells"].items():
        for arc in tables["arcs"]:
            for edge in EDGES:
                text = arc["side_state"][edge]
                if text:
                    key = (cell, arc["related_pin"], arc["pin"], edge)
                    found.setdefault(key, []).append(parse_state(text))
    return found


# Paths on the netlist

@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    pin: str
    input_edge: str
    output: str
    output_edge: str


def path_stages(path, netlist):
    """The path's cells, checked against the netlist's connections."""
    if path.startpoint not in netlist.inputs or path.endpoint not in netlist.outputs:
        raise PathsError(f"path {path.startpoint} to {path.endpoint}: not from an input port "
                         f"to an output port of {netlist.module}")
    stages, net = [], path.startpoint
    for name, cell, pin, input_edge, output, output_edge in path.stages():
        instance = netlist.by_name(name)
        if instance.cell != cell or pin not in instance.inputs or output != instance.output:
            raise PathsError(f"OpenSTA timed {name}/{pin} to {name}/{output} ({cell}), which "
                             f"the netlist does not hold")
        if instance.net(pin) != net:
            raise PathsError(f"OpenSTA timed {name}/{pin} after net {net}, but the pin is on "
                             f"net {instance.net(pin)}")
        stages.append(Stage(name, cell, pin, input_edge, output, output_edge))
        net = instance.output_net
    if net != path.endpoint:
        raise PathsError(f"OpenSTA's path ends on net {net}, not on port {path.endpoint}")
    return stages


@dataclass(frozen=True)
class Vector:
    levels: tuple        # (port, level) of every input but the start, in port order
    matches: int         # stages whose side inputs hold the library's worst state
    steady: int          # stages whose side inputs do not switch
    candidates: int      # sensitising vectors found


def sensitise(netlist, tables, path, stages, states):
    """The preferred vector that sensitises the whole path; fail on a false path.

    A vector sensitises the path when toggling the start input moves every
    pin of the path from the level before to the level after that its
    OpenSTA edge gives. Among those, the vector with the most stages whose
    side inputs stay at the library's worst side state for the arc and
    output edge wins, then the one with the most stages whose side inputs
    do not switch, then the lowest vector read as a binary number, the
    other inputs in port order, msb first.
    """
    order = topological(netlist)
    others = [port for port in netlist.inputs if port != path.startpoint]
    start_levels = (0, 1) if path.start_edge == "rise" else (1, 0)
    wanted = [(path.startpoint, path.start_edge)]
    for stage in stages:
        instance = netlist.by_name(stage.instance)
        wanted += [(instance.net(stage.pin), stage.input_edge),
                   (instance.output_net, stage.output_edge)]
    sides = []
    for stage in stages:
        instance = netlist.by_name(stage.instance)
        sides.append(({pin: instance.net(pin) for pin in instance.inputs if pin != stage.pin},
                      states.get((stage.cell, stage.pin, stage.output, stage.output_edge), [])))
    best, count = None, 0
    for bits in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, bits))
        before = simulate(order, tables, dict(levels, **{path.startpoint: start_levels[0]}))
        after = simulate(order, tables, dict(levels, **{path.startpoint: start_levels[1]}))
        if any((before[net], after[net]) != ((0, 1) if edge == "rise" else (1, 0))
               for net, edge in wanted):
            continue
        count += 1
        matches = steady = 0
        for stage, (side, recorded) in zip(stages, sides):
            if any(before[net] != after[net] for net in side.values()):
                continue
            steady += 1
            held = {pin: before[net] for pin, net in side.items()}
            if (held, stage.input_edge) in recorded:
                matches += 1
        # Compare with the best so far; the first of equal scores is the lowest vector
        if best is None or (matches, steady) > (best.matches, best.steady):
            best = Vector(tuple(zip(others, bits)), matches, steady, 0)
    if best is None:
        raise PathsError(f"false path: no vector of {', '.join(others)} sensitises "
                         f"{path.startpoint} ({path.start_edge}) to {path.endpoint} "
                         f"({path.edge}) through {' '.join(stage.instance for stage in stages)}")
    return Vector(best.levels, best.matches, best.steady, count)


def vector_text(levels, ports, start, edge):
    """Input levels grouped by port, msb first, the start input as R or F: 'a=0110 b=1001 cin=R'."""
    held = dict(levels)
    groups = {}
    for port in ports:
        level = ("R" if edge == "rise" else "F") if port == start else str(held[port])
        groups.setdefault(port.split("[")[0], []).append(level)
    return " ".join(f"{name}={''.join(bits)}" for name, bits in groups.items())


# Operating point and table ranges

def cell_axes(tables):
    """Slew axis (index_1) and load axis (index_2) of a cell's tables."""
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
    axes = {cell: cell_axes(library["cells"][cell]) for cell in sorted(cells)}
    first_slews = axes[sorted(cells)[0]][0]
    slew = first_slews[(len(first_slews) - 1) // 2]
    shortest = min((loads for _, loads in axes.values()), key=lambda loads: loads[-1])
    load = shortest[(len(shortest) - 1) // 2]
    for cell, (slews, loads) in axes.items():
        if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
            raise PathsError(f"slew {slew} ns or load {load} pF lies outside the axes of {cell}")
    return slew, load


def quiet_slew(library, cells):
    """Transition of the held inputs: the smallest slew point inside every cell's index_1."""
    axes = [cell_axes(library["cells"][cell])[0] for cell in sorted(cells)]
    slew = max(slews[0] for slews in axes)
    if any(slew > slews[-1] for slews in axes):
        raise PathsError("no slew index point lies inside every cell's index_1")
    return slew


def net_load(netlist, library, net, load):
    """Capacitance (pF) on a net: its gate inputs plus the port load."""
    total = load if net in netlist.outputs else 0.0
    for instance, pin in netlist.readers(net):
        data = library["cells"][instance.cell]["pins"][pin]
        total += max(data["rise_capacitance"], data["fall_capacitance"])
    return total


def check_ranges(netlist, library, path, load):
    """Fail if a cell on the path sees a slew or a load outside its table axes."""
    outside = []
    for point in path.points[1:-1]:
        name, pin = point.pin.split("/")
        instance = netlist.by_name(name)
        slews, loads = cell_axes(library["cells"][instance.cell])
        if pin in instance.inputs and not slews[0] <= point.slew <= slews[-1]:
            outside.append(f"{point.pin} {point.edge} slew {point.slew:.6g} ns")
        if pin == instance.output:
            total = net_load(netlist, library, instance.output_net, load)
            if not loads[0] <= total <= loads[-1]:
                outside.append(f"{point.pin} load {total:.6g} pF")
    if outside:
        raise PathsError(f"path to {path.endpoint} ({path.edge}) lies outside the table axes, "
                         f"so OpenSTA extrapolates: {outside[:6]}")


# Design limits

# Name this many offenders in a failure, worst first
SHOWN = 6


@dataclass(frozen=True)
class Share:
    """A load or slew as a share of its limit."""
    share: float
    place: str       # net and driver, or pin and edge
    value: float     # pF or ns
    limit: float


def pin_limit(library, cell, pin, key):
    """A pin's max_capacitance or max_transition; fail where the library gives none."""
    if cell not in library["cells"]:
        raise PathsError(f"library {library.get('library', '?')} has no cell {cell}")
    value = library["cells"][cell]["pins"].get(pin, {}).get(key)
    if value is None:
        raise PathsError(f"library {library.get('library', '?')}: {cell} pin {pin} has no {key}")
    if not (math.isfinite(value) and value > 0.0):
        raise PathsError(f"library {library.get('library', '?')}: {cell} pin {pin} {key} "
                         f"{value} is not above zero")
    return float(value)


def worst_share(shares, unit, past_text):
    """The largest share; fail naming every share past its limit, worst first."""
    ordered = sorted(shares, key=lambda item: item.share, reverse=True)
    past = [item for item in ordered if item.value > item.limit]
    if past:
        named = "; ".join(f"{item.place} {item.value:.6g} {unit}, limit {item.limit:.6g} {unit}"
                          for item in past[:SHOWN])
        raise PathsError(f"{len(past)} of {len(shares)} {past_text}, worst first: {named}")
    return ordered[0]


def check_loads(netlist, library, load):
    """Fail if a net carries more than its driver's max_capacitance; (nets, worst Share).

    A net's load is net_load's: its readers' pin capacitances and the port load.
    """
    shares = []
    for instance in netlist.instances:
        limit = pin_limit(library, instance.cell, instance.output, "max_capacitance")
        total = net_load(netlist, library, instance.output_net, load)
        shares.append(Share(total / limit, f"net {instance.output_net} (driver "
                                           f"{instance.name}/{instance.output}, {instance.cell})",
                            total, limit))
    if not shares:
        raise PathsError(f"module {netlist.module} has no net driven by a cell")
    worst_load = worst_share(shares, "pF", "nets carry more than their driver's max_capacitance")
    return len(shares), worst_load


def check_slews(netlist, library, path):
    """Fail if an input pin on the path sees a slew past its max_transition; the worst Share."""
    shares = []
    for point in path.points[1:-1]:
        name, pin = point.pin.split("/")
        instance = netlist.by_name(name)
        if pin in instance.inputs:
            limit = pin_limit(library, instance.cell, pin, "max_transition")
            shares.append(Share(point.slew / limit, f"{point.pin} {point.edge}", point.slew,
                                limit))
    if not shares:
        raise PathsError(f"path to {path.endpoint} ({path.edge}) has no input pin")
    return worst_share(shares, "ns", f"input pins on the path to {path.endpoint} ({path.edge}) "
                                     f"see a slew past their max_transition")


LIMIT_UNITS = {"max_slew": "ns", "max_capacitance": "pF"}


def check_violators(found):
    """Fail if OpenSTA's limit check names any violator; found as sta.parse_limits gives it."""
    missing = [check for check in sta.LIMIT_CHECKS if check not in found]
    if missing:
        raise PathsError(f"OpenSTA's limit check gave no result for {', '.join(missing)}")
    named = [(value / limit if limit > 0.0 else math.inf,
              f"{check} on {pin} {value:.6g} {LIMIT_UNITS[check]}, limit {limit:.6g} "
              f"{LIMIT_UNITS[check]}")
             for check in sta.LIMIT_CHECKS for pin, (limit, value, _) in found[check].items()]
    if named:
        named.sort(key=lambda item: item[0], reverse=True)
        raise PathsError(f"OpenSTA's limit check names {len(named)} violators, worst first: "
                         f"{'; '.join(text for _, text in named[:SHOWN])}")


# ngspice

def node(net):
    """An ngspice node name for a net: a[3] becomes a_3."""
    return re.sub(r"\[(\d+)\]", r"_\1", net).lower()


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


def render_deck(corner, netlist, path, levels, slew, load, shape):
    """The flat ngspice deck of the whole netlist that times one path under a vector."""
    point = kit.parse_corner(corner)
    vdd = point.vdd
    half = vdd / 2
    seconds = 1e-9
    nets = set(netlist.inputs) | set(netlist.outputs) | {
        instance.net(pin) for instance in netlist.instances for pin, _ in instance.connections}
    nodes = {node(net) for net in nets}
    if len(nodes) != len(nets) or nodes & {"vpwr", "0"}:
        raise PathsError(f"module {netlist.module}: net names clash as ngspice nodes")

    # Set the edge and the window from the slew and OpenSTA's arrival
    swing = float(shape.duration(slew * seconds))
    start = swing
    stop = start + swing + settings.PATH_WINDOW_FACTOR * path.arrival * seconds
    max_step = settings.PATH_STEP_SHARE * min(slew, path.arrival) * seconds

    # Connect supplies by port name (VPWR and VPB high, VGND and VNB low), constants to the rails
    supply = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    rails = {"1'b1": "vpwr", "1'b0": "0"}
    includes, instances = [], []
    for cell in sorted({instance.cell for instance in netlist.instances}):
        file, _ = subckt_ports(cell)
        includes.append(f'.include "{file}"')
    for instance in netlist.instances:
        _, ports = subckt_ports(instance.cell)
        rules = dict(supply, **{pin: rails.get(net, node(net)) for pin, net in instance.connections})
        unknown = [port for port in ports if port not in rules]
        if unknown:
            raise PathsError(f"cell {instance.cell}: ports {unknown} have no connection rule")
        instances.append(f"x{instance.name} {' '.join(rules[port] for port in ports)} "
                         f"{instance.cell}")

    # Drive the start input with one edge in the driver waveform, hold the others
    rising = path.start_edge == "rise"
    first = 0.0 if rising else vdd
    sources = [f"v{node(path.startpoint)} {node(path.startpoint)} 0 pwl(0 {first:g} "
               f"{shape.pwl(start, slew * seconds, 0.0, vdd, rising)})"]
    held = dict(levels)
    for port in netlist.inputs:
        if port != path.startpoint:
            sources.append(f"v{node(port)} {node(port)} 0 {vdd * held[port]:g}")
    loads = [f"c{node(port)} {node(port)} 0 {load * 1e-12:.9g}" for port in netlist.outputs]

    # Take the output's last crossing, past any glitch of the side inputs
    measure = (f"meas tran delay trig v({node(path.startpoint)}) val={half:.6g} "
               f"{path.start_edge}=1 targ v({node(path.endpoint)}) val={half:.6g} "
               f"{path.edge}=last\n"
               f"meas tran settled find v({node(path.endpoint)}) at={stop * 0.999:.9g}")
    return spice.render(
        "paths.sp", corner=corner, module=netlist.module, library=kit.model_library(),
        process=point.process, temp=f"{point.temp:g}", vdd=f"{vdd:g}",
        includes="\n".join(includes), start=path.startpoint, end=path.endpoint,
        sources="\n".join(sources), instances="\n".join(instances), loads="\n".join(loads),
        options=settings.PATH_SPICE_OPTIONS, step=f"{max_step:.6g}", stop=f"{stop:.9g}",
        max_step=f"{max_step:.6g}", measure=measure)


def run_deck(job):
    """Run one path's deck in this worker's run folder; return (delay in ns, settled share, seconds).

    The settled share is the end output's level at the end of the window as
    a share of VDD, which must lie on the side of its edge.
    """
    label, deck, vdd = job
    started = time.time()
    files = spice.run(deck, pool.run_folder(), name="paths")
    values = spice.read_values(files["paths.out"], ["delay", "settled"])
    return values["delay"] * 1e9, values["settled"] / vdd, time.time() - started


def check_settled(path, share):
    """Fail unless the end output settled within settings.PATH_SETTLED_SHARE of its rail."""
    off = share if path.edge == "fall" else 1.0 - share
    if not off <= settings.PATH_SETTLED_SHARE:
        raise PathsError(f"path to {path.endpoint} ({path.edge}): the output ends the window "
                         f"at {share:.3f} of VDD, not settled")


# Comparison

def error_pct(sta_ns, spice_ns):
    """OpenSTA's error on ngspice, in percent."""
    if spice_ns <= 0.0:
        raise PathsError(f"ngspice delay {spice_ns} ns is not positive")
    return (sta_ns - spice_ns) / abs(spice_ns) * 100.0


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
    held_slew: float = math.nan
    nets: int = 0                   # nets checked against their driver's max_capacitance
    load_share: float = math.nan    # largest net load on its driver's max_capacitance
    slew_share: float = math.nan    # largest path pin slew on its max_transition
    rows: list = field(default_factory=list)
    failure: str = ""
    left_out: str = ""
    design: str = "adder"
    paths_found: int = 0            # OpenSTA's worst path to each output and edge
    deck_seconds: float = 0.0       # the decks' wall time summed, each on one core


def gate(results, bound=settings.PATH_ERROR_PCT):
    """True when every corner ran, or was left out and listed, and every path lies within the bound."""
    timed = [result for result in results if not result.left_out]
    return bool(timed) and all(not result.failure and passes(result.rows, bound)
                               for result in timed)


# One corner

def mapped_netlist(corner, yosys=synth.YOSYS_FOLDER, folder=synth.LIBRARIES):
    """The corner's netlist from the last mapping, which must be of today's library."""
    rows = {row["corner"]: row for row in synth.read_summary(Path(yosys) / "summary.csv", folder)}
    row = rows.get(corner)
    if row is None or row["status"] not in ("pass", "short, listed"):
        state = f"its status is {row['status']}" if row else "it holds no row"
        raise PathsError(f"no usable mapping of {corner} in {Path(yosys) / 'summary.csv'} "
                         f"({state}); run python -m ifvtlut.synth first")
    if not row["current"]:
        raise PathsError(f"{corner}.lib changed since the mapping; run python -m ifvtlut.synth")
    return synth.read_netlist(Path(yosys) / f"{corner}.v")


def worst_paths(found, count):
    """The count paths of largest arrival, all of them where there are no more."""
    ranked = sorted(found.items(), key=lambda item: (-item[1].arrival, item[0]))
    return dict(sorted(ranked[:count]))


def prepare_corner(corner, folder=synth.LIBRARIES, yosys=synth.YOSYS_FOLDER, design="adder"):
    """OpenSTA's paths of a design at one corner, each with its vector and deck; (result, paths)."""
    result = CornerResult(corner, design=design)
    sta_folder = STA_FOLDER / design / corner
    kit.parse_corner(corner)
    result.left_out = synth.not_mapped(corner, folder)
    if result.left_out:
        print(f"{design} {corner}: not timed: {result.left_out}", flush=True)
        return result, []
    netlist = mapped_netlist(corner, yosys, folder)
    liberty_file = synth.library_file(corner, folder)
    library = liberty.read(liberty_file)
    if library["corner"] != corner:
        raise PathsError(f"{liberty_file} holds corner {library['corner']}, not {corner}")
    cells = {instance.cell for instance in netlist.instances}
    result.slew, result.load = operating_point(library, cells)
    print(f"{design} {corner}: slew {result.slew} ns, load {result.load} pF, checking the design limits",
          flush=True)
    netlist_file = Path(yosys) / f"{corner}.v"

    # Check the limits before timing, since ABC maps without max_capacitance
    result.nets, worst_load = check_loads(netlist, library, result.load)
    result.load_share = worst_load.share
    print(f"{design} {corner}: {result.nets} nets within their driver's max_capacitance, largest "
          f"{result.load_share:.1%} on {worst_load.place}", flush=True)
    check_violators(sta.run_limits(sta_folder / "limits", liberty_file, netlist_file,
                                   netlist.module, result.slew, result.load))
    print(f"{design} {corner}: OpenSTA's limit check names no max_slew or max_capacitance violator",
          flush=True)
    print(f"{design} {corner}: running OpenSTA on the worst paths", flush=True)
    expected = {(port, edge) for port in netlist.outputs for edge in EDGES}
    text = sta.run(sta_folder, liberty_file, netlist_file, netlist.module,
                   result.slew, result.load)
    found = sta.parse(text, expected)
    result.paths_found = len(found)
    found = worst_paths(found, settings.PATH_LARGEST_COUNT)

    # Find each path's vector and build its deck
    tables = truth_tables(library_functions(library, netlist))
    states = worst_states(library)
    if not library.get("driver_waveform"):
        raise PathsError(f"{liberty_file} has no normalized_driver_waveform")
    shape = waveform.Shape(library["driver_waveform"], library["slew_shares"])
    sensitised, slews = [], []
    for key, path in sorted(found.items()):
        stages = path_stages(path, netlist)
        check_ranges(netlist, library, path, result.load)
        slews.append(check_slews(netlist, library, path))
        sensitised.append((key, path, stages, vector_search.sensitise(netlist, tables, path, stages,
                                                                      states)))

    # Time each path again with its held inputs quiet, through the same pins
    result.held_slew = quiet_slew(library, cells)
    print(f"{design} {corner}: {len(sensitised)} paths sensitised, timing them with the held inputs "
          f"at {result.held_slew} ns", flush=True)
    extra = sta.held_text([(path, [port for port, _ in vector.levels])
                           for _, path, _, vector in sensitised], result.held_slew)
    text = sta.run(sta_folder / "held", liberty_file, netlist_file, netlist.module,
                   result.slew, result.load, sta.HELD_SCRIPT, extra)
    held = sta.parse(text, set(found))
    timed = []
    for key, path, stages, vector in sensitised:
        same = [(point.pin, point.edge) for point in path.points]
        again = [(point.pin, point.edge) for point in held[key].points]
        if again != same:
            raise PathsError(f"with the held inputs quiet OpenSTA timed the path to {key[0]} "
                             f"({key[1]}) through {again}, not {same}")
        check_ranges(netlist, library, held[key], result.load)
        slews.append(check_slews(netlist, library, held[key]))
        deck = render_deck(corner, netlist, path, vector.levels, result.slew, result.load, shape)
        timed.append((path, held[key], stages, vector, netlist.inputs, deck))
    worst_slew = max(slews, key=lambda item: item.share)
    result.slew_share = worst_slew.share
    print(f"{design} {corner}: path pin slews within max_transition, both timings, largest "
          f"{result.slew_share:.1%} at {worst_slew.place}", flush=True)
    print(f"{design} {corner}: running ngspice on {len(timed)} decks", flush=True)
    return result, timed


def path_row(corner, path, held, stages, vector, spice_ns, ports, design="adder"):
    return {"design": design, "corner": corner, "endpoint": path.endpoint, "edge": path.edge,
            "start": path.startpoint, "start_edge": path.start_edge, "stages": len(stages),
            "cells": " ".join(stage.cell.replace("ifvt_", "") for stage in stages),
            "vector": vector_text(vector.levels, ports, path.startpoint, path.start_edge),
            "cone_inputs": vector.cone_inputs, "sat_calls": vector.sat_calls,
            "worst_states": f"{vector.matches}/{len(stages)}",
            "steady": f"{vector.steady}/{len(stages)}",
            "worst_ns": path.arrival, "sta_ns": held.arrival, "spice_ns": spice_ns,
            "switching_pct": error_pct(path.arrival, spice_ns),
            "error_pct": error_pct(held.arrival, spice_ns)}


def time_corners(corners, folder=synth.LIBRARIES, yosys=synth.YOSYS_FOLDER):
    """Time the four-bit adder's paths at every corner; return CornerResults."""
    return time_designs([("adder", corner, yosys) for corner in corners], folder)


def time_designs(items, folder=synth.LIBRARIES):
    """Time each (design, corner, mapped folder), running all decks in one pool; return CornerResults."""
    results, jobs, owners = [], [], []
    for design, corner, yosys in items:
        try:
            result, timed = prepare_corner(corner, folder, yosys, design)
        except ERRORS as error:
            result, timed = CornerResult(corner, failure=str(error), design=design), []
            print(f"{design} {corner}: FAILED: {error}", flush=True)
        results.append(result)
        for item in timed:
            jobs.append((f"{design} {corner} {item[0].endpoint} {item[0].edge}", item[-1],
                         kit.parse_corner(corner).vdd))
            owners.append((result, item))
    if not jobs:
        return results
    try:
        delays = pool.run_all(run_deck, jobs, "paths", name=lambda job: job[0])
    except (RuntimeError, *ERRORS) as error:
        # Fail every corner whose decks did not all run
        for result, _ in owners:
            result.failure = result.failure or f"ngspice: {error}"
        print(f"paths: FAILED: {error}", flush=True)
        return results
    for (result, (path, held, stages, vector, ports, _)), (spice_ns, share, seconds) in zip(owners,
                                                                                            delays):
        result.deck_seconds += seconds
        try:
            check_settled(path, share)
            result.rows.append(path_row(result.corner, path, held, stages, vector, spice_ns,
                                        ports, result.design))
        except PathsError as error:
            result.failure = result.failure or str(error)
    for result in results:
        if result.rows and not result.failure:
            print(f"{result.design} {result.corner}: worst error "
                  f"{worst(result.rows)['error_pct']:+.2f} %", flush=True)
    return results


# Outputs

CSV_COLUMNS = ("design", "corner", "endpoint", "edge", "start", "start_edge", "stages", "cells", "vector",
               "cone_inputs", "sat_calls", "worst_states", "steady", "worst_ns", "sta_ns", "spice_ns",
               "switching_pct", "error_pct")


def write_csv(results, path=CSV_FILE):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=CSV_COLUMNS)
        writer.writeheader()
        for result in results:
            for row in result.rows:
                writer.writerow({key: (f"{row[key]:.6g}" if isinstance(row[key], float)
                                       else row[key]) for key in CSV_COLUMNS})
    return path


def write_report(results, command, path=REPORT, skipped=()):
    """Write reports/paths.md."""
    bound = settings.PATH_ERROR_PCT
    lines = [
        f"# Timed paths (generated by `{command}`; do not edit)",
        "",
        f"Written on commit {checkout_commit()}, {date.today().isoformat()}.",
        "",
        "You use this gate to check that OpenSTA, reading the ifvt libraries, times real paths",
        "of a mapped design as ngspice does. The designs are `synth/adder.v`, a four-bit",
        "ripple-carry adder of four mirror full adders (9 inputs), and `synth/adder16.v`, the",
        "same full adders over sixteen bits (33 inputs). `python -m ifvtlut.synth` maps each to",
        "each corner library with Yosys and ABC (`build/yosys/<corner>.v` and",
        "`build/yosys/adder16/<corner>.v`).",
        "",
        "## Which paths",
        "",
        "`sta/paths.tcl` sets the input transition on every input and `set_load` on every",
        "output, and reports OpenSTA's worst path to each output for a rising and a falling",
        f"output. The gate times the {settings.PATH_LARGEST_COUNT} of them with the largest "
        "arrival, or all where there are no more: all ten of the four-bit adder, and ten of",
        "the 34 of the sixteen-bit adder. These run through the carry chain into `cout` and",
        "into the upper sum bits. The input slew is the middle point of the first cell's",
        "cell_rise index_1 and the load the middle point of the shortest index_2.",
        "",
        "For each path a SAT solver finds the vector of the other inputs under which a toggle",
        "of the path's start input moves every pin of the path with OpenSTA's edges, on the",
        "two copies (before and after the edge) of the path's input cone. Among those the gate",
        "takes the vector with the most stages whose side inputs hold the side state that the",
        "library recorded as worst for that arc and output edge, then the most stages whose",
        "side inputs do not switch, then the lowest vector read as a binary number (inputs in",
        "port order, msb first). A logic simulation of the mapped netlist (each cell's Liberty",
        "function) then checks the vector. A path that no vector sensitises fails the gate.",
        "",
        "A held input does not switch, but OpenSTA carries its input transition into the",
        "output slew of each gate it reaches. `sta/held.tcl` therefore times each path again",
        "through the same pins and edges with the held inputs at the smallest slew index point",
        "that every cell holds, and the gate compares that arrival with ngspice.",
        "",
        "`ifvtlut/paths.py` then builds a flat ngspice deck of the whole netlist from",
        "`cells/*.spice` (template `ifvtlut/decks/paths.sp`), so every net carries its real",
        "fanout gates. It drives the start input with one edge in the library's driver waveform",
        "whose slew, by the library's thresholds, is the input slew, holds the other inputs at the vector, loads",
        "each output with the `set_load` capacitor and measures the 50 % to 50 % delay to the",
        "output's last crossing. Error is (OpenSTA - ngspice) / |ngspice|.",
        "",
        "## Design limits",
        "",
        "ABC maps the adder without regard to max_capacitance, so before timing the gate checks",
        "the mapped netlist against the library's limits. The load on each net, which is its",
        "readers' pin capacitances (the larger of rise and fall) plus the `set_load` capacitor",
        "on an output port, must lie within its driver's max_capacitance. `sta/limits.tcl` then",
        "runs OpenSTA's `report_check_types -max_slew -max_capacitance` on the whole netlist at",
        "the gate's input slew and output load, and OpenSTA must name no violator. Every input",
        "pin on each timed path, all switching and held quiet, must see a slew within its",
        "max_transition. The results table gives the nets checked and the largest load and",
        "slew as a share of their limits.",
        "",
        "## Running",
        "",
        "From the checkout's root you run the mapping first, then this gate:",
        "",
        "```",
        synth.command_text("ifvtlut.synth", []),
        command,
        "```",
        "",
        "The gate wrote this report and `build/paths.csv`. OpenSTA's wrapper and log for each",
        "corner are in `build/paths/<corner>/`, and ngspice's decks in `build/runs/p<pid>/w<N>/`.",
        f"The gate fails if any |error| exceeds {bound:g} % (settings.PATH_ERROR_PCT), if",
        "OpenSTA's report does not read or names pins the netlist does not connect that way, if",
        "a path has no sensitising vector, if a path sees a slew or load outside its cells'",
        "tables, if a net or a path pin lies past its design limit or OpenSTA names a limit",
        "violator, or if anything fails to run. It then exits with a non-zero status.",
        "",
        "## Results",
        "",
        "| Design | Corner | Input slew (ns) | Output load (pF) | Nets checked | Load / "
        "max_capacitance (%) | Slew / max_transition (%) | Paths | Decks' time (s of one core) | "
        "Worst error (%) | Status |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        if result.left_out:
            lines.append(f"| {result.design} | {result.corner} | | | | | | | | | "
                         f"not timed, listed, reason below |")
        elif result.failure:
            lines.append(f"| {result.design} | {result.corner} | | | | | | | | | failed, reason below |")
        else:
            status = "pass" if passes(result.rows, bound) else "fail"
            lines.append(f"| {result.design} | {result.corner} | {result.slew:.6g} | {result.load:.6g} | "
                         f"{result.nets} | {result.load_share * 100:.1f} | "
                         f"{result.slew_share * 100:.1f} | {len(result.rows)} of {result.paths_found} | "
                         f"{result.deck_seconds:.1f} | {worst(result.rows)['error_pct']:+.2f} | {status} |")
    for corner, reason in skipped:
        lines.append(f"| adder16 | {corner} | | | | | | | | | not timed, the four-bit adder "
                     f"alone: {reason} |")
    lines += ["", "Each path below ends at its output with the edge given and starts at the "
                  "input named. The vector gives each input msb first, with R or F for the "
                  "start input's edge. Worst states counts the stages whose side inputs hold "
                  "the library's worst side state, and steady those whose side inputs do not "
                  "switch. OpenSTA, all switching, is the arrival of the worst-path report, "
                  "with every input at the input slew, and its error is shown for reference; "
                  "the gate takes OpenSTA with the held inputs quiet.", "",
              "| Design | Corner | Output | Edge | From | Cells on the path | Vector | Worst states | "
              "Steady | OpenSTA, all switching (ns) | Its error (%) | OpenSTA, held quiet (ns) | "
              "ngspice (ns) | Error (%) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for row in result.rows:
            lines.append(f"| {row['design']} | {row['corner']} | {row['endpoint']} | {row['edge']} | "
                         f"{row['start']} {row['start_edge']} | {row['cells']} | "
                         f"{row['vector']} | {row['worst_states']} | {row['steady']} | "
                         f"{row['worst_ns']:.6g} | {row['switching_pct']:+.2f} | "
                         f"{row['sta_ns']:.6g} | {row['spice_ns']:.6g} | "
                         f"{row['error_pct']:+.2f} |")
    failures = [result for result in results if result.failure]
    if failures:
        lines += ["", "Corners that failed a design limit or failed to run:", ""]
        lines += [f"- {result.design} {result.corner}: {result.failure}" for result in failures]
    outside = [result for result in results if result.left_out]
    if outside:
        lines += ["", "Corners not timed, because the table build left out every cell or "
                      "every multi-input cell, which ABC needs, and `signoff/pending` lists "
                      "them:", ""]
        lines += [f"- {result.design} {result.corner}: {result.left_out}" for result in outside]
    timed = [result for result in results if not result.left_out]
    missed = sum(1 for result in timed if result.failure or not passes(result.rows, bound))
    lines += ["", f"The gate {'passes' if gate(results, bound) else 'fails'}: {missed} of "
                  f"{len(timed)} timed designs and corners outside the bound, past a limit or not "
                  f"run, {len(outside)} left out.", ""]

    # Add the last mapping, marking any whose library has changed since
    lines += ["## Mapping with Yosys", "",
              "`synth/map.tcl` reads the corner library, maps each design with `abc -liberty` and",
              "ABC's default script, flattens it and names the instances `u<N>` and the inner",
              "nets `n<N>`. ABC's mapper crashes on a library without a buffer, so ABC also reads",
              "a placeholder buffer copied from the library's smallest inverter at 100 times its",
              "area, and the stage fails if the netlist uses it. The stage fails unless every",
              "cell comes from the corner library and `cells/`, and the netlist holds at least",
              f"{settings.PATH_CELL_KINDS} cell kinds, or fewer only where the missing kinds are "
              "left out of",
              "that library and listed in `signoff/pending`.",
              ""]
    rows = [dict(row, design=design) for design, (_, _, folder) in synth.DESIGNS.items()
            for row in synth.read_summary(folder / "summary.csv")]
    if rows:
        lines += ["| Design | Corner | Status | Cells | Kinds | Cell counts | Library unchanged since |",
                  "|---|---|---|---|---|---|---|"]
        for row in rows:
            current = "yes" if row["current"] else ("no library" if not row["library_sha256"]
                                                    else "no, run it again")
            lines.append(f"| {row['design']} | {row['corner']} | {row['status']} | {row['cells']} | "
                         f"{row['kinds']} | {row['counts']} | {current} |")
        notes = [row for row in rows if row["note"] and row["status"] != "not mapped"]
        if notes:
            lines += [""] + [f"- {row['design']} {row['corner']}: {row['note']}" for row in notes]
    else:
        lines.append("No Yosys mapping has been recorded yet.")
    lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


# Command line

def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog=f"python -m {COMMAND}", description=__doc__)
    parser.add_argument("corners", nargs="*", metavar="CORNER",
                        help="corners to time (default: the CI corners)")
    parser.add_argument("--adder16-everywhere", action="store_true",
                        help="time the sixteen-bit adder at every corner and write "
                             "reports/paths_all.md and build/paths_all.csv (outside CI)")
    options = parser.parse_args(argv)
    corners = options.corners or list(settings.CI_CORNERS)
    everywhere = options.adder16_everywhere
    # Take a corner that no adder maps too, which then reports itself as listed
    adder16_corners = [corner for corner in corners if everywhere or corner in settings.PATH_ADDER16_CORNERS
                       or synth.not_mapped(corner)]
    report_path, csv_path = (ALL_REPORT, ALL_CSV) if everywhere else (REPORT, CSV_FILE)
    # Run from the checkout's root, where pool and spice keep build/runs and build/cache
    os.chdir(ROOT)
    items = [("adder", corner, synth.DESIGNS["adder"][2]) for corner in corners]
    items += [("adder16", corner, synth.DESIGNS["adder16"][2]) for corner in corners
              if corner in adder16_corners]
    skipped = [(corner, settings.PATH_ADDER16_LEFT.get(corner, "")) for corner in corners
               if corner not in adder16_corners]
    missing = [corner for corner, reason in skipped if not reason]
    if missing:
        raise PathsError(f"no reason given for leaving the sixteen-bit adder out at {missing}")
    results = time_designs(items)
    write_csv(results, csv_path)
    report = write_report(results, synth.command_text(COMMAND, argv), report_path, skipped=skipped)
    print(f"{'design':8} {'corner':14} {'output':8} {'edge':4} {'from':10} {'OpenSTA ns':>12} "
          f"{'ngspice ns':>12} {'error %':>8}")
    for result in results:
        for row in result.rows:
            print(f"{row['design']:8} {row['corner']:14} {row['endpoint']:8} {row['edge']:4} "
                  f"{row['start'] + ' ' + row['start_edge']:10} {row['sta_ns']:12.6g} "
                  f"{row['spice_ns']:12.6g} {row['error_pct']:+8.2f}")
        if result.rows:
            print(f"{result.corner}: limits: {result.nets} nets, largest load "
                  f"{result.load_share:.1%} of max_capacitance, largest slew "
                  f"{result.slew_share:.1%} of max_transition")
        if result.failure:
            print(f"{result.corner}: failed: {result.failure}")
        if result.left_out:
            print(f"{result.corner}: not timed: {result.left_out}")
    ok = gate(results)
    print(f"wrote {csv_path.relative_to(ROOT)} and {report.relative_to(ROOT)}; gate "
          f"{'passes' if ok else 'FAILS'} (bound {settings.PATH_ERROR_PCT:g} %)", flush=True)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
