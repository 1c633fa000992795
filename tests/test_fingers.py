from pathlib import Path

import klayout.db as db
import pytest

from posboost.build import load as load_layout
from posboost.devices import load
from posboost.primitives.fingers import JUMPER, SHORTEST_BUS, finger_row, fingers, gate_sides, jumper
from posboost.schematic import text
from posboost.tech import LAYERS

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "prim_fingers"
NVT = "nfet_03v3_nvt"
PFET = "pfet_g5v0d10v5"


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def gallery_rows():
    _, devices, _, _ = load(CELL)
    return [device for device in devices if device.kind == "n"], [device for device in devices if device.kind == "p"]


def shapes(cell, name):
    index = cell.layout().find_layer(*LAYERS[name])
    return [] if index is None else [shape.box for shape in cell.shapes(index).each()]


def strip_centres(cell):
    """x of each source/drain strip, from the contacts on the diffusion."""
    diff = shapes(cell, "diff")[0]
    return sorted({box.center().x for box in shapes(cell, "licon") if diff.contains(box.center())})


def test_neighbours_share_strips(layout):
    pair, _ = gallery_rows()
    drawn = finger_row(layout, "pair", pair)
    assert len(shapes(drawn.cell, "diff")) == 1
    assert drawn.device["strips"] == ["XA", "XA", "TAIL", "XB", "TAIL", "XA", "XA"]
    assert len(strip_centres(drawn.cell)) == len(pair) + 1


def test_flipped_finger_lands_on_its_drain_bus(layout):
    pair, _ = gallery_rows()
    drawn = finger_row(layout, "pair", pair)

    # MA1 has its drain on the left, MA2 on the right
    assert drawn.device["names"][1] == "MA1" and drawn.device["flipped"][1]
    assert drawn.device["names"][4] == "MA2" and not drawn.device["flipped"][4]

    # every via over a strip sits on the bus of that strip's net, and MA1's left strip is on XA's
    centres = strip_centres(drawn.cell)
    landed = {}
    for net, (metal, bus) in drawn.ports.items():
        assert metal == "met2"
        for via in shapes(drawn.cell, "via"):
            if bus.contains(via.center()) and via.center().x in centres:
                landed[centres.index(via.center().x)] = net
    assert landed == dict(enumerate(drawn.device["strips"]))
    assert landed[1] == "XA" and landed[2] == "TAIL"


def test_gate_nets_above_and_below(layout):
    pair, _ = gallery_rows()
    drawn = finger_row(layout, "pair", pair)
    diff = shapes(drawn.cell, "diff")[0]
    assert drawn.ports["INP"][1].bottom > diff.top
    assert drawn.ports["INN"][1].top < diff.bottom


def test_third_gate_net_gets_two_straps_and_one_bus(layout):
    pair, _ = gallery_rows()
    sides, runs = gate_sides("pair", [finger.gate for finger in fingers("pair", pair)])
    assert sides["INP"] != sides["INN"]
    assert [net for _, net, _ in runs].count("VSS") == 2
    assert [net for _, net, _ in runs].count("INP") == 1
    assert set(finger_row(layout, "pair", pair).ports) == {"VSS", "INP", "INN", "XA", "XB", "TAIL"}


def test_pfet_row_ties_its_well(layout):
    _, loads = gallery_rows()
    drawn = finger_row(layout, "loads", loads)
    assert [instance.cell.name for instance in drawn.cell.each_inst()] == ["loads_nwell_ring_vdd"]
    assert drawn.device["strips"] == ["XA", "XA", "VDD", "XB", "XB"]
    assert drawn.ports["VDD"][0] == "met2"


PAIR = [("MA", NVT, 2, 0.9, 1, "XA", "INP", "TAIL"), ("MB", NVT, 2, 0.9, 1, "XB", "INN", "TAIL")]


@pytest.mark.parametrize("devices, message", [
    (PAIR + [("MC", NVT, 2, 0.9, 1, "XC", "INN", "XD")], "MC .* cannot share the XB strip of MB"),
    (PAIR + [("MC", NVT, 2, 0.5, 1, "XB", "INN", "TAIL")], "MC has L = 0.5 um"),
    (PAIR + [("MC", NVT, 2, 0.7, 1, "XB", "INN", "TAIL")], "MC: .* not a tested model bin size"),
    (PAIR + [("MC", "nfet_g5v0d10v5", 2, 1, 1, "XB", "INN", "TAIL")], "MC is a nfet_g5v0d10v5"),
    (PAIR + [("MC", NVT, 8, 0.9, 2, "XB", "INN", "TAIL")], "MC has fingers 4 um wide"),
    ([("MP1", PFET, 1, 1, 1, "A", "B", "VDD"), ("MP2", PFET, 1, 1, 1, "VPP", "B", "A", "VPP")], "MP2 has its body on VPP"),
    ([], "no devices"),
])
def test_bad_rows_are_refused(layout, devices, message):
    with pytest.raises(ValueError, match=message):
        finger_row(layout, "bad", devices)


def test_bus_side_of_a_gate_net_is_refused(layout):
    with pytest.raises(ValueError, match="INP is not a strip net of its own"):
        finger_row(layout, "bad", PAIR, above=("INP",))


def test_jumper_lands_on_both_buses(layout):
    cell = layout.create_cell("jumper")
    lower, upper = db.Box(0, 0, 2000, 320), db.Box(1000, 5000, 4000, 5320)
    assert jumper(cell, lower, upper) == db.Box(1500 - JUMPER // 2, 160 - JUMPER // 2, 1500 + JUMPER // 2, 5160 + JUMPER // 2)
    assert sorted(via.center().y for via in shapes(cell, "via2")) == [160, 5160]

    # an x of the caller's must keep the via2 enclosure on both buses
    jumper(cell, lower, upper, 1000 + SHORTEST_BUS // 2)
    with pytest.raises(ValueError, match="does not land on both buses"):
        jumper(cell, lower, upper, 1100)
    with pytest.raises(ValueError, match="overlap too little"):
        jumper(cell, lower, db.Box(1900, 5000, 4000, 5320))


def test_gallery_buses_lie_inside_the_rows(layout):
    gallery = load_layout(CELL / "layout.py")
    for drawn in gallery.rows(layout):
        diff = shapes(drawn.cell, "diff")[0]
        for net, (metal, bus) in drawn.ports.items():
            assert metal == "met2"
            assert diff.left <= bus.left and bus.right <= diff.right, net
            assert bus.bottom > diff.top or bus.top < diff.bottom, net
            assert bus.width() >= SHORTEST_BUS, net

    # every port is pinned on metal2 or metal3
    built = db.Layout()
    built.dbu = 0.001
    top = gallery.build(built)
    names = {shape.text.string for metal in ("met2", "met3")
             for shape in top.shapes(built.layer(*LAYERS[f"{metal}.label"])).each()}
    assert names == set(load(CELL)[0])


def test_committed_schematic_is_current():
    ports, devices, labels, _ = load(CELL)
    assert (CELL / "prim_fingers.sch").read_text() == text("prim_fingers", ports, devices, labels)
