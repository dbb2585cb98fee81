"""Device LUT tests

Box limits, interpolation on a synthetic LUT, and the built tt LUTs against
ngspice at small Vds, at swapped source and drain, in their charges and in
the body current between body planes.
The built LUTs come from build/lut; a test that needs them fails if they
are missing. Run with
    build/venv/bin/python -m pytest -q -s tests/test_lut.py
"""
import itertools
import json
import math
import re

import numpy as np
import pytest

from conftest import NFET, PFET, deck_head, instance, run_deck
from ifvtlut import lut, settings, spice
from ifvtlut.lut import LutError, LutRangeError

# Approach each face from this bias, in the stored frame
CENTRE = {"vgs": 0.6, "vds": 0.6, "vbs": -0.3}
PAST = 1e-4      # V past a face, far beyond the box's 1e-6 step tolerance
FACES = (
    ("vgs", "Vgs", settings.VGS_MIN, -1),
    ("vgs", "Vgs", settings.VGS_MAX, +1),
    ("vds", "Vds", 0.0, -1),
    ("vds", "Vds", settings.VDS_MAX, +1),
    ("vbs", "Vbs", settings.VBS_POINTS[0], -1),
    ("vbs", "Vbs", settings.VBS_POINTS[-1], +1),
)


def lookup(table, **bias):
    values = {**CENTRE, **bias}
    return table.raw(*(np.array([values[key]]) for key in ("vgs", "vds", "vbs")))


# LUT box

@pytest.mark.parametrize("device", (NFET, PFET))
def test_lookup_on_each_face_works_and_just_past_it_raises(luts, device):
    table = lut.Lut(lut.folder(device, "tt", 25, luts))
    for key, word, face, direction in FACES:
        on_face = lookup(table, **{key: face})
        assert all(np.isfinite(value).all() and np.isfinite(grad).all()
                   for value, grad in on_face.values()), f"{word} = {face:g} V"
        past = face + direction * PAST
        with pytest.raises(LutRangeError) as caught:
            lookup(table, **{key: past})
        message = str(caught.value)
        print(f"{device} {word} face {face:g} V works; {past:.6g} V raises: {message}")
        assert device in message and f"{word} = {past:.6g} V" in message


@pytest.mark.parametrize("process", sorted(settings.LUT_TEMPS))
def test_temperature_just_outside_the_luts_raises(process):
    temps = settings.LUT_TEMPS[process]
    for face, direction in ((temps[0], -1), (temps[-1], +1)):
        assert lut.bracket(process, face) == (face, face, 0.0)
        past = face + direction * 0.1
        with pytest.raises(LutRangeError) as caught:
            lut.bracket(process, past)
        print(f"{process}: {face:g} C works; {past:g} C raises: {caught.value}")
        assert f"{past:g} C" in str(caught.value) and process in str(caught.value)


# Interpolation on a synthetic LUT

# Use dyadic axes and values so that float32 storage is exact
AXES = {
    "vgs": [-0.5, 0.25, 6],
    "vbs": [-1.0, 0.5, 4],
    "vds": [0.0, 0.0625, 0.25, 0.5, 1.0],
    "charge_vgs": [-0.5, 0.125, 11],
    "charge_vds": [0.0, 0.125, 9],
}


def axis_points(name):
    axis = AXES[name]
    if name == "vds":
        return np.array(axis)
    start, step, count = axis
    return start + step * np.arange(count)


def synthetic_arrays(seed=1):
    """Distinct values on every grid point, so each cell's eight corners differ."""
    rng = np.random.default_rng(seed)
    current = (len(axis_points("vbs")), len(axis_points("vgs")), len(axis_points("vds")))
    charge = (len(axis_points("vbs")), len(axis_points("charge_vgs")), len(axis_points("charge_vds")))
    shapes = {"ich": current, "ich_slope": current, "ib": current, "i0": current[:2],
              "qg": charge, "qd": charge, "qb": charge}
    arrays = {}
    for name, shape in shapes.items():
        size = int(np.prod(shape))
        arrays[name] = ((rng.permutation(size) - size // 2) * 0.125).reshape(shape)
    return arrays


def write_lut(folder, arrays):
    folder.mkdir(parents=True, exist_ok=True)
    meta = {"device": "nfet_test_w1_l1", "process": "tt", "temp": 25, "polarity": 1,
            "phi_t": 0.025, "current_scale": 1e-15, "junction_scale": 1e-14,
            "junction_conductance": 1e-12, **AXES}
    (folder / "axes.json").write_text(json.dumps(meta))
    for name, array in arrays.items():
        np.save(folder / f"{name}.npy", array.astype(np.float32))
    return folder


def reference(array, axes, point, slopes=None):
    """Value and gradient as a weighted sum of cell corners.

    Linear in each axis, or, where slopes are given, cubic Hermite on them
    in the second axis (Vgs).
    """
    cells, terms_of = [], []
    for position, (axis, x) in enumerate(zip(axes, point)):
        i = max(k for k in range(len(axis) - 1) if axis[k] <= x)
        width = axis[i + 1] - axis[i]
        t = (x - axis[i]) / width
        # Each term: corner offset, weight, its derivative in x, whether it weighs a slope
        if slopes is not None and position == 1:
            terms = [(0, (1 + 2 * t) * (1 - t) ** 2, 6 * t * (t - 1) / width, False),
                     (1, t * t * (3 - 2 * t), 6 * t * (1 - t) / width, False),
                     (0, width * t * (1 - t) ** 2, (1 - t) * (1 - 3 * t), True),
                     (1, width * t * t * (t - 1), t * (3 * t - 2), True)]
        else:
            terms = [(0, 1 - t, -1 / width, False), (1, t, 1 / width, False)]
        cells.append(i)
        terms_of.append(terms)
    value, grad = 0.0, np.zeros(len(axes))
    for combination in itertools.product(*terms_of):
        index = tuple(i + term[0] for i, term in zip(cells, combination))
        source = slopes if any(term[3] for term in combination) else array
        weights = [term[1] for term in combination]
        value += source[index] * math.prod(weights)
        for k in range(len(axes)):
            grad[k] += source[index] * combination[k][2] * math.prod(weights[:k] + weights[k + 1:])
    return value, grad


def query_points():
    """Off-grid points in every axis, the last interval of each axis and the top corner."""
    vgs, vds, vbs = (axis_points(name) for name in ("vgs", "vds", "vbs"))
    inner = [(-0.3125, 0.1875, -0.8125), (0.0625, 0.40625, -0.3125), (0.3, 0.7, 0.1)]
    last = [(0.5 + 0.1875, 0.3, -0.3),       # last Vgs interval
            (0.2, 0.5 + 0.3125, -0.3),       # last Vds interval
            (0.2, 0.3, 0.0 + 0.4375),        # last Vbs interval
            (0.70, 0.9, 0.3),                # last interval of every axis
            (vgs[-1], vds[-1], vbs[-1])]     # top corner of the box
    points = np.array(inner + last)
    assert ((points[:, 0] >= vgs[0]) & (points[:, 0] <= vgs[-1])).all()
    return points


def test_raw_reproduces_the_piecewise_function_of_each_array(tmp_path):
    arrays = synthetic_arrays()
    table = lut.Lut(write_lut(tmp_path / "lut", arrays))
    points = query_points()
    found = table.raw(points[:, 0], points[:, 1], points[:, 2])
    current_axes = [axis_points(name) for name in ("vbs", "vgs", "vds")]
    charge_axes = [axis_points(name) for name in ("vbs", "charge_vgs", "charge_vds")]
    worst = 0.0
    for name, array in arrays.items():
        if name == "ich_slope":
            continue
        value, grad = found[name]
        for k, (vgs, vds, vbs) in enumerate(points):
            if name == "ich":
                # Expect ich cubic in Vgs on its stored slopes
                expected, slope = reference(array, current_axes, (vbs, vgs, vds), arrays["ich_slope"])
                expected_grad = slope[[1, 2, 0]]
            elif name == "i0":
                expected, slope = reference(array, current_axes[:2], (vbs, vgs))
                # Reorder the reference's d/dvbs, d/dvgs as raw's d/dvgs, d/dvbs
                expected_grad = slope[[1, 0]]
            else:
                axes = charge_axes if name.startswith("q") else current_axes
                expected, slope = reference(array, axes, (vbs, vgs, vds))
                # Reorder the reference's d/dvbs, d/dvgs, d/dvds as raw's order
                expected_grad = slope[[1, 2, 0]]
            where = f"{name} at Vgs {vgs:g}, Vds {vds:g}, Vbs {vbs:g}"
            assert value[k] == pytest.approx(expected, rel=1e-12, abs=1e-12), where
            assert grad[:, k] == pytest.approx(expected_grad, rel=1e-12, abs=1e-9), where
            worst = max(worst, abs(value[k] - expected))
    print(f"synthetic LUT: {len(points)} points x {len(arrays) - 1} arrays, worst value error {worst:.3g}")


def test_channel_current_follows_a_cubic_in_vgs_exactly(tmp_path):
    # Store a cubic in Vgs, linear in Vds and Vbs, with its exact slopes
    vbs, vgs, vds = np.meshgrid(*(axis_points(name) for name in ("vbs", "vgs", "vds")), indexing="ij")

    def cubic(vgs, vds, vbs):
        return (2 * vgs ** 3 - vgs ** 2 + 0.5 * vgs + 1) * (1 + 0.5 * vds) + 0.25 * vbs

    def cubic_slope(vgs, vds, vbs):
        return (6 * vgs ** 2 - 2 * vgs + 0.5) * (1 + 0.5 * vds)
    arrays = {**synthetic_arrays(), "ich": cubic(vgs, vds, vbs), "ich_slope": cubic_slope(vgs, vds, vbs)}
    table = lut.Lut(write_lut(tmp_path / "lut", arrays))
    points = query_points()
    value, grad = table.raw(*points.T)["ich"]
    expected = cubic(*points.T)
    expected_grad = [cubic_slope(*points.T), (2 * points[:, 0] ** 3 - points[:, 0] ** 2
                                              + 0.5 * points[:, 0] + 1) * 0.5, np.full(len(points), 0.25)]
    # Allow float32 storage of values near 1
    assert value == pytest.approx(expected, rel=1e-6)
    for row in range(3):
        assert grad[row] == pytest.approx(expected_grad[row], rel=1e-5, abs=1e-5), row
    print(f"cubic in Vgs at {len(points)} points: worst value error {np.abs(value - expected).max():.3g}")


def _missing_axes(folder):
    (folder / "axes.json").unlink()


def _garbled_axes(folder):
    (folder / "axes.json").write_text('{"device": "nfet_test_w1_l1", "vgs": [')


def _axes_without_vds(folder):
    meta = json.loads((folder / "axes.json").read_text())
    del meta["vds"]
    (folder / "axes.json").write_text(json.dumps(meta))


def _axes_without(key):
    def damage(folder):
        meta = json.loads((folder / "axes.json").read_text())
        del meta[key]
        (folder / "axes.json").write_text(json.dumps(meta))
    return damage


def _garbled_array(folder):
    (folder / "ich.npy").write_bytes(b"not an array, written over ich.npy" * 8)


def _array_cut_short(folder):
    data = (folder / "qd.npy").read_bytes()
    (folder / "qd.npy").write_bytes(data[: len(data) // 2])


def _charge_array_of_wrong_shape(folder):
    np.save(folder / "qg.npy", np.zeros((4, 11, 5), dtype=np.float32))


def _junction_array_of_wrong_shape(folder):
    np.save(folder / "i0.npy", np.zeros((4, 5), dtype=np.float32))


def _charge_array_larger_than_its_axes(folder):
    # Keep every flat index in range, so that a lookup reads wrong values silently
    np.save(folder / "qb.npy", np.zeros((4, 12, 9), dtype=np.float32))


DAMAGE = {"axes.json missing": _missing_axes,
          "axes.json garbled": _garbled_axes,
          "axes.json without vds": _axes_without_vds,
          "axes.json without junction_scale": _axes_without("junction_scale"),
          "axes.json without junction_conductance": _axes_without("junction_conductance"),
          "ich.npy garbled": _garbled_array,
          "qd.npy cut short": _array_cut_short,
          "qg.npy of the wrong shape": _charge_array_of_wrong_shape,
          "i0.npy of the wrong shape": _junction_array_of_wrong_shape,
          "qb.npy larger than its axes": _charge_array_larger_than_its_axes}
DAMAGE.update({f"{name}.npy missing": (lambda folder, name=name: (folder / f"{name}.npy").unlink())
               for name in lut.ARRAYS})


@pytest.mark.parametrize("damage", sorted(DAMAGE))
def test_a_damaged_lut_raises_luterror(tmp_path, damage):
    folder = write_lut(tmp_path / "lut", synthetic_arrays())
    DAMAGE[damage](folder)
    points = query_points()
    # Accept the error when the LUT opens or at its first lookup
    with pytest.raises(LutError) as caught:
        lut.Lut(folder).raw(points[:, 0], points[:, 1], points[:, 2])
    print(f"{damage}: {caught.value}")


@pytest.mark.parametrize("key", ("junction_scale", "junction_conductance"))
def test_a_lut_without_the_junction_form_fails_to_open(tmp_path, key):
    folder = write_lut(tmp_path / "lut", synthetic_arrays())
    _axes_without(key)(folder)
    with pytest.raises(LutError) as caught:
        lut.Lut(folder)
    message = str(caught.value)
    print(f"axes.json without {key}: {message}")
    assert key in message and str(folder / "axes.json") in message


# Junction form on a synthetic LUT

def test_forward_adds_the_gmin_share_to_the_junction_parts(tmp_path):
    arrays = synthetic_arrays()
    # Keep the transformed values small, so that sinh stays near its linear part
    arrays = {name: array / 16 if name in ("ich", "ib", "i0") else array
              for name, array in arrays.items()}
    write_lut(lut.folder("nfet_test_w1_l1", "tt", 25, tmp_path), arrays)
    model = lut.DeviceModel("nfet_test_w1_l1", "tt", 25, tmp_path)
    points = query_points()[:-1]
    vgs, vds, vbs = points.T
    found = model.forward(vgs, vds, vbs)
    raw = model.luts[0][0].raw(vgs, vds, vbs)
    phi = float(lut.thermal_voltage(25))
    channel = 1e-15 * np.sinh(raw["ich"][0]) * -np.expm1(-vds / phi)
    body = 1e-14 * np.sinh(raw["ib"][0]) + 1e-12 * (2 * vbs - vds)
    drain = channel + 1e-14 * np.sinh(raw["i0"][0]) - 1e-12 * vbs
    assert found.body == pytest.approx(body, rel=1e-12, abs=1e-27)
    assert found.drain == pytest.approx(drain, rel=1e-12, abs=1e-27)
    # Check each gradient against a central difference inside its grid cell
    step = 1e-7
    worst = 0.0
    for row, shift in enumerate(np.eye(3)):
        upper = model.forward(*(points + step * shift).T)
        lower = model.forward(*(points - step * shift).T)
        for name, grad in (("drain", found.drain_grad), ("body", found.body_grad)):
            difference = (getattr(upper, name) - getattr(lower, name)) / (2 * step)
            assert grad[row] == pytest.approx(difference, rel=1e-5, abs=1e-20), (name, row)
            worst = max(worst, np.abs(grad[row] - difference).max())
    print(f"synthetic LUT: drain and body at {len(points)} points equal their junction form; "
          f"gradients within {worst:.3g} A/V of central differences")


# Drain current against ngspice

def drain_current_failures(luts, tmp_path, name, points, bound=0.01):
    """LUT drain current against ngspice's at (device, Vgs, Vds, Vbs) points, stored frame.

    Prints each point and returns those whose relative error passes bound.
    """
    lines = deck_head(f"Drain current, {name}", 25)
    found = []
    for k, (device, vgs, vds, vbs) in enumerate(points):
        model = lut.DeviceModel(device, "tt", 25, luts)
        sign = model.polarity
        currents, _, _, _ = model.terminals(np.array([sign * vds]), np.array([sign * vgs]),
                                            np.zeros(1), np.array([sign * vbs]))
        found.append(currents[0, 0])
        lines += [f"vd{k} d{k} 0 dc {sign * vds:g}", f"vg{k} g{k} 0 dc {sign * vgs:g}",
                  f"vb{k} b{k} 0 dc {sign * vbs:g}",
                  instance(device, f"x{k}", f"d{k}", f"g{k}", "0", f"b{k}")]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i(vd{k})" for k in range(len(points))] + [".endc", ".end"]
    files = run_deck("\n".join(lines) + "\n", tmp_path, name)
    values = spice.read_values(files[f"{name}.out"], [f"i(vd{k})" for k in range(len(points))])
    failed = []
    for k, (device, vgs, vds, vbs) in enumerate(points):
        # Negate the source current to get the current into the drain
        expected = -values[f"i(vd{k})"]
        error = found[k] / expected - 1
        print(f"{device} Vgs {vgs:g}, Vds {vds * 1e3:g} mV, Vbs {vbs:g} V: LUT {found[k]:.5e} A, "
              f"ngspice {expected:.5e} A, {100 * error:+.3f} %")
        if abs(error) > bound:
            failed.append((device, vgs, vds, vbs, error))
    return failed


def test_small_vds_drain_current_matches_ngspice(luts, tmp_path):
    points = [(device, vgs, vds, 0.0) for device in (NFET, PFET) for vgs in (0.3, 1.2)
              for vds in (0.002, 0.005, 0.008)]
    failed = drain_current_failures(luts, tmp_path, "small_vds", points)
    assert not failed, f"outside 1 %: {failed}"


def test_drain_current_between_vgs_lines_matches_ngspice(luts, tmp_path):
    # Put Vgs midway between the two grid lines around each target
    step = settings.VGS_STEP

    def midway(target):
        return round(settings.VGS_MIN + step * (math.floor((target - settings.VGS_MIN) / step) + 0.5), 4)
    points = [(device, midway(target), vds, vbs)
              for device in (NFET, PFET)
              for target, vds, vbs in ((0.31, 0.055, 0.0), (0.51, 0.437, 0.0), (0.61, 1.234, -0.3),
                                       (0.71, 0.905, 0.0), (1.11, 1.5, 0.0), (1.71, 0.205, -0.3))]
    failed = drain_current_failures(luts, tmp_path, "between_vgs", points)
    assert not failed, f"outside 1 %: {failed}"


def test_drain_current_between_vds_lines_matches_ngspice(luts, tmp_path):
    # Put Vds midway between two lines of the fine (10 mV) and the coarse (20 mV) part
    fine, coarse = settings.VDS_FINE_STEP, settings.VDS_STEP
    middles = [round(fine * k + fine / 2, 4) for k in (1, 3, 9)]
    middles += [round(settings.VDS_FINE_MAX + coarse * k + coarse / 2, 4) for k in (1, 7, 25, 56)]
    points = [(device, vgs, vds, vbs) for device in (NFET, PFET)
              for vgs, vbs in ((0.45, 0.0), (0.71, -0.3), (1.13, 0.0), (1.79, -0.3))
              for vds in middles]
    failed = drain_current_failures(luts, tmp_path, "between_vds", points)
    assert not failed, f"outside 1 %: {failed}"



# Body current between body planes against ngspice

# The forward diode current grows by about e^15 from the 0 to the 0.3 V
# plane at -40 C, which interpolation between the two does not follow
FORWARD_MISS = ("listed miss: body current at Vbs +0.15 V, -40 C, LUT 2.411e-12 A against ngspice "
                "4.974e-12 A (0.485 of it)")
# Stored-frame (device, temperature, Vgs, Vds, Vbs) between the 0.3 V Vbs
# planes, where gmin's share of the junction currents matters at -40 C
BODY_POINTS = (
    # Take X1 of ifvt_nand3_1 at C's 50 % point (tt_n40C_0v50, A = B = 1) at Vbs -0.1 V
    pytest.param(NFET, -40, 0.37, 0.02, -0.10, id="nfet X1 of nand3"),
    # Take X3 there, midway between the 0 and -0.3 V planes
    pytest.param(NFET, -40, 0.35, 0.13, -0.15, id="nfet X3 of nand3"),
    pytest.param(NFET, -40, 0.30, 0.30, -0.45, id="nfet deeper"),
    pytest.param(PFET, -40, 0.35, 0.05, -0.15, id="pfet"),
    pytest.param(NFET, 125, 0.37, 0.02, -0.10, id="nfet hot"),
    pytest.param(NFET, -40, 0.37, 0.02, 0.15, id="nfet forward", marks=pytest.mark.xfail(
        strict=True, reason=FORWARD_MISS)),
)


@pytest.mark.parametrize("device, temp, vgs, vds, vbs", BODY_POINTS)
def test_body_current_between_vbs_planes_matches_ngspice(luts, tmp_path, device, temp, vgs, vds, vbs):
    model = lut.DeviceModel(device, "tt", temp, luts)
    sign = model.polarity
    currents, _, _, _ = model.terminals(np.array([sign * vds]), np.array([sign * vgs]),
                                        np.zeros(1), np.array([sign * vbs]))
    body = currents[3, 0]
    lines = deck_head(f"Body current of {device} at {temp} C", temp)
    lines += [f"vd d 0 dc {sign * vds:g}", f"vg g 0 dc {sign * vgs:g}", f"vb b 0 dc {sign * vbs:g}",
              instance(device, "x1", "d", "g", "0", "b"),
              ".control", "set num_threads=1", "op", "print i(vb)", ".endc", ".end"]
    files = run_deck("\n".join(lines) + "\n", tmp_path, "body")
    # Negate the source current to get the current into the body
    expected = -spice.read_values(files["body.out"], ["i(vb)"])["i(vb)"]
    ratio = body / expected
    print(f"{device} at {temp} C, Vgs {vgs:g}, Vds {vds:g}, Vbs {vbs:+g} V (stored frame): body "
          f"current LUT {sign * body:.4e} A, ngspice {sign * expected:.4e} A, ratio {ratio:.3f}")
    assert abs(ratio - 1) <= 0.20

# Charges against ngspice's AC capacitances

FREQUENCY = 1e6


def test_charge_jacobian_matches_ac_capacitance(luts, tmp_path):
    # Place points off every charge grid line (Vgs 25 mV, Vds 10 mV and Vbs 0.3 V steps)
    points = [(NFET, 1.012, 0.437, -0.15),     # strong inversion
              (NFET, 0.513, 1.234, -0.45),     # moderate inversion, saturated
              (NFET, 0.237, 0.0535, -0.75),    # subthreshold, near Vds = 0
              (PFET, 0.887, 0.662, -0.35)]
    lines = deck_head("Small-signal capacitances at 1 MHz", 25)
    found = []
    for k, (device, vgs, vds, vbs) in enumerate(points):
        model = lut.DeviceModel(device, "tt", 25, luts)
        sign = model.polarity
        _, _, _, charge_jacobian = model.terminals(np.array([sign * vds]), np.array([sign * vgs]),
                                         np.zeros(1), np.array([sign * vbs]))
        found.append((charge_jacobian[0, 0, 0], charge_jacobian[1, 1, 0]))
        # Drive one copy with AC on the drain and one with AC on the gate
        for terminal in ("d", "g"):
            drain_ac = " ac 1" if terminal == "d" else ""
            gate_ac = " ac 1" if terminal == "g" else ""
            name = f"{terminal}{k}"
            lines += [f"vd{name} nd{name} 0 dc {sign * vds:g}{drain_ac}",
                      f"vg{name} ng{name} 0 dc {sign * vgs:g}{gate_ac}",
                      f"vb{name} nb{name} 0 dc {sign * vbs:g}",
                      instance(device, f"x{name}", f"nd{name}", f"ng{name}", "0", f"nb{name}")]
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for k in range(len(points)):
        # Negate the source current to get the current into the terminal
        lines += [f"let cdd{k} = -imag(i(vdd{k})) / (2 * pi * {FREQUENCY:g})",
                  f"let cgg{k} = -imag(i(vgg{k})) / (2 * pi * {FREQUENCY:g})",
                  f"print cdd{k} cgg{k}"]
    lines += [".endc", ".end"]
    files = run_deck("\n".join(lines) + "\n", tmp_path, "capacitance")
    names = [f"{kind}{k}" for k in range(len(points)) for kind in ("cdd", "cgg")]
    values = spice.read_values(files["capacitance.out"], names)
    failed = []
    for k, (device, vgs, vds, vbs) in enumerate(points):
        for position, kind in enumerate(("cdd", "cgg")):
            expected, from_lut = values[f"{kind}{k}"], found[k][position]
            error = from_lut / expected - 1
            print(f"{device} Vgs {vgs:g}, Vds {vds:g}, Vbs {vbs:g} V: {kind} LUT "
                  f"{from_lut * 1e15:.4f} fF, ngspice {expected * 1e15:.4f} fF, {100 * error:+.2f} %")
            if abs(error) > 0.03:
                failed.append((device, vgs, vds, vbs, kind, error))
    assert not failed, f"outside 3 %: {failed}"


# Swapped source and drain against ngspice

def test_terminal_currents_match_ngspice_in_both_directions(luts, tmp_path):
    # Choose real-frame (Vd, Vg, Vs, Vb) that map onto the LUT's Vds and Vbs lines in the stored frame
    points = [(NFET, "reverse", (0.3, 1.5, 0.9, 0.0)),     # stored 1.2, 0.6, -0.3 from D
              (NFET, "forward", (1.1, 0.9, 0.2, -0.4)),    # stored 0.7, 0.9, -0.6
              (PFET, "reverse", (1.5, 0.0, 0.6, 1.8)),     # stored 1.5, 0.9, -0.3 from D
              (PFET, "forward", (0.4, 0.2, 1.6, 1.9))]     # stored 1.4, 1.2, -0.3
    lines = deck_head("Terminal currents in both directions", 25)
    found = []
    for k, (device, direction, bias) in enumerate(points):
        model = lut.DeviceModel(device, "tt", 25, luts)
        vds = model.polarity * (bias[0] - bias[2])
        assert (vds < 0) == (direction == "reverse"), f"point {k} has Vds {vds:g} V"
        currents, _, _, _ = model.terminals(*(np.array([value]) for value in bias))
        found.append(currents[:, 0])
        lines += [f"v{terminal}{k} {terminal}{k} 0 dc {value:g}"
                  for terminal, value in zip("dgsb", bias)]
        lines.append(instance(device, f"x{k}", f"d{k}", f"g{k}", f"s{k}", f"b{k}"))
    names = [f"i(v{terminal}{k})" for k in range(len(points)) for terminal in "dgsb"]
    lines += [".control", "set num_threads=1", "op"] + [f"print {name}" for name in names]
    lines += [".endc", ".end"]
    files = run_deck("\n".join(lines) + "\n", tmp_path, "directions")
    values = spice.read_values(files["directions.out"], names)
    failed = []
    for k, (device, direction, bias) in enumerate(points):
        for position, terminal in enumerate("dgsb"):
            expected = -values[f"i(v{terminal}{k})"]
            from_lut = found[k][position]
            print(f"{device} {direction} {bias}: I{terminal} LUT {from_lut:+.5e} A, "
                  f"ngspice {expected:+.5e} A")
            if abs(from_lut - expected) > 0.01 * abs(expected):
                failed.append((device, direction, terminal, from_lut, expected))
    assert not failed, f"outside 1 %: {failed}"


# Temperature interpolation

def test_bracket_weighs_in_inverse_temperature_in_every_interval():
    temps = lut.lut_temps("tt")
    for low, high in zip(temps[:-1], temps[1:]):
        temp = low + 0.37 * (high - low)
        found_low, found_high, weight = lut.bracket("tt", temp)
        expected = (1 / (temp + 273.15) - 1 / (low + 273.15)) / (1 / (high + 273.15) - 1 / (low + 273.15))
        print(f"{temp:.2f} C between {low} and {high} C: weight {weight:.6f}")
        assert (found_low, found_high) == (low, high)
        assert weight == pytest.approx(expected, rel=1e-12)
        # Check that 1/T weighs differently from T, so a swap to T would show
        assert abs(weight - 0.37) > 1e-4
    for temp in temps:
        assert lut.bracket("tt", temp) == (temp, temp, 0.0)


# Sweep sessions by body bias plane

def test_plane_groups_hold_every_plane_once_with_forward_planes_alone():
    from ifvtlut import sweep
    groups = sweep.plane_groups()
    vbs = settings.VBS_POINTS
    print(f"sweep sessions: {[[vbs[k] for k in group] for group in groups]} V")
    assert sorted(k for group in groups for k in group) == list(range(len(vbs)))
    assert 0 in groups[0]
    for group in groups[1:]:
        assert len(group) == 1 and vbs[group[0]] > settings.VBS_SHARED_MAX
    assert all(vbs[k] <= settings.VBS_SHARED_MAX for k in groups[0])


def test_a_session_deck_holds_only_its_planes_and_the_vbs_ramp_only_with_plane_0():
    from ifvtlut import sweep
    device = sweep.parse_device(NFET)
    groups = sweep.plane_groups()
    for group in groups:
        text = sweep.deck(device, "tt", 25, group)
        present = sorted(int(k) for k in re.findall(r"^x(\d+) ", text, flags=re.MULTILINE))
        print(f"session with planes {list(group)}: instances {present}, "
              f"Vbs ramp {'yes' if 'ramp_vbs.raw' in text else 'no'}")
        assert present == sorted(group)
        assert ("write ramp_vbs.raw" in text) == (0 in group)


@pytest.mark.parametrize("damage", ("plane missing", "plane twice"))
def test_build_refuses_sessions_that_miss_or_repeat_a_plane(tmp_path, damage):
    from ifvtlut import sweep
    groups = sweep.plane_groups()
    if damage == "plane missing":
        sessions = [(groups[0], {})]
    else:
        sessions = [(group, {}) for group in groups] + [((groups[0][0],), {})]
    with pytest.raises(LutError, match="sweep sessions hold planes") as caught:
        lut.build(sweep.parse_device(NFET), "tt", 25, sessions, out_root=tmp_path)
    print(f"{damage}: {caught.value}")
