from pathlib import Path

import pytest

from measure import flow

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_corner_reports_are_read():
    assert flow.corner_slacks(case("flow_timing_slow.rpt"), "slow") == \
        {"setup": -0.8065, "hold": 0.6619, "pulse_width": 0.4098}
    assert flow.corner_slacks(case("flow_timing_fast.rpt"), "fast") == \
        {"setup": 0.125, "hold": 0.042, "pulse_width": 0.9031}


def test_report_must_be_for_its_corner():
    with pytest.raises(flow.ReportError, match="fast corner"):
        flow.corner_slacks(case("flow_timing_slow.rpt"), "fast")


@pytest.mark.parametrize("negative", ["slow", "fast"])
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_wins_in_either_order(negative, order):
    texts = {"slow": case("flow_timing_slow.rpt").replace("max -0.8065", "max 0.3000"),
             "fast": case("flow_timing_fast.rpt")}
    texts[negative] = texts[negative].replace("max 0.3000", "max -0.4000").replace("max 0.1250", "max -0.4000")
    slacks = {corner: flow.corner_slacks(texts[corner], corner) for corner in order}
    assert flow.worst(slacks) == {"setup": -0.4, "hold": 0.042, "pulse_width": 0.4098}


def test_both_negative_picks_the_lower():
    slow = flow.corner_slacks(case("flow_timing_slow.rpt"), "slow")
    fast = flow.corner_slacks(case("flow_timing_fast.rpt").replace("max 0.1250", "max -0.2000"), "fast")
    assert flow.worst({"fast": fast, "slow": slow})["setup"] == -0.8065
    assert flow.worst({"slow": slow, "fast": fast})["setup"] == -0.8065


@pytest.mark.parametrize("text", [
    case("flow_timing_garbled.rpt"),
    case("flow_timing_unclocked.rpt"),
    case("flow_timing_slow.rpt").replace("worst slack min 0.6619\n", ""),
    case("flow_timing_slow.rpt") + "worst slack max -1.0000\n",
    case("flow_timing_slow.rpt").replace("(low)     0.5611", "(low)     0.6611"),
    case("flow_timing_slow.rpt").split("                                      Required")[0],
    case("flow_timing_slow.rpt").replace("setup checks\nend of setup checks\n", ""),
    case("flow_timing_slow.rpt") + "Error: read_spef: 6_final.spef not found.\n",
    "",
])
def test_garbled_or_missing_timing_fails(text):
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(text, "slow")


def test_no_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.worst({})


def test_route_violations_are_counted():
    assert flow.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 2
    clean = case("flow_route.log").replace("violations = 2.", "violations = 0.")
    assert flow.route_violations(clean, "") == 0


@pytest.mark.parametrize("log, drc", [
    (case("flow_route.log"), ""),
    (case("flow_route.log").replace("violations = 2.", "violations = 0."), case("flow_route_drc.rpt")),
    (case("flow_route.log").split("Took")[0], case("flow_route_drc.rpt")),
    ("", ""),
    (case("flow_route.log").replace("violations = 2.", "violations = 0."), "garbage\n"),
])
def test_inconsistent_or_missing_route_report_fails(log, drc):
    with pytest.raises(flow.ReportError):
        flow.route_violations(log, drc)


def test_unrouted_nets_are_counted():
    assert flow.unrouted_nets(case("flow_routed.txt")) == 1
    assert flow.unrouted_nets("routed nets 608 of 608\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "routed nets 606 of 608\nunrouted net164\n",
    "routed nets 0 of 0\n",
    "routed nets 608 of 608\nrouted nets 608 of 608\n",
    "routed nets six of 608\n",
])
def test_garbled_route_count_fails(text):
    with pytest.raises(flow.ReportError):
        flow.unrouted_nets(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="cannot read"):
        flow.read(tmp_path / "5_2_route.log")
