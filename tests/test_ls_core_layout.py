# ==========================================================================
# test_ls_core_layout.py : known answers for layout/ls_core.py
# ==========================================================================
import pathlib
import re
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import ls_core  # noqa: E402


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ls_core")
    gds = folder / "ls_core.gds"
    ls_core.build(gds)
    layout = db.Layout()
    layout.read(str(gds))
    return folder, gds, layout


# --------------------------------------------------------------------------
# Schematic reading
# --------------------------------------------------------------------------
def test_ladders_of_the_schematic():
    strips = ls_core.read_ladders(ls_core.SCHEMATIC)
    assert sum(name.startswith("XRP") for name in strips) == 34
    assert sum(name.startswith("XRN") for name in strips) == 34
    assert sum(name.startswith("XRD") for name in strips) == 4
    for k in range(1, 35):
        assert strips[f"XRP{k:02d}"][2] == strips[f"XRN{k:02d}"][2]
    assert strips["XRP01"][:2] == ("LP", "tp32")
    assert strips["XRN34"][1] == "OUT"


def test_off_grid_length_fails():
    with pytest.raises(ValueError, match="off the"):
        ls_core.read_ladders(CASES / "ladder_off_grid.spice")


def test_incomplete_ladder_fails():
    with pytest.raises(ValueError, match="XRN02"):
        ls_core.read_ladders(CASES / "ladder_short.spice")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        ls_core.read_ladders(tmp_path / "none.spice")


# --------------------------------------------------------------------------
# Order of the strips along the row
# --------------------------------------------------------------------------
def test_positions_fill_the_row_once():
    assert sorted(ls_core.ladder_position(k) for k in range(1, 35)) == list(range(34))


def test_input_strips_alternate_about_the_centre():
    places = [ls_core.ladder_position(k) for k in range(1, 8)]
    assert places == [16, 17, 15, 18, 14, 19, 13]
    assert all((place < 16.5) == (k % 2 == 1) for k, place in enumerate(places, 1))


def test_one_crossing_link_outside_the_centre():
    jumps = [(k, abs(ls_core.ladder_position(k + 1) - ls_core.ladder_position(k))) for k in range(7, 34)]
    assert [k for k, jump in jumps if jump > 1] == [20]
    assert dict(jumps)[20] == 20


# --------------------------------------------------------------------------
# The drawn cell
# --------------------------------------------------------------------------
def test_ports_are_the_schematic_ports(built):
    _, _, layout = built
    top = layout.top_cell()
    texts = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.add(shape.text.string)
    header = re.search(r"^\.subckt ls_core (.*)$", ls_core.SCHEMATIC.read_text(), re.M).group(1)
    assert texts == set(header.split())


def test_strip_lengths_are_the_schematic_lengths(built):
    _, _, layout = built
    cells = [layout.cell(inst.cell_index) for inst in layout.top_cell().each_inst()]
    drawn = sorted(round(float(cell.pcell_parameters_by_name()["l"].rstrip("u")), 3) for cell in cells
                   if cell.is_pcell_variant() and cell.pcell_declaration().name() == "rppd")
    assert len(drawn) == 72
    wanted = sorted(round(value[2], 3) for value in ls_core.read_ladders(ls_core.SCHEMATIC).values())
    assert drawn == wanted


def test_picture_is_small_and_tagged(built, tmp_path):
    _, gds, _ = built
    png = tmp_path / "core.png"
    ls_core.picture(gds, png, size=400)
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert b"layout/ls_core.py" in data[:200]
    assert len(data) < 300_000
