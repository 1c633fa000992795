import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from posboost.checks.rings import RingFault, check, main
from posboost.primitives.mos import nfet_g5v0d10v5, pfet_g5v0d10v5
from posboost.primitives.place import body, guard, place, snap_out, well
from posboost.primitives.rings import ptap_ring
from posboost.tech import LAYERS

ROOT = Path(__file__).resolve().parents[1]
MARGIN = 800


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def index(layout, name):
    return layout.layer(*LAYERS[name])


def flatten_into(top, cell):
    """Copy cell's shapes into top and drop cell, as a block draws its own ring."""
    layout = top.layout()
    for layer in layout.layer_indexes():
        top.shapes(layer).insert(cell.shapes(layer))
    layout.delete_cell(cell.cell_index())


def cut(cell, name, box):
    layer = index(cell.layout(), name)
    region = db.Region(cell.shapes(layer)) - db.Region(box)
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(region)


def move(cell, source, target):
    layout = cell.layout()
    cell.shapes(index(layout, target)).insert(cell.shapes(index(layout, source)))
    cell.shapes(index(layout, source)).clear()


def devices(layout, top, n_ring=True):
    """An nFET and, right of it, a pFET in an n-tap ring; returns the n-tap ring when drawn."""
    place(top, nfet_g5v0d10v5(layout, 1, 0.5, name="mn"), 0, 0)
    trans = place(top, pfet_g5v0d10v5(layout, 1, 0.5, name="mp"), 4000, 0)
    if n_ring:
        return well(top, body(top.layout().cell("mp"), trans), "VDD")


def block_ring(top, inner=None):
    """The block's p-tap ring, drawn as the top cell's own shapes; returns its inner box."""
    inner = inner or snap_out(top.bbox().enlarged(MARGIN, MARGIN))
    flatten_into(top, ptap_ring(top.layout(), inner, "block_ring").cell)
    return inner


def small_block(n_ring=True):
    layout = new_layout()
    top = layout.create_cell("block")
    devices(layout, top, n_ring)
    return layout, top


def write(layout, tmp_path, name="block"):
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def test_small_block_passes(tmp_path):
    layout, top = small_block()
    block_ring(top)
    assert check(write(layout, tmp_path)) == "pass (2 gates, 1 n-wells in one p-tap ring, 1 n-tap rings)"


def test_cli_passes_and_fails(tmp_path):
    layout, top = small_block()
    block_ring(top)
    good = write(layout, tmp_path)
    run = subprocess.run([sys.executable, "-m", "posboost.checks.rings", str(good)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0 and run.stdout.startswith("rings: block: pass")
    run = subprocess.run([sys.executable, "-m", "posboost.checks.rings", str(good), str(tmp_path / "none.gds")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1 and "rings: none: FAIL" in run.stdout


def test_ring_with_one_grid_step_gap_fails(tmp_path):
    layout, top = small_block()
    inner = block_ring(top)
    cut(top, "tap", db.Box(inner.center().x, inner.bottom - 400, inner.center().x + 5, inner.bottom))
    with pytest.raises(RingFault, match="no closed p-tap ring"):
        check(write(layout, tmp_path))


def test_gate_past_the_ring_edge_fails(tmp_path):
    layout, top = small_block()
    gates = (db.Region(top.begin_shapes_rec(index(layout, "poly"))) & db.Region(top.begin_shapes_rec(index(layout, "diff"))))
    outline = snap_out(top.bbox().enlarged(MARGIN, MARGIN))
    block_ring(top, db.Box(gates.bbox().left + 5, outline.bottom, outline.right, outline.top))
    with pytest.raises(RingFault, match=r"leaves out 1 of 2 thick-oxide gates"):
        check(write(layout, tmp_path))


def test_device_outside_the_ring_fails(tmp_path):
    layout, top = small_block()
    block_ring(top)
    place(top, nfet_g5v0d10v5(layout, 1, 0.5, name="stray"), top.bbox().right + 2000, 0)
    with pytest.raises(RingFault, match=r"leaves out 1 of 3 thick-oxide gates at \("):
        check(write(layout, tmp_path))


@pytest.mark.parametrize("change", ["tap to diff", "psdm to nsdm", "metal only"])
def test_ring_in_other_layers_fails(tmp_path, change):
    layout, top = small_block()
    block_ring(top)
    if change == "metal only":
        for name in ("tap", "psdm", "licon", "mcon"):
            top.shapes(index(layout, name)).clear()
    else:
        move(top, *change.split(" to "))
    with pytest.raises(RingFault, match="no closed p-tap ring"):
        check(write(layout, tmp_path))


def ringed_sub_cells(layout):
    """An nFET and a pFET in an n-tap ring, each in a sub-cell with a p-tap ring of its own."""
    top = layout.create_cell("block")
    nfet = layout.create_cell("n_part")
    place(nfet, nfet_g5v0d10v5(layout, 1, 0.5, name="mn"), 0, 0)
    guard(nfet, body(nfet))
    pfet = layout.create_cell("p_part")
    place(pfet, pfet_g5v0d10v5(layout, 1, 0.5, name="mp"), 0, 0)
    well(pfet, body(pfet), "VDD")
    guard(pfet, pfet.bbox())
    top.insert(db.CellInstArray(nfet.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(pfet.cell_index(), db.Trans(nfet.bbox().right + 3000, 0)))
    return top


@pytest.mark.parametrize("ring, passes", [("none", False), ("instance", False), ("flattened", True)])
def test_sub_cell_rings_do_not_count(tmp_path, ring, passes):
    layout = new_layout()
    top = ringed_sub_cells(layout)
    if ring == "instance":
        guard(top, top.bbox())
    elif ring == "flattened":
        block_ring(top)
    path = write(layout, tmp_path)
    if passes:
        assert check(path) == "pass (2 gates, 1 n-wells in one p-tap ring, 1 n-tap rings)"
    else:
        with pytest.raises(RingFault, match="no closed p-tap ring"):
            check(path)


def test_n_well_without_n_tap_ring_fails(tmp_path):
    layout, top = small_block(n_ring=False)
    block_ring(top)
    with pytest.raises(RingFault, match="1 n-wells with thick-oxide gates lack a closed n-tap ring"):
        check(write(layout, tmp_path))


def test_n_tap_ring_with_gap_fails(tmp_path):
    layout = new_layout()
    top = layout.create_cell("block")
    ring = devices(layout, top)
    block_ring(top)
    side = ring.port("ring")[1]
    cut(ring.cell, "tap", db.Box(side.center().x, side.bottom, side.center().x + 5, side.top))
    with pytest.raises(RingFault, match="lack a closed n-tap ring"):
        check(write(layout, tmp_path))


def test_unreadable_files_fail(tmp_path):
    empty = new_layout()
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(bytes(range(256)) * 8)
    zero = tmp_path / "zero.gds"
    zero.write_bytes(b"")
    two = new_layout()
    two.create_cell("first")
    two.create_cell("second")
    cases = {write(empty, tmp_path, "empty"): "no top cell", garbage: "cannot be read", zero: "is empty",
             tmp_path / "missing.gds": "does not exist", write(two, tmp_path, "two"): "2 top cells"}
    for path, reason in cases.items():
        with pytest.raises(RingFault, match=reason):
            check(path)
        run = subprocess.run([sys.executable, "-m", "posboost.checks.rings", str(path)], cwd=ROOT, capture_output=True, text=True)
        assert run.returncode != 0 and "FAIL" in run.stdout
    assert main([]) != 0


def test_n_well_outside_the_ring_fails(tmp_path):
    layout, top = small_block()
    block_ring(top)
    extra = layout.create_cell("outside")
    well(extra, db.Box(0, 0, 1000, 1000), "VDD")
    top.insert(db.CellInstArray(extra.cell_index(), db.Trans(top.bbox().right + 3000, 0)))
    with pytest.raises(RingFault, match=r"leaves out 1 of 2 n-wells at"):
        check(write(layout, tmp_path))


def test_block_without_thick_oxide_gate_fails(tmp_path):
    layout, top = small_block()
    block_ring(top)
    layout.clear_layer(index(layout, "hvi"))
    with pytest.raises(RingFault, match="no thick-oxide gate"):
        check(write(layout, tmp_path))


def build_block(root, folder):
    """Build vpp_pump's GDS from the sources under root into folder; returns its path."""
    subprocess.run([sys.executable, "-m", "posboost.build", str(folder), "vpp_pump"], cwd=root, check=True,
                   capture_output=True, env={**os.environ, "PYTHONPATH": str(root)})
    return folder / "vpp_pump.gds"


def test_the_landed_block_passes(tmp_path):
    assert check(build_block(ROOT, tmp_path)).startswith("pass (")


def test_guard_ring_removed_fails_on_a_patched_copy(tmp_path):
    copy = tmp_path / "copy"
    copy.mkdir()
    for folder in ("posboost", "cells"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "guard_ring_removed.patch"
    assert patch.read_text().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    with pytest.raises(RingFault, match="no closed p-tap ring"):
        check(build_block(copy, tmp_path / "gds"))
