"""Error histogram tests: bins, worst pick, inputs, the sign and one figure by hand

Every input is written by hand under the test's tmp_path, and the report
and PNGs go there too, never to reports/. Needs no LUT and no ngspice.
Run with
    build/venv/bin/python -m pytest -q -s tests/test_plots.py
"""
import json
import math
from types import SimpleNamespace

import numpy as np
import pytest

from ifvtlut import fit, inversion, plots
from ifvtlut.plots import PlotsError

JUDGE_HEADER = "cell,related,output,temp,vdd,edge,side,slew_ns,load_pf,kind,ngspice_ns,solver_ns,error_pct,error_ps\n"
PERCENT = plots.BINS["percent"].edges


@pytest.fixture
def outputs(tmp_path, monkeypatch):
    """Send the PNGs and the report under tmp_path."""
    monkeypatch.setattr(plots, "PLOTS", tmp_path / "out" / "plots")
    monkeypatch.setattr(plots, "REPORT", tmp_path / "out" / "histograms.md")
    monkeypatch.setattr(plots, "REPORT_PLOTS", tmp_path / "out" / "report_plots")
    return tmp_path / "out"


def judge_line(kind, ngspice_ns, solver_ns):
    error_ps = (solver_ns - ngspice_ns) * 1e3
    error_pct = 100 * (solver_ns - ngspice_ns) / abs(ngspice_ns)
    return (f"ifvt_inv_1,A,Y,25,1.0,rise,,1,0.001,{kind},{ngspice_ns!r},{solver_ns!r},{error_pct!r},"
            f"{error_ps!r}\n")


def write_judge(build, pairs):
    """build/judge.csv with a delay and a slew row for each (ngspice ns, solver ns) pair."""
    build.mkdir(parents=True, exist_ok=True)
    lines = [judge_line(kind, *pair) for pair in pairs for kind in ("delay", "slew")]
    (build / "judge.csv").write_text(JUDGE_HEADER + "".join(lines))
    return build / "judge.csv"


def write_report_json(build, config, items, figures=None):
    path = build / "signoff" / config / "report.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"verdict": "PASS", "figures": figures or {},
                                "checks": {"arcs": {"status": "pass", "items": items}}}))
    return path


def arc_item(kind, table, ngspice, between=False):
    name = f"ifvt_inv_1/tt_025C_1v00/{kind}/A-Y/rise" + ("/between" if between else "")
    return {"name": name, "status": "pass", "gate": True, "table_ps": table, "ngspice_ps": [ngspice, ngspice]}


# Bins

@pytest.mark.parametrize("value, position, case", (
    (1.0, 12, "on the edge 1, the bin above"),
    (math.nextafter(1.0, math.inf), 12, "just above 1"),
    (math.nextafter(1.0, -math.inf), 11, "just below 1"),
    (0.0, 11, "on the edge 0, the bin above"),
    (-10.0, 1, "on the low edge, the first bin"),
    (math.nextafter(-10.0, -math.inf), 0, "just below the low edge, underflow"),
    (10.0, 21, "on the high edge, overflow"),
    (math.nextafter(10.0, -math.inf), 20, "just below the high edge, the last bin"),
))
def test_a_value_on_an_edge_counts_in_the_bin_above(value, position, case):
    counts = plots.bin_counts([value], PERCENT)
    print(f"{case}: {value!r} in bin {int(np.argmax(counts))}")
    assert counts[position] == 1 and counts.sum() == 1


def test_the_counts_add_up_to_the_population():
    values = np.random.default_rng(7).normal(0.0, 8.0, 1000)
    counts = plots.bin_counts(values, PERCENT)
    print(f"1000 values: {counts[0]} under, {counts[-1]} over, {counts.sum()} in all")
    assert counts.sum() == 1000 and len(counts) == len(PERCENT) + 1


def test_a_non_finite_value_fails_the_bins():
    with pytest.raises(PlotsError, match="not finite"):
        plots.bin_counts([1.0, math.nan], PERCENT)


# Worst pick

@pytest.mark.parametrize("values, expected, case", (
    ([1.0, -3.0, 2.0], -3.0, "a negative larger than the positives"),
    ([-2.0, 3.0, -1.0], 3.0, "a positive larger than the negatives"),
    ([2.0, -2.0], 2.0, "a tie, the positive"),
))
def test_the_worst_is_the_largest_magnitude_with_its_sign_in_either_order(values, expected, case):
    for order in (values, values[::-1]):
        print(f"{case}: worst of {order} is {plots.worst(order):+g}")
        assert plots.worst(order) == expected


# Sign

@pytest.mark.parametrize("model, reference, expected", ((-90.0, -100.0, 10.0), (-110.0, -100.0, -10.0),
                                                        (110.0, 100.0, 10.0)))
def test_the_signed_error_of_a_negative_reference_says_slow(model, reference, expected):
    print(f"model {model:+g} on {reference:+g}: {plots.signed_pct(model, reference, 'test'):+g} %")
    assert plots.signed_pct(model, reference, "test") == pytest.approx(expected)


def test_an_arc_table_above_a_negative_ngspice_delay_is_slow(tmp_path):
    write_report_json(tmp_path, "ci", [arc_item("delay", -90.0, -100.0), arc_item("slew", 50.0, 50.0)])
    population = plots.arcs(tmp_path, "ci")
    delay = population.figures[0].histograms[0]
    print(f"table -90 ps on ngspice -100 ps: {delay.values[0]:+g} %")
    assert delay.values[0] == pytest.approx(10.0)


def test_a_zero_reference_fails():
    with pytest.raises(PlotsError, match="zero"):
        plots.signed_pct(1.0, 0.0, "test")


# Empty, missing and garbled inputs

def test_an_empty_population_fails():
    with pytest.raises(PlotsError, match="empty"):
        plots.Histogram("delay", "empty", [], plots.BINS["percent"], 5.0, "x")


def test_a_csv_with_a_header_only_fails(tmp_path):
    (tmp_path / "judge.csv").write_text(JUDGE_HEADER)
    with pytest.raises(PlotsError, match="no rows") as caught:
        plots.unseen(tmp_path)
    print(f"refused: {caught.value}")


def test_a_kind_with_no_values_fails(tmp_path):
    (tmp_path / "judge.csv").write_text(JUDGE_HEADER + judge_line("delay", 1.0, 1.01))
    with pytest.raises(PlotsError, match="no slew values") as caught:
        plots.unseen(tmp_path)
    print(f"refused: {caught.value}")


def test_a_missing_csv_fails(tmp_path):
    with pytest.raises(PlotsError, match="missing") as caught:
        plots.unseen(tmp_path)
    print(f"refused: {caught.value}")


@pytest.mark.parametrize("edit, words, case", (
    (lambda text: text.replace(",1.01,", ",fast,", 1), "not a number", "a word for a figure"),
    (lambda text: text.replace(",1.01,", ",nan,", 1), "not finite", "nan for a figure"),
    (lambda text: text.rstrip("\n") + ",extra\n", "fields expected", "a field too many"),
    (lambda text: text.replace("solver_ns", "model_ns"), "no column 'solver_ns'", "a renamed column"),
    (lambda text: text.replace(",delay,", ",power,", 1), "neither delay nor slew", "an unknown kind"),
    (lambda text: text.replace(",rise,,1,0.001,delay,1.0,1.01,", ",rise,,1,0.001,delay,1.0,1.02,", 1),
     "do not follow", "an error column that disagrees"),
))
def test_a_garbled_csv_fails(tmp_path, edit, words, case):
    path = write_judge(tmp_path, [(1.0, 1.01), (2.0, 1.98)])
    path.write_text(edit(path.read_text()))
    with pytest.raises(PlotsError, match=words) as caught:
        plots.unseen(tmp_path)
    print(f"{case}: {caught.value}")


def test_a_missing_report_json_fails(tmp_path):
    with pytest.raises(PlotsError, match="missing") as caught:
        plots.arcs(tmp_path, "kit")
    print(f"refused: {caught.value}")


@pytest.mark.parametrize("text, words, case", (
    ('{"verdict": "PASS", "checks": {"arcs": ', "unreadable", "cut short"),
    ('{"verdict": "PASS", "checks": {"liberty": {"status": "pass", "items": []}}}', "no arcs check",
     "no arcs check"),
    ('{"verdict": "PASS", "checks": {"arcs": {"status": "pass", "items": [{"name": '
     '"ifvt_inv_1/tt_025C_1v00/delay/A-Y/rise", "table_ps": 10.0, "ngspice_ps": "ten"}]}}}',
     "unreadable figures", "a figure that is text"),
    ('{"verdict": "PASS", "checks": {"arcs": {"status": "pass", "items": [{"name": "ifvt_inv_1/delay", '
     '"table_ps": 10.0, "ngspice_ps": [10.0, 10.0]}]}}}', "is not CELL/CORNER", "a short name"),
    ('{"verdict": "n/a", "checks": {"arcs": {"status": "n/a", "items": []}}}', "no delay values",
     "an arcs check that ran nothing"),
))
def test_a_garbled_report_json_fails(tmp_path, text, words, case):
    path = tmp_path / "signoff" / "ci" / "report.json"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(PlotsError, match=words) as caught:
        plots.arcs(tmp_path, "ci")
    print(f"{case}: {caught.value}")


def test_a_negative_ngspice_path_delay_is_refused(tmp_path):
    (tmp_path / "paths.csv").write_text("corner,endpoint,edge,sta_ns,spice_ns,error_pct\n"
                                        "tt_025C_1v00,cout,rise,0.9,-1.0,10\n")
    with pytest.raises(PlotsError, match="not positive"):
        plots.paths(tmp_path)


# One figure by hand

def test_one_population_by_hand(tmp_path, outputs):
    # Delays of 100 ns off by -12, -3.5, -0.5, 0, +1, +2.5 and +7 %, exact in binary
    offsets = (-12.0, -3.5, -0.5, 0.0, 1.0, 2.5, 7.0)
    write_judge(tmp_path, [(100.0, 100.0 + offset) for offset in offsets])
    population = plots.unseen(tmp_path)
    delay_pct, delay_ps = population.figures[0].histograms[0], population.figures[1].histograms[0]
    counts = dict(zip(["under"] + [f"{low:g}" for low in PERCENT[:-1]] + ["over"], delay_pct.counts))
    print(f"delay %: median {delay_pct.median:+g}, worst {delay_pct.worst:+g}, within "
          f"{delay_pct.within:.4f}, bins {({key: int(value) for key, value in counts.items() if value})}")
    # Sorted, the middle of seven is the fourth, 0 %; the worst is -12 %, in the underflow bin
    assert delay_pct.median == 0.0 and delay_pct.worst == -12.0
    assert {key: int(value) for key, value in counts.items() if value} == {
        "under": 1, "-4": 1, "-1": 1, "0": 1, "1": 1, "2": 1, "7": 1}
    # Five of seven lie within 5 %: -3.5, -0.5, 0, +1 and +2.5
    assert delay_pct.within == pytest.approx(5 / 7)
    assert np.mean(delay_pct.rule) == pytest.approx(5 / 7)
    # In ps the errors are 1000 times the percentages: three under, one at 0, three over
    assert (delay_ps.counts[0], delay_ps.counts[11], delay_ps.counts[-1]) == (3, 1, 3)
    assert delay_ps.worst == -12000.0
    # Draw it and read its table back from the report
    for figure in population.figures:
        path, size = plots.draw(figure, outputs)
        print(f"{path.name}: {size} bytes")
    plots.write_report("test", [population], [], [], 0.0)
    text = plots.REPORT.read_text()
    # Expect the slew column to match, since write_judge gives the slews the same figures
    assert "| below -10 | 1 | 1 |" in text and "| -4 to -3 | 1 | 1 |" in text and "| all | 7 | 7 |" in text
    assert "| Unseen points, delay (%) | 7 | +0 % | -12 % | +/-5 % | 71.4 | 71.4 |" in text


# Figures and the driver

def test_a_png_past_the_size_limit_fails(tmp_path, outputs, monkeypatch):
    write_judge(tmp_path, [(1.0, 1.01), (2.0, 1.98)])
    figure = plots.unseen(tmp_path).figures[0]
    monkeypatch.setattr(plots, "PLOT_PNG_BYTES", 1000)
    with pytest.raises(PlotsError, match="past the 1000 byte limit") as caught:
        plots.draw(figure, outputs)
    print(f"refused: {caught.value}")


def test_all_names_each_missing_input_and_fails(tmp_path, outputs):
    write_judge(tmp_path / "build", [(1.0, 1.01), (2.0, 1.98)])
    status = plots.main(["all", "--build", str(tmp_path / "build"), "--leave-out", "scaling"])
    text = plots.REPORT.read_text()
    print(text.split("## Summary")[0].split("## Not drawn")[1])
    assert status == 1
    for key in ("arcs-ci", "arcs-kit", "arcs-ifvt", "reference", "paths", "fits", "inversion"):
        assert f"| {key} | FAILED: " in text
    assert "| scaling | left out by --leave-out |" in text
    assert sorted(path.name for path in plots.REPORT_PLOTS.glob("*.png")) == [
        "unseen_delay_pct.png", "unseen_delay_ps.png", "unseen_slew_pct.png", "unseen_slew_ps.png"]


def test_ci_passes_with_every_input(tmp_path, outputs):
    build = tmp_path / "build"
    write_judge(build, [(1.0, 1.01), (-0.5, -0.49)])
    for config in ("ci", "kit"):
        write_report_json(build, config, [arc_item("delay", 10.5, 10.0), arc_item("slew", 19.0, 20.0, True)],
                          {"kit_median_error_tt_025C_1v80_plain_pct": 15.0} if config == "kit" else None)
    models = build / "signoff" / "kit" / "models"
    models.mkdir(parents=True)
    # Errors +10, -15 and +20 %: the median of |error| is 15 %, signoff's figure above
    (models / "reference.tt_025C_1v80.csv").write_text(
        "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
        "c,A-Y,combinational,cell_rise,0 0,110,100\nc,A-Y,combinational,cell_fall,0 0,85,100\n"
        "c,A-Y,combinational,rise_transition,0 0,-80,-100\n")
    (build / "paths.csv").write_text("corner,endpoint,edge,sta_ns,spice_ns,error_pct\n"
                                     "tt_025C_1v00,cout,rise,1.1,1.0,10\n")
    status = plots.main(["ci", "--build", str(build)])
    print(f"ci: exit {status}, {len(list(plots.REPORT_PLOTS.glob('*.png')))} PNGs")
    assert status == 0 and len(list(plots.REPORT_PLOTS.glob("*.png"))) == 15


def test_a_reference_median_unlike_signoffs_fails(tmp_path):
    write_report_json(tmp_path, "kit", [], {"kit_median_error_tt_025C_1v80_plain_pct": 12.0})
    models = tmp_path / "signoff" / "kit" / "models"
    models.mkdir(parents=True)
    (models / "reference.tt_025C_1v80.csv").write_text(
        "cell,arc,timing_type,table,index,own_ps,kit_ps\nc,A-Y,combinational,cell_rise,0 0,110,100\n")
    with pytest.raises(PlotsError, match="differs from signoff") as caught:
        plots.reference(tmp_path)
    print(f"refused: {caught.value}")


def test_scaling_errors_are_recomputed_and_checked(tmp_path):
    header = ("cell,related,output,edge,temp,vdd,slew_ns,load_ff,kind,band,ngspice_ps,scaled_ps,error_pct,"
              "error_ps\n")
    rows = ("ifvt_inv_1,A,Y,rise,25,0.6,1,1,delay,0.5-0.6,-100,-90,10,10\n"
            "ifvt_inv_1,A,Y,rise,25,0.6,1,1,slew,0.5-0.6,200,190,-5,-10\n")
    (tmp_path / "scaling.csv").write_text(header + rows)
    population = plots.scaling(tmp_path)
    print(f"scaling: delay {population.figures[0].histograms[0].values} %")
    assert population.figures[0].histograms[0].values[0] == pytest.approx(10.0)
    (tmp_path / "scaling.csv").write_text(header + rows.replace(",-90,10,10", ",-90,10,-10"))
    with pytest.raises(PlotsError, match="do not follow"):
        plots.scaling(tmp_path)


# Writers of fit.py and inversion.py

def test_the_fit_residuals_read_back(tmp_path):
    law = SimpleNamespace(temps=(-40, 25, 125), residuals=np.array([1.5, -3.0, 1.5]))
    mobility = SimpleNamespace(residuals=np.array([-0.5, 1.0, -0.5]))
    device = SimpleNamespace(extraction=SimpleNamespace(device=SimpleNamespace(name="nfet_01v8_w0p65_l0p15")),
                             threshold=law, mobility=mobility)
    fit.write_residuals("ci", [device], tmp_path / "fits.csv")
    population = plots.fits(tmp_path)
    threshold, conductance = (figure.histograms[0] for figure in population.figures)
    print(f"read back: Vth {threshold.values} mV, conductance {conductance.values} %, run {population.run}")
    assert list(threshold.values) == [1.5, -3.0, 1.5] and conductance.worst == 1.0
    assert "python -m ifvtlut.fit ci" in population.run


def test_the_inversion_checks_read_back(tmp_path):
    row = inversion.Row("ifvt_nand3_1", "A", "Y", 1, {"B": 1, "C": 1}, output_edge=-1)
    crossing = inversion.Crossing(1.1, 1.2, 1.1175, 1.1176)
    crossing.check = {"supplies": [1.1076, 1.1276], "solver": [-2.2e-12, 2.0e-12], "spice": [-2.25e-12, 2.1e-12],
                      "finer": [-2.25e-12, 2.1e-12], "passed": True}
    row.crossings = [crossing]
    inversion.write_checks([[row]], tmp_path / "inversion.csv")
    errors = plots.inversion(tmp_path).figures[0].histograms[0].values
    print(f"solver f less ngspice f: {errors} fs")
    assert errors == pytest.approx([50.0, -100.0])
