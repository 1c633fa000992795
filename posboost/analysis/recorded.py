"""Figures of earlier bench runs that the hand analysis is compared with, each with the run that made it."""

DOUBLER_RUN = "signoff sim signoff/posboost.toml doubler (and with --schematic), commit 5d2b12c"
ACCOUNTING_RUN = ("the doubler bench with zero-volt sources in series with one flying node's output pFET and "
                  "restore nFET, extracted netlist, tt_3v6, commit c2bb9da")

# step_per_edge_mv, extracted and schematic; fwd_bias_v (clamped at 5.1 V), extracted and schematic
DOUBLER = {
    "tt_3v0": {"extracted": 4.38, "schematic": 6.47, "fwd_extracted": 0.046, "fwd_schematic": 0.051},
    "tt_3v6": {"extracted": 22.86, "schematic": 23.63, "fwd_extracted": 0.637, "fwd_schematic": 0.237},
    "ss_3v0": {"extracted": 6.19, "schematic": 8.28, "fwd_extracted": 0.051, "fwd_schematic": 0.069},
    "ss_3v6": {"extracted": 26.19, "schematic": 26.98, "fwd_extracted": 0.696, "fwd_schematic": 0.245},
    "ff_3v0": {"extracted": 2.36, "schematic": 4.67, "fwd_extracted": 0.037, "fwd_schematic": 0.044},
    "ff_3v6": {"extracted": 19.73, "schematic": 20.46, "fwd_extracted": 0.567, "fwd_schematic": 0.237},
}

# charge that one edge delivers at tt_3v6 with VPP held at 5.1 V, in pC
ACCOUNTING = {
    "hand": 0.420,
    "kit capacitor": 0.013,
    "wiring": 0.020,
    "parasitic": -0.057,
    "edge conduction": -0.014,
    "delivered": 0.381,
}
