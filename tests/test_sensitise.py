"""Path sensitisation by SAT tests"""
import functools
import time
from pathlib import Path

import pytest

from ifvtlut import paths, sensitise, settings, sta, synth
from ifvtlut.paths import PathsError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sensitise"

# Sweep with the worst states of tt_025C_1v00, which tt_n40C_1v80 and tt_125C_1v80 share
# for the adder's cells, and with those of tt_n40C_0v50
STATE_SETS = ("tt_025C_1v00", "tt_n40C_0v50")

# Compare with an exhaustive search over the cone where it holds at most this many inputs
CONE_INPUTS = 10


@functools.cache
def netlist_of(path):
    """A netlist read once, since reading checks every instance against cells/."""
    return synth.read_netlist(path)


@functools.cache
def read_library():
    """Truth tables and {corner: worst states} from library.txt."""
    functions, states = {}, {}
    for line in (CASES / "library.txt").read_text().splitlines():
        if not line or line.startswith("#"):
            continue
        head, text = line.split(": ", 1)
        words = head.split()
        if words[0] == "function":
            functions[words[1]] = (tuple(words[2:]), text)
        elif words[0] == "state" and len(words) == 6:
            found = states.setdefault(words[1], {})
            found.setdefault(tuple(words[2:]), []).append(paths.parse_state(text))
        else:
            raise AssertionError(f"library.txt: cannot read {line!r}")
    # Add the inverter that tests/cases/paths/mapped.v uses besides the adder's cells
    functions.setdefault("ifvt_inv_4", (("A",), "(!A)"))
    return paths.truth_tables(functions), states


def hand_path(netlist, pins):
    """An OpenSTA path from (pin, edge) pairs, cells taken from the netlist."""
    points = []
    for pin, edge in pins:
        if "/" in pin:
            cell = netlist.by_name(pin.split("/")[0]).cell
        else:
            cell = "in" if pin in netlist.inputs else "out"
        points.append(sta.Point(pin, cell, edge, 0.0, 0.0))
    return sta.StaPath(pins[-1][0], pins[-1][1], 0.0, tuple(points))


def read_paths(name, netlist):
    """[(corner, path)] from a file of OpenSTA's worst paths, one a line."""
    found = []
    for line in (CASES / name).read_text().splitlines():
        if not line or line.startswith("#"):
            continue
        head, text = line.split(": ", 1)
        corner, port, edge = head.split()
        pins = [tuple(item.split()) for item in text.split(", ")]
        path = hand_path(netlist, pins)
        assert (path.endpoint, path.edge) == (port, edge), line
        found.append((corner, path))
    return found


def flip(edge):
    return "fall" if edge == "rise" else "rise"


def unate(table, index):
    """The output edges that an input edge at a pin can give: 'same', 'flip' or both."""
    rows = table[1]
    senses = set()
    for levels in rows:
        if levels[index] == 0:
            high = levels[:index] + (1,) + levels[index + 1:]
            if rows[levels] != rows[high]:
                senses.add("same" if rows[high] > rows[levels] else "flip")
    return senses


def structural_paths(netlist, tables):
    """Every path from an input to an output, for each start edge and each edge a cell may give."""
    readers = {}
    for instance in netlist.instances:
        for pin in instance.inputs:
            readers.setdefault(instance.net(pin), []).append((instance, pin))
    found = []

    def walk(net, pins):
        edge = pins[-1][1]
        if net in netlist.outputs:
            found.append(hand_path(netlist, pins + [(net, edge)]))
        for instance, pin in readers.get(net, []):
            table = tables[instance.cell]
            for sense in sorted(unate(table, table[0].index(pin))):
                output = edge if sense == "same" else flip(edge)
                walk(instance.output_net, pins + [(f"{instance.name}/{pin}", edge),
                                                  (f"{instance.name}/{instance.output}", output)])

    for port in netlist.inputs:
        for edge in sta.EDGES:
            walk(port, [(port, edge)])
    return found


def both(netlist, tables, path, states):
    """(exhaustive, SAT) answers for one path, each a Vector or the PathsError text, and times."""
    stages = paths.path_stages(path, netlist)
    answers, times = [], []
    for search in (paths.sensitise, sensitise.sensitise):
        start = time.perf_counter()
        try:
            answers.append(search(netlist, tables, path, stages, states))
        except PathsError as error:
            answers.append(str(error))
        times.append(time.perf_counter() - start)
    return answers, times


def same_choice(exhaustive, found):
    if isinstance(exhaustive, str) or isinstance(found, str):
        return isinstance(exhaustive, str) and isinstance(found, str) \
            and exhaustive.startswith("false path") and found.startswith("false path")
    return (exhaustive.levels, exhaustive.matches, exhaustive.steady) == \
        (found.levels, found.matches, found.steady)


def label(path):
    return f"{path.startpoint} {path.start_edge} to {path.endpoint} {path.edge}"


# Agreement with the exhaustive search

def test_opensta_paths_of_the_adder_get_the_exhaustive_vector():
    netlist = netlist_of(CASES / "adder.v")
    tables, states = read_library()
    found = read_paths("adder_paths.txt", netlist)
    assert len(found) == 40 and len({corner for corner, _ in found}) == 4
    totals = {}
    for corner, path in found:
        (exhaustive, chosen), times = both(netlist, tables, path, states[corner])
        assert same_choice(exhaustive, chosen), (corner, label(path), exhaustive, chosen)
        assert chosen.simulations == 2 and chosen.candidates is None
        text = paths.vector_text(chosen.levels, netlist.inputs, path.startpoint, path.start_edge)
        print(f"{corner} {label(path)}: {len(path.stages())} stages, vector {text}, "
              f"{chosen.matches}/{chosen.steady} worst/steady, {chosen.sat_calls} SAT calls, "
              f"{times[1] * 1e3:.1f} ms against {times[0] * 1e3:.1f} ms exhaustive", flush=True)
        totals[corner] = [sum(pair) for pair in zip(totals.get(corner, (0.0, 0.0)), times)]
    for corner, (exhaustive_seconds, sat_seconds) in totals.items():
        print(f"{corner}: 10 paths in {sat_seconds:.3f} s by SAT, {exhaustive_seconds:.3f} s "
              f"exhaustive")


def sweep(netlist, tables, found, states, name):
    """Compare both searches on every path; print what the preference had to weigh."""
    counts = {"false": 0, "matches below stages": 0, "steady below stages": 0,
              "matches below steady": 0}
    for index, path in enumerate(found, 1):
        (exhaustive, chosen), _ = both(netlist, tables, path, states)
        assert same_choice(exhaustive, chosen), (label(path), exhaustive, chosen)
        if isinstance(chosen, str):
            counts["false"] += 1
        else:
            stages = len(path.stages())
            counts["matches below stages"] += chosen.matches < stages
            counts["steady below stages"] += chosen.steady < stages
            counts["matches below steady"] += chosen.matches < chosen.steady
        if index % 100 == 0 or index == len(found):
            print(f"{name}: {index} of {len(found)} paths agree, "
                  f"{', '.join(f'{count} {key}' for key, count in counts.items())}", flush=True)
    return counts


def test_every_structural_path_of_the_adder_gets_the_exhaustive_answer():
    netlist = netlist_of(CASES / "adder.v")
    tables, states = read_library()
    found = structural_paths(netlist, tables)
    first, second = (states[corner] for corner in STATE_SETS)
    counts = sweep(netlist, tables, found, first, STATE_SETS[0])
    assert len(found) == 562 and counts["matches below steady"] > 0
    # Sweep again only through the arcs whose worst states differ at the second corner
    differ = {key for key in second if second[key] != first.get(key)}
    through = [path for path in found if any(
        (stage.cell, stage.pin, stage.output, stage.output_edge) in differ
        for stage in paths.path_stages(path, netlist))]
    print(f"{STATE_SETS[1]}: states differ on {sorted(differ)}", flush=True)
    sweep(netlist, tables, through, second, STATE_SETS[1])
    assert through


def test_every_structural_path_of_the_hand_netlist_gets_the_exhaustive_answer():
    netlist = netlist_of(ROOT / "tests" / "cases" / "paths" / "mapped.v")
    tables, states = read_library()
    found = structural_paths(netlist, tables)
    for corner in STATE_SETS:
        counts = sweep(netlist, tables, found, states[corner], f"mapped.v, {corner}")
        assert counts["false"] > 0


def test_other_corners_record_the_same_states_for_the_adder_cells():
    _, states = read_library()
    print(f"corners in library.txt: {sorted(states)}")
    assert len(states) == 4
    for corner in states:
        if corner != "tt_n40C_0v50":
            assert states[corner] == states[STATE_SETS[0]], corner


# Failures

def test_a_false_path_fails_with_its_name():
    netlist = netlist_of(ROOT / "tests" / "cases" / "paths" / "mapped.v")
    tables, _ = read_library()
    path = hand_path(netlist, [("a[1]", "rise"), ("u5/A", "rise"), ("u5/Y", "fall"),
                               ("u6/B", "fall"), ("u6/Y", "rise"), ("z2", "rise")])
    stages = paths.path_stages(path, netlist)
    with pytest.raises(PathsError, match="false path") as caught:
        sensitise.sensitise(netlist, tables, path, stages, {})
    print(f"refused: {caught.value}")
    with pytest.raises(PathsError, match="false path"):
        paths.sensitise(netlist, tables, path, stages, {})
    assert "a[1] (rise) to z2 (rise) through u5 u6" in str(caught.value)


def wide_path(netlist):
    return hand_path(netlist, [("d[0]", "rise"), ("u1/A", "rise"), ("u1/Y", "fall"),
                               ("u2/A", "fall"), ("u2/Y", "rise"), ("u3/B", "rise"),
                               ("u3/Y", "fall"), ("y", "fall")])


def test_forty_inputs_need_two_simulations_for_a_path_of_three():
    netlist = netlist_of(CASES / "wide.v")
    tables, states = read_library()
    path = wide_path(netlist)
    stages = paths.path_stages(path, netlist)
    found = sensitise.sensitise(netlist, tables, path, stages, states[STATE_SETS[0]])
    print(f"{len(netlist.inputs)} inputs, {found.cone_inputs} held in the cone: vector "
          f"{paths.vector_text(found.levels, netlist.inputs, 'd[0]', 'rise')}, "
          f"{found.matches}/{found.steady} worst/steady, {found.simulations} simulations, "
          f"{found.sat_calls} SAT calls")
    assert len(netlist.inputs) == 40 and found.cone_inputs == 2
    assert found.simulations == 2 <= settings.PATH_SENSITISE_SIMULATIONS
    assert found.sat_calls <= settings.PATH_SENSITISE_SAT_CALLS
    assert dict(found.levels) == {f"d[{bit}]": int(bit == 2) for bit in range(1, 40)}
    assert (found.matches, found.steady) == (3, 3)
    for simulations, sat_calls, kind in ((1, None, "simulations"), (None, 1, "SAT calls")):
        with pytest.raises(PathsError, match=f"needs more than .* {kind}") as caught:
            sensitise.sensitise(netlist, tables, path, stages, states[STATE_SETS[0]],
                                simulations, sat_calls)
        print(f"refused: {caught.value}")


class Recording(sensitise.Encoding):
    """The encoding, kept so that a test can find a net's variable."""
    made = []

    def __init__(self, *arguments):
        super().__init__(*arguments)
        Recording.made.append(self)


def drop_first(model):
    return model[1:]


def negate_all(model):
    return [-literal for literal in model]


def flip_d1(model):
    variable = Recording.made[-1].variable("d[1]", 0)
    return [-literal if abs(literal) == variable else literal for literal in model]


@pytest.mark.parametrize("garble, message", [
    (drop_first, "garbled SAT answer, the model misses 1 variables"),
    (negate_all, "garbled SAT answer, the model gives net d.0. no rise"),
    (flip_d1, "does not sensitise the path when simulated"),
])
def test_a_garbled_answer_or_a_vector_that_does_not_sensitise_fails(monkeypatch, garble,
                                                                     message):
    netlist = netlist_of(CASES / "wide.v")
    tables, states = read_library()
    path = wide_path(netlist)
    stages = paths.path_stages(path, netlist)
    real = sensitise.solve
    monkeypatch.setattr(sensitise, "Encoding", Recording)
    monkeypatch.setattr(sensitise, "solve", lambda solver, assumptions:
                        None if (model := real(solver, assumptions)) is None else garble(model))
    with pytest.raises(PathsError, match=message) as caught:
        sensitise.sensitise(netlist, tables, path, stages, states[STATE_SETS[0]])
    print(f"{garble.__name__}: refused: {caught.value}")
    assert "d[0] (rise) to y (fall) through u1 u2 u3" in str(caught.value)


# Sixteen bits

def cone_netlist(netlist, path, stages):
    """The path's fan-in cone as a netlist of its own, for an exhaustive search over it."""
    nets = [path.startpoint]
    for stage in stages:
        instance = netlist.by_name(stage.instance)
        nets += [instance.net(pin) for pin in instance.inputs] + [instance.output_net]
    instances, inputs = sensitise.cone(netlist, nets)
    ports = tuple(port for port in netlist.inputs if port in inputs | {path.startpoint})
    return synth.Netlist(netlist.module, ports, (path.endpoint,), tuple(instances))


def test_sixteen_bit_adder_paths_within_the_counts():
    netlist = netlist_of(CASES / "adder16.v")
    tables, states = read_library()
    found = read_paths("adder16_paths.txt", netlist)
    assert len(netlist.inputs) == 33 and len(found) == 34
    total, calls, compared = 0.0, [], 0
    for corner, path in found:
        stages = paths.path_stages(path, netlist)
        start = time.perf_counter()
        chosen = sensitise.sensitise(netlist, tables, path, stages, states[corner])
        seconds = time.perf_counter() - start
        total += seconds
        calls.append(chosen.sat_calls)
        print(f"{corner} {label(path)}: {len(stages)} stages, {chosen.cone_inputs} inputs in "
              f"the cone, {chosen.matches}/{chosen.steady} worst/steady, {chosen.sat_calls} SAT "
              f"calls, {seconds * 1e3:.1f} ms", flush=True)
        # Check short paths against the exhaustive search over their cone
        if chosen.cone_inputs <= CONE_INPUTS:
            small = cone_netlist(netlist, path, stages)
            exhaustive = paths.sensitise(small, tables, path, stages, states[corner])
            held = dict(exhaustive.levels)
            assert chosen.levels == tuple((port, held.get(port, 0)) for port, _ in
                                          chosen.levels)
            assert (chosen.matches, chosen.steady) == (exhaustive.matches, exhaustive.steady)
            compared += 1
    print(f"16 bits: {len(found)} paths in {total:.3f} s, SAT calls {min(calls)} to "
          f"{max(calls)}, {compared} paths checked against the exhaustive search of their cone")
    assert max(calls) <= settings.PATH_SENSITISE_SAT_CALLS and compared == 10
