from posboost.devices import NFET, PFET, inverter

PORTS = "VDD VSS EN PUMP_ON P1 P1B P2 P2B"

def nand(name, output, a, b):
    return [(f"MN{name}A", NFET, 2, 0.5, 1, output, a, f"{name.lower()}_m"),
            (f"MN{name}B", NFET, 2, 0.5, 1, f"{name.lower()}_m", b, "VSS"),
            (f"MP{name}A", PFET, 2, 0.5, 1, output, a, "VDD"),
            (f"MP{name}B", PFET, 2, 0.5, 1, output, b, "VDD")]


def gate(name, side, on_n, on_p):
    """transmission gate from side[0] to side[1], on while on_n is high and on_p low"""
    a, b = side
    return [(f"MN{name}", NFET, 1, 0.5, 1, b, on_n, a),
            (f"MP{name}", PFET, 2, 0.5, 1, b, on_p, a)]


def load(name, node, copies):
    devices = []
    for index in range(copies):
        devices += [(f"MCN{name}{index}", NFET, 4, 1, 2, "VSS", node, "VSS"),
                    (f"MCP{name}{index}", PFET, 4, 1, 2, "VDD", node, "VDD")]
    return devices


def flop(name, d, q, qb):
    """rising-edge master-slave flop on CK; the master is open while CK is low"""
    m, mb, mf, s = (f"{name.lower()}_{part}" for part in ("m", "mb", "mf", "s"))
    return (gate(f"{name}T1", (d, m), "CKB", "CK") + inverter(f"{name}I1", mb, m)
            + inverter(f"{name}I2", mf, mb) + gate(f"{name}T2", (mf, m), "CK", "CKB")
            + gate(f"{name}T3", (mb, s), "CK", "CKB") + inverter(f"{name}I3", q, s)
            + inverter(f"{name}I4", qb, q) + gate(f"{name}T4", (qb, s), "CKB", "CK"))


RING = ["R0", "R1", "R2", "R3", "R4", "R5", "X"]
RING_LOADS = {"R0": 1, "R1": 1, "R2": 1, "R3": 1, "R4": 1, "R5": 1, "X": 1}

DEVICES = []

# run, sampled by the counter at every clock edge
DEVICES += nand("G1", "RUNB", "EN", "PUMP_ON") + inverter("RN", "RUN", "RUNB")

# ring of seven stages; it stops with X high once RUN falls
DEVICES += nand("G0", "R0", "RUN", "X")
for index, (before, after) in enumerate(zip(RING, RING[1:]), 1):
    DEVICES += inverter(f"R{index}", after, before)
for node, copies in RING_LOADS.items():
    DEVICES += load(node, node, copies)

# clock to the counter
BUFFER = {"n": ((1, 1),) * 2, "p": ((2, 1),) * 2}
DEVICES += inverter("CB", "CKB", "X", **BUFFER) + inverter("CK", "CK", "CKB", **BUFFER)

# two-bit twisted ring counter: it advances one phase per clock while RUN is high, else it holds
DEVICES += gate("D1A", ("P2B", "D1"), "RUN", "RUNB") + gate("D1H", ("P1", "D1"), "RUNB", "RUN")
DEVICES += gate("D2A", ("P1", "D2"), "RUN", "RUNB") + gate("D2H", ("P2", "D2"), "RUNB", "RUN")
DEVICES += flop("F1", "D1", "P1", "P1B") + flop("F2", "D2", "P2", "P2B")

LABELS = ["R1", "R2", "X", "CK", "RUN"]
