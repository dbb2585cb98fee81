"""Device LUTs: build, store and interpolate"""
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import settings, spice, sweep

BOLTZMANN_OVER_Q = 8.617333262e-5
LUT_ROOT = Path("build/lut")
ARRAYS = ("ich", "ich_slope", "i0", "ib", "qg", "qd", "qb")


class LutError(RuntimeError):
    """A LUT that is missing, inconsistent or could not be built."""


class LutRangeError(LutError):
    """A lookup outside the LUT box."""


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (np.asarray(temp, dtype=float) + 273.15)


def folder(device_name, process, temp, root=LUT_ROOT):
    return Path(root) / process / device_name / f"T{temp:g}"


# ---------------------------------------------------------------- building

def _cumulative_trapezoid(time, current):
    """Charge from current by the trapezoidal rule over ngspice's time points."""
    steps = 0.5 * (current[1:] + current[:-1]) * np.diff(time)
    return np.concatenate([[0.0], np.cumsum(steps)])


def _displacement(vectors, plane, device):
    """Terminal currents less conduction currents (D, G, B), stored frame."""
    sign = device.polarity
    model = f"@m.x{plane}.m{device.instance_model}"

    def output(name):
        key = f"i({model}[{name}])"
        if key not in vectors:
            raise LutError(f"{device.name}: ngspice output lacks {key}")
        return vectors[key]

    # Conduction current per terminal from BSIM4's own outputs
    conduction_d = output("id") - output("ibd") + output("isub") + output("igidl")
    conduction_b = (output("ibd") + output("ibs") - output("isub") - output("igidl")
                    - output("igisl"))
    drain = -sign * vectors[f"i(ed{plane})"] - conduction_d
    gate = -sign * vectors[f"i(eg{plane})"]
    body = -sign * vectors[f"i(vb{plane})"] - conduction_b
    terminal = np.maximum(np.abs(vectors[f"i(ed{plane})"]), np.abs(vectors[f"i(vb{plane})"]))
    return np.stack([drain, gate, body]), terminal


def _check_start(displacement, terminal, label):
    """Check the conduction-current sum at the ramp's DC start point.

    At t = 0 the circuit sits at its operating point, so each terminal's
    current must equal its conduction current. A ramp that starts at the
    top of its range tests the high-field terms (isub, GIDL) too. The hold
    at a ramp's end is not used: ngspice's trapezoidal currents ring there,
    although their integral, the charge, is exact.
    """
    residual = np.abs(displacement[:, 0]).max()
    # Allow ngspice's own relative tolerance (reltol = 1e-5) on the largest current
    bound = 1e-15 + 1e-5 * terminal[0]
    if residual > bound:
        raise LutError(f"{label}: terminal and conduction currents differ by {residual:.3g} A "
                       f"at the DC start (bound {bound:.3g} A); the conduction sum is incomplete")


def _ramp_charges(plot, plane, device, start, sample_values, label):
    """Charge (D, G, B) at each sampled ramp value, relative to the ramp start."""
    vectors = plot["vectors"]
    time = vectors["time"]
    displacement, terminal = _displacement(vectors, plane, device)
    _check_start(displacement, terminal, label)
    charge = np.stack([_cumulative_trapezoid(time, row) for row in displacement])
    sample_times = settings.RAMP_LEAD + np.abs(np.asarray(sample_values) - start) / settings.RAMP_RATE
    if sample_times[-1] > time[-1] or sample_times[0] < time[0]:
        raise LutError(f"{label}: ramp ends before its last sample")
    return np.stack([np.interp(sample_times, time, row) for row in charge])


def _check_conductance(junction, at_zero, vbs, vgs, label):
    """Check that gmin's share is what the deepest reverse plane shows.

    At Vgs = 0 and Vds = 0 the drain current on that plane is the junction's
    reverse current and gmin's share, so a deck or ngspice with another gmin
    leaves a residual that is large against the share.
    """
    column = int(np.argmin(np.abs(vgs)))
    share = settings.JUNCTION_CONDUCTANCE * abs(vbs[0])
    residual = abs(junction[0, column])
    if residual > 0.1 * share:
        raise LutError(f"{label}: drain current {at_zero[0, column]:.4g} A at Vbs = {vbs[0]:g} V, "
                       f"Vgs = 0 and Vds = 0 leaves {residual:.3g} A beside the gmin share of "
                       f"{share:.3g} A; ngspice's gmin is not settings.JUNCTION_CONDUCTANCE")


def _session_of(sessions, plane, label):
    """The raw files of the session that swept one plane."""
    for planes, files in sessions:
        if plane in planes:
            return files
    raise LutError(f"{label}: no sweep session holds plane {plane}")


def build(device, process, temp, sessions, out_root=LUT_ROOT):
    """Turn one device's sweep sessions into LUT arrays under out_root.

    sessions is [(planes, {file name: path})], as sweep.run returns it.
    """
    grid = sweep.axes()
    sign = device.polarity
    label = f"{device.name} at {process}, {temp:g} C"
    phi = float(thermal_voltage(temp))
    n_vbs, n_vgs = len(grid["vbs"]), len(grid["vgs"])
    covered = sorted(plane for planes, _ in sessions for plane in planes)
    if covered != list(range(n_vbs)):
        raise LutError(f"{label}: sweep sessions hold planes {covered}, expected 0 to {n_vbs - 1} "
                       f"once each")

    # Read DC terminal currents, Vds inner and Vgs outer, one plot a Vds segment
    segments = sweep.vds_segments()
    vectors = {}
    for _, files in sessions:
        main = spice.read_raw(files["dc.raw"])
        if len(main) != len(segments):
            raise LutError(f"{label}: dc.raw holds {len(main)} plots, expected {len(segments)}")
        parts_of = {}
        for plot, segment in zip(main, segments):
            sweep_values = plot["vectors"].get("v(v-sweep)")
            if sweep_values is None or len(sweep_values) != n_vgs * len(segment):
                raise LutError(f"{label}: dc.raw plot has "
                               f"{0 if sweep_values is None else len(sweep_values)} points, "
                               f"expected {n_vgs * len(segment)}")
            if not np.allclose(sweep_values[:len(segment)], segment, atol=1e-9):
                raise LutError(f"{label}: dc.raw inner sweep is not the Vds grid")
            for name, values in plot["vectors"].items():
                parts_of.setdefault(name, []).append(np.asarray(values).reshape(n_vgs, len(segment)))
        # Join the segments along Vds, each row one Vgs
        vectors.update({name: np.concatenate(parts, axis=1).reshape(-1)
                        for name, parts in parts_of.items() if len(parts) == len(segments)})
    small_of = {}
    for planes, files in sessions:
        small = spice.read_raw(files["dc_small.raw"])
        if len(small) != len(settings.VDS_EXTRA):
            raise LutError(f"{label}: dc_small.raw holds {len(small)} plots, "
                           f"expected {len(settings.VDS_EXTRA)}")
        small_of.update({plane: small for plane in planes})
    n_main = len(grid["vds_main"])
    vds = grid["vds"]
    drain = np.empty((n_vbs, n_vgs, len(vds)))
    body = np.empty_like(drain)
    main_columns = np.searchsorted(vds, grid["vds_main"])
    for plane in range(n_vbs):
        for name in (f"i(ed{plane})", f"i(eg{plane})", f"i(vb{plane})"):
            if name not in vectors:
                raise LutError(f"{label}: dc.raw lacks {name}")
        drain[plane][:, main_columns] = -sign * vectors[f"i(ed{plane})"].reshape(n_vgs, n_main)
        body[plane][:, main_columns] = -sign * vectors[f"i(vb{plane})"].reshape(n_vgs, n_main)
        gate = np.abs(vectors[f"i(eg{plane})"]).max()
        if gate > 1e-21:
            raise LutError(f"{label}: gate current {gate:.3g} A; the LUT has no gate current")
        for extra, plot in zip(settings.VDS_EXTRA, small_of[plane]):
            column = int(np.searchsorted(vds, extra))
            values = plot["vectors"]
            if f"i(ed{plane})" not in values or len(values[f"i(ed{plane})"]) != n_vgs:
                raise LutError(f"{label}: dc_small.raw plot lacks plane {plane} or has the wrong "
                               f"length")
            drain[plane][:, column] = -sign * values[f"i(ed{plane})"]
            body[plane][:, column] = -sign * values[f"i(vb{plane})"]
    if not (np.isfinite(drain).all() and np.isfinite(body).all()):
        raise LutError(f"{label}: non-finite current in ngspice output")

    # Split the junction part off and normalise the channel part
    scale = settings.CURRENT_SCALE
    at_zero = drain[:, :, 0]
    channel = drain - at_zero[:, :, None]
    factor = -np.expm1(-vds / phi)
    with np.errstate(divide="ignore", invalid="ignore"):
        ich = np.arcsinh(channel / factor / scale)
    ich[:, :, 0] = ich[:, :, 1]
    # Store the slopes of a natural spline along Vgs, which the lookup follows
    # between Vgs lines
    ich_slope = CubicSpline(grid["vgs"], ich, axis=1, bc_type="natural")(grid["vgs"], 1)
    # Take gmin's linear share out of the junction parts, and normalise the rest
    junction_scale = settings.JUNCTION_SCALE
    conductance = settings.JUNCTION_CONDUCTANCE
    vbs_grid = grid["vbs"]
    junction = at_zero + conductance * vbs_grid[:, None]
    _check_conductance(junction, at_zero, vbs_grid, grid["vgs"], label)
    i0 = np.arcsinh(junction / junction_scale)
    body_linear = conductance * (2 * vbs_grid[:, None, None] - vds[None, None, :])
    ib = np.arcsinh((body - body_linear) / junction_scale)

    # Integrate charges: the Vbs ramp ties the planes, Vgs ramps tie each plane
    charge_vgs, charge_vds = grid["charge_vgs"], grid["charge_vds"]
    ramps_of = {}
    for planes, files in sessions:
        ramp_vgs = spice.read_raw(files["ramp_vgs.raw"])
        ramp_vds = spice.read_raw(files["ramp_vds.raw"])
        if len(ramp_vgs) != 1 or len(ramp_vds) != len(charge_vgs):
            raise LutError(f"{label}: ramp files hold {len(ramp_vgs)}, {len(ramp_vds)} plots, "
                           f"expected 1, {len(charge_vgs)}")
        ramps_of.update({plane: (ramp_vgs, ramp_vds) for plane in planes})
    ramp_vbs = spice.read_raw(_session_of(sessions, 0, label)["ramp_vbs.raw"])
    if len(ramp_vbs) != 1:
        raise LutError(f"{label}: ramp_vbs.raw holds {len(ramp_vbs)} plots, expected 1")
    # Charge is zero at (lowest Vgs, Vds = 0, lowest Vbs), where Qd = Qs
    plane_start = _ramp_charges(ramp_vbs[0], 0, device, grid["vbs"][0], grid["vbs"],
                                f"{label} Vbs ramp")           # (3, n_vbs)
    charges = np.empty((3, n_vbs, len(charge_vgs), len(charge_vds)))
    for plane in range(n_vbs):
        ramp_vgs, ramp_vds = ramps_of[plane]
        gate_start = plane_start[:, plane][:, None] + _ramp_charges(
            ramp_vgs[0], plane, device, settings.VGS_MIN, charge_vgs,
            f"{label} Vgs ramp, plane {plane}")
        # Vds ramps run downward from the top, so anchor each at Vds = 0
        for column, plot in enumerate(ramp_vds):
            relative = _ramp_charges(plot, plane, device, settings.VDS_MAX, charge_vds,
                                     f"{label} Vds ramp, plane {plane}, Vgs {charge_vgs[column]:g}")
            charges[:, plane, column, :] = (gate_start[:, column][:, None]
                                            + relative - relative[:, :1])
    if not np.isfinite(charges).all():
        raise LutError(f"{label}: non-finite charge")

    # Store float32 arrays and the axes
    out = folder(device.name, process, temp, out_root)
    out.mkdir(parents=True, exist_ok=True)
    arrays = {"ich": ich, "ich_slope": ich_slope, "i0": i0, "ib": ib,
              "qd": charges[0], "qg": charges[1], "qb": charges[2]}
    # Replace each file whole, since other workers may hold the old one memory-mapped
    for name, array in arrays.items():
        partial = out / f"{name}.partial.npy"
        np.save(partial, array.astype(np.float32))
        partial.replace(out / f"{name}.npy")
    meta = {"device": device.name, "process": process, "temp": temp, "polarity": sign,
            "phi_t": phi, "current_scale": scale, "junction_scale": junction_scale,
            "junction_conductance": conductance,
            "vgs": [float(grid["vgs"][0]), settings.VGS_STEP, n_vgs],
            "vbs": [float(grid["vbs"][0]), float(grid["vbs"][1] - grid["vbs"][0]), n_vbs],
            "vds": [float(v) for v in vds],
            "charge_vgs": [float(charge_vgs[0]), settings.CHARGE_VGS_STEP, len(charge_vgs)],
            "charge_vds": [float(charge_vds[0]), settings.CHARGE_VDS_STEP, len(charge_vds)]}
    partial = out / "axes.partial.json"
    partial.write_text(json.dumps(meta, indent=1))
    partial.replace(out / "axes.json")
    return out


# ------------------------------------------------------------- interpolation

def _uniform(values, axis, name, label):
    """Cell index and fraction on a uniform axis [start, step, count]."""
    start, step, count = axis
    position = (values - start) / step
    low_limit, high_limit = -1e-6, count - 1 + 1e-6
    outside = (position < low_limit) | (position > high_limit) | ~np.isfinite(position)
    if outside.any():
        bad = np.flatnonzero(outside)[0]
        raise LutRangeError(f"{label}: {name} = {values[bad]:.6g} V outside "
                            f"[{start:g}, {start + step * (count - 1):g}] V")
    index = np.clip(np.floor(position).astype(np.int64), 0, count - 2)
    return index, position - index, 1.0 / step


def _nonuniform(values, axis, name, label):
    if (values < axis[0] - 1e-9).any() or (values > axis[-1] + 1e-9).any() or \
            not np.isfinite(values).all():
        bad = np.flatnonzero((values < axis[0] - 1e-9) | (values > axis[-1] + 1e-9)
                             | ~np.isfinite(values))[0]
        raise LutRangeError(f"{label}: {name} = {values[bad]:.6g} V outside "
                            f"[{axis[0]:g}, {axis[-1]:g}] V")
    index = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, len(axis) - 2)
    width = axis[index + 1] - axis[index]
    return index, (values - axis[index]) / width, 1.0 / width


def _trilinear(flat, shape, located):
    """Value and gradient (d/dvgs, d/dvds, d/dvbs) of a (vbs, vgs, vds) array."""
    (ib, fb, sb), (ig, fg, sg), (jd, fd, sd) = located
    n_g, n_d = shape[1], shape[2]
    base = (ib * n_g + ig) * n_d + jd
    c000 = flat[base]
    c001 = flat[base + 1]
    c010 = flat[base + n_d]
    c011 = flat[base + n_d + 1]
    c100 = flat[base + n_g * n_d]
    c101 = flat[base + n_g * n_d + 1]
    c110 = flat[base + n_g * n_d + n_d]
    c111 = flat[base + n_g * n_d + n_d + 1]
    # Interpolate along Vds, then Vgs, then Vbs
    c00 = c000 + (c001 - c000) * fd
    c01 = c010 + (c011 - c010) * fd
    c10 = c100 + (c101 - c100) * fd
    c11 = c110 + (c111 - c110) * fd
    c0 = c00 + (c01 - c00) * fg
    c1 = c10 + (c11 - c10) * fg
    value = c0 + (c1 - c0) * fb
    d_vbs = (c1 - c0) * sb
    d_vgs = ((c01 - c00) * (1 - fb) + (c11 - c10) * fb) * sg
    e0 = (c001 - c000) + ((c011 - c010) - (c001 - c000)) * fg
    e1 = (c101 - c100) + ((c111 - c110) - (c101 - c100)) * fg
    d_vds = (e0 + (e1 - e0) * fb) * sd
    return value, np.stack([d_vgs, d_vds, d_vbs])


def _cubic_in_vgs(flat, slope_flat, shape, located):
    """Value and gradient (d/dvgs, d/dvds, d/dvbs) of a (vbs, vgs, vds) array.

    Cubic Hermite in Vgs on the array's stored slopes, linear in Vds and
    Vbs. Every corner value is taken to float64 first, as the kernel does.
    """
    (ib, fb, sb), (ig, fg, sg), (jd, fd, sd) = located
    n_g, n_d = shape[1], shape[2]
    step = 1.0 / sg
    t = fg
    # Take the Hermite basis in Vgs and its derivative in t
    h00, h10 = (1 + 2 * t) * (1 - t) * (1 - t), t * (1 - t) * (1 - t)
    h01, h11 = t * t * (3 - 2 * t), t * t * (t - 1)
    d00, d10 = 6 * t * (t - 1), (1 - t) * (1 - 3 * t)
    d01, d11 = 6 * t * (1 - t), t * (3 * t - 2)
    sides = []
    for b in (0, 1):
        base = ((ib + b) * n_g + ig) * n_d + jd
        ends = []
        for table in (flat, slope_flat):
            low, low_next = table[base].astype(float), table[base + 1].astype(float)
            high, high_next = table[base + n_d].astype(float), table[base + n_d + 1].astype(float)
            # Interpolate along Vds at both Vgs lines, and keep the Vds differences
            ends.append((low + (low_next - low) * fd, high + (high_next - high) * fd,
                         low_next - low, high_next - high))
        (p0, p1, dp0, dp1), (q0, q1, dq0, dq1) = ends
        value = h00 * p0 + h01 * p1 + step * (h10 * q0 + h11 * q1)
        d_vgs = (d00 * p0 + d01 * p1) * sg + d10 * q0 + d11 * q1
        d_vds = (h00 * dp0 + h01 * dp1 + step * (h10 * dq0 + h11 * dq1)) * sd
        sides.append((value, d_vgs, d_vds))
    (v0, g0, e0), (v1, g1, e1) = sides
    value = v0 + (v1 - v0) * fb
    return value, np.stack([g0 + (g1 - g0) * fb, e0 + (e1 - e0) * fb, (v1 - v0) * sb])


def _bilinear(flat, shape, located):
    """Value and gradient (d/dvgs, d/dvbs) of a (vbs, vgs) array."""
    (ib, fb, sb), (ig, fg, sg) = located
    n_g = shape[1]
    base = ib * n_g + ig
    c00, c01 = flat[base], flat[base + 1]
    c10, c11 = flat[base + n_g], flat[base + n_g + 1]
    c0 = c00 + (c01 - c00) * fg
    c1 = c10 + (c11 - c10) * fg
    value = c0 + (c1 - c0) * fb
    return value, np.stack([((c01 - c00) * (1 - fb) + (c11 - c10) * fb) * sg, (c1 - c0) * sb])


class Lut:
    """One device at one process and temperature, opened memory-mapped."""

    def __init__(self, path):
        path = Path(path)
        meta_path = path / "axes.json"
        if not meta_path.is_file():
            raise LutError(f"LUT missing: {meta_path}")
        try:
            self.meta = json.loads(meta_path.read_text())
            self.label = f"{self.meta['device']} at {self.meta['process']}, {self.meta['temp']:g} C"
            self.vds_axis = np.asarray(self.meta["vds"], dtype=float)
            self.temp = float(self.meta["temp"])
            self.phi_t = float(self.meta["phi_t"])
            self.scale = float(self.meta["current_scale"])
            # Refuse a LUT built before ib and i0 had a form of their own
            missing = [key for key in ("junction_scale", "junction_conductance")
                       if key not in self.meta]
            if missing:
                raise LutError(f"LUT axes lack {' and '.join(missing)}, the form of ib and i0: "
                               f"{meta_path}; rebuild the LUT with python -m ifvtlut.lut")
            self.junction_scale = float(self.meta["junction_scale"])
            self.conductance = float(self.meta["junction_conductance"])
            current_shape = (int(self.meta["vbs"][2]), int(self.meta["vgs"][2]), len(self.vds_axis))
            charge_shape = (int(self.meta["vbs"][2]), int(self.meta["charge_vgs"][2]),
                            int(self.meta["charge_vds"][2]))
        except (ValueError, KeyError, TypeError, IndexError) as error:
            raise LutError(f"LUT axes unreadable: {meta_path}: {error!r}") from None
        expected = {"ich": current_shape, "ich_slope": current_shape, "ib": current_shape,
                    "i0": current_shape[:2],
                    "qg": charge_shape, "qd": charge_shape, "qb": charge_shape}
        self.arrays, self.flat = {}, {}
        for name in ARRAYS:
            array_path = path / f"{name}.npy"
            if not array_path.is_file():
                raise LutError(f"LUT array missing: {array_path}")
            try:
                array = np.load(array_path, mmap_mode="r")
            except (ValueError, OSError) as error:
                raise LutError(f"LUT array unreadable: {array_path}: {error}") from None
            # Check every array against its axes, since a lookup would not notice
            if array.shape != expected[name] or array.dtype != np.float32:
                raise LutError(f"{array_path}: shape {array.shape} {array.dtype}, axes give "
                               f"{expected[name]} float32")
            self.arrays[name] = array
            # Index a plain ndarray view of the map: memmap indexing is slow
            self.flat[name] = np.asarray(array).reshape(-1)

    def raw(self, vgs, vds, vbs):
        """Transformed values and gradients at forward bias (vds >= 0)."""
        label = self.label
        located_b = _uniform(vbs, self.meta["vbs"], "Vbs", label)
        located_g = _uniform(vgs, self.meta["vgs"], "Vgs", label)
        located_d = _nonuniform(vds, self.vds_axis, "Vds", label)
        shape = self.arrays["ich"].shape
        out = {}
        out["ich"] = _cubic_in_vgs(self.flat["ich"], self.flat["ich_slope"], shape,
                                   (located_b, located_g, located_d))
        out["ib"] = _trilinear(self.flat["ib"], shape, (located_b, located_g, located_d))
        out["i0"] = _bilinear(self.flat["i0"], shape, (located_b, located_g))
        charge_g = _uniform(vgs, self.meta["charge_vgs"], "Vgs", label)
        charge_d = _uniform(vds, self.meta["charge_vds"], "Vds", label)
        charge_shape = self.arrays["qg"].shape
        for name in ("qg", "qd", "qb"):
            out[name] = _trilinear(self.flat[name], charge_shape, (located_b, charge_g, charge_d))
        return out


def lut_temps(process):
    if process not in settings.LUT_TEMPS:
        raise LutError(f"no LUT temperatures for process {process!r}")
    return settings.LUT_TEMPS[process]


def bracket(process, temp):
    """The two LUT temperatures around temp and the weight of the upper one."""
    temps = lut_temps(process)
    if temp < temps[0] - 1e-9 or temp > temps[-1] + 1e-9:
        raise LutRangeError(f"temperature {temp:g} C outside the {process} LUTs "
                            f"[{temps[0]:g}, {temps[-1]:g}] C")
    for low, high in zip(temps[:-1], temps[1:]):
        if abs(temp - low) < 1e-9:
            return low, low, 0.0
        if abs(temp - high) < 1e-9:
            return high, high, 0.0
        if low < temp < high:
            # Interpolate in 1/T: subthreshold log-current is nearly linear in it
            inverse = [1.0 / (value + 273.15) for value in (low, temp, high)]
            return low, high, (inverse[1] - inverse[0]) / (inverse[2] - inverse[0])
    raise LutRangeError(f"temperature {temp:g} C not bracketed")


@dataclass
class Evaluation:
    """Stored-frame currents and charges at forward bias, with gradients.

    Each gradient has rows d/dvgs, d/dvds, d/dvbs.
    """
    drain: np.ndarray
    body: np.ndarray
    charges: np.ndarray          # (3, n): qg, qd, qb
    drain_grad: np.ndarray       # (3, n)
    body_grad: np.ndarray
    charge_grad: np.ndarray      # (3, 3, n)


class DeviceModel:
    """One device at one process and any temperature between its LUTs."""

    def __init__(self, device_name, process, temp, root=LUT_ROOT):
        low, high, weight = bracket(process, temp)
        self.device_name = device_name
        self.process = process
        self.temp = float(temp)
        self.luts = [(Lut(folder(device_name, process, low, root)), 1.0 - weight)]
        if weight > 0:
            self.luts.append((Lut(folder(device_name, process, high, root)), weight))
        polarities = {lut.meta["polarity"] for lut, _ in self.luts}
        if len(polarities) != 1:
            raise LutError(f"{device_name}: LUTs disagree on polarity")
        self.polarity = polarities.pop()
        self.phi_t = float(thermal_voltage(temp))
        # Refuse a blend of LUTs whose currents have another form
        scales = {(lut.scale, lut.junction_scale, lut.conductance) for lut, _ in self.luts}
        if len(scales) != 1:
            raise LutError(f"{device_name}: LUTs at {process} and {low:g}, {high:g} C differ in "
                           f"their current scales or gmin conductance")
        self.scale, self.junction_scale, self.conductance = scales.pop()

    def forward(self, vgs, vds, vbs):
        """Currents and charges at vds >= 0, blended linearly in temperature."""
        blended = None
        for lut, weight in self.luts:
            raw = lut.raw(vgs, vds, vbs)
            if blended is None:
                blended = {name: (value * weight, grad * weight) for name, (value, grad) in raw.items()}
            else:
                for name, (value, grad) in raw.items():
                    old_value, old_grad = blended[name]
                    blended[name] = (old_value + value * weight, old_grad + grad * weight)
        scale, phi = self.scale, self.phi_t
        g, g_grad = blended["ich"]
        factor = -np.expm1(-vds / phi)
        factor_slope = np.exp(-vds / phi) / phi
        sinh_g, cosh_g = np.sinh(g), np.cosh(g)
        channel = scale * sinh_g * factor
        channel_grad = scale * cosh_g * g_grad * factor
        channel_grad[1] += scale * sinh_g * factor_slope
        h, h_grad = blended["i0"]
        junction_scale = self.junction_scale
        conductance = self.conductance
        junction = junction_scale * np.sinh(h) - conductance * vbs
        junction_grad = junction_scale * np.cosh(h) * h_grad
        junction_grad[1] -= conductance
        drain = channel + junction
        drain_grad = channel_grad
        drain_grad[0] += junction_grad[0]
        drain_grad[2] += junction_grad[1]
        b, b_grad = blended["ib"]
        body = junction_scale * np.sinh(b) + conductance * (2 * vbs - vds)
        body_grad = junction_scale * np.cosh(b) * b_grad
        body_grad[1] -= conductance
        body_grad[2] += 2 * conductance
        charges = np.stack([blended[name][0] for name in ("qg", "qd", "qb")])
        charge_grad = np.stack([blended[name][1] for name in ("qg", "qd", "qb")])
        return Evaluation(drain, body, charges, drain_grad, body_grad, charge_grad)

    def kernel_tables(self):
        """Arrays that kernel.accumulate reads, built once: (low, high, axes, vds axis, weight).

        low and high are each LUT's (currents, junction, charges) tables,
        with ich, ib and ich's slope side by side in one array and qg, qd
        and qb in another, so that one lookup reads one cache line for
        them. Both LUTs of a blend must share their axes. axes rows hold
        (start, step, count) of vbs, vgs, charge vgs and charge vds, and
        row 4 holds the scale of ib and i0 and the gmin conductance in its
        first two columns.
        """
        if getattr(self, "_kernel_tables", None) is None:
            packed = []
            for lut, _ in self.luts:
                # Read the flat views that the numpy path reads, so both see the same values
                flat = lut.flat
                currents = np.stack([flat[name] for name in ("ich", "ib", "ich_slope")], axis=1)
                charges = np.stack([flat[name] for name in ("qg", "qd", "qb")], axis=1)
                packed.append((currents, np.ascontiguousarray(flat["i0"]), charges))
            first = self.luts[0][0]
            for lut, _ in self.luts[1:]:
                for key in ("vbs", "vgs", "vds", "charge_vgs", "charge_vds"):
                    if lut.meta[key] != first.meta[key]:
                        raise LutError(f"{self.device_name}: LUTs at {first.temp:g} and {lut.temp:g} C "
                                       f"differ in their {key} axis")
            rows = [first.meta[key] for key in ("vbs", "vgs", "charge_vgs", "charge_vds")]
            axes = np.array(rows + [[self.junction_scale, self.conductance, 0.0]], dtype=float)
            weight = self.luts[1][1] if len(self.luts) > 1 else 0.0
            self._kernel_tables = (packed[0], packed[-1], axes, first.vds_axis.astype(float), float(weight))
        return self._kernel_tables

    def terminals(self, vd, vg, vs, vb):
        """Terminal currents and charges in the circuit's own frame.

        Returns currents (4, n) and charges (4, n) for D, G, S, B, and their
        Jacobians (4, 4, n) with respect to (vd, vg, vs, vb). Current flows
        into the terminal.
        """
        sign = self.polarity
        vgs, vds, vbs = sign * (vg - vs), sign * (vd - vs), sign * (vb - vs)
        reverse = vds < 0
        # Swap source and drain where Vds < 0
        fvgs = np.where(reverse, vgs - vds, vgs)
        fvds = np.abs(vds)
        fvbs = np.where(reverse, vbs - vds, vbs)
        ev = self.forward(fvgs, fvds, fvbs)
        n = len(vd)
        qg, qd, qb = ev.charges
        # Forward-frame terminals D, G, S, B
        zero = np.zeros(n)
        forward_currents = (ev.drain, zero, -(ev.drain + ev.body), ev.body)
        forward_grads = (ev.drain_grad, np.zeros((3, n)), -(ev.drain_grad + ev.body_grad), ev.body_grad)
        forward_charges = (qd, qg, -(qg + qd + qb), qb)
        grad_g, grad_d, grad_b = ev.charge_grad
        forward_charge_grads = (grad_d, grad_g, -(grad_g + grad_d + grad_b), grad_b)
        # Map forward terminals back: with a swap, forward D is the real S
        currents = np.empty((4, n))
        charges = np.empty((4, n))
        jac_i = np.empty((4, 4, n))
        jac_q = np.empty((4, 4, n))
        for real, swapped in ((0, 2), (1, 1), (2, 0), (3, 3)):
            currents[real] = np.where(reverse, forward_currents[swapped], forward_currents[real])
            charges[real] = np.where(reverse, forward_charges[swapped], forward_charges[real])
            for grads, jac in ((forward_grads, jac_i), (forward_charge_grads, jac_q)):
                g_gs, g_ds, g_bs = np.where(reverse, grads[swapped], grads[real])
                # Chain rule: forward vgs = s(vg - vx), vds = s(vy - vx), vbs = s(vb - vx)
                # with x the forward source (real S, or real D when swapped)
                source_part = -(g_gs + g_ds + g_bs)
                jac[real, 1] = g_gs
                jac[real, 3] = g_bs
                jac[real, 0] = np.where(reverse, source_part, g_ds)
                jac[real, 2] = np.where(reverse, g_ds, source_part)
        # Flip back to the real sign; sign * sign cancels in the Jacobians
        return sign * currents, sign * charges, jac_i, jac_q


# ------------------------------------------------------------------ driver

def _sweep_job(job):
    from . import pool
    device_name, process, temp = job
    device = sweep.parse_device(device_name)
    sessions = sweep.run(device, process, temp, pool.run_folder())
    out = build(device, process, temp, sessions)
    # Drop raw files left in the run folders when the cache is off
    for _, files in sessions:
        for path in files.values():
            if path.parent.parent == pool.run_folder() and path.suffix == ".raw":
                path.unlink(missing_ok=True)
    return str(out)


# LUT groups: what each use of the LUTs needs
#   own       the own cells at every tt LUT temperature (grid, CI corners, unseen points)
#   kit       hd's own cells at the kit corners (signoff/kit.toml, in CI)
#   kit-own   the own cells at the kit corners (signoff/kit_own.toml, outside CI)
#   lvt       the lvt pair of the temperature laws at every tt LUT temperature (outside CI)
#   hvt       hd's inv_1 pull-up at every tt LUT temperature (outside CI)
GROUPS = ("own", "kit", "kit-own", "lvt", "hvt")
LVT_DEVICES = ("nfet_01v8_lvt_w0p65_l0p15", "pfet_01v8_lvt_w1_l0p35")
DEFAULT_GROUPS = ("own", "kit")


def corner_temps(corner_names):
    """(process, LUT temperature) pairs that bracket each corner."""
    from . import kit
    pairs = set()
    for name in corner_names:
        corner = kit.parse_corner(name)
        low, high, _ = bracket(corner.process, corner.temp)
        pairs |= {(corner.process, low), (corner.process, high)}
    return pairs


def needed(groups=DEFAULT_GROUPS):
    """Every (device, process, temperature) LUT that the groups need, sorted."""
    from . import cellgen, circuit, kit
    own_devices = {device.name for name in settings.CELLS
                   for device in circuit.read_cell(name).devices}
    hd_devices = {device.name for name in cellgen.kit_cells(settings.CELLS)
                  for device in circuit.hd_devices(name)}
    kit_pairs = corner_temps(settings.KIT_CORNERS)
    jobs = set()
    for group in groups:
        if group == "own":
            jobs |= {(device, "tt", temp) for device in own_devices for temp in lut_temps("tt")}
        elif group == "kit":
            jobs |= {(device, process, temp) for device in hd_devices for process, temp in kit_pairs}
        elif group == "kit-own":
            jobs |= {(device, process, temp) for device in own_devices for process, temp in kit_pairs}
        elif group == "lvt":
            jobs |= {(device, "tt", temp) for device in LVT_DEVICES for temp in lut_temps("tt")}
        elif group == "hvt":
            pull_ups = [device.name for device in circuit.hd_devices(f"{kit.HD}__inv_1")
                        if device.model == "pfet_01v8_hvt"]
            if len(pull_ups) != 1:
                raise LutError(f"hd inv_1 has {len(pull_ups)} pfet_01v8_hvt sizes, expected one")
            jobs |= {(device, "tt", temp) for device in pull_ups for temp in lut_temps("tt")}
        else:
            raise LutError(f"no LUT group {group!r}; the groups are {', '.join(GROUPS)}")
    return sorted(jobs)


def main(argv=None):
    import sys
    import time
    from . import pool
    argv = sys.argv[1:] if argv is None else argv
    groups = argv or DEFAULT_GROUPS
    started = time.time()
    jobs = needed(groups)
    print(f"lut: {len(jobs)} LUTs for {', '.join(groups)} on {pool.worker_count()} workers",
          flush=True)
    pool.run_all(_sweep_job, jobs, "lut")
    print(f"lut: done in {time.time() - started:.0f} s", flush=True)


if __name__ == "__main__":
    main()
