"""Short timed paths near threshold"""
import argparse
import math
import multiprocessing
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# Put the checkout on the path, since a direct run starts in tests/
sys.path.insert(0, str(ROOT))

from ifvtlut import circuit, kit, liberty, paths, settings, spice, waveform  # noqa: E402
from ifvtlut.scaling import corner_figures  # noqa: E402

CELLS = ROOT / "cells"
CORNER = "tt_n40C_0v50"
LIBRARY = ROOT / "build" / "lib" / f"{CORNER}.lib"

# Rows: first cell, input slew (ns, 20 % to 80 %), ifvt_inv_1 loads on the
# NOR2. The slews are ifvt_inv_4's slew index points 5,898.1, 18,440.8 (the
# path gate's input slew), 57,655.5 and 133,815 ns in the library of commit
# 01a5bf9, where the tables lay +12.4 to +23.7 % from ngspice.
ROWS = [
    pytest.param("ifvt_inv_4", 5898.1, 4, marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss (signoff/pending ifvtlut:paths:short_paths/tt_n40C_0v50_5898ns): the NOR2's input "
        "edge, 1,640 ns from 20 % to 80 %, has the long foot of a slow-input driver, and the fast blend "
        "that the corner's waveform holds at that slew puts the path +12.1 % from ngspice"))),
    ("ifvt_inv_4", 18440.8, 4),
    ("ifvt_inv_4", 57655.5, 4),
    ("ifvt_inv_4", 133815.0, 4),
    ("ifvt_inv_4", 18440.8, 1),
    ("ifvt_inv_1", 18440.8, 4),
]


class SurveyError(RuntimeError):
    """A library arc or an ngspice run that the short-path survey cannot use."""


@dataclass(frozen=True)
class Arc:
    """The second cell's timed arc and output edge, with its side levels as (pin, level) pairs."""
    cell: str
    related: str
    output: str
    side: tuple
    input_edge: str
    edge: str

    def text(self):
        """The arc as a path label, such as 'ifvt_nor2_1 A rise, Y fall (B=0)'."""
        side = " ".join(f"{pin}={level}" for pin, level in self.side)
        return f"{self.cell} {self.related} {self.input_edge}, {self.output} {self.edge}" + (
            f" ({side})" if side else "")


NOR2_A = Arc("ifvt_nor2_1", "A", "Y", (("B", 0),), "rise", "fall")


def corner_library():
    assert LIBRARY.is_file(), f"{LIBRARY} is missing; build the CI libraries first"
    return liberty.read(LIBRARY)


def pin_capacitance(library, cell, pin, edge):
    """Capacitance (pF) of an input pin for the edge it sees, as OpenSTA takes it."""
    return library["cells"][cell]["pins"][pin][f"{edge}_capacitance"]


def table_path(library, first, slew, loads, arc=NOR2_A, extra=0):
    """The path's delay (ns) as OpenSTA looks it up: first into the arc's related pin, then the arc.

    extra ifvt_inv_1 inputs load the first cell beside the arc's pin.
    """
    cells = library["cells"]
    second_pin = pin_capacitance(library, arc.cell, arc.related, arc.input_edge)
    load_pin = pin_capacitance(library, "ifvt_inv_1", "A", arc.edge)
    extra_pin = pin_capacitance(library, "ifvt_inv_1", "A", arc.input_edge)
    stage_1 = corner_figures(cells[first], "A", "Y", arc.input_edge, slew, second_pin + extra * extra_pin)
    stage_2 = corner_figures(cells[arc.cell], arc.related, arc.output, arc.edge, stage_1["slew"],
                             loads * load_pin)
    return stage_1["delay"] + stage_2["delay"]


def spice_path(library, first, slew, loads, run_dir, arc=NOR2_A, extra=0):
    """The same netlist flat in ngspice: source 50 % to the second cell output's 50 % (ns)."""
    corner = library["corner"]
    point = kit.parse_corner(corner)
    vdd = point.vdd
    shape = waveform.Shape(library["driver_waveform"], library["slew_shares"])
    seconds = slew * 1e-9
    start = 0.1 * seconds
    # Set the window from the tables' path delay, which scales with the corner
    table_ns = table_path(library, first, slew, loads, arc, extra)
    stop = start + float(shape.duration(seconds)) + 3 * seconds + 4 * abs(table_ns) * 1e-9
    loads_lines = "\n".join([f"xl{k} y 0 0 vdd vdd o{k} ifvt_inv_1" for k in range(loads)]
                            + [f"xe{k} m 0 0 vdd vdd e{k} ifvt_inv_1" for k in range(extra)])
    includes = "\n".join(f'.include "{CELLS / name}.spice"'
                         for name in dict.fromkeys((first, arc.cell, "ifvt_inv_1")))

    # Connect the second cell by port name, its side inputs to the rails
    _, ports = paths.subckt_ports(arc.cell)
    nets = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", arc.related: "m", arc.output: "y",
            **{pin: "vdd" if level else "0" for pin, level in arc.side}}
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise SurveyError(f"{arc.cell}: ports {unknown} have no connection in {arc.text()}")

    # Drive the first cell's A against the second cell's input edge, both first cells inverting
    source_edge = "rise" if arc.input_edge == "fall" else "fall"
    rising = source_edge == "rise"
    deck = f"""* Short path: {first} into {arc.cell} {arc.related} with {loads} ifvt_inv_1 loads at {corner}
.lib "{kit.model_library()}" {point.process}
.temp {point.temp:g}
{includes}
vdd vdd 0 {vdd:g}
vs s 0 pwl(0 {0.0 if rising else vdd:g} {shape.pwl(start, seconds, 0.0, vdd, rising=rising)})
xd s 0 0 vdd vdd m {first}
xn {" ".join(nets[port] for port in ports)} {arc.cell}
{loads_lines}
.control
option reltol=1e-6 abstol=1e-15
tran {seconds / 960:.6g} {stop:.6g} 0 {seconds / 240:.6g}
meas tran delay trig v(s) val={vdd / 2:.6g} {source_edge}=1 targ v(y) val={vdd / 2:.6g} {arc.edge}=last
meas tran settled find v(y) at={stop * 0.999:.9g}
print delay settled
.endc
.end
"""
    files = spice.run(deck, run_dir, name="short")
    values = spice.read_values(files["short.out"], ["delay", "settled"])

    # Refuse a window that ends before the output reaches its rail
    share = values["settled"] / vdd
    off = share if arc.edge == "fall" else 1.0 - share
    if not off <= settings.PATH_SETTLED_SHARE:
        raise SurveyError(f"{first} into {arc.text()}, {loads} loads, slew {slew:.6g} ns: the output "
                          f"ends the window at {share:.3f} of VDD, not settled")
    return values["delay"] * 1e9


@pytest.mark.parametrize("first, slew, loads", ROWS)
def test_short_path_within_the_path_bound(first, slew, loads, tmp_path):
    library = corner_library()
    assert tuple(library["slew_shares"]) == tuple(liberty.hd_slew_shares()), (
        f"{LIBRARY} measures slews from {100 * library['slew_shares'][0]:g} % to "
        f"{100 * library['slew_shares'][1]:g} %, not hd's")
    assert slew <= library["default_max_transition"], (
        f"{slew} ns lies past the library's max_transition of {library['default_max_transition']} ns")
    table_ns = table_path(library, first, slew, loads)
    spice_ns = spice_path(library, first, slew, loads, tmp_path)
    error = (table_ns - spice_ns) / abs(spice_ns) * 100
    print(f"\n{CORNER} {first} into ifvt_nor2_1 A, {loads} loads, slew {slew:.6g} ns: "
          f"tables {table_ns:.6g} ns, ngspice {spice_ns:.6g} ns, error {error:+.2f} %")
    assert abs(error) <= settings.PATH_ERROR_PCT


# Heavily loaded first cell: ifvt_inv_1 with extra ifvt_inv_1 loads beside
# the NOR2, from a source at the calibration's typical stage slew (2,914 ns)
HEAVY_MISS = pytest.mark.xfail(strict=True, reason=(
    "listed miss (signoff/pending ifvtlut:paths:heavy_load/tt_n40C_0v50): a heavily loaded driver with a "
    "fast input gives an edge with a slow tail at a slew where the corner's waveform holds the slow-input "
    "blend, so the NOR2's table delay is too short"))
HEAVY_ROWS = [
    (0, False),
    (3, True),
    (7, True),
    (15, True),
]


@pytest.mark.parametrize("extra", [pytest.param(extra, marks=HEAVY_MISS) if miss else extra
                                   for extra, miss in HEAVY_ROWS])
def test_heavily_loaded_first_cell_within_the_path_bound(extra, tmp_path):
    library = corner_library()
    slew = 2914.0
    table_ns = table_path(library, "ifvt_inv_1", slew, 4, extra=extra)
    spice_ns = spice_path(library, "ifvt_inv_1", slew, 4, tmp_path, extra=extra)
    error = (table_ns - spice_ns) / abs(spice_ns) * 100
    print(f"\n{CORNER} ifvt_inv_1 with {extra} extra loads into ifvt_nor2_1 A, 4 loads, slew {slew:g} ns: "
          f"tables {table_ns:.6g} ns, ngspice {spice_ns:.6g} ns, error {error:+.2f} %")
    assert abs(error) <= settings.PATH_ERROR_PCT


# Survey of short paths, run as
# build/venv/bin/python tests/test_short_paths.py LIBRARY.lib [SLEW_NS]

FIRST_CELLS = ("ifvt_inv_1", "ifvt_inv_4")
LOAD_COUNTS = (1, 4)
SURVEY_FOLDER = Path("/tmp/survey")
_worker = {}


def arc_input_edge(tables, arc, edge, side):
    """The related pin's edge that gives the output edge at the side levels, from the cell's function."""
    related, output = arc["related_pin"], arc["pin"]
    function = tables["pins"][output]["function"]
    low, high = (circuit.evaluate(function, {**side, related: level}) for level in (0, 1))
    if low == high:
        raise SurveyError(f"{tables['cell']} {related} to {output} {edge}: the recorded side state "
                          f"{arc['side_state'][edge]!r} holds {output} at {int(low)}, no switching")
    return "rise" if high == (edge == "rise") else "fall"


def survey_arcs(library):
    """Every arc and output edge of the library's cells at the side state the library records."""
    found = []
    for cell, tables in sorted(library["cells"].items()):
        inputs = {pin for pin, data in tables["pins"].items() if data["direction"] == "input"}
        for arc in tables["arcs"]:
            related, output = arc["related_pin"], arc["pin"]
            for edge in paths.EDGES:
                where = f"{cell} {related} to {output} {edge}"
                text = arc["side_state"].get(edge, "")
                if not text:
                    raise SurveyError(f"{where}: the library records no side state")
                try:
                    side, recorded = paths.parse_state(text)
                    input_edge = arc_input_edge(tables, arc, edge, side)
                except (paths.PathsError, circuit.CircuitError) as error:
                    raise SurveyError(f"{where}: {error}") from None
                if set(side) != inputs - {related}:
                    raise SurveyError(f"{where}: side state {text!r} does not hold each other input")
                if input_edge != recorded:
                    raise SurveyError(f"{where}: side state {text!r} records input {recorded}, "
                                      f"the function gives input {input_edge}")
                found.append(Arc(cell, related, output, tuple(sorted(side.items())), input_edge, edge))
    return found


def start_worker(library, folder):
    """Keep the library and give this worker a run folder of its own."""
    _worker["library"] = library
    _worker["folder"] = Path(folder) / f"worker{os.getpid()}"


def run_path(job):
    """One path in ngspice in this worker's run folder: (index, delay ns, seconds)."""
    index, first, slew, loads, arc = job
    started = time.time()
    spice_ns = spice_path(_worker["library"], first, slew, loads, _worker["folder"], arc)
    return index, spice_ns, time.time() - started


def survey(argv=None):
    """Time every short path of a library against flat ngspice.

    Returns 1 if a path misses, 2 on a bad argument or library, 3 on a failed ngspice run.
    """
    parser = argparse.ArgumentParser(
        prog="tests/test_short_paths.py",
        description="Time ifvt_inv_1 or ifvt_inv_4 into each arc of each cell, loaded by one or four "
                    "ifvt_inv_1, from the library's tables against flat ngspice.")
    parser.add_argument("library", type=Path, help="Liberty file of one corner")
    parser.add_argument("slew", type=float, nargs="?",
                        help="input slew (ns), by default the path gate's operating point")
    arguments = parser.parse_args(argv)
    if arguments.slew is not None and not (math.isfinite(arguments.slew) and arguments.slew > 0):
        parser.error(f"slew {arguments.slew} ns is not a positive number")
    library_path = arguments.library.resolve()

    # Read the library and its arcs
    try:
        library = liberty.read(library_path)
        missing = [cell for cell in FIRST_CELLS if cell not in library["cells"]]
        if missing:
            raise SurveyError(f"{library_path}: no cell {', '.join(missing)}")
        slew = arguments.slew
        if slew is None:
            slew, _ = paths.operating_point(library, list(library["cells"]))
        arcs = survey_arcs(library)
    except (liberty.LibertyError, paths.PathsError, SurveyError) as error:
        print(f"survey: {error}", file=sys.stderr)
        return 2

    # Look each path up in the tables
    jobs, rows = [], []
    for arc in arcs:
        for first in FIRST_CELLS:
            for loads in LOAD_COUNTS:
                rows.append({"first": first, "loads": loads, "arc": arc,
                             "tables": table_path(library, first, slew, loads, arc)})
                jobs.append((len(jobs), first, slew, loads, arc))
    workers = os.cpu_count()
    folder = SURVEY_FOLDER / f"run{os.getpid()}"
    print(f"survey: {library_path.name} at {library['corner']}, slew {slew:g} ns, {len(arcs)} arcs and "
          f"edges, {len(jobs)} paths on {workers} workers in {folder}", flush=True)

    # Run the paths in ngspice, from the checkout root where the package finds build/models
    # Turn the ngspice cache off, so that each run asks ngspice and leaves build/cache alone
    os.chdir(ROOT)
    os.environ[spice.CACHE_SETTING] = "off"
    started = time.time()
    try:
        with multiprocessing.Pool(workers, initializer=start_worker, initargs=(library, folder)) as pool:
            for done, (index, spice_ns, seconds) in enumerate(pool.imap_unordered(run_path, jobs), start=1):
                row = rows[index]
                row["spice"] = spice_ns
                row["error"] = (row["tables"] - spice_ns) / abs(spice_ns) * 100
                print(f"survey: {done}/{len(jobs)} {row['first']} into {row['arc'].text()}, "
                      f"{row['loads']} loads: {seconds:.0f} s ({time.time() - started:.0f} s)", flush=True)
    except (spice.SpiceError, SurveyError, kit.KitError, waveform.WaveformError, OSError) as error:
        print(f"survey: failed: {error}", file=sys.stderr)
        return 3
    elapsed = time.time() - started

    # Print one line a path, then the count of misses
    print(f"\n{'first':<11} {'second':<13} {'arc':<21} {'side':<15} {'loads':>5} {'tables ns':>12} "
          f"{'ngspice ns':>12} {'error %':>8}")
    for row in rows:
        arc = row["arc"]
        side = " ".join(f"{pin}={level}" for pin, level in arc.side) or "-"
        timed = f"{arc.related} {arc.input_edge}, {arc.output} {arc.edge}"
        mark = "  miss" if abs(row["error"]) > settings.PATH_ERROR_PCT else ""
        print(f"{row['first']:<11} {arc.cell:<13} {timed:<21} {side:<15} {row['loads']:>5} "
              f"{row['tables']:>12.6g} {row['spice']:>12.6g} {row['error']:>+8.2f}{mark}")
    misses = [row for row in rows if abs(row["error"]) > settings.PATH_ERROR_PCT]
    worst = max(rows, key=lambda row: abs(row["error"]))
    print(f"\nsurvey: {len(jobs)} ngspice runs in {elapsed:.0f} s on {workers} workers")
    print(f"{len(misses)} of {len(rows)} paths miss {settings.PATH_ERROR_PCT:g} %, "
          f"worst {worst['error']:+.2f} % ({worst['first']} into {worst['arc'].text()}, "
          f"{worst['loads']} loads)")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(survey())
