"""tools/rules.py: LU.b and the space beside wide metal on small drawn cases."""

import importlib.util
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("rules", ROOT / "tools" / "rules.py")
rules = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rules)

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def cell_of(*shapes):
    cell = gdstk.Cell("case")
    for (layer, datatype), (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    return cell


def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03))]


def distance(*shapes):
    return rules.latchup(rules.layer_rectangles(cell_of(*shapes)))


def space(metal, width, run, *shapes):
    return rules.wide_space(rules.layer_rectangles(cell_of(*shapes)), metal, width, run)


def verdicts(*shapes):
    """Each printed check of the cell, by its name, as passed or not."""
    return {text.rsplit(":", 2)[0]: ok for ok, text in rules.check_cell(cell_of(*shapes))}


# LU.B

@pytest.mark.parametrize("gap, ok", [(19.99, True), (20.01, False)])
@pytest.mark.parametrize("side", [1, -1])
def test_latchup_at_limit(gap, ok, side):
    # the far edge of a 2 um N+ square is gap from a 1 um tie, on either side
    near, far = side * (gap - 1), side * gap
    shapes = [(ACTIV, (-1, -1, 1, 1)), *tie(min(near, far), -1, max(near, far), 1)]
    found = distance(*shapes)
    assert found[0] == pytest.approx(gap, abs=2e-3)
    assert found[1] == pytest.approx(-side, abs=0.01)
    assert verdicts(*shapes)["LU.b"] is ok


@pytest.mark.parametrize("order", [1, -1])
def test_latchup_nearest_tie_and_farthest_area(order):
    ties = [tie(12, 0, 13, 2), tie(-33, 0, -32, 2)][::order]
    found = distance((ACTIV, (0, 0, 2, 2)), *ties[0], *ties[1])
    assert found[0] == pytest.approx(12, abs=2e-3)
    areas = [(ACTIV, (-7, 0, -5, 2)), (ACTIV, (-17, 0, -15, 2))][::order]
    found = distance(*areas, *tie(0, 0, 1, 2))
    assert found[0] == pytest.approx(17, abs=2e-3)
    assert found[1] == pytest.approx(-17, abs=0.01)


def test_latchup_layers():
    assert distance(*tie(0, 0, 1, 1)) is None
    assert distance((ACTIV, (0, 0, 1, 1)), (NWELL, (-1, -1, 2, 2)), *tie(40, 0, 41, 1)) is None
    assert distance((ACTIV, (0, 0, 1, 1)))[0] == float("inf")
    assert distance((ACTIV, (0, 0, 1, 1)), *tie(30, 0, 31, 1), (NWELL, (29, -1, 32, 2)))[0] == float("inf")


# WIDE METAL

@pytest.mark.parametrize("metal, layer, width, limit", [("Metal1", METAL1, 0.3, 0.22), ("Metal2", METAL2, 0.39, 0.24)])
@pytest.mark.parametrize("step, ok", [(-0.01, False), (0.01, True)])
@pytest.mark.parametrize("side", [1, -1])
def test_wide_space_at_limit(metal, layer, width, limit, step, ok, side):
    gap = round(limit + step, 3)
    line = width + 0.05
    neighbour = (0, line + gap, 2, line + gap + 0.2) if side == 1 else (0, -gap - 0.2, 2, -gap)
    shapes = [(layer, (-2, 0, 4, line)), (layer, neighbour)]
    assert space(metal, width, 1.0, *shapes)[0] == pytest.approx(gap)
    assert verdicts(*shapes)[f"{metal} wider than {width:g} um, run above 1 um"] is ok


def test_wide_space_width_and_run_thresholds():
    beside = (METAL1, (0, 0.5, 2, 0.7))
    assert isinstance(space("Metal1", 0.3, 1.0, (METAL1, (0, 0, 3, 0.3)), beside), str)
    assert space("Metal1", 0.3, 1.0, (METAL1, (0, 0, 3, 0.305)), beside)[0] == pytest.approx(0.195)
    for neighbour in ((-2, 0.6, 1.0, 0.8), (2.0, 0.6, 5, 0.8)):
        assert isinstance(space("Metal1", 0.3, 1.0, (METAL1, (0, 0, 3, 0.4)), (METAL1, neighbour)), str)
    assert space("Metal1", 0.3, 1.0, (METAL1, (0, 0, 3, 0.4)), (METAL1, (0, 0.6, 1.005, 0.8)))[0] == pytest.approx(0.2)
    vertical = space("Metal1", 0.3, 1.0, (METAL1, (0, 0, 0.4, 3)), (METAL1, (0.61, 0, 0.8, 2)))
    assert vertical == pytest.approx((0.21, 0.505, 1.0))


@pytest.mark.parametrize("order", [1, -1])
def test_wide_space_least_of_two_gaps(order):
    gaps = [0.5, 0.3][::order]
    shapes = [(METAL2, (0, 0, 5, 1)), (METAL2, (0, 1 + gaps[0], 2, 1.5 + gaps[0])),
              (METAL2, (3, 1 + gaps[1], 5, 1.5 + gaps[1])), (METAL2, (0, -0.9, 5, -0.4))]
    for shapes_in_order in (shapes, shapes[::-1]):
        found = space("Metal2", 0.39, 1.0, *shapes_in_order)
        assert found == pytest.approx((0.3, 4 if order == 1 else 1, 1.15))


@pytest.mark.parametrize("gap, ok", [(0.55, False), (0.65, True)])
def test_very_wide_class(gap, ok):
    shapes = [(METAL3, (0, 0, 20, 10.5)), (METAL3, (2, 10.5 + gap, 14, 11 + gap))]
    assert space("Metal3", 10, 10, *shapes)[0] == pytest.approx(gap)
    found = verdicts(*shapes)
    assert found["Metal3 wider than 10 um, run above 10 um"] is ok
    assert found["Metal3 wider than 0.39 um, run above 1 um"] is True
    short = rules.layer_rectangles(cell_of(shapes[0], (METAL3, (2, 10.5 + gap, 12, 11 + gap))))
    assert isinstance(rules.wide_space(short, "Metal3", 10, 10), str)
    narrow = rules.layer_rectangles(cell_of((METAL3, (0, 0, 20, 10)), shapes[1]))
    assert isinstance(rules.wide_space(narrow, "Metal3", 10, 10), str)


@pytest.mark.parametrize("gap, ok", [(4.9, False), (5.1, True)])
def test_topmetal2(gap, ok):
    shapes = [(TOPMETAL2, (0, 0, 5.5, 60)), (TOPMETAL2, (5.5 + gap, 2, 7.5 + gap, 57))]
    assert space("TopMetal2", 5, 50, *shapes)[0] == pytest.approx(gap)
    assert verdicts(*shapes)["TopMetal2 wider than 5 um, run above 50 um"] is ok


def test_ring_measures_its_hole():
    ring = gdstk.boolean(gdstk.rectangle((0, 0), (10, 10)), gdstk.rectangle((3, 3), (7, 7)), "not", layer=10)
    cell = gdstk.Cell("ring")
    cell.add(*ring)
    assert rules.wide_space(rules.layer_rectangles(cell), "Metal2", 0.39, 1.0)[0] == pytest.approx(4)


# FILES

def write(tmp_path, cell, name="case.gds"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(tmp_path / name)
    return str(tmp_path / name)


def test_files(tmp_path, capsys):
    good = write(tmp_path, cell_of((METAL2, (0, 0, 5, 1)), (METAL2, (0, 1.5, 5, 2))))
    assert rules.main([good]) == 0
    assert "least space 0.500 um at (2.500, 1.250)" in capsys.readouterr().out

    bad = write(tmp_path, cell_of((METAL2, (0, 0, 5, 1)), (METAL2, (0, 1.2, 5, 2))), "bad.gds")
    assert rules.main([good, bad]) == 1

    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(Path(good).read_bytes()[:60])
    assert rules.main([str(garbled)]) != 0
    assert rules.main([str(tmp_path / "missing.gds")]) != 0

    slanted = gdstk.Cell("slanted")
    slanted.add(gdstk.Polygon([(0, 0), (5, 0), (6, 1), (0, 1)], layer=8))
    assert rules.main([write(tmp_path, slanted, "slanted.gds")]) != 0
    assert rules.main([write(tmp_path, gdstk.Cell("empty"), "empty.gds")]) != 0
