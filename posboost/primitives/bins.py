"""Transistor sizes that simulate cleanly with the kit's model bins.

A size is tabled only after tests/test_bins.py has run it at the tt, ss and ff corners, both with the kit's
`set ngbehavior=hsa` (bins on the finger width) and without it (bins on the total width). Sizes are total
width and length in um, and the number of fingers.
"""

import math

from ..tech import DBU_UM, GRID

# W=20 L=0.5 nf=4 nfet_g5v0d10v5 (nhv_model.14) and W=4 L=0.5 nf=2 pfet_g5v0d10v5 (tt and ff) are left out.
# Without hsa ngspice bins them on the total width and stops with "Pclm is not positive".
# nfet_03v3_nvt has no L=1 size because the kit's bins stop at L=0.908.
TABLE = (
    ("nfet_g5v0d10v5", 0.42, 0.5, 1),
    ("nfet_g5v0d10v5", 1, 0.5, 1),
    ("nfet_g5v0d10v5", 2, 0.5, 1),
    ("nfet_g5v0d10v5", 4, 0.5, 2),
    ("nfet_g5v0d10v5", 0.42, 1, 1),
    ("nfet_g5v0d10v5", 1, 1, 1),
    ("nfet_g5v0d10v5", 2, 1, 1),
    ("nfet_g5v0d10v5", 4, 1, 2),
    ("nfet_g5v0d10v5", 8, 1, 2),
    ("nfet_g5v0d10v5", 0.42, 4, 1),
    ("nfet_g5v0d10v5", 0.42, 10, 1),

    ("pfet_g5v0d10v5", 0.42, 0.5, 1),
    ("pfet_g5v0d10v5", 1, 0.5, 1),
    ("pfet_g5v0d10v5", 2, 0.5, 1),
    ("pfet_g5v0d10v5", 6, 0.5, 2),
    ("pfet_g5v0d10v5", 0.42, 1, 1),
    ("pfet_g5v0d10v5", 1, 1, 1),
    ("pfet_g5v0d10v5", 2, 1, 1),
    ("pfet_g5v0d10v5", 4, 1, 2),
    ("pfet_g5v0d10v5", 8, 1, 2),
    ("pfet_g5v0d10v5", 0.42, 10, 1),
    ("pfet_g5v0d10v5", 1, 10, 1),
    ("pfet_g5v0d10v5", 2, 10, 1),
    ("pfet_g5v0d10v5", 0.42, 12, 1),
    ("pfet_g5v0d10v5", 0.42, 20, 1),

    ("nfet_03v3_nvt", 0.42, 0.5, 1),
    ("nfet_03v3_nvt", 1, 0.5, 1),
    ("nfet_03v3_nvt", 2, 0.5, 1),
    ("nfet_03v3_nvt", 4, 0.5, 2),
    ("nfet_03v3_nvt", 2, 0.9, 1),
    ("nfet_03v3_nvt", 8, 0.9, 2),
)


def _nanometres(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not a number of um")
    scaled = value / DBU_UM
    nm = round(scaled)

    # a 1e-6 nm tolerance only absorbs float error, so 0.4200001 is not 0.42
    if abs(scaled - nm) > 1e-6 or nm % GRID:
        raise ValueError(f"{name} = {value} um is off the {GRID} nm grid")
    return nm


def _key(device, w, l, nf):
    return device, _nanometres("w", w), _nanometres("l", l), nf


TESTED = frozenset(_key(*size) for size in TABLE)
DEVICES = tuple(dict.fromkeys(size[0] for size in TABLE))


def sizes(device):
    """Tabled (w, l, nf) of one device, in table order."""
    return [size[1:] for size in TABLE if size[0] == device]


def check(device, w, l, nf):
    """Refuse a size that is not in TABLE; w is the total width and l the length in um."""
    if device not in DEVICES:
        raise ValueError(f"device {device!r} has no tested model bin sizes; tabled devices: {', '.join(DEVICES)}")
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise ValueError(f"nf = {nf!r} must be a whole number of fingers, at least 1")
    if _key(device, w, l, nf) not in TESTED:
        tested = ", ".join(f"w={size_w:g} l={size_l:g} nf={size_nf}" for size_w, size_l, size_nf in sizes(device))
        raise ValueError(f"{device} w={w:g} l={l:g} nf={nf} is not a tested model bin size; "
                         f"tested sizes for this device: {tested}")
