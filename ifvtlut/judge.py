"""Unseen-point gate: the solver against ngspice off every grid

Eight temperatures are drawn once with the project's seed, all off the LUT
temperatures. Every arc and edge gets one point at each, with VDD off the
grid and slew and load off the index that the table rule would give there.
One ngspice session per temperature holds every point, each instance on its
own supply. Each point's delay and slew must lie within 5 % or 2 ps of
ngspice, whichever is larger.
"""
import csv
import sys
import time
from datetime import date
from pathlib import Path

import numpy as np

from . import cellgen, circuit, kit, lut, settings, solver, spice, tables, waveform

CSV = Path("build/judge.csv")
REPORT = Path("reports/judge.md")
EDGE_WORD = {1: "rise", -1: "fall"}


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


def draw_points(cells, seed=settings.SEED_UNSEEN):
    """Every (cell, arc, input edge) at every drawn temperature, with VDD, slew and load."""
    rng = np.random.default_rng(seed + 1)
    points = []
    for temp in draw_temperatures(seed=seed):
        for cell in cells:
            loads = kit.hd_cell(cellgen.hd_short(cell.name))["loads"]
            index_2 = tables.geometric(loads[0], loads[-1])
            for arc in circuit.arcs(cell):
                for state in arc.side_states:
                    for edge in (1, -1):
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


def _off_index(rng, index):
    """A value log-uniform over the index span, at least 2 % from every index point."""
    while True:
        value = float(np.exp(rng.uniform(np.log(index[0]), np.log(index[-1]))))
        if min(abs(value / point - 1) for point in index) >= 0.02:
            return value


def place_slews(points):
    """Draw each point's slew inside the index span that the table rule gives there."""
    from . import pool
    temps = sorted({point["temp"] for point in points})
    jobs = [(temp, sorted({point["vdd"] for point in points if point["temp"] == temp}))
            for temp in temps]
    spans = pool.run_all(_span_job, jobs, "judge: slew span", name=lambda job: f"{job[0]:g} C")
    for (temp, vdds), (low, high) in zip(jobs, spans):
        for point in points:
            if point["temp"] != temp:
                continue
            k = vdds.index(point["vdd"])
            index = tables.geometric(low[k] * 1e9, high[k] * 1e9)
            value = float(np.exp(np.log(index[0]) + point["slew_draw"]
                                 * (np.log(index[-1]) - np.log(index[0]))))
            # Keep the draw 2 % away from every index point
            while min(abs(value / item - 1) for item in index) < 0.02:
                value *= 1.03
            point["slew"] = min(value, index[-1] * 0.99) * 1e-9
    return points


def _span_job(job):
    temp, vdds = job
    cells = [circuit.read_cell(name) for name in settings.CELLS]
    return tables.probe_span(cells, "tt", temp, vdds, waveform.judge_shape())


def solve(points):
    """Solver delay and slew at each point, one worker job per temperature."""
    from . import pool
    temps = sorted({point["temp"] for point in points})
    jobs = [(temp, [(i, point) for i, point in enumerate(points) if point["temp"] == temp])
            for temp in temps]
    for updates in pool.run_all(_solve_job, jobs, "judge: solver", name=lambda job: f"{job[0]:g} C"):
        for i, values in updates:
            points[i].update(values)
    return points


def _solve_job(job):
    temp, members = job
    by_cell = {name: circuit.read_cell(name) for name in settings.CELLS}
    groups = {}
    for i, point in members:
        groups.setdefault((point["cell"], point["related"], point["output"]), []).append((i, point))
    updates = []
    for (cell_name, related, output), items in groups.items():
        cell = by_cell[cell_name]
        network = solver.Network(cell, "tt", temp)
        others = [name for name in cell.inputs if name != related]
        stimulus = solver.Stimulus(
            related=related,
            vdd=np.array([point["vdd"] for _, point in items]),
            slew=np.array([point["slew"] for _, point in items]),
            load=np.array([point["load"] for _, point in items]),
            edge=np.array([point["edge"] for _, point in items]),
            side={name: np.array([point["side"][name] for _, point in items], dtype=float)
                  for name in others}, shape=waveform.judge_shape())
        result = solver.transient(network, stimulus, output)
        for k, (i, point) in enumerate(items):
            if result.miss[k]:
                raise JudgeError(f"solver missed unseen point {point}: {result.miss[k]}")
            updates.append((i, {"solver_delay": float(result.delay[k]),
                                "solver_slew": float(result.slew[k]),
                                "output_edge": int(result.output_edge[k]),
                                "end_time": float(result.end_time[k])}))
    return updates


def deck(temp, members, points):
    """One ngspice deck holding every point at one temperature."""
    includes = sorted({f'.include "{Path("cells").resolve() / (points[i]["cell"] + ".spice")}"'
                       for i in members})
    shape = waveform.judge_shape()
    instances, measures = [], []
    for i in members:
        point = points[i]
        cell = circuit.read_cell(point["cell"])
        vdd = point["vdd"]
        nets = {"VGND": "0", "VNB": "0", "VPB": f"vdd{i}", "VPWR": f"vdd{i}",
                point["related"]: f"in{i}", point["output"]: f"out{i}"}
        for name, level in point["side"].items():
            nets[name] = f"vdd{i}" if level else "0"
        instances += [
            f"* point {i}: {point['cell']} {point['related']} {EDGE_WORD[point['edge']]}, "
            f"{vdd:g} V, slew {point['slew']:.4g} s, load {point['load']:.4g} F",
            f"vdd{i} vdd{i} 0 {vdd:g}",
            f"vin{i} in{i} 0 pwl({shape.pwl(0.0, point['slew'], 0.0, vdd, point['edge'] > 0)})",
            f"x{i} {' '.join(nets[port] for port in cell.ports)} {point['cell']}",
            f"c{i} out{i} 0 {point['load']:.6g}"]
        in_word, out_word = EDGE_WORD[point["edge"]], EDGE_WORD[point["output_edge"]]
        # Resolve each point on its own time scale, in its own analysis
        scale = min(point["slew"], abs(point["solver_delay"]) + point["solver_slew"])
        measures.append(f"tran {scale / 200:.4g} {2.0 * point['end_time']:.4g} 0 {scale / 50:.4g}")
        low, high = (0.2, 0.8) if point["output_edge"] > 0 else (0.8, 0.2)
        measures += [
            f"meas tran delay{i} trig v(in{i}) val={vdd / 2:.6g} {in_word}=1 "
            f"targ v(out{i}) val={vdd / 2:.6g} {out_word}=1",
            f"meas tran slew{i} trig v(out{i}) val={low * vdd:.6g} {out_word}=1 "
            f"targ v(out{i}) val={high * vdd:.6g} {out_word}=1"]
        for name in ("delay", "slew"):
            measures.append(f"print {name}{i}")
        measures.append("destroy all")
    return spice.render("unseen.sp", temp=f"{temp:g}", library=str(kit.model_library()),
                        includes="\n".join(includes), instances="\n".join(instances),
                        analyses="\n".join(measures))


def judge(points):
    """ngspice delay and slew at each point, one session per temperature."""
    from . import pool
    temps = sorted({point["temp"] for point in points})
    jobs = [(temp, [i for i, point in enumerate(points) if point["temp"] == temp]) for temp in temps]
    decks = [(temp, members, deck(temp, members, points)) for temp, members in jobs]
    results = pool.run_all(_judge_job, decks, "judge", name=lambda job: f"{job[0]:g} C")
    for (temp, members, _), values in zip(decks, results):
        for i in members:
            points[i]["ngspice_delay"] = values[f"delay{i}"]
            points[i]["ngspice_slew"] = values[f"slew{i}"]
    return points


def _judge_job(job):
    from . import pool
    _, members, text = job
    files = spice.run(text, pool.run_folder(), name="unseen")
    names = [f"{kind}{i}" for i in members for kind in ("delay", "slew")]
    return spice.read_values(files["unseen.out"], names)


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
                         "edge": EDGE_WORD[point["edge"]], "side": " ".join(f"{k}={v}" for k, v in point["side"].items()),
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


def write(rows, command):
    CSV.parent.mkdir(parents=True, exist_ok=True)
    with CSV.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    from .report import commit as checkout_commit
    commit = checkout_commit()
    failed = [row for row in rows if not row["passed"]]
    top = worst(rows)
    lines = ["# Unseen points", "",
             f"Generated by `{command}` on commit {commit}, {date.today().isoformat()}.", "",
             "The solver against ngspice at points off every grid: eight temperatures drawn with "
             f"seed {settings.SEED_UNSEEN}, off the LUT temperatures, one point per arc and edge at "
             "each, VDD off the grid and slew and load off the index. A point passes within "
             f"{settings.UNSEEN_DELAY_PCT:g} % or {settings.UNSEEN_DELAY_PS:g} ps, whichever is larger.", "",
             f"Points scored: {len(rows)} ({len(rows) // 2} points, delay and slew each). "
             f"Failed: {len(failed)}.", "",
             "| cell | arc | edge | T (C) | VDD (V) | kind | ngspice (ns) | solver (ns) | error (%) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in sorted(rows, key=lambda r: -abs(r["error_ps"]) / r["bound_ps"])[:12]:
        lines.append(f"| {row['cell']} | {row['related']} to {row['output']} | {row['edge']} | "
                     f"{row['temp']:g} | {row['vdd']:.3f} | {row['kind']} | {row['ngspice_ns']:.5g} | "
                     f"{row['solver_ns']:.5g} | {row['error_pct']:+.2f} |")
    lines += ["", f"The table lists the 12 points nearest their bound. Worst: {top['cell']} "
              f"{top['kind']} at {top['temp']:g} C, {top['vdd']:.3f} V, {top['error_pct']:+.2f} %. "
              "Every point is in build/judge.csv.", ""]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines))


def main(argv=None):
    started = time.time()
    cells = [circuit.read_cell(name) for name in settings.CELLS]
    points = draw_points(cells)
    print(f"judge: {len(points)} points at {len(draw_temperatures())} temperatures", flush=True)
    place_slews(points)
    print(f"judge: slews placed ({time.time() - started:.0f} s)", flush=True)
    solve(points)
    print(f"judge: solver done ({time.time() - started:.0f} s)", flush=True)
    judge(points)
    rows = score(points)
    write(rows, "python -m ifvtlut.judge")
    failed = [row for row in rows if not row["passed"]]
    top = worst(rows)
    print(f"judge: worst {top['cell']} {top['kind']} {top['edge']} at {top['temp']:g} C "
          f"{top['vdd']:.3f} V: {top['error_pct']:+.2f} % ({top['error_ps']:+.3f} ps)")
    print(f"judge: {len(rows) - len(failed)} of {len(rows)} within bound "
          f"({time.time() - started:.0f} s)")
    if failed:
        for row in failed:
            print(f"judge: FAIL {row}")
        raise SystemExit(1)


if __name__ == "__main__":
    main()
