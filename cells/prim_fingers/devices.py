from posboost.devices import NVT, PFET

PORTS = "VDD VSS INP INN TAIL XA XB"

# input pair as dummy, A, B, B, A, dummy about the shared tail, the dummies shorted to XA and held off by VSS
PAIR = (2, 0.9, 1)
DEVICES = [
    ("MD1", NVT, *PAIR, "XA", "VSS", "XA"),
    ("MA1", NVT, *PAIR, "XA", "INP", "TAIL"),
    ("MB1", NVT, *PAIR, "XB", "INN", "TAIL"),
    ("MB2", NVT, *PAIR, "XB", "INN", "TAIL"),
    ("MA2", NVT, *PAIR, "XA", "INP", "TAIL"),
    ("MD2", NVT, *PAIR, "XA", "VSS", "XA"),
]

# diode-connected loads between dummies shorted to the outputs and held off by VDD
LOAD = (0.42, 1, 1)
DEVICES += [
    ("MD3", PFET, *LOAD, "XA", "VDD", "XA"),
    ("MLA", PFET, *LOAD, "XA", "XA", "VDD"),
    ("MLB", PFET, *LOAD, "XB", "XB", "VDD"),
    ("MD4", PFET, *LOAD, "XB", "VDD", "XB"),
]
