"""Index probe and axes

The slew index of a corner spans the output slews that the cell set itself
produces there. The probe drives every arc of each cell at its lightest and
its heaviest hd load, twice, the second time with the first output slew,
and takes the least and the greatest output slew. Both the table build and
the driver-waveform calibration use it, so it sits apart from both.
"""
import numpy as np

from . import cellgen, circuit, kit, solver

PROBE_SLEW = 10e-12          # s, the first input of the index probe
POINTS = 7


def geometric(low, high, count=POINTS):
    """A geometric axis, rounded to 5 significant digits."""
    values = np.geomspace(low, high, count)
    return [float(f"{value:.5g}") for value in values]


def side_levels(states, names):
    """Side-input level arrays for a list of states (tuples of (input, level)).

    An input that a state leaves out is that row's related input, whose
    side level the solver does not read; it is written as NaN.
    """
    return {name: np.array([dict(state).get(name, np.nan) for state in states], dtype=float)
            for name in names}


def probe_span(cells, process, temp, vdds, shape):
    """Output slew range of the cell set at one temperature, for each supply in vdds.

    Each cell's output slew at its lightest load, driven by its own output
    slew there, gives the low end; at its heaviest load, driven the same way,
    the high end. Returns arrays (low, high) in s, one entry per supply.
    """
    vdds = np.asarray(vdds, dtype=float)
    count = len(vdds)
    low, high = np.full(count, np.inf), np.zeros(count)
    for cell in cells:
        network = solver.Network(cell, process, temp)
        loads = kit.hd_cell(cellgen.hd_short(cell.name))["loads"]
        # Probe both loads and every arc in one batch, since a batch costs
        # its step count more than its size
        case_vdds = np.concatenate([vdds, vdds])
        case_loads = np.concatenate([np.full(count, loads[0] * 1e-12), np.full(count, loads[-1] * 1e-12)])
        arcs = circuit.arcs(cell)
        slew = np.full((len(arcs), 2 * count), PROBE_SLEW)
        # Drive twice, the second time with the first output slew
        for _ in range(2):
            slew = _probe(network, cell, arcs, case_vdds, slew, case_loads, shape)
        low = np.minimum(low, slew[:, :count].min(axis=0))
        high = np.maximum(high, slew[:, count:].max(axis=0))
    return low, high


def _probe(network, cell, arcs, vdds, slews, loads, shape):
    """Worst output slew over edges and side states, per arc and (supply, slew, load) case."""
    rows = [(a, i, edge, state) for a, arc in enumerate(arcs) for i in range(len(vdds))
            for edge in (1, -1) for state in arc.side_states]
    stimulus = solver.Stimulus(
        related=np.array([arcs[a].related for a, _, _, _ in rows], dtype=object),
        vdd=np.array([vdds[i] for _, i, _, _ in rows]),
        slew=np.array([slews[a, i] for a, i, _, _ in rows]),
        load=np.array([loads[i] for _, i, _, _ in rows]),
        edge=np.array([edge for _, _, edge, _ in rows]),
        side=side_levels([state for _, _, _, state in rows], cell.inputs), shape=shape)
    result = solver.transient(network, stimulus, arcs[0].output)
    if (result.miss != "").any():
        position = int(np.flatnonzero(result.miss != "")[0])
        a, i = rows[position][:2]
        raise ProbeMiss(f"{cell.name} at {vdds[i]:g} V, {network_temp(network):g} C: "
                        f"{arcs[a].related} slew probe missed: {result.miss[position]}")
    worst = np.zeros((len(arcs), len(vdds)))
    for position, (a, i, _, _) in enumerate(rows):
        worst[a, i] = max(worst[a, i], result.slew[position])
    return worst


def network_temp(network):
    return next(iter(network.models.values())).temp


def probe_slews(corner, cells, shape):
    """Output slew range (s) of the cell set at one corner, for the slew index."""
    low, high = probe_span(cells, corner.process, corner.temp, [corner.vdd], shape)
    return float(low[0]), float(high[0])


class ProbeMiss(RuntimeError):
    """A slew probe point that did not settle."""
