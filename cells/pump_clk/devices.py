from posboost.devices import NFET, PFET, inverter

PORTS = "VDD VSS P1 P1B P2 P2B CLK1 CLKB1 CLK2 CLKB2"

FIRST = {"n": ((1, 1),), "p": ((2, 1),)}
SECOND = {"n": ((2, 1),), "p": ((6, 2),)}
LAST = {"n": ((1, 1), (0.42, 1)), "p": ((4, 2),), "length": 1}
KEEPER = {"n": ((1, 1),), "p": ((2, 1),)}


def plate(name, output, input_):
    """three stages from a phase to a bottom plate, so the plate is the phase's complement"""
    first, second = f"{name.lower()}_1", f"{name.lower()}_2"
    return (inverter(f"{name}A", first, input_, **FIRST) + inverter(f"{name}B", second, first, **SECOND)
            + inverter(f"{name}C", output, second, **LAST))


def doubler(number, phase, phase_b):
    """the two plates of one doubler; a keeper pair ties the first stages so that the plates cross together"""
    clk, clkb = f"CLK{number}", f"CLKB{number}"
    delayed = f"{phase.lower()}_d"
    devices = plate(clk, clk, phase_b) + plate(clkb, clkb, delayed)

    # the phase leads its complement by one inverter in pump_osc, so a gate that is always on delays it by as much
    devices += [(f"MND{number}", NFET, 1, 0.5, 1, delayed, "VDD", phase), (f"MPD{number}", PFET, 2, 0.5, 1, delayed, "VSS", phase)]
    one, other = f"{clk.lower()}_1", f"{clkb.lower()}_1"
    devices += inverter(f"K{number}A", other, one, **KEEPER) + inverter(f"K{number}B", one, other, **KEEPER)
    return devices


DEVICES = doubler(1, "P1", "P1B") + doubler(2, "P2", "P2B")

LABELS = []
