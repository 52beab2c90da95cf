import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("flow_figures", ROOT / "logic" / "flow" / "flow_figures.py")
figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(figures)

SLOW = CASES / "trim_flow_slow.log"
FAST = CASES / "trim_flow_fast.log"
ROUTE = CASES / "trim_flow_route.json"


def run(capsys, slow=SLOW, fast=FAST, route=ROUTE):
    code = figures.main(["--slow", str(slow), "--fast", str(fast), "--route", str(route)])
    return code, capsys.readouterr().out


def variant(tmp_path, old, new, source=SLOW):
    text = source.read_text()
    assert old in text
    path = tmp_path / "routed.log"
    path.write_text(text.replace(old, new))
    return path


# KNOWN ANSWER

def test_known_figures(capsys):
    code, out = run(capsys)
    assert code == 0
    assert out.splitlines() == ["slack_slow_ns = -0.0421", "slack_fast_ns = 0.3500", "violations = 5"]


def test_worse_slack_in_both_orders():
    # hold is the worse at slow, setup at fast
    assert figures.corner_slack(SLOW) == pytest.approx(-0.0421)
    assert figures.corner_slack(FAST) == pytest.approx(0.35)


def test_violations_add_routing_and_antenna():
    assert figures.drc_violations(ROUTE) == 3
    assert figures.antenna_violations(SLOW) == 2
    assert figures.antenna_violations(FAST) == 0


# BROKEN REPORTS

def test_missing_report_fails(capsys, tmp_path):
    code, out = run(capsys, fast=tmp_path / "routed_fast.log")
    assert code == 1
    assert out == ""


def test_garbled_slack_fails(capsys):
    code, out = run(capsys, fast=CASES / "trim_flow_garbled.log")
    assert code == 1
    assert out == ""


def test_cut_report_fails(tmp_path):
    with pytest.raises(figures.FlowError):
        figures.corner_slack(variant(tmp_path, "worst slack min -0.0421\n", ""))


def test_infinite_slack_fails(tmp_path):
    with pytest.raises(figures.FlowError):
        figures.corner_slack(variant(tmp_path, "max 148.3750", "max INF"))
    with pytest.raises(figures.FlowError):
        figures.corner_slack(variant(tmp_path, "max 148.3750", "max 1e999"))


def test_unconstrained_design_fails(tmp_path):
    path = variant(tmp_path, "[INFO ANT-0002]", "Warning: There are 3 unconstrained endpoints.\n[INFO ANT-0002]")
    with pytest.raises(figures.FlowError):
        figures.corner_slack(path)


def test_missing_parasitics_fail(tmp_path):
    path = variant(tmp_path, "Found 1 unannotated drivers.\n clkload0/X", "Found 2 unannotated drivers.\n clkload0/X\n _45_/X")
    with pytest.raises(figures.FlowError):
        figures.corner_slack(path)


def test_route_without_count_fails(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors__iter:0": 2}')
    with pytest.raises(figures.FlowError):
        figures.drc_violations(path)
    path.write_text('{"detailedroute__route__drc_errors": 0')
    with pytest.raises(figures.FlowError):
        figures.drc_violations(path)


# UNLOADED OUTPUTS

ROUTED = CASES / "trim_flow_routed.v"


def test_unloaded_output_is_found_in_the_netlist():
    # _051_ reaches no other pin; done and code[0] are ports, _050_ has a load
    assert figures.unloaded_outputs(ROUTED) == {"_105_/SUM"}


def test_unloaded_output_passes_only_with_the_netlist(tmp_path):
    path = variant(tmp_path, "Found 1 unannotated drivers.\n clkload0/X", "Found 2 unannotated drivers.\n clkload0/X\n _105_/SUM")
    assert figures.corner_slack(path, figures.unloaded_outputs(ROUTED)) == pytest.approx(-0.0421)
    with pytest.raises(figures.FlowError):
        figures.corner_slack(path)
    loaded = path.with_name("loaded.log")
    loaded.write_text(path.read_text().replace("_105_/SUM", "_105_/COUT"))
    with pytest.raises(figures.FlowError):
        figures.corner_slack(loaded, figures.unloaded_outputs(ROUTED))


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(figures.FlowError):
        figures.unloaded_outputs(tmp_path / "6_final.v")
    empty = tmp_path / "empty.v"
    empty.write_text("module trim_sar (clk);\n input clk;\nendmodule\n")
    with pytest.raises(figures.FlowError):
        figures.unloaded_outputs(empty)
