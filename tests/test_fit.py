"""Temperature law tests"""
import math

import numpy as np
import pytest

from conftest import NFET, PFET, deck_head, instance, run_deck
from ifvtlut import fit, lut, settings, spice, sweep
from ifvtlut.fit import FitError

TEMPS = settings.LUT_TEMPS["tt"]


# Constant-current solve on the LUT

def test_solve_just_inside_the_vgs_range_works_and_just_past_it_fails(luts):
    model = lut.DeviceModel(NFET, "tt", 25, luts)
    top = settings.VGS_MAX
    inside = top - 1e-4
    current = float(fit.drain_current(model, inside)[0])
    solved = fit.solve_vgs(model, current)
    print(f"{NFET} at 25 C: {current:.6g} A solves to {solved:.7f} V, set at {inside:.7f} V")
    assert solved == pytest.approx(inside, abs=1e-9)
    # Ask for a little more than the current at the top face
    past = float(fit.drain_current(model, top)[0]) * (1 + 1e-6)
    with pytest.raises(FitError) as caught:
        fit.solve_vgs(model, past)
    message = str(caught.value)
    print(f"{past:.6g} A fails: {message}")
    assert NFET in message and "25 C" in message and "outside the LUT's Vgs range" in message


def test_solve_lands_between_grid_lines_on_the_interpolant(luts):
    for device in (NFET, PFET):
        model = lut.DeviceModel(device, "tt", 25, luts)
        current = fit.target_current(sweep.parse_device(device))
        solved = fit.solve_vgs(model, current)
        found = float(fit.drain_current(model, solved)[0])
        grid_distance = abs(solved - settings.VGS_MIN) % settings.VGS_STEP
        grid_distance = min(grid_distance, settings.VGS_STEP - grid_distance)
        print(f"{device} at 25 C: Vth {solved:.6f} V, {grid_distance * 1e3:.2f} mV from a grid "
              f"line, current {found:.6g} A against {current:.6g} A")
        assert found == pytest.approx(current, rel=1e-9)
        assert grid_distance > 1e-3


# Fits on synthetic data

def test_known_laws_are_recovered():
    kelvin = np.array(TEMPS) + 273.15
    threshold = 0.45 - 0.25 * (kelvin / 298.15 - 1)
    conductance = 2e-4 * (kelvin / 298.15) ** -1.4
    threshold_law = fit.fit_threshold(TEMPS, threshold, "synthetic")
    mobility_law = fit.fit_mobility(TEMPS, conductance, "synthetic")
    print(f"synthetic: Vth(25 C) {threshold_law.reference:.12f} V, "
          f"kt1 {threshold_law.term:.12f} V, g(25 C) {mobility_law.reference:.6e} S, ute {mobility_law.term:.12f}")
    assert threshold_law.reference == pytest.approx(0.45, abs=1e-12)
    assert threshold_law.term == pytest.approx(-0.25, abs=1e-12)
    assert mobility_law.reference == pytest.approx(2e-4, rel=1e-12)
    assert mobility_law.term == pytest.approx(-1.4, abs=1e-12)
    assert np.abs(threshold_law.residuals).max() < 1e-9
    assert np.abs(mobility_law.residuals).max() < 1e-9


def test_fitted_terms_match_a_hand_calculation():
    # Vth falls 0.1 V from 25 C to 125 C: kt1 = -0.1 V x 298.15 / 100 = -0.29815 V,
    # and -40 C on that line lies at 0.5 + 0.29815 x 65 / 298.15 = 0.565 V
    threshold_law = fit.fit_threshold((-40, 25, 125), (0.565, 0.5, 0.4), "hand")
    print(f"hand: kt1 {threshold_law.term:.6f} V against -0.29815 V")
    assert threshold_law.term == pytest.approx(-0.29815, abs=1e-9)
    # g falls to 0.7 of itself from 25 C to 125 C:
    # ute = ln 0.7 / ln(398.15 / 298.15) = -0.356675 / 0.289232 = -1.233179
    ute = math.log(0.7) / math.log(398.15 / 298.15)
    cold = 1e-4 * (233.15 / 298.15) ** ute
    mobility_law = fit.fit_mobility((-40, 25, 125), (cold, 1e-4, 0.7e-4), "hand")
    print(f"hand: ute {mobility_law.term:.6f} against -1.233179")
    assert mobility_law.term == pytest.approx(-1.233179, abs=1e-6)


@pytest.mark.parametrize("residuals, expected", (((2.0, -5.0), -5.0), ((-5.0, 2.0), -5.0),
                                                 ((5.0, -2.0), 5.0), ((-2.0, 5.0), 5.0)))
def test_largest_residual_keeps_its_sign_in_either_order(residuals, expected):
    print(f"residuals {residuals}: largest {fit.largest(residuals):+g}")
    assert fit.largest(residuals) == expected


@pytest.mark.parametrize("position, bump", ((0, +0.004), (-1, -0.004)))
def test_largest_residual_of_a_fit_is_the_bumped_point(position, bump):
    kelvin = np.array(TEMPS) + 273.15
    threshold = 0.45 - 0.25 * (kelvin / 298.15 - 1)
    threshold[position] += bump
    law = fit.fit_threshold(TEMPS, threshold, "bumped")
    where = int(np.argmax(np.abs(law.residuals)))
    print(f"bump {bump * 1e3:+g} mV at {TEMPS[position]} C: largest residual "
          f"{law.largest:+.3f} mV at {TEMPS[where]} C, RMS {law.rms:.3f} mV")
    assert where == position % len(TEMPS)
    assert np.sign(law.largest) == np.sign(bump)
    assert 0 < abs(law.largest) < abs(bump) * 1e3


def test_fewer_than_three_temperatures_fail():
    with pytest.raises(FitError) as caught:
        fit.fit_threshold((25, 125), (0.5, 0.4), NFET)
    print(f"two temperatures: {caught.value}")
    assert NFET in str(caught.value)
    with pytest.raises(FitError) as caught:
        fit.fit_device(NFET, (25, 125))
    print(f"two LUTs: {caught.value}")
    assert NFET in str(caught.value)


# Damaged LUTs

def _linked_luts(luts, root, skip=None):
    """The nfet's tt LUTs under root, each folder a link, skip left out."""
    for temp in TEMPS:
        if temp != skip:
            target = lut.folder(NFET, "tt", temp, root)
            target.parent.mkdir(parents=True, exist_ok=True)
            target.symlink_to(lut.folder(NFET, "tt", temp, luts).resolve())


def _garble(luts, root, temp, name, text):
    """A copy of one LUT folder with one file replaced by text."""
    source = lut.folder(NFET, "tt", temp, luts)
    target = lut.folder(NFET, "tt", temp, root)
    target.mkdir(parents=True)
    for path in source.iterdir():
        (target / path.name).symlink_to(path.resolve())
    (target / name).unlink()
    (target / name).write_bytes(text)


def test_a_missing_lut_fails(luts, tmp_path):
    _linked_luts(luts, tmp_path, skip=85)
    with pytest.raises(FitError) as caught:
        fit.fit_device(NFET, TEMPS, tmp_path)
    message = str(caught.value)
    print(f"missing LUT: {message}")
    assert NFET in message and "85 C" in message and "LUT missing" in message


@pytest.mark.parametrize("name, text", (("axes.json", b"{not json"), ("ich.npy", b"\x93NUMPY cut")))
def test_a_garbled_lut_fails(luts, tmp_path, name, text):
    _linked_luts(luts, tmp_path, skip=55)
    _garble(luts, tmp_path, 55, name, text)
    with pytest.raises(FitError) as caught:
        fit.fit_device(NFET, TEMPS, tmp_path)
    message = str(caught.value)
    print(f"garbled {name}: {message}")
    assert NFET in message and "55 C" in message and name in message


# Kit model bins

def test_bin_reader_gives_the_hand_values_of_a_known_bin(in_repo):
    found = fit.model_bin(sweep.parse_device(NFET))
    # nshort_model.40 in libs.tech/combined/continuous/models_fet.spice: L 0.15 to 0.18 um,
    # W 0.55 to 1 um, binunit 2 (metres), lint 1.1932e-8, wint 2.1859e-8
    length = 0.15e-6 - 2 * 1.1932e-8
    width = 0.65e-6 - 2 * 2.1859e-8
    kt1 = (-0.361516179704722 + 2.056734033601708e-8 / length + 3.487060609037792e-8 / width
           - 7.112596013436501e-15 / (length * width))
    ute = (-1.306507640787218 - 1.066355135581462e-8 / length - 1.198752963511782e-8 / width
           + 1.019736221764112e-14 / (length * width))
    print(f"{NFET}: {found.name}, kt1 {found.kt1:.6f} V (hand {kt1:.6f}), ute {found.ute:.6f} "
          f"(hand {ute:.6f}), tnom {found.tnom:g} C")
    assert found.name == "nshort_model.40"
    assert found.kt1 == pytest.approx(kt1, rel=1e-12)
    assert found.ute == pytest.approx(ute, rel=1e-12)
    assert found.tnom == 30
    # Take W = 1 um into the bin whose lower edge it is, as ngspice does
    assert fit.model_bin(sweep.parse_device(PFET)).name == "pshort_model.32"


def test_ngspice_selects_the_bins_the_reader_selects(in_repo, tmp_path, monkeypatch):
    monkeypatch.setenv(spice.CACHE_SETTING, str(tmp_path / "cache"))
    devices = [sweep.parse_device(name) for name in (NFET, PFET)]
    shown = fit.spice_bins(devices, tmp_path / "run")
    for device in devices:
        read = fit.model_bin(device).name
        print(f"{device.name}: ngspice {shown[device.name]}, reader {read}")
        assert shown[device.name] == read


def test_binned_kt1_gives_ngspice_threshold_shift(in_repo, tmp_path):
    # BSIM4's vth output moves by kt1 x (T / tnom - 1) at Vbs = 0, beside small
    # terms of its own; a slip in Leff, Weff or binunit moves kt1 by several per cent
    for device_name in (NFET, PFET):
        device = sweep.parse_device(device_name)
        found = fit.model_bin(device)
        vth = {}
        for temp in (25, 125):
            sign = device.polarity
            lines = deck_head(f"vth of {device_name}", temp) + [
                f"vd d 0 dc {sign * 0.05:g}", f"vg g 0 dc {sign * 0.8:g}",
                instance(device_name, "x1", "d", "g", "0", "0"),
                ".control", "op", f"let vth = @m.x1.m{device.instance_model}[vth]",
                "print vth", ".endc", ".end"]
            files = run_deck("\n".join(lines) + "\n", tmp_path / f"{device_name}_{temp}",
                             "vth")
            vth[temp] = spice.read_values(files["vth.out"], ["vth"])["vth"]
        shift = (vth[125] - vth[25]) * (found.tnom + 273.15) / 100
        print(f"{device_name}: ngspice vth {vth[25]:.6f} V at 25 C, {vth[125]:.6f} V at 125 C, "
              f"kt1 {shift:.5f} V against the bin's {found.kt1:.5f} V")
        assert shift == pytest.approx(found.kt1, rel=5e-3)


# ngspice sweep reading

def test_sweep_threshold_interpolates_in_log_current():
    gate = np.round(np.arange(0.0, 1.0 + 1e-9, 0.001), 6)
    drain = 1e-9 * np.exp(gate / 0.04)
    current = 1e-9 * math.exp(0.4567891 / 0.04)
    found = fit.sweep_threshold(gate, drain, current, "exponential")
    print(f"exponential sweep: threshold {found:.9f} V against 0.456789100 V")
    assert found == pytest.approx(0.4567891, abs=1e-9)
    with pytest.raises(FitError):
        fit.sweep_threshold(gate, drain, drain[-1] * 2, "exponential")
