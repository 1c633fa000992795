Start-up forward bias of vpp_pump, attempt 2: a power-on hold
=============================================================

Attempt 2 at ``pump_start_fwd_bias``, the peak forward bias of the p+
junctions in the doublers' output wells in ``pump_start``, bound 0.3 V. The
extracted block at commit 5fb86c2 gives 0.574 to 0.733 V there, with the peak
during VDD's ramp, ``startup_us`` of 0.79 to 1.87 us and VPP's peak at 5.07 to
5.14 V.

Change
------

The pump is held off until VDD is up, as a power-on gate on EN inside the
block would hold it. EN low stops the oscillator and holds PUMP_ON low. The
gate is emulated in a copy of ``benches/pump_start.sp`` by an ideal source on
the EN pin, at 0 V until 1.05 us, 50 ns after the end of VDD's ramp, and at
VDD 5 ns later. Nothing inside the block is changed.

::

   --- benches/pump_start.sp
   +++ build/fwd/pump_start_2.sp
   @@ -11,8 +11,9 @@
    vss vss 0 0
    vref vref 0 1.275
    
   -* EN is tied to VDD, as the controller holds it high; no row is addressed
   -xdut vdd vss vref vdd vss vss vss vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vpp vpp_pump
   +* EN stands for an internal power-on gate: low until VDD's ramp has ended, then high in 5 ns
   +ven en 0 pwl(0 0 1.05u 0 1.055u {vdd})
   +xdut vdd vss vref en vss vss vss vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vpp vpp_pump
    
    * word lines

The deck's title line names the attempt and is otherwise unchanged.

Run
---

At commit 5fb86c2, after ``make gds netlists`` and ``signoff run
signoff/posboost.toml --only drc,lvs,pex``, the command was ``signoff sim
build/fwd/posboost_2.toml pump_start -j 3``, on the extracted netlists. The
configuration is an uncommitted copy of ``signoff/posboost.toml`` whose
``pump_start`` bench names the changed deck, with the same post script. The
times of the peaks, VDD and VPP at those times, and the largest bias before
1.05 us, while the pump is held, were read from ``pump_start.txt`` in each run
folder.

.. list-table::
   :header-rows: 1

   * - corner
     - forward bias (V)
     - peak at (us)
     - VPP then (V)
     - held, largest (V)
     - held, at VDD (V)
     - startup_us
     - VPP's peak (V)
   * - tt_3v0
     - 0.656
     - 1.257
     - 0.61
     - 0.574
     - 1.56
     - 1.824
     - 5.067
   * - tt_3v6
     - 0.772
     - 1.246
     - 0.92
     - 0.558
     - 1.58
     - 1.259
     - 5.124
   * - ss_3v0
     - 0.658
     - 1.194
     - 0.37
     - 0.547
     - 1.50
     - 2.166
     - 5.069
   * - ss_3v6
     - 0.767
     - 1.198
     - 0.60
     - 0.554
     - 1.53
     - 1.464
     - 5.144
   * - ff_3v0
     - 0.655
     - 1.289
     - 0.82
     - 0.590
     - 1.64
     - 1.539
     - 5.065
   * - ff_3v6
     - 0.770
     - 1.271
     - 1.20
     - 0.599
     - 1.66
     - 1.087
     - 5.130

Result
------

The row is missed at every corner: 0.655 to 0.772 V, higher than without the
hold at five corners and 0.02 V lower at ff_3v0. ``startup_time`` is met
with 1.09 to 2.17 us, 0.27 to 0.31 us slower than without the hold, and
``pump_start_peak`` with 5.14 V.

The hold does not keep the wells quiet during the ramp. PUMP_ON stays under
0.28 V and VPP under 0.07 V until 1.05 us, yet the bias reaches 0.55 to 0.60 V
with VDD at 1.5 to 1.7 V. In a scratch run of the same deck at tt_3v6 with the
nodes of X1 written out, the bottom plates of ``pump_clk`` settled into their
resting state there, CLKB1 rising to VDD and falling back and CLK1 rising,
and each move carried a flying node by about 1 V from near 0.3 V. With VPP
near 0 V, MB1 turns on only once the flying node has passed the pFET
threshold, so the well was left behind. After the hold, the first edges come
at the full VDD onto a VPP under 1.2 V, and the peak bias of 0.65 to 0.77 V
comes 0.14 to 0.24 us after EN rises. The bias stays over 0.3 V until 1.85 to
2.06 us, with VPP at 2.6 to 4.5 V. Not taken.
