"""wl_drivers: eight wl_driver rows, the complements of A[2:0] and WLENB for all rows.

Row r is addressed when A[2:0] = r: its NAND3 takes A_k where bit k of r is set, and the complement where it
is clear.
"""

from posboost.devices import inverter

ROWS = 8
BITS = 3

PORTS = "VDD VSS VPP A0 A1 A2 WLEN " + " ".join(f"WL{row}" for row in range(ROWS))

# the address inverters are the hand analysis's first stage; WLENB drives twice their load
DEVICES = []
for bit in range(BITS):
    DEVICES += inverter(f"A{bit}", f"A{bit}B", f"A{bit}")
DEVICES += inverter("W", "WLENB", "WLEN", n=((2, 1),), p=((2, 1), (2, 1)))


def address(row, bit):
    return f"A{bit}" if row >> bit & 1 else f"A{bit}B"


# wl_driver's ports: VDD VSS VPP A B C WLENB WL
INSTANCES = [(f"X{row}", "wl_driver", ["VDD", "VSS", "VPP"] + [address(row, bit) for bit in range(BITS)]
              + ["WLENB", f"WL{row}"]) for row in range(ROWS)]

LABELS = []
