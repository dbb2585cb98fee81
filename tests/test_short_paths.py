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
    ("ifvt_inv_4", 5898.1, 4),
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


def left_out_reason(corner, cell):
    """The listed reason a cell or corner is out of the corner's library, or None."""
    whole = settings.CI_LEFT_OUT.get(corner)
    return whole or settings.LEFT_OUT.get(corner, {}).get(cell)


def corner_library(corner=CORNER):
    """The corner's built library, or None where every cell of the set is listed as left out."""
    path = ROOT / "build" / "lib" / f"{corner}.lib"
    if not path.is_file() and all(left_out_reason(corner, cell) for cell in settings.CELLS):
        print(f"\n{corner}: no library, every cell listed as left out", flush=True)
        return None
    assert path.is_file(), f"{path} is missing; build the CI libraries first"
    return liberty.read(path)


def left_out(library, corner, cells, where):
    """Whether a path's cells are out of the corner's library, each out one listed with its reason."""
    absent = sorted({name for name in cells if library is None or name not in library["cells"]})
    if not absent:
        return False
    reasons = {name: left_out_reason(corner, name) for name in absent}
    print(f"\n{where}: left out, {reasons}")
    assert all(reasons.values()), f"{corner}: {absent} absent from the library and not listed"
    return True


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
* Take abstol 1e-14 A: at 1e-15 ngspice stops on its first step with 31 loads on the first cell
option reltol=1e-6 abstol=1e-14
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
    if left_out(library, CORNER, (first, "ifvt_nor2_1", "ifvt_inv_1"), f"{CORNER} {first} into ifvt_nor2_1 A"):
        return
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
HEAVY_ROWS = (0, 3, 7, 15)


@pytest.mark.parametrize("extra", HEAVY_ROWS)
def test_heavily_loaded_first_cell_within_the_path_bound(extra, tmp_path):
    library = corner_library()
    if left_out(library, CORNER, ("ifvt_inv_1", "ifvt_nor2_1"), f"{CORNER} ifvt_inv_1+{extra} into ifvt_nor2_1 A"):
        return
    slew = 2914.0
    table_ns = table_path(library, "ifvt_inv_1", slew, 4, extra=extra)
    spice_ns = spice_path(library, "ifvt_inv_1", slew, 4, tmp_path, extra=extra)
    error = (table_ns - spice_ns) / abs(spice_ns) * 100
    print(f"\n{CORNER} ifvt_inv_1 with {extra} extra loads into ifvt_nor2_1 A, 4 loads, slew {slew:g} ns: "
          f"tables {table_ns:.6g} ns, ngspice {spice_ns:.6g} ns, error {error:+.2f} %")
    assert abs(error) <= settings.PATH_ERROR_PCT


# Two-cell paths behind a loaded first cell at both committed corners: the
# first cell with extra ifvt_inv_1 inputs beside the second cell's rising
# input, from a falling source at each corner's slew (ns), and the second
# cell's arc from that pin to its output at the side state the library
# records, into four ifvt_inv_1 loads
LOADED_SOURCE = {"tt_025C_1v00": 0.05, "tt_n40C_0v50": 2914.0}
LOADED_FIRST = (("ifvt_inv_1", 2), ("ifvt_inv_1", 3), ("ifvt_inv_1", 7), ("ifvt_inv_1", 15), ("ifvt_inv_4", 31))
SECOND_PINS = (("ifvt_inv_1", "A"), ("ifvt_inv_4", "A"), ("ifvt_nor2_1", "A"), ("ifvt_nand3_1", "A"),
               ("ifvt_aoi22_1", "A1"), ("ifvt_mux2_1", "A0"))
LOADED_ROWS = [pytest.param(corner, first, extra, cell, pin, id=f"{corner}-{first}+{extra}-{cell}")
               for corner in LOADED_SOURCE for first, extra in LOADED_FIRST for cell, pin in SECOND_PINS]


def rising_arc(library, cell, pin):
    """The library's arc from pin with the pin rising, at its recorded side state."""
    found = [arc for arc in survey_arcs({**library, "cells": {cell: library["cells"][cell]}})
             if arc.related == pin and arc.input_edge == "rise"]
    if len(found) != 1:
        raise SurveyError(f"{cell}: {len(found)} arcs from {pin} rising, not one")
    return found[0]


@pytest.mark.parametrize("corner, first, extra, cell, pin", LOADED_ROWS)
def test_loaded_first_cell_within_the_path_bound(corner, first, extra, cell, pin, tmp_path):
    library = corner_library(corner)
    # Take a cell out of the library only with its listed measured miss
    if left_out(library, corner, (first, cell, "ifvt_inv_1"), f"{corner} {first}+{extra} into {cell} {pin}"):
        return
    slew = LOADED_SOURCE[corner]
    arc = rising_arc(library, cell, pin)
    table_ns = table_path(library, first, slew, 4, arc, extra)
    spice_ns = spice_path(library, first, slew, 4, tmp_path, arc, extra)
    error = (table_ns - spice_ns) / abs(spice_ns) * 100
    print(f"\n{corner} {first} with {extra} extra loads into {arc.text()}, 4 loads, slew {slew:g} ns: "
          f"tables {table_ns:.6g} ns, ngspice {spice_ns:.6g} ns, error {error:+.2f} %")
    assert abs(error) <= settings.PATH_ERROR_PCT


# Survey of short paths, run as
# build/venv/bin/python tests/test_short_paths.py LIBRARY.lib [SLEW_NS]

# First cells with their extra ifvt_inv_1 inputs beside the second cell
FIRST_CELLS = (("ifvt_inv_1", 0), ("ifvt_inv_4", 0), ("ifvt_inv_1", 7))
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


def first_text(row):
    """The first cell and its extra loads, as in ifvt_inv_1+7."""
    return row["first"] + (f"+{row['extra']}" if row["extra"] else "")


def start_worker(library, folder):
    """Keep the library and give this worker a run folder of its own."""
    _worker["library"] = library
    _worker["folder"] = Path(folder) / f"worker{os.getpid()}"


def run_path(job):
    """One path in ngspice in this worker's run folder: (index, delay ns, seconds)."""
    index, first, extra, slew, loads, arc = job
    started = time.time()
    spice_ns = spice_path(_worker["library"], first, slew, loads, _worker["folder"], arc, extra)
    return index, spice_ns, time.time() - started


def survey(argv=None):
    """Time every short path of a library against flat ngspice.

    Returns 1 if a path misses, 2 on a bad argument or library, 3 on a failed ngspice run.
    """
    parser = argparse.ArgumentParser(
        prog="tests/test_short_paths.py",
        description="Time ifvt_inv_1, ifvt_inv_4, or ifvt_inv_1 with seven extra ifvt_inv_1 inputs, into "
                    "each arc of each cell, loaded by one or four ifvt_inv_1, from the library's tables "
                    "against flat ngspice.")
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
        missing = sorted({cell for cell, _ in FIRST_CELLS if cell not in library["cells"]})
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
        for first, extra in FIRST_CELLS:
            for loads in LOAD_COUNTS:
                rows.append({"first": first, "extra": extra, "loads": loads, "arc": arc,
                             "tables": table_path(library, first, slew, loads, arc, extra)})
                jobs.append((len(jobs), first, extra, slew, loads, arc))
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
                print(f"survey: {done}/{len(jobs)} {first_text(row)} into {row['arc'].text()}, "
                      f"{row['loads']} loads: {seconds:.0f} s ({time.time() - started:.0f} s)", flush=True)
    except (spice.SpiceError, SurveyError, kit.KitError, waveform.WaveformError, OSError) as error:
        print(f"survey: failed: {error}", file=sys.stderr)
        return 3
    elapsed = time.time() - started

    # Print one line a path, then the count of misses
    print(f"\n{'first':<14} {'second':<13} {'arc':<21} {'side':<15} {'loads':>5} {'tables ns':>12} "
          f"{'ngspice ns':>12} {'error %':>8}")
    for row in rows:
        arc = row["arc"]
        side = " ".join(f"{pin}={level}" for pin, level in arc.side) or "-"
        timed = f"{arc.related} {arc.input_edge}, {arc.output} {arc.edge}"
        mark = "  miss" if abs(row["error"]) > settings.PATH_ERROR_PCT else ""
        print(f"{first_text(row):<14} {arc.cell:<13} {timed:<21} {side:<15} {row['loads']:>5} "
              f"{row['tables']:>12.6g} {row['spice']:>12.6g} {row['error']:>+8.2f}{mark}")
    misses = [row for row in rows if abs(row["error"]) > settings.PATH_ERROR_PCT]
    worst = max(rows, key=lambda row: abs(row["error"]))
    print(f"\nsurvey: {len(jobs)} ngspice runs in {elapsed:.0f} s on {workers} workers")
    print(f"{len(misses)} of {len(rows)} paths miss {settings.PATH_ERROR_PCT:g} %, "
          f"worst {worst['error']:+.2f} % ({first_text(worst)} into {worst['arc'].text()}, "
          f"{worst['loads']} loads)")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(survey())
