pump_reg
========

``pump_reg`` regulates VPP. A divider of four equal legs puts VPP/4 on the
tap, and a hysteretic comparator compares the tap with VREF. Its output, with
EN, is PUMP_ON, which is high while VPP is below the window and runs
``pump_osc``. VPP centres on 4 x VREF = 5.10 V.

.. list-table:: Ports
   :header-rows: 1
   :widths: 20 20 60

   * - port
     - direction
     - notes
   * - VDD, VSS
     - supply
     - VSS is the p-tap ring; the comparator runs from VDD
   * - VPP
     - input
     - the divider's top; the divider draws 0.40 to 0.49 uA at 5.4 V
   * - VREF
     - input
     - 1.275 V, gate load only: the input pair and the two tail sources
   * - EN
     - input
     - low holds PUMP_ON low
   * - PUMP_ON
     - output
     - EN and not CMP, to ``pump_osc``

.. list-table:: Devices (W/L um)
   :header-rows: 1
   :widths: 30 70

   * - part
     - devices
   * - divider
     - four diode-connected ``pfet_g5v0d10v5`` 2/10 (MD1 to MD4), each in its
       own n-well with its body at its source and an n-well ring on it, and a
       ``cap_mim_m3_1`` 15 x 15 across each leg, its top plate on the upper
       node
   * - tail
     - two ``nfet_g5v0d10v5`` 0.42/4 with their gates on VREF, about 1.1 uA
       each at tt_3v0
   * - input pair
     - two ``nfet_03v3_nvt`` 8/0.9 in two fingers, TAP on MI1 and VREF on MI2
   * - loads
     - on each side three diode-connected and four cross-coupled
       ``pfet_g5v0d10v5`` 0.42/1; the cross-coupled pair is 4/3 of the
       diodes, which sets the hysteresis
   * - output stage
     - two 0.42/1 pFETs from XA pull CMP up, two from XB feed an nFET mirror
       (0.42/1) that pulls it down, so CMP is high while the tap is above the
       trip
   * - gate
     - an inverter from CMP to UP (0.42/1 and 1/1), a NAND2 of UP and EN, and
       an inverter to PUMP_ON

The cell is given as a device list in ``cells/pump_reg/devices.py``, from
which ``pump_reg.sch`` is written. ``layout.py`` draws the comparator and the
gate as a ``posboost.primitives.rows`` block (the sub-cell ``pump_reg_cmp``)
and the divider beside it: the four legs in a row at one pitch, alike in
orientation, and each capacitor above its leg. One p-tap ring surrounds both
in the top cell. The cell measures 170.7 x 31.7 um, 5406 um2
(``pump_reg.area_um2``), and carries 370 fF of wiring
(``pump_reg.wiring_fF``). The nets TAP and CMP are labelled for the benches.

Sizing
------

The divider. A 2/10 leg carries 0.46 uA at 1.35 V at tt_3v0, so the divider
holds its 1 uA at 5.4 V with margin at every corner. The tap's error from
the legs' mismatch is the bottom leg's threshold less the mean of the four,
0.87 sigma of one leg, and the kit gives a 2/10 pFET 2.7 mV, so the legs move
VPP by about 9 mV (one sigma). Each leg's n-well and each capacitor's bottom
plate put about 20 fF on N2, N3 and TAP. Against the 450 fF capacitors that
leaves the tap about 0.9 of a quarter of a fast step of VPP (a ladder of the
four capacitors with 20 fF at each inner node), and the legs restore the
rest over some hundreds of ns.

The comparator. With the tail at about 2.2 uA the pair runs near weak
inversion. The trip comes when the side that is turning on carries 4/3 of
the other's current, less where the cross-coupled device on the high side
is still leaving its linear region. Small loads keep the two inner nodes
light, at about 35 fF of wiring each and as much again of devices; their
mismatch dominates the offset, 6.0 mV at the tap (one sigma), and the
spread of the hysteresis.

The current. In the state with PUMP_ON high the tail's 2.2 uA and the
mirror branch flow together, 2.7 to 4.6 uA from VDD; with PUMP_ON low the
output stage draws nothing and the comparator takes 1.7 to 2.8 uA.

Figures per corner
------------------

``reg_trip`` ramps VPP on the extracted ``pump_reg`` from 4.6 V to 5.6 V and
back, at 5 mV/us between 4.9 and 5.3 V and at 0.1 V/us outside, so that the
comparator's delay of some 100 ns at its trip adds under 1 mV. The trips are
VPP at PUMP_ON's fall on the way up and its rise on the way down
(``benches/reg_trip.py``). The figures are from ``signoff sim
signoff/posboost.toml reg_trip`` at commit 914f9d2.

.. list-table::
   :header-rows: 1

   * - corner
     - upper trip (V)
     - lower trip (V)
     - hysteresis (mV)
     - divider at 5.4 V (uA)
     - comparator, PUMP_ON high / low (uA)
   * - tt_3v0
     - 5.1152
     - 5.0852
     - 30.0
     - 0.460
     - 3.44 / 2.18
   * - tt_3v6
     - 5.1215
     - 5.0791
     - 42.4
     - 0.460
     - 3.55 / 2.18
   * - ss_3v0
     - 5.1164
     - 5.0841
     - 32.4
     - 0.492
     - 2.74 / 1.75
   * - ss_3v6
     - 5.1229
     - 5.0777
     - 45.3
     - 0.492
     - 2.83 / 1.75
   * - ff_3v0
     - 5.1139
     - 5.0865
     - 27.4
     - 0.401
     - 4.49 / 2.82
   * - ff_3v6
     - 5.1199
     - 5.0807
     - 39.3
     - 0.401
     - 4.64 / 2.82

At each corner the VPP trips are four times the tap's within 0.1%, and the
trips centre within 1 mV of 5.100 V. The hysteresis is 27 to 45 mV, against
the architecture's 40 mV.

Mismatch
--------

The same command runs 40 mismatch samples at tt_3v0 with signoff's fixed
seeds. Mean, sigma and extremes over the 40, from the command's
``spec/values.csv``:

.. list-table::
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - least
     - greatest
     - row's bound
   * - upper trip (V)
     - 5.1154
     - 0.0284
     - 5.0506
     - 5.1742
     - at most 5.345
   * - lower trip (V)
     - 5.0841
     - 0.0298
     - 5.0156
     - 5.1470
     - at least 4.806
   * - hysteresis (mV)
     - 31.3
     - 20.8
     - 3.8
     - 89.3
     - at most 89.5
   * - comparator (uA)
     - 
     - 0.18
     - 3.13
     - 3.86
     - at most 5
   * - PUMP_ON edges
     - 2
     - 0
     - 2
     - 2
     - at most 2

The trips have 170 mV of margin above and 210 mV below. The hysteresis is
the weak figure: sample 9 reaches 89.3 mV against a bound of 89.5 mV, and
the least is 3.8 mV. Its spread comes from the 4/3 ratio of the
small loads, whose currents differ by tens of percent in weak inversion.
Loads of 0.42/10 in strong inversion held the hysteresis to 8.5 +- 0.3 mV at
the tap in a trial on the schematic, but made the comparator two to three
times slower. No sample chatters: each has one edge of PUMP_ON on the way
up and one on the way down.

The bounds of the rows take each term at its worst corner (the comments in
``signoff/posboost.toml``): one word-line droop of 5.9 mV from the hand
analysis (Ripple budget), two edges of 25.82 mV (the largest
``step_per_edge_mv``, ss_3v6) and the edge dip of 2.89 mV (the largest
``edge_dip_mv``, tt_3v0), the last two from ``signoff sim
signoff/posboost.toml doubler`` on the files of commit d53dda4.

Loop
----

``reg_loop`` runs the extracted ``pump_reg``, ``pump_osc``, ``pump_clk`` and
two ``pump_doubler`` on 16 pF. Until 7.5 us the oscillator is off and a
source ramps VPP through the upper trip at 27 mV/us, which gives the tap's
level at the trip; at that rate the comparator's delay of 100 to 200 ns puts
the level up to about 1 mV above the static one at the tap, a fifth of one
edge at 3.6 V. Then the source lets go at 5.04 V and EN rises, the pump drives
VPP up, and ``benches/reg_loop.py`` takes the first pass of the tap through
that level as the crossing. It counts the plate edges after it and the delay
to the oscillator's stop (the later of PUMP_ON's fall and the last edge).
Figures from ``signoff sim signoff/posboost.toml reg_loop`` at commit
914f9d2:

.. list-table::
   :header-rows: 1

   * - corner
     - delay (ns)
     - edges after the crossing
     - VPP at the crossing (V)
     - VPP's peak (V)
   * - tt_3v0
     - 145.6
     - 20
     - 5.1298
     - 5.1664
   * - tt_3v6
     - 90.5
     - 15
     - 5.1305
     - 5.4314
   * - ss_3v0
     - 197.2
     - 22
     - 5.1265
     - 5.1922
   * - ss_3v6
     - 110.3
     - 15
     - 5.1321
     - 5.4814
   * - ff_3v0
     - 129.0
     - 22
     - 5.1292
     - 5.1440
   * - ff_3v6
     - 70.6
     - 14
     - 5.1296
     - 5.3829

The loop misses both of its rows by far: 14 to 22 edges follow the crossing
against one, and the delay at ff_3v6 is 70.6 ns against 5 ns. At 3.6 V, where
each edge is 19 to 26 mV, VPP overshoots to 5.38 to 5.48 V, past the
window's 5.4 V. VPP at the crossing is 10 to 15 mV above the static trip,
because the tap follows VPP's steps through the capacitors a little short of
a quarter.

The delay is the comparator's. Just past its trip the input pair turns only
tens of nA to the other side, and the positive feedback of a 4/3 load ratio
grows slowly, so the inner nodes, each about 70 fF with wiring, take tens of
ns to cross; CMP then moves on about 1 uA. On the schematic netlists,
without wiring, the same bench gave 19 ns at ff_3v6, 24 ns at ff_3v0 and
49 ns at ss_3v0. Speeding the nodes by an order of magnitude
needs about ten times the current at the same capacitance, which the 5 uA
budget does not hold (R23 in ``doc/design_review.rst``). Trials of the
comparator alone, in a scratch harness that was not kept, on schematic
netlists with the tap ramped at 1 mV/ns through the upper trip:

.. list-table::
   :header-rows: 1

   * - variant
     - delay at ff_3v6 (ns)
     - current (uA)
     - what else changed
   * - as drawn (0.42/1 loads)
     - 23
     - 4.1
     - 
   * - loads 0.42/0.5, five and six a side, three in the mirror
     - 20
     - 4.3
     - more offset
   * - loads 0.42/10
     - 67
     - 3.8
     - hysteresis spread 0.3 mV, slower
   * - a second tail of about 30 uA while UP is high
     - 7
     - 44
     - hysteresis 6 mV at the tap

The last one was also run on the extracted cell in ``reg_loop`` and
``reg_trip``: 1 to 5 edges after the crossing at five corners, 4 to 35 ns,
and at ff_3v0 no fall of PUMP_ON followed the crossing, since with the
second tail on the comparator trips below the level that the slow ramp
finds, so the bench printed its failing value. It drew
25 to 48 uA, the hysteresis fell as low as -5 mV over the samples, and five
samples chattered (up to 32 edges of PUMP_ON). It is not in the cell.
