"""OpenSTA runs and their reports"""
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATHS_SCRIPT = ROOT / "sta" / "paths.tcl"
HELD_SCRIPT = ROOT / "sta" / "held.tcl"
LIMITS_SCRIPT = ROOT / "sta" / "limits.tcl"
EDGES = ("rise", "fall")
MARKS = {"^": "rise", "v": "fall"}


class StaError(RuntimeError):
    """An OpenSTA run that failed or a report that cannot be read."""


@dataclass(frozen=True)
class Point:
    pin: str        # port name, or instance/pin
    cell: str       # cell name, "in" or "out" for a port
    edge: str       # rise or fall
    slew: float     # ns
    time: float     # arrival, ns


@dataclass(frozen=True)
class StaPath:
    endpoint: str
    edge: str        # edge at the endpoint
    arrival: float   # ns
    points: tuple    # Point, from the input port to the output port

    @property
    def startpoint(self):
        return self.points[0].pin

    @property
    def start_edge(self):
        return self.points[0].edge

    def stages(self):
        """(instance, input pin, input edge, output pin, output edge) of each cell on the path."""
        found = []
        inner = self.points[1:-1]
        if len(inner) % 2:
            raise StaError(f"path to {self.endpoint} ({self.edge}): {len(inner)} cell pins, "
                           f"not pairs of input and output")
        for given, taken in zip(inner[0::2], inner[1::2]):
            instance, input_pin = given.pin.split("/")
            other, output_pin = taken.pin.split("/")
            if instance != other or given.cell != taken.cell:
                raise StaError(f"path to {self.endpoint} ({self.edge}): {given.pin} and "
                               f"{taken.pin} are not one cell's input and output")
            found.append((instance, given.cell, input_pin, given.edge, output_pin, taken.edge))
        return found


# Running

def wrapper_text(liberty_file, netlist_file, top_module, slew, load, script=PATHS_SCRIPT,
                 extra=""):
    """Tcl that sets the inputs of an sta/ script and sources it."""
    return (f"# OpenSTA run at one corner, written by ifvtlut.sta\n"
            f"set liberty_file {{{liberty_file}}}\n"
            f"set netlist_file {{{netlist_file}}}\n"
            f"set top_module {top_module}\n"
            f"set input_slew {slew!r}\n"
            f"set output_load {load!r}\n"
            f"{extra}"
            f"source {{{script}}}\n")


def held_text(paths, held_slew):
    """Tcl that sets held_slew and held_paths for sta/held.tcl.

    paths holds (StaPath, held input ports) pairs.
    """
    items = []
    for path, held in paths:
        through = " ".join(f"{{{point.pin}}} {point.edge}" for point in path.points[1:-1])
        items.append(f"  {{{{{path.endpoint}}} {path.edge} {{{path.startpoint}}} "
                     f"{path.start_edge} {{{' '.join(f'{{{port}}}' for port in held)}}} "
                     f"{{{through}}}}}")
    return (f"set held_slew {held_slew!r}\n"
            "set held_paths [list \\\n" + " \\\n".join(items) + "\n]\n")


def run(folder, liberty_file, netlist_file, top_module, slew, load, script=PATHS_SCRIPT,
        extra=""):
    """Run OpenSTA on an sta/ script in folder; return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Name the files from the root, since OpenSTA runs in folder
    liberty_file, netlist_file = Path(liberty_file).resolve(), Path(netlist_file).resolve()
    wrapper = folder / "sta.tcl"
    wrapper.write_text(wrapper_text(liberty_file, netlist_file, top_module, slew, load, script,
                                    extra))
    try:
        done = subprocess.run(["sta", "-no_splash", "-exit", str(wrapper)], cwd=folder,
                              capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise StaError("sta (OpenSTA) is not on PATH") from None
    text = done.stdout + done.stderr
    (folder / "sta.log").write_text(text)
    if done.returncode != 0:
        raise StaError(f"OpenSTA exited {done.returncode} on {wrapper}: "
                       f"{' | '.join(text.strip().splitlines()[-4:])}")
    return text


def run_limits(folder, liberty_file, netlist_file, top_module, slew, load):
    """Run sta/limits.tcl in folder; return its violators as parse_limits reads them."""
    return parse_limits(run(folder, liberty_file, netlist_file, top_module, slew, load,
                            LIMITS_SCRIPT))


# Reading

_NUMBER = r"(-?\d+\.\d+)"
_ROW = re.compile(rf"^\s*{_NUMBER}\s+{_NUMBER}\s+{_NUMBER} ([v^]) (\S+) \((\w+)\)$")
_EXTERNAL = re.compile(rf"^\s*{_NUMBER}\s+{_NUMBER} ([v^]) input external delay$")
_ARRIVAL = re.compile(rf"^\s*{_NUMBER}\s+data arrival time$")
_HEADER = re.compile(r"^\s*Slew\s+Delay\s+Time\s+Description$")


def parse(text, expected):
    """The path per output port and edge: {(port, edge): StaPath}.

    expected holds the (port, edge) pairs that must each have a section,
    and the count line must match.
    """
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        if re.search(r"\b(error|warning)\b", line, re.IGNORECASE):
            raise StaError(f"OpenSTA line {number}: {line.strip()}")
    found, count, index = {}, None, 0
    while index < len(lines):
        line = lines[index].strip()
        words = line.split()
        if words[:2] == ["path", "begin"]:
            if len(words) != 4 or words[3] not in EDGES:
                raise StaError(f"OpenSTA line {index + 1} is malformed: {line}")
            key = (words[2], words[3])
            if key in found:
                raise StaError(f"OpenSTA line {index + 1} repeats the path to {key[0]} "
                               f"({key[1]})")
            end = f"path end {key[0]} {key[1]}"
            try:
                stop = next(number for number in range(index + 1, len(lines))
                            if lines[number].strip() == end)
            except StopIteration:
                raise StaError(f"OpenSTA line {index + 1}: no line {end!r}") from None
            found[key] = _section(lines[index + 1:stop], key, index + 2)
            index = stop + 1
            continue
        if words and words[0] == "paths":
            if count is not None or len(words) != 2 or not words[1].isdigit():
                raise StaError(f"OpenSTA line {index + 1} is malformed: {line}")
            count = int(words[1])
        elif words and words[0] == "path":
            raise StaError(f"OpenSTA line {index + 1} is malformed: {line}")
        index += 1
    expected = set(expected)
    missing = sorted(expected - set(found))
    if missing:
        raise StaError(f"OpenSTA printed no path section for {missing}")
    extra = sorted(set(found) - expected)
    if extra:
        raise StaError(f"OpenSTA printed path sections it was not asked for: {extra}")
    if count is None:
        raise StaError("OpenSTA printed no 'paths' count line")
    if count != len(found):
        raise StaError(f"OpenSTA counted {count} paths and printed {len(found)}")
    return found


def _section(lines, key, first):
    """One report_checks section, from its Startpoint line to '(Path is unconstrained)'."""
    where = f"OpenSTA path to {key[0]} ({key[1]})"
    rows = [(first + offset, line.rstrip()) for offset, line in enumerate(lines) if line.strip()]
    expected_heads = [("Startpoint:", None), ("Endpoint:", f"Endpoint: {key[0]} (output port)"),
                      ("Path Group:", "Path Group: unconstrained"), ("Path Type:", "Path Type: max")]
    if len(rows) < 9:
        raise StaError(f"{where}: section of {len(rows)} lines is cut short")
    for (number, line), (head, whole) in zip(rows, expected_heads):
        if not line.startswith(head) or (whole and line != whole):
            raise StaError(f"{where}, line {number}: expected {whole or head!r}, read {line!r}")
    body = rows[4:]
    if not _HEADER.match(body[0][1]) or not re.fullmatch(r"-+", body[1][1]):
        raise StaError(f"{where}, line {body[0][0]}: no column header and rule")
    external = _EXTERNAL.match(body[2][1])
    if not external:
        raise StaError(f"{where}, line {body[2][0]}: expected the input external delay, "
                       f"read {body[2][1]!r}")
    points, arrival, tail = [], None, None
    for position, (number, line) in enumerate(body[3:], 3):
        match = _ROW.match(line)
        if match:
            slew, _, time, mark, pin, cell = match.groups()
            points.append(Point(pin, cell, MARKS[mark], _time(slew, where, number, zero=False),
                                _time(time, where, number)))
            continue
        match = _ARRIVAL.match(line)
        if not match:
            raise StaError(f"{where}, line {number}: cannot read {line!r}")
        arrival = _time(match.group(1), where, number, zero=False)
        tail = body[position + 1:]
        break
    if arrival is None:
        raise StaError(f"{where}: no data arrival time")
    if [line for _, line in tail] != ["-" * len(body[1][1]), "(Path is unconstrained)"]:
        raise StaError(f"{where}: expected a rule and '(Path is unconstrained)' after the "
                       f"arrival, read {[line for _, line in tail]}")
    if len(points) < 4 or points[0].cell != "in" or points[-1].cell != "out":
        raise StaError(f"{where}: the points do not run from an input port to an output port")
    if points[-1].pin != key[0] or points[-1].edge != key[1]:
        raise StaError(f"{where}: ends at {points[-1].pin} ({points[-1].edge})")
    if points[0].edge != MARKS[external.group(3)]:
        raise StaError(f"{where}: the input external delay and the input port differ in edge")
    if not math.isclose(points[-1].time, arrival, rel_tol=1e-5, abs_tol=1e-6):
        raise StaError(f"{where}: the last point is at {points[-1].time} ns, the arrival "
                       f"{arrival} ns")
    if any(later.time < earlier.time for earlier, later in zip(points, points[1:])):
        raise StaError(f"{where}: arrival times fall along the path")
    return StaPath(key[0], key[1], arrival, tuple(points))


def _time(text, where, number, zero=True):
    value = float(text)
    if not math.isfinite(value) or value < 0.0 or (value == 0.0 and not zero):
        raise StaError(f"{where}, line {number}: {text} is not a {'non-negative' if zero else 'positive'} time")
    return value


# Reading the limits report

LIMIT_CHECKS = ("max_slew", "max_capacitance")
LIMITS_BEGIN, LIMITS_END = "limits report begin", "limits report end"
# Name each report section by its title and the column of its measured value
_LIMIT_SECTIONS = {"max slew": ("max_slew", "Slew"), "max capacitance": ("max_capacitance", "Cap")}
_LIMIT_ROW = re.compile(rf"^(\S+)\s+{_NUMBER}\s+{_NUMBER}\s+{_NUMBER} \((VIOLATED|MET)\)$")
_LIMIT_COUNT = re.compile(r"^limits violations (max_slew|max_capacitance) (\d+)$")


def printed_same(found, expected, scale=None):
    """Equal to OpenSTA's 6 printed digits and its 32-bit floats.

    OpenSTA keeps times in seconds as 32-bit floats, so a slack of two values
    near 90000 ns is off by up to a few ps; scale gives the size of those values.
    """
    scale = abs(expected) if scale is None else scale
    return abs(found - expected) <= 1e-6 + 1e-6 * scale


def parse_limits(text):
    """Violators per check, {"max_slew": {pin: (limit, value, slack)}, "max_capacitance": ...}.

    Fails on an Error or Warning line, a missing marker or count line, a
    section without rows, a row that does not parse, a MET row, a slack that
    is not limit minus value, and a count that differs from the rows.
    """
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        if re.search(r"\b(error|warning)\b", line, re.IGNORECASE):
            raise StaError(f"OpenSTA line {number}: {line.strip()}")
    if lines.count(LIMITS_BEGIN) != 1 or lines.count(LIMITS_END) != 1:
        raise StaError(f"OpenSTA printed the limits report markers "
                       f"{lines.count(LIMITS_BEGIN)} and {lines.count(LIMITS_END)} times, "
                       f"not once each")
    start, stop = lines.index(LIMITS_BEGIN), lines.index(LIMITS_END)
    if start > stop:
        raise StaError(f"OpenSTA line {stop + 1}: {LIMITS_END!r} comes before {LIMITS_BEGIN!r}")

    # Walk the report: title, column header, rule, then rows
    found, section, state = {}, None, None
    for number, line in enumerate(lines[start + 1:stop], start + 2):
        line = line.rstrip()
        if not line:
            continue
        if line in _LIMIT_SECTIONS:
            if state not in (None, "rows"):
                raise StaError(f"OpenSTA line {number}: section {line!r} follows no rows")
            check, column = _LIMIT_SECTIONS[line]
            if check in found:
                raise StaError(f"OpenSTA line {number}: section {line!r} given twice")
            section, state = found.setdefault(check, {}), "title"
            continue
        if state == "title":
            if not re.fullmatch(rf"Pin\s+Limit\s+{column}\s+Slack", line):
                raise StaError(f"OpenSTA line {number}: not the {column} column header: "
                               f"{line!r}")
            state = "header"
            continue
        if state == "header":
            if not re.fullmatch(r"-+", line):
                raise StaError(f"OpenSTA line {number}: not a rule: {line!r}")
            state = "rule"
            continue
        match = _LIMIT_ROW.match(line)
        if state not in ("rule", "rows") or not match:
            raise StaError(f"OpenSTA line {number}: cannot read {line!r}")
        pin, limit, value, slack, verdict = match.groups()
        limit, value, slack = float(limit), float(value), float(slack)
        if verdict != "VIOLATED":
            raise StaError(f"OpenSTA line {number}: -violators printed a met check: {line!r}")
        if not (slack < 0.0 and printed_same(slack, limit - value, max(abs(limit), abs(value)))):
            raise StaError(f"OpenSTA line {number}: slack is not limit minus value: {line!r}")
        if pin in section:
            raise StaError(f"OpenSTA line {number}: pin {pin} given twice")
        section[pin] = (limit, value, slack)
        state = "rows"
    if state not in (None, "rows"):
        raise StaError("OpenSTA's limits report ends inside a section")

    # Check the counts against the rows
    counts = {}
    for number, line in enumerate(lines[stop + 1:], stop + 2):
        match = _LIMIT_COUNT.match(line.strip())
        if not match:
            raise StaError(f"OpenSTA line {number}: cannot read {line!r} after the report")
        if match.group(1) in counts:
            raise StaError(f"OpenSTA line {number}: count line given twice: {line!r}")
        counts[match.group(1)] = int(match.group(2))
    for check in LIMIT_CHECKS:
        if check not in counts:
            raise StaError(f"OpenSTA printed no count line for {check}")
        rows = len(found.setdefault(check, {}))
        if counts[check] != rows:
            raise StaError(f"{check}: OpenSTA counted {counts[check]} violations and printed "
                           f"{rows} rows")
    return found
