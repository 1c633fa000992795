Start-up forward bias, attempt 2: wider switches
================================================

Attempt 2 at ``pump_fwd_bias_start``, the peak forward bias of the
output wells over 400 ns from VPP = VDD, bound 0.3 V. The design at commit
448f7bc gives 0.45 to 0.62 V there, and 0.039 pC an edge at ff_3v0 and 5.1 V.

Change
------

Each output pFET of ``pump_doubler`` is 12 um (two devices of 6 um in two
fingers) instead of 6 um, which halves its resistance and so the overshoot at
a given plate current, and each bulk switch is 2 um instead of 1 um. The
patch, on a clone of commit 448f7bc:

::

   diff --git a/cells/pump_doubler/layout.py b/cells/pump_doubler/layout.py
   index 2fecbe5..a93f7cd 100644
   --- a/cells/pump_doubler/layout.py
   +++ b/cells/pump_doubler/layout.py
   @@ -36,7 +36,8 @@ def track(net):
    def build(layout):
        top = layout.create_cell("pump_doubler")
        output = {side: pfet_g5v0d10v5(layout, 6, 0.5, 2, name=f"mp_{side}") for side in "AB"}
   -    switch = {name: pfet_g5v0d10v5(layout, 1, 0.5, 1, name=f"mb_{name}") for name in ("1", "2", "3", "4")}
   +    extra = {side: pfet_g5v0d10v5(layout, 6, 0.5, 2, name=f"mq_{side}") for side in "AB"}
   +    switch = {name: pfet_g5v0d10v5(layout, 2, 0.5, 1, name=f"mb_{name}") for name in ("1", "2", "3", "4")}
        charge = {side: nfet_g5v0d10v5(layout, 4, 0.5, 2, name=f"mn_{side}") for side in "12"}
        flying = cap_mim_m3_1(layout, 10, 10, name="cf")
    
   @@ -48,7 +49,7 @@ def build(layout):
        x = 0
        wells = {}
        for side, pair, fly, other in (("A", ("1", "2"), "FA", "FB"), ("B", ("3", "4"), "FB", "FA")):
   -        devices = [output[side], switch[pair[0]], switch[pair[1]]]
   +        devices = [output[side], extra[side], switch[pair[0]], switch[pair[1]]]
            placed = row(top, devices, x, 0, GAP)
            group = db.Box()
            for drawn, trans in zip(devices, placed):
   @@ -56,10 +57,11 @@ def build(layout):
            ring = well(top, group, "W" + side, WELL_MARGIN)
            wells[side] = ring
            nets += [(devices[0], placed[0], {"S": fly, "G": other, "D": "VPP"}),
   -                 (devices[1], placed[1], {"S": fly, "G": "VPP", "D": "W" + side}),
   -                 (devices[2], placed[2], {"S": "VPP", "G": fly, "D": "W" + side})]
   +                 (devices[1], placed[1], {"S": fly, "G": other, "D": "VPP"}),
   +                 (devices[2], placed[2], {"S": fly, "G": "VPP", "D": "W" + side}),
   +                 (devices[3], placed[3], {"S": "VPP", "G": fly, "D": "W" + side})]
            # the ring's riser stands between the output pFET and the first bulk switch
   -        ring_x[side] = (body(devices[0].cell, placed[0]).right + GAP // 2) // 5 * 5
   +        ring_x[side] = (body(devices[1].cell, placed[1]).right + GAP // 2) // 5 * 5
            x = ring.port("well")[1].right + WELL_SPACE + WELL_MARGIN + RING_WIDTH + RULES["difftap.19"]
    
        # cross-coupled nFETs in the substrate
   diff --git a/cells/pump_doubler/pump_doubler.sch b/cells/pump_doubler/pump_doubler.sch
   index 13be323..62141a7 100644
   --- a/cells/pump_doubler/pump_doubler.sch
   +++ b/cells/pump_doubler/pump_doubler.sch
   @@ -74,9 +74,9 @@ model=nfet_g5v0d10v5
    spiceprefix=X
    }
    C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -500 0 0 {name=MP1
   -W=6
   +W=12
    L=0.5
   -nf=2
   +nf=4
    mult=1
    ad="'int((nf+1)/2) * W/nf * 0.29'" 
    pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
   @@ -103,9 +103,9 @@ model=nfet_g5v0d10v5
    spiceprefix=X
    }
    C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -500 0 1 {name=MP2
   -W=6
   +W=12
    L=0.5
   -nf=2
   +nf=4
    mult=1
    ad="'int((nf+1)/2) * W/nf * 0.29'" 
    pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
   @@ -118,7 +118,7 @@ spiceprefix=X
    }
    C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -570 0 1 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
    C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -300 0 0 {name=MB1
   -W=1
   +W=2
    L=0.5
    nf=1
    mult=1
   @@ -132,7 +132,7 @@ model=pfet_g5v0d10v5
    spiceprefix=X
    }
    C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -300 0 0 {name=MB2
   -W=1
   +W=2
    L=0.5
    nf=1
    mult=1
   @@ -146,7 +146,7 @@ model=pfet_g5v0d10v5
    spiceprefix=X
    }
    C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -300 0 1 {name=MB3
   -W=1
   +W=2
    L=0.5
    nf=1
    mult=1
   @@ -160,7 +160,7 @@ model=pfet_g5v0d10v5
    spiceprefix=X
    }
    C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -300 0 1 {name=MB4
   -W=1
   +W=2
    L=0.5
    nf=1
    mult=1

Run
---

``make`` and ``signoff sim signoff/posboost.toml doubler`` in that clone, on the
extracted netlists. DRC and LVS of ``pump_doubler`` passed, and the cell grew
from 897 to 1096 um2.

.. list-table::
   :header-rows: 1

   * - corner
     - held at 5.1 V (V)
     - held at 5.4 V (V)
     - from VPP = VDD (V)
     - charge at 5.1 V (pC)
   * - tt_3v0
     - 0.034
     - 0.025
     - 0.336
     - -0.045
   * - tt_3v6
     - 0.066
     - 0.047
     - 0.382
     - 0.348
   * - ss_3v0
     - 0.047
     - 0.055
     - 0.346
     - -0.011
   * - ss_3v6
     - 0.063
     - 0.047
     - 0.401
     - 0.396
   * - ff_3v0
     - 0.027
     - 0.024
     - 0.359
     - -0.081
   * - ff_3v6
     - 0.067
     - 0.044
     - 0.401
     - 0.295

Result
------

The start-up peak fell to 0.34 to 0.40 V, the best of the three attempts, and
still over the bound. In regulation it fell to 0.03 to 0.07 V. The charge per
edge at 5.1 V turned negative at every 3.0 V corner (-0.045, -0.011 and
-0.081 pC at tt, ss and ff), because the wider switches conduct back from VPP
while the flying nodes pass each other. Not taken.
