# ==========================================================================
# test_crossings.py : deck rewrite, limits and verdicts of the crossings
# ==========================================================================
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "crossings"
RES_LINE = ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs\n"
CAP_LINE = ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs\n"


# --------------------------------------------------------------------------
# Library rewrite
# --------------------------------------------------------------------------
def test_passives_switched_once():
    deck = (CASES / "run.sp").read_text()
    switched = crossings.switch_passives(deck, "res_bcs", "cap_bcs")
    assert "cornerRES.lib res_bcs\n" in switched
    assert "cornerCAP.lib cap_bcs\n" in switched
    assert "res_wcs" not in switched and "cap_wcs" not in switched
    assert "cornerHBT.lib hbt_wcs\n" in switched
    assert "cornerMOShv.lib mos_ss\n" in switched
    changed = [pair for pair in zip(deck.splitlines(), switched.splitlines()) if pair[0] != pair[1]]
    assert len(changed) == 2
    assert len(switched.splitlines()) == len(deck.splitlines())


def test_sections_go_where_named():
    deck = (CASES / "run.sp").read_text()
    switched = crossings.switch_passives(deck, "res_typ", "cap_bcs")
    assert "cornerRES.lib res_typ\n" in switched
    assert "cornerCAP.lib cap_bcs\n" in switched


@pytest.mark.parametrize("line", [RES_LINE, CAP_LINE])
def test_missing_library_line_fails(line):
    deck = (CASES / "run.sp").read_text()
    assert line in deck
    with pytest.raises(crossings.CrossingError, match="0 .lib lines"):
        crossings.switch_passives(deck.replace(line, ""), "res_bcs", "cap_bcs")


@pytest.mark.parametrize("line", [RES_LINE, CAP_LINE])
def test_doubled_library_line_fails(line):
    deck = (CASES / "run.sp").read_text()
    with pytest.raises(crossings.CrossingError, match="2 .lib lines"):
        crossings.switch_passives(deck.replace(line, line + line), "res_bcs", "cap_bcs")


# --------------------------------------------------------------------------
# Limits
# --------------------------------------------------------------------------
def test_limits_read_with_include():
    limits = crossings.read_limits(crossings.load_config("tests/cases/crossings/limits.toml"))
    assert limits["stability.pm_deg"] == crossings.Limit(55, None, "")
    assert limits["noise.rppd_noise_ratio"] == crossings.Limit(0.9, 1.1, "")
    assert limits["gain.gain_err_pct"] == crossings.Limit(None, 0.5, "%")


def test_missing_config_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.load_config("tests/cases/crossings/no_such_file.toml")


def test_crossing_temperature():
    corners = crossings.read_corners(crossings.load_config("tests/cases/crossings/limits.toml"))
    cold = crossings.Crossing("cold", "", "ss_cold", at=("vdd=3.6",))
    hot = crossings.Crossing("hot", "", "ss_cold", at=("temp=125",))
    assert crossings.corner_temp(cold, corners) == -40.0
    assert crossings.corner_temp(hot, corners) == 125.0
    with pytest.raises(crossings.CrossingError):
        crossings.corner_temp(crossings.Crossing("x", "", "nokit_corner"), corners)


@pytest.mark.parametrize("value, result", [(54.9, "missed"), (55.0, "met"), (71.2, "met")])
def test_lone_min(value, result):
    assert crossings.judge(value, crossings.Limit(low=55)) == result


@pytest.mark.parametrize("value, result", [(1.01, "missed"), (1.0, "met"), (0.5, "met"), (0.0, "met"),
                                           (-0.2, "missed")])
def test_lone_max(value, result):
    assert crossings.judge(value, crossings.Limit(high=1.0)) == result


@pytest.mark.parametrize("value, result", [(0.89, "missed"), (0.9, "met"), (1.1, "met"), (1.11, "missed"),
                                           (2.0, "missed")])
def test_range(value, result):
    assert crossings.judge(value, crossings.Limit(low=0.9, high=1.1)) == result


def test_limit_text():
    assert crossings.limit_text(crossings.Limit(low=55, unit="deg")) == "≥ 55 deg"
    assert crossings.limit_text(crossings.Limit(high=1.0, unit="%")) == "≤ 1 %"
    assert crossings.limit_text(crossings.Limit(0.9, 1.1)) == "0.9 to 1.1"
    assert crossings.limit_text(None) == "-"


# --------------------------------------------------------------------------
# Logs and verdicts
# --------------------------------------------------------------------------
def test_good_log_passes():
    assert crossings.log_failure((CASES / "run_good.log").read_text()) is None


@pytest.mark.parametrize("name, reason", [("run_fallback.log", "fallback"),
                                          ("run_error.log", "Timestep too small"),
                                          ("run_no_analysis.log", "no analysis")])
def test_bad_log_fails(name, reason):
    assert reason in crossings.log_failure((CASES / name).read_text())


def test_empty_log_fails():
    assert crossings.log_failure("\n") == "run.log is empty"


def test_post_figures_read():
    figures = crossings.read_figures((CASES / "post_good.log").read_text())
    assert figures == {"pm_deg": 71.2, "fc_khz": 812.5, "pm_tbus_deg": 66.4, "fc_tbus_khz": 640.1}


@pytest.mark.parametrize("name", ["post_nan.log", "post_error.log"])
def test_bad_post_fails(name):
    with pytest.raises(crossings.CrossingError):
        crossings.read_figures((CASES / name).read_text())


def test_signoff_verdicts():
    verdicts = crossings.signoff_verdicts((CASES / "signoff_sim.txt").read_text(), crossings.BENCHES)
    assert crossings.verdict_failure(verdicts["op"]) is None
    assert crossings.verdict_failure(verdicts["stability"]) is None
    assert "Timestep too small" in crossings.verdict_failure(verdicts["system"])
    assert "none" in crossings.verdict_failure(verdicts["gain"])
    assert "startup" not in verdicts
    assert "no result" in crossings.verdict_failure(verdicts.get("startup"))


# --------------------------------------------------------------------------
# Runs and table
# --------------------------------------------------------------------------
CROSSING = crossings.Crossing("ss_passives_bcs", "", "ss_cold", passives=("res_bcs", "cap_bcs"))


def make_folder(out, run_log, post_log):
    folder = out / CROSSING.name / "spec" / "stability" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text((CASES / "run.sp").read_text())
    (folder / "cells.spice").write_text("* cells\n")
    (folder / "run.log").write_text((CASES / run_log).read_text())
    (folder / "post.log").write_text((CASES / post_log).read_text())
    return folder


def test_signoff_run_read(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    make_folder(tmp_path, "run_good.log", "post_good.log")
    run = crossings.judge_signoff_run(CROSSING, "stability", "pm_deg=71.2, fc_khz=812.5")
    assert run.failure is None
    assert run.figures["pm_deg"] == 71.2


@pytest.mark.parametrize("run_log, post_log, reason", [("run_fallback.log", "post_good.log", "fallback"),
                                                       ("run_good.log", "post_error.log", "no figure")])
def test_signoff_run_fails(tmp_path, monkeypatch, run_log, post_log, reason):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    make_folder(tmp_path, run_log, post_log)
    run = crossings.judge_signoff_run(CROSSING, "stability", "pm_deg=71.2, fc_khz=812.5")
    assert reason in run.failure
    assert run.figures == {}


def test_missing_run_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    run = crossings.judge_signoff_run(CROSSING, "stability", "pm_deg=71.2")
    assert "0 run folders" in run.failure


def fake_tools(post_code):
    def run(command, cwd=None, stdout=None, **options):
        if "ngspice" in command:
            stdout.write((CASES / "run_good.log").read_text())
        else:
            stdout.write((CASES / ("post_good.log" if post_code == 0 else "post_error.log")).read_text())
        return subprocess.CompletedProcess(command, 0 if "ngspice" in command else post_code)
    return run


def add_spiceinit(out):
    folder = out / CROSSING.name / "spice"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")


def test_rerun_switches_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    monkeypatch.setattr(crossings.subprocess, "run", fake_tools(0))
    folder = make_folder(tmp_path, "run_good.log", "post_good.log")
    add_spiceinit(tmp_path)
    run = crossings.rerun(CROSSING, "stability", {"post": "true"}, -40.0, "pm_deg=1")
    assert run.failure is None
    assert run.figures["pm_tbus_deg"] == 66.4
    assert "cornerRES.lib res_bcs" in (folder / "run.sp").read_text()
    assert "cornerRES.lib res_wcs" in (folder / "base" / "run.sp").read_text()
    assert (folder / "base" / "post.log").is_file()


def test_rerun_post_failure_reads_failed(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    monkeypatch.setattr(crossings.subprocess, "run", fake_tools(1))
    make_folder(tmp_path, "run_good.log", "post_good.log")
    add_spiceinit(tmp_path)
    run = crossings.rerun(CROSSING, "stability", {"post": "false"}, -40.0, "pm_deg=1")
    assert run.failure.startswith("the post exited with 1")
    assert run.figures == {}


def test_rerun_without_one_thread_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    monkeypatch.setattr(crossings.subprocess, "run", fake_tools(0))
    make_folder(tmp_path, "run_good.log", "post_good.log")
    run = crossings.rerun(CROSSING, "stability", {"post": "true"}, -40.0, "pm_deg=1")
    assert "one thread" in run.failure


def test_table_marks_failed_and_missed():
    runs = [crossings.Run("ss_hot", "stability", {"pm_deg": 54.0, "fc_khz": 800.0}),
            crossings.Run("ss_hot", "gain", {"gain_err_pct": 0.4}),
            crossings.Run("ss_hot", "system", failure="ngspice: Timestep too small")]
    limits = {"stability.pm_deg": crossings.Limit(low=55, unit="deg"),
              "gain.gain_err_pct": crossings.Limit(high=1.0, unit="%")}
    rows = crossings.table_rows(runs, limits)
    assert rows[0] == ("ss_hot", "stability", "pm_deg", "54", "≥ 55 deg", "missed")
    assert rows[1][5] == "no limit"
    assert rows[2][5] == "met"
    assert rows[3][5] == "failed: ngspice: Timestep too small"
    assert [crossings.is_bad(row) for row in rows] == [True, False, False, True]
    text = crossings.markdown(rows, [crossings.CROSSINGS[2]])
    assert "| ss_hot | system | - | - | - | failed: ngspice: Timestep too small |" in text
    assert "2 failed or missed" in text
