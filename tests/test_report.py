"""Report figures"""
import json

import pytest

from ifvtlut import report, tables
from ifvtlut.report import ReportError

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


@pytest.fixture
def signoff_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "SIGNOFF", tmp_path)
    return tmp_path


def write_reference(folder, corner, lines):
    path = folder / "kit" / "models" / f"reference.{corner}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(HEADER + "".join(line + "\n" for line in lines))


# Signed kit medians

def test_signed_median_matches_a_hand_calculation(signoff_folder):
    # Errors of cell_rise: +10 %, -20 %, +5 %, median +5 %; cell_fall +50 % and +10 %, median +30 %
    write_reference(signoff_folder, "tt_025C_1v80", [
        "c,A-Y,combinational,cell_rise,0 0,110,100",
        "c,A-Y,combinational,cell_rise,0 1,160,200",
        "c,A-Y,combinational,cell_rise,0 2,21,20",
        "c,A-Y,combinational,cell_fall,0 0,15,10",
        "c,A-Y,combinational,cell_fall,0 1,11,10",
        "c,A-Y,combinational,rise_power,0 0,99,1"])
    medians = report.signed_medians(report.reference_rows("kit", "tt_025C_1v80"))
    print(f"signed medians: {medians}")
    assert medians[("c", "cell_rise")] == pytest.approx(5.0)
    assert medians[("c", "cell_fall")] == pytest.approx(30.0)
    assert ("c", "rise_power") not in medians


def test_a_faster_table_gives_a_negative_median(signoff_folder):
    write_reference(signoff_folder, "ss_n40C_1v28", ["c,A-Y,combinational,cell_fall,0 0,80,100"])
    medians = report.signed_medians(report.reference_rows("kit", "ss_n40C_1v28"))
    assert medians[("c", "cell_fall")] == pytest.approx(-20.0)


def test_a_slower_table_on_a_negative_kit_delay_gives_a_positive_median(signoff_folder):
    # Own -90 ps on the kit's -100 ps is 10 ps later, slow
    write_reference(signoff_folder, "ff_n40C_1v95", ["c,A-Y,combinational,cell_fall,0 0,-90,-100"])
    medians = report.signed_medians(report.reference_rows("kit", "ff_n40C_1v95"))
    print(f"own -90 ps on kit -100 ps: {medians[('c', 'cell_fall')]:+.2f} %")
    assert medians[("c", "cell_fall")] == pytest.approx(10.0)


@pytest.mark.parametrize("lines", [None, [], ["c,A-Y,combinational,cell_rise,0 0,ten,100"]])
def test_a_missing_empty_or_garbled_reference_fails(signoff_folder, lines):
    if lines is not None:
        write_reference(signoff_folder, "tt_025C_1v80", lines)
    with pytest.raises(ReportError) as caught:
        report.reference_rows("kit", "tt_025C_1v80")
    print(f"refused: {caught.value}")


def test_a_zero_in_the_kit_table_fails():
    with pytest.raises(ReportError, match="zero"):
        report.signed_medians([("c", "cell_rise", 10.0, 0.0)])


# Worst items of the whole grid

def item(name, table, ngspice, status="pass"):
    return {"name": name, "status": status, "table_ps": table, "ngspice_ps": [ngspice, ngspice]}


def test_bound_ratio_uses_the_larger_of_five_percent_and_two_ps():
    # 5 % of 1000 ps is 50 ps; 5 % of 10 ps is 0.5 ps, so 2 ps holds
    assert report.bound_ratio(item("c/k/delay/A-Y/rise", 1025, 1000))[0] == pytest.approx(0.5)
    assert report.bound_ratio(item("c/k/delay/A-Y/rise", 11, 10))[0] == pytest.approx(0.5)


def test_bound_ratio_takes_the_slowest_side_state_in_either_order():
    # A two-state arc: ngspice gives 3463 ps in one state and 40870 ps in the slowest
    for states in ([3463.0, 40870.0], [40870.0, 3463.0]):
        found = {"name": "c/k/delay/S-X/rise", "status": "pass", "table_ps": 40890.0,
                 "ngspice_ps": states}
        ratio, reference = report.bound_ratio(found)
        print(f"states {states}: reference {reference} ps, {ratio:.4f} of the bound")
        assert reference == 40870.0 and ratio == pytest.approx(20.0 / (0.05 * 40870.0))


def test_worst_item_is_the_one_nearest_its_bound_in_either_order():
    near = item("c/tt_025C_1v00/delay/A-Y/rise", 1040, 1000)      # 0.8 of the bound
    far = item("c/tt_025C_1v00/slew/A-Y/rise/between", 101, 100)   # 0.2 of the bound
    failed = item("c/tt_025C_1v00/slew/A-Y/fall", 3, 10, "fail")   # 3.5 of the bound
    other = item("c/tt_n40C_0v50/delay/A-Y/fall", 10, 10)
    for items in ([near, far, other], [other, far, near]):
        worst = report.worst_items(items + [{"name": "c/tt_025C_1v00/leakage/A", "status": "pass"}])
        print(f"worst at tt_025C_1v00: {worst['tt_025C_1v00']['top'][1]['name']}")
        assert worst["tt_025C_1v00"]["top"][1] is near and worst["tt_025C_1v00"]["items"] == 2
    worst = report.worst_items([near, failed])
    assert worst["tt_025C_1v00"]["top"][1] is failed and worst["tt_025C_1v00"]["failed"] == 1


@pytest.mark.parametrize("bad", [{"name": "c/k/delay", "table_ps": 1.0},
                                 {"name": "c/k/delay", "table_ps": 1.0, "ngspice_ps": []},
                                 {"name": "nameless", "table_ps": 1.0, "ngspice_ps": [1.0]}])
def test_a_garbled_arcs_item_fails(bad):
    with pytest.raises(ReportError) as caught:
        report.worst_items([bad])
    print(f"refused: {caught.value}")


def test_a_grid_report_without_arcs_fails(signoff_folder):
    (signoff_folder / "ifvt").mkdir()
    (signoff_folder / "ifvt" / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {}}))
    with pytest.raises(ReportError, match="no arcs check"):
        report.grid()


# Corner jobs

def test_a_corner_named_twice_is_built_once():
    jobs = tables.jobs_for(["ci", "grid", "tt_025C_1v00"])
    print(f"{len(jobs)} jobs")
    assert len(jobs) == len(set(jobs)) == 30
    # Expect the grid to build every corner that CI leaves out
    assert all(reason is None for _, _, reason in jobs)


def test_ci_leaves_out_its_listed_corners_unless_another_word_builds_them(monkeypatch):
    monkeypatch.setattr(tables.settings, "CI_LEFT_OUT", {"tt_125C_0v50": "planted figure"})
    for words in (["ci"], ["ci", "kit"]):
        reasons = {corner: reason for corner, _, reason in tables.jobs_for(words)}
        print(f"{' '.join(words)}: left out {[name for name, reason in reasons.items() if reason]}")
        assert reasons["tt_125C_0v50"] == "planted figure"
        assert [name for name, reason in reasons.items() if reason] == ["tt_125C_0v50"]
    for words in (["ci", "tt_125C_0v50"], ["tt_125C_0v50", "ci"], ["grid", "ci"]):
        reasons = {corner: reason for corner, _, reason in tables.jobs_for(words)}
        assert reasons["tt_125C_0v50"] is None, words


def test_corner_order_starts_low_own_supplies_then_high_kit_supplies():
    jobs = [("ss_n40C_1v28", "kit", None, None), ("tt_025C_1v00", "own", None, None),
            ("ff_100C_1v95", "kit", None, None), ("tt_n40C_0v50", "own", None, None)]
    for order in (jobs, jobs[::-1]):
        found = [job[0] for job in sorted(order, key=tables._expected_cost)]
        print(f"order: {found}")
        assert found == ["tt_n40C_0v50", "tt_025C_1v00", "ff_100C_1v95", "ss_n40C_1v28"]


# Stated range section of the grid report

def write_range(root, corner, stated, high, ends, cells):
    folder = root / corner
    folder.mkdir(parents=True)
    (folder / "range.json").write_text(json.dumps({
        "max_transition": stated, "full_slew": [1.0, high], "binding": [cell for cell in ends],
        "ends": [{"cell": cell, "slew": stated, "reason": reason} for cell, reason in ends.items()]}))
    for name, load in cells.items():
        (folder / f"{name}.json").write_text(json.dumps({
            "index_2": [0.0005, load], "range": {"full_load": [0.0005, 0.1],
                                                 "load_reason": "output slew at max_transition"}}))


def test_the_range_section_gives_each_corner_and_each_cut(monkeypatch, tmp_path):
    monkeypatch.setattr(report.settings, "GRID_TEMP", (25,))
    monkeypatch.setattr(report.settings, "GRID_VDD", (1.8, 0.5))
    write_range(tmp_path, "tt_025C_1v80", 2.0, 2.0, {}, {"ifvt_inv_1": 0.1})
    reason = ("index refinement ended with its target unmet: arc 0 rise delay between index points "
              "at (30 ns, 1 fF): table 1 ps, solver 5 ps, 3.00 of the 5 % or 2 ps bound, target 0.4, "
              "cap 64 points an axis, at least 80 points needed")
    write_range(tmp_path, "tt_025C_0v50", 25.0, 2500.0, {"ifvt_inv_1": reason},
                {"ifvt_inv_1": 0.05, "ifvt_inv_4": 0.1})
    lines = report.range_lines(tmp_path)
    print("\n".join(lines))
    assert "| tt_025C_1v80 | 2 | 1 to 2 | 1 of 6 | the whole span |" in lines
    cut = next(line for line in lines if line.startswith("| tt_025C_0v50 | 25 |"))
    assert "2 of 6" in cut and "3.00 of the 5 % or 2 ps bound, at least 80 points needed" in cut
    assert "| tt_025C_0v50 | ifvt_inv_1 | 50 | 100 | output slew at max_transition |" in lines
    assert not any("ifvt_inv_4 | 100" in line for line in lines)


def test_a_corner_with_every_cell_listed_needs_no_range_record(monkeypatch, tmp_path):
    monkeypatch.setattr(report.settings, "GRID_TEMP", (25,))
    monkeypatch.setattr(report.settings, "GRID_VDD", (0.5,))
    monkeypatch.setattr(report.settings, "LEFT_OUT", {"tt_025C_0v50": {
        name: "planted figure" for name in report.settings.CELLS}})
    lines = report.range_lines(tmp_path)
    print(lines[-4])
    assert any(line.startswith("| tt_025C_0v50 | - | - | 0 of 6 | every cell left out") for line in lines)
    # Fail where one cell of the corner is not listed
    monkeypatch.setattr(report.settings, "LEFT_OUT", {"tt_025C_0v50": {
        name: "planted figure" for name in report.settings.CELLS[1:]}})
    with pytest.raises(report.ReportError, match="range.json missing"):
        report.range_lines(tmp_path)


@pytest.mark.parametrize("fault", ("missing", "garbled"))
def test_a_missing_or_garbled_range_record_fails(monkeypatch, tmp_path, fault):
    monkeypatch.setattr(report.settings, "GRID_TEMP", (25,))
    monkeypatch.setattr(report.settings, "GRID_VDD", (1.8,))
    if fault == "garbled":
        (tmp_path / "tt_025C_1v80").mkdir()
        (tmp_path / "tt_025C_1v80" / "range.json").write_text('{"max_transition": 2.0}')
    with pytest.raises(report.ReportError):
        report.range_lines(tmp_path)
