"""wl_driver: one word-line row; the NAND3 of its address lines and the WLEN gate on VDD, the level shifter
and the output stage on VPP.

doc/wl_driver.rst gives the sizing: the hand analysis's equal-delay chain (doc/hand_analysis.rst, Word line
and its driver chain), changed where the extracted row stressed a gate oxide or drew charge from VPP.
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


def nand2(name, output, late, early):
    """NAND2 whose early input sits next to VSS, so that its edge kicks the inner node and not the output"""
    inner = f"{name}X"
    return [(f"MN{name}A", NFET, 1, 0.5, 1, output, late, inner),
            (f"MN{name}B", NFET, 1, 0.5, 1, inner, early, "VSS"),
            (f"MP{name}A", PFET, 1, 0.5, 1, output, late, "VDD"),
            (f"MP{name}B", PFET, 1, 0.5, 1, output, early, "VDD")]


# The shifter's inputs S and T come from cross-coupled NAND2s, so that each rises before the other falls.
# With EN and its inverse straight on the shifter, OUTB floated while OUT fell and dipped 0.22 V below VSS,
# which put 5.62 V across the VPP pFETs' gates at VPP = 5.4 V.
DEVICES += inverter("E", "ENB", "EN", n=((0.42, 1),), p=((1, 1),))
DEVICES += nand2("S", "S", "T", "ENB") + nand2("T", "T", "S", "EN")

# cross-coupled level shifter to VPP; its pFETs are long so that the pull-downs win and the fight is short
DEVICES += [
    ("MNS", NFET, 1, 0.5, 1, "OUTB", "S", "VSS"),
    ("MNT", NFET, 1, 0.5, 1, "OUT", "T", "VSS"),
    ("MPS", PFET, 0.42, 1, 1, "OUTB", "OUT", "VPP", "VPP"),
    ("MPT", PFET, 0.42, 1, 1, "OUT", "OUTB", "VPP", "VPP"),
]

# output stage; its pFET alone pulls the word line up, and its small nFET limits the current that flows
# through both while OUTB rises slowly through the shifter's weak pFET
DEVICES += [
    ("MNO", NFET, 0.42, 0.5, 1, "WL", "OUTB", "VSS"),
    ("MPO", PFET, 1, 0.5, 1, "WL", "OUTB", "VPP", "VPP"),
]

LABELS = []
