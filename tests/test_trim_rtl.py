import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("trim_rtl_bench", ROOT / "benches" / "trim_rtl.py")
trim_rtl = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_rtl)


def case(name):
    return (CASES / name).read_text()


# VERILATOR BENCH

def test_bench_known_pass():
    assert trim_rtl.parse_bench(case("trim_rtl_bench_pass.log")) == (1335, 0)


def test_bench_known_failures():
    assert trim_rtl.parse_bench(case("trim_rtl_bench_fail.log")) == (1335, 3)


def test_bench_truncated_fails():
    with pytest.raises(trim_rtl.RtlError, match="no summary"):
        trim_rtl.parse_bench(case("trim_rtl_bench_truncated.log"))


def test_bench_garbled_count_fails():
    with pytest.raises(trim_rtl.RtlError, match="not a count"):
        trim_rtl.parse_bench(case("trim_rtl_bench_garbled.log"))


def test_bench_empty_fails():
    with pytest.raises(trim_rtl.RtlError):
        trim_rtl.parse_bench("")


def test_bench_without_checks_fails():
    text = case("trim_rtl_bench_pass.log").replace("checks = 1335 failed = 0", "checks = 0 failed = 0")
    with pytest.raises(trim_rtl.RtlError, match="no checks"):
        trim_rtl.parse_bench(text)


def test_bench_summary_must_match_fail_lines():
    # A FAIL line that the summary does not count, and the reverse
    text = case("trim_rtl_bench_fail.log")
    with pytest.raises(trim_rtl.RtlError, match="FAIL lines"):
        trim_rtl.parse_bench(text.replace("failed = 3", "failed = 2"))
    with pytest.raises(trim_rtl.RtlError, match="FAIL lines"):
        trim_rtl.parse_bench(text.replace("failed = 3", "failed = 6"))


def test_bench_summary_twice_fails():
    text = case("trim_rtl_bench_pass.log")
    with pytest.raises(trim_rtl.RtlError, match="more than once"):
        trim_rtl.parse_bench(text + "checks = 1335 failed = 0\n")


def test_bench_garbled_summary_line_fails():
    text = case("trim_rtl_bench_pass.log").replace("checks = 1335 failed = 0", "checks = 1335, failed 0")
    with pytest.raises(trim_rtl.RtlError, match="garbled"):
        trim_rtl.parse_bench(text)


@pytest.mark.parametrize("line", [
    "%Error: logic/tb/trim_sar_model_tb.sv:90: Input combinational region did not converge.",
    "%Warning: logic/tb/trim_sar_model_tb.sv:12: System task $finish ignored",
    "%Fatal: trim_sar_model_tb.sv:1: assertion",
    "Segmentation fault (core dumped)",
])
def test_bench_tool_errors_fail(line):
    with pytest.raises(trim_rtl.RtlError, match="reported"):
        trim_rtl.parse_bench(case("trim_rtl_bench_pass.log") + line + "\n")


# ICARUS RESET TEST

def test_reset_known_answer():
    reset = trim_rtl.parse_reset(case("trim_rtl_reset.log"))
    assert reset["outputs"] == 5
    assert reset["known_code_outputs"] == 0
    assert reset["state"] == 0
    assert reset["cases"]["stored_x"] == {"outputs": 5, "state": 0}
    assert reset["cases"]["stored_16"] == {"outputs": 0, "state": 0}
    assert len(reset["cases"]) == 33


def test_reset_counts_a_known_code_case():
    # One unknown code bit with stored_code known adds to both totals
    text = case("trim_rtl_reset.log")
    text = text.replace("case stored_3: code=00011 done=0 unknown_outputs=0 unknown_state=0",
                        "case stored_3: code=000x1 done=0 unknown_outputs=1 unknown_state=2")
    text = text.replace("unknown_outputs = 5 unknown_state = 0", "unknown_outputs = 6 unknown_state = 2")
    reset = trim_rtl.parse_reset(text)
    assert (reset["outputs"], reset["known_code_outputs"], reset["state"]) == (6, 1, 2)


def test_reset_unknown_done_counts():
    text = case("trim_rtl_reset.log")
    text = text.replace("case stored_7: code=00111 done=0 unknown_outputs=0",
                        "case stored_7: code=00111 done=z unknown_outputs=1")
    text = text.replace("unknown_outputs = 5 ", "unknown_outputs = 6 ")
    assert trim_rtl.parse_reset(text)["known_code_outputs"] == 1


def test_reset_truncated_fails():
    with pytest.raises(trim_rtl.RtlError, match="missing"):
        trim_rtl.parse_reset(case("trim_rtl_reset_truncated.log"))


def test_reset_count_disagreeing_with_values_fails():
    with pytest.raises(trim_rtl.RtlError, match="stored_x counts 0"):
        trim_rtl.parse_reset(case("trim_rtl_reset_garbled.log"))


def test_reset_summary_must_add_up():
    text = case("trim_rtl_reset.log").replace("unknown_outputs = 5 ", "unknown_outputs = 4 ")
    with pytest.raises(trim_rtl.RtlError, match="add up"):
        trim_rtl.parse_reset(text)


def test_reset_summary_missing_fails():
    text = "\n".join(line for line in case("trim_rtl_reset.log").splitlines()
                     if not line.startswith("reset"))
    with pytest.raises(trim_rtl.RtlError, match="summary"):
        trim_rtl.parse_reset(text)


def test_reset_case_twice_fails():
    text = case("trim_rtl_reset.log")
    repeated = next(line for line in text.splitlines() if line.startswith("case stored_9:"))
    with pytest.raises(trim_rtl.RtlError, match="twice"):
        trim_rtl.parse_reset(text + repeated + "\n")


def test_reset_fewer_cases_in_summary_fails():
    text = case("trim_rtl_reset.log").replace("reset cases = 33", "reset cases = 32")
    with pytest.raises(trim_rtl.RtlError, match="32 cases"):
        trim_rtl.parse_reset(text)


def test_reset_garbled_value_fails():
    text = case("trim_rtl_reset.log").replace("code=10000 done=0", "code=1O000 done=0")
    with pytest.raises(trim_rtl.RtlError, match="not a logic value"):
        trim_rtl.parse_reset(text)


def test_reset_simulator_error_fails():
    text = case("trim_rtl_reset.log") + "VVP error: out of memory\n"
    with pytest.raises(trim_rtl.RtlError, match="reported"):
        trim_rtl.parse_reset(text)


# ENVIRONMENT

def test_run_folder_is_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(trim_rtl.RtlError, match="SIGNOFF_DIR"):
        trim_rtl.main()
