"""Driver waveform tests: shapes, blends, blend file and crossings"""
import math

import numpy as np
import pytest

from ifvtlut import settings, waveform
from ifvtlut.waveform import Shape, WaveformError

# Slew shares of hd and of another measure
HD = (0.2, 0.8)
OTHER = (0.5, 0.9)
# Straight ramps whose 20 % to 80 % and 50 % to 90 % times are one slew
RAMP = [(0.0, 0.0), (1 / 0.6, 1.0)]
OTHER_RAMP = [(0.0, 0.0), (1 / 0.4, 1.0)]
HEADER = "corner,slew,fast_blend,fast_slew,slow_blend,slow_slew,ramp_bias,shape_bias,bias,rms,worst\n"
ONE_BLEND_HEADER = "corner,slew,blend,ramp_bias,shape_bias,bias,rms,worst\n"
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


@pytest.mark.parametrize("points, shares", [(RAMP, HD), (OTHER_RAMP, OTHER)])
def test_straight_ramp_is_a_shape(points, shares):
    shape = Shape(points, shares)
    low, high = shares
    width = shape.share_time(high) - shape.share_time(low)
    print(f"straight ramp: {waveform.shares_text(shares)} % time {width:.9f}")
    assert shape.slew_shares == shares
    assert width == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("points, shares", [(RAMP, OTHER), (OTHER_RAMP, HD)])
def test_shape_of_another_slew_is_refused(points, shares):
    with pytest.raises(WaveformError) as caught:
        Shape(points, shares)
    print(f"ramp at {waveform.shares_text(shares)} %: {caught.value}")
    assert f"{waveform.shares_text(shares)} % time must be 1" in str(caught.value)


@pytest.mark.parametrize("shares", (OTHER, HD))
@pytest.mark.parametrize("alpha", (0.0, 0.3, 1.0))
def test_blend_gives_a_shape_of_one_slew(alpha, shares):
    shape = Shape(waveform.blend(alpha, slew_shares=shares), shares)
    low, high = shares
    width = shape.share_time(high) - shape.share_time(low)
    print(f"blend {alpha:g}: {len(shape.points)} points, {waveform.shares_text(shares)} % time "
          f"{width:.9f}, ends at {shape.times[-1]:.5f}")
    assert shape.points[0] == (0.0, 0.0) and shape.points[-1][1] == 1.0
    assert abs(width - 1.0) <= 1e-6


def test_blend_defaults_to_hd_slew():
    shape = Shape(waveform.blend(0.3))
    print(f"default slew shares {shape.slew_shares}")
    assert shape.slew_shares == HD
    assert shape.points == Shape(waveform.blend(0.3, slew_shares=HD), HD).points


@pytest.mark.parametrize("alpha", (0.0, 0.5, 1.0))
def test_blend_changes_only_the_time_unit(alpha):
    # Compare each blend's 20-80 to 50-90 ratio, to the 5 decimals blend rounds times to
    ratios = []
    for shares in (OTHER, HD):
        shape = Shape(waveform.blend(alpha, slew_shares=shares), shares)
        ratios.append((shape.share_time(0.8) - shape.share_time(0.2))
                      / (shape.share_time(0.9) - shape.share_time(0.5)))
    print(f"blend {alpha:g}: 20-80 over 50-90 time {ratios[0]:.6f} at 50-90, {ratios[1]:.6f} at 20-80")
    assert ratios[0] == pytest.approx(ratios[1], rel=1e-4)


def test_straight_ramp_slews_by_hand():
    # Hand value: a ramp spends 0.4 of its swing in 50-90 and 0.6 in 20-80
    expected = 0.4 / 0.6
    for shares in (OTHER, HD):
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


@pytest.mark.parametrize("shares", [(0.001, 0.999), OTHER, HD, [0.5, 0.9], ("0.5", "0.9")])
def test_check_shares_takes_shares_inside(shares):
    found = waveform.check_shares(shares)
    print(f"shares {shares!r}: {found}, text {waveform.shares_text(shares)}")
    assert found == tuple(float(share) for share in shares)


def test_shares_text_names_the_percentages():
    print(f"shares text: {waveform.shares_text(OTHER)} and {waveform.shares_text(HD)}")
    assert waveform.shares_text(OTHER) == "50-90"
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


def _line(corner, slew, fast=0.3, fast_slew=100.0, slow=0.1, slow_slew=300.0):
    return f"{corner},{slew},{fast},{fast_slew},{slow},{slow_slew},0,0,0,0,0\n"


@pytest.mark.parametrize("row, problem", [
    ("tt_025C_1v00,20-80,half,100,0.1,300,0,0,0,0,0\n", "blend is a word"),
    ("tt_025C_1v00,20-80,,100,0.1,300,0,0,0,0,0\n", "blend is empty"),
    ("tt_025C_1v00\n", "row is cut short"),
    (_line("tt_025C_1v00", "20-80", fast=1.2), "blend past 1"),
    (_line("tt_025C_1v00", "20-80", slow=-0.1), "blend below 0"),
    (_line("tt_025C_1v00", "20-80", fast_slew=300.0), "fast slew equal to the slow one"),
    (_line("tt_025C_1v00", "20-80", fast_slew=400.0), "fast slew above the slow one"),
    (_line("tt_025C_1v00", "20-80", fast_slew=0.0), "fast slew zero"),
])
def test_garbled_blend_row_raises(tmp_path, row, problem):
    path = tmp_path / "driver_blend.csv"
    path.write_text("# Test blends\n" + HEADER + _line("tt_125C_0v50", "20-80") + row)
    with pytest.raises(WaveformError) as caught:
        waveform.read_blends(path)
    print(f"{problem}: {caught.value}")


@pytest.mark.parametrize("header, row", [
    (OLD_HEADER, "tt_125C_0v50,0.3,0,0,0,0,0\n"),
    (ONE_BLEND_HEADER, "tt_125C_0v50,20-80,0.3,0,0,0,0,0\n"),
])
def test_blend_file_of_an_older_form_raises(tmp_path, header, row):
    path = tmp_path / "driver_blend.csv"
    path.write_text("# Test blends\n" + header + row)
    for shares in (OTHER, HD):
        with pytest.raises(WaveformError) as caught:
            waveform.read_blends(path, shares)
        print(f"older form, read at {waveform.shares_text(shares)} %: {caught.value}")


def test_blend_file_reads_back(tmp_path):
    path = tmp_path / "driver_blend.csv"
    path.write_text("# Test blends\n" + HEADER + _line("tt_125C_0v50", "20-80", 0.3, 10.0, 0.0, 30.0)
                    + _line("tt_n40C_0v50", "20-80", 0.75, 1500.0, 0.05, 4700.0))
    blends = waveform.read_blends(path)
    shape = waveform.corner_shape("tt_n40C_0v50", path)
    print(f"blends read: {blends}")
    assert blends == {"tt_125C_0v50": (0.3, 10.0, 0.0, 30.0), "tt_n40C_0v50": (0.75, 1500.0, 0.05, 4700.0)}
    assert shape.points == {"slews": [1500.0, 4700.0],
                            "rows": [Shape(waveform.blend(0.75)).points, Shape(waveform.blend(0.05)).points]}


def test_blend_file_gives_each_slew_its_own_blend(tmp_path):
    path = tmp_path / "driver_blend.csv"
    path.write_text("# Test blends\n" + HEADER + _line("tt_025C_1v00", "50-90", 0.4, 1.0, 0.2, 2.0)
                    + _line("tt_025C_1v00", "20-80", 0.9, 1.5, 0.3, 3.0))
    other, hd = waveform.read_blends(path, OTHER), waveform.read_blends(path, HD)
    print(f"blends at 50-90 %: {other}, at 20-80 %: {hd}")
    assert other == {"tt_025C_1v00": (0.4, 1.0, 0.2, 2.0)}
    assert hd == {"tt_025C_1v00": (0.9, 1.5, 0.3, 3.0)}
    for shares, alpha in ((OTHER, 0.4), (HD, 0.9)):
        shape = waveform.corner_shape("tt_025C_1v00", path, shares)
        assert shape.slew_shares == shares
        assert shape.points["rows"][0] == Shape(waveform.blend(alpha, slew_shares=shares), shares).points


def test_corner_absent_from_blend_file_names_the_calibrate_command(tmp_path):
    path = tmp_path / "driver_blend.csv"
    path.write_text("# Test blends\n" + HEADER + _line("tt_125C_0v50", "20-80"))
    with pytest.raises(WaveformError) as caught:
        waveform.corner_shape("tt_025C_1v00", path)
    print(f"absent corner: {caught.value}")
    assert "python -m ifvtlut.waveform calibrate tt_025C_1v00" in str(caught.value)


def test_corner_at_another_slew_names_the_slew(tmp_path):
    path = tmp_path / "driver_blend.csv"
    path.write_text("# Test blends\n" + HEADER + _line("tt_025C_1v00", "20-80"))
    with pytest.raises(WaveformError) as caught:
        waveform.corner_shape("tt_025C_1v00", path, OTHER)
    print(f"corner at 20-80 % only: {caught.value}")
    assert "50-90 %" in str(caught.value)


def _result(corner, shares, alpha):
    return {"corner": corner, "slew": waveform.shares_text(shares), "fast_blend": alpha, "fast_slew": 0.01234567,
            "slow_blend": 0.0, "slow_slew": 1234.567, "ramp_bias": -4.0, "shape_bias": 3.0, "bias": 0.1,
            "rms": 1.5, "worst": -2.5}


def test_written_blends_read_back_by_slew(tmp_path):
    path = tmp_path / "driver_blend.csv"
    waveform.write_blends([_result("tt_025C_1v00", OTHER, 0.4), _result("tt_025C_1v00", HD, 0.9)], path)
    # Merge a second run of one slew, which leaves the other alone
    rows = waveform.write_blends([_result("tt_025C_1v00", OTHER, 0.5)], path)
    print(f"rows written: {sorted(rows)}")
    assert sorted(rows) == [("tt_025C_1v00", "20-80"), ("tt_025C_1v00", "50-90")]
    # Keep four significant digits of each slew, however small
    assert waveform.read_blends(path, OTHER) == {"tt_025C_1v00": (0.5, 0.01235, 0.0, 1235.0)}
    assert waveform.read_blends(path, HD) == {"tt_025C_1v00": (0.9, 0.01235, 0.0, 1235.0)}


def test_written_blends_drop_another_slew(tmp_path):
    path = tmp_path / "driver_blend.csv"
    waveform.write_blends([_result("tt_025C_1v00", OTHER, 0.4), _result("tt_n40C_0v50", HD, 0.9)], path)
    rows = waveform.write_blends([_result("tt_025C_1v00", HD, 0.5)], path, only_slew="20-80")
    print(f"rows kept: {sorted(rows)}")
    assert sorted(rows) == [("tt_025C_1v00", "20-80"), ("tt_n40C_0v50", "20-80")]
    assert waveform.read_blends(path, OTHER) == {}


@pytest.mark.parametrize("row, problem", [
    ("tt_025C_1v00,50-90,,100,0,300,0,0,0,0,0\n", "blend is empty"),
    ("tt_025C_1v00,,0.3,100,0,300,0,0,0,0,0\n", "slew is empty"),
    ("tt_025C_1v00,50-90,0.3\n", "row is cut short"),
])
def test_writing_over_a_row_missing_a_field_raises(tmp_path, row, problem):
    path = tmp_path / "driver_blend.csv"
    text = "# Test blends\n" + HEADER + _line("tt_125C_0v50", "50-90") + row
    path.write_text(text)
    with pytest.raises(WaveformError) as caught:
        waveform.write_blends([_result("tt_025C_1v00", HD, 0.9)], path)
    print(f"{problem}: {caught.value}")
    assert path.read_text() == text


# Waveform over slews

# Rows at 100 and 300 ns: a ramp, then the measured shape
def _over_slews():
    ramp = Shape(waveform.blend(0.0)).points
    shape = Shape(waveform.blend(1.0)).points
    return Shape({"slews": [100.0, 300.0], "rows": [ramp, shape]}), Shape(ramp), Shape(shape)


@pytest.mark.parametrize("slew_ns, blend_at", [(50.0, "ramp"), (100.0, "ramp"), (300.0, "shape"),
                                               (900.0, "shape")])
def test_waveform_over_slews_keeps_the_end_rows_outside(slew_ns, blend_at):
    waveform_over, ramp, shape = _over_slews()
    expected = ramp if blend_at == "ramp" else shape
    found = waveform_over.normalized(slew_ns * 1e-9)[:, 0]
    print(f"{slew_ns:g} ns: times {np.round(found[:4], 5)}, expected the {blend_at}")
    assert found == pytest.approx(expected.times, abs=1e-12)


@pytest.mark.parametrize("slew_ns", (150.0, 250.0))
def test_waveform_over_slews_by_hand_between_rows(slew_ns):
    waveform_over, ramp, shape = _over_slews()
    # Hand value: each share's time in seconds is linear in the slew between 100 and 300 ns
    weight = (slew_ns - 100.0) / 200.0
    seconds = (1 - weight) * ramp.times * 100e-9 + weight * shape.times * 300e-9
    found = waveform_over.normalized(slew_ns * 1e-9)[:, 0] * slew_ns * 1e-9
    print(f"{slew_ns:g} ns: 50 % at {np.interp(0.5, ramp.shares, found) * 1e9:.4f} ns")
    assert found == pytest.approx(seconds, rel=1e-12)
    # Keep the slew: the 20 % to 80 % time is the slew itself
    width = np.interp(0.8, shape.shares, found) - np.interp(0.2, shape.shares, found)
    assert width == pytest.approx(slew_ns * 1e-9, rel=1e-6)


def test_waveform_over_slews_levels_match_its_pwl_for_unequal_slews():
    waveform_over, _, _ = _over_slews()
    slews = np.array([250e-9, 60e-9, 1e-6, 150e-9])
    times = np.array([120e-9, 30e-9, 700e-9, 400e-9])
    rising = np.array([True, False, True, False])
    levels = waveform_over.level(times, slews, rising)
    for k in range(len(slews)):
        pairs = np.array(waveform_over.pwl(0.0, slews[k], 0.0, 1.0, bool(rising[k])).split(), dtype=float)
        expected = np.interp(times[k], pairs[0::2], pairs[1::2])
        print(f"slew {slews[k] * 1e9:g} ns at {times[k] * 1e9:g} ns: level {levels[k]:.6f}, pwl {expected:.6f}")
        assert levels[k] == pytest.approx(expected, abs=1e-9)
    breakpoints = waveform_over.breakpoints(slews)
    assert breakpoints.shape == (len(waveform_over.shares), len(slews))
    assert waveform_over.duration(slews) == pytest.approx(breakpoints[-1])
    halves = waveform_over.half_time(slews)
    assert waveform_over.level(halves, slews, True) == pytest.approx(0.5, abs=1e-12)


def test_waveform_over_slews_spans_without_change():
    waveform_over, _, _ = _over_slews()
    spanned = waveform_over.spanning(20e-9, 2e-6, between=2)
    print(f"rows at {spanned.points['slews']} ns")
    third = 100.0 * 3.0 ** (1 / 3)
    assert spanned.points["slews"] == pytest.approx([20.0, 100.0, third, third ** 2 / 100.0, 300.0, 2000.0])
    for slew in (10e-9, 20e-9, 150e-9, 299e-9, 1e-6, 5e-6):
        assert spanned.normalized(slew) == pytest.approx(waveform_over.normalized(slew), abs=1e-12)


@pytest.mark.parametrize("points, problem", [
    ({"slews": [300.0, 100.0], "rows": [[(0.0, 0.0), (1 / 0.6, 1.0)]] * 2}, "slews fall"),
    ({"slews": [100.0, 100.0], "rows": [[(0.0, 0.0), (1 / 0.6, 1.0)]] * 2}, "slews repeat"),
    ({"slews": [0.0, 100.0], "rows": [[(0.0, 0.0), (1 / 0.6, 1.0)]] * 2}, "slew zero"),
    ({"slews": [100.0], "rows": [[(0.0, 0.0), (1 / 0.6, 1.0)]] * 2}, "a row too many"),
    ({"slews": [100.0, 300.0], "rows": [[(0.0, 0.0), (1 / 0.6, 1.0)],
                                        [(0.0, 0.0), (0.5, 0.5), (1 / 0.6, 1.0)]]}, "rows on other shares"),
    ({"slews": [100.0, 300.0]}, "no rows"),
])
def test_garbled_waveform_over_slews_raises(points, problem):
    with pytest.raises(WaveformError) as caught:
        Shape(points)
    print(f"{problem}: {caught.value}")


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
    errors = waveform._stage_errors(corner, 100e-12, real, 0.5, None, HD)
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


# Calibration groups

def _calibration(monkeypatch, slow_seconds, corner="tt_025C_1v80"):
    """calibrate_corner on made-up members: fast-input drivers at 1 ns, slow-input ones at slow_seconds."""
    count = 2 * len(waveform.MEMBERS)
    slow = np.array([waveform.MEMBERS[key // 2][0] == settings.CALIBRATION_LEAD_LOADS[-1] for key in range(count)])
    real = {}
    for key in range(count):
        real[f"d{key}"] = 1e-9
        real[f"s{key}"] = slow_seconds if slow[key] else 1e-9
    # Make the fast members' errors -10 % at the ramp and +10 % at the shape, the slow ones' +5 and +25 %
    ends = {0.0: np.where(slow, 5.0, -10.0), 1.0: np.where(slow, 25.0, 10.0)}
    seen = []

    def stage_errors(corner, scale, found, alpha, run_dir, shares):
        seen.append(alpha)
        return ends[alpha] if not isinstance(alpha, Shape) else np.zeros(count)
    monkeypatch.setattr(waveform, "stage_scale", lambda corner: 1e-9)
    monkeypatch.setattr(waveform, "_deck", lambda *args: "")
    monkeypatch.setattr(waveform.spice, "run", lambda *args, **kwargs: {"calibrate.out": None})
    monkeypatch.setattr(waveform.spice, "read_values", lambda path, names: dict(real))
    monkeypatch.setattr(waveform, "_stage_errors", stage_errors)
    return waveform.calibrate_corner(corner, None, HD), seen


def test_calibration_fits_each_group_at_its_own_slew(monkeypatch):
    result, seen = _calibration(monkeypatch, 4e-9)
    print(f"fast {result['fast_blend']} at {result['fast_slew']:.4g} ns, "
          f"slow {result['slow_blend']} at {result['slow_slew']:.4g} ns")
    assert result["fast_blend"] == pytest.approx(0.5)
    assert result["slow_blend"] == 0.0
    assert result["fast_slew"] == pytest.approx(1.0)
    assert result["slow_slew"] == pytest.approx(4.0)
    assert isinstance(seen[-1], Shape) and seen[-1].points["slews"] == pytest.approx([1.0, 4.0])


def test_calibration_of_a_single_blend_corner_holds_the_fast_blend(monkeypatch):
    corner = settings.SINGLE_BLEND_CORNERS[0]
    result, seen = _calibration(monkeypatch, 4e-9, corner)
    print(f"{corner}: fast {result['fast_blend']} at {result['fast_slew']:.4g} ns, "
          f"slow {result['slow_blend']} at {result['slow_slew']:.4g} ns")
    assert result["fast_blend"] == result["slow_blend"] == pytest.approx(0.5)
    assert result["slow_slew"] == pytest.approx(4.0)
    rows = seen[-1].points["rows"]
    assert rows[0] == rows[1]


@pytest.mark.parametrize("slow_seconds", (1e-9, 0.5e-9))
def test_calibration_refuses_slow_input_drivers_no_slower(monkeypatch, slow_seconds):
    with pytest.raises(WaveformError, match="slow input") as caught:
        _calibration(monkeypatch, slow_seconds)
    print(f"slow-input drivers at {slow_seconds * 1e9:g} ns: {caught.value}")
