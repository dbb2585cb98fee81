"""VDD monotonicity scan tests"""
import math
import re

import numpy as np
import pytest

from conftest import solver_result
from ifvtlut import circuit, lut, monotonic, solver, spice, waveform
from ifvtlut.spice import SpiceError

# Run from the checkout root, since decks and LUTs are read by relative paths
pytestmark = pytest.mark.usefixtures("in_repo")

INVERTER = {"cell": "ifvt_inv_1", "related": "A", "output": "Y", "side": {}, "edge": -1,
            "slew": 0.1e-9, "load": 5e-15}


def falling_once(vdds, step):
    """Delays that rise as VDD falls but for one step, where the lower supply's is 0.3 ps faster."""
    delays = {vdd: 100e-12 * math.exp(2.0 * (1.8 - vdd)) for vdd in vdds}
    higher, lower = vdds[step], vdds[step + 1]
    delays[lower] = delays[higher] - 0.3e-12
    return delays


# Finding logic

@pytest.mark.parametrize("lower_first", (True, False), ids=("lower VDD first", "lower VDD second"))
def test_a_delay_that_falls_once_is_one_finding_in_either_order(lower_first):
    vdds = monotonic.supplies()
    step = vdds.index(1.0)
    delays = falling_once(vdds, step)
    high, low = np.array(vdds[:-1]), np.array(vdds[1:])
    first, second = (low, high) if lower_first else (high, low)
    delay_first = np.array([delays[v] for v in first])
    delay_second = np.array([delays[v] for v in second])
    pairs = monotonic.orient_pairs(first, second, delay_first, delay_second, delay_first - delay_second)
    found = np.flatnonzero(pairs["finding"])
    print(f"{len(vdds)} supplies, lower VDD {'first' if lower_first else 'second'}: findings at "
          + ", ".join(f"{pairs['vdd_low'][k]:g} to {pairs['vdd_high'][k]:g} V "
                      f"({pairs['difference'][k] * 1e12:+.3f} ps)" for k in found))
    assert len(vdds) == 66 and vdds[0] == 1.8 and vdds[-1] == 0.5
    assert list(found) == [step]
    assert (pairs["vdd_low"][step], pairs["vdd_high"][step]) == (0.98, 1.0)
    assert pairs["difference"][step] == pytest.approx(-0.3e-12)
    assert pairs["delay_low"][step] < pairs["delay_high"][step]
    assert (pairs["difference"][pairs["finding"] == 0] > 0).all()


def test_an_equal_delay_is_a_finding():
    pairs = monotonic.orient_pairs([0.5], [0.52], [40e-12], [40e-12], [0.0])
    print(f"equal delays at 0.50 and 0.52 V: finding {pairs['finding'][0]}")
    assert pairs["finding"][0]


@pytest.mark.parametrize("where", ("first delay", "second delay", "difference", "first supply"))
def test_a_nan_figure_fails(where):
    values = {"first supply": [0.5], "second supply": [0.52], "first delay": [40e-12],
              "second delay": [39e-12], "difference": [1e-12]}
    values[where] = [math.nan]
    with pytest.raises(monotonic.MonotonicError) as caught:
        monotonic.orient_pairs(*values.values())
    print(f"{where} NaN: {caught.value}")


def test_a_difference_with_the_wrong_sign_fails():
    with pytest.raises(monotonic.MonotonicError) as caught:
        monotonic.orient_pairs([0.5], [0.52], [40e-12], [39e-12], [-1e-12])
    print(f"swapped difference: {caught.value}")


# The solver's figures and misses, from a stand-in shared mesh

@pytest.fixture
def network(luts):
    return solver.Network(circuit.read_cell("ifvt_inv_1"), "tt", 25, luts)


def stand_in(delays, miss=None, error=None):
    """A shared mesh that returns delays(vdd) for each member, misses where miss(vdd) is true."""
    def shared_mesh(members, output=None, differences=(), target=None, share=None):
        if error and any(error(v) for v in members[0][1].vdd):
            raise lut.LutRangeError(f"stand-in bias outside the box at {error.__name__}")
        results = []
        for _, stimulus in members:
            vdd = np.asarray(stimulus.vdd)
            result = solver_result([delays(v) for v in vdd], np.full(len(vdd), 30e-12),
                                   -np.asarray(stimulus.edge))
            result.miss = np.array(["stand-in miss" if miss and miss(v) else "" for v in vdd],
                                   dtype=object)
            results.append(result)
        difference = np.array([results[a].delay - results[b].delay for a, b in differences])
        return results, (difference, np.zeros_like(difference))
    return shared_mesh


def test_the_scan_finds_the_one_falling_step_through_the_solver(monkeypatch, network):
    vdds = monotonic.supplies()
    delays = falling_once(vdds, vdds.index(0.7))
    monkeypatch.setattr(solver, "shared_mesh", stand_in(lambda vdd: delays[vdd]))
    pairs = monotonic.solve_pairs(network, [INVERTER, {**INVERTER, "edge": 1}], vdds, waveform.judge_shape(),
                                  1, 25)
    found = np.flatnonzero(pairs["finding"])
    print(f"{len(pairs['row'])} pairs, findings at rows {[int(k) for k in pairs['row'][found]]}, at "
          + ", ".join(f"{pairs['vdd_low'][k]:g} to {pairs['vdd_high'][k]:g} V" for k in found))
    assert len(pairs["row"]) == 130 and list(pairs["row"][found]) == [0, 1]
    assert all((pairs["vdd_low"][k], pairs["vdd_high"][k]) == (0.68, 0.7) for k in found)


def test_a_nan_delay_from_the_solver_fails(monkeypatch, network):
    monkeypatch.setattr(solver, "shared_mesh",
                        stand_in(lambda vdd: math.nan if vdd == 0.9 else 1e-10 / vdd))
    with pytest.raises(monotonic.MonotonicError) as caught:
        monotonic.solve_pairs(network, [INVERTER], monotonic.supplies(), waveform.judge_shape(), 1, 25)
    print(f"NaN delay: {caught.value}")


def test_a_solver_miss_fails_with_its_name(monkeypatch, network):
    monkeypatch.setattr(solver, "shared_mesh",
                        stand_in(lambda vdd: 1e-10 / vdd, miss=lambda vdd: vdd == 0.62))
    named = (r"missed 1 pair of ifvt_inv_1 at 25 C: ifvt_inv_1 A to Y fall.* at 0\.62 V and 0\.64 V: "
             r"stand-in miss")
    with pytest.raises(monotonic.MonotonicError, match=named) as caught:
        monotonic.solve_pairs(network, [INVERTER], monotonic.supplies(), waveform.judge_shape(), 1, 25)
    print(f"miss: {caught.value}")


def test_a_batch_that_leaves_the_box_names_each_failing_pair(monkeypatch, network):
    def at_1v2(vdd):
        return vdd == 1.2
    monkeypatch.setattr(solver, "shared_mesh", stand_in(lambda vdd: 1e-10 / vdd, error=at_1v2))
    with pytest.raises(monotonic.MonotonicError, match=r"failed 2 pairs of ifvt_inv_1 at 25 C") as caught:
        monotonic.solve_pairs(network, [INVERTER, {**INVERTER, "edge": 1}], monotonic.supplies(),
                              waveform.judge_shape(), 1, 25)
    print(f"outside the box: {caught.value}")
    assert str(caught.value).count("at 1.2 V and 1.22 V") == 2


# ngspice's verdict

VERDICT_CASES = (
    # (name, rule low, rule high, half low, half high (ps), verdict)
    ("resolved below zero", 100.0, 100.3, 100.0, 100.31, "confirmed"),
    ("zero at the rule's step, below zero at half", 100.0, 100.0, 100.0, 100.3, "unresolved"),
    ("resolved above zero", 100.5, 100.0, 100.52, 100.0, "artefact"),
    ("sign flips at half the step", 100.01, 100.0, 100.0, 100.02, "unresolved"),
    ("moves by a tenth", 100.0, 100.5, 100.0, 101.0, "unresolved"),
    ("moves by just under a tenth", 100.0, 100.91, 100.0, 101.0, "confirmed"),
    ("zero at both steps", 100.0, 100.0, 100.0, 100.0, "unresolved"),
    ("below the printed digits at 125 ns", 125493.3, 125493.4, 125493.3, 125493.4, "unresolved"),
    ("ten printed digits below zero at 125 ns", 125493.3, 125494.4, 125493.3, 125494.4, "confirmed"),
)


@pytest.mark.parametrize("name, rule_low, rule_high, half_low, half_high, expected", VERDICT_CASES,
                         ids=[case[0] for case in VERDICT_CASES])
def test_verdict(name, rule_low, rule_high, half_low, half_high, expected):
    kind, rule, half = monotonic.verdict(rule_low * 1e-12, rule_high * 1e-12, half_low * 1e-12,
                                         half_high * 1e-12)
    print(f"{name}: rule {rule * 1e12:+.3f} ps, half step {half * 1e12:+.3f} ps: {kind}")
    assert kind == expected


@pytest.mark.parametrize("value", (math.nan, math.inf, None))
def test_a_verdict_on_a_missing_delay_fails(value):
    with pytest.raises(monotonic.MonotonicError) as caught:
        monotonic.verdict(100e-12, 100.3e-12, value, 100.3e-12)
    print(f"{value}: {caught.value}")


def finding(vdd_low=0.98, vdd_high=1.0):
    """A solver finding of the inverter, 0.2 ps faster at the lower supply."""
    return {"row": dict(INVERTER), "temp": 25, "vdd_low": vdd_low, "vdd_high": vdd_high,
            "delay_low": 99.8e-12, "delay_high": 100e-12, "difference": -0.2e-12, "error": 1e-17,
            "slew_low": 50e-12, "slew_high": 50e-12, "output_edge": 1}


def deck_runner(delay, calls):
    """A session runner that reads each point's supply from the deck and gives delay(vdd, half step)."""
    def runner(text, keys, name):
        supplies = dict(re.findall(r"\* point (\w+):.*\nalter v_\w+_vdd dc = ([0-9.]+)", text))
        calls.append(supplies)
        return {key: (delay(float(supplies[key]), key.endswith("h")), 50e-12) for key in keys}, (0.0, 0.0)
    return runner


CONFIRM_CASES = (
    # (name, ngspice delay of (vdd, half step) in s, verdict)
    ("faster at the lower supply", lambda vdd, half: 100e-12 + 10e-12 * (vdd - 1.0), "confirmed"),
    ("slower at the lower supply", lambda vdd, half: 100e-12 - 10e-12 * (vdd - 1.0), "artefact"),
    ("sign flips with the step",
     lambda vdd, half: 100e-12 + (1 if half else -1) * 1e-12 * (vdd - 1.0), "unresolved"),
)


@pytest.mark.parametrize("name, delay, expected", CONFIRM_CASES, ids=[case[0] for case in CONFIRM_CASES])
def test_confirm_runs_both_supplies_at_both_steps(name, delay, expected):
    calls = []
    found = [finding()]
    monotonic.confirm(found, 25, waveform.judge_shape(), deck_runner(delay, calls))
    result = found[0]
    print(f"{name}: ngspice {result['ngspice_low'] * 1e12:.3f} ps at 0.98 V, "
          f"{result['ngspice_high'] * 1e12:.3f} ps at 1.0 V, difference {result['ngspice_rule'] * 1e12:+.3f} "
          f"and {result['ngspice_difference'] * 1e12:+.3f} ps: {result['verdict']}")
    assert calls == [{"0": "0.98", "1": "1", "0h": "0.98", "1h": "1"}]
    assert result["verdict"] == expected
    assert result["ngspice_difference"] == pytest.approx(delay(0.98, True) - delay(1.0, True))


@pytest.mark.parametrize("case", ("missing", "not a number"))
def test_a_missing_figure_from_the_runner_fails(case):
    def runner(text, keys, name):
        values = {key: (100e-12, 50e-12) for key in keys}
        if case == "missing":
            del values["1h"]
        else:
            values["1h"] = (math.nan, 50e-12)
        return monotonic.checked(values, keys), (0.0, 0.0)
    with pytest.raises(monotonic.MonotonicError) as caught:
        monotonic.confirm([finding()], 25, waveform.judge_shape(), runner)
    print(f"{case}: {caught.value}")


GARBLED = (
    ("a garbled delay", "delay1h = failed"),
    ("a missing slew", None),
)


@pytest.mark.parametrize("case, line", GARBLED, ids=[case[0] for case in GARBLED])
def test_a_garbled_or_missing_ngspice_figure_fails(monkeypatch, tmp_path, case, line):
    lines = [f"{kind}{key} = {value:e}" for key in ("0", "1", "0h", "1h")
             for kind, value in (("delay", 100e-12), ("slew", 50e-12))]
    lines = [line if text.startswith("delay1h") else text for text in lines] if line else lines[:-1]
    output = tmp_path / "unseen.out"
    output.write_text("Netlist loading time = 0.1\n" + "\n".join(lines)
                      + "\nTotal elapsed time (seconds) = 0.5\n")

    def run(text, run_dir, outputs=(), cache="default", name="deck"):
        return {f"{name}.out": output}
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises((SpiceError, monotonic.MonotonicError)) as caught:
        monotonic.confirm([finding()], 25, waveform.judge_shape(), monotonic.session_runner(tmp_path))
    print(f"{case}: {str(caught.value).replace(str(tmp_path), '')}")


# One real pair against ngspice

def test_the_solver_difference_matches_ngspice_at_one_pair(luts, tmp_path):
    cell = circuit.read_cell("ifvt_inv_1")
    shape = waveform.judge_shape()
    network = solver.Network(cell, "tt", 25, luts)
    pairs = monotonic.solve_pairs(network, [INVERTER], [1.22, 1.2], shape, 1, 25)
    found = [{"row": dict(INVERTER), "temp": 25, **{name: float(pairs[name][0]) for name in (
        "vdd_low", "vdd_high", "delay_low", "delay_high", "difference", "error", "slew_low", "slew_high")},
              "output_edge": int(pairs["output_edge"][0])}]
    print(f"solver: {found[0]['delay_low'] * 1e12:.4f} ps at 1.20 V, {found[0]['delay_high'] * 1e12:.4f} ps "
          f"at 1.22 V, difference {found[0]['difference'] * 1e12:+.4f} ps", flush=True)
    monotonic.confirm(found, 25, shape, monotonic.session_runner(tmp_path / "run", cache=tmp_path / "cache"))
    result = found[0]
    print(f"ngspice: {result['ngspice_low'] * 1e12:.4f} ps at 1.20 V, {result['ngspice_high'] * 1e12:.4f} ps "
          f"at 1.22 V, difference {result['ngspice_rule'] * 1e12:+.4f} ps at the rule's step and "
          f"{result['ngspice_difference'] * 1e12:+.4f} ps at half of it: {result['verdict']}")
    assert (result["vdd_low"], result["vdd_high"]) == (1.2, 1.22)
    # Expect ngspice's difference above zero and resolved, which would make a finding here an artefact
    assert result["verdict"] == "artefact"
    # Catch a swapped pair or a factor of 2: a difference of about 5 ps within 2 %
    assert result["difference"] == pytest.approx(result["ngspice_difference"], rel=0.02)
