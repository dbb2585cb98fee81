"""Solver against ngspice: time and agreement on the table points"""
import os
import sys
import time
from datetime import date
from pathlib import Path

import numpy as np

from . import cellgen, circuit, index, judge, kit, settings, waveform

CORNERS = ("tt_025C_1v00", "tt_n40C_0v50")
FOLDER = Path("build/perf")
REPORT = Path("reports/performance.md")
COMMAND = "python -m ifvtlut.performance"


class PerformanceError(RuntimeError):
    """A performance run that could not be made or scored."""


def pin_one_core():
    """Pin this process and its children to the lowest core it may use."""
    allowed = sorted(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {allowed[0]})
    return allowed[0]


def starting_index(corner, cells, shape):
    """The 7-point slew (ns) index of a corner, as tables.build_corner makes it."""
    low, high = index.probe_slews(corner, cells, shape)
    return index.geometric(low * 1e9, high * 1e9)


def load_index(cell):
    """The 7-point load (pF) index of a cell, over its hd cell's loads."""
    loads = kit.hd_cell(cellgen.hd_short(cell.name))["loads"]
    return index.geometric(loads[0], loads[-1])


def table_points(cell, corner, index_1, index_2):
    """Every arc, index pair, input edge and side state of a cell, in the table build's order."""
    points = []
    for arc in circuit.arcs(cell):
        for slew in index_1:
            for load in index_2:
                for edge in (1, -1):
                    for state in arc.side_states:
                        points.append({"cell": cell.name, "related": arc.related, "output": arc.output,
                                       "side": dict(state), "edge": edge, "temp": corner.temp,
                                       "vdd": corner.vdd, "slew": slew * 1e-9, "load": load * 1e-12})
    return points


def worst_difference(points, kind, percent=settings.UNSEEN_DELAY_PCT,
                     picoseconds=settings.UNSEEN_DELAY_PS):
    """The point whose solver figure lies furthest from ngspice against the 5 % or 2 ps bound.

    Returns (error in %, error in ps, share of the bound, point).
    """
    if not points:
        raise PerformanceError(f"no points to compare for {kind}")
    found = None
    for point in points:
        reference, model = point[f"ngspice_{kind}"], point[f"solver_{kind}"]
        if not (np.isfinite(reference) and np.isfinite(model)) or reference == 0:
            raise PerformanceError(f"unusable {kind} at {judge.describe(point)}: "
                                   f"ngspice {reference}, solver {model}")
        error = model - reference
        share = abs(error) / max(percent / 100 * abs(reference), picoseconds * 1e-12)
        if found is None or share > found[2]:
            found = (100 * error / abs(reference), error * 1e12, share, point)
    return found


def beyond_bound(points, percent=settings.UNSEEN_DELAY_PCT, picoseconds=settings.UNSEEN_DELAY_PS):
    """How many points have a delay or slew further from ngspice than 5 % or 2 ps."""
    count = 0
    for point in points:
        for kind in ("delay", "slew"):
            reference = point[f"ngspice_{kind}"]
            bound = max(percent / 100 * abs(reference), picoseconds * 1e-12)
            if abs(point[f"solver_{kind}"] - reference) > bound:
                count += 1
                break
    return count


def measure_cell(cell, corner, index_1, shape):
    """Solver and ngspice on one cell's table points at one corner, with their times."""
    index_2 = load_index(cell)
    points = table_points(cell, corner, index_1, index_2)
    started = time.perf_counter()
    judge.solve_points(points, corner.temp, [cell], shape, corner.process)
    solver_time = time.perf_counter() - started

    text = judge.session_deck(corner.process, corner.temp, list(enumerate(points)), shape,
                              f"Table points of {cell.name} at {corner.name}")
    run_dir = FOLDER / corner.name / cell.name
    started = time.perf_counter()
    # Run uncached, so that ngspice's own time is measured
    values, (load, total) = judge.run_session(text, range(len(points)), run_dir, cache=None,
                                              name="session")
    ngspice_time = time.perf_counter() - started
    for position, point in enumerate(points):
        point["ngspice_delay"], point["ngspice_slew"] = values[position]
    return summarise(cell.name, corner.name, points, solver_time, ngspice_time, load, total)


def summarise(cell_name, corner_name, points, solver_time, ngspice_time, load, total):
    """One report row: times, their ratio and the worst differences."""
    if solver_time <= 0 or ngspice_time <= load:
        raise PerformanceError(f"{cell_name} at {corner_name}: unusable times: solver "
                               f"{solver_time:g} s, ngspice {ngspice_time:g} s with {load:g} s load")
    delay, slew = worst_difference(points, "delay"), worst_difference(points, "slew")
    analyses = ngspice_time - load
    return {"cell": cell_name, "corner": corner_name, "points": len(points),
            "solver_s": solver_time, "ngspice_s": ngspice_time, "ngspice_load_s": load,
            "ngspice_analyses_s": analyses, "ngspice_own_total_s": total,
            "ratio": analyses / solver_time, "beyond": beyond_bound(points),
            "delay_pct": delay[0], "delay_ps": delay[1], "delay_point": judge.describe(delay[3]),
            "slew_pct": slew[0], "slew_ps": slew[1], "slew_point": judge.describe(slew[3])}


def totals(rows, corner_name):
    """The corner's sums and its ratio."""
    mine = [row for row in rows if row["corner"] == corner_name]
    if not mine:
        raise PerformanceError(f"no rows at {corner_name}")
    solver_time = sum(row["solver_s"] for row in mine)
    analyses = sum(row["ngspice_analyses_s"] for row in mine)
    return {"points": sum(row["points"] for row in mine), "beyond": sum(row["beyond"] for row in mine),
            "solver_s": solver_time,
            "ngspice_analyses_s": analyses, "ngspice_load_s": sum(row["ngspice_load_s"] for row in mine),
            "ratio": analyses / solver_time}


def write(rows, probes, run):
    lines = ["# Solver and ngspice performance", "",
             f"Generated by `{run['command']}` on commit {run['commit']}, {run['date']}, pinned to "
             f"core {run['core']}. Load average {run['load_start']} at the start and "
             f"{run['load_end']} at the end, on a machine of {run['cores']} cores shared with "
             "other work.", "",
             "You read here what the solver costs against ngspice on the points that a table build "
             "solves, and how far apart the two are. For each own cell at each corner both take "
             "every point of the cell's 7 x 7 starting index (the slew index from the probe of the "
             "cell set, the load index over the hd cell's loads, before any refinement) for every "
             "arc, input edge and sensitising side state. The solver runs one batch a cell, as the "
             "table build does. ngspice runs one session a cell with one instance, altered between "
             "points, each point in its own transient analysis (the unseen-point gate's session), "
             "uncached. Both use the corner's driver waveform. One core serves both in turn.", "",
             "Times are wall seconds. The solver's time includes opening its LUTs. ngspice's time "
             "is its whole process, shown as the model load (its own netlist loading time) and the "
             "rest, the analyses. The ratio is ngspice's analyses over the solver. The worst "
             "difference is the point furthest from ngspice against the 5 % or 2 ps bound, "
             "solver less ngspice, in % of |ngspice| so that a positive figure is a slow solver, "
             "and the points beyond that bound in delay or slew are counted. "
             "The bound gates the unseen points, not these points; this report gates nothing.", "",
             "ngspice runs with the unseen points' tolerances and largest step "
             f"(reltol {settings.UNSEEN_RELTOL:g}, abstol {settings.UNSEEN_ABSTOL:g} A, "
             "`judge.analysis`), and stops at twice the time that the input edge, the delay and two "
             "output slews take. Its time depends on this rule as much as on the circuit.", "",
             "| corner | cell | points | solver (s) | ngspice analyses (s) | ngspice model load (s) | "
             "ratio | worst delay (%) | worst delay (ps) | worst slew (%) | worst slew (ps) | "
             "beyond bound |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner_name in dict.fromkeys(row["corner"] for row in rows):
        for row in (row for row in rows if row["corner"] == corner_name):
            lines.append(f"| {corner_name} | {row['cell']} | {row['points']} | {row['solver_s']:.1f} | "
                         f"{row['ngspice_analyses_s']:.1f} | {row['ngspice_load_s']:.2f} | "
                         f"{row['ratio']:.2f} | {row['delay_pct']:+.2f} | {row['delay_ps']:+.3g} | "
                         f"{row['slew_pct']:+.2f} | {row['slew_ps']:+.3g} | {row['beyond']} |")
        total = totals(rows, corner_name)
        lines.append(f"| {corner_name} | all | {total['points']} | {total['solver_s']:.1f} | "
                     f"{total['ngspice_analyses_s']:.1f} | {total['ngspice_load_s']:.2f} | "
                     f"{total['ratio']:.2f} | | | | | {total['beyond']} |")
    lines += ["", "The slew index of each corner comes from one probe of the whole cell set, which "
              "the table build runs once a corner and which is not in the solver's time above. The "
              "probe runs first, so the solver's times hold no compilation of its kernel.", "",
              "| corner | slew index (ns) | probe (s) |", "|---|---|---|"]
    for corner_name, (index_1, seconds) in probes.items():
        lines.append(f"| {corner_name} | {', '.join(f'{value:g}' for value in index_1)} | {seconds:.1f} |")
    lines += ["", "The worst points:", "", "| corner | cell | kind | point |", "|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['cell']} | delay | {row['delay_point']} |")
        lines.append(f"| {row['corner']} | {row['cell']} | slew | {row['slew_point']} |")
    lines.append("")
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines))


def main(argv=None):
    from .report import commit
    argv = sys.argv[1:] if argv is None else argv
    names = argv or list(CORNERS)
    corners = [kit.parse_corner(name) for name in names]
    core = pin_one_core()
    run = {"command": " ".join([COMMAND] + list(argv)), "commit": commit(),
           "date": date.today().isoformat(), "core": core, "cores": os.cpu_count(),
           "load_start": " ".join(f"{value:.2f}" for value in os.getloadavg())}
    print(f"performance: pinned to core {core}, load average {run['load_start']}", flush=True)
    cells = [circuit.read_cell(name) for name in settings.CELLS]
    rows, probes = [], {}
    for corner in corners:
        shape = waveform.corner_shape(corner.name)
        started = time.perf_counter()
        index_1 = starting_index(corner, cells, shape)
        probes[corner.name] = (index_1, time.perf_counter() - started)
        print(f"performance: {corner.name}: slew index {index_1} ns "
              f"({probes[corner.name][1]:.1f} s)", flush=True)
        for cell in cells:
            row = measure_cell(cell, corner, index_1, shape)
            rows.append(row)
            print(f"performance: {corner.name} {cell.name}: {row['points']} points, solver "
                  f"{row['solver_s']:.1f} s, ngspice {row['ngspice_analyses_s']:.1f} s and "
                  f"{row['ngspice_load_s']:.2f} s model load, ratio {row['ratio']:.2f}; worst delay "
                  f"{row['delay_pct']:+.2f} % ({row['delay_ps']:+.3g} ps), worst slew "
                  f"{row['slew_pct']:+.2f} % ({row['slew_ps']:+.3g} ps); {row['beyond']} points "
                  "beyond 5 % or 2 ps", flush=True)
        total = totals(rows, corner.name)
        print(f"performance: {corner.name}: solver {total['solver_s']:.1f} s, ngspice "
              f"{total['ngspice_analyses_s']:.1f} s, ratio {total['ratio']:.2f}", flush=True)
    run["load_end"] = " ".join(f"{value:.2f}" for value in os.getloadavg())
    write(rows, probes, run)
    print(f"performance: wrote {REPORT}", flush=True)


if __name__ == "__main__":
    main()
