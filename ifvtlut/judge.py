"""Unseen-point gate: the solver against ngspice off every grid"""
import csv
import itertools
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from datetime import date
from pathlib import Path

import numpy as np

from . import cellgen, circuit, index, kit, lut, settings, solver, spice, tables, waveform

CSV = Path("build/judge.csv")
REPORT = Path("reports/judge.md")
EDGE_WORD = {1: "rise", -1: "fall"}
PARTS = ("slew placement", "solver", "ngspice")
SAMPLE = Path("tests/cases/judge_convergence.csv")
RANGE_RECORD = tables.RANGE_RECORD
SAMPLE_COLUMNS = ("band", "cell", "related", "output", "side", "edge", "temp", "vdd", "slew_ns",
                  "load_ff", "shape", "solver_delay_ps", "solver_slew_ps")
# Each way of the convergence sample: key suffix, share of the rule's step, share of its reltol
WAYS = {"rule": ("", 1.0, 1.0), "half step": ("h", 0.5, 1.0), "tight reltol": ("t", 1.0, 0.1)}


class JudgeError(RuntimeError):
    """A judge run that could not be made or read."""


# Stated range of the grid libraries

@dataclass(frozen=True)
class StatedRange:
    """One grid corner's stated range for one cell, read from the record.

    max_transition (s) and max_capacitance (F) are None where the corner
    leaves the cell out, and full_slew, the set's own output slew span
    (low, high) in s, is None where the corner never got one.
    """
    present: bool
    max_transition: float | None
    max_capacitance: float | None
    full_slew: tuple | None
    line: int


def grid_corners():
    """The grid corner names, in the order of settings.GRID_TEMP and GRID_VDD."""
    return [kit.corner_name("tt", temp, vdd) for temp in settings.GRID_TEMP for vdd in settings.GRID_VDD]


def read_record(path):
    """{(corner, cell): StatedRange} of every grid corner and own cell from the stated-range record.

    Comment lines may stand only above the header. A missing file, a wrong
    header, an unknown corner or cell, a repeated or missing row, present
    other than 0 or 1, a present row without max_transition or
    max_capacitance, a left-out row with either, a value that is not a
    positive finite number, or a corner whose rows disagree on its
    max_transition or slew span each fail and name the line.
    """
    path = Path(path)
    if not path.is_file():
        raise JudgeError(f"stated-range record missing: {path}; the grid build writes it with "
                         "`python -m ifvtlut.tables record`")
    lines = path.read_text().splitlines()
    # Skip the comments above the header
    start = next((number for number, text in enumerate(lines) if not text.startswith("#")), len(lines))
    header = ",".join(tables.RANGE_COLUMNS)
    if start == len(lines) or lines[start] != header:
        found = lines[start] if start < len(lines) else "the end of the file"
        raise JudgeError(f"{path}: line {start + 1}: expected the header {header!r}, found {found!r}")
    corners = set(grid_corners())
    scale = {"max_transition_ns": 1e-9, "max_capacitance_pf": 1e-12}
    record, corner_rows = {}, {}
    for number, text in enumerate(lines[start + 1:], start=start + 2):
        where = f"{path}: line {number}"
        fields = next(csv.reader([text]), [])
        if len(fields) != len(tables.RANGE_COLUMNS):
            raise JudgeError(f"{where}: expected {len(tables.RANGE_COLUMNS)} fields, found {len(fields)}: "
                             f"{text!r}")
        row = dict(zip(tables.RANGE_COLUMNS, fields))
        key = (row["corner"], row["cell"])
        if row["corner"] not in corners:
            raise JudgeError(f"{where}: unknown corner {row['corner']!r}, not a grid corner")
        if row["cell"] not in settings.CELLS:
            raise JudgeError(f"{where}: unknown cell {row['cell']!r}, not one of settings.CELLS")
        if key in record:
            raise JudgeError(f"{where}: {row['corner']} {row['cell']} repeats line {record[key].line}")
        if row["present"] not in ("0", "1"):
            raise JudgeError(f"{where}: present is {row['present']!r}, not 0 or 1")
        present = row["present"] == "1"
        # Read the limits in s and F, and only for a present cell
        limits = {}
        for name in scale:
            if present and not row[name]:
                raise JudgeError(f"{where}: a present cell without {name}")
            if not present and row[name]:
                raise JudgeError(f"{where}: a left-out cell with {name} {row[name]!r}")
            limits[name] = _positive(row[name], name, where) * scale[name] if present else None
        # Read the set's slew span, which a corner that never got one leaves empty
        full_slew = None
        if row["full_low_ns"] or row["full_high_ns"]:
            full_slew = tuple(_positive(row[name], name, where) * 1e-9
                              for name in ("full_low_ns", "full_high_ns"))
            if not full_slew[0] < full_slew[1]:
                raise JudgeError(f"{where}: full_low_ns {row['full_low_ns']} is not below "
                                 f"full_high_ns {row['full_high_ns']}")
        stated = StatedRange(present, limits["max_transition_ns"], limits["max_capacitance_pf"], full_slew,
                             number)
        # Compare with the corner's first rows, since max_transition and the span are the corner's
        first = corner_rows.setdefault(row["corner"], {"span": stated, "limit": None})
        if stated.full_slew != first["span"].full_slew:
            raise JudgeError(f"{where}: slew span {row['full_low_ns']!r} to {row['full_high_ns']!r} ns "
                             f"differs from line {first['span'].line} of {row['corner']}")
        if present:
            if first["limit"] is None:
                first["limit"] = stated
            if stated.max_transition != first["limit"].max_transition:
                raise JudgeError(f"{where}: max_transition {row['max_transition_ns']} ns differs from "
                                 f"line {first['limit'].line} of {row['corner']}")
        record[key] = stated
    # Require one row per grid corner and cell
    missing = [(corner, cell) for corner in grid_corners() for cell in settings.CELLS
               if (corner, cell) not in record]
    if missing:
        raise JudgeError(f"{path}: no row for {missing[0][0]} {missing[0][1]}, {len(missing)} missing in "
                         "all; the record holds one row per grid corner and cell")
    return record


def _positive(text, name, where):
    """A positive finite number from a record field."""
    try:
        value = float(text)
    except ValueError:
        raise JudgeError(f"{where}: {name} {text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise JudgeError(f"{where}: {name} {text!r} is not a positive finite number")
    return value


def _neighbours(value, grid, quantity, unit):
    """The grid values on either side of value, one where it sits on a grid value."""
    grid = sorted(grid)
    if not grid[0] <= value <= grid[-1]:
        raise JudgeError(f"{quantity} {value:g} {unit} lies outside the grid's {grid[0]:g} to "
                         f"{grid[-1]:g} {unit}")
    return sorted({max(item for item in grid if item <= value), min(item for item in grid if item >= value)})


def bracketing_corners(temp, vdd):
    """The grid corners at the grid temperatures and supplies on either side of (temp, vdd)."""
    return [kit.corner_name("tt", grid_temp, grid_vdd)
            for grid_temp in _neighbours(temp, settings.GRID_TEMP, "temperature", "C")
            for grid_vdd in _neighbours(vdd, settings.GRID_VDD, "VDD", "V")]


def stated_limits(record, cell_name, temp, vdd):
    """The bracketing corners and the least stated slew (s) and load (F) of those that hold the cell.

    A corner that leaves the cell out states nothing for it. Where every
    bracketing corner leaves it out, no library claims the point and both
    limits are None.
    """
    corners = bracketing_corners(temp, vdd)
    missing = [corner for corner in corners if (corner, cell_name) not in record]
    if missing:
        raise JudgeError(f"the stated-range record holds no row for {cell_name} at {missing}")
    held = [record[(corner, cell_name)] for corner in corners if record[(corner, cell_name)].present]
    return {"corners": corners,
            "slew": min(item.max_transition for item in held) if held else None,
            "load": min(item.max_capacitance for item in held) if held else None}


def span_top(low, top, limit, point, quantity, unit):
    """The top of a draw's span: top, or the stated limit where that is smaller.

    A span whose top ends at or below its low end fails and names the point.
    """
    if limit is not None:
        top = min(top, limit)
    if not top > low:
        stated = "no stated limit" if limit is None else f"least stated {quantity} {limit:.6g} {unit}"
        raise JudgeError(f"{quantity} span of {name_point(point)} ends at {top:.6g} {unit}, at or "
                         f"below its low end {low:.6g} {unit} ({stated})")
    return top


def name_point(point):
    """A drawn point in words: cell, arc, edge, side levels, temperature and supply."""
    side = " ".join(f"{name}={level}" for name, level in point["side"].items())
    return (f"{point['cell']} {point['related']} to {point['output']} {EDGE_WORD[point['edge']]}"
            f"{', ' + side if side else ''}, {point['temp']:g} C, {point['vdd']:g} V")


def draw_temperatures(count=settings.UNSEEN_TEMPS, seed=settings.SEED_UNSEEN):
    """Temperatures off every tt LUT temperature, in C, rounded to 0.1 C."""
    rng = np.random.default_rng(seed)
    temps = lut.lut_temps("tt")
    chosen = []
    while len(chosen) < count:
        value = round(float(rng.uniform(temps[0], temps[-1])), 1)
        if min(abs(value - t) for t in temps) >= 1.0 and value not in chosen:
            chosen.append(value)
    return chosen


def sense_groups(cell, arc):
    """The arc's side states split by the output edge that a rising input gives.

    A unate arc has one group. A non_unate arc has two, so that every
    input edge is drawn with each output edge.
    """
    groups = {}
    function = cell.functions[arc.output]
    for state in arc.side_states:
        high = circuit.evaluate(function, {**dict(state), arc.related: 1})
        groups.setdefault(high, []).append(state)
    return [groups[key] for key in sorted(groups, reverse=True)]


def draw_points(cells, record, seed=settings.SEED_UNSEEN):
    """Every (cell, arc, input edge) at every drawn temperature.

    Each point takes one of its arc's sensitising side states, drawn with
    the seed, and its own VDD, load and slew draw. A non_unate arc gets a
    point for each output edge of each input edge. Each point carries its
    "stated" limits from record (stated_limits), and its load lies in the
    hd load index below the least stated max_capacitance.
    """
    rng = np.random.default_rng(seed + 1)
    # Read each cell's arcs and hd loads once, since the hd Liberty is large
    arcs, load_index = {}, {}
    for cell in cells:
        arcs[cell.name] = circuit.arcs(cell)
        loads = kit.hd_cell(cellgen.hd_short(cell.name))["loads"]
        load_index[cell.name] = index.geometric(loads[0], loads[-1])
    points = []
    for temp in draw_temperatures(seed=seed):
        for cell in cells:
            index_2 = load_index[cell.name]
            for arc in arcs[cell.name]:
                for edge, group in itertools.product((1, -1), sense_groups(cell, arc)):
                    state = group[int(rng.integers(len(group)))]
                    vdd = _off_grid(rng)
                    # Draw off the whole hd index as before and keep only the draw's share
                    # of its log span, so that the record moves no later draw
                    share = _log_share(_off_index(rng, index_2), index_2)
                    point = {"cell": cell.name, "related": arc.related, "output": arc.output,
                             "side": dict(state), "edge": edge, "temp": temp, "vdd": vdd,
                             "stated": stated_limits(record, cell.name, temp, vdd)}
                    # Place the load in the hd index below the stated load, in pF
                    limit = point["stated"]["load"]
                    top = span_top(index_2[0], index_2[-1], None if limit is None else limit * 1e12,
                                   point, "load", "pF")
                    point["load"] = value_in_span(share, index_2[0], top) * 1e-12
                    point["slew_draw"] = float(rng.uniform(0.0, 1.0))
                    points.append(point)
    return points


def _off_grid(rng):
    while True:
        vdd = round(float(rng.uniform(min(settings.GRID_VDD), max(settings.GRID_VDD))), 3)
        if min(abs(vdd - grid) for grid in settings.GRID_VDD) >= 0.01:
            return vdd


def _off_index(rng, axis):
    """A value log-uniform over the index span, at least 2 % from every index point."""
    while True:
        value = float(np.exp(rng.uniform(np.log(axis[0]), np.log(axis[-1]))))
        if min(abs(value / point - 1) for point in axis) >= 0.02:
            return value


def _log_share(value, axis):
    """The share of the axis's log span at which value lies."""
    return math.log(value / axis[0]) / math.log(axis[-1] / axis[0])


# Slew placement and solver

def place_slews(points, temp, cells):
    """Draw each point's slew inside the index span that the table rule gives there.

    The span is probed at the grid supplies that bracket the points and
    interpolated between them in log slew, which costs a third of a probe
    at every point's own supply. Its top ends at the point's least stated
    max_transition where that is smaller.
    """
    supplies = bracketing_supplies([point["vdd"] for point in points])
    low, high = index.probe_span(cells, "tt", temp, supplies, waveform.judge_shape())
    for point in points:
        bottom = log_interpolate(supplies, low, point["vdd"])
        top = span_top(bottom, log_interpolate(supplies, high, point["vdd"]), point["stated"]["slew"],
                       point, "slew", "s")
        point["slew"] = slew_in_span(point["slew_draw"], bottom, top)
    return points


def bracketing_supplies(vdds, grid=settings.GRID_VDD):
    """The grid supplies next to each of vdds on either side, in rising order."""
    return sorted({supply for vdd in vdds for supply in _neighbours(vdd, grid, "VDD", "V")})


def log_interpolate(supplies, values, vdd):
    """values (all positive) at vdd, linear in log value between the rising supplies."""
    supplies, values = np.asarray(supplies, dtype=float), np.asarray(values, dtype=float)
    if not supplies[0] <= vdd <= supplies[-1]:
        raise JudgeError(f"VDD {vdd:g} V lies outside the probed {supplies[0]:g} to {supplies[-1]:g} V")
    if (values <= 0).any() or not np.isfinite(values).all():
        raise JudgeError(f"slew span holds a value that is not positive and finite: {values}")
    return float(np.exp(np.interp(vdd, supplies, np.log(values))))


def slew_in_span(draw, low, high):
    """A slew (s) at share draw of the log span of the index on [low, high] s (value_in_span in ns)."""
    return value_in_span(draw, low * 1e9, high * 1e9) * 1e-9


def value_in_span(share, low, high):
    """A value at share of the log span of the geometric index on [low, high], in the index's unit.

    The value keeps 2 % away from every index point and below the top one.
    A span less than about 2 % wide takes its geometric middle instead.
    """
    axis = index.geometric(low, high)
    value = float(np.exp(np.log(axis[0]) + share * (np.log(axis[-1]) - np.log(axis[0]))))
    # Step up past an index point that the draw lands within 2 % of
    while min(abs(value / item - 1) for item in axis) < 0.02:
        value *= 1.03
    # Hold the value under the top point; 0.99 of it would fall below a narrow span's low end
    return min(value, max(axis[-1] * 0.99, math.sqrt(low * high)))


def solve_points(points, temp, cells, shape, process="tt"):
    """Solver delay, slew and output edge of each point, one batch a cell.

    Every arc of a cell shares the batch, each point with its own related
    input; the related input's side level is NaN, which the solver does not read.
    """
    by_cell = {cell.name: cell for cell in cells}
    groups = {}
    for position, point in enumerate(points):
        groups.setdefault((point["cell"], point["output"]), []).append(position)
    for (cell_name, output), members in groups.items():
        cell = by_cell[cell_name]
        items = [points[position] for position in members]
        stimulus = solver.Stimulus(
            related=np.array([point["related"] for point in items], dtype=object),
            vdd=np.array([point["vdd"] for point in items]),
            slew=np.array([point["slew"] for point in items]),
            load=np.array([point["load"] for point in items]),
            edge=np.array([point["edge"] for point in items]),
            side={name: np.array([point["side"].get(name, np.nan) for point in items], dtype=float)
                  for name in cell.inputs}, shape=shape)
        result = solver.transient(solver.Network(cell, process, temp), stimulus, output)
        for k, point in enumerate(items):
            if result.miss[k]:
                raise JudgeError(f"solver missed point {describe(point)}: {result.miss[k]}")
            point.update(solver_delay=float(result.delay[k]), solver_slew=float(result.slew[k]),
                         output_edge=int(result.output_edge[k]))
    return points


def describe(point):
    """A point in words: cell, arc, edge, side levels, supply, slew and load."""
    side = " ".join(f"{name}={level}" for name, level in point["side"].items())
    return (f"{point['cell']} {point['related']} {EDGE_WORD[point['edge']]}"
            f"{', ' + side if side else ''}, {point['vdd']:g} V, slew {point['slew']:.4g} s, "
            f"load {point['load']:.4g} F")


# One-instance ngspice session, shared with the performance run

def _node(cell_name, port):
    return f"{cell_name}_{port}"


def _level_vector(level):
    """The pwl vector of an input held at one level."""
    return f"[ 0 {level:.9g} 1 {level:.9g} ]"


def session_deck(process, temp, points, shape, title):
    """One ngspice deck that runs each point alone on one instance of its cell.

    points is a list of (key, point): the point names its cell, related
    input, output, side levels, input edge, VDD, slew (s) and load (F),
    and carries the solver's output edge, delay and slew, which set the
    analysis's time scale. A point may carry its own input "shape", its
    largest "step" and "step_scale", its "reltol" (see analysis) and a
    "temp" other than the deck's, which an option line sets. Each
    cell has one instance with its own supply, input sources and load.
    Before each point the deck alters that cell's sources and load, runs
    one transient analysis and measures delay<key> and slew<key>; after
    it, the cell goes back to 0 V. The other cells sit at 0 V meanwhile.
    ngspice prints its netlist loading time first and its total elapsed
    time last (see session_times).
    """
    cell_names = list(dict.fromkeys(point["cell"] for _, point in points))
    cells = {name: circuit.read_cell(name) for name in cell_names}
    includes, instances = [], []
    for name, cell in cells.items():
        if len(cell.outputs) != 1:
            raise JudgeError(f"{name}: the session drives one output a cell, not {cell.outputs}")
        includes.append(f'.include "{Path(circuit.CELLS).resolve() / (name + ".spice")}"')
        nets = {"VGND": "0", "VNB": "0", "VPB": _node(name, "vdd"), "VPWR": _node(name, "vdd")}
        nets.update({port: _node(name, port) for port in cell.inputs + cell.outputs})
        instances += [f"* {name}: one instance, idle at 0 V until a point alters it",
                      f"v_{name}_vdd {_node(name, 'vdd')} 0 0"]
        instances += [f"v_{name}_{port} {_node(name, port)} 0 pwl(0 0 1 0)" for port in cell.inputs]
        instances += [f"x_{name} {' '.join(nets[port] for port in cell.ports)} {name}",
                      f"c_{name} {_node(name, cell.outputs[0])} 0 1e-15"]

    # Print the model load before the first analysis
    analyses = ["rusage netloadtime"]
    reltol, temp_in_force = settings.UNSEEN_RELTOL, temp
    for key, point in points:
        name, cell, vdd = point["cell"], cells[point["cell"]], point["vdd"]
        if point["output"] != cell.outputs[0] or point["related"] not in cell.inputs:
            raise JudgeError(f"point {key} names no arc of {name}: {describe(point)}")
        edge_shape = point.get("shape", shape)
        edge = edge_shape.pwl(0.0, point["slew"], 0.0, vdd, point["edge"] > 0)
        # Set reltol and temperature before the analysis where the point's differ from those in
        # force; a point without its own takes the deck's
        if point.get("reltol", settings.UNSEEN_RELTOL) != reltol:
            reltol = point.get("reltol", settings.UNSEEN_RELTOL)
            analyses.append(f"option reltol={reltol:.6g}")
        if point.get("temp", temp) != temp_in_force:
            temp_in_force = point.get("temp", temp)
            analyses.append(f"option temp={temp_in_force:g}")
        analyses += [f"* point {key}: {describe(point)}",
                     f"alter v_{name}_vdd dc = {vdd:.9g}",
                     f"alter @v_{name}_{point['related']}[pwl] = [ {edge} ]"]
        for port in cell.inputs:
            if port != point["related"]:
                level = vdd if point["side"][port] else 0.0
                analyses.append(f"alter @v_{name}_{port}[pwl] = {_level_vector(level)}")
        analyses.append(f"alter c_{name} = {point['load']:.9g}")
        analyses.append(analysis(point, edge_shape))
        out = _node(name, point["output"])
        in_word, out_word = EDGE_WORD[point["edge"]], EDGE_WORD[point["output_edge"]]
        low, high = (share if point["output_edge"] > 0 else 1.0 - share for share in edge_shape.slew_shares)
        analyses += [
            f"meas tran delay{key} trig v({_node(name, point['related'])}) val={vdd / 2:.9g} "
            f"{in_word}=1 targ v({out}) val={vdd / 2:.9g} {out_word}=1",
            f"meas tran slew{key} trig v({out}) val={low * vdd:.9g} {out_word}=1 "
            f"targ v({out}) val={high * vdd:.9g} {out_word}=1",
            f"print delay{key}", f"print slew{key}", "destroy all",
            f"alter v_{name}_vdd dc = 0"]
        analyses += [f"alter @v_{name}_{port}[pwl] = {_level_vector(0.0)}" for port in cell.inputs]
    # Print the total time last; "totalcputime" is the keyword that prints
    # ngspice's elapsed time after "destroy all"
    analyses.append("rusage totalcputime")
    return spice.render("unseen.sp", title=title, process=process, temp=f"{temp:g}",
                        reltol=f"{settings.UNSEEN_RELTOL:.6g}",
                        abstol=f"{settings.UNSEEN_ABSTOL:.6g}",
                        library=str(kit.model_library()), includes="\n".join(includes),
                        instances="\n".join(instances), analyses="\n".join(analyses))


def analysis(point, shape):
    """The transient analysis of one point, from the solver's delay and slew.

    The largest step is the point's "step" if it has one, else the rule's
    step from the solver's figures (largest_step), times its "step_scale".
    The input edge needs no bound of its own, since ngspice steps onto
    every pwl breakpoint and the input is linear between them. The
    analysis stops at twice the time the input edge, the delay and two
    output slews take. It does not wait for the solver's end time: an
    internal node that settles by leakage alone put that at microseconds
    after a picosecond edge.
    """
    largest = point.get("step") or largest_step(point["solver_delay"], point["solver_slew"])
    largest *= point.get("step_scale", 1.0)
    return f"tran {largest / 4:.4g} {stop_time(point, shape):.4g} 0 {largest:.4g}"


def stop_time(point, shape):
    """Twice the time that the input edge, the solver's delay and two output slews take (s)."""
    return 2.0 * (float(shape.duration(point["slew"])) + abs(point["solver_delay"])
                  + 2.0 * point["solver_slew"])


def figure_bound(value, percent=settings.UNSEEN_DELAY_PCT, picoseconds=settings.UNSEEN_DELAY_PS):
    """The bound of one delay or slew (s): percent of it or picoseconds, whichever is larger."""
    return max(percent / 100 * abs(value), picoseconds * 1e-12)


def largest_step(delay, slew):
    """ngspice's largest step (s) for a point of this delay and output slew (s).

    The smaller of the delay's and the slew's bounds governs. The step is
    the geometric mean of that bound and the slew, and at most
    settings.UNSEEN_STEP_SLEW_SHARE of the slew.
    """
    if not (math.isfinite(delay) and math.isfinite(slew) and slew > 0):
        raise JudgeError(f"no step rule for delay {delay!r} s and output slew {slew!r} s")
    bound = min(figure_bound(delay), figure_bound(slew))
    return min(settings.UNSEEN_STEP_SLEW_SHARE * slew, math.sqrt(bound * slew))


def finer_step(point, ratio=settings.UNSEEN_STEP_RERUN):
    """The step that the point's ngspice figures ask for, if more than ratio times finer, else None.

    The rule's first step comes from the solver's figures, but the bound is
    ngspice's, and near zero delay the solver's delay can lie many bounds away.
    """
    needed = largest_step(point["ngspice_delay"], point["ngspice_slew"])
    return needed if point["step"] > ratio * needed else None


_LOAD_TIME = re.compile(r"^\s*Netlist loading time\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE)
_TOTAL_TIME = re.compile(r"^\s*Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE)


def session_times(text):
    """ngspice's own netlist loading time and total elapsed time (s) of a session."""
    load, total = _LOAD_TIME.findall(text), _TOTAL_TIME.findall(text)
    if len(load) != 1 or len(total) != 1:
        raise JudgeError(f"ngspice printed {len(load)} loading times and {len(total)} total "
                         f"times, expected one each")
    load, total = float(load[0]), float(total[0])
    if not 0 <= load <= total:
        raise JudgeError(f"ngspice's loading time {load:g} s does not fit in its total {total:g} s")
    return load, total


def run_session(text, keys, run_dir, cache="default", name="unseen"):
    """Run a session deck; return {key: (delay, slew)} and ngspice's (load, total) seconds."""
    files = spice.run(text, run_dir, cache=cache, name=name)
    return session_values(files[f"{name}.out"], keys)


def session_values(output, keys):
    """{key: (delay, slew)} and ngspice's (load, total) seconds from a session's printed output."""
    names = [f"{kind}{key}" for key in keys for kind in ("delay", "slew")]
    values = spice.read_values(output, names)
    times = session_times(Path(output).read_text())
    return {key: (values[f"delay{key}"], values[f"slew{key}"]) for key in keys}, times


def cached(text, run_dir):
    """Whether spice.run would serve this deck from the cache."""
    folder = spice.cache_folder()
    if folder is None:
        return False
    key = spice.cache_key(text, Path(run_dir), spice.spiceinit_text())
    return (Path(folder) / key[:2] / key / "manifest.json").is_file()


# One temperature

def temperature_job(job):
    """Slew placement, solver and ngspice for the points at one temperature."""
    from . import pool
    temp, points = job
    cells = [circuit.read_cell(name) for name in settings.CELLS]
    shape = waveform.judge_shape()
    times = {}
    started = time.time()
    place_slews(points, temp, cells)
    times["slew placement"] = time.time() - started
    print(f"judge: {temp:g} C: slew placement {times['slew placement']:.1f} s", flush=True)
    started = time.time()
    solve_points(points, temp, cells, shape)
    times["solver"] = time.time() - started
    print(f"judge: {temp:g} C: solver {times['solver']:.1f} s", flush=True)
    started = time.time()
    run_dir = pool.run_folder()
    from_cache = []

    def runner(text, keys, name):
        from_cache.append(cached(text, run_dir))
        return run_session(text, keys, run_dir, name=name)
    sessions, again, _ = reference(points, temp, shape, runner, f"Unseen points at {temp:g} C")
    times["ngspice"] = time.time() - started
    return points, {"times": times, "load": sum(load for load, _ in sessions),
                    "total": sum(total for _, total in sessions), "cached": all(from_cache),
                    "again": len(again)}


def reference(points, temp, shape, runner, title, ways=("rule",)):
    """ngspice's delay and slew of each point at the rule's largest step.

    Each point first runs at the step from the solver's figures. A point
    whose ngspice figures ask for a finer step (finer_step) runs again at
    that step in a second session, and fails if it asks for a finer one
    still. Each session runs every point in each of ways (see WAYS), the
    rule first. runner(text, keys, name) runs one session deck and returns
    what run_session returns. Each point keeps its "step" and the rule's
    ngspice figures. Returns ngspice's (load, total) seconds of each
    session, the positions that ran again and {position: {way: (delay,
    slew)}} of every way.
    """
    for point in points:
        point["step"] = largest_step(point["solver_delay"], point["solver_slew"])
    keys, again, sessions, figures = list(range(len(points))), [], [], {}
    while True:
        keyed = [(f"{key}{WAYS[way][0]}", {**points[key], "step_scale": WAYS[way][1],
                                           "reltol": settings.UNSEEN_RELTOL * WAYS[way][2]})
                 for way in ways for key in keys]
        text = session_deck("tt", temp, keyed, shape, f"{title}, at finer steps" if again else title)
        values, times = runner(text, [key for key, _ in keyed], "again" if again else "unseen")
        sessions.append(times)
        for key in keys:
            figures[key] = {way: values[f"{key}{WAYS[way][0]}"] for way in ways}
            points[key]["ngspice_delay"], points[key]["ngspice_slew"] = figures[key]["rule"]
        finer = {key: finer_step(points[key]) for key in keys}
        finer = {key: step for key, step in finer.items() if step is not None}
        if not finer:
            return sessions, again, figures
        if again:
            key = min(finer)
            raise JudgeError(f"point {describe(points[key])} asks for a step of {finer[key]:.4g} s "
                             f"after running at {points[key]['step']:.4g} s")
        for key, step in finer.items():
            points[key]["step"] = step
        keys = again = sorted(finer)


def run(points):
    """Every point through slew placement, solver and ngspice, one pool job a temperature."""
    from . import pool
    temps = sorted({point["temp"] for point in points})
    jobs = [(temp, [point for point in points if point["temp"] == temp]) for temp in temps]

    def name(job):
        return f"{job[0]:g} C, {len(job[1])} points"
    results = pool.run_all(temperature_job, jobs, "judge", name=name)
    solved, timing = [], []
    for (temp, _), (done, record) in zip(jobs, results):
        solved += done
        timing.append({"temp": temp, **record})
        parts = ", ".join(f"{part} {record['times'][part]:.1f} s" for part in PARTS)
        source = "from the cache" if record["cached"] else "run now"
        print(f"judge: {temp:g} C: {parts}; ngspice {source}: model load {record['load']:.1f} s "
              f"of {record['total']:.1f} s, {record['again']} points run again", flush=True)
    return solved, timing


# Convergence of the reference

def band_of(vdd, bands=settings.UNSEEN_BANDS):
    """The (low, high) band that holds vdd: low <= vdd < high, the top band's high included."""
    for low, high in bands:
        if low <= vdd < high or (vdd == high and (low, high) == bands[-1]):
            return low, high
    raise JudgeError(f"VDD {vdd:g} V lies in no band of {bands}")


def band_name(band):
    return f"{band[0]:g}-{band[1]:g}"


def read_sample(path=SAMPLE):
    """The convergence sample's points, each with its band, input shape and solver figures.

    The first line is a comment that says how the sample was chosen. The
    solver's delay and slew, written with the sample, set each point's
    first step and time scale, so that the sample does not move with the
    solver. A missing column, an unreadable value, a band that does not
    hold the point's VDD or an unknown cell, arc or shape fails.
    """
    path = Path(path)
    if not path.is_file():
        raise JudgeError(f"convergence sample missing: {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise JudgeError(f"{path}: the first line must be a comment that says how the sample was chosen")
    reader = csv.DictReader(line for line in lines if not line.startswith("#"))
    missing = [column for column in SAMPLE_COLUMNS if column not in (reader.fieldnames or ())]
    if missing:
        raise JudgeError(f"{path}: columns missing: {missing}")
    cells, shapes, points = {}, {}, []
    for number, row in enumerate(reader, start=1):
        try:
            if None in row or None in row.values():
                raise ValueError("a row of the wrong length")
            if row["cell"] not in cells:
                cells[row["cell"]] = circuit.read_cell(row["cell"])
            cell = cells[row["cell"]]
            side = dict(word.split("=") for word in row["side"].split())
            point = {"cell": row["cell"], "related": row["related"], "output": row["output"],
                     "side": {name: int(level) for name, level in side.items()},
                     "edge": {"rise": 1, "fall": -1}[row["edge"]], "temp": float(row["temp"]),
                     "vdd": float(row["vdd"]), "slew": float(row["slew_ns"]) * 1e-9,
                     "load": float(row["load_ff"]) * 1e-15, "shape_name": row["shape"],
                     "band": row["band"], "solver_delay": float(row["solver_delay_ps"]) * 1e-12,
                     "solver_slew": float(row["solver_slew_ps"]) * 1e-12}
            if row["shape"] not in shapes:
                shapes[row["shape"]] = (waveform.judge_shape() if row["shape"] == "judge"
                                        else waveform.corner_shape(row["shape"]))
            point["shape"] = shapes[row["shape"]]
        except (KeyError, ValueError, AttributeError, circuit.CircuitError,
                waveform.WaveformError) as error:
            raise JudgeError(f"{path}: row {number} unreadable: {error!r}: {row}") from None
        values = (point["temp"], point["solver_delay"], point["vdd"], point["slew"], point["load"],
                  point["solver_slew"])
        if not all(math.isfinite(value) for value in values) or min(values[2:]) <= 0:
            raise JudgeError(f"{path}: row {number} holds a value out of range: {row}")
        if band_name(band_of(point["vdd"])) != point["band"]:
            raise JudgeError(f"{path}: row {number} names band {point['band']} for {point['vdd']:g} V")
        arcs = {(arc.related, arc.output): arc for arc in circuit.arcs(cell)}
        arc = arcs.get((point["related"], point["output"]))
        if arc is None or tuple(sorted(point["side"].items())) not in arc.side_states:
            raise JudgeError(f"{path}: row {number} names no arc and side state of {cell.name}: {row}")
        high = circuit.evaluate(cell.functions[arc.output],
                                {**point["side"], arc.related: int(point["edge"] > 0)})
        point["output_edge"] = 1 if high else -1
        points.append(point)
    empty = [band_name(band) for band in settings.UNSEEN_BANDS
             if not any(point["band"] == band_name(band) for point in points)]
    if empty:
        raise JudgeError(f"{path}: no point in bands {empty}")
    return points


def converge(points, runner):
    """Each sample point the rule's way, with half its step and with reltol ten times tighter.

    One cell at a time, since every cell in a session costs each analysis
    its devices: one session of the three ways of every point at the
    rule's step, and for the points whose ngspice figures ask for a finer
    step a second one (reference). A session takes each point's
    temperature by an option line. runner(cell name, text, keys, name)
    runs one session deck and returns what run_session returns. Returns
    {position: {way: (delay, slew)}} and each session's (load, total) seconds.
    """
    results, sessions = {}, []
    for cell_name in dict.fromkeys(point["cell"] for point in points):
        members = [position for position, point in enumerate(points) if point["cell"] == cell_name]
        group = [points[position] for position in members]
        print(f"judge: convergence of {cell_name}: {len(group)} points three ways", flush=True)
        done, again, figures = reference(group, group[0]["temp"], None,
                                         lambda *args: runner(cell_name, *args),
                                         f"Convergence sample, {cell_name}", tuple(WAYS))
        if again:
            print(f"judge: convergence of {cell_name}: {len(again)} points ran again at a finer step",
                  flush=True)
        sessions += done
        results.update({members[key]: ways for key, ways in figures.items()})
    return results, sessions


def convergence_rows(points, results, limit=settings.UNSEEN_MOVE_SHARE):
    """How far each figure moves with half the step and with tight reltol, in shares of its bound.

    The bound is the rule's figure's. A figure passes when neither move
    exceeds limit. A missing way or a value that is not finite fails.
    """
    rows = []
    for position, point in enumerate(points):
        ways = results.get(position, {})
        if set(ways) != set(WAYS):
            raise JudgeError(f"point {describe(point)} has ways {sorted(ways)}, not {sorted(WAYS)}")
        for index, kind in enumerate(("delay", "slew")):
            figures = {way: float(ways[way][index]) for way in WAYS}
            if not all(math.isfinite(value) for value in figures.values()):
                raise JudgeError(f"non-finite {kind} at {describe(point)}: {figures}")
            bound = figure_bound(figures["rule"])
            moves = {way: abs(figures[way] - figures["rule"]) / bound
                     for way in WAYS if way != "rule"}
            rows.append({"band": band_name(band_of(point["vdd"])), "point": describe(point),
                         "temp": point["temp"], "kind": kind, "rule_ps": figures["rule"] * 1e12,
                         "bound_ps": bound * 1e12, "step_ps": point.get("step", math.nan) * 1e12,
                         "half_share": moves["half step"], "tight_share": moves["tight reltol"],
                         "passed": max(moves.values()) <= limit})
    return rows


def convergence_line(row):
    return (f"| {row['band']} | {row['point']}, {row['temp']:g} C | {row['kind']} | "
            f"{row['rule_ps']:.6g} | {row['bound_ps']:.4g} | {row['step_ps']:.4g} | "
            f"{row['half_share']:.4f} | {row['tight_share']:.4f} |")


# Scoring and report

def score(points, percent=settings.UNSEEN_DELAY_PCT, picoseconds=settings.UNSEEN_DELAY_PS):
    """Error of each point's delay and slew; a point passes within percent or picoseconds.

    Each row also carries whether a library claims the point, its least
    stated slew and load (empty where none does) and its bracketing corners.
    """
    rows = []
    for point in points:
        stated = point["stated"]
        claim = {"claimed": stated["slew"] is not None,
                 "stated_slew_ns": "" if stated["slew"] is None else stated["slew"] * 1e9,
                 "stated_load_pf": "" if stated["load"] is None else stated["load"] * 1e12,
                 "corners": " ".join(stated["corners"])}
        for kind in ("delay", "slew"):
            reference, model = point[f"ngspice_{kind}"], point[f"solver_{kind}"]
            if not (np.isfinite(reference) and np.isfinite(model)):
                raise JudgeError(f"non-finite {kind} at {point}")
            error = model - reference
            bound = figure_bound(reference, percent, picoseconds)
            rows.append({**{key: point[key] for key in ("cell", "related", "output", "temp", "vdd")},
                         "edge": EDGE_WORD[point["edge"]],
                         "side": " ".join(f"{k}={v}" for k, v in point["side"].items()),
                         "slew_ns": point["slew"] * 1e9, "load_pf": point["load"] * 1e12,
                         "kind": kind, "ngspice_ns": reference * 1e9, "solver_ns": model * 1e9,
                         "error_pct": 100 * error / abs(reference), "error_ps": error * 1e12,
                         "bound_ps": bound * 1e12, "passed": abs(error) <= bound, **claim})
    return rows


def worst(rows):
    """The row with the largest error relative to its bound."""
    if not rows:
        raise JudgeError("no unseen points were scored")
    return max(rows, key=lambda row: abs(row["error_ps"]) / row["bound_ps"])


def part_totals(timing):
    """Seconds of each part summed over the temperature jobs."""
    return {part: sum(record["times"][part] for record in timing) for part in PARTS}


def unclaimed(rows):
    """The delay row of each point that no bracketing library claims, in the rows' order."""
    return [row for row in rows if row["kind"] == "delay" and not row["claimed"]]


def _unclaimed_line(row):
    side = f", {row['side']}" if row["side"] else ""
    return (f"| {row['cell']} | {row['related']} to {row['output']}{side} | {row['edge']} | "
            f"{row['temp']:g} | {row['vdd']:.3f} | {row['slew_ns']:.4g} | {row['load_pf'] * 1e3:.4g} | "
            f"{row['corners'].replace(' ', ', ')} |")


def _row_line(row):
    side = f", {row['side']}" if row["side"] else ""
    return (f"| {row['cell']} | {row['related']} to {row['output']}{side} | {row['edge']} | "
            f"{row['temp']:g} | {row['vdd']:.3f} | {row['slew_ns']:.4g} | {row['load_pf'] * 1e3:.4g} | "
            f"{row['kind']} | {row['ngspice_ns']:.5g} | {row['solver_ns']:.5g} | "
            f"{row['error_pct']:+.2f} | {row['error_ps']:+.3g} |")


def write(rows, command, timing, wall, workers, loads):
    CSV.parent.mkdir(parents=True, exist_ok=True)
    with CSV.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    from .report import commit as checkout_commit
    commit = checkout_commit()
    failed = [row for row in rows if not row["passed"]]
    free = unclaimed(rows)
    top = worst(rows)
    header = ["| cell | arc, side state | input edge | T (C) | VDD (V) | slew (ns) | load (fF) | kind | "
              "ngspice (ns) | solver (ns) | error (%) | error (ps) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    points = len(rows) // 2
    lines = ["# Unseen points", "",
             f"Generated by `{command}` on commit {commit}, {date.today().isoformat()}.", "",
             "You read here how far the solver lies from ngspice at points it never saw: eight "
             "temperatures drawn with "
             f"seed {settings.SEED_UNSEEN}, off the LUT temperatures, one point per arc and edge at "
             "each, at one of the arc's sensitising side states drawn with the seed (a non_unate arc "
             "gets one for each output edge of each input edge), VDD off the grid "
             "and slew and load off the index. Each point's slew and load lie below the least "
             "max_transition and max_capacitance that the grid libraries at the temperatures and "
             "supplies on either side of it state for its cell (`ifvtlut/data/stated_range.csv`); "
             "where none of them holds the cell, no library claims the point and it is drawn in "
             "the whole probed slew span and hd load index. One ngspice session per temperature holds one "
             "instance of each cell and runs each point alone by `alter`. A point passes within "
             f"{settings.UNSEEN_DELAY_PCT:g} % or {settings.UNSEEN_DELAY_PS:g} ps, whichever is larger.",
             "", f"ngspice runs at reltol {_power(settings.UNSEEN_RELTOL)} and abstol "
             f"{_power(settings.UNSEEN_ABSTOL)} A. Each point's largest step is the geometric mean of "
             f"its bound and its output slew, at most 1/{1 / settings.UNSEEN_STEP_SLEW_SHARE:g} of the "
             "slew, first from the solver's figures; "
             f"{sum(record['again'] for record in timing)} points ran again at the finer step that "
             "their ngspice figures asked for.",
             "", f"Points: {points}, each scored for delay and slew ({len(rows)} figures). "
             f"Failed: {len(failed)}.", "",
             f"Points inside the stated range: {points - len(free)}. Points that no library claims: "
             f"{len(free)}.", ""]
    if failed:
        lines += ["## Failed points", ""] + header
        lines += [_row_line(row) for row in sorted(failed, key=lambda r: -abs(r["error_ps"]) / r["bound_ps"])]
        lines.append("")
    if free:
        lines += ["## Points no library claims", "",
                  "Every grid corner on either side of these points leaves the cell out.", "",
                  "| cell | arc, side state | input edge | T (C) | VDD (V) | slew (ns) | load (fF) | "
                  "bracketing corners |", "|---|---|---|---|---|---|---|---|"]
        lines += [_unclaimed_line(row) for row in free]
        lines.append("")
    lines += ["## Nearest their bound", ""] + header
    lines += [_row_line(row) for row in sorted(rows, key=lambda r: -abs(r["error_ps"]) / r["bound_ps"])[:12]]
    lines += ["", f"Worst: {top['cell']} {top['related']} to {top['output']} {top['edge']} "
              f"{top['kind']} at {top['temp']:g} C, {top['vdd']:.3f} V, {top['error_pct']:+.2f} % "
              f"({top['error_ps']:+.3g} ps). Every point is in build/judge.csv.", "",
              "## Time", "",
              f"The stage took {wall:.0f} s on {workers} workers, one job a temperature, with a load "
              f"average of {loads[0]} at the start and {loads[1]} at the end on a machine of "
              f"{os.cpu_count()} cores shared with other work. Each part's time is summed over the "
              "jobs. ngspice's own loading and total times are the ones it printed in each session; "
              "a session served from the cache costs the stage only the cache read.", "",
              "| T (C) | slew placement (s) | solver (s) | ngspice (s) | ngspice model load (s) | "
              "ngspice total (s) | points run again | ngspice run |", "|---|---|---|---|---|---|---|---|"]
    for record in timing:
        lines.append(f"| {record['temp']:g} | " + " | ".join(f"{record['times'][part]:.1f}" for part in PARTS)
                     + f" | {record['load']:.1f} | {record['total']:.1f} | {record['again']} | "
                     f"{'from the cache' if record['cached'] else 'run now'} |")
    totals = part_totals(timing)
    lines += ["| all | " + " | ".join(f"{totals[part]:.1f}" for part in PARTS)
              + f" | {sum(r['load'] for r in timing):.1f} | {sum(r['total'] for r in timing):.1f} | "
              f"{sum(r['again'] for r in timing)} | |", ""]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines))


def _power(value):
    """A power of ten as 1e-6, not 1e-06."""
    mantissa, exponent = f"{value:.6g}".split("e")
    return f"{mantissa}e{int(exponent)}"


def _load_average():
    return " ".join(f"{value:.2f}" for value in os.getloadavg())


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["convergence"]:
        return convergence_main(argv[1:])
    if argv[:1] == ["sample"]:
        return sample_main(argv[1:])
    if argv:
        raise SystemExit(f"judge: unknown arguments {argv}; give none, 'convergence [sample]' "
                         f"or 'sample [gate csv] [pending]'")
    from . import pool
    started = time.time()
    load_start = _load_average()
    cells = [circuit.read_cell(name) for name in settings.CELLS]
    points = draw_points(cells, read_record(RANGE_RECORD))
    free = sum(point["stated"]["slew"] is None for point in points)
    workers = min(pool.worker_count(), settings.UNSEEN_TEMPS)
    print(f"judge: {len(points)} points at {len(draw_temperatures())} temperatures, {free} of them "
          f"claimed by no library, {workers} workers, load average {load_start}", flush=True)
    points, timing = run(points)
    wall = time.time() - started
    totals = part_totals(timing)
    print("judge: time summed over jobs: " + ", ".join(f"{part} {totals[part]:.0f} s" for part in PARTS)
          + f"; wall {wall:.0f} s", flush=True)
    rows = score(points)
    write(rows, "python -m ifvtlut.judge", timing, wall, workers, (load_start, _load_average()))
    failed = [row for row in rows if not row["passed"]]
    top = worst(rows)
    print(f"judge: worst {top['cell']} {top['related']} {top['kind']} {top['edge']} at {top['temp']:g} C "
          f"{top['vdd']:.3f} V: {top['error_pct']:+.2f} % ({top['error_ps']:+.3f} ps)")
    print(f"judge: {len(rows) - len(failed)} of {len(rows)} within bound ({wall:.0f} s)")
    if failed:
        for row in failed:
            print(f"judge: FAIL {_row_line(row)}")
        raise SystemExit(1)



def convergence_main(argv):
    """Run the convergence sample three ways and print each figure's moves."""
    from . import pool
    path = Path(argv[0]) if argv else SAMPLE
    points = read_sample(path)
    print(f"judge: convergence sample {path}: {len(points)} points", flush=True)
    run_dir = pool.run_folder()
    started = time.time()
    results, sessions = converge(points, lambda cell_name, text, keys, name: run_session(
        text, keys, run_dir / cell_name, name=name))
    rows = convergence_rows(points, results)
    print("| band | point | kind | rule (ps) | bound (ps) | step (ps) | half step (of bound) | "
          "tight reltol (of bound) |")
    for row in rows:
        print(convergence_line(row))
    failed = [row for row in rows if not row["passed"]]
    print(f"judge: {len(rows) - len(failed)} of {len(rows)} figures move by at most "
          f"{settings.UNSEEN_MOVE_SHARE:g} of their bound; ngspice total "
          f"{sum(total for _, total in sessions):.1f} s in {len(sessions)} sessions, wall "
          f"{time.time() - started:.0f} s")
    if failed:
        raise SystemExit(1)


# The sample's rule: in each band one of the near-zero delay misses that
# signoff/pending lists, the crossing point named below in its band, and
# the gate's points to make SAMPLE_BAND_POINTS a band, one at least. The
# gate's points come from the near-zero points' cells, so that they add no
# session, each with at most SAMPLE_STEPS largest steps, which bounds the test's time
CROSSING = {"band": "0.6-0.8", "cell": "ifvt_inv_1", "related": "A", "output": "Y", "side": "",
            "edge": "fall", "temp": "25", "vdd": "0.6", "slew_ns": "1318.5", "load_ff": "0.6892",
            "shape": "tt_025C_0v60"}
SAMPLE_BAND_POINTS = 2
SAMPLE_STEPS = 2000
_MISS = re.compile(r"^\S+:liberty:(?:\S+/)?(?P<corner>tt_\w+)/present .*crosses zero.*?; "
                   r"(?P<cell>ifvt_\w+) (?P<related>\w+) to (?P<output>\w+) (?P<edge>rise|fall) delay "
                   r"at \((?P<slew>[0-9.]+) (?P<unit>ns|us), (?P<load>[0-9.]+) fF\)")


def near_zero_misses(pending):
    """The near-zero delay misses that a signoff/pending text lists, each once, as sample rows.

    A miss names its output edge and no side state; the row takes the
    input edge that gives that output edge and the arc's first side state.
    """
    rows = {}
    for line in pending.splitlines():
        match = _MISS.match(line)
        if not match:
            continue
        corner, cell_name = match["corner"], match["cell"]
        temp = {"n40C": -40, "025C": 25, "125C": 125}[corner.split("_")[1]]
        vdd = float(corner.split("_")[2].replace("v", "."))
        arc = next(arc for arc in circuit.arcs(circuit.read_cell(cell_name))
                   if (arc.related, arc.output) == (match["related"], match["output"]))
        if arc.sense == "non_unate":
            raise JudgeError(f"a near-zero miss of the non_unate arc {cell_name} {arc.related} "
                             f"names no input edge: {line[:120]}")
        same = (arc.sense == "positive_unate") == (match["edge"] == "rise")
        slew = float(match["slew"]) * (1e3 if match["unit"] == "us" else 1.0)
        rows.setdefault((corner, cell_name, arc.related), {
            "band": band_name(band_of(vdd)), "cell": cell_name, "related": arc.related,
            "output": arc.output, "side": " ".join(f"{k}={v}" for k, v in arc.side_states[0]),
            "edge": "rise" if same else "fall", "temp": f"{temp:g}", "vdd": f"{vdd:g}",
            "slew_ns": f"{slew:.10g}", "load_ff": match["load"], "shape": corner})
    return list(rows.values())


def gate_steps(delay_row, slew_row):
    """Largest steps of a gate point's analysis at the rule's step, from its build/judge.csv rows."""
    delay, slew = float(delay_row["solver_ns"]) * 1e-9, float(slew_row["solver_ns"]) * 1e-9
    point = {"slew": float(delay_row["slew_ns"]) * 1e-9, "solver_delay": delay, "solver_slew": slew}
    return stop_time(point, waveform.judge_shape()) / largest_step(delay, slew)


def draw_sample(gate_rows, misses, seed=settings.SEED_CONVERGENCE, per_band=SAMPLE_BAND_POINTS,
                most_steps=SAMPLE_STEPS):
    """Sample rows by the rule above, drawn with seed, in band order."""
    rng = np.random.default_rng(seed)
    crossing = (CROSSING["shape"], CROSSING["cell"], CROSSING["related"])
    near = {band_name(band): [] for band in settings.UNSEEN_BANDS}
    near[CROSSING["band"]].append(dict(CROSSING))
    for band in near:
        listed = [row for row in misses
                  if row["band"] == band and (row["shape"], row["cell"], row["related"]) != crossing]
        if listed:
            near[band].append(listed[int(rng.integers(len(listed)))])
    cells = {row["cell"] for rows in near.values() for row in rows}
    # Pair each gate point's delay and slew rows
    pairs = {}
    for row in gate_rows:
        key = tuple(row[column] for column in ("cell", "related", "output", "side", "edge", "temp",
                                               "vdd", "slew_ns", "load_pf"))
        pairs.setdefault(key, {})[row["kind"]] = row
    chosen = []
    for band, rows in near.items():
        candidates = [pair for pair in pairs.values()
                      if set(pair) == {"delay", "slew"} and pair["delay"]["cell"] in cells
                      and band_name(band_of(float(pair["delay"]["vdd"]))) == band
                      and gate_steps(pair["delay"], pair["slew"]) <= most_steps]
        count = max(1, per_band - len(rows))
        if len(candidates) < count:
            raise JudgeError(f"band {band} holds {len(candidates)} of the gate's points of {sorted(cells)} "
                             f"within {most_steps} steps, fewer than {count}")
        for position in sorted(rng.choice(len(candidates), size=count, replace=False)):
            row, slew_row = candidates[position]["delay"], candidates[position]["slew"]
            chosen.append({"band": band, "cell": row["cell"], "related": row["related"],
                           "output": row["output"], "side": row["side"], "edge": row["edge"],
                           "temp": row["temp"], "vdd": row["vdd"], "slew_ns": row["slew_ns"],
                           "load_ff": f"{float(row['load_pf']) * 1e3:.10g}", "shape": "judge",
                           "solver_delay_ps": f"{float(row['solver_ns']) * 1e3:.10g}",
                           "solver_slew_ps": f"{float(slew_row['solver_ns']) * 1e3:.10g}"})
        chosen += rows
    return chosen


def sample_main(argv):
    """Write the convergence sample from the gate's points and signoff/pending."""
    gate_path = Path(argv[0]) if argv else CSV
    pending_path = Path(argv[1]) if len(argv) > 1 else Path("signoff/pending")
    for path in (gate_path, pending_path):
        if not path.is_file():
            raise JudgeError(f"sample source missing: {path}")
    with gate_path.open() as handle:
        gate_rows = list(csv.DictReader(handle))
    misses = near_zero_misses(pending_path.read_text())
    rows = draw_sample(gate_rows, misses)
    # Solve the near-zero points, whose solver figures the gate's file does not hold
    cells = [circuit.read_cell(name) for name in settings.CELLS]
    for row in rows:
        if row["shape"] != "judge":
            point = {"cell": row["cell"], "related": row["related"], "output": row["output"],
                     "side": {name: int(level) for name, level in
                              (word.split("=") for word in row["side"].split())},
                     "edge": 1 if row["edge"] == "rise" else -1, "vdd": float(row["vdd"]),
                     "slew": float(row["slew_ns"]) * 1e-9, "load": float(row["load_ff"]) * 1e-15}
            solve_points([point], float(row["temp"]), cells, waveform.corner_shape(row["shape"]))
            row["solver_delay_ps"] = f"{point['solver_delay'] * 1e12:.10g}"
            row["solver_slew_ps"] = f"{point['solver_slew'] * 1e12:.10g}"
    comment = (f"# Drawn by `python -m ifvtlut.judge sample` with seed {settings.SEED_CONVERGENCE}: "
               f"in each VDD band one of the near-zero delay misses that {pending_path} lists (the "
               "arc's first side state, the corner's driver waveform), in the 0.6-0.8 band also the "
               "crossing point of ifvt_inv_1 A rise delay at tt_025C_0v60 (1318.5 ns, 0.6892 fF), "
               f"and the gate's points ({gate_path}) of those points' cells whose analysis spans at "
               f"most {SAMPLE_STEPS} largest steps, to make {SAMPLE_BAND_POINTS} points a band and "
               "one at least; the solver's figures are those of the draw")
    with SAMPLE.open("w", newline="") as handle:
        handle.write(comment + "\n")
        writer = csv.DictWriter(handle, fieldnames=list(SAMPLE_COLUMNS))
        writer.writeheader()
        writer.writerows(rows)
    print(f"judge: wrote {SAMPLE}, {len(rows)} points")


if __name__ == "__main__":
    main(sys.argv[1:])
