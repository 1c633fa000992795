pump_doubler
============

``pump_doubler`` is one cross-coupled voltage doubler of ``vpp_pump``. Two
flying capacitors have their bottom plates driven by complementary clocks. A
flying node is restored to VDD by an nFET while its bottom plate is low, and
lifted towards 2 VDD when the plate rises, when an output pFET passes its
charge to VPP. The pump uses two instances driven 90 degrees apart, so VPP
sees four edges per clock period.

.. list-table:: Ports
   :header-rows: 1
   :widths: 20 20 60

   * - port
     - direction
     - notes
   * - VDD
     - supply
     - restore level of the flying nodes
   * - VSS
     - supply
     - p-tap guard ring
   * - VPP
     - output
     - boosted supply
   * - CLK, CLKB
     - input
     - bottom plates, complementary, crossing near mid-rail

.. list-table:: Devices
   :header-rows: 1
   :widths: 15 25 25 35

   * - name
     - device
     - size (W/L um, fingers)
     - connection (d g s b)
   * - MN1, MN2
     - ``nfet_g5v0d10v5``
     - 4/0.5, 2
     - FA FB VDD VSS, FB FA VDD VSS
   * - MP1, MP2
     - ``pfet_g5v0d10v5``
     - 6/0.5, 2
     - VPP FB FA WA, VPP FA FB WB
   * - MB1, MB2
     - ``pfet_g5v0d10v5``
     - 1/0.5, 1
     - WA VPP FA WA, WA FA VPP WA
   * - MB3, MB4
     - ``pfet_g5v0d10v5``
     - 1/0.5, 1
     - WB VPP FB WB, WB FB VPP WB
   * - C1, C2
     - ``cap_mim_m3_1``
     - 10 x 10 um
     - FA CLK, FB CLKB (top plate first)

Each output pFET sits with its two bulk switches in its own n-well, whose
n-well ring is the well's tie (WA or WB). The bulk switches tie the well to
the higher of the flying node and VPP. No gate oxide sees more than VDD. The
two n-wells are 2.5 um apart, beyond nwell.8, and the nFETs sit in the
substrate to their right. All devices are inside one p-tap ring.

Terminals rise on metal2 to metal3 tracks above the devices, from bottom to
top WA and WB, FB, VDD, VPP and FA, so that VDD and VPP lie between the two
flying nodes. The capacitors sit above the tracks with their top plates
strapped down on metal4, and the second is mirrored so that both bottom-plate
tabs, which carry the CLK and CLKB pins, face outwards. The inner nets FA, FB,
WA and WB are labelled in the top cell for the benches.

The cell measures 897 um2 (``pump_doubler.area_um2``). Its figures on the
extracted ``pump_osc`` and ``pump_clk``, with the output wells' forward bias in
regulation and during start-up, are in ``doc/pump_clk.rst``, and the hand
figures beside them in ``doc/hand_analysis.rst``.
