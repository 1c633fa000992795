Start-up forward bias, attempt 1: a weaker plate pull-up
==========================================================

Attempt 1 at ``pump_fwd_bias_start``, the peak forward bias of the
output wells over 400 ns from VPP = VDD, bound 0.3 V. The design at commit
448f7bc gives 0.45 to 0.62 V there, and 0.039 pC an edge at ff_3v0 and 5.1 V.

Change
------

The last pull-up of each plate chain in ``pump_clk`` is 1 um wide instead of
2 um, so that the plate's current, and with it the flying node's overshoot
over VPP, is about halved. The patch, on a clone of commit 448f7bc, with the
schematic regenerated:

::

   diff --git a/cells/pump_clk/devices.py b/cells/pump_clk/devices.py
   index 8adbcf1..f45c4aa 100644
   --- a/cells/pump_clk/devices.py
   +++ b/cells/pump_clk/devices.py
   @@ -13,7 +13,7 @@ def inverter(name, output, input_, n=((1, 1),), p=((2, 1),)):
    
    FIRST = {"n": ((1, 1),), "p": ((2, 1),)}
    SECOND = {"n": ((2, 1),), "p": ((6, 2),)}
   -LAST = {"n": ((1, 1),), "p": ((2, 1),)}
   +LAST = {"n": ((1, 1),), "p": ((1, 1),)}
    KEEPER = {"n": ((1, 1),), "p": ((2, 1),)}

Run
---

``make`` and ``signoff sim signoff/posboost.toml doubler`` in that clone, on the
extracted netlists. LVS of ``pump_clk`` passed.

.. list-table::
   :header-rows: 1

   * - corner
     - held at 5.1 V (V)
     - held at 5.4 V (V)
     - from VPP = VDD (V)
     - charge at 5.1 V (pC)
   * - tt_3v0
     - 0.055
     - 0.045
     - 0.335
     - 0.038
   * - tt_3v6
     - 0.159
     - 0.115
     - 0.387
     - 0.371
   * - ss_3v0
     - 0.054
     - 0.049
     - 0.375
     - 0.063
   * - ss_3v6
     - 0.160
     - 0.112
     - 0.435
     - 0.419
   * - ff_3v0
     - 0.051
     - 0.040
     - 0.319
     - 0.015
   * - ff_3v6
     - 0.153
     - 0.110
     - 0.352
     - 0.322

Result
------

The start-up peak fell to 0.32 to 0.44 V, still over the bound at every
corner. The charge per edge at ff_3v0 fell from 0.039 to 0.015 pC, because
the slower rise lengthens the time in which both flying nodes are in
mid-swing and charge leaks back. Not taken.
