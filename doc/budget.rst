Simulation budget
=================

CI must finish within 60 minutes on a 2-core machine. The CPU time of every
bench at its slowest corner is recorded here when the bench first lands. When
the projected total passes 50 minutes, a bench gets a shorter form before more
work is added.

Doubler
-------

The ``doubler`` bench is one transient of 500 ns with three pumps, each an
extracted ``pump_osc``, ``pump_clk`` and two ``pump_doubler``. Its rows
(``pump_fwd_bias_51``, ``pump_fwd_bias_54``, ``pump_fwd_bias_start``) make
``signoff run`` run it at the six corners, and ``tests/test_doubler.py`` runs
it once more at tt_3v6.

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
corners for its four rows, and ``tests/test_osc.py`` runs it once more at
tt_3v0.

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
``tests/test_reg_loop.py`` each run it once more at tt_3v0. ``reg_loop`` is
one transient of 22 us of the extracted ``pump_reg``, ``pump_osc``,
``pump_clk`` and two ``pump_doubler``, in which the oscillator runs through
the four bursts of the last 9 us, at the six corners, and
``tests/test_reg_loop.py`` runs it once more at tt_3v6 with ``doubler``.

``signoff sim signoff/posboost.toml reg_trip`` at commit 0f97f5c took 188 s of
user time for its 86 runs, and ``signoff sim signoff/posboost.toml reg_loop``
at commit 719a4a3 took 186 s for its six corners, both under
``/usr/bin/time`` with the runs side by side. ``reg_loop`` on the rows-block
comparator at commit 9968581 took 230 s, because its bursts overshot for
longer. Before the samples at tt_3v6 and the four bursts, the two benches took
116 s and 33 s. Both decks quit from their control blocks, so ngspice prints
no run time, and the time of each corner was not taken apart. Together they
now take about 6.2 CPU-minutes in ``signoff run``, and the extra runs in
pytest about 1 more.

Regulator loop with pump_join
-----------------------------

From commit 8de5183 ``reg_loop`` runs ``pump_join`` as well, ramps VPP from
4.98 V before the bursts, and has a second form with the supply noise. Its
rows make ``signoff run`` run the first form at the six corners and the
second at the three 3.0 V corners, nine runs, and ``tests/test_reg_loop.py``
runs the first form once more at tt_3v6.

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

The ``join`` bench is one transient of 1.2 us of ``pump_join`` alone. Its
rows run it at the six corners; at tt_3v0 it took 32.6 s of user time under
``/usr/bin/time``, so the six take about 3.3 CPU-minutes. ``pump_start`` on
the block with ``pump_join`` took 9 min 9 s of user time for its six corners
side by side, with other runs sharing the cores, against 5.2 CPU-minutes
measured one corner at a time at commit 229f3e4.

Word-line drivers
-----------------

``wl_drive`` is one transient of 380 ns of three extracted ``wl_drivers``,
each row pulsed in turn, and its post script reads some 240 waveforms. Its
rows make ``signoff run`` run it at the six corners, and
``tests/test_wl_drive.py`` runs it once more at tt_3v0.

.. list-table:: CPU time per corner, in seconds
   :header-rows: 1
   :widths: 50 50

   * - corner
     - user time
   * - tt_3v0
     - 90.3
   * - tt_3v6
     - 98.1
   * - ss_3v0
     - 114.6
   * - ss_3v6
     - 103.4
   * - ff_3v0
     - 109.3
   * - ff_3v6
     - 121.6

The times are the user time of ``signoff sim signoff/posboost.toml wl_drive
--corner CORNER`` under ``/usr/bin/time``, one corner after another, on the
files of commit db33546, with pytest running beside them for part of the
time. The six corners take 10.6 CPU-minutes and the pytest run about 1.5
more.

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

The pump benches now take about 35 CPU-minutes in ``signoff run``:
``reg_loop`` 16.5 of them, ``reg_trip`` about 3, ``join`` 3.3, ``osc_cross``
3.1 and ``pump_start`` about 6 to 9. ``wl_drive`` takes about 11, and pytest
runs most benches once more at one corner, one simulation at a time.

``signoff run signoff/posboost.toml`` at commit 9acf71f took 11 min 29 s of
wall time and 63 min 46 s of user time on the 8-core machine, with pytest
running beside it, which took 8 min 33 s and 12 min 19 s of user time. At
commit fb07f1a, before ``pump_join``, ``signoff run`` took 7 min 4 s and
42 min 18 s of user time. A clean clone's ``.ci/run`` at commit b099e63, held
to two cores with ``taskset -c 0,1`` at review, took 42 min 2 s and 70
CPU-minutes: pytest 11 min 12 s, signoff's spec checks 1569 s and its faults
248 s.

A clean clone's ``.ci/run`` at commit 5ecbc15, with an empty HOME and held to
two cores with ``taskset -c 0,1``, took 39 min 45 s of wall time and 69.3
CPU-minutes of user time: pytest 7 min 41 s, signoff's spec checks 1640 s and
its faults 259 s, with SIGNOFF OPEN. Against the review's run of b099e63 the
spec checks grew by 71 s and the faults by 11 s, where the 21.5 CPU-minutes
that ``signoff run`` gained on 8 cores suggested about 11 minutes, and pytest
took 3 min 31 s less with the same tests and one longer ``reg_loop`` run.
Neither difference was taken apart; the two runs were on different machines
and days. CI stays under the 50 minute mark with 10 minutes to spare.
The next piece of work shortens it further: pytest's hand comparisons read
signoff's own runs instead of simulating again, and ``wl_drive`` gets a
shorter form. Of the new lines, ``reg_loop`` is the one to shorten after that,
since ``pump_join`` doubles its time.

Hand analysis
-------------

``make test`` runs the hand analysis's ngspice comparisons once, through
``make hand-check``, and ``tests/test_hand.py`` runs them a second time to hold
the hand figures against ngspice. Each run is about 60 short ngspice decks on
the kit's continuous models, one at a time, and takes 9 s of CPU time, so the
two add about 0.3 CPU-minutes to CI. The time is the ``real`` and ``user``
figure of ``time make hand-check`` on this 8-core machine before the commit
that added the page.
