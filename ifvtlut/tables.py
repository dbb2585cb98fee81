"""Index choice, table build and corner libraries"""
import bisect
import itertools
import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cellgen, circuit, kit, liberty, settings, solver, waveform
from .index import ProbeMiss, geometric, probe_slews, side_levels

BUILD = Path("build")


def _when(levels):
    return "&".join(name if level else f"!{name}" for name, level in levels)


def _state_text(state):
    return " ".join(f"{name}={level}" for name, level in state)


REFINE_TARGET = 0.4          # midpoint interpolation error, share of the 5 % or 2 ps bound
REFINE_MAX_POINTS = 64       # index points an axis, as many as the Liberty writer takes
REFINE_MAX_ROUNDS = 40       # refinement rounds, each a halving or an end of the slew axis
REFINE_END_PARTS = 8         # parts an interval may need alone before the slew axis ends below it
# Search for max_capacitance: aim just inside max_transition, and end the
# search within 2 % of it or after this many solved loads
RANGE_SLEW_AIM = 0.995
RANGE_SLEW_CLOSE = 0.98
RANGE_SEARCH_STEPS = 8
FLOOR_INPUTS = 4             # inputs of the set's largest pin capacitance each cell must drive


class PointSolver:
    """Solves (slew, load) points of every arc of one cell at one corner, once each.

    For each point and arc it keeps, per output edge, the worst delay over
    input edges and side states with that state's slew and energy, and the
    charge each input draws up to its 50 % point.

    The first call solves every input edge and side state. Once `prune` is
    called, a later point solves, for each arc, only the (input edge, side
    state) pairs that gave the worst delay or the worst slew at the solved
    points around it, the nearest below and above on each axis; where none
    is solved, those that were worst anywhere before `prune`. A state can
    be worst between two points and at neither only where it lies close to
    the states that are worst there.
    """

    def __init__(self, network, cell, corner, shape):
        self.network, self.cell, self.corner, self.shape = network, cell, corner, shape
        self.arcs = circuit.arcs(cell)
        self.cache = {}
        self.half_charges = {}
        self.misses = []
        self.capped = {}         # (slew, load) -> the step-cap text of its first capped row
        self.complete = set()    # pairs solved at every input edge and side state
        self.worst = {}          # pair -> {(arc, output word, kind): (input edge, state)}
        self.needed = None       # arc -> set of (input edge, state), None for all
        self.range_ends = []     # where and why the refinement ended the slew axis

    def prune(self):
        """Keep, for each arc, the input edges and states that were ever worst."""
        needed = {a: set() for a in range(len(self.arcs))}
        for records in self.worst.values():
            for (a, _, _), choice in records.items():
                needed[a].add(choice)
        self.needed = needed

    def _around(self, pair):
        """Per arc, the (input edge, state) choices worst at the solved points around pair."""
        def nearest(values, value):
            k = bisect.bisect_left(values, value)
            if k < len(values) and values[k] == value:
                return [value]
            return values[max(k - 1, 0):k + 1]
        slews = sorted({point[0] for point in self.worst})
        loads = sorted({point[1] for point in self.worst})
        found = {a: set() for a in range(len(self.arcs))}
        for point in itertools.product(nearest(slews, pair[0]), nearest(loads, pair[1])):
            for (a, _, _), choice in self.worst.get(point, {}).items():
                found[a].add(choice)
        return found

    def _rows(self, todo, every_state=False):
        rows = []
        for pair in todo:
            around = self._around(pair) if self.needed is not None and not every_state else None
            for a, arc in enumerate(self.arcs):
                allowed = (around[a] or self.needed[a]) if around is not None else None
                for edge in (1, -1):
                    for state in arc.side_states:
                        if allowed is None or (edge, state) in allowed:
                            rows.append((pair, edge, a, state))
        return rows

    def solve(self, pairs, every_state=False):
        """Solve the pairs not yet solved; every_state solves them at every edge and state."""
        done = self.complete if every_state else set(self.cache)
        todo = sorted(set(pairs) - done)
        if not todo:
            return
        results = {pair: {} for pair in todo}
        # Drop the charges of a pair solved again, so that none counts twice
        for key in [key for key in self.half_charges if key[2] in results]:
            del self.half_charges[key]
        # Solve every arc, edge and side state of the cell in one batch
        rows = self._rows(todo, every_state or self.needed is None)
        stimulus = solver.Stimulus(
            related=np.array([self.arcs[a].related for _, _, a, _ in rows], dtype=object),
            vdd=np.full(len(rows), self.corner.vdd),
            slew=np.array([pair[0] for pair, _, _, _ in rows]),
            load=np.array([pair[1] for pair, _, _, _ in rows]),
            edge=np.array([edge for _, edge, _, _ in rows]),
            side=side_levels([state for _, _, _, state in rows], self.cell.inputs), shape=self.shape)
        result = solver.transient(self.network, stimulus, self.arcs[0].output)
        missed = result.miss != ""
        capped = missed & np.asarray(result.capped if result.capped is not None
                                     else np.zeros(len(rows), dtype=bool))
        # Record step-cap points apart, since they end the range and are no cell miss
        for position in np.flatnonzero(capped):
            self.capped.setdefault(rows[position][0], f"{self.arcs[rows[position][2]].related}->"
                                   f"{self.arcs[rows[position][2]].output}: {result.miss[position]}")
        for a, arc in enumerate(self.arcs):
            mine = np.array([row[2] == a for row in rows]) & ~capped
            if (missed & mine).any():
                self.misses.append(f"{arc.related}->{arc.output}: {(missed & mine).sum()} of "
                                   f"{mine.sum()} points missed, first: {result.miss[missed & mine][0]}")
        for position, (pair, edge, arc_index, state) in enumerate(rows):
            if missed[position]:
                continue
            arc = self.arcs[arc_index]
            self.half_charges.setdefault((arc.related, edge, pair), []).append(
                result.input_charge_half[position])
            word = "rise" if result.output_edge[position] > 0 else "fall"
            key = (arc_index, word)
            text = _state_text(state)
            label = (f"{text}, " if text else "") + f"input {'rise' if edge > 0 else 'fall'}"
            best = results[pair].get(key)
            delay, slew, energy = (result.delay[position], result.slew[position],
                                   result.energy[position])
            worst = self.worst.setdefault(pair, {})
            # Take the worst over input edges and side states
            if best is None or delay > best[0]:
                results[pair][key] = (delay, max(slew, best[1]) if best else slew, energy, label)
                worst[(arc_index, word, "delay")] = (edge, state)
            if best is None or slew > best[1]:
                worst[(arc_index, word, "slew")] = (edge, state)
                if best is not None and delay <= best[0]:
                    results[pair][key] = (best[0], slew, best[2], best[3])
        self.cache.update(results)
        if every_state or self.needed is None:
            self.complete.update(results)

    def grid(self, slews, loads):
        """Tables per (arc index, output edge) on slews x loads, in s and J."""
        self.solve([(s, l) for s in slews for l in loads])
        found = {}
        keys = set().union(*(self.cache[(s, l)].keys() for s in slews for l in loads))
        for key in keys:
            delay = np.full((len(slews), len(loads)), np.nan)
            slew, energy = delay.copy(), delay.copy()
            votes = {}
            for i, s in enumerate(slews):
                for j, l in enumerate(loads):
                    item = self.cache[(s, l)].get(key)
                    if item is None:
                        continue
                    delay[i, j], slew[i, j], energy[i, j] = item[:3]
                    votes[item[3]] = votes.get(item[3], 0) + 1
            if not (np.isfinite(delay).all() and np.isfinite(slew).all()):
                self.misses.append(f"arc {key}: table incomplete")
                continue
            found[key] = {"delay": delay, "slew": slew, "energy": energy,
                          "state": max(votes, key=votes.get)}
        return found


def _midpoints(axis):
    return [0.5 * (low + high) for low, high in zip(axis[:-1], axis[1:])]


def _interpolation_ratio(coarse, fine, along, where):
    """Error of linear interpolation at midpoints, as a share of the arc bound.

    coarse holds tables on the axes, fine the solved values at midpoints
    along axis 0 (slew), 1 (load) or both (None). where(i, j) gives the
    (slew, load) of midpoint (i, j). Returns the ratio at each midpoint and
    the worst midpoint as a dict.
    """
    worst, top = None, None
    for key, tables in coarse.items():
        for kind in ("delay", "slew"):
            grid = tables[kind]
            if along == 0:
                guess = 0.5 * (grid[:-1, :] + grid[1:, :])
            elif along == 1:
                guess = 0.5 * (grid[:, :-1] + grid[:, 1:])
            else:
                guess = 0.25 * (grid[:-1, :-1] + grid[1:, :-1] + grid[:-1, 1:] + grid[1:, 1:])
            solved = fine[key][kind]
            bound = np.maximum(settings.UNSEEN_DELAY_PCT / 100 * np.abs(solved),
                               settings.UNSEEN_DELAY_PS * 1e-12)
            ratio = np.abs(guess - solved) / bound
            worst = ratio if worst is None else np.maximum(worst, ratio)
            i, j = np.unravel_index(int(np.argmax(ratio)), ratio.shape)
            if top is None or ratio[i, j] > top["ratio"]:
                slew, load = where(i, j)
                top = {"ratio": float(ratio[i, j]), "arc": key, "kind": kind, "slew": slew,
                       "load": load, "table": float(guess[i, j]), "solver": float(solved[i, j])}
    return worst, top


def _choose(ratios):
    """The intervals whose midpoint passes the target, to be halved.

    Halving, rather than cutting into as many parts as the error's square
    law asks for, keeps the solver's own scatter near a zero-crossing delay
    from adding points that the curve does not need, and the new points
    are the midpoints already solved.
    """
    return ratios > REFINE_TARGET


def _split(axis, chosen):
    """The axis with the midpoint of each chosen interval added."""
    return sorted(axis + [middle for middle, split in zip(_midpoints(axis), chosen) if split])


def _miss_text(top, cap):
    """A refinement miss with its measured interpolation error."""
    error = top["table"] - top["solver"]
    arc_index, edge = top["arc"]
    share = f"{100 * error / abs(top['solver']):+.2f} %" if top["solver"] else "at zero"
    return (f"index refinement ended with its target unmet: arc {arc_index} {edge} {top['kind']} "
            f"between index points at ({top['slew'] * 1e9:.4g} ns, {top['load'] * 1e15:.4g} fF): "
            f"table {top['table'] * 1e12:.4g} ps, solver {top['solver'] * 1e12:.4g} ps "
            f"({share}, {error * 1e12:+.3g} ps), "
            f"{top['ratio']:.2f} of the 5 % or 2 ps bound, target {REFINE_TARGET:g}, "
            f"cap {cap} points an axis")


def points_needed(axis, ratios):
    """Points an axis needs if each interval's error falls with its width squared.

    Each interval whose midpoint misses is cut into sqrt(ratio / target)
    parts, and at least two. Linear interpolation of a smooth curve errs by
    the square of the width. Where a delay bends sharply or crosses zero it
    falls slower: at tt_125C_0v50 the worst ratio of ifvt_inv_1 went 67,
    37, 30 and 10 over four halvings, where the square law gives 67, 17, 4
    and 1. Once this estimate passes the cap, the refinement ends the slew
    axis or, on a stated range, stops with a miss, before it solves a grid
    of that size. The estimate is not a bound:
    where a midpoint sat on a sharp bend the error can fall faster, and
    ifvt_inv_1 at tt_125C_0v70 stopped with 74 points estimated where
    halving on to the cap met the target with 55 points (grid run of
    commit c73a6c9).
    """
    parts = np.maximum(np.ceil(np.sqrt(np.asarray(ratios) / REFINE_TARGET)), 1)
    parts = np.where(np.asarray(ratios) > REFINE_TARGET, np.maximum(parts, 2), 1)
    return int(len(axis) + (parts - 1).sum())


def _by_axis(ratio_slew, ratio_load, ratio_centre):
    """The worst midpoint ratio of each slew and each load interval.

    A centre miss that neither axis explains is charged to the axis whose
    edges of that cell miss more: bilinear interpolation is exact for the
    cross term, so the centre's error is the two axes' errors added.
    """
    by_slew = ratio_slew.max(axis=1)
    by_load = ratio_load.max(axis=0)
    unexplained = np.where((by_slew[:, None] <= REFINE_TARGET)
                           & (by_load[None, :] <= REFINE_TARGET), ratio_centre, 0.0)
    slew_edges = ratio_slew[:, :-1] + ratio_slew[:, 1:]
    load_edges = ratio_load[:-1, :] + ratio_load[1:, :]
    to_slew = slew_edges >= load_edges
    by_slew = np.maximum(by_slew, np.where(to_slew, unexplained, 0.0).max(axis=1))
    by_load = np.maximum(by_load, np.where(to_slew, 0.0, unexplained).max(axis=0))
    return by_slew, by_load


def fitting_prefix(slews, loads, ratio_slew, ratio_load, ratio_centre, cap):
    """The last slew index k such that slews[:k + 1] needs at most cap points on both axes.

    The ratios are those of the whole axes; a prefix keeps the slew
    intervals below k and the load intervals of the rows up to k. Returns
    None where not even the first slew interval fits.
    """
    for k in range(len(slews) - 1, 0, -1):
        by_slew, by_load = _by_axis(ratio_slew[:k], ratio_load[:k + 1], ratio_centre[:k])
        if (points_needed(slews[:k + 1], by_slew) <= cap
                and points_needed(loads, by_load) <= cap):
            return k
    return None


def hopeless_end(ratio_slew, ratio_load, ratio_centre):
    """The last slew index below the first interval or row that halving cannot fix in time.

    An interval whose midpoint misses by more than REFINE_END_PARTS squared
    times the target would need that many parts on its own, where a delay
    crosses zero the error falls slower than the square law says, and the
    refinement would spend its cap there. Returns None where no interval is
    that far off.
    """
    limit = REFINE_TARGET * REFINE_END_PARTS ** 2
    ends = [i for i in range(ratio_slew.shape[0])
            if ratio_slew[i].max() > limit or ratio_centre[i].max() > limit]
    # End below a row whose load intervals miss that far, since the row itself goes
    ends += [i - 1 for i in range(ratio_load.shape[0]) if ratio_load[i].max() > limit]
    return min(ends) if ends else None


def _capped_in(points, slews, loads):
    """The least slew of a step-cap point inside the axes, with its text, or None."""
    inside = [(pair[0], pair, text) for pair, text in points.capped.items()
              if slews[0] <= pair[0] <= slews[-1] and loads[0] <= pair[1] <= loads[-1]]
    return min(inside) if inside else None


def _end_below_cap(points, slews, loads, fixed):
    """The slew axis ended below its least step-cap point, or None after a miss.

    The search covers the axes' points and the midpoints between them.
    """
    found = _capped_in(points, slews, loads)
    if found is None:
        return slews
    slew, pair, text = found
    where = f"({pair[0] * 1e9:.4g} ns, {pair[1] * 1e15:.4g} fF)"
    if fixed:
        points.misses.append(f"a point inside the stated range passes the step cap at {where}: {text}")
        return None
    kept = [value for value in slews if value < slew]
    if len(kept) < 2:
        points.misses.append(f"no slew interval is held: the step cap is passed at {where}: {text}")
        return None
    points.range_ends.append({"slew": kept[-1], "reason": f"step cap at {where}: {text}"})
    print(f"tables: {points.cell.name} at {points.corner.name}: slew axis ends at "
          f"{kept[-1] * 1e9:.4g} ns below a step-cap point at {where}", flush=True)
    return kept


def refine_axes(points, slews, loads, cap=None, fixed=False):
    """Add index points until linear interpolation at every midpoint is close.

    signoff checks one point between index points; linear interpolation on
    a 7-point geometric axis can miss it by 8 % where the slew reacts to a
    slow input. Each round solves the midpoints of every interval and
    halves the intervals whose midpoint error passes REFINE_TARGET.

    Where the axes would need more than cap points, or a point passes the
    solver's step cap, the slew axis ends below: at the longest prefix
    whose estimate fits the cap, or below the capped point, and
    points.range_ends records where and why. With fixed, the axes are a
    stated range and either is a miss in points.misses instead.
    """
    cap = cap or REFINE_MAX_POINTS
    for _ in range(REFINE_MAX_ROUNDS):
        points.solve([(s, l) for s in slews for l in loads])
        slews = _end_below_cap(points, slews, loads, fixed)
        if slews is None:
            return None, loads, {}
        coarse = points.grid(slews, loads)
        if points.misses:
            return slews, loads, coarse
        # Solve later points at the edges and states that were worst on the first grid
        if points.needed is None:
            points.prune()
        mid_slews, mid_loads = _midpoints(slews), _midpoints(loads)
        points.solve([(s, l) for s in mid_slews for l in loads]
                     + [(s, l) for s in slews for l in mid_loads]
                     + [(s, l) for s in mid_slews for l in mid_loads])
        # Start the round again on a shorter axis after a capped midpoint
        shorter = _end_below_cap(points, slews, loads, fixed)
        if shorter is None:
            return None, loads, {}
        if shorter[-1] < slews[-1]:
            slews = shorter
            continue
        along_slew = points.grid(mid_slews, loads)
        along_load = points.grid(slews, mid_loads)
        centre = points.grid(mid_slews, mid_loads)
        if points.misses:
            return slews, loads, coarse
        ratio_slew, top_slew = _interpolation_ratio(
            coarse, along_slew, 0, lambda i, j: (mid_slews[i], loads[j]))
        ratio_load, top_load = _interpolation_ratio(
            coarse, along_load, 1, lambda i, j: (slews[i], mid_loads[j]))
        ratio_centre, top_centre = _interpolation_ratio(
            coarse, centre, None, lambda i, j: (mid_slews[i], mid_loads[j]))
        by_slew, by_load = _by_axis(ratio_slew, ratio_load, ratio_centre)
        if by_slew.max() <= REFINE_TARGET and by_load.max() <= REFINE_TARGET:
            return slews, loads, coarse
        # Stop once the points these intervals need would pass the cap
        need = (points_needed(slews, by_slew), points_needed(loads, by_load))
        if max(need) > cap:
            top = max((top_slew, top_load, top_centre), key=lambda item: item["ratio"])
            text = _miss_text(top, cap) + f", at least {max(need)} points needed"
            k = None if fixed else fitting_prefix(slews, loads, ratio_slew, ratio_load,
                                                  ratio_centre, cap)
            # End below an interval that halving cannot fix in time, where there is one
            end = hopeless_end(ratio_slew, ratio_load, ratio_centre)
            if k is not None and end is not None:
                k = min(k, end) if end >= 1 else None
            if k is None:
                points.misses.append(text)
                return slews, loads, coarse
            # End the slew axis where the rest fits the cap, and refine on
            points.range_ends.append({"slew": slews[k], "reason": text})
            print(f"tables: {points.cell.name} at {points.corner.name}: slew axis ends at "
                  f"{slews[k] * 1e9:.4g} ns, {len(slews)} points estimated at {max(need)}", flush=True)
            slews = slews[:k + 1]
            continue
        slews, loads = _split(slews, _choose(by_slew)), _split(loads, _choose(by_load))
    points.misses.append(f"index refinement did not end within {REFINE_MAX_ROUNDS} rounds")
    return slews, loads, {}


class _Missed(RuntimeError):
    """A cell miss found while its range is set."""


def crossing_columns(points, slews, loads):
    """Each delay column whose sign changes along the slew axis: [(slew index past it, arc, edge, load)].

    The slew index is that of the first point whose delay has the other
    sign (or is zero), so the crossing lies in the interval below it.
    """
    found = []
    for arc_index in range(len(points.arcs)):
        for word in ("rise", "fall"):
            for load in loads:
                values = [points.cache[(slew, load)].get((arc_index, word), (math.nan,))[0]
                          for slew in slews]
                if any(not math.isfinite(value) for value in values):
                    continue
                for k in range(1, len(values)):
                    if values[k] == 0.0 or (values[k] > 0.0) != (values[k - 1] > 0.0):
                        found.append((k, arc_index, word, load))
                        break
    return sorted(found, key=lambda item: (item[0], item[1], item[2], item[3]))


def _crossing_point(points, slews, below, share, column):
    """An ngspice point of one crossing column, share of the way from slews[below] to the next index point.

    Its figures are the table's, linear between the two index points at an
    index load, and its input edge and state those of the worst delay at
    the nearer index point.
    """
    _, arc_index, word, load = column
    arc = points.arcs[arc_index]
    nearer = slews[below + 1] if share >= 0.5 else slews[below]
    edge, state = points.worst[(nearer, load)][(arc_index, word, "delay")]
    low = points.cache[(slews[below], load)][(arc_index, word)]
    high = points.cache[(slews[below + 1], load)][(arc_index, word)]
    return {"cell": points.cell.name, "related": arc.related, "output": arc.output,
            "side": dict(state), "edge": edge, "output_edge": 1 if word == "rise" else -1,
            "temp": points.corner.temp, "vdd": points.corner.vdd,
            "slew": slews[below] + share * (slews[below + 1] - slews[below]), "load": load,
            "solver_delay": float(low[0] + share * (high[0] - low[0])),
            "solver_slew": float(low[1] + share * (high[1] - low[1]))}


def _crossing_misses(points, checks, what):
    """The delay and slew rows of the checks that miss ngspice's by more than 5 % or 2 ps (judge.score)."""
    from . import judge, pool
    run_dir = pool.run_folder()
    judge.reference(checks, points.corner.temp, points.shape,
                    lambda text, keys, name: judge.run_session(text, keys, run_dir, name=name),
                    f"crossing check of {points.cell.name} at {points.corner.name}")
    # Score as the unseen points are, with no library claiming the points
    for check in checks:
        check["stated"] = {"slew": None, "load": None, "corners": []}
    missed = [row for row in judge.score(checks) if not row["passed"]]
    text = ""
    if missed:
        worst = judge.worst(missed)
        text = (f", the worst at {worst['slew_ns']:.6g} ns and {worst['load_pf'] * 1e3:.4g} fF: {worst['kind']} "
                f"{worst['solver_ns']:.6g} ns against {worst['ngspice_ns']:.6g} ns")
    print(f"tables: {points.cell.name} at {points.corner.name}: ngspice {what}: {len(missed)} of "
          f"{2 * len(checks)} figures miss{text}", flush=True)
    return missed


def confirm_crossing(points, slews, loads):
    """The slew axis, held through each delay's zero crossing where ngspice meets the tables there.

    Near a zero crossing the bound falls to 2 ps while the tables' offset
    from ngspice grows with the input slew. Where a delay changes sign,
    ngspice runs each crossing column at the two index points around its
    crossing and at the crossing itself. Where one misses, the axis ends
    at the index point below the first crossing if ngspice meets each
    crossing column there and midway below; else it tries 1, 2, 4 and so
    on index points lower. Returns the slew axis, or None with a miss in
    points.misses.
    """
    columns = crossing_columns(points, slews, loads)
    if not columns:
        return slews
    checks = []
    for column in columns:
        k, arc_index, word, load = column
        low = points.cache[(slews[k - 1], load)][(arc_index, word)][0]
        high = points.cache[(slews[k], load)][(arc_index, word)][0]
        zero = low / (low - high) if low != high else 0.0
        checks += [_crossing_point(points, slews, k - 1, share, column) for share in (0.0, zero, 1.0)]
    first = columns[0][0]
    if not _crossing_misses(points, checks, f"around {len(columns)} delay zero crossings, the first "
                            f"below {slews[first] * 1e9:.4g} ns"):
        return slews
    top, drop = first - 1, 1
    for _ in range(settings.CROSSING_ROUNDS):
        if top < 1:
            break
        checks = [_crossing_point(points, slews, top - 1, share, column)
                  for column in columns for share in (0.5, 1.0)]
        if not _crossing_misses(points, checks, f"at {slews[top] * 1e9:.4g} ns and midway below"):
            points.range_ends.append({
                "slew": slews[top],
                "reason": f"a delay crosses zero below {slews[first] * 1e9:.6g} ns, where the tables miss "
                          f"ngspice, and ngspice meets them at {slews[top] * 1e9:.6g} ns and midway below"})
            return slews[:top + 1]
        top, drop = top - drop, 2 * drop
    points.misses.append(f"a delay crosses zero below {slews[first] * 1e9:.4g} ns, where the tables miss "
                         f"ngspice, and ngspice meets them at no index point below it within "
                         f"{settings.CROSSING_ROUNDS} tries")
    return None


def _round_load(load):
    """A load (F) at the 5 significant digits of a geometric index point."""
    return float(f"{load * 1e12:.5g}") * 1e-12


def _round_load_up(load):
    """The least load (F) at 5 significant digits that is not below load."""
    value = float(f"{load * 1e12:.5g}")
    if value * 1e-12 < load:
        value = float(f"{value + 10 ** (math.floor(math.log10(value)) - 4):.5g}")
    return value * 1e-12


def _axis_to(axis, end):
    """The axis points below end, then end."""
    return [value for value in axis if value < end * (1 - 1e-9)] + [end]


def _nearest_middle(axis):
    """The axis point nearest the axis's geometric middle."""
    middle = math.sqrt(axis[0] * axis[-1])
    return min(axis, key=lambda value: abs(math.log(value / middle)))


def worst_output_slew(points, slews, load):
    """The largest output slew (s) over arcs and edges at one load and the given input slews.

    A pair past the solver's step cap gives infinity, so that the load
    counts as past the range.
    """
    pairs = [(slew, load) for slew in slews]
    points.solve(pairs)
    if any(pair in points.capped for pair in pairs):
        return math.inf
    found = points.grid(slews, [load])
    if points.misses:
        raise _Missed("; ".join(points.misses))
    return max(float(np.max(item["slew"])) for item in found.values())


def max_capacitance(points, slews, loads, stated):
    """The largest load (F) at which the cell's worst output slew stays within stated (s).

    slews end at stated and loads is the cell's load axis. Between the
    two solved loads that bracket stated, the search interpolates in log
    load and log slew, aims at RANGE_SLEW_AIM of stated and ends at a load
    within RANGE_SLEW_CLOSE of it or after RANGE_SEARCH_STEPS solved loads.
    Returns (load or None, worst output slew there, text).
    """
    values = [worst_output_slew(points, slews, load) for load in loads]
    if values[-1] <= stated:
        return loads[-1], values[-1], "the hd load range"
    if values[0] > stated:
        return None, values[0], "output slew past max_transition at the lightest load"
    # Bracket the first load past stated, since every load below must hold
    j = min(k for k in range(len(values) - 1) if values[k + 1] > stated)
    low, high = (loads[j], values[j]), (loads[j + 1], values[j + 1])
    target = RANGE_SLEW_AIM * stated
    for _ in range(RANGE_SEARCH_STEPS):
        if low[1] >= RANGE_SLEW_CLOSE * stated:
            break
        # Interpolate in log load and log slew, or halve a capped bracket
        if math.isfinite(high[1]) and high[1] > low[1] > 0:
            share = math.log(target / low[1]) / math.log(high[1] / low[1])
        else:
            share = 0.5
        guess = _round_load(math.exp(math.log(low[0]) + share * math.log(high[0] / low[0])))
        if not low[0] < guess < high[0]:
            break
        value = worst_output_slew(points, slews, guess)
        if value <= stated:
            low = (guess, value)
        else:
            high = (guess, value)
    return low[0], low[1], "output slew at max_transition"


def _largest_input(pins_of):
    """(cell, pin, capacitance in pF) of the largest input pin capacitance of a set."""
    return max(((cell, name, max(pin["rise_capacitance"], pin["fall_capacitance"]))
                for cell, pins in pins_of.items() for name, pin in pins.items()
                if pin["direction"] == "input"), key=lambda item: (item[2], item[0], item[1]))


def usability_floor(largest):
    """The load (pF) of FLOOR_INPUTS inputs of the set's largest input pin capacitance."""
    return FLOOR_INPUTS * largest[2]


def characterise_set(cells, corner, index_1, index_2s, shape, cap=None, crossings=True):
    """Tables of a cell set at one corner within the range the set holds.

    index_1 (ns) is the corner's starting slew axis and index_2s (pF) each
    cell's starting load axis. Each cell is refined on the whole axes
    first; the corner's max_transition is then the least slew any cell
    holds, each cell's max_capacitance the largest load at which its
    output slew stays within it, and a cell that cannot drive the
    usability floor is left out. Returns ({cell name: (tables or None,
    misses)}, range record).
    """
    out = {}
    held = {}
    full_slew = [index_1[0] * 1e-9, index_1[-1] * 1e-9]
    # Refine each cell, ending the slew axis where it cannot hold; refine a
    # later cell only up to the least slew held so far, since the corner
    # states no more than that
    ceiling = None
    for cell in cells:
        network = solver.Network(cell, corner.process, corner.temp)
        points = PointSolver(network, cell, corner, shape)
        start = [value * 1e-9 for value in index_1]
        if ceiling is not None and ceiling < start[-1]:
            start = _axis_to(start, ceiling)
        slews, loads, _ = refine_axes(points, start,
                                      [value * 1e-12 for value in index_2s[cell.name]], cap)
        if crossings and not points.misses:
            slews = confirm_crossing(points, slews, loads)
        if points.misses:
            out[cell.name] = (None, points.misses)
            continue
        held[cell.name] = (network, points, slews, loads)
        ceiling = slews[-1] if ceiling is None else min(ceiling, slews[-1])
        print(f"tables: {cell.name} at {corner.name} holds input slews up to "
              f"{slews[-1] * 1e9:.4g} ns of {full_slew[1] * 1e9:.4g} ns", flush=True)
    if not held:
        return out, None
    stated = ceiling
    # Name the cells whose own axis ended at the stated slew
    binding = sorted(name for name, (_, points, slews, _) in held.items()
                     if points.range_ends and slews[-1] <= stated)
    ends = [{"cell": name, "slew": item["slew"] * 1e9, "reason": item["reason"]}
            for name, (_, points, _, _) in held.items() for item in points.range_ends]

    # Set each cell's max_capacitance and its pin capacitances at the stated middle
    limits = {}
    for name, (network, points, slews, loads) in list(held.items()):
        axis = _axis_to(slews, stated)
        try:
            load, slew, text = max_capacitance(points, axis, loads, stated)
        except _Missed as error:
            out[name] = (None, [str(error)])
            del held[name]
            continue
        limits[name] = {"slews": axis, "load": load, "slew": slew, "text": text,
                        "loads": loads}
        if load is None:
            continue
        middle = (_nearest_middle(axis), _nearest_middle(_axis_to(loads, load)))
        points.solve([middle], every_state=True)
        limits[name]["middle"] = middle
        limits[name]["pins"] = pin_capacitances(points, points.cell, middle)
    pins_of = {name: item["pins"] for name, item in limits.items() if "pins" in item}
    if pins_of:
        largest = _largest_input(pins_of)
    else:
        largest = None
    floor = _round_load_up(usability_floor(largest) * 1e-12) if largest else None

    # Leave out a cell that cannot drive the usability floor within max_transition
    for name, item in limits.items():
        network, points, _, loads = held[name]
        if floor is None:
            out[name] = (None, [f"output slew {item['slew'] * 1e9:.4g} ns at the lightest load "
                                f"passes the corner's max_transition of {stated * 1e9:.4g} ns"])
            continue
        if item["load"] is not None and item["load"] >= floor:
            continue
        try:
            slew = worst_output_slew(points, item["slews"], floor) if floor <= loads[-1] else None
        except _Missed as error:
            out[name] = (None, [str(error)])
            continue
        # Keep a cell whose search ended inside its tolerance below a floor it can drive
        if slew is not None and slew <= stated:
            item.update(load=floor, slew=slew, text="the usability floor, within max_transition")
            continue
        measured = (f"output slew {slew * 1e9:.4g} ns at {floor * 1e15:.4g} fF" if slew is not None
                    else f"{floor * 1e15:.4g} fF lies past the hd load range")
        reach = (f"max_capacitance would be {item['load'] * 1e15:.4g} fF"
                 if item["load"] is not None else
                 f"output slew {item['slew'] * 1e9:.4g} ns already at {loads[0] * 1e15:.4g} fF")
        out[name] = (None, [f"usability floor unmet: cannot drive {FLOOR_INPUTS} inputs of "
                            f"{largest[0]} {largest[1]} ({largest[2] * 1e3:.4g} fF each) within the "
                            f"corner's max_transition of {stated * 1e9:.4g} ns: {measured}, {reach}"])

    # Refine each kept cell inside its stated range, which no longer moves
    for name, item in limits.items():
        if name in out:
            continue
        network, points, slews, loads = held[name]
        out[name] = _final_tables(network, points, corner, shape, item["slews"],
                                  _axis_to(loads, item["load"]), item["pins"], cap, {
                                      "full_slew": [float(f"{value * 1e9:.6g}") for value in full_slew],
                                      "full_load": [float(f"{value * 1e12:.6g}")
                                                    for value in (item["loads"][0], item["loads"][-1])],
                                      "held_slew": float(f"{held[name][2][-1] * 1e9:.6g}"),
                                      "load_reason": item["text"],
                                      "worst_output_slew": float(f"{item['slew'] * 1e9:.6g}")})
    summary = {"max_transition": float(f"{stated * 1e9:.6g}"),
               "full_slew": [float(f"{value * 1e9:.6g}") for value in full_slew],
               "binding": binding, "ends": ends,
               "largest_input": list(largest) if largest else None,
               "floor": usability_floor(largest) if largest else None,
               "cells": {name: {"held_slew": float(f"{held[name][2][-1] * 1e9:.6g}"),
                                "max_capacitance": (float(f"{item['load'] * 1e12:.6g}")
                                                    if item["load"] is not None else None),
                                "worst_output_slew": float(f"{item['slew'] * 1e9:.6g}")}
                         for name, item in limits.items()}}
    return out, summary


def _final_tables(network, points, corner, shape, slews, loads, pins, cap, stated):
    """(tables, []) of one cell refined inside its fixed stated range, or (None, misses)."""
    cell = points.cell
    slews, loads, found = refine_axes(points, slews, loads, cap, fixed=True)
    if points.misses:
        return None, points.misses
    tables = _tables(cell, corner, slews, loads, found, shape)
    tables["pins"].update(pins)
    for output in cell.outputs:
        tables["pins"][output] = {"direction": "output", "function": cell.functions[output]}
    tables["leakage"], misses = leakage_states(network, cell, corner.vdd)
    if misses:
        return None, misses
    tables["cell_leakage_power"] = float(np.mean([leak["value"] for leak in tables["leakage"]]))
    tables["range"] = stated
    return tables, []


def rebuild_in_range(cells, corner, index_1, index_2s, shape, record, cap=None):
    """Tables of some cells of a set again, inside the range an earlier build of the corner stated.

    A narrow rebuild (a planted fault's) keeps the rest of the library, so
    each cell is refined on the starting axes, index_1 (ns, from the
    recorded slew span) and index_2s (pF), up to the recorded
    max_transition and its recorded max_capacitance, neither of which
    moves. A cell that the record left out, or that it does not name, is
    left out again.
    """
    out = {}
    stated = record["max_transition"] * 1e-9
    slews = _axis_to([value * 1e-9 for value in index_1], stated)
    for cell in cells:
        load = (record["cells"].get(cell.name) or {}).get("max_capacitance")
        if load is None or load < record["floor"]:
            out[cell.name] = (None, [f"left out in the build whose range the rebuild keeps "
                                     f"({corner.name}/range.json)"])
            continue
        index_2 = index_2s[cell.name]
        loads = _axis_to([value * 1e-12 for value in index_2], load * 1e-12)
        network = solver.Network(cell, corner.process, corner.temp)
        points = PointSolver(network, cell, corner, shape)
        middle = (_nearest_middle(slews), _nearest_middle(loads))
        points.solve([middle], every_state=True)
        pins = pin_capacitances(points, cell, middle)
        out[cell.name] = _final_tables(network, points, corner, shape, slews, loads, pins, cap, {
            "full_slew": record["full_slew"], "full_load": [index_2[0], index_2[-1]],
            "held_slew": record["max_transition"], "load_reason": "the recorded range",
            "worst_output_slew": None})
    return out


def _tables(cell, corner, slews, loads, found, shape):
    """The tables record of one cell on its final axes, in hd units."""
    tables = {"cell": cell.name, "corner": corner.name, "process": corner.process,
              "vdd": corner.vdd, "temp": corner.temp,
              "area": kit.hd_cell(cellgen.hd_short(cell.name))["area"],
              "index_1": [float(f"{value * 1e9:.6g}") for value in slews],
              "index_2": [float(f"{value * 1e12:.6g}") for value in loads],
              "pins": {}, "arcs": [], "leakage": [], "driver_waveform": shape.points,
              "slew_shares": list(shape.slew_shares)}
    for arc_index, arc in enumerate(circuit.arcs(cell)):
        entry = {"pin": arc.output, "related_pin": arc.related, "timing_sense": arc.sense,
                 "timing_type": "combinational", "side_state": {}}
        for word in ("rise", "fall"):
            if (arc_index, word) not in found:
                continue
            item = found[(arc_index, word)]
            entry[f"cell_{word}"] = (item["delay"] * 1e9).tolist()
            entry[f"{word}_transition"] = (item["slew"] * 1e9).tolist()
            entry[f"{word}_power"] = (item["energy"] * 1e12).tolist()
            entry["side_state"][word] = item["state"]
        tables["arcs"].append(entry)
    return tables


def characterise(cell, corner, index_1, index_2, shape, cap=None):
    """Tables of one cell at one corner, alone, or a miss record.

    index_1 is in ns and index_2 in pF, the starting axes; the tables come
    back in hd units on the refined axes, with at most cap points an axis,
    within the range the cell holds on its own.
    """
    found, _ = characterise_set([cell], corner, index_1, {cell.name: index_2}, shape, cap)
    return found[cell.name]


def pin_capacitances(points, cell, middle):
    """rise_capacitance and fall_capacitance of each input, in pF.

    A driver's delay is the time its output takes to reach 50 %, so the
    load that counts is the charge a receiver's input draws up to its own
    50 % point. The receiver's Miller charge mostly comes later, as its
    output swings. The capacitance is that charge over half the swing, at
    middle (slew, load), which must be solved at every side state.
    signoff compares it with the charge over the whole swing within its
    factor of 1.35.
    """
    half_swing = points.corner.vdd / 2
    pins = {}
    for name in cell.inputs:
        values = {}
        for edge, word in ((1, "rise"), (-1, "fall")):
            charges = points.half_charges.get((name, edge, middle))
            if not charges or not np.isfinite(charges).all():
                raise solver.SolverError(f"{cell.name}: input {name} has no {word} charge at "
                                         f"the middle of the index")
            values[f"{word}_capacitance"] = float(edge * np.mean(charges) / half_swing * 1e12)
        pins[name] = {"direction": "input", **values}
    return pins


def leakage_states(network, cell, vdd):
    """Supply power (nW) of each input state at DC."""
    states = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    count = len(states)
    inputs = {name: np.array([state[i] * vdd for state in states], dtype=float)
              for i, name in enumerate(cell.inputs)}
    known = network.known_levels(np.full(count, vdd), inputs)
    guess = np.zeros((count, len(network.unknown)))
    for position, node in enumerate(network.unknown):
        for row, state in enumerate(states):
            levels = dict(zip(cell.inputs, state))
            guess[row, position] = vdd * circuit.evaluate(cell.functions[node], levels) \
                if node in cell.functions else 0.5 * vdd
    voltages, converged = solver.dc_solve(network, np.full(count, vdd), known, guess)
    if not converged.all():
        return [], [f"leakage: DC state {states[int(np.flatnonzero(~converged)[0])]} did not converge"]
    currents, _, _, _ = network.evaluate(voltages)
    power = vdd * network.rail_current(currents) * 1e9
    return [{"when": _when(zip(cell.inputs, state)), "value": float(value)}
            for state, value in zip(states, power)], []


@dataclass(frozen=True)
class CellSet:
    """Cells built together at a list of corners, and where they go.

    config names the signoff configuration that judges them (None: ci and
    ifvt, by corner), rename writes the own cells under hd names, and
    crossings has ngspice judge the tables around each delay's zero crossing.
    """
    name: str
    cells: tuple
    folder: str
    root: str
    config: str = None
    rename: bool = False
    crossings: bool = False


def cell_sets():
    own = tuple(settings.CELLS)
    return {
        "own": CellSet("own", own, str(circuit.CELLS), str(BUILD), crossings=True),
        "kit": CellSet("kit", tuple(cellgen.kit_cells(own)), str(BUILD / "kit" / "cells"),
                       str(BUILD / "kit"), config="kit"),
        "kit-own": CellSet("kit-own", own, str(circuit.CELLS), str(BUILD / "kit_own"),
                           config="kit_own", rename=True),
    }


def configurations(corner_name, config=None):
    """The signoff configurations that judge a corner's library."""
    if config:
        return [config]
    return (["ci"] if corner_name in settings.CI_CORNERS else []) + ["ifvt"]


def pending_keys(cell, corner_name, config=None):
    """The signoff/pending keys that a missed cell at a corner needs.

    cell None names the whole corner, left out with its library dropped
    from the configuration.
    """
    item = f"{cell}/{corner_name}" if cell else corner_name
    return [f"{name}:liberty:{item}/present" for name in configurations(corner_name, config)]


def corner_paths(corner_name, root=BUILD):
    folder = Path(root) / "lib" / corner_name
    return folder, Path(root) / "lib" / f"{corner_name}.lib"


def build_corner(corner_name, cell_set=None, only=None, left_out=None):
    """Characterise every cell of a set at one corner; write tables, Liberty and misses.

    Each cell's library goes to <root>/lib/<corner>/<cell>.lib. The merged
    corner library is make's (a pattern rule on these files), so this
    removes the old one and leaves the merge to make. only names a subset
    of the set's cells, whose files alone are rebuilt (a planted fault's
    narrow rebuild); the slew index still comes from the whole set, so
    that the rebuilt files carry the index and driver waveform of the rest.
    left_out, a reason, leaves the whole corner out without building it
    (settings.CI_LEFT_OUT).
    """
    started = time.time()
    cell_set = cell_set or cell_sets()["own"]
    corner = kit.parse_corner(corner_name)
    names = list(cell_set.cells)
    probed = [circuit.read_cell(name, cell_set.folder) for name in names]
    if only:
        unknown = sorted(set(only) - set(names))
        if unknown:
            raise circuit.CircuitError(f"cell {unknown[0]} is not in the {cell_set.name} set")
        names = [name for name in names if name in only]
    cell_objects = [cell for cell in probed if cell.name in names]
    rename = cellgen.kit_names() if cell_set.rename else {}
    folder, merged = corner_paths(corner_name, cell_set.root)
    tables_folder = Path(cell_set.root) / "tables" / corner_name
    rebuilt = {rename.get(name, name) for name in names}
    for path in (folder, tables_folder):
        path.mkdir(parents=True, exist_ok=True)
        for stale in list(path.glob("*.lib")) + list(path.glob("*.json")):
            if not only or stale.stem in rebuilt:
                stale.unlink()
    merged.unlink(missing_ok=True)
    misses = {}
    shape = waveform.corner_shape(corner_name)
    low = high = None
    written = []
    range_path = tables_folder / "range.json"
    # Keep the whole set's stated range and slew span on a narrow rebuild
    record = json.loads(range_path.read_text()) if only and range_path.is_file() else None
    if left_out:
        misses = {cell.name: [f"left out whole in CI, not built: {left_out}"] for cell in cell_objects}
    elif record:
        low, high = (value * 1e-9 for value in record["full_slew"])
    else:
        try:
            low, high = probe_slews(corner, probed, shape)
        except ProbeMiss as error:
            misses = {cell.name: [str(error)] for cell in cell_objects}
    if low is not None:
        index_1 = geometric(low * 1e9, high * 1e9)
        # Give the waveform rows at the ends of the starting index, which the range record
        # keeps, so that a narrow rebuild writes the rows of the rest of the corner's cells
        shape = shape.spanning(index_1[0] * 1e-9, index_1[-1] * 1e-9)
        chosen, index_2s = [], {}
        for cell in cell_objects:
            # Leave out a cell whose measured miss the refinement cannot see
            reason = settings.LEFT_OUT.get(corner_name, {}).get(cell.name)
            if reason:
                misses[cell.name] = [f"left out for a measured miss: {reason}"]
                continue
            loads = kit.hd_cell(cellgen.hd_short(cell.name))["loads"]
            index_2s[cell.name] = geometric(loads[0], loads[-1])
            chosen.append(cell)
        if record:
            found, summary = rebuild_in_range(chosen, corner, index_1, index_2s, shape, record), None
        else:
            # Judge zero crossings in the own set, whose cells and tt corners the unseen deck takes
            found, summary = characterise_set(chosen, corner, index_1, index_2s, shape,
                                              crossings=cell_set.crossings)
        built = {}
        for cell in chosen:
            tables, cell_misses = found[cell.name]
            if cell_misses:
                misses[cell.name] = cell_misses
                continue
            name = rename.get(cell.name, cell.name)
            tables["cell"] = name
            built[name] = tables
        # Check the stated range of every cell the library will hold
        kept = {} if not only else {path.stem: json.loads(path.read_text())
                                    for path in tables_folder.glob("*.json")
                                    if path.stem not in built and path.stem not in ("misses", "range")}
        if built:
            liberty.check_range({**kept, **built})
        for name, tables in built.items():
            (tables_folder / f"{name}.json").write_text(json.dumps(tables, indent=1))
            path = folder / f"{name}.lib"
            liberty.write_cell(tables, path)
            written.append(path)
        if summary is not None:
            range_path.write_text(json.dumps(summary, indent=1))
            print(f"tables: {corner_name} states max_transition {summary['max_transition']:.4g} ns "
                  f"of the set's {summary['full_slew'][0]:.4g} to {summary['full_slew'][1]:.4g} ns",
                  flush=True)
    # Name the whole corner once every cell of it is left out
    whole = bool(misses) and not list(folder.glob("*.lib"))
    record = {cell: {"reasons": reasons,
                     "pending": pending_keys(None if whole else rename.get(cell, cell), corner_name,
                                             cell_set.config)}
              for cell, reasons in misses.items()}
    # Keep the other cells' records on a narrow rebuild
    record_path = tables_folder / "misses.json"
    if only and record_path.is_file():
        kept = {cell: item for cell, item in json.loads(record_path.read_text()).items()
                if cell not in names}
        record = {**kept, **record}
    record_path.write_text(json.dumps(record, indent=1))
    for cell, item in record.items():
        print(f"tables: MISS {cell} at {corner_name}: {'; '.join(item['reasons'])}", flush=True)
        for key in item["pending"]:
            print(f"tables: signoff/pending needs the row: {key}  {item['reasons'][0]}", flush=True)
    print(f"tables: {corner_name} ({cell_set.name}): {len(written)} cells written, "
          f"{len(misses)} missed ({time.time() - started:.0f} s)", flush=True)
    return {"corner": corner_name, "written": [str(path) for path in written], "misses": misses}


def _corner_job(job):
    corner_name, set_name, only, left_out = job
    return build_corner(corner_name, cell_sets()[set_name], only, left_out)


def jobs_for(words):
    """(corner, cell set, CI leave-out reason) jobs for grid, ci, kit, kit-own and corner names.

    ci leaves out the corners of settings.CI_LEFT_OUT without building
    them. A corner that another word names too is built.
    """
    jobs = []
    for word in words:
        if word == "grid":
            jobs += [(kit.corner_name("tt", temp, vdd), "own", None)
                     for temp in settings.GRID_TEMP for vdd in settings.GRID_VDD]
        elif word == "ci":
            jobs += [(name, "own", settings.CI_LEFT_OUT.get(name)) for name in settings.CI_CORNERS]
        elif word in ("kit", "kit-own"):
            jobs += [(name, word, None) for name in settings.KIT_CORNERS]
        else:
            kit.parse_corner(word)
            jobs.append((word, "own", None))
    # Build a corner named twice once, as grid and ci share five corners
    reasons = {}
    for corner, set_name, reason in jobs:
        key = (corner, set_name)
        reasons[key] = reason if reasons.get(key, reason) is not None else None
    return [(corner, set_name, reason) for (corner, set_name), reason in reasons.items()]


def _expected_cost(job):
    """Sort key that starts the slowest corners first, so that no worker is left with one at the end.

    Own cells are slowest at the lowest supplies, where delays reach
    microseconds and the index refinement adds most points. hd's cells at the
    kit corners are slowest at the highest supplies (the CI run of d6a61fa
    took 258 to 280 s a corner at ff 1.65 to 1.95 V and 165 to 177 s at ss
    1.28 to 1.44 V), and all of them come after the own corners.
    """
    corner = kit.parse_corner(job[0])
    if job[1] == "own":
        return (0, corner.vdd)
    return (1, -corner.vdd)


RANGE_RECORD = Path(__file__).resolve().parent / "data" / "stated_range.csv"
RANGE_COLUMNS = ("corner", "cell", "present", "max_transition_ns", "full_low_ns", "full_high_ns",
                 "max_capacitance_pf")


def range_rows(root=BUILD, corners=None):
    """One row per grid corner and own cell: the stated range the build wrote.

    A corner whose cells all missed has no max_transition; a left-out cell
    has no max_capacitance.
    """
    corners = corners or [kit.corner_name("tt", temp, vdd)
                          for temp in settings.GRID_TEMP for vdd in settings.GRID_VDD]
    rows = []
    for corner in corners:
        folder = Path(root) / "tables" / corner
        if not (folder / "misses.json").is_file():
            raise FileNotFoundError(f"{folder / 'misses.json'}: the corner was not built")
        summary_path = folder / "range.json"
        summary = json.loads(summary_path.read_text()) if summary_path.is_file() else None
        for cell in settings.CELLS:
            path = folder / f"{cell}.json"
            tables = json.loads(path.read_text()) if path.is_file() else None
            present = tables is not None and (Path(root) / "lib" / corner / f"{cell}.lib").is_file()
            rows.append({
                "corner": corner, "cell": cell, "present": int(present),
                "max_transition_ns": summary["max_transition"] if summary and present else "",
                "full_low_ns": summary["full_slew"][0] if summary else "",
                "full_high_ns": summary["full_slew"][1] if summary else "",
                "max_capacitance_pf": tables["index_2"][-1] if present else ""})
    return rows


def write_range_record(rows, command, built, path=RANGE_RECORD):
    """Write the stated-range record that the unseen points read; built names the grid build."""
    import csv
    import io
    out = io.StringIO()
    out.write(f"# Generated by `{command}` from the tables of {built}; do not edit.\n")
    out.write("# Stated range per grid corner and cell (ns, pF); present 0 marks a left-out cell.\n")
    writer = csv.DictWriter(out, fieldnames=RANGE_COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    Path(path).write_text(out.getvalue())
    return path


def main(argv=None):
    from . import pool
    argv = sys.argv[1:] if argv is None else argv
    # Record the grid's stated ranges for the unseen points
    if argv[:1] == ["record"]:
        if len(argv) != 3 or argv[1] != "--built":
            raise SystemExit('usage: python -m ifvtlut.tables record --built "the grid build of COMMIT"')
        path = write_range_record(range_rows(), "python -m ifvtlut.tables record", argv[2])
        print(f"tables: wrote {path}")
        return
    only = None
    # Rebuild only the named cells, for a planted fault's narrow rebuild
    if "--cells" in argv:
        position = argv.index("--cells")
        if position + 1 >= len(argv):
            raise SystemExit("--cells needs a comma-separated list of cells")
        only = tuple(argv[position + 1].split(","))
        argv = argv[:position] + argv[position + 2:]
    if not argv:
        raise SystemExit("usage: python -m ifvtlut.tables grid|ci|kit|kit-own|CORNER ... "
                         "[--cells CELL,...] | record --built TEXT")
    jobs = [(corner, set_name, only, reason) for corner, set_name, reason in jobs_for(argv)]
    started = time.time()
    order = sorted(range(len(jobs)), key=lambda k: _expected_cost(jobs[k]))
    # Stop with the reason where a corner's build refuses its tables
    try:
        results = pool.run_all(_corner_job, [jobs[k] for k in order], "tables",
                               name=lambda job: f"{job[0]} ({job[1]})")
    except RuntimeError as error:
        raise SystemExit(f"tables: FAILED: {error}") from None
    missed = sum(len(result["misses"]) for result in results)
    print(f"tables: {len(results)} corners, {missed} cell misses, {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
