"""Compiled device evaluation tests

The solver evaluates devices with the compiled kernel and keeps the numpy
path as its reference. Both must give the same node currents, charges and
Jacobians, at a LUT temperature and between two, on cells with stacked
and parallel devices, and a bias outside the LUT box must raise the numpy
path's error, which names the device and the bias. Run with
    build/venv/bin/python -m pytest -q -s tests/test_kernel.py
"""
import numpy as np
import pytest

from ifvtlut import circuit, lut, solver

# Compare to within rounding: the two paths add the groups in another order
RELATIVE = 1e-11


def biases(network, count, vdd=1.8, seed=7):
    """Node voltages with supplies on their rails and every other node anywhere in [-0.2, VDD + 0.2]."""
    rng = np.random.default_rng(seed)
    voltages = rng.uniform(-0.2, vdd + 0.2, (count, len(network.nodes)))
    for position, node in enumerate(network.nodes):
        if node in ("VPWR", "VPB"):
            voltages[:, position] = vdd
        elif node in ("VGND", "VNB"):
            voltages[:, position] = 0.0
    return voltages


@pytest.mark.parametrize("name, temp", (("ifvt_aoi22_1", 25.0), ("ifvt_nand3_1", 7.4),
                                        ("ifvt_inv_4", -32.4), ("ifvt_nor2_1", 123.3),
                                        ("ifvt_mux2_1", 61.9)))
def test_kernel_equals_the_numpy_path(luts, name, temp):
    network = solver.Network(circuit.read_cell(name), "tt", temp, luts)
    voltages = biases(network, 500)
    compiled = network.evaluate(voltages)
    reference = network.evaluate_numpy(voltages)
    for label, found, expected in zip(("currents", "charges", "current Jacobian", "charge Jacobian"),
                                      compiled, reference):
        assert found.shape == expected.shape, label
        scale = np.abs(expected).max()
        error = np.abs(found - expected).max() / scale
        print(f"{name} at {temp:g} C, {label}: largest difference {error:.2e} of the largest value")
        assert error < RELATIVE, label
    # Check that the sums are not trivially equal
    assert np.abs(reference[0]).max() > 1e-6


def test_bias_outside_the_box_raises_the_numpy_error(luts):
    network = solver.Network(circuit.read_cell("ifvt_nand3_1"), "tt", 25.0, luts)
    voltages = biases(network, 4)
    # Put the inner node far above VDD, past the Vbs face of the lower nfet
    voltages[2, network.index["a_109_47#"]] = 3.5
    with pytest.raises(lut.LutRangeError) as caught:
        network.evaluate(voltages)
    print(caught.value)
    assert "nfet_01v8" in str(caught.value) and "outside" in str(caught.value)


def test_blend_of_luts_with_other_axes_raises(luts):
    model = lut.DeviceModel(lut.sweep.Device("nfet_01v8", 0.65, 0.15).name, "tt", 7.4, luts)
    model.luts[1][0].meta = {**model.luts[1][0].meta, "vgs": [-1.0, 0.02, 10]}
    with pytest.raises(lut.LutError) as caught:
        model.kernel_tables()
    print(caught.value)
    assert "vgs" in str(caught.value)
