import math

import klayout.db as db
import pytest

from posboost.primitives.mim import cap_mim_m3_1, mim_array
from posboost.primitives.rings import nwell_ring, ptap_ring
from posboost.primitives.route import minimum_stack, rect, stack
from posboost.tech import LAYERS


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def area(cell, name):
    index = cell.layout().find_layer(*LAYERS[name])
    return db.Region(cell.begin_shapes_rec(index)).merged().area()


def test_mim_unit_draws_its_size(layout):
    drawn = cap_mim_m3_1(layout, 10, 10)
    assert area(drawn.cell, "capm") == 10000 * 10000
    assert drawn.ports["T"][0] == "met4" and drawn.ports["B"][0] == "met3"


@pytest.mark.parametrize("side", [0.995, 0.5])
def test_mim_refuses_under_capm1(layout, side):
    with pytest.raises(ValueError, match=r"w = .* capm.1"):
        cap_mim_m3_1(layout, side, 5)


def test_mim_accepts_capm1_exactly(layout):
    assert area(cap_mim_m3_1(layout, 1, 1).cell, "capm") == 1000 * 1000


@pytest.mark.parametrize("bad", [1.002, math.nan, "5", None])
def test_mim_refuses_bad_side(layout, bad):
    with pytest.raises(ValueError, match="l = "):
        cap_mim_m3_1(layout, 5, bad)


def test_mim_refuses_aspect_past_limit(layout):
    cap_mim_m3_1(layout, 20, 1)
    with pytest.raises(ValueError, match="aspect"):
        cap_mim_m3_1(layout, 20.005, 1)


def test_mim_array_has_a_ring_of_dummies(layout):
    drawn = mim_array(layout, 5, 5, 2, 3)
    assert drawn.device["active"] == 6
    assert drawn.device["dummies"] == 4 * 5 - 6
    assert area(drawn.cell, "capm") == 20 * 5000 * 5000


@pytest.mark.parametrize("columns, rows", [(0, 2), (2, 0), (1.5, 2), (True, 2)])
def test_mim_array_refuses_bad_counts(layout, columns, rows):
    with pytest.raises(ValueError, match="columns|rows"):
        mim_array(layout, 5, 5, columns, rows)


@pytest.mark.parametrize("make", [ptap_ring, nwell_ring])
def test_ring_is_closed(layout, make):
    drawn = make(layout, db.Box(0, 0, 4000, 3000), name=f"ring_{make.__name__}")
    tap = db.Region(drawn.cell.begin_shapes_rec(layout.find_layer(*LAYERS["tap"]))).merged()
    assert tap.count() == 1
    assert next(tap.each()).holes() == 1


@pytest.mark.parametrize("inner", [db.Box(0, 0, 4002, 3000), db.Box(0, 0, 165, 3000)])
def test_ring_refuses_bad_inner_box(layout, inner):
    with pytest.raises(ValueError, match="ring"):
        ptap_ring(layout, inner)


def test_nwell_ring_well_covers_ring(layout):
    drawn = nwell_ring(layout, db.Box(0, 0, 4000, 3000))
    well = db.Region(drawn.cell.begin_shapes_rec(layout.find_layer(*LAYERS["nwell"])))
    tap = db.Region(drawn.cell.begin_shapes_rec(layout.find_layer(*LAYERS["tap"])))
    assert (tap - well).is_empty()


def test_rect_refuses_off_grid(layout):
    cell = layout.create_cell("grid")
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        rect(cell, "met1", db.Box(0, 0, 302, 300))


def test_stack_fills_every_level(layout):
    cell = layout.create_cell("stack")
    side = minimum_stack("met1", "met4")
    stack(cell, "met1", "met4", db.Box(0, 0, side, side))
    for name in ("via", "met2", "via2", "met3", "via3", "met4"):
        assert area(cell, name) > 0, name
    with pytest.raises(ValueError, match="cannot stack"):
        stack(cell, "met3", "met1", db.Box(0, 0, side, side))


def test_stack_refuses_a_box_too_small(layout):
    cell = layout.create_cell("small")
    side = minimum_stack("met1", "met2")
    with pytest.raises(ValueError, match="does not fit"):
        stack(cell, "met1", "met2", db.Box(0, 0, side - 10, side - 10))
