import json
import shutil

import pytest

from measure.flow_reports import corner_report, route_violations, worst_slacks
from measure.levels import MeasurementError
from tests import ROOT, load_file

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def reports(*corners):
    return {corner: (corner, case(f"sta_{corner}.rpt")) for corner in corners}


# ROUTE VIOLATIONS
def test_route_violations_come_from_the_final_count():
    assert route_violations(CASES / "route_metrics.json") == 3


def test_clean_route_reads_zero(tmp_path):
    path = tmp_path / "route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    assert route_violations(path) == 0


@pytest.mark.parametrize("text", ["", "{\"detailedroute__route__drc_errors\": ", "[]",
                                  "{\"detailedroute__route__wirelength\": 3964}",
                                  "{\"detailedroute__route__drc_errors\": \"none\"}",
                                  "{\"detailedroute__route__drc_errors\": -1}"])
def test_garbled_route_metrics_fail(tmp_path, text):
    path = tmp_path / "route.json"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        route_violations(path)


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(MeasurementError):
        route_violations(tmp_path / "route.json")


# CORNER SLACKS
def test_known_slacks_of_each_corner():
    assert corner_report(case("sta_slow.rpt"), "slow") == (1.5785, 0.3314)
    assert corner_report(case("sta_fast.rpt"), "fast") == (3.8542, 0.1714)


def test_worst_over_corners_in_both_orders():
    for order in [("slow", "fast"), ("fast", "slow")]:
        setup, hold, setup_by_corner, hold_by_corner = worst_slacks(reports(*order))
        assert (setup, hold) == (1.5785, 0.1714)
        assert setup_by_corner == {"slow": 1.5785, "fast": 3.8542}
        assert hold_by_corner == {"slow": 0.3314, "fast": 0.1714}


def test_worst_path_in_both_orders_within_a_report():
    text = case("sta_slow.rpt")
    header, _, body = text.partition("Startpoint:")
    paths = ["Startpoint:" + part for part in body.split("Startpoint:")]
    swapped = header + "".join([paths[1], paths[0], paths[3], paths[2]])
    assert corner_report(swapped, "slow") == corner_report(text, "slow") == (1.5785, 0.3314)


def test_violated_slack_keeps_its_sign():
    text = case("sta_fast.rpt").replace("0.1714   slack (MET)", "-0.1714   slack (VIOLATED)")
    assert corner_report(text, "fast") == (3.8542, -0.1714)


def test_sign_against_its_verdict_fails():
    text = case("sta_fast.rpt").replace("0.1714   slack (MET)", "-0.1714   slack (MET)")
    with pytest.raises(MeasurementError):
        corner_report(text, "fast")


@pytest.mark.parametrize("old, new", [
    ("3.8542   slack (MET)", "3.85x2   slack (MET)"),
    ("3.8542   slack (MET)", "slack (MET)"),
    ("corner fast", "corner slow"),
    ("derate early 0.95 late 1.05\n", ""),
    ("derate early 0.95 late 1.05", "derate early 1.0 late 1.0"),
    ("derate early 0.95 late 1.05", "derate late 1.05 early 0.95"),
    ("Path Type: max", "Path Type: maximum"),
])
def test_garbled_report_fails(old, new):
    text = case("sta_fast.rpt")
    assert old in text
    with pytest.raises(MeasurementError):
        corner_report(text.replace(old, new), "fast")


def test_report_without_hold_paths_fails():
    text = case("sta_slow.rpt")
    with pytest.raises(MeasurementError):
        corner_report(text[:text.index("Path Type: min")], "slow")


def test_no_reports_fail():
    with pytest.raises(MeasurementError):
        worst_slacks({})


# BENCH
def flow_folder(tmp_path):
    run = ("sky130hd", "frisar_logic", "base")
    (tmp_path.joinpath("logs", *run)).mkdir(parents=True)
    (tmp_path.joinpath("reports", *run)).mkdir(parents=True)
    shutil.copy(CASES / "route_metrics.json", tmp_path.joinpath("logs", *run, "5_2_route.json"))
    for corner in ("slow", "fast"):
        shutil.copy(CASES / f"sta_{corner}.rpt", tmp_path.joinpath("reports", *run, f"sta_{corner}.rpt"))
    return tmp_path.joinpath("reports", *run)


def test_bench_figures_from_a_flow_folder(tmp_path):
    flow = load_file("benches/flow.py", "flow_bench")
    flow_folder(tmp_path)
    result = flow.figures(tmp_path)
    assert result["route_violations"] == 3
    assert (result["setup_slack_ns"], result["hold_slack_ns"]) == (1.5785, 0.1714)
    assert result["setup_slack_fast_ns"] == 3.8542


def test_bench_fails_on_a_missing_corner_report(tmp_path):
    flow = load_file("benches/flow.py", "flow_bench")
    (flow_folder(tmp_path) / "sta_fast.rpt").unlink()
    with pytest.raises(MeasurementError):
        flow.figures(tmp_path)
