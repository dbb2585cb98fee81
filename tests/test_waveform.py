"""Driver waveform tests: shapes, blends, blend file and crossings

Needs no LUT and no ngspice. Blend files are written in each test's own
tmp_path, never the committed one. Run with
    build/venv/bin/python -m pytest -q -s tests/test_waveform.py
"""
import numpy as np
import pytest

from ifvtlut import settings, waveform
from ifvtlut.waveform import Shape, WaveformError

# A straight ramp whose 20 % to 80 % time is one slew
RAMP = [(0.0, 0.0), (1 / 0.6, 1.0)]
HEADER = "corner,blend,ramp_bias,shape_bias,bias,rms,worst\n"


# Shape

@pytest.mark.parametrize("points, problem", [
    ([0.0, 0.5, 1.0], "not pairs"),
    ([(0.0, 0.0, 0.0), (1.0, 1.0, 1.0)], "triples, not pairs"),
    ([(0.0, 0.0)], "a single point"),
    ([(0.1, 0.0), (0.1 + 1 / 0.6, 1.0)], "starts after time 0"),
    ([(0.0, 0.1), (1.5, 1.0)], "starts above share 0"),
    ([(0.0, 0.0), (1 / 0.6, 0.9)], "ends below share 1"),
    ([(0.0, 0.0), (0.5, 0.3), (0.5, 0.6), (1.5, 1.0)], "time stands still"),
    ([(0.0, 0.0), (0.8, 0.5), (0.6, 0.7), (1.5, 1.0)], "time runs back"),
    ([(0.0, 0.0), (0.5, 0.5), (1.0, 0.5), (1.5, 1.0)], "share stands still"),
    ([(0.0, 0.0), (2.0, 1.0)], "20 % to 80 % time 1.2"),
    ([(0.0, 0.0), (1.0, 1.0)], "20 % to 80 % time 0.6"),
])
def test_shape_rejects_garbled_points(points, problem):
    with pytest.raises(WaveformError) as caught:
        Shape(points)
    print(f"shape {problem}: {caught.value}")


def test_straight_ramp_is_a_shape():
    shape = Shape(RAMP)
    width = shape.share_time(0.8) - shape.share_time(0.2)
    print(f"straight ramp: 20 % to 80 % time {width:.9f}")
    assert width == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("alpha", (0.0, 0.3, 1.0))
def test_blend_gives_a_shape_of_one_slew(alpha):
    shape = Shape(waveform.blend(alpha))
    width = shape.share_time(0.8) - shape.share_time(0.2)
    print(f"blend {alpha:g}: {len(shape.points)} points, 20 % to 80 % time {width:.9f}, "
          f"ends at {shape.times[-1]:.5f}")
    assert shape.points[0] == (0.0, 0.0) and shape.points[-1][1] == 1.0
    assert abs(width - 1.0) <= 1e-6


@pytest.mark.parametrize("alpha", (-0.01, 1.01, -1.0, 2.0))
def test_blend_outside_zero_to_one_raises(alpha):
    with pytest.raises(WaveformError) as caught:
        waveform.blend(alpha)
    print(f"blend {alpha:g}: {caught.value}")


# Blend file

def test_missing_blend_file_raises(tmp_path):
    path = tmp_path / "driver_blend.csv"
    with pytest.raises(WaveformError) as caught:
        waveform.read_blends(path)
    print(f"missing file: {caught.value}")
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("row, problem", [
    ("tt_025C_1v00,half,0,0,0,0,0\n", "blend is a word"),
    ("tt_025C_1v00,,0,0,0,0,0\n", "blend is empty"),
    ("tt_025C_1v00\n", "row is cut short"),
])
def test_garbled_blend_row_raises(tmp_path, row, problem):
    path = tmp_path / "driver_blend.csv"
    path.write_text("# Test blends\n" + HEADER + "tt_125C_0v50,0.3,0,0,0,0,0\n" + row)
    with pytest.raises(WaveformError) as caught:
        waveform.read_blends(path)
    print(f"{problem}: {caught.value}")


def test_blend_file_reads_back(tmp_path):
    path = tmp_path / "driver_blend.csv"
    path.write_text("# Test blends\n" + HEADER + "tt_125C_0v50,0.3,0,0,0,0,0\n"
                    "tt_n40C_0v50,0.75,0,0,0,0,0\n")
    blends = waveform.read_blends(path)
    shape = waveform.corner_shape("tt_n40C_0v50", path)
    print(f"blends read: {blends}")
    assert blends == {"tt_125C_0v50": 0.3, "tt_n40C_0v50": 0.75}
    assert shape.points == Shape(waveform.blend(0.75)).points


def test_corner_absent_from_blend_file_names_the_calibrate_command(tmp_path):
    path = tmp_path / "driver_blend.csv"
    path.write_text("# Test blends\n" + HEADER + "tt_125C_0v50,0.3,0,0,0,0,0\n")
    with pytest.raises(WaveformError) as caught:
        waveform.corner_shape("tt_025C_1v00", path)
    print(f"absent corner: {caught.value}")
    assert "python -m ifvtlut.waveform calibrate tt_025C_1v00" in str(caught.value)


# Crossing

def test_waveform_without_a_crossing_raises():
    time = np.linspace(0.0, 1e-9, 11)
    values = np.linspace(0.0, 0.4, 11)
    for level, rising in ((0.5, True), (0.2, False)):
        with pytest.raises(WaveformError) as caught:
            waveform.crossing(time, values, level, rising)
        print(f"no crossing of {level:g} {'rising' if rising else 'falling'}: {caught.value}")


def test_two_crossings_give_the_last():
    # Rise through 0.5 at 1.5 ns, fall back, rise through 0.5 again at 4.25 ns
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-9
    values = np.array([0.0, 0.0, 1.0, 0.0, 0.0, 2.0])
    found = waveform.crossing(time, values, 0.5, True)
    falling = waveform.crossing(time, values, 0.5, False)
    print(f"two rising crossings: last at {found * 1e9:.6f} ns, falling at {falling * 1e9:.6f} ns")
    assert found == pytest.approx(4.25e-9, rel=1e-12)
    assert falling == pytest.approx(2.5e-9, rel=1e-12)


def test_ramp_crossing_is_exact():
    # Ramp at 0.8 V/ns from 0.1 ns, so 0.3 V comes 0.375 ns after the start
    slope, start, level = 0.8e9, 0.1e-9, 0.3
    time = np.linspace(0.0, 1e-9, 7)
    values = np.clip((time - start) * slope, 0.0, None)
    found = waveform.crossing(time, values, level, True)
    expected = start + level / slope
    down = waveform.crossing(time, 0.8 - values, 0.8 - level, False)
    print(f"ramp crossing: {found * 1e9:.9f} ns, analytic {expected * 1e9:.9f} ns")
    assert found == pytest.approx(expected, rel=1e-12)
    assert down == pytest.approx(expected, rel=1e-12)


# pwl text

def _pwl_pairs(text):
    numbers = [float(word) for word in text.split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


@pytest.mark.parametrize("alpha", (0.0, 0.3, 1.0))
def test_falling_pwl_mirrors_rising(alpha):
    shape = Shape(waveform.blend(alpha))
    start, slew, low, high = 0.2e-9, 45e-12, 0.0, 1.2
    rise_time, rise_value = _pwl_pairs(shape.pwl(start, slew, low, high, True))
    fall_time, fall_value = _pwl_pairs(shape.pwl(start, slew, low, high, False))
    half = waveform.crossing(rise_time, rise_value, 0.5 * (low + high), True)
    fall_half = waveform.crossing(fall_time, fall_value, 0.5 * (low + high), False)
    expected = start + shape.share_time(0.5) * slew
    print(f"blend {alpha:g}: 50 % at {(half - start) * 1e12:.4f} ps rising, "
          f"{(fall_half - start) * 1e12:.4f} ps falling, share_time(0.5) * slew "
          f"{(expected - start) * 1e12:.4f} ps")
    assert rise_time[0] == pytest.approx(start) and rise_value[0] == low
    assert rise_value[-1] == pytest.approx(high)
    assert np.array_equal(rise_time, fall_time)
    assert np.allclose(rise_value + fall_value, low + high, rtol=0, atol=1e-8)
    assert half == pytest.approx(expected, rel=1e-7)
    assert fall_half == pytest.approx(expected, rel=1e-7)
    assert shape.half_time(slew) == pytest.approx(expected - start, rel=1e-12)


# Blend calibration error

def test_a_stage_error_above_a_negative_reference_is_slow(monkeypatch):
    # Feed the calibration made-up ngspice figures, since the test runs no deck
    count = 2 * len(waveform.MEMBERS)
    real = {f"{letter}{key}": 100e-12 for key in range(count) for letter in "ds"}
    real["d0"] = -100e-12
    ideal = {f"d{key}": 110e-12 for key in range(count)}
    ideal["d0"] = -40e-12
    monkeypatch.setattr(waveform, "_deck", lambda *args: "")
    monkeypatch.setattr(waveform.spice, "run", lambda *args, **kwargs: {"calibrate.out": None})
    monkeypatch.setattr(waveform.spice, "read_values", lambda path, names: dict(ideal))
    corner = waveform.kit.parse_corner("tt_025C_1v80")
    errors = waveform._stage_errors(corner, 100e-12, real, 0.5, None)
    # Weigh d0 by |-100 + 50| ps: 60 ps later is +120 %; the others 10 ps on 150 ps
    print(f"stage errors: {errors[0]:+.2f} % on a negative weight, {errors[1]:+.3f} % on a positive one")
    assert errors[0] == pytest.approx(120.0)
    assert errors[1] == pytest.approx(100 * 10 / 150)
