Hand analysis
=============

Doubler step per edge
---------------------

Each rising edge of a bottom plate lifts its flying node from VDD towards
2 VDD, and the node then shares its charge with the output through the output
pFET until it settles at VPP. One edge therefore raises VPP by

.. math::

   \Delta V = \frac{C_f \, (2 V_{DD} - V_{PP})}{C_f + C_{out}}

The hand figure uses the design value Cf = 0.2 pF. The kit's model of one
10 um x 10 um ``cap_mim_m3_1`` unit is 0.206 pF at nominal capacitance,
0.180 pF at low and 0.234 pF at high.

The ``doubler`` bench prints the hand figure (``hand_step_mv``) beside the
simulated one (``step_per_edge_mv``). Its second pair of doublers has VPP held
at 5.1 V by a clamp, which lets go at 602 ns, between two edges and long after
the flying nodes have reached their steady cycle. The step is the rise of VPP
over the next four edges (606 to 631 ns) divided by four. The droop of the
4 uA load over that period, 1.56 mV per edge on 16 pF, is added back, so the
figure is the step of an unloaded output.

.. list-table:: Step per edge at tt_3v6
   :header-rows: 1
   :widths: 50 25

   * - quantity
     - value
   * - VDD
     - 3.6 V
   * - VPP
     - 5.1 V
   * - Cf
     - 0.2 pF
   * - Cout
     - 16 pF
   * - hand step
     - 25.93 mV
   * - simulated step, extracted netlist
     - 22.86 mV
   * - ratio, extracted
     - 0.88
   * - simulated step, schematic
     - 23.63 mV
   * - ratio, schematic
     - 0.91

The figures come from ``signoff sim signoff/posboost.toml doubler`` and the
same command with ``--schematic``, at commit 5d2b12c (output pFETs at W=6 um in
two fingers, the FA and FB tracks apart). ``tests/test_doubler.py`` runs the
extracted case and requires the two figures within 35% of each other.

Sources of the difference
~~~~~~~~~~~~~~~~~~~~~~~~~

The charge accounting below was made at commit c2bb9da, whose layout ran the
FA and FB tracks side by side (4.6 fF between them, 2.4 fF since 5d2b12c), so
its step at tt_3v6 was 22.57 mV.

A copy of the bench with zero-volt sources in series with the output pFET and
the restore nFET of one flying node gives the charge that one edge delivers
with VPP held at 5.1 V. It is 0.381 pC against the hand figure's 0.420 pC.

.. list-table:: Charge per edge at tt_3v6, extracted netlist
   :header-rows: 1
   :widths: 60 20 20

   * - term
     - charge
     - share
   * - hand figure, 0.2 pF x (2 VDD - VPP)
     - 0.420 pC
     - 100%
   * - kit capacitor of 0.206 pF
     - +0.013 pC
     - +3%
   * - wiring from CLK to FA (9.5 fF), in parallel with Cf
     - +0.020 pC
     - +5%
   * - parasitic capacitance of the flying node, about 38 fF, times
       (VPP - VDD)
     - -0.057 pC
     - -14%
   * - conduction while the edge is in progress
     - -0.014 pC
     - -3%
   * - delivered
     - 0.381 pC
     - 91%

The main loss is the parasitic capacitance of the flying node. The node swings
between VDD and VPP every cycle, and the charge that this capacitance takes,
Cp (VPP - VDD), never reaches the output. The extraction lists 17 fF of wiring
on FA apart from the CLK coupling, and the rest is junction and gate
capacitance of the six devices on the node. The second loss comes from the
cross-coupled gates. Each switch is turned off by the opposite flying node,
which moves during the same 0.5 ns edge, so the restore nFET returns 0.007 pC
to VDD early in the edge and the output pFET draws 0.007 pC back from VPP
in its middle.

The output pFET's drop costs nothing at this load. The flying node settles to
within 1 mV of VPP long before the opposite edge, so the transfer is complete.
The step of 0.381 pC on 16.2 pF would be 23.5 mV, and the rest of the gap to
22.57 mV comes from the bench's window, in which VPP rises by 84 mV over four
edges and each later edge finds less headroom.

At 3.0 V both losses weigh much more, because the useful headroom
2 VDD - VPP is only 0.9 V while the parasitic term scales with
VPP - VDD = 2.1 V. At tt_3v0 the parasitic capacitance takes about 0.075 pC
and the edge conduction 0.053 pC of a hand charge of 0.18 pC. A closer
estimate is

.. math::

   \Delta V = \frac{C_f \, (2 V_{DD} - V_{PP}) - C_p \, (V_{PP} - V_{DD}) - Q_e}{C_f + C_{out}}

with Cf of 0.216 pF (the kit's unit and the CLK wiring), Cp of 38 fF from the
tt_3v6 accounting, and Qe the charge lost during the edge. It gives 3.8 mV at
tt_3v0 against 4.04 mV simulated at c2bb9da.

.. list-table:: Step per edge at every corner
   :header-rows: 1
   :widths: 16 16 18 14 18 14

   * - corner
     - hand (mV)
     - extracted (mV)
     - ratio
     - schematic (mV)
     - ratio
   * - tt_3v0
     - 11.11
     - 4.38
     - 0.39
     - 6.47
     - 0.58
   * - tt_3v6
     - 25.93
     - 22.86
     - 0.88
     - 23.63
     - 0.91
   * - ss_3v0
     - 11.11
     - 6.19
     - 0.56
     - 8.28
     - 0.74
   * - ss_3v6
     - 25.93
     - 26.19
     - 1.01
     - 26.98
     - 1.04
   * - ff_3v0
     - 11.11
     - 2.36
     - 0.21
     - 4.67
     - 0.42
   * - ff_3v6
     - 25.93
     - 19.73
     - 0.76
     - 20.46
     - 0.79

The corners come from ``signoff sim signoff/posboost.toml doubler`` and the
same command with ``--schematic``, at commit 5d2b12c. The ss corners use the
high capacitor corner (0.234 pF) and the ff corners the low one (0.180 pF),
which the hand figure leaves out. Note that the hand figure overstates the
pump at 3.0 V by a factor of 2 to 5, so the pump model must take its charge
per edge from simulation rather than from the formula.

At ff_3v0 and 40 MHz the extracted step of 2.36 mV is an output current of
about 6 uA at 5.1 V, which is the weakest case. Free-running, VPP still reaches
4.99 V at 1 us there, so start-up is not at risk, but the margin under word-line
load must be shown by ``pump_load`` at ff_3v0. Smaller output and restore
devices (W = 2 um in one finger) take less charge on the flying node and raise
the schematic step at ff_3v0 from 6.0 to 8.9 mV in a trial bench, but they
raise the forward bias below as well, so the sizes stay until ``pump_clk``
fixes the edge rate.

Output well forward bias
------------------------

Each output pFET's well is tied to the higher of its flying node and VPP by
the bulk switch. On a rising edge the flying node climbs past VPP in 0.5 ns,
and the switch from the flying node to the well, whose gate is at VPP, only
conducts once the node is a threshold above VPP. The well and its 11 fF to
the substrate therefore lag, and the flying node's p+ junction in the well
conducts in the meantime.

.. list-table:: Peak forward bias of an output pFET's junctions, clamped at VPP = 5.1 V
   :header-rows: 1
   :widths: 25 25 25

   * - corner
     - extracted (V)
     - schematic (V)
   * - tt_3v0
     - 0.046
     - 0.051
   * - tt_3v6
     - 0.637
     - 0.237
   * - ss_3v0
     - 0.051
     - 0.069
   * - ss_3v6
     - 0.696
     - 0.245
   * - ff_3v0
     - 0.037
     - 0.044
   * - ff_3v6
     - 0.567
     - 0.237

The figures are ``fwd_bias_v`` from the same runs at commit 5d2b12c. The
architecture's bound, below 0.3 V at ss_3v0, holds. At 3.6 V the flying node
rises 1.5 V past VPP and the junction conducts for part of each edge. The
extraction adds the well's capacitance to the substrate, which the schematic
lacks, hence the difference. Two changes were tried in a copy of the schematic
with 11 fF from each well to VSS, and neither meets 0.3 V at every corner:
gating the flying node's switch from the opposite flying node brings the 3.6 V
corners to 0.40 to 0.51 V but raises the 3.0 V corners to 0.28 to 0.29 V, and
tying the well to the higher of the two flying nodes gives 0.28 to 0.51 V. The
item stays open in ``signoff/pending`` until the bottom-plate drivers of
``pump_clk`` set the real edge rate. With 2 ns edges the peak fell to 0.40 to
0.46 V in an earlier trial.
