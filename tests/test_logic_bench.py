"""Tests of the logic bench's output parsing"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_passing_bench_has_no_failures():
    text = case("logic_tb_pass.log")
    assert logic.bench_failures(text) == 0
    assert logic.read_count(text, "checks") == 3


def test_model_errors_add_to_failed_checks():
    text = case("logic_tb_fail.log")
    assert logic.model_errors(text) == 3
    assert logic.bench_failures(text) == 5


def test_missing_failures_line_fails():
    with pytest.raises(logic.BenchError, match="no 'failures"):
        logic.bench_failures(case("logic_tb_truncated.log"))


def test_garbled_count_fails():
    with pytest.raises(logic.BenchError, match="not a count"):
        logic.bench_failures(case("logic_tb_garbled.log"))


def test_count_that_disagrees_with_listed_failures_fails():
    with pytest.raises(logic.BenchError, match="lists 2"):
        logic.bench_failures(case("logic_tb_miscounted.log"))


def test_repeated_figure_fails():
    text = case("logic_tb_pass.log") + "failures = 0\n"
    with pytest.raises(logic.BenchError, match="2 'failures' lines"):
        logic.bench_failures(text)


def test_reset_unknowns_known_answers():
    assert logic.reset_unknowns(case("logic_reset_pass.log")) == 0
    assert logic.reset_unknowns(case("logic_reset_fail.log")) == 2


def test_reset_log_without_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns(case("logic_tb_pass.log"))


def test_empty_output_fails():
    with pytest.raises(logic.BenchError):
        logic.bench_failures("")
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns("")


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(logic.BenchError, match="not installed"):
        logic.main()


def test_missing_parameter_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda tool: "/usr/bin/" + tool)
    monkeypatch.setattr(logic, "PARAMS", tmp_path / "absent.params")
    with pytest.raises(logic.BenchError, match="missing"):
        logic.main()


def test_passing_bringup_has_no_failures():
    assert logic.bringup_failures(case("logic_bringup_pass.log")) == 0


def test_failed_bringup_cases_are_counted():
    assert logic.bringup_failures(case("logic_bringup_fail.log")) == 3


def test_truncated_bringup_fails():
    with pytest.raises(logic.BenchError, match="no 'bringup_failures"):
        logic.bringup_failures(case("logic_bringup_truncated.log"))


def test_garbled_bringup_count_fails():
    with pytest.raises(logic.BenchError, match="not a count"):
        logic.bringup_failures(case("logic_bringup_garbled.log"))


def test_bringup_without_a_case_fails():
    with pytest.raises(logic.BenchError, match="0 verdicts on case 'failed search'"):
        logic.bringup_failures(case("logic_bringup_missing_case.log"))


def test_bringup_count_that_disagrees_with_listed_failures_fails():
    text = case("logic_bringup_pass.log").replace("CASE drift ramp: pass", "FAIL drift ramp: 1 lock drops over the ramps")
    with pytest.raises(logic.BenchError, match="lists 1"):
        logic.bringup_failures(text)


def test_missing_bringup_harness_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda tool: "/usr/bin/" + tool)
    monkeypatch.setattr(logic, "BRINGUP_HARNESS", tmp_path / "absent.cpp")
    with pytest.raises(logic.BenchError, match="missing"):
        logic.main()


def test_crashed_bringup_run_fails(monkeypatch, tmp_path):
    log = tmp_path / "bringup.log"
    with pytest.raises(logic.BenchError, match="exited with"):
        logic.run([sys.executable, "-c", "import os; print('CASE cold start: pass'); os.abort()"], log)
