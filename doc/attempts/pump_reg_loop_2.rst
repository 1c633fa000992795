Regulator loop, attempt 2: hysteresis set by the divider
========================================================

Attempt 2 at ``pump_reg_loop_edges`` and ``pump_reg_loop_delay``, on the
finger-row comparator of attempt 1 (commit 719a4a3). With the hysteresis
set by the divider and switched with the pump's state, the comparator
itself could be left without positive feedback, and a hysteresis that holds
under mismatch would leave room in the ripple for the edges.

Change
------

A ``pfet_g5v0d10v5`` 0.42/20, the longest tabled, beside the bottom leg MD4
(source and body on TAP, gate on VSS), joined to VSS by an
``nfet_g5v0d10v5`` 0.42/0.5 whose gate is UP. While the pump runs the extra
leg pulls the tap down, so the upper trip rises. The two devices were added
inside the extracted ``pump_reg`` in copies of the run folders of
``signoff sim signoff/posboost.toml reg_loop`` and ``reg_trip`` at commit
719a4a3; no layout was drawn.

Run
---

ngspice on those decks and ``benches/reg_loop.py`` and
``benches/reg_trip.py`` on the waveforms, at the six corners and over the
first eight mismatch samples at tt_3v0.

.. list-table::
   :header-rows: 1

   * - corner
     - edges after the crossing
     - delay (ns)
     - VPP's peak (V)
     - peak-to-peak (V)
     - hysteresis (mV)
   * - tt_3v0
     - 17
     - 123.5
     - 5.135
     - 0.073
     - 71.4
   * - tt_3v6
     - 6
     - 34.0
     - 5.272
     - 0.238
     - 72.1
   * - ss_3v0
     - 11
     - 97.1
     - 5.143
     - 0.087
     - 77.2
   * - ss_3v6
     - 6
     - 41.9
     - 5.282
     - 0.254
     - 77.9
   * - ff_3v0
     - 49
     - 289.0
     - 5.123
     - 0.031
     - 60.7
   * - ff_3v6
     - 5
     - 24.1
     - 5.241
     - 0.191
     - 61.5

Over the eight samples at tt_3v0 the hysteresis ran from 69.2 to 74.6 mV.

Result
------

The hysteresis holds under mismatch, but the smallest tabled leg moves the
trip by 61 to 78 mV, and the leg's RC of some hundreds of ns lets the switched
level settle only slowly. The edges and the delay grew at every corner and
the peak-to-peak reached 0.254 V. A step of some 10 mV would need a leg about
seven times weaker than the smallest tabled one. Not taken.
