"""Cell netlists as devices and nodes

Reads cells/<cell>.spice into ports and transistors, and finds each
output's arcs and the side-input states that sensitise them.
"""
import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .sweep import Device

CELLS = Path("cells")
SUPPLY_PORTS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "gnd", "VNB": "gnd"}


class CircuitError(RuntimeError):
    """A cell netlist or function that cannot be used."""


@dataclass(frozen=True)
class Instance:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    device: Device


@dataclass
class Cell:
    name: str
    ports: list
    instances: list
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    functions: dict = field(default_factory=dict)   # output -> Liberty function text

    @property
    def devices(self):
        return sorted({instance.device for instance in self.instances}, key=lambda d: d.name)

    @property
    def internal_nodes(self):
        known = set(self.ports)
        nodes = []
        for instance in self.instances:
            for node in (instance.drain, instance.gate, instance.source, instance.body):
                if node not in known and node not in nodes:
                    nodes.append(node)
        return nodes


def _number(text):
    return kit._spice_number(text)


def read_cell(name, folder=CELLS):
    """Read one cell netlist written by cellgen."""
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise CircuitError(f"cell netlist missing: {path}")
    ports, instances = None, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if words[1] != name:
                raise CircuitError(f"{path}: subckt {words[1]} is not {name}")
            ports = words[2:]
        elif words[0].lower() == ".ends":
            break
        elif words[0][0] in "Xx":
            if ports is None:
                raise CircuitError(f"{path}: device before .subckt")
            if len(words) < 8:
                raise CircuitError(f"{path}: cannot read device line {line!r}")
            model = words[5]
            if not model.startswith("sky130_fd_pr__"):
                raise CircuitError(f"{path}: device model {model} is not a sky130_fd_pr model")
            try:
                params = dict(word.split("=", 1) for word in words[6:])
                device = Device(model[len("sky130_fd_pr__"):], round(_number(params["w"]), 4),
                                round(_number(params["l"]), 4))
            except (ValueError, KeyError, kit.KitError):
                raise CircuitError(f"{path}: cannot read the size on device line {line!r}") from None
            instances.append(Instance(words[0], words[1], words[2], words[3], words[4], device))
        else:
            raise CircuitError(f"{path}: cannot read line {line!r}")
    if ports is None or not instances:
        raise CircuitError(f"{path}: no subckt with devices")
    cell = Cell(name, ports, instances)
    signal_ports = [port for port in ports if port not in SUPPLY_PORTS]
    gates = {instance.gate for instance in instances}
    cell.inputs = [port for port in signal_ports if port in gates]
    cell.outputs = [port for port in signal_ports if port not in gates]
    cell.functions = hd_functions(name, cell.outputs)
    return cell


def hd_functions(name, outputs):
    """Liberty function of each output, from the hd cell that the cell is or matches."""
    from .cellgen import hd_name
    try:
        full_name = hd_name(name)
    except kit.KitError:
        raise CircuitError(f"cell {name} has no hd match and no function") from None
    block = kit._cell_block(kit.hd_liberty().read_text(), full_name)
    functions = {}
    for output in outputs:
        match = re.search(rf'pin \("{output}"\)\s*\{{(.*?)function\s*:\s*"([^"]+)"', block, re.S)
        if not match:
            raise CircuitError(f"hd cell {full_name} has no function for {output}")
        functions[output] = match.group(2)
    return functions


def hd_devices(name):
    """Devices of hd's own netlist of an hd cell, read from the kit's SPICE."""
    from .cellgen import HD_MODELS, hd_short
    _, transistors = kit.hd_subckt(hd_short(name))
    devices = set()
    for transistor in transistors:
        if transistor.model not in HD_MODELS:
            raise CircuitError(f"{name}: device model {transistor.model} has no LUT")
        devices.add(Device(transistor.model[len("sky130_fd_pr__"):], transistor.w, transistor.l))
    return sorted(devices, key=lambda device: device.name)


def evaluate(function, values):
    """Evaluate a Liberty function (!, &, |, ^, parentheses, spaces as AND)."""
    text = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    text = text.replace("^", " != ")
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|\(|\)|!=", text)
    python = []
    for previous, token in zip([None] + tokens, tokens):
        operand_end = previous not in (None, "(", "and", "or", "not", "!=")
        operand_start = token not in (")", "and", "or", "!=")
        # Liberty reads juxtaposition as AND
        if operand_end and operand_start:
            python.append("and")
        if token in ("and", "or", "not", "(", ")", "!="):
            python.append(token)
        elif token in values:
            python.append(str(bool(values[token])))
        else:
            raise CircuitError(f"function {function!r} names {token}, which is not an input")
    try:
        return bool(eval(" ".join(python), {"__builtins__": {}}))
    except SyntaxError:
        raise CircuitError(f"cannot read function {function!r}") from None


@dataclass(frozen=True)
class Arc:
    """One related input to one output, with the side states that sensitise it."""
    output: str
    related: str
    sense: str               # positive_unate, negative_unate or non_unate
    side_states: tuple       # each a tuple of (input, level) for the other inputs


def arcs(cell):
    """Every arc of a cell, from its function.

    An input that no side state lets through to any output would be an arc
    that the library cannot carry, so it stops the cell with a message that
    names the input.
    """
    found = []
    for output in cell.outputs:
        function = cell.functions[output]
        for related in cell.inputs:
            others = [name for name in cell.inputs if name != related]
            states, senses = [], set()
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low = evaluate(function, {**side, related: 0})
                high = evaluate(function, {**side, related: 1})
                if low != high:
                    states.append(tuple(sorted(side.items())))
                    senses.add("positive_unate" if high else "negative_unate")
            if not states:
                continue
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            found.append(Arc(output, related, sense, tuple(states)))
    if not found:
        raise CircuitError(f"cell {cell.name}: no input sensitises any output")

    # Stop on an input that no side state sensitises
    related = {arc.related for arc in found}
    for name in cell.inputs:
        if name not in related:
            functions = ", ".join(f"{output} = {cell.functions[output]}" for output in cell.outputs)
            raise CircuitError(f"cell {cell.name}: input {name} sensitises no output in any side "
                               f"state ({functions}), so no arc from it can be characterised")
    return found
