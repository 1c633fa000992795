"""pump_reg: the divider from VPP and the hysteretic comparator against VREF; PUMP_ON is high while VPP is low.

doc/pump_reg.rst gives the sizing. cells/pump_reg/layout.py draws the divider's legs and capacitors, the
comparator's matched stages as finger rows and its gate as a rows block.
"""

from posboost.devices import NFET, NVT, PFET, inverter

PORTS = "VDD VSS VPP VREF EN PUMP_ON"

# divider: four equal diode-connected pFETs, each in its own n-well with its body at its source, and a
# MIM across each leg; the top plate sits on the upper node, so the bottom plate's substrate
# capacitance loads the lower one
LEG = (2, 10, 1)
NODES = ("VPP", "N2", "N3", "TAP", "VSS")
DIVIDER = [(f"MD{index}", PFET, *LEG, lower, lower, upper, upper)
           for index, (upper, lower) in enumerate(zip(NODES, NODES[1:]), 1)]
# the lowest capacitor is smaller by about the tap's own capacitance to ground (the comparator's pair, the
# wiring and the lowest leg's well), so that the capacitors hold the tap at VPP / 4 while VPP ramps faster
# than the legs can follow. With four of 15 um, an AC run of the extracted cell at tt gave a tap of
# 0.222 and 0.216 of VPP at 1 and 10 MHz, and VPP overshot to 5.47 V in pump_start at ff_3v6; with the
# lowest at 13 um, 0.251 and 0.254 (doc/pump_reg.rst, The divider at speed)
MIM_SIDE = 15
TAP_SIDE = 13
SIDES = (MIM_SIDE, MIM_SIDE, MIM_SIDE, TAP_SIDE)
CAPACITORS = [(f"CD{index}", side, side, upper, lower)
              for index, (side, upper, lower) in enumerate(zip(SIDES, NODES, NODES[1:]), 1)]

# comparator: three tail sources with their gates on VREF, an nfet_03v3_nvt pair of four fingers a side
# about the shared source (A A B B B B A A between dummies), and on each side one diode-connected and one
# cross-coupled pFET load of equal size, so that the pair alone sets the gain and the hysteresis stays small
TAIL = (0.42, 4, 1)
PAIR = (2, 0.9, 1)
LOAD = (0.42, 1, 1)

COMPARATOR = [("MTD1", NFET, *TAIL, "VSS", "VSS", "VSS")]
COMPARATOR += [(f"MT{index}", NFET, *TAIL, "CS", "VREF", "VSS") for index in range(1, 4)]
# three tails leave CS at the right end, so the right dummy sits on CS, held off by VSS
COMPARATOR += [("MTD2", NFET, *TAIL, "CS", "VSS", "CS")]

COMPARATOR += [("MID1", NVT, *PAIR, "CS", "VSS", "CS")]
for name, drain, gate in (("MI1A", "XA", "TAP"), ("MI1B", "XA", "TAP"), ("MI2A", "XB", "VREF"), ("MI2B", "XB", "VREF"),
                          ("MI2C", "XB", "VREF"), ("MI2D", "XB", "VREF"), ("MI1C", "XA", "TAP"), ("MI1D", "XA", "TAP")):
    COMPARATOR += [(name, NVT, *PAIR, drain, gate, "CS")]
COMPARATOR += [("MID2", NVT, *PAIR, "CS", "VSS", "CS")]

# loads, with the output pFETs from XA in the same row: CMP is high while the tap is above the trip
COMPARATOR += [("MLD1", PFET, *LOAD, "VDD", "VDD", "VDD"),
               ("MOA1", PFET, *LOAD, "CMP", "XA", "VDD"), ("MOA2", PFET, *LOAD, "CMP", "XA", "VDD"),
               ("MLA", PFET, *LOAD, "XA", "XA", "VDD"), ("MXA", PFET, *LOAD, "XA", "XB", "VDD"),
               ("MXB", PFET, *LOAD, "XB", "XA", "VDD"), ("MLB", PFET, *LOAD, "XB", "XB", "VDD"),
               ("MLD2", PFET, *LOAD, "VDD", "VDD", "VDD")]

# CMP's pull-down, a long nFET on VREF that draws current only while CMP is high
COMPARATOR += [("MS", NFET, 0.42, 10, 1, "CMP", "VREF", "VSS")]

# PUMP_ON = EN and not CMP
COMPARATOR += inverter("U", "UP", "CMP", n=((0.42, 1),), p=((1, 1),))
COMPARATOR += [("MNA", NFET, 1, 0.5, 1, "XN", "UP", "XS"), ("MNB", NFET, 1, 0.5, 1, "XS", "EN", "VSS"),
               ("MPA", PFET, 1, 0.5, 1, "XN", "UP", "VDD"), ("MPB", PFET, 1, 0.5, 1, "XN", "EN", "VDD")]
COMPARATOR += inverter("O", "PUMP_ON", "XN")

DEVICES = DIVIDER + COMPARATOR

LABELS = ["TAP", "CMP"]
