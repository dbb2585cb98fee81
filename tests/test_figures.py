"""Solver figures against ngspice"""
import numpy as np
import pytest

from conftest import deck_head, run_deck
from ifvtlut import circuit, index, kit, settings, solver, spice, tables, waveform
from ifvtlut.cellgen import HD_MATCH

CORNER = kit.parse_corner("tt_025C_1v00")
VDD, TEMP = CORNER.vdd, CORNER.temp
COLD = kit.parse_corner("tt_n40C_1v80")
EDGES = {1: "rise", -1: "fall"}
# Hold the input flat this long before its edge, so the edge starts from DC
LEAD = 50e-12
CAPACITANCE_PCT = 2.0
LEAKAGE_PCT = 2.0
ENERGY_PCT = 3.0
# Allow 0.01 fJ on an energy near zero: NAND3's output fall draws -0.07 fJ
# from the supply in all, the inner nodes' charge, where 3 % is 2 aJ
ENERGY_FLOOR = 0.01e-15


def middle_point(cell):
    """Slew and load at the middle of a 3-point geometric index."""
    slews = index.geometric(0.02, 0.5, 3)
    loads = kit.hd_cell(HD_MATCH[cell])["loads"]
    index_2 = index.geometric(loads[0], loads[-1], 3)
    return slews[len(slews) // 2] * 1e-9, index_2[len(index_2) // 2] * 1e-12


def corner_shape():
    """The corner's driver waveform; fail, never skip, when it is not calibrated."""
    try:
        return waveform.corner_shape(CORNER.name)
    except waveform.WaveformError as error:
        problem = str(error)
    pytest.fail(problem, pytrace=False)


def first_arc(cell):
    """The cell's first arc and the side levels of its first sensitising state."""
    arc = circuit.arcs(cell)[0]
    return arc, dict(arc.side_states[0])


def solve(network, shape, slew, load):
    """One solver point per input edge, rise first, on the cell's first arc."""
    arc, side = first_arc(network.cell)
    stimulus = solver.Stimulus(related=arc.related, vdd=np.full(2, VDD), slew=np.full(2, slew),
                               load=np.full(2, load), edge=np.array([1, -1]),
                               side={name: np.full(2, float(level)) for name, level in side.items()},
                               shape=shape)
    result = solver.transient(network, stimulus, arc.output, workers=1)
    assert (result.miss == "").all(), f"solver missed: {list(result.miss)}"
    return result


def instance_line(cell, label, nets):
    """An instance of the cell with its ports in the subckt's order."""
    supplies = {"VPWR": f"vp{label}", "VPB": f"vp{label}", "VGND": "0", "VNB": "0"}
    return f"x{label} {' '.join({**supplies, **nets}[port] for port in cell.ports)} {cell.name}"


def stage_lines(cell, cell_path, shape, slew, load):
    """One stage per input edge on the first arc, each on its own supply source."""
    arc, side = first_arc(cell)
    lines = [f'.include "{cell_path}"', ".options reltol=1e-4"]
    for edge, word in EDGES.items():
        start, end = (0.0, VDD) if edge > 0 else (VDD, 0.0)
        edge_text = shape.pwl(LEAD, slew, 0.0, VDD, edge > 0)
        nets = {arc.related: f"in{word}", arc.output: f"out{word}"}
        # Hold the side inputs with sources of their own, so that the
        # supply source carries only the supply pins' current
        nets.update({name: f"vs{word}" if level else "0" for name, level in side.items()})
        lines += [f"* input {word}",
                  f"vp{word} vp{word} 0 {VDD:g}",
                  f"vs{word} vs{word} 0 {VDD:g}",
                  f"vin{word} in{word} 0 pwl(0 {start:g} {edge_text})",
                  instance_line(cell, word, nets),
                  f"c{word} out{word} 0 {load:.6g}"]
    return lines


# Pin capacitance

@pytest.mark.parametrize("name", settings.CELLS)
def test_pin_capacitance_matches_ngspice(luts, in_repo, tmp_path, name):
    shape = corner_shape()
    slew, load = middle_point(name)
    cell = circuit.read_cell(name)
    network = solver.Network(cell, CORNER.process, TEMP, luts)
    result = solve(network, shape, slew, load)
    model = {word: edge * result.input_charge_half[k] / (VDD / 2)
             for k, (edge, word) in enumerate(EDGES.items())}

    # Check that the table build takes the same figure, in pF
    points = tables.PointSolver(network, cell, CORNER, shape)
    points.solve([(slew, load)])
    pins = tables.pin_capacitances(points, cell, (slew, load))
    arc, _ = first_arc(cell)
    for word in EDGES.values():
        assert pins[arc.related][f"{word}_capacitance"] * 1e-12 == pytest.approx(model[word],
                                                                                rel=1e-9)

    # Integrate the input source's current from the edge start to its 50 % point
    half = LEAD + shape.half_time(slew)
    step = slew / 500
    lines = deck_head(f"{name} input charge to the 50 % point", TEMP, CORNER.process)
    lines += stage_lines(cell, in_repo / circuit.CELLS / f"{name}.spice", shape, slew, load)
    lines += [".control", "set num_threads=1",
              f"tran {step:.4g} {half + slew:.6g} 0 {step:.4g}"]
    for word in EDGES.values():
        lines += [f"meas tran q{word} integ i(vin{word}) from={LEAD:.6g} to={half:.9g}",
                  f"print q{word}"]
    lines += [".endc", ".end"]
    files = run_deck("\n".join(lines) + "\n", tmp_path, "pin_charge")
    values = spice.read_values(files["pin_charge.out"], [f"q{word}" for word in EDGES.values()])

    failures = []
    for edge, word in EDGES.items():
        # Take the input's charge as -i, since ngspice's source current flows into its plus node
        reference = edge * -values[f"q{word}"] / (VDD / 2)
        error = 100 * (model[word] / reference - 1)
        print(f"{name} {word}_capacitance at {slew * 1e12:.4g} ps, {load * 1e15:.4g} fF: "
              f"solver {model[word] * 1e15:.5f} fF, ngspice {reference * 1e15:.5f} fF, "
              f"{error:+.3f} %")
        if not abs(error) <= CAPACITANCE_PCT:
            failures.append(f"{word}_capacitance {error:+.3f} %")
    assert not failures, f"beyond {CAPACITANCE_PCT:g} %: {failures}"


# Leakage

@pytest.mark.parametrize("corner", (CORNER, COLD), ids=lambda corner: corner.name)
@pytest.mark.parametrize("name", settings.CELLS)
def test_leakage_matches_ngspice(luts, in_repo, tmp_path, name, corner):
    cell = circuit.read_cell(name)
    vdd = corner.vdd
    network = solver.Network(cell, corner.process, corner.temp, luts)
    states, misses = tables.leakage_states(network, cell, vdd)
    assert not misses, misses
    model = {item["when"]: item["value"] * 1e-9 for item in states}

    # Hold every input at one rail, each state on its own supply
    lines = deck_head(f"{name} leakage of each input state", corner.temp, corner.process)
    lines += [f'.include "{in_repo / circuit.CELLS / (name + ".spice")}"',
              ".options reltol=1e-6 abstol=1e-16 vntol=1e-9"]
    for state, level in (("low", 0.0), ("high", vdd)):
        nets = {port: f"in{state}" for port in cell.inputs}
        nets.update({port: f"out{state}" for port in cell.outputs})
        lines += [f"vp{state} vp{state} 0 {vdd:g}", f"vin{state} in{state} 0 {level:g}",
                  instance_line(cell, state, nets)]
    lines += [".control", "set num_threads=1", "op",
              "let plow = -v(vplow) * i(vplow)", "let phigh = -v(vphigh) * i(vphigh)",
              "print plow", "print phigh", ".endc", ".end"]
    files = run_deck("\n".join(lines) + "\n", tmp_path, "leakage")
    values = spice.read_values(files["leakage.out"], ["plow", "phigh"])

    failures = []
    low_state = "&".join(f"!{port}" for port in cell.inputs)
    high_state = "&".join(cell.inputs)
    for when, power in ((low_state, "plow"), (high_state, "phigh")):
        error = 100 * (model[when] / values[power] - 1)
        print(f"{name} at {corner.name} leakage when {when}: solver {model[when] * 1e9:.6g} nW, "
              f"ngspice {values[power] * 1e9:.6g} nW, {error:+.3f} %")
        if not abs(error) <= LEAKAGE_PCT:
            failures.append(f"{when} {error:+.3f} %")
    assert not failures, f"beyond {LEAKAGE_PCT:g} %: {failures}"


# Internal energy

@pytest.mark.parametrize("name", settings.CELLS)
def test_internal_energy_matches_ngspice(luts, in_repo, tmp_path, name):
    # Use the judge edge, which needs no calibrated blend
    shape = waveform.judge_shape()
    slew, load = middle_point(name)
    cell = circuit.read_cell(name)
    network = solver.Network(cell, CORNER.process, TEMP, luts)
    result = solve(network, shape, slew, load)
    model = {word: result.energy[k] for k, word in enumerate(EDGES.values())}
    output_edge = {word: int(result.output_edge[k]) for k, word in enumerate(EDGES.values())}
    # Expect the output edges of the first arc's sense (MUX2's A0 is positive_unate)
    sign = 1 if first_arc(cell)[0].sense == "positive_unate" else -1
    assert output_edge == {"rise": sign, "fall": -sign}

    # Run well past the solver's settling time
    half = LEAD + shape.half_time(slew)
    stop = LEAD + 4 * float(result.end_time.max())
    step = slew / 500
    # Let ngspice's own step control take long steps once the edge is over:
    # NOR2's inner node settles through leakage for about 1 us
    longest = max(step, stop / 50000)
    lines = deck_head(f"{name} supply energy of each edge", TEMP, CORNER.process)
    lines += stage_lines(cell, in_repo / circuit.CELLS / f"{name}.spice", shape, slew, load)
    # Hold a copy of each edge's end state, whose supply current before the
    # edge is the end state's DC leakage, since an inner node can still be
    # settling through leakage at stop
    arc, side = first_arc(cell)
    for edge, word in EDGES.items():
        nets = {arc.related: f"vs{word}" if edge > 0 else "0", arc.output: f"outend{word}"}
        nets.update({port: f"vs{word}" if level else "0" for port, level in side.items()})
        lines += [f"vpend{word} vpend{word} 0 {VDD:g}", instance_line(cell, f"end{word}", nets)]
    # Run a little past stop, so that the last find lands inside the analysis
    lines += [".control", "set num_threads=1",
              f"tran {step:.4g} {1.01 * stop:.6g} 0 {longest:.4g}"]
    names = []
    for word in EDGES.values():
        lines += [f"meas tran q{word} integ i(vp{word}) from={LEAD:.6g} to={stop:.9g}",
                  f"meas tran i{word}start find i(vp{word}) at={LEAD / 2:.6g}",
                  f"meas tran i{word}end find i(vpend{word}) at={LEAD / 2:.6g}"]
        names += [f"q{word}", f"i{word}start", f"i{word}end"]
    lines += [f"print {name}" for name in names] + [".endc", ".end"]
    files = run_deck("\n".join(lines) + "\n", tmp_path, "energy")
    values = spice.read_values(files["energy.out"], names)

    failures = []
    for word in EDGES.values():
        # Count the supply's charge as -i, and leakage from each DC state
        supply = VDD * -values[f"q{word}"]
        leakage = VDD * (-values[f"i{word}start"] * (half - LEAD)
                         - values[f"i{word}end"] * (stop - half))
        load_energy = load * VDD ** 2 if output_edge[word] > 0 else 0.0
        reference = supply - leakage - load_energy
        error = 100 * (model[word] / reference - 1)
        print(f"{name} input {word}, output {EDGES[output_edge[word]]}: solver "
              f"{model[word] * 1e15:.5f} fJ, ngspice {reference * 1e15:.5f} fJ (supply "
              f"{supply * 1e15:.5f}, leakage {leakage * 1e15:.2e}, load "
              f"{load_energy * 1e15:.5f} fJ), {error:+.3f} %")
        if not abs(model[word] - reference) <= max(ENERGY_PCT / 100 * abs(reference), ENERGY_FLOOR):
            failures.append(f"input {word} {error:+.3f} %")
    assert not failures, f"beyond {ENERGY_PCT:g} % or {ENERGY_FLOOR * 1e15:g} fJ: {failures}"
