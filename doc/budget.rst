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

.. list-table:: CPU time per corner, in seconds
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - extracted, analysis
     - extracted, total
     - schematic, analysis
     - schematic, total
   * - tt_3v0
     - 1.56
     - 1.86
     - 0.77
     - 1.52
   * - tt_3v6
     - 1.24
     - 1.52
     - 0.72
     - 1.56
   * - ss_3v0
     - 1.60
     - 2.04
     - 0.71
     - 1.52
   * - ss_3v6
     - 1.62
     - 1.90
     - 0.76
     - 1.59
   * - ff_3v0
     - 1.31
     - 1.66
     - 0.77
     - 1.58
   * - ff_3v6
     - 1.46
     - 1.80
     - 0.77
     - 1.57

The slowest corner is ss_3v0 on the extracted netlist, at 2.04 s. The six
corners take 10.8 s together, about 0.2 CPU-minutes, which leaves the
projected CI total unchanged.

The times are ngspice's "Total analysis time" and "Total elapsed time" lines
in ``build/signoff/posboost.sim.doubler/spec/doubler/CORNER/run.log``, from
``signoff sim signoff/posboost.toml doubler`` and the same command with
``--schematic``, at commit c2bb9da. Every ngspice run has one thread, and
signoff ran the six corners side by side on an 8-core machine, so the totals
include some contention. A sequential rerun of the extracted decks under
``/usr/bin/time`` took 1.25 to 1.43 s of CPU per corner.
