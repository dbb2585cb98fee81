"""Batched transient solver on device LUTs"""
from dataclasses import dataclass

import numpy as np

from . import kernel, lut, settings
from .circuit import SUPPLY_PORTS

# Crossings of the output: the slew's first share, 50 % and its second share
CROSSINGS = 3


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
    slew: np.ndarray      # input edge's slew by shape.slew_shares (driver waveform), s
    load: np.ndarray      # F
    edge: np.ndarray
    side: dict
    shape: object         # waveform.Shape of the input edges


@dataclass
class Result:
    delay: np.ndarray         # s, input 50 % to output 50 %
    slew: np.ndarray          # s, output slew by the input shape's slew_shares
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
    # Estimated step error of delay and slew, the larger share of its bound,
    # and the levels each circuit took
    step_error: np.ndarray = None
    levels: np.ndarray = None
    # Circuits that missed only because their next level would pass the step cap
    capped: np.ndarray = None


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
    The first level's mesh, one time a step up to the step cap, is kept
    for the levels after it.
    """
    nodes = len(network.nodes)
    floats = 4 * nodes * nodes + 8 * nodes + 400 * len(network.groups) + 64
    return 3 * 8 * floats + 8 * settings.SOLVER_MAX_STEPS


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


class _Batch:
    """The fixed part of one batch: stimulus, DC states and their quantities."""

    def __init__(self, network, stimulus, output):
        cell = network.cell
        self.network, self.cell = network, cell
        self.output = output or cell.outputs[0]
        self.vdd = np.asarray(stimulus.vdd, dtype=float)
        count = len(self.vdd)
        self.count = count
        self.slew = np.broadcast_to(np.asarray(stimulus.slew, dtype=float), (count,)).copy()
        self.load = np.broadcast_to(np.asarray(stimulus.load, dtype=float), (count,)).copy()
        self.edge = np.broadcast_to(np.asarray(stimulus.edge), (count,)).copy()
        self.shape = stimulus.shape
        self.duration = self.shape.duration(self.slew)
        self.corners = self.shape.breakpoints(self.slew)          # (points, circuits)
        self.half = self.shape.half_time(self.slew)
        self.n_unknown = len(network.unknown)
        self.out_node = network.index[self.output]
        related = np.broadcast_to(np.asarray(stimulus.related, dtype=object), (count,))
        unknown_inputs = set(related) - set(cell.inputs)
        if unknown_inputs:
            raise SolverError(f"{cell.name}: related input {sorted(unknown_inputs)[0]} is not an input")
        self.switching = {name: related == name for name in cell.inputs}
        self.side_levels = {}
        for name in cell.inputs:
            if name in stimulus.side:
                self.side_levels[name] = np.broadcast_to(
                    np.asarray(stimulus.side[name], dtype=float), (count,))
            elif not self.switching[name].all():
                raise SolverError(f"{cell.name}: input {name} has no side level")
            else:
                self.side_levels[name] = np.zeros(count)
        self.input_node = np.array([network.index[name] for name in related])
        self._dc_states()

    def known_at(self, time, subset):
        ramp = _edge(self.shape, time, self.vdd[subset], self.slew[subset], self.edge[subset])
        inputs = {name: np.where(self.switching[name][subset], ramp,
                                 self.side_levels[name][subset] * self.vdd[subset])
                  for name in self.cell.inputs}
        return self.network.known_levels(self.vdd[subset], inputs)

    def _guess(self, levels):
        from .circuit import evaluate as logic
        cell, vdd = self.cell, self.vdd
        values = np.zeros((self.count, self.n_unknown))
        known = {}
        for position, node in enumerate(self.network.unknown):
            if node in cell.functions:
                for i in range(self.count):
                    # Evaluate each input state's function once
                    state = tuple(float(levels[name][i]) for name in cell.inputs)
                    if (node, state) not in known:
                        known[(node, state)] = float(logic(cell.functions[node],
                                                           dict(zip(cell.inputs, state))))
                    values[i, position] = vdd[i] * known[(node, state)]
            else:
                values[:, position] = 0.5 * vdd
        return values

    def _dc_states(self):
        network, count, vdd, edge = self.network, self.count, self.vdd, self.edge
        start_levels, end_levels = {}, {}
        for name in self.cell.inputs:
            switching = self.switching[name]
            start_levels[name] = np.where(switching, (edge < 0).astype(float), self.side_levels[name])
            end_levels[name] = np.where(switching, (edge > 0).astype(float), self.side_levels[name])
        everyone = np.arange(count)
        known_start = self.known_at(np.zeros(count), everyone)
        known_end = self.known_at(self.duration * 2.0, everyone)
        self.dc_start, ok_start = dc_solve(network, vdd, known_start, self._guess(start_levels))
        self.dc_end, ok_end = dc_solve(network, vdd, known_end, self._guess(end_levels))
        self.miss = np.full(count, "", dtype=object)
        self.miss[~ok_start] = "DC start state did not converge"
        self.miss[~ok_end] = "DC end state did not converge"
        # Start and end state quantities
        self.currents, self.charges, _, _ = network.evaluate(self.dc_start)
        self.leak_start = vdd * network.rail_current(self.currents)
        self.charge_rail_start = network.rail_charge(self.charges)
        self.input_start = self.charges[everyone, self.input_node]
        currents_end, charges_end, _, _ = network.evaluate(self.dc_end)
        self.leak_end = vdd * network.rail_current(currents_end)
        self.input_charge = charges_end[everyone, self.input_node] - self.input_start
        self.start_out = self.dc_start[:, self.out_node]
        self.out_edge = np.where(self.dc_end[:, self.out_node] > self.start_out, 1, -1)


def _quadratic_crossing(times, values, level, low, high, guess):
    """Time in [low, high] where the parabola through three points reaches level.

    times and values are (3, n). Where both roots lie in the interval the one
    nearer guess is taken; where none does, NaN.
    """
    origin = times[1]
    x = times - origin
    # Take the coefficients from the divided differences
    first = (values[1] - values[0]) / (x[1] - x[0])
    second = ((values[2] - values[1]) / (x[2] - x[1]) - first) / (x[2] - x[0])
    linear = first - second * (x[0] + x[1])
    constant = values[0] - second * x[0] ** 2 - linear * x[0] - level
    with np.errstate(divide="ignore", invalid="ignore"):
        discriminant = linear * linear - 4 * second * constant
        root = np.sqrt(np.maximum(discriminant, 0.0))
        # Take the root pair without cancellation
        q = -0.5 * (linear + np.where(linear >= 0, root, -root))
        candidates = np.stack([q / second, constant / q])
    lower, upper = low - origin, high - origin
    span = upper - lower
    inside = np.isfinite(candidates) & (discriminant >= 0) \
        & (candidates >= lower - 1e-9 * span) & (candidates <= upper + 1e-9 * span)
    distance = np.where(inside, np.abs(candidates - (guess - origin)), np.inf)
    pick = np.argmin(distance, axis=0)
    chosen = np.take_along_axis(candidates, pick[None, :], axis=0)[0]
    found = inside.any(axis=0)
    return np.where(found, origin + np.clip(chosen, lower, upper), np.nan)


class _Level:
    """What one integration of a batch's circuits gives."""

    def __init__(self, count, thresholds):
        self.crossing = np.full((count, thresholds), np.nan)
        self.miss = np.full(count, "", dtype=object)


def _integrate(batch, rows, mesh=None, parts=1):
    """Integrate the circuits rows of a batch from their DC start until they settle.

    Without a mesh the step adapts (a share of VDD per step, a count of
    steps across the edge, each breakpoint landed on) and the accepted
    times come back as the mesh of the next level. With a mesh, every
    interval of it is cut into parts equal steps, so that the step error
    of a smooth figure falls as the square of the step from one level to
    the next; past the mesh's end the step adapts again.
    """
    network = batch.network
    count = len(rows)
    n_unknown, out_node = batch.n_unknown, batch.out_node
    vdd, slew, load = batch.vdd[rows], batch.slew[rows], batch.load[rows]
    duration, corners, half = batch.duration[rows], batch.corners[:, rows], batch.half[rows]
    input_node = batch.input_node[rows]
    out_edge = batch.out_edge[rows]
    level = _Level(count, CROSSINGS)
    # Take each crossing's level along the output's own edge
    low, high = batch.shape.slew_shares
    shares = np.array([low, 0.5, high])
    goals = np.where(out_edge[:, None] > 0, shares, 1.0 - shares) * vdd[:, None]
    miss = level.miss
    miss[:] = batch.miss[rows]

    time = np.zeros(count)
    voltages = batch.dc_start[rows].copy()
    node_currents = batch.currents[rows].copy()
    node_charges = batch.charges[rows].copy()
    node_charges[:, out_node] += load * voltages[:, out_node]
    step = duration / (4 * settings.SOLVER_RAMP_STEPS)
    steps = np.zeros(count, dtype=int)
    crossing = level.crossing
    rail_dc = np.zeros(count)
    half_charge = np.full(count, np.nan)
    active = miss == ""
    node_max = voltages[:, :n_unknown].copy()
    node_min = voltages[:, :n_unknown].copy()
    dv_max = settings.SOLVER_DV_FRACTION * vdd
    tolerance = settings.SOLVER_NEWTON_TOL * vdd
    damp = settings.SOLVER_DAMP * vdd
    min_step = duration * 1e-9
    # The previous accepted output level, and whether each end of it is a breakpoint
    previous_time = np.full(count, np.nan)
    previous_out = np.full(count, np.nan)
    on_break = np.ones(count, dtype=bool)
    previous_voltages = voltages[:, :n_unknown].copy()
    previous_step = np.zeros(count)
    # Crossings whose interval starts on a breakpoint wait one step for their parabola
    waiting = np.zeros((count, CROSSINGS), dtype=bool)
    waiting_points = np.zeros((count, CROSSINGS, 4))
    # Accepted times of this level, the next level's mesh
    recorded = np.full((count, 64), np.nan) if mesh is None else None
    accepted = np.zeros(count, dtype=int)
    if mesh is not None:
        base = np.concatenate([np.zeros((count, 1)), mesh], axis=1)
        mesh_length = np.isfinite(base).sum(axis=1) - 1
        pointer = np.zeros(count, dtype=int)
        ceiling = np.full(count, np.inf)

    def mesh_target(who):
        """The next mesh time of each circuit of who, inf past its mesh."""
        interval = np.minimum(pointer[who] // parts, np.maximum(mesh_length[who] - 1, 0))
        share = (pointer[who] % parts + 1) / parts
        start = base[who, interval]
        end = base[who, interval + 1]
        target = start + (end - start) * share
        # Land exactly on the mesh's own points
        target = np.where(pointer[who] % parts == parts - 1, end, target)
        return np.where(pointer[who] < mesh_length[who] * parts, target, np.inf)

    while active.any():
        who = np.flatnonzero(active)
        in_ramp = time[who] < duration[who]
        h = step[who].copy()
        h = np.where(in_ramp, np.minimum(h, duration[who] / settings.SOLVER_RAMP_STEPS), h)
        # Land on the next breakpoint of the input edge
        ahead = corners[:, who] - time[who] > 1e-12 * duration[who]
        next_corner = np.where(ahead, corners[:, who], np.inf).min(axis=0)
        h = np.where(in_ramp, np.minimum(h, next_corner - time[who]), h)
        if mesh is not None:
            target = mesh_target(who)
            h = np.where(np.isfinite(target), np.minimum(target - time[who], ceiling[who]), h)
        end_time = time[who] + h
        known = batch.known_at(end_time, rows[who])
        # Start Newton from the straight line through the last two accepted points
        slope = (voltages[who, :n_unknown] - previous_voltages[who]) \
            / np.where(previous_step[who] > 0, previous_step[who], np.inf)[:, None]
        # Extrapolate at most twice the last step, since a shared mesh can
        # follow a femtosecond step with one of many nanoseconds
        reach = np.minimum(h, 2.0 * previous_step[who])
        guess = _limit(voltages[who, :n_unknown] + slope * reach[:, None], vdd[who])
        trial = np.concatenate([guess, known], axis=1)
        old_charge = node_charges[who, :n_unknown]
        old_current = node_currents[who, :n_unknown]
        converged = np.zeros(len(who), dtype=bool)
        loads = load[who]
        out_is_unknown = out_node < n_unknown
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
            half_step = 0.5 * h[open_rows]
            residual = (chg_open[:, :n_unknown] - old_charge[open_rows]
                        + half_step[:, None] * (cur_open[:, :n_unknown] + old_current[open_rows]))
            jacobian = d_chg + half_step[:, None, None] * d_cur
            update = -_solve(jacobian, residual)
            biggest = np.abs(update).max(axis=1)
            done = (biggest < tolerance[who][open_rows]) & ~_at_limit(sub[:, :n_unknown],
                                                                      vdd[who][open_rows])
            # Accept the last update too, with its currents and charges to first
            # order: an evaluated iterate taken as it is leaves a residual each
            # step, and over thousands of small steps that residual drifts
            final = open_rows[done]
            correction = update[done]
            trial[final, :n_unknown] += correction
            cur[final, :n_unknown] += np.einsum("nij,nj->ni", d_cur[done], correction)
            chg[final, :n_unknown] += np.einsum("nij,nj->ni", d_chg[done], correction)
            converged[open_rows] = done
            if converged.all():
                break
            moving = open_rows[~done]
            scale = np.minimum(1.0, damp[who][moving] / np.maximum(biggest[~done], 1e-300))
            trial[moving, :n_unknown] = _limit(trial[moving, :n_unknown]
                                               + update[~done] * scale[:, None], vdd[who][moving])
        change = np.abs(trial[:, :n_unknown] - voltages[who, :n_unknown]).max(axis=1)
        # Reject a step that moves a node too far; a mesh step only where Newton failed
        too_far = change > 2 * dv_max[who]
        if mesh is not None:
            too_far &= ~np.isfinite(target)
        reject = ~converged | too_far
        steps[who] += 1

        # Shrink rejected steps, and miss those that cannot shrink further
        shrink = who[reject]
        step[shrink] = h[reject] * np.where(converged[reject], 0.5, 0.25)
        if mesh is not None:
            ceiling[shrink] = step[shrink]
        tiny = shrink[step[shrink] < min_step[shrink]]
        miss[tiny] = "Newton did not converge within its iteration count"
        active[tiny] = False

        # Accept the rest
        good = ~reject
        taken = who[good]
        if len(taken):
            h_good = h[good]
            old_time = time[taken]
            old_out = voltages[taken, out_node]
            new_out = trial[good, out_node]
            new_time = old_time + h_good
            if mesh is not None:
                # Snap onto the mesh point the step aimed at
                aimed = target[good]
                reached = np.isfinite(aimed) & (np.abs(new_time - aimed) <= 1e-12 * duration[taken])
                new_time = np.where(reached, aimed, new_time)
                pointer[taken[reached]] += 1
                ceiling[taken[reached]] = np.inf
            at_corner = (np.abs(corners[:, taken] - new_time) < 1e-12 * duration[taken]).any(axis=0)
            for column in range(CROSSINGS):
                goal = goals[taken, column]
                # Resolve a waiting crossing with the parabola through the step just taken
                held = waiting[taken, column]
                if held.any():
                    rows_held = taken[held]
                    points = waiting_points[rows_held, column]
                    smooth = ~on_break[rows_held]
                    times = np.stack([points[:, 0], points[:, 2], new_time[held]])
                    values = np.stack([points[:, 1], points[:, 3], new_out[held]])
                    when = _quadratic_crossing(times, values, goal[held], points[:, 0], points[:, 2],
                                               crossing[rows_held, column])
                    keep = smooth & np.isfinite(when)
                    crossing[rows_held[keep], column] = when[keep]
                    waiting[rows_held, column] = False
                rising = (old_out < goal) & (new_out >= goal) & (out_edge[taken] > 0)
                falling = (old_out > goal) & (new_out <= goal) & (out_edge[taken] < 0)
                hit = rising | falling
                fraction = (goal - old_out) / np.where(new_out != old_out, new_out - old_out, 1.0)
                linear = old_time + fraction * h_good
                crossing[taken[hit], column] = linear[hit]
                # Take the parabola through the step before, where no breakpoint lies between
                left = hit & ~on_break[taken] & np.isfinite(previous_time[taken])
                if left.any():
                    times = np.stack([previous_time[taken][left], old_time[left], new_time[left]])
                    values = np.stack([previous_out[taken][left], old_out[left], new_out[left]])
                    when = _quadratic_crossing(times, values, goal[left], old_time[left], new_time[left],
                                               linear[left])
                    found = np.isfinite(when)
                    crossing[taken[left][found], column] = when[found]
                # Otherwise wait for the step after, unless this step ends on a breakpoint too
                later = hit & on_break[taken] & ~at_corner
                waiting[taken[later], column] = True
                waiting_points[taken[later], column] = np.stack(
                    [old_time[later], old_out[later], new_time[later], new_out[later]], axis=1)
            rail_now = network.rail_current(cur[good])
            rail_old = network.rail_current(node_currents[taken])
            rail_dc[taken] += 0.5 * h_good * (rail_now + rail_old)
            previous_time[taken] = old_time
            previous_out[taken] = old_out
            previous_voltages[taken] = voltages[taken, :n_unknown]
            previous_step[taken] = h_good
            on_break[taken] = at_corner
            time[taken] = new_time
            voltages[taken] = trial[good]
            node_max[taken] = np.maximum(node_max[taken], trial[good, :n_unknown])
            node_min[taken] = np.minimum(node_min[taken], trial[good, :n_unknown])
            node_currents[taken] = cur[good]
            node_charges[taken] = chg[good]
            if recorded is not None:
                if accepted[taken].max() >= recorded.shape[1]:
                    wider = np.full((count, 2 * recorded.shape[1]), np.nan)
                    wider[:, :recorded.shape[1]] = recorded
                    recorded = wider
                recorded[taken, accepted[taken]] = new_time
            accepted[taken] += 1
            # Record the input's charge at its 50 % point, a breakpoint of the edge
            at_half = np.abs(time[taken] - half[taken]) < 1e-12 * duration[taken]
            half_charge[taken[at_half]] = chg[good][at_half, input_node[taken[at_half]]]
            ratio = np.where(change[good] > 0, 0.9 * dv_max[taken] / np.maximum(change[good], 1e-300), 2.0)
            step[taken] = h_good * np.clip(ratio, 0.5, 2.0)

            # Finish settled circuits, miss those past the step count
            past_ramp = time[taken] >= duration[taken] * (1 - 1e-12)
            crossed = ~np.isnan(crossing[taken]).any(axis=1)
            near = np.abs(voltages[taken, :n_unknown] - batch.dc_end[rows[taken], :n_unknown]).max(axis=1) \
                < settings.SETTLE_FRACTION * vdd[taken]
            done = past_ramp & crossed & near
            active[taken[done]] = False
        over = active & (steps >= settings.SOLVER_MAX_STEPS)
        miss[over] = f"did not settle within {settings.SOLVER_MAX_STEPS} steps"
        active[over] = False

    # Supply energy less leakage and the load's CV^2
    network_charge = network.rail_charge(node_charges)
    supply = vdd * (rail_dc + network_charge - batch.charge_rail_start[rows])
    leakage = batch.leak_start[rows] * half + batch.leak_end[rows] * (time - half)
    # Take the load's energy at the level the output reached: the solver stops
    # within SETTLE_FRACTION of the rail, before the supply pays the last of it
    start_out = batch.start_out[rows]
    load_energy = np.where(out_edge > 0, load * vdd * (voltages[:, out_node] - start_out), 0.0)
    level.energy = supply - leakage - load_energy
    level.delay = crossing[:, 1] - half
    level.slew = np.abs(crossing[:, 2] - crossing[:, 0])
    level.half_charge = half_charge - batch.input_start[rows]
    level.steps, level.accepted = steps, accepted
    level.end_time, level.node_max, level.node_min = time, node_max, node_min
    level.mesh = recorded[:, :max(1, int(accepted.max()))] if recorded is not None else None
    return level


def bound(figure):
    """The 5 % or 2 ps bound of a delay or slew, whichever is larger."""
    return np.maximum(settings.UNSEEN_DELAY_PCT / 100 * np.abs(figure), settings.UNSEEN_DELAY_PS * 1e-12)


def step_error(coarse, fine):
    """Estimated step error of the fine figure, from the level before it at twice the step."""
    return np.abs(fine - coarse) / (2.0 ** settings.SOLVER_STEP_ORDER - 1.0)


def extrapolate(coarse, fine):
    """The figure that a pair of levels points to, with their leading step error taken out."""
    return fine + (fine - coarse) / (2.0 ** settings.SOLVER_STEP_ORDER - 1.0)


def step_shares(coarse, fine):
    """Each circuit's estimated step error as a share of its bound, the larger of delay and slew.

    coarse and fine map "delay" and "slew" to the figures of two levels,
    the fine one at half the step. Returns the shares and whether each
    lies within SOLVER_STEP_TARGET; a figure that is not finite fails.
    """
    shares = np.zeros(len(fine["delay"]))
    for kind in ("delay", "slew"):
        shares = np.maximum(shares, step_error(coarse[kind], fine[kind]) / bound(fine[kind]))
    shares = np.where(np.isfinite(shares), shares, np.inf)
    return shares, shares <= settings.SOLVER_STEP_TARGET


def _transient(network, stimulus, output=None):
    """Solve a batch of input transitions to their step-error target and measure each circuit.

    The first level adapts its steps; each later level halves every step of
    the first level's mesh again. A circuit is done once the step error of
    its delay and its slew, estimated from its last two levels, lies within
    SOLVER_STEP_TARGET of the figure's bound, and it keeps the figures that
    the two levels extrapolate to. One whose next level would pass
    SOLVER_MAX_STEPS is a miss that names its estimated error, and keeps no
    value.
    """
    batch = _Batch(network, stimulus, output)
    count = batch.count
    everyone = np.arange(count)
    base = _integrate(batch, everyone)
    result = {name: np.full(count, np.nan) for name in ("delay", "slew", "energy", "half_charge",
                                                        "end_time", "error")}
    node_max = base.node_max.copy()
    node_min = base.node_min.copy()
    steps = base.steps.copy()
    miss = base.miss.copy()
    levels = np.ones(count, dtype=int)
    capped_rows = np.zeros(count, dtype=bool)
    previous = {"delay": base.delay.copy(), "slew": base.slew.copy()}
    errors = {"delay": np.full(count, np.nan), "slew": np.full(count, np.nan)}
    todo = np.flatnonzero(miss == "")
    parts = 2
    while len(todo):
        # Miss the circuits whose next level would pass the step cap
        needed = base.accepted[todo] * parts
        capped = needed > settings.SOLVER_MAX_STEPS
        for row in todo[capped]:
            miss[row] = (f"step error not met within {settings.SOLVER_MAX_STEPS} steps: "
                         f"{_error_text(result['error'][row], errors, row)}")
        capped_rows[todo[capped]] = True
        todo = todo[~capped]
        if not len(todo):
            break
        level = _integrate(batch, todo, base.mesh[todo], parts)
        steps[todo] += level.steps
        levels[todo] += 1
        failed = level.miss != ""
        miss[todo[failed]] = level.miss[failed]
        fine = {kind: getattr(level, kind) for kind in ("delay", "slew")}
        coarse = {kind: previous[kind][todo] for kind in ("delay", "slew")}
        shares, met = step_shares(coarse, fine)
        for kind in ("delay", "slew"):
            errors[kind][todo] = step_error(coarse[kind], fine[kind])
            previous[kind][todo] = fine[kind]
        result["error"][todo] = shares
        done = ~failed & met
        rows = todo[done]
        for name in ("energy", "half_charge", "end_time"):
            result[name][rows] = getattr(level, name)[done]
        # Keep the extrapolated delay and slew, whose error lies far inside
        # the fine figure's estimate and varies less from point to point
        for name in ("delay", "slew"):
            result[name][rows] = extrapolate(coarse[name][done], fine[name][done])
        node_max[rows], node_min[rows] = level.node_max[done], level.node_min[done]
        todo = todo[~failed & ~done]
        parts *= 2
    # Give a missed circuit no figure
    for name in ("delay", "slew", "energy", "half_charge"):
        result[name][miss != ""] = np.nan
    return Result(result["delay"], result["slew"], batch.out_edge, result["energy"], batch.input_charge,
                  result["half_charge"], batch.leak_start, batch.leak_end, steps, miss, batch.dc_start,
                  batch.dc_end, result["end_time"], node_max, node_min, result["error"], levels,
                  capped_rows)


def union_mesh(meshes, duration):
    """Each circuit's accepted times over several members, sorted, one point within 1e-9 of duration.

    meshes is a list of (circuits, points) arrays padded with NaN; the
    result has the same padding.
    """
    count = len(duration)
    rows = []
    for row in range(count):
        times = np.concatenate([mesh[row][np.isfinite(mesh[row])] for mesh in meshes])
        times = np.sort(times[times > 0])
        # Drop a time that all but repeats the one before it
        keep = np.concatenate([[True], np.diff(times) > 1e-9 * duration[row]]) if len(times) else []
        rows.append(times[keep])
    width = max(1, max(len(times) for times in rows))
    union = np.full((count, width), np.nan)
    for row, times in enumerate(rows):
        union[row, :len(times)] = times
    return union


def shared_mesh(members, output=None, differences=(), target=None, share=None):
    """Solve several members of equal circuit count on one time grid per circuit.

    members is a list of (network, stimulus), one circuit of each member
    forming a group (the same arc at two temperatures or two supplies).
    Each member's first level adapts its steps. The union of a group's
    accepted times is then its shared mesh, taken whole and then halved
    level by level for every member, so that the members' step errors
    move together and largely cancel in a difference of their delays.
    differences lists (a, b) member pairs whose delay difference
    D_a - D_b is needed. A group is done once every member's delay and
    slew meet SOLVER_STEP_TARGET of their bound and the step error of
    each difference lies within target (s) or within share of the
    difference, whichever is larger. Returns one Result a member, each
    with the extrapolated figures, and the differences' (values, step
    errors), each (groups,). A group that misses in any member misses in
    all, and keeps no figure.
    """
    target = settings.SHARED_STEP_TARGET if target is None else target
    share = settings.SHARED_STEP_SHARE if share is None else share
    batches = [_Batch(network, stimulus, output) for network, stimulus in members]
    count = batches[0].count
    if any(batch.count != count for batch in batches):
        raise SolverError("members of a shared mesh differ in their circuit counts")
    everyone = np.arange(count)
    bases = [_integrate(batch, everyone) for batch in batches]
    miss = np.full(count, "", dtype=object)
    for number, base in enumerate(bases):
        failed = (base.miss != "") & (miss == "")
        miss[failed] = [f"member {number}: {text}" for text in base.miss[failed]]
    union = union_mesh([base.mesh for base in bases], batches[0].duration)
    steps = [base.steps.copy() for base in bases]
    levels = np.ones(count, dtype=int)
    result = [{name: np.full(count, np.nan) for name in ("delay", "slew", "error")} for _ in batches]
    node_max = [base.node_max.copy() for base in bases]
    node_min = [base.node_min.copy() for base in bases]
    end_time = [base.end_time.copy() for base in bases]
    difference = np.full((len(differences), count), np.nan)
    difference_error = np.full((len(differences), count), np.nan)
    capped_rows = np.zeros(count, dtype=bool)
    mesh_points = np.isfinite(union).sum(axis=1)
    previous = None
    todo = np.flatnonzero(miss == "")
    parts = 1
    while len(todo):
        # Miss the groups whose next level would pass the step cap
        capped = mesh_points[todo] * parts > settings.SOLVER_MAX_STEPS
        for row in todo[capped]:
            miss[row] = (f"step error not met within {settings.SOLVER_MAX_STEPS} steps on the "
                         f"shared mesh")
        capped_rows[todo[capped]] = True
        if previous is not None:
            previous = [{kind: values[~capped] for kind, values in figures.items()}
                        for figures in previous]
        todo = todo[~capped]
        if not len(todo):
            break
        fine = []
        failed = np.zeros(len(todo), dtype=bool)
        for number, batch in enumerate(batches):
            level = _integrate(batch, todo, union[todo], parts)
            steps[number][todo] += level.steps
            bad = (level.miss != "") & ~failed
            for position in np.flatnonzero(bad):
                miss[todo[position]] = f"member {number}: {level.miss[position]}"
            failed |= level.miss != ""
            fine.append({"delay": level.delay, "slew": level.slew, "end_time": level.end_time,
                         "node_max": level.node_max, "node_min": level.node_min})
        levels[todo] += 1
        if previous is None:
            # Take the whole shared mesh as the first level of the pair
            previous = [{kind: figures[kind] for kind in ("delay", "slew")} for figures in fine]
            todo = todo[~failed]
            previous = [{kind: values[~failed] for kind, values in figures.items()} for figures in previous]
            parts = 2
            continue
        met = ~failed
        for number, figures in enumerate(fine):
            shares, ok = step_shares(previous[number], figures)
            result[number]["error"][todo] = shares
            met &= ok
        pair_values, pair_errors = [], []
        for a, b in differences:
            coarse = previous[a]["delay"] - previous[b]["delay"]
            finer = fine[a]["delay"] - fine[b]["delay"]
            error = step_error(coarse, finer)
            value = extrapolate(coarse, finer)
            error = np.where(np.isfinite(error), error, np.inf)
            met &= error <= np.maximum(target, share * np.abs(value))
            pair_values.append(value)
            pair_errors.append(error)
        rows = todo[met]
        for number, figures in enumerate(fine):
            for kind in ("delay", "slew"):
                result[number][kind][rows] = extrapolate(previous[number][kind][met], figures[kind][met])
            end_time[number][rows] = figures["end_time"][met]
            node_max[number][rows] = figures["node_max"][met]
            node_min[number][rows] = figures["node_min"][met]
        for pair in range(len(differences)):
            difference[pair, todo] = pair_values[pair]
            difference_error[pair, todo] = pair_errors[pair]
        keep = ~failed & ~met
        previous = [{kind: figures[kind][keep] for kind in ("delay", "slew")} for figures in fine]
        todo = todo[keep]
        parts *= 2
    missed = miss != ""
    difference[:, missed] = np.nan
    results = []
    for number, batch in enumerate(batches):
        figures = result[number]
        figures["delay"][missed] = np.nan
        figures["slew"][missed] = np.nan
        nothing = np.full(count, np.nan)
        results.append(Result(figures["delay"], figures["slew"], batch.out_edge, nothing, batch.input_charge,
                              nothing, batch.leak_start, batch.leak_end, steps[number], miss.copy(),
                              batch.dc_start, batch.dc_end, end_time[number], node_max[number],
                              node_min[number], figures["error"], levels.copy(), capped_rows.copy()))
    return results, (difference, difference_error)


def _error_text(share, errors, row):
    """The estimated step error of a capped circuit, as a share of its bound and in ps."""
    if not np.isfinite(share):
        return "no estimate"
    return (f"estimated at {share:.2f} of the 5 % or 2 ps bound against a target of "
            f"{settings.SOLVER_STEP_TARGET:g} (delay {errors['delay'][row] * 1e12:.3g} ps, "
            f"slew {errors['slew'][row] * 1e12:.3g} ps)")
