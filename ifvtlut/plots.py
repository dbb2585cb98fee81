"""Error histograms"""
import argparse
import csv
import io
import json
import math
import subprocess
import sys
import time
from dataclasses import dataclass, field
from datetime import date
from pathlib import Path

import matplotlib
# Pick the file backend before pyplot loads, since CI has no display
matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from . import settings  # noqa: E402
from .report import commit  # noqa: E402

# Bins of each kind: width, bins on either side of zero, unit
PLOT_BINS = {"percent": (1.0, 10, "%"), "picoseconds": (1.0, 10, "ps"), "path": (1.0, 15, "%"),
             "reference": (5.0, 10, "%"), "millivolts": (0.5, 10, "mV"), "conductance": (0.25, 10, "%"),
             "femtoseconds": (20.0, 10, "fs")}
# Bound of signoff's reference check on the median unsigned error of plain netlists
PLOT_KIT_MEDIAN_PCT = 25.0
# Largest PNG that reports/plots takes
PLOT_PNG_BYTES = 80_000
PLOT_DPI = 100
# Colours of the PNG palette, which keeps a figure of flat colours small
PLOT_COLOURS = 64
# Agreement of a file's own error columns with the errors recomputed from its figures
PLOT_AGREE_ABSOLUTE = 0.01
PLOT_AGREE_RELATIVE = 1e-3

COMMAND = "python -m ifvtlut.plots"
PLOTS = Path("build/plots")
REPORT = Path("reports/histograms.md")
REPORT_PLOTS = Path("reports/plots")
POPULATIONS = ("unseen", "arcs-ci", "arcs-kit", "arcs-ifvt", "reference", "paths", "fits", "inversion",
               "scaling")
SELECTIONS = {"ci": ("unseen", "arcs-ci", "arcs-kit", "reference", "paths"), "all": POPULATIONS}
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
FIGURE_KINDS = ("delay", "slew")


class PlotsError(RuntimeError):
    """A population whose input is missing, garbled or empty, or a figure past its size."""


# Bins and figures of a population

@dataclass(frozen=True)
class Bins:
    """Fixed bins of one width on either side of zero, with an underflow and an overflow bin."""
    kind: str
    width: float
    half: int
    unit: str

    @property
    def edges(self):
        # Multiply whole numbers by the width, so that every edge is exact
        return self.width * np.arange(-self.half, self.half + 1)


BINS = {kind: Bins(kind, *values) for kind, values in PLOT_BINS.items()}


def bin_counts(values, edges):
    """Counts of the underflow bin, each bin and the overflow bin.

    A value on an edge counts in the bin above it, so a bin holds
    low <= value < high, the underflow bin value < the first edge and the
    overflow bin value >= the last edge.
    """
    values = np.asarray(values, dtype=float)
    if not np.isfinite(values).all():
        raise PlotsError("a value to bin is not finite")
    counts = np.bincount(np.searchsorted(edges, values, side="right"), minlength=len(edges) + 1)
    if counts.sum() != len(values):
        raise PlotsError(f"bin counts add up to {counts.sum()}, not the population's {len(values)}")
    return counts


def worst(values):
    """The value of largest magnitude, with its sign; on a tie the positive one."""
    if len(values) == 0:
        raise PlotsError("no values, so no worst")
    return float(max(values, key=lambda value: (abs(value), value)))


@dataclass
class Histogram:
    name: str               # a short label, and the PNG stem where it stands alone
    title: str
    values: np.ndarray
    bins: Bins
    bound: float | None     # +/- bound in the bins' unit
    axis_label: str
    rule: np.ndarray = None  # per value: within the gate's 5 % or 2 ps

    def __post_init__(self):
        self.values = np.asarray(self.values, dtype=float)
        if len(self.values) == 0:
            raise PlotsError(f"{self.title}: the population is empty")
        if not np.isfinite(self.values).all():
            raise PlotsError(f"{self.title}: a value is not finite")
        self.counts = bin_counts(self.values, self.bins.edges)

    @property
    def median(self):
        return float(np.median(self.values))

    @property
    def worst(self):
        return worst(self.values)

    @property
    def within(self):
        """Share within the bound, the bound itself included."""
        return None if self.bound is None else float(np.mean(np.abs(self.values) <= self.bound))


@dataclass
class Figure:
    name: str               # PNG stem
    histograms: list
    columns: int = 1


@dataclass
class Population:
    key: str
    title: str
    inputs: list            # paths read
    run: str                # the command that wrote them, and where
    figures: list
    notes: list = field(default_factory=list)
    extra: list = field(default_factory=list)   # report lines of the population's own figures
    seconds: float = 0.0

    @property
    def histograms(self):
        return [histogram for figure in self.figures for histogram in figure.histograms]


# Reading

def signed_pct(model, reference, where):
    """Model less reference over |reference|, in %, so that a positive error is slow."""
    if reference == 0.0:
        raise PlotsError(f"{where}: the reference is zero, no relative error")
    return 100.0 * (model - reference) / abs(reference)


def agrees(found, expected):
    return abs(found - expected) <= PLOT_AGREE_ABSOLUTE + PLOT_AGREE_RELATIVE * abs(expected)


def read_rows(path, columns, writer):
    """(line number, row) of a CSV that holds every named column; writer names the run that writes it."""
    path = Path(path)
    if not path.is_file():
        raise PlotsError(f"{path} missing; {writer} writes it")
    try:
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            header = reader.fieldnames or []
            missing = [column for column in columns if column not in header]
            if missing:
                raise PlotsError(f"{path}: line 1: no column {missing[0]!r} in the header {header}")
            rows = []
            for number, row in enumerate(reader, start=2):
                if None in row or any(value is None for value in row.values()):
                    raise PlotsError(f"{path}: line {number}: {len(header)} fields expected")
                rows.append((number, row))
    except (csv.Error, UnicodeDecodeError) as error:
        raise PlotsError(f"{path}: unreadable: {error}") from None
    if not rows:
        raise PlotsError(f"{path}: no rows, so an empty population")
    return rows


def number(row, column, where):
    try:
        value = float(row[column])
    except (TypeError, ValueError):
        raise PlotsError(f"{where}: {column} {row[column]!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotsError(f"{where}: {column} {row[column]!r} is not finite")
    return value


def checkout_of(build):
    """The git checkout that holds the build folder, with its commit."""
    folder = Path(build).resolve().parent
    # Take no optional lock, so that reading another checkout writes nothing there
    git = ["git", "--no-optional-locks", "-C", str(folder)]
    head = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode:
        return f"{folder}, not a git checkout"
    dirty = subprocess.run(git + ["status", "--porcelain", "--untracked-files=no", "--", ".", ":!reports"],
                           capture_output=True, text=True).stdout.strip()
    return f"the checkout {folder} (HEAD now {head.stdout.strip()}{', with uncommitted changes' if dirty else ''})"


def delay_slew_figures(prefix, title, values, axis_model):
    """The % and ps figures of delays and slews; values[kind] holds pct, ps and rule lists."""
    figures = []
    for kind in FIGURE_KINDS:
        if kind not in values:
            raise PlotsError(f"{title}: no {kind} values, so an empty population")
    for kind in FIGURE_KINDS:
        rule = np.array(values[kind]["rule"])
        figures.append(Figure(f"{prefix}_{kind}_pct", [Histogram(
            f"{kind} (%)", f"{title}, {kind}", values[kind]["pct"], BINS["percent"],
            settings.UNSEEN_DELAY_PCT, f"{axis_model} - ngspice, % of |ngspice|", rule)]))
        figures.append(Figure(f"{prefix}_{kind}_ps", [Histogram(
            f"{kind} (ps)", f"{title}, {kind}", values[kind]["ps"], BINS["picoseconds"],
            settings.UNSEEN_DELAY_PS, f"{axis_model} - ngspice (ps)", rule)]))
    return figures


def add_figure(values, kind, model_ps, reference_ps, where):
    pct = signed_pct(model_ps, reference_ps, where)
    error = model_ps - reference_ps
    bound = max(settings.UNSEEN_DELAY_PCT / 100 * abs(reference_ps), settings.UNSEEN_DELAY_PS)
    entry = values.setdefault(kind, {"pct": [], "ps": [], "rule": []})
    entry["pct"].append(pct)
    entry["ps"].append(error)
    entry["rule"].append(abs(error) <= bound)
    return pct, error


def unseen(build):
    path = build / "judge.csv"
    rows = read_rows(path, ("cell", "related", "kind", "ngspice_ns", "solver_ns", "error_pct", "error_ps"),
                     "`make judge` (python -m ifvtlut.judge)")
    values = {}
    for line, row in rows:
        where = f"{path}: line {line}"
        if row["kind"] not in FIGURE_KINDS:
            raise PlotsError(f"{where}: kind {row['kind']!r} is neither delay nor slew")
        reference, model = (number(row, column, where) * 1e3 for column in ("ngspice_ns", "solver_ns"))
        pct, error = add_figure(values, row["kind"], model, reference, where)
        if not (agrees(number(row, "error_pct", where), pct)
                and agrees(number(row, "error_ps", where), error)):
            raise PlotsError(f"{where}: error_pct {row['error_pct']} and error_ps {row['error_ps']} do not "
                             f"follow from ngspice_ns and solver_ns ({pct:+.6g} %, {error:+.6g} ps)")
    return Population("unseen", "Unseen points", [path], f"`python -m ifvtlut.judge` in {checkout_of(build)}",
                      delay_slew_figures("unseen", "Unseen points", values, "solver"),
                      ["The errors are recomputed from ngspice_ns and solver_ns."])


def read_report(path, config):
    if not path.is_file():
        raise PlotsError(f"{path} missing; `signoff run signoff/{config}.toml` writes it")
    try:
        report = json.loads(path.read_text())
        return report, report["verdict"], report["checks"]
    except (ValueError, KeyError, TypeError, UnicodeDecodeError) as error:
        raise PlotsError(f"{path}: unreadable: {error!r}") from None


def arcs(build, config):
    path = build / "signoff" / config / "report.json"
    report, verdict, checks = read_report(path, config)
    try:
        check = checks["arcs"]
        items, status = check["items"], check["status"]
    except (KeyError, TypeError) as error:
        raise PlotsError(f"{path}: no arcs check with items: {error!r}") from None
    if not isinstance(items, list):
        raise PlotsError(f"{path}: the arcs items are not a list")
    values, between = {}, 0
    for position, item in enumerate(items):
        where = f"{path}: arcs item {position}"
        if not isinstance(item, dict):
            raise PlotsError(f"{where}: not an object")
        # Skip the capacitance, leakage and energy items, which hold no table figure
        if "table_ps" not in item and "ngspice_ps" not in item:
            continue
        parts = str(item.get("name", "")).split("/")
        if len(parts) < 5 or parts[2] not in FIGURE_KINDS:
            raise PlotsError(f"{where}: name {item.get('name')!r} is not CELL/CORNER/delay|slew/ARC/EDGE")
        try:
            found = item["ngspice_ps"]
            # Take the slowest side state's figure, which the table must hold
            reference = float(max(found) if isinstance(found, list) else found)
            table = float(item["table_ps"])
        except (KeyError, TypeError, ValueError) as error:
            raise PlotsError(f"{where} ({item['name']}): unreadable figures: {error!r}") from None
        if not (math.isfinite(reference) and math.isfinite(table)):
            raise PlotsError(f"{where} ({item['name']}): a figure is not finite")
        add_figure(values, parts[2], table, reference, f"{where} ({item['name']})")
        between += parts[-1] == "between"
    title = f"Sign-off arcs, {config}"
    population = Population(f"arcs-{config}", title, [path],
                            f"`signoff run signoff/{config}.toml` in {checkout_of(build)}, verdict {verdict}, "
                            f"arcs {status}", delay_slew_figures(f"arcs_{config}", title, values, "table"))
    total = sum(len(entry["pct"]) for entry in values.values())
    population.notes.append(f"{between} of the {total} delay and slew items lie between index points, the "
                            "rest on them. ngspice's figure is the slowest side state's.")
    return population


def reference(build):
    folder = build / "signoff" / "kit"
    report_path = folder / "report.json"
    report, verdict, _ = read_report(report_path, "kit")
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise PlotsError(f"{report_path}: no figures")
    prefix, suffix = "kit_median_error_", "_plain_pct"
    gated = {key[len(prefix):-len(suffix)]: value for key, value in figures.items()
             if key.startswith(prefix) and key.endswith(suffix)}
    files = {path.name[len("reference."):-len(".csv")]: path
             for path in sorted((folder / "models").glob("reference.*.csv"))}
    if not gated and not files:
        raise PlotsError(f"{folder / 'models'}: no reference.<corner>.csv; `signoff run signoff/kit.toml` "
                         "writes them")
    for corner in sorted(set(gated) ^ set(files)):
        side = "no reference CSV" if corner in gated else f"no {prefix}{corner}{suffix} in {report_path}"
        raise PlotsError(f"{folder}: corner {corner} has {side}")
    corners, pooled, lines = [], [], []
    for corner, path in files.items():
        errors = []
        for line, row in read_rows(path, ("cell", "table", "own_ps", "kit_ps"), "`signoff run signoff/kit.toml`"):
            if row["table"] not in TABLE_KINDS:
                continue
            where = f"{path}: line {line}"
            errors.append(signed_pct(number(row, "own_ps", where), number(row, "kit_ps", where), where))
        corners.append(Histogram(corner, f"Kit reference, {corner}", errors, BINS["reference"],
                                 PLOT_KIT_MEDIAN_PCT, "own - kit, % of |kit|"))
        pooled += errors
        # Check the gated figure, signoff's median of unsigned errors, against the file
        unsigned = float(np.median(np.abs(errors)))
        # Compare within the rounding of signoff's printed figure
        if not agrees(unsigned, float(gated[corner])):
            raise PlotsError(f"{path}: median |error| {unsigned:.9g} % differs from signoff's "
                             f"{prefix}{corner}{suffix} {gated[corner]:.9g} %")
        lines.append(f"| {corner} | {len(errors)} | {unsigned:.2f} | {float(gated[corner]):.2f} |")
    pooled_histogram = Histogram("pooled", "Kit reference, all corners", pooled, BINS["reference"],
                                 PLOT_KIT_MEDIAN_PCT, "own - kit, % of |kit|")
    population = Population(
        "reference", "Kit reference", [folder / "models" / "reference.<corner>.csv", report_path],
        f"`signoff run signoff/kit.toml` in {checkout_of(build)}, verdict {verdict}",
        [Figure("reference_pooled", [pooled_histogram]), Figure("reference_corners", corners, columns=4)])
    population.notes.append("Each value is one entry of a cell_rise, cell_fall, rise_transition or "
                            "fall_transition table, own less kit over |kit|, over the index range both "
                            f"tables hold. The bound is on the median of |error| at each corner, at most "
                            f"{PLOT_KIT_MEDIAN_PCT:g} %, and the lines mark +/-{PLOT_KIT_MEDIAN_PCT:g} %.")
    population.extra = ["| corner | entries | median of abs(error) (%) | signoff's figure (%) |",
                        "|---|---|---|---|"] + lines + [
        f"| all | {len(pooled)} | {float(np.median(np.abs(pooled))):.2f} | |"]
    return population


def paths(build):
    path = build / "paths.csv"
    rows = read_rows(path, ("corner", "endpoint", "edge", "sta_ns", "spice_ns", "error_pct"),
                     "`make paths` (python -m ifvtlut.paths)")
    errors = []
    for line, row in rows:
        where = f"{path}: line {line}"
        spice_ns = number(row, "spice_ns", where)
        if spice_ns <= 0:
            raise PlotsError(f"{where}: ngspice delay {spice_ns} ns is not positive")
        error = signed_pct(number(row, "sta_ns", where), spice_ns, where)
        if not agrees(number(row, "error_pct", where), error):
            raise PlotsError(f"{where}: error_pct {row['error_pct']} does not follow from sta_ns and "
                             f"spice_ns ({error:+.6g} %)")
        errors.append(error)
    return Population("paths", "Timed paths", [path], f"`python -m ifvtlut.paths` in {checkout_of(build)}",
                      [Figure("paths_pct", [Histogram("error (%)", "Timed paths", errors, BINS["path"],
                                                      settings.PATH_ERROR_PCT,
                                                      "OpenSTA - ngspice, % of |ngspice|")])])


def fits(build):
    path = build / "fits.csv"
    rows = read_rows(path, ("set", "device", "temp", "vth_residual_mv", "conductance_residual_pct"),
                     "`make fits` (python -m ifvtlut.fit ci) or `make fits-all`")
    sets = sorted({row["set"] for _, row in rows})
    if len(sets) != 1:
        raise PlotsError(f"{path}: rows of the sets {sets}, not of one run")
    threshold, conductance = [], []
    for line, row in rows:
        where = f"{path}: line {line}"
        number(row, "temp", where)
        threshold.append(number(row, "vth_residual_mv", where))
        conductance.append(number(row, "conductance_residual_pct", where))
    figures = [Figure("fits_vth_mv", [Histogram("Vth (mV)", "Fit residuals, Vth", threshold, BINS["millivolts"],
                                                None, "LUT's Vth - law's (mV)")]),
               Figure("fits_conductance_pct", [Histogram(
                   "conductance (%)", "Fit residuals, conductance", conductance, BINS["conductance"], None,
                   "LUT's conductance over law's, less one (%)")])]
    population = Population("fits", "Fit residuals", [path],
                            f"`python -m ifvtlut.fit {sets[0]}` in {checkout_of(build)}", figures)
    population.notes.append("A residual is the LUT's figure less the law's, one per device and LUT "
                            "temperature. The laws have no bound of their own.")
    return population


def inversion(build):
    path = build / "inversion.csv"
    rows = read_rows(path, ("cell", "arc", "check", "supply", "solver_f_ps", "ngspice_f_ps"),
                     "`make inversion` (python -m ifvtlut.inversion)")
    errors = []
    for line, row in rows:
        where = f"{path}: line {line}"
        if row["check"] not in ("sign", "kept"):
            raise PlotsError(f"{where}: check {row['check']!r} is neither sign nor kept")
        number(row, "supply", where)
        errors.append((number(row, "solver_f_ps", where) - number(row, "ngspice_f_ps", where)) * 1e3)
    population = Population(
        "inversion", "Inversion check", [path], f"`python -m ifvtlut.inversion` in {checkout_of(build)}",
        [Figure("inversion_f_fs", [Histogram("f (fs)", "Inversion check", errors, BINS["femtoseconds"], None,
                                             "solver's f - ngspice's f (fs)")])])
    population.notes.append("f is D(125 C) - D(-40 C) at the checked supplies; the check gates its sign, "
                            "so the error has no bound.")
    return population


def scaling(build):
    path = build / "scaling.csv"
    rows = read_rows(path, ("cell", "related", "output", "edge", "temp", "vdd", "kind", "band", "ngspice_ps",
                            "scaled_ps", "error_pct", "error_ps"), "python -m ifvtlut.scaling")
    values = {}
    for line, row in rows:
        where = f"{path}: line {line}"
        if row["kind"] not in FIGURE_KINDS:
            raise PlotsError(f"{where}: kind {row['kind']!r} is neither delay nor slew")
        reference_ps, model = number(row, "ngspice_ps", where), number(row, "scaled_ps", where)
        pct, error = add_figure(values, row["kind"], model, reference_ps, where)
        if not (agrees(number(row, "error_pct", where), pct)
                and agrees(number(row, "error_ps", where), error)):
            raise PlotsError(f"{where}: error_pct {row['error_pct']} and error_ps {row['error_ps']} do not "
                             f"follow from ngspice_ps and scaled_ps ({pct:+.6g} %, {error:+.6g} ps)")
    return Population("scaling", "Scaling study", [path], f"`python -m ifvtlut.scaling` in {checkout_of(build)}",
                      delay_slew_figures("scaling", "Scaling study", values, "scaled"),
                      ["The errors are recomputed from ngspice_ps and scaled_ps."])


READERS = {"unseen": unseen, "arcs-ci": lambda build: arcs(build, "ci"),
           "arcs-kit": lambda build: arcs(build, "kit"), "arcs-ifvt": lambda build: arcs(build, "ifvt"),
           "reference": reference, "paths": paths, "fits": fits, "inversion": inversion, "scaling": scaling}


# Drawing

def draw_axis(axis, histogram, small=False):
    bins, counts = histogram.bins, histogram.counts
    edges, width = bins.edges, bins.width
    # Draw the underflow and overflow bins one width outside the range, in grey
    lefts = np.concatenate([[edges[0] - width], edges[:-1], [edges[-1]]])
    colours = ["0.6"] + ["C0"] * (len(edges) - 1) + ["0.6"]
    axis.bar(lefts, counts, width=width, align="edge", color=colours, edgecolor="white", linewidth=0.4)
    # Print the outer bins' counts, since a few values there vanish beside a tall bin
    for position in (0, -1):
        if counts[position]:
            axis.text(lefts[position] + width / 2, counts[position], str(int(counts[position])), ha="center",
                      va="bottom", fontsize=6)
    if histogram.bound is not None:
        for side in (-1, 1):
            axis.axvline(side * histogram.bound, color="C3", linestyle="--", linewidth=1.0)
    step = math.ceil(bins.half / (2 if small else 5))
    ticks = list(edges[::step])
    labels = [f"{value:g}" for value in ticks]
    if not small:
        # Name the outer bins in place of the outer edges, whose labels they would cover
        ticks = ticks[1:-1] + [edges[0] - width / 2, edges[-1] + width / 2]
        labels = labels[1:-1] + [f"<{edges[0]:g}", f">={edges[-1]:g}"]
    axis.set_xticks(ticks, labels, fontsize=6 if small else 7)
    axis.tick_params(axis="y", labelsize=6 if small else 7)
    axis.yaxis.set_major_locator(MaxNLocator(integer=True))
    axis.set_xlim(edges[0] - width, edges[-1] + width)
    within = "" if histogram.within is None else f", {100 * histogram.within:.1f} % within"
    summary = (f"n {len(histogram.values)}, median {histogram.median:+.3g}, worst {histogram.worst:+.4g} "
               f"{bins.unit}{within}")
    if small:
        axis.set_title(f"{histogram.name}, n {len(histogram.values)}", fontsize=7)
    else:
        axis.set_title(histogram.title, fontsize=9)
        axis.set_xlabel(histogram.axis_label, fontsize=8)
        axis.set_ylabel("count", fontsize=8)
        axis.text(0.01, 0.97, summary, transform=axis.transAxes, fontsize=7, va="top")


def draw(figure, folder=PLOTS):
    """Write one figure's PNG and fail past the size limit."""
    count = len(figure.histograms)
    rows = math.ceil(count / figure.columns)
    small = count > 1
    size = (2.4 * figure.columns, 1.7 * rows) if small else (6.4, 3.0)
    canvas, axes = pyplot.subplots(rows, figure.columns, figsize=size, squeeze=False)
    for position, axis in enumerate(axes.flat):
        if position < count:
            draw_axis(axis, figure.histograms[position], small)
        else:
            axis.set_visible(False)
    canvas.tight_layout()
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = Path(folder) / f"{figure.name}.png"
    buffer = io.BytesIO()
    canvas.savefig(buffer, dpi=PLOT_DPI, format="png")
    pyplot.close(canvas)
    # Store a palette image, a third of the size of the full-colour one
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=PLOT_COLOURS)
    image.save(path, optimize=True)
    size_bytes = path.stat().st_size
    if size_bytes > PLOT_PNG_BYTES:
        raise PlotsError(f"{path}: {size_bytes} bytes, past the {PLOT_PNG_BYTES} byte limit")
    return path, size_bytes


# Report

def _value(value, unit):
    return f"{value:+.4g} {unit}"


def summary_lines(populations):
    lines = ["| histogram | count | median | worst | bound | within bound (%) | within 5 % or 2 ps (%) |",
             "|---|---|---|---|---|---|---|"]
    for population in populations:
        for histogram in population.histograms:
            unit = histogram.bins.unit
            bound = "none" if histogram.bound is None else f"+/-{histogram.bound:g} {unit}"
            within = "" if histogram.within is None else f"{100 * histogram.within:.1f}"
            rule = "" if histogram.rule is None else f"{100 * np.mean(histogram.rule):.1f}"
            lines.append(f"| {histogram.title} ({unit}) | {len(histogram.values)} | "
                         f"{_value(histogram.median, unit)} | {_value(histogram.worst, unit)} | {bound} | "
                         f"{within} | {rule} |")
    return lines


def bin_table(histograms):
    """Rows of bins, a column of counts for each histogram of the same bins."""
    bins = histograms[0].bins
    edges = [f"{value:g}" for value in bins.edges]
    lines = [f"| bin ({bins.unit}) | " + " | ".join(h.name for h in histograms) + " |",
             "|---|" + "---|" * len(histograms)]
    names = [f"below {edges[0]}"] + [f"{low} to {high}" for low, high in zip(edges, edges[1:])]
    names.append(f"{edges[-1]} and above")
    for position, name in enumerate(names):
        counts = " | ".join(str(int(histogram.counts[position])) for histogram in histograms)
        lines.append(f"| {name} | {counts} |")
    lines.append("| all | " + " | ".join(str(int(h.counts.sum())) for h in histograms) + " |")
    return lines


def population_lines(population):
    inputs = ", ".join(f"`{path}`" for path in population.inputs)
    lines = [f"## {population.title}", "", f"Input {inputs}, written by {population.run}.", ""]
    lines += [f"{note}" for note in population.notes] + ([""] if population.notes else [])
    for figure in population.figures:
        lines += [f"![{figure.name}](plots/{figure.name}.png)", ""]
    if population.extra:
        lines += population.extra + [""]
    # Put histograms of the same bins side by side in one table
    groups = {}
    for histogram in population.histograms:
        groups.setdefault(histogram.bins.kind, []).append(histogram)
    for histograms in groups.values():
        lines += bin_table(histograms) + [""]
    return lines


def bins_lines():
    lines = ["| bins | width | range | unit |", "|---|---|---|---|"]
    for bins in BINS.values():
        lines.append(f"| {bins.kind} | {bins.width:g} | {bins.edges[0]:g} to {bins.edges[-1]:g} | {bins.unit} |")
    return lines


def write_report(command, populations, failures, left_out, wall):
    lines = [f"Generated by `{command}` on commit {commit()}, {date.today().isoformat()}, in {wall:.1f} s.", "",
             "# Error histograms", "",
             "You read here one histogram per error population of the project, with its bin counts, so "
             "that you can check each figure without the picture. Every signed error is the model less "
             "ngspice (or the kit) over the reference's magnitude, so a positive error is a slow model "
             "on a negative delay too. Dashed lines mark the bound where there is one: 5 % and 2 ps for "
             f"delays and slews (a figure passes within either), {settings.PATH_ERROR_PCT:g} % for timed "
             f"paths and {PLOT_KIT_MEDIAN_PCT:g} % for the kit reference, whose bound is on the median.", "",
             "Each kind of population has fixed bins of one width from the low edge to the high edge, "
             "with an underflow bin below and an overflow bin above, drawn in grey. A value on an edge "
             "counts in the bin above it. The worst value is the one of largest magnitude, with its sign, "
             "the positive one on a tie. Within bound counts the bound itself as within.", ""]
    lines += bins_lines() + [""]
    if failures or left_out:
        lines += ["## Not drawn", "", "| population | why |", "|---|---|"]
        lines += [f"| {key} | FAILED: {text} |" for key, text in failures]
        lines += [f"| {key} | left out by --leave-out |" for key in left_out]
        lines.append("")
    lines += ["## Summary", ""] + summary_lines(populations) + [""]
    for population in populations:
        lines += population_lines(population)
    lines += ["## Time", "", "| population | histograms | read and draw (s) |", "|---|---|---|"]
    lines += [f"| {population.key} | {len(population.histograms)} | {population.seconds:.2f} |"
              for population in populations]
    lines.append("")
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines))


# Driver

def choose(names, left_out):
    """The populations that the names select, in POPULATIONS order, less those left out."""
    chosen = set()
    for name in names:
        if name in SELECTIONS:
            chosen |= set(SELECTIONS[name])
        elif name in POPULATIONS:
            chosen.add(name)
        else:
            raise SystemExit(f"plots: unknown population {name!r}; give ci, all or some of "
                             f"{', '.join(POPULATIONS)}")
    for name in left_out:
        if name not in POPULATIONS:
            raise SystemExit(f"plots: unknown population {name!r} to leave out")
    return [key for key in POPULATIONS if key in chosen and key not in left_out], \
        [key for key in POPULATIONS if key in chosen and key in left_out]


def clear_stale(folder, kept):
    for path in Path(folder).glob("*.png"):
        if path.name not in kept:
            path.unlink()


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog=COMMAND, description="Draw a histogram of every error population")
    parser.add_argument("names", nargs="*", default=["ci"], help="ci, all or population names")
    parser.add_argument("--build", type=Path, default=Path("build"), help="the build folder to read")
    parser.add_argument("--leave-out", action="append", default=[], metavar="NAME",
                        help="a population to leave out, once for each")
    args = parser.parse_args(argv)
    keys, left_out = choose(args.names, args.leave_out)
    command = " ".join([COMMAND] + argv)
    started = time.perf_counter()
    PLOTS.mkdir(parents=True, exist_ok=True)
    REPORT_PLOTS.mkdir(parents=True, exist_ok=True)
    populations, failures, written = [], [], {}
    for key in keys:
        begun = time.perf_counter()
        try:
            population = READERS[key](args.build)
            sizes = [draw(figure) for figure in population.figures]
        except PlotsError as error:
            failures.append((key, str(error)))
            print(f"plots: FAIL {key}: {error}", flush=True)
            continue
        population.seconds = time.perf_counter() - begun
        populations.append(population)
        for path, _ in sizes:
            written[path.name] = path
        print(f"plots: {key}: {len(population.histograms)} histograms of "
              f"{', '.join(str(len(h.values)) for h in population.histograms[:4])}"
              f"{' ...' if len(population.histograms) > 4 else ''} values, "
              f"{len(sizes)} PNGs of at most {max(size for _, size in sizes)} bytes "
              f"({population.seconds:.2f} s)", flush=True)
    # Copy the drawn PNGs beside the report and drop those of earlier runs
    for name, path in written.items():
        (REPORT_PLOTS / name).write_bytes(path.read_bytes())
    clear_stale(PLOTS, written)
    clear_stale(REPORT_PLOTS, written)
    wall = time.perf_counter() - started
    write_report(command, populations, failures, left_out, wall)
    print(f"plots: wrote {REPORT} and {len(written)} PNGs under {REPORT_PLOTS}; {len(populations)} of "
          f"{len(keys)} populations drawn, {len(failures)} failed ({wall:.1f} s)", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
