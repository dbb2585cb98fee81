"""Unseen-point scoring tests

Synthetic solver and ngspice numbers against the 5 % or 2 ps bound, the
worst-row pick and the drawn temperatures. Run with
    build/venv/bin/python -m pytest -q -s tests/test_judge.py
"""
import math

import pytest

from ifvtlut import judge, settings


def point(reference, model, slew_reference=None, slew_model=None):
    """One scored point; the slew pair defaults to an exact match."""
    slew_reference = reference if slew_reference is None else slew_reference
    slew_model = slew_reference if slew_model is None else slew_model
    return {"cell": "ifvt_inv_1", "related": "A", "output": "Y", "side": {}, "edge": 1,
            "temp": 31.7, "vdd": 0.733, "slew": 50e-12, "load": 3e-15,
            "ngspice_delay": reference, "solver_delay": model,
            "ngspice_slew": slew_reference, "solver_slew": slew_model}


def delay_row(rows):
    (row,) = [row for row in rows if row["kind"] == "delay"]
    return row


CASES = (
    # (name, ngspice delay, solver delay, passes)
    ("1 ns, 4.99 % slow", 1e-9, 1.0499e-9, True),
    ("1 ns, 5.01 % slow", 1e-9, 1.0501e-9, False),
    ("1 ns, 4.99 % fast", 1e-9, 0.9501e-9, True),
    ("1 ns, 5.01 % fast", 1e-9, 0.9499e-9, False),
    ("10 ps, 1.99 ps slow", 10e-12, 11.99e-12, True),
    ("10 ps, 2.01 ps slow", 10e-12, 12.01e-12, False),
    ("10 ps, 1.99 ps fast", 10e-12, 8.01e-12, True),
    ("10 ps, 2.01 ps fast", 10e-12, 7.99e-12, False),
)


@pytest.mark.parametrize("name, reference, model, passes", CASES, ids=[case[0] for case in CASES])
def test_bound_is_five_percent_or_two_picoseconds(name, reference, model, passes):
    row = delay_row(judge.score([point(reference, model)]))
    print(f"{name}: error {row['error_pct']:+.3f} % ({row['error_ps']:+.3f} ps), "
          f"bound {row['bound_ps']:.3f} ps, passed {row['passed']}")
    assert row["passed"] is passes
    assert row["bound_ps"] == pytest.approx(max(0.05 * reference, 2e-12) * 1e12)


def test_worst_picks_the_largest_error_against_its_bound():
    # Give the large delay the larger error but the smaller share of its bound (0.8 and 0.95)
    large = point(1e-9, 1.04e-9)
    small = point(10e-12, 11.9e-12)
    for order in ((large, small), (small, large)):
        rows = judge.score(list(order))
        top = judge.worst(rows)
        print(f"worst of {[round(row['error_ps'], 3) for row in rows]} ps: "
              f"{top['error_ps']:+.3f} ps against {top['bound_ps']:.3f} ps")
        assert top["ngspice_ns"] == pytest.approx(0.010) and top["kind"] == "delay"
        assert top["error_ps"] == pytest.approx(1.9)


def test_worst_of_no_rows_raises():
    with pytest.raises(judge.JudgeError):
        judge.worst([])


@pytest.mark.parametrize("value", (math.nan, math.inf, -math.inf))
@pytest.mark.parametrize("where", ("solver_delay", "ngspice_delay", "solver_slew", "ngspice_slew"))
def test_a_non_finite_value_raises(where, value):
    bad = point(1e-9, 1.01e-9)
    bad[where] = value
    with pytest.raises(judge.JudgeError) as caught:
        judge.score([point(1e-9, 1.0e-9), bad])
    print(f"{where} = {value}: {str(caught.value)[:60]}")


def test_drawn_temperatures_are_off_the_luts_and_repeat():
    first, second = judge.draw_temperatures(), judge.draw_temperatures()
    temps = settings.LUT_TEMPS["tt"]
    print(f"drawn temperatures: {first}")
    assert first == second
    assert len(first) == settings.UNSEEN_TEMPS == 8 and len(set(first)) == 8
    assert all(min(abs(value - temp) for temp in temps) >= 1.0 for value in first)
    assert all(temps[0] < value < temps[-1] for value in first)


# One session per temperature (design-review finding 9)

def test_one_deck_per_temperature_holds_every_point(monkeypatch):
    from ifvtlut import circuit
    cells = [circuit.read_cell(name) for name in settings.CELLS]
    points = judge.draw_points(cells)
    for position, item in enumerate(points):
        item.update(slew=(position + 1) * 1e-11, solver_delay=2e-11, solver_slew=3e-11,
                    output_edge=-item["edge"], end_time=1e-9)
    temps = sorted({item["temp"] for item in points})
    print(f"{len(points)} points at {len(temps)} temperatures")
    assert len(temps) == settings.UNSEEN_TEMPS
    # Each arc and edge has one point at each temperature
    assert len(points) == settings.UNSEEN_TEMPS * sum(2 * len(arc.side_states)
                                                     for cell in cells for arc in circuit.arcs(cell))
    for temp in temps:
        members = [i for i, item in enumerate(points) if item["temp"] == temp]
        text = judge.deck(temp, members, points)
        assert text.count(".temp ") == 1 and f".temp {temp:g}" in text
        assert text.count("\ntran ") == len(members)
        for i in members:
            assert f"vdd{i} vdd{i} 0 {points[i]['vdd']:g}" in text
            assert f"meas tran delay{i} " in text and f"meas tran slew{i} " in text
