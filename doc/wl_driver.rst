wl_driver and wl_drivers
========================

``wl_drivers`` decodes A[2:0] with WLEN and drives one of eight word lines
from 0 V to VPP. It is made of eight ``wl_driver`` rows, three address
inverters that make the complements of A[2:0], and one inverter that makes
WLENB for all rows. Each row is a NAND3 of its address lines and a NOR2 with
WLENB on VDD, a level shifter to VPP, and an output inverter on VPP whose
pFET is the only device that pulls the word line up.

Between the NOR2 and the level shifter, a pair of cross-coupled NAND2s
turns EN into the shifter's two inputs S and T. Each of the two rises before
the other falls, so one side of the shifter is always pulled down while the
other swings. Without them, OUTB floated for an inverter's delay while OUT
fell, dipped below VSS through the coupling between the two, and put up to
5.65 V across the gate oxides of the pFETs on VPP at VPP = 5.4 V. The early
input of each NAND2 sits next to VSS, so that its edge kicks the inner node
rather than the output.

.. list-table:: Ports of wl_drivers
   :header-rows: 1
   :widths: 20 20 60

   * - port
     - direction
     - notes
   * - VDD, VSS
     - supply
     - VSS is the p-tap ring
   * - VPP
     - supply
     - 4.8 to 5.4 V, the n-well rings of every row's shifter and output stage
   * - A0, A1, A2
     - input
     - row address, VDD logic
   * - WLEN
     - input
     - word-line enable, VDD logic
   * - WL0 to WL7
     - output
     - 0 V or VPP; row r is high while WLEN is high and A[2:0] = r

``wl_driver`` has the ports VDD, VSS, VPP, A, B, C (its three address lines,
each A_k or its complement), WLENB and WL.

Devices
-------

Every device is a thick-oxide device at L = 0.5 um but the shifter's
pFETs.

.. list-table:: Devices of one row (W/L in um)
   :header-rows: 1
   :widths: 30 30 40

   * - stage
     - nFET
     - pFET
   * - NAND3 (ND)
     - 1/0.5, three in series
     - 0.42/0.5, three in parallel
   * - WLEN gate, NOR2 (EN)
     - 0.42/0.5, two in parallel
     - 1/0.5, two in series, WLENB's next to EN
   * - inverter (ENB)
     - 0.42/0.5
     - 1/0.5
   * - NAND2 to S, of T and ENB
     - 1/0.5, two in series
     - 1/0.5, two in parallel
   * - NAND2 to T, of S and EN
     - 1/0.5, two in series
     - 1/0.5, two in parallel
   * - level shifter (OUTB, OUT)
     - 1/0.5, one on each side
     - 0.42/1, cross-coupled, in an n-well on VPP
   * - output stage (WL)
     - 0.42/0.5
     - 1/0.5, in the same n-well on VPP

.. list-table:: Devices shared by the rows in wl_drivers (W/L in um)
   :header-rows: 1
   :widths: 30 30 40

   * - stage
     - nFET
     - pFET
   * - address inverter, one for each of A0, A1, A2
     - 1/0.5
     - 2/0.5
   * - WLEN inverter
     - 2/0.5
     - two of 2/0.5 in parallel

Both cells are device lists (``cells/wl_driver/devices.py`` and
``cells/wl_drivers/devices.py``, the second with the rows as instances), from
which the xschem schematics and symbols are written. The schematic of
``wl_drivers`` is hierarchical.

Sizing
------

The chain starts from the hand analysis's equal-delay sizing of the address
path on the tile's word line (``doc/hand_analysis.rst``, Word line and its
driver chain, by the method of the Exercise session of 16 June 2009, Ex. 1,
part 3). The load of eight cells is so light that the method asks for stages
below the smallest tabled device, and the drawn sizes are the nearest tabled
ones: address inverter 1/2, NAND3 1/0.42, NOR2 0.42/1, shifter 2/0.42 and
output stage 1/1 (nFET/pFET W in um). The WLEN inverter drives eight NOR2
inputs where an address inverter drives four, so it is twice as wide.

That first row, extracted, met the word-line rows but failed the gate-oxide
row, and drew 0.366 pC from VPP at 5.1 V for each pulse. The changes below
were each tried on the extracted ``wl_drivers`` at tt_3v0, in scratch copies
of commit 90b00b1 with the device list changed as listed, with the bench of
commit db33546 (``signoff sim signoff/posboost.toml wl_drive --corner
tt_3v0``). The last line is the row as drawn.

.. list-table:: Designs tried, extracted, tt_3v0
   :header-rows: 1

   * - row
     - largest gate oxide (V)
     - charge a pulse at 5.1 V (pC)
     - WLEN to WL (ns)
   * - equal-delay sizes, EN and its inverse on the shifter
     - 5.626
     - 0.366
     - 1.39
   * - cross-coupled NAND2s to the shifter, their pFETs 0.42 um
     - 5.459
     - 0.506
     - 2.91
   * - and the output nFET 0.42 um
     - 5.459
     - 0.481
     - 2.87
   * - NAND2 pFETs 1 um, output nFET 0.42 um
     - 5.453
     - 0.443
     - 2.39
   * - and the shifter's pFETs 0.42/1
     - 5.453
     - 0.392
     - 2.36
   * - and the shifter's nFETs 1 um (drawn)
     - 5.454
     - 0.344
     - 2.47

The charge that a pulse draws is the C V of the word line, OUT and OUTB, and
the current that flows through both devices of the shifter and of the output
stage while they switch. The long shifter pFETs shorten the shifter's fight,
and the small output nFET limits the current through the output stage while
OUTB climbs through the shifter's weak pFET. The shifter's 1/0.5 pull-down
carries 241 uA against 66 uA in its 0.42/1 pFET at ss and 85 C, with 3.0 V
on the nFET's gate, VPP = 5.4 V and both drains at 2.7 V (an ngspice
operating point of the two devices alone).

The word-line load is the hand analysis's estimate of the tile's whole word
line without the driver's drain, eight pass-device gates and the poly wire:
10.62 fF at ff_3v0, the largest of the six corners (page of commit cf81185).
The driver's own drain and wiring are in the extracted netlist. The figure
will be replaced by the tile's extracted word line when the tile exists.

Layout
------

``posboost.primitives.rows`` draws each row with its pFETs on VDD in one
n-well ring and those on VPP in another, the two n-wells 2.5 um apart. The
rows of ``wl_drivers`` stand one above the other above the block of
inverters, each in its own p-tap ring, and every row's tracks run out on
metal3 to a column of metal4 buses on the left: VSS, VDD, VPP, the six
address lines and WLENB. One p-tap ring surrounds the whole block and is tied to the VSS bus.
The pins of the buses stand below that ring, WLEN to its left and WL0 to WL7
to its right. The rows carry no pins of their own, because eight instances'
labels of one name on different nets could be read as one net.

.. list-table:: Cells, from signoff run signoff/posboost.toml --only drc,lvs,pex at commit db33546
   :header-rows: 1

   * - cell
     - area (um2)
     - wiring (fF)
   * - ``wl_driver``
     - 1801
     - 135
   * - ``wl_drivers``
     - 21655
     - 1425

The block is large for 233 devices: a row is 67 um wide and 27 um tall,
because every terminal rises to its own metal3 track at a 600 nm riser pitch
and every net has its own track. It alone is larger than the pump's stretch
area of 20000 um2. The row pitch does not match the tile's cell pitch, so
the word lines must fan in between the block and the tile. WLENB runs the
height of the block and carries 92 fF of wiring, which makes the WLEN
inverter and the NOR2 the slowest stages.

Figures per corner
------------------

The bench ``wl_drive`` (``benches/wl_drive.sp``, ``benches/wl_drive.py``)
holds one extracted ``wl_drivers`` with the load above on every word line.
VPP is forced at 4.8 V while each row in turn is addressed and WLEN is
raised for 20 ns, and then steps to 5.1 V for a pulse of row 3 and to 5.4 V
for a pulse of row 0. Each step comes 2 ns after the address changes and
takes 10 ns, and WLEN rises 13 ns after it. Timing and levels are taken from
the pulses at 4.8 V, where the word line is slowest, and the charge from VPP
over each pulse, the largest on each level. The idle current is taken at
5.4 V after the last pulse. The gate oxides are those of every device of
both device lists, each the largest of its gate to its drain, source and
body over the run.

Until commit 326c3f5 the bench held three ``wl_drivers`` on VPP of 4.8, 5.1
and 5.4 V, each row pulsed in turn on all three. The pulses of a row at one
VPP differed by at most 0.5% in charge, the first being the largest, so one
pulse on each of the two higher levels keeps the rows' meaning at a third
of the devices. The tables give both forms, old / new: the old from the
clean-clone ``.ci/run`` of commit 502b089, and the new from ``signoff sim
signoff/posboost.toml wl_drive --corner CORNER`` on the files of commit
326c3f5.

.. list-table:: Timing and levels, VPP = 4.8 V, old / new
   :header-rows: 1

   * - corner
     - WLEN to WL, rise (ns)
     - WLEN to WL, fall (ns)
     - WL 10-90% (ns)
     - WL 90-10% (ns)
     - WL at 8 ns (V)
     - WL at 20 ns (V)
   * - tt_3v0
     - 2.47 / 2.47
     - 2.62 / 2.62
     - 0.36 / 0.36
     - 0.52 / 0.52
     - 4.800 / 4.800
     - 4.800 / 4.800
   * - tt_3v6
     - 2.02 / 2.02
     - 2.31 / 2.31
     - 0.33 / 0.33
     - 0.52 / 0.52
     - 4.800 / 4.800
     - 4.800 / 4.800
   * - ss_3v0
     - 3.05 / 3.05
     - 3.27 / 3.27
     - 0.44 / 0.44
     - 0.66 / 0.66
     - 4.800 / 4.800
     - 4.800 / 4.800
   * - ss_3v6
     - 2.47 / 2.47
     - 2.87 / 2.87
     - 0.40 / 0.40
     - 0.66 / 0.66
     - 4.800 / 4.800
     - 4.800 / 4.800
   * - ff_3v0
     - 1.97 / 1.97
     - 2.06 / 2.06
     - 0.29 / 0.29
     - 0.40 / 0.40
     - 4.800 / 4.800
     - 4.800 / 4.800
   * - ff_3v6
     - 1.62 / 1.62
     - 1.83 / 1.83
     - 0.26 / 0.26
     - 0.40 / 0.40
     - 4.800 / 4.800
     - 4.800 / 4.800

.. list-table:: Charge from VPP, idle current and stress, old / new
   :header-rows: 1

   * - corner
     - a pulse at 4.8 V (pC)
     - a pulse at 5.1 V (pC)
     - a pulse at 5.4 V (pC)
     - the rise at 5.1 V (pC)
     - idle at 5.4 V (nA)
     - unselected WL (mV)
     - largest gate oxide (V)
   * - tt_3v0
     - 0.316 / 0.316
     - 0.344 / 0.343
     - 0.373 / 0.372
     - 0.198 / 0.196
     - 0.21 / 0.21
     - 0.01 / 0.36
     - 5.454 / 5.456
   * - tt_3v6
     - 0.313 / 0.313
     - 0.338 / 0.337
     - 0.364 / 0.363
     - 0.194 / 0.192
     - 0.21 / 0.21
     - 0.01 / 0.36
     - 5.455 / 5.456
   * - ss_3v0
     - 0.317 / 0.317
     - 0.345 / 0.343
     - 0.373 / 0.372
     - 0.197 / 0.196
     - 0.71 / 0.71
     - 0.01 / 0.46
     - 5.453 / 5.455
   * - ss_3v6
     - 0.314 / 0.314
     - 0.339 / 0.337
     - 0.365 / 0.363
     - 0.194 / 0.192
     - 0.71 / 0.71
     - 0.01 / 0.46
     - 5.457 / 5.457
   * - ff_3v0
     - 0.316 / 0.316
     - 0.344 / 0.343
     - 0.374 / 0.372
     - 0.199 / 0.198
     - 0.15 / 0.15
     - 0.01 / 0.28
     - 5.454 / 5.456
   * - ff_3v6
     - 0.312 / 0.312
     - 0.338 / 0.336
     - 0.364 / 0.363
     - 0.195 / 0.193
     - 0.15 / 0.16
     - 0.01 / 0.28
     - 5.454 / 5.456

The timing and the levels are the same to the last digit printed. The charges
at 5.1 and 5.4 V are 0.3 to 0.5% lower, since the old figure was the largest
of eight pulses and the first pulse of a run draws a little more. The
unselected lines now move by 0.28 to 0.46 mV, under the 0.1 V of
``wl_disturb``, while VPP steps by 30 mV/ns with no row selected. The largest
oxide stress is up to 2.6 mV higher. It comes in row 0's shifter as that row
switches at 5.4 V at 406 ns at tt_3v0, after earlier pulses, where the old
run's row 0 switched from the operating point.

All three rows of the project hold at every corner: the word line at 20 ns
(``wl_level_20ns``, at least 4.7 V), the gate oxides (``wl_oxide``, at most
5.5 V, with 43 mV to spare) and the unselected lines (``wl_disturb``, at most
0.1 V). The word line reaches VPP long before the sense amplifier fires at
8 ns. The largest oxide stress is VPP itself across an off device, plus
dips of up to 57 mV below VSS of OUT, OUTB, S and T as the shifter switches.

The crossings were run once outside signoff, from copies of the ss_3v0 deck
with the kit's sf and fs files and typical resistors and capacitors, at sf
with 3.0 V at -40 C and 85 C and at fs with 3.6 V at -40 C and 3.0 V at
85 C, first in the three-block form at commit 0825ff3 and again in the new
form from the ss_3v0 run of commit 326c3f5, plain ngspice with the post
script. Every row held in both. In the new form the word line at 20 ns was
4.800 V, the largest gate oxide 5.452 to 5.457 V, WLEN to WL 1.79 to
2.72 ns, a pulse's charge at 5.1 V 0.331 to 0.353 pC and the unselected
lines 0.29 to 0.43 mV. The idle current from VPP at 5.4 V rose to 9.05 nA
at sf and 85 C (9.1 nA in the old form).

Against the hand figures
------------------------

``tests/test_wl_drive.py`` holds the tt_3v0 figures of ``signoff run``'s own
run against the hand model of the same path
(``posboost.analysis.sizing.enable_delays`` and ``pulse_charge``), with row
0's extracted wiring on each node of the path read from that run's netlist. At
tt_3v0 the hand delay is 1.43 ns and ngspice gives 1.72 times as much, because
the hand model takes step inputs. The C V of the word line, OUT and OUTB is
0.187 pC at 5.1 V and ngspice draws 1.83 times as much (1.84 in the
three-block form), because the model
leaves out the current through both devices of a switching stage. Without the
wiring the same model gives 0.43 ns and 0.089 pC, the hand analysis's 0.094 pC
for a word-line rise.

Consequences for the pump
-------------------------

One pulse draws 0.34 pC from VPP at 5.1 V and its rise alone 0.19 to 0.20 pC,
against the 0.094 pC of a word-line rise that the pump's budgets take from
the hand analysis. On 16 pF a rise therefore drops VPP by 12.1 to 12.4 mV, not
5.9 mV, and a word line toggled every 100 ns draws 3.4 uA on average. The
bounds of ``pump_reg_trip_low`` and ``pump_reg_hysteresis`` and the pump's
capacity at ff_3v0 rest on the smaller figure. This stands as
``open:vpp_pump:word_line_charge`` in ``signoff/pending`` and as R31 in
``doc/design_review.rst``.

Word-line waveforms
-------------------

``tests/cases/wl_waveforms/`` holds row 0's word line from 1 ns before to
30 ns after WLEN's rise, at every corner on VPP of 4.8 and 5.4 V, for the
``sense`` bench. ``generate.py`` in the same folder writes them from the
wl_drive runs that ``signoff run signoff/posboost.toml`` leaves, from row
0's pulse on each VPP, thinned so that linear interpolation stays within
2 mV of the simulated line, and each table names the run and commit that
made it. The committed tables come from the three-block form at commit
f1e460c and were not written again for the new form. Its timing at 4.8 V
matches the old to the digits printed above, and its pulse of row 0 at
5.4 V comes after nine earlier pulses where the old one was the first.

The ls_pfet_shrunk fault
------------------------

The fault will replace the output stage's pFET, the word line's only
pull-up, with a 0.42/20 pFET, a size added to the bin table for it. A copy
of commit f1e460c with that pFET, schematic and layout, passed drc and lvs,
and ``signoff sim signoff/posboost.toml wl_drive`` gave the word line at
20 ns at 2.92 V at tt_3v0 and 3.76 V at ff_3v0, with VPP = 4.8 V, below the
4.3 V that R1 asks for. The patch and its entry come with the ``write``
bench.
