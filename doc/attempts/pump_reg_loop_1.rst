Regulator loop, attempt 1: a compact comparator with small inner nodes
======================================================================

Attempt 1 at ``pump_reg_loop_edges`` (at most one plate edge after the tap's
crossing of the upper trip) and ``pump_reg_loop_delay`` (at most 5 ns from the
crossing to the oscillator's stop, at ff_3v6). The rows-block comparator at
commit 9968581 gives 15 to 66 edges and 73.8 ns at ff_3v6 in ``reg_loop``
with four bursts under the word-line load.

Change
------

The comparator is redrawn as finger rows (``posboost.primitives.fingers``)
beside the bottom leg: a common-centroid ``nfet_03v3_nvt`` pair of four 2/0.9
fingers a side, one diode and one cross-coupled 0.42/1 load a side, and an
output stage of two 0.42/1 pFETs from XA against a 0.42/10 pull-down on VREF
(commits 267bc84 and 719a4a3, ``doc/pump_reg.rst``). XA carries 6.4 fF of
wiring where it carried 24.5 fF, and 15.4 fF in all.

Run
---

``signoff sim signoff/posboost.toml reg_loop`` at commit 719a4a3, extracted.
drc, lvs and pex of ``pump_reg`` pass.

.. list-table::
   :header-rows: 1

   * - corner
     - edges after the crossing
     - delay (ns)
     - VPP's peak (V)
     - peak-to-peak (V)
   * - tt_3v0
     - 10
     - 72.5
     - 5.091
     - 0.067
   * - tt_3v6
     - 5
     - 26.8
     - 5.202
     - 0.160
   * - ss_3v0
     - 7
     - 60.7
     - 5.133
     - 0.116
   * - ss_3v6
     - 5
     - 34.5
     - 5.215
     - 0.186
   * - ff_3v0
     - 13
     - 75.9
     - 5.087
     - 0.060
   * - ff_3v6
     - 4
     - 19.8
     - 5.182
     - 0.135

Result
------

The delay at ff_3v6 fell from 73.8 to 19.8 ns and the edges from 15 to 4
there, still four times the rows' bounds. The comparator's delay on a ramp
matches sqrt(2 C dV / (Gm s)) with C = 15.4 fF on XA, dV = 353 mV and
Gm = 18.8 uS at tt_3v0 (``tests/test_reg_loop.py``), so 5 ns at ff_3v6 needs
C dV / Gm some 19 times smaller at the same slope, while the current stays
under 5 uA. Taken into the cell for its delay, its peak and its hysteresis
spread.
