import math

import klayout.db as db
import pytest

from posboost.primitives.mos import mos


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


@pytest.mark.parametrize("device, w, l, nf, message", [
    ("nfet_g5v0d10v5", 1, 0.502, 1, r"\bl = 0\.502 um.*off the 5 nm grid"),
    ("nfet_g5v0d10v5", 1.001, 0.5, 1, r"\bw = 1\.001 um.*off the 5 nm grid"),
    ("nfet_g5v0d10v5", 0.415, 0.5, 1, r"\bw = 0\.415 um is under the minimum of 0\.42 um"),
    ("pfet_g5v0d10v5", 0.8, 0.5, 2, r"\bw = 0\.8 um is under the minimum of 0\.84 um"),
    ("nfet_g5v0d10v5", 1, 0.495, 1, r"\bl = 0\.495 um is under the minimum of 0\.5 um"),
    ("nokit_nfet", 1, 0.5, 1, r"\bdevice 'nokit_nfet'"),
    ("nfet_g5v0d10v5", 1, 0.5, 0, r"\bnf = 0\b"),
    ("nfet_g5v0d10v5", 1, 0.5, 1.5, r"\bnf = 1\.5\b"),
    ("nfet_g5v0d10v5", math.nan, 0.5, 1, r"\bw = nan is not a number"),
    ("nfet_g5v0d10v5", 1, math.nan, 1, r"\bl = nan is not a number"),
    ("nfet_g5v0d10v5", 20, 0.5, 4, r"\bw=20 l=0\.5 nf=4 is not a tested model bin size"),
    ("nfet_03v3_nvt", 1, 1, 1, r"\bw=1 l=1 nf=1 is not a tested model bin size"),
])
def test_refuses(layout, device, w, l, nf, message):
    with pytest.raises(ValueError, match=message):
        mos(layout, device, w, l, nf)
    assert layout.cells() == 0


def test_draws_tabled_size(layout):
    drawn = mos(layout, "nfet_g5v0d10v5", 4, 0.5, 2)
    assert drawn.device == {"device": "nfet_g5v0d10v5", "model": "sky130_fd_pr__nfet_g5v0d10v5", "w": 4, "l": 0.5, "nf": 2}
