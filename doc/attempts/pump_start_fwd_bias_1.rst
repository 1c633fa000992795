Start-up forward bias of vpp_pump, attempt 1: a precharge of VPP
================================================================

Attempt 1 at ``pump_start_fwd_bias``, the peak forward bias of the p+
junctions in the doublers' output wells in ``pump_start``, bound 0.3 V. The
extracted block at commit 5fb86c2 gives 0.574 to 0.733 V there, with the peak
during VDD's ramp, ``startup_us`` of 0.79 to 1.87 us and VPP's peak at 5.07 to
5.14 V.

Change
------

VPP is precharged from VDD while VDD ramps, so that it follows VDD less a
threshold before the pump has lifted it. The precharge is emulated in a copy
of ``benches/pump_start.sp`` by four diode-connected ``nfet_g5v0d10v5`` of
5/0.5 um in parallel from VDD to VPP, with their body on VSS. They carry the
kit model's junctions but no drawn layout. Once VPP passes VDD their gate is
no higher than either terminal and they are off.

::

   --- benches/pump_start.sp
   +++ build/fwd/pump_start_1.sp
   @@ -14,6 +14,9 @@
    * EN is tied to VDD, as the controller holds it high; no row is addressed
    xdut vdd vss vref vdd vss vss vss vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vpp vpp_pump
    
   +* precharge of VPP: four diode-connected nfet_g5v0d10v5, 5/0.5 each, from VDD to VPP
   +xpre vdd vdd vpp vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
   +
    * word lines

The deck's title line names the attempt and is otherwise unchanged.

Run
---

At commit 5fb86c2, after ``make gds netlists`` and ``signoff run
signoff/posboost.toml --only drc,lvs,pex``, the command was ``signoff sim
build/fwd/posboost_1.toml pump_start -j 3``, on the extracted netlists. The
configuration is an uncommitted copy of ``signoff/posboost.toml`` whose
``pump_start`` bench names the changed deck, with the same post script. The
time of the peak, and VDD and VPP at that time, were read from
``pump_start.txt`` in each run folder.

.. list-table::
   :header-rows: 1

   * - corner
     - forward bias (V)
     - peak at (us)
     - VDD then (V)
     - VPP then (V)
     - startup_us
     - VPP's peak (V)
   * - tt_3v0
     - 0.739
     - 0.721
     - 2.16
     - 1.10
     - 1.133
     - 5.068
   * - tt_3v6
     - 0.757
     - 0.582
     - 2.10
     - 1.03
     - 0.667
     - 5.141
   * - ss_3v0
     - 0.633
     - 0.671
     - 2.01
     - 0.95
     - 1.386
     - 5.068
   * - ss_3v6
     - 0.645
     - 0.535
     - 1.93
     - 0.86
     - 0.802
     - 5.124
   * - ff_3v0
     - 0.911
     - 0.837
     - 2.51
     - 1.44
     - 0.916
     - 5.065
   * - ff_3v6
     - 0.918
     - 0.734
     - 2.64
     - 1.55
     - 0.549
     - 5.130

Result
------

The row is missed at every corner, and by more than before the change: 0.633
to 0.918 V against 0.574 to 0.733 V. ``startup_time`` is met, 0.55 to 1.39 us
and faster than without the precharge, and so is ``pump_start_peak`` with
5.14 V. The bias passes 0.3 V at 0.39 to 0.53 us, with VDD at 1.4 to 1.6 V, and
stays over it until 1.28 to 1.37 us, when VPP stands at 2.6 to 4.4 V.

The peak moves earlier in the ramp, to VDD of 1.9 to 2.6 V with VPP about
1 V below VDD. A precharged VPP keeps the bulk switches off for longer,
because MB1 (gate on VPP) needs its flying node a threshold above VPP and MB2
(gate on the flying node) needs VPP a threshold above the flying node. In a
scratch run of the same deck at ff_3v6 with the nodes of X1 written out, at
the peak the flying node FA stood at 1.9 V, its well WA at 1.1 V, VPP at
1.44 V and FB at 0.8 V, so neither switch of WA conducted and the well had
also fallen below VPP. The flying nodes sit well under VDD while VPP is low,
because the cross-coupled nFETs restore one only when the other is a
threshold above VDD. Not taken.
