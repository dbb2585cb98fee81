"""Path sensitisation by SAT"""
from dataclasses import dataclass

from pysat.card import ITotalizer
from pysat.formula import IDPool
from pysat.solvers import Solver

# Import paths as a module, so that paths can import this one in turn
from . import paths, settings, synth

# Use MiniSat 2.2, which draws no random decisions, so each answer repeats
SOLVER = "minisat22"

LEVELS = {"rise": (0, 1), "fall": (1, 0)}


@dataclass(frozen=True)
class Vector:
    levels: tuple        # (port, level) of every input but the start, in port order
    matches: int         # stages whose side inputs hold the library's worst state
    steady: int          # stages whose side inputs do not switch
    candidates: object   # None: SAT finds the preferred vector without counting the others
    simulations: int     # gate-level simulations spent
    sat_calls: int       # SAT calls spent
    cone_inputs: int     # held inputs in the path's fan-in cone


class Budget:
    """Counts of simulations and SAT calls, refused past their limits."""

    def __init__(self, name, simulations=None, sat_calls=None):
        self.name = name
        self.limits = {"simulations": settings.PATH_SENSITISE_SIMULATIONS if simulations is None
                       else simulations,
                       "SAT calls": settings.PATH_SENSITISE_SAT_CALLS if sat_calls is None else sat_calls}
        self.spent = {"simulations": 0, "SAT calls": 0}

    def spend(self, kind):
        if self.spent[kind] >= self.limits[kind]:
            setting = ("settings.PATH_SENSITISE_SIMULATIONS" if kind == "simulations"
                       else "settings.PATH_SENSITISE_SAT_CALLS")
            raise paths.PathsError(f"{self.name}: needs more than {self.limits[kind]} {kind} "
                                   f"({setting})")
        self.spent[kind] += 1


def solve(solver, assumptions):
    """The model under the assumptions, or None when unsatisfiable; tests replace this seam."""
    if solver.solve(assumptions=assumptions):
        return solver.get_model()
    return None


def path_name(path, stages):
    return (f"{path.startpoint} ({path.start_edge}) to {path.endpoint} ({path.edge}) through "
            f"{' '.join(stage.instance for stage in stages)}")


def cone(netlist, nets):
    """Instances in the transitive fan-in of the nets, in netlist order, and the inputs reached."""
    drivers = {instance.output_net: instance for instance in netlist.instances}
    inside, inputs, waiting = set(), set(), list(nets)
    while waiting:
        net = waiting.pop()
        if net in netlist.inputs:
            inputs.add(net)
        elif net in drivers and drivers[net].name not in inside:
            inside.add(drivers[net].name)
            waiting += [drivers[net].net(pin) for pin in drivers[net].inputs]
    return [instance for instance in netlist.instances if instance.name in inside], inputs


class Encoding:
    """CNF of the cone before and after the start input's edge."""

    def __init__(self, netlist, tables, path, instances, inputs):
        self.pool = IDPool()
        self.clauses = []
        self.start = path.startpoint
        self.held = [port for port in netlist.inputs if port in inputs and port != self.start]
        # Share held inputs and constants between the copies; the start has one per copy
        self.shared = set(self.held) | set(synth.CONSTANTS)
        # Tie the constants and the start input's two levels as units
        for net, level in synth.CONSTANTS.items():
            self.clauses.append([self.literal(net, 0, level)])
        for copy, level in enumerate(LEVELS[path.start_edge]):
            self.clauses.append([self.literal(self.start, copy, level)])
        for instance in instances:
            pins, table = tables[instance.cell]
            for copy in (0, 1):
                output = self.variable(instance.output_net, copy)
                # Add one clause per truth-table row: these input levels give this output
                for levels, value in table.items():
                    row = [self.literal(instance.net(pin), copy, 1 - level)
                           for pin, level in zip(pins, levels)]
                    self.clauses.append(row + [output if value else -output])

    def variable(self, net, copy):
        """The net's variable in that copy (0 before the edge, 1 after)."""
        if net in self.shared:
            return self.pool.id(("net", net))
        return self.pool.id(("net", net, copy))

    def literal(self, net, copy, level):
        """The literal true when the net is at the level in that copy."""
        variable = self.variable(net, copy)
        return variable if level else -variable


def stage_terms(encoding, netlist, stages, states):
    """Per stage: (steady indicator, match indicator or None, side nets, accepted states)."""
    terms = []
    for index, stage in enumerate(stages):
        instance = netlist.by_name(stage.instance)
        side = {pin: instance.net(pin) for pin in instance.inputs if pin != stage.pin}
        steady = encoding.pool.id(("steady", index))
        # Let the indicator stand only where every side net keeps its level
        for net in side.values():
            before, after = encoding.variable(net, 0), encoding.variable(net, 1)
            encoding.clauses += [[-steady, -before, after], [-steady, before, -after]]
        # Keep the library's states with this input edge over exactly these side pins,
        # as paths.sensitise compares the whole side dictionary
        accepted = [levels for levels, edge in
                    states.get((stage.cell, stage.pin, stage.output, stage.output_edge), [])
                    if edge == stage.input_edge and set(levels) == set(side)]
        match = None
        if accepted:
            match = encoding.pool.id(("match", index))
            chosen = [encoding.pool.id(("state", index, number))
                      for number in range(len(accepted))]
            encoding.clauses += [[-match, steady], [-match] + chosen]
            for state, levels in zip(chosen, accepted):
                encoding.clauses += [[-state, encoding.literal(side[pin], 0, level)]
                                     for pin, level in levels.items()]
        terms.append((steady, match, side, accepted))
    return terms


def read_model(model, variables, name):
    """{variable: level} of a model; fail if it misses or repeats a variable."""
    values = {}
    for literal in model or ():
        if abs(literal) in values and values[abs(literal)] != (literal > 0):
            raise paths.PathsError(f"{name}: garbled SAT answer, variable {abs(literal)} "
                                   f"both ways")
        values[abs(literal)] = literal > 0
    missing = sorted(variable for variable in variables if variable not in values)
    if missing:
        raise paths.PathsError(f"{name}: garbled SAT answer, the model misses {len(missing)} "
                               f"variables, first {missing[:6]}")
    return values


def scores(before, after, terms):
    """(matches, steady) of net levels, as paths.sensitise counts them."""
    matches = steady = 0
    for _, _, side, accepted in terms:
        if any(before(net) != after(net) for net in side.values()):
            continue
        steady += 1
        if {pin: before(net) for pin, net in side.items()} in accepted:
            matches += 1
    return matches, steady


def sensitise(netlist, tables, path, stages, states, simulations=None, sat_calls=None):
    """The preferred vector that sensitises the whole path, found in its fan-in cone by SAT.

    The choice is paths.sensitise's: most stages at the library's worst
    side state, then most stages with steady side inputs, then the lowest
    vector, other inputs in port order, msb first. Fail on a false path,
    a garbled SAT answer, a vector that does not sensitise when simulated,
    or past the limits on simulations and SAT calls.
    """
    name = path_name(path, stages)
    budget = Budget(f"path {name}", simulations, sat_calls)
    others = [port for port in netlist.inputs if port != path.startpoint]

    # List the wanted edges and restrict the problem to their cone and the side nets'
    wanted = [(path.startpoint, path.start_edge)]
    for stage in stages:
        instance = netlist.by_name(stage.instance)
        wanted += [(instance.net(stage.pin), stage.input_edge),
                   (instance.output_net, stage.output_edge)]
    wanted = list(dict.fromkeys(wanted))
    side_nets = []
    for stage in stages:
        instance = netlist.by_name(stage.instance)
        side_nets += [instance.net(pin) for pin in instance.inputs if pin != stage.pin]
    instances, inputs = cone(netlist, [net for net, _ in wanted] + side_nets)

    # Encode the cone twice, the wanted edges as units, and the stage indicators
    encoding = Encoding(netlist, tables, path, instances, inputs)
    for net, edge in wanted:
        for copy, level in enumerate(LEVELS[edge]):
            encoding.clauses.append([encoding.literal(net, copy, level)])
    terms = stage_terms(encoding, netlist, stages, states)
    variables = range(1, encoding.pool.top + 1)

    def check(model):
        """Net levels of a model, which must hold the wanted edges."""
        values = read_model(model, variables, f"path {name}")
        for net, edge in wanted:
            if tuple(int(values[encoding.variable(net, copy)]) for copy in (0, 1)) != \
                    LEVELS[edge]:
                raise paths.PathsError(f"path {name}: garbled SAT answer, the model gives net "
                                       f"{net} no {edge}")
        return values

    def model_scores(values):
        return scores(lambda net: int(values[encoding.variable(net, 0)]),
                      lambda net: int(values[encoding.variable(net, 1)]), terms)

    match_indicators = [match for _, match, _, _ in terms if match is not None]
    steady_indicators = [steady for steady, _, _, _ in terms]
    with Solver(name=SOLVER) as solver:
        for clause in encoding.clauses:
            solver.add_clause(clause)
        # Count the negated indicators, so that a bound from above is one from below on the sum
        counters, top = [], encoding.pool.top
        for literals in (match_indicators, steady_indicators):
            counter = None
            if literals:
                counter = ITotalizer([-literal for literal in literals], ubound=len(literals),
                                     top_id=top)
                top = counter.top_id
                for clause in counter.cnf.clauses:
                    solver.add_clause(clause)
            counters.append((counter, len(literals)))

        def call(assumptions):
            budget.spend("SAT calls")
            return solve(solver, assumptions)

        def at_least(index, count):
            """Assumption that at least count indicators of the list hold."""
            counter, size = counters[index]
            return [-counter.rhs[size - count]] if count > 0 else []

        # Find any sensitising vector, or name the false path
        found = call([])
        if found is None:
            raise paths.PathsError(f"false path: no vector of the {len(encoding.held)} other "
                                   f"inputs in its cone sensitises {name}")
        values = check(found)
        best = model_scores(values)

        # Raise the matches, then the steady stages, from the top down
        fixed = []
        for index, ceiling in ((0, len(match_indicators)), (1, len(steady_indicators))):
            for count in range(ceiling, best[index], -1):
                found = call(fixed + at_least(index, count))
                if found is not None:
                    values = check(found)
                    best = model_scores(values)
                    break
            fixed += at_least(index, best[index])

        # Fix each held input of the cone to 0 in port order where still satisfiable
        for port in encoding.held:
            variable = encoding.variable(port, 0)
            if values[variable]:
                found = call(fixed + [-variable])
                if found is not None:
                    values = check(found)
            fixed.append(variable if values[variable] else -variable)
        proved = best

    # Simulate the chosen vector before and after the start input's edge
    held = {port: int(values[encoding.variable(port, 0)]) if port in inputs else 0
            for port in others}
    order = paths.topological(netlist)
    levels = []
    for level in LEVELS[path.start_edge]:
        budget.spend("simulations")
        levels.append(paths.simulate(order, tables, dict(held, **{path.startpoint: level})))
    before, after = levels
    wrong = [net for net, edge in wanted if (before[net], after[net]) != LEVELS[edge]]
    if wrong:
        raise paths.PathsError(f"path {name}: the SAT vector does not sensitise the path when "
                               f"simulated, nets {wrong[:6]} miss their edges")
    simulated = scores(before.get, after.get, terms)
    if simulated != proved:
        raise paths.PathsError(f"path {name}: the SAT search proved {proved[0]} matches and "
                               f"{proved[1]} steady stages, the simulation gives {simulated}")
    return Vector(tuple((port, held[port]) for port in others), simulated[0], simulated[1],
                  None, budget.spent["simulations"], budget.spent["SAT calls"],
                  len(encoding.held))
