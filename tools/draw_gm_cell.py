#!/usr/bin/env python3
# ------------------------------------------------------------------
# draw_gm_cell.py  gm_cell layout on SKY130, drawn with klayout.db
# ------------------------------------------------------------------
import os
import sys

import klayout.db as db

OUT = "build/gds/gm_cell.gds"

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------
# MOS: name, model, drain, gate, source, W, L, nf (as the schematic writes it), fingers (drawn).
# Bodies are vss (NMOS) and vdd (PMOS). Drawn fingers may differ from nf, because LVS merges
# parallel fingers, but each drawn finger's W must stay in the model bin of the schematic's
# W/nf (bins start at 3, 5 and 7 um), or the extracted cell simulates another device. The nf
# column is for reading only; the drawing uses the drawn fingers.
MOS = [
    # bias from ib
    ("MB0",     "nfet_01v8",     "ib",       "ib",       "vss",          16,    16,  1,  2),
    ("MB1",     "nfet_01v8",     "vbr",      "ib",       "vss",          16,    16,  1,  2),
    ("MB2",     "pfet_01v8",     "vbr",      "vbr",      "sb2",          68,     4,  4,  4),
    ("MB7",     "pfet_01v8_lvt", "vbpc",     "vbpc",     "vdd",           2,     2,  1,  1),
    ("MB8",     "nfet_01v8",     "vbpc",     "ib",       "vss",          16,    16,  1,  2),
    ("MB3",     "nfet_01v8",     "vbnc",     "vbnc",     "vss",           2,     4,  1,  1),
    ("MB4",     "pfet_01v8_lvt", "vbnc",     "vbpc",     "vdd",           2,     2,  1,  1),
    ("MT0",     "nfet_01v8",     "itune",    "itune",    "vss",          60,     6,  1,  4),
    ("MTR",     "nfet_01v8",     "vpo",      "itune",    "vss",          30,     6,  1,  2),
    ("MPR",     "pfet_01v8",     "vpo",      "vpo",      "spr",       33.33,     3,  1,  2),

    # op-amp of the p half (vi_opamp)
    ("OPP.MT",  "nfet_01v8",     "tailp",    "ib",       "vss",           6,     3,  1,  1),
    ("OPP.MIN", "nfet_01v8_lvt", "xap",      "sp",       "tailp",        80,   0.5,  4,  8),
    ("OPP.MIP", "nfet_01v8_lvt", "xp",       "inp",      "tailp",        80,   0.5,  4,  8),
    ("OPP.ML1", "pfet_01v8_lvt", "xap",      "xap",      "vdd",          16,     1,  2,  2),
    ("OPP.ML2", "pfet_01v8_lvt", "xp",       "xap",      "vdd",          16,     1,  2,  2),
    ("OPP.M6",  "pfet_01v8_lvt", "gp",       "xp",       "vdd",          32,   0.5,  2,  2),
    ("OPP.M7",  "nfet_01v8",     "gp",       "ib",       "vss",          12,     3,  1,  1),

    # op-amp of the n half
    ("OPN.MT",  "nfet_01v8",     "tailn",    "ib",       "vss",           6,     3,  1,  1),
    ("OPN.MIN", "nfet_01v8_lvt", "xan",      "sn",       "tailn",        80,   0.5,  4,  8),
    ("OPN.MIP", "nfet_01v8_lvt", "xn",       "inn",      "tailn",        80,   0.5,  4,  8),
    ("OPN.ML1", "pfet_01v8_lvt", "xan",      "xan",      "vdd",          16,     1,  2,  2),
    ("OPN.ML2", "pfet_01v8_lvt", "xn",       "xan",      "vdd",          16,     1,  2,  2),
    ("OPN.M6",  "pfet_01v8_lvt", "gn",       "xn",       "vdd",          32,   0.5,  2,  2),
    ("OPN.M7",  "nfet_01v8",     "gn",       "ib",       "vss",          12,     3,  1,  1),

    # V-to-I halves
    ("M1P",     "nfet_03v3_nvt", "dp",       "gp",       "sp",           10,   0.6,  1,  1),
    ("M1N",     "nfet_03v3_nvt", "dn",       "gn",       "sn",           10,   0.6,  1,  1),
    ("MS1P",    "nfet_01v8",     "sp1",      "ib",       "vss",          32,    16,  1,  2),
    ("MC1P",    "nfet_01v8_lvt", "sp",       "vbnc",     "sp1",          24,   0.5,  2,  2),
    ("MS1N",    "nfet_01v8",     "sn1",      "ib",       "vss",          32,    16,  1,  2),
    ("MC1N",    "nfet_01v8_lvt", "sn",       "vbnc",     "sn1",          24,   0.5,  2,  2),
    ("MFP",     "pfet_01v8",     "dp",       "vbr",      "sfp",         272,     4, 16, 16),
    ("MFN",     "pfet_01v8",     "dn",       "vbr",      "sfn",         272,     4, 16, 16),
    ("MFCP",    "pfet_01v8_lvt", "ga",       "vbpc",     "dp",           10,   0.5,  1,  1),
    ("MFCN",    "pfet_01v8_lvt", "gb",       "vbpc",     "dn",           10,   0.5,  1,  1),

    # gain cell and its two output pairs
    ("MDA",     "nfet_01v8",     "ga",       "ga",       "vx",          160,   0.5,  8,  8),
    ("MDB",     "nfet_01v8",     "gb",       "gb",       "vx",          160,   0.5,  8,  8),
    ("MQ3A",    "nfet_01v8",     "a3",       "ga",       "vta",         160,   0.5,  8,  8),
    ("MQ4A",    "nfet_01v8",     "a4",       "gb",       "vta",         160,   0.5,  8,  8),
    ("MTA",     "nfet_01v8",     "vta",      "itune",    "vss",         120,     6,  1,  8),
    ("MQ3B",    "nfet_01v8",     "b3",       "ga",       "vtb",         160,   0.5,  8,  8),
    ("MQ4B",    "nfet_01v8",     "b4",       "gb",       "vtb",         160,   0.5,  8,  8),
    ("MTB",     "nfet_01v8",     "vtb",      "itune",    "vss",         120,     6,  1,  8),

    # folded output sources and cascodes
    ("MP1P",    "pfet_01v8",     "a3",       "vpo",      "sr1p",        100,     3,  5,  8),
    ("MK1P",    "pfet_01v8_lvt", "out1p",    "vbpc",     "a3",           20,     1,  2,  2),
    ("MP1N",    "pfet_01v8",     "a4",       "vpo",      "sr1n",        100,     3,  5,  8),
    ("MK1N",    "pfet_01v8_lvt", "out1n",    "vbpc",     "a4",           20,     1,  2,  2),
    ("MP2P",    "pfet_01v8",     "b3",       "vpo",      "sr2p",        100,     3,  5,  8),
    ("MK2P",    "pfet_01v8_lvt", "out2p",    "vbpc",     "b3",           20,     1,  2,  2),
    ("MP2N",    "pfet_01v8",     "b4",       "vpo",      "sr2n",        100,     3,  5,  8),
    ("MK2N",    "pfet_01v8_lvt", "out2n",    "vbpc",     "b4",           20,     1,  2,  2),

    # CM sinks
    ("MM1P",    "nfet_01v8",     "s1p",      "itune",    "vss",          18,     6,  1,  1),
    ("MR1P",    "nfet_01v8",     "s1p",      "cm1",      "vss",           3,     3,  1,  1),
    ("MN1P",    "nfet_01v8",     "out1p",    "vbnc",     "s1p",          10,     1,  1,  1),
    ("MM1N",    "nfet_01v8",     "s1n",      "itune",    "vss",          18,     6,  1,  1),
    ("MR1N",    "nfet_01v8",     "s1n",      "cm1",      "vss",           3,     3,  1,  1),
    ("MN1N",    "nfet_01v8",     "out1n",    "vbnc",     "s1n",          10,     1,  1,  1),
    ("MM2P",    "nfet_01v8",     "s2p",      "itune",    "vss",          18,     6,  1,  1),
    ("MR2P",    "nfet_01v8",     "s2p",      "cm2",      "vss",           3,     3,  1,  1),
    ("MN2P",    "nfet_01v8",     "out2p",    "vbnc",     "s2p",          10,     1,  1,  1),
    ("MM2N",    "nfet_01v8",     "s2n",      "itune",    "vss",          18,     6,  1,  1),
    ("MR2N",    "nfet_01v8",     "s2n",      "cm2",      "vss",           3,     3,  1,  1),
    ("MN2N",    "nfet_01v8",     "out2n",    "vbnc",     "s2n",          10,     1,  1,  1),

    # CMFB amplifier (cmfb_amp) and its power-down switches
    ("CMA.MEI", "pfet_01v8",     "enb",      "cmen",     "vdd",           1,  0.15,  1,  1),
    ("CMA.MEO", "nfet_01v8",     "enb",      "cmen",     "vss",        0.65,  0.15,  1,  1),
    ("CMA.MEP", "nfet_01v8",     "ib",       "cmen",     "vbg",           1,   0.5,  1,  1),
    ("CMA.MEG", "nfet_01v8",     "vbg",      "enb",      "vss",           1,   0.5,  1,  1),
    ("CMA.MEZ", "pfet_01v8",     "z",        "cmen",     "vdd",           1,   0.5,  1,  1),
    ("CMA.MES", "pfet_01v8",     "vf",       "enb",      "vdd",           4,  0.15,  1,  1),
    ("CMA.MEC", "nfet_01v8",     "cmfb_ctl", "enb",      "vss",           1,   0.5,  1,  1),
    ("CMA.MT",  "nfet_01v8",     "cmtail",   "vbg",      "vss",           1,     5,  1,  1),
    ("CMA.MI1", "nfet_01v8_lvt", "ya",       "mid",      "cmtail",        2,     2,  1,  1),
    ("CMA.MI2", "nfet_01v8_lvt", "z",        "vref",     "cmtail",        2,     2,  1,  1),
    ("CMA.ML1", "pfet_01v8_lvt", "ya",       "ya",       "vdd",           2,     1,  1,  1),
    ("CMA.ML2", "pfet_01v8_lvt", "z",        "ya",       "vdd",           2,     1,  1,  1),
    ("CMA.MF",  "nfet_03v3_nvt", "vf",       "z",        "cmfb_ctl",      8,   0.6,  1,  1),
    ("CMA.MFB", "nfet_01v8",     "cmfb_ctl", "vbg",      "vss",           6,     3,  1,  1),
]

# res_high_po: name, end a, end b, W, L (total), drawn segments in series. A chain in the
# resistor row lists its resistors in the order drawn.
LR1 = 81.09
RES = [
    ("RB2A",    "vdd",    "rb2a",  4,    24,     1),
    ("RB2B",    "rb2a",   "rb2b",  4,    24,     1),
    ("RB2C",    "rb2b",   "rb2c",  4,    24,     1),
    ("RB2D",    "rb2c",   "sb2",   4,    24,     1),
    ("RPRA",    "vdd",    "rpra",  4,    16,     1),
    ("RPRB",    "rpra",   "rprb",  4,    16,     1),
    ("RPRC",    "rprb",   "spr",   4,    16,     1),
    ("RFP",     "vdd",    "sfp",   4,    24,     1),
    ("RFN",     "vdd",    "sfn",   4,    24,     1),
    ("RP1P",    "vdd",    "sr1p",  4,    16,     1),
    ("RP1N",    "vdd",    "sr1n",  4,    16,     1),
    ("RP2P",    "vdd",    "sr2p",  4,    16,     1),
    ("RP2N",    "vdd",    "sr2n",  4,    16,     1),
    ("R1A",     "sp",     "r1a",   1.41, LR1,    1),
    ("R1B",     "r1a",    "sn",    1.41, LR1,    1),
    ("R1C",     "sp",     "r1c",   1.41, LR1,    1),
    ("R1D",     "r1c",    "sn",    1.41, LR1,    1),
    ("RX",      "vx",     "vss",   2.85, 65,     1),
    ("OPP.RZ",  "cczp",   "xp",    0.69, 15,     1),
    ("OPN.RZ",  "cczn",   "xn",    0.69, 15,     1),
    ("CMA.RZ",  "z",      "cz",    0.35, 40,     1),
    ("RSP1",    "snsp",   "rsp",   0.35, 1004,  12),
    ("RSP2",    "rsp",    "mid",   0.35, 1004,  12),
    ("RSN2",    "mid",    "rsn",   0.35, 1004,  12),
    ("RSN1",    "rsn",    "snsn",  0.35, 1004,  12),
]

# cap_mim_m3_1: name, top plate, bottom plate, W, L
CAP = [
    ("CNP",     "gn",     "dp",     2,  2),
    ("CNN",     "gp",     "dn",     2,  2),
    ("OPP.CC",  "gp",     "cczp",  15, 15),
    ("OPN.CC",  "gn",     "cczn",  15, 15),
    ("CSP",     "snsp",   "mid",   11, 11),
    ("CSN",     "snsn",   "mid",   11, 11),
    ("CGP",     "snsp",   "vss",   22, 22),
    ("CGN",     "snsn",   "vss",   22, 22),
    ("CMA.CC",  "cz",     "vss",   80, 80),
]

PORTS = ("vdd vss vref inp inn out1p out1n out2p out2n snsp snsn cmfb_ctl cm1 cm2 itune ib "
         "cmen").split()
# inner nets that the loop benches probe, labelled so that they keep their names in any extraction
PROBED = ["sp", "sn", "gp", "gn", "mid"]

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
# Rows from the routing channel outwards; "CC:A,B" is a common-centroid pair with a common
# source, "U:A,B,...:pattern" devices cut into units of equal fingers and placed in the order of
# the pattern (letter A the first device), "RES:R" a short resistor standing in a row, "GAP:w" an
# empty space as wide as item w, or w um. Every row is centred on the cell's axis (x = 0), and a device right of the axis is
# drawn as the mirror image of its partner on the left. The patterns put each pair's centroids
# together: ABBA CD BAAB, ABBA C BAAB and ACDBBDCA E BDCAACDB also map each p device onto its n
# partner in the mirror; around a reference with two units a device (ABCBA) each device maps
# onto itself.
PMOS_ROWS = [
    ["MK1P", "MK2P", "U:MP1P,MP1N,MP2P,MP2N,MPR:ACDBBDCAEBDCAACDB", "MK2N", "MK1N"],
    ["U:MFP,MFN,MFCP,MFCN,MB2:ABBAECDEBAAB"],
    ["OPP.ML1", "OPP.ML2", "OPP.M6", "MB7", "MB4", "CMA.ML1", "CMA.ML2", "CMA.MEI",
     "CMA.MEZ", "CMA.MES", "OPN.M6", "OPN.ML2", "OPN.ML1"],
]
NMOS_ROWS = [
    ["OPP.MT", "RING:CC:OPP.MIN,OPP.MIP", "OPP.M7", "RES:OPP.RZ", "M1P", "MC1P", "CC:MDA,MDB,x",
     "MC1N", "M1N", "RES:OPN.RZ", "OPN.M7", "RING:CC:OPN.MIN,OPN.MIP", "OPN.MT"],
    ["MN1P", "MN2P", "CC:MQ3A,MQ4A,h", "CC:MQ4A,MQ3A,h", "MR1P", "MR2P", "MM2P", "MM1P",
     "MM1N", "MM2N", "MR2N", "MR1N", "CC:MQ3B,MQ4B,h", "CC:MQ4B,MQ3B,h", "MN2N", "MN1N"],
    ["U:MTA,MTB,MT0,MTR:DABBACBAABD"],
    ["U:MS1P,MS1N,MB0,MB1:ABCDDCBA"],
    ["MB3", "CMA.MEO", "CMA.MEP", "CMA.MEG", "CMA.MEC", "CMA.MT", "CMA.MI1", "CMA.MI2",
     "CMA.MF", "CMA.MFB", "MB8"],
]
# resistor rows below the NMOS rows and above the PMOS rows; R1 in common centroid (A C D B)
# between two dummies
# The top row is mirrored about the axis, its two chains in the middle. In the lower row R1 sits on
# the axis and the CM sense string (SENSE: the p half's resistors, then the n half's) lies under
# the plate of CMA.CC, its halves interleaved in pairs of segments (ABBA) between two dummies.
RES_ROW_TOP = ["RFP", "RP1P", "RP2P", "CHAIN:RB2A,RB2B,RB2C,RB2D", "CHAIN:RPRA,RPRB,RPRC",
               "RP2N", "RP1N", "RFN"]
RES_ROW = ["SENSE:RSP1,RSP2,RSN2,RSN1", "R1:R1A,R1C,R1D,R1B", "RX", "CMA.RZ"]
RES_AXIS = "R1:R1A,R1C,R1D,R1B"
# MIMs over the resistor row: name, lower-left x (None: over the sense string, flush with its
# left end), y above the row's bottom, drawn mirrored
CAP_PLACE = {
    "CMA.CC": (None,   2.0, False),
    "CGP":    (25.0,   2.0, False),
    "CGN":    (51.5,   2.0, True),
    "CSP":    (30.5,  29.0, False),
    "CSN":    (57.0,  29.0, True),
}
# (the sense pair's MIMs side by side, mirror images about x = 49.25)

# MIMs over a device row: name, the item they start over, its side, y above the row's base
CAP_OVER = {
    "OPP.CC": ("OPP.MT",  "left",  -1.5),
    "OPN.CC": ("OPN.MT",  "right", -1.5),
    "CNP":    ("M1P",     "left",  -1.5),
    "CNN":    ("M1N",     "right", -1.5),
}

# differential pairs: their devices are drawn as mirror images about the axis, and the wiring
# places each p stub at x and its n partner at -x
PAIRS = [("sp", "sn"), ("gp", "gn"), ("dp", "dn"), ("ga", "gb"), ("a3", "a4"), ("b3", "b4"),
         ("out1p", "out1n"), ("out2p", "out2n"), ("xap", "xan"), ("xp", "xn"),
         ("cczp", "cczn"), ("sfp", "sfn"), ("sr1p", "sr1n"), ("sr2p", "sr2n"), ("s1p", "s1n"),
         ("s2p", "s2n"), ("snsp", "snsn"), ("tailp", "tailn"), ("sp1", "sn1"), ("vta", "vtb"),
         ("inp", "inn")]
MIRROR = dict(PAIRS + [(n, p) for p, n in PAIRS])

# channel tracks (met3) from the bottom up, one a net
TRACKS = [
    "vss", "vx", "", "vta", "vtb", "", "s1p", "s1n", "s2p", "s2n", "cm1", "cm2", "", "tailp", "sp1",
    "sn1", "tailn", "", "sp", "sn", "inp", "inn", "itune", "ib", "cmen", "enb", "vf", "ga", "gb", "", "a3", "b3",
    "b4", "a4", "", "gp", "gn", "dp", "dn", "xap", "xan", "xp", "xn", "cczp", "cczn", "vbnc", "",
    "out1p", "out2p", "out2n", "out1n", "", "z", "ya", "vpo", "vbr", "vbpc", "sb2", "sfp", "sfn",
    "spr", "", "sr1p", "sr2p", "sr2n", "sr1n", "", "vdd",
]
# (two pairs whose tracks lie side by side are nested, p1 p2 n2 n1, with an empty track on
# either side, so that the p and n tracks of each pair have neighbours alike)

# lower channel, between the NMOS rows and the resistor row
TRACKS2 = [
    "vss", "ib", "cmtail", "ya", "vref", "cmen", "enb", "vbg", "vf", "cmfb_ctl", "z", "mid", "", "sp",
    "sn", "", "vx", "cz", "snsp", "snsn",
]

# ------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------
L_ = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "hvntm": (125, 20),
    "hvi": (75, 20), "lvid": (81, 60), "rpm": (86, 20), "polyres": (66, 13),
    "m3label": (70, 5), "m3pin": (70, 16), "boundary": (235, 4),
}
SD = 0.29          # contacted source/drain region
RH = 2.08          # resistor head beyond the body
GAP = 1.0          # between devices in a row
GAP_MV = 2.0       # around a thick-oxide device
STUB = 0.32        # met2 stub width
PITCH = 0.5        # stub-to-stub pitch
TRACK = 0.4        # met3 track width
TPITCH = 0.7

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("gm_cell")
reg = {k: db.Region() for k in L_}


def g(v):
    return int(round(v / 0.005)) * 5


def snap(v):
    """Origin of a cut array on the 5 nm grid, so that every cut keeps its size and spacing."""
    return g(v) / 1000.0


def box(layer, x1, y1, x2, y2):
    reg[layer].insert(db.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def cuts(layer, x1, y1, x2, y2, size, space, margin=0.0):
    """Array of square cuts centred in a box."""
    pitch = size + space
    w, h = x2 - x1 - 2 * margin, y2 - y1 - 2 * margin
    nx, ny = int((w - size) / pitch + 1e-6) + 1, int((h - size) / pitch + 1e-6) + 1
    if nx < 1 or ny < 1:
        raise ValueError("no room for %s in %.3f x %.3f" % (layer, w, h))
    ox = snap(x1 + (x2 - x1 - (nx - 1) * pitch - size) / 2)
    oy = snap(y1 + (y2 - y1 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            box(layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)


# terminals: net, met1 (or met3) bar x1, x2, centre y, layer
TERMS = []


def term(net, x1, x2, y, layer="m1", more=()):
    """A bar that a stub may land on anywhere; more: other bars of the same node."""
    TERMS.append((net, [(x1, x2)] + list(more), y, layer))


# ------------------------------------------------------------------
# Devices from shapes
# ------------------------------------------------------------------
DEV = {d[0]: d for d in MOS}


MINW = 3.5        # bars of a narrow device reach this width, so that three stubs fit


def mos_width(name):
    d = DEV[name]
    return max(MINW, d[8] * d[6] + (d[8] + 1) * SD)


GATES = []  # device, gate box: the centroid file's source


def strip(x0, y0, wf, L, regions, gates, model, nets, bars=None, owners=None):
    """One diffusion strip of fingers. regions: route of each source/drain region ('up', 'down'
    or 'li'); gates: route of each poly finger ('down', 'up' or 'tie'); nets: net of each route;
    owners: the device of each finger."""
    n = len(gates)
    x1 = x0 + n * L + (n + 1) * SD
    b0, b1 = bars or (x0, x1)
    pch = model.startswith("pfet")
    box("diff", x0, y0, x1, y0 + wf)
    ncon = int((wf - 0.12 - 0.17) / 0.34 + 1e-6) + 1
    span = (ncon - 1) * 0.34 + 0.17
    cy0 = snap(y0 + (wf - span) / 2)
    for i, route in enumerate(regions):
        cx = x0 + i * (SD + L) + SD / 2
        for k in range(ncon):
            box("licon", cx - 0.085, cy0 + k * 0.34, cx + 0.085, cy0 + k * 0.34 + 0.17)
        ly0, ly1 = cy0 - 0.08, cy0 + span + 0.08
        if route == "li":
            box("li", cx - 0.085, y0 - 0.65, cx + 0.085, ly1)
            continue
        box("li", cx - 0.085, ly0, cx + 0.085, ly1)
        nm = int((ly1 - ly0 - 0.17 - 0.1) / 0.36 + 1e-6) + 1
        my0 = snap(ly0 + (ly1 - ly0 - (nm - 1) * 0.36 - 0.17) / 2)
        for k in range(nm):
            box("mcon", cx - 0.085, my0 + k * 0.36, cx + 0.085, my0 + k * 0.36 + 0.17)
        if route == "up":
            box("m1", cx - 0.115, my0 - 0.06, cx + 0.115, y0 + wf + 0.9)
        else:
            box("m1", cx - 0.115, y0 - 1.25, cx + 0.115, my0 + (nm - 1) * 0.36 + 0.23)
    routes = set(regions)
    if "up" in routes:
        box("m1", b0, y0 + wf + 0.5, b1, y0 + wf + 0.9)
        term(nets["up"], b0, b1, y0 + wf + 0.7)
    if "down" in routes:
        box("m1", b0, y0 - 1.25, b1, y0 - 0.85)
        term(nets["down"], b0, b1, y0 - 1.05)
    if "li" in routes:
        box("li", x0 - 1.2, y0 - 0.65, x1 + 1.2, y0 - 0.32)
        pads = ((x0 - 1.2, x0 - 0.2), (x1 + 0.2, x1 + 1.2))
        for xa, xb in pads:
            box("mcon", (xa + xb) / 2 - 0.085, y0 - 0.57, (xa + xb) / 2 + 0.085, y0 - 0.4)
            box("m1", xa, y0 - 0.685, xb, y0 - 0.285)
        term(nets["li"], *pads[0], y0 - 0.485, more=pads[1:])
    # poly fingers and bars
    xs = {"down": [], "up": []}
    for i, route in enumerate(gates):
        px = x0 + SD + i * (SD + L)
        if owners and owners[i]:
            GATES.append((owners[i], px, y0, px + L, y0 + wf))
        if route == "down":
            box("poly", px, y0 - 2.05, px + L, y0 + wf + 0.15)
        elif route == "up":
            box("poly", px, y0 - 0.15, px + L, y0 + wf + 1.7)
        else:
            box("poly", px, y0 - 0.69, px + L, y0 + wf + 0.15)
            box("licon", px + L / 2 - 0.085, y0 - 0.57, px + L / 2 + 0.085, y0 - 0.4)
            box("npc", px + L / 2 - 0.185, y0 - 0.67, px + L / 2 + 0.185, y0 - 0.3)
            continue
        xs[route].append((px, px + L))
    for route, yb in (("down", y0 - 2.05), ("up", y0 + wf + 1.3)):
        if not xs[route]:
            continue
        bx0, bx1 = xs[route][0][0], xs[route][-1][1]
        if bx1 - bx0 < 0.5:
            bx0, bx1 = (bx0 + bx1) / 2 - 0.25, (bx0 + bx1) / 2 + 0.25
        box("poly", bx0, yb, bx1, yb + 0.4)
        nl = int((bx1 - bx0 - 0.2 - 0.17) / 0.34 + 1e-6) + 1
        lx0 = snap(bx0 + (bx1 - bx0 - (nl - 1) * 0.34 - 0.17) / 2)
        for k in range(nl):
            box("licon", lx0 + k * 0.34, yb + 0.115, lx0 + k * 0.34 + 0.17, yb + 0.285)
        box("npc", lx0 - 0.1, yb + 0.015, lx0 + (nl - 1) * 0.34 + 0.27, yb + 0.385)
        li0, li1 = lx0 - 0.08, lx0 + (nl - 1) * 0.34 + 0.25
        box("li", li0, yb + 0.035, li1, yb + 0.365)
        nm = int((li1 - li0 - 0.17 - 0.12) / 0.36 + 1e-6) + 1
        mx0 = snap(li0 + (li1 - li0 - (nm - 1) * 0.36 - 0.17) / 2)
        for k in range(nm):
            box("mcon", mx0 + k * 0.36, yb + 0.115, mx0 + k * 0.36 + 0.17, yb + 0.285)
        gx0 = min(bx0, mx0 - 0.06, b0 if route == "down" else bx0)
        gx1 = max(bx1, mx0 + (nm - 1) * 0.36 + 0.23, b1 if route == "down" else bx1)
        box("m1", gx0, yb, gx1, yb + 0.4)
        if nets["g" + route]:
            term(nets["g" + route], gx0, gx1, yb + 0.2)
    # implants and markers
    top_y = y0 + wf + (1.7 if xs["up"] else 0.9)
    box("psdm" if pch else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + wf + 0.125)
    if model.endswith("lvt") or model.endswith("nvt"):
        box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + wf + 0.18)
    if model.endswith("nvt"):
        box("hvntm", x0 - 0.185, y0 - 0.185, x1 + 0.185, y0 + wf + 0.185)
        box("lvid", x0 + SD - 0.1, y0 - 0.1, x1 - SD + 0.1, y0 + wf + 0.1)
        box("hvi", x0 - 0.6, y0 - 2.35, x1 + 0.6, top_y + 0.3)
    return x1, top_y


def mos(name, x0, y0, fingers=None, gate_bar=True):
    """A device, or one unit of fingers of it. A strip right of the axis is drawn mirrored, so
    that a device and its partner across the axis match shape for shape."""
    _, model, d, gate, s, w, l, nf, drawn = DEV[name]
    fingers = fingers or drawn
    width = unit_width(name, fingers)
    regions = ["up" if i % 2 == 0 else "down" for i in range(fingers + 1)]
    if x0 + width / 2 > 1e-6:
        regions.reverse()
    wd = fingers * l + (fingers + 1) * SD
    xs = snap(x0 + (width - wd) / 2)
    return strip(xs, y0, w / drawn, l, regions, ["down"] * fingers, model,
                 {"up": s, "down": d, "gdown": gate if gate_bar else None}, (x0, x0 + width),
                 [name] * fingers)


def unit_width(name, fingers):
    d = DEV[name]
    return max(MINW, fingers * d[6] + (fingers + 1) * SD)


UNIT_GAP = 0.8    # between the units of a group


def group_units(item):
    """'U:A,B,...:pattern': devices in units of equal fingers, one unit a letter of the pattern
    (A the first device), from left to right."""
    _, names, pattern = item.split(":")
    names = names.split(",")
    units = []
    for ch in pattern:
        name = names[ord(ch) - ord("A")]
        count = pattern.count(ch)
        assert DEV[name][8] % count == 0, item
        units.append((name, DEV[name][8] // count))
    return units


def group_width(item):
    units = group_units(item)
    return sum(unit_width(n, f) for n, f in units) + UNIT_GAP * (len(units) - 1)


def group(item, x0, y0):
    """Units side by side, each its own strip; when every unit has the same gate net, one met1
    bar joins their gates and carries a single terminal."""
    units = group_units(item)
    gates = {DEV[n][3] for n, _ in units}
    joint = len(gates) == 1
    x, top_y = x0, y0
    for name, f in units:
        _, ty = mos(name, x, y0, f, not joint)
        top_y = max(top_y, ty)
        x += unit_width(name, f) + UNIT_GAP
    if joint:
        yb = y0 - 2.05
        box("m1", x0, yb, x0 + group_width(item), yb + 0.4)
        term(gates.pop(), x0, x0 + group_width(item), yb + 0.2)
    return x0 + group_width(item), top_y


def cc_width(a, b, *opts):
    fingers = (DEV[a][8] + DEV[b][8]) // (2 if "h" in opts else 1) + 2
    return fingers * DEV[a][6] + (fingers + 1) * SD + 2.4


def cc_pair(a, b, x0, y0, opts=()):
    """Two devices with a common source in one strip: pairs of fingers around each drain in the
    order A B B A ..., a shorted dummy at each end. A's gates and drains leave downwards, B's
    upwards; crossed ("CC:A,B,x"), A's gates leave upwards and B's downwards, so that each
    device has one bar on each side. "CC:A,B,h" draws half of each device's fingers (the other
    half in a second strip, "CC:B,A,h", whose bars leave the other way)."""
    da, db_ = DEV[a], DEV[b]
    ga, gb = ("up", "down") if "x" in opts else ("down", "up")
    fingers = da[8] // (2 if "h" in opts else 1)
    assert da[4] == db_[4] and da[5:7] == db_[5:7] and da[8] == db_[8] and fingers % 4 == 0
    order = []
    for k in range(fingers // 2):
        order += ["A", "B"] if k % 2 == 0 else ["B", "A"]
    regions, gates, owners = ["li"], ["tie"], [None]
    for p in order:
        regions += ["li", "down" if p == "A" else "up"]
        gates += [ga if p == "A" else gb] * 2
        owners += [a if p == "A" else b] * 2
    regions += ["li", "li"]
    gates += ["tie"]
    owners += [None]
    w = da[5] / da[8]
    return strip(x0 + 1.2, y0, w, da[6], regions, gates, da[1],
                 {"li": da[4], "down": da[2], "up": db_[2], "g" + ga: da[3], "g" + gb: db_[3]},
                 None, owners)


def tap_strip(x0, y0, x1, y1, pch=False, end=0.1):
    """A tap strip of any length, without a terminal: it joins others. end: how far its cuts
    keep from its ends, clear of the cuts of a strip it meets."""
    box("tap", x0, y0, x1, y1)
    box("nsdm" if pch else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if x1 - x0 < y1 - y0:
        cx = (x0 + x1) / 2
        cuts("licon", cx - 0.085, y0 + end - 0.1, cx + 0.085, y1 - end + 0.1, 0.17, 0.17, 0.1)
        cuts("mcon", cx - 0.085, y0 + end - 0.1, cx + 0.085, y1 - end + 0.1, 0.17, 0.19, 0.1)
    else:
        cy = (y0 + y1) / 2
        cuts("licon", x0 + end - 0.1, cy - 0.085, x1 - end + 0.1, cy + 0.085, 0.17, 0.17, 0.1)
        cuts("mcon", x0 + end - 0.1, cy - 0.085, x1 - end + 0.1, cy + 0.085, 0.17, 0.19, 0.1)
    box("li", x0, y0, x1, y1)
    box("m1", x0, y0, x1, y1)


NTAPS = []  # y of the NMOS tap rows


def tap_row(x0, x1, y, pch):
    """Body tap strip: ntap to vdd in the nwell, ptap to vss elsewhere."""
    box("tap", x0, y, x1, y + 0.5)
    box("nsdm" if pch else "psdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.625)
    cuts("licon", x0, y + 0.165, x1, y + 0.335, 0.17, 0.17, 0.1)
    box("li", x0, y + 0.085, x1, y + 0.415)
    cuts("mcon", x0, y + 0.165, x1, y + 0.335, 0.17, 0.19, 0.1)
    box("m1", x0, y + 0.05, x1, y + 0.45)
    term("vdd" if pch else "vss", x0, x1, y + 0.25)
    if not pch:
        NTAPS.append(y)


def res_segment(x, y0, w, l, heads):
    """Vertical res_high_po segment centred on x, body from y0 to y0 + l. heads: (bottom net,
    top net) for ends that carry a terminal, None where a jumper joins the next segment."""
    box("poly", x - w / 2, y0 - 2.08, x + w / 2, y0 + l + 2.08)
    box("polyres", x - w / 2, y0, x + w / 2, y0 + l)
    ns = int((w - 0.35) / 0.71 + 1e-6) + 1
    sx0 = x - (ns - 1) * 0.71 / 2
    nm = int((w - 0.17 - 0.08) / 0.36 + 1e-6) + 1
    mx0 = x - (nm - 1) * 0.36 / 2
    wm = max(w, 0.5)
    for hy0, hy1 in ((y0 - 2.08, y0), (y0 + l, y0 + l + 2.08)):
        cy0 = hy0 + 0.08 if hy0 < y0 else hy0
        for k in range(ns):
            box("licon", sx0 + k * 0.71 - 0.095, cy0, sx0 + k * 0.71 + 0.095, cy0 + 2.0)
        below = hy0 < y0
        box("li", x - w / 2, hy0 - (0 if below else 0.08), x + w / 2, hy1 + (0.08 if below else 0))
        for k in range(nm):
            for j in range(5):
                yy = cy0 + 0.1 + j * 0.36
                box("mcon", mx0 + k * 0.36 - 0.085, yy, mx0 + k * 0.36 + 0.085, yy + 0.17)
        box("m1", x - wm / 2, hy0, x + wm / 2, hy1)
    for net, yy in zip(heads, (y0 - 1.04, y0 + l + 1.04)):
        if net:
            term(net, x - wm / 2, x + wm / 2, yy)


def res_marks(x0, y0, x1, y1):
    """Implant, resistor and NPC marks over an array of segments (poly box given)."""
    box("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
    xm = max(0, (1.27 - (x1 - x0) - 0.4) / 2)
    box("rpm", x0 - 0.2 - xm, y0 - 0.2, x1 + 0.2 + xm, y1 + 0.2)
    box("psdm", x0 - 0.2 - xm, y0 - 0.2, x1 + 0.2 + xm, y1 + 0.2)


def mim(name, x, y, flip=False):
    """A MIM, its terminals on the top edge: the bottom plate's on the left, the top plate's on
    the right (flip: the other way round)."""
    _, topnet, botnet, w, l = [c for c in CAP if c[0] == name][0]

    def box(layer, x1, y1, x2, y2):
        if flip:
            x1, x2 = 2 * x + w - x1, 2 * x + w - x2
        globals()["box"](layer, x1, y1, x2, y2)

    def term(net, x1, x2, y, layer):
        if flip:
            x1, x2 = 2 * x + w - x2, 2 * x + w - x1
        globals()["term"](net, x1, x2, y, layer)

    box("capm", x, y, x + w, y + l)
    box("m3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    box("m4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    cuts("via3", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2, 0.2, 0.8, 0.15)
    # bottom plate: met3 tab on the top edge, left
    bx1 = max(x + 1.8, x + w / 2 - 0.6)
    box("m3", x - 0.2, y + l, bx1, y + l + 1.0)
    term(botnet, x - 0.2, bx1, y + l + 0.6, "m3")
    # top plate: met4 from the plate's middle up and right to a met3 island clear of the
    # bottom plate (capm.2b)
    ix1 = max(x + w - 0.2, x + 5.0)
    mx = x + w / 2
    box("m4", mx - 0.4, y + l - 0.4, mx + 0.4, y + l + 2.7)
    box("m4", mx - 0.4, y + l + 1.7, ix1, y + l + 2.7)
    box("via3", ix1 - 0.5, y + l + 2.2, ix1 - 0.3, y + l + 2.4)
    ix0 = min(ix1 - 2.0, mx + 0.6)
    box("m3", ix0, y + l + 1.7, ix1, y + l + 2.7)
    term(topnet, ix0, ix1, y + l + 1.95, "m3")


# ------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------
RESD = {r[0]: r for r in RES}
USES = {}  # devices on each net
for dev in [(m[2], m[3], m[4]) for m in MOS] + [r[1:3] for r in RES] + [c[1:3] for c in CAP]:
    for net in set(dev):
        USES[net] = USES.get(net, 0) + 1
POS = {}  # item: x0, x1, row base


RING = 1.5  # a guard ring's side: tap strip and space


def item_width(item):
    if item.startswith("RING:"):
        return item_width(item[5:]) + 2 * RING
    if item.startswith("U:"):
        return group_width(item)
    if item.startswith("GAP:"):
        rest = item[4:]
        return float(rest) if rest[0].isdigit() else item_width(rest)
    if item.startswith("CC:"):
        return cc_width(*item[3:].split(","))
    if item.startswith("RES:"):
        return max(RESD[item[4:]][3], 0.5) + 6.0
    return mos_width(item)


def item_gap(item):
    if item.startswith("RING:"):
        return GAP
    if item.startswith("RES:"):
        return GAP_MV
    if item.startswith("U:") or item.startswith("GAP:"):
        return GAP
    return GAP_MV if not item.startswith("CC:") and DEV[item][1].endswith("nvt") else GAP


def item_wf(item):
    if item.startswith("RING:"):
        return item_wf(item[5:])
    if item.startswith("RES:"):
        return RESD[item[4:]][4] - 2.0, 2.08
    if item.startswith("GAP:"):
        return 0.0, 0.0
    if item.startswith("U:"):
        return max(DEV[n][5] / DEV[n][8] for n in item.split(":")[1].split(",")), 0.9
    name = item[3:].split(",")[0] if item.startswith("CC:") else item
    d = DEV[name]
    return d[5] / d[8], (1.7 if item.startswith("CC:") else 0.9)


def res_item(name, x0, y0):
    """A short resistor standing in a device row, its body starting 2 um above the row's base;
    right of the axis drawn mirrored."""
    _, a, b, w, l, _ = RESD[name]
    wm = max(w, 0.5)
    x1 = x0 + item_width("RES:" + name)

    def mx(v):
        return x0 + x1 - v if x0 + x1 > 0 else v

    xx = mx(x0 + 3.0 + wm / 2)
    ry = y0 - 2.0 + 2.08 - 0.08
    res_segment(xx, ry, w, l, (None, None))
    yb = ry - 1.04
    box("m1", mx(x0), yb - 0.3, xx, yb + 0.3)
    term(b, min(mx(x0), mx(xx + wm / 2)), max(mx(x0), mx(xx + wm / 2)), yb)
    yt = ry + l + 1.04
    xe = mx(x0 + 3.0 + wm + 3.0)
    box("m1", xx, yt - 0.3, xe, yt + 0.3)
    term(a, min(xx, xe), max(xx, xe), yt)
    res_marks(xx - w / 2, ry - RH, xx + w / 2, ry + l + RH)
    return x0 + item_width("RES:" + name), ry + l + RH


def place_row(items, y0, pch, tap_above=None):
    """A row of items from left to right, centred on the axis. "RING:item" puts a ptap guard ring
    around an item: a tap strip on each side joins the tap rows below and above the row (the one
    above starting at tap_above)."""
    widths = [item_width(i) for i in items]
    gaps = [max(item_gap(a), item_gap(b)) for a, b in zip(items, items[1:])]
    total = sum(widths) + sum(gaps)
    x = snap(-total / 2)
    top_y = y0
    for k, item in enumerate(items):
        x_item = x
        if item.startswith("RING:"):
            for xs in (x, x + widths[k] - 0.5):
                tap_strip(xs, y0 - 3.45, xs + 0.5, tap_above + 0.5, pch, 0.8)
            item, x = item[5:], x + RING
        if item.startswith("GAP:"):
            ty = y0
        elif item.startswith("U:"):
            _, ty = group(item, x, y0)
        elif item.startswith("CC:"):
            parts = item[3:].split(",")
            _, ty = cc_pair(parts[0], parts[1], x, y0, parts[2:])
        elif item.startswith("RES:"):
            _, ty = res_item(item[4:], x, y0)
        else:
            _, ty = mos(item, x, y0)
        POS[items[k]] = (x_item, x_item + widths[k], y0)
        top_y = max(top_y, ty)
        x = x_item + widths[k] + (gaps[k] if k < len(gaps) else 0)
    return -total / 2, total / 2, top_y


def row_width(rows):
    return max(sum(item_width(i) for i in r) + sum(max(item_gap(a), item_gap(b))
                                                   for a, b in zip(r, r[1:])) for r in rows)


# NMOS rows downwards from the channel, PMOS rows upwards. Every tap strip spans the widest row
# of its kind, so that every diffusion lies within 15 um of one (LU.2, LU.3); the first NMOS row
# has one on both sides.
CH0 = 0.0
ch_top = CH0 + len(TRACKS) * TPITCH + 1.5
y = CH0 - 2.5
nmos_half = row_width(NMOS_ROWS) / 2
tap_row(-nmos_half, nmos_half, y + 0.5, False)
nmos_box = []
tap_above = y + 0.5
for items in NMOS_ROWS:
    base = y - max(sum(item_wf(i)) for i in items)
    nmos_box.append(place_row(items, base, False, tap_above))
    tap_row(-nmos_half, nmos_half, base - 3.45, False)
    tap_above = base - 3.45
    y = base - 3.6 - 1.0
    if len(nmos_box) == len(NMOS_ROWS) - 1:
        low_split = y  # the last NMOS row wires to the lower channel
nmos_bottom = y

y = ch_top + 3.6
pmos_x0 = -row_width(PMOS_ROWS) / 2
pmos_x1 = -pmos_x0
for items in PMOS_ROWS:
    x0, x1, ty = place_row(items, y, True)
    tap_row(pmos_x0, pmos_x1, y - 3.45, True)
    y = ty + 1.0 + 3.6
pmos_top = y - 3.6
tap_row(pmos_x0, pmos_x1, pmos_top, True)
box("nwell", pmos_x0 - 1.0, ch_top - 0.5, pmos_x1 + 1.0, pmos_top + 1.0)

# resistor row
ch2_top = nmos_bottom - 1.0
ch2_bottom = ch2_top - len(TRACKS2) * TPITCH - 0.8


def body_length(item):
    names = item.split(":")[-1].split(",")
    return max(RESD[n][4] / RESD[n][5] for n in names)


BLOCK = []  # met2 jumpers that stubs must keep clear of: x1, x2, y1, y2
RPOS = {}   # resistor row items: x0, x1


def sense_string(names, x, ry0):
    """The CM sense string: the p half (snsp to mid) and the n half (mid to snsn) in pairs of
    segments, the pairs in the order P N N P ..., with a dummy at each end. The two segments of a
    pair are joined at the bottom, pairs at the top: neighbours by met1, others by a met2 jumper
    over the heads between, the p half's a little below the heads' middle, the n half's above.
    All four ends of the halves are top heads."""
    rs = [RESD[n] for n in names]
    w = rs[0][3]
    seglen = round(rs[0][4] / rs[0][5] / 0.005) * 0.005
    nseg = sum(r[5] for r in rs)
    pitch = w + 1.0
    xs = [x + 0.7 + pitch / 2 + k * pitch for k in range(nseg + 2)]
    for xx in xs:
        res_segment(xx, ry0, w, seglen, (None, None))
    yb, yt = ry0 - 1.04, ry0 + seglen + 1.04
    wm = max(w, 0.5)

    def join(a, b, yy, lane):
        a, b = min(a, b), max(a, b)
        if b == a + 1:
            box("m1", xs[a], yy - 0.3, xs[b], yy + 0.3)
            return
        yy += lane
        box("m2", xs[a] - 0.16, yy - 0.16, xs[b] + 0.16, yy + 0.16)
        for k in (a, b):
            box("via", xs[k] - 0.075, yy - 0.075, xs[k] + 0.075, yy + 0.075)
        BLOCK.append((xs[a] - 0.16, xs[b] + 0.16, yy - 0.16, yy + 0.16))

    def seg(p, side):
        return 1 + 2 * p + side

    pairs = range(nseg // 2)
    P = [p for p in pairs if p % 4 in (0, 3)]
    N = [p for p in pairs if p % 4 in (1, 2)][::-1]
    for p in pairs:
        join(seg(p, 0), seg(p, 1), yb, 0)
    # the p half from left to right, in at a pair's left head, out at its right; its last pair
    # the other way round, so that mid joins the n half's first pair beside it
    ins = [seg(p, 0) for p in P[:-1]] + [seg(P[-1], 1)]
    outs = [seg(p, 1) for p in P[:-1]] + [seg(P[-1], 0)]
    for a, b in zip(outs, ins[1:]):
        join(a, b, yt, -0.55)
    nins = [seg(p, 1) for p in N]
    nouts = [seg(p, 0) for p in N]
    for a, b in zip(nouts, nins[1:]):
        join(a, b, yt, 0.5)
    join(outs[-1], nins[0], yt, 0)
    for net, k in ((rs[0][1], ins[0]), (rs[1][2], outs[-1]), (rs[3][2], nouts[-1])):
        term(net, xs[k] - wm / 2, xs[k] + wm / 2, yt)
    # dummies: both ends to vss through a strip on their outer side
    for k, side in ((0, -1), (nseg + 1, 1)):
        xo = xs[k] + side * (w / 2 + 0.6)
        box("m1", xo - 0.2, ry0 - 1.5, xo + 0.2, ry0 + seglen + 1.5)
        box("m1", min(xs[k], xo), ry0 - 1.5, max(xs[k], xo), ry0 - 0.6)
        box("m1", min(xs[k], xo), ry0 + seglen + 0.6, max(xs[k], xo), ry0 + seglen + 1.5)
        term("vss", xs[k] - wm / 2, xs[k] + wm / 2, yt)
    res_marks(xs[0] - w / 2, ry0 - RH, xs[-1] + w / 2, ry0 + seglen + RH)


def place_res_row(items, ry0):
    """A row of resistors whose bodies start at ry0."""
    groups = []
    for item in items:
        if item.startswith("SENSE:"):
            names = item[6:].split(",")
            nseg = sum(RESD[n][5] for n in names)
            groups.append(("sense", names, RESD[names[0]][3],
                           (RESD[names[0]][3] + 1.0) * (nseg + 2) + 1.4))
        elif item.startswith("CHAIN:"):
            names = item[6:].split(",")
            segs = []
            for nm in names:
                segs += [RESD[nm]] * RESD[nm][5]
            w = segs[0][3]
            groups.append(("chain", segs, w, max(1.0, w + 1.0) * len(segs)))
        elif item.startswith("R1:"):
            groups.append(("r1", item[3:].split(","), 1.41, 6 * 3.0))
        else:
            r = [c for c in RES if c[0] == item][0]
            groups.append(("one", r, r[3], r[3] + 3.0))
    total = sum(gr[3] for gr in groups) + 2.0 * (len(groups) - 1)
    x = snap(-total / 2)
    if RES_AXIS in items:
        k = items.index(RES_AXIS)
        x = snap(-sum(gr[3] + 2.0 for gr in groups[:k]) - groups[k][3] / 2)
    x_start = x
    for item, (kind, data, w, width) in zip(items, groups):
        RPOS[item] = (x, x + width)
        if kind == "sense":
            sense_string(data, x, ry0)
        elif kind == "chain":
            # nodes along the chain, each resistor's ends put in chain order
            ends = []
            for k, r in enumerate(data):
                if k and r is data[k - 1]:
                    continue
                ends.append((r[1], r[2]))
            nodes = [ends[0][0] if ends[0][0] not in ends[1] else ends[0][1]] if len(ends) > 1 \
                else [ends[0][0]]
            for e in ends:
                nodes.append(e[1] if e[0] == nodes[-1] else e[0])
            pitch = max(1.0, w + 1.0)
            seglen = round(data[0][4] / data[0][5] / 0.005) * 0.005
            xs = [x + pitch / 2 + k * pitch for k in range(len(data))]
            # segment k runs up when k is even: bottoms of k and k + 1 join for even k, tops
            # for odd k
            for k, xx in enumerate(xs):
                heads = [None, None]
                if k == 0:
                    heads[1] = nodes[0]
                if k == len(data) - 1:
                    heads[k % 2] = nodes[-1]
                res_segment(xx, ry0, w, seglen, heads)
            node = 0
            for k in range(len(data) - 1):
                yj = ry0 - 1.04 if k % 2 == 0 else ry0 + seglen + 1.04
                box("m1", xs[k], yj - 0.3, xs[k + 1], yj + 0.3)
                if data[k] is not data[k + 1]:
                    node += 1
                    if USES[nodes[node]] > 2:
                        term(nodes[node], xs[k] - 0.25, xs[k + 1] + 0.25, yj)
            res_marks(xs[0] - w / 2, ry0 - RH, xs[-1] + w / 2, ry0 + seglen + RH)
        elif kind == "r1":
            rs = {c[0]: c for c in RES}
            lr = rs[data[0]][4]
            xs = [x + 1.5 + k * 3.0 for k in range(6)]
            for k, xx in enumerate(xs):
                res_segment(xx, ry0, w, lr, (None, None))
            # dummies: both ends to vss through a strip on their outer side
            for k, side in ((0, -1), (5, 1)):
                xo = xs[k] + side * (w / 2 + 0.6)
                box("m1", xo - 0.2, ry0 - 1.5, xo + 0.2, ry0 + lr + 1.5)
                box("m1", min(xs[k], xo), ry0 - 1.5, max(xs[k], xo), ry0 - 0.6)
                box("m1", min(xs[k], xo), ry0 + lr + 0.6, max(xs[k], xo), ry0 + lr + 1.5)
                term("vss", xs[k] - 0.7, xs[k] + 0.7, ry0 + lr + 1.04)
            # A C D B: tops sp (A, C) and sn (D, B); bottoms r1c (C, D) and r1a (A, B)
            top = ry0 + lr + 1.04
            box("m1", xs[1], top - 0.3, xs[2], top + 0.3)
            box("m1", xs[3], top - 0.3, xs[4], top + 0.3)
            term(rs["R1A"][1], xs[1] - 0.5, xs[2] + 0.5, top)
            term(rs["R1B"][2], xs[3] - 0.5, xs[4] + 0.5, top)
            bot = ry0 - 1.04
            box("m1", xs[2], bot - 0.3, xs[3], bot + 0.3)
            box("m1", xs[1] - 0.3, ry0 - 3.2, xs[1] + 0.3, bot)
            box("m1", xs[4] - 0.3, ry0 - 3.2, xs[4] + 0.3, bot)
            box("m1", xs[1] - 0.3, ry0 - 3.8, xs[4] + 0.3, ry0 - 3.2)
            res_marks(xs[0] - w / 2, ry0 - RH, xs[-1] + w / 2, ry0 + lr + RH)
        else:
            xx = x + width / 2
            # the top head's stub needs its own column beside the bottom head's, outwards
            res_segment(xx, ry0, w, data[4], (data[2], None))
            yt = ry0 + data[4] + 1.04
            reach = (max(w, 0.5) / 2 + 1.2) * (-1 if xx > 1e-6 else 1)
            box("m1", xx, yt - 0.3, xx + reach, yt + 0.3)
            term(data[1], min(xx, xx + reach), max(xx, xx + reach), yt)
            res_marks(xx - w / 2, ry0 - RH, xx + w / 2, ry0 + data[4] + RH)
        x += width + 2.0
    return x_start, x - 2.0


ry0 = ch2_bottom - 1.5 - max(body_length(i) for i in RES_ROW) - RH
place_res_row(RES_ROW, ry0)
if RES_ROW_TOP:
    place_res_row(RES_ROW_TOP, pmos_top + 1.0 + 3.0 + RH)
for name, (cx, cy, flip) in CAP_PLACE.items():
    if cx is None:
        cx = RPOS[RES_ROW[0]][0]
    mim(name, cx, ry0 - RH + cy, flip)
for name, (item, side, dy) in CAP_OVER.items():
    x0, x1, base = POS[item]
    w = [c for c in CAP if c[0] == name][0][3]
    mim(name, x0 if side == "left" else x1 - w, base + dy, side == "right")

# ------------------------------------------------------------------
# Wiring: a met2 stub from every terminal to its net's met3 track
# ------------------------------------------------------------------
track_y = {}
for k, entry in enumerate(TRACKS):
    for net in entry.split():
        track_y[1, net] = CH0 + 0.75 + k * TPITCH
for k, entry in enumerate(TRACKS2):
    for net in entry.split():
        track_y[2, net] = ch2_top - 0.75 - k * TPITCH

RISER_GAP = 2.0


class Blocked(Exception):
    pass


def free(stubs, x, y1, y2):
    for sx, a, b, _ in stubs:
        if abs(sx - x) < PITCH - 1e-6 and a < y2 + 0.3 and y1 < b + 0.3:
            return False
    for bx1, bx2, by1, by2 in BLOCK:
        if bx1 - 0.32 < x < bx2 + 0.32 and by1 < y2 + 0.15 and y1 < by2 + 0.15:
            return False
    return True


def candidates(job):
    """A job's stub columns on the 5 nm grid, each with the range it lies in, nearest the middle
    of that range first."""
    net, ranges, yt, layer, ty, prefer = job
    for x1, x2 in ranges:
        lo, hi = x1 + STUB / 2 + (0.005 if layer == "m1" else 0.06), x2 - STUB / 2 - 0.005
        centre = (lo + hi) / 2 if prefer is None else prefer
        grid = {round(v / 0.005) * 0.005 for v in
                [lo + k * 0.05 for k in range(int((hi - lo) / 0.05) + 1)] + [(lo + hi) / 2]}
        for x in sorted((v for v in grid if lo - 1e-6 <= v <= hi + 1e-6),
                        key=lambda v: abs(v - centre)):
            yield x, lo, hi


def column(stubs, job):
    """The first free stub column of a job, nearest its preferred place. A pair's job places the
    p net's stub at x and the n net's at -x, both free."""
    if job[0] == "PAIR":
        jp, jn = job[1], job[2]
        ys = [(min(j[2], j[4]) - 0.2, max(j[2], j[4]) + 0.2) for j in (jp, jn)]
        nlims = set((lo, hi) for _, lo, hi in list(candidates(jn)))
        # first a column whose two stubs lie alike beside the risers (as far from the nearest,
        # or both 0.8 um clear), failing that any
        for alike in (True, False):
            for x, _, _ in candidates(jp):
                if not any(lo - 1e-6 <= -x <= hi + 1e-6 for lo, hi in nlims):
                    continue
                if not free(stubs, x, *ys[0]) or not free(stubs, -x, *ys[1]):
                    continue
                if not free([(x, ys[0][0], ys[0][1], None)], -x, *ys[1]):
                    continue
                if alike and jp[3] != "riser":
                    dp, dn = riser_distance(stubs, x), riser_distance(stubs, -x)
                    if abs(dp - dn) > 0.3 and min(dp, dn) < 0.8:
                        continue
                return [(x,) + ys[0] + (jp,), (-x,) + ys[1] + (jn,)]
        raise Blocked
    _, _, yt, layer, ty, _ = job
    y1, y2 = min(yt, ty) - 0.2, max(yt, ty) + 0.2
    for x, _, _ in candidates(job):
        if free(stubs, x, y1, y2) and (layer != "riser" or apart(stubs, x)):
            return x, y1, y2
    raise Blocked


def riser_distance(stubs, x):
    return min([abs(sx - x) for sx, _, _, job in stubs if job[3] == "riser"] + [99.0])


def apart(stubs, x):
    """Whether a riser at x keeps RISER_GAP from every other riser: two risers side by side
    over the rows would couple (z and vf, the CMA amplifier's gate and drain of its follower,
    coupled 14.6 fF so)."""
    return all(abs(sx - x) >= RISER_GAP for sx, _, _, job in stubs if job[3] == "riser")


# resistors and MIMs go to the lower channel, one riser a net joins it to the main channel,
# the rest go to the main channel. Long stubs are placed first; a stub that finds no column
# moves to the front and the plan starts again.
low = [t for t in TERMS if t[2] < low_split and (2, t[0]) in track_y]
high = [t for t in TERMS if t not in low]
missing = sorted({t[0] for t in high if (1, t[0]) not in track_y})
if missing:
    sys.exit("nets without a track: " + " ".join(missing))
jobs = [(net, r, yt, layer, track_y[2, net], None) for net, r, yt, layer in low]
edge = max(r[1] for r in nmos_box) + 1.0
for net in sorted({t[0] for t in low} & {t[0] for t in high}):
    xs = [(a + b) / 2 for t in low if t[0] == net for a, b in t[1]]
    centre = sum(xs) / len(xs)
    # beside the rows: a pair's risers in the first column, 2 um clear of the others
    side = [(edge + 2.0, edge + 12.0), (-edge - 12.0, -edge - 2.0)]
    if net in MIRROR:
        side = [(edge, edge + 0.85), (-edge - 0.85, -edge)]
    side = side[::1 if centre > 0 else -1]
    gaps = sorted([(p[1] + 0.18, p[1] + 0.82) for p in POS.values()] +
                  [(p[0] - 0.82, p[0] - 0.18) for p in POS.values()],
                  key=lambda r: abs(r[0] - centre))[:24]
    # a pair's risers run beside the rows, mirrored, failing that between the rows' items; any
    # other net's between the rows' items, failing that beside the rows, 2 um clear of a pair's
    ranges = side + gaps if net in MIRROR else gaps + side
    jobs.append((net, ranges, track_y[2, net], "riser", track_y[1, net], None))
jobs += sorted(((net, r, yt, layer, track_y[1, net], None) for net, r, yt, layer in high),
               key=lambda j: -abs(j[2] - j[4]))


def mirrored(jp, jn):
    """Whether two jobs are mirror images: same layer and height, ranges mirrored."""
    if jp[3] != jn[3] or (jp[3] != "riser" and abs(jp[2] - jn[2]) > 1e-3):
        return False
    return any(abs(a + d) < 0.02 and abs(b + c) < 0.02 for a, b in jp[1] for c, d in jn[1])


def pair_up(jobs):
    """Each job of a pair's net whose mirror image is a job of its partner becomes one pair job;
    failing that, one whose mirror image is a job of its own net (a device in common centroid
    about the axis, or any net's terminals on mirrored devices), or of another pair's net (the
    two strips in common centroid of MQ3A/MQ4A and MQ4B/MQ3B), so that the wiring around each
    pair is mirrored too."""
    out, used = [], set()
    for k, job in enumerate(jobs):
        if k in used:
            continue
        if job[0] != "PAIR":
            nets = [MIRROR[job[0]], job[0]] + sorted(MIRROR) if job[0] in MIRROR else [job[0]]
            for net in nets:
                match = [j for j, other in enumerate(jobs) if j not in used and j != k and
                         other[0] == net and mirrored(job, other)]
                if match:
                    used.add(match[0])
                    job = ("PAIR", job, jobs[match[0]])
                    break
        out.append(job)
    return out


jobs = pair_up(jobs)
for attempt in range(200):
    stubs = []
    try:
        for job in jobs:
            if job[0] == "PAIR":
                stubs += column(stubs, job)
            else:
                stubs.append(column(stubs, job) + (job,))
        break
    except Blocked:
        jobs.remove(job)
        jobs.insert(0, job)
else:
    sys.exit("no free stub column for %s" % (job[:3],))

span = {}
for x, y1, y2, (net, ranges, yt, layer, ty, _) in stubs:
    box("m2", x - STUB / 2, y1, x + STUB / 2, y2)
    if layer == "m1":
        box("via", x - 0.075, yt - 0.075, x + 0.075, yt + 0.075)
    else:
        box("via2", x - 0.1, yt - 0.1, x + 0.1, yt + 0.1)
    box("via2", x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
    if layer == "riser":
        keys = [(2, net), (1, net)]
    else:
        keys = [(2 if ty == track_y.get((2, net)) else 1, net)]
    for key in keys:
        a, b = span.get(key, (x, x))
        span[key] = (min(a, x), max(b, x))

# a pair's two tracks: one length, mirror images
for p, n in PAIRS:
    for ch in (1, 2):
        if (ch, p) in span and (ch, n) in span:
            a = min(span[ch, p][0], -span[ch, n][1])
            b = max(span[ch, p][1], -span[ch, n][0])
            span[ch, p], span[ch, n] = (a, b), (-b, -a)

for ch, tracks in ((1, TRACKS), (2, TRACKS2)):
    for entry in tracks:
        nets = [n for n in entry.split() if (ch, n) in span]
        for net in nets:
            a, b = span[ch, net]
            yy = track_y[ch, net]
            box("m3", a - 0.35, yy - TRACK / 2, b + 0.35, yy + TRACK / 2)
        for n1 in nets:
            for n2 in nets:
                if n1 < n2 and span[ch, n1][0] - 1.5 < span[ch, n2][1] and \
                        span[ch, n2][0] - 1.5 < span[ch, n1][1]:
                    sys.exit("nets %s and %s overlap on one track" % (n1, n2))

# labels on the tracks: ports with a pin, and the inner nets that benches probe
for net in PORTS + PROBED:
    key = (1, net) if (1, net) in span else (2, net)
    a, b = span[key]
    yy = track_y[key]
    if net in PORTS:
        box("m3pin", a - 0.35, yy - TRACK / 2, b + 0.35, yy + TRACK / 2)
    text = db.Text(net, db.Trans(db.Point(g((a + b) / 2), g(yy))))
    top.shapes(ly.layer(*L_["m3label"])).insert(text)

# ------------------------------------------------------------------
# Substrate taps: a ptap ring around the cell, joined by the NMOS tap rows, and a grid of ptap
# strips under the resistor and MIM block: one above and one below the resistor row, one
# between each two of its items and a few under the MIMs right of it
# ------------------------------------------------------------------
bbox = db.Box()
for r in reg.values():
    if not r.is_empty():
        bbox += r.bbox()
yb_block = ry0 - 5.0
X0, X1 = bbox.left / 1000.0 - 1.5, bbox.right / 1000.0 + 1.5
Y0, Y1 = min(bbox.bottom / 1000.0, yb_block) - 1.5, bbox.top / 1000.0 + 1.5
X0, X1, Y0, Y1 = snap(X0), snap(X1), snap(Y0), snap(Y1)
tap_strip(X0, Y0, X1, Y0 + 0.5)
tap_strip(X0, Y1 - 0.5, X1, Y1)
for xs in (X0, X1 - 0.5):
    tap_strip(xs, Y0, xs + 0.5, Y1, end=0.8)
for yy in NTAPS:
    tap_strip(X0 + 0.5, yy, -nmos_half, yy + 0.5)
    tap_strip(nmos_half, yy, X1 - 0.5, yy + 0.5)
yt_block = ch2_bottom - 0.6
for yy in (yb_block, yt_block):
    tap_strip(X0 + 0.5, yy, X1 - 0.5, yy + 0.5)
spans = sorted(RPOS[i] for i in RES_ROW)
columns = [(a[1] + b[0]) / 2 for a, b in zip(spans, spans[1:])]
columns += [x for x in [spans[-1][1] + 1.0 + 12.0 * k for k in range(8)] if x < X1 - 3.0]
for xc in columns:
    tap_strip(xc - 0.25, yb_block, xc + 0.25, yt_block + 0.5, end=0.8)

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------
for k, r in reg.items():
    if not r.is_empty():
        top.shapes(ly.layer(*L_[k])).insert(r.merged())
bb = top.dbbox()
box("boundary", bb.left, bb.bottom, bb.right, bb.top)
top.shapes(ly.layer(*L_["boundary"])).insert(reg["boundary"].merged())
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print("%s: %.2f x %.2f um" % (OUT, bb.width(), bb.height()))


def write_centroids(path):
    """Each MOS device's gate area and the centroid of its drawn fingers."""
    found = {}
    for name, x0, y0, x1, y1 in GATES:
        area = (x1 - x0) * (y1 - y0)
        a, sx, sy, n = found.get(name, (0.0, 0.0, 0.0, 0))
        found[name] = (a + area, sx + area * (x0 + x1) / 2, sy + area * (y0 + y1) / 2, n + 1)
    assert sorted(found) == sorted(DEV), "devices without a centroid"
    with open(path, "w") as out:
        out.write("name,model,x_um,y_um,gate_um2\n")
        for name in DEV:
            a, sx, sy, n = found[name]
            assert n == DEV[name][8], name
            out.write("%s,%s,%.3f,%.3f,%.4f\n" % (name, DEV[name][1], sx / a, sy / a, a))
    print("%s: %d devices" % (path, len(found)))


write_centroids(OUT.replace(".gds", "_centroids.csv"))
