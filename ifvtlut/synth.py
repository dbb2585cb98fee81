"""Adder mapping with Yosys"""
import csv
import functools
import hashlib
import json
import os
import re
import shlex
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import circuit, kit, liberty, settings

ROOT = Path(__file__).resolve().parent.parent
LIBRARIES = ROOT / "build" / "lib"
CELLS = ROOT / "cells"
ADDER = ROOT / "synth" / "adder.v"
ADDER16 = ROOT / "synth" / "adder16.v"
MAP_SCRIPT = ROOT / "synth" / "map.tcl"
YOSYS_FOLDER = ROOT / "build" / "yosys"
SUMMARY = YOSYS_FOLDER / "summary.csv"
TABLES = ROOT / "build" / "tables"
PENDING = ROOT / "signoff" / "pending"
PLACEHOLDER = "abc_buffer_placeholder"
TOP = "adder"
# Designs of the timed-path gate: Verilog file, top module and the folder of
# its mapped netlists and summary
DESIGNS = {"adder": (ADDER, TOP, YOSYS_FOLDER),
           "adder16": (ADDER16, "adder16", YOSYS_FOLDER / "adder16")}

SUMMARY_COLUMNS = ("corner", "library", "library_sha256", "status", "cells", "kinds", "counts",
                   "note")


class SynthError(RuntimeError):
    """A netlist, library or mapping that the flow cannot use."""


# Netlist

CONSTANTS = {"1'b0": 0, "1'b1": 1}


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    connections: tuple    # (pin, net) for every signal pin, in the cell's port order
    inputs: tuple         # input pins, in the cell's port order
    output: str           # the one output pin

    def net(self, pin):
        return dict(self.connections)[pin]

    @property
    def output_net(self):
        return self.net(self.output)


@dataclass(frozen=True)
class Netlist:
    module: str
    inputs: tuple         # port bits, in declaration order, msb first
    outputs: tuple
    instances: tuple

    def driver(self, net):
        """The instance whose output drives net, or None for a port or constant."""
        for instance in self.instances:
            if instance.output_net == net:
                return instance
        return None

    def readers(self, net):
        """(instance, pin) of every gate input on net."""
        return [(instance, pin) for instance in self.instances for pin in instance.inputs
                if instance.net(pin) == net]

    def by_name(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise SynthError(f"no instance {name} in module {self.module}")


# Read each cell file once, since a netlist names its cells hundreds of times
@functools.lru_cache(maxsize=None)
def cell_pins(cell, folder=CELLS):
    """Inputs and outputs of cells/<cell>.spice."""
    try:
        found = circuit.read_cell(cell, folder)
    except circuit.CircuitError as error:
        raise SynthError(f"cell {cell}: {error}") from None
    if len(found.outputs) != 1:
        raise SynthError(f"cell {cell} has outputs {found.outputs}; the flow takes one")
    return tuple(found.inputs), found.outputs[0]


def spice_cells(folder=CELLS):
    """Names of the cells in cells/*.spice."""
    return sorted(path.stem for path in Path(folder).glob("*.spice"))


_PORT = re.compile(r"\b(input|output)\b\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*([^;]+);")
_INSTANCE = re.compile(r"\b(\w+)\s+(\\?\S+)\s*\(((?:\s*\.\w+\s*\([^()]*\)\s*,?)*)\s*\)\s*;")
_CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
_NET = re.compile(r"^\w+(\[\d+\])?$|^1'b[01]$")
_KEYWORDS = {"module", "endmodule", "input", "output", "wire", "assign"}


def read_netlist(path, folder=CELLS):
    """Read one flat module of cells, as Yosys writes it or as a test writes it by hand.

    Every instance connects each signal pin of its cell by name, to a net
    or (an input) to 1'b0 or 1'b1. Any statement that is not a port, wire or
    instance, a net with two drivers and a gate input on an undriven net fail.
    """
    path = Path(path)
    text = re.sub(r"/\*.*?\*/", "", re.sub(r"//[^\n]*", "", path.read_text()), flags=re.S)
    modules = re.findall(r"\bmodule\s+(\w+)", text)
    if len(modules) != 1:
        raise SynthError(f"{path}: {len(modules)} modules; the netlist must be one flat module")
    body = text[text.index(";") + 1:]

    # Read the port bits, msb first
    ports = {"input": [], "output": []}
    for direction, high, low, names in _PORT.findall(body):
        for name in (name.strip() for name in names.split(",")):
            if not re.fullmatch(r"\w+", name):
                raise SynthError(f"{path}: cannot read port {name!r}")
            if high:
                step = -1 if int(high) >= int(low) else 1
                ports[direction] += [f"{name}[{bit}]"
                                     for bit in range(int(high), int(low) + step, step)]
            else:
                ports[direction].append(name)
    body = _PORT.sub("", body)
    body = re.sub(r"\bwire\b[^;]*;", "", body)
    body = re.sub(r"\bendmodule\b", "", body)

    instances = []
    for cell, name, text_of in _INSTANCE.findall(body):
        if cell in _KEYWORDS:
            raise SynthError(f"{path}: cannot read statement {cell} {name}")
        instances.append(_instance(path, cell, name, text_of, folder))
    left = _INSTANCE.sub("", body).strip()
    if left:
        raise SynthError(f"{path}: cannot read {' '.join(left.split())[:120]!r}")
    if not instances:
        raise SynthError(f"{path}: no instances")
    netlist = Netlist(modules[0], tuple(ports["input"]), tuple(ports["output"]),
                      tuple(instances))
    _check_nets(path, netlist)
    return netlist


def _instance(path, cell, name, text, folder):
    """One instance from its named connections, checked against cells/<cell>.spice."""
    if name.startswith("\\"):
        raise SynthError(f"{path}: instance {name} has an escaped name")
    connections = {}
    for pin, net in _CONNECTION.findall(text):
        if pin in connections:
            raise SynthError(f"{path}: instance {name} connects {pin} twice")
        if not _NET.match(net):
            raise SynthError(f"{path}: instance {name} pin {pin}: cannot read net {net!r}")
        connections[pin] = net
    inputs, output = cell_pins(cell, folder)
    if set(connections) != set(inputs) | {output}:
        raise SynthError(f"{path}: instance {name} connects {sorted(connections)}, "
                         f"{cell} has signal pins {sorted(inputs + (output,))}")
    if connections[output] in CONSTANTS:
        raise SynthError(f"{path}: instance {name} ties its output {output} to a constant")
    ordered = tuple((pin, connections[pin]) for pin in inputs + (output,))
    return Instance(name, cell, ordered, inputs, output)


def _check_nets(path, netlist):
    """Fail on a net with two drivers or a gate input that nothing drives."""
    drivers = Counter(instance.output_net for instance in netlist.instances)
    doubled = sorted(net for net, count in drivers.items()
                     if count > 1 or net in netlist.inputs)
    if doubled:
        raise SynthError(f"{path}: nets with more than one driver: {doubled}")
    driven = set(drivers) | set(netlist.inputs) | set(CONSTANTS)
    floating = sorted({instance.net(pin) for instance in netlist.instances
                       for pin in instance.inputs} - driven)
    if floating:
        raise SynthError(f"{path}: gate inputs on undriven nets: {floating}")
    open_outputs = sorted(set(netlist.outputs) - set(drivers))
    if open_outputs:
        raise SynthError(f"{path}: output ports that no gate drives: {open_outputs}")


def cell_counts(netlist):
    return Counter(instance.cell for instance in netlist.instances)


# Library

def library_file(corner, folder=LIBRARIES):
    path = Path(folder) / f"{corner}.lib"
    if not path.is_file():
        raise SynthError(f"library missing: {path}; build it before running this stage")
    return path


def _cell_text(text, cell):
    """The Liberty text of one cell group, found by matching its braces."""
    match = re.search(rf'\n(\s*)cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text)
    if not match:
        raise SynthError(f"no cell {cell} in the library text")
    depth = 0
    for index in range(match.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[match.start() + 1:index + 1]
    raise SynthError(f"cell {cell}: unbalanced braces")


def inverter(library):
    """The library's smallest single-input inverting cell, by area then name."""
    found = []
    for name, tables in library["cells"].items():
        inputs = [pin for pin, data in tables["pins"].items() if data["direction"] == "input"]
        outputs = [data for data in tables["pins"].values() if data["direction"] == "output"]
        if len(inputs) != 1 or len(outputs) != 1:
            continue
        function = outputs[0]["function"]
        pin = inputs[0]
        if all(circuit.evaluate(function, {pin: level}) == (not level) for level in (0, 1)):
            found.append((tables["area"], name, pin))
    if not found:
        raise SynthError(f"library {library['library']} has no inverter to build ABC's "
                         f"placeholder buffer from")
    return min(found)


def write_placeholder(liberty_file, library, path):
    """A library of one buffer for ABC, copied from the smallest inverter's group.

    ABC 'abc -liberty' crashes in its &nf mapper when the library has no
    buffer. The copy keeps the inverter's tables, turns its function into a
    buffer and takes 100 times its area, so that ABC keeps out of it.
    """
    area, cell, pin = inverter(library)
    text = Path(liberty_file).read_text()
    block = _cell_text(text, cell)
    block = re.sub(rf'cell\s*\(\s*"?{cell}"?\s*\)', f'cell ("{PLACEHOLDER}")', block, count=1)
    block = re.sub(r'function\s*:\s*"[^"]*"', f'function : "{pin}"', block)
    block = block.replace("negative_unate", "positive_unate")
    block = re.sub(r"\barea\s*:\s*[^;]+;", f"area : {area * 100:g};", block, count=1)
    header = text[:re.search(r"\n\s*cell\s*\(", text).start()]
    header = re.sub(r'library\s*\(\s*"?[\w.]+"?\s*\)', f'library ("{PLACEHOLDER}")', header,
                    count=1)
    path.write_text(f"{header}\n{block}\n}}\n")
    return path


# Cells left out by the table build

def listed_keys(path=PENDING):
    """The keys of signoff/pending, the first word of each row."""
    if not Path(path).is_file():
        raise SynthError(f"{path} missing")
    return {line.split()[0] for line in Path(path).read_text().splitlines() if line.strip()}


def left_out(corner, cells, tables=TABLES, pending=PENDING):
    """Why cells are missing from a corner's library, or '' when none is.

    Each cell that misses.json names must stand in signoff/pending under
    every key that the table build asked for; otherwise this fails.
    """
    record_path = Path(tables) / corner / "misses.json"
    if not record_path.is_file():
        raise SynthError(f"{record_path} missing; build the corner before running this stage")
    try:
        record = json.loads(record_path.read_text())
        missed = {cell: record[cell] for cell in sorted(cells) if cell in record}
        keys = {key for item in missed.values() for key in item["pending"]}
        reason = next(iter(missed.values()))["reasons"][0] if missed else ""
    except (ValueError, KeyError, TypeError, IndexError) as error:
        raise SynthError(f"{record_path}: unreadable: {error!r}") from None
    if not missed:
        return ""
    unlisted = sorted(keys - listed_keys(pending))
    if unlisted:
        raise SynthError(f"{', '.join(missed)} left out at {corner} but not listed in "
                         f"{Path(pending).name}: {unlisted}")
    return f"{', '.join(missed)} left out of the library ({'; '.join(sorted(keys))}): {reason}"


def wholly_left_out(corner, folder=LIBRARIES, tables=TABLES, pending=PENDING):
    """The reason when a corner has no library because every cell is left out and listed."""
    if (Path(folder) / f"{corner}.lib").is_file():
        return ""
    cells = spice_cells()
    reason = left_out(corner, cells, tables, pending)
    if not reason or not all(cell in reason.split(" left out")[0] for cell in cells):
        raise SynthError(f"library missing: {Path(folder) / f'{corner}.lib'}; build it before "
                         f"running this stage")
    return reason


def adder_key(corner):
    """The signoff/pending key of a corner where the adder is not mapped or timed."""
    return f"ifvtlut:design:adder/{corner}"


def single_input_only(corner, folder=LIBRARIES, tables=TABLES, pending=PENDING):
    """The reason when a corner's library holds only single-input cells, all others listed.

    ABC cannot map a design to inverters alone, so such a corner is not
    mapped. Every built cell missing from the library must be left out and
    listed, and the corner must stand in signoff/pending as adder_key.
    """
    library = liberty.read(library_file(corner, folder))
    inputs = {name: [pin for pin, data in tables_of["pins"].items() if data["direction"] == "input"]
              for name, tables_of in library["cells"].items()}
    if any(len(pins) > 1 for pins in inputs.values()):
        return ""
    absent = sorted(set(spice_cells()) - set(library["cells"]))
    reason = left_out(corner, absent, tables, pending) if absent else ""
    text = f"the library holds only single-input cells ({', '.join(sorted(inputs))})"
    if not reason:
        raise SynthError(f"{text}, and no cell is left out and listed")
    if adder_key(corner) not in listed_keys(pending):
        raise SynthError(f"{text}; {Path(pending).name} has no row {adder_key(corner)}")
    return f"{text}, since {reason}"


def not_mapped(corner, folder=LIBRARIES, tables=TABLES, pending=PENDING):
    """Why the adder is not mapped at a corner, or '' where it is to be."""
    return (wholly_left_out(corner, folder, tables, pending)
            or single_input_only(corner, folder, tables, pending))


def kinds_key(corner):
    """The signoff/pending key of a corner whose mapping is short of cell kinds."""
    return f"ifvtlut:design:adder_cells/{corner}"


# Mapping

def check_cells(netlist, library, corner, tables=TABLES, pending=PENDING):
    """Check the mapped cells; return a note when the kinds fall short for a listed reason."""
    counts = cell_counts(netlist)
    if PLACEHOLDER in counts:
        raise SynthError(f"ABC used its placeholder buffer {counts[PLACEHOLDER]} times")
    foreign = sorted(set(counts) - set(library["cells"]))
    if foreign:
        raise SynthError(f"cells not in library {library['library']}: {foreign}")
    if len(counts) >= settings.PATH_CELL_KINDS:
        return ""

    # Accept fewer kinds only where the library lacks built cells that are left out and listed
    absent = sorted(set(spice_cells()) - set(library["cells"]))
    reason = left_out(corner, absent, tables, pending) if absent else ""
    text = (f"{len(counts)} cell kinds ({', '.join(sorted(counts))}), the gate needs "
            f"{settings.PATH_CELL_KINDS}")
    if not reason:
        raise SynthError(text)
    if kinds_key(corner) not in listed_keys(pending):
        raise SynthError(f"{text}; {', '.join(absent)} left out, but {Path(pending).name} has "
                         f"no row {kinds_key(corner)}")
    return f"{text}, with {reason.split(' (')[0]}; listed as {kinds_key(corner)}"


def map_corner(corner, folder=LIBRARIES, output=YOSYS_FOLDER, design=ADDER, top=TOP):
    """Map a design (synth/adder.v) to one corner library and check the cells; return a summary row."""
    liberty_file = library_file(corner, folder)
    library = liberty.read(liberty_file)
    if library["corner"] != corner:
        raise SynthError(f"{liberty_file} holds corner {library['corner']}, not {corner}")
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    netlist_file = output / f"{corner}.v"
    log = output / f"{corner}.log"
    netlist_file.unlink(missing_ok=True)
    placeholder = write_placeholder(liberty_file, library, output / f"{corner}.placeholder.lib")

    # Use a short TMPDIR, since ABC hangs on a long one
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["yosys", "-q", "-l", str(log), "-p",
               f"tcl {MAP_SCRIPT} {liberty_file} {placeholder} {design} {top} {netlist_file}"]
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True,
                          check=False)
    if done.returncode != 0 or not netlist_file.is_file():
        text = (done.stdout + done.stderr).strip().splitlines()
        raise SynthError(f"yosys exited {done.returncode} for {corner}, log {log}: "
                         f"{' | '.join(text[-4:])}")
    netlist = read_netlist(netlist_file)
    if netlist.module != top:
        raise SynthError(f"{netlist_file}: module {netlist.module}, not {top}")
    note = check_cells(netlist, library, corner)
    counts = cell_counts(netlist)
    return {"corner": corner, "library": library["library"],
            "library_sha256": hashlib.sha256(liberty_file.read_bytes()).hexdigest(),
            "status": "short, listed" if note else "pass",
            "cells": sum(counts.values()), "kinds": len(counts),
            "counts": " ".join(f"{cell}:{count}" for cell, count in sorted(counts.items())),
            "note": note}


def run(corners, folder=LIBRARIES, design="adder"):
    """Map one design to each corner; print progress; return (rows, failures, left out)."""
    design_file, top, output = DESIGNS[design]
    rows, failures, outside = [], [], []
    for corner in corners:
        try:
            kit.parse_corner(corner)
            reason = not_mapped(corner, folder)
            if reason:
                print(f"yosys {design} {corner}: not mapped: {reason}", flush=True)
                outside.append((corner, reason))
                continue
            row = map_corner(corner, folder, output, design_file, top)
            rows.append(row)
            print(f"yosys {design} {corner}: {row['cells']} cells of {row['kinds']} kinds: "
                  f"{row['counts']}", flush=True)
            if row["note"]:
                print(f"yosys {design} {corner}: {row['note']}", flush=True)
        except (SynthError, liberty.LibertyError, kit.KitError, circuit.CircuitError,
                OSError) as error:
            failures.append((corner, str(error)))
            print(f"yosys {design} {corner}: FAILED: {error}", flush=True)
    return rows, failures, outside


def write_summary(rows, failures, outside, path=SUMMARY):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=SUMMARY_COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
        for corner, text in failures:
            writer.writerow({"corner": corner, "status": "failed", "note": text})
        for corner, text in outside:
            writer.writerow({"corner": corner, "status": "not mapped", "note": text})
    return path


def read_summary(path=SUMMARY, folder=LIBRARIES):
    """Rows of the last mapping, each marked with whether its library is still the one on disk."""
    if not Path(path).is_file():
        return []
    rows = []
    with Path(path).open() as handle:
        for row in csv.DictReader(handle):
            library = Path(folder) / f"{row['corner']}.lib"
            current = (library.is_file() and row["library_sha256"]
                       and hashlib.sha256(library.read_bytes()).hexdigest() == row["library_sha256"])
            rows.append(dict(row, current=bool(current)))
    return rows


def command_text(module, argv):
    """A command line as you type it from the checkout's root."""
    python = Path(sys.executable)
    try:
        python = python.relative_to(ROOT)
    except ValueError:
        python = Path("python")
    return " ".join([str(python), "-m", module] + [shlex.quote(word) for word in argv])


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    os.chdir(ROOT)
    corners = argv or list(settings.CI_CORNERS)
    status = 0
    for design, (_, _, output) in DESIGNS.items():
        rows, failures, outside = run(corners, design=design)
        summary = write_summary(rows, failures, outside, output / "summary.csv")
        if failures:
            print(f"yosys {design}: {len(failures)} of {len(corners)} corners failed", flush=True)
            status = 1
        elif not rows:
            print(f"yosys {design}: no corner mapped", flush=True)
            status = 1
        else:
            print(f"yosys {design}: {len(rows)} of {len(corners)} corners mapped, {len(outside)} left "
                  f"out and listed in signoff/pending; wrote {summary.relative_to(ROOT)}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
