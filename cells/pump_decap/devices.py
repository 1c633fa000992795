"""pump_decap: the 16 pF output capacitor of vpp_pump, from VPP to VSS.

doc/pump_decap.rst gives the sizing. The ring of dummy units in the layout has both plates on VSS and is not
listed, because LVS drops shorted dummies.
"""

PORTS = "VPP VSS"
DEVICES = []

UNIT = (9.9, 8.7)
UNITS = 90
CAPACITORS = [(f"C{index}", *UNIT, "VPP", "VSS") for index in range(1, UNITS + 1)]
