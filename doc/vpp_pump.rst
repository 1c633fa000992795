vpp_pump
========

``vpp_pump`` is the regulated word-line boost pump, assembled whole inside one
p-tap guard ring. It makes VPP from VDD with two interleaved doublers, holds
it in the 4.8 to 5.4 V window with a hysteretic regulator against VREF, and
drives the eight word lines of the tile to VPP through level-shifting
drivers. The second doubler runs only in long bursts (``pump_join``). This page
is the block's reference: ports, sub-cells, floorplan,
checks and the figures measured so far: start-up, VPP under the word lines'
load and the supply noise, the pump's capacity and the idle current.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 56

   * - port
     - direction
     - pin
     - notes
   * - VDD
     - supply
     - metal4, lower edge
     - 3.0 to 3.6 V
   * - VSS
     - supply
     - metal1, the block's p-tap ring
     - the ring's lower side is the pin; the VSS spine lands on it
   * - VREF
     - input
     - metal4, lower edge
     - 1.275 V, gate load only (the comparator's pair, tails and pull-down)
   * - EN
     - input
     - metal4, lower edge
     - low stops the oscillator and holds PUMP_ON low
   * - A0, A1, A2
     - input
     - metal4, lower edge
     - row address, VDD logic
   * - WLEN
     - input
     - metal4, lower edge
     - word-line enable, VDD logic
   * - WL0 to WL7
     - output
     - metal3, right edge
     - 0 V or VPP, toward the tile
   * - VPP
     - inout
     - metal4, lower edge
     - the regulated output; a bench may force it with EN low

The port order of the schematic and of ``signoff/posboost.toml`` is VDD VSS
VREF EN A0 A1 A2 WLEN WL0 to WL7 VPP.

Sub-cells
---------

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - instance
     - cell
     - nets
   * - XOSC
     - ``pump_osc``
     - VDD VSS EN PUMP_ON P1 P1B P2 P2B: four phases while PUMP_ON is high
   * - XJOIN
     - ``pump_join``
     - VDD VSS PUMP_ON P1 P2 Q2 Q2B: the second doubler's phase, passed once a
       burst has run seven periods of P1 (``doc/pump_join.rst``)
   * - XCLK
     - ``pump_clk``
     - VDD VSS P1 P1B Q2 Q2B CLK1 CLKB1 CLK2 CLKB2: the bottom-plate drivers,
       the second doubler's from pump_join
   * - X1, X2
     - ``pump_doubler``
     - VDD VSS VPP CLK1 CLKB1, and VDD VSS VPP CLK2 CLKB2
   * - XREG
     - ``pump_reg``
     - VDD VSS VPP VREF EN PUMP_ON: divider and hysteretic comparator
   * - XDEC
     - ``pump_decap``
     - VPP VSS: 16.01 pF of MIM at tt (``doc/pump_decap.rst``)
   * - XWL
     - ``wl_drivers``
     - VDD VSS VPP A0 A1 A2 WLEN WL0 to WL7

The schematic ``cells/vpp_pump/vpp_pump.sch`` and its symbol are written by
``python -m posboost.schematic cells/vpp_pump`` from the instance list in
``cells/vpp_pump/devices.py``. ``pump_doubler``'s schematic is drawn, and its
symbol is written from the drawn schematic's pins by ``python -m
posboost.schematic --symbol cells/pump_doubler``.

Floorplan
---------

.. code-block:: text

   +-----------------------------------------------------------------+
   | p-tap ring                                                      |
   |  S  V  +---------------------------------+      V  +----------+ |
   |  S  P  |  pump_decap, 10 x 9 MIM units   |      D  |          | |
   |  S  P  |  in a ring of 42 dummies        |      D  |          | |
   |  p  p  +---------------------------------+      p  |  wl_     | |
   |  i  i   channel 4: CLK1 CLKB1 CLK2 CLKB2 VDD VPP    |  drivers | |-- WL7
   |  n  n  [X1] [X2] [   pump_clk           ]       i  |  eight   | |   ...
   |  e  e   channel 3: VSS VDD Q2 Q2B                n  |  rows    | |-- WL0
   |        [             pump_join             ]    e  |          | |
   |         channel 2: VSS VDD P1 P1B P2               |          | |
   |        [          pump_osc              ]          |          | |
   |         channel 1: VSS VDD EN PUMP_ON              |          | |
   |        [    pump_reg    ]                          +----------+ |
   |         channel 0: VPP VDD VSS                                  |
   +-----------------------------------------------------------------+
        VPP        VREF  EN                 VDD  WLEN A0 A1 A2   (pins)

The left column holds, bottom to top, ``pump_reg``, ``pump_osc``,
``pump_join``, the two doublers beside ``pump_clk``, and ``pump_decap``. ``wl_drivers`` stands on
the right with its word lines out to the right edge. A channel of metal3
trunks runs between each pair of rows, and each sub-cell's metal3 track
reaches its trunk through a metal4 drop with a via3 at each end. A drop takes
the free x nearest the one asked for inside its track, clear of the
sub-cells' metal4 and capacitors and of every other net's metal4. VSS and VPP
rise in metal4 spines, 2 um wide, left of the column, and VDD in one 1.6 um
wide between the column and ``wl_drivers``. Each channel's VSS, VDD and VPP
trunk lands on its spine.

* VPP: X1's VPP track runs straight out to the VPP spine on metal3, and X2's
  leaves through the gap between the doublers to channel 4's VPP trunk,
  which also takes the metal4 bar of ``pump_decap``'s top plates. A metal4
  strap from the spine enters ``pump_reg``'s upper divider capacitor, whose
  top plate is VPP, and channel 0 carries VPP to the stub of ``wl_drivers``'
  VPP bus. The spine ends in the VPP pin.
* VSS: the p-tap rings of ``pump_reg``, ``pump_osc``, ``pump_join``, X1 and ``pump_decap``
  are strapped on metal1 to the VSS spine, and X2's and ``pump_clk``'s rings
  through metal1 bridges from X1's. The VSS tracks of ``pump_osc``,
  ``pump_clk`` and ``pump_reg`` and the VSS bus of ``wl_drivers`` reach
  trunks as well. The spine stands on the block's ring.
* The doublers' clock inputs are their capacitors' bottom-plate tabs. Each
  leaves sideways on metal3 into a column of its own beside the doubler, and
  climbs on metal4 to channel 4, so that no metal4 crosses a capacitor.
* Two kinds of drop cross a sub-cell that has no metal4: ``pump_join``'s
  PUMP_ON goes down over ``pump_osc`` to channel 1, and ``pump_clk``'s P1 and
  P1B go down over ``pump_join`` to channel 2. ``pump_osc``'s P2B output is
  left unconnected.

The block's p-tap ring is drawn in the top cell's own shapes, 1.5 um outside
everything else, and every pin but the word lines crosses its lower side on
metal4. Every n-well inside holds its own closed n-tap ring, drawn in the
sub-cells.

The top cell labels, on metal3, the nets that benches probe: X1_FA, X1_FB,
X1_WA, X1_WB and the same for X2 (the doublers' flying nodes and output
wells), XREG_TAP and XREG_CMP, XJOIN_BOTH and XJOIN_CLR, and the top-level
nets PUMP_ON, P1, P1B, P2, Q2, Q2B, CLK1, CLKB1, CLK2 and CLKB2 on their
trunks. The labels keep those names
on the extracted netlist under a layout fault.

Area
----

The block measures 341.5 x 310.4 um, 106,014 um2 (``vpp_pump.area_um2`` from
``signoff run signoff/posboost.toml --only drc,lvs,pex`` at commit 8de5183),
against the stretch row ``pump_area`` of 20,000 um2. It was 300.5 x 255.0 um,
76,638 um2, before ``pump_join`` (commit b3cb2e3). The sub-cells alone take
65,399 um2: ``wl_drivers`` 21,655, ``pump_decap`` 17,246, ``pump_join``
11,231, ``pump_osc`` 6,967, ``pump_reg`` 3,539, ``pump_clk`` 2,967 and the
two doublers 897 each. ``pump_join`` is 228 um wide, wider than the rest of
the column, so it widens the block as well as raising the column above
``wl_drivers``. The channels, spines and the room right of ``pump_decap`` take
the rest. The stretch row gates nothing and is printed as missed.

Start-up
--------

``pump_start`` ramps VDD from 0 to the corner's value in 1 us, with EN
following VDD, the address and WLEN at 0 V and each word line loaded by
10.62 fF, and runs to 7 us. ``startup_us`` runs from VDD's crossing of 3.0 V
to VPP's last entry into 4.8 to 5.4 V after which it stays inside. The table
is from ``signoff sim signoff/posboost.toml pump_start`` on the extracted
netlists at commit 8de5183, with ``pump_join``; the start-up time at commit
229f3e4, before it, follows in brackets.

.. list-table:: pump_start, extracted
   :header-rows: 1

   * - corner
     - startup_us
     - VPP enters (us)
     - VPP's peak (V)
     - VPP at 7 us (V)
     - bursts after entry
     - forward bias (V)
   * - tt_3v0
     - 1.605 (1.544)
     - 2.605
     - 5.060
     - 5.057
     - 5
     - 0.659
   * - tt_3v6
     - 0.989 (0.949)
     - 1.822
     - 5.106
     - 5.069
     - 3
     - 0.728
   * - ss_3v0
     - 1.951 (1.874)
     - 2.950
     - 5.061
     - 5.060
     - 4
     - 0.661
   * - ss_3v6
     - 1.199 (1.150)
     - 2.032
     - 5.103
     - 5.083
     - 3
     - 0.698
   * - ff_3v0
     - 1.304 (1.264)
     - 2.304
     - 5.060
     - 5.053
     - 6
     - 0.676
   * - ff_3v6
     - 0.815 (0.787)
     - 1.648
     - 5.109
     - 5.098
     - 4
     - 0.764

``startup_time`` (at most 5 us) is met at every corner, slowest at ss_3v0
with 1.95 us, and ``pump_start_peak`` (VPP at most 5.4 V) with 5.11 V at
ff_3v6. ``pump_start_fwd_bias`` (at most 0.3 V) is missed at every corner
and stands pending. With ``pump_join`` the start is 28 to 77 ns slower,
because a burst runs on one doubler for up to seven periods of P1, and the
peak at 3.6 V is 22 to 32 mV lower. The forward bias rose at every corner,
by 0.001 V at ff_3v0 and up to 0.087 V at ss_3v0. How one doubler at the
start moves the well's lag was not taken apart.

Before the divider's lowest capacitor was made smaller (commit b3cb2e3), the
same bench gave start-up times of 1.27 to 3.63 us and VPP peaks of 5.40 to
5.47 V at 3.6 V: the tap lagged VPP / 4 by 0.1 V while VPP ramped, the pump
ran on for 98 ns past 5.1 V at ff_3v6, and VPP came back into the window only
at 4.47 us. ``doc/pump_reg.rst`` (The divider at speed) gives the fix.

The forward bias. The peak comes during VDD's ramp. EN follows VDD and
PUMP_ON is high, so the doublers pump while VPP is still under 1 V, and each
flying node swings from VDD to twice VDD, far above VPP. The bulk switch
resets the well to the higher of its flying node and VPP every half cycle,
and the well lags a flying node that rises faster than the output pFET can
pass its charge, as in ``doc/pump_doubler.rst``. On the schematic (files of
commit 68e7982) the bias passed 0.3 V at VDD of 1.0 to 1.4 V and peaked with
VDD at 2.3 to 2.8 V. The same wells reach 0.46 to 0.64 V when the doublers
start from VPP = VDD in the ``doubler`` bench (``pump_fwd_bias_start``,
pending with three recorded attempts).

Three attempts at ``pump_start_fwd_bias``, each emulated in a copy of the
bench on the extracted block at commit 5fb86c2 and run at the six corners,
are recorded in ``doc/attempts/pump_start_fwd_bias_1.rst`` to ``_3.rst``:

* a precharge of VPP from VDD through four diode-connected 5/0.5 nFETs:
  0.63 to 0.92 V, worse, because VPP near VDD keeps both bulk switches of a
  well off for longer (each is off while its flying node and VPP are within
  a threshold of each other);
* a power-on hold, EN low until 1.05 us: 0.65 to 0.77 V, from the first
  edges at full VDD after the hold;
* a 1/0.5 pFET from VDD to each well gated by VPP, a 3/0.5 bulk switch from
  each flying node gated by the other, and 0.2 pF on each bottom plate:
  0.21 to 0.24 V at 3.6 V, but 0.35 to 0.37 V at 3.0 V, where VPP then
  stalled at 4.82 to 4.86 V under the upper trip and no burst followed.

The row stands pending with ``out_of_reach`` naming the three records. The
levers left are a cross-gated switch that turns off before its flying node
starts to fall, and drive to the wells that does not need slower plates.

The hand estimate. The pump's charge per edge at 5.1 V and the oscillator's
frequency (``doc/pump_doubler.rst``, ``doc/pump_osc.rst``) against 16 pF plus
the divider's 0.11 pF and the word-line drivers' 0.03 pF give
t = C / (4 f Cf) ln(VDD / (2 VDD - 4.8)) from VPP = VDD to 4.8 V: 0.53 to
1.41 us at tt_3v0 and 0.72 to 1.35 us at ss_3v0, the lower bound with the
ideal Cf of 0.2 pF and the upper with Cf from the charge per edge measured at
5.1 V. The estimates were worked from the docs' figures and the two small
capacitances, each measured at tt with a VPP ramp, for this page. On the
schematic VPP reached VDD only at 1.08 to 1.37 us, after VDD's ramp had
ended, so ``startup_us`` holds the rise from under VDD as well and is not
compared with the estimate by a test; ``signoff run`` simulates it at every
corner.

Under load and supply noise
---------------------------

``pump_load`` is a command bench (``benches/command.py`` runs
``benches/pump_load.sp`` under the corner's header and the extracted cells,
and ``benches/pump_load.py`` reads the waves). Until 50 ns a source holds
VPP at 5.1 V with EN low; then it lets go and EN rises. From 50 ns the
address steps through the rows, one every 100 ns, and WLEN is high for 20 ns
of each, so a word line rises every 100 ns through the extracted
``wl_drivers`` into 10.62 fF, the load of ``wl_drive``. The load window runs
from 0.3 to 1.5 us, and the noise window from 1.5 to 3 us, where a 300 mV
p-p, 20 MHz square wave centred on the corner's supply rides on VDD while the
word lines go on toggling. The place of the Verilog-A model's instance is
marked in the deck; the model is not written yet, so ``model_vpp_error`` and
``model_ripple_error`` stand pending.

The table is from ``signoff run signoff/posboost.toml`` on the files of
commit b5cbb9a.

.. list-table:: pump_load, extracted; VPP in V
   :header-rows: 1

   * - corner
     - load: least
     - load: largest
     - load: ripple
     - noise: least
     - noise: largest
     - noise: ripple
   * - tt_3v0
     - 5.018
     - 5.093
     - 0.075
     - 5.017
     - 5.082
     - 0.065
   * - tt_3v6
     - 5.037
     - 5.128
     - 0.091
     - 5.040
     - 5.130
     - 0.089
   * - ss_3v0
     - 5.014
     - 5.099
     - 0.085
     - 5.010
     - 5.082
     - 0.072
   * - ss_3v6
     - 5.040
     - 5.119
     - 0.079
     - 5.032
     - 5.125
     - 0.093
   * - ff_3v0
     - 5.022
     - 5.087
     - 0.066
     - 5.012
     - 5.076
     - 0.064
   * - ff_3v6
     - 5.041
     - 5.131
     - 0.090
     - 5.040
     - 5.133
     - 0.093

Every corner meets ``vpp_load_min`` (at least 4.8 V, 5.014 V at ss_3v0),
``vpp_load_max`` (at most 5.4 V, 5.131 V at ff_3v6), ``vpp_ripple`` (at most
0.15 V, 0.091 V at tt_3v6), ``vpp_noise_min`` (5.010 V at ss_3v0) and
``vpp_noise_max`` (5.133 V at ff_3v6). The project's rows
``pump_load_noise_ripple`` (at most 0.15 V) and ``pump_load_noise_least``
(at least 4.8124 V) hold the noise window to the bounds of ``reg_loop``'s
second form, which CI no longer runs (``doc/budget.rst``).

At ff_3v0 under the noise PUMP_ON stays high through the whole noise window:
the comparator's output hovers between 0.05 and 1.1 V, under its inverter's
threshold, because the tap swings by about 5 mV at 20 MHz around the trip
while the hysteresis at the tap is under 1 mV and the loop takes about 40 ns
to decide at ff_3v0 (``reg_loop``), near the noise's period of 50 ns. The pump then runs without a stop, and VPP
sits at 5.012 to 5.076 V where the pump's current meets the load's at the
supply's low half; the doublers at ff_3v0 barely outrun the word lines there
(Capacity, below). The other corners stop and start three to five times in
the noise window.

The budget's terms. ``pump_load.py`` prints the terms of the ripple budget
from the load window: the comparator's span between its switching points
(four times the tap at CMP's highest rise less at its lowest fall, which
holds the lag of each trip as well as the hysteresis), the most plate edges
from a rise of CMP to its next fall, the median rise of VPP per plate edge in
a burst, the largest fall of VPP across a word line's rise while the pump is
stopped, and the largest dip at the first two edges of a burst, where VPP's
least value falls. The sum of hysteresis, edges times step, droop and dip
stands against the ripple in ``tests/test_pump_load.py`` at tt_3v6, within
25%.

.. list-table:: The ripple budget's terms in the load window, mV
   :header-rows: 1

   * - corner
     - hysteresis
     - edges after the stop
     - step per edge
     - word-line droop
     - edge dip
     - sum
     - ripple
   * - tt_3v0
     - 61.0
     - 1
     - 3.4
     - 10.8
     - 2.6
     - 77.9
     - 75.1
   * - tt_3v6
     - 77.2
     - 0
     - 21.9
     - 11.7
     - 0.6
     - 89.5
     - 91.1
   * - ss_3v0
     - 73.4
     - 1
     - 4.0
     - 10.4
     - 4.4
     - 92.2
     - 84.7
   * - ss_3v6
     - 76.4
     - 1
     - 18.7
     - 10.3
     - 4.9
     - 110.4
     - 79.4
   * - ff_3v0
     - 55.4
     - 0
     - 2.5
     - 13.1
     - 3.4
     - 72.0
     - 65.6
   * - ff_3v6
     - 58.0
     - 1
     - 21.8
     - 13.1
     - 0.8
     - 93.7
     - 89.9

The comparator's span is 55 to 77 mV where the comparator has no static
hysteresis (``reg_static``, ``doc/pump_reg.rst``): most of it is the lag of
the upper trip, the loop taking 30 to 101 ns from the tap's crossing to the stop (``reg_loop``'s
``loop_delay_ns`` at the six corners). At 3.6 V the edges come before the decision, so at most
one follows it, and the sum overstates the ripple by up to 39% at ss_3v6,
where a 18.7 mV edge is counted whole. The dip at a burst's first edges is
0.6 to 4.9 mV; the largest dip at any edge is 11 to 12.6 mV at the 3.0 V
corners, at the second doubler's first edge when ``pump_join`` lets it in
mid-burst, which raises VPP and does not set its least value.
``stop_delay_ns``, from CMP's rise to the burst's last plate edge, is 0 to
5.6 ns; it does not hold the comparator's own delay, which ``reg_loop``'s
``loop_delay_ns`` does.

Capacity
--------

The pump's capacity is shown at ff, 3.0 V and 85 C, where the step per edge
is smallest (ff devices at 3.0 V, R17) and the heat slows the oscillator. ``make capacity`` writes a
configuration with that corner (``benches/study.py``) and runs
``benches/pump_capacity.sp``: the block from VPP = 5.1 V with no word line
toggled and a steady load current from VPP, stepped over five values, with
VPP read from 1 us to 2.5 us. The run was made on the files of commit
b5cbb9a.

.. list-table:: pump_capacity at ff, 3.0 V, 85 C, resistors and capacitors low
   :header-rows: 1

   * - load (uA)
     - VPP's least (V)
     - VPP's mean (V)
     - share of time pumping
   * - 4
     - 5.007
     - 5.012
     - 1
   * - 7
     - 4.959
     - 4.966
     - 1
   * - 10
     - 4.909
     - 4.915
     - 1
   * - 14
     - 4.829
     - 4.837
     - 1
   * - 20
     - 4.703
     - 4.712
     - 1

From 4 uA on the pump never stops and VPP sits where its current meets the
load's, falling about 19 mV per uA. The largest load that holds
``vpp_load_min`` (4.8 V) is about 15.4 uA, by interpolation between 14 and
20 uA. The word lines draw 0.34 pC per pulse from VPP at 5.1 V
(``doc/wl_driver.rst``), 3.4 uA at one pulse every 100 ns, so the margin is
about 4.5, over the 2 that the architecture asks. The margin above the
regulated level is thin: at 4 uA the pump holds only 5.01 V, under the lower
trip, so at this crossing the pump runs without a stop under the word lines'
load, as it does at ff_3v0 under the supply noise. The doublers were not
grown, since the margin against the row is met.

Idle current
------------

``pump_idle`` is a command bench on the extracted block with EN high and no
row addressed. A source holds VPP at 5.1 V and then ramps it down at
100 mV/us through a switch that opens on PUMP_ON's first rise, and latches
of the bench stop the run at PUMP_ON's third rise (``stop when`` in the
deck). The first burst starts on the ramp about 9 mV under the lower trip,
so ``benches/pump_idle.py`` takes the cycle from the second rise to the
third: one whole regulation burst and the droop back to the same trip, VPP
within 0.01 mV of where it began. ``idd_ua`` is the mean current from VDD
over that cycle. The table is from ``signoff sim signoff/posboost.toml
pump_idle`` on the files of commit b5cbb9a.

.. list-table:: pump_idle, extracted
   :header-rows: 1

   * - corner
     - idle current (uA)
     - cycle (us)
     - burst (ns)
     - plate edges
     - stopped (uA)
     - tail after the stop (pC)
   * - tt_3v0
     - 35.3
     - 1.024
     - 57.3
     - 4
     - 3.5
     - 6.6
   * - tt_3v6
     - 15.1
     - 2.770
     - 31.1
     - 2
     - 3.8
     - 7.5
   * - ss_3v0
     - 27.2
     - 1.275
     - 65.7
     - 4
     - 3.0
     - 6.8
   * - ss_3v6
     - 13.4
     - 2.764
     - 30.2
     - 2
     - 3.0
     - 7.8
   * - ff_3v0
     - 42.6
     - 0.854
     - 44.7
     - 4
     - 4.8
     - 6.9
   * - ff_3v6
     - 13.1
     - 3.113
     - 17.2
     - 2
     - 4.8
     - 8.5

The stretch row ``idle_current`` (at most 30 uA) is met at 3.6 V and at
ss_3v0 and missed at tt_3v0 and ff_3v0; it gates nothing and stands as
``open:vpp_pump:idle_current``. With the pump stopped the block draws 3.0 to
4.8 uA, nearly all of it the comparator (``reg_trip``'s ``icmp_ua``). The
rest is the bursts: the oscillator, the clocks and ``pump_join`` draw about
380 uA while they run, and after each stop the last edges and ``pump_join``'s
clear take 6.6 to 8.5 pC more. VPP's own load, the divider and the leakage
at VPP, droops it by 12.7 to 16.4 mV/us, so at 3.0 V, where a burst of four
edges lifts VPP by only 10 to 18 mV, a burst comes every 0.85 to 1.27 us. In
the run at tt_3v0 the block drew 7.5 uA and then 25.7 uA, as means over
100 ns, in the 200 ns before each burst's start, against 3.75 uA before that,
while the tap nears the lower trip with the pump still stopped; which devices
draw it was not taken apart. The levers are a larger hysteresis at 3.0 V,
so that each burst's fixed cost (its start, the tail, ``pump_join``'s clear)
is spread over more charge, and the clocks' own current.

``tests/test_pump_load.py`` holds the idle current at tt_3v0 against the
sub-cells' currents within 30%: the comparator and the divider from
``reg_trip``, the oscillator, clocks and ``pump_join`` while running from
``reg_loop`` for the share of the cycle that the burst takes, and the tail's
charge over the cycle, which no sub-cell's bench prints: 31.8 uA against
35.3 uA.

Crossings
---------

``make pump-crossings`` ran ``pump_load`` and ``pump_idle`` once outside CI
at the crossings of the range, on the files of commit b5cbb9a: ss at -40 C
and ff at 85 C at both supplies, sf and fs at 3.0 V and 27 C, ss_3v0 at 85 C
with resistors and capacitors low, and ff_3v6 at -40 C with them high, with
tt_3v0 and ss_3v0 beside them (``benches/study.py`` writes the
configuration).

.. list-table:: pump_load at the crossings, extracted; VPP in V
   :header-rows: 1

   * - crossing
     - load: least / largest / ripple
     - noise: least / largest / ripple
     - starts in the noise window
   * - ss_3v0, -40 C
     - 5.040 / 5.087 / 0.047
     - 5.036 / 5.129 / 0.093
     - 3
   * - ss_3v6, -40 C
     - 5.059 / 5.131 / 0.071
     - 5.052 / 5.135 / 0.084
     - 3
   * - ff_3v0, 85 C
     - 4.986 / 5.029 / 0.043
     - 4.949 / 5.044 / 0.095
     - 0
   * - ff_3v6, 85 C
     - 5.022 / 5.121 / 0.099
     - 5.016 / 5.114 / 0.098
     - 5
   * - sf_3v0
     - 5.000 / 5.057 / 0.057
     - 4.997 / 5.050 / 0.053
     - 3
   * - fs_3v0
     - 5.033 / 5.089 / 0.056
     - 5.021 / 5.094 / 0.073
     - 2
   * - ss_3v0, 85 C, RC low
     - 5.004 / 5.066 / 0.063
     - 4.993 / 5.079 / 0.087
     - 1
   * - ff_3v6, -40 C, RC high
     - 5.049 / 5.129 / 0.079
     - 5.046 / 5.139 / 0.092
     - 3

Every crossing meets the five VPP rows and the project's two noise rows:
VPP's least is 4.949 V (ff_3v0 at 85 C, under the noise), its largest
5.139 V, and the largest ripple 0.099 V (ff_3v6 at 85 C). At ff_3v0 and
85 C the pump runs without a stop through both windows and VPP sits under
the lower trip, at 4.95 to 5.04 V, as the capacity study foretells.

.. list-table:: pump_idle at the crossings, extracted
   :header-rows: 1

   * - crossing
     - idle current (uA)
     - cycle (us)
     - droop (mV/us)
   * - ss_3v0, -40 C
     - 16.1
     - 1.309
     - 5.7
   * - ss_3v6, -40 C
     - 5.6 (rerun with 40 us, below)
     - 9.480
     - 4.8
   * - ff_3v0, 85 C
     - 156.6
     - 0.621
     - 30.2
   * - ff_3v6, 85 C
     - 26.8
     - 1.777
     - 31.5
   * - sf_3v0
     - 19.5
     - 1.771
     - 7.7
   * - fs_3v0
     - 54.4
     - 0.753
     - 24.6
   * - ss_3v0, 85 C, RC low
     - 52.3
     - 0.917
     - 19.5
   * - ff_3v6, -40 C, RC high
     - 9.2
     - 8.436
     - -5.7

At ff and 85 C the leakage at VPP doubles the droop, and at 3.0 V each burst
runs 196 ns with 14 plate edges, so the idle current there is 157 uA, five
times the stretch row. At ss_3v0 and -40 C the cycle did not close: VPP
began it at 5.061 V and ended it at 5.053 V. At ff_3v6, -40 C with
resistors and capacitors high VPP rose by 5.7 mV/us in the middle of the
stop, and the cycle ran 8.4 us; what lifts it with the pump stopped was not
taken apart. At ss_3v6 and -40 C the run ended at its bound of 20 us before
the third start of the pump, and the bench printed its failing figure. The
bound is now 40 us, which costs nothing at the six corners, where the run
stops at the third start within 7.1 us. Rerun at that crossing with the
bound of 40 us (``signoff sim build/crossings/crossings.toml pump_idle
--corner ss_3v6_m40c``, on the files of commit 3339b7a, which raised it),
the cycle ran 9.48 us with VPP drooping 4.8 mV/us, and the idle current was
5.6 uA.

Checks and faults
-----------------

``make check-rings`` (``posboost/checks/rings.py``) passes on the block: 525
thick-oxide gates and 30 n-wells inside the block's own p-tap ring, and 30
closed n-tap rings, one in each n-well (commit 8de5183). The three faults of the block, each a
patch in ``tests/faults/`` with its entry in ``signoff/posboost.toml``:

.. list-table::
   :header-rows: 1

   * - fault
     - what the patch changes
     - must fail
   * - ``pump_strap_open``
     - the VPP spine stops below ``pump_osc``, so the doublers and
       ``pump_decap`` lose their metal path to the VPP pin, ``pump_reg`` and
       ``wl_drivers``
     - lvs
   * - ``guard_ring_removed``
     - the block's ring is no longer copied into the top cell; the
       sub-cells' rings stay
     - ``make check-rings``
   * - ``divider_swapped``
     - ``pump_reg``'s divider nodes in the device list, one leg above the tap
       and three below, so schematic and layout both change
     - ``spec:startup_time``

``tests/test_rings.py`` applies ``guard_ring_removed.patch`` to a copy of the
sources, builds ``vpp_pump`` and checks that the ring check fails on it.
