# shaper layout: the OTA's input pair and its mirror load as interdigitated common-centroid rows with
# dummies, the unit resistors of R1s, R2s, R1f and R2f side by side in one orientation, the MIM units of
# C1 and C2 in one common-centroid array with dummy corners, then the compensation and filter MIMs.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import STUB_PITCH, Sheet  # noqa: E402

PORTS = "pre_out out out_fb ib_ota vref_sh en en_b sel sel_b vddi vdda vss".split()

# transistors as in circuits/shaper.spice: PCell, "drain gate source body", w, l, ng. The pair and the
# load are drawn as single-finger units, which LVS joins again.
MOS = {
    "XMbias": ("pmosHV", "ib_ota ib_ota vdda vdda", "6u", "2u", 1),
    "XMtail": ("pmosHV", "tail pbias vdda vdda", "29u", "2u", 5),
    "XMsource": ("pmosHV", "out pbias vdda vdda", "60u", "2u", 10),
    "XMoff_bias": ("pmosHV", "ib_ota en vdda vdda", "1u", "0.5u", 1),
    # ng = 1: one diffusion of the switch on pre_out
    "XMsel1": ("pmosHV", "pre_out sel_b pre_out_fast vddi", "4u", "0.45u", 1),
    "A": ("pmosHV", "mirror summing tail tail", "10u", "1u", 1),       # XMinm, 8 units
    "B": ("pmosHV", "stage1 vref_sh tail tail", "10u", "1u", 1),       # XMinp, 8 units
    "L": ("nmosHV", "mirror mirror vss vss", "5u", "2u", 1),           # XMload_diode, 2 units
    "M": ("nmosHV", "stage1 mirror vss vss", "5u", "2u", 1),           # XMload, 2 units
    "XMsink": ("nmosHV", "out stage1 vss vss", "42u", "2u", 4),
    # ng = 1: one diffusion of the switch on summing
    "XMsel2": ("nmosHV", "summing_fast sel summing vss", "2u", "0.45u", 1),
    "XMoff_tail": ("nmosHV", "tail en_b vss vss", "1u", "0.5u", 1),
    "XMoff_mirror": ("nmosHV", "mirror en_b vss vss", "1u", "0.5u", 1),
    "XMoff_stage1": ("nmosHV", "stage1 en_b vss vss", "1u", "0.5u", 1),
    "XMoff_out": ("nmosHV", "out en_b vss vss", "2u", "0.5u", 1),
    # dummies, every terminal on the well's or the substrate's net, which LVS drops
    "a": ("pmosHV", "tail tail tail tail", "10u", "1u", 1),
    "l": ("nmosHV", "vss vss vss vss", "5u", "2u", 1),
}
PAIR = ["a"] + ["A", "B", "B", "A"] * 4 + ["a"]
LOAD = ["l", "L", "M", "M", "L", "l"]
ROWS = [
    ("n", [("vss", LOAD + ["XMsink", "XMsel2", "XMoff_tail", "XMoff_mirror", "XMoff_stage1", "XMoff_out"])]),
    ("p", [("vdda", ["XMbias", "XMoff_bias", "XMtail", "XMsource"]), ("tail", PAIR), ("vddi", ["XMsel1"])]),
]

# unit resistor chains, first terminal first; every unit 1 um by 18.83 um
UNIT_R = ("1u", "18.83u")
CHAINS = [("pre_out_fast series", 4), ("pre_out series", 6), ("out_fb summing", 13), ("out_fb summing_fast", 9)]
# single resistors: terminals, w, l, b
SINGLES = [("ib_ota pbias", "0.5u", "42.3u", "1"), ("stage1 miller", "1u", "1.5u", "0")]
# EXTB.b (0.31 um): the units' EXTBlock reaches 0.2 um beyond each 1 um body, so at a 2 um pitch the
# blocks stand 0.6 um apart
R_PITCH = 2.0

# C1 (A, 13 units) and C2 (B, 6 units) in a 5 x 5 array, symmetric about its centre, dummies (D) at the
# corners and the middle of the top and bottom rows. Every bottom plate is on summing.
UNIT_C = 15.96
ARRAY = ["DADAD", "ABABA", "BAAAB", "ABABA", "DADAD"]
TOP = {"A": "series", "B": "out_fb", "D": "vss"}
BOTTOM = {"A": "summing", "B": "summing", "D": "vss"}
# MIM.b (0.6 um) between units, and room for the Metal5 tab to the left of each under M5.b: units
# 3 um apart
C_PITCH = UNIT_C + 3.0
# MIMs: top, bottom, side
OTHERS = [("pbias vdda", 36.5), ("miller out", 57.7), ("miller out", 57.7), ("out vss", 63.2)]

TERMINALS = [entry[1] for entry in MOS.values()] + [nets for nets, _ in CHAINS] + [entry[0] for entry in SINGLES] + \
    [nets for nets, _ in OTHERS] + ["series summing out_fb vss"]
# summing, the OTA's input, has a free track on either side. out_fb and series lie on opposite sides
# of vss and summing, because every fF between them adds to C2 as seen from summing.
sheet = Sheet("shaper", ["out_fb", "vss", "summing", "series", "vref_sh", "pre_out", "vdda"], TERMINALS, {"summing"})


def draw(name, x, y):
    return sheet.transistor(MOS[name], x, y)


def chain(nets, count, x, y):
    """count units side by side, joined top to top and bottom to bottom in turn; stubs at both ends."""
    first, last = nets.split()
    pads = []
    for k in range(count):
        metal = sheet.place("rhigh", x + k * R_PITCH, y, w=UNIT_R[0], l=UNIT_R[1], b="0")["Metal1"]
        pads.append(sorted(metal, key=lambda box: box.bottom))
    for k in range(count - 1):
        side = 1 if k % 2 == 0 else 0
        a, b = pads[k][side], pads[k + 1][side]
        sheet.rect("Metal1", a.left, a.bottom, b.right, a.top)
    bottom = pads[0][0]
    sheet.terminal(first, (bottom.left + bottom.right) / 2, (bottom.bottom + bottom.top) / 2, "Metal1")
    end = pads[-1][1 if (count - 1) % 2 == 0 else 0]
    sheet.terminal(last, (end.left + end.right) / 2, (end.bottom + end.top) / 2, "Metal1")
    return x + count * R_PITCH


def single(nets, w, l, b, x, y):
    """One resistor; its second pad's stub one stub pitch to the right of the first's."""
    first, last = nets.split()
    metal = sheet.place("rhigh", x, y, w=w, l=l, b=b)["Metal1"]
    start, end = metal[0], metal[-1]
    sheet.terminal(first, (start.left + start.right) / 2, (start.bottom + start.top) / 2, "Metal1")
    stub_x = max((end.left + end.right) / 2, (start.left + start.right) / 2 + STUB_PITCH)
    centre = (end.bottom + end.top) / 2
    sheet.rect("Metal1", end.left, centre - 0.13, stub_x + 0.15, centre + 0.13)
    sheet.terminal(last, stub_x, centre, "Metal1")
    return max(stub_x + 0.5, end.right) + R_PITCH


# transistor rows
y, right = 2.0, 0.0
for kind, groups in ROWS:
    end, row_top = sheet.mos_row(kind, groups, sheet.left, y, draw)
    right = max(right, end)
    y = sheet.channel(row_top + 0.5) + 2.5
sheet.rect("ThickGateOx", sheet.left - 1.0, 0.5, right + 1.0, y - 3.0)

# resistor row: the four chains next to each other, then Rfilter and Rz
y += 1.5
x = sheet.left + 3.0
for nets, count in CHAINS:
    x = chain(nets, count, x, y) + R_PITCH
for nets, w, l, b in SINGLES:
    x = single(nets, w, l, b, x, y)
y = sheet.channel(y + float(UNIT_R[1][:-1]) + 1.5) + 2.0

# C1 and C2 array, a channel above each row of units
for line in ARRAY:
    tops = []
    for k, unit in enumerate(line):
        _, top_y = sheet.capacitor(TOP[unit], BOTTOM[unit], UNIT_C, sheet.left + 3.0 + k * C_PITCH, y)
        tops.append(top_y)
    y = sheet.channel(max(tops) + 1.0) + 2.0

# filter, compensation and load MIMs
x, tops = sheet.left + 3.0, []
for nets, side in OTHERS:
    upper, lower = nets.split()
    x, top_y = sheet.capacitor(upper, lower, side, x, y)
    x += 2.4
    tops.append(top_y)
sheet.channel(max(tops) + 1.0)
sheet.finish(PORTS, sys.argv[1])
