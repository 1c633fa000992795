Static hysteresis, attempt 2: the fifth finger switched by the decision itself
==============================================================================

Attempt 2 at ``pump_reg_hysteresis_static`` and
``pump_reg_hysteresis_static_corners``, after attempt 1 turned its switch on
only after the gate had decided.

Change
------

As attempt 1, but two inverters square UP into RUN, the NAND gate takes RUN
in place of UP, and MSH's gate is on RUN, so that the switch and PUMP_ON
follow the same node. RUN is the block's third track, so that its wire to
MSH crosses the first lane between CMP and VDD. The change was made in
``cells/pump_reg`` on the files of commit 8aad518; drc, lvs and the ring
check pass.

Run
---

``signoff run signoff/posboost.toml`` on that tree, extracted, against the
same command on commit 30cfaf6.

.. list-table::
   :header-rows: 1

   * - figure
     - commit 30cfaf6
     - attempt 2
   * - static hysteresis, corners (mV)
     - 0.06 to 0.12
     - 30.4 to 38.7
   * - static hysteresis, 80 samples (mV)
     - 0.05 to 0.12
     - 0 (tt_3v6 sample 36) and 25.9 to 48.9
   * - ``pump_reg_loop_ripple`` at ss_3v6 (V)
     - 0.105
     - 0.163, over the 0.15 V of the row
   * - ``vpp_ripple`` at ss_3v6 (V)
     - 0.079
     - 0.136
   * - ``pump_reg_loop_edges``, largest
     - 11 (tt_3v0)
     - 17 (ff_3v0)
   * - ``pump_reg_loop_delay`` at ff_3v6 (ns)
     - 29.6
     - 30.2
   * - ``idle_current`` (uA)
     - 13.1 to 42.6
     - no whole cycle at five corners

Result
------

The static hysteresis is there at every corner, but at 30 to 39 mV it is
too large for the ripple at 3.6 V, where three or four edges follow the
crossing: ``pump_reg_loop_ripple`` is missed at ss_3v6, a row that holds
without it. The extraction couples RUN to CMP by 1.5 fF. RUN is CMP
inverted three times, so at a trip its edge kicks CMP back, and PUMP_ON
rang for some nanoseconds at each trip (7.5 ns at the lower trip at tt_3v0):
``pump_idle`` found no whole cycle at five corners, and one sample of
``reg_static`` ended with no hysteresis and 11 edges of PUMP_ON. Schematic
trials (the comparator's netlist with the kit's models, VPP driven as in
``reg_static``) gave 6.6 to 15.3 mV for two such fingers in series, whose
share falls at 3.6 V, and 16.4 to 21.1 mV for eight 1/0.9 fingers a side and
a ninth on side B, which spread from 11.9 to 31.3 mV over 16 mismatch
samples at tt_3v0. Not taken.
