"""VDD monotonicity scan"""
import math
import os
import sys
import time
from datetime import date
from pathlib import Path

import numpy as np

from . import circuit, judge, lut, pool, settings, solver, waveform

CI_REPORT = Path("build/monotonic_ci.md")
REPORT = Path("reports/monotonic.md")
EDGE_WORD = judge.EDGE_WORD
VERDICTS = ("confirmed", "artefact", "unresolved")


class MonotonicError(RuntimeError):
    """A scan that could not be solved, run or read."""


# Rows and pairs

def supplies(top=settings.MONOTONIC_VDD_TOP_MV, bottom=settings.MONOTONIC_VDD_BOTTOM_MV, step=settings.MONOTONIC_VDD_STEP_MV):
    """The scan's supplies in V, highest first, each the float nearest its decimal."""
    if (top - bottom) % step:
        raise MonotonicError(f"{top} mV to {bottom} mV is no whole number of {step} mV steps")
    return [millivolts / 1000 for millivolts in range(top, bottom - 1, -step)]


def scan_rows(cell, points):
    """Every arc, input edge, sensitising side state and (slew, load) point of a cell."""
    rows = []
    for arc in circuit.arcs(cell):
        for edge in (1, -1):
            for state in arc.side_states:
                for slew, load in points:
                    rows.append({"cell": cell.name, "related": arc.related, "output": arc.output,
                                 "side": dict(state), "edge": edge, "slew": slew, "load": load})
    return rows


def name_row(row):
    """A row in words: cell, arc, input edge, side levels, slew and load."""
    side = " ".join(f"{name}={level}" for name, level in row["side"].items())
    return (f"{row['cell']} {row['related']} to {row['output']} {EDGE_WORD[row['edge']]}"
            f"{', ' + side if side else ''}, slew {row['slew'] * 1e9:g} ns, load {row['load'] * 1e15:g} fF")


def _stimulus(cell, rows, vdd, shape):
    """One member's stimulus: each row at its own supply."""
    return solver.Stimulus(
        related=np.array([row["related"] for row in rows], dtype=object), vdd=np.asarray(vdd, dtype=float),
        slew=np.array([row["slew"] for row in rows]), load=np.array([row["load"] for row in rows]),
        edge=np.array([row["edge"] for row in rows]),
        side={name: np.array([row["side"].get(name, np.nan) for row in rows], dtype=float)
              for name in cell.inputs}, shape=shape)


def orient_pairs(vdd_first, vdd_second, delay_first, delay_second, difference):
    """Each pair as lower and higher supply, and D(lower) - D(higher).

    The arrays hold one entry per pair. difference is D_first - D_second
    as the shared mesh returns it. A pair is a finding where D(lower) -
    D(higher) is zero or negative. A figure that is not finite, two equal
    supplies, or a difference that is not the two delays' fails.
    """
    arrays = [np.asarray(values, dtype=float) for values in
              (vdd_first, vdd_second, delay_first, delay_second, difference)]
    vdd_first, vdd_second, delay_first, delay_second, difference = arrays
    for name, values in zip(("first supply", "second supply", "first delay", "second delay",
                             "difference"), arrays):
        bad = np.flatnonzero(~np.isfinite(values))
        if len(bad):
            raise MonotonicError(f"pair {bad[0]}: {name} is {values[bad[0]]}, not a number")
    equal = np.flatnonzero(vdd_first == vdd_second)
    if len(equal):
        raise MonotonicError(f"pair {equal[0]}: both members at {vdd_first[equal[0]]:g} V")
    # Catch a swapped pair: the difference's sign must be the delays'
    scale = np.maximum(np.abs(delay_first), np.abs(delay_second))
    off = np.flatnonzero(np.abs(difference - (delay_first - delay_second)) > 1e-9 * scale + 1e-21)
    if len(off):
        k = off[0]
        raise MonotonicError(f"pair {k}: difference {difference[k]:.6g} s is not its delays' "
                             f"{delay_first[k]:.6g} - {delay_second[k]:.6g} s")
    first_low = vdd_first < vdd_second
    low_minus_high = np.where(first_low, difference, -difference)
    return {"vdd_low": np.where(first_low, vdd_first, vdd_second),
            "vdd_high": np.where(first_low, vdd_second, vdd_first),
            "delay_low": np.where(first_low, delay_first, delay_second),
            "delay_high": np.where(first_low, delay_second, delay_first),
            "difference": low_minus_high, "finding": low_minus_high <= 0}


def solve_pairs(network, rows, vdds, shape, workers, temp):
    """Every neighbouring pair of supplies of every row on shared meshes.

    Member 0 is the lower supply and member 1 the higher. The pairs go in
    as few batches as the pool's memory bound allows, two circuits a pair.
    Returns one dict of arrays a pair: row index, the oriented pair
    (orient_pairs), the difference's step error, slews and output edge.
    A pair that the solver misses fails with its name.
    """
    cell = network.cell
    pair_rows = np.repeat(np.arange(len(rows)), len(vdds) - 1)
    high = np.tile(np.array(vdds[:-1]), len(rows))
    low = np.tile(np.array(vdds[1:]), len(rows))
    limit = max(1, solver.batch_limit(network, workers) // 2)
    parts = []
    for output in dict.fromkeys(row["output"] for row in rows):
        chosen = np.flatnonzero([rows[k]["output"] == output for k in pair_rows])
        for start in range(0, len(chosen), limit):
            take = chosen[start:start + limit]
            # Name every pair that stops the batch or misses
            try:
                results, (difference, error) = _shared(network, rows, pair_rows, low, high, take,
                                                       output, shape)
            except (lut.LutRangeError, np.linalg.LinAlgError):
                failed = _failing(network, rows, pair_rows, low, high, take, output, shape)
                raise MonotonicError(f"solver failed {_count(len(failed), 'pair')} of {cell.name} at "
                                     f"{temp:g} C: " + "; ".join(
                                         f"{name_row(rows[pair_rows[k]])} at {low[k]:g} V and "
                                         f"{high[k]:g} V: {why}" for k, why in failed)) from None
            missed = np.flatnonzero(results[0].miss != "")
            if len(missed):
                raise MonotonicError(f"solver missed {_count(len(missed), 'pair')} of {cell.name} at "
                                     f"{temp:g} C: " + "; ".join(
                                         f"{name_row(rows[pair_rows[take[k]]])} at {low[take[k]]:g} V and "
                                         f"{high[take[k]]:g} V: {results[0].miss[k]}" for k in missed))
            edges = [result.output_edge for result in results]
            if (edges[0] != edges[1]).any():
                k = take[np.flatnonzero(edges[0] != edges[1])[0]]
                raise MonotonicError(f"{name_row(rows[pair_rows[k]])}: the output edge differs "
                                     f"between {low[k]:g} V and {high[k]:g} V")
            pairs = orient_pairs(low[take], high[take], results[0].delay, results[1].delay, difference[0])
            pairs.update(row=pair_rows[take], error=error[0], slew_low=results[0].slew,
                         slew_high=results[1].slew, output_edge=edges[0])
            parts.append(pairs)
    return {name: np.concatenate([part[name] for part in parts]) for name in parts[0]}


def _shared(network, rows, pair_rows, low, high, take, output, shape):
    """One shared-mesh batch of the pairs take, member 0 at the lower supply."""
    members = [(network, _stimulus(network.cell, [rows[k] for k in pair_rows[take]], vdd[take], shape))
               for vdd in (low, high)]
    return solver.shared_mesh(members, output, differences=[(0, 1)])


def _failing(network, rows, pair_rows, low, high, take, output, shape):
    """The pairs of a batch that stop the whole batch, found by halving it, each with its error.

    A bias outside the LUT box or a singular matrix raises for the whole
    batch rather than missing one circuit, so the halves run again until
    each failing pair stands alone.
    """
    try:
        _shared(network, rows, pair_rows, low, high, take, output, shape)
        return []
    except (lut.LutRangeError, np.linalg.LinAlgError) as error:
        if len(take) == 1:
            return [(take[0], str(error))]
    middle = len(take) // 2
    return (_failing(network, rows, pair_rows, low, high, take[:middle], output, shape)
            + _failing(network, rows, pair_rows, low, high, take[middle:], output, shape))


# ngspice confirmation

def checked(values, keys):
    """ngspice's figures of every key, each a finite delay and a positive slew."""
    for key in keys:
        if key not in values:
            raise MonotonicError(f"ngspice gave no figure for point {key}")
        delay, slew = values[key]
        if not (math.isfinite(delay) and math.isfinite(slew) and slew > 0):
            raise MonotonicError(f"ngspice gave point {key} delay {delay!r} s and slew {slew!r} s")
    return values


def session_runner(run_dir, cache="default", served=None):
    """A runner for judge.reference that runs each session through judge.run_session.

    served, a list, gets whether the default cache held each session.
    """
    def runner(text, keys, name):
        if served is not None:
            served.append(judge.cached(text, run_dir))
        values, times = judge.run_session(text, keys, run_dir, cache=cache, name=name)
        return checked(values, keys), times
    return runner


def print_resolution(delays, digits=settings.MONOTONIC_PRINT_DIGITS):
    """The value of the last printed digit of the largest of these delays (s)."""
    largest = max(abs(value) for value in delays)
    return 10.0 ** (math.floor(math.log10(largest)) - (digits - 1)) if largest > 0 else 0.0


def verdict(rule_low, rule_high, half_low, half_high, share=settings.MONOTONIC_MOVE_SHARE):
    """ngspice's verdict on one finding from its delays at the rule's step and at half of it.

    Returns the verdict and D(lower) - D(higher) at both steps. The
    difference is resolved where it keeps its sign at half the step, moves
    by less than share of its half-step value, and the last printed digit
    of the delays lies within that share too; a resolved difference at or
    below zero confirms the finding, above zero makes it a solver artefact.
    """
    figures = (rule_low, rule_high, half_low, half_high)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in figures):
        raise MonotonicError(f"ngspice delays {figures!r} are not all numbers")
    rule, half = rule_low - rule_high, half_low - half_high
    # Require the sign kept, a small move and a difference the printed digits hold
    resolved = (np.sign(rule) == np.sign(half) and abs(half - rule) < share * abs(half)
                and print_resolution(figures) < share * abs(half))
    if not resolved:
        return "unresolved", rule, half
    return ("confirmed" if half <= 0 else "artefact"), rule, half


def confirm(findings, temp, shape, runner):
    """Run both supplies of each finding in ngspice and give it its verdict.

    Each finding is a dict with its row, supplies and solver figures. Both
    points run at the rule's largest step and at half of it
    (judge.reference, which also runs a point again at the finer step its
    ngspice figures ask for). Returns ngspice's (load, total) seconds of
    each session and the count of points run again.
    """
    if not findings:
        return [], 0
    points = []
    for finding in findings:
        for side in ("low", "high"):
            points.append({**finding["row"], "temp": temp, "vdd": finding[f"vdd_{side}"],
                           "solver_delay": finding[f"delay_{side}"],
                           "solver_slew": finding[f"slew_{side}"],
                           "output_edge": finding["output_edge"]})
    cell = findings[0]["row"]["cell"]
    sessions, again, figures = judge.reference(points, temp, shape, runner,
                                               f"VDD monotonicity findings of {cell} at {temp:g} C",
                                               ways=("rule", "half step"))
    for number, finding in enumerate(findings):
        low, high = figures[2 * number], figures[2 * number + 1]
        kind, rule, half = verdict(low["rule"][0], high["rule"][0], low["half step"][0],
                                   high["half step"][0])
        finding.update(verdict=kind, ngspice_rule=rule, ngspice_difference=half,
                       ngspice_low=low["half step"][0], ngspice_high=high["half step"][0],
                       step_low=points[2 * number]["step"], step_high=points[2 * number + 1]["step"])
    return sessions, len(again)


# One cell at one temperature

def scan_job(job):
    """Solve every pair of a cell at one temperature and confirm each finding in ngspice."""
    cell_name, temp, points = job
    cell = circuit.read_cell(cell_name)
    shape = waveform.judge_shape()
    vdds = supplies()
    rows = scan_rows(cell, points)
    started = time.time()
    network = solver.Network(cell, "tt", temp)
    pairs = solve_pairs(network, rows, vdds, shape, pool.worker_count(), temp)
    solver_time = time.time() - started
    count = len(pairs["row"])
    chosen = np.flatnonzero(pairs["finding"])
    print(f"monotonic: {cell_name} at {temp:g} C: {count} pairs solved in {solver_time:.1f} s, "
          f"{len(chosen)} at or below zero", flush=True)
    findings = [{"row": rows[pairs["row"][k]], "temp": temp,
                 **{name: float(pairs[name][k]) for name in
                    ("vdd_low", "vdd_high", "delay_low", "delay_high", "difference", "error",
                     "slew_low", "slew_high")},
                 "output_edge": int(pairs["output_edge"][k])} for k in chosen]
    started = time.time()
    served = []
    sessions, again = confirm(findings, temp, shape, session_runner(pool.run_folder(), served=served))
    ngspice_time = time.time() - started
    if findings:
        kinds = ", ".join(f"{sum(f['verdict'] == kind for f in findings)} {kind}" for kind in VERDICTS)
        print(f"monotonic: {cell_name} at {temp:g} C: ngspice {kinds} in {ngspice_time:.1f} s", flush=True)
    # Keep each point's least difference, the margin of a pair that is no finding
    least = []
    for point in points:
        inside = np.flatnonzero([(rows[k]["slew"], rows[k]["load"]) == point for k in pairs["row"]])
        k = inside[np.argmin(pairs["difference"][inside])]
        least.append({"row": rows[pairs["row"][k]], "vdd_low": float(pairs["vdd_low"][k]),
                      "vdd_high": float(pairs["vdd_high"][k]), "difference": float(pairs["difference"][k]),
                      "error": float(pairs["error"][k]), "count": len(inside)})
    return {"cell": cell_name, "temp": temp, "rows": len(rows), "pairs": count, "findings": findings,
            "least": least, "solver_time": solver_time, "ngspice_time": ngspice_time,
            "ngspice_total": sum(total for _, total in sessions), "sessions": len(sessions),
            "cached": sum(served), "again": again}


def jobs_of(points, cells=settings.CELLS, temps=settings.MONOTONIC_TEMPS):
    """One job a cell and temperature, the largest cells first so that no worker idles at the end."""
    sizes = {name: len(scan_rows(circuit.read_cell(name), points)) for name in cells}
    jobs = [(name, temp, tuple(points)) for name in cells for temp in temps]
    return sorted(jobs, key=lambda job: (-sizes[job[0]], job[1]))


# Report

def _ps(value):
    return f"{value * 1e12:.4g}"


def _count(number, word):
    return f"{number} {word}{'' if number == 1 else 's'}"


def _point_name(point):
    return f"{point[0] * 1e9:g} ns, {point[1] * 1e15:g} fF"


def _arc_text(row):
    side = " ".join(f"{name}={level}" for name, level in row["side"].items())
    return f"{row['related']} to {row['output']}{', ' + side if side else ''}"


def _finding_line(finding):
    row = finding["row"]
    return (f"| {row['cell']} | {_arc_text(row)} | {EDGE_WORD[row['edge']]} | "
            f"{EDGE_WORD[finding['output_edge']]} | {finding['temp']:g} | {row['slew'] * 1e9:g} | "
            f"{row['load'] * 1e15:g} | {finding['vdd_low']:.2f} | {finding['vdd_high']:.2f} | "
            f"{_ps(finding['delay_low'])} | {_ps(finding['delay_high'])} | {_ps(finding['difference'])} | "
            f"{_ps(finding['ngspice_low'])} | {_ps(finding['ngspice_high'])} | "
            f"{_ps(finding['ngspice_rule'])} | {_ps(finding['ngspice_difference'])} |")


FINDING_HEADER = ["| cell | arc, side state | input edge | output edge | T (C) | slew (ns) | load (fF) | "
                  "VDD low (V) | VDD high (V) | solver D low (ps) | solver D high (ps) | "
                  "solver D low - D high (ps) | ngspice D low (ps) | ngspice D high (ps) | "
                  "ngspice difference at the rule's step (ps) | at half the step (ps) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]


def report_text(results, command, points, wall, workers, loads):
    """The report: what was scanned, counts, findings, artefacts, unresolved pairs and time."""
    from .report import commit as checkout_commit
    vdds = supplies()
    findings = [finding for result in results for finding in result["findings"]]
    by_kind = {kind: [f for f in findings if f["verdict"] == kind] for kind in VERDICTS}
    temps = sorted({result["temp"] for result in results})
    lines = [f"<!-- Generated by `{command}`; do not edit -->", "", "# VDD monotonicity", "",
             f"Written on commit {checkout_commit()}, {date.today().isoformat()}.", "",
             "You read here whether each arc's delay rises at every step as VDD falls at a fixed "
             f"temperature. The scan takes every arc, input edge and sensitising side state of the "
             f"{len(settings.CELLS)} cells at {len(points)} (input slew, load) "
             f"point{'s' if len(points) > 1 else ''} ({'; '.join(_point_name(p) for p in points)}), "
             f"VDD from {vdds[0]:.2f} V down to {vdds[-1]:.2f} V in "
             f"{settings.MONOTONIC_VDD_STEP_MV} mV steps ({len(vdds)} supplies) and "
             f"{', '.join(f'{t:g}' for t in temps)} C, with the unseen points' input edge "
             f"(blend {settings.JUDGE_BLEND:g}).", "",
             "The solver takes each pair of neighbouring supplies of a row on one shared time grid, "
             "so that the two delays' step errors largely cancel in their difference, and refines "
             "until the difference's step error lies within "
             f"{settings.SHARED_STEP_TARGET * 1e12:g} ps or {settings.SHARED_STEP_SHARE:g} of the "
             "difference. A pair whose D(lower VDD) - D(higher VDD) is zero or negative is run "
             "again in ngspice at both supplies with the unseen points' settings (reltol "
             f"{judge._power(settings.UNSEEN_RELTOL)}, abstol {judge._power(settings.UNSEEN_ABSTOL)} A "
             "and their largest-step rule), at the rule's step and at half of it. ngspice's "
             "difference is resolved when it keeps its sign, moves by less than "
             f"{settings.MONOTONIC_MOVE_SHARE:g} of itself, and the last of the {settings.MONOTONIC_PRINT_DIGITS} "
             "digits that ngspice prints lies within that share of it too. A resolved difference at "
             "or below zero confirms the finding, one above zero makes the pair a solver artefact, "
             "and one that does not settle is listed as unresolved with its figures. The ngspice "
             "delays in the tables are the half-step ones.", "",
             f"Pairs scanned: {sum(r['pairs'] for r in results)}. Findings: "
             f"{len(by_kind['confirmed'])}. Solver artefacts: {len(by_kind['artefact'])}. "
             f"Unresolved: {len(by_kind['unresolved'])}.", "",
             "## Pairs by cell and temperature", "",
             "The least difference is the smallest D(lower) - D(higher) of the cell at that "
             "temperature over all its points, with its estimated step error.", "",
             "| cell | T (C) | rows | pairs | at or below zero | findings | artefacts | unresolved | "
             "least difference (ps) | its step error (ps) | where |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    order = {name: position for position, name in enumerate(settings.CELLS)}
    for result in sorted(results, key=lambda r: (order[r["cell"]], r["temp"])):
        least = min(result["least"], key=lambda entry: entry["difference"])
        counts = [sum(f["verdict"] == kind for f in result["findings"]) for kind in VERDICTS]
        lines.append(f"| {result['cell']} | {result['temp']:g} | {result['rows']} | {result['pairs']} | "
                     f"{len(result['findings'])} | " + " | ".join(str(c) for c in counts)
                     + f" | {_ps(least['difference'])} | {least['error'] * 1e12:.2g} | "
                     f"{EDGE_WORD[least['row']['edge']]} {_arc_text(least['row'])}, "
                     f"{_point_name((least['row']['slew'], least['row']['load']))}, "
                     f"{least['vdd_low']:.2f} to {least['vdd_high']:.2f} V |")
    lines += ["", "## Pairs by point and temperature", "",
              "| slew (ns) | load (fF) | T (C) | pairs | findings | artefacts | unresolved | "
              "least difference (ps) |", "|---|---|---|---|---|---|---|---|"]
    for number, point in enumerate(points):
        for temp in temps:
            chosen = [r for r in results if r["temp"] == temp]
            here = [f for r in chosen for f in r["findings"]
                    if (f["row"]["slew"], f["row"]["load"]) == point]
            counts = [sum(f["verdict"] == kind for f in here) for kind in VERDICTS]
            least = min(r["least"][number]["difference"] for r in chosen)
            lines.append(f"| {point[0] * 1e9:g} | {point[1] * 1e15:g} | {temp:g} | "
                         f"{sum(r['least'][number]['count'] for r in chosen)} | "
                         + " | ".join(str(c) for c in counts) + f" | {_ps(least)} |")
    titles = {"confirmed": ("Findings", "ngspice confirms that the delay does not rise as VDD falls."),
              "artefact": ("Solver artefacts", "The solver's difference is at or below zero, "
                           "ngspice's is above zero and resolved."),
              "unresolved": ("Unresolved", "ngspice's difference does not settle between the "
                             "rule's step and half of it.")}
    for kind in VERDICTS:
        title, text = titles[kind]
        lines += ["", f"## {title}", ""]
        if not by_kind[kind]:
            lines.append("None.")
            continue
        lines += [text, ""] + FINDING_HEADER
        lines += [_finding_line(f) for f in sorted(by_kind[kind], key=lambda f: f["ngspice_difference"])]
    solver_time = sum(r["solver_time"] for r in results)
    ngspice_time = sum(r["ngspice_time"] for r in results)
    lines += ["", "## Time", "",
              f"The stage took {wall:.0f} s on {workers} workers, one job a cell and temperature, "
              f"with a load average of {loads[0]} at the start and {loads[1]} at the end on a "
              f"machine of {os.cpu_count()} cores. Summed over the jobs, the solver took "
              f"{solver_time:.0f} s and ngspice {ngspice_time:.1f} s "
              f"({_count(sum(r['sessions'] for r in results), 'session')}, "
              f"{sum(r['cached'] for r in results)} of them from the cache, "
              f"{_count(sum(r['again'] for r in results), 'point')} run again at a finer step).", "",
              "| cell | T (C) | solver (s) | ngspice (s) |", "|---|---|---|---|"]
    for result in sorted(results, key=lambda r: (order[r["cell"]], r["temp"])):
        lines.append(f"| {result['cell']} | {result['temp']:g} | {result['solver_time']:.1f} | "
                     f"{result['ngspice_time']:.1f} |")
    lines.append("")
    return "\n".join(lines)


def _load_average():
    return " ".join(f"{value:.2f}" for value in os.getloadavg())


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv == ["ci"]:
        points, report, command = settings.MONOTONIC_CI_POINTS, CI_REPORT, "python -m ifvtlut.monotonic ci"
    elif not argv:
        points, report, command = settings.MONOTONIC_POINTS, REPORT, "python -m ifvtlut.monotonic"
    else:
        raise SystemExit(f"monotonic: unknown arguments {argv}; give none or 'ci'")
    started = time.time()
    load_start = _load_average()
    jobs = jobs_of(points)
    workers = min(pool.worker_count(), len(jobs))
    print(f"monotonic: {len(jobs)} jobs (cell and temperature), {len(points)} points, "
          f"{len(supplies())} supplies, {workers} workers, load average {load_start}", flush=True)
    results = pool.run_all(scan_job, jobs, "monotonic",
                           name=lambda job: f"{job[0]} at {job[1]:g} C")
    wall = time.time() - started
    text = report_text(results, command, points, wall, workers, (load_start, _load_average()))
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    if report == CI_REPORT:
        print(text)
    findings = [f for r in results for f in r["findings"]]
    kinds = ", ".join(f"{sum(f['verdict'] == kind for f in findings)} {kind}" for kind in VERDICTS)
    print(f"monotonic: {sum(r['pairs'] for r in results)} pairs, {len(findings)} at or below zero "
          f"in the solver: {kinds}; wrote {report}", flush=True)
    print(f"monotonic: stage time {wall:.0f} s", flush=True)


if __name__ == "__main__":
    main()
