Static hysteresis, attempt 1: a fifth pair finger switched onto XB by UP
========================================================================

Attempt 1 at ``pump_reg_hysteresis_static`` and
``pump_reg_hysteresis_static_corners`` (at least 10 mV at VPP, ``reg_static``).
The comparator of commit 8aad518 gives 0.05 to 0.12 mV over the 80 samples
and 0.06 to 0.12 mV at the six corners.

Change
------

A fifth ``nfet_03v3_nvt`` finger of the pair's size (2/0.9) on VREF ends the
pair row, its drain XH and a dummy on XH beyond it. An ``nfet_g5v0d10v5``
0.42/1, MSH, joins XH to XB with its gate on UP, so that side B carries five
fingers while CMP is low and four while it is high. In weak inversion the
upper trip then lies n Ut ln(5/4) above the lower one at the tap, about 8 mV
or 33 mV at VPP. MSH sits in a one-device finger row right of the pair,
XB reaches it in metal2 and metal3, and UP comes from the gate's track.

The change was made in ``cells/pump_reg`` on the files of commit 8aad518;
drc and lvs of every cell pass, and the ring check passes.

Run
---

``signoff run signoff/posboost.toml`` on that tree, extracted. The earlier
figures are those of the same command on commit 30cfaf6.

.. list-table::
   :header-rows: 1

   * - figure
     - commit 30cfaf6
     - attempt 1
   * - static hysteresis, corners (mV)
     - 0.06 to 0.12
     - 0.12 at tt_3v0 and 0.15 at ss_3v0; 29.5 to 34.8 elsewhere
   * - static hysteresis, 80 samples (mV)
     - 0.05 to 0.12
     - 0.09 to 47.2, 66 samples under 10
   * - ``reg_trip`` hysteresis, corners (mV)
     - 2.6 to 3.5
     - 32.2 to 40.7
   * - ``pump_reg_loop_ripple`` at ss_3v6 (V)
     - 0.105
     - 0.163, over the 0.15 V of the row
   * - ``pump_reg_loop_edges``, largest
     - 11 (tt_3v0)
     - 15 (ff_3v0)
   * - ``pump_reg_loop_delay`` at ff_3v6 (ns)
     - 29.6
     - 29.7
   * - ``idle_current`` at ff_3v0 (uA)
     - 42.6
     - 49.8

Result
------

MSH conducts only once UP is some 0.8 V above XH, which sits near CS at
about 1.1 V, while the NAND gate decides PUMP_ON at about 1.4 V on UP. On
the slow ramp PUMP_ON flips before MSH turns on, the bench turns VPP round,
and CMP settles between the trips with UP near 1.4 V: no static hysteresis
at 3.0 V. The hysteresis that does form, 30 to 40 mV at 3.6 V, lifts the
burst's peak-to-peak at ss_3v6 over the row's bound, and the most edges
after the crossing grew from 11 to 15. Not taken.
