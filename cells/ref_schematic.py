#!/usr/bin/env python3
# ==============================================================================
# ref_schematic.py  Types out the gm servo schematic
# ==============================================================================
"""Type out cells/seatune_ref.sch from the device table below.

Usage: python3 cells/ref_schematic.py > cells/seatune_ref.sch
"""
import sys

from sheet import Sheet

PORTS = ["VDD", "VSS", "IIN", "IGM", "EAO", "TG", "PD", "PDB"]

# Each group is one column of the drawing: (title, [devices])
# MOS: ("n"|"p", name, w, l, ng, d, g, s, b, note)
# R:   ("r", name, w, l, b, p, m, note)
# C:   ("c", name, w, l, top, bottom, note)
P = dict(rdv_l="10.33e-6", rdiv_l="63e-6", cc_w="45e-6")
for arg in sys.argv[1:]:
    k, v = arg.split("=")
    P[k] = v

GROUPS = [
    ("Input and mirror lines", [
        ("n", "MN0", "20u", "8u", 10, "IIN", "IIN", "VSS", "VSS", "IIN diode, 10 units of 1 uA"),
        ("n", "MNR", "10u", "8u", 5, "PB", "IIN", "VSS", "VSS", "feeds the PMOS line, 5 uA"),
        ("p", "MPB", "16u", "8u", 2, "PB", "PB", "VDD", "VDD", "PMOS line diode, 2 units of 2.5 uA"),
        ("n", "MNV", "10u", "8u", 5, "VB", "IIN", "VSS", "VSS", "dV sink, 5 uA, matches MPV"),
        ("p", "MPV", "16u", "8u", 2, "VA", "PB", "VDD", "VDD", "dV source, 5 uA through RV1 to RV8"),
        ("n", "MNT", "14.14u", "8u", 7, "NA", "IIN", "VSS", "VSS", "target, 7.07 uA, sets the pole"),
        ("p", "MPZA", "8u", "8u", 1, "NA", "PB", "VDD", "VDD", "standing current, defines NA and NB at start"),
        ("p", "MPZB", "8u", "8u", 1, "NB", "PB", "VDD", "VDD", "standing current, defines NA and NB at start"),
    ]),
    ("Reference voltage and dV", [
        ("p", "MPS", "2u", "1u", 1, "DT", "PD", "VDD", "VDD", "divider switch, long for rail-to-rail gate"),
        ("r", "RT", "0.5e-6", P["rdiv_l"], 9, "DT", "VB", "divider top, VB near VDD/2, 5 uA"),
        ("r", "RB", "0.5e-6", P["rdiv_l"], 9, "VB", "VSS", "divider bottom, matches RT"),
    ] + [
        ("r", f"RV{k + 1}", "1e-6", P["rdv_l"], 0, f"V{k}" if k else "VA", f"V{k + 1}" if k < 7 else "VB",
         "dV across eight segments, 112 mV at tt; each segment draws its own sheet-resistance mismatch, so eight cut the spread of dV by sqrt(8)"
         if k == 0 else "")
        for k in range(8)
    ]),
    ("Replica pair", [
        ("n", "MRA1", "10u", "1u", 1, "D1", "VA", "S", "VSS", "matches TA unit"),
        ("n", "MRA2", "10u", "1u", 1, "D1", "VA", "S", "VSS", "matches TA unit"),
        ("n", "MRA3", "10u", "1u", 1, "D1", "VA", "S", "VSS", "matches TA unit"),
        ("n", "MRA4", "10u", "1u", 1, "D1", "VA", "S", "VSS", "matches TA unit"),
        ("n", "MRB1", "10u", "1u", 1, "D2", "VB", "S", "VSS", "matches TA unit"),
        ("n", "MRB2", "10u", "1u", 1, "D2", "VB", "S", "VSS", "matches TA unit"),
        ("n", "MRB3", "10u", "1u", 1, "D2", "VB", "S", "VSS", "matches TA unit"),
        ("n", "MRB4", "10u", "1u", 1, "D2", "VB", "S", "VSS", "matches TA unit"),
    ]),
    ("Tail and IGM output", [
        ("n", "MT1", "20u", "2u", 1, "S", "TG", "VSS", "VSS", "tail unit, 0.25 V or more above vdsat"),
        ("n", "MT2", "20u", "2u", 1, "S", "TG", "VSS", "VSS", "tail unit"),
        ("n", "MT3", "20u", "2u", 1, "S", "TG", "VSS", "VSS", "tail unit"),
        ("n", "MT4", "20u", "2u", 1, "S", "TG", "VSS", "VSS", "tail unit"),
        ("n", "MO", "20u", "2u", 1, "IO", "TG", "VSS", "VSS", "IGM copy, one tail unit, n = 4"),
        ("n", "MOC", "20u", "1u", 2, "IGM", "VB", "IO", "VSS", "cascode, 2 replica units hold IO near S"),
    ]),
    ("Replica loads", [
        ("p", "MPL1", "160u", "4u", 8, "D1", "D1", "VDD", "VDD", "load diode, 8 units, drain near VDD - 1 V"),
        ("p", "MPL2", "160u", "4u", 8, "D2", "D2", "VDD", "VDD", "load diode, 8 units"),
        ("p", "MPM1", "20u", "4u", 1, "NA", "D1", "VDD", "VDD", "copy of I1 / 8"),
        ("p", "MPM2", "20u", "4u", 1, "NB", "D2", "VDD", "VDD", "copy of I2 / 8"),
        ("n", "MNA", "8u", "8u", 1, "NA", "NA", "VSS", "VSS", "comparator diode, long for low gm"),
        ("n", "MNB", "8u", "8u", 1, "NB", "NB", "VSS", "VSS", "comparator diode, matches MNA"),
    ]),
    ("Error amplifier", [
        ("p", "MPT", "16u", "8u", 2, "OS", "PB", "VDD", "VDD", "EA tail, 5 uA"),
        ("p", "MEA", "40u", "4u", 1, "EAO", "NA", "OS", "VDD", "PMOS input, large for low offset"),
        ("p", "MEB", "40u", "4u", 1, "LB", "NB", "OS", "VDD", "input, matches MEA"),
        ("n", "MLA", "4u", "8u", 1, "EAO", "LB", "VSS", "VSS", "mirror load"),
        ("n", "MLB", "4u", "8u", 1, "LB", "LB", "VSS", "VSS", "mirror load diode"),
        ("c", "CC", P["cc_w"], P["cc_w"], "EAO", "VSS", "3 pF, dominant pole, PM 80 deg or more"),
    ]),
    ("Missing IIN hold-off", [
        ("p", "MW", "0.5u", "40u", 1, "X", "PD", "VDD", "VDD", "weak pull-up, about 1 uA"),
        ("n", "MNX", "6u", "8u", 3, "X", "IIN", "VSS", "VSS", "3 uA, overrides MW while IIN flows"),
        ("n", "MK", "1u", "1u", 1, "EAO", "X", "VSS", "VSS", "holds EAO low without IIN"),
    ]),
    ("Power-down clamps", [
        ("n", "MC0", "1u", "1u", 1, "IIN", "PD", "VSS", "VSS", "clamp, L 1 um for rail-to-rail gate"),
        ("p", "MCP", "1u", "1u", 1, "PB", "PDB", "VDD", "VDD", "clamp, L 1 um for rail-to-rail gate"),
        ("p", "MCD1", "1u", "1u", 1, "D1", "PDB", "VDD", "VDD", "clamp"),
        ("p", "MCD2", "1u", "1u", 1, "D2", "PDB", "VDD", "VDD", "clamp"),
        ("n", "MCE", "1u", "1u", 1, "EAO", "PD", "VSS", "VSS", "clamp"),
        ("n", "MCT", "1u", "1u", 1, "TG", "PD", "VSS", "VSS", "clamp"),
        ("n", "MCX", "1u", "1u", 1, "X", "PD", "VSS", "VSS", "clamp"),
    ]),
]

sh = Sheet(note_dx=110)
rule = "=" * 60
sh.text(f"{rule}\nseatune_ref.sch  gm servo to an rppd resistor\n{rule}", -400, -1000, 0.3)
sh.text("generated by cells/ref_schematic.py", -400, -1060)
for i, port in enumerate(PORTS):
    sh.port("iopin", -360, -880 + 20 * i, i + 1, port)

x0 = 0
for title, devices in GROUPS:
    sh.text(title, x0, -720, 0.3)
    y = -600
    for dev in devices:
        kind = dev[0]
        if kind in "np":
            _, name, w, l, ng, d, g, s, b, note = dev
            sh.mos("nmos" if kind == "n" else "pmos", x0, y, d, g, s, b, w, l, note, ng=ng, name=name)
        elif kind == "r":
            _, name, w, l, bends, p, m, note = dev
            sh.resistor(x0 + 20, y, p, m, w, l, note, bends=bends, name=name)
        else:
            _, name, w, l, top, bottom, note = dev
            sh.capacitor(x0 + 20, y, top, bottom, w, l, note, name=name)
        y += 120
    x0 += 560

open(sys.stdout.fileno(), "w").write(sh.render())
