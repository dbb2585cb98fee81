"""Temperature inversion voltages"""
import csv
import math
import sys
import time
from dataclasses import dataclass, field
from datetime import date
from pathlib import Path

import numpy as np

from . import circuit, judge, settings, solver, waveform
from .report import commit as checkout_commit

REPORT = Path("reports/inversion.md")
# Write the solver's and ngspice's f at the checked supplies here, for ifvtlut.plots
CHECKS = Path("build/inversion.csv")
COLD, ROOM, HOT = -40, 25, 125
TEMPS = (COLD, ROOM, HOT)
EDGE_WORD = {1: "rise", -1: "fall"}


class InversionError(RuntimeError):
    """An inversion search that could not be run or read."""


@dataclass
class Row:
    """One arc of a cell with one input edge and one sensitising side state."""
    cell: str
    related: str
    output: str
    edge: int
    side: dict
    output_edge: int = 0
    delays: dict = field(default_factory=dict)     # temp -> (supplies,) s on the scan grid
    slews: dict = field(default_factory=dict)
    order: list = field(default_factory=list)      # (vdd, 'slowest' or 'fastest') of ROOM
    kept_sign: dict = None                         # the ngspice check of a cell with no inversion
    miss: str = ""                                 # the first scan point the solver missed
    f: np.ndarray = None                           # D(hot) - D(cold) on the scan grid, s
    f_error: np.ndarray = None                     # step error of f, s
    crossings: list = field(default_factory=list)  # each a Crossing

    @property
    def name(self):
        side = " ".join(f"{name}={level}" for name, level in sorted(self.side.items()))
        return (f"{self.cell} {self.related} {EDGE_WORD[self.edge]} to {self.output} "
                f"{EDGE_WORD[self.output_edge] if self.output_edge else '?'}"
                f"{', ' + side if side else ''}")


@dataclass
class Crossing:
    """One sign change of f: its grid bracket, the bisected V* and what checks it."""
    grid_low: float
    grid_high: float
    low: float = math.nan
    high: float = math.nan
    halvings: int = 0
    miss: str = ""
    uncertainty: float = math.nan      # V
    spice_error: float = math.nan      # s, the larger error of f at the grid bracket
    slope: float = math.nan            # s/V, of f over the grid bracket
    check: dict = None                 # the ngspice sign check, for the row checked

    @property
    def voltage(self):
        return 0.5 * (self.low + self.high)


def rows_of(cell):
    """Every arc, input edge and sensitising side state of a cell, in arc order."""
    rows = []
    for arc in circuit.arcs(cell):
        for edge in (1, -1):
            for state in arc.side_states:
                rows.append(Row(cell.name, arc.related, arc.output, edge, dict(state)))
    return rows


def stimulus(cell, rows, vdds, shape, slew=None, load=None):
    """One circuit per (row, supply) pair given as parallel lists."""
    slew = settings.INVERSION_SLEW if slew is None else slew
    load = settings.INVERSION_LOAD if load is None else load
    count = len(rows)
    return solver.Stimulus(
        related=np.array([row.related for row in rows], dtype=object), vdd=np.asarray(vdds, dtype=float),
        slew=np.full(count, slew), load=np.full(count, load),
        edge=np.array([row.edge for row in rows]),
        side={name: np.array([row.side.get(name, np.nan) for row in rows], dtype=float)
              for name in cell.inputs}, shape=shape)


def solve(cell, rows, vdds, temps, shape, process="tt"):
    """Delays at each temperature and D(HOT) - D(COLD) with its step error, on one mesh per circuit.

    rows and vdds are parallel lists, one circuit each. Returns ({temp:
    Result}, f, f error, misses), misses holding '' or the solver's reason
    for each circuit, whose f is NaN.
    """
    if COLD not in temps or HOT not in temps:
        raise InversionError(f"temperatures {temps} lack {COLD} or {HOT} C")
    outputs = {row.output for row in rows}
    if len(outputs) != 1:
        raise InversionError(f"{cell.name}: one batch drives one output, not {sorted(outputs)}")
    stim = stimulus(cell, rows, vdds, shape)
    members = [(solver.Network(cell, process, temp), stim) for temp in temps]
    pair = (temps.index(HOT), temps.index(COLD))
    results, (difference, error) = solver.shared_mesh(members, outputs.pop(), differences=[pair])
    misses = [f"the solver missed {vdd:g} V: {text}" if text else "" for vdd, text in zip(vdds, results[0].miss)]
    return dict(zip(temps, results)), difference[0], error[0], misses


def sign_changes(vdds, f):
    """Grid brackets (low, high) of each sign change of f over ascending supplies.

    A value of exactly zero on a grid supply gives the bracket (v, v), and
    the zero counts once. A NaN value fails.
    """
    vdds = np.asarray(vdds, dtype=float)
    f = np.asarray(f, dtype=float)
    if len(vdds) != len(f) or len(vdds) < 2:
        raise InversionError(f"{len(vdds)} supplies and {len(f)} values of f")
    if not np.all(np.diff(vdds) > 0):
        raise InversionError("the scan supplies are not ascending")
    if not np.all(np.isfinite(f)):
        raise InversionError(f"f is not finite at {vdds[~np.isfinite(f)][0]:g} V")
    brackets = []
    for k in range(len(vdds)):
        if f[k] == 0:
            brackets.append((vdds[k], vdds[k]))
        elif k + 1 < len(vdds) and f[k + 1] != 0 and (f[k] > 0) != (f[k + 1] > 0):
            brackets.append((vdds[k], vdds[k + 1]))
    return brackets


def bisect(brackets, evaluate, resolution=None, max_halvings=None):
    """Halve every bracket together until each is within resolution (V).

    brackets is a list of (low, high, f(low), f(high)) with a sign change.
    evaluate(which, supplies) gives (values, misses), f at one supply for
    each open bracket whose position which lists and '' or the reason the
    solver missed it. A missed bracket stops there as a miss. Returns,
    per bracket, (low, high, halvings, miss); a bracket that max_halvings
    do not close is a miss with its last bracket, and a value that is not
    finite fails.
    """
    resolution = settings.INVERSION_RESOLUTION if resolution is None else resolution
    max_halvings = settings.INVERSION_MAX_HALVINGS if max_halvings is None else max_halvings
    state = []
    for low, high, f_low, f_high in brackets:
        if not (math.isfinite(f_low) and math.isfinite(f_high)):
            raise InversionError(f"f is not finite at the bracket {low:g} to {high:g} V")
        if low != high and (f_low > 0) == (f_high > 0) and f_low != 0 and f_high != 0:
            raise InversionError(f"no sign change between {low:g} and {high:g} V")
        state.append([low, high, f_low, f_high, 0])
    missed = [""] * len(state)
    for _ in range(max_halvings):
        open_rows = [k for k, (low, high, *_rest) in enumerate(state)
                     if high - low > resolution and not missed[k]]
        if not open_rows:
            break
        middles = [0.5 * (state[k][0] + state[k][1]) for k in open_rows]
        values, misses = evaluate(open_rows, middles)
        values = np.asarray(values, dtype=float)
        if values.shape != (len(open_rows),) or len(misses) != len(open_rows):
            raise InversionError(f"evaluate gave {values.shape} values and {len(misses)} misses for "
                                 f"{len(open_rows)} supplies")
        for k, middle, value, miss in zip(open_rows, middles, values, misses):
            if miss:
                missed[k] = f"{miss} (halving {state[k][4] + 1})"
                continue
            if not math.isfinite(value):
                raise InversionError(f"f is not finite at {middle:.6g} V")
            low, high, f_low, f_high, count = state[k]
            # Keep the half whose ends differ in sign; a zero closes the bracket on it
            if value == 0:
                state[k] = [middle, middle, value, value, count + 1]
            elif (value > 0) == (f_low > 0) and f_low != 0:
                state[k] = [middle, high, value, f_high, count + 1]
            else:
                state[k] = [low, middle, f_low, value, count + 1]
    found = []
    for (low, high, _f_low, _f_high, count), miss in zip(state, missed):
        if miss:
            found.append((low, high, count, miss))
            continue
        if high - low > resolution:
            miss = (f"bracket {low:.6g} to {high:.6g} V still wider than {resolution * 1e3:g} mV "
                    f"after {count} halvings")
        found.append((low, high, count, miss))
    return found


def temperature_order(delays, vdds, temps=TEMPS):
    """Where ROOM is the slowest or fastest of the three temperatures: [(vdd, 'slowest' or 'fastest')]."""
    marks = []
    for k, vdd in enumerate(vdds):
        values = {temp: delays[temp][k] for temp in temps}
        if not all(math.isfinite(value) for value in values.values()):
            raise InversionError(f"a delay at {vdd:g} V is not finite")
        others = [values[temp] for temp in temps if temp != ROOM]
        if values[ROOM] > max(others):
            marks.append((vdd, "slowest"))
        elif values[ROOM] < min(others):
            marks.append((vdd, "fastest"))
    return marks


def uncertainty(spice_errors, f_low, f_high, low, high):
    """V*'s uncertainty (V): the larger error of f against ngspice over f's slope across the bracket."""
    slope = (f_high - f_low) / (high - low)
    error = max(abs(value) for value in spice_errors)
    if slope == 0 or not math.isfinite(slope):
        raise InversionError(f"f has no slope between {low:g} and {high:g} V")
    return error / abs(slope), error, slope


def slower(f):
    """The slower temperature's word for a value of f = D(HOT) - D(COLD)."""
    return f"{HOT} C" if f > 0 else f"{COLD} C"


# ngspice

def spice_points(rows, vdds, temps, delays):
    """judge points for each (row, supply) pair at each temperature, with the solver's figures."""
    points = []
    for row, vdd, figures in zip(rows, vdds, delays):
        for temp in temps:
            delay, slew = figures[temp]
            points.append({"cell": row.cell, "related": row.related, "output": row.output,
                           "side": row.side, "edge": row.edge, "vdd": float(vdd), "temp": temp,
                           "slew": settings.INVERSION_SLEW, "load": settings.INVERSION_LOAD,
                           "solver_delay": delay, "solver_slew": slew, "output_edge": row.output_edge})
    return points


def spice_f(points, shape, runner, title, step_scale=1.0):
    """ngspice's D(HOT) - D(COLD) for consecutive (HOT, COLD) point pairs, one session.

    Each point runs at a fixed share of the judge's largest step, since f
    is a small difference of two delays.
    """
    keyed = []
    for key, point in enumerate(points):
        step = judge.largest_step(point["solver_delay"], point["solver_slew"]) * settings.INVERSION_STEP_SHARE
        keyed.append((str(key), {**point, "step": step * step_scale}))
    text = judge.session_deck("tt", points[0]["temp"], keyed, shape, title)
    values, _ = runner(text, [key for key, _ in keyed])
    delays = [values[str(key)][0] for key in range(len(points))]
    if len(delays) % 2:
        raise InversionError("ngspice points do not come in pairs")
    return [delays[k] - delays[k + 1] for k in range(0, len(delays), 2)], delays


def _runner(run_dir, name):
    def run(text, keys):
        return judge.run_session(text, keys, run_dir, name=name)
    return run


# One cell

def cell_job(job):
    """Scan, bisect and judge every row of one cell."""
    from . import pool
    cell_name = job
    started = time.time()
    cell = circuit.read_cell(cell_name)
    shape = waveform.judge_shape()
    rows = rows_of(cell)
    vdds = sorted(settings.GRID_VDD)
    pairs = [(row, vdd) for row in rows for vdd in vdds]
    results, f, f_error, misses = solve(cell, [row for row, _ in pairs], [vdd for _, vdd in pairs], TEMPS,
                                        shape)
    count = len(vdds)
    for number, row in enumerate(rows):
        part = slice(number * count, (number + 1) * count)
        row.output_edge = int(results[TEMPS[0]].output_edge[part][0])
        row.delays = {temp: results[temp].delay[part] for temp in TEMPS}
        row.slews = {temp: results[temp].slew[part] for temp in TEMPS}
        row.f, row.f_error = f[part], f_error[part]
        # Keep a row the solver missed anywhere out of the search, as a miss
        row.miss = next((text for text in misses[part] if text), "")
        if row.miss:
            continue
        row.order = temperature_order(row.delays, vdds)
        row.crossings = [Crossing(low, high) for low, high in sign_changes(vdds, row.f)]
    print(f"inversion: {cell_name}: scan of {len(rows)} rows at {count} supplies "
          f"({time.time() - started:.1f} s)", flush=True)

    # Bisect every bracket of the cell together
    open_items = [(row, crossing) for row in rows for crossing in row.crossings]
    brackets = []
    for row, crossing in open_items:
        low, high = vdds.index(crossing.grid_low), vdds.index(crossing.grid_high)
        brackets.append((crossing.grid_low, crossing.grid_high, row.f[low], row.f[high]))

    def evaluate(which, supplies):
        _, values, _, missed = solve(cell, [open_items[k][0] for k in which], supplies, (COLD, HOT), shape)
        return values, missed
    found = bisect(brackets, evaluate)
    for (row, crossing), (low, high, halvings, miss) in zip(open_items, found):
        crossing.low, crossing.high, crossing.halvings, crossing.miss = low, high, halvings, miss
    print(f"inversion: {cell_name}: {len(open_items)} brackets bisected ({time.time() - started:.1f} s)",
          flush=True)

    # Judge f at each grid bracket's supplies in ngspice
    run_dir = pool.run_folder()
    judged = [(row, crossing) for row, crossing in open_items]
    if judged:
        points, where = [], []
        for row, crossing in judged:
            for supply in sorted({crossing.grid_low, crossing.grid_high}):
                k = vdds.index(supply)
                figures = {temp: (row.delays[temp][k], row.slews[temp][k]) for temp in (HOT, COLD)}
                points += spice_points([row], [supply], (HOT, COLD), [figures])
                where.append((row, crossing, k))
        spice, _ = spice_f(points, shape, _runner(run_dir, "bracket"), f"Inversion brackets of {cell_name}")
        errors = {}
        for (row, crossing, k), value in zip(where, spice):
            errors.setdefault(id(crossing), []).append(row.f[k] - value)
        for row, crossing in judged:
            low, high = vdds.index(crossing.grid_low), vdds.index(crossing.grid_high)
            if low == high:
                # Take the neighbouring grid supplies' slope at a zero on the grid
                low, high = max(low - 1, 0), min(high + 1, count - 1)
            crossing.uncertainty, crossing.spice_error, crossing.slope = uncertainty(
                errors[id(crossing)], row.f[low], row.f[high], vdds[low], vdds[high])

    # Check the sign change of one row in ngspice around V*, or, where no
    # row inverts, the sign where f comes nearest to zero
    candidates = [(row, crossing) for row, crossing in open_items if not crossing.miss]
    if candidates:
        row, crossing = candidates[0]
        crossing.check = check_sign(cell, row, crossing, shape, run_dir)
    elif not open_items:
        nearest = [(abs(row.f[k]), number, k) for number, row in enumerate(rows) if not row.miss
                   for k in range(count)]
        if nearest:
            _, number, k = min(nearest)
            rows[number].kept_sign = check_kept_sign(rows[number], vdds[k], k, shape, run_dir)
    print(f"inversion: {cell_name}: done ({time.time() - started:.1f} s)", flush=True)
    return rows


def check_sign(cell, row, crossing, shape, run_dir):
    """ngspice's f at V* - window and V* + window, against the solver's slower temperature there."""
    window = settings.INVERSION_CHECK_WINDOW
    supplies = [round(crossing.voltage - window, 6), round(crossing.voltage + window, 6)]
    temps = (COLD, HOT)
    results, f, _, misses = solve(cell, [row, row], supplies, temps, shape)
    if any(misses):
        return {"supplies": supplies, "passed": False, "miss": "; ".join(text for text in misses if text)}
    figures = [{temp: (results[temp].delay[k], results[temp].slew[k]) for temp in temps} for k in range(2)]
    points = spice_points([row, row], supplies, (HOT, COLD), figures)
    spice, delays = spice_f(points, shape, _runner(run_dir, "check"), f"Inversion check of {row.name}")
    # Run again at half the step: the check's sign must not move
    finer, _ = spice_f(points, shape, _runner(run_dir, "finer"), f"Inversion check of {row.name}, half step",
                       step_scale=0.5)
    passed = (spice[0] != 0 and spice[1] != 0 and (spice[0] > 0) != (spice[1] > 0)
              and (spice[0] > 0) == (f[0] > 0) and (spice[1] > 0) == (f[1] > 0)
              and all((a > 0) == (b > 0) for a, b in zip(spice, finer)))
    return {"supplies": supplies, "solver": list(f), "spice": spice, "finer": finer, "passed": passed,
            "delays": delays}


def check_kept_sign(row, vdd, k, shape, run_dir):
    """ngspice's f at the grid supply where the solver's f comes nearest to zero, with both step shares."""
    figures = {temp: (row.delays[temp][k], row.slews[temp][k]) for temp in (HOT, COLD)}
    points = spice_points([row], [vdd], (HOT, COLD), [figures])
    spice, _ = spice_f(points, shape, _runner(run_dir, "kept"), f"Inversion sign of {row.name}")
    finer, _ = spice_f(points, shape, _runner(run_dir, "kept_finer"), f"Inversion sign of {row.name}, half step",
                       step_scale=0.5)
    solver_f = row.f[k]
    passed = all(value != 0 and (value > 0) == (solver_f > 0) for value in spice + finer)
    return {"supply": vdd, "solver": solver_f, "spice": spice[0], "finer": finer[0], "passed": passed}


def worst_state(rows, row, vdds, vdd):
    """Whether row has the largest delay at ROOM among its arc's states at the grid supply nearest vdd."""
    k = int(np.argmin(np.abs(np.asarray(vdds) - vdd)))
    same = [other for other in rows if (other.cell, other.related, other.edge, other.output_edge)
            == (row.cell, row.related, row.edge, row.output_edge)]
    return max(same, key=lambda other: other.delays[ROOM][k]) is row


# Misses and signoff/pending

def miss_key(row):
    side = ",".join(f"{name}={level}" for name, level in sorted(row.side.items()))
    return (f"ifvtlut:inversion:{row.cell}/{row.related}-{row.output}/{EDGE_WORD[row.edge]}"
            + (f"/{side}" if side else ""))


def listed_keys(pending_text):
    """The inversion keys that a signoff/pending text lists."""
    keys = set()
    for line in pending_text.splitlines():
        word = line.split(" ", 1)[0]
        if word.startswith("ifvtlut:inversion:"):
            keys.add(word)
    return keys


# Report

def _ps(value):
    return f"{value * 1e12:+.3f}"


def _mv(value):
    return f"{value * 1e3:.2f}"


def report_text(cells_rows, command, wall):
    """reports/inversion.md text."""
    vdds = sorted(settings.GRID_VDD)
    lines = [f"<!-- Generated by {command}; do not edit. -->", "", "# Temperature inversion", "",
             f"You find here, for every arc, input edge and side state of the six cells, the supply V* "
             f"where f(V) = D(V, {HOT} C) - D(V, {COLD} C) changes sign, at the reference point "
             f"({settings.INVERSION_SLEW * 1e9:g} ns input, {settings.INVERSION_LOAD * 1e15:g} fF). "
             f"The solver finds it on the VDD grid and bisects each bracket to "
             f"{settings.INVERSION_RESOLUTION * 1e3:g} mV. doc/method.rst gives the method.", "",
             f"Run: `{command}` on commit {checkout_commit()}, {date.today().isoformat()}, {wall:.0f} s.", "",
             "## Inversion voltages", "",
             "The uncertainty is the larger error of f against ngspice at the two grid supplies around V*, "
             "over f's slope between them. The tables' state is yes where the row's side state gives its arc "
             f"and input edge the largest delay at {ROOM} C at the grid supply nearest V*, the state that "
             "the Liberty tables take there.", "",
             "| arc and side state | V* (V) | uncertainty (mV) | f error against ngspice (ps) | "
             "slope of f (ps/mV) | slower below | slower above | tables' state |",
             "|---|---|---|---|---|---|---|---|"]
    none, misses, checks, orders = [], [], [], []
    solver_misses = []
    for rows in cells_rows:
        for row in rows:
            if row.miss:
                solver_misses.append(row)
                continue
            if not row.crossings:
                none.append(row)
            for crossing in row.crossings:
                if crossing.miss:
                    misses.append((row, crossing))
                    continue
                low = vdds.index(crossing.grid_low)
                high = vdds.index(crossing.grid_high)
                taken = "yes" if worst_state(rows, row, vdds, crossing.voltage) else "no"
                lines.append(f"| {row.name} | {crossing.voltage:.4f} | {_mv(crossing.uncertainty)} | "
                             f"{crossing.spice_error * 1e12:.3f} | {crossing.slope * 1e12 / 1e3:+.4f} | "
                             f"{slower(row.f[low])} | {slower(row.f[high])} | {taken} |")
                if crossing.check is not None and "miss" not in crossing.check:
                    checks.append((row, crossing))
            for vdd, word in row.order:
                orders.append((row, vdd, word))
    lines += ["", "## No inversion between 0.5 V and 1.8 V", "",
              "f keeps one sign over the whole grid for these. That is a result, not a miss.", "",
              "| arc and side state | slower temperature | f at 0.5 V (ps) | f at 1.8 V (ps) |",
              "|---|---|---|---|"]
    for row in none:
        lines.append(f"| {row.name} | {slower(row.f[0])} | {_ps(row.f[0])} | {_ps(row.f[-1])} |")
    lines += ["", "## ngspice sign check", "",
              f"For one arc of each cell with an inversion, ngspice's f must change sign between "
              f"V* - {settings.INVERSION_CHECK_WINDOW * 1e3:g} mV and V* + "
              f"{settings.INVERSION_CHECK_WINDOW * 1e3:g} mV with the same temperature slower on each "
              f"side as the solver, at the judge's step share {settings.INVERSION_STEP_SHARE:g} and at half "
              f"of it.", "",
              "| arc and side state | V* (V) | supply (V) | solver f (ps) | ngspice f (ps) | "
              "ngspice f, half step (ps) | result |",
              "|---|---|---|---|---|---|---|"]
    for row, crossing in checks:
        check = crossing.check
        for k in range(2):
            result = ("passed" if check["passed"] else "missed") if k == 0 else ""
            lines.append(f"| {row.name if k == 0 else ''} | {crossing.voltage:.4f} | {check['supplies'][k]:.4f} | "
                         f"{_ps(check['solver'][k])} | {_ps(check['spice'][k])} | {_ps(check['finer'][k])} | "
                         f"{result} |")
    kept = [row for rows in cells_rows for row in rows if row.kept_sign is not None]
    if kept:
        lines += ["", f"A cell with no inversion is checked where its f comes nearest to zero: ngspice must "
                  f"give f the solver's sign there at both steps.", "",
                  "| arc and side state | supply (V) | solver f (ps) | ngspice f (ps) | "
                  "ngspice f, half step (ps) | result |", "|---|---|---|---|---|---|"]
        for row in kept:
            check = row.kept_sign
            lines.append(f"| {row.name} | {check['supply']:g} | {_ps(check['solver'])} | {_ps(check['spice'])} | "
                         f"{_ps(check['finer'])} | {'passed' if check['passed'] else 'missed'} |")
    if misses or solver_misses:
        lines += ["", "## Misses", "", "These keep no value and stand in `signoff/pending`.", "",
                  "| arc and side state | bracket (V) | reason |", "|---|---|---|"]
        lines += [f"| {row.name} | {c.low:.6g} to {c.high:.6g} | {c.miss} |" for row, c in misses]
        lines += [f"| {row.name} | scan | {row.miss} |" for row in solver_misses]
    lines += ["", f"## Where {ROOM} C is the slowest or the fastest", "",
              f"Grid supplies where the delay at {ROOM} C lies outside the delays at {COLD} and {HOT} C.", "",
              "| arc and side state | slowest at (V) | fastest at (V) |", "|---|---|---|"]
    by_row = {}
    for row, vdd, word in orders:
        by_row.setdefault(id(row), (row, {"slowest": [], "fastest": []}))[1][word].append(vdd)
    for row, words in by_row.values():
        lines.append(f"| {row.name} | {', '.join(f'{v:g}' for v in words['slowest']) or '-'} | "
                     f"{', '.join(f'{v:g}' for v in words['fastest']) or '-'} |")
    if not by_row:
        lines.append(f"| none | - | - |")
    return "\n".join(lines) + "\n"


def write_checks(cells_rows, path=CHECKS):
    """One row per checked supply: the solver's f and ngspice's at both steps, in ps."""
    rows_out = []
    for rows in cells_rows:
        for row in rows:
            for crossing in row.crossings:
                check = crossing.check
                if check is None or "miss" in check:
                    continue
                for k in range(2):
                    rows_out.append([row.cell, row.name, "sign", f"{crossing.voltage:.6f}",
                                     f"{check['supplies'][k]:.6f}", f"{check['solver'][k] * 1e12:.9g}",
                                     f"{check['spice'][k] * 1e12:.9g}", f"{check['finer'][k] * 1e12:.9g}",
                                     int(check["passed"])])
            kept = row.kept_sign
            if kept is not None:
                rows_out.append([row.cell, row.name, "kept", "", f"{kept['supply']:.6f}",
                                 f"{kept['solver'] * 1e12:.9g}", f"{kept['spice'] * 1e12:.9g}",
                                 f"{kept['finer'] * 1e12:.9g}", int(kept["passed"])])
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "arc", "check", "v_star", "supply", "solver_f_ps", "ngspice_f_ps",
                         "ngspice_half_step_f_ps", "passed"])
        writer.writerows(rows_out)


def failures(cells_rows):
    """(key, text) of each miss: an open bracket or a missed ngspice check."""
    found = []
    for rows in cells_rows:
        for row in rows:
            if row.miss:
                found.append((miss_key(row), f"{row.name}: {row.miss}"))
            for crossing in row.crossings:
                if crossing.miss:
                    found.append((miss_key(row), f"{row.name}: {crossing.miss}"))
                check = crossing.check
                if check is not None and "miss" in check:
                    found.append((miss_key(row), f"{row.name}: the ngspice check's solver points: {check['miss']}"))
                elif check is not None and not check["passed"]:
                    found.append((miss_key(row), (
                        f"{row.name}: ngspice f {_ps(check['spice'][0])} and {_ps(check['spice'][1])} ps "
                        f"(half step {_ps(check['finer'][0])} and {_ps(check['finer'][1])} ps) at "
                        f"{check['supplies'][0]:g} and {check['supplies'][1]:g} V against the solver's "
                        f"{_ps(check['solver'][0])} and {_ps(check['solver'][1])} ps")))
            kept = row.kept_sign
            if kept is not None and not kept["passed"]:
                found.append((miss_key(row), (
                    f"{row.name}: ngspice f {_ps(kept['spice'])} ps (half step {_ps(kept['finer'])} ps) at "
                    f"{kept['supply']:g} V against the solver's {_ps(kept['solver'])} ps")))
    return found


def main(argv=None):
    from . import pool
    argv = sys.argv[1:] if argv is None else argv
    output = Path(argv[0]) if argv else REPORT
    pending_path = Path("signoff/pending")
    if not pending_path.is_file():
        raise InversionError(f"{pending_path} missing")
    listed = listed_keys(pending_path.read_text())
    started = time.time()
    print(f"inversion: {len(settings.CELLS)} cells on {pool.worker_count()} workers", flush=True)
    cells_rows = pool.run_all(cell_job, list(settings.CELLS), "inversion", name=str)
    wall = time.time() - started
    command = "python -m ifvtlut.inversion" + (f" {output}" if argv else "")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(report_text(cells_rows, command, wall))
    write_checks(cells_rows)
    print(f"inversion: wrote {output}", flush=True)
    found = failures(cells_rows)
    status = 0
    for key, text in found:
        word = "listed" if key in listed else "MISS, not in signoff/pending"
        print(f"inversion: {word}: {key}: {text}", flush=True)
        status |= key not in listed
    # Fail on a listed miss that no longer misses
    for key in sorted(listed - {key for key, _ in found}):
        print(f"inversion: STALE: {key} is listed in {pending_path} but does not miss", flush=True)
        status = 1
    print(f"inversion: done in {wall:.0f} s", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
