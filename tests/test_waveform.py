"""Driver waveform tests: shapes, blends, blend file and crossings"""
import math

import numpy as np
import pytest

from ifvtlut import settings, waveform
from ifvtlut.waveform import Shape, WaveformError

# Slew shares of hd and of the own libraries
HD = (0.2, 0.8)
OWN = (0.5, 0.9)
# Straight ramps whose 20 % to 80 % and 50 % to 90 % times are one slew
RAMP = [(0.0, 0.0), (1 / 0.6, 1.0)]
OWN_RAMP = [(0.0, 0.0), (1 / 0.4, 1.0)]
HEADER = "corner,slew,blend,ramp_bias,shape_bias,bias,rms,worst\n"
OLD_HEADER = "corner,blend,ramp_bias,shape_bias,bias,rms,worst\n"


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
        Shape(points, HD)
    print(f"shape {problem}: {caught.value}")


@pytest.mark.parametrize("points, shares", [(RAMP, HD), (OWN_RAMP, OWN)])
def test_straight_ramp_is_a_shape(points, shares):
    shape = Shape(points, shares)
    low, high = shares
    width = shape.share_time(high) - shape.share_time(low)
    print(f"straight ramp: {waveform.shares_text(shares)} % time {width:.9f}")
    assert shape.slew_shares == shares
    assert width == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("points, shares", [(RAMP, OWN), (OWN_RAMP, HD)])
def test_shape_of_another_slew_is_refused(points, shares):
    with pytest.raises(WaveformError) as caught:
        Shape(points, shares)
    print(f"ramp at {waveform.shares_text(shares)} %: {caught.value}")
    assert f"{waveform.shares_text(shares)} % time must be 1" in str(caught.value)


@pytest.mark.parametrize("shares", (OWN, HD))
@pytest.mark.parametrize("alpha", (0.0, 0.3, 1.0))
def test_blend_gives_a_shape_of_one_slew(alpha, shares):
    shape = Shape(waveform.blend(alpha, slew_shares=shares), shares)
    low, high = shares
    width = shape.share_time(high) - shape.share_time(low)
    print(f"blend {alpha:g}: {len(shape.points)} points, {waveform.shares_text(shares)} % time "
          f"{width:.9f}, ends at {shape.times[-1]:.5f}")
    assert shape.points[0] == (0.0, 0.0) and shape.points[-1][1] == 1.0
    assert abs(width - 1.0) <= 1e-6


def test_blend_defaults_to_the_own_slew():
    shape = Shape(waveform.blend(0.3))
    print(f"default slew shares {shape.slew_shares}, settings {settings.SLEW_SHARES}")
    assert settings.SLEW_SHARES == OWN
    assert shape.slew_shares == OWN
    assert shape.points == Shape(waveform.blend(0.3, slew_shares=OWN), OWN).points


@pytest.mark.parametrize("alpha", (0.0, 0.5, 1.0))
def test_blend_changes_only_the_time_unit(alpha):
    # Compare each blend's 20-80 to 50-90 ratio, to the 5 decimals blend rounds times to
    ratios = []
    for shares in (OWN, HD):
        shape = Shape(waveform.blend(alpha, slew_shares=shares), shares)
        ratios.append((shape.share_time(0.8) - shape.share_time(0.2))
                      / (shape.share_time(0.9) - shape.share_time(0.5)))
    print(f"blend {alpha:g}: 20-80 over 50-90 time {ratios[0]:.6f} at 50-90, {ratios[1]:.6f} at 20-80")
    assert ratios[0] == pytest.approx(ratios[1], rel=1e-4)


def test_straight_ramp_slews_by_hand():
    # Hand value: a ramp spends 0.4 of its swing in 50-90 and 0.6 in 20-80
    expected = 0.4 / 0.6
    for shares in (OWN, HD):
        shape = Shape(waveform.blend(0.0, slew_shares=shares), shares)
        ratio = ((shape.share_time(0.9) - shape.share_time(0.5))
                 / (shape.share_time(0.8) - shape.share_time(0.2)))
        print(f"ramp at {waveform.shares_text(shares)} %: 50-90 over 20-80 time {ratio:.6f}, "
              f"hand {expected:.6f}")
        assert ratio == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("shares, problem", [
    ((0.9, 0.5), "falls"),
    ((0.5, 0.5), "stands still"),
    ((0.0, 0.5), "starts at 0"),
    ((0.5, 1.0), "ends at 1"),
    ((-0.1, 0.5), "starts below 0"),
    (0.5, "a single number"),
    ((0.5,), "one share"),
    ((0.2, 0.5, 0.8), "three shares"),
    ("fifty-ninety", "garbage text"),
    (("half", 0.9), "a word"),
    (None, "nothing"),
])
def test_check_shares_refuses(shares, problem):
    with pytest.raises(WaveformError) as caught:
        waveform.check_shares(shares)
    print(f"shares {problem}: {caught.value}")


@pytest.mark.parametrize("shares", [(0.001, 0.999), OWN, HD, [0.5, 0.9], ("0.5", "0.9")])
def test_check_shares_takes_shares_inside(shares):
    found = waveform.check_shares(shares)
    print(f"shares {shares!r}: {found}, text {waveform.shares_text(shares)}")
    assert found == tuple(float(share) for share in shares)


def test_shares_text_names_the_percentages():
    print(f"shares text: {waveform.shares_text(OWN)} and {waveform.shares_text(HD)}")
    assert waveform.shares_text(OWN) == "50-90"
    assert waveform.shares_text(HD) == "20-80"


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
    ("tt_025C_1v00,50-90,half,0,0,0,0,0\n", "blend is a word"),
    ("tt_025C_1v00,50-90,,0,0,0,0,0\n", "blend is empty"),
    ("tt_025C_1v00\n", "row is cut short"),
])
def test_garbled_blend_row_raises(tmp_path, row, problem):
    path = tmp_path / "driver_blend.csv"
    path.write_text("# Test blends\n" + HEADER + "tt_125C_0v50,50-90,0.3,0,0,0,0,0\n" + row)
    with pytest.raises(WaveformError) as caught:
        waveform.read_blends(path)
    print(f"{problem}: {caught.value}")


def test_blend_file_without_a_slew_column_raises(tmp_path):
    path = tmp_path / "driver_blend.csv"
    path.write_text("# Test blends\n" + OLD_HEADER + "tt_125C_0v50,0.3,0,0,0,0,0\n")
    for shares in (OWN, HD):
        with pytest.raises(WaveformError) as caught:
            waveform.read_blends(path, shares)
        print(f"no slew column, read at {waveform.shares_text(shares)} %: {caught.value}")


def test_blend_file_reads_back(tmp_path):
    path = tmp_path / "driver_blend.csv"
    path.write_text("# Test blends\n" + HEADER + "tt_125C_0v50,50-90,0.3,0,0,0,0,0\n"
                    "tt_n40C_0v50,50-90,0.75,0,0,0,0,0\n")
    blends = waveform.read_blends(path)
    shape = waveform.corner_shape("tt_n40C_0v50", path)
    print(f"blends read: {blends}")
    assert blends == {"tt_125C_0v50": 0.3, "tt_n40C_0v50": 0.75}
    assert shape.points == Shape(waveform.blend(0.75)).points


def test_blend_file_gives_each_slew_its_own_blend(tmp_path):
    path = tmp_path / "driver_blend.csv"
    path.write_text("# Test blends\n" + HEADER + "tt_025C_1v00,50-90,0.4,0,0,0,0,0\n"
                    "tt_025C_1v00,20-80,0.9,0,0,0,0,0\n")
    own, hd = waveform.read_blends(path, OWN), waveform.read_blends(path, HD)
    print(f"blends at 50-90 %: {own}, at 20-80 %: {hd}")
    assert own == {"tt_025C_1v00": 0.4}
    assert hd == {"tt_025C_1v00": 0.9}
    for shares, alpha in ((OWN, 0.4), (HD, 0.9)):
        shape = waveform.corner_shape("tt_025C_1v00", path, shares)
        assert shape.slew_shares == shares
        assert shape.points == Shape(waveform.blend(alpha, slew_shares=shares), shares).points


def test_corner_absent_from_blend_file_names_the_calibrate_command(tmp_path):
    path = tmp_path / "driver_blend.csv"
    path.write_text("# Test blends\n" + HEADER + "tt_125C_0v50,50-90,0.3,0,0,0,0,0\n")
    with pytest.raises(WaveformError) as caught:
        waveform.corner_shape("tt_025C_1v00", path)
    print(f"absent corner: {caught.value}")
    assert "python -m ifvtlut.waveform calibrate tt_025C_1v00" in str(caught.value)


def test_corner_at_another_slew_names_the_slew(tmp_path):
    path = tmp_path / "driver_blend.csv"
    path.write_text("# Test blends\n" + HEADER + "tt_025C_1v00,20-80,0.3,0,0,0,0,0\n")
    with pytest.raises(WaveformError) as caught:
        waveform.corner_shape("tt_025C_1v00", path, OWN)
    print(f"corner at 20-80 % only: {caught.value}")
    assert "50-90 %" in str(caught.value)


def _result(corner, shares, alpha):
    return {"corner": corner, "slew": waveform.shares_text(shares), "blend": alpha, "ramp_bias": -4.0,
            "shape_bias": 3.0, "bias": 0.1, "rms": 1.5, "worst": -2.5}


def test_written_blends_read_back_by_slew(tmp_path):
    path = tmp_path / "driver_blend.csv"
    waveform.write_blends([_result("tt_025C_1v00", OWN, 0.4), _result("tt_025C_1v00", HD, 0.9)], path)
    # Merge a second run of one slew, which leaves the other alone
    rows = waveform.write_blends([_result("tt_025C_1v00", OWN, 0.5)], path)
    print(f"rows written: {sorted(rows)}")
    assert sorted(rows) == [("tt_025C_1v00", "20-80"), ("tt_025C_1v00", "50-90")]
    assert waveform.read_blends(path, OWN) == {"tt_025C_1v00": 0.5}
    assert waveform.read_blends(path, HD) == {"tt_025C_1v00": 0.9}


@pytest.mark.parametrize("row, problem", [
    ("tt_025C_1v00,50-90,,0,0,0,0,0\n", "blend is empty"),
    ("tt_025C_1v00,,0.3,0,0,0,0,0\n", "slew is empty"),
    ("tt_025C_1v00,50-90,0.3\n", "row is cut short"),
])
def test_writing_over_a_row_missing_a_field_raises(tmp_path, row, problem):
    path = tmp_path / "driver_blend.csv"
    text = "# Test blends\n" + HEADER + "tt_125C_0v50,50-90,0.3,0,0,0,0,0\n" + row
    path.write_text(text)
    with pytest.raises(WaveformError) as caught:
        waveform.write_blends([_result("tt_025C_1v00", HD, 0.9)], path)
    print(f"{problem}: {caught.value}")
    assert path.read_text() == text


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
    errors = waveform._stage_errors(corner, 100e-12, real, 0.5, None, settings.SLEW_SHARES)
    # Weigh d0 by |-100 + 50| ps: 60 ps later is +120 %; the others 10 ps on 150 ps
    print(f"stage errors: {errors[0]:+.2f} % on a negative weight, {errors[1]:+.3f} % on a positive one")
    assert errors[0] == pytest.approx(120.0)
    assert errors[1] == pytest.approx(100 * 10 / 150)


# Least squares blend

@pytest.mark.parametrize("ramp, shape, expected", [
    ([-4.0, -2.0], [2.0, 0.0], 0.7),      # by hand: -(-24 - 4) / (36 + 4)
    ([-2.0, 2.0], [0.0, 4.0], 0.0),       # equal and opposite ends cancel at the ramp
    ([1.0, 1.0], [2.0, 2.0], 0.0),        # past the ramp end, clipped
    ([-3.0, -3.0], [-1.0, -1.0], 1.0),    # past the shape end, clipped
    ([-1.0, -3.0], [1.0, 1.0], 0.7),      # by hand: -(-2 - 12) / (4 + 16); zero mean would give 0.667
])
def test_least_squares_blend_by_hand(ramp, shape, expected):
    found = waveform.least_squares_blend(ramp, shape)
    print(f"ramp {ramp}, shape {shape}: blend {found}")
    assert found == pytest.approx(expected)


@pytest.mark.parametrize("ramp, shape", [([1.0, 2.0], [1.0, 2.0]), ([1.0, math.nan], [2.0, 3.0]),
                                         ([1.0, 2.0], [math.inf, 3.0])])
def test_least_squares_blend_refuses(ramp, shape):
    with pytest.raises(WaveformError):
        waveform.least_squares_blend(ramp, shape)
