Start-up forward bias of vpp_pump, attempt 3: well tie, cross-gated switches, slower plates
===========================================================================================

Attempt 3 at ``pump_start_fwd_bias``, the peak forward bias of the p+
junctions in the doublers' output wells in ``pump_start``, bound 0.3 V. The
extracted block at commit 5fb86c2 gives 0.574 to 0.733 V there, with the peak
during VDD's ramp, ``startup_us`` of 0.79 to 1.87 us and VPP's peak at 5.07 to
5.14 V.

Attempts 1 and 2 show that the wells, not VPP, are what start-up leaves
behind. Each well is switched by MB1 (gate on VPP) and MB2 (gate on the
flying node), and both are off while the flying node and VPP are within a
pFET threshold of each other. That is the case in the low part of VDD's ramp,
when every node is under a threshold, and again when VPP comes near VDD. This attempt
gives the wells three things that do not depend on that difference.

Change
------

Three changes, each emulated in a copy of ``benches/pump_start.sp`` with kit
devices on the extracted block's inner nets (``xdut.x1_wa`` and the like, so
the deck runs on the extracted netlist only). The added devices carry the
kit model's junctions but no drawn layout, so the extra well area, wiring and
the MIM capacitors' placement are not in the figures.

* Well tie. A ``pfet_g5v0d10v5`` of 1/0.5 um from VDD to each of the four
  output wells, gated by VPP, with its body on the well. It holds the well at
  VDD while VPP is more than a threshold under VDD, and is off above that.
* Cross-gated bulk switch. A ``pfet_g5v0d10v5`` of 3/0.5 um from each flying
  node to its own well, gated by the other flying node of the doubler, in
  parallel with MB1. Its drive is the swing between the two flying nodes, so
  it has no dead zone near VPP = VDD.
* Slower plate edges. A ``cap_mim_m3_1`` of 10 x 10 um (0.2 pF, as much as a
  flying capacitor) from each of CLK1, CLKB1, CLK2 and CLKB2 to VSS. It acts
  in regulation as well as at start-up.

::

   --- benches/pump_start.sp
   +++ build/fwd/pump_start_3.sp
   @@ -14,6 +14,26 @@
    * EN is tied to VDD, as the controller holds it high; no row is addressed
    xdut vdd vss vref vdd vss vss vss vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vpp vpp_pump
    
   +* the extracted netlist's flattened net names, so this deck runs on the extracted vpp_pump only
   +
   +* each output well tied to VDD by a 1/0.5 pfet_g5v0d10v5 gated by VPP, on only while VPP is under VDD
   +xtie_x1_wa xdut.x1_wa vpp vdd xdut.x1_wa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
   +xtie_x1_wb xdut.x1_wb vpp vdd xdut.x1_wb sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
   +xtie_x2_wa xdut.x2_wa vpp vdd xdut.x2_wa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
   +xtie_x2_wb xdut.x2_wb vpp vdd xdut.x2_wb sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
   +
   +* a 3/0.5 bulk switch from each flying node to its well, gated by the other flying node
   +xcross_x1_fa xdut.x1_wa xdut.x1_fb xdut.x1_fa xdut.x1_wa sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
   +xcross_x1_fb xdut.x1_wb xdut.x1_fa xdut.x1_fb xdut.x1_wb sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
   +xcross_x2_fa xdut.x2_wa xdut.x2_fb xdut.x2_fa xdut.x2_wa sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
   +xcross_x2_fb xdut.x2_wb xdut.x2_fa xdut.x2_fb xdut.x2_wb sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
   +
   +* 0.2 pF of MIM from each bottom plate to VSS, as much as a flying capacitor, to slow the plate edges
   +xload_clk1 xdut.clk1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
   +xload_clkb1 xdut.clkb1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
   +xload_clk2 xdut.clk2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
   +xload_clkb2 xdut.clkb2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
   +
    * word lines

The deck's title line names the attempt and is otherwise unchanged.

How the three were chosen
-------------------------

Before the run below, the levers were tried alone and in pairs in scratch
runs: ngspice run directly on the decks that ``signoff sim`` wrote for
pump_start at commit 5fb86c2, with the devices added, the plate load as an
ideal capacitor (0.2 pF a plate unless the table says otherwise), the nodes
of X1 written out, and each run stopped at 2.5 us. Only tt_3v6, ff_3v6 and ss_3v0 were run. The figure is the largest
bias up to 2.5 us.

.. list-table::
   :header-rows: 1

   * - devices added
     - tt_3v6 (V)
     - ff_3v6 (V)
     - ss_3v0 (V)
   * - none (the committed bench)
     - 0.680
     - 0.733
     - 0.574
   * - cross-gated switches, 3/0.5
     - 0.716
     - 0.811
     - 0.577
   * - plate load, 0.4 pF a plate
     - 0.504
     - 0.555
     - 0.468
   * - well tie, 1/0.5
     - 0.489
     - 0.576
     - 0.361
   * - well tie and cross-gated switches
     - 0.314
     - 0.336
     - 0.297
   * - well tie and plate load
     - 0.312
     - 0.406
     - 0.314
   * - cross-gated switches and plate load
     - 0.517
     - 0.558
     - 0.458
   * - all three
     - 0.221
     - 0.234
     - 0.238

The first line is from the ``signoff sim`` run of the committed bench. A tie
of 4/0.5 with the cross-gated switches gave 0.39 to 0.42 V and one of
0.42/4 gave 0.38 to 0.61 V, so the tie was kept at 1/0.5. Stopped at 2.5 us,
these runs did not reach the end of the start at 3.0 V, where the run below
found the cost.

Run
---

At commit 5fb86c2, after ``make gds netlists`` and ``signoff run
signoff/posboost.toml --only drc,lvs,pex``, the command was ``signoff sim
build/fwd/posboost_3.toml pump_start -j 3``, on the extracted netlists. The
configuration is an uncommitted copy of ``signoff/posboost.toml`` whose
``pump_start`` bench names the changed deck, with the same post script. The
time of the peak, VPP at that time, and the largest bias until VPP first
reaches 4.5 V were read from ``pump_start.txt`` in each run folder.

.. list-table::
   :header-rows: 1

   * - corner
     - forward bias (V)
     - peak at (us)
     - VPP then (V)
     - up to VPP = 4.5 V (V)
     - startup_us
     - VPP's peak (V)
     - VPP at 7 us (V)
     - bursts
   * - tt_3v0
     - 0.365
     - 6.871
     - 4.84
     - 0.238
     - 1.760
     - 4.844
     - 4.840
     - 0
   * - tt_3v6
     - 0.220
     - 0.934
     - 0.79
     - 0.220
     - 0.986
     - 5.142
     - 5.083
     - 2
   * - ss_3v0
     - 0.354
     - 4.037
     - 4.86
     - 0.234
     - 2.055
     - 4.865
     - 4.860
     - 0
   * - ss_3v6
     - 0.214
     - 4.059
     - 5.06
     - 0.205
     - 1.153
     - 5.140
     - 5.092
     - 2
   * - ff_3v0
     - 0.365
     - 2.832
     - 4.82
     - 0.232
     - 1.553
     - 4.822
     - 4.817
     - 0
   * - ff_3v6
     - 0.241
     - 0.978
     - 1.05
     - 0.226
     - 0.852
     - 5.139
     - 5.078
     - 2

Result
------

The row is met at the three 3.6 V corners (0.214 to 0.241 V) and missed at
the three 3.0 V corners (0.354 to 0.365 V). ``pump_start_peak`` is met with
5.14 V. ``startup_time`` reads as met, 0.85 to 2.06 us, but at 3.0 V only
because VPP enters the window at its lower edge. There VPP stalls at 4.82 to
4.86 V, never reaches the regulator's upper trip, PUMP_ON stays high to 7 us
and no burst follows. The changes cost the pump its ability to reach
regulation at 3.0 V, so the attempt fails on that as well as on the row.

The start itself is held. Up to VPP = 4.5 V the bias stays at 0.20 to 0.24 V
at every corner, through the ramp and the first edges, and at 3.6 V it never
passes 0.3 V. At 3.0 V it passes 0.3 V from 2.35 to 2.94 us, when VPP is at
4.70 to 4.74 V, and again at hundreds of edges to the end of the run. In a
scratch run of the same deck at ff_3v0 and tt_3v0 with the nodes of X1
written out, the bias there is VPP over a well (0.36 V), at the crossing of
the two flying nodes. The cross-gated switch of the falling flying node is
still on until the other flying node has risen, so it draws the well down
with the falling node below VPP, and MB2 reconnects the well to VPP only once
the flying node is a threshold under VPP. The slower plates lengthen that
crossing. Near 4.85 V the flying nodes reach only about 4.9 V, against 6 V
for twice VDD. Which of the three changes costs the most charge was not
separated. Not taken.

A well tie held at VDD while VPP is low, together with a bulk switch whose
drive does not vanish near VPP = VDD, is what brought the start under 0.3 V.
The levers left are a cross-gated switch that turns off before its flying
node starts to fall, and drive to the wells that does not need slower plates.
