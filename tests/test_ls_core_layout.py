# ==========================================================================
# test_ls_core_layout.py : known answers for the ladders and ls_core.py
# ==========================================================================
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path[:0] = [str(ROOT / "layout"), str(ROOT / "scripts")]
import gen_ladder  # noqa: E402
import ls_core  # noqa: E402

GROUP_LENGTH = 69.970


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ls_core")
    gds = folder / "ls_core.gds"
    canvas, router = ls_core.build(gds)
    layout = db.Layout()
    layout.read(str(gds))
    return folder, gds, layout, router


def series_order():
    """Stems of a ladder from its input to its far end."""
    return ls_core.GROUP + [f"{k:02d}" for k in range(2, 35)] + ["B"]


# --------------------------------------------------------------------------
# Ladder generator
# --------------------------------------------------------------------------
def test_generated_section_is_current():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_ladder.py"), "--check"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout
    assert "current" in result.stdout


def test_tap_fractions_are_exact():
    fractions = gen_ladder.tap_fractions(gen_ladder.section())
    assert len(fractions) == 8
    for (side, gain), fraction in fractions.items():
        assert fraction == pytest.approx(1.0 / (gain + 1), rel=1e-4), (side, gain)
    assert gen_ladder.fraction_errors(gen_ladder.section()) == []


def test_group_is_one_unit_less_the_switch():
    group = [item for item in gen_ladder.resistors(gen_ladder.section()) if item[0].startswith("XRP01")]
    assert len(group) == 9
    voltages = gen_ladder.node_voltages(group + [("known", "tp32", "top", 10_000.0)],
                                        {"LP": 0.0, "top": 1.0})
    ohm = 10_000.0 * voltages["tp32"] / (1.0 - voltages["tp32"])
    assert ohm == pytest.approx(gen_ladder.unit_ohm() - gen_ladder.SWITCH_OHM, abs=0.5)


def test_balance_strip_is_one_kohm():
    strips = {item[0]: item[3] for item in gen_ladder.resistors(gen_ladder.section())}
    assert strips["XRNB"] == pytest.approx(1000.0, abs=0.5)
    assert strips["XRP34"] == pytest.approx(strips["XRN34"])
    assert strips["XRP34"] == pytest.approx(0.4 * gen_ladder.unit_ohm() - 1000.0, abs=0.5)


def test_tap_one_strip_late_fails():
    text = gen_ladder.section()
    text = text.replace("XRN04 n3     tn8 ", "XRN04 n3     n4  ")
    text = text.replace("XRN05 tn8    n5 ", "XRN05 n4     tn8")
    text = text.replace("XRN06 n5     n6 ", "XRN06 tn8    n6 ")
    errors = gen_ladder.fraction_errors(text)
    assert len(errors) == 1
    assert errors[0].startswith("ladder N gain 8") and "+27.27" in errors[0]


def test_missing_balance_strip_fails():
    text = gen_ladder.section()
    text = re.sub(r"^XRNB .*\n", "", text, flags=re.M).replace("XRN34 n33    n34 ", "XRN34 n33    OUT ")
    errors = gen_ladder.fraction_errors(text)
    assert [error.split(":")[0] for error in errors] == [f"ladder N gain {gain}" for gain in (4, 8, 16, 32)]
    assert all("+0.33" in error for error in errors)


def test_missing_tap_fails():
    text = gen_ladder.section().replace("tn16", "tn15")
    with pytest.raises(ValueError, match="no tap tn16"):
        gen_ladder.tap_fractions(text)


def test_floating_node_fails():
    with pytest.raises(ValueError, match="floats"):
        gen_ladder.node_voltages([("a", "x", "y", 1.0), ("b", "z", "w", 1.0)], {"x": 0.0, "y": 1.0})


# --------------------------------------------------------------------------
# Schematic reading
# --------------------------------------------------------------------------
def test_ladders_of_the_schematic():
    strips = ls_core.read_ladders(ls_core.SCHEMATIC)
    assert sum(name.startswith("XRP") for name in strips) == 42
    assert sum(name.startswith("XRN") for name in strips) == 43
    assert sum(name.startswith("XRD") for name in strips) == 5
    for stem in ls_core.STEMS:
        assert strips[f"XRP{stem}"][2] == strips[f"XRN{stem}"][2]
    assert strips["XRNB"][2] == strips["XRDB"][2] == 7.465
    assert strips["XRP34"][1] == "REF"
    assert strips["XRNB"][1] == "OUT"


def test_input_groups_are_three_strings_of_three():
    strips = ls_core.read_ladders(ls_core.SCHEMATIC)
    for side, start, tap in (("P", "LP", "tp32"), ("N", "LN", "tn32")):
        for string in "ABC":
            node = start
            for place in (1, 2, 3):
                node_a, node_b, length = strips[f"XR{side}01{string}{place}"]
                assert node_a == node and length == GROUP_LENGTH
                node = node_b
            assert node == tap


def test_lead_caps_of_the_schematic():
    assert ls_core.read_lead_caps(ls_core.SCHEMATIC) == (22.0, 22.0)


def test_unequal_lead_caps_fail():
    with pytest.raises(ValueError, match="unequal"):
        ls_core.read_lead_caps(CASES / "ladder_caps_unequal.spice")


def test_off_grid_length_fails():
    with pytest.raises(ValueError, match="off the"):
        ls_core.read_ladders(CASES / "ladder_off_grid.spice")


def test_incomplete_ladder_fails():
    with pytest.raises(ValueError, match=r"\['XRN02', 'XRN03'"):
        ls_core.read_ladders(CASES / "ladder_short.spice")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        ls_core.read_ladders(tmp_path / "none.spice")


# --------------------------------------------------------------------------
# Order of the strips along the row
# --------------------------------------------------------------------------
def test_positions_fill_the_row_once():
    assert sorted(ls_core.ladder_position(stem) for stem in series_order()) == list(range(43))


def test_group_sits_about_the_centre():
    places = sorted(ls_core.ladder_position(stem) for stem in ls_core.GROUP)
    assert places == list(range(17, 26))
    assert sum(places) / 9 == ls_core.CENTRE_PLACE == 21


def test_tap32_strips_are_neighbours():
    places = [ls_core.ladder_position(stem) for stem in ("01A3", "01B3", "01C3", "02")]
    assert places == [23, 24, 25, 26]


def test_input_strips_alternate_about_the_centre():
    places = [ls_core.ladder_position(f"{k:02d}") for k in range(2, 8)]
    assert places == [26, 16, 27, 15, 28, 14]
    assert all((place < 21) == (k % 2 == 1) for k, place in enumerate(places, 2))


def test_one_crossing_link_outside_the_centre():
    order = series_order()[series_order().index("07"):]
    jumps = [(stem, abs(ls_core.ladder_position(after) - ls_core.ladder_position(stem)))
             for stem, after in zip(order, order[1:])]
    assert [(stem, jump) for stem, jump in jumps if jump > 1] == [("21", 29)]


def test_balance_strip_ends_the_row():
    assert ls_core.ladder_position("B") == 42
    assert ls_core.ladder_position("34") == 41


# --------------------------------------------------------------------------
# The drawn cell
# --------------------------------------------------------------------------
def test_ports_are_the_schematic_ports(built):
    _, _, layout, _ = built
    top = layout.top_cell()
    texts = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.add(shape.text.string)
    header = re.search(r"^\.subckt ls_core (.*)$", ls_core.SCHEMATIC.read_text(), re.M).group(1)
    assert texts == set(header.split())


def test_strip_lengths_are_the_schematic_lengths(built):
    _, _, layout, _ = built
    cells = [layout.cell(inst.cell_index) for inst in layout.top_cell().each_inst()]
    drawn = sorted(round(float(cell.pcell_parameters_by_name()["l"].rstrip("u")), 3) for cell in cells
                   if cell.is_pcell_variant() and cell.pcell_declaration().name() == "rppd")
    assert len(drawn) == 90
    wanted = sorted(round(value[2], 3) for value in ls_core.read_ladders(ls_core.SCHEMATIC).values())
    assert drawn == wanted


def test_ladder_n_sits_one_pitch_right_of_ladder_p(built):
    _, _, _, router = built
    row = next(row for row in router.rows if row.name == "ladder")
    x = {device.name: device.x for device in row.devices}
    assert len(x) == 90
    assert sorted(round(value / ls_core.STRIP_PITCH, 6) for value in x.values()) == list(range(90))
    for stem in ls_core.STEMS:
        assert x[f"XRN{stem}"] - x[f"XRP{stem}"] == pytest.approx(ls_core.STRIP_PITCH)
    assert x["XRNB"] - x["XRDB"] == pytest.approx(ls_core.STRIP_PITCH)


def test_inner_ladder_nodes_stay_in_one_channel(built):
    _, _, _, router = built
    row = next(row for row in router.rows if row.name == "ladder")
    sides = {}
    for side in ("dn", "up"):
        for _, net, _, _, _ in row.pins(side):
            sides.setdefault(net, set()).add(side)
    inner = [net for net in sides if re.fullmatch(r"[pn]\d+|[pn]01[abc]\d", net)]
    assert len(inner) == 2 * 6 + 29 + 30      # group, then p3 to p33 and n3 to n34 less the taps
    assert all(len(sides[net]) == 1 for net in inner)
    assert sides["tp32"] == sides["tn32"] == {"up"}


def test_picture_is_small_and_tagged(built, tmp_path):
    _, gds, _, _ = built
    png = tmp_path / "core.png"
    ls_core.picture(gds, png, size=400)
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert b"layout/ls_core.py" in data[:200]
    assert len(data) < 300_000
