"""Solver tests: DC level, memory bound, slew shares and a planted miss"""
import json
import tracemalloc

import numpy as np
import pytest

from conftest import deck_head, run_deck
from ifvtlut import circuit, settings, solver, spice, tables, waveform

# Allow for the fixed part of a traced batch, whatever its size: the driver
# shape and its breakpoint table, the network's index arrays, the step loop's
# Python objects and numpy's small scratch buffers. None of it grows per
# circuit, and 1 MiB is far above what it needs.
FIXED_ALLOWANCE = 1 * 2**20   # bytes
BATCH = 64


def stimulus(count, vdd=1.0):
    """Both input edges over a spread of slews and loads."""
    return solver.Stimulus(related="A", vdd=np.full(count, vdd),
                           slew=np.geomspace(10e-12, 1e-9, count),
                           load=np.geomspace(50e-15, 1e-15, count),
                           edge=np.where(np.arange(count) % 2, 1, -1), side={},
                           shape=waveform.judge_shape())


# DC level against ngspice

def test_high_output_level_at_half_a_volt_and_125c(luts, in_repo, tmp_path):
    vdd, temp = 0.5, 125
    network = solver.Network(circuit.read_cell("ifvt_inv_1"), "tt", temp, luts)
    known = network.known_levels(np.array([vdd]), {"A": np.zeros(1)})
    voltages, converged = solver.dc_solve(network, np.array([vdd]), known, np.array([[vdd]]))
    assert converged.all(), "DC solve did not converge"
    level = voltages[0, network.index["Y"]]

    cell = in_repo / circuit.CELLS / "ifvt_inv_1.spice"
    lines = deck_head("ifvt_inv_1 high output level", temp) + [
        f'.include "{cell}"',
        f"vdd vdd 0 dc {vdd:g}",
        "va a 0 dc 0",
        "x1 a 0 0 vdd vdd y ifvt_inv_1",
        ".control", "set num_threads=1", "op", "print v(y)", ".endc", ".end"]
    files = run_deck("\n".join(lines) + "\n", tmp_path, "high_level")
    expected = spice.read_values(files["high_level.out"], ["v(y)"])["v(y)"]
    print(f"ifvt_inv_1 Y at A = 0, {vdd:g} V, {temp} C: solver {level:.7f} V, "
          f"ngspice {expected:.7f} V, {1e3 * (level - expected):+.4f} mV")
    assert abs(level - expected) <= 0.5e-3


# Memory bound

@pytest.mark.parametrize("workers", (2, 8))
def test_pool_stays_within_its_memory_bound(luts, workers):
    network = solver.Network(circuit.read_cell("ifvt_inv_4"), "tt", 25, luts)
    per_circuit = solver.bytes_per_circuit(network)
    limit = solver.batch_limit(network, workers)
    total = limit * workers * per_circuit
    print(f"{workers} workers: {limit} circuits per batch, {total / 2**30:.4f} GiB of "
          f"{settings.POOL_MEMORY_BYTES / 2**30:g} GiB")
    assert limit >= 1 and total <= settings.POOL_MEMORY_BYTES


def test_no_workers_raises(luts):
    network = solver.Network(circuit.read_cell("ifvt_inv_1"), "tt", 25, luts)
    with pytest.raises(solver.SolverError) as caught:
        solver.batch_limit(network, 0)
    print(f"0 workers: {caught.value}")


def test_batch_peak_memory_is_within_the_per_circuit_figure(luts):
    network = solver.Network(circuit.read_cell("ifvt_inv_4"), "tt", 25, luts)
    per_circuit = solver.bytes_per_circuit(network)
    # Warm up untraced, so first-call imports and caches are not counted
    solver.transient(network, stimulus(2), workers=1)
    # Trace one batch without the LUT arrays, which are memory-mapped and shared
    tracemalloc.start()
    try:
        result = solver.transient(network, stimulus(BATCH), workers=1)
        _, peak = tracemalloc.get_traced_memory()
    finally:
        tracemalloc.stop()
    bound = BATCH * per_circuit + FIXED_ALLOWANCE
    print(f"{BATCH} circuits of ifvt_inv_4: peak {peak / 1e6:.3f} MB, bound {bound / 1e6:.3f} MB "
          f"({per_circuit} bytes per circuit), {result.steps.max()} steps at most")
    assert (result.miss == "").all(), f"batch missed: {set(result.miss)}"
    assert peak <= bound


# Slew shares

def test_one_edge_at_both_slew_shares(luts):
    network = solver.Network(circuit.read_cell("ifvt_inv_1"), "tt", 25, luts)
    # Drive one physical edge, 50 ps from 20 % to 80 %, as a 20-80 and a 50-90 shape
    alpha, hd_slew, load = settings.JUDGE_BLEND, 50e-12, 5e-15
    results = {}
    for shares in ((0.2, 0.8), (0.5, 0.9)):
        shape = waveform.Shape(waveform.blend(alpha, slew_shares=shares), shares)
        slew = hd_slew / (shape.share_time(0.8) - shape.share_time(0.2))
        stimulus = solver.Stimulus(related="A", vdd=np.full(2, 1.0), slew=np.full(2, slew),
                                   load=np.full(2, load), edge=np.array([1, -1]), side={}, shape=shape)
        result = solver.transient(network, stimulus, workers=1)
        assert (result.miss == "").all(), f"{shares}: {set(result.miss)}"
        results[shares] = result
        print(f"input slew {slew * 1e12:.3f} ps at {waveform.shares_text(shares)} %: delay "
              f"{result.delay * 1e12} ps, output slew {result.slew * 1e12} ps")
    hd, own = results[(0.2, 0.8)], results[(0.5, 0.9)]
    # Expect the same delay, since the input edge in seconds is the same
    assert np.allclose(own.delay, hd.delay, rtol=0.005, atol=0.0)
    assert (own.output_edge == hd.output_edge).all()
    # Bound the 50-90 output slew by the 20-80 one; a ramp gives 2/3 of it, a tail more
    ratio = own.slew / hd.slew
    print(f"output slew 50-90 over 20-80: {ratio}")
    assert (own.slew < hd.slew).all()
    assert ((ratio > 0.4) & (ratio < 1.2)).all()


# Planted miss

def test_a_corner_that_cannot_settle_records_its_misses(luts, tmp_path, monkeypatch):
    corner = "tt_025C_1v00"
    steps = 5
    monkeypatch.setattr(settings, "SOLVER_MAX_STEPS", steps)
    own = tables.cell_sets()["own"]
    result = tables.build_corner(corner, tables.CellSet("own", own.cells, own.folder, str(tmp_path)))
    record = json.loads((tmp_path / "tables" / corner / "misses.json").read_text())
    print(f"misses.json: {json.dumps(record)}")
    assert sorted(record) == sorted(settings.CELLS) == sorted(result["misses"])
    for cell in settings.CELLS:
        reasons = record[cell]["reasons"]
        assert reasons and all(f"did not settle within {steps} steps" in reason
                               for reason in reasons), f"{cell}: {reasons}"
        # Name the corner, since every cell of it is left out
        assert record[cell]["pending"] == [f"ci:liberty:{corner}/present",
                                           f"ifvt:liberty:{corner}/present"]
    assert result["written"] == []
    assert not (tmp_path / "lib" / f"{corner}.lib").exists()
    assert not list((tmp_path / "lib" / corner).glob("*.lib"))
