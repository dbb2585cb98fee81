"""Batched transient solver on device LUTs

Integrates one cell driving a capacitor: at each output and internal node
the sum of terminal currents, plus the time derivative of the terminal
charges, plus C_load dV/dt, is zero. Charges are integrated by the
trapezoidal rule (backward Euler on the first step after each input
breakpoint), and Newton's method with a damped update solves each step.
Many circuits advance together as numpy arrays, each with its own step.
"""
from dataclasses import dataclass

import numpy as np

from . import kernel, lut, settings
from .circuit import SUPPLY_PORTS

THRESHOLDS = (0.2, 0.5, 0.8)


class SolverError(RuntimeError):
    """A batch that cannot be set up or solved at all."""


@dataclass
class Stimulus:
    """One batch of circuits of one cell at one process and temperature.

    Arrays have one entry per circuit. `related` names the switching input,
    one name for the batch or one per circuit, so that every arc of a cell
    shares a batch. `edge` is +1 where the related input rises and -1 where
    it falls; `side` maps each other input to its level (0 or 1) per
    circuit, and its entry is not read where that input is the related one.
    """
    related: object       # str, or an array of input names
    vdd: np.ndarray
    slew: np.ndarray      # 20 % to 80 % time of the input edge (driver waveform), s
    load: np.ndarray      # F
    edge: np.ndarray
    side: dict
    shape: object         # waveform.Shape of the input edges


@dataclass
class Result:
    delay: np.ndarray         # s, input 50 % to output 50 %
    slew: np.ndarray          # s, output 20 % to 80 %
    output_edge: np.ndarray   # +1 rise, -1 fall
    energy: np.ndarray        # J, internal: supply energy less leakage and the load's CV^2
    input_charge: np.ndarray  # C drawn by the related input between the two DC states
    input_charge_half: np.ndarray  # C drawn by the related input until its 50 % point
    leakage_start: np.ndarray # W at the start state
    leakage_end: np.ndarray   # W at the end state
    steps: np.ndarray
    miss: np.ndarray          # '' or the reason the point missed
    dc_start: np.ndarray      # node voltages of the start state
    dc_end: np.ndarray
    end_time: np.ndarray      # s, when the circuit settled
    # Highest and lowest level of each unknown node (outputs, then internal
    # nodes, as Network.unknown) over the accepted steps, DC start included
    node_max: np.ndarray = None
    node_min: np.ndarray = None


class Network:
    """A cell's transistors wired to node indices for batch evaluation."""

    def __init__(self, cell, process, temp, lut_root=lut.LUT_ROOT):
        self.cell = cell
        self.unknown = list(cell.outputs) + list(cell.internal_nodes)
        self.known = ["VPWR", "VPB", "VGND", "VNB"] + list(cell.inputs)
        for port in cell.ports:
            if port not in self.unknown and port not in self.known:
                raise SolverError(f"{cell.name}: port {port} is neither signal nor supply")
        self.nodes = self.unknown + self.known
        self.index = {name: position for position, name in enumerate(self.nodes)}
        self.models = {device.name: lut.DeviceModel(device.name, process, temp, lut_root)
                       for device in cell.devices}
        # Group parallel instances; source and drain are interchangeable
        groups = {}
        for instance in cell.instances:
            channel = tuple(sorted((instance.drain, instance.source)))
            key = (instance.device.name, channel, instance.gate, instance.body)
            groups[key] = groups.get(key, 0) + 1
        self.groups = [(name, np.array([self.index[channel[0]], self.index[gate],
                                        self.index[channel[1]], self.index[body]]), count)
                       for (name, channel, gate, body), count in groups.items()]
        self.by_model = self._scatter_matrices()

    def _scatter_matrices(self):
        """Per device model: its groups' nodes and the matrices that add their terms.

        One LUT lookup serves every group of a model, and a matrix product
        adds each group's terminal terms into the node sums, since a lookup
        call per group made the numpy overhead grow with the transistors.
        The Jacobian matrix keeps only the unknown nodes' block, the only
        part that Newton's method reads.
        """
        size = len(self.nodes)
        unknown = len(self.unknown)
        members = {}
        for name, terminals, multiple in self.groups:
            members.setdefault(name, []).append((terminals, multiple))
        found = []
        for name, items in members.items():
            nodes = np.array([terminals for terminals, _ in items])
            vector = np.zeros((4 * len(items), size))
            matrix = np.zeros((16 * len(items), unknown * unknown))
            for group, (terminals, multiple) in enumerate(items):
                for a, node_a in enumerate(terminals):
                    vector[4 * group + a, node_a] += multiple
                    for b, node_b in enumerate(terminals):
                        if node_a < unknown and node_b < unknown:
                            matrix[16 * group + 4 * a + b, node_a * unknown + node_b] += multiple
            multiples = np.array([float(multiple) for _, multiple in items])
            found.append((name, nodes, vector, matrix, multiples))
        return found

    def evaluate(self, voltages):
        """Node currents and charges for (n, nodes) voltages.

        Returns currents and charges (n, nodes) and their Jacobians with
        respect to the unknown nodes, (n, unknown, unknown). The compiled
        kernel does the work; where a bias leaves the LUT box, the numpy
        path runs instead and raises the error that names it.
        """
        count, size = voltages.shape
        unknown = len(self.unknown)
        currents = np.zeros((count, size))
        charges = np.zeros((count, size))
        d_currents = np.zeros((count, unknown, unknown))
        d_charges = np.zeros((count, unknown, unknown))
        voltages = np.ascontiguousarray(voltages, dtype=float)
        for name, nodes, _, _, multiples in self.by_model:
            model = self.models[name]
            low, high, axes, vds_axis, weight = model.kernel_tables()
            status = kernel.accumulate(voltages, nodes, multiples, unknown, float(model.polarity),
                                       model.phi_t, model.scale, low, high, axes, vds_axis, weight,
                                       currents, charges, d_currents, d_charges)
            if status != 0:
                return self.evaluate_numpy(voltages)
        return currents, charges, d_currents, d_charges

    def evaluate_numpy(self, voltages):
        """The numpy path of evaluate, the kernel's reference."""
        count, size = voltages.shape
        unknown = len(self.unknown)
        currents = np.zeros((count, size))
        charges = np.zeros((count, size))
        d_currents = np.zeros((count, unknown * unknown))
        d_charges = np.zeros((count, unknown * unknown))
        for name, nodes, vector, matrix, _ in self.by_model:
            groups = len(nodes)
            # Stack every group of this model, circuit-major
            terminal_voltages = voltages[:, nodes].reshape(count * groups, 4)
            current, charge, jac_i, jac_q = self.models[name].terminals(*terminal_voltages.T)
            currents += current.reshape(4, count, groups).transpose(1, 2, 0).reshape(count, -1) @ vector
            charges += charge.reshape(4, count, groups).transpose(1, 2, 0).reshape(count, -1) @ vector
            d_currents += jac_i.reshape(16, count, groups).transpose(1, 2, 0).reshape(count, -1) @ matrix
            d_charges += jac_q.reshape(16, count, groups).transpose(1, 2, 0).reshape(count, -1) @ matrix
        return (currents, charges, d_currents.reshape(count, unknown, unknown),
                d_charges.reshape(count, unknown, unknown))

    def known_levels(self, vdd, inputs):
        """Voltages of the supply and input nodes; inputs maps input to (n,) volts."""
        columns = []
        for name in self.known:
            if name in SUPPLY_PORTS:
                columns.append(vdd if SUPPLY_PORTS[name] == "vdd" else np.zeros_like(vdd))
            else:
                columns.append(inputs[name])
        return np.stack(columns, axis=1)

    def rail_current(self, currents):
        return currents[:, self.index["VPWR"]] + currents[:, self.index["VPB"]]

    def rail_charge(self, charges):
        return charges[:, self.index["VPWR"]] + charges[:, self.index["VPB"]]


def _solve(jacobian, residual):
    """Each circuit's Newton update, from the compiled batch solve."""
    jacobian = np.ascontiguousarray(jacobian, dtype=float)
    residual = np.ascontiguousarray(residual, dtype=float)
    solutions = np.empty_like(residual)
    singular = kernel.solve_batch(jacobian, residual, solutions)
    if singular >= 0:
        raise np.linalg.LinAlgError(f"Singular matrix in circuit {singular} of the batch")
    return solutions


def _limit(voltages, vdd):
    """Keep Newton iterates within the rails plus a margin, inside the LUT box.

    A damped iterate can overshoot far past a rail although the solution
    does not. A converged node at the limit is a miss (see _at_limit).
    """
    margin = settings.SOLVER_NODE_MARGIN
    return np.clip(voltages, -margin, vdd[:, None] + margin)


def _at_limit(voltages, vdd):
    margin = settings.SOLVER_NODE_MARGIN - 1e-3
    return ((voltages < -margin) | (voltages > vdd[:, None] + margin)).any(axis=1)


def dc_solve(network, vdd, known, guess):
    """DC node voltages for fixed known voltages, by damped Newton.

    Falls back to pseudo-transient continuation (a fictitious 1 fF on each
    node, backward Euler with growing steps) where plain Newton fails.
    Returns voltages (n, nodes) and a boolean array of converged circuits.
    """
    n_unknown = len(network.unknown)
    voltages = np.concatenate([guess, known], axis=1)
    tolerance = settings.SOLVER_NEWTON_TOL * vdd
    limit = settings.SOLVER_DAMP * vdd
    converged = np.zeros(len(vdd), dtype=bool)
    for _ in range(settings.SOLVER_MAX_NEWTON):
        todo = ~converged
        if not todo.any():
            break
        currents, _, d_currents, _ = network.evaluate(voltages[todo])
        jacobian = d_currents[:, :n_unknown, :n_unknown]
        update = -_solve(jacobian, currents[:, :n_unknown])
        scale = np.minimum(1.0, limit[todo] / np.maximum(np.abs(update).max(axis=1), 1e-300))
        voltages[todo, :n_unknown] = _limit(voltages[todo, :n_unknown] + update * scale[:, None],
                                            vdd[todo])
        converged[todo] = (np.abs(update).max(axis=1) < tolerance[todo]) & \
            ~_at_limit(voltages[todo, :n_unknown], vdd[todo])
    if converged.all():
        return voltages, converged

    # Pseudo-transient continuation for the rest
    todo = np.flatnonzero(~converged)
    sub = np.concatenate([guess[todo], known[todo]], axis=1)
    capacitance = 1e-15
    step = np.full(len(todo), 1e-12)
    done = np.zeros(len(todo), dtype=bool)
    for _ in range(settings.SOLVER_MAX_STEPS):
        active = ~done
        if not active.any():
            break
        previous = sub[active, :n_unknown].copy()
        trial = sub[active].copy()
        ok = np.zeros(active.sum(), dtype=bool)
        for _ in range(settings.SOLVER_MAX_NEWTON):
            currents, _, d_currents, _ = network.evaluate(trial)
            residual = capacitance * (trial[:, :n_unknown] - previous) / step[active, None] \
                + currents[:, :n_unknown]
            jacobian = d_currents[:, :n_unknown, :n_unknown] + \
                (capacitance / step[active])[:, None, None] * np.eye(n_unknown)
            update = -_solve(jacobian, residual)
            trial[:, :n_unknown] = _limit(trial[:, :n_unknown] + update, vdd[todo][active])
            ok = (np.abs(update).max(axis=1) < tolerance[todo][active]) & \
                ~_at_limit(trial[:, :n_unknown], vdd[todo][active])
            if ok.all():
                break
        moved = np.abs(trial[:, :n_unknown] - previous).max(axis=1)
        positions = np.flatnonzero(active)
        sub[positions[ok]] = trial[ok]
        step[positions] = np.where(ok, step[positions] * 2.0, step[positions] * 0.25)
        settled = ok & (moved < tolerance[todo][active]) & (step[positions] > 1e-3)
        done[positions[settled]] = True
    voltages[todo] = sub
    converged[todo] = done
    return voltages, converged


def _edge(shape, time, vdd, slew, edge):
    """Input edge in the driver waveform from one rail to the other."""
    return shape.level(time, slew, edge > 0) * vdd


def bytes_per_circuit(network):
    """A bound on the memory one circuit takes in a batch, in bytes.

    Each Newton iteration holds node currents, charges and their n x n
    Jacobians, and each device group about 400 float arrays of
    interpolation temporaries. The factor 3 covers numpy's intermediates.
    """
    nodes = len(network.nodes)
    floats = 4 * nodes * nodes + 8 * nodes + 400 * len(network.groups) + 64
    return 3 * 8 * floats


def batch_limit(network, workers):
    """Circuits per batch so that the whole pool stays within POOL_MEMORY_BYTES."""
    if workers < 1:
        raise SolverError(f"worker count {workers} is not positive")
    limit = settings.POOL_MEMORY_BYTES // workers // bytes_per_circuit(network)
    if limit < 1:
        raise SolverError(f"{workers} workers leave no room for one circuit in "
                          f"{settings.POOL_MEMORY_BYTES} bytes")
    return int(limit)


def transient(network, stimulus, output=None, workers=None):
    """Solve input transitions in batches within the pool's memory bound."""
    from . import pool
    count = len(np.atleast_1d(stimulus.vdd))
    limit = batch_limit(network, workers or pool.worker_count())
    if count <= limit:
        return _transient(network, stimulus, output)
    parts = []
    for start in range(0, count, limit):
        chunk = slice(start, min(count, start + limit))

        def take(values):
            array = np.asarray(values)
            return array[chunk] if array.ndim else array
        part = Stimulus(take(stimulus.related), take(stimulus.vdd), take(stimulus.slew), take(stimulus.load),
                        take(stimulus.edge), {name: take(levels) for name, levels in stimulus.side.items()},
                        stimulus.shape)
        parts.append(_transient(network, part, output))
    return Result(*(np.concatenate([getattr(part, name) for part in parts])
                    for name in Result.__dataclass_fields__))


def _transient(network, stimulus, output=None):
    """Solve a batch of input transitions and measure each circuit."""
    cell = network.cell
    output = output or cell.outputs[0]
    vdd = np.asarray(stimulus.vdd, dtype=float)
    count = len(vdd)
    slew = np.broadcast_to(np.asarray(stimulus.slew, dtype=float), (count,)).copy()
    load = np.broadcast_to(np.asarray(stimulus.load, dtype=float), (count,)).copy()
    edge = np.broadcast_to(np.asarray(stimulus.edge), (count,)).copy()
    shape = stimulus.shape
    duration = shape.duration(slew)
    corners = shape.breakpoints(slew)             # (points, circuits)
    n_unknown = len(network.unknown)
    out_node = network.index[output]
    related = np.broadcast_to(np.asarray(stimulus.related, dtype=object), (count,))
    unknown_inputs = set(related) - set(cell.inputs)
    if unknown_inputs:
        raise SolverError(f"{cell.name}: related input {sorted(unknown_inputs)[0]} is not an input")
    switching = {name: related == name for name in cell.inputs}
    side_levels = {}
    for name in cell.inputs:
        if name in stimulus.side:
            side_levels[name] = np.broadcast_to(np.asarray(stimulus.side[name], dtype=float), (count,))
        elif not switching[name].all():
            raise SolverError(f"{cell.name}: input {name} has no side level")
        else:
            side_levels[name] = np.zeros(count)

    def known_at(time, subset):
        ramp = _edge(shape, time, vdd[subset], slew[subset], edge[subset])
        inputs = {name: np.where(switching[name][subset], ramp, side_levels[name][subset] * vdd[subset])
                  for name in cell.inputs}
        return network.known_levels(vdd[subset], inputs)

    everyone = np.arange(count)
    from .circuit import evaluate as logic
    start_levels, end_levels = {}, {}
    for name in cell.inputs:
        start_levels[name] = np.where(switching[name], (edge < 0).astype(float), side_levels[name])
        end_levels[name] = np.where(switching[name], (edge > 0).astype(float), side_levels[name])

    def guess_for(levels):
        values = np.zeros((count, n_unknown))
        known = {}
        for position, node in enumerate(network.unknown):
            if node in cell.functions:
                for i in range(count):
                    # Evaluate each input state's function once
                    state = tuple(float(levels[name][i]) for name in cell.inputs)
                    if (node, state) not in known:
                        known[(node, state)] = float(logic(cell.functions[node],
                                                           dict(zip(cell.inputs, state))))
                    values[i, position] = vdd[i] * known[(node, state)]
            else:
                values[:, position] = 0.5 * vdd
        return values

    known_start = known_at(np.zeros(count), everyone)
    known_end = known_at(duration * 2.0, everyone)
    dc_start, ok_start = dc_solve(network, vdd, known_start, guess_for(start_levels))
    dc_end, ok_end = dc_solve(network, vdd, known_end, guess_for(end_levels))
    miss = np.full(count, "", dtype=object)
    miss[~ok_start] = "DC start state did not converge"
    miss[~ok_end] = "DC end state did not converge"

    # Start-state quantities
    currents, charges, _, _ = network.evaluate(dc_start)
    leak_start = vdd * network.rail_current(currents)
    charge_rail_start = network.rail_charge(charges)
    input_node = np.array([network.index[name] for name in related])
    input_start = charges[everyone, input_node]
    currents_end, charges_end, _, _ = network.evaluate(dc_end)
    leak_end = vdd * network.rail_current(currents_end)
    input_charge = charges_end[everyone, input_node] - input_start

    final_out = dc_end[:, out_node]
    start_out = dc_start[:, out_node]
    out_edge = np.where(final_out > start_out, 1, -1)

    # Integration state
    time = np.zeros(count)
    voltages = dc_start.copy()
    node_currents = currents.copy()
    node_charges = charges + 0.0
    node_charges[:, out_node] += load * voltages[:, out_node]
    step = duration / (4 * settings.SOLVER_RAMP_STEPS)
    after_break = np.ones(count, dtype=bool)
    steps = np.zeros(count, dtype=int)
    crossing = np.full((count, len(THRESHOLDS)), np.nan)
    rail_dc = np.zeros(count)
    half_charge = np.full(count, np.nan)
    half = shape.half_time(slew)
    active = miss == ""
    finished = np.zeros(count, dtype=bool)
    node_max = dc_start[:, :n_unknown].copy()
    node_min = dc_start[:, :n_unknown].copy()
    dv_max = settings.SOLVER_DV_FRACTION * vdd
    tolerance = settings.SOLVER_NEWTON_TOL * vdd
    damp = settings.SOLVER_DAMP * vdd
    min_step = duration * 1e-9

    while active.any():
        who = np.flatnonzero(active)
        in_ramp = time[who] < duration[who]
        h = step[who].copy()
        h = np.where(in_ramp, np.minimum(h, duration[who] / settings.SOLVER_RAMP_STEPS), h)
        # Land on the next breakpoint of the input edge
        ahead = corners[:, who] - time[who] > 1e-12 * duration[who]
        next_corner = np.where(ahead, corners[:, who], np.inf).min(axis=0)
        h = np.where(in_ramp, np.minimum(h, next_corner - time[who]), h)
        end_time = time[who] + h
        known = known_at(end_time, who)
        trial = np.concatenate([voltages[who, :n_unknown], known], axis=1)
        euler = after_break[who]
        old_charge = node_charges[who, :n_unknown]
        old_current = node_currents[who, :n_unknown]
        converged = np.zeros(len(who), dtype=bool)
        loads = load[who]
        out_is_unknown = out_node < n_unknown
        weight = np.where(euler, 1.0, 0.5)
        cur = np.zeros((len(who), len(network.nodes)))
        chg = np.zeros_like(cur)
        for _ in range(settings.SOLVER_MAX_NEWTON):
            # Iterate only the circuits that have not converged yet
            open_rows = np.flatnonzero(~converged)
            sub = trial[open_rows]
            cur_open, chg_open, d_cur, d_chg = network.evaluate(sub)
            if out_is_unknown:
                chg_open[:, out_node] += loads[open_rows] * sub[:, out_node]
                d_chg[:, out_node, out_node] += loads[open_rows]
            cur[open_rows], chg[open_rows] = cur_open, chg_open
            step_weight = (h * weight)[open_rows]
            residual = (chg_open[:, :n_unknown] - old_charge[open_rows]
                        + step_weight[:, None] * cur_open[:, :n_unknown]
                        + np.where(euler, 0.0, 0.5 * h)[open_rows, None] * old_current[open_rows])
            jacobian = d_chg + step_weight[:, None, None] * d_cur
            update = -_solve(jacobian, residual)
            biggest = np.abs(update).max(axis=1)
            done = (biggest < tolerance[who][open_rows]) & ~_at_limit(sub[:, :n_unknown],
                                                                      vdd[who][open_rows])
            # Accept the evaluated iterate once the update is below tolerance
            converged[open_rows] = done
            if converged.all():
                break
            moving = open_rows[~done]
            scale = np.minimum(1.0, damp[who][moving] / np.maximum(biggest[~done], 1e-300))
            trial[moving, :n_unknown] = _limit(trial[moving, :n_unknown]
                                               + update[~done] * scale[:, None], vdd[who][moving])
        change = np.abs(trial[:, :n_unknown] - voltages[who, :n_unknown]).max(axis=1)
        reject = ~converged | (change > 2 * dv_max[who])
        steps[who] += 1

        # Shrink rejected steps, and miss those that cannot shrink further
        shrink = who[reject]
        step[shrink] = h[reject] * np.where(converged[reject], 0.5, 0.25)
        tiny = shrink[step[shrink] < min_step[shrink]]
        miss[tiny] = "Newton did not converge within its iteration count"
        active[tiny] = False

        # Accept the rest
        good = ~reject
        taken = who[good]
        if len(taken):
            h_good = h[good]
            euler_good = euler[good]
            old_out = voltages[taken, out_node]
            new_out = trial[good, out_node]
            for column, threshold in enumerate(THRESHOLDS):
                level = threshold * vdd[taken]
                rising = (old_out < level) & (new_out >= level) & (out_edge[taken] > 0)
                falling = (old_out > level) & (new_out <= level) & (out_edge[taken] < 0)
                hit = rising | falling
                fraction = (level - old_out) / np.where(new_out != old_out, new_out - old_out, 1.0)
                when = time[taken] + fraction * h_good
                crossing[taken[hit], column] = when[hit]
            rail_now = network.rail_current(cur[good])
            rail_old = network.rail_current(node_currents[taken])
            rail_dc[taken] += np.where(euler_good, h_good * rail_now, 0.5 * h_good * (rail_now + rail_old))
            time[taken] += h_good
            voltages[taken] = trial[good]
            node_max[taken] = np.maximum(node_max[taken], trial[good, :n_unknown])
            node_min[taken] = np.minimum(node_min[taken], trial[good, :n_unknown])
            node_currents[taken] = cur[good]
            node_charges[taken] = chg[good]
            # Record the input's charge at its 50 % point, a breakpoint of the edge
            at_half = np.abs(time[taken] - half[taken]) < 1e-12 * duration[taken]
            half_charge[taken[at_half]] = chg[good][at_half, input_node[taken[at_half]]]
            at_corner = (np.abs(corners[:, taken] - time[taken]) < 1e-12 * duration[taken]).any(axis=0)
            after_break[taken] = at_corner
            ratio = np.where(change[good] > 0, 0.9 * dv_max[taken] / np.maximum(change[good], 1e-300), 2.0)
            step[taken] = h_good * np.clip(ratio, 0.5, 2.0)

            # Finish settled circuits, miss those past the step count
            past_ramp = time[taken] >= duration[taken] * (1 - 1e-12)
            crossed = ~np.isnan(crossing[taken]).any(axis=1)
            near = np.abs(voltages[taken, :n_unknown] - dc_end[taken, :n_unknown]).max(axis=1) \
                < settings.SETTLE_FRACTION * vdd[taken]
            done = past_ramp & crossed & near
            finished[taken[done]] = True
            active[taken[done]] = False
        over = active & (steps >= settings.SOLVER_MAX_STEPS)
        miss[over] = f"did not settle within {settings.SOLVER_MAX_STEPS} steps"
        active[over] = False

    # Supply energy less leakage and the load's CV^2
    supply = vdd * (rail_dc + network.rail_charge(node_charges) - charge_rail_start)
    input_half = shape.half_time(slew)
    leakage = leak_start * input_half + leak_end * (time - input_half)
    # Take the load's energy at the level the output reached: the solver stops
    # within SETTLE_FRACTION of the rail, before the supply pays the last of it
    load_energy = np.where(out_edge > 0, load * vdd * (voltages[:, out_node] - start_out), 0.0)
    energy = supply - leakage - load_energy
    delay = crossing[:, 1] - shape.half_time(slew)
    slew_out = np.abs(crossing[:, 2] - crossing[:, 0])
    return Result(delay, slew_out, out_edge, energy, input_charge, half_charge - input_start,
                  leak_start, leak_end, steps, miss, dc_start, dc_end, time, node_max, node_min)
