"""Bank layout helpers: unit counts, common centroid, mirror symmetry and refused inputs."""
import importlib.util
import math
from pathlib import Path

import gdstk
import pytest

# loaded under its own name, apart from any bench called bank
_spec = importlib.util.spec_from_file_location("bank_layout", Path(__file__).resolve().parents[1] / "layout" / "bank.py")
bank = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bank)


def test_units_per_bit():
    assert bank.bit_units() == [1, 2, 4, 8]
    assert bank.check_order() == [1, 2, 4, 8]


def test_every_centroid_at_the_centre():
    centre = bank.centroid_centre(bank.SLICE_ORDER)
    assert centre == 7.0
    for bit in range(bank.BITS):
        assert bank.bit_centroid(bank.SLICE_ORDER, bit) == centre


def test_centroid_of_a_known_order():
    # bit 1 at slices 0 and 1, bit 0 at slice 3
    assert bank.bit_centroid([1, 1, bank.DUMMY, 0], 1) == 0.5
    assert bank.bit_centroid([1, 1, bank.DUMMY, 0], 0) == 3.0
    assert bank.centroid_centre([bank.DUMMY, 1, 0, 1, bank.DUMMY]) == 2.0


def test_dummy_counts_for_no_bit():
    order = list(bank.SLICE_ORDER)
    assert bank.bit_units(order + [bank.DUMMY]) == [1, 2, 4, 8]


@pytest.mark.parametrize("order", [
    # MSB short of one unit, the dummy in its place
    [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, bank.DUMMY, bank.DUMMY],
    # LSB given a second unit
    [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3, 0],
])
def test_wrong_unit_count_refused(order):
    with pytest.raises(ValueError, match="units"):
        bank.check_order(order)


@pytest.mark.parametrize("first, second", [(0, 1), (13, 14)])
def test_off_centre_order_refused(first, second):
    # two neighbours swapped, moving the MSB up at one end and down at the other: the counts still add up, the centroids do not
    order = list(bank.SLICE_ORDER)
    order[first], order[second] = bank.SLICE_ORDER[second], bank.SLICE_ORDER[first]
    assert bank.bit_units(order) == [1, 2, 4, 8]
    with pytest.raises(ValueError, match="centroid"):
        bank.check_order(order)


def test_bit_out_of_range_refused():
    with pytest.raises(ValueError):
        bank.bit_units([0, 1, 4])


def test_missing_bit_refused():
    with pytest.raises(ValueError):
        bank.bit_centroid([0, 1, 1], 2)


def test_resistor_width_and_cut_room_refused():
    cell = gdstk.Cell("scratch")
    with pytest.raises(ValueError):
        bank.poly_resistor(cell, 0, 0, 0.5, 10, 2)
    with pytest.raises(ValueError):
        bank.cuts(cell, "via2", 0, 0, 0.3, 0.3)


def test_cut_array_known_count():
    cell = gdstk.Cell("scratch")
    # 1.0 x 0.6 um less 0.09 um each side holds two via3 across and one up
    assert bank.cuts(cell, "via3", 0, 0, 1.0, 0.6) == 2
    xs = sorted({round(p.points[:, 0].min(), 3) for p in cell.polygons})
    ys = sorted({round(p.points[:, 1].min(), 3) for p in cell.polygons})
    assert xs == [0.2, 0.6] and ys == [0.2]


def test_switch_strips_give_both_plates_five_regions():
    cell = gdstk.Cell("scratch")
    bank.draw_switch(cell, 0.0)
    drains = [p for p in cell.polygons if (p.layer, p.datatype) == bank.LAYERS["met1"] and p.points[:, 0].min() < -3.0]
    sources = [p for p in cell.polygons if (p.layer, p.datatype) == bank.LAYERS["met1"] and p.points[:, 0].max() > 3.0]
    assert len(drains) == len(sources) == 5


def layer_difference(top, side_names):
    """Area by layer where the tank_n half differs from the tank_p half reflected about x = 0.

    Shapes of the cells that sit on the axis are taken out of both halves first.
    """
    flat = top.copy("flat").flatten()
    axis = gdstk.Cell("axis_only")
    for reference in top.references:
        if reference.cell.name not in side_names:
            axis.add(gdstk.Reference(reference.cell, reference.origin, reference.rotation,
                                     reference.magnification, reference.x_reflection))
    axis.flatten()
    big = 1e4
    left_box = gdstk.rectangle((-big, -big), (0, big))
    right_box = gdstk.rectangle((0, -big), (big, big))
    areas = {}
    for layer, datatype in {(p.layer, p.datatype) for p in flat.polygons}:
        shapes = [p for p in flat.polygons if (p.layer, p.datatype) == (layer, datatype)]
        fixed = [p for p in axis.polygons if (p.layer, p.datatype) == (layer, datatype)]
        fixed = fixed + [p.copy().mirror((0, 1)) for p in fixed]
        left = gdstk.boolean(shapes, left_box, "and")
        right = gdstk.boolean(shapes, right_box, "and")
        mirrored = [p.mirror((0, 1)) for p in left]
        difference = gdstk.boolean(mirrored, right, "xor")
        if fixed:
            difference = gdstk.boolean(difference, fixed, "not")
        areas[(layer, datatype)] = sum(p.area() for p in difference)
    return areas


@pytest.fixture(scope="module")
def drawn():
    return bank.build()


def test_tank_sides_mirror(drawn):
    top = next(cell for cell in drawn.cells if cell.name == "mazik_bank")
    areas = layer_difference(top, {"mazik_bank_side"})
    assert areas, "no layers drawn"
    assert max(areas.values()) < 1e-6, {k: v for k, v in areas.items() if v >= 1e-6}


def test_unreflected_side_is_caught(drawn):
    side = next(cell for cell in drawn.cells if cell.name == "mazik_bank_side")
    top = gdstk.Cell("shifted")
    top.add(gdstk.Reference(side))
    # the tank_n side placed by a shift instead of a reflection
    top.add(gdstk.Reference(side, (2 * (bank.SPINE[1] + 1.0), 0)))
    areas = layer_difference(top, {"mazik_bank_side"})
    assert max(areas.values()) > 1.0


def test_ports_labelled_in_top_cell(drawn):
    top = next(cell for cell in drawn.cells if cell.name == "mazik_bank")
    names = {label.text for label in top.labels}
    assert names == {"tank_p", "tank_n", "vctrl", "band0", "band1", "band2", "band3", "vdd", "vss"}
    for cell in drawn.cells:
        if cell is not top:
            assert not cell.labels


def test_coordinates_on_grid(drawn):
    top = next(cell for cell in drawn.cells if cell.name == "mazik_bank")
    for polygon in top.copy("flat_grid").flatten().polygons:
        for x, y in polygon.points:
            assert math.isclose(round(x / 0.005) * 0.005, x, abs_tol=1e-6)
            assert math.isclose(round(y / 0.005) * 0.005, y, abs_tol=1e-6)
