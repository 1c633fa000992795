Regulator loop, attempt 3: one doubler pumping
==============================================

Attempt 3 at ``pump_reg_loop_edges`` and ``pump_reg_loop_delay``, on the
finger-row comparator of attempt 1 (commit 719a4a3). At 3.6 V the pump
delivers about ten times its current at ff_3v0, so VPP's slew, and with it
the edges that follow a crossing, could fall if only one doubler pumped
while VPP is near the window.

Change
------

In copies of the run folders of ``signoff sim signoff/posboost.toml reg_loop``
at commit 719a4a3, the second doubler's CLK and CLKB are held at VSS and VDD,
so only the first doubler pumps. No enable circuit was drawn: this stands for
a second doubler that runs only below the window. The edges are counted on
the first doubler's plates alone.

Run
---

ngspice on those decks and the extracted netlists of the same commit, and
``benches/reg_loop.py`` on the waveforms.

.. list-table::
   :header-rows: 1

   * - corner
     - edges after the crossing
     - delay (ns)
     - VPP's peak (V)
     - peak-to-peak (V)
   * - tt_3v0
     - 20
     - 143.8
     - 5.084
     - 0.070
   * - tt_3v6
     - 7
     - 39.0
     - 5.145
     - 0.113
   * - ss_3v0
     - 17
     - 150.7
     - 5.087
     - 0.072
   * - ss_3v6
     - 6
     - 43.3
     - 5.151
     - 0.118
   * - ff_3v0
     - 73
     - 431.7
     - 5.063
     - 0.030
   * - ff_3v6
     - 6
     - 29.5
     - 5.151
     - 0.112

Result
------

The edges and the delay grew: with half the slew the tap reaches the trip
more slowly, and the comparator, whose delay goes as the inverse square root
of the slope, decides later. Each edge is as large as before, so the
peak-to-peak fell to 0.112 to 0.118 V at 3.6 V, under the 0.15 V of
``pump_reg_loop_ripple``. At ff_3v0 one doubler barely outruns the load, so
the pump needs both at 3.0 V. Not taken for the loop rows; the ripple lever
waits for a circuit that enables the second doubler only below the window.
