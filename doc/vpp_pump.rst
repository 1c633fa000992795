vpp_pump
========

``vpp_pump`` is the regulated word-line boost pump, assembled whole inside one
p-tap guard ring. It makes VPP from VDD with two interleaved doublers, holds
it in the 4.8 to 5.4 V window with a hysteretic regulator against VREF, and
drives the eight word lines of the tile to VPP through level-shifting
drivers. The second doubler runs only in long bursts (``pump_join``). This page
is the block's reference: ports, sub-cells, floorplan,
checks and the figures measured so far. The load, noise and idle benches
(``pump_load``, ``pump_idle``) are not built yet.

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
