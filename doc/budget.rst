Simulation budget
=================

CI must finish within 60 minutes on a 2-core machine. The CPU time of every
bench at its slowest corner is recorded here when the bench first lands. When
the projected total passes 50 minutes, a bench gets a shorter form before more
work is added.

From commit 326c3f5 pytest simulates no bench. ``make test`` runs ``signoff
run`` first, and the hand comparisons read the figures and netlists of its
runs in ``build/signoff/posboost/spec/`` (``tests/runs.py``). Up to that
commit each comparison ran its bench once more at one corner, one
simulation at a time, as the sections below record.

Doubler
-------

The ``doubler`` bench is one transient of 500 ns with three pumps, each an
extracted ``pump_osc``, ``pump_clk`` and two ``pump_doubler``. Its rows
(``pump_fwd_bias_51``, ``pump_fwd_bias_54``, ``pump_fwd_bias_start``) make
``signoff run`` run it at the six corners, and ``tests/test_doubler.py`` reads
its tt_3v6 run.

.. list-table:: CPU time per corner on the extracted netlists, in seconds
   :header-rows: 1
   :widths: 25 25 25

   * - corner
     - analysis
     - total
   * - tt_3v0
     - 17.5
     - 18.4
   * - tt_3v6
     - 19.1
     - 19.9
   * - ss_3v0
     - 19.2
     - 20.1
   * - ss_3v6
     - 18.9
     - 19.8
   * - ff_3v0
     - 21.0
     - 21.9
   * - ff_3v6
     - 23.3
     - 24.2

The slowest corner is ff_3v6 at 24.2 s. The times are ngspice's "Total
analysis time" and "Total elapsed time" lines in
``build/signoff/posboost.sim.doubler/spec/doubler/CORNER/run.log``, from
``signoff sim signoff/posboost.toml doubler`` at commit c246d56, with the six
corners side by side on an 8-core machine.

Oscillator
----------

The ``osc`` bench is one transient of 935 ns of the extracted ``pump_osc`` and
``pump_clk`` with two extracted ``pump_doubler`` loads, and its post script
reads the waveforms that the deck writes. ``signoff run`` runs it at the six
corners for its four rows, and ``tests/test_osc.py`` reads its tt_3v0 run.

.. list-table:: CPU time per corner, in seconds
   :header-rows: 1
   :widths: 50 50

   * - corner
     - user time
   * - tt_3v0
     - 33.8
   * - tt_3v6
     - 34.0
   * - ss_3v0
     - 33.8
   * - ss_3v6
     - 30.6
   * - ff_3v0
     - 30.7
   * - ff_3v6
     - 33.5

The deck quits from its control block, so ngspice prints no run time. The
times are the user time of ``signoff sim signoff/posboost.toml osc --corner
CORNER`` under ``/usr/bin/time``, one corner after another, at commit c246d56.
The slowest corner is tt_3v6 at 34.0 s.

Plate crossings
---------------

``osc_cross`` is one transient of 190 ns of the extracted ``pump_osc``,
``pump_clk`` and two ``pump_doubler``, the oscillator running throughout, and
its post script reads only the four plates. Its row makes ``signoff run`` run
it at ff_3v6 and over 24 mismatch samples there, 25 runs.
``signoff sim signoff/posboost.toml osc_cross`` on the files of commit 8bffe41 took 185 s
of user time under ``/usr/bin/time``, with the runs side by side, about 3.1
CPU-minutes. The whole ``osc`` bench over the same samples would take about
14 CPU-minutes.

Regulator
---------

``reg_trip`` is one transient of 177.4 us of the extracted ``pump_reg`` alone:
a slow ramp of VPP for the trips and a fast one for the comparator's delay.
Its rows make ``signoff run`` run it at the six corners and over 40 mismatch
samples at each of tt_3v0 and tt_3v6, 86 runs. ``tests/test_reg.py`` and
``tests/test_reg_loop.py`` read its tt_3v0 run. ``reg_loop`` is
one transient of 22 us of the extracted ``pump_reg``, ``pump_osc``,
``pump_clk`` and two ``pump_doubler``, in which the oscillator runs through
the four bursts of the last 9 us, at the six corners, and
``tests/test_reg_loop.py`` reads its tt_3v6 run with that of ``doubler``.

``signoff sim signoff/posboost.toml reg_trip`` at commit 0f97f5c took 188 s of
user time for its 86 runs, and ``signoff sim signoff/posboost.toml reg_loop``
at commit 719a4a3 took 186 s for its six corners, both under
``/usr/bin/time`` with the runs side by side. ``reg_loop`` on the rows-block
comparator at commit 9968581 took 230 s, because its bursts overshot for
longer. Before the samples at tt_3v6 and the four bursts, the two benches took
116 s and 33 s. Both decks quit from their control blocks, so ngspice prints
no run time, and the time of each corner was not taken apart. Together they
now take about 6.2 CPU-minutes in ``signoff run``, and the extra runs in
pytest took about 1 more until commit 326c3f5.

Static hysteresis
-----------------

``reg_static`` is one transient of 1.9 ms of the extracted ``pump_reg`` alone,
with VPP driven by PUMP_ON through an integrator and a largest step of
0.5 us. Its rows run it at the six corners and over the 40 mismatch samples
at each of tt_3v0 and tt_3v6, 86 runs, and ``tests/test_reg_static.py`` reads
its tt_3v0 run and steps VPP once more on its netlist, which took 0.4 s.
``signoff sim signoff/posboost.toml reg_static`` on the cells of commit
30cfaf6 took 85 s of user time for the 86 runs with the runs side by side on
8 cores, 1.4 CPU-minutes. VPP stops at the third edge of PUMP_ON, so the
simulator's steps grow to their largest after it.

Regulator loop with pump_join
-----------------------------

From commit 8de5183 ``reg_loop`` runs ``pump_join`` as well, ramps VPP from
4.98 V before the bursts, and has a second form with the supply noise. Its
rows make ``signoff run`` run the first form at the six corners and the
second at the three 3.0 V corners, nine runs, and ``tests/test_reg_loop.py``
reads the first form's run at tt_3v6.

.. list-table:: CPU time per run on the extracted netlists, in seconds
   :header-rows: 1
   :widths: 40 30 30

   * - corner
     - first form
     - second form
   * - tt_3v0
     - 125.2
     - 123.1
   * - tt_3v6
     - 70.0
     -
   * - ss_3v0
     - 110.4
     - 107.7
   * - ss_3v6
     - 61.9
     -
   * - ff_3v0
     - 157.4
     - 163.5
   * - ff_3v6
     - 71.7
     -

The times are the user time of ``signoff sim signoff/posboost.toml reg_loop
--corner CORNER --at noise=N --out DIR`` under ``/usr/bin/time``, four runs
side by side, at commit 9acf71f. The nine runs take 16.5 CPU-minutes, where
the six runs before ``pump_join`` took 3.1. The 3.0 V runs are the slowest
because their bursts are long and both doublers run in them. Most of the
rise is ``pump_join`` itself: at tt_3v0 one deck took 116.8 s of analysis
time, and 53.6 s with ``pump_join`` taken out and Q2 and Q2B tied to P2 and
P2B, although the cell has no more devices or capacitors than ``pump_osc``.
Of the 116.8 s, the ramp before the bursts takes 12.5 s.

Regulator loop, shorter form
----------------------------

From commit b5cbb9a ``reg_loop``'s bursts run for 4.5 us after the ramp in
place of 9 us, and CI runs only its first form. In the runs of the longer
form at commit 3faf2f1 (``signoff run signoff/posboost.toml``, both forms
at every corner they ran at) PUMP_ON rose for the fifth time 1.36 to 2.17
us after the ramp and for the seventh 2.11 to 3.24 us after it. With the
shorter form VPP's peak, the burst's ripple and VPP's least value came out
the same to the last digit printed in all nine runs, since the first four
bursts are the same. The ramp before the bursts stays as it was,
because its slope sets the trip levels that the bursts are read against.
The second form's bounds, VPP's peak, the burst's ripple and VPP's least
value under the 300 mV of supply noise at the three 3.0 V corners, are held
from b5cbb9a on ``pump_load``'s noise window at every corner instead
(``pump_load_noise_ripple``, ``pump_load_noise_least`` and the
specification's ``vpp_noise_max``), on the whole block with its word-line
drivers. The noise window holds three to five starts of the pump where the
second form held four whole bursts, and at ff_3v0 the pump runs without a
stop through it (``doc/vpp_pump.rst``). ``signoff sim signoff/posboost.toml
reg_loop --at noise=0.3`` still runs the second form outside CI.

.. list-table:: reg_loop, time per run in seconds, eight runs side by side on the 8-core machine
   :header-rows: 1
   :widths: 40 30 30

   * - run
     - 9 us (3faf2f1)
     - 4.5 us (b5cbb9a)
   * - tt_3v0
     - 244
     - 112
   * - tt_3v6
     - 148
     - 83
   * - ss_3v0
     - 210
     - 113
   * - ss_3v6
     - 143
     - 55
   * - ff_3v0
     - 312
     - 139
   * - ff_3v6
     - 139
     - 83
   * - tt_3v0, noise
     - 271
     - 120
   * - ss_3v0, noise
     - 199
     - 114
   * - ff_3v0, noise
     - 279
     - 151

The times run from each run's deck to its post script's log in
``build/signoff/posboost/spec/reg_loop/``, in two runs of ``signoff run
signoff/posboost.toml`` on the same machine on 2026-12-26, the first on the
files of commit 3faf2f1 and the second on a working tree with the deck
and post script of commit b5cbb9a and the second form's rows still in the
configuration. The nine runs took 32.4 run-minutes and 16.2, and the six
of the first form take 11.7.

The ``join`` bench is one transient of 1.2 us of ``pump_join`` alone. Its
rows run it at the six corners; at tt_3v0 it took 32.6 s of user time under
``/usr/bin/time``, so the six take about 3.3 CPU-minutes. ``pump_start`` on
the block with ``pump_join`` took 9 min 9 s of user time for its six corners
side by side, with other runs sharing the cores, against 5.2 CPU-minutes
measured one corner at a time at commit 229f3e4.

Load and idle
-------------

``pump_load`` is one transient of 3 us of the whole extracted ``vpp_pump``,
from VPP held at 5.1 V, with a word line toggled every 100 ns and the supply
noise in its last 1.5 us, at the six corners. ``pump_idle`` is one transient
of the same block with no word line toggled, from a ramp of VPP down to the
lower trip to the third start of the pump, 2 to 8 us, with at most 5 ns a
step between bursts. Both are command benches, and ``tests/test_pump_load.py``
reads the tt_3v6 run of the first and the tt_3v0 run of the second.

.. list-table:: Time per run in seconds, side by side on the 8-core machine
   :header-rows: 1
   :widths: 40 30 30

   * - corner
     - pump_load
     - pump_idle
   * - tt_3v0
     - 182
     - 30
   * - tt_3v6
     - 95
     - 33
   * - ss_3v0
     - 152
     - 27
   * - ss_3v6
     - 94
     - 52
   * - ff_3v0
     - 333
     - 34
   * - ff_3v6
     - 125
     - 48

The times of ``pump_load`` run from each run's header to its command's log
in ``signoff run signoff/posboost.toml`` on the files of commit b5cbb9a, with
eight runs side by side; those of ``pump_idle`` in ``signoff sim
signoff/posboost.toml pump_idle`` on the same files, six side by side. The
six runs of ``pump_load`` take 16.4 run-minutes, against the architecture's
ceiling of 9 CPU-minutes, and ``pump_idle`` 3.7 against 3. ff_3v0 is the
slowest, as in ``reg_loop``; ngspice's steps were not counted per corner.

Word-line drivers
-----------------

``wl_drive`` is one transient of 500 ns of one extracted ``wl_drivers``, each
row pulsed in turn on VPP of 4.8 V and one row each on 5.1 and 5.4 V
(``doc/wl_driver.rst``), and its post script reads 116 waveforms. Its rows
make ``signoff run`` run it at the six corners, and ``tests/test_wl_drive.py``
reads the tt_3v0 run. Until commit 326c3f5 it was one transient of 380 ns of
three ``wl_drivers`` on the three levels, with some 240 waveforms.

.. list-table:: CPU time per corner, in seconds
   :header-rows: 1
   :widths: 40 30 30

   * - corner
     - three blocks (502b089)
     - one block (326c3f5)
   * - tt_3v0
     - 312.4
     - 58.0
   * - tt_3v6
     - 317.3
     - 71.2
   * - ss_3v0
     - 289.1
     - 71.9
   * - ss_3v6
     - 293.4
     - 71.3
   * - ff_3v0
     - 299.2
     - 57.8
   * - ff_3v6
     - 295.6
     - 68.4

The times are the user time of ``signoff sim signoff/posboost.toml wl_drive
--corner CORNER -j 1`` under ``/usr/bin/time``, the six corners side by side
on six cores of the 8-core machine while a clean-clone ``.ci/run`` held the
other two, on the files of each commit. The six corners take
6.6 CPU-minutes against 30.1. Of ngspice alone, the tt_3v0 deck took 47 s
against 143 s, each beside three other runs. The ngspice runs take one step
of at most 20 ps, the deck's print step, throughout, so the time follows the
devices and the run's length. A print step of 50 ps would halve it again
and moved the 10 to 90% rise by 1.7% and the idle current by 3.5%, and one
of 100 ps moved them by 7.6% and 46%, so the step stays. On the files of
commit db33546, one corner after another with pytest beside them for part
of the time, the three-block form took 90.3 to 121.6 s a corner, 10.6
CPU-minutes, about a third of its time here with every core busy. Times
taken on different days or loads are therefore compared only side by side.

Start-up
--------

``pump_start`` is one transient of 7 us of the whole extracted ``vpp_pump``,
from VDD = 0 through a ramp of 1 us. The oscillator runs until VPP first
reaches the upper trip, and in two to five short bursts after that. Its rows
(``startup_time``, ``pump_start_peak`` and ``pump_start_fwd_bias``) make
``signoff run`` run it at the six corners, and the ``divider_swapped`` fault
runs it once more at the six corners, where the pump stops at about 1.7 V and
the run is short.

.. list-table:: CPU time per corner on the extracted netlists, in seconds
   :header-rows: 1
   :widths: 50 50

   * - corner
     - user time
   * - tt_3v0
     - 59.2
   * - tt_3v6
     - 47.3
   * - ss_3v0
     - 50.3
   * - ss_3v6
     - 44.6
   * - ff_3v0
     - 64.3
   * - ff_3v6
     - 48.3

The slowest corner is ff_3v0 at 64.3 s. The times are the user time of
``signoff sim signoff/posboost.toml pump_start --corner CORNER`` under
``/usr/bin/time``, one corner after another, at commit 229f3e4. The six
corners take about 5.2 CPU-minutes, about 2.6 minutes on 2 cores.

On the schematic (files of commit 68e7982, plain ngspice with the corner
sections that signoff writes and a 15.9 pF MIM of 89 x 89 um in place of
``pump_decap``) the six corners took 43 to 53 s each.

Faults
------

The faults check plants each of the four faults in a copy of the project and
rebuilds it: ``hv_diff_spacing_cut`` (drc), ``pump_strap_open`` (lvs),
``guard_ring_removed`` (``make check-rings``) and ``divider_swapped``
(``startup_time`` at the six corners). Together they took 68.8 s of wall time
in ``signoff run signoff/posboost.toml`` at commit 17887f5 on the 8-core
machine (``faults`` in ``build/signoff/posboost/report.json``).

Projected total
---------------

Each run below is a clean clone's ``.ci/run`` with an empty HOME, held to
two cores with ``taskset -c``. The figures are the ``real`` and ``user``
times of the run, pytest's own time, and the seconds of signoff's spec and
faults checks.

.. list-table:: Two-core runs of CI
   :header-rows: 1

   * - commit
     - beside it
     - wall
     - CPU-min
     - pytest
     - spec (s)
     - faults (s)
   * - b099e63
     - (review)
     - 42 min 2 s
     - 70
     - 11 min 12 s
     - 1569
     - 248
   * - 5ecbc15
     - nothing
     - 39 min 45 s
     - 69.3
     - 7 min 41 s
     - 1640
     - 259
   * - 502b089
     - two or three more runs
     - 82 min 54 s
     - 147.6
     - 12 min 57 s
     - 3580
     - 582
   * - 326c3f5
     - two more runs
     - 63 min 8 s
     - 114.6
     - 1 min 59 s
     - 3034
     - 599
   * - 326c3f5
     - nothing
     - 49 min 6 s
     - 89.0
     - 1 min 52 s
     - 2347
     - 454
   * - 3339b7a
     - nothing
     - 43 min 12 s
     - 77.2
     - 1 min 58 s
     - 2040
     - 402
   * - fcb2d66
     - nothing
     - 29 min 56 s
     - not taken
     - 1 min 49 s
     - 1411
     - 250

Runs on different days or beside other work are not comparable with one
another. The runs of 502b089 and 326c3f5 with others beside them ran at the
same time on cores 0 and 1 and cores 2 and 3, on 2026-12-26, with a second
clone of 502b089 on cores 4 and 5 for most of that time, so they compare the
two commits. The run of 502b089 had started 26 minutes before the other, and
for part of those minutes it shared the machine with single-corner runs of
``wl_drive`` on up to six cores. The later commit took 19 min 46 s less, 33
CPU-minutes less: pytest 10 min 58 s less, the spec checks 546 s less and the
faults 17 s more. In the spec checks ``wl_drive``'s six runs took 6.1
run-minutes against 25.9 (the time from each run's deck to its log, summed),
and the other runs 94.5 against 92.8. The same faults, on the same cells, took
454 s on an idle machine that day against 259 s at 5ecbc15, so the machine ran
about 1.75 times slower than on the day of 5ecbc15, and the idle run of
326c3f5 stands for about 28 minutes at that speed.

In that idle run the spec checks' 78 run-minutes were ``reg_loop`` 27.3,
``pump_start`` 17.3, ``osc`` 6.7, ``osc_cross`` 6.4, ``reg_trip`` 5.8,
``doubler`` 5.2, ``wl_drive`` 4.7 and ``join`` 4.3.

The run of 3339b7a, on an idle machine on 2026-12-26, is the first with
``pump_load`` and ``pump_idle`` and with ``reg_loop``'s shorter form. Its
spec checks' 67.1 run-minutes were ``pump_start`` 16.0, ``pump_load`` 13.6,
``reg_loop`` 7.0, ``osc`` 5.6, ``osc_cross`` 5.5, ``reg_trip`` 5.0,
``doubler`` 4.4, ``wl_drive`` 3.8, ``join`` 3.7 and ``pump_idle`` 2.7, so
the two new benches took 16.3 run-minutes, and ``reg_loop`` 7.0 against
27.3 in the idle run of 326c3f5, on a day when the machine ran somewhat
slower. The faults took 402 s against 259 s at 5ecbc15, so the machine ran
about 1.55 times slower than on the day of 5ecbc15, and the run stands for
about 28 minutes at that speed.

The run of fcb2d66, on an idle machine on 2026-12-26, is the first with
``reg_static``. Its spec checks' 46.3 run-minutes were ``pump_start`` 9.3,
``pump_load`` 6.9, ``reg_loop`` 5.3, ``osc`` 4.6, ``osc_cross`` 4.3,
``reg_trip`` 4.0, ``wl_drive`` 3.2, ``join`` 2.9, ``doubler`` 2.6,
``pump_idle`` 1.8 and ``reg_static`` 1.4, so the new bench adds about
0.7 minutes on two cores. The faults took 250 s against 259 s at 5ecbc15,
so the machine ran at about the speed of that day. Its CPU time was not
taken.

Before it, at 326c3f5, the lines still to come took the architecture's
ceilings, 16 minutes on two cores with ``pump_load`` (9 CPU-minutes) and
``pump_idle`` (3), and CI came to about 54 minutes at the speed of 5ecbc15,
over the 50-minute mark, so ``reg_loop`` got its shorter form before the
two benches landed.

The lines still to come take the architecture's ceilings, in CPU-minutes at
the slowest corner, and half of each on two cores: ``write`` 3, ``sense``
6.9 (46 runs of 0.15), ``pattern`` 9 and ``retention`` 1.2, 10 minutes on
two cores. The three faults still to come take the measured 65 s a fault of
5ecbc15 for the rebuild and check, and the rows that two of them run again,
``read_signal_corners`` (six runs of ``sense``) and ``stored_one`` (six of
``write``), about 5 minutes. drc, lvs and pex of the tile, the column and
their cells take the architecture's 8 minutes for all cells less the 4 that
the present cells take, and the new tests about 1 minute. With the run of
fcb2d66 at about 29 minutes on the day of 5ecbc15 (its faults took 0.97
times as long), CI comes to about 49 minutes, under the 50-minute mark by
1 minute. At the speed of the run of 3339b7a, 1.55 times slower, the
measured part alone is about 45 minutes, and the same lines to come at that
speed would bring it to about 76.

``pump_load`` and ``pump_start`` now take half of the spec checks. Where a
bench next needs a shorter form, ``pump_start``'s 7 us window, in which VPP
enters the window by about 3 us, is the first candidate. The review fixed
that length (R11), so it would need its own study.

Hand analysis
-------------

``make test`` runs the hand analysis's ngspice comparisons once, through
``make hand-check``, and ``tests/test_hand.py`` runs them a second time to hold
the hand figures against ngspice. Each run is about 60 short ngspice decks on
the kit's continuous models, one at a time, and takes 9 s of CPU time, so the
two add about 0.3 CPU-minutes to CI. The time is the ``real`` and ``user``
figure of ``time make hand-check`` on this 8-core machine before the commit
that added the page.
