Static hysteresis, attempt 3: a small sink steered between the pair's two sides
===============================================================================

Attempt 3 at ``pump_reg_hysteresis_static`` and
``pump_reg_hysteresis_static_corners``, aimed at about 20 mV at VPP so that
the ripple at 3.6 V keeps its bound.

Change
------

A sink of four ``nfet_g5v0d10v5`` 0.42/10 in series with their gates on
VREF, about 0.12 uA at tt, is steered by two 0.42/1 switches: onto XB while
UP is high and onto XA while UPB is high, UPB being UP through one more
inverter. The NAND gate stays on UP. A 0.42/0.5 dummy on each of XA and XB,
driven by the other switch's gate, takes back the charge that the switches'
gates kick into the two nodes. The switches cross where UP and UPB cross, in
the middle of the gate's transition, so the feedback acts where PUMP_ON
changes. The sink adds its current in both states, 4.87 uA at ff against
4.75 uA (schematic).

The devices were added to the extracted ``pump_reg`` of commit 8aad518 as
netlist lines, without a layout, so their wiring is left out and the figures
below are, for the delay, the better side of what a layout would give.

Run
---

``reg_loop`` and ``reg_static`` as ``signoff run signoff/posboost.toml``
writes them on commit 8aad518, the extracted ``pump_reg`` edited as above,
plain ngspice at each corner; the same bench's figures on commit 30cfaf6.

.. list-table::
   :header-rows: 1

   * - figure
     - commit 30cfaf6
     - attempt 3
   * - static hysteresis, corners (mV)
     - 0.06 to 0.12
     - 16.4 to 22.9
   * - static hysteresis, 24 samples a supply, schematic (mV)
     - 
     - 19.4 to 20.8 at tt_3v0, 18.3 to 19.8 at tt_3v6
   * - ``pump_reg_loop_ripple``, largest (V)
     - 0.105 (ss_3v6)
     - 0.140 (ss_3v6)
   * - ``pump_reg_loop_edges``, largest
     - 11 (tt_3v0)
     - 9 (ss_3v0 and ff_3v0)
   * - ``pump_reg_loop_delay`` at ff_3v6 (ns)
     - 29.6
     - 34.4

Result
------

The hysteresis holds at every corner and the ripple keeps its bound, but the
loop's delay at ff_3v6 grows by 16%, over the tenth that a change to a
listed miss may cost. Each of the four bursts at ff_3v6 took 3.5 to 7.4 ns
longer (21.0 to 29.6 ns before, 24.5 to 34.4 ns after). That fits a
comparator which starts each burst settled some 5 mV at the tap below its
upper trip, where before it waited at its one trip. A sink of five or six
devices gave 33.5 and 32.9 ns, dummies of 0.42/1 or 1/0.5 gave 34.5 and
34.3 ns, and the switches and the NAND gate on a node two inverters after UP
gave 34.4 ns. Not taken; ``pump_reg_hysteresis_static`` stays out of reach
with this record and attempts 1 and 2.
