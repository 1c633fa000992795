pump_osc
========

``pump_osc`` makes the four clock phases of ``vpp_pump``. A ring oscillator
clocks a two-bit twisted-ring counter, and the counter's outputs P1, P2, P1B
and P2B are the phases, 90 degrees apart. The counter advances once a ring
period, so the phases run at a quarter of the ring's frequency and their
spacing does not depend on the ring's duty cycle.

RUN is EN and PUMP_ON together. While RUN is high the counter's inputs select
the next state, and while it is low they select the present one, so a change
of RUN takes effect at the next rising clock edge and never cuts a phase
short. The ring's first stage is a NAND of RUN and the ring's last node, so
the ring stops with that node high once RUN falls. The clock edge that
follows a fall finds the counter holding, so the stop launches no edge of its
own. When RUN rises the ring starts from rest and the counter takes its next
state at the first rising clock edge.

.. list-table:: Ports
   :header-rows: 1
   :widths: 20 20 60

   * - port
     - direction
     - notes
   * - VDD, VSS
     - supply
     - VSS is the p-tap ring
   * - EN
     - input
     - low stops the ring and the counter
   * - PUMP_ON
     - input
     - from ``pump_reg``; low holds the phases after the edge in flight
   * - P1, P2
     - output
     - phases at 0 and 90 degrees, to ``pump_clk``
   * - P1B, P2B
     - output
     - their complements, one inverter later

.. list-table:: Devices
   :header-rows: 1
   :widths: 30 70

   * - part
     - devices (W/L um)
   * - ring
     - NAND2 of RUN and X (nFETs 2/0.5, pFETs 2/0.5), six inverters
       (nFET 1/0.5, pFET 2/0.5), and on each of the seven nodes a load of one
       ``nfet_g5v0d10v5`` 4/1 in two fingers to VSS and one
       ``pfet_g5v0d10v5`` 4/1 in two fingers to VDD, used as capacitors
   * - clock
     - two inverters from X to CKB and CK, each two nFETs 1/0.5 and two
       pFETs 2/0.5
   * - run
     - NAND2 of EN and PUMP_ON, and an inverter to RUN
   * - counter
     - two rising-edge master-slave flops of transmission gates (nFET 1/0.5,
       pFET 2/0.5) and static inverters, and at each flop's input a
       transmission-gate selector between the next and the present state

The cell is given as a device list in ``cells/pump_osc/devices.py``, from
which ``pump_osc.sch`` is written and ``layout.py`` draws the layout with
``posboost.primitives.rows``. All 84 devices sit in two rows inside one p-tap
ring, the pFETs in one n-well tied to VDD. The inner nets R1, R2, X, CK and
RUN are labelled for the benches. The cell measures 6967 um2
(``pump_osc.area_um2``) and carries 576 fF of wiring (``pump_osc.wiring_fF``),
about 30 fF on each ring node, which is as much as the MOS loads.

Figures
-------

The ``osc`` bench runs the extracted ``pump_osc`` and ``pump_clk`` with the
two extracted ``pump_doubler`` loads held at 5.1 V. The figures below are from
``signoff sim signoff/posboost.toml osc`` at commit c246d56, and the phases
from the same command at commit 25cf2c2, where only the bench's phase figures
changed. The frequency is that of P1 over four periods, and each phase is the
median delay of a signal's rise after a rise of P1 in the first run. The
stage delay is from the fall of R1 to the rise of R2, and the hand figure is
1 / (56 t) for seven stages, two passes of the ring a ring period and four
ring periods a phase period. The supply current is that of ``pump_osc`` and
``pump_clk`` together, which includes the drive of the four bottom plates.

.. list-table:: Extracted figures at each corner
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - corner
     - frequency (MHz)
     - hand (MHz)
     - P2, P1B, P2B after P1 (deg)
     - stage (ns)
     - running (uA)
     - stopped (nA)
     - edges after a stop
     - last edge after PUMP_ON (ns)
   * - tt_3v0
     - 34.4
     - 33.0
     - 88.5, 181.9, 272.5
     - 0.541
     - 374
     - 8.6
     - 1
     - 3.51
   * - tt_3v6
     - 41.7
     - 40.8
     - 88.5, 182.3, 272.7
     - 0.438
     - 599
     - 8.7
     - 1
     - 2.27
   * - ss_3v0
     - 28.3
     - 27.6
     - 88.5, 181.9, 272.5
     - 0.648
     - 310
     - 10.8
     - 1
     - 3.41
   * - ss_3v6
     - 34.4
     - 34.1
     - 88.5, 182.3, 272.7
     - 0.524
     - 504
     - 12.3
     - 1
     - 3.33
   * - ff_3v0
     - 42.8
     - 40.6
     - 88.4, 182.0, 272.5
     - 0.440
     - 458
     - 6.7
     - 1
     - 2.41
   * - ff_3v6
     - 51.0
     - 49.5
     - 88.4, 182.5, 272.8
     - 0.361
     - 728
     - 6.7
     - 1
     - 1.58

The phases are within 2.8 degrees of quadrature at every corner, P1B and P2B
lagging by the one inverter that makes them. The frequency stays within ``pump_osc_freq`` (25 to 60 MHz) with 13% to spare
at ss_3v0 and 15% at ff_3v6. The hand figure from one stage is 1% to 5% under
the simulated one, and ``tests/test_osc.py`` holds the two within 35% at
tt_3v0.

PUMP_ON falls nine times in the bench, at points 1.25 ns apart in the cycle.
After every fall at most one plate edge follows, the one already launched,
and no plate pulse is a runt (``pump_osc_stop_edges`` and ``pump_osc_runts``,
counted by ``benches/osc.py``). The last edge comes at most 3.5 ns after
PUMP_ON falls, and 1.6 ns at ff_3v6, where the loop delay must stay under
4.17 ns. Restarts show no runt either.

The two cells draw 310 to 728 uA while running, the drive of the bottom
plates included, and about 10 nA once stopped, so the pump's idle current
follows the fraction of time that it runs. How the running current divides
between the ring, the counter and the plate drivers was not measured.
