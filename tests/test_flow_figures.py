# ==========================================================================
# test_flow_figures.py : known answers for the flow's figures
# ==========================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "flow"))
import figures  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def run(capsys, folder, log=None, drc=None):
    folder = CASES / folder
    log = log or folder / "route.log"
    drc = drc or folder / "route_drc.rpt"
    status = figures.main(["figures.py", str(folder), str(log), str(drc)])
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return status, printed


# --------------------------------------------------------------------------
# Worst over the corners
# --------------------------------------------------------------------------
def test_clean_run():
    corners, setup, hold = figures.worst_slack(CASES / "clean")
    assert corners["slow"] == (29.1396, 0.2877)
    assert corners["fast"] == (29.6492, 0.1199)
    assert setup == 29.1396
    assert hold == 0.1199


def test_worst_taken_from_either_corner():
    corners, setup, hold = figures.worst_slack(CASES / "swapped")
    assert corners["slow"] == (31.25, 0.04)
    assert corners["fast"] == (12.5, 0.3)
    assert setup == 12.5
    assert hold == 0.04


def test_printed_figures(capsys):
    status, printed = run(capsys, "clean")
    assert status == 0
    assert printed["setup_slack_ns"] == 29.1396
    assert printed["hold_slack_ns"] == 0.1199
    assert printed["route_violations"] == 0


def test_negative_slack_printed_as_is(capsys):
    status, printed = run(capsys, "negative")
    assert status == 0
    assert printed["setup_slack_ns"] == -1.25
    assert printed["hold_slack_ns"] == -0.0312
    assert printed["hold_slack_slow_ns"] == -0.0312
    assert printed["setup_slack_fast_ns"] == -1.25
    assert printed["route_violations"] == 12


# --------------------------------------------------------------------------
# Routing
# --------------------------------------------------------------------------
def test_last_count_is_taken():
    assert figures.route_violations(CASES / "clean" / "route.log",
                                    CASES / "clean" / "route_drc.rpt") == 0
    assert figures.route_violations(CASES / "negative" / "route.log",
                                    CASES / "negative" / "route_drc.rpt") == 12


BAD_ROUTES = [
    ("bad/route_unfinished.log", "clean/route_drc.rpt"),
    ("bad/route_no_count.log", "clean/route_drc.rpt"),
    ("negative/route.log", "bad/route_drc_empty.rpt"),
    ("clean/route.log", "negative/route_drc.rpt"),
    ("bad/no_such.log", "clean/route_drc.rpt"),
    ("clean/route.log", "bad/no_such.rpt"),
]


@pytest.mark.parametrize("log, drc", BAD_ROUTES)
def test_bad_route_fails(log, drc):
    with pytest.raises(figures.FigureError):
        figures.route_violations(CASES / log, CASES / drc)


# --------------------------------------------------------------------------
# Missing or garbled timing
# --------------------------------------------------------------------------
BAD_TIMING = ["missing_fast", "garbled", "wrong_corner", "no_path", "nan", "no_hold",
              "unconstrained", "no_endpoints", "no_such_folder"]


@pytest.mark.parametrize("case", BAD_TIMING)
def test_bad_timing_fails(case):
    with pytest.raises(figures.FigureError):
        figures.worst_slack(CASES / "bad" / case)


@pytest.mark.parametrize("case", BAD_TIMING)
def test_bad_timing_prints_nothing(capsys, case):
    status = figures.main(["figures.py", str(CASES / "bad" / case),
                           str(CASES / "clean" / "route.log"),
                           str(CASES / "clean" / "route_drc.rpt")])
    assert status == 1
    assert capsys.readouterr().out == ""
