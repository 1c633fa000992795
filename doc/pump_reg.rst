pump_reg
========

``pump_reg`` regulates VPP. A divider of four equal legs puts VPP/4 on the
tap, and a comparator compares the tap with VREF. Its output, with EN, is
PUMP_ON, which is high while VPP is below the window and runs ``pump_osc``.
The trips centre on 5.05 to 5.07 V over the corners, some 40 mV under
4 x VREF. The two trips coincide at DC: the comparator has no static
hysteresis (Static hysteresis, below).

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
     - 1.275 V, gate load only: the input pair, the tail and the pull-down
       of CMP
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
     - three ``nfet_g5v0d10v5`` 0.42/4 with their gates on VREF, 1.1 uA each
       at tt_3v0, between two dummies
   * - input pair
     - eight ``nfet_03v3_nvt`` 2/0.9, four on TAP (MI1A to MI1D) and four on
       VREF (MI2A to MI2D), in the order A A B B B B A A between two dummies
   * - loads
     - on each side one diode-connected and one cross-coupled
       ``pfet_g5v0d10v5`` 0.42/1 of the same size
   * - output stage
     - two 0.42/1 pFETs from XA (MOA1, MOA2) pull CMP up against MS, an
       ``nfet_g5v0d10v5`` 0.42/10 on VREF, so CMP is high while the tap is
       above the trip
   * - gate
     - an inverter from CMP to UP, a NAND2 of UP and EN, and an inverter to
       PUMP_ON

The cell is given as a device list in ``cells/pump_reg/devices.py``, from
which ``pump_reg.sch`` is written. ``layout.py`` draws the divider as before:
the four legs in a row at one pitch and each capacitor above its leg, on
metal3 tracks. The comparator is the sub-cell ``pump_reg_cmp``, 1.5 um right
of the bottom leg, so that TAP runs about 5 um from its track to the pair's
gate bus. Its tail, input pair and loads are three stacked finger rows
(``posboost.primitives.fingers``), each in one diffusion with a metal2 bus
for every net. The pair is common-centroid and the loads are mirrored about
the row's middle. MS and the gate are a small ``rows`` block beside them. One
p-tap ring surrounds the whole cell. The cell measures 3562 um2
(``pump_reg.area_um2``, was 5085 um2) and carries 269 fF of wiring
(``pump_reg.wiring_fF``, was 378 fF). The nets TAP and CMP are labelled for the
benches.

.. list-table:: Wiring of the inner nets from the extracted netlist (fF)
   :header-rows: 1

   * - net
     - rows block, commit 9968581
     - finger rows, commit 719a4a3
   * - XA
     - 24.5
     - 6.4
   * - XB
     - 17.6
     - 4.0
   * - CS
     - 24.1
     - 7.4
   * - CMP
     - 15.3
     - 6.7
   * - TAP
     - 92.2
     - 79.9

TAP keeps 51 fF to VSS, most of it from the divider: about 26 fF between the
plates of the bottom capacitor and 20 fF of the bottom leg's n-well and the
third capacitor's bottom plate.

Sizing
------

The divider. A 2/10 leg carries 0.46 uA at 1.35 V at tt_3v0, so the divider
holds its 1 uA at 5.4 V with margin at every corner. The tap's error from
the legs' mismatch is the bottom leg's threshold less the mean of the four,
0.87 sigma of one leg, and the kit gives a 2/10 pFET 2.7 mV, so the legs move
VPP by about 9 mV (one sigma).

The comparator. The tail's 3.3 uA at tt_3v0 puts each finger of the pair at
0.40 uA, in weak inversion, where the pair's transconductance is largest for
its current: 9.4 uS a finger at the trip. With a diode and a cross-coupled
load of equal size on each side, the loads cancel for a difference between
XA and XB, so the pair's difference current charges the two nodes alone and
the stage's gain is set by the pair. The loads are 0.42/1, long enough that
their mismatch referred to the tap stays under that of the pair, and short
enough that XA holds 15 fF in all (its wiring, four gates of the loads and
the output stage, and the pair's drains).

The output stage draws no current in either steady state but one: MS sinks
0.45 uA at tt_3v0 while CMP is high. CMP rises once XA has fallen far enough
for MOA1 and MOA2 to carry more than MS. Near the pair's balance they carry
much more, so the trip lies where side A carries little, and the trips sit
about 12 mV under VREF at the tap. A DC sweep of the schematic netlist at
tt_3v0 gives 5.0488 V for the centre of the trips, against 5.0493 V from
``reg_trip`` (``tests/test_reg.py``). A sink equal to MOA's current at balance
centred the trips within 2 mV of 5.100 V in a schematic trial, but needed a
0.42/4 sink, and the comparator then had to run on two tail devices to stay
under 5 uA at ff_3v6, which made it 6% to 17% slower.

The loads cancel, so they never latch, and the only path from the output back
to XA is the capacitive coupling of the output stage and the gate. The 3 to
4 mV of hysteresis that ``reg_trip`` prints is the comparator's delay on its
5 mV/us ramp, not a static hysteresis.

The current. With PUMP_ON high the tail alone flows, 2.6 to 4.2 uA; with
PUMP_ON low MS adds its current, 3.0 to 4.8 uA.

Figures per corner
------------------

``reg_trip`` ramps VPP on the extracted ``pump_reg`` from 4.6 V to 5.6 V and
back, at 5 mV/us between 4.9 and 5.3 V and at 0.1 V/us outside. The trips
are VPP at PUMP_ON's fall on the way up and its rise on the way down. After
the slow ramp, VPP rises from 4.8 V at 4 mV/ns, the slew of VPP while pumping
at 3.6 V, and the comparator's delay runs from the tap's pass through its
level at the upper trip to CMP's rise (``benches/reg_trip.py``). The figures
are from ``signoff sim signoff/posboost.toml reg_trip`` at commit 0f97f5c. The
hysteresis on the ramp is the comparator's delay at 5 mV/us, since the trips
coincide at DC (Static hysteresis, below).

.. list-table::
   :header-rows: 1

   * - corner
     - upper trip (V)
     - lower trip (V)
     - hysteresis on the ramp (mV)
     - divider at 5.4 V (uA)
     - comparator, PUMP_ON high / low (uA)
     - delay on 4 mV/ns (ns)
   * - tt_3v0
     - 5.0510
     - 5.0475
     - 3.5
     - 0.461
     - 3.27 / 3.70
     - 26.2
   * - tt_3v6
     - 5.0681
     - 5.0644
     - 3.7
     - 0.461
     - 3.27 / 3.70
     - 28.2
   * - ss_3v0
     - 5.0489
     - 5.0449
     - 4.0
     - 0.492
     - 2.62 / 2.97
     - 32.3
   * - ss_3v6
     - 5.0652
     - 5.0611
     - 4.1
     - 0.492
     - 2.62 / 2.97
     - 32.8
   * - ff_3v0
     - 5.0536
     - 5.0506
     - 3.1
     - 0.401
     - 4.22 / 4.76
     - 21.4
   * - ff_3v6
     - 5.0713
     - 5.0682
     - 3.1
     - 0.401
     - 4.22 / 4.76
     - 21.8

At each corner the VPP trips are four times the tap's within 0.1%. The
comparator draws at most 4.76 uA, at ff_3v6, against the 5 uA of
``pump_reg_comparator_current``.

Mismatch
--------

The same command runs 40 mismatch samples at tt_3v0 and 40 at tt_3v6 with
signoff's fixed seeds. Extremes and sigma over each set of 40, from the
command's ``spec/values.csv``, for the rows-block comparator (the bench at
commit 9968581, with the samples at tt_3v6 added) and for the finger rows:

.. list-table::
   :header-rows: 1

   * - figure
     - rows block, tt_3v0
     - rows block, tt_3v6
     - finger rows, tt_3v0
     - finger rows, tt_3v6
     - row's bound
   * - upper trip (V)
     - 5.051 to 5.174, sigma 0.028
     - 5.058 to 5.182, sigma 0.028
     - 4.948 to 5.107, sigma 0.033
     - 4.967 to 5.120, sigma 0.033
     - at most 5.3321
   * - lower trip (V)
     - 5.016 to 5.147, sigma 0.030
     - 5.010 to 5.144, sigma 0.030
     - 4.944 to 5.103, sigma 0.033
     - 4.963 to 5.117, sigma 0.033
     - at least 4.8124
   * - hysteresis on the ramp (mV)
     - 3.8 to 89.4, sigma 20.8
     - 4.1 to 103.3, sigma 23.1
     - 3.36 to 3.75, sigma 0.09
     - 3.50 to 3.85, sigma 0.08
     - at most 69.7
   * - comparator (uA)
     - 3.13 to 3.86
     - 3.22 to 3.99
     - 3.59 to 3.78
     - 3.60 to 3.78
     - at most 5
   * - delay on 4 mV/ns (ns)
     - 
     - 
     - 25.5 to 28.2
     - 26.4 to 29.0
     - 
   * - PUMP_ON edges
     - 2
     - 2
     - 2
     - 2
     - at most 2

The rows block's sample 9 reached 103.3 mV at tt_3v6, past the tightened
bound. The finger rows hold every row with 130 mV to spare below and 215 mV
above. Their offset is larger (sigma 8 mV at the tap, 33 mV at VPP), because
the pair's fingers are 2/0.9 and the loads 0.42/1, but the hysteresis no
longer depends on a ratio of small loads.

The bounds of the rows take each term at its worst corner (the comments in
``signoff/posboost.toml``): one word-line droop of 12.4 mV, a rise of the
extracted ``wl_drive`` (``doc/wl_driver.rst``); the lag at the crossing of
12.4 mV, ``reg_loop``'s VPP at the crossing less the upper trip at ff_3v6
(``signoff run`` at commit 9acf71f); two
edges of 26.28 mV (the largest ``step_per_edge_mv``, ss_3v6, with the plate
stage of ``doc/pump_clk.rst``); and the edge dip of 2.89 mV (the largest
``edge_dip_mv``, tt_3v0, before that plate stage, which brought it to
2.43 mV). The trip and hysteresis bounds were 4.806 V, 5.345 V and 89.5 mV
before the lag, the measured droop and the present step were taken in, and
5.3358 V and 73.4 mV with the lag of 8.7 mV that both doublers gave. With
``pump_join`` only the first doubler runs at 3.6 V, the tap crosses within
a step of 22 to 26 mV, and the lag at ff_3v6 grew to 12.4 mV (5.2 to 7.7 mV
at the other corners), so the upper trip's bound is now 5.3321 V and the
hysteresis's 69.7 mV.

Static hysteresis
-----------------

``reg_static`` measures the hysteresis with the comparator's delay taken
out. VPP follows an integrator that PUMP_ON drives. It rises from 4.8 V at
5 mV/us until PUMP_ON first falls, and then moves at 0.1 mV/us, down until
PUMP_ON rises and up until it falls again, where VPP stops. The lower trip
is VPP at that rise and the upper trip VPP at the second fall. On the slow
ramp the comparator's delay adds about 0.15 mV to each trip, and the
simulator's largest step of 0.5 us up to 0.05 mV.
``tests/test_reg_static.py`` repeats the measurement at tt_3v0 with VPP
stepped in 1 mV steps of 5 us, which settle, and holds each trip within
2.5 mV and the hysteresis within 3 mV of the bench's.

``pump_reg_hysteresis_static`` (the 80 mismatch samples of ``reg_trip``) and
``pump_reg_hysteresis_static_corners`` ask for at least 10 mV at VPP. The
static trips rise with VDD, by 16.2 to 17.7 mV at VPP from 3.0 to 3.6 V over
the three processes, so the specification's 300 mV of supply noise moves
them by up to 8.9 mV. A hysteresis above that keeps the noise alone from
carrying the comparator from one trip to the other.

The comparator misses both rows: its trips coincide at DC. Its static
hysteresis is 0.06 to 0.12 mV at the six corners and 0.05 to 0.12 mV over
the 80 samples (``signoff sim signoff/posboost.toml reg_static`` on the
cells of commit 30cfaf6). Both rows stand in ``signoff/pending`` as out of
reach, with three recorded attempts
(``doc/attempts/pump_reg_hysteresis_static_1.rst`` to ``_3.rst``). The ripple at 3.6 V, where three or four edges follow the
crossing, leaves room for about 20 mV of hysteresis at VPP. A hysteresis of
that size from a switched nvt finger spreads too widely with the finger's
mismatch, and one from a small sink steered between XA and XB held 16 to
23 mV but lengthened the loop's delay at ff_3v6 from 29.6 to 34.4 ns. In
both the switch must be driven by the node that decides PUMP_ON, since a
switch that turns on later leaves the comparator free to settle between
its trips.

Loop
----

``reg_loop`` runs the extracted ``pump_reg``, ``pump_osc``, ``pump_join``,
``pump_clk`` and two ``pump_doubler`` on 16 pF. Until 14.5 us the oscillator
is off and a source ramps VPP at 27 mV/us from 4.98 V up to 5.16 V and back,
through the upper trip and then the lower one, which gives the tap's level at
each trip. Then the source lets go at 4.98 V and EN rises. From then on a word
line's charge is drawn from VPP every 100 ns, 0.2 pC as it rises and 0.15 pC
as it falls 20 ns later, the largest that the extracted ``wl_drive`` draws at
5.1 V. The load spreads the crossings over the phases of the plate edges. The
bursts run for 4.5 us from commit b5cbb9a, 9 us before it
(``doc/budget.rst``, Regulator loop, shorter form). The run holds four whole
bursts, and ``benches/reg_loop.py`` prints the worst of
each figure over them: the plate edges after the tap's crossing of the upper
level, the delay to the oscillator's stop, VPP's peak, the burst's
peak-to-peak (its peak less the least VPP before the next crossing), VPP's
least value from the first crossing on, and PUMP_ON's edges in the burst of
the largest peak-to-peak. A new burst starts only at PUMP_ON's first rise
after the tap has passed down through the lower level, so chatter of PUMP_ON
within a burst shows in its edge count and starts no burst.

``pump_join`` and the clocks (``pump_osc`` with ``pump_clk``) have supply
sources of their own, and the bench prints the mean current of each before
the bursts, with EN low, and while PUMP_ON is high. The second form of the
bench rides a 300 mV p-p, 20 MHz square wave, centred on the corner's supply,
on every supply from 14.5 us. It runs at the 3.0 V corners, where the pump's
capacity is least. signoff sets the wave's height through each row's
``at = { noise = ... }``. From commit b5cbb9a every row sets 0, and CI runs
the first form only: ``pump_load``'s noise window holds the second form's
bounds on the whole block at every corner (``doc/vpp_pump.rst``, Under load
and supply noise), and ``signoff sim signoff/posboost.toml reg_loop --at
noise=0.3`` runs the second form outside CI. Its tables below are from the
runs before that commit.

The ramp's ends lie 62 mV under the lowest lower trip (5.042 V, ss_3v0) and
86 mV over the highest upper trip (5.074 V, ff_3v6) of the six corners, and
at least 43 mV beyond both trips at the crossings (below). Until commit
8de5183 the ramp went down only to 5.04 V, under the lower trip of ss_3v0 by
5 mV, and at ff_3v0 and 85 C the comparator never flipped back, so the bench
printed failing values there although VPP regulated.

The figures below are from ``signoff sim signoff/posboost.toml reg_loop``, on
the rows-block comparator at commit 9968581 and on the finger rows at commit
719a4a3.

.. list-table::
   :header-rows: 1

   * - corner
     - delay (ns)
     - edges after the crossing
     - VPP's peak (V)
     - peak-to-peak (V)
     - start delay and its droop (ns, mV)
   * - tt_3v0
     - 219.0 / 72.5
     - 30 / 10
     - 5.145 / 5.091
     - 0.107 / 0.067
     - 125, 42 / 67, 19
   * - tt_3v6
     - 93.6 / 26.8
     - 16 / 5
     - 5.430 / 5.202
     - 0.393 / 0.160
     - 166, 33 / 87, 13
   * - ss_3v0
     - 222.3 / 60.7
     - 25 / 7
     - 5.168 / 5.133
     - 0.139 / 0.116
     - 218, 48 / 73, 21
   * - ss_3v6
     - 116.3 / 34.5
     - 16 / 5
     - 5.480 / 5.215
     - 0.463 / 0.186
     - 217, 48 / 98, 22
   * - ff_3v0
     - 392.2 / 75.9
     - 66 / 13
     - 5.127 / 5.087
     - 0.074 / 0.060
     - 139, 30 / 85, 21
   * - ff_3v6
     - 73.8 / 19.8
     - 15 / 4
     - 5.379 / 5.182
     - 0.341 / 0.135
     - 131, 35 / 67, 14

Each cell gives the rows block first and the finger rows second. VPP's peak
now stays under 5.4 V at every corner (``pump_reg_loop_peak``). The
peak-to-peak meets the 0.15 V of ``pump_reg_loop_ripple`` at four corners and
misses it at tt_3v6 (0.160 V) and ss_3v6 (0.186 V). The delay and the edges
miss ``pump_reg_loop_delay`` and ``pump_reg_loop_edges`` by far at every corner.

At ss_3v6 the burst of the largest peak-to-peak adds up as follows: 11 mV of
hysteresis at the bench's ramp, 3 mV of lag, six edges of 25.8 mV (the
crossing edge and five after it), 22 mV of droop in the 98 ns before the next
start and 3 mV of dip, 194 mV by hand against 186 mV simulated. The edges are
three quarters of it. At 3.6 V an edge comes every 5 to 7 ns, and the
comparator's delay of 22 to 33 ns on VPP's slew lets four or five of them
follow the crossing.

The stop. Of the 5 ns that ``pump_reg_loop_delay`` allows at ff_3v6, the
oscillator and the plate drivers take the time from PUMP_ON's fall to the last
plate edge: 1.67 ns at the corner, but 1.47 to 2.83 ns over 24 mismatch
samples there (sigma 0.48 ns; ``signoff sim signoff/posboost.toml osc --corner
ff_3v6 --samples 24`` at commit 1e5cefe, and 1.37 to 2.73 ns with the former
plate stage). The comparator and the gate would therefore have 2.2 ns, not
3.3 ns, which widens the gap to the 20 ns that they take.

The delay. The comparator's delay on a ramp is set by the pair's difference
current charging XA: after the tap passes the trip, XA falls by
Gm s t^2 / (2 C), with Gm the pair's transconductance into XA (half that of
one side), s the tap's slope and C the node's capacitance, until it has
fallen far enough for MOA1 and MOA2 to lift CMP. ``tests/test_reg_loop.py``
takes C from an AC probe of XA on the extracted cell (15.4 fF), Gm from an
operating point of one finger at the extracted bias (2 x 9.39 uS), and the
tap's slope (0.843 mV/ns) and XA's fall (353 mV) from ``reg_trip`` at
tt_3v0. The hand delay of 26.19 ns matches the simulated 26.20 ns. For the
5 ns that ``pump_reg_loop_delay`` asks at ff_3v6, C dV / Gm would have to fall
by a factor of 19 at the same slope, where the four gates on XA alone hold
about 5 fF and the current is capped at 5 uA (``doc/attempts/pump_reg_loop_1.rst``
to ``_3.rst``).

Designs tried
-------------

Each design is listed with the figures of its extracted netlists: the
comparator's current in both states of PUMP_ON at its worst corner, the loop
delay at ff_3v6 and ss_3v6, the most edges after the crossing over the six
corners, VPP's highest peak, the largest peak-to-peak, and the hysteresis
over the mismatch samples at tt_3v0 and tt_3v6.

.. list-table::
   :header-rows: 1

   * - design
     - current, high / low (uA)
     - delay ff_3v6 / ss_3v6 (ns)
     - edges
     - peak (V)
     - peak-to-peak (V)
     - hysteresis (mV)
   * - rows block, three diode and four cross-coupled 0.42/1 loads a side
       (``reg_loop`` at 9968581)
     - 4.64 / 2.82
     - 73.8 / 116.3
     - 66
     - 5.480
     - 0.463
     - 3.8 to 89.4, 4.1 to 103.3
   * - the same with a second tail of about 30 uA while UP is high (earlier
       bench of one crossing, commit 914f9d2)
     - 25 to 48
     - 4 to 35 at five corners
     - 5
     - 
     - 
     - down to -5, five of 40 samples chatter
   * - finger rows, one diode and one cross-coupled 0.42/1 load a side, an
       output stage on MS (the cell, 719a4a3)
     - 4.22 / 4.76
     - 19.8 / 34.5
     - 13
     - 5.215
     - 0.186
     - 3.36 to 3.75, 3.50 to 3.85
   * - the finger rows with the hysteresis set by the divider: a 0.42/20
       pFET beside MD4, switched to VSS by an nFET on UP
     - 4.22 / 4.76
     - 24.1 / 41.9
     - 49
     - 5.282
     - 0.254
     - 69.2 to 74.6 (eight samples at tt_3v0)
   * - the finger rows with the second doubler's plates held, one doubler
       pumping
     - 4.22 / 4.76
     - 29.5 / 43.3
     - 73
     - 5.151
     - 0.118
     - as the finger rows

The last two were run on the extracted netlists of commit 719a4a3 with the
change made in copies of the run folders' decks: the two devices added inside
the extracted ``pump_reg``, or the second doubler's CLK and CLKB held at VSS
and VDD. The edges of the last one are counted on the first doubler's plates
alone.

The comparator's delay with small inner nodes gave the largest step: the
delay at ff_3v6 fell from 73.8 to 19.8 ns and the peak from 5.480 to 5.215 V,
and the hysteresis spread shrank from 86 mV to 0.4 mV. The divider's
hysteresis is tight, but the smallest tabled pFET beside a 2/10 leg moves the
trip by some 70 mV, more than the ripple allows. A smaller step would need a
leg longer than any tabled size, and the leg's RC of some hundreds of ns
delays the switch. It is not in the cell. Holding one doubler at 3.6 V halves the
edges per nanosecond and brings the peak-to-peak to 0.112 to 0.118 V at the
3.6 V corners, but at ff_3v0 one doubler barely outruns the load: 73 edges
and 432 ns follow the crossing there. The pump needs both doublers at 3.0 V,
so this lever needed a circuit that lets the second doubler run only when the
load needs it. That circuit is ``pump_join``, in the next section.
The schematic trials that led to the finger rows (delay on a ramp of
1 mV/ns at the tap, 2 to 4 fF on each inner node) ran in a scratch harness
that was not kept.

.. list-table:: One doubler pumping, extracted, commit 719a4a3
   :header-rows: 1

   * - corner
     - delay (ns)
     - edges after the crossing
     - VPP's peak (V)
     - peak-to-peak (V)
   * - tt_3v0
     - 143.8
     - 20
     - 5.084
     - 0.070
   * - tt_3v6
     - 39.0
     - 7
     - 5.145
     - 0.113
   * - ss_3v0
     - 150.7
     - 17
     - 5.087
     - 0.072
   * - ss_3v6
     - 43.3
     - 6
     - 5.151
     - 0.118
   * - ff_3v0
     - 431.7
     - 73
     - 5.063
     - 0.030
   * - ff_3v6
     - 29.5
     - 6
     - 5.151
     - 0.112

The second doubler
------------------

Each edge of a doubler adds 19 to 26 mV to VPP at 3.6 V, and with both
doublers running four to six edges followed the crossing, so the burst's
peak-to-peak reached 0.137 V at tt_3v6 and 0.170 V at ss_3v6. The rules
below let the second doubler run only when the load needs it: at start-up, at
3.0 V and under a heavy load, but not in regulation at 3.6 V.

.. list-table:: Rules for the second doubler
   :header-rows: 1
   :widths: 22 38 40

   * - rule
     - how it was run
     - current that it adds
   * - none: both doublers always run
     - the design before ``pump_join``, commit b099e63, under ``reg_loop`` of
       commit 8de5183
     - none
   * - count: the second doubler joins once PUMP_ON has stayed high for
       seven periods of P1 (14 edges of the first doubler) in the same burst,
       and leaves at a clear that follows a stop by 46 to 111 ns
       (``pump_join``, ``doc/pump_join.rst``)
     - drawn, extracted, commit 8de5183
     - under 1 nA static; 28.6 to 66.3 uA while PUMP_ON is high, outside
       ``pump_reg_comparator_current``
   * - supply: the second doubler stops above a VDD threshold between 3.0 and
       3.6 V, with hysteresis wider than the 300 mV of noise
     - emulated, not drawn: at the 3.6 V corners the second doubler's CLK and
       CLKB held at VSS and VDD in a copy of the deck, on the extracted
       netlists of commit b099e63; at 3.0 V it is the design before
     - a supply comparator like the first draws 2.6 to 4.2 uA, against the
       0.24 uA left in ``pump_reg_comparator_current`` at ff_3v6 (R33)
   * - second trip: the second doubler runs only below a trip under the
       window
     - not run
     - a second comparator on the tap, the same 2.6 to 4.2 uA

The figures per corner come from ``signoff sim signoff/posboost.toml
reg_loop`` at commit 8de5183 for the count rule, from the same bench on the
cells of commit b099e63 for the design before, and from that run with the
second doubler held for the supply rule. The edges of the supply rule are
counted on CLK1 alone, since the held doubler's plate drivers still run
unloaded. Each cell gives none / count / supply; at 3.0 V the supply rule is
the design before.

.. list-table:: reg_loop, extracted, first form
   :header-rows: 1

   * - corner
     - peak-to-peak (V)
     - VPP's peak (V)
     - edges after the crossing
     - VPP's least (V)
     - loop delay (ns)
   * - tt_3v0
     - 0.059 / 0.064 / 0.059
     - 5.082 / 5.080 / 5.082
     - 10 / 11 / 10
     - 5.018 / 5.016 / 5.018
     - 71.4 / 101.3 / 71.4
   * - tt_3v6
     - 0.137 / 0.093 / 0.093
     - 5.181 / 5.140 / 5.140
     - 5 / 3 / 3
     - 5.038 / 5.035 / 5.035
     - 29.1 / 37.5 / 37.4
   * - ss_3v0
     - 0.070 / 0.069 / 0.070
     - 5.086 / 5.090 / 5.086
     - 8 / 8 / 8
     - 5.016 / 5.011 / 5.016
     - 70.8 / 89.1 / 70.8
   * - ss_3v6
     - 0.170 / 0.105 / 0.110
     - 5.209 / 5.140 / 5.140
     - 6 / 3 / 3
     - 5.032 / 5.032 / 5.030
     - 37.9 / 49.5 / 49.2
   * - ff_3v0
     - 0.047 / 0.053 / 0.047
     - 5.082 / 5.082 / 5.082
     - 12 / 7 / 12
     - 5.029 / 5.028 / 5.029
     - 69.8 / 40.2 / 69.8
   * - ff_3v6
     - 0.133 / 0.091 / 0.091
     - 5.183 / 5.136 / 5.136
     - 5 / 3 / 3
     - 5.049 / 5.045 / 5.045
     - 23.9 / 29.6 / 29.6

.. list-table:: reg_loop, extracted, second form (300 mV p-p at 20 MHz on VDD)
   :header-rows: 1

   * - corner
     - peak-to-peak (V)
     - VPP's peak (V)
     - edges after the crossing
     - VPP's least (V)
     - PUMP_ON's edges in the worst burst
   * - tt_3v0
     - 0.072 / 0.079
     - 5.092 / 5.092
     - 14 / 14
     - 5.017 / 5.013
     - 2 / 2
   * - ss_3v0
     - 0.082 / 0.080
     - 5.100 / 5.087
     - 11 / 13
     - 5.008 / 5.007
     - 2 / 2
   * - ff_3v0
     - 0.052 / 0.059
     - 5.083 / 5.079
     - 14 / 17
     - 5.025 / 5.018
     - 2 / 2

Here each cell gives none / count. The supply rule runs both doublers at
3.0 V and matches the design before. In the first form PUMP_ON's worst burst
has two edges in every run as well.

.. list-table:: Mean supply currents while PUMP_ON is high, first form (uA)
   :header-rows: 1

   * - corner
     - clocks, none
     - clocks, count
     - ``pump_join``
   * - tt_3v0
     - 378
     - 346
     - 32.4
   * - tt_3v6
     - 565
     - 503
     - 56.8
   * - ss_3v0
     - 309
     - 283
     - 28.6
   * - ss_3v6
     - 490
     - 428
     - 47.8
   * - ff_3v0
     - 462
     - 429
     - 36.7
   * - ff_3v6
     - 676
     - 608
     - 66.3

The clocks are ``pump_osc`` and ``pump_clk``, the drive of all four bottom
plates included. Before ``pump_join``, ``pump_osc`` drove the second
doubler's plate drivers, and now ``pump_join`` does, so part of its current
is the clocks' old one. With the count rule the two together draw about as
much as the clocks alone did. Once stopped, ``pump_join`` draws under 1 nA
and the clocks' source carries less than 25 nA either way.

The count rule was chosen. At 3.6 V it gives the same bursts as the supply
rule, three edges after the crossing where both doublers gave five or six,
and ``pump_reg_loop_ripple`` is met at every corner with 0.105 V at the
worst, ss_3v6. At 3.0 V both doublers run as before. The bursts there last
250 to 340 ns, and the second doubler joins near their end and makes 2 to 15
edges in each; the peak-to-peak stays within 6 mV of the design before. The
loop delay grows at 3.6 V and at tt_3v0 and ss_3v0, because with one doubler
VPP rises half as fast through the crossing, and the comparator's delay goes
with the inverse square root of the slope. Neither the supply rule nor a
second trip fits the comparator's 5 uA, which the count rule does not touch,
and the count rule compares no level, so noise on VDD cannot move where it
switches. Under the 300 mV of supply noise PUMP_ON did not chatter in the
worst burst at any 3.0 V corner, and VPP's least value was 5.007 V at the
lowest, 3 to 10 mV under the first form's. At ff_3v0 with the noise one PUMP_ON pulse of 34 ns came among the
first eight bursts, and the second doubler made two edges in it, since the
stop before it was too short to clear ``pump_join``. Its cost is area (a row of 11,231 um2 in ``vpp_pump``) and the
running current above.

Crossings
---------

``reg_loop`` was run once outside CI at the crossings of the range, on the
extracted netlists of commit 8de5183: ss at -40 C and ff at 85 C at both
supplies, sf and fs at 3.0 V and 27 C, ss_3v0 at 85 C with resistors and
capacitors low, and ff_3v6 at -40 C with them high. The configuration was a
scratch copy of ``signoff/posboost.toml`` under ``build/`` whose corners were
these, and the command ``signoff sim build/crossings/crossings.toml reg_loop
--out build/crossings/run``. The second form ran at the 3.0 V crossings.

.. list-table:: reg_loop at the crossings, extracted, commit 8de5183
   :header-rows: 1

   * - crossing
     - peak-to-peak (V)
     - VPP's peak (V)
     - VPP's least (V)
     - edges after the crossing
     - lower / upper trip (V)
   * - ss_3v0, -40 C
     - 0.070 / 0.072
     - 5.110 / 5.107
     - 5.032 / 5.027
     - 6 / 8
     - 5.058 / 5.068
   * - ss_3v6, -40 C
     - 0.110
     - 5.163
     - 5.051
     - 3
     - 5.072 / 5.082
   * - ff_3v0, 85 C
     - 0.050 / 0.048
     - 5.054 / 5.056
     - 5.004 / 5.004
     - 15 / 232
     - 5.032 / 5.041
   * - ff_3v6, 85 C
     - 0.087
     - 5.119
     - 5.025
     - 3
     - 5.051 / 5.060
   * - sf_3v0
     - 0.050 / 0.071
     - 5.050 / 5.060
     - 4.995 / 4.989
     - 6 / 12
     - 5.023 / 5.032
   * - fs_3v0
     - 0.071 / 0.076
     - 5.103 / 5.106
     - 5.032 / 5.028
     - 12 / 16
     - 5.059 / 5.070
   * - ss_3v0, 85 C, RC low
     - 0.061 / 0.072
     - 5.071 / 5.073
     - 5.010 / 5.001
     - 12 / 23
     - 5.042 / 5.053
   * - ff_3v6, -40 C, RC high
     - 0.100
     - 5.148
     - 5.045
     - 3
     - 5.066 / 5.074

Each cell gives the first form / the second. Every crossing meets
``pump_reg_loop_ripple``, ``pump_reg_loop_peak`` and ``pump_reg_loop_least``
on both forms, with 0.110 V of peak-to-peak at worst (ss_3v6, -40 C) and
4.989 V of least VPP (sf_3v0 with the noise). PUMP_ON's worst burst has two
edges everywhere. The ramp's ends lie 43 mV under the lowest lower trip
(sf_3v0) and 78 mV over the highest upper trip (ss_3v6 at -40 C).

At ff_3v0 and 85 C the pump barely outruns the load. Both doublers run for
most of each burst, and the bursts last 430 to 500 ns in the first form. In
the second form, where VDD spends half its time at 2.85 V, they last 0.8 to
1.7 us with VPP hovering 15 to 33 mV under the upper trip, and 232 edges
follow one crossing. VPP still stays above 5.004 V, but this is where
``pump_load``'s capacity margin (issue 11) has the least room, and it is kept
in ``signoff/pending`` with the word line's charge.

The divider at speed
--------------------

The legs set the tap at VPP / 4 only while VPP moves slowly: each carries
about 0.5 uA, so the chain settles in some 100 ns. Faster than that the
capacitors across the legs hold the ratio, and TAP's own capacitance to
ground (the comparator's pair, the wiring and the bottom leg's n-well) pulls
the tap under a quarter. With four equal capacitors of 15 um, VPP's start-up
ramp of 4.5 mV/ns at ff_3v6 left the tap 0.1 V under VPP / 4 at the upper
trip. The comparator then stopped the pump 98 ns after VPP passed 5.1 V, and
VPP reached 5.47 V (``pump_start``, ``doc/vpp_pump.rst``). In the
regulation bursts the lag was smaller, 8.7 mV at the crossing (then the lag term
of the trip bounds), since a burst moves VPP by some 100 mV only.

The lowest capacitor is now 13 um square, about the tap's own capacitance
smaller than the others. The table gives tap / VPP from an AC run of the
extracted ``pump_reg`` with VPP at 5.1 V and VDD at 3.0 V; the ratio is
0.2500 at 1 and 10 kHz in every case.

.. list-table:: tap / VPP at speed
   :header-rows: 1

   * - corner
     - four of 15 um, 1 MHz
     - four of 15 um, 10 MHz
     - lowest 13 um, 1 MHz
     - lowest 13 um, 10 MHz
   * - tt_3v0
     - 0.2221
     - 0.2156
     - 0.2525
     - 0.2557
   * - ss_3v0
     - 0.2235
     - 0.2198
     - 0.2568
     - 0.2616
   * - ff_3v0
     - 0.2206
     - 0.2108
     - 0.2483
     - 0.2491

The runs were plain ngspice on ``build/signoff/posboost/netlists/pump_reg.spice``
with the corner sections that ``signoff sim`` writes, the first two columns on
the netlist of commit b3cb2e3 and the last two on that of commit 229f3e4. A
trial with the lowest capacitor at 13.25 um left ff at 0.2435 and 0.2421;
13 um was taken so that the tap leads a little rather than lags at every
corner. A tap that leads stops the pump a little early, and the next burst
makes up the rest. ``tests/test_reg_loop.py`` holds the ratio at tt_3v0
within 4% of 1/4 at 1 and 10 MHz, on the netlist of each ``reg_trip`` run.
The divider's DC ratio is the legs' alone and does not change.

The loop after the change. ``signoff run signoff/posboost.toml`` at commit
17887f5 gave the figures below for ``reg_loop``. The lag at the crossing,
VPP at the crossing less ``reg_trip``'s upper trip, fell from 8.7 mV to
3.3 mV at ff_3v6, so the trip and hysteresis bounds, which took 8.7 mV, stayed
on the safe side. With ``pump_join`` it is 12.4 mV, and the bounds take that. Over the 80 mismatch samples the trips ran from 4.981 to
5.116 V and the hysteresis from 2.8 to 3.4 mV.

.. list-table:: reg_loop, extracted, commit 17887f5
   :header-rows: 1

   * - corner
     - edges after the crossing
     - loop delay (ns)
     - VPP's peak (V)
     - burst peak-to-peak (V)
   * - tt_3v0
     - 10
     - 70.9
     - 5.093
     - 0.069
   * - tt_3v6
     - 4
     - 24.2
     - 5.182
     - 0.136
   * - ss_3v0
     - 9
     - 77.9
     - 5.134
     - 0.114
   * - ss_3v6
     - 4
     - 28.5
     - 5.201
     - 0.161
   * - ff_3v0
     - 12
     - 68.6
     - 5.073
     - 0.046
   * - ff_3v6
     - 5
     - 19.8
     - 5.182
     - 0.135

``pump_reg_loop_ripple`` then missed only at ss_3v6, 0.161 V against 0.15 V,
where it missed at tt_3v6 (0.159 V) and ss_3v6 (0.192 V) before. With
``pump_join`` (commit 8de5183) it is met at every corner, 0.105 V at the
worst (The second doubler, below).

Against the hand figures
------------------------

``tests/test_reg_loop.py`` runs ``reg_loop`` and ``doubler`` at tt_3v6 and
adds the terms of the burst of the largest peak-to-peak from printed figures:
the hysteresis and the lag from the tap's levels and VPP at the crossing,
one ``step_per_edge_mv`` for the crossing edge and each edge after it, the
droop over the start delay, and ``edge_dip_mv``. The sum must lie within 25%
of ``burst_pp_v``. With both doublers running (commit 17887f5) it was 163 mV
against 160 mV. With ``pump_join`` the second doubler stays still at tt_3v6,
so every edge of the burst is the first doubler's, and ``step_per_edge_mv``
(22.68 mV, the step of one doubler's edge) applies to each: the sum is
121.0 mV against 93.0 mV (commit 8de5183). The sum counts the whole crossing
edge, of which only the part after the crossing adds to the peak, and with
one doubler's edges 12 ns apart that part is a larger share of the burst. The same file holds the comparator's delay at tt_3v0 against
sqrt(2 C dV / (Gm s)), as described under Loop, within 0.7 to 1.4 times.
Both have cases for a figure off by two, two terms swapped, and a missing or
garbled figure.
