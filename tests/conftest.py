"""Shared test fixtures

The package reads cells/, build/lut and the kit by paths relative to the
checkout, so tests that use them run from the checkout root. Decks that
tests run go through spice.run with a cache folder of their own, so each
test run asks ngspice again and leaves build/cache alone.
"""
from pathlib import Path

import numpy as np

import pytest

from ifvtlut import kit, lut, settings, solver, spice, sweep

ROOT = Path(__file__).resolve().parent.parent
NFET = sweep.Device("nfet_01v8", 0.65, 0.15).name
PFET = sweep.Device("pfet_01v8", 1.0, 0.15).name


@pytest.fixture
def in_repo(monkeypatch):
    """Run the test from the checkout root."""
    monkeypatch.chdir(ROOT)
    return ROOT


@pytest.fixture
def luts(in_repo):
    """The tt LUTs of both devices; fail, never skip, when they are missing."""
    missing = []
    for device in (NFET, PFET):
        for temp in settings.LUT_TEMPS["tt"]:
            folder = lut.folder(device, "tt", temp, ROOT / lut.LUT_ROOT)
            names = ["axes.json"] + [f"{name}.npy" for name in lut.ARRAYS]
            missing += [str(folder / name) for name in names if not (folder / name).is_file()]
    if missing:
        pytest.fail(f"{len(missing)} LUT files missing under {ROOT / lut.LUT_ROOT}, first "
                    f"{missing[0]}; build them with `build/venv/bin/python -m ifvtlut.lut`",
                    pytrace=False)
    return ROOT / lut.LUT_ROOT


def instance(device_name, name, drain, gate, source, body):
    """One kit transistor line for a LUT device name."""
    device = sweep.parse_device(device_name)
    return (f"{name} {drain} {gate} {source} {body} {device.instance_model} "
            f"w={device.w:g} l={device.l:g}")


def deck_head(title, temp, process="tt"):
    """Title, kit library and temperature lines of a test deck."""
    return [f"* {title}", f'.lib "{kit.model_library()}" {process}', f".temp {temp:g}"]


def run_deck(text, folder, name, outputs=()):
    """Run a deck with a fresh cache under folder and return its files."""
    print(f"ngspice: running {name}.sp", flush=True)
    return spice.run(text, Path(folder) / "run", outputs=outputs, cache=Path(folder) / "cache",
                     name=name)


def bilinear(index_1, index_2, values, slew, load):
    """Liberty table lookup: rows follow index_1 (slew), columns index_2 (load)."""
    row = max(i for i in range(len(index_1) - 1) if index_1[i] <= slew)
    column = max(j for j in range(len(index_2) - 1) if index_2[j] <= load)
    x = (slew - index_1[row]) / (index_1[row + 1] - index_1[row])
    y = (load - index_2[column]) / (index_2[column + 1] - index_2[column])
    return ((1 - x) * (1 - y) * values[row][column] + x * (1 - y) * values[row + 1][column]
            + (1 - x) * y * values[row][column + 1] + x * y * values[row + 1][column + 1])


def solver_result(delay, slew, output_edge, energy=None):
    """A solver.Result that stub solvers return: the given figures, the rest zero."""
    count = len(delay)
    zeros = np.zeros(count)
    return solver.Result(delay=np.asarray(delay), slew=np.asarray(slew),
                         output_edge=np.asarray(output_edge),
                         energy=zeros if energy is None else np.asarray(energy),
                         input_charge=zeros, input_charge_half=zeros, leakage_start=zeros,
                         leakage_end=zeros, steps=np.ones(count, dtype=int),
                         miss=np.full(count, "", dtype=object), dc_start=zeros[:, None],
                         dc_end=zeros[:, None], end_time=zeros)
