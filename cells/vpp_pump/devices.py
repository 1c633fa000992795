"""vpp_pump: the regulated word-line boost pump, assembled from its sub-cells.

The oscillator runs while PUMP_ON is high, the plate drivers drive two doublers 90 degrees apart onto VPP,
the second only once pump_join has counted a long burst, pump_decap holds VPP, pump_reg compares VPP / 4
with VREF, and wl_drivers decodes A[2:0] with WLEN onto the eight word lines at VPP. cells/vpp_pump/layout.py
draws the same instances inside one p-tap ring.
"""

PORTS = "VDD VSS VREF EN A0 A1 A2 WLEN " + " ".join(f"WL{row}" for row in range(8)) + " VPP"

DEVICES = []

# each instance's nets in its cell's port order
INSTANCES = [
    ("XOSC", "pump_osc", "VDD VSS EN PUMP_ON P1 P1B P2 P2B"),
    ("XJOIN", "pump_join", "VDD VSS PUMP_ON P1 P2 Q2 Q2B"),
    ("XCLK", "pump_clk", "VDD VSS P1 P1B Q2 Q2B CLK1 CLKB1 CLK2 CLKB2"),
    ("X1", "pump_doubler", "VDD VSS VPP CLK1 CLKB1"),
    ("X2", "pump_doubler", "VDD VSS VPP CLK2 CLKB2"),
    ("XREG", "pump_reg", "VDD VSS VPP VREF EN PUMP_ON"),
    ("XDEC", "pump_decap", "VPP VSS"),
    ("XWL", "wl_drivers", "VDD VSS VPP A0 A1 A2 WLEN " + " ".join(f"WL{row}" for row in range(8))),
]
