"""Index choice, table build and corner libraries

For one corner, the slew index spans the output slews that the cell set
itself produces there, and each cell's load index spans its hd match's own
load range; both are 7-point geometric axes in hd's del_1_7_7 style. The
solver then fills every arc's delay, slew and internal energy tables, takes
the worst over the sensitising side states, and this module writes the
tables as JSON, one Liberty file per cell and the merged corner library.
A cell with a missed point is recorded with its figure and left out.
"""
import bisect
import itertools
import json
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
        self.worst = {}          # pair -> {(arc, output word, kind): (input edge, state)}
        self.needed = None       # arc -> set of (input edge, state), None for all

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

    def _rows(self, todo):
        rows = []
        for pair in todo:
            around = self._around(pair) if self.needed is not None else None
            for a, arc in enumerate(self.arcs):
                allowed = (around[a] or self.needed[a]) if around is not None else None
                for edge in (1, -1):
                    for state in arc.side_states:
                        if allowed is None or (edge, state) in allowed:
                            rows.append((pair, edge, a, state))
        return rows

    def solve(self, pairs):
        todo = sorted(set(pairs) - set(self.cache))
        if not todo:
            return
        results = {pair: {} for pair in todo}
        # Solve every arc, edge and side state of the cell in one batch
        rows = self._rows(todo)
        stimulus = solver.Stimulus(
            related=np.array([self.arcs[a].related for _, _, a, _ in rows], dtype=object),
            vdd=np.full(len(rows), self.corner.vdd),
            slew=np.array([pair[0] for pair, _, _, _ in rows]),
            load=np.array([pair[1] for pair, _, _, _ in rows]),
            edge=np.array([edge for _, edge, _, _ in rows]),
            side=side_levels([state for _, _, _, state in rows], self.cell.inputs), shape=self.shape)
        result = solver.transient(self.network, stimulus, self.arcs[0].output)
        missed = result.miss != ""
        for a, arc in enumerate(self.arcs):
            mine = np.array([row[2] == a for row in rows])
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
    and 1. The refinement stops with a miss once this estimate passes the
    cap, before it solves a grid of that size. The estimate is not a bound:
    where a midpoint sat on a sharp bend the error can fall faster, and
    ifvt_inv_1 at tt_125C_0v70 now stops with 74 points estimated, where
    halving on to the cap met the target with 55 points (grid run of
    commit c73a6c9).
    """
    parts = np.maximum(np.ceil(np.sqrt(np.asarray(ratios) / REFINE_TARGET)), 1)
    parts = np.where(np.asarray(ratios) > REFINE_TARGET, np.maximum(parts, 2), 1)
    return int(len(axis) + (parts - 1).sum())


def refine_axes(points, slews, loads, cap=None):
    """Add index points until linear interpolation at every midpoint is close.

    signoff checks one point between index points; linear interpolation on
    a 7-point geometric axis can miss it by 8 % where the slew reacts to a
    slow input. Each round solves the midpoints of every interval and
    halves the intervals whose midpoint error passes REFINE_TARGET. Once an
    axis would need more than cap points, the refinement stops with the
    target unmet and adds a miss to points.misses with its measured error.
    """
    cap = cap or REFINE_MAX_POINTS
    while True:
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
        by_slew = ratio_slew.max(axis=1)
        by_load = ratio_load.max(axis=0)
        # Charge a centre miss that neither axis explains to the axis whose
        # edges of that cell miss more: bilinear interpolation is exact for
        # the cross term, so the centre's error is the two axes' errors added
        unexplained = np.where((by_slew[:, None] <= REFINE_TARGET)
                               & (by_load[None, :] <= REFINE_TARGET), ratio_centre, 0.0)
        slew_edges = ratio_slew[:, :-1] + ratio_slew[:, 1:]
        load_edges = ratio_load[:-1, :] + ratio_load[1:, :]
        to_slew = slew_edges >= load_edges
        by_slew = np.maximum(by_slew, np.where(to_slew, unexplained, 0.0).max(axis=1))
        by_load = np.maximum(by_load, np.where(to_slew, 0.0, unexplained).max(axis=0))
        if by_slew.max() <= REFINE_TARGET and by_load.max() <= REFINE_TARGET:
            return slews, loads, coarse
        split_slew, split_load = _choose(by_slew), _choose(by_load)
        # Stop once the points these intervals need would pass the cap
        need = (points_needed(slews, by_slew), points_needed(loads, by_load))
        if max(need) > cap:
            top = max((top_slew, top_load, top_centre), key=lambda item: item["ratio"])
            points.misses.append(_miss_text(top, cap) + f", at least {max(need)} points needed")
            return slews, loads, coarse
        slews, loads = _split(slews, split_slew), _split(loads, split_load)


def characterise(cell, corner, index_1, index_2, shape, cap=None):
    """Tables of one cell at one corner, or a miss record.

    index_1 is in ns and index_2 in pF, the starting axes; the tables come
    back in hd units on the refined axes, with at most cap points an axis.
    """
    network = solver.Network(cell, corner.process, corner.temp)
    vdd = corner.vdd
    points = PointSolver(network, cell, corner, shape)
    start_slews = [value * 1e-9 for value in index_1]
    start_loads = [value * 1e-12 for value in index_2]
    slews, loads, found = refine_axes(points, start_slews, start_loads, cap)
    if points.misses:
        return None, points.misses
    tables = {"cell": cell.name, "corner": corner.name, "process": corner.process,
              "vdd": vdd, "temp": corner.temp, "area": kit.hd_cell(cellgen.hd_short(cell.name))["area"],
              "index_1": [float(f"{value * 1e9:.6g}") for value in slews],
              "index_2": [float(f"{value * 1e12:.6g}") for value in loads],
              "pins": {}, "arcs": [], "leakage": [], "driver_waveform": shape.points}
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

    # Pin capacitance: charge to the input's 50 % point over half the swing
    tables["pins"].update(pin_capacitances(points, cell, start_slews, start_loads))
    for output in cell.outputs:
        tables["pins"][output] = {"direction": "output", "function": cell.functions[output]}

    # Leakage power of every input state
    tables["leakage"], misses = leakage_states(network, cell, vdd)
    if misses:
        return None, misses
    tables["cell_leakage_power"] = float(np.mean([item["value"] for item in tables["leakage"]]))
    return tables, []


def pin_capacitances(points, cell, slews, loads):
    """rise_capacitance and fall_capacitance of each input, in pF.

    A driver's delay is the time its output takes to reach 50 %, so the
    load that counts is the charge a receiver's input draws up to its own
    50 % point. The receiver's Miller charge mostly comes later, as its
    output swings. The capacitance is that charge over half the swing, at
    the middle of the starting index, where every side state was solved.
    signoff compares it with the charge over the whole swing within its
    factor of 1.35.
    """
    middle = (slews[len(slews) // 2], loads[len(loads) // 2])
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
    ifvt, by corner), and rename writes the own cells under hd names.
    """
    name: str
    cells: tuple
    folder: str
    root: str
    config: str = None
    rename: bool = False


def cell_sets():
    own = tuple(settings.CELLS)
    return {
        "own": CellSet("own", own, str(circuit.CELLS), str(BUILD)),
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
    if left_out:
        misses = {cell.name: [f"left out whole in CI, not built: {left_out}"] for cell in cell_objects}
    else:
        try:
            low, high = probe_slews(corner, probed, shape)
        except ProbeMiss as error:
            misses = {cell.name: [str(error)] for cell in cell_objects}
    written = []
    if low is not None:
        index_1 = geometric(low * 1e9, high * 1e9)
        for cell in cell_objects:
            # Leave out a cell whose measured miss the refinement cannot see
            reason = settings.LEFT_OUT.get(corner_name, {}).get(cell.name)
            if reason:
                misses[cell.name] = [f"left out for a measured miss: {reason}"]
                continue
            loads = kit.hd_cell(cellgen.hd_short(cell.name))["loads"]
            index_2 = geometric(loads[0], loads[-1])
            tables, cell_misses = characterise(cell, corner, index_1, index_2, shape)
            if cell_misses:
                misses[cell.name] = cell_misses
                continue
            name = rename.get(cell.name, cell.name)
            tables["cell"] = name
            (tables_folder / f"{name}.json").write_text(json.dumps(tables, indent=1))
            path = folder / f"{name}.lib"
            liberty.write_cell(tables, path)
            written.append(path)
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


def main(argv=None):
    from . import pool
    argv = sys.argv[1:] if argv is None else argv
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
                         "[--cells CELL,...]")
    jobs = [(corner, set_name, only, reason) for corner, set_name, reason in jobs_for(argv)]
    started = time.time()
    order = sorted(range(len(jobs)), key=lambda k: _expected_cost(jobs[k]))
    results = pool.run_all(_corner_job, [jobs[k] for k in order], "tables",
                           name=lambda job: f"{job[0]} ({job[1]})")
    missed = sum(len(result["misses"]) for result in results)
    print(f"tables: {len(results)} corners, {missed} cell misses, {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
