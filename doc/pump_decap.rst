pump_decap
==========

``pump_decap`` is the output capacitor of ``vpp_pump``, 16 pF from VPP to
VSS. It is one ``mim_array`` of 90 active ``cap_mim_m3_1`` units of 9.9 x
8.7 um (W x L) in 10 columns and 9 rows, inside a ring of 42 dummy units and
the cell's own p-tap guard ring. The top plates (metal4) are on VPP and the
bottom plates (metal3) on VSS, so the substrate capacitance of the bottom
plate lands on the quiet rail. ``pump_start`` runs ``vpp_pump`` with this
cell; the sub-cell benches ``doubler`` and ``reg_loop`` still hold an ideal
``cout=16p`` in its place.

.. list-table:: Ports
   :header-rows: 1
   :widths: 12 12 36 40

   * - port
     - layer
     - pin box (um)
     - notes
   * - VPP
     - metal4
     - (143.32, -0.69) to (144.69, 117.43)
     - top plates, a bar 1.37 um wide down the whole right edge, for the
       metal4 strap of the block above
   * - VSS
     - metal1
     - (-0.69, -0.69) to (144.51, -0.40)
     - lower side of the guard ring, which also takes the bottom plates and
       the dummies

Coordinates are in the cell's own frame. The cell spans (-0.87, -0.87) to
(144.69, 117.61), 145.56 x 118.48 um or 17,246 um2 (``pump_decap.area_um2``).

Layout
------

``mim_array`` keeps its port sides. The bottom plate leaves on a metal1 tab
left of the array, which runs straight into the guard ring's left side. The
top plates join on metal4 and leave to the right between the two lowest
right-hand dummies, into the VPP bar. The bar sits over the guard ring and
ends at the cell's outline.

Each dummy ties its two plates together with via3 on its outer side, and a
metal2 ring under those ties joins all 42. As in ``prim_mim_array``, a 0.4 um
metal2 tie runs from the left side of that ring at mid-height to a via onto
the guard ring's left side, so the dummies sit on VSS.

The schematic, written from ``cells/pump_decap/devices.py``, lists the 90
active units only, each its own instance with MF=1. The device list refuses a
capacitor with both plates on one net, and LVS drops shorted dummies. Magic
extracts 132 units, of which 42 have both plates on VSS, and netgen matches
the other 90 against the schematic. ``prim_mim_array``, whose hand-drawn
schematic lists its twelve dummies on VSS, passes LVS as well.

Capacitance
-----------

ngspice takes the unit from the kit's combined library
(``libs.tech/combined/continuous/models_capacitors.spice``), which has no
separate perimeter term. It grows both sides by ``sw_cap_mim_dw``, 0.15 um at
tt, and multiplies by ``sw_cap_mim_ca``, 2.00 fF/um2
(``parameters_cap_nom.spice``)::

   C = 2.00 fF/um2 x (W + 0.15 um) x (L + 0.15 um)

The growth works out to 0.15 fF per um of perimeter. For one 9.9 x 8.7 um
unit this gives 177.885 fF, and for the 90 units 16.010 pF. The older model
file in ``libs.ref/sky130_fd_pr/spice`` (2.00 fF/um2, 0.19 fF/um of perimeter
and a side change of -0.025 um) gives 178.38 fF a unit, 0.3% more. The cell is
sized to the combined library because the benches and signoff load it.

The schematic's netlist was measured with the AC deck below, from the
project's root at commit f18dfed, after ``make netlists``, with
``ngspice -b decap_c.sp``. It reads 16.0097 pF at every point from 1 kHz to
1 MHz, the hand figure to the last digit printed.

.. code-block:: spice

   * pump_decap: capacitance from VPP to VSS at tt, from the schematic's netlist
   .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
   .include build/netlist/pump_decap.spice
   vac vpp 0 dc 0 ac 1
   x1 vpp 0 pump_decap
   .ac dec 1 1k 1meg
   .control
   set num_threads=1
   run
   let cap = -imag(i(vac))/(2*pi*frequency)
   print frequency cap
   .endc
   .end

Extraction adds 906 fF of wiring between VPP and VSS
(``pump_decap.wiring_fF``). The same deck on
``build/signoff/posboost/netlists/pump_decap.spice`` reads 16.92 pF.

Sizing
------

The cell must hold at least 16.0 pF at tt and fit in 190 x 120 um. Its
outline follows from the array's 1.98 um between units, the dummy ties, the
ports and a guard ring 0.4 um out::

   width = (columns + 2)(W + 1.98 um) + 3.00 um
   height = (rows + 2)(L + 1.98 um) + 1.00 um

The dummy ring costs area in proportion to the unit's side, and the gaps in
proportion to the number of units, so units near 9 um come out smallest. Each
row of the table below was built with ``cells/pump_decap/layout.py`` and
measured on its outline.

.. list-table:: Arrays compared
   :header-rows: 1
   :widths: 16 12 12 14 26 20

   * - unit W x L (um)
     - array
     - dummies
     - C at tt (pF)
     - cell (um)
     - area (um2)
   * - 20 x 20
     - 5 x 4
     - 22
     - 16.241
     - 156.86 x 132.88, too tall
     - 20,844
   * - 15 x 15
     - 7 x 5
     - 28
     - 16.067
     - 155.82 x 119.86
     - 18,677
   * - 12 x 12
     - 11 x 5
     - 36
     - 16.238
     - 184.74 x 98.86
     - 18,263
   * - 12 x 12
     - 8 x 7
     - 34
     - 16.534
     - 142.80 x 126.82, too tall
     - 18,110
   * - 10 x 10
     - 13 x 6
     - 42
     - 16.072
     - 182.70 x 96.84
     - 17,693
   * - 9 x 9
     - 12 x 8
     - 44
     - 16.075
     - 156.72 x 110.80
     - 17,365
   * - 8 x 8
     - 14 x 9
     - 50
     - 16.738
     - 162.68 x 110.78
     - 18,022
   * - 9.2 x 8.5
     - 11 x 9
     - 44
     - 16.014
     - 148.34 x 116.28
     - 17,249
   * - 9.9 x 8.7
     - 10 x 9
     - 42
     - 16.010
     - 145.56 x 118.48
     - 17,246

A search of the outline formula over sides on a 0.1 um grid from 4 to 25 um,
3 to 19 columns and 3 to 14 rows found no smaller cell within the box than
9.9 x 8.7 um in 10 x 9. Sides on the 5 nm grid save 9 um2 more, which was not
taken.

Sign-off
--------

``signoff run signoff/posboost.toml --only drc,lvs,pex`` at commit f18dfed
passes drc, lvs (90 devices and 2 ports) and pex for ``pump_decap``.
