"""Delays near their zero crossing"""
from pathlib import Path

from ifvtlut import judge, kit, liberty, spice, waveform
from ifvtlut.scaling import corner_figures

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CORNER = "tt_n40C_1v80"
LIBRARY = ROOT / "build" / "lib" / f"{CORNER}.lib"
CELL = "ifvt_inv_4"
# Take the output edge whose table delay crosses zero at the corner's least load
EDGE = "fall"


def corner_library():
    assert LIBRARY.is_file(), f"{LIBRARY} is missing; build the CI libraries first"
    return liberty.read(LIBRARY)


def edge_delays(library, load):
    """The slew index (ns) and ifvt_inv_4's delay of EDGE (ns) along it at one load (pF)."""
    tables = library["cells"][CELL]
    slews = tables["arcs"][0].get("index_1", tables["index_1"])
    return slews, [corner_figures(tables, "A", "Y", EDGE, slew, load)["delay"] for slew in slews]


def spice_edge(library, slew, load, run_dir):
    """ngspice's delay and output slew (ns): A switches in the driver waveform, Y makes EDGE into a capacitor."""
    point = kit.parse_corner(CORNER)
    vdd = point.vdd
    shape = waveform.Shape(library["driver_waveform"], library["slew_shares"])
    low, high = library["slew_shares"]
    table = corner_figures(library["cells"][CELL], "A", "Y", EDGE, slew, load)
    input_edge = "rise" if EDGE == "fall" else "fall"
    start_level = 0.0 if input_edge == "rise" else vdd
    out_low, out_high = (low, high) if EDGE == "rise" else (1 - low, 1 - high)
    seconds = slew * 1e-9
    step = min(seconds, table["slew"] * 1e-9) / 240
    stop = 2 * (float(shape.duration(seconds)) + abs(table["delay"]) * 1e-9 + 2 * table["slew"] * 1e-9)
    deck = f"""* {CELL} A {input_edge} to Y {EDGE} at {CORNER}, {slew:.6g} ns, {load * 1e3:.6g} fF
.lib "{kit.model_library()}" {point.process}
.temp {point.temp:g}
.include "{CELLS / CELL}.spice"
vdd vdd 0 {vdd:g}
va a 0 pwl(0 {start_level:g} {shape.pwl(0.0, seconds, 0.0, vdd, rising=input_edge == "rise")})
xd a 0 0 vdd vdd y {CELL}
cy y 0 {load * 1e-12:.9g}
.control
option reltol=1e-6 abstol=1e-15
tran {step / 4:.6g} {stop:.6g} 0 {step:.6g}
meas tran delay trig v(a) val={vdd / 2:.6g} {input_edge}=1 targ v(y) val={vdd / 2:.6g} {EDGE}=1
meas tran slew trig v(y) val={out_low * vdd:.6g} {EDGE}=1 targ v(y) val={out_high * vdd:.6g} {EDGE}=1
print delay slew
.endc
.end
"""
    files = spice.run(deck, run_dir, name="crossing")
    values = spice.read_values(files["crossing.out"], ["delay", "slew"])
    return values["delay"] * 1e9, values["slew"] * 1e9


def test_delay_near_its_zero_crossing_meets_the_bound(tmp_path):
    library = corner_library()
    load = library["cells"][CELL]["arcs"][0].get("index_2", library["cells"][CELL]["index_2"])[0]
    slews, delays = edge_delays(library, load)
    limit = library["default_max_transition"]
    # Find where the table's delay crosses zero along the slew index
    crossing = None
    for k in range(1, len(slews)):
        if (delays[k] > 0) != (delays[k - 1] > 0):
            crossing = slews[k - 1] + delays[k - 1] / (delays[k - 1] - delays[k]) * (slews[k] - slews[k - 1])
            past = slews[k]
            break
    # Judge the crossing and the index point past it where the range holds them, else its top
    if crossing is not None and crossing <= limit:
        checks = [crossing, past]
    else:
        checks = [slews[-2] + 0.5 * (slews[-1] - slews[-2]), slews[-1]]
    print(f"\n{CORNER} {CELL} A to Y {EDGE} at {load * 1e3:.4g} fF: max_transition {limit:.6g} ns, "
          f"table crossing {crossing if crossing is None else f'{crossing:.6g} ns'}")
    failures = []
    for slew in checks:
        table = corner_figures(library["cells"][CELL], "A", "Y", EDGE, slew, load)
        spice_delay, _ = spice_edge(library, slew, load, tmp_path)
        bound = judge.figure_bound(spice_delay * 1e-9) * 1e9
        print(f"  slew {slew:.6g} ns: table {table['delay']:.6g} ns, ngspice {spice_delay:.6g} ns, "
              f"bound {bound:.4g} ns, error over bound {abs(table['delay'] - spice_delay) / bound:.2f}")
        if abs(table["delay"] - spice_delay) > bound:
            failures.append(slew)
    assert not failures, f"the table misses ngspice at {failures} ns"
