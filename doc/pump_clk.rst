pump_clk
========

``pump_clk`` drives the bottom plates of the two doublers of ``vpp_pump``
from the four phases of ``pump_osc``. Each plate has a chain of three
inverters, so CLK1 follows P1 through the chain from P1B, and CLKB1 follows
P1B through the chain from P1. P1B comes one inverter after P1 in
``pump_osc``, so P1 first passes a transmission gate that is always on and
delays it by about as much. The first stages of the two chains of one doubler
are tied together by a pair of cross-coupled inverters of the same size,
which holds the early chain back until the late one arrives, so the two plates
of a doubler switch together.

.. list-table:: Ports
   :header-rows: 1
   :widths: 20 20 60

   * - port
     - direction
     - notes
   * - VDD, VSS
     - supply
     - VSS is the p-tap ring
   * - P1, P1B, P2, P2B
     - input
     - phases from ``pump_osc``
   * - CLK1, CLKB1
     - output
     - bottom plates of the first doubler, in phase with P1 and P1B
   * - CLK2, CLKB2
     - output
     - bottom plates of the second doubler, in phase with P2 and P2B

.. list-table:: Devices of one plate (W/L um, fingers)
   :header-rows: 1
   :widths: 30 35 35

   * - stage
     - nFET
     - pFET
   * - first
     - 1/0.5, 1
     - 2/0.5, 1
   * - second
     - 2/0.5, 1
     - 6/0.5, 2
   * - last (L = 1 um)
     - 1/1, 1 and 0.42/1, 1
     - 4/1, 2
   * - cross-coupled pair, per doubler
     - 1/0.5, 1 (each)
     - 2/0.5, 1 (each)
   * - delay gate on P1 and P2
     - 1/0.5, 1
     - 2/0.5, 1

The cell is given as a device list in ``cells/pump_clk/devices.py``, from
which ``pump_clk.sch`` is written and ``layout.py`` draws the layout with
``posboost.primitives.rows``. Its 40 devices sit in two rows inside one p-tap
ring. It measures 2967 um2 (``pump_clk.area_um2``) with 246 fF of wiring
(``pump_clk.wiring_fF``), at commit 1e5cefe.

Choice of the edges
-------------------

A rising plate first lifts its flying node from VDD up to VPP, with little
current, and then pushes the node's charge through the output pFET. While it
pushes, the flying node stands above VPP by the plate's current times the
pFET's resistance, and that overshoot is what forward-biases the flying
node's p+ junction in the output well. The last stage's pull-up is therefore
only 2 um wide. In trials on the schematic of ``pump_clk`` with the extracted
doubler, a pull-up of 12 um in two devices gave 0.53 V in regulation at 3.6 V
and the 2 um one 0.14 to 0.16 V.

At 3.0 V the useful headroom is 2 VDD - VPP = 0.9 V, and the charge that an
edge delivers is the small difference between what the plate pushes and what
leaks back while both flying nodes are in mid-swing. A falling plate that
leads pulls its flying node under VPP while the other output pFET's gate is
still low, so VPP drains back into it. A rising plate that leads lifts its
flying node while that node's restore nFET is still on, so the charge runs
into VDD. The delay gate and the cross-coupled pair keep the two plates of a
doubler together. With a pair of 0.42 um devices, the second doubler's plates
came apart by the layout's skew, and its two edges at ff_3v0 delivered -0.010 and 0.024 pC
against 0.042 pC for the first doubler's.

Both output pFETs of a doubler conduct back from VPP once both plates are
below (VPP - VDD - \|Vtp\|) / VDD of the supply, which is about 0.4 at 3.0 V
with VPP at 5.1 V and \|Vtp\| near 0.9 V, and under 0.2 at 3.6 V. The row
``pump_clk_both_low`` therefore asks that the higher plate of each doubler
never fall below 0.4 VDD.

Figures
-------

The plate edges and the plates' margin below are those of the first plate
stage, 1/0.5 and 2/0.5 devices, from the ``osc`` bench, the extracted
``pump_osc`` and ``pump_clk`` driving two extracted doublers held at 5.1 V,
with ``signoff sim signoff/posboost.toml osc`` at commit c246d56. The edge
times are 10% to 90% of VDD on the four plates. The present plate stage is
described under Crossing under mismatch.

.. list-table:: Plates at each corner
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - rise (ns)
     - fall (ns)
     - higher plate, lowest (of VDD)
   * - tt_3v0
     - 0.66 to 0.69
     - 0.52 to 0.55
     - 0.424
   * - tt_3v6
     - 1.66 to 1.68
     - 1.21 to 1.23
     - 0.407
   * - ss_3v0
     - 0.95 to 1.00
     - 0.70 to 0.72
     - 0.423
   * - ss_3v6
     - 2.26 to 2.28
     - 1.70 to 1.72
     - 0.420
   * - ff_3v0
     - 0.46 to 0.47
     - 0.40 to 0.42
     - 0.429
   * - ff_3v6
     - 1.15 to 1.16
     - 0.85 to 0.86
     - 0.403

The rise is slower at 3.6 V than at 3.0 V, because each edge delivers
Cf (2 VDD - VPP) through the flying capacitor, with 2.1 V of headroom instead
of 0.9 V. The
plates' margin is 0.003 over the row at ff_3v6 and 0.02 to 0.03 at 3.0 V,
where the row's physics binds. The lowest point is the crossing in steady
running, not a stop or a restart, and the second doubler's plates cross lower
than the first's at every corner.

The ``doubler`` bench runs three pumps, each an extracted ``pump_osc``,
``pump_clk`` and pair of ``pump_doubler``: one held at 5.1 V and released at
402 ns for the step, one held at 5.4 V, and one started from VPP = VDD with
16 pF and 4 uA. The forward bias is the peak over every p+ junction in the
four output wells of a pair, the flying node's and VPP's. The charge per edge
is the 5.1 V clamp's current plus the load over four edges a period, and the
refined hand figures are those of ``doc/hand_analysis.rst``. The figures are
from ``signoff sim signoff/posboost.toml doubler`` at commit c246d56.

.. list-table:: Doubler on the extracted clocks
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - corner
     - forward, 5.1 V (V)
     - forward, 5.4 V (V)
     - forward, start-up (V)
     - charge (pC)
     - refined (pC)
     - step (mV)
     - refined (mV)
     - VPP at 400 ns (V)
   * - tt_3v0
     - 0.045
     - 0.055
     - 0.486
     - 0.063
     - 0.114
     - 3.77
     - 7.04
     - 4.05
   * - tt_3v6
     - 0.159
     - 0.063
     - 0.583
     - 0.386
     - 0.396
     - 22.2
     - 24.4
     - 5.24
   * - ss_3v0
     - 0.046
     - 0.065
     - 0.518
     - 0.093
     - 0.139
     - 5.43
     - 8.58
     - 3.98
   * - ss_3v6
     - 0.146
     - 0.064
     - 0.617
     - 0.434
     - 0.454
     - 25.8
     - 28.0
     - 5.13
   * - ff_3v0
     - 0.042
     - 0.044
     - 0.455
     - 0.039
     - 0.091
     - 2.34
     - 5.60
     - 4.16
   * - ff_3v6
     - 0.178
     - 0.062
     - 0.547
     - 0.331
     - 0.341
     - 18.9
     - 21.1
     - 5.34

In regulation the forward bias is at most 0.18 V, under the 0.3 V bound at
every corner (``pump_fwd_bias_51`` and ``pump_fwd_bias_54``). At 3.6 V the
charge per edge is 95% to 97% of the refined figure. At 3.0 V it is 43% to
67%, the rest lost while the two flying nodes pass each other, and at ff_3v0
the pump delivers 0.039 pC an edge, 6.7 uA at 42.6 MHz. ``tests/test_doubler.py``
holds the step and the charge within 35% of the refined figures at tt_3v6.

Crossing under mismatch
-----------------------

``pump_clk_both_low`` is also judged over 24 mismatch samples at ff_3v6, where
the crossing is lowest, on ``osc_cross``: the oscillator, ``pump_clk`` and the
two doublers running for 190 ns, of which only the plates after 60 ns are
read. With the first plate stage (1/0.5 nFET and 2/0.5 pFET) the corner gave
0.4034 and the samples 0.3969 to 0.4120 (sigma 0.0037), and samples 5, 16, 4
and 22 fell under 0.4 (``signoff sim signoff/posboost.toml osc_cross`` on the
files of commit 8bffe41). The second doubler's plates cross lower than the
first's in every sample.

The lowest point is CLK2 rising while CLKB2 falls. Each device of the second
doubler's chains, its keeper pair and its delay gate was shifted by +10 mV and
-10 mV in threshold alone (a source in series with its gate, in copies of the
nominal run at ff_3v6), and the crossing's change was weighted by the
device's threshold sigma from the kit's mismatch parameters (8.2 mV um for
``nfet_g5v0d10v5`` and 12 mV um for ``pfet_g5v0d10v5``, over the square root
of the gate area). The run folders were not kept.

.. list-table:: Sensitivity of the second doubler's crossing, first plate stage
   :header-rows: 1

   * - device
     - W/L (um)
     - change per +10 mV
     - threshold sigma (mV)
     - contribution to the sigma
   * - MPCLK2C, CLK2's pull-up
     - 2/0.5
     - -0.00123
     - 12.0
     - 0.00148
   * - MNCLKB2C, CLKB2's pull-down
     - 1/0.5
     - +0.00138
     - 11.6
     - 0.00160
   * - MNCLKB2A
     - 1/0.5
     - +0.00068
     - 11.6
     - 0.00079
   * - MPK2A and MPK2B, the keeper's pFETs
     - 2/0.5
     - -0.00052, -0.00042
     - 12.0
     - 0.00063, 0.00050
   * - MPCLK2A, MNCLK2B, MPCLKB2B
     - 2/0.5, 2/0.5, 6/0.5
     - -0.00043, -0.00060, +0.00076
     - 12.0, 8.2, 6.9
     - 0.00052, 0.00049, 0.00052
   * - the other nine
     - 
     - under 0.0004 each
     - 
     - 0.00050 together

The root of the sum of squares is 0.00267, against 0.0037 over the samples;
the rest comes from ``pump_osc`` and the doublers, which were not shifted. The
last stage carries two thirds of the variance: a weaker pull-up of the rising
plate or a faster pull-down of the falling one lowers the crossing.

The plate stage is therefore drawn at L = 1 um, where the two devices that
dominate have 2.8 and 4 times the gate area. Its pull-down is a 1/1 and a
0.42/1 nFET side by side and its pull-up a 4/1 pFET, which also lifts the
crossing. Every variant tried was run on the extracted cells with
``osc_cross`` over the 24 samples and ``doubler`` at the six corners.

.. list-table:: Plate stages tried
   :header-rows: 1

   * - plate stage and keepers
     - lowest higher plate over 24 samples at ff_3v6
     - charge per edge at 3.0 V, tt / ss / ff (pC)
     - forward bias in regulation, largest (V)
   * - nFET 1/0.5, pFET 2/0.5 (before)
     - 0.3969 to 0.4120
     - 0.0632 / 0.0931 / 0.0391
     - 0.178
   * - nFET 0.42/0.5
     - 0.6294 to 0.6385
     - 0.0264 / 0.0581 / -0.0089
     - 0.201
   * - a keeper pair on the second stages, as on the first
     - 0.4249 to 0.4378
     - 0.0626 / 0.0931 / 0.0363
     - 0.176
   * - the same with 0.42/0.5 and 1/0.5 devices
     - 0.4056 to 0.4189
     - 0.0620 / 0.0921 / 0.0369
     - 0.173
   * - nFET 2/1, pFET 4/1
     - 0.3229 to 0.3311
     - 0.0718 / 0.1008 / 0.0491
     - 0.172
   * - the same, and the first stages and keepers at 2/1 and 4/1
     - 0.2810 to 0.2883
     - 0.0646 / 0.0922 / 0.0393
     - 0.173
   * - nFET 2/1, pFET 4/1 and 1/1
     - 0.3713 to 0.3806
     - 0.0793 / 0.1084 / 0.0555
     - 0.218
   * - nFET 2/1, pFET 4/1 and 2/1
     - 0.4129 to 0.4224
     - 0.0837 / 0.1132 / 0.0595
     - 0.253
   * - nFET 1/1 and 0.42/1, pFET 4/1 (drawn)
     - 0.4214 to 0.4313
     - 0.0683 / 0.0967 / 0.0440
     - 0.177
   * - nFET 1/1, pFET 4/1
     - 0.5524 to 0.5596
     - 0.0524 / 0.0834 / 0.0242
     - 0.189

A higher crossing costs charge at 3.0 V, since a rising plate that leads
spends its edge while the flying node's restore nFET is still on, and a
stronger pull-up raises the forward bias. The keepers on the second stages
lifted the crossing but cut the charge at ff_3v0 by 6% to 7%. At L = 1 um the
same crossing comes with more charge at 3.0 V, and the drawn stage holds the
row over the samples with 0.021 to spare (sigma 0.0025), raises the charge per
edge at every 3.0 V corner, and keeps the forward bias in regulation where
it was. From VPP = VDD it reaches 0.46 to 0.64 V, against 0.45 to 0.62 V
before.

.. list-table:: Before and after, extracted
   :header-rows: 1

   * - corner
     - higher plate, lowest (of VDD)
     - step per edge (mV)
     - charge per edge (pC)
     - last edge after PUMP_ON (ns)
   * - tt_3v0
     - 0.424 / 0.447
     - 3.77 / 3.96
     - 0.0632 / 0.0683
     - 3.51 / 3.73
   * - tt_3v6
     - 0.407 / 0.454
     - 22.21 / 22.68
     - 0.386 / 0.392
     - 2.27 / 2.42
   * - ss_3v0
     - 0.423 / 0.451
     - 5.43 / 5.60
     - 0.0931 / 0.0967
     - 3.41 / 3.69
   * - ss_3v6
     - 0.420 / 0.473
     - 25.82 / 26.28
     - 0.434 / 0.442
     - 3.33 / 3.53
   * - ff_3v0
     - 0.429 / 0.444
     - 2.34 / 2.58
     - 0.0391 / 0.0440
     - 2.41 / 2.56
   * - ff_3v6
     - 0.403 / 0.427
     - 18.90 / 19.31
     - 0.331 / 0.337
     - 1.58 / 1.67

The plates' figures and the last edge are from ``signoff sim
signoff/posboost.toml osc``, the steps and charges from ``signoff sim
signoff/posboost.toml doubler``: before, at commit c246d56 and on the files of
commit f281f6a, where ``pump_clk`` was the same; after, at commit 1e5cefe. The step at 3.6 V grew by 2%, about 0.5 mV an edge, where a smaller
one would have helped the ripple; no variant that lowered it kept the charge at
3.0 V. The stop takes about 0.1 to 0.3 ns longer, because the plate stage is
slower.

Start-up
--------

From VPP = VDD the forward bias reached 0.45 to 0.62 V with the first plate
stage, and reaches 0.46 to 0.64 V with the present one, against the 0.3 V
bound of ``pump_fwd_bias_start``, which stays pending. Two things add up. The
first edge of each doubler starts from the operating point of a pump at rest,
with both flying nodes near 3.3 V at 3.6 V and the well at VPP, and gives the
peak (0.58 V at 26 ns at tt_3v6). After that every edge still lifts its
flying node above a VPP that is far below 2 VDD, so the plate pushes its
whole current through the output pFET for most of the edge, and the bulk
switch from VPP has reset the well to VPP in the half-period before. The
overshoot of 0.29 to 0.40 V lasts until VPP passes about 4.4 V (200 ns at
tt_3v6). The bulk switch from the flying node turns on only a threshold above
VPP, so it does not help below that.

Three attempts were recorded, and none reached the bound. Each has a record
in ``doc/attempts/`` with its change, run and figures per corner, and the
row's ``out_of_reach`` in ``signoff/posboost.toml`` names the three.

.. list-table:: Attempts at the start-up bound
   :header-rows: 1
   :widths: 35 20 45

   * - change
     - start-up (V)
     - what it cost
   * - last pull-up of ``pump_clk`` 1 um instead of 2 um, extracted
     - 0.32 to 0.44
     - 0.015 pC an edge at ff_3v0 and 5.1 V, against 0.039 pC
   * - output pFETs 12 um (two of 6 um) and bulk switches 2 um in
       ``pump_doubler``, extracted
     - 0.34 to 0.40
     - the charge per edge at 5.1 V is negative at every 3.0 V corner
   * - the four output wells on one rail held by a third doubler and 1 pF,
       the doublers from the schematic on the extracted clocks
     - 0.39 to 1.01
     - the rail settles near VPP at 3.0 V, and the 3.0 V corners reach 0.14
       to 0.21 V even in regulation

The first two trade the start-up overshoot against the charge that leaks back
at 3.0 V, which grows with the switches' width and the length of the
crossing. A well rail only helps when it stands at 2 VDD before the first
edge. In a trial on the schematics with an ideal 2 VDD source on the wells,
every junction stayed reverse biased by at least 0.73 V in regulation and the
3.0 V charge rose, so a rail
that is up before PUMP_ON first rises is the lever left for a later design.
