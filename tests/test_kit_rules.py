# ==========================================================================
# test_kit_rules.py : known answers for layout/kit_rules.py
# ==========================================================================
import pathlib
import random
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "layout" / "kit_rules.py"
sys.path.insert(0, str(SCRIPT.parent))
import kit_rules  # noqa: E402

RULES = ("lu_b", "m1_wide_space", "mx_wide_space", "mx_wide10_space", "tm2_wide_space")


# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------
def tie(x, y, size=2.0):
    return {kit_rules.ACTIV: [(x, y, x + size, y + size)], kit_rules.PSD: [(x, y, x + size, y + size)]}


def nplus(x, y, width=2.0, height=2.0):
    return {kit_rules.ACTIV: [(x, y, x + width, y + height)]}


def pair(layer, x, y, wide, narrow, space, length, run=None):
    """A wide line and a second line beside it, overlapping over run."""
    run = length if run is None else run
    return {layer: [(x, y, x + wide, y + length),
                    (x + wide + space, y, x + wide + space + narrow, y + run)]}


def merge(*groups):
    shapes = {}
    for group in groups:
        for spec, boxes in group.items():
            shapes.setdefault(spec, []).extend(boxes)
    return shapes


def draw(path, shapes, top="ls_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for (number, datatype), boxes in shapes.items():
        index = layout.layer(number, datatype)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def clean(**changes):
    spacing = {"m1": 0.25, "mx": 0.25, "mx10": 0.6, "tm2": 5.0, "nplus_x": 12.0}
    spacing.update(changes)
    return merge(
        tie(0, 0),
        nplus(spacing["nplus_x"], 0),
        pair(kit_rules.METAL1, 0, 10, 0.5, 0.2, spacing["m1"], 5),
        pair(kit_rules.METAL3, 0, 20, 0.5, 0.2, spacing["mx"], 5),
        pair(kit_rules.METAL2, 0, 30, 12, 12, spacing["mx10"], 12),
        pair(kit_rules.TOPMETAL2, 0, 50, 6, 6, spacing["tm2"], 60),
    )


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = value
    return result.returncode, figures


def lu_b(tmp_path, shapes):
    layout, cell = kit_rules.load(draw(tmp_path / "lu.gds", shapes))
    return kit_rules.lu_b(layout, cell)


# --------------------------------------------------------------------------
# Whole script
# --------------------------------------------------------------------------
def test_clean_layout_passes(tmp_path):
    code, figures = run(draw(tmp_path / "clean.gds", clean()), "ls_core")
    assert code == 0
    assert figures["kit_rules"] == "pass"
    assert float(figures["lu_b_worst_um"]) == pytest.approx(12.0, abs=0.02)
    for rule in RULES:
        assert figures[f"{rule}_violations"] == "0"


@pytest.mark.parametrize("rule, change", [
    ("lu_b",            {"nplus_x": 27.0}),
    ("m1_wide_space",   {"m1": 0.21}),
    ("mx_wide_space",   {"mx": 0.23}),
    ("mx_wide10_space", {"mx10": 0.5}),
    ("tm2_wide_space",  {"tm2": 4.9}),
])
def test_one_violation_fails_and_is_named(tmp_path, rule, change):
    code, figures = run(draw(tmp_path / "bad.gds", clean(**change)))
    assert code == 1
    assert figures["kit_rules"] == "fail"
    for other in RULES:
        assert figures[f"{other}_violations"] == ("1" if other == rule else "0")


def test_missing_file_fails(tmp_path):
    code, figures = run(tmp_path / "no_such.gds")
    assert code == 2
    assert figures.get("kit_rules") == "error"


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    code, figures = run(path)
    assert code == 2
    assert "pass" not in figures.values()


def test_empty_cell_fails(tmp_path):
    code, _ = run(draw(tmp_path / "empty.gds", {}))
    assert code == 2


def test_wrong_top_cell_fails(tmp_path):
    code, _ = run(draw(tmp_path / "clean.gds", clean()), "nocell")
    assert code == 2


def test_no_argument_fails():
    code, _ = run()
    assert code == 2


# --------------------------------------------------------------------------
# LU.b distance
# --------------------------------------------------------------------------
@pytest.mark.parametrize("gap, violations", [(15.0, 0), (25.0, 1)])
def test_lu_b_straight_distance(tmp_path, gap, violations):
    worst, count, _ = lu_b(tmp_path, merge(tie(0, 0), nplus(gap, 0)))
    assert worst == pytest.approx(gap, abs=0.02)
    assert count == violations


@pytest.mark.parametrize("dx, dy, violations", [(9.0, 12.0, 0), (15.0, 20.0, 1)])
def test_lu_b_diagonal_is_euclidean(tmp_path, dx, dy, violations):
    worst, count, _ = lu_b(tmp_path, merge(tie(0, 0), nplus(dx, dy)))
    assert worst == pytest.approx((dx ** 2 + dy ** 2) ** 0.5, abs=0.05)
    assert count == violations


def test_lu_b_every_part_of_a_long_area(tmp_path):
    worst, count, _ = lu_b(tmp_path, merge(tie(0, 0), nplus(7, 0, width=25)))
    assert worst == pytest.approx(30.0, abs=0.02)
    assert count == 1


@pytest.mark.parametrize("gaps", [(15.0, 18.0), (18.0, 15.0)])
def test_lu_b_worst_of_two_areas(tmp_path, gaps):
    shapes = merge(tie(0, 0), nplus(gaps[0], 0), nplus(-gaps[1], 0))
    worst, count, areas = lu_b(tmp_path, shapes)
    assert worst == pytest.approx(18.0, abs=0.02)
    assert (count, areas) == (0, 2)


@pytest.mark.parametrize("gaps", [(15.0, 8.0), (8.0, 15.0)])
def test_lu_b_nearest_of_two_ties(tmp_path, gaps):
    shapes = merge(nplus(0, 0), tie(2 + gaps[0], 0), tie(-2 - gaps[1], 0))
    worst, _, _ = lu_b(tmp_path, shapes)
    assert worst == pytest.approx(10.0, abs=0.02)


def test_lu_b_guard_ring_hole(tmp_path):
    ring = {spec: [(-40, -40, 40, -30), (-40, 30, 40, 40), (-40, -30, -30, 30), (30, -30, 40, 30)]
            for spec in (kit_rules.ACTIV, kit_rules.PSD)}
    worst, count, _ = lu_b(tmp_path, merge(ring, nplus(-1, -1)))
    assert worst == pytest.approx(30.0, abs=0.02)
    assert count == 1


def test_lu_b_wells(tmp_path):
    well = {kit_rules.NWELL: [(40, -5, 60, 10)]}
    block = {kit_rules.PWELL_BLOCK: [(70, -5, 90, 10)]}
    pplus_in_well = tie(45, 0)
    shapes = merge(tie(0, 0), nplus(12, 0), nplus(50, 0), nplus(80, 0), well, block,
                   pplus_in_well, nplus(30, 0))
    worst, count, areas = lu_b(tmp_path, shapes)
    assert worst == pytest.approx(30.0, abs=0.02)
    assert (count, areas) == (1, 2)


def test_lu_b_no_tie_fails(tmp_path):
    worst, count, _ = lu_b(tmp_path, merge(nplus(0, 0), {kit_rules.METAL1: [(0, 0, 1, 1)]}))
    assert worst == float("inf")
    assert count == 1


# --------------------------------------------------------------------------
# Spacing thresholds
# --------------------------------------------------------------------------
@pytest.mark.parametrize("wide, run_um, space, expected", [
    (0.30, 5.0, 0.21, 0),
    (0.31, 5.0, 0.21, 1),
    (0.50, 1.0, 0.21, 0),
    (0.50, 1.1, 0.21, 1),
    (0.50, 5.0, 0.22, 0),
    (0.50, 5.0, 0.21, 1),
])
def test_m1_thresholds(tmp_path, wide, run_um, space, expected):
    shapes = pair(kit_rules.METAL1, 0, 0, wide, 0.2, space, 5.0, run=run_um)
    layout, cell = kit_rules.load(draw(tmp_path / "m1.gds", shapes))
    assert kit_rules.wide_space(layout, cell)["m1_wide"] == expected


@pytest.mark.parametrize("layer", [kit_rules.METAL2, kit_rules.METAL5])
@pytest.mark.parametrize("wide, run_um, space, expected", [
    (0.39, 5.0, 0.23, (0, 0)),
    (0.40, 5.0, 0.23, (1, 0)),
    (10.0, 12.0, 0.5, (0, 0)),
    (10.1, 10.0, 0.5, (0, 0)),
    (10.1, 10.1, 0.5, (0, 1)),
    (12.0, 12.0, 0.6, (0, 0)),
])
def test_mx_thresholds(tmp_path, layer, wide, run_um, space, expected):
    shapes = pair(layer, 0, 0, wide, 0.3, space, 12.0, run=run_um)
    layout, cell = kit_rules.load(draw(tmp_path / "mx.gds", shapes))
    counts = kit_rules.wide_space(layout, cell)
    assert (counts["mx_wide"], counts["mx_wide10"]) == expected


@pytest.mark.parametrize("wide, run_um, space, expected", [
    (5.0, 60.0, 4.9, 0),
    (5.1, 60.0, 4.9, 1),
    (6.0, 50.0, 4.9, 0),
    (6.0, 50.1, 4.9, 1),
    (6.0, 60.0, 5.0, 0),
])
def test_tm2_thresholds(tmp_path, wide, run_um, space, expected):
    shapes = pair(kit_rules.TOPMETAL2, 0, 0, wide, 2.0, space, 60.0, run=run_um)
    layout, cell = kit_rules.load(draw(tmp_path / "tm2.gds", shapes))
    assert kit_rules.wide_space(layout, cell)["tm2_wide"] == expected


@pytest.mark.parametrize("layer, rule, wide, space, length", [
    (kit_rules.METAL1,    "m1_wide",   0.5,  0.21,  5.0),
    (kit_rules.METAL4,    "mx_wide",   0.5,  0.23,  5.0),
    (kit_rules.METAL4,    "mx_wide10", 12.0, 0.5,  12.0),
    (kit_rules.TOPMETAL2, "tm2_wide",  6.0,  4.9,  60.0),
])
def test_two_wide_lines_count_once(tmp_path, layer, rule, wide, space, length):
    shapes = pair(layer, 0, 0, wide, wide, space, length)
    layout, cell = kit_rules.load(draw(tmp_path / "wide.gds", shapes))
    assert kit_rules.wide_space(layout, cell)[rule] == 1


def test_bent_lines_alone_have_no_marker(tmp_path):
    tee = [(0, 0, 5, 1), (2.4, 1, 2.6, 4)]
    ell = [(10, 0, 15, 1), (10, 1, 11, 5)]
    ring = [(20, 0, 30, 1), (20, 9, 30, 10), (20, 1, 21, 9), (29, 1, 30, 9)]
    shapes = {kit_rules.METAL1: tee + ell + ring, kit_rules.METAL2: tee + ell + ring}
    layout, cell = kit_rules.load(draw(tmp_path / "bent.gds", shapes))
    assert set(kit_rules.wide_space(layout, cell).values()) == {0}
