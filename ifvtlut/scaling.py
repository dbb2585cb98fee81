"""Timer scaling between grid corners"""
import argparse
import bisect
import csv
import math
import sys
import time
from datetime import date
from pathlib import Path

import numpy as np

from . import cellgen, circuit, index, judge, kit, liberty, settings, waveform

LIBRARIES = Path("build/lib")
UNSEEN = judge.CSV
CSV = Path("build/scaling.csv")
REFERENCE = Path("reports/reference_points.csv")
REPORT = Path("reports/scaling.md")
COMMAND = "python -m ifvtlut.scaling"
POPULATIONS = ("unseen", "second draw")
KINDS = ("delay", "slew")
# Extrapolation cases, the later ones outranking the earlier
OUTSIDE = ("no", "below index", "past index", "past limit")
CSV_COLUMNS = ("cell", "related", "output", "edge", "temp", "vdd", "slew_ns", "load_ff", "kind", "band",
               "ngspice_ps", "scaled_ps", "error_pct", "error_ps", "population", "extrapolated",
               "non_positive", "left_out", "side", "input_edge", "stated_state", "input_blend")
REFERENCE_COLUMNS = ("cell", "related", "output", "side", "input_edge", "edge", "temp", "vdd", "slew_ns",
                     "load_ff", "input_blend", "ngspice_delay_ps", "ngspice_slew_ps", "scaled_delay_ps",
                     "scaled_slew_ps", "extrapolated", "non_positive", "left_out", "corners")


class ScalingError(RuntimeError):
    """A library, point file or point that the study cannot scale or read."""


# OpenSTA's table lookup

def axis_interval(axis, value):
    """The lower index of the interval that OpenSTA's TableAxis::findAxisIndex picks.

    At or below the first point it takes the first interval, at or past the
    last point the last one, so that a point outside the axis extrapolates
    along the end interval.
    """
    if len(axis) < 2:
        raise ScalingError(f"an axis of {len(axis)} points has no interval")
    if value <= axis[0]:
        return 0
    if value >= axis[-1]:
        return len(axis) - 2
    return bisect.bisect_right(axis, value) - 1


def table_value(index_1, index_2, values, slew, load):
    """OpenSTA's Table2::findValue: bilinear in slew and load, unclamped past either end."""
    row, column = axis_interval(index_1, slew), axis_interval(index_2, load)
    along_1 = (slew - index_1[row]) / (index_1[row + 1] - index_1[row])
    along_2 = (load - index_2[column]) / (index_2[column + 1] - index_2[column])
    return ((1 - along_1) * (1 - along_2) * values[row][column]
            + along_1 * (1 - along_2) * values[row + 1][column]
            + along_1 * along_2 * values[row + 1][column + 1]
            + (1 - along_1) * along_2 * values[row][column + 1])


def _outside(tables, arc, slew, load):
    """Where (slew ns, load pF) lies against one corner's arc: a word of OUTSIDE."""
    index_1 = arc.get("index_1", tables["index_1"])
    index_2 = arc.get("index_2", tables["index_2"])
    max_transition = tables["pins"][arc["related_pin"]]["max_transition"]
    max_capacitance = tables["pins"][arc["pin"]]["max_capacitance"]
    if slew > max_transition or load > max_capacitance:
        return "past limit"
    if slew > index_1[-1] or load > index_2[-1]:
        return "past index"
    if slew < index_1[0] or load < index_2[0]:
        return "below index"
    return "no"


def find_arc(tables, related, output):
    """The one timing arc of a cell from related to output."""
    found = [arc for arc in tables["arcs"] if arc["related_pin"] == related and arc["pin"] == output]
    if len(found) != 1:
        raise ScalingError(f"{tables['cell']} at {tables['corner']}: {len(found)} arcs from {related} "
                           f"to {output}, expected one")
    return found[0]


def corner_figures(tables, related, output, edge, slew, load):
    """Delay and output slew (ns) of one arc and output edge at one corner, as OpenSTA looks them up.

    slew is in ns and load in pF. OpenSTA clips a negative output slew to
    zero (GateTableModel::gateDelay) and keeps a negative delay. Returns
    {"delay", "slew", "outside", "state"}.
    """
    arc = find_arc(tables, related, output)
    index_1 = arc.get("index_1", tables["index_1"])
    index_2 = arc.get("index_2", tables["index_2"])
    delay = table_value(index_1, index_2, arc[f"cell_{edge}"], slew, load)
    output_slew = max(0.0, table_value(index_1, index_2, arc[f"{edge}_transition"], slew, load))
    return {"delay": delay, "slew": output_slew, "outside": _outside(tables, arc, slew, load),
            "state": arc.get("side_state", {}).get(edge, "")}


# Scaling between corners

def vdd_interpolate(vdds, values, vdd):
    """The value at vdd between two supplies: linear in log value, linear where one is not positive.

    Returns (value, linear), linear being True where a bracketing value is
    zero or negative. One supply returns its value.
    """
    if len(vdds) == 1:
        return values[0], False
    share = (vdd - vdds[0]) / (vdds[1] - vdds[0])
    if min(values) <= 0:
        return (1 - share) * values[0] + share * values[1], True
    return math.exp((1 - share) * math.log(values[0]) + share * math.log(values[1])), False


def temp_interpolate(temps, values, temp, rule="linear"):
    """The value at temp between two temperatures, linear, or by rule "log" linear in log value.

    The log rule, which only the report's sensitivity table takes, falls
    back to linear where a value is not positive.
    """
    if len(temps) == 1:
        return values[0]
    share = (temp - temps[0]) / (temps[1] - temps[0])
    if rule == "log" and min(values) > 0:
        return math.exp((1 - share) * math.log(values[0]) + share * math.log(values[1]))
    return (1 - share) * values[0] + share * values[1]


def bracket(temp, vdd):
    """The grid temperatures and supplies on either side of (temp, vdd), rising."""
    corners = [kit.parse_corner(name) for name in judge.bracketing_corners(temp, vdd)]
    return sorted({corner.temp for corner in corners}), sorted({corner.vdd for corner in corners})


def scale(libraries, cell, related, output, edge, temp, vdd, slew, load, temp_rule="linear"):
    """Delay and output slew (ns) at (temp C, vdd V, slew ns, load pF) as a timer scales them.

    Each bracketing corner looks its table up as OpenSTA does, VDD is
    interpolated within each bracketing temperature first (linear in log
    figure, linear where a bracketing figure is not positive) and then
    temperature (linear). libraries maps corner names to liberty.read
    results; a bracketing corner missing from it fails. A bracketing
    library without the cell leaves the point out: the result then names
    those corners under "left_out" and holds no figures.
    """
    temps, vdds = bracket(temp, vdd)
    corners = {}
    for grid_temp in temps:
        for grid_vdd in vdds:
            name = kit.corner_name("tt", grid_temp, grid_vdd)
            if name not in libraries:
                raise ScalingError(f"no library for {name}, which brackets {temp:g} C, {vdd:g} V")
            corners[(grid_temp, grid_vdd)] = (name, libraries[name]["cells"].get(cell))
    result = {"corners": [name for name, _ in corners.values()],
              "left_out": [name for name, tables in corners.values() if tables is None]}
    if result["left_out"]:
        return result
    found = {key: corner_figures(tables, related, output, edge, slew, load)
             for key, (_, tables) in corners.items()}
    result["outside"] = max((item["outside"] for item in found.values()), key=OUTSIDE.index)
    result["states"] = [found[key]["state"] for key in corners]
    for kind in KINDS:
        at_temps, linear = [], False
        for grid_temp in temps:
            value, straight = vdd_interpolate(vdds, [found[(grid_temp, grid_vdd)][kind] for grid_vdd in vdds],
                                              vdd)
            at_temps.append(value)
            linear = linear or straight
        result[kind] = temp_interpolate(temps, at_temps, temp, temp_rule)
        result[f"{kind}_linear"] = linear
    return result


# Libraries

def read_libraries(folder=LIBRARIES, corners=None, record_path=None):
    """{corner: liberty.read result} of the grid corners; a missing or unreadable library fails.

    A corner whose every cell the stated-range record lists as left out has
    no library and stands as one without cells, so that every point it
    brackets is left out.
    """
    record = judge.read_record(record_path or judge.RANGE_RECORD)
    libraries = {}
    for name in corners or judge.grid_corners():
        path = Path(folder) / f"{name}.lib"
        if not path.is_file():
            items = [record.get((name, cell)) for cell in settings.CELLS]
            if all(item is not None and not item.present for item in items):
                libraries[name] = {"corner": name, "cells": {}}
                continue
            raise ScalingError(f"grid library missing: {path}; build the grid with `make grid`")
        try:
            library = liberty.read(path)
        except liberty.LibertyError as error:
            raise ScalingError(f"grid library unreadable: {error}") from None
        if library["corner"] != name:
            raise ScalingError(f"{path} holds corner {library['corner']}, not {name}")
        libraries[name] = library
    return libraries


def stated_record(libraries):
    """{(corner, cell): judge.StatedRange} from the libraries' own max_transition and max_capacitance."""
    record = {}
    for name, library in libraries.items():
        for cell in settings.CELLS:
            tables = library["cells"].get(cell)
            if tables is None:
                record[(name, cell)] = judge.StatedRange(False, None, None, None, 0)
                continue
            slew, load = liberty.limits(tables)
            record[(name, cell)] = judge.StatedRange(True, slew * 1e-9, load * 1e-12, None, 0)
    return record


# Points

def output_edge(cell, related, side, input_edge):
    """The output edge word that an input edge (+1 or -1) gives at a side state."""
    high = circuit.evaluate(cell.functions[cell.outputs[0]], {**side, related: int(input_edge > 0)})
    return "rise" if high else "fall"


def _side_text(side):
    return " ".join(f"{name}={level}" for name, level in sorted(side.items()))


def read_unseen(path=UNSEEN):
    """The judge's unseen points with ngspice's delay and slew (ps), one per point.

    A missing file, a point without both its delay and its slew row or an
    unknown cell fails.
    """
    path = Path(path)
    if not path.is_file():
        raise ScalingError(f"unseen points missing: {path}; write them with `python -m ifvtlut.judge`")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ScalingError(f"{path}: no rows")
    cells, pairs = {}, {}
    for number, row in enumerate(rows, start=2):
        try:
            key = tuple(row[name] for name in ("cell", "related", "output", "temp", "vdd", "edge", "side",
                                               "slew_ns", "load_pf"))
            pairs.setdefault(key, {})[row["kind"]] = float(row["ngspice_ns"]) * 1e3
        except (KeyError, ValueError) as error:
            raise ScalingError(f"{path}: line {number} unreadable: {error!r}") from None
    points = []
    for key, figures in pairs.items():
        cell_name, related, output, temp, vdd, edge, side, slew, load = key
        if set(figures) != set(KINDS):
            raise ScalingError(f"{path}: point {key} has {sorted(figures)}, not delay and slew")
        if cell_name not in cells:
            cells[cell_name] = circuit.read_cell(cell_name)
        levels = {name: int(level) for name, level in (word.split("=") for word in side.split())}
        input_edge = {"rise": 1, "fall": -1}[edge]
        points.append({"population": "unseen", "cell": cell_name, "related": related, "output": output,
                       "side": levels, "input_edge": input_edge,
                       "edge": output_edge(cells[cell_name], related, levels, input_edge),
                       "temp": float(temp), "vdd": float(vdd), "slew_ns": float(slew),
                       "load_ff": float(load) * 1e3, "blend": settings.JUDGE_BLEND,
                       "ngspice_delay_ps": figures["delay"], "ngspice_slew_ps": figures["slew"]})
    return points


def parse_state(text):
    """(side levels, input edge) from a library's side_state text, "A1=1 S=0, input rise"."""
    words = [word.strip() for word in text.split(",")]
    if not words or words[-1] not in ("input rise", "input fall"):
        raise ScalingError(f"side_state {text!r} names no input edge")
    levels = {}
    for word in " ".join(words[:-1]).split():
        name, _, level = word.partition("=")
        if level not in ("0", "1"):
            raise ScalingError(f"side_state {text!r}: {word!r} is no input level")
        levels[name] = int(level)
    return levels, 1 if words[-1] == "input rise" else -1


def stated_choice(libraries, cell, arc, edge, corners, rng):
    """The side state and input edge that the bracketing libraries state for an arc and output edge.

    Where they differ, the one most of them state, the first in corner
    order on a tie. Where none holds the cell, one drawn with rng from
    those that give the edge.
    """
    held = [libraries[name]["cells"][cell.name] for name in corners if cell.name in libraries[name]["cells"]]
    stated = [find_arc(tables, arc.related, arc.output)["side_state"].get(edge, "") for tables in held]
    stated = [text for text in stated if text]
    if stated:
        text = max(dict.fromkeys(stated), key=stated.count)
        side, input_edge = parse_state(text)
        if output_edge(cell, arc.related, side, input_edge) != edge:
            raise ScalingError(f"{cell.name} {arc.related} to {arc.output}: stated state {text!r} "
                               f"gives no {edge} output")
        return side, input_edge
    choices = [(dict(state), input_edge) for input_edge in (1, -1) for state in arc.side_states
               if output_edge(cell, arc.related, dict(state), input_edge) == edge]
    return choices[int(rng.integers(len(choices)))]


def off_grid_vdd(rng, low, high):
    """A supply drawn on [low, high) in mV, at least 10 mV from every grid supply."""
    while True:
        vdd = round(float(rng.uniform(low, high)), 3)
        if low <= vdd < high and min(abs(vdd - grid) for grid in settings.GRID_VDD) >= 0.01:
            return vdd


def blend_text(blend):
    """A point's driver blends as text: the judge's one blend, or fast and slow blends with their slews."""
    if isinstance(blend, (tuple, list)):
        return "{:g} to {:g} ns, {:g} from {:g} ns".format(*blend)
    return f"{blend:g}"


def point_blend(temp, vdd, blends):
    """The driver blends and their slews at (temp, vdd), scaled between the bracketing corners as a
    delay is, rounded: (fast blend, its slew in ns, slow blend, its slew in ns)."""
    temps, vdds = bracket(temp, vdd)
    found = []
    # Scale each blend, and the logarithm of each slew, which spans decades between corners
    for part, logarithm in ((0, False), (1, True), (2, False), (3, True)):
        at_temps = []
        for grid_temp in temps:
            values = [blends[kit.corner_name("tt", grid_temp, grid_vdd)][part] for grid_vdd in vdds]
            values = np.log(values) if logarithm else np.asarray(values)
            share = 0.0 if len(vdds) == 1 else (vdd - vdds[0]) / (vdds[1] - vdds[0])
            at_temps.append(values[0] + share * (values[-1] - values[0]))
        value = temp_interpolate(temps, at_temps, temp)
        found.append(float(np.exp(value)) if logarithm else float(value))
    return tuple(float(f"{value:.4g}") for value in found)


def draw(libraries, seed=settings.SCALING_SEED, temps=settings.SCALING_TEMPS, low_vdd=settings.SCALING_LOW_VDD,
         most=settings.SCALING_MOST_POINTS):
    """The second draw: each arc and output edge at each drawn temperature, once below low_vdd and once above.

    Each point takes the side state and input edge that its bracketing
    libraries state for the arc and edge, a load in the hd load index below
    the least max_capacitance they state, and a share of its slew span that
    judge.place_slews turns into a slew below the least max_transition.
    Its input edge is the driver blend scaled between the corners.
    """
    rng = np.random.default_rng(seed)
    record = stated_record(libraries)
    blends = waveform.read_blends()
    cells = [circuit.read_cell(name) for name in settings.CELLS]
    load_index = {}
    for cell in cells:
        loads = kit.hd_cell(cellgen.hd_short(cell.name))["loads"]
        load_index[cell.name] = index.geometric(loads[0], loads[-1])
    points = []
    for temp in judge.draw_temperatures(temps, seed):
        for cell in cells:
            axis = load_index[cell.name]
            for arc in circuit.arcs(cell):
                for edge in ("rise", "fall"):
                    for low, high in ((min(settings.GRID_VDD), low_vdd), (low_vdd, max(settings.GRID_VDD))):
                        vdd = off_grid_vdd(rng, low, high)
                        load_share, slew_draw = float(rng.uniform()), float(rng.uniform())
                        stated = judge.stated_limits(record, cell.name, temp, vdd)
                        side, input_edge = stated_choice(libraries, cell, arc, edge, stated["corners"], rng)
                        blend = point_blend(temp, vdd, blends)
                        point = {"population": "second draw", "cell": cell.name, "related": arc.related,
                                 "output": arc.output, "side": side, "edge": input_edge, "temp": temp,
                                 "vdd": vdd, "stated": stated, "slew_draw": slew_draw, "blend": blend,
                                 "shape": waveform.two_blends(*blend)}
                        limit = stated["load"]
                        top = judge.span_top(axis[0], axis[-1], None if limit is None else limit * 1e12,
                                             point, "load", "pF")
                        point["load"] = judge.value_in_span(load_share, axis[0], top) * 1e-12
                        points.append(point)
    if len(points) > most:
        raise ScalingError(f"the second draw holds {len(points)} points, more than {most}")
    return points


def run_draw(points):
    """ngspice's delay and slew of the second draw through the judge's jobs; returns points and timing."""
    done, timing = judge.run(points)
    cells = {name: circuit.read_cell(name) for name in settings.CELLS}
    for point in done:
        edge = output_edge(cells[point["cell"]], point["related"], point["side"], point["edge"])
        if {1: "rise", -1: "fall"}[point["output_edge"]] != edge:
            raise ScalingError(f"solver's output edge of {judge.describe(point)} is not {edge}")
        point.update(input_edge=point["edge"], edge=edge, slew_ns=point["slew"] * 1e9,
                     load_ff=point["load"] * 1e15, ngspice_delay_ps=point["ngspice_delay"] * 1e12,
                     ngspice_slew_ps=point["ngspice_slew"] * 1e12)
    return done, timing


# Scoring

def band_name(vdd, bands=settings.SCALING_BANDS):
    return judge.band_name(judge.band_of(vdd, bands))


def temp_span(temp, spans=settings.SCALING_TEMP_SPANS):
    """The grid temperature interval that holds temp, the upper one taking the shared end."""
    for low, high in reversed(spans):
        if low <= temp <= high:
            return f"{low:g} to {high:g} C"
    raise ScalingError(f"temperature {temp:g} C lies in no span of {spans}")


def within(error_ps, reference_ps, percent=settings.SCALING_WITHIN_PCT, picoseconds=settings.SCALING_WITHIN_PS):
    return abs(error_ps) <= max(percent / 100 * abs(reference_ps), picoseconds)


def scale_point(libraries, point, temp_rule="linear"):
    return scale(libraries, point["cell"], point["related"], point["output"], point["edge"], point["temp"],
                 point["vdd"], point["slew_ns"], point["load_ff"] * 1e-3, temp_rule)


def score(libraries, points, temp_rule="linear"):
    """One row per point and kind: the scaled figure against ngspice's, for build/scaling.csv."""
    rows = []
    for point in points:
        found = scale_point(libraries, point, temp_rule)
        state = f"{_side_text(point['side'])}{', ' if point['side'] else ''}input " \
                f"{'rise' if point['input_edge'] > 0 else 'fall'}"
        states = found.get("states", [])
        stated = ("all" if states and all(text == state for text in states)
                  else "some" if state in states else "none")
        for kind in KINDS:
            reference = point[f"ngspice_{kind}_ps"]
            row = {"cell": point["cell"], "related": point["related"], "output": point["output"],
                   "edge": point["edge"], "temp": point["temp"], "vdd": point["vdd"],
                   "slew_ns": point["slew_ns"], "load_ff": point["load_ff"], "kind": kind,
                   "band": band_name(point["vdd"]), "ngspice_ps": reference, "scaled_ps": "",
                   "error_pct": "", "error_ps": "", "population": point["population"],
                   "extrapolated": "", "non_positive": "", "left_out": " ".join(found["left_out"]),
                   "side": _side_text(point["side"]),
                   "input_edge": "rise" if point["input_edge"] > 0 else "fall",
                   "stated_state": stated if states else "", "input_blend": blend_text(point["blend"])}
            if not found["left_out"]:
                scaled = found[kind] * 1e3
                row.update(scaled_ps=scaled, error_pct=100 * (scaled - reference) / abs(reference),
                           error_ps=scaled - reference, extrapolated=found["outside"],
                           non_positive="yes" if found[f"{kind}_linear"] else "no")
            rows.append(row)
    return rows


def summary(rows):
    """count, median error, 95th percentile of |error|, worst error (%) and share within the bound."""
    errors = np.array([row["error_pct"] for row in rows], dtype=float)
    if not len(errors):
        return None
    worst = errors[int(np.argmax(np.abs(errors)))]
    inside = sum(within(row["error_ps"], row["ngspice_ps"]) for row in rows)
    return {"count": len(errors), "median": float(np.median(errors)),
            "p95": float(np.percentile(np.abs(errors), 95)), "worst": float(worst),
            "within": 100.0 * inside / len(errors)}


# Output

def write_csv(rows, path=CSV):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(CSV_COLUMNS))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: _cell_text(value) for key, value in row.items()})


def _cell_text(value):
    return f"{value:.10g}" if isinstance(value, float) else value


def write_reference(libraries, points, commit, path=REFERENCE):
    """The second draw's points with ngspice's figures, for a timer's scaling tests."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# Generated by ifvtlut.scaling (`{COMMAND}`) on commit {commit}, "
                     f"{date.today().isoformat()}: ngspice's delay and output slew at the second draw "
                     f"(seed {settings.SCALING_SEED}), and the scaled figures of the grid libraries; "
                     "edge is the output edge, and the input drives the shape waveform.blend(input_blend) "
                     "with slew_ns its slew by the libraries' thresholds; a point with left_out has no scaled figures\n")
        writer = csv.DictWriter(handle, fieldnames=list(REFERENCE_COLUMNS))
        writer.writeheader()
        for point in points:
            found = scale_point(libraries, point)
            left = bool(found["left_out"])
            writer.writerow({
                "cell": point["cell"], "related": point["related"], "output": point["output"],
                "side": _side_text(point["side"]),
                "input_edge": "rise" if point["input_edge"] > 0 else "fall",
                "edge": point["edge"], "temp": f"{point['temp']:g}", "vdd": f"{point['vdd']:g}",
                "slew_ns": f"{point['slew_ns']:.10g}", "load_ff": f"{point['load_ff']:.10g}",
                "input_blend": blend_text(point["blend"]),
                "ngspice_delay_ps": f"{point['ngspice_delay_ps']:.7g}",
                "ngspice_slew_ps": f"{point['ngspice_slew_ps']:.7g}",
                "scaled_delay_ps": "" if left else f"{found['delay'] * 1e3:.7g}",
                "scaled_slew_ps": "" if left else f"{found['slew'] * 1e3:.7g}",
                "extrapolated": "" if left else found["outside"],
                "non_positive": "" if left else " ".join(kind for kind in KINDS if found[f"{kind}_linear"]),
                "left_out": " ".join(found["left_out"]), "corners": " ".join(found["corners"])})


def _table(rows, population):
    """Markdown rows of one population: per kind, band and temperature span, and per band."""
    lines = ["| kind | VDD band (V) | T (C) | points | median (%) | 95th pct of abs (%) | worst (%) | "
             "within 5 % or 2 ps (%) |", "|---|---|---|---|---|---|---|---|"]
    mine = [row for row in rows if row["population"] == population and row["scaled_ps"] != ""]
    for kind in KINDS:
        for band in settings.SCALING_BANDS:
            name = judge.band_name(band)
            groups = [(span, [row for row in mine if row["kind"] == kind and row["band"] == name
                              and temp_span(row["temp"]) == span])
                      for span in (temp_span(low) for low, _ in settings.SCALING_TEMP_SPANS)]
            groups.append(("all", [row for row in mine if row["kind"] == kind and row["band"] == name]))
            for span, members in groups:
                found = summary(members)
                if found is None:
                    lines.append(f"| {kind} | {name} | {span} | 0 | | | | |")
                    continue
                lines.append(f"| {kind} | {name} | {span} | {found['count']} | {found['median']:+.2f} | "
                             f"{found['p95']:.2f} | {found['worst']:+.2f} | {found['within']:.1f} |")
        found = summary([row for row in mine if row["kind"] == kind])
        lines.append(f"| {kind} | all | all | {found['count']} | {found['median']:+.2f} | "
                     f"{found['p95']:.2f} | {found['worst']:+.2f} | {found['within']:.1f} |")
    return lines


def _band_table(rows):
    """Markdown rows per kind and band, all temperatures together."""
    lines = ["| kind | VDD band (V) | points | median (%) | 95th pct of abs (%) | worst (%) | "
             "within 5 % or 2 ps (%) |", "|---|---|---|---|---|---|---|"]
    for kind in KINDS:
        for band in settings.SCALING_BANDS:
            name = judge.band_name(band)
            found = summary([row for row in rows if row["kind"] == kind and row["band"] == name
                             and row["scaled_ps"] != ""])
            if found is None:
                lines.append(f"| {kind} | {name} | 0 | | | | |")
                continue
            lines.append(f"| {kind} | {name} | {found['count']} | {found['median']:+.2f} | "
                         f"{found['p95']:.2f} | {found['worst']:+.2f} | {found['within']:.1f} |")
    return lines


def _counts(rows, population):
    """Points (not figures) of one population: all, left out, extrapolated per case, non-positive."""
    delay = [row for row in rows if row["population"] == population and row["kind"] == "delay"]
    scaled = [row for row in delay if not row["left_out"]]
    return {"points": len(delay), "left_out": len(delay) - len(scaled),
            **{case: sum(row["extrapolated"] == case for row in scaled) for case in OUTSIDE[1:]},
            "non_positive": sum(row["non_positive"] == "yes" for row in scaled),
            "slew_linear": sum(row["non_positive"] == "yes" for row in rows
                               if row["population"] == population and row["kind"] == "slew"),
            "stated": sum(row["stated_state"] == "all" for row in scaled)}


def _point_words(row):
    side = f", {row['side']}" if row["side"] else ""
    return (f"{row['cell']} {row['related']} to {row['output']} {row['edge']}{side}, input "
            f"{row['input_edge']}, {row['temp']:g} C, {row['vdd']:.3f} V, {row['slew_ns']:.4g} ns, "
            f"{row['load_ff']:.4g} fF")


def write_report(rows, log_rows, commit, unseen_path, times, timing, workers):
    counts = {population: _counts(rows, population) for population in POPULATIONS}
    lines = [f"Generated by `{COMMAND}` on commit {commit}, {date.today().isoformat()}.", "",
             "# Scaling between grid corners", "",
             "You read here how far a timer's scaling between the 30 grid libraries (build/lib, "
             "`make grid`) lies from ngspice at points between the corners. Each point is scaled as "
             "a timer's scaling code takes it:", "",
             "1. Each bracketing corner looks the arc's table up as OpenSTA's TableModel does "
             "(Table2::findValue): bilinear in input slew and load on the interval that holds the "
             "point. At or below the first index point OpenSTA takes the first interval and at or "
             "past the last index point the last one (TableAxis::findAxisIndex), and it does not "
             "clamp the weights, so a point outside the index extrapolates linearly along the end "
             "interval, and exactly on the last point it returns that point's value. OpenSTA clips "
             "a negative output slew to zero and keeps a negative delay.",
             "2. Within each bracketing temperature, VDD is interpolated between the grid supplies "
             "on either side, linear in the log of the figure, or linear in the figure where a "
             "bracketing figure is zero or negative.",
             "3. Temperature is interpolated last, linear between -40, 25 and 125 C.", "",
             "A point takes its arc's table for its output edge, the worst over side states as the "
             "library states it. A point on a grid supply or temperature takes that corner alone. "
             "Errors are scaled minus ngspice over |ngspice|. They are reported, not gated.", "",
             "## Populations", "",
             f"The unseen points are the judge's ({unseen_path}): eight temperatures drawn with seed "
             f"{settings.SEED_UNSEEN}, one point per arc, input edge and output edge at each, at a "
             f"side state drawn with the seed, with ngspice driven by the judge's edge (blend "
             f"{settings.JUDGE_BLEND:g}). The library's side state and driver waveform can differ from "
             "the point's, so their error holds both differences besides the scaling.", "",
             f"The second draw (seed {settings.SCALING_SEED}) takes {settings.SCALING_TEMPS} temperatures off the LUT "
             "temperatures and, at each, every arc and output edge twice, once with VDD below "
             f"{settings.SCALING_LOW_VDD:g} V and once above, each drawn in mV at least 10 mV off the grid. "
             "Each point takes the side state and input edge that its bracketing libraries state, a "
             "load in the hd load index and a slew in the judge's probed span, both below the least "
             "max_capacitance and max_transition its bracketing libraries state. Its input edge is "
             "the driver waveform blend scaled between the corners as a delay is (linear in VDD, "
             "then in T). ngspice runs it through the judge's jobs at the judge's converged "
             f"settings (reltol {settings.UNSEEN_RELTOL:g}, abstol {settings.UNSEEN_ABSTOL:g} A, the "
             f"judge's step rule and rerun). Its points and ngspice's figures are in {REFERENCE}.", "",
             "| population | points | left out | below index | past index | past limit | "
             "non-positive delay | at the stated side state |", "|---|---|---|---|---|---|---|---|"]
    for population in POPULATIONS:
        found = counts[population]
        lines.append(f"| {population} | {found['points']} | {found['left_out']} | {found['below index']} | "
                     f"{found['past index']} | {found['past limit']} | {found['non_positive']} | "
                     f"{found['stated']} |")
    lines += ["", "A left-out point has a bracketing library that lacks its cell, so it has no scaled "
              "figure. Below index counts points below the first slew or load index point of a "
              "bracketing corner, past index those past its last, past limit those past its "
              "max_transition or max_capacitance; each is extrapolated as OpenSTA does and counted "
              "once, under the furthest case. Non-positive counts points with a bracketing delay at "
              "or below zero, interpolated linearly in VDD. "
              + (f"{sum(counts[p]['slew_linear'] for p in POPULATIONS)} slews were interpolated "
                 "linearly for a slew clipped to zero." if any(counts[p]['slew_linear'] for p in POPULATIONS)
                 else "No bracketing output slew was clipped to zero."), ""]
    for population in POPULATIONS:
        lines += [f"## Error, {population}", "",
                  "Median and worst are signed. The temperature rows split each band at 25 C, and "
                  "the all rows hold both.", ""] + _table(rows, population) + [""]
        if population == "unseen":
            stated = [row for row in rows if row["population"] == population and row["stated_state"] == "all"]
            lines += ["The unseen points whose side state and input edge every bracketing library "
                      f"states ({len(stated) // 2} points) alone:", ""] + _band_table(stated) + [""]
    lines += ["## Sensitivity to the temperature rule", "",
              "The second draw scaled with temperature linear in the log of the figure, linear where "
              "a bracketing figure is not positive, in place of linear in the figure. Nothing else "
              "changes. It shows what the linear rule costs; the study's figures above keep it.", ""]
    lines += _band_table(log_rows) + [""]
    left = [row for row in rows if row["kind"] == "delay" and row["left_out"]]
    if left:
        lines += ["## Left-out points", "", "| population | point | corners without the cell |",
                  "|---|---|---|"]
        lines += [f"| {row['population']} | {_point_words(row)} | {row['left_out'].replace(' ', ', ')} |"
                  for row in left]
        lines.append("")
    scored = [row for row in rows if row["scaled_ps"] != ""]
    lines += ["## Largest errors", "",
              "The ten figures furthest outside 5 % or 2 ps, in multiples of that bound.", "",
              "| population | point | kind | ngspice (ps) | scaled (ps) | error (%) | error (ps) | "
              "extrapolated | non-positive |", "|---|---|---|---|---|---|---|---|---|"]
    for row in sorted(scored, key=lambda row: -abs(row["error_ps"]) / max(
            settings.SCALING_WITHIN_PCT / 100 * abs(row["ngspice_ps"]), settings.SCALING_WITHIN_PS))[:10]:
        lines.append(f"| {row['population']} | {_point_words(row)} | {row['kind']} | "
                     f"{row['ngspice_ps']:.5g} | {row['scaled_ps']:.5g} | {row['error_pct']:+.2f} | "
                     f"{row['error_ps']:+.4g} | {row['extrapolated']} | {row['non_positive']} |")
    lines += ["", f"Every figure is in {CSV}, one row per point and kind. Its edge is the output edge "
              "and input_edge the input's. extrapolated holds no, below index, past index or past "
              "limit, non_positive yes where a bracketing figure at or below zero made the VDD step "
              "linear, left_out the corners that lack the cell (the scaled and error columns are then "
              "empty), stated_state whether all, some or none of the bracketing libraries state the "
              "point's side state and input edge, and input_blend the blend of ngspice's input edge.",
              "", "## Time", "",
              f"The run took {times['all']:.0f} s: reading the 30 libraries {times['read']:.1f} s, the "
              f"second draw {times['draw']:.1f} s, its slew placement, solver and ngspice "
              f"{times['ngspice']:.0f} s on {workers} workers (one job a temperature), and scaling "
              f"{times['scale']:.1f} s."
              + (" A session served from the cache costs only the cache read." if any(
                  record["cached"] for record in timing) else ""), "",
              "| T (C) | slew placement (s) | solver (s) | ngspice (s) | ngspice total (s) | points run "
              "again | ngspice run |", "|---|---|---|---|---|---|---|"]
    for record in timing:
        lines.append(f"| {record['temp']:g} | " + " | ".join(f"{record['times'][part]:.1f}"
                                                          for part in judge.PARTS)
                     + f" | {record['total']:.1f} | {record['again']} | "
                     f"{'from the cache' if record['cached'] else 'run now'} |")
    lines.append("")
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("--unseen", default=str(UNSEEN), help="the judge's point file")
    parser.add_argument("--libraries", default=str(LIBRARIES), help="folder of the grid libraries")
    arguments = parser.parse_args(argv)
    from . import pool
    from .report import commit as checkout_commit
    started = time.time()
    times = {}
    try:
        # Read the libraries and the unseen points
        step = time.time()
        libraries = read_libraries(arguments.libraries)
        unseen = read_unseen(arguments.unseen)
        times["read"] = time.time() - step
        print(f"scaling: read {len(libraries)} libraries and {len(unseen)} unseen points "
              f"({times['read']:.1f} s)", flush=True)

        # Draw and run the second population
        step = time.time()
        points = draw(libraries)
        times["draw"] = time.time() - step
        low = sum(point["vdd"] < settings.SCALING_LOW_VDD for point in points)
        print(f"scaling: second draw of {len(points)} points, {low} below {settings.SCALING_LOW_VDD:g} V, "
              f"seed {settings.SCALING_SEED}", flush=True)
        step = time.time()
        drawn, timing = run_draw(points)
        times["ngspice"] = time.time() - step

        # Scale both and write
        step = time.time()
        rows = score(libraries, unseen) + score(libraries, drawn)
        log_rows = score(libraries, drawn, temp_rule="log")
        times["scale"] = time.time() - step
        times["all"] = time.time() - started
        commit = checkout_commit()
        write_csv(rows)
        write_reference(libraries, drawn, commit)
        write_report(rows, log_rows, commit, arguments.unseen, times, timing,
                     min(pool.worker_count(), len(timing)))
    except (ScalingError, judge.JudgeError, liberty.LibertyError, kit.KitError,
            waveform.WaveformError) as error:
        print(f"scaling: error: {error}", file=sys.stderr)
        return 1
    for population in POPULATIONS:
        for kind in KINDS:
            found = summary([row for row in rows if row["population"] == population and row["kind"] == kind
                             and row["scaled_ps"] != ""])
            print(f"scaling: {population} {kind}: {found['count']} figures, median {found['median']:+.2f} %, "
                  f"95th pct {found['p95']:.2f} %, worst {found['worst']:+.2f} %, within 5 % or 2 ps "
                  f"{found['within']:.1f} %", flush=True)
    print(f"scaling: wrote {CSV}, {REFERENCE} and {REPORT} ({times['all']:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
