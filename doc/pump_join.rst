pump_join
=========

``pump_join`` decides when the second doubler runs. It passes the phase P2
of ``pump_osc`` to the second doubler's plate drivers as Q2 and Q2B only once
a burst has lasted seven periods of P1. Until then the second doubler's
plates stay where they were, one high and one low, and only the first
doubler pumps. A burst in regulation at 3.6 V ends within about three
periods of P1, so there one doubler carries the load and each burst carries
half as many edges per nanosecond. At 3.0 V, under a heavy load and at
start-up, bursts run longer and both doublers pump. The rule counts edges
and compares no analog level, so it needs no comparator and draws no static
current.

.. list-table:: Ports
   :header-rows: 1
   :widths: 20 20 60

   * - port
     - direction
     - notes
   * - VDD, VSS
     - supply
     - VSS is the p-tap ring
   * - PUMP_ON
     - input
     - from ``pump_reg``, already low while EN is low
   * - P1, P2
     - input
     - phases at 0 and 90 degrees from ``pump_osc``
   * - Q2, Q2B
     - output
     - the second doubler's phase and its complement, to ``pump_clk``'s
       inputs P2 and P2B

Operation
---------

The count. A three-bit ripple counter of master-slave toggle flops counts
P1's rises while RUN, a buffered PUMP_ON, is high. Its first stage is clocked
through a NAND3 of P1, RUN and BOTHB, so the count stops at seven and an edge
in flight after a stop is not counted. BOTH is the AND of the three bits.
Seven periods of P1 are 14 edges of the first doubler, twice the longest
burst seen at 3.6 V in ``reg_loop``.

The latch. Q2 is P2 through a transmission-gate latch that is open while
BOTH is high, and Q2B is Q2 through one more inverter, as ``pump_osc`` makes
P2B from P2. BOTH rises a few gate delays after a rise of P1, a quarter
period away from P2's edges, so the latch opens while P2 is steady. When the
latch opens the second doubler takes up P2's state at once, which can give
one edge out of quadrature. The latch adds three gate delays to the second
doubler's phase, 0.42 to 0.76 ns over the corners (``join``, below).

The clear. The counter and BOTH are cleared by CLR, which follows RUN's fall
only after a delay: a node F is held low by an nFET while RUN is high and is
charged through a 0.42/20 pFET once RUN falls, with three 4/1 nFET
capacitors on it. CLR rises when F passes the threshold of its inverter,
46 to 111 ns after the stop at the six corners. A low pulse of PUMP_ON
shorter than that delay, such as chatter of the comparator under supply
noise, neither clears the count nor closes the
latch, and the second doubler keeps running through it. A stop between two
bursts in regulation at 3.6 V lasts 189 ns or more in ``reg_loop``, past the
delay, so a second doubler that joined at start-up leaves there.
The latch closes only at a clear, when the oscillator has long stopped, so
it never closes during an edge of P2.

Figures
-------

The ``join`` bench drives the extracted cell with ideal phases at 33 MHz and
10 fF on each output, through a burst of 300 ns, a stop of 200 ns, a burst of
400 ns with a low pulse of PUMP_ON of 15 ns in it, and a second stop.
``benches/join.py`` prints the rises of P1 before BOTH rises, the delay from
PUMP_ON's fall to CLR's rise, the clears within the second burst, Q2's edges
before the join and after it, and Q2's lag behind P2. The table is from
``signoff sim signoff/posboost.toml join`` at commit 9acf71f.

.. list-table:: join, extracted
   :header-rows: 1

   * - corner
     - count
     - clear's delay (ns)
     - clears in the second burst
     - Q2's edges before / after the join
     - Q2 after P2 (ns)
   * - tt_3v0
     - 7
     - 85.2
     - 0
     - 0 / 7
     - 0.63
   * - tt_3v6
     - 7
     - 65.3
     - 0
     - 0 / 6
     - 0.52
   * - ss_3v0
     - 7
     - 111.0
     - 0
     - 0 / 6
     - 0.76
   * - ss_3v6
     - 7
     - 85.2
     - 0
     - 0 / 6
     - 0.62
   * - ff_3v0
     - 7
     - 60.7
     - 0
     - 0 / 6
     - 0.51
   * - ff_3v6
     - 7
     - 46.3
     - 0
     - 0 / 6
     - 0.42

The rows ``pump_join_count`` (exactly 7), ``pump_join_clear`` (25 to
150 ns), ``pump_join_short_pulse`` (no clear), ``pump_join_held`` (no edge
before the join) and ``pump_join_passes`` (at least 4 edges after it) hold
these at every corner. The clear's lower bound is half a period of the
specification's 20 MHz supply noise, the longest low pulse of PUMP_ON that
the noise alone could make. The upper bound stays under the shortest stop
between bursts at 3.6 V in ``reg_loop``, 189 ns over the corners and
crossings, so that a second doubler that joined at start-up leaves before
regulation at 3.6 V. On the schematic netlist the delay was 30 to 70 ns; the
rows layout's tracks add some 30 ns on F.

In ``reg_loop``'s second form PUMP_ON did chatter at two 3.0 V crossings
(``doc/pump_reg.rst``, Crossings). At ff and 85 C three stops of 3 to 22 ns
came within bursts, and the second doubler ran on through each. At sf two
stops of 3 and 29 ns came while it had not joined yet.

.. list-table:: Devices (W/L um)
   :header-rows: 1
   :widths: 30 70

   * - part
     - devices
   * - run
     - two inverters from PUMP_ON to RUNB and RUN
   * - clear
     - MNF, an nFET 1/0.5 from F to VSS on RUN; MPF, a pFET 0.42/20 from VDD
       to F on RUN; MCF1 to MCF3, nFETs 4/1 in two fingers as capacitors;
       two inverters from F to CLRB and CLR
   * - count
     - a NAND3 of P1, BOTHB and RUN and an inverter for the first stage's
       clock; three toggle flops, each two transmission gates and a NAND2
       with CLRB in the master and two transmission gates and a NOR2 with
       CLR in the slave; a NAND3 of the three bits and an inverter to BOTH
   * - latch
     - a transmission gate from P2 on BOTH, two inverters to Q2, a
       transmission gate from Q2 back on BOTHB, and an inverter to Q2B

Logic devices are nFET 1/0.5 and pFET 2/0.5, and the NAND pFETs 1/0.5.

The plates behind the latch. The ``osc`` and ``osc_cross`` benches drive
``pump_clk`` from ``pump_osc`` directly, so their crossing rows do not see
``pump_join``. In a scratch copy of ``osc_cross`` with ``pump_join`` between
the two, PUMP_ON high throughout and 420 ns long, on the extracted netlists of
commit 9acf71f without mismatch, the higher plate of the second doubler stayed
at 0.4379, 0.4900 and 0.5238 of VDD after the join at ff_3v6, tt_3v0 and
ss_3v0, within 0.002 of the first doubler's in the same runs. The deck was
not kept, and no mismatch samples were run with ``pump_join``.

Layout
------

The cell is given as a device list in ``cells/pump_join/devices.py``, from
which ``pump_join.sch`` is written, and ``layout.py`` draws its 99 devices
with ``posboost.primitives.rows`` in two rows inside one p-tap ring, the
pFETs in one n-well tied to VDD. The nets RUN, F, CLR and BOTH are labelled
for the benches. The cell measures 228 x 49 um, 11,231 um2
(``pump_join.area_um2``). In ``vpp_pump`` it stands in a row of its own
between ``pump_osc`` and the doublers (``doc/vpp_pump.rst``).

Current
-------

``reg_loop`` feeds ``pump_join`` from a supply source of its own and prints
its mean current before the bursts, with EN low (``join_static_ua``), and
while PUMP_ON is high (``join_running_ua``). The static current is under
1 nA at every corner. The running current is 28.6 to 66.3 uA, most of it the
count's clocks and the tracks of the rows layout, each of which spans much of
the cell's width. It is about a tenth of the clocks' own running current.
The figures per corner are in ``doc/pump_reg.rst`` (Loop).
