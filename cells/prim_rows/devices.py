PORTS = "VDD VSS A B Y"

DEVICES = [
    # name, device, w, l, nf, drain, gate, source

    # inverter
    ("MN1", "nfet_g5v0d10v5", 1, 0.5, 1, "X", "A", "VSS"),
    ("MP1", "pfet_g5v0d10v5", 2, 0.5, 1, "X", "A", "VDD"),

    # nand2 of X and B
    ("MN2", "nfet_g5v0d10v5", 2, 0.5, 1, "Y", "X", "N1"),
    ("MN3", "nfet_g5v0d10v5", 4, 0.5, 2, "N1", "B", "VSS"),
    ("MP2", "pfet_g5v0d10v5", 1, 0.5, 1, "Y", "X", "VDD"),
    ("MP3", "pfet_g5v0d10v5", 1, 0.5, 1, "Y", "B", "VDD"),

    # mos capacitors on X and Y
    ("MN4", "nfet_g5v0d10v5", 2, 1, 1, "VSS", "Y", "VSS"),
    ("MP4", "pfet_g5v0d10v5", 4, 1, 2, "VDD", "X", "VDD"),
]

LABELS = ["X", "N1"]
