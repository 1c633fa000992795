"""pump_reg: the divider from VPP and the hysteretic comparator against VREF; PUMP_ON is high while VPP is low.

doc/pump_reg.rst gives the sizing; the divider's four legs are drawn by cells/pump_reg/layout.py and the
comparator by posboost.primitives.rows.
"""

from posboost.devices import NFET, NVT, PFET, inverter

PORTS = "VDD VSS VPP VREF EN PUMP_ON"

# divider: four equal diode-connected pFETs, each in its own n-well with its body at its source, and an
# equal MIM across each leg; the top plate sits on the upper node, so the bottom plate's substrate
# capacitance loads the lower one
LEG = (2, 10, 1)
MIM_SIDE = 15
NODES = ("VPP", "N2", "N3", "TAP", "VSS")
DIVIDER = [(f"MD{index}", PFET, *LEG, lower, lower, upper, upper)
           for index, (upper, lower) in enumerate(zip(NODES, NODES[1:]), 1)]
CAPACITORS = [(f"CD{index}", MIM_SIDE, MIM_SIDE, upper, lower)
              for index, (upper, lower) in enumerate(zip(NODES, NODES[1:]), 1)]

# comparator: two tail sources with their gates on VREF, an nfet_03v3_nvt pair, and on each side three
# diode-connected loads and four cross-coupled ones; the cross-coupled pair is 4/3 of the diodes, which
# sets the hysteresis
TAIL = (0.42, 4, 1)
PAIR = (8, 0.9, 2)
LOAD = (0.42, 1, 1)
DIODES, CROSSED, MIRROR = 3, 4, 2

COMPARATOR = [(f"MT{index}", NFET, *TAIL, "CS", "VREF", "VSS") for index in range(1, 3)]
COMPARATOR += [("MI1", NVT, *PAIR, "XA", "TAP", "CS"), ("MI2", NVT, *PAIR, "XB", "VREF", "CS")]
for side, own, other in (("A", "XA", "XB"), ("B", "XB", "XA")):
    COMPARATOR += [(f"ML{side}{index}", PFET, *LOAD, own, own, "VDD") for index in range(1, DIODES + 1)]
    COMPARATOR += [(f"MX{side}{index}", PFET, *LOAD, own, other, "VDD") for index in range(1, CROSSED + 1)]

# output stage: XA's mirror pulls CMP up, XB's mirror through an nFET mirror pulls it down; CMP is high
# while the tap is above the trip
COMPARATOR += [(f"MOA{index}", PFET, *LOAD, "CMP", "XA", "VDD") for index in range(1, MIRROR + 1)]
COMPARATOR += [(f"MOB{index}", PFET, *LOAD, "XM", "XB", "VDD") for index in range(1, MIRROR + 1)]
COMPARATOR += [("MSM", NFET, 0.42, 1, 1, "XM", "XM", "VSS"), ("MSO", NFET, 0.42, 1, 1, "CMP", "XM", "VSS")]

# PUMP_ON = EN and not CMP
COMPARATOR += inverter("U", "UP", "CMP", n=((0.42, 1),), p=((1, 1),))
COMPARATOR += [("MNA", NFET, 1, 0.5, 1, "XN", "UP", "XS"), ("MNB", NFET, 1, 0.5, 1, "XS", "EN", "VSS"),
               ("MPA", PFET, 1, 0.5, 1, "XN", "UP", "VDD"), ("MPB", PFET, 1, 0.5, 1, "XN", "EN", "VDD")]
COMPARATOR += inverter("O", "PUMP_ON", "XN")

DEVICES = DIVIDER + COMPARATOR

LABELS = ["TAP", "CMP"]
