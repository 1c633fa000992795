"""wl_driver: one word-line row; the NAND3 of its address lines and the WLEN gate on VDD, the level shifter
and the output stage on VPP.

Sizes are the drawn ones of the hand analysis's word-line chain (doc/hand_analysis.rst, Word line and its
driver chain).
"""

from posboost.devices import NFET, PFET, inverter

PORTS = "VDD VSS VPP A B C WLENB WL"

# NAND3, low while the row is addressed
DEVICES = [
    ("MNA", NFET, 1, 0.5, 1, "ND", "A", "N1"),
    ("MNB", NFET, 1, 0.5, 1, "N1", "B", "N2"),
    ("MNC", NFET, 1, 0.5, 1, "N2", "C", "VSS"),
    ("MPA", PFET, 0.42, 0.5, 1, "ND", "A", "VDD"),
    ("MPB", PFET, 0.42, 0.5, 1, "ND", "B", "VDD"),
    ("MPC", PFET, 0.42, 0.5, 1, "ND", "C", "VDD"),
]

# WLEN gate: EN = not ND and not WLENB; WLENB comes last, so its pFET sits next to the output
DEVICES += [
    ("MNG", NFET, 0.42, 0.5, 1, "EN", "ND", "VSS"),
    ("MNW", NFET, 0.42, 0.5, 1, "EN", "WLENB", "VSS"),
    ("MPW", PFET, 1, 0.5, 1, "EN", "WLENB", "GX"),
    ("MPG", PFET, 1, 0.5, 1, "GX", "ND", "VDD"),
]

# the shifter's other side
DEVICES += inverter("E", "ENB", "EN", n=((0.42, 1),), p=((1, 1),))

# cross-coupled level shifter to VPP; its pFETs are a quarter of its nFETs, so the pull-down wins
DEVICES += [
    ("MNS", NFET, 2, 0.5, 1, "OUTB", "EN", "VSS"),
    ("MNT", NFET, 2, 0.5, 1, "OUT", "ENB", "VSS"),
    ("MPS", PFET, 0.42, 0.5, 1, "OUTB", "OUT", "VPP", "VPP"),
    ("MPT", PFET, 0.42, 0.5, 1, "OUT", "OUTB", "VPP", "VPP"),
]

# output stage; its pFET alone pulls the word line up
DEVICES += [
    ("MNO", NFET, 1, 0.5, 1, "WL", "OUTB", "VSS"),
    ("MPO", PFET, 1, 0.5, 1, "WL", "OUTB", "VPP", "VPP"),
]

LABELS = []
