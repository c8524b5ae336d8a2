import re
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


# the build

def test_build_from_other_sources_is_refused(tmp_path):
    root = tmp_path / "project"
    for name in flow.SOURCES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(f"{name}\n")
    work = tmp_path / "flow"
    results = flow.results_folder(work)
    results.mkdir(parents=True)
    for part in ("6_final.v", "6_final.spef", "6_final.odb"):
        (results / part).write_text("x\n")
    with pytest.raises(flow.ReportError, match="did not finish"):
        flow.built(work, root)
    (work / "sources.sha256").write_text(flow.digest(root))
    assert flow.built(work, root) == results
    (root / "flow" / "constraint.sdc").write_text("changed\n")
    with pytest.raises(flow.ReportError, match="older than its sources"):
        flow.built(work, root)
    (work / "sources.sha256").write_text(flow.digest(root))
    (results / "6_final.spef").unlink()
    with pytest.raises(flow.ReportError, match="6_final.spef"):
        flow.built(work, root)


def test_run_script_records_the_sources_that_the_bench_checks():
    script = (flow.ROOT / "flow" / "run.sh").read_text()
    recorded = re.search(r"^sha256sum (.+) >", script, re.MULTILINE).group(1).split()
    assert tuple(recorded) == flow.SOURCES


# analog figures

HEADER = (Path(__file__).resolve().parent / "fixtures" / "signoff_header_typical.spice").read_text()


def test_header_moves_to_the_corner():
    header = flow.corner_header(HEADER, "ss", "high", 1.62, 0)
    assert "parameters_fet_ss.spice" in header and "parameters_fet_tt" not in header
    assert "corners/ss.spice" in header and "corners/ss/specialized_cells.spice" in header
    assert "parameters_res_high.spice" in header and "parameters_cap_high.spice" in header
    assert header.count("res_high__cap_high") == 2
    assert re.search(r"^\.temp 0$", header, re.MULTILINE)
    assert re.search(r"^\.param vdd=1\.62$", header, re.MULTILINE)
    fast = flow.corner_header(HEADER, "ff", "low", 1.98, 0)
    assert "parameters_fet_ff.spice" in fast and fast.count("res_low__cap_low") == 2


@pytest.mark.parametrize("header", [
    HEADER.replace("parameters_fet_tt", "parameters_fet_ss"),
    HEADER.replace(".temp 25", ".temp 100"),
    HEADER.replace(".param vdd=1.8", ".param vdd=1.62"),
    HEADER.replace("res_typical__cap_typical__lin", "res_high__cap_high__lin"),
    "",
])
def test_header_of_another_corner_fails(header):
    with pytest.raises(flow.ReportError):
        flow.corner_header(header, "ss", "high", 1.62, 100)


def test_header_naming_a_missing_model_fails():
    with pytest.raises(flow.ReportError, match="does not exist"):
        flow.corner_header(HEADER, "nokit", "high", 1.62, 100)


def test_decision_figures_take_the_tighter_decision():
    figures = flow.decision_figures(case("flow_decision.log"))
    assert figures == {"pulse": 1.88826, "edge": 0.821277, "dec_edge": 0.258753, "decision_lead": 1.43123}


@pytest.mark.parametrize("change", [
    lambda text: text.replace("rdy_width_ns = 1.88834\n", ""),
    lambda text: text.replace("dec_edge_ns = 0.159238", "dec_edge_ns = 999"),
    lambda text: text.replace("dec_margin_ns = 1.43123", "dec_margin_ns = -999"),
    lambda text: text.replace("rdy_rise_ns = 0.821277\n", "rdy_rise_ns = x\n", 1),
    lambda text: "",
])
def test_missed_or_garbled_decision_fails(change):
    with pytest.raises(flow.ReportError):
        flow.decision_figures(change(case("flow_decision.log")))


def test_loop_figures_take_the_window_with_the_least_time():
    values = {"logic_delay_ns": [1.8, 1.5], "loop_margin_ns": [1.2, 1.3], "cycle_ns": [6.0, 5.9]}
    assert flow.loop_figures(values) == {"logic": 1.5, "loop_margin": 1.3, "cycle": 5.9}
    swapped = {name: value[::-1] for name, value in values.items()}
    assert flow.loop_figures(swapped) == {"logic": 1.5, "loop_margin": 1.3, "cycle": 5.9}


def test_tighter_of_two_conditions_in_either_order():
    high = {"pulse": 2.0, "edge": 0.7, "dec_edge": 0.2, "decision_lead": 1.4, "logic": 1.8, "loop_margin": 2.2,
            "cycle": 8.0}
    low = {"pulse": 2.1, "edge": 0.6, "dec_edge": 0.3, "decision_lead": 1.5, "logic": 1.6, "loop_margin": 1.3,
           "cycle": 5.8}
    expected = {"pulse": 2.0, "edge": 0.7, "dec_edge": 0.3, "decision_lead": 1.4, "cycle": 5.8, "logic": 1.6,
                "loop_margin": 1.3}
    assert flow.tighter(high, low) == expected
    assert flow.tighter(low, high) == expected


def test_extra_measures_go_before_the_end():
    deck = flow.compose_deck("* header", "* cells", "title\nv1 a 0 1\n.control\nrun\n.endc\n.end\n",
                             ".control\necho x = 1\n.endc")
    assert deck.index(".endc\n.control\necho x = 1") < deck.rindex(".end")
    assert deck.splitlines()[0] == "title" and deck.rstrip().endswith(".end")


def test_figures_reach_the_constraints_by_corner():
    text = flow.figures_tcl("ss_100C_1v60", {"pulse": 2.09, "cycle": 5.94})
    assert "set analog_corner ss_100C_1v60" in text
    assert "dict create pulse 2.0900 cycle 5.9400" in text


def test_a_guarded_measure_that_misses_is_left_to_the_figures(tmp_path):
    deck = "missed edge\nv1 a 0 0\nr1 a 0 1k\n.tran 1n 10n\n.control\nrun\nlet late = -1\n" \
           "meas tran late when v(a)=0.5 rise=1\necho late_ns = 999\n.endc\n.end\n"
    assert "late_ns = 999" in flow.run_deck(tmp_path / "missed", deck)


def test_an_ngspice_error_fails(tmp_path):
    deck = "unknown cell\nx1 a 0 nosuchcell\nv1 a 0 1\n.tran 1n 10n\n.end\n"
    with pytest.raises(flow.ReportError, match="ngspice failed"):
        flow.run_deck(tmp_path / "broken", deck)
