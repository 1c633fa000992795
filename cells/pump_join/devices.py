"""pump_join: the rule that lets the second doubler join a long burst.

A counter of P1's rises holds the second doubler's phase still until the burst has run SEVEN periods of P1,
then opens a latch that passes P2 through as Q2. The count and the latch are cleared only once the
oscillator has stayed stopped for a while, so that a short low pulse of PUMP_ON does not cost the second
doubler. doc/pump_join.rst gives the timing.
"""

from posboost.devices import NFET, PFET, inverter

PORTS = "VDD VSS PUMP_ON P1 P2 Q2 Q2B"


def nand(name, output, inputs):
    """NAND of inputs, the first input's nFET next to the output"""
    devices = []
    inner = [f"{name.lower()}_{index}" for index in range(1, len(inputs))]
    for index, net in enumerate(inputs):
        drain = output if index == 0 else inner[index - 1]
        source = inner[index] if index < len(inner) else "VSS"
        devices += [(f"MN{name}{index}", NFET, 1, 0.5, 1, drain, net, source),
                    (f"MP{name}{index}", PFET, 1, 0.5, 1, output, net, "VDD")]
    return devices


def nor(name, output, a, b):
    inner = f"{name.lower()}_m"
    return [(f"MN{name}A", NFET, 1, 0.5, 1, output, a, "VSS"),
            (f"MN{name}B", NFET, 1, 0.5, 1, output, b, "VSS"),
            (f"MP{name}A", PFET, 2, 0.5, 1, output, a, inner),
            (f"MP{name}B", PFET, 2, 0.5, 1, inner, b, "VDD")]


def gate(name, side, on_n, on_p):
    """transmission gate from side[0] to side[1], on while on_n is high and on_p low"""
    a, b = side
    return [(f"MN{name}", NFET, 1, 0.5, 1, b, on_n, a),
            (f"MP{name}", PFET, 2, 0.5, 1, b, on_p, a)]


def toggle(name, clock, clock_b, q, q_b):
    """rising-edge master-slave toggle flop; CLR forces Q low, the master while its clock is high too"""
    m, mb, mf, s = (f"{name.lower()}_{part}" for part in ("m", "mb", "mf", "s"))
    return (gate(f"{name}T1", (q_b, m), clock_b, clock) + nand(f"{name}M", mb, (m, "CLRB"))
            + inverter(f"{name}I1", mf, mb) + gate(f"{name}T2", (mf, m), clock, clock_b)
            + gate(f"{name}T3", (mb, s), clock, clock_b) + nor(f"{name}S", q, s, "CLR")
            + inverter(f"{name}I2", q_b, q) + gate(f"{name}T4", (q_b, s), clock_b, clock))


DEVICES = []

# PUMP_ON is already low while EN is
DEVICES += inverter("RB", "RUNB", "PUMP_ON") + inverter("RN", "RUN", "RUNB")

# clear: F is held low while the oscillator runs and rises through a 0.42/20 pFET once it stops, so CLR
# follows a stop only after some tens of ns
DEVICES += [("MNF", NFET, 1, 0.5, 1, "F", "RUN", "VSS"),
            ("MPF", PFET, 0.42, 20, 1, "F", "RUN", "VDD"),
            ("MCF1", NFET, 4, 1, 2, "VSS", "F", "VSS"), ("MCF2", NFET, 4, 1, 2, "VSS", "F", "VSS"),
            ("MCF3", NFET, 4, 1, 2, "VSS", "F", "VSS")]
DEVICES += inverter("CB", "CLRB", "F") + inverter("CL", "CLR", "CLRB")

# three-bit ripple count of P1's rises while RUN is high; the first stage's clock is shut once BOTH is
# high, so the count stops at seven, and after a stop, so that the edge in flight is not counted
DEVICES += nand("K0", "CK0B", ("P1", "BOTHB", "RUN")) + inverter("K0", "CK0", "CK0B")
DEVICES += toggle("F0", "CK0", "CK0B", "C0", "C0B")
DEVICES += toggle("F1", "C0B", "C0", "C1", "C1B")
DEVICES += toggle("F2", "C1B", "C1", "C2", "C2B")
DEVICES += nand("B", "BOTHB", ("C0", "C1", "C2")) + inverter("B", "BOTH", "BOTHB")

# the second doubler's phase: a latch open while BOTH is high, and its complement one inverter later as
# pump_osc makes P2B from P2
DEVICES += gate("LT", ("P2", "LN"), "BOTH", "BOTHB") + inverter("L1", "LNB", "LN") + inverter("L2", "Q2", "LNB")
DEVICES += gate("LH", ("Q2", "LN"), "BOTHB", "BOTH") + inverter("L3", "Q2B", "Q2")

LABELS = ["RUN", "F", "CLR", "BOTH"]
