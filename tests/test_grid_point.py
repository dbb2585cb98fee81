"""First grid run's between-point miss"""

from conftest import ROOT, bilinear, deck_head, run_deck
from ifvtlut import cellgen, circuit, index, kit, settings, spice, tables, waveform

CORNER = kit.parse_corner("tt_125C_0v70")
SLEW, LOAD = 11.03e-9, 0.709e-15


def test_rise_between_index_points_at_tt_125c_0v70(luts, in_repo, tmp_path):
    # Build the index as the corner build does, over the whole cell set
    shape = waveform.corner_shape(CORNER.name)
    cells = [circuit.read_cell(name) for name in settings.CELLS]
    low, high = index.probe_slews(CORNER, cells, shape)
    index_1 = index.geometric(low * 1e9, high * 1e9)
    loads = kit.hd_cell(cellgen.hd_short("ifvt_inv_1"))["loads"]
    index_2 = index.geometric(loads[0], loads[-1])
    print(f"index_1 {index_1} ns, index_2 {index_2} pF", flush=True)
    result, misses = tables.characterise(cells[0], CORNER, index_1, index_2, shape)
    assert not misses, misses
    (arc,) = result["arcs"]
    slews, loads = result["index_1"], result["index_2"]
    print(f"refined: {len(slews)} slew and {len(loads)} load points")
    assert slews[0] < SLEW * 1e9 < slews[-1] and loads[0] < LOAD * 1e12 < loads[-1]
    table = bilinear(slews, loads, arc["cell_rise"], SLEW * 1e9, LOAD * 1e12) * 1e-9

    # Time the same point with ngspice: input falls in the corner's waveform
    vdd, lead = CORNER.vdd, 1e-9
    edge = shape.pwl(lead, SLEW, 0.0, vdd, rising=False)
    step = SLEW / 2000
    lines = deck_head("ifvt_inv_1 rise at tt_125C_0v70", CORNER.temp, CORNER.process) + [
        f'.include "{ROOT / "cells" / "ifvt_inv_1.spice"}"',
        ".options reltol=1e-4",
        f"vdd vdd 0 {vdd:g}",
        f"vin a 0 pwl(0 {vdd:g} {edge})",
        "x1 a 0 0 vdd vdd y ifvt_inv_1",
        f"c1 y 0 {LOAD:.6g}",
        ".control", f"tran {step:.4g} {lead + 4 * SLEW:.6g} 0 {step:.4g}",
        f"meas tran rise_delay trig v(a) val={vdd / 2:g} fall=1 targ v(y) val={vdd / 2:g} rise=1",
        "print rise_delay", ".endc", ".end"]
    files = run_deck("\n".join(lines) + "\n", tmp_path, "grid_point")
    reference = spice.read_values(files["grid_point.out"], ["rise_delay"])["rise_delay"]
    error = table - reference
    bound = max(settings.UNSEEN_DELAY_PCT / 100 * abs(reference), settings.UNSEEN_DELAY_PS * 1e-12)
    print(f"ifvt_inv_1 rise at ({SLEW * 1e9:g} ns, {LOAD * 1e15:g} fF): table {table * 1e12:.1f} ps, "
          f"ngspice {reference * 1e12:.1f} ps, {100 * error / abs(reference):+.2f} % "
          f"(bound {bound * 1e12:.1f} ps)")
    assert abs(error) <= bound
