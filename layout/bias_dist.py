# bias_dist layout: the gate-line mirror as one common-centroid row with the first divider stage's
# units among its own, the cascodes in the same order above it, the second divider stage's series
# units side by side at the centre of its diode units, then the turn-around pair, the vref_sh stack,
# Rvref and Cvref.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import STUB_PITCH, Sheet  # noqa: E402

PORTS = "iref ib_core ib_mf ib_ota vref_sh en en_b vdda vss".split()

# unit devices: PCell, "drain gate source body", w, l, ng. Each schematic device of several units is
# drawn as that many single-finger units, which LVS joins again.
UNITS = {
    "D": ("nmosHV", "tail gate vss vss", "4u", "2u", 1),            # XMdin, 2 units
    "C": ("nmosHV", "core_mid gate vss vss", "4u", "2u", 1),        # XMdcore, 10 units
    "O": ("nmosHV", "ota_mid gate vss vss", "4u", "2u", 1),         # XMdota, 5 units
    "d": ("nmosHV", "gate cas tail vss", "4u", "1u", 1),            # XMcin, 2 units
    "c": ("nmosHV", "ib_core cas core_mid vss", "4u", "1u", 1),     # XMccore, 10 units
    "o": ("nmosHV", "ib_ota cas ota_mid vss", "4u", "1u", 1),       # XMcota, 5 units
    "F": ("nmosHV", "ngate_mf ngate_mf vss vss", "0.3u", "3u", 1),  # XMmfd, 18 units
    # dummies, every terminal on the rail, which LVS drops
    "x": ("nmosHV", "vss vss vss vss", "4u", "2u", 1),
    "y": ("nmosHV", "vss vss vss vss", "4u", "1u", 1),
    "z": ("nmosHV", "vss vss vss vss", "0.3u", "3u", 1),
    "p": ("pmosHV", "vdda vdda vdda vdda", "1u", "8u", 1),
}
# the first divider stage, ten 1/2 units in series from pgate_mf down to vss
DIVIDER = [("pgate_mf" if k == 1 else f"divider{k - 1}", "vss" if k == 10 else f"divider{k}") for k in range(1, 11)]
for k, (upper, lower) in enumerate(DIVIDER, 1):
    UNITS[f"V{k}"] = ("nmosHV", f"{upper} gate {lower} vss", "1u", "2u", 1)
# the second stage's output stack, five 0.3/3 units in series from ib_mf down to vss
STACK = [("ib_mf" if k == 1 else f"mf_stack{k - 1}", "vss" if k == 5 else f"mf_stack{k}") for k in range(1, 6)]
for k, (upper, lower) in enumerate(STACK, 1):
    UNITS[f"M{k}"] = ("nmosHV", f"{upper} ngate_mf {lower} vss", "0.3u", "3u", 1)

MOS = {
    "XMcut": ("nmosHV", "iref en cas vss", "2u", "1u", 1),
    "XMcas": ("pmosHV", "gate vss cas cas", "1.8u", "2u", 1),
    "XMmfp1": ("pmosHV", "pgate_mf pgate_mf vdda vdda", "1u", "8u", 1),
    "XMmfp2": ("pmosHV", "ngate_mf pgate_mf vdda vdda", "1u", "8u", 1),
    "XMvsw": ("pmosHV", "vref_top en_b vdda vdda", "1u", "0.5u", 1),
    "XMvp": ("pmosHV", "vref_mid vref_mid vref_sh vref_sh", "320u", "4u", 32),
    "XMvn": ("nmosHV", "vref_mid vref_mid vss vss", "320u", "4u", 32),
    "XMoffcas": ("nmosHV", "cas en_b vss vss", "0.5u", "1u", 1),
    "XMoffgate": ("nmosHV", "gate en_b vss vss", "0.5u", "1u", 1),
    "XMoffmf": ("nmosHV", "ngate_mf en_b vss vss", "0.5u", "1u", 1),
    "XMoffvref": ("nmosHV", "vref_sh en_b vss vss", "1u", "1u", 1),
    "XMoffmid": ("nmosHV", "vref_mid en_b vss vss", "0.5u", "1u", 1),
    "XMoffpmf": ("pmosHV", "pgate_mf en vdda vdda", "0.5u", "1u", 1),
}
MOS.update(UNITS)


def mirrored(half, centre):
    return half + centre + half[::-1]


# The mirror row is symmetric about its centre, so every group's centroid is the row's: ten C, five O
# (one at the centre), two D, and the ten divider units V, which set ib_mf against D's current
# density. The divider's chain runs along the row from its left end to its right, so that each of its
# inner nodes joins two neighbouring units.
MIRROR = mirrored(["V", "C", "O", "V", "C", "D", "V", "C", "O", "V", "C", "V", "C"], ["O"])
slots = [i for i, unit in enumerate(MIRROR) if unit == "V"]
for k, i in enumerate(slots, 1):
    MIRROR[i] = f"V{k}"
MIRROR = ["x"] + MIRROR + ["x"]
# cascodes in the order of the units they sit on
CASCODE = ["y"] + [{"C": "c", "O": "o", "D": "d"}[unit] for unit in MIRROR if unit in "COD"] + ["y"]
# The second stage's five series units side by side at the centre of its eighteen diode units, so
# both share one centroid. ib_mf and the stack's inner nodes carry 0.3 nA, and after power-up every
# fF on them delays the replica's servo: spread among the diode units (at every fourth or fifth
# place) the inner nodes' tracks held 8 to 11 fF each and pre_out was 77 mV off at ready at typ; side
# by side they hold about 5 fF and pre_out was 24 mV off. The stack at the row's left end, nearest
# the risers, halved ib_mf's 8.5 fF but gained only 1 mV, and left the two centroids 60 um apart.
SECOND = ["z"] + ["F"] * 9 + ["M1", "M2", "M3", "M4", "M5"] + ["F"] * 9 + ["z"]

ROWS = [
    ("n", [("vss", MIRROR)]),
    ("n", [("vss", CASCODE)]),
    ("n", [("vss", SECOND + ["XMcut", "XMoffcas", "XMoffgate", "XMoffmf", "XMoffvref", "XMoffmid", "XMvn"])]),
    ("p", [("vdda", ["p", "XMmfp1", "XMmfp2", "p", "XMoffpmf", "XMvsw"]), ("cas", ["XMcas"]), ("vref_sh", ["XMvp"])]),
]

# resistor: "left right" terminals, w, l; MIM: top, bottom, side
RVREF = ("vref_top vref_sh", "0.5u", "154u")
CVREF = ("vref_sh vss", 26.0)

TERMINALS = [entry[1] for entry in MOS.values()] + [RVREF[0], CVREF[0]]
# the two stacks' inner nodes, each joining neighbouring units
LOCAL = [f"divider{k}" for k in range(1, 10)] + [f"mf_stack{k}" for k in range(1, 5)]
STACK_UNITS = [f"M{k}" for k in range(1, 6)]
# ib_mf takes the lowest track, with vss above it, away from the gate line, which rises at power-up.
# ngate_mf, the gate of the ib_mf stack, lies between vss and vdda, and pgate_mf, the 25 nA
# turn-around, above vdda, each with a free track on either side: beside iref and vref_mid, which
# rise at power-up, ngate_mf held 22 fF to each and pre_out was 24 mV off at ready after power-up
# at typ.
sheet = Sheet("bias_dist", ["ib_mf", "vss", "ngate_mf", "vdda", "pgate_mf", "gate", "cas"], TERMINALS,
              {"ib_mf", "ngate_mf", "pgate_mf"}, LOCAL)


def draw(name, x, y):
    # the stack units' gate stubs midway along their 3 um gates, 1.8 um from the inner nodes' stubs
    if name in STACK_UNITS:
        return sheet.transistor(MOS[name], x, y, gate_offset=1.8)
    return sheet.transistor(MOS[name], x, y)


y, right = 2.0, 0.0
for kind, groups in ROWS:
    end, row_top = sheet.mos_row(kind, groups, sheet.left, y, draw)
    right = max(right, end)
    y = sheet.channel(row_top + 0.5) + 2.5
sheet.rect("ThickGateOx", sheet.left - 1.0, 0.5, right + 1.0, y - 3.0)

# Rvref lying along the row, Cvref beside it, both under the last channel
y += 2.0
x = sheet.left + 5.0
side = CVREF[1]
row = y + side / 2
pads = sheet.place("rhigh", x, row, rotation=270, w=RVREF[1], l=RVREF[2], b="0")["Metal1"]
for pad, net, offset in zip((pads[0], pads[-1]), RVREF[0].split(), (-1.0, 1.0)):
    centre = (pad.bottom + pad.top) / 2
    stub_x = pad.left + offset if offset < 0 else pad.right + offset
    sheet.rect("Metal1", min(stub_x - 0.15, pad.left), centre - 0.13, max(stub_x + 0.15, pad.right), centre + 0.13)
    sheet.terminal(net, stub_x, centre, "Metal1")
x = pads[-1].right + 2.0 + STUB_PITCH
upper, lower = CVREF[0].split()
x, row_top = sheet.capacitor(upper, lower, side, x + 2.0, y)
sheet.channel(row_top + 1.0)
sheet.finish(PORTS, sys.argv[1])
