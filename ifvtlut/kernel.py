"""Compiled device evaluation"""
import os

import numpy as np

# Keep numba's compiled cache in the build folder, not beside the sources
os.environ.setdefault("NUMBA_CACHE_DIR", os.path.join("build", "numba"))

from numba import njit  # noqa: E402

# Let LLVM fuse and reorder arithmetic, but keep NaN and infinity exact
FAST_MATH = {"contract", "reassoc", "arcp"}

OUTSIDE = 1


@njit(cache=True, inline="always", error_model="numpy", fastmath=FAST_MATH)
def _uniform(value, start, step, count):
    """Index, fraction and slope on a uniform axis; index -1 when outside it."""
    position = (value - start) / step
    if not (position >= -1e-6 and position <= count - 1 + 1e-6):
        return -1, 0.0, 0.0
    index = int(np.floor(position))
    if index < 0:
        index = 0
    if index > count - 2:
        index = count - 2
    return index, position - index, 1.0 / step


@njit(cache=True, inline="always", error_model="numpy", fastmath=FAST_MATH)
def _nonuniform(value, axis):
    count = axis.shape[0]
    if not (value >= axis[0] - 1e-9 and value <= axis[count - 1] + 1e-9):
        return -1, 0.0, 0.0
    # Find the last point at or below value by bisection
    low, high = 0, count
    while low < high:
        middle = (low + high) // 2
        if axis[middle] <= value:
            low = middle + 1
        else:
            high = middle
    index = low - 1
    if index < 0:
        index = 0
    if index > count - 2:
        index = count - 2
    width = axis[index + 1] - axis[index]
    return index, (value - axis[index]) / width, 1.0 / width


@njit(cache=True, inline="always", error_model="numpy", fastmath=FAST_MATH)
def _trilinear(table, columns, n_g, n_d, ib, fb, sb, ig, fg, sg, jd, fd, sd, out, first, weight):
    """Add weight times value and gradient (vgs, vds, vbs) of columns of table.

    table holds one row a grid point, (vbs, vgs, vds) in C order, and one
    column per quantity, so that one cache line serves them all. Columns
    first to first + columns - 1 go to the same rows of out[:, 0:4]. The
    differences of grid values stay in float32, as the numpy path takes
    them, so that both paths agree.
    """
    base = (ib * n_g + ig) * n_d + jd
    plane = n_g * n_d
    for k in range(first, first + columns):
        c000 = table[base, k]
        c001 = table[base + 1, k]
        c010 = table[base + n_d, k]
        c011 = table[base + n_d + 1, k]
        c100 = table[base + plane, k]
        c101 = table[base + plane + 1, k]
        c110 = table[base + plane + n_d, k]
        c111 = table[base + plane + n_d + 1, k]
        c00 = c000 + (c001 - c000) * fd
        c01 = c010 + (c011 - c010) * fd
        c10 = c100 + (c101 - c100) * fd
        c11 = c110 + (c111 - c110) * fd
        c0 = c00 + (c01 - c00) * fg
        c1 = c10 + (c11 - c10) * fg
        e0 = (c001 - c000) + ((c011 - c010) - (c001 - c000)) * fg
        e1 = (c101 - c100) + ((c111 - c110) - (c101 - c100)) * fg
        out[k, 0] += weight * (c0 + (c1 - c0) * fb)
        out[k, 1] += weight * (((c01 - c00) * (1 - fb) + (c11 - c10) * fb) * sg)
        out[k, 2] += weight * ((e0 + (e1 - e0) * fb) * sd)
        out[k, 3] += weight * ((c1 - c0) * sb)


@njit(cache=True, inline="always", error_model="numpy", fastmath=FAST_MATH)
def _hermite_side(table, slope, base, n_d, fd, sd, sg, basis):
    """Value, d/dvgs and d/dvds of column 0 on one Vbs plane, from the Vgs line at base."""
    h00, h10, h01, h11, d00, d10, d01, d11 = basis
    step = 1.0 / sg
    low = float(table[base, 0])
    low_next = float(table[base + 1, 0])
    high = float(table[base + n_d, 0])
    high_next = float(table[base + n_d + 1, 0])
    slope_low = float(table[base, slope])
    slope_low_next = float(table[base + 1, slope])
    slope_high = float(table[base + n_d, slope])
    slope_high_next = float(table[base + n_d + 1, slope])
    # Interpolate along Vds at both Vgs lines
    p0 = low + (low_next - low) * fd
    p1 = high + (high_next - high) * fd
    q0 = slope_low + (slope_low_next - slope_low) * fd
    q1 = slope_high + (slope_high_next - slope_high) * fd
    value = h00 * p0 + h01 * p1 + step * (h10 * q0 + h11 * q1)
    d_vgs = (d00 * p0 + d01 * p1) * sg + d10 * q0 + d11 * q1
    d_vds = (h00 * (low_next - low) + h01 * (high_next - high)
             + step * (h10 * (slope_low_next - slope_low)
                       + h11 * (slope_high_next - slope_high))) * sd
    return value, d_vgs, d_vds


@njit(cache=True, inline="always", error_model="numpy", fastmath=FAST_MATH)
def _cubic_in_vgs(table, slope, n_g, n_d, ib, fb, sb, ig, fg, sg, jd, fd, sd, out, slot, weight):
    """Add weight times value and gradient (vgs, vds, vbs) of column 0 at out[slot, 0:4].

    Cubic Hermite in Vgs on the slopes in column `slope`, linear in Vds and
    Vbs, in float64 throughout as the numpy path takes it.
    """
    t = fg
    # Take the Hermite basis in Vgs and its derivative in t
    basis = ((1.0 + 2.0 * t) * (1.0 - t) * (1.0 - t), t * (1.0 - t) * (1.0 - t),
             t * t * (3.0 - 2.0 * t), t * t * (t - 1.0),
             6.0 * t * (t - 1.0), (1.0 - t) * (1.0 - 3.0 * t),
             6.0 * t * (1.0 - t), t * (3.0 * t - 2.0))
    base = (ib * n_g + ig) * n_d + jd
    v0, g0, e0 = _hermite_side(table, slope, base, n_d, fd, sd, sg, basis)
    v1, g1, e1 = _hermite_side(table, slope, base + n_g * n_d, n_d, fd, sd, sg, basis)
    out[slot, 0] += weight * (v0 + (v1 - v0) * fb)
    out[slot, 1] += weight * (g0 + (g1 - g0) * fb)
    out[slot, 2] += weight * (e0 + (e1 - e0) * fb)
    out[slot, 3] += weight * ((v1 - v0) * sb)


@njit(cache=True, inline="always", error_model="numpy", fastmath=FAST_MATH)
def _bilinear(flat, n_g, ib, fb, sb, ig, fg, sg, out, slot, weight):
    """Add weight times value and gradient (vgs, 0, vbs) at out[slot, 0:4]."""
    base = ib * n_g + ig
    c00 = flat[base]
    c01 = flat[base + 1]
    c10 = flat[base + n_g]
    c11 = flat[base + n_g + 1]
    c0 = c00 + (c01 - c00) * fg
    c1 = c10 + (c11 - c10) * fg
    out[slot, 0] += weight * (c0 + (c1 - c0) * fb)
    out[slot, 1] += weight * (((c01 - c00) * (1 - fb) + (c11 - c10) * fb) * sg)
    out[slot, 3] += weight * ((c1 - c0) * sb)


@njit(cache=True, inline="always", error_model="numpy", fastmath=FAST_MATH)
def _lookup(currents, junction, charges, axes, vds_axis, weight, fvgs, fvds, fvbs, raw):
    """Add one LUT's transformed values at a forward bias into raw; False when outside.

    raw rows: 0 ich, 1 ib, 2 i0, 3 qg, 4 qd, 5 qb; columns value, d/dvgs,
    d/dvds, d/dvbs. currents holds the columns ich, ib and ich's slope in
    Vgs, junction i0 over (vbs, vgs), charges the columns qg, qd and qb;
    axes rows hold (start, step, count) of vbs, vgs, charge vgs and charge
    vds.
    """
    ib, fb, sb = _uniform(fvbs, axes[0, 0], axes[0, 1], int(axes[0, 2]))
    ig, fg, sg = _uniform(fvgs, axes[1, 0], axes[1, 1], int(axes[1, 2]))
    jd, fd, sd = _nonuniform(fvds, vds_axis)
    cg, fcg, scg = _uniform(fvgs, axes[2, 0], axes[2, 1], int(axes[2, 2]))
    cd, fcd, scd = _uniform(fvds, axes[3, 0], axes[3, 1], int(axes[3, 2]))
    if ib < 0 or ig < 0 or jd < 0 or cg < 0 or cd < 0:
        return False
    n_g = int(axes[1, 2])
    n_d = vds_axis.shape[0]
    _cubic_in_vgs(currents, 2, n_g, n_d, ib, fb, sb, ig, fg, sg, jd, fd, sd, raw, 0, weight)
    _trilinear(currents, 1, n_g, n_d, ib, fb, sb, ig, fg, sg, jd, fd, sd, raw, 1, weight)
    _bilinear(junction, n_g, ib, fb, sb, ig, fg, sg, raw, 2, weight)
    _trilinear(charges, 3, int(axes[2, 2]), int(axes[3, 2]), ib, fb, sb, cg, fcg, scg, cd, fcd, scd,
               raw[3:], 0, weight)
    return True


@njit(cache=True, inline="always", error_model="numpy", fastmath=FAST_MATH)
def _map_gradient(forward, jacobian, real, swapped, reverse):
    """Chain rule: forward vgs = s(vg - vx), vds = s(vy - vx), vbs = s(vb - vx).

    x is the forward source, the real S, or the real D where the device is
    swapped; y is the other channel terminal.
    """
    g_gs = forward[swapped, 1]
    g_ds = forward[swapped, 2]
    g_bs = forward[swapped, 3]
    source_part = -(g_gs + g_ds + g_bs)
    jacobian[real, 1] = g_gs
    jacobian[real, 3] = g_bs
    if reverse:
        jacobian[real, 0] = source_part
        jacobian[real, 2] = g_ds
    else:
        jacobian[real, 0] = g_ds
        jacobian[real, 2] = source_part


@njit(cache=True, inline="always", error_model="numpy", fastmath=FAST_MATH)
def _sinh_cosh(value):
    """sinh and cosh of one value from a single exp."""
    grow = np.exp(value)
    shrink = 1.0 / grow
    return 0.5 * (grow - shrink), 0.5 * (grow + shrink)


@njit(cache=True, error_model="numpy", fastmath=FAST_MATH)
def accumulate(voltages, nodes, multiples, unknown, polarity, phi, scale,
               low, high, axes, vds_axis, weight_high,
               currents, charges, d_currents, d_charges):
    """Add every group of one device model into the node sums of each circuit.

    voltages (circuits, nodes); nodes (groups, 4) gives each group's D, G,
    S and B node; multiples its parallel count. The Jacobians cover the
    first `unknown` nodes. low and high are the (currents, junction,
    charges) tables of the two LUTs of a temperature blend, and high is
    read only where weight_high is above zero. scale is the channel
    current's scale, axes[4, 0] that of ib and i0 and axes[4, 1] the gmin
    conductance whose share they leave out. Returns 0, or OUTSIDE when a
    bias lies outside the LUT box.
    """
    count = voltages.shape[0]
    groups = nodes.shape[0]
    raw = np.zeros((6, 4))
    forward_current = np.zeros((4, 4))   # terminal D G S B; value, d/dvgs, d/dvds, d/dvbs
    forward_charge = np.zeros((4, 4))
    local = np.zeros(4)
    local_charge = np.zeros(4)
    jac_i = np.zeros((4, 4))
    jac_q = np.zeros((4, 4))
    drain_grad = np.zeros(3)
    body_grad = np.zeros(3)
    weight_low = 1.0 - weight_high
    junction_scale = axes[4, 0]
    conductance = axes[4, 1]
    for circuit in range(count):
        for group in range(groups):
            d = nodes[group, 0]
            g = nodes[group, 1]
            s = nodes[group, 2]
            b = nodes[group, 3]
            vgs = polarity * (voltages[circuit, g] - voltages[circuit, s])
            vds = polarity * (voltages[circuit, d] - voltages[circuit, s])
            vbs = polarity * (voltages[circuit, b] - voltages[circuit, s])
            reverse = vds < 0
            # Swap source and drain where Vds < 0
            if reverse:
                fvgs = vgs - vds
                fvbs = vbs - vds
            else:
                fvgs = vgs
                fvbs = vbs
            fvds = abs(vds)
            for row in range(6):
                for column in range(4):
                    raw[row, column] = 0.0
            if not _lookup(low[0], low[1], low[2], axes, vds_axis, weight_low, fvgs, fvds, fvbs,
                           raw):
                return OUTSIDE
            if weight_high > 0:
                if not _lookup(high[0], high[1], high[2], axes, vds_axis, weight_high, fvgs, fvds,
                               fvbs, raw):
                    return OUTSIDE
            # Drain and body currents from the transformed values
            # Take exp(-x) from expm1 and each sinh and cosh pair from one
            # exp, four transcendental calls where eight were the kernel's
            # largest cost; the values stay within 1e-15 of the separate calls
            factor = -np.expm1(-fvds / phi)
            factor_slope = (1.0 - factor) / phi
            sinh_g, cosh_g = _sinh_cosh(raw[0, 0])
            sinh_h, cosh_h = _sinh_cosh(raw[2, 0])
            sinh_b, cosh_b = _sinh_cosh(raw[1, 0])
            drain = scale * sinh_g * factor + junction_scale * sinh_h - conductance * fvbs
            body = junction_scale * sinh_b + conductance * (2.0 * fvbs - fvds)
            for k in range(3):
                drain_grad[k] = scale * cosh_g * raw[0, 1 + k] * factor
                body_grad[k] = junction_scale * cosh_b * raw[1, 1 + k]
            drain_grad[1] += scale * sinh_g * factor_slope
            drain_grad[0] += junction_scale * cosh_h * raw[2, 1]
            drain_grad[2] += junction_scale * cosh_h * raw[2, 3] - conductance
            body_grad[1] -= conductance
            body_grad[2] += 2.0 * conductance
            # Forward-frame terminals D, G, S, B
            forward_current[0, 0] = drain
            forward_current[1, 0] = 0.0
            forward_current[2, 0] = -(drain + body)
            forward_current[3, 0] = body
            qg = raw[3, 0]
            qd = raw[4, 0]
            qb = raw[5, 0]
            forward_charge[0, 0] = qd
            forward_charge[1, 0] = qg
            forward_charge[2, 0] = -(qg + qd + qb)
            forward_charge[3, 0] = qb
            for k in range(3):
                forward_current[0, 1 + k] = drain_grad[k]
                forward_current[1, 1 + k] = 0.0
                forward_current[2, 1 + k] = -(drain_grad[k] + body_grad[k])
                forward_current[3, 1 + k] = body_grad[k]
                forward_charge[0, 1 + k] = raw[4, 1 + k]
                forward_charge[1, 1 + k] = raw[3, 1 + k]
                forward_charge[2, 1 + k] = -(raw[3, 1 + k] + raw[4, 1 + k] + raw[5, 1 + k])
                forward_charge[3, 1 + k] = raw[5, 1 + k]
            # Map forward terminals back: with a swap, forward D is the real S
            for real in range(4):
                swapped = real
                if reverse and real == 0:
                    swapped = 2
                elif reverse and real == 2:
                    swapped = 0
                local[real] = forward_current[swapped, 0]
                local_charge[real] = forward_charge[swapped, 0]
                _map_gradient(forward_current, jac_i, real, swapped, reverse)
                _map_gradient(forward_charge, jac_q, real, swapped, reverse)
            # Add into the node sums; the polarity flips currents and charges back
            multiple = multiples[group]
            for a in range(4):
                node_a = nodes[group, a]
                currents[circuit, node_a] += multiple * polarity * local[a]
                charges[circuit, node_a] += multiple * polarity * local_charge[a]
                if node_a < unknown:
                    for c in range(4):
                        node_c = nodes[group, c]
                        if node_c < unknown:
                            d_currents[circuit, node_a, node_c] += multiple * jac_i[a, c]
                            d_charges[circuit, node_a, node_c] += multiple * jac_q[a, c]
    return 0


@njit(cache=True, error_model="numpy")
def solve_batch(matrices, vectors, solutions):
    """Solve each small system of a batch by Gaussian elimination.

    matrices (circuits, n, n) and vectors (circuits, n) are left as they
    are; solutions (circuits, n) receives the answers. Partial pivoting as
    LAPACK's gesv does it. Returns the first circuit whose matrix is
    singular, or -1. numpy's batched solve calls LAPACK once a matrix, which
    cost about three times this loop at the solver's sizes (4 to 8 nodes).
    """
    count, size = vectors.shape
    work = np.empty((size, size))
    right = np.empty(size)
    for circuit in range(count):
        for row in range(size):
            right[row] = vectors[circuit, row]
            for column in range(size):
                work[row, column] = matrices[circuit, row, column]
        # Eliminate below each pivot, the largest entry of its column
        for column in range(size):
            pivot = column
            largest = abs(work[column, column])
            for row in range(column + 1, size):
                if abs(work[row, column]) > largest:
                    largest = abs(work[row, column])
                    pivot = row
            if largest == 0.0:
                return circuit
            if pivot != column:
                for other in range(size):
                    held = work[column, other]
                    work[column, other] = work[pivot, other]
                    work[pivot, other] = held
                held = right[column]
                right[column] = right[pivot]
                right[pivot] = held
            for row in range(column + 1, size):
                factor = work[row, column] / work[column, column]
                if factor != 0.0:
                    for other in range(column, size):
                        work[row, other] -= factor * work[column, other]
                    right[row] -= factor * right[column]
        # Substitute back
        for row in range(size - 1, -1, -1):
            total = right[row]
            for other in range(row + 1, size):
                total -= work[row, other] * solutions[circuit, other]
            solutions[circuit, row] = total / work[row, row]
    return -1
