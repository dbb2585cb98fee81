"""Temperature laws per device"""
import argparse
import ast
import math
import re
import sys
import time
from dataclasses import dataclass
from datetime import date
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import kit, lut, pool, settings, spice, sweep
from .report import commit as checkout_commit

REPORT = Path("reports/fits.md")
# CI's set writes its report under build/, since reports/fits.md comes from the whole set
REPORTS = {"ci": Path("build/fits.md"), "all": REPORT}
# Write the last run's residuals of either set here, for ifvtlut.plots
RESIDUALS = Path("build/fits.csv")
PENDING = Path("signoff/pending")
COMMAND = "python -m ifvtlut.fit"
PROCESS = "tt"
ZERO_CELSIUS = 273.15
REFERENCE_KELVIN = 298.15
SQUARE_CURRENT = settings.FIT_SQUARE_CURRENT
VDS = settings.FIT_VDS
OVERDRIVE = settings.FIT_OVERDRIVE
LEAST_TEMPS = settings.FIT_LEAST_TEMPS
# Device sets: the LUT groups whose tt devices each set fits
SETS = {"ci": ("own",), "all": ("own", "lvt", "hvt")}

# Second simulation
CHECK_DEVICES = ("nfet_01v8_w0p65_l0p15", "pfet_01v8_w1_l0p15")
CHECK_TEMPS = (-40, 125)
UTE_TEMPS = (25, 125)
CURRENT_LIMIT_PCT = settings.FIT_CURRENT_LIMIT_PCT
UTE_LIMIT = settings.FIT_UTE_LIMIT
# Sweep |Vgs| from 0 at 1 mV, far enough for a threshold of 1 V plus the overdrive
SWEEP_STOP, SWEEP_STEP = 1.8, 0.001
SPICE_OPTIONS = "reltol=1e-5 abstol=1e-15 vntol=1e-9"


class FitError(RuntimeError):
    """A threshold, conductance, fit or model bin that cannot be had."""


def kelvin(temp):
    return np.asarray(temp, dtype=float) + ZERO_CELSIUS


def target_current(device):
    return SQUARE_CURRENT * device.w / device.l


# ------------------------------------------------------------ LUT solves

def drain_current(model, vgs, vds=VDS, vbs=0.0):
    """Stored-frame drain current of a DeviceModel at each Vgs."""
    vgs = np.atleast_1d(np.asarray(vgs, dtype=float))
    evaluation = model.forward(vgs, np.full_like(vgs, vds), np.full_like(vgs, vbs))
    return evaluation.drain


def solve_vgs(model, current, vds=VDS):
    """Vgs at which the interpolated drain current equals current.

    The crossing is bracketed on the LUT's Vgs grid lines and solved
    between them on the interpolant. The current must cross once, upward.
    """
    label = f"{model.device_name} at {model.process}, {model.temp:g} C"
    start, step, count = model.luts[0][0].meta["vgs"]
    grid = start + step * np.arange(int(count))
    excess = drain_current(model, grid, vds) - current
    above = excess >= 0
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) == 0 and not above[-1]:
        raise FitError(f"{label}: drain current {excess[-1] + current:.6g} A at the top of the "
                       f"LUT's Vgs range ({grid[-1]:g} V) stays below {current:.6g} A; the solve "
                       f"lies outside the LUT's Vgs range")
    if len(changes) == 0:
        raise FitError(f"{label}: drain current {excess[0] + current:.6g} A at the bottom of the "
                       f"LUT's Vgs range ({grid[0]:g} V) already exceeds {current:.6g} A; it never "
                       f"crosses the target")
    if len(changes) > 1 or not above[changes[0] + 1]:
        raise FitError(f"{label}: drain current crosses {current:.4g} A {len(changes)} times on "
                       f"the Vgs grid, first at {grid[changes[0]]:g} V; expected once, upward")
    low = grid[changes[0]]

    def residual(vgs):
        return float(drain_current(model, vgs, vds)[0]) - current

    return brentq(residual, low, low + step, xtol=1e-12, rtol=4 * np.finfo(float).eps)


@dataclass
class Extraction:
    """Constant-current threshold and conductance of one device at its LUT temperatures."""
    device: sweep.Device
    temps: tuple
    threshold: np.ndarray     # V, stored frame
    conductance: np.ndarray   # S


def extract(device_name, temps, root=lut.LUT_ROOT):
    device = sweep.parse_device(device_name)
    current = target_current(device)
    thresholds, conductances = [], []
    for temp in temps:
        try:
            model = lut.DeviceModel(device_name, PROCESS, temp, root)
            threshold = solve_vgs(model, current)
            conductance = float(drain_current(model, threshold + OVERDRIVE)[0]) / VDS
        except lut.LutError as error:
            raise FitError(f"{device_name} at {PROCESS}, {temp:g} C: {error}") from None
        thresholds.append(threshold)
        conductances.append(conductance)
    return Extraction(device, tuple(temps), np.array(thresholds), np.array(conductances))


# ------------------------------------------------------------------ laws

@dataclass
class Law:
    """A fitted law: its value at 298.15 K, its temperature term and residuals."""
    reference: float
    term: float
    temps: tuple
    residuals: np.ndarray     # mV for the threshold, % for the conductance

    @property
    def largest(self):
        return largest(self.residuals)

    @property
    def rms(self):
        return float(np.sqrt(np.mean(self.residuals ** 2)))


def largest(residuals):
    """The residual of the largest magnitude, with its sign."""
    residuals = np.asarray(residuals, dtype=float)
    return float(residuals[int(np.argmax(np.abs(residuals)))])


def _check_points(temps, values, label):
    if len(temps) != len(values):
        raise FitError(f"{label}: {len(temps)} temperatures but {len(values)} values")
    if len(set(temps)) < LEAST_TEMPS:
        raise FitError(f"{label}: {len(set(temps))} LUT temperatures; a law needs at least "
                       f"{LEAST_TEMPS}")
    if not np.isfinite(values).all():
        raise FitError(f"{label}: non-finite value among {list(values)}")


def fit_threshold(temps, threshold, label):
    """Vth(T) = Vth(298.15 K) + kt1 (T / 298.15 K - 1) by least squares."""
    threshold = np.asarray(threshold, dtype=float)
    _check_points(temps, threshold, label)
    ratio = kelvin(temps) / REFERENCE_KELVIN - 1
    matrix = np.stack([np.ones_like(ratio), ratio], axis=1)
    (reference, kt1), *_ = np.linalg.lstsq(matrix, threshold, rcond=None)
    residuals = (threshold - (reference + kt1 * ratio)) * 1e3
    return Law(float(reference), float(kt1), tuple(temps), residuals)


def fit_mobility(temps, conductance, label):
    """g(T) = g(298.15 K) (T / 298.15 K)^ute by least squares in log g."""
    conductance = np.asarray(conductance, dtype=float)
    _check_points(temps, conductance, label)
    if (conductance <= 0).any():
        raise FitError(f"{label}: conductance not positive: {list(conductance)}")
    ratio = np.log(kelvin(temps) / REFERENCE_KELVIN)
    matrix = np.stack([np.ones_like(ratio), ratio], axis=1)
    (log_reference, ute), *_ = np.linalg.lstsq(matrix, np.log(conductance), rcond=None)
    fitted = np.exp(log_reference + ute * ratio)
    residuals = (conductance / fitted - 1) * 100
    return Law(float(np.exp(log_reference)), float(ute), tuple(temps), residuals)


def threshold_law_at(law, temp):
    return law.reference + law.term * (float(kelvin(temp)) / REFERENCE_KELVIN - 1)


# ------------------------------------------------------------- model bins

# Take BSIM4's defaults for the size parameters a card leaves out, but none for kt1 and ute
BSIM4_DEFAULTS = {"binunit": 1.0, "lint": 0.0, "wint": 0.0, "xl": 0.0, "xw": 0.0,
                  "ll": 0.0, "lw": 0.0, "lwl": 0.0, "lln": 1.0, "lwn": 1.0,
                  "wl": 0.0, "ww": 0.0, "wwl": 0.0, "wln": 1.0, "wwn": 1.0,
                  "lkt1": 0.0, "wkt1": 0.0, "pkt1": 0.0, "lute": 0.0, "wute": 0.0, "pute": 0.0}
# Take a statistical function at its nominal value, its first argument; the kit's
# tt section multiplies each by a switch of 0
NOMINAL = {"agauss", "gauss", "aunif", "unif"}
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log, "abs": abs,
             "min": min, "max": max, "pow": math.pow}
_ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=(?!=)\s*")
_SUFFIXED = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])[a-z]*",
                       re.IGNORECASE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
            "g": 1e9, "t": 1e12}


def statements(path):
    """SPICE statements of a file, comment lines dropped and continuations joined."""
    joined = []
    for line in Path(path).read_text().splitlines():
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        # Drop an inline comment
        text = re.split(r";|\s\$\s|\s\$$", text)[0].rstrip()
        if text.startswith("+"):
            if not joined:
                raise FitError(f"{path}: continuation line before any statement: {line!r}")
            joined[-1] += " " + text[1:].strip()
        elif text:
            joined.append(text)
    return joined


def assignments(text):
    """name = value pairs of a statement, names in lower case."""
    matches = list(_ASSIGNMENT.finditer(text))
    values = {}
    for match, following in zip(matches, matches[1:] + [None]):
        end = following.start() if following else len(text)
        values[match.group(1).lower()] = text[match.end():end].strip()
    return values


class Scope:
    """Parameter values by name, each evaluated once, with an outer scope."""

    def __init__(self, texts, outer=None, label=""):
        self.texts = dict(texts)
        self.outer = outer
        self.label = label
        self.values = {}
        self.busy = set()

    def get(self, name, where):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name in self.texts:
            if name in self.busy:
                raise FitError(f"{self.label}: parameter {name} depends on itself")
            self.busy.add(name)
            value = evaluate(self.texts[name], self, f"{name} in {self.label}")
            self.busy.discard(name)
            self.values[name] = value
            return value
        if self.outer is not None:
            return self.outer.get(name, where)
        raise FitError(f"{where}: no .param defines {name}")


def evaluate(text, scope, where):
    """Evaluate a SPICE parameter expression on the names of a scope."""
    expression = text.strip().replace("{", "(").replace("}", ")").replace("'", " ")
    expression = _SUFFIXED.sub(lambda m: repr(float(m.group(1)) * SUFFIXES[m.group(2).lower()]),
                               expression)
    expression = expression.replace("^", "**")
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise FitError(f"{where}: cannot read {text!r}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return scope.get(node.id, where)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp):
            left, right = value(node.left), value(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            if type(node.op) in operations:
                return operations[type(node.op)]()
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            name = node.func.id.lower()
            arguments = [value(argument) for argument in node.args]
            if name in NOMINAL and arguments:
                return arguments[0]
            if name in FUNCTIONS:
                return float(FUNCTIONS[name](*arguments))
        raise FitError(f"{where}: cannot evaluate {ast.unparse(node)!r} in {text!r}")

    try:
        return value(tree)
    except (ZeroDivisionError, OverflowError, ValueError, TypeError) as error:
        raise FitError(f"{where}: {text!r}: {error}") from None


@lru_cache(maxsize=4)
def _library(library_path, process):
    """Global parameters of one .lib section and the option scale it sets."""
    library_path = Path(library_path)
    base = library_path.parent
    section, inside, found = [], False, False
    for statement in statements(library_path):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            inside = words[1].lower() == process
            found |= inside
        elif keyword == ".endl":
            inside = False
        elif inside and keyword in (".include", ".inc"):
            name = words[1].strip('"')
            # Read parameter files only; the device file is read by its subcircuit
            if kit.KEPT_INCLUDES.search(name):
                section += statements(base / name)
        elif inside:
            section.append(statement)
    if not found:
        raise FitError(f"{library_path}: no .lib {process} section")
    texts, scales = {}, set()
    for statement in section:
        keyword = statement.split()[0].lower()
        if keyword == ".param":
            texts.update(assignments(statement[len(keyword):]))
        elif keyword in (".option", ".options"):
            match = re.search(r"\bscale\s*=\s*(\S+)", statement, re.IGNORECASE)
            if match:
                scales.add(match.group(1))
    if len(scales) != 1:
        raise FitError(f"{library_path} .lib {process}: option scale set {len(scales)} ways: "
                       f"{sorted(scales)}")
    scale = kit._spice_number(scales.pop())
    return Scope(texts, label=f"{library_path} .lib {process}"), scale


@lru_cache(maxsize=2)
def _device_file(path):
    """Statements of the kit's device file, split by subcircuit."""
    subcircuits, current = {}, None
    for statement in statements(path):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            subcircuits[current] = [statement]
        elif keyword == ".ends":
            current = None
        elif current is not None:
            subcircuits[current].append(statement)
    return subcircuits


@dataclass
class Bin:
    """The kit's model bin that a device's W and L select, at one process."""
    name: str
    kt1: float
    ute: float
    tnom: float       # C
    path: Path


def model_bin(device, process=PROCESS):
    """Read the bin of a device from the kit's model files and evaluate its kt1 and ute.

    The bin is the card with lmin <= L < lmax and wmin <= W / nf < wmax, L and
    W the transistor's, in metres after the library's option scale. Its
    kt1 and ute take BSIM4's size terms (P + lP / Leff + wP / Weff + pP /
    (Leff Weff), over micrometres when binunit is 1).
    """
    library = kit.full_model_library()
    path = library.parent / kit.FET_INCLUDE
    if not path.is_file():
        raise FitError(f"kit device file missing: {path}")
    scope, scale = _library(str(library), process)
    name = device.instance_model
    label = f"{name} in {path}"
    lines = _device_file(str(path)).get(name)
    if lines is None:
        raise FitError(f"{path} has no subcircuit {name}")
    # Take the subcircuit's parameters, with the device's own W and L
    texts = assignments(lines[0])
    for statement in lines[1:]:
        words = statement.split()
        if words[0].lower() == ".param":
            texts.update(assignments(statement[len(words[0]):]))
    texts.update({"w": repr(device.w), "l": repr(device.l)})
    inner = Scope(texts, scope, label)
    transistors = [statement for statement in lines[1:] if statement[0] in "Mm"]
    if len(transistors) != 1:
        raise FitError(f"{label}: {len(transistors)} transistor lines, expected one")
    words = transistors[0].split()
    base_model = words[5].lower()
    instance = assignments(transistors[0])
    for key in ("l", "w"):
        if key not in instance:
            raise FitError(f"{label}: transistor line lacks {key}")
    length = evaluate(instance["l"], inner, f"l of {label}") * scale
    fingers = evaluate(instance.get("nf", "1"), inner, f"nf of {label}")
    width = evaluate(instance["w"], inner, f"w of {label}") * scale / fingers

    # Select the one bin whose box holds L and W, lower edges inclusive
    def inside(value, low, high):
        return low * (1 - 1e-9) <= value < high * (1 - 1e-9)

    chosen = []
    for statement in lines[1:]:
        words = statement.split()
        if words[0].lower() != ".model" or not words[1].lower().startswith(base_model + "."):
            continue
        card = assignments(statement)
        where = f"{words[1]} of {label}"
        edges = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            if key not in card:
                raise FitError(f"{where}: no {key}")
            edges[key] = evaluate(card[key], inner, f"{key} of {where}")
        if (inside(length, edges["lmin"], edges["lmax"])
                and inside(width, edges["wmin"], edges["wmax"])):
            chosen.append((words[1], card))
    if len(chosen) != 1:
        raise FitError(f"{label}: {len(chosen)} bins hold L = {length:.4g} m, W = {width:.4g} m "
                       f"({', '.join(bin_name for bin_name, _ in chosen) or 'none'})")
    bin_name, card = chosen[0]
    where = f"{bin_name} of {label}"

    def parameter(key):
        if key in card:
            return evaluate(card[key], inner, f"{key} of {where}")
        if key in BSIM4_DEFAULTS:
            return BSIM4_DEFAULTS[key]
        raise FitError(f"{where}: no {key}")

    if parameter("level") != 54:
        raise FitError(f"{where}: level {parameter('level'):g}, not BSIM4 (54)")
    # Take Leff and Weff as BSIM4 does for its size terms
    drawn_length = length + parameter("xl")
    drawn_width = width + parameter("xw")
    length_power = drawn_length ** parameter("lln")
    width_power = drawn_width ** parameter("lwn")
    delta_length = (parameter("lint") + parameter("ll") / length_power
                    + parameter("lw") / width_power
                    + parameter("lwl") / (length_power * width_power))
    length_power = drawn_length ** parameter("wln")
    width_power = drawn_width ** parameter("wwn")
    delta_width = (parameter("wint") + parameter("wl") / length_power
                   + parameter("ww") / width_power
                   + parameter("wwl") / (length_power * width_power))
    effective_length = drawn_length - 2 * delta_length
    effective_width = drawn_width - 2 * delta_width
    unit = 1e-6 if parameter("binunit") == 1 else 1.0
    inverse_length, inverse_width = unit / effective_length, unit / effective_width

    def binned(key):
        return (parameter(key) + parameter("l" + key) * inverse_length
                + parameter("w" + key) * inverse_width
                + parameter("p" + key) * inverse_length * inverse_width)

    return Bin(bin_name, binned("kt1"), binned("ute"), parameter("tnom"), path)


def spice_bins(devices, run_dir):
    """The bin name ngspice gives each device, from `show` after an operating point."""
    instances, shows = [], []
    for index, device in enumerate(devices):
        sign = device.polarity
        instances.append(f"vd{index} d{index} 0 dc {sign * VDS:g}")
        instances.append(f"vg{index} g{index} 0 dc {sign * OVERDRIVE:g}")
        instances.append(f"x{index} d{index} g{index} 0 0 {device.instance_model} "
                         f"w={device.w:g} l={device.l:g}")
        shows.append(f"show m.x{index}.m{device.instance_model} : model")
    deck = spice.render("fit_bins.sp", process=PROCESS, library=str(kit.model_library()),
                        instances="\n".join(instances), shows="\n".join(shows))
    files = spice.run(deck, run_dir, name="fit_bins")
    found = {}
    for line in files["fit_bins.out"].read_text().splitlines():
        match = re.match(r"\s*model\s+x(\d+):(\S+)\s*$", line)
        if match:
            found[int(match.group(1))] = match.group(2)
    missing = [device.name for index, device in enumerate(devices) if index not in found]
    if missing:
        raise FitError(f"{files['fit_bins.out']}: ngspice showed no model bin for "
                       f"{', '.join(missing)}")
    return {device.name: found[index] for index, device in enumerate(devices)}


# ------------------------------------------------------- second simulation

@dataclass
class Check:
    """One pass or fail line of the second simulation."""
    name: str
    device: str
    temp: str
    model_figure: str
    spice_figure: str
    bound: str
    passed: bool

    @property
    def key(self):
        """The check's key in signoff/pending."""
        kind = {"DC at the LUT's Vth": "dc_at_vth", "ngspice's Vth on the law": "vth_on_law",
                "ngspice's ute": "ute"}[self.name]
        return f"ifvtlut:fit:{kind}/{self.device}/{self.temp.replace(' ', '_')}"


def listed_keys(pending_text):
    """The fit keys that a signoff/pending text lists."""
    return {line.split(" ", 1)[0] for line in pending_text.splitlines()
            if line.startswith("ifvtlut:fit:")}


def spice_run(device, temp, gate_voltage, run_dir):
    """One DC at gate_voltage and a fine Vgs sweep of one device in ngspice.

    Returns the drain current at gate_voltage and the sweep's (|Vgs|, |Id|).
    """
    sign = device.polarity
    deck = spice.render(
        "fit.sp", device=device.name, process=PROCESS, temp=f"{temp:g}",
        library=str(kit.model_library()), model=device.instance_model, w=f"{device.w:g}",
        l=f"{device.l:g}", vds=f"{sign * VDS:g}", vgs=f"{sign * gate_voltage:.9f}",
        options=SPICE_OPTIONS, sweep_stop=f"{sign * SWEEP_STOP:g}",
        sweep_step=f"{sign * SWEEP_STEP:g}")
    files = spice.run(deck, run_dir, outputs=("sweep.raw",), name="fit")
    point = -sign * spice.read_values(files["fit.out"], ["i(vd)"])["i(vd)"]
    plots = spice.read_raw(files["sweep.raw"])
    vectors = plots[0]["vectors"] if len(plots) == 1 else {}
    if "i(vd)" not in vectors or "v(v-sweep)" not in vectors:
        raise FitError(f"{files['sweep.raw']}: expected one plot with v(v-sweep) and i(vd), "
                       f"found {[sorted(plot['vectors']) for plot in plots]}")
    gate = sign * vectors["v(v-sweep)"]
    drain = -sign * vectors["i(vd)"]
    expected = int(round(SWEEP_STOP / SWEEP_STEP)) + 1
    if len(gate) != expected or not np.allclose(np.diff(gate), SWEEP_STEP, rtol=1e-6):
        raise FitError(f"{files['sweep.raw']}: {len(gate)} sweep points, expected {expected} "
                       f"at {SWEEP_STEP:g} V")
    return point, gate, drain


def sweep_threshold(gate, drain, current, label):
    """Vgs where a swept current crosses current, log-linear between points."""
    above = drain >= current
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) != 1 or not above[changes[0] + 1]:
        raise FitError(f"{label}: ngspice's drain current crosses {current:.4g} A "
                       f"{len(changes)} times over 0 to {gate[-1]:g} V; expected once, upward")
    k = changes[0]
    if drain[k] <= 0:
        raise FitError(f"{label}: ngspice's drain current {drain[k]:.4g} A below the crossing "
                       f"is not positive")
    share = (math.log(current) - math.log(drain[k])) / (math.log(drain[k + 1]) - math.log(drain[k]))
    return float(gate[k] + share * (gate[k + 1] - gate[k]))


def swept_conductance(gate, drain, voltage, label):
    if not gate[0] <= voltage <= gate[-1]:
        raise FitError(f"{label}: Vgs = {voltage:.4f} V outside ngspice's sweep "
                       f"[{gate[0]:g}, {gate[-1]:g}] V")
    return float(np.interp(voltage, gate, drain)) / VDS


def second_simulation(extractions, laws, run_dir):
    """The gate's checks of the LUT solves and the laws against ngspice."""
    checks = []
    for name in CHECK_DEVICES:
        if name not in extractions:
            raise FitError(f"the second simulation needs {name}, which the device set lacks")
        extraction = extractions[name]
        threshold_law, mobility_law = laws[name]
        device = extraction.device
        current = target_current(device)
        spice_threshold, spice_conductance = {}, {}
        for temp in sorted(set(CHECK_TEMPS) | set(UTE_TEMPS)):
            label = f"{name} at {PROCESS}, {temp:g} C"
            if temp not in extraction.temps:
                raise FitError(f"{label}: no LUT temperature for the second simulation")
            lut_threshold = float(extraction.threshold[extraction.temps.index(temp)])
            point, gate, drain = spice_run(device, temp, lut_threshold, run_dir)
            spice_threshold[temp] = sweep_threshold(gate, drain, current, label)
            spice_conductance[temp] = swept_conductance(gate, drain,
                                                        spice_threshold[temp] + OVERDRIVE, label)
            print(f"fit: ngspice {label}: |Id| {point:.5g} A at the LUT's Vth "
                  f"{lut_threshold:.5f} V, own Vth {spice_threshold[temp]:.5f} V, "
                  f"g {spice_conductance[temp]:.5g} S", flush=True)
            if temp in CHECK_TEMPS:
                # Check the DC at the LUT's threshold
                error = (point / current - 1) * 100
                checks.append(Check(
                    "DC at the LUT's Vth", name, f"{temp:g}",
                    f"LUT Vth {lut_threshold:.6f} V, target {current * 1e9:.2f} nA",
                    f"{point * 1e9:.2f} nA ({error:+.3f} %)", f"{CURRENT_LIMIT_PCT:g} %",
                    abs(error) <= CURRENT_LIMIT_PCT))
                # Check ngspice's own threshold against the law
                on_law = threshold_law_at(threshold_law, temp)
                off = (spice_threshold[temp] - on_law) * 1e3
                bound = abs(threshold_law.largest)
                checks.append(Check(
                    "ngspice's Vth on the law", name, f"{temp:g}",
                    f"law {on_law:.6f} V, LUT {lut_threshold:.6f} V "
                    f"({(lut_threshold - on_law) * 1e3:+.4f} mV)",
                    f"{spice_threshold[temp]:.6f} V ({off:+.4f} mV)", f"{bound:.4f} mV",
                    abs(off) <= bound))
        # Take ute from ngspice's conductance ratio, and the LUT's beside it
        low, high = UTE_TEMPS
        span = math.log(float(kelvin(high) / kelvin(low)))
        ute = math.log(spice_conductance[high] / spice_conductance[low]) / span
        lut_ute = math.log(extraction.conductance[extraction.temps.index(high)]
                           / extraction.conductance[extraction.temps.index(low)]) / span
        checks.append(Check(
            "ngspice's ute", name, f"{low:g} to {high:g}",
            f"fit {mobility_law.term:.4f}, LUT {lut_ute:.4f} from {low:g} and {high:g} C",
            f"{ute:.4f} ({ute - mobility_law.term:+.4f} from the fit)", f"{UTE_LIMIT:g}",
            abs(ute - mobility_law.term) <= UTE_LIMIT))
    return checks


# ------------------------------------------------------------------ driver

def device_set(set_name):
    """(device, LUT temperatures) of a device set, from the LUT groups."""
    if set_name not in SETS:
        raise FitError(f"no device set {set_name!r}; the sets are {', '.join(sorted(SETS))}")
    temps_of = {}
    for device_name, process, temp in lut.needed(SETS[set_name]):
        if process == PROCESS:
            temps_of.setdefault(device_name, []).append(temp)
    return [(name, tuple(sorted(temps))) for name, temps in sorted(temps_of.items())]


@dataclass
class DeviceFit:
    extraction: Extraction
    threshold: Law
    mobility: Law
    bin: Bin


def fit_device(device_name, temps, root=lut.LUT_ROOT):
    if len(set(temps)) < LEAST_TEMPS:
        raise FitError(f"{device_name}: {len(set(temps))} LUT temperatures; a law needs at least "
                       f"{LEAST_TEMPS}")
    extraction = extract(device_name, temps, root)
    threshold = fit_threshold(temps, extraction.threshold, device_name)
    mobility = fit_mobility(temps, extraction.conductance, device_name)
    return extraction, threshold, mobility


def _size(device):
    return f"{device.w:g}/{device.l:g}"


def residual_table(title, temps, rows):
    """Report lines of one residual per device and temperature."""
    lines = ["", title, "", "| device | " + " | ".join(f"{t:g} C" for t in temps) + " |",
             "|---|" + "---|" * len(temps)]
    for name, residuals in rows:
        lines.append(f"| {name} | " + " | ".join(f"{r:+.2f}" for r in residuals) + " |")
    return lines


def write_residuals(set_name, fits, path=RESIDUALS):
    """One row per device and temperature: both residuals of the laws."""
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["set,device,temp,vth_residual_mv,conductance_residual_pct"]
    for fit in fits:
        for temp, vth, conductance in zip(fit.threshold.temps, fit.threshold.residuals,
                                          fit.mobility.residuals):
            lines.append(f"{set_name},{fit.extraction.device.name},{temp:g},{vth:.9g},{conductance:.9g}")
    path.write_text("\n".join(lines) + "\n")


def report_text(set_name, fits, checks, command):
    temps = fits[0].extraction.temps
    tnoms = sorted({fit.bin.tnom for fit in fits})
    passed = all(check.passed for check in checks)
    lines = [
        f"<!-- Generated by `{command}` on commit {checkout_commit()}, {date.today()}; "
        f"do not edit -->",
        "# Temperature laws",
        "",
        "You read here how each device's threshold and mobility move with temperature, as its "
        f"tt LUTs give them at {', '.join(f'{t:g}' for t in temps)} C. The laws are results "
        "and a check on the LUTs. The solver does not use them.",
        "",
        f"The threshold is the constant-current one: the Vgs at which |Id| = 100 nA x W/L at "
        f"|Vds| = {VDS * 1e3:g} mV and Vbs = 0, solved on the LUT's own interpolant between its "
        "Vgs grid lines. A least-squares line gives "
        "Vth(T) = Vth(298.15 K) + kt1 x (T / 298.15 K - 1). The mobility comes from the "
        f"linear-region conductance g = |Id| / |Vds| at |Vds| = {VDS * 1e3:g} mV and "
        f"Vgs = Vth(T) + {OVERDRIVE:g} V, fitted as g(T) = g(298.15 K) x (T / 298.15 K)^ute by "
        "least squares in log g. Thresholds and overdrives of a pfet are magnitudes.",
        "",
        "Beside each fitted term stands the kt1 or ute of the kit's tt model bin that the "
        "device's W and L select, with BSIM4's length and width terms of the bin evaluated at "
        f"the device's size. The kit's terms refer to its tnom of "
        f"{', '.join(f'{t:g}' for t in tnoms)} C and the fitted ones to 25 C, and the fitted "
        "terms are effective ones that hold every other temperature effect of the model, so "
        "the two are reported side by side and not compared. The run stops unless ngspice's "
        "`show` names the same bin for every device.",
        "",
        f"You rerun it with `{COMMAND} ci` for the four own devices, as CI does, or "
        f"`{COMMAND} all`, which adds the lvt pair and hd's hvt pull-up (`python -m ifvtlut.lut "
        "lvt hvt` builds their LUTs). A missing or garbled LUT, a threshold outside the LUT's "
        "Vgs range or a bin that cannot be read stops the run.",
        "",
        "## Threshold",
        "",
        "| device | W/L (um) | law's Vth(25 C) (V) | kt1 fitted (V) | kt1 of the bin (V) | bin | "
        "largest residual (mV) | RMS residual (mV) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for fit in fits:
        lines.append(f"| {fit.extraction.device.name} | {_size(fit.extraction.device)} | "
                     f"{fit.threshold.reference:.4f} | {fit.threshold.term:.4f} | "
                     f"{fit.bin.kt1:.4f} | {fit.bin.name} | {fit.threshold.largest:+.2f} | "
                     f"{fit.threshold.rms:.2f} |")
    lines += residual_table("Residuals, the LUT's threshold less the law's (mV):", temps,
                            [(fit.extraction.device.name, fit.threshold.residuals) for fit in fits])
    lines += ["", "## Mobility", "",
              "| device | W/L (um) | law's g(25 C) (uS) | ute fitted | ute of the bin | "
              "largest residual (%) | RMS residual (%) |",
              "|---|---|---|---|---|---|---|"]
    for fit in fits:
        lines.append(f"| {fit.extraction.device.name} | {_size(fit.extraction.device)} | "
                     f"{fit.mobility.reference * 1e6:.2f} | {fit.mobility.term:.4f} | "
                     f"{fit.bin.ute:.4f} | {fit.mobility.largest:+.2f} | {fit.mobility.rms:.2f} |")
    lines += residual_table("Residuals, the LUT's conductance over the law's, less one (%):", temps,
                            [(fit.extraction.device.name, fit.mobility.residuals) for fit in fits])
    lines += [
        "", "## Second simulation", "",
        f"ngspice checks the LUTs and the laws of {' and '.join(CHECK_DEVICES)} directly, one "
        f"thread a run under the kit's init, with `{SPICE_OPTIONS}` "
        "(`ifvtlut/decks/fit.sp`). A DC at the threshold solved on the LUT must give |Id| within "
        f"{CURRENT_LIMIT_PCT:g} % of 100 nA x W/L. The law's own threshold would not do: the "
        "straight line leaves residuals of a few mV, worth several per cent of subthreshold "
        f"current. ngspice's own constant-current threshold, from a {SWEEP_STEP * 1e3:g} mV Vgs "
        "sweep interpolated in log |Id|, must lie on the law within the fit's largest residual. "
        f"The conductance ratio between {UTE_TEMPS[0]:g} C and {UTE_TEMPS[1]:g} C from that "
        f"sweep, each at ngspice's own threshold plus {OVERDRIVE:g} V, must give ute within "
        f"{UTE_LIMIT:g} of the fit. A miss makes the command exit non-zero unless "
        "`signoff/pending` lists its key (`ifvtlut:fit:<check>/<device>/<temperature>`) with "
        "its figures.",
        "",
        "The LUT's own figure stands beside each of ngspice's. Two of the bounds are edges "
        "rather than margins. At the temperature of the fit's largest residual the Vth bound is "
        "the LUT's own offset from the law, so the check passes only where ngspice lies no "
        "farther from the law than the LUT does, whatever the LUT's error. The fitted ute is a "
        "least-squares slope over every LUT temperature, and ngspice's comes from two of them, so "
        "where log g bends against log T, as for the pfets, the two differ by more than the "
        "LUT's error. The LUT's own ute from the same two temperatures shows that part.",
        "",
        "| check | device | T (C) | LUT or law | ngspice | bound | result |",
        "|---|---|---|---|---|---|---|",
    ]
    for check in checks:
        lines.append(f"| {check.name} | {check.device} | {check.temp} | {check.model_figure} | "
                     f"{check.spice_figure} | {check.bound} | "
                     f"{'pass' if check.passed else 'FAIL'} |")
    misses = [check.key for check in checks if not check.passed]
    lines += ["", f"Verdict: the second simulation {'passes' if passed else 'misses at ' + ', '.join(misses)}.",
              ""]
    return "\n".join(lines)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog=COMMAND, description="Fit each device's temperature laws")
    parser.add_argument("set", choices=sorted(SETS),
                        help="ci: the own devices; all: with the lvt pair and hd's hvt pull-up")
    set_name = parser.parse_args(argv).set
    started = time.time()
    command = f"{COMMAND} {set_name}"
    try:
        devices = device_set(set_name)
        print(f"fit: {len(devices)} devices of set {set_name}", flush=True)
        fits, extractions, laws = [], {}, {}
        run_dir = pool.run_folder()
        names = spice_bins([sweep.parse_device(name) for name, _ in devices], run_dir)
        for device_name, temps in devices:
            extraction, threshold, mobility = fit_device(device_name, temps)
            found = model_bin(extraction.device)
            if names[device_name] != found.name:
                raise FitError(f"{device_name}: the kit file gives bin {found.name}, ngspice "
                               f"{names[device_name]}")
            fits.append(DeviceFit(extraction, threshold, mobility, found))
            extractions[device_name] = extraction
            laws[device_name] = (threshold, mobility)
            print(f"fit: {device_name}: Vth(25 C) {threshold.reference:.4f} V, kt1 "
                  f"{threshold.term:.4f} V (bin {found.name} {found.kt1:.4f}), residual "
                  f"{threshold.largest:+.2f} mV largest, {threshold.rms:.2f} mV RMS; ute "
                  f"{mobility.term:.4f} (bin {found.ute:.4f}), residual {mobility.largest:+.2f} % "
                  f"largest, {mobility.rms:.2f} % RMS ({time.time() - started:.1f} s)", flush=True)
        checks = second_simulation(extractions, laws, run_dir)
    except (FitError, lut.LutError, spice.SpiceError, kit.KitError, OSError) as error:
        print(f"fit: failed: {error}", flush=True)
        print(f"fit: done in {time.time() - started:.1f} s", flush=True)
        return 1
    listed = listed_keys(PENDING.read_text()) if PENDING.is_file() else None
    if listed is None:
        print(f"fit: failed: {PENDING} missing", flush=True)
        return 1
    status = 0
    for check in checks:
        word = "pass" if check.passed else ("listed miss" if check.key in listed else "FAIL")
        status |= word == "FAIL"
        print(f"fit: {word}: {check.key}: {check.name}, {check.device} at "
              f"{check.temp} C: {check.model_figure}; ngspice {check.spice_figure}; bound "
              f"{check.bound}", flush=True)
    # Fail on a listed miss that now passes
    for key in sorted(listed - {check.key for check in checks if not check.passed}):
        print(f"fit: STALE: {key} is listed in {PENDING} but does not miss", flush=True)
        status = 1
    report = REPORTS[set_name]
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_text(set_name, fits, checks, command))
    write_residuals(set_name, fits)
    passed = all(check.passed for check in checks)
    print(f"fit: wrote {report}; second simulation {'passes' if passed else 'misses'}"
          f"{'' if status else ', each miss listed'}; done in {time.time() - started:.1f} s", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
