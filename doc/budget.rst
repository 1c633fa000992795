Simulation budget
=================

CI must finish within 60 minutes on a 2-core machine. The CPU time of every
bench at its slowest corner is recorded here when the bench first lands. When
the projected total passes 50 minutes, a bench gets a shorter form before more
work is added.

Doubler
-------

The ``doubler`` bench is one transient of 1 us with four ``pump_doubler``
instances, two free-running and two clamped.

.. list-table:: CPU time per corner on the extracted netlist, in seconds
   :header-rows: 1
   :widths: 25 25 25

   * - corner
     - analysis
     - total
   * - tt_3v0
     - 1.07
     - 1.52
   * - tt_3v6
     - 1.08
     - 1.39
   * - ss_3v0
     - 1.17
     - 1.52
   * - ss_3v6
     - 1.06
     - 1.51
   * - ff_3v0
     - 1.08
     - 1.44
   * - ff_3v6
     - 1.14
     - 1.46

The slowest corner is ss_3v0 at 1.17 s of analysis and 1.52 s in all. The six
corners take under 10 s together, about 0.15 CPU-minutes, which leaves the
projected CI total unchanged. The bench gates nothing, so ``signoff run`` does
not run it and CI spends no time on it apart from the single corner that
``tests/test_doubler.py`` runs.

The times are ngspice's "Total analysis time" and "Total elapsed time" lines in
``build/signoff/posboost.sim.doubler/spec/doubler/CORNER/run.log``, from
``signoff sim signoff/posboost.toml doubler`` at commit 5d2b12c. Every ngspice
run has one thread, and signoff ran the six corners side by side on an 8-core
machine, so the totals include some contention.

Hand analysis
-------------

``make test`` runs the hand analysis's ngspice comparisons once, through
``make hand-check``, and ``tests/test_hand.py`` runs them a second time to hold
the hand figures against ngspice. Each run is about 60 short ngspice decks on
the kit's continuous models, one at a time, and takes 9 s of CPU time, so the
two add about 0.3 CPU-minutes to CI. The time is the ``real`` and ``user``
figure of ``time make hand-check`` on this 8-core machine before the commit
that added the page.
