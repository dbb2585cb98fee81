"""Unseen-point gate: the solver against ngspice off every grid

Eight temperatures are drawn once with the project's seed, all off the LUT
temperatures. Every arc and edge gets one point at each, at one of the
arc's sensitising side states drawn with the seed (a non_unate arc gets one
for each output edge of each input edge), with VDD off the grid
and slew and load off the index that the table rule would give there
(its slew span interpolated in log slew between the grid supplies).
One ngspice session per temperature holds one instance of each cell and
runs each point alone in it, by altering that cell's sources and load
between points while the other cells sit idle at 0 V. Each point's delay
and slew must lie within 5 % or 2 ps of ngspice, whichever is larger.

The stage runs one job per temperature (slew placement, solver, ngspice)
and prints each part's time as each job ends.
"""
import csv
import itertools
import os
import re
import sys
import time
from datetime import date
from pathlib import Path

import numpy as np

from . import cellgen, circuit, index, kit, lut, settings, solver, spice, waveform

CSV = Path("build/judge.csv")
REPORT = Path("reports/judge.md")
EDGE_WORD = {1: "rise", -1: "fall"}
PARTS = ("slew placement", "solver", "ngspice")


class JudgeError(RuntimeError):
    """A judge run that could not be made or read."""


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


def draw_points(cells, seed=settings.SEED_UNSEEN):
    """Every (cell, arc, input edge) at every drawn temperature.

    Each point takes one of its arc's sensitising side states, drawn with
    the seed, and its own VDD, load and slew draw. A non_unate arc gets a
    point for each output edge of each input edge.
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
                    load = _off_index(rng, index_2) * 1e-12
                    points.append({"cell": cell.name, "related": arc.related,
                                   "output": arc.output, "side": dict(state), "edge": edge,
                                   "temp": temp, "vdd": vdd, "load": load,
                                   "slew_draw": float(rng.uniform(0.0, 1.0))})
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


# Slew placement and solver

def place_slews(points, temp, cells):
    """Draw each point's slew inside the index span that the table rule gives there.

    The span is probed at the grid supplies that bracket the points and
    interpolated between them in log slew, which costs a third of a probe
    at every point's own supply.
    """
    supplies = bracketing_supplies([point["vdd"] for point in points])
    low, high = index.probe_span(cells, "tt", temp, supplies, waveform.judge_shape())
    for point in points:
        point["slew"] = slew_in_span(point["slew_draw"],
                                     log_interpolate(supplies, low, point["vdd"]),
                                     log_interpolate(supplies, high, point["vdd"]))
    return points


def bracketing_supplies(vdds, grid=settings.GRID_VDD):
    """The grid supplies next to each of vdds on either side, in rising order."""
    grid = sorted(grid)
    chosen = set()
    for vdd in vdds:
        if not grid[0] <= vdd <= grid[-1]:
            raise JudgeError(f"VDD {vdd:g} V lies outside the grid's {grid[0]:g} to {grid[-1]:g} V")
        chosen.add(max(supply for supply in grid if supply <= vdd))
        chosen.add(min(supply for supply in grid if supply >= vdd))
    return sorted(chosen)


def log_interpolate(supplies, values, vdd):
    """values (all positive) at vdd, linear in log value between the rising supplies."""
    supplies, values = np.asarray(supplies, dtype=float), np.asarray(values, dtype=float)
    if not supplies[0] <= vdd <= supplies[-1]:
        raise JudgeError(f"VDD {vdd:g} V lies outside the probed {supplies[0]:g} to {supplies[-1]:g} V")
    if (values <= 0).any() or not np.isfinite(values).all():
        raise JudgeError(f"slew span holds a value that is not positive and finite: {values}")
    return float(np.exp(np.interp(vdd, supplies, np.log(values))))


def slew_in_span(draw, low, high):
    """A slew (s) at share draw of the log span of the index on [low, high] s.

    The value keeps 2 % away from every index point and below the top one.
    """
    axis = index.geometric(low * 1e9, high * 1e9)
    value = float(np.exp(np.log(axis[0]) + draw * (np.log(axis[-1]) - np.log(axis[0]))))
    # Step up past an index point that the draw lands within 2 % of
    while min(abs(value / item - 1) for item in axis) < 0.02:
        value *= 1.03
    return min(value, axis[-1] * 0.99) * 1e-9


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
    analysis's time scale. Each cell has one instance with its own
    supply, input sources and load. Before each point the deck alters that
    cell's sources and load, runs one transient analysis and measures
    delay<key> and slew<key>; after it, the cell goes back to 0 V. The
    other cells sit at 0 V meanwhile. ngspice prints its netlist loading
    time first and its total elapsed time last (see session_times).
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
    for key, point in points:
        name, cell, vdd = point["cell"], cells[point["cell"]], point["vdd"]
        if point["output"] != cell.outputs[0] or point["related"] not in cell.inputs:
            raise JudgeError(f"point {key} names no arc of {name}: {describe(point)}")
        edge = shape.pwl(0.0, point["slew"], 0.0, vdd, point["edge"] > 0)
        analyses += [f"* point {key}: {describe(point)}",
                     f"alter v_{name}_vdd dc = {vdd:.9g}",
                     f"alter @v_{name}_{point['related']}[pwl] = [ {edge} ]"]
        for port in cell.inputs:
            if port != point["related"]:
                level = vdd if point["side"][port] else 0.0
                analyses.append(f"alter @v_{name}_{port}[pwl] = {_level_vector(level)}")
        analyses.append(f"alter c_{name} = {point['load']:.9g}")
        analyses.append(analysis(point, shape))
        out = _node(name, point["output"])
        in_word, out_word = EDGE_WORD[point["edge"]], EDGE_WORD[point["output_edge"]]
        low, high = (0.2, 0.8) if point["output_edge"] > 0 else (0.8, 0.2)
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
                        library=str(kit.model_library()), includes="\n".join(includes),
                        instances="\n".join(instances), analyses="\n".join(analyses))


def analysis(point, shape):
    """The transient analysis of one point, from the solver's delay and slew.

    The largest step is a fiftieth of the output slew; the input edge needs
    no bound of its own, since ngspice steps onto every pwl breakpoint and
    the input is linear between them. The analysis stops at twice the time
    the input edge, the delay and two output slews take. It does not wait
    for the solver's end time: an internal node that settles by leakage
    alone put that at microseconds after a picosecond edge.
    """
    largest = point["solver_slew"] / 50
    stop = 2.0 * (float(shape.duration(point["slew"])) + abs(point["solver_delay"])
                  + 2.0 * point["solver_slew"])
    return f"tran {largest / 4:.4g} {stop:.4g} 0 {largest:.4g}"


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
    output = files[f"{name}.out"]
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
    text = session_deck("tt", temp, list(enumerate(points)), shape, f"Unseen points at {temp:g} C")
    run_dir = pool.run_folder()
    from_cache = cached(text, run_dir)
    values, (load, total) = run_session(text, range(len(points)), run_dir)
    times["ngspice"] = time.time() - started
    for position, point in enumerate(points):
        point["ngspice_delay"], point["ngspice_slew"] = values[position]
    return points, {"times": times, "load": load, "total": total, "cached": from_cache}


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
              f"of {record['total']:.1f} s", flush=True)
    return solved, timing


# Scoring and report

def score(points, percent=settings.UNSEEN_DELAY_PCT, picoseconds=settings.UNSEEN_DELAY_PS):
    """Error of each point's delay and slew; a point passes within percent or picoseconds."""
    rows = []
    for point in points:
        for kind in ("delay", "slew"):
            reference, model = point[f"ngspice_{kind}"], point[f"solver_{kind}"]
            if not (np.isfinite(reference) and np.isfinite(model)):
                raise JudgeError(f"non-finite {kind} at {point}")
            error = model - reference
            bound = max(percent / 100 * abs(reference), picoseconds * 1e-12)
            rows.append({**{key: point[key] for key in ("cell", "related", "output", "temp", "vdd")},
                         "edge": EDGE_WORD[point["edge"]],
                         "side": " ".join(f"{k}={v}" for k, v in point["side"].items()),
                         "slew_ns": point["slew"] * 1e9, "load_pf": point["load"] * 1e12,
                         "kind": kind, "ngspice_ns": reference * 1e9, "solver_ns": model * 1e9,
                         "error_pct": 100 * error / reference, "error_ps": error * 1e12,
                         "bound_ps": bound * 1e12, "passed": abs(error) <= bound})
    return rows


def worst(rows):
    """The row with the largest error relative to its bound."""
    if not rows:
        raise JudgeError("no unseen points were scored")
    return max(rows, key=lambda row: abs(row["error_ps"]) / row["bound_ps"])


def part_totals(timing):
    """Seconds of each part summed over the temperature jobs."""
    return {part: sum(record["times"][part] for record in timing) for part in PARTS}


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
             "and slew and load off the index. One ngspice session per temperature holds one "
             "instance of each cell and runs each point alone by `alter`. A point passes within "
             f"{settings.UNSEEN_DELAY_PCT:g} % or {settings.UNSEEN_DELAY_PS:g} ps, whichever is larger.",
             "", f"Points: {points}, each scored for delay and slew ({len(rows)} figures). "
             f"Failed: {len(failed)}.", ""]
    if failed:
        lines += ["## Failed points", ""] + header
        lines += [_row_line(row) for row in sorted(failed, key=lambda r: -abs(r["error_ps"]) / r["bound_ps"])]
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
              "ngspice total (s) | ngspice run |", "|---|---|---|---|---|---|---|"]
    for record in timing:
        lines.append(f"| {record['temp']:g} | " + " | ".join(f"{record['times'][part]:.1f}" for part in PARTS)
                     + f" | {record['load']:.1f} | {record['total']:.1f} | "
                     f"{'from the cache' if record['cached'] else 'run now'} |")
    totals = part_totals(timing)
    lines += ["| all | " + " | ".join(f"{totals[part]:.1f}" for part in PARTS)
              + f" | {sum(r['load'] for r in timing):.1f} | {sum(r['total'] for r in timing):.1f} | |", ""]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines))


def _load_average():
    return " ".join(f"{value:.2f}" for value in os.getloadavg())


def main(argv=None):
    from . import pool
    started = time.time()
    load_start = _load_average()
    cells = [circuit.read_cell(name) for name in settings.CELLS]
    points = draw_points(cells)
    workers = min(pool.worker_count(), settings.UNSEEN_TEMPS)
    print(f"judge: {len(points)} points at {len(draw_temperatures())} temperatures, "
          f"{workers} workers, load average {load_start}", flush=True)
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


if __name__ == "__main__":
    main(sys.argv[1:])
