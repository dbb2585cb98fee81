"""Short timed paths near threshold"""
from pathlib import Path

import pytest

from ifvtlut import kit, liberty, settings, spice, waveform
from ifvtlut.scaling import corner_figures

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CORNER = "tt_n40C_0v50"
LIBRARY = ROOT / "build" / "lib" / f"{CORNER}.lib"

# Rows: first cell, input slew as a share of the library's max_transition,
# ifvt_inv_1 loads on the NOR2. On the library of commit 01a5bf9 the shares
# give the slew index points 5,898.1, 18,440.8 (the path gate's input slew),
# 57,655.5 and 133,815 ns of ifvt_inv_4, where the tables lay +12.4 to
# +23.7 % from ngspice.
ROWS = [
    ("ifvt_inv_4", 0.021592, 4),
    ("ifvt_inv_4", 0.067509, 4),
    ("ifvt_inv_4", 0.211069, 4),
    ("ifvt_inv_4", 0.489878, 4),
    ("ifvt_inv_4", 0.067509, 1),
    ("ifvt_inv_1", 0.067509, 4),
]


def corner_library():
    assert LIBRARY.is_file(), f"{LIBRARY} is missing; build the CI libraries first"
    return liberty.read(LIBRARY)


def table_path(library, first, slew, loads):
    """The path's delay (ns) as OpenSTA looks it up: the source falls, the NOR2's A rises."""
    cells = library["cells"]
    nor2_pin = cells["ifvt_nor2_1"]["pins"]["A"]["rise_capacitance"]
    load_pin = cells["ifvt_inv_1"]["pins"]["A"]["fall_capacitance"]
    stage_1 = corner_figures(cells[first], "A", "Y", "rise", slew, nor2_pin)
    stage_2 = corner_figures(cells["ifvt_nor2_1"], "A", "Y", "fall", stage_1["slew"], loads * load_pin)
    return stage_1["delay"] + stage_2["delay"]


def spice_path(library, first, slew, loads, run_dir):
    """The same netlist flat in ngspice: source 50 % to the NOR2 output's 50 % (ns)."""
    point = kit.parse_corner(CORNER)
    vdd = point.vdd
    shape = waveform.Shape(library["driver_waveform"])
    seconds = slew * 1e-9
    start = 0.1 * seconds
    stop = start + float(shape.duration(seconds)) + 3 * seconds + 200e-6
    loads_lines = "\n".join(f"xl{k} y 0 0 vdd vdd o{k} ifvt_inv_1" for k in range(loads))
    includes = "\n".join(f'.include "{CELLS / name}.spice"' for name in (first, "ifvt_nor2_1", "ifvt_inv_1"))
    deck = f"""* Short path: {first} into ifvt_nor2_1 A with {loads} ifvt_inv_1 loads at {CORNER}
.lib "{kit.model_library()}" {point.process}
.temp {point.temp:g}
{includes}
vdd vdd 0 {vdd:g}
vs s 0 pwl(0 {vdd:g} {shape.pwl(start, seconds, 0.0, vdd, rising=False)})
xd s 0 0 vdd vdd m {first}
xn m 0 0 0 vdd vdd y ifvt_nor2_1
{loads_lines}
.control
option reltol=1e-6 abstol=1e-15
tran {seconds / 960:.6g} {stop:.6g} 0 {seconds / 240:.6g}
meas tran delay trig v(s) val={vdd / 2:.6g} fall=1 targ v(y) val={vdd / 2:.6g} fall=last
print delay
.endc
.end
"""
    files = spice.run(deck, run_dir, name="short")
    return spice.read_values(files["short.out"], ["delay"])["delay"] * 1e9


@pytest.mark.xfail(strict=True, reason=(
    "listed miss (signoff/pending ifvtlut:paths:short/tt_n40C_0v50): the corner's one driver "
    "waveform does not fit the edge of a cell with a slow input, and the tables lie +12.4 to "
    "+23.7 % from flat ngspice"))
@pytest.mark.parametrize("first, share, loads", ROWS)
def test_short_path_within_the_path_bound(first, share, loads, tmp_path):
    library = corner_library()
    slew = share * library["default_max_transition"]
    table_ns = table_path(library, first, slew, loads)
    spice_ns = spice_path(library, first, slew, loads, tmp_path)
    error = (table_ns - spice_ns) / abs(spice_ns) * 100
    print(f"\n{CORNER} {first} into ifvt_nor2_1 A, {loads} loads, slew {slew:.6g} ns: "
          f"tables {table_ns:.6g} ns, ngspice {spice_ns:.6g} ns, error {error:+.2f} %")
    assert abs(error) <= settings.PATH_ERROR_PCT
