Design review
=============

The design review of the architecture raised eleven findings (R1 to R11), and
the architecture carries a fix for each. The table gives what the design does about each finding and the test,
run or check that covers it. Where the covering part is not built yet, the
part is named and stands in ``signoff/pending`` until it lands.

.. list-table::
   :header-rows: 1
   :widths: 5 20 40 35

   * - id
     - finding
     - what the design does
     - covered by
   * - R1
     - ``ls_pfet_shrunk`` could not fail ``stored_one``
     - The fault shrinks the level-shifting driver's output pFET, the only
       pull-up of the word line, to a tabled long-channel size. One run
       chooses the size by showing the word line below 4.3 V at 20 ns.
     - The sizing run: a copy of commit f1e460c with the output stage's
       pFET at 0.42/20 gave the word line at 20 ns at 2.92 V at tt_3v0 and
       3.76 V at ff_3v0 with VPP = 4.8 V (``wl_drive``, extracted;
       ``doc/wl_driver.rst``). The fault's patch and entry come with the
       ``write`` bench (not built yet).
   * - R2
     - Native equaliser in ``dram_pre`` leaks with PRE low
     - All ``dram_pre`` devices are ``nfet_g5v0d10v5``. The native
       ``nfet_03v3_nvt`` is used only where a tail current sets its current.
     - ``stored_one`` in the ``write`` bench, and a ``dram_pre`` leakage case
       in the ``sense`` bench (not built yet).
   * - R3
     - Ripple budget ignored whole edges
     - Two interleaved doublers with two 0.2 pF flying capacitors each, a
       synchronous stop that launches no extra edge, a loop delay under 5 ns
       at ff_3v6, and a ripple budget counted in whole edges.
     - ``pump_osc`` stops at the next clock edge, and the ``osc`` bench
       counts at most one plate edge after each of nine stops
       (``pump_osc_stop_edges``, ``pump_osc_runts``). The ``doubler`` bench
       prints the step and charge per edge, which ``tests/test_doubler.py``
       holds against the refined hand figures. ``reg_loop`` measures the
       loop over four bursts: 29.6 ns at ff_3v6 and 3 to 11 edges after the
       crossing (commit 8de5183), so ``pump_reg_loop_delay`` and ``pump_reg_loop_edges``
       stand pending with three attempts (R23). ``pump_load`` on the whole
       block meets ``vpp_ripple`` at every corner, 0.090 V at ff_3v6 and
       0.091 V at most (tt_3v6), and prints ``stop_delay_ns``, 0.06 ns at
       ff_3v6, from the comparator's decision to the last plate edge; the
       comparator's own delay is in ``reg_loop``'s figure, not in it
       (``doc/vpp_pump.rst``, Under load and supply noise).
   * - R4
     - A non-overlap gap drains VPP into the flying nodes
     - ``pump_clk`` drives the two plates of a doubler from matched chains
       tied by a cross-coupled pair, so they cross together near mid-rail.
     - ``pump_clk_both_low`` in the ``osc`` bench (the higher plate stays at
       0.40 VDD or more). ``pump_load``'s edge dip at a burst's first edges is
       0.84 mV at ff_3v6, and ``vpp_noise_min`` is met at ss_3v0 with
       5.010 V, the least over the corners.
   * - R5
     - A smooth Verilog-A model misses the ripple
     - A charge-packet model with the measured loop delay, the edge in
       flight completing after a stop, and the same switched word-line load.
       ``pump_load`` is a command bench, because only those get the corner's
       process.
     - ``model_vpp_error`` and ``model_ripple_error`` at every corner, with
       the Verilog-A model beside ``pump_load``. ``pump_load`` is built as a
       command bench and prints the extracted pump's figures; the model is
       not written yet, and both rows stand pending.
   * - R6
     - CI budget overran 60 minutes
     - The pump benches are split into start-up, load and idle, the load
       bench starts from a regulated state, and the Monte Carlo runs at one
       typical corner. The budget is 52 minutes, and a bench is shortened
       when the projection passes 50.
     - ``doc/budget.rst``, filled in on each spec bench's first landing.
       ``pump_load`` and ``pump_idle`` landed with ``reg_loop``'s shorter
       form, bursts in 4.5 us and its noise form's bounds moved onto
       ``pump_load``, at commit b5cbb9a.
   * - R7
     - The read-signal sizing left out the word-line kick
     - The hand model carries the kick term. Cs is sized on the '0' read at
       VPP = 5.4 V and the worst corner, with a dummy word line on the
       reference side as the fallback.
     - ``read_signal`` and ``read_signal_corners``, with the ``sense`` bench
       and ``dram_column`` (not built yet). The kick and both reads are
       compared with ngspice runs of the pass device on a bit line in
       ``doc/hand_analysis.rst``, and ``tests/test_hand.py`` holds them within
       25%.
   * - R8
     - Default gmin hides the retention leakage
     - The retention deck sets gmin to 1e-18 S or less. Cs of about 12 fF is
       sized for 100 ms.
     - The ``retention`` bench (not built yet). The hand analysis runs its
       leakage with gmin at 1e-18 S and compares the retention time with an
       ngspice transient of the cell. On the kit's junction model, retention
       sets the storage MIM's side (``doc/hand_analysis.rst``, Storage
       capacitor).
   * - R9
     - A quartered MIM falls under capm.1
     - Cs is at least about 9.3 fF, so its quarter is still a legal MIM.
     - The ``mim_quartered`` fault (not built yet). Note that
       ``cap_mim_m3_1`` already refuses a side under 1.0 um, so an illegal
       quarter would stop the build instead of failing ``read_signal``. The
       hand analysis sizes the storage MIM with a side of at least 2.0 um.
   * - R10
     - The thick-oxide diffusion spacing binds nowhere
     - ``prim_hv_diff_spacing`` places two thick-oxide diffusions at exactly
       0.30 um (difftap.15a). Magic's full rules check it, and the KLayout
       deck checks only difftap.3 (0.27 um).
     - ``drc`` of ``prim_hv_diff_spacing`` under ``signoff run``, and the
       ``hv_diff_spacing_cut`` fault (fails ``drc``).
   * - R11
     - Minor items
     - A dummy gate on BLB matches the read buffer's load on BL. SAE fires
       during a write so that the latch restores a full '1'. The bulk switch
       is sized for 0.6 to 0.9 V of headroom at 3.0 V. ``bl_wl_short`` is
       placed where no shield runs. ``pump_start`` runs to 7 us. A measure
       that finds no crossing prints a failing value. ``pump_idle`` spans
       whole refresh bursts. ``latch_offset`` is printed signed and model
       errors as magnitudes. ``read_signal_corners`` judges the extreme
       corners.
     - The output wells' forward bias at 3.0 V is R16. ``pump_start`` runs
       to 7 us and prints the run after VDD's crossing, about 6 us, when VPP
       never enters the window or leaves it again (``doc/vpp_pump.rst``).
       The rest waits for ``dram_rd``, ``dram_wd``, ``dram_tile`` and the
       ``write``, ``sense``, ``pump_load`` and ``pump_idle`` benches, and
       for the ``bl_wl_short`` fault (not built yet).

Second review
-------------

A second review of the architecture (issue 5) raised four cases. The rules
they call for are stated as requirements in ``doc/parts.rst``, where the parts
that will carry them are described.

.. list-table::
   :header-rows: 1
   :widths: 45 15 40

   * - case
     - status
     - what was done
   * - The read signal is measured without the word-line driver's delay
       (WL rises 8 ns after WLEN at the pump port).
     - waveforms recorded
     - The extracted ``wl_drivers`` puts the word line at half of VPP 1.6 to
       3.1 ns after WLEN and at VPP by 8 ns at every corner. Row 0's
       waveforms at VPP = 4.8 and 5.4 V are in ``tests/cases/wl_waveforms/``;
       the sense bench and ``dram_column`` must use them or the driver.
   * - The pump regulator has no Monte Carlo (R13).
     - built
     - ``reg_trip`` ramps the extracted ``pump_reg`` alone at every corner
       and over 40 mismatch samples at tt_3v0. Over the samples the upper
       trip is 5.1154 V with a sigma of 28 mV and the lower 5.0841 V with
       30 mV; every sample holds ``pump_reg_trip_low``,
       ``pump_reg_trip_high`` and ``pump_reg_hysteresis``, the last by
       0.15 mV (``doc/pump_reg.rst``).
   * - ``make crossings`` runs only the shortest bench of each block.
     - not built yet
     - ``make crossings`` must run ``pump_start``, ``pump_load``, ``write``,
       ``sense`` and ``pattern``.
   * - Restore after a read has no minimum times.
     - not built yet
     - The tile timing must state three minimum times, and the pattern bench
       must read each word twice.

Hand analysis
-------------

The hand analysis (issue 3, ``doc/hand_analysis.rst``) found four cases that
the plan does not cover.

.. list-table::
   :header-rows: 1
   :widths: 45 15 40

   * - case
     - status
     - what was done
   * - A '1' in an unselected row leaks through its pass device while
       another row's restore holds the bit line at 0 V. At 85 C that current
       is hundreds of times the junction's, and the sized cell reaches the
       read limit in well under a millisecond. The ``retention`` row holds the
       bit lines at VBLEQ and does not see it.
     - open
     - Stands in ``signoff/pending`` for the bit cell. The levers are the pass
       device's length, which also raises the kick, a word line held below
       0 V in standby, and the refresh interval.
   * - At 60 MHz an edge starts every 4.17 ns, so a loop delay of 5 ns can let
       two edges follow the crossing edge, where the ripple budget counts one.
     - measured, unmet
     - ``doc/parts.rst`` asks ``pump_reg`` for a loop delay under 4.17 ns at
       ff_3v6, or a budget of three edges (``doc/hand_analysis.rst``, Ripple
       budget). ``reg_loop`` gives 70.6 ns there (R23).
   * - The word line of eight cells is light, so equal-delay sizing of the
       five-stage decoder row asks for devices below the smallest tabled
       size, and the row drives the word line to half of VPP in under 1 ns.
     - built
     - ``wl_driver`` started from the nearest tabled sizes and was changed for
       the gate oxides and VPP's charge (R31, ``doc/wl_driver.rst``).
   * - At ss with a 2.85 V supply, the pump's refined output current at
       5.1 V leaves out the charge conducted during each edge, which took
       0.053 pC of a hand charge of 0.18 pC at tt_3v0 (extracted doubler,
       commit c2bb9da).
     - not built yet
     - ``pump_load`` must show the capacity at ss_3v0 and ff_3v0.

Word-line drivers
-----------------

The first extracted ``wl_drivers`` raised one more finding.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - finding
     - what the design does
     - covered by
   * - R31
     - The row sized by the hand analysis let OUTB float while OUT fell, and
       OUTB dipped 0.22 to 0.25 V below VSS, so 5.62 to 5.65 V stood across the gate
       oxides of the pFETs on VPP at VPP = 5.4 V. The row also drew 0.366 pC
       from VPP at 5.1 V for each pulse, where the hand analysis gives
       0.094 pC for a rise from the C V of the word line and the driver's
       nodes, because the layout's wiring and the current through both
       devices of a switching stage add to it.
     - The shifter's inputs come from cross-coupled NAND2s, so that one side
       is always pulled down, and the shifter's and the output stage's sizes
       cut the charge to 0.34 pC a pulse, about 0.2 pC of it on the rise
       (``doc/wl_driver.rst``). The pump's budgets still take 0.094 pC: a
       rise drops 16 pF by about 12 mV, not 5.9 mV, and a word line toggled
       every 100 ns draws 3.4 uA.
     - ``wl_oxide`` at every corner, and ``tests/test_wl_drive.py``. The
       regulator's bounds take the measured charge, and ``pump_load`` drives
       the extracted drivers themselves; the word line's load stays the hand
       analysis's until the tile's word line is measured, and stands as
       ``open:vpp_pump:word_line_charge``.

First measurements
------------------

The first doubler's bench raised two more findings, R16 and R17.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - finding
     - what the design does
     - covered by
   * - R16
     - On ideal 0.5 ns edges the extracted doubler forward-biased a p+
       junction in an output well by 0.57 to 0.70 V in regulation at 3.6 V
       and 0.84 to 0.98 V during start-up. The kit's models lack the vertical
       PNP, so no other row sees the injection.
     - ``pump_clk``'s last pull-up is a 4/1 pFET, which limits the plate's
       current and so the flying node's overshoot over VPP. In regulation
       the peak is 0.04 to 0.18 V at every corner. From VPP = VDD it is 0.46
       to 0.64 V, and three recorded attempts (a weaker pull-up, wider
       switches, a well rail from a third doubler) reached 0.40 V at best and
       cost the 3.0 V charge (``doc/pump_clk.rst``, Start-up).
     - ``pump_fwd_bias_51`` and ``pump_fwd_bias_54``, met.
       ``pump_fwd_bias_start``, pending with its attempts in
       ``out_of_reach``. ``pump_start_fwd_bias`` on the whole ``vpp_pump``
       from VDD = 0, pending: 0.57 to 0.73 V, highest during VDD's ramp,
       with three recorded attempts in ``out_of_reach`` (best 0.21 to 0.24 V
       at 3.6 V and 0.35 to 0.37 V at 3.0 V; ``doc/vpp_pump.rst``, Start-up).
   * - R17
     - At 3.0 V the step per edge was 0.2 to 0.6 of the hand figure (2.36 mV
       at ff_3v0), from the flying node's parasitic capacitance and
       conduction during the edge, so the capacity at ff_3v0 rests on the
       oscillator and the load.
     - The two plates of a doubler are kept together, because a plate that
       leads loses charge to VPP or VDD. On the extracted clocks the charge
       per edge at 5.1 V was 43% to 67% of the refined figure at 3.0 V and
       95% to 97% at 3.6 V. With the plate stage at L = 1 um (R30) it is
       0.044 pC at ff_3v0, 7.5 uA at 42.8 MHz.
     - The ``doubler`` bench and ``tests/test_doubler.py`` at tt_3v6.
       ``vpp_load_min`` at ff_3v0 with ``pump_load``: 5.022 V. At ff, 3.0 V
       and 85 C the pump holds 4.8 V up to about 15.4 uA of steady load,
       4.5 times the word lines' 3.4 uA (``make capacity``,
       ``doc/vpp_pump.rst``, Capacity).

The review of the clocks raised one more finding, R30.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - finding
     - what the design does
     - covered by
   * - R30
     - The plate crossing was judged at the corners only (0.4034 VDD at
       ff_3v6 against 0.4). Over 24 mismatch samples at ff_3v6 it ran from
       0.3969 to 0.4115, and five fell under 0.4, so both plates of a
       doubler can be low together on a real die.
     - Threshold shifts of each device show that the plate stage's pull-up
       of the rising plate and pull-down of the falling one carry two
       thirds of the spread. The plate stage is drawn at L = 1 um, a 1/1 and
       a 0.42/1 nFET against a 4/1 pFET: the crossing runs from 0.4214 to
       0.4313 over the samples, the charge per edge at 3.0 V rises by 4% to
       13%, and the step at 3.6 V grows by 2% (``doc/pump_clk.rst``,
       Crossing under mismatch).
     - ``pump_clk_both_low`` at the corners, and
       ``pump_clk_both_low_samples`` over 24 samples of ``osc_cross`` at
       ff_3v6, both met.

Regulation
----------

The first regulator's benches raised one more finding, R23, and the reading of the
regulator loop's work item four more, R25 to R28.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - finding
     - what the design does
     - covered by
   * - R23
     - The comparator cannot be both under 5 uA and under 5 ns. Just past
       its trip the input pair turns only tens of nA, and each inner node
       of the rows-block comparator held about 70 fF with its wiring, so the
       loop took 70.6 ns at ff_3v6 and 14 to 22 edges followed the crossing
       where the budget counts one. At 3.6 V VPP overshot to 5.38 to
       5.48 V (``reg_loop``, commit 914f9d2). A second tail of about 30 uA
       while UP is high cut the loop to 4 to 35 ns, but drew up to 48 uA.
     - The comparator is redrawn as finger rows beside the divider: a
       common-centroid nvt pair, one diode and one cross-coupled load a
       side, and an output stage that draws current only while CMP is high.
       XA holds 15.4 fF, the decision path at most 4.76 uA, and the loop
       takes 19.8 ns at ff_3v6, with 4 to 13 edges after the crossing. The
       delay follows sqrt(2 C dV / (Gm s)), so 5 ns needs C dV / Gm 19 times
       smaller within the same current. VPP's peak stays under 5.22 V. The
       burst's peak-to-peak was 0.060 to 0.186 V, over 0.15 V at tt_3v6 and
       ss_3v6. With one doubler pumping it fell to 0.112 to 0.118 V there,
       and ``pump_join`` now runs the second doubler only in long bursts
       (R33): 0.047 to 0.105 V at the six corners, commit 8de5183
       (``doc/pump_reg.rst``, ``doc/attempts/pump_reg_loop_1.rst`` to
       ``_3.rst``).
     - ``pump_reg_loop_peak`` and ``pump_reg_loop_ripple``, met;
       ``pump_reg_loop_edges`` and ``pump_reg_loop_delay``, pending with
       three attempts; ``tests/test_reg_loop.py``; ``vpp_load_max``,
       ``vpp_ripple`` and ``vpp_noise_max`` with ``pump_load`` (not built
       yet).
   * - R25, R28
     - The ripple budget left out the crossing edge's remainder and the
       tap's lag, and one release of VPP put the crossing at an arbitrary
       phase of the edges.
     - ``reg_loop`` runs four bursts under a word line's charge every
       100 ns and prints the worst of each figure. The trip and hysteresis
       bounds take the lag at the crossing, 12.4 mV at ff_3v6 with
       ``pump_join`` (8.7 mV with both doublers).
     - ``pump_reg_loop_peak`` and ``pump_reg_loop_ripple`` at every corner,
       and the hand sum of the burst in ``tests/test_reg_loop.py``, at
       tt_3v6 where every edge of the burst is the first doubler's.
   * - R26
     - The hysteresis was sampled at tt_3v0 only, where it is smallest.
     - ``reg_trip`` runs 40 samples at tt_3v6 as well. The rows-block
       comparator reached 103.3 mV there (sample 9); the finger rows give
       3.50 to 3.85 mV.
     - ``pump_reg_hysteresis``, ``pump_reg_trip_low``,
       ``pump_reg_trip_high`` and ``pump_reg_chatter`` at tt_3v0 and tt_3v6.
   * - R27
     - A clocked decision in ``reg_trip`` would need the oscillator through
       every slow ramp.
     - No clocked decision was built; ``reg_trip`` runs ``pump_reg`` alone,
       and only ``reg_loop`` runs the extracted oscillator.
     - ``doc/budget.rst``
   * - R46
     - The comparator's trips coincide at DC: 0.05 to 0.12 mV (``reg_static``).
     - None kept; three attempts missed the ripple or lengthened the loop.
     - ``pump_reg_hysteresis_static``, out of reach.

Ripple repair
-------------

A review of the pump's ripple repair at commit b099e63 raised R33.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - finding
     - what the design does
     - covered by
   * - R33
     - A rule for the second doubler drawn outside ``pump_reg`` would escape
       ``pump_reg_comparator_current``, which ``reg_trip`` measures on
       ``pump_reg`` alone: 4.76 uA at ff, 0.24 uA left, while a second
       comparator like the first draws 2.6 to 4.2 uA. Under the 300 mV of
       supply noise PUMP_ON could chatter and a counting rule could lose
       the second doubler.
     - The rule counts edges and compares no level: ``pump_join`` lets the
       second doubler join a burst after seven periods of P1 and clears
       only after a stop of 46 to 111 ns, so a short low pulse of PUMP_ON
       keeps it. A supply threshold was emulated and a second trip not
       run, since each needs a comparator that does not fit the 5 uA
       (``doc/pump_reg.rst``, The second doubler). ``reg_loop`` feeds
       ``pump_join`` from a source of its own: under 1 nA static and 28.6
       to 66.3 uA while PUMP_ON is high (commit 8de5183).
     - ``join_static_ua`` and ``join_running_ua`` of ``reg_loop``, with a
       case in ``tests/test_reg_post.py`` where 1 uA more from that source
       moves both by 1 uA; ``reg_loop``'s second form with the noise, and
       ``pump_reg_loop_least`` and the noise form's rows at the 3.0 V
       corners.

Pump assembly
-------------

Two findings of the reading of the pump's work items were answered when
``vpp_pump`` was assembled, and its first bench raised one more, R32.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - finding
     - what the design does
     - covered by
   * - R18
     - ``divider_swapped`` could not fail ``vpp_load_min``, since
       ``pump_load`` starts at 5.1 V and droops only to 4.82 to 4.93 V by
       1.5 us.
     - The fault names ``spec:startup_time``. From VDD = 0 the loop aims at
       1.70 V and VPP never enters the window, so ``pump_start`` prints the
       run after VDD's crossing, about 6 us. On the schematic at tt_3v0 VPP
       stopped at 1.77 V and ``startup_us`` was 6.0003 (files of commit
       68e7982).
     - The ``divider_swapped`` entry with ``pump_start``.
   * - R19
     - ``guard_ring_removed`` would pass a check that asked only for some
       ring around each gate, since every sub-cell has its own.
     - ``posboost/checks/rings.py`` counts only the top cell's own shapes for
       the block's p-tap ring; ``vpp_pump`` draws its ring there.
     - ``make check-rings`` in ``make test``; ``tests/test_rings.py``, with
       ringed sub-cells and no block ring, and the patch applied to a copy;
       the ``guard_ring_removed`` entry.
   * - R32
     - The divider's tap lagged VPP / 4 by 0.1 V while VPP ramped at
       start-up: TAP's own capacitance to ground (about 51 fF) pulled the
       capacitors' ratio to 0.216 to 0.222 at 1 to 10 MHz. VPP ran 98 ns
       past 5.1 V at ff_3v6 and peaked at 5.40 to 5.47 V at 3.6 V, over the
       window, and ``startup_us`` reached 3.63 us (``pump_start``,
       extracted, commit b3cb2e3).
     - The divider's lowest capacitor is 13 um square, smaller than the
       others by about TAP's capacitance: the ratio at speed is 0.248 to
       0.262 over tt, ss and ff, and VPP peaks at 5.07 to 5.14 V
       (``doc/pump_reg.rst``, The divider at speed).
     - ``pump_start_peak`` (VPP at most 5.4 V) and ``startup_time``, met;
       the ratio at 1 and 10 MHz in ``tests/test_reg_loop.py``.

CI time
-------

One finding of the design review, R37, concerns the time of CI.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - finding
     - what the design does
     - covered by
   * - R37
     - With ``pump_load``, ``sense``, ``write``, ``pattern``, the three
       faults still to come and the tile, a 2-core CI run would come to
       about 56 to 67 minutes. pytest ran benches again for the hand
       comparisons, one simulation at a time, and ``wl_drive`` simulated
       three copies of the driver block.
     - From commit 326c3f5 ``make test`` runs ``signoff run`` first and the
       hand comparisons read its runs (``tests/runs.py``), failing with the
       command that makes a run that is missing or older than its bench,
       post script or built views. ``wl_drive`` runs one driver block with
       VPP stepped from 4.8 to 5.1 and 5.4 V, with its figures old and new
       in ``doc/wl_driver.rst``. ``mim_quartered`` is to fail
       ``read_signal_corners`` when it lands.
     - ``tests/test_runs.py``; the two-core runs and the projection in
       ``doc/budget.rst``, which names ``reg_loop`` as the bench to shorten
       next.
