# ==========================================================================
# test_logic_bench.py : result reading of the controller's logic bench
# ==========================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "ctrl"))
import run_logic  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "logic"
CHECKS = r"ls_ctrl_tb: (\d+) checks"


def case(name):
    return (CASES / name).read_text()


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------
def test_failures_read():
    text = case("bench_failed.log")
    assert run_logic.read_figure(text, "failures") == 14
    assert run_logic.read_count(text, CHECKS) == 43374


def test_reset_unknown_read():
    text = case("reset_good.log")
    assert run_logic.read_figure(text, "reset_unknown") == 4
    assert run_logic.read_count(text, r"ls_ctrl_reset_tb: (\d+) looks") == 20


# --------------------------------------------------------------------------
# Logs that must fail
# --------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["bench_cut.log", "bench_garbled.log", "bench_twice.log"])
def test_bad_figure_fails(name):
    with pytest.raises(run_logic.LogicBenchError):
        run_logic.read_figure(case(name), "failures")


@pytest.mark.parametrize("name", ["bench_cut.log", "bench_no_checks.log"])
def test_no_checks_fails(name):
    with pytest.raises(run_logic.LogicBenchError):
        run_logic.read_count(case(name), CHECKS)


def test_other_figure_not_taken():
    with pytest.raises(run_logic.LogicBenchError):
        run_logic.read_figure(case("reset_good.log"), "failures")


# --------------------------------------------------------------------------
# Whole runner
# --------------------------------------------------------------------------
def test_compile_error_exits_nonzero(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "ls_ctrl.sv"
    broken.write_text("module ls_ctrl (input logic GAIN1;\nendmodule\n")
    monkeypatch.setattr(run_logic, "RTL", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert run_logic.main() != 0
    assert "failures =" not in capsys.readouterr().out
