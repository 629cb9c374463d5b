import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# routing DRC

def test_routing_violations_are_the_report_entries():
    assert flow.routing_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 3


def test_clean_route_has_an_empty_report():
    assert flow.routing_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_routing_report_must_agree_with_the_log():
    log = case("flow_route.log").replace("violations = 3.", "violations = 6.")
    with pytest.raises(flow.FlowError):
        flow.routing_violations(case("flow_route_drc.rpt"), log)


def test_garbled_routing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.routing_violations("Short on met1 at (11.66, 44.64)\n", "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow.FlowError):
        flow.routing_violations("", "[INFO DRT-0194] Start detail routing.\n")


# KLayout DRC

def test_layout_violations_are_the_database_items():
    assert flow.layout_violations(case("flow_drc.lyrdb")) == 3


def test_garbled_layout_report_fails():
    text = case("flow_drc.lyrdb")
    with pytest.raises(flow.FlowError):
        flow.layout_violations(text[: len(text) // 2])
    with pytest.raises(flow.FlowError):
        flow.layout_violations(text.replace("<items>", "<found>").replace("</items>", "</found>"))
    with pytest.raises(flow.FlowError):
        flow.layout_violations("")


# antenna and slack

def test_figures_of_the_routed_controller():
    antenna, slacks = flow.figures(case("flow_figures.rpt"))
    assert antenna == 0
    assert slacks[("slow", "max")] == pytest.approx(0.2732)
    assert slacks[("fast", "max")] == pytest.approx(2.5784)
    assert slacks[("slow", "min")] == pytest.approx(0.6841)
    assert slacks[("fast", "min")] == pytest.approx(0.2041)


def test_worst_group_and_its_sign_are_kept():
    # ring clocks at 3 ns: ring_n_clock misses setup by 0.27 ns at the slow corner
    _, slacks = flow.figures(case("flow_figures_3ns.rpt"))
    assert slacks[("slow", "max")] == pytest.approx(-0.27)
    assert slacks[("fast", "min")] == pytest.approx(0.20)


def test_antenna_count_is_read():
    text = case("flow_figures.rpt").replace("antenna violations 0", "antenna violations 12")
    assert flow.figures(text)[0] == 12


def test_incomplete_figures_report_fails():
    text = case("flow_figures.rpt")
    with pytest.raises(flow.FlowError):
        flow.figures(text.split("scene fast min")[0])
    with pytest.raises(flow.FlowError):
        flow.figures(text.replace("ring_p_clock", "ring_q_clock"))
    with pytest.raises(flow.FlowError):
        flow.figures(text.replace("antenna violations 0\n", ""))
    with pytest.raises(flow.FlowError):
        flow.figures("")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "5_route_drc.rpt")
