"""Driver waveforms and waveform measurements

Each corner library carries one driver waveform, Liberty's
normalized_driver_waveform, and every table of that corner is characterised
with it. signoff re-simulates with the same waveform, read from the library.
Time is in units of the edge's 20 % to 80 % time (its slew), and the level
is a share of the swing.

A corner's waveform blends two shapes with the same 20 % to 80 % time: a
straight ramp, and the measured output of an ifvt_inv_1 stage at fanout
four (settings.DRIVER_SHAPE). A real edge approaches the rail with a tail,
and near threshold a receiver's current follows that tail, so a ramp makes
the next stage too fast. How long the tail of a real stage is depends on
supply and temperature, so each corner's blend is calibrated at that corner:
it is the blend at which an ideal source gives the same mean stage delay as
real drivers, over a family of driver and fanout pairs. The blends are
committed in ifvtlut/data/driver_blend.csv, written by
`python -m ifvtlut.waveform calibrate`.
"""
import csv
import sys
import time as clock
from datetime import date
from pathlib import Path

import numpy as np

from . import circuit, kit, settings, spice
from .index import probe_slews

SHAPE_CORNERS = ("tt_025C_1v80", "tt_025C_1v00", "tt_n40C_0v50", "tt_125C_0v50")
SHAPE_LEVELS = (0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95,
                0.98, 0.99, 0.995)
BLEND_FILE = Path(__file__).parent / "data" / "driver_blend.csv"
REPORT = Path("reports/waveform.md")


class WaveformError(RuntimeError):
    """A waveform with a missing crossing, or a shape or blend that cannot be used."""


class Shape:
    """One normalized edge: times in slews against shares of the swing."""

    def __init__(self, points):
        array = np.asarray(points, dtype=float)
        if array.ndim != 2 or array.shape[1] != 2 or len(array) < 2:
            raise WaveformError(f"a driver waveform needs (time, share) pairs, not {points!r}")
        self.times, self.shares = array[:, 0], array[:, 1]
        if self.times[0] != 0 or self.shares[0] != 0 or self.shares[-1] != 1:
            raise WaveformError("a driver waveform must start at (0, 0) and end at share 1")
        if (np.diff(self.times) <= 0).any() or (np.diff(self.shares) <= 0).any():
            raise WaveformError("a driver waveform must rise strictly in time and share")
        width = self.share_time(0.8) - self.share_time(0.2)
        if abs(width - 1.0) > 1e-3:
            raise WaveformError(f"a driver waveform's 20 % to 80 % time must be 1, not {width:.4g}")

    @property
    def points(self):
        return [(float(t), float(s)) for t, s in zip(self.times, self.shares)]

    def share_time(self, share):
        """Time (in slews) at which the edge reaches a share of the swing."""
        return float(np.interp(share, self.shares, self.times))

    def level(self, time, slew, rising):
        """Share of the swing at time (s) for an edge starting at 0 with this slew."""
        value = np.interp(np.asarray(time) / np.asarray(slew), self.times, self.shares)
        return np.where(rising, value, 1.0 - value)

    def duration(self, slew):
        """Time from the start of an edge to its end (s)."""
        return self.times[-1] * np.asarray(slew)

    def breakpoints(self, slew):
        """Breakpoint times of each edge (s), shape (points, edges)."""
        return np.outer(self.times, np.atleast_1d(slew))

    def half_time(self, slew):
        """Time of the 50 % point after the edge starts (s)."""
        return self.share_time(0.5) * np.asarray(slew)

    def pwl(self, start, slew, low, high, rising=True):
        """SPICE pwl points of one edge from start (s), between levels low and high."""
        shares = self.shares if rising else 1.0 - self.shares
        return " ".join(f"{start + t * slew:.9g} {low + s * (high - low):.9g}"
                        for t, s in zip(self.times, shares))


def blend(alpha, measured=None):
    """Points of the blend alpha between a straight ramp (0) and the measured shape (1)."""
    if not 0.0 <= alpha <= 1.0:
        raise WaveformError(f"blend {alpha} is outside 0 to 1")
    measured = np.asarray(measured if measured is not None else settings.DRIVER_SHAPE, dtype=float)
    times, shares = measured[:, 0], measured[:, 1]
    # Align the ramp with the measured shape at 20 %, so both reach 80 % one slew later
    ramp = shares / 0.6
    ramp = ramp - (np.interp(0.2, shares, ramp) - np.interp(0.2, shares, times))
    mixed = (1 - alpha) * ramp + alpha * times
    mixed = mixed - mixed[0]
    return [(round(float(t), 5), float(s)) for t, s in zip(mixed, shares)]


def read_blends(path=BLEND_FILE):
    """Calibrated blend of each corner, from the committed file."""
    if not Path(path).is_file():
        raise WaveformError(f"driver blends missing: {path}")
    blends = {}
    with Path(path).open() as handle:
        rows = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(rows):
        try:
            blends[row["corner"]] = float(row["blend"])
        except (KeyError, TypeError, ValueError):
            raise WaveformError(f"{path}: unreadable row {row}") from None
    return blends


def corner_shape(corner_name, path=BLEND_FILE):
    """The driver waveform of one corner."""
    blends = read_blends(path)
    if corner_name not in blends:
        raise WaveformError(f"no calibrated driver blend for {corner_name} in {path}; "
                            f"run python -m ifvtlut.waveform calibrate {corner_name}")
    return Shape(blend(blends[corner_name]))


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

# Members: (driver, extra ifvt_inv_1 loads on the driver, cell under test, its fanout)
MEMBERS = [(driver, extra, cell, fanout)
           for driver in ("ifvt_inv_1", "ifvt_inv_4") for extra in (0, 2)
           for cell in ("ifvt_inv_1", "ifvt_inv_4") for fanout in (1, 4)]


def _chain(index, driver, extra, cell, fanout, vdd, scale, rising):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    lines = [f"* member {index}: {driver} with {extra} extra loads drives {cell} at fanout {fanout}",
             f"vs{index} s{index} 0 pwl(0 {low:g} {scale:.6g} {high:g})",
             f"xa{index} s{index} 0 0 vdd vdd p{index} ifvt_inv_1",
             f"xd{index} p{index} 0 0 vdd vdd a{index} {driver}",
             f"xc{index} a{index} 0 0 vdd vdd b{index} {cell}"]
    lines += [f"xe{index}_{k} a{index} 0 0 vdd vdd e{index}_{k} ifvt_inv_1" for k in range(extra)]
    lines += [f"xf{index}_{k} b{index} 0 0 vdd vdd f{index}_{k} ifvt_inv_1" for k in range(fanout)]
    return lines


def _ideal(index, cell, fanout, pwl_text):
    lines = [f"* ideal {index}", f"vi{index} i{index} 0 pwl({pwl_text})",
             f"xi{index} i{index} 0 0 vdd vdd o{index} {cell}"]
    lines += [f"xg{index}_{k} o{index} 0 0 vdd vdd g{index}_{k} ifvt_inv_1" for k in range(fanout)]
    return lines


def _measures(key, vdd, node_in, node_out, rising_in):
    in_word, out_word = ("rise", "fall") if rising_in else ("fall", "rise")
    low, high = (0.2 * vdd, 0.8 * vdd) if rising_in else (0.8 * vdd, 0.2 * vdd)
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
                        tstop=f"{40 * scale:.6g}", tmax=f"{scale / 30:.6g}")


def _stage_errors(corner, scale, real, alpha, run_dir):
    """Each member's delay error (% of delay plus half the input slew) for one blend."""
    shape = Shape(blend(alpha))
    lines, measures = [], []
    for index, member in enumerate(MEMBERS):
        for rising in (True, False):
            key = 2 * index + (0 if rising else 1)
            text = shape.pwl(0.0, real[f"s{key}"], 0.0, corner.vdd, rising)
            lines += _ideal(key, member[2], member[3], text)
            measures += _measures(key, corner.vdd, f"i{key}", f"o{key}", rising)
    files = spice.run(_deck(corner, lines, measures, scale), run_dir, name="calibrate")
    ideal = spice.read_values(files["calibrate.out"], list(real))
    # Weigh by the stage's delay plus half its input slew, the time it adds to a path
    return np.array([100 * (ideal[f"d{key}"] - real[f"d{key}"])
                     / abs(real[f"d{key}"] + 0.5 * real[f"s{key}"])
                     for key in range(2 * len(MEMBERS))])


def calibrate_corner(name, run_dir):
    """The blend at which ideal edges give the real drivers' mean stage delay."""
    corner = kit.parse_corner(name)
    scale = stage_scale(corner)
    lines, measures = [], []
    for index, member in enumerate(MEMBERS):
        for rising in (True, False):
            key = 2 * index + (0 if rising else 1)
            lines += _chain(key, *member, corner.vdd, scale, rising)
            measures += _measures(key, corner.vdd, f"a{key}", f"b{key}", rising)
    files = spice.run(_deck(corner, lines, measures, scale), run_dir, name="calibrate")
    names = [f"{kind}{key}" for key in range(2 * len(MEMBERS)) for kind in ("d", "s")]
    real = spice.read_values(files["calibrate.out"], names)
    # Mean error is close to linear in the blend: solve for zero from both ends
    ramp_bias = _stage_errors(corner, scale, real, 0.0, run_dir).mean()
    shape_bias = _stage_errors(corner, scale, real, 1.0, run_dir).mean()
    if shape_bias == ramp_bias:
        raise WaveformError(f"{name}: the blend does not move the stage delay")
    alpha = float(np.clip(ramp_bias / (ramp_bias - shape_bias), 0.0, 1.0))
    alpha = round(alpha, 3)
    errors = _stage_errors(corner, scale, real, alpha, run_dir)
    return {"corner": name, "blend": alpha, "ramp_bias": float(ramp_bias),
            "shape_bias": float(shape_bias), "bias": float(errors.mean()),
            "rms": float(np.sqrt((errors ** 2).mean())),
            "worst": float(errors[np.abs(errors).argmax()])}


def _calibrate_job(name):
    from . import pool
    return calibrate_corner(name, pool.run_folder())


def write_blends(results, path=BLEND_FILE):
    """Merge calibrated blends into the committed file, one row per corner."""
    rows = {}
    if Path(path).is_file():
        with Path(path).open() as handle:
            for row in csv.DictReader(line for line in handle if not line.startswith("#")):
                rows[row["corner"]] = row
    for result in results:
        rows[result["corner"]] = {key: (f"{value:.3f}" if isinstance(value, float) else value)
                                  for key, value in result.items()}
    fields = ["corner", "blend", "ramp_bias", "shape_bias", "bias", "rms", "worst"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with Path(path).open("w", newline="") as handle:
        handle.write("# Generated by `python -m ifvtlut.waveform calibrate`; do not edit.\n"
                     "# Driver blend per corner (0 ramp, 1 measured shape) and the stage-delay\n"
                     "# errors (%) over the calibration family: ramp, shape, and at the blend.\n")
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for corner in sorted(rows):
            writer.writerow({field: rows[corner][field] for field in fields})
    return rows


def write_report(rows, command):
    from .report import commit as checkout_commit
    commit = checkout_commit()
    lines = ["# Driver waveforms", "",
             f"Generated by `{command}` on commit {commit}, {date.today().isoformat()} (the last corners "
             "calibrated; earlier rows keep their own run).", "",
             "Each corner's driver waveform blends a straight ramp (0) with the measured fanout-four "
             "shape (1). The calibration family is 16 pairs of a real driver (ifvt_inv_1 or ifvt_inv_4 "
             "with 0 or 2 extra loads) and a cell under test (ifvt_inv_1 or ifvt_inv_4 at fanout 1 or "
             "4), both edges. For each, ngspice gives the cell's delay when the real driver drives it and "
             "when an ideal source in the blend does, at the real edge's 20 % to 80 % time. The error is "
             "a share of the stage's delay plus half its input slew. The blend is the one with zero mean "
             "error. The timed-path gate uses another circuit, the adder of synth/adder.v.", "",
             "| corner | blend | ramp mean (%) | shape mean (%) | blend mean (%) | blend rms (%) | worst (%) |",
             "|---|---|---|---|---|---|---|"]
    for corner in sorted(rows):
        row = rows[corner]
        lines.append(f"| {corner} | {row['blend']} | {row['ramp_bias']} | {row['shape_bias']} | "
                     f"{row['bias']} | {row['rms']} | {row['worst']} |")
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
    corners = []
    for word in argv[1:]:
        if word == "grid":
            corners += [kit.corner_name("tt", temp, vdd) for temp in settings.GRID_TEMP
                        for vdd in settings.GRID_VDD]
        elif word == "ci":
            corners += list(settings.CI_CORNERS)
        elif word == "kit":
            corners += list(settings.KIT_CORNERS)
        else:
            kit.parse_corner(word)
            corners.append(word)
    corners = list(dict.fromkeys(corners))
    started = clock.time()
    results = pool.run_all(_calibrate_job, corners, "calibrate", name=str)
    rows = write_blends(results)
    write_report(rows, "python -m ifvtlut.waveform " + " ".join(argv))
    for result in results:
        print(f"calibrate: {result['corner']}: blend {result['blend']:.3f}, mean {result['bias']:+.2f} %, "
              f"rms {result['rms']:.2f} %")
    print(f"calibrate: {len(results)} corners in {clock.time() - started:.0f} s")


if __name__ == "__main__":
    main()
