"""Ring-enclosure check of a block's GDS.

A thick-oxide gate is poly AND diff AND hvi over the flattened cell.

The block's p-tap ring is taken from the top cell's own shapes only: tap AND psdm, NOT the flattened
n-well, merged. Rings in instances never count, not even in a cell that holds nothing but a ring, because
sub-cell rings stay when the block's ring is removed. A merged polygon is a closed ring when it has a hole,
and the hole is what it encloses. The block passes this part when one such hole contains every thick-oxide
gate and every n-well of the flattened cell. Note that a tap strip joining the ring from inside splits its
hole, and the check then judges each part on its own.

An n-tap ring is tap AND nsdm AND n-well over the flattened cell, merged, and closed when it has a hole.
Rings anywhere in the hierarchy count. Every merged n-well that overlaps a thick-oxide gate must hold a
closed n-tap ring whose hole contains every thick-oxide gate of that n-well.

A ring cut by a single 5 nm grid step has no hole, so it fails. A missing, empty or unreadable file, a top
cell that cannot be chosen, and a block with no thick-oxide gate fail as well, because a check that cannot
judge the block must not pass it. The top cell is the one named like the file's stem, else the only one.

    python3 -m posboost.checks.rings FILE.gds [FILE.gds ...]

prints a line for each file and exits with 0 only when every file passes.
"""

import pathlib
import sys

import klayout.db as db

from ..tech import LAYERS

SHOWN = 3   # positions listed in a message


class RingFault(Exception):
    """The block fails the check, or the check could not run."""


def read(path, cell_name=None):
    """The layout in path and the block's top cell, or RingFault when either cannot be had."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RingFault(f"{path} does not exist")
    if path.stat().st_size == 0:
        raise RingFault(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise RingFault(f"{path} cannot be read: {error}") from None

    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise RingFault(f"{path} has no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = [layout.cell(index) for index in layout.each_top_cell()]
    if not tops:
        raise RingFault(f"{path} has no top cell")
    for cell in tops:
        if cell.name == path.stem:
            return layout, cell
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RingFault(f"{path} has {len(tops)} top cells ({names}) and none is named {path.stem}")
    return layout, tops[0]


def own(cell, name):
    index = cell.layout().find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(cell.shapes(index))


def flat(cell, name):
    index = cell.layout().find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def holes(region):
    """What the closed rings of region enclose, one region for each hole."""
    found = []
    for polygon in region.merged().each():
        for hole in range(polygon.holes()):
            found.append(db.Region(db.Polygon(list(polygon.each_point_hole(hole)))))
    return found


def where(region, dbu):
    """Centres of the first few polygons of region, in um."""
    centres = sorted((polygon.bbox().center().x, polygon.bbox().center().y) for polygon in region.each())
    text = ", ".join(f"({x * dbu:.3f}, {y * dbu:.3f})" for x, y in centres[:SHOWN])
    if len(centres) > SHOWN:
        text += f" and {len(centres) - SHOWN} more"
    return text + " um"


def check_cell(cell):
    """The pass line for cell, or RingFault with every reason that it fails."""
    dbu = cell.layout().dbu
    gates = (flat(cell, "poly") & flat(cell, "diff") & flat(cell, "hvi")).merged()
    if gates.is_empty():
        raise RingFault("no thick-oxide gate (poly and diff under hvi), so there is nothing to judge")
    wells = flat(cell, "nwell").merged()
    problems = []

    # block ring from the top cell's own shapes
    enclosed = holes((own(cell, "tap") & own(cell, "psdm")) - wells)
    if not enclosed:
        problems.append("the top cell's own shapes hold no closed p-tap ring (tap and psdm outside n-well)")
    else:
        left_out = min(([gates.not_inside(hole), wells.not_inside(hole)] for hole in enclosed),
                       key=lambda pair: pair[0].count() + pair[1].count())
        missed = [f"{region.count()} of {total.count()} {what} at {where(region, dbu)}"
                  for region, total, what in zip(left_out, (gates, wells), ("thick-oxide gates", "n-wells"))
                  if not region.is_empty()]
        if missed:
            problems.append("no closed p-tap ring of the top cell holds everything, the best leaves out " + " and ".join(missed))

    # n-tap ring in each n-well that holds a gate
    ntap = (flat(cell, "tap") & flat(cell, "nsdm") & wells).merged()
    ringed = 0
    bare = db.Region()
    for polygon in wells.each():
        well = db.Region(polygon)
        inside = gates.overlapping(well)
        if inside.is_empty():
            continue
        if any(inside.not_inside(hole).is_empty() for hole in holes(ntap.inside(well))):
            ringed += 1
        else:
            bare.insert(polygon)
    if not bare.is_empty():
        problems.append(f"{bare.count()} n-wells with thick-oxide gates lack a closed n-tap ring around them, at {where(bare, dbu)}")

    if problems:
        raise RingFault("; ".join(problems))
    return f"pass ({gates.count()} gates, {wells.count()} n-wells in one p-tap ring, {ringed} n-tap rings)"


def check(path, cell_name=None):
    """The pass line for the block in path, or RingFault."""
    layout, cell = read(path, cell_name)
    return check_cell(cell)


def main(paths):
    if not paths:
        print("usage: python3 -m posboost.checks.rings FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        name = pathlib.Path(path).stem
        try:
            layout, cell = read(path)
            name = cell.name
            print(f"rings: {name}: {check_cell(cell)}")
        except RingFault as error:
            print(f"rings: {name}: FAIL: {error}")
            status = 1
        except Exception as error:
            print(f"rings: {name}: FAIL: {type(error).__name__}: {error}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
