Parts to come
=============

The parts on this page are not built yet. Each is described with the
requirements it must meet when it lands, and stands in ``signoff/pending``
until then.

Tile timing
-----------

A read cycle runs PRE high (bit lines equalised at VDD/2), PRE low, WLEN high
with the row address, charge sharing, SAE high (latch and restore), WLEN low,
SAE low and PRE high. A write cycle drives DIN onto the pair while WE is high,
fires SAE so that the latch restores full levels, and keeps the word line high
for 20 ns.

SAE fires 8 ns after WLEN rises at the pump's port. The word line starts to
rise only after the word-line driver's delay and climbs with its time
constant, so the cell shares its charge for less than 8 ns and through a pass
device that is not yet fully on. The read signal is judged at SAE with that
waveform.

Restore after a read must be given time to finish. The tile's timing table
states a minimum for each of the intervals below, set from the extracted
``dram_column`` when it lands.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - interval
     - reason for the minimum
   * - SAE high to WLEN low
     - The latch must restore the cell's full level through the pass device
       before the word line falls.
   * - WLEN low to SAE low
     - The cell must be isolated before the latch releases the bit lines.
   * - SAE low to PRE high
     - The latch must be off before the equaliser joins the pair.

dram_column
-----------

``dram_column`` is one column pair of the tile with its eight cells, its
dummies and the same ``dram_pre``, ``dram_sa``, ``dram_wd`` and ``dram_rd``,
drawn from the same leaf cells. Its dummy neighbours keep its bit-line
capacitance within 10% of the tile's, and the tile and column extractions are
compared once at tt.

The column has no word-line driver. Its word lines must be driven by the
extracted ``wl_driver`` from WLEN, or by that driver's waveform recorded at
the same VPP and load. An ideal word-line step that rises at WLEN is not
allowed, because it leaves out the driver's delay.

Sense bench
-----------

The ``sense`` bench runs on ``dram_column``. It writes a '1' at VPP = 4.8 V and
reads it, writes a '0' and reads it at VPP = 5.4 V, and then finds the latch
offset by a binary search of a differential step. It prints ``dvbl_v`` (the
smaller of the two reads) and ``offset_v`` (signed). A further case measures
the leakage of ``dram_pre`` with PRE low.

The bench must drive the word line as ``dram_column`` requires, from the
extracted ``wl_drivers`` or its recorded waveform, with SAE timed from WLEN as
in the tile timing. Row 0's waveforms at every corner on VPP of 4.8 and 5.4 V
are in ``tests/cases/wl_waveforms/`` (``doc/wl_driver.rst``), each naming the
run that recorded it.

Pattern bench
-------------

The ``pattern`` bench runs ``vpp_pump`` and ``dram_tile`` together, with the
pump regulating from VPP = 5.1 V. It makes 16 write and read cycles on words 0
and 7 with 0x55, 0xAA, 0xFF and 0x00, and prints ``bit_errors`` and
``bits_checked``.

Control edges must be placed at the minimum times of the tile timing. Every
word must be read twice after it is written, and both reads are compared and
counted in ``bits_checked``, so that a read whose restore was cut short shows
as an error on the second read.

pump_reg
--------

``pump_reg`` holds the divider from VPP and the hysteretic comparator against
VREF, and its output is PUMP_ON. At ff_3v6 the oscillator may run at 60 MHz,
where an edge starts every 4.17 ns, so the loop delay from the tap's crossing
to the stop must stay under 4.17 ns there for at most one edge to follow the
crossing edge. Otherwise the ripple budget counts three edges
(``doc/hand_analysis.rst``, Ripple budget). Of that delay, ``pump_osc`` and
``pump_clk`` take 1.7 ns at ff_3v6 from the fall of PUMP_ON to the last plate
edge, and up to 2.8 ns over mismatch samples (``doc/pump_reg.rst``). The divider has four equal legs of
diode-connected ``pfet_g5v0d10v5``, and the comparator has an
``nfet_03v3_nvt`` input pair with pFET loads, drawn as a compact analog
layout.

``pump_reg`` must come with a bench ``reg_trip`` that forces VPP on the
extracted regulator with a slow ramp up and down, and prints the upper and
lower trip points referred to VPP. It runs with mismatch samples at tt_3v0
and tt_3v6. Every sample must meet three conditions:

- The lower trip point, less the droop of one word-line rise, is above 4.8 V.
- The upper trip point, plus the lag at the crossing, two edges and the
  measured edge dip, is below 5.4 V.
- The hysteresis, plus the lag, two edges, one word-line droop and the edge
  dip, is within the 0.15 V ripple row.

A second bench, ``reg_loop``, runs the extracted loop through four bursts
under a word line's charge every 100 ns, and holds VPP's peak under 5.4 V and
the burst's peak-to-peak under 0.15 V at every corner.

``doc/pump_reg.rst`` gives what was built and measured: the samples hold all
three, VPP's peak holds, and the loop takes 19.8 ns at ff_3v6, still over the
4.17 ns above, with a peak-to-peak over 0.15 V at tt_3v6 and ss_3v6 (R23 in
``doc/design_review.rst``).

Crossings
---------

``make crossings`` runs ``pump_start``, ``pump_load``, ``write``, ``sense`` and
``pattern`` at the crossings that the operating range allows: ss at -40 C, ff
at 85 C and 3.0 V, sf and fs, and passives against transistors (ss with low
resistors and capacitors, ff with high). The results are written to
``doc/crossings.rst``. The target is not part of ``make test``.
