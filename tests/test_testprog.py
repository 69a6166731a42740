# ==========================================================================
# test_testprog.py : known answers for the production test program
# ==========================================================================
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import testprog  # noqa: E402
from testprog import bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "testprog"


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "testprog", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def printed(text):
    return {name.strip(): float(value)
            for name, value in (line.split("=") for line in text.splitlines())}


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------
def test_gain_32_offset_plus_half_millivolt():
    result = testprog.evaluate(CASES / "readings_g32.txt", 32)
    assert result["offset_uv"] == pytest.approx(500.0, abs=0.01)
    assert result["gain"] == pytest.approx(32.0, rel=1e-9)
    assert result["gain_err_pct"] == pytest.approx(0.0, abs=1e-6)


def test_gain_8_low_offset_negative():
    result = testprog.evaluate(CASES / "readings_g8_low.txt", 8)
    assert result["offset_uv"] == pytest.approx(-1000.0, abs=0.01)
    assert result["gain"] == pytest.approx(7.96, rel=1e-9)
    assert result["gain_err_pct"] == pytest.approx(-0.5, abs=1e-6)


def test_offset_divides_by_the_gain_given():
    assert testprog.offset_from_short(1.184, 1.2, 32.0) == pytest.approx(-500e-6)
    assert testprog.offset_from_short(1.216, 1.2, 16.0) == pytest.approx(1000e-6)


def test_cli_prints_the_three_figures():
    done = run_cli(str(CASES / "readings_g8_low.txt"), "--gain", "8")
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert figures["offset_uv"] == pytest.approx(-1000.0, abs=0.01)
    assert figures["gain"] == pytest.approx(7.96, rel=1e-5)
    assert figures["gain_err_pct"] == pytest.approx(-0.5, abs=1e-4)


# --------------------------------------------------------------------------
# FORCE readings in either order
# --------------------------------------------------------------------------
def test_force_order_gives_one_gain():
    forward = testprog.gain_from_force(-0.01875, 0.6288, 0.01875, 1.8288)
    backward = testprog.gain_from_force(0.01875, 1.8288, -0.01875, 0.6288)
    assert forward == pytest.approx(32.0)
    assert backward == pytest.approx(forward, rel=1e-12)


def test_force_order_in_files():
    forward = testprog.evaluate(CASES / "readings_g32.txt", 32)
    backward = testprog.evaluate(CASES / "readings_g32_swapped.txt", 32)
    assert backward["gain"] == pytest.approx(forward["gain"], rel=1e-12)
    assert backward["offset_uv"] == pytest.approx(forward["offset_uv"], rel=1e-12)


def test_dict_readings():
    readings = testprog.read_readings(CASES / "readings_g32.txt")
    readings = {name.upper(): value for name, value in readings.items()}
    assert testprog.evaluate(readings, 32)["offset_uv"] == pytest.approx(500.0, abs=0.01)


# --------------------------------------------------------------------------
# Bad readings
# --------------------------------------------------------------------------
BAD_FILES = ["readings_garbled.txt", "readings_missing.txt", "readings_nan.txt",
             "readings_same_atest_in.txt", "readings_empty.txt", "no_such_file.txt"]


@pytest.mark.parametrize("name", BAD_FILES)
def test_bad_file_fails(name):
    with pytest.raises(testprog.ProgramError):
        testprog.evaluate(CASES / name, 32)


@pytest.mark.parametrize("name", BAD_FILES)
def test_bad_file_exits_non_zero(name):
    done = run_cli(str(CASES / name))
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("change", [{"atest_2": "1.8x"}, {"atest_1": float("inf")},
                                    {"ref_source": None}])
def test_bad_dict_fails(change):
    readings = dict(testprog.read_readings(CASES / "readings_g32.txt"))
    readings.update(change)
    with pytest.raises(testprog.ProgramError):
        testprog.evaluate(readings, 32)


def test_missing_dict_entry_fails():
    readings = dict(testprog.read_readings(CASES / "readings_g32.txt"))
    del readings["atest_short"]
    with pytest.raises(testprog.ProgramError):
        testprog.evaluate(readings, 32)


def test_unknown_gain_fails():
    with pytest.raises(testprog.ProgramError):
        testprog.evaluate(CASES / "readings_g32.txt", 12)
    assert run_cli(str(CASES / "readings_g32.txt"), "--gain", "12").returncode != 0


def test_zero_gain_fails():
    with pytest.raises(testprog.ProgramError):
        testprog.offset_from_short(1.216, 1.2, 0.0)


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------
def test_bench_known_answer():
    figures = bench.figures(CASES / "bench_good")
    assert figures["offset_uv"] == pytest.approx(550.0, abs=0.01)
    assert figures["offset_normal_uv"] == pytest.approx(500.0, abs=0.01)
    assert figures["offset_diff_uv"] == pytest.approx(50.0, abs=0.01)
    assert figures["gain_diff_pct"] == pytest.approx(0.1, abs=1e-6)
    assert figures["gain_source_diff_pct"] == pytest.approx(1.41447, abs=1e-4)


@pytest.mark.parametrize("name", ["bench_fallback", "bench_unsolved", "no_such_folder"])
def test_bench_void_run_fails(name):
    with pytest.raises(testprog.ProgramError):
        bench.figures(CASES / name)
    assert run_cli("bench", str(CASES / name)).returncode != 0
