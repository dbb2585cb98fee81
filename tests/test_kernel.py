"""Compiled device evaluation tests

The solver evaluates devices with the compiled kernel and keeps the numpy
path as its reference. Both must give the same node currents, charges and
Jacobians, at a LUT temperature and between two, on cells with stacked
and parallel devices, and a bias outside the LUT box must raise the numpy
path's error, which names the device and the bias. The compiled batch
solve of the Newton step must agree with numpy's LAPACK solve and fail on a
singular matrix. Run with
    build/venv/bin/python -m pytest -q -s tests/test_kernel.py
"""
import numpy as np
import pytest

from ifvtlut import circuit, kernel, lut, solver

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


@pytest.mark.parametrize("temp", (-40.0, -32.4))
def test_kernel_equals_the_numpy_path_in_the_body_sums(luts, temp):
    # Compare the body nodes alone: their sums hold only the junction parts,
    # picoamperes that the test above weighs against the channel's largest current
    network = solver.Network(circuit.read_cell("ifvt_nand3_1"), "tt", temp, luts)
    voltages = biases(network, 500, vdd=0.5)
    compiled, _, _, _ = network.evaluate(voltages)
    reference, _, _, _ = network.evaluate_numpy(voltages)
    for node in ("VNB", "VPB"):
        column = network.index[node]
        scale = np.abs(reference[:, column]).max()
        error = np.abs(compiled[:, column] - reference[:, column]).max() / scale
        print(f"ifvt_nand3_1 at {temp:g} C, {node} current: largest {scale:.3g} A, largest "
              f"difference {error:.2e} of it")
        assert error < RELATIVE, node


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


# Batched Newton solve

@pytest.mark.parametrize("size", (1, 4, 8))
def test_batch_solve_equals_numpy(size):
    rng = np.random.default_rng(size)
    matrices = rng.normal(size=(300, size, size)) + 3 * np.eye(size)
    vectors = rng.normal(size=(300, size))
    found = solver._solve(matrices, vectors)
    expected = np.linalg.solve(matrices, vectors[..., None])[..., 0]
    error = np.abs(found - expected).max() / np.abs(expected).max()
    print(f"{size} nodes: largest difference {error:.2e} of the largest value")
    assert error < RELATIVE


def test_batch_solve_pivots_past_a_zero_diagonal():
    # Take a system whose first pivot is zero, solved by hand: x = (2, 1)
    matrices = np.array([[[0.0, 1.0], [3.0, 4.0]]])
    vectors = np.array([[1.0, 10.0]])
    found = solver._solve(matrices, vectors)
    print(f"solution {found[0]}, by hand (2, 1)")
    assert found[0] == pytest.approx([2.0, 1.0], rel=1e-15)


def test_batch_solve_of_a_singular_matrix_raises():
    matrices = np.array([np.eye(2), [[1.0, 2.0], [2.0, 4.0]]])
    vectors = np.ones((2, 2))
    with pytest.raises(np.linalg.LinAlgError, match="circuit 1"):
        solver._solve(matrices, vectors)


def test_batch_solve_carries_a_nan_through():
    # Keep LAPACK's behaviour: a NaN reaches the update, and the next
    # device evaluation fails on it with the device and the bias named
    matrices = np.array([[[np.nan, 1.0], [1.0, 2.0]]])
    found = solver._solve(matrices, np.ones((1, 2)))
    print(f"solution {found[0]}")
    assert np.isnan(found).any()


def test_batch_solve_leaves_its_inputs_as_they_are():
    rng = np.random.default_rng(3)
    matrices = rng.normal(size=(5, 3, 3)) + 3 * np.eye(3)
    vectors = rng.normal(size=(5, 3))
    before = matrices.copy(), vectors.copy()
    kernel.solve_batch(matrices, vectors, np.empty_like(vectors))
    assert (matrices == before[0]).all() and (vectors == before[1]).all()
