"""Own checks that stand in for signoff items listed as tool rows

Each test re-simulates one table point that a 'tool:' row of signoff/pending
names, with ngspice at a step fine enough for the output's 50 % crossing, and
holds the library's value to the arcs bound (5 % or 2 ps). They read the kit
corner libraries that `make kit-lib` builds.
"""
from pathlib import Path

import pytest

from conftest import ROOT, bilinear, deck_head, run_deck
from ifvtlut import liberty, settings, spice, waveform

# (configuration folder, corner, cell, table, slew ns, load pF) of each tool row
POINTS = [
    ("build/kit/lib", "ff_n40C_1v76", "sky130_fd_sc_hd__inv_4", "cell_rise", 0.02767, 0.3688),
]


@pytest.mark.parametrize("folder, corner, cell, table, slew, load", POINTS)
def test_table_point_against_fine_ngspice(folder, corner, cell, table, slew, load, tmp_path,
                                          in_repo):
    path = ROOT / folder / f"{corner}.lib"
    if not path.is_file():
        pytest.fail(f"library missing: {path}; build it with make kit-lib", pytrace=False)
    library = liberty.read(path)
    tables = library["cells"][cell]
    (arc,) = tables["arcs"]
    expected = bilinear(arc.get("index_1", tables["index_1"]), arc.get("index_2", tables["index_2"]),
                        arc[table], slew, load)
    shape = waveform.Shape(library["driver_waveform"])
    vdd, temp, process = library["vdd"], library["temp"], corner.split("_")[0]
    # An inverter's output rises while its input falls
    rising_input = table == "cell_fall"
    seconds = slew * 1e-9
    lines = deck_head(f"{cell} {table} at {corner}", temp, process) + [
        f'.include "{ROOT / "build/kit/cells" / (cell + ".spice")}"',
        f"vdd vdd 0 {vdd:g}",
        f"va a 0 pwl({shape.pwl(0.0, seconds, 0.0, vdd, rising_input)})",
        f"x1 a 0 0 vdd vdd y {cell}",
        f"cl y 0 {load * 1e-12:.6g}",
        ".control", "set num_threads=1",
        f"tran {seconds / 100:.4g} {100 * seconds + 20 * expected * 1e-9:.4g} 0 {seconds / 10:.4g}",
        f"meas tran delay trig v(a) val={vdd / 2:g} {'rise' if rising_input else 'fall'}=1 "
        f"targ v(y) val={vdd / 2:g} {'fall' if rising_input else 'rise'}=1",
        "print delay", ".endc", ".end"]
    files = run_deck("\n".join(lines) + "\n", tmp_path, "standin")
    found = spice.read_values(files["standin.out"], ["delay"])["delay"] * 1e9
    bound = max(settings.UNSEEN_DELAY_PCT / 100 * found, settings.UNSEEN_DELAY_PS * 1e-3)
    print(f"{cell} {table} at {corner}, slew {slew} ns, load {load} pF: table {expected:.5g} ns, "
          f"ngspice {found:.5g} ns, {100 * (expected / found - 1):+.2f} %")
    assert abs(expected - found) <= bound
