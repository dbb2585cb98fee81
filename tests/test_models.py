"""Trimmed device library tests

Every project deck loads build/models/sky130.lib.spice, a copy of the kit's
combined library that holds only the devices the cells use. ngspice must
print the same numbers with it as with the whole library, on a DC sweep and
a transient of one inverter of each pull-up flavour, at tt and ss. A
library that lacks a device, or a line the trimmer cannot read, must fail.
Run with
    build/venv/bin/python -m pytest -q -s tests/test_models.py
"""
import time

import numpy as np
import pytest

from ifvtlut import kit, spice
from conftest import run_deck

# One inverter with each pfet flavour, both on the same input
BODY = """vdd vdd 0 {vdd}
vin in 0 dc 0 pwl(0 0 50p 0 150p {vdd})
xn1 y1 in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp1 y1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn2 y2 in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp2 y2 in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
c1 y1 0 2f
c2 y2 0 2f
.control
dc vin 0 {vdd} 0.01
write dc.raw v(y1) v(y2) i(vdd)
tran 1p 600p
write tran.raw v(y1) v(y2) i(vdd)
.endc
.end
"""


def _deck(library, process, temp, vdd):
    return "\n".join([f"* trimmed library check at {process}, {temp} C",
                      f'.lib "{library}" {process}', f".temp {temp:g}",
                      BODY.format(vdd=vdd)])


def _vectors(files):
    found = {}
    for name in ("dc.raw", "tran.raw"):
        for plot in spice.read_raw(files[name]):
            for key, values in plot["vectors"].items():
                found[f"{name}:{key}"] = np.asarray(values)
    return found


@pytest.mark.parametrize("process, temp, vdd", (("tt", 25, 1.8), ("ss", -40, 1.28)))
def test_trimmed_library_prints_what_the_whole_library_prints(in_repo, tmp_path, process, temp, vdd):
    results = {}
    for label, library in (("whole", kit.full_model_library()), ("trimmed", kit.model_library())):
        started = time.time()
        files = run_deck(_deck(library, process, temp, vdd), tmp_path / label, f"{label}_{process}",
                         outputs=("dc.raw", "tran.raw"))
        results[label] = _vectors(files)
        print(f"{label} library at {process}: {time.time() - started:.1f} s", flush=True)
    assert results["whole"].keys() == results["trimmed"].keys()
    assert len(results["whole"]) >= 6
    for key, values in results["whole"].items():
        # Require the same numbers, not numbers within a tolerance
        assert np.array_equal(values, results["trimmed"][key]), key
    swing = results["whole"]["dc.raw:v(y1)"]
    print(f"{len(results['whole'])} vectors equal; v(y1) from {swing[0]:.4f} to {swing[-1]:.4f} V")
    assert swing[0] > 0.95 * vdd and swing[-1] < 0.05 * vdd


def test_a_device_that_the_library_lacks_fails(tmp_path):
    with pytest.raises(kit.KitError) as caught:
        kit.trimmed_library_text(kit.full_model_library(), devices=("sky130_fd_pr__nofet_01v8",))
    print(caught.value)
    assert "nofet" in str(caught.value)


def test_a_line_the_trimmer_cannot_read_fails(tmp_path):
    full = kit.full_model_library()
    garbled = tmp_path / "sky130.lib.spice"
    garbled.write_text(full.read_text().replace(".lib tt\n", ".lib tt\n.option scale=2\n", 1))
    (tmp_path / "continuous").symlink_to(full.parent / "continuous")
    with pytest.raises(kit.KitError) as caught:
        kit.trimmed_library_text(garbled)
    print(caught.value)
    assert "cannot trim" in str(caught.value)


def test_a_library_without_the_device_file_fails(tmp_path):
    empty = tmp_path / "sky130.lib.spice"
    empty.write_text(".lib tt\n.param corner_factor=1\n.endl tt\n")
    with pytest.raises(kit.KitError) as caught:
        kit.trimmed_library_text(empty)
    print(caught.value)
    assert "models_fet" in str(caught.value)
