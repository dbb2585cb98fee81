"""Driver waveforms and waveform measurements"""
import csv
import math
import sys
import time as clock
from datetime import date
from pathlib import Path

import numpy as np

from . import circuit, kit, liberty, settings, spice
from .index import probe_slews

SHAPE_CORNERS = ("tt_025C_1v80", "tt_025C_1v00", "tt_n40C_0v50", "tt_125C_0v50")
SHAPE_LEVELS = (0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95,
                0.98, 0.99, 0.995)
BLEND_FILE = Path(__file__).parent / "data" / "driver_blend.csv"
REPORT = Path("reports/waveform.md")


class WaveformError(RuntimeError):
    """A waveform with a missing crossing, or a shape or blend that cannot be used."""


class Shape:
    """A normalized edge: times in slews against shares of the swing.

    points is either one edge, (time, share) pairs that hold at every slew,
    or {"slews": [ns, ...], "rows": [pairs, ...]}, one edge at each of
    several slews on the same shares. Between two rows each share's time
    (s) is linear in the slew, as Liberty interpolates a
    normalized_driver_waveform, and past the first or last row the edge
    keeps that row's shape. The slew is the time between the two shares of
    slew_shares, taken along the edge's own direction; hd's by default.
    """

    def __init__(self, points, slew_shares=None):
        self.slew_shares = check_shares(hd_unless(slew_shares))
        if isinstance(points, dict):
            try:
                slews = np.asarray(points["slews"], dtype=float) * 1e-9
                rows = [np.asarray(row, dtype=float) for row in points["rows"]]
            except (KeyError, TypeError, ValueError):
                raise WaveformError(f"a driver waveform over slews needs slews and rows, not {points!r}") from None
            if len(slews) != len(rows) or len(rows) < 1:
                raise WaveformError(f"a driver waveform over slews needs one row a slew, not {points!r}")
            if not (np.isfinite(slews).all() and (slews > 0).all() and (np.diff(slews) > 0).all()):
                raise WaveformError(f"a driver waveform's slews must rise strictly above 0, not {points['slews']!r}")
        else:
            slews, rows = None, [np.asarray(points, dtype=float)]
        for array in rows:
            if array.ndim != 2 or array.shape[1] != 2 or len(array) < 2:
                raise WaveformError(f"a driver waveform needs (time, share) pairs, not {points!r}")
        self.shares = rows[0][:, 1]
        if any(len(array) != len(self.shares) or (array[:, 1] != self.shares).any() for array in rows):
            raise WaveformError("the rows of a driver waveform must share their shares of the swing")
        self.row_slews, self.row_times = slews, np.array([array[:, 0] for array in rows])
        low, high = self.slew_shares
        for times in self.row_times:
            if times[0] != 0 or self.shares[0] != 0 or self.shares[-1] != 1:
                raise WaveformError("a driver waveform must start at (0, 0) and end at share 1")
            if (np.diff(times) <= 0).any() or (np.diff(self.shares) <= 0).any():
                raise WaveformError("a driver waveform must rise strictly in time and share")
            width = float(np.interp(high, self.shares, times) - np.interp(low, self.shares, times))
            if abs(width - 1.0) > 1e-3:
                raise WaveformError(f"a driver waveform's {shares_text(self.slew_shares)} % time must be 1, "
                                    f"not {width:.4g}")

    @property
    def single(self):
        """Whether one edge holds at every slew."""
        return self.row_slews is None

    @property
    def times(self):
        if not self.single:
            raise WaveformError("a driver waveform over slews has no one set of times")
        return self.row_times[0]

    @property
    def points(self):
        """The waveform as it was given: pairs, or slews (ns) and rows."""
        if self.single:
            return [(float(t), float(s)) for t, s in zip(self.times, self.shares)]
        return {"slews": [float(slew * 1e9) for slew in self.row_slews],
                "rows": [[(float(t), float(s)) for t, s in zip(times, self.shares)]
                         for times in self.row_times]}

    def spanning(self, low, high, between=None):
        """The same waveform with rows at the slews low and high (s) too, and between its own rows.

        Liberty's tools take the rows alone, so rows at the ends of the slew
        span keep each reader from extrapolating inside it. signoff takes the
        nearest row's shape instead of interpolating, so between two rows of
        different shape the waveform gets settings.DRIVER_ROWS_BETWEEN more,
        spaced geometrically, where a reader of either kind sees one edge.
        """
        if self.single:
            return self
        between = settings.DRIVER_ROWS_BETWEEN if between is None else between
        added = [low, high]
        for first, second, times_a, times_b in zip(self.row_slews, self.row_slews[1:], self.row_times,
                                                   self.row_times[1:]):
            if not np.array_equal(times_a, times_b):
                added += list(np.geomspace(first, second, between + 2)[1:-1])
        slews = np.unique(np.concatenate([self.row_slews, added]))
        times = self.normalized(slews)
        return Shape({"slews": [float(slew * 1e9) for slew in slews],
                      "rows": [list(zip(times[:, k], self.shares)) for k in range(len(slews))]},
                     self.slew_shares)

    def normalized(self, slew):
        """Times in slews of each edge, shape (points, edges)."""
        slew = np.atleast_1d(np.asarray(slew, dtype=float)).ravel()
        if self.single:
            return np.repeat(self.times[:, None], len(slew), axis=1)
        rows = self.row_slews
        if len(rows) == 1:
            return np.repeat(self.row_times[0][:, None], len(slew), axis=1)
        # Interpolate each share's time (s) linearly in the slew, holding the shape past the ends
        held = np.clip(slew, rows[0], rows[-1])
        k = np.clip(np.searchsorted(rows, held, side="right") - 1, 0, len(rows) - 2)
        weight = (held - rows[k]) / (rows[k + 1] - rows[k])
        seconds = ((1 - weight) * self.row_times[k].T * rows[k] + weight * self.row_times[k + 1].T * rows[k + 1])
        return seconds / held

    def share_time(self, share, slew=None):
        """Time (in slews) at which the edge reaches a share of the swing."""
        if slew is None and not self.single:
            raise WaveformError("a driver waveform over slews needs the slew of a share's time")
        return float(np.interp(share, self.shares, self.normalized(1.0 if slew is None else slew)[:, 0]))

    def level(self, time, slew, rising):
        """Share of the swing at time (s) for an edge starting at 0 with this slew."""
        if self.single:
            value = np.interp(np.asarray(time) / np.asarray(slew), self.times, self.shares)
            return np.where(rising, value, 1.0 - value)
        time, slew = np.broadcast_arrays(np.asarray(time, dtype=float), np.asarray(slew, dtype=float))
        position = (time / slew).ravel()
        times = self.normalized(slew)
        # Find each edge's interval and interpolate, holding the rails outside the edge
        k = np.clip((times <= position).sum(axis=0) - 1, 0, len(self.shares) - 2)
        column = np.arange(len(position))
        start, end = times[k, column], times[k + 1, column]
        part = np.clip((position - start) / (end - start), 0.0, 1.0)
        value = (self.shares[k] + part * (self.shares[k + 1] - self.shares[k])).reshape(time.shape)
        return np.where(rising, value, 1.0 - value)

    def duration(self, slew):
        """Time from the start of an edge to its end (s)."""
        slew = np.asarray(slew, dtype=float)
        return (self.normalized(slew)[-1] * slew.ravel()).reshape(slew.shape)

    def breakpoints(self, slew):
        """Breakpoint times of each edge (s), shape (points, edges)."""
        return self.normalized(slew) * np.atleast_1d(np.asarray(slew, dtype=float)).ravel()

    def half_time(self, slew):
        """Time of the 50 % point after the edge starts (s)."""
        slew = np.asarray(slew, dtype=float)
        times = self.normalized(slew)
        # Interpolate between the two rows of shares around 50 %, which every edge shares
        k = int(np.clip(np.searchsorted(self.shares, 0.5, side="right") - 1, 0, len(self.shares) - 2))
        part = (0.5 - self.shares[k]) / (self.shares[k + 1] - self.shares[k])
        half = times[k] + part * (times[k + 1] - times[k])
        return (half * slew.ravel()).reshape(slew.shape)

    def pwl(self, start, slew, low, high, rising=True):
        """SPICE pwl points of one edge from start (s), between levels low and high."""
        shares = self.shares if rising else 1.0 - self.shares
        times = self.normalized(slew)[:, 0]
        return " ".join(f"{start + t * slew:.9g} {low + s * (high - low):.9g}"
                        for t, s in zip(times, shares))


def hd_unless(slew_shares):
    """The given slew shares, or hd's where none are given."""
    return tuple(liberty.hd_slew_shares()) if slew_shares is None else slew_shares


def check_shares(slew_shares):
    """The slew's two shares of the swing, which must rise inside 0 to 1."""
    try:
        low, high = (float(share) for share in slew_shares)
    except (TypeError, ValueError):
        raise WaveformError(f"slew shares must be two numbers, not {slew_shares!r}") from None
    if not 0.0 < low < high < 1.0:
        raise WaveformError(f"slew shares {slew_shares!r} must rise strictly inside 0 to 1")
    return (low, high)


def shares_text(slew_shares):
    """The slew's shares as percentages, as in 50-90."""
    return "-".join(f"{100 * share:g}" for share in check_shares(slew_shares))


def blend(alpha, measured=None, slew_shares=None):
    """Points of the blend alpha between a straight ramp (0) and the measured shape (1).

    Both shapes are mixed with one 20 % to 80 % time, and the times are then
    scaled to the slew of slew_shares.
    """
    if not 0.0 <= alpha <= 1.0:
        raise WaveformError(f"blend {alpha} is outside 0 to 1")
    measured = np.asarray(measured if measured is not None else settings.DRIVER_SHAPE, dtype=float)
    times, shares = measured[:, 0], measured[:, 1]
    # Align the ramp with the measured shape at 20 %, so both reach 80 % one slew later
    ramp = shares / 0.6
    ramp = ramp - (np.interp(0.2, shares, ramp) - np.interp(0.2, shares, times))
    mixed = (1 - alpha) * ramp + alpha * times
    mixed = mixed - mixed[0]
    low, high = check_shares(hd_unless(slew_shares))
    mixed = mixed / (np.interp(high, shares, mixed) - np.interp(low, shares, mixed))
    return [(round(float(t), 5), float(s)) for t, s in zip(mixed, shares)]


BLEND_FIELDS = ("corner", "slew", "fast_blend", "fast_slew", "slow_blend", "slow_slew",
                "ramp_bias", "shape_bias", "bias", "rms", "worst")


def _blend_row(row, path):
    """One corner's two blends and their slews (ns) from a row of the blend file."""
    try:
        values = tuple(float(row[key]) for key in ("fast_blend", "fast_slew", "slow_blend", "slow_slew"))
    except (KeyError, TypeError, ValueError):
        raise WaveformError(f"{path}: unreadable row {row}") from None
    fast, fast_slew, slow, slow_slew = values
    if not (0.0 <= fast <= 1.0 and 0.0 <= slow <= 1.0):
        raise WaveformError(f"{path}: blend outside 0 to 1 in row {row}")
    if not (math.isfinite(fast_slew) and math.isfinite(slow_slew) and 0.0 < fast_slew < slow_slew):
        raise WaveformError(f"{path}: the fast slew must lie above 0 and below the slow one in row {row}")
    return values


def read_blends(path=BLEND_FILE, slew_shares=None):
    """Calibrated blends of each corner for one slew, from the committed file.

    Each corner gives (fast blend, its slew in ns, slow blend, its slew in ns).
    """
    if not Path(path).is_file():
        raise WaveformError(f"driver blends missing: {path}")
    wanted = shares_text(hd_unless(slew_shares))
    blends = {}
    with Path(path).open() as handle:
        rows = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(rows):
        corner, slew = row.get("corner"), row.get("slew")
        if not corner or not slew:
            raise WaveformError(f"{path}: unreadable row {row}")
        values = _blend_row(row, path)
        if slew == wanted:
            blends[corner] = values
    return blends


def two_blends(fast, fast_slew, slow, slow_slew, slew_shares=None):
    """The driver waveform of the fast blend up to its slew (ns), of the slow one from its slew on."""
    slew_shares = hd_unless(slew_shares)
    return Shape({"slews": [fast_slew, slow_slew],
                  "rows": [blend(fast, slew_shares=slew_shares), blend(slow, slew_shares=slew_shares)]},
                 slew_shares)


def corner_shape(corner_name, path=BLEND_FILE, slew_shares=None):
    """The driver waveform of one corner for one slew."""
    slew_shares = hd_unless(slew_shares)
    blends = read_blends(path, slew_shares)
    if corner_name not in blends:
        raise WaveformError(f"no calibrated driver blend for {corner_name} at slew "
                            f"{shares_text(slew_shares)} % in {path}; "
                            f"run python -m ifvtlut.waveform calibrate {corner_name}")
    return two_blends(*blends[corner_name], slew_shares=slew_shares)


def judge_shape():
    """The edge of the unseen points, where solver and ngspice see the same input."""
    return Shape(blend(settings.JUDGE_BLEND))


def crossing(time, values, level_value, rising, after=None):
    """Last crossing time of level_value in the given direction, by linear interpolation."""
    time, values = np.asarray(time), np.asarray(values)
    if rising:
        hits = np.flatnonzero((values[:-1] < level_value) & (values[1:] >= level_value))
    else:
        hits = np.flatnonzero((values[:-1] > level_value) & (values[1:] <= level_value))
    if after is not None:
        hits = hits[time[hits + 1] >= after]
    if not len(hits):
        raise WaveformError(f"no {'rising' if rising else 'falling'} crossing of {level_value:g}")
    k = hits[-1]
    return float(time[k] + (level_value - values[k]) / (values[k + 1] - values[k])
                 * (time[k + 1] - time[k]))


# ------------------------------------------------------------ shape measure

def _normalized(time, values, vdd, rising):
    """Times at SHAPE_LEVELS in slews, from the 20 % point."""
    shares = values / vdd if rising else 1.0 - values / vdd
    t20 = crossing(time, shares, 0.2, True)
    t80 = crossing(time, shares, 0.8, True)
    slew = t80 - t20
    return np.array([(crossing(time, shares, x, True) - t20) / slew for x in SHAPE_LEVELS])


def stage_scale(corner):
    """A typical stage slew at a corner (s), from the solver's slew probe."""
    cells = [circuit.read_cell(name) for name in settings.CELLS]
    low, high = probe_slews(corner, cells, judge_shape())
    return float(np.sqrt(low * high) / 3)


def measure_shape(run_dir, corners=SHAPE_CORNERS):
    """Measure the fanout-four shape with ngspice, averaged over both edges and corners."""
    samples = []
    for name in corners:
        corner = kit.parse_corner(name)
        scale = stage_scale(corner)
        text = spice.render("shape.sp", corner=name, library=str(kit.model_library()),
                            process=corner.process, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
                            cells=str(Path("cells").resolve()), ramp=f"{scale:.6g}",
                            fall_start=f"{30 * scale:.6g}", fall_end=f"{31 * scale:.6g}",
                            tstep=f"{scale / 500:.6g}", tstop=f"{60 * scale:.6g}",
                            tmax=f"{scale / 50:.6g}")
        files = spice.run(text, run_dir, outputs=("shape.raw",), name="shape")
        vectors = spice.read_raw(files["shape.raw"])[0]["vectors"]
        time, values = vectors["time"], vectors["v(y)"]
        half = time < 30 * scale
        # The middle stage output rises while a rises, and falls while a falls
        samples.append(_normalized(time[half], values[half], corner.vdd, True))
        samples.append(_normalized(time[~half], values[~half], corner.vdd, False))
    average = np.mean(samples, axis=0)
    # Extend to the rails by one more interval at each end, and start at 0
    start = average[0] - (average[1] - average[0])
    end = average[-1] + (average[-1] - average[-2])
    times = np.concatenate([[start], average, [end]]) - start
    shares = np.concatenate([[0.0], SHAPE_LEVELS, [1.0]])
    return [(round(float(t), 4), float(s)) for t, s in zip(times, shares)]


# ------------------------------------------------------- blend calibration

# Members: (ifvt_inv_1 loads on the stage before the driver, driver, extra
# ifvt_inv_1 loads on the driver, cell under test, its fanout)
MEMBERS = [(lead, driver, extra, cell, fanout)
           for lead in settings.CALIBRATION_LEAD_LOADS
           for driver in ("ifvt_inv_1", "ifvt_inv_4") for extra in (0, 2)
           for cell in ("ifvt_inv_1", "ifvt_inv_4") for fanout in (1, 4)]


def _chain(index, lead, driver, extra, cell, fanout, vdd, scale, rising):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    lines = [f"* member {index}: {driver} with {extra} extra loads, its input from an ifvt_inv_1 with "
             f"{lead} extra loads, drives {cell} at fanout {fanout}",
             f"vs{index} s{index} 0 pwl(0 {low:g} {scale:.6g} {high:g})",
             f"xa{index} s{index} 0 0 vdd vdd p{index} ifvt_inv_1",
             f"xd{index} p{index} 0 0 vdd vdd a{index} {driver}",
             f"xc{index} a{index} 0 0 vdd vdd b{index} {cell}"]
    lines += [f"xl{index}_{k} p{index} 0 0 vdd vdd l{index}_{k} ifvt_inv_1" for k in range(lead)]
    lines += [f"xe{index}_{k} a{index} 0 0 vdd vdd e{index}_{k} ifvt_inv_1" for k in range(extra)]
    lines += [f"xf{index}_{k} b{index} 0 0 vdd vdd f{index}_{k} ifvt_inv_1" for k in range(fanout)]
    return lines


def _ideal(index, cell, fanout, pwl_text):
    lines = [f"* ideal {index}", f"vi{index} i{index} 0 pwl({pwl_text})",
             f"xi{index} i{index} 0 0 vdd vdd o{index} {cell}"]
    lines += [f"xg{index}_{k} o{index} 0 0 vdd vdd g{index}_{k} ifvt_inv_1" for k in range(fanout)]
    return lines


def _measures(key, vdd, node_in, node_out, rising_in, slew_shares):
    in_word, out_word = ("rise", "fall") if rising_in else ("fall", "rise")
    low, high = (vdd * share if rising_in else vdd * (1 - share) for share in slew_shares)
    return [f"meas tran d{key} trig v({node_in}) val={vdd / 2:.6g} {in_word}=1 "
            f"targ v({node_out}) val={vdd / 2:.6g} {out_word}=1",
            f"meas tran s{key} trig v({node_in}) val={low:.6g} {in_word}=1 "
            f"targ v({node_in}) val={high:.6g} {in_word}=1",
            f"print d{key}", f"print s{key}"]


def _deck(corner, members, measures, scale):
    return spice.render("calibrate.sp", corner=corner.name, library=str(kit.model_library()),
                        process=corner.process, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
                        cells=str(Path("cells").resolve()), members="\n".join(members),
                        measures="\n".join(measures), tstep=f"{scale / 1000:.6g}",
                        tstop=f"{settings.CALIBRATION_WINDOW * scale:.6g}", tmax=f"{scale / 30:.6g}")


def _stage_errors(corner, scale, real, alpha, run_dir, slew_shares):
    """Each member's delay error (% of delay plus half the input slew) for one blend or waveform."""
    shape = alpha if isinstance(alpha, Shape) else Shape(blend(alpha, slew_shares=slew_shares), slew_shares)
    lines, measures = [], []
    for index, member in enumerate(MEMBERS):
        for rising in (True, False):
            key = 2 * index + (0 if rising else 1)
            text = shape.pwl(0.0, real[f"s{key}"], 0.0, corner.vdd, rising)
            lines += _ideal(key, member[3], member[4], text)
            measures += _measures(key, corner.vdd, f"i{key}", f"o{key}", rising, slew_shares)
    files = spice.run(_deck(corner, lines, measures, scale), run_dir, name="calibrate")
    ideal = spice.read_values(files["calibrate.out"], list(real))
    # Weigh by the stage's delay plus half its input slew, the time it adds to a path
    return np.array([100 * (ideal[f"d{key}"] - real[f"d{key}"])
                     / abs(real[f"d{key}"] + 0.5 * real[f"s{key}"])
                     for key in range(2 * len(MEMBERS))])


def least_squares_blend(ramp, shape):
    """The blend in 0 to 1 with the least sum of squared errors, each error linear between its ends."""
    ramp, slope = np.asarray(ramp, dtype=float), np.asarray(shape, dtype=float) - np.asarray(ramp, dtype=float)
    if not np.isfinite(ramp).all() or not np.isfinite(slope).all():
        raise WaveformError("a stage error of the calibration is not finite")
    if not slope.any():
        raise WaveformError("the blend does not move the stage delay")
    return round(float(np.clip(-(ramp @ slope) / (slope @ slope), 0.0, 1.0)), 3)


def calibrate_corner(name, run_dir, slew_shares=None):
    """The two blends at which ideal edges give the real drivers' stage delays.

    The members whose driver has a fast input give the fast blend, and
    those whose driver has a slow input the slow blend, each at the
    geometric mean of its members' real slews. A corner of
    settings.SINGLE_BLEND_CORNERS takes the fast blend at both slews.
    """
    slew_shares = hd_unless(slew_shares)
    corner = kit.parse_corner(name)
    scale = stage_scale(corner)
    lines, measures = [], []
    for index, member in enumerate(MEMBERS):
        for rising in (True, False):
            key = 2 * index + (0 if rising else 1)
            lines += _chain(key, *member, corner.vdd, scale, rising)
            measures += _measures(key, corner.vdd, f"a{key}", f"b{key}", rising, slew_shares)
    files = spice.run(_deck(corner, lines, measures, scale), run_dir, name="calibrate")
    names = [f"{kind}{key}" for key in range(2 * len(MEMBERS)) for kind in ("d", "s")]
    real = spice.read_values(files["calibrate.out"], names)
    # Take each member's error as linear in the blend, and each group's least squares blend in 0 to 1
    ramp = _stage_errors(corner, scale, real, 0.0, run_dir, slew_shares)
    shape = _stage_errors(corner, scale, real, 1.0, run_dir, slew_shares)
    found = {}
    for word, lead in (("fast", settings.CALIBRATION_LEAD_LOADS[0]), ("slow", settings.CALIBRATION_LEAD_LOADS[-1])):
        keys = [2 * index + edge for index, member in enumerate(MEMBERS) if member[0] == lead for edge in (0, 1)]
        found[f"{word}_blend"] = least_squares_blend(ramp[keys], shape[keys])
        found[f"{word}_slew"] = float(np.exp(np.mean([np.log(real[f"s{key}"]) for key in keys])) * 1e9)
    if not found["fast_slew"] < found["slow_slew"]:
        raise WaveformError(f"{name}: the drivers with a slow input give {found['slow_slew']:.4g} ns, "
                            f"not more than those with a fast input, {found['fast_slew']:.4g} ns")
    # Hold the fast blend at every slew where the corner takes one blend
    if name in settings.SINGLE_BLEND_CORNERS:
        found["slow_blend"] = found["fast_blend"]
    waveform = two_blends(found["fast_blend"], found["fast_slew"], found["slow_blend"], found["slow_slew"],
                          slew_shares)
    errors = _stage_errors(corner, scale, real, waveform, run_dir, slew_shares)
    return {"corner": name, "slew": shares_text(slew_shares), **found,
            "ramp_bias": float(ramp.mean()), "shape_bias": float(shape.mean()), "bias": float(errors.mean()),
            "rms": float(np.sqrt((errors ** 2).mean())),
            "worst": float(errors[np.abs(errors).argmax()])}


def _calibrate_job(job):
    from . import pool
    name, slew_shares = job
    return calibrate_corner(name, pool.run_folder(), slew_shares)


def write_blends(results, path=BLEND_FILE, only_slew=None):
    """Merge calibrated blends into the committed file, one row per corner and slew.

    only_slew, a slew's shares as text (20-80), drops the rows of every other slew.
    """
    fields = list(BLEND_FIELDS)
    rows = {}
    if Path(path).is_file():
        with Path(path).open() as handle:
            for row in csv.DictReader(line for line in handle if not line.startswith("#")):
                if not all(row.get(field) for field in fields):
                    raise WaveformError(f"{path}: unreadable row {row}")
                if only_slew is None or row["slew"] == only_slew:
                    rows[(row["corner"], row["slew"])] = row
    for result in results:
        if any(field not in result for field in fields):
            raise WaveformError(f"calibration result {result} lacks a field of {fields}")
        # Keep four significant digits of a slew (ns), which spans five decades over the corners
        rows[(result["corner"], result["slew"])] = {
            key: (f"{value:.4g}" if key.endswith("_slew") else f"{value:.3f}" if isinstance(value, float)
                  else value) for key, value in result.items()}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with Path(path).open("w", newline="") as handle:
        handle.write("# Generated by `python -m ifvtlut.waveform calibrate`; do not edit.\n"
                     "# Driver blends per corner and slew (0 ramp, 1 measured shape) of the drivers with a\n"
                     "# fast and a slow input, at their mean slews (ns), and the stage-delay errors (%)\n"
                     "# over the calibration family: ramp, shape, and at the corner's waveform.\n")
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for key in sorted(rows):
            writer.writerow({field: rows[key][field] for field in fields})
    return rows


def write_report(rows, command):
    from .report import commit as checkout_commit
    commit = checkout_commit()
    leads = settings.CALIBRATION_LEAD_LOADS
    lines = ["# Driver waveforms", "",
             f"Generated by `{command}` on commit {commit}, {date.today().isoformat()} (the last corners "
             "calibrated; earlier rows keep their own run).", "",
             "Each corner's driver waveform blends a straight ramp (0) with the measured fanout-four "
             f"shape (1). The calibration family is {len(MEMBERS)} pairs of a real driver (ifvt_inv_1 or "
             "ifvt_inv_4 with 0 or 2 extra loads, its input from an ifvt_inv_1 with "
             f"{leads[0]} or {leads[-1]} extra loads) and a "
             "cell under test (ifvt_inv_1 or ifvt_inv_4 at fanout 1 or 4), both edges. For each, "
             "ngspice gives the cell's delay when the real driver drives it and when an ideal source "
             "drives it at the real edge's slew, hd's 20 % to 80 %. The error is a share of the stage's "
             "delay plus half its input slew, each member's error taken as linear in the blend between "
             f"its values at 0 and 1. The members whose driver input comes from {leads[0]} extra loads "
             "give the fast blend, the least squares one in 0 to 1, at the geometric mean of their real "
             f"slews; those from {leads[-1]} extra loads give the slow blend at theirs. Between the two "
             "slews each share's time is linear in the slew, and outside them the edge keeps the nearer "
             "blend. At the corners of settings.SINGLE_BLEND_CORNERS "
             f"({', '.join(settings.SINGLE_BLEND_CORNERS)}) the waveform holds the fast blend at every "
             "slew, and the slow blend column repeats it. The last three columns are the family's errors "
             "at that waveform. The timed-path "
             "gate uses other circuits, the adders of synth/adder.v and synth/adder16.v.", "",
             "| corner | fast blend | fast slew (ns) | slow blend | slow slew (ns) | ramp mean (%) | "
             "shape mean (%) | mean (%) | rms (%) | worst (%) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for key in sorted(rows):
        row = rows[key]
        lines.append(f"| {row['corner']} | {row['fast_blend']} | {row['fast_slew']} | {row['slow_blend']} | "
                     f"{row['slow_slew']} | {row['ramp_bias']} | {row['shape_bias']} | {row['bias']} | "
                     f"{row['rms']} | {row['worst']} |")
    lines += ["", "The measured shape (settings.DRIVER_SHAPE) comes from `python -m ifvtlut.waveform "
              f"shape` at {', '.join(SHAPE_CORNERS)}.", ""]
    REPORT.parent.mkdir(exist_ok=True)
    REPORT.write_text("\n".join(lines))


def main(argv=None):
    from . import pool
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["shape"]:
        points = measure_shape(pool.run_folder())
        print("DRIVER_SHAPE = (")
        for time, share in points:
            print(f"    ({time}, {share}),")
        print(")")
        return
    if not argv or argv[0] != "calibrate":
        raise SystemExit("usage: python -m ifvtlut.waveform shape | calibrate grid|ci|kit|CORNER ...")
    # Calibrate every corner at hd's slew, which every build takes
    hd = tuple(liberty.hd_slew_shares())
    jobs = []
    for word in argv[1:]:
        if word == "grid":
            jobs += [(kit.corner_name("tt", temp, vdd), hd) for temp in settings.GRID_TEMP
                     for vdd in settings.GRID_VDD]
        elif word == "ci":
            jobs += [(name, hd) for name in settings.CI_CORNERS]
        elif word == "kit":
            jobs += [(name, hd) for name in settings.KIT_CORNERS]
        else:
            kit.parse_corner(word)
            jobs.append((word, hd))
    jobs = list(dict.fromkeys(jobs))
    started = clock.time()
    results = pool.run_all(_calibrate_job, jobs, "calibrate",
                           name=lambda job: f"{job[0]} at {shares_text(job[1])} %")
    rows = write_blends(results, only_slew=shares_text(hd))
    write_report(rows, "python -m ifvtlut.waveform " + " ".join(argv))
    for result in results:
        print(f"calibrate: {result['corner']} at {result['slew']} %: blend {result['fast_blend']:.3f} up to "
              f"{result['fast_slew']:.4g} ns, {result['slow_blend']:.3f} from {result['slow_slew']:.4g} ns, "
              f"mean {result['bias']:+.2f} %, rms {result['rms']:.2f} %")
    print(f"calibrate: {len(results)} corners in {clock.time() - started:.0f} s")


if __name__ == "__main__":
    main()
