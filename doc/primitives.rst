Primitives
==========

The layout primitives are Python functions that draw into a ``klayout.db``
layout. Each returns a ``Drawn`` record holding the cell, its ports as metal
boxes and a short description of the device. Coordinates are integers in
nanometres on the 5 nm grid, and every rule that a primitive uses is taken from
``posboost/tech.py`` under the kit's rule name.

Transistors
-----------

``nfet_g5v0d10v5``, ``pfet_g5v0d10v5`` and ``nfet_03v3_nvt`` are drawn from a
total width, a length and a number of fingers. Fingers run side by side with
contacted source and drain regions. Sources join on a metal1 bus below the
diffusion, drains on a metal1 bus above, and the gates on a poly strap with a
metal1 pad at its left end. Each device carries its implant and the
thick-oxide marker, the pFET its own n-well, and the native nFET the LVTN and
native markers. The body is not drawn, because it is the ring or well around
the device.

Only sizes in ``posboost/primitives/bins.py`` can be drawn. Every tabled size
simulates at tt, ss and ff both with the kit's ``ngbehavior=hsa`` and without
it, and ``tests/test_bins.py`` runs one operating point of every size in each
of the six cases. Sizes such as W = 20 um in four fingers at L = 0.5 um
(``nfet_g5v0d10v5``) and W = 4 um in two fingers (``pfet_g5v0d10v5``) are left
out, because without hsa ngspice bins them on the total width and stops with a
negative Pclm. The native device has no size at L = 1 um, because the kit's
bins end at L = 0.908 um. A size off the grid, under a minimum or outside the
table raises an error that names the parameter and the limit.

.. list-table:: Tabled sizes (W um, L um, fingers)
   :header-rows: 1
   :widths: 25 75

   * - device
     - sizes
   * - ``nfet_g5v0d10v5``
     - 0.42/0.5/1, 1/0.5/1, 2/0.5/1, 4/0.5/2, 0.42/1/1, 1/1/1, 2/1/1,
       4/1/2, 8/1/2, 0.42/4/1, 0.42/10/1
   * - ``pfet_g5v0d10v5``
     - 0.42/0.5/1, 1/0.5/1, 2/0.5/1, 6/0.5/2, 0.42/1/1, 1/1/1, 2/1/1,
       4/1/2, 8/1/2, 0.42/10/1, 1/10/1, 2/10/1, 0.42/12/1, 0.42/20/1
   * - ``nfet_03v3_nvt``
     - 0.42/0.5/1, 1/0.5/1, 2/0.5/1, 4/0.5/2, 2/0.9/1, 8/0.9/2

Capacitors
----------

``cap_mim_m3_1`` draws one unit with its top plate on metal4 and its bottom
plate on metal3, with a metal3 tab on the left. The model takes the top plate
first. ``mim_array`` draws active units in parallel on one bottom plate inside
a ring of dummy units, whose plates are tied together and brought out on a
metal2 ring. A side under capm.1 (1.0 um) or an aspect ratio above 20 is
refused.

Rings, stacks and pins
----------------------

``ptap_ring`` and ``nwell_ring`` draw closed tap rings, contacted on li and
metal1, around a given inner box. The n-well ring's well covers the ring and
everything inside it. ``stack`` fills a box with contacts and vias from
diffusion, tap, poly or a metal up to metal4, and ``riser`` runs a metal2
riser from a metal1 terminal to a track on a higher metal. ``pin`` draws a
port's metal, pin shape and label, and ``label`` names a net that a bench
probes without making it a port.

Gallery
-------

Every primitive has a gallery cell, drawn at its minimum size and at one large
size, with its own xschem schematic. The cells are in the sign-off
configuration, so DRC, LVS and extraction cover the library alone.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - cell
     - contents
     - area (um2)
   * - ``prim_nfet_g5v0d10v5``
     - 0.42/0.5 and 8/1 in two fingers, in a p-tap ring
     - 72.5
   * - ``prim_pfet_g5v0d10v5``
     - 0.42/0.5 and 8/1 in two fingers, in one n-well ring and a p-tap ring
     - 114.6
   * - ``prim_nfet_03v3_nvt``
     - 0.42/0.5 and 8/0.9 in two fingers, in a p-tap ring
     - 71.0
   * - ``prim_cap_mim_m3_1``
     - 1 x 1 um and 20 x 20 um units
     - 666.4
   * - ``prim_mim_array``
     - four active 5 x 5 um units inside twelve dummies tied to VSS
     - 967.5
   * - ``prim_ptap_ring``
     - a p-tap ring as the body tie of one nFET
     - 15.7
   * - ``prim_nwell_ring``
     - an n-well ring as the body tie of one pFET
     - 51.3
   * - ``prim_hv_diff_spacing``
     - two nFET diffusions exactly 0.30 um apart (difftap.15a)
     - 28.2

The KLayout deck checks diffusion spacing only to difftap.3 (0.27 um), so
``prim_hv_diff_spacing`` is what holds Magic's thick-oxide rule to the
primitives. The fault ``hv_diff_spacing_cut`` cuts the rule in ``tech.py``,
and ``signoff run`` must then fail drc on this cell.

The areas are the ``area_um2`` figures of ``signoff run
signoff/posboost.toml`` under ``.ci/run`` on a clean clone at commit dac8760.

Rows
----

A logic-like cell can be given as a device list in ``cells/NAME/devices.py``:
its ports, and for each device a name, the device, W, L, fingers, drain, gate
and source. ``posboost.devices`` checks the list, every size against the
table above, and every port and label against the devices. The body is
implied, VSS for an nFET and VDD for a pFET, unless a pFET names its own
well. A list may also place other device-list cells as instances, each with
its nets in that cell's port order. ``python -m posboost.schematic
cells/NAME`` writes the cell's xschem schematic and symbol from the list, with
a label on every pin, and both files say that they are generated.

``posboost.primitives.rows.block`` draws the same list. The nFETs stand in a
lower row and the pFETs in an upper row, in one n-well for each body net,
side by side in the order in which the list names them. Each n-well has its
n-well ring tied to its net, so pFETs on VPP never share the well of those
on VDD, and the whole cell sits in a p-tap ring. Every net has one
metal3 track in the channel between the rows, and every terminal rises to its
track on metal2. Each device takes the leftmost place where its three risers
keep 600 nm from all others, so the cell grows in width with its device
count and every net's track runs the length of its devices. ``pump_osc`` and
``pump_clk`` are drawn this way, and ``prim_rows`` (an inverter, a NAND2 and
a MOS capacitor, 433 um2) holds the generator to drc, lvs and pex alone.

Finger rows
-----------

``posboost.primitives.fingers.finger_row`` draws matched devices as the
fingers of one diffusion, for analog stages whose inner nodes must stay small.
The devices are device-list entries of one model, one finger width and one
length. Each device brings its own fingers, side by side in list order, and is
flipped where needed so that neighbouring fingers share their source or drain
strip. Dummy fingers are ordinary entries, for example a finger with its drain
and source on the shared net and its gate on the rail. A list whose neighbours
have no net to share is refused, and so are mixed models, finger widths,
lengths or bodies and any size outside the table.

Every net of the row has one metal2 bus above or below the diffusion, and that
bus is the port where the caller connects. A bus is only as long as its vias
need and never reaches past the ends of the diffusion. Strips rise to their
buses in metal1. Gates come out in poly to contacted straps above and below
the diffusion, and each strap is tapped once by a metal1 riser. Gate nets are
given the sides that make the straps fewest and shortest, so two gate nets
take one side each, and a third net, such as the dummies' gate, is split into
straps between those of the others and joined again on its bus. A pFET row
sits in an n-well ring, which is tied to the bus of its net when the row has
one. Implants and the native device's LVTN and native markers are drawn as
``mos`` draws them, under one thick-oxide marker.

``prim_fingers`` (11.0 x 13.9 um, 153 um2) holds two rows in a p-tap ring. The
lower row is an ``nfet_03v3_nvt`` pair at W = 2 um and L = 0.9 um a finger,
drawn as dummy, A, B, B, A, dummy about the shared tail, with the dummies
shorted to XA and their gates on VSS. The upper row holds two diode-connected
``pfet_g5v0d10v5`` loads of 0.42/1 between dummies on VDD, in an n-well on
VDD. XA and XB join the two rows on metal3.

.. list-table:: Extracted wiring capacitance of the inner nets of ``prim_fingers``
   :header-rows: 1
   :widths: 30 30

   * - net
     - fF
   * - XA
     - 4.3
   * - XB
     - 2.3
   * - TAIL
     - 1.4

The figures are the sums of the ``Cw`` elements on each net in the netlist
that ``signoff run signoff/posboost.toml --only pex`` writes. The junction
capacitance is not among them, because the extracted devices carry it in
their drain and source areas. XA holds the two outer drain strips of A and
both dummies of the pair, where XB holds only the strip between the B fingers,
so XA has about twice the wiring capacitance of XB.
