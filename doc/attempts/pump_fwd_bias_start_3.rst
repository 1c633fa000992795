Start-up forward bias, attempt 3: a well rail
============================================

Attempt 3 at ``pump_fwd_bias_start``, the peak forward bias of the
output wells over 400 ns from VPP = VDD, bound 0.3 V. The design at commit
448f7bc gives 0.45 to 0.62 V there, and 0.039 pC an edge at ff_3v0 and 5.1 V.

Change
------

The four output wells of the two doublers are tied to one rail, and bulk
switches are dropped. A third doubler, driven by CLK1 and CLKB1, holds the
rail, with its own output pFETs' wells on the rail and 1 pF from the rail to
VSS. The rail starts at VDD.

Run
---

A scratch deck outside the repository: the extracted ``pump_osc`` and
``pump_clk`` of commit 0842f45 from ``signoff extract``, and the three doublers
written as SPICE from the ``pump_doubler`` schematic with the extracted
doubler's main wiring capacitances added as lumped capacitors (9.5 fF from each plate to
its flying node, 3.7 to 4.8 fF from each flying node to VSS and to VPP, 2.4
to 3.3 fF between the flying nodes and to their wells, 11 fF from each well
to VSS). Each corner's models came from the header that ``signoff sim``
wrote for that corner, one thread a run. Regulation was VPP held at 5.1 V
from 100 to 400 ns, and start-up 16 pF and 4 uA from VPP = VDD.

.. list-table::
   :header-rows: 1

   * - corner
     - held at 5.1 V (V)
     - from VPP = VDD (V)
     - rail at 5.1 V (V)
   * - tt_3v0
     - 0.177
     - 0.393
     - 5.09
   * - tt_3v6
     - -0.303
     - 1.01
     - 6.09
   * - ss_3v0
     - 0.141
     - 0.686
     - 5.13
   * - ss_3v6
     - -0.272
     - 0.952
     - 6.15
   * - ff_3v0
     - 0.210
     - 0.435
     - 5.02
   * - ff_3v6
     - -0.274
     - 0.513
     - 6.02

Result
------

The rail's own doubler loses as much charge as it delivers near 2 VDD, so
the rail settles near VPP at 3.0 V and the 3.0 V corners keep 0.14 to 0.21 V
even in regulation. In start-up the 1 pF rail rises more slowly than the
flying nodes' peaks, and the peak reached 0.39 to 1.01 V. Not taken. In a
trial on the schematics with an ideal 2 VDD source on the wells instead of
the rail, every junction stayed reverse biased by at least 0.73 V in
regulation, so a rail that stands at 2 VDD before the first edge is the lever
left.
