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

CLOCKED_RUN = ("signoff sim signoff/posboost.toml doubler and signoff sim signoff/posboost.toml osc, extracted pump_osc, "
               "pump_clk and pump_doubler, commit c246d56")

# doubler bench on the extracted clocks: step_per_edge_mv, charge_per_edge_pc, and the forward bias in V with VPP
# held at 5.1 V, held at 5.4 V, and over 400 ns from VPP = VDD; osc bench: stage_ns and freq_mhz
CLOCKED = {
    "tt_3v0": {"step": 3.7734, "charge": 0.063222, "fwd_51": 0.045183, "fwd_54": 0.054502, "fwd_start": 0.48634,
               "stage": 0.54051, "freq": 34.423},
    "tt_3v6": {"step": 22.209, "charge": 0.38575, "fwd_51": 0.15924, "fwd_54": 0.063467, "fwd_start": 0.58329,
               "stage": 0.43775, "freq": 41.652},
    "ss_3v0": {"step": 5.4257, "charge": 0.093113, "fwd_51": 0.045934, "fwd_54": 0.064949, "fwd_start": 0.51761,
               "stage": 0.648, "freq": 28.278},
    "ss_3v6": {"step": 25.819, "charge": 0.43395, "fwd_51": 0.1455, "fwd_54": 0.063766, "fwd_start": 0.6167,
               "stage": 0.524, "freq": 34.42},
    "ff_3v0": {"step": 2.3432, "charge": 0.039092, "fwd_51": 0.041573, "fwd_54": 0.043755, "fwd_start": 0.45454,
               "stage": 0.43955, "freq": 42.789},
    "ff_3v6": {"step": 18.901, "charge": 0.33091, "fwd_51": 0.17796, "fwd_54": 0.061661, "fwd_start": 0.54695,
               "stage": 0.3607, "freq": 51.043},
}
