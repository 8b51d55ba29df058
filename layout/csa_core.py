# csa_core layout: IHP PCells in rows, one Metal4 track per net above each row
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import STUB_PITCH, Sheet  # noqa: E402

PORTS = "in pre_out pre_fb ib_core ib_mf en en_b en_i en_i_b reset vddi vdda vss".split()

# transistors: PCell, "drain gate source body", w, l, ng
MOS = {
    "XM1": ("pmosHV", "fold in vddi vddi", "110u", "0.6u", 10),
    "XMsink": ("nmosHV", "fold sink_gate vss vss", "112u", "4u", 14),
    "XMcasn": ("nmosHV", "high_z casn_gate fold vss", "20u", "0.6u", 2),
    "XMload": ("pmosHV", "load_mid load_gate vdda vdda", "30u", "2u", 6),
    "XMcasp": ("pmosHV", "high_z casp_gate load_mid vdda", "20u", "1u", 2),
    "XMfol": ("pmosHV", "fol_drain high_z pre_out pre_out", "20u", "0.5u", 2),
    "XMfolsw": ("nmosHV", "fol_drain en_i vss vss", "4u", "0.45u", 1),
    "XMfolsrc": ("pmosHV", "pre_out fol_gate vddi vddi", "25u", "2u", 5),
    "XMfolref": ("pmosHV", "fol_gate fol_gate vddi vddi", "5u", "2u", 1),
    "XMfolfeed": ("nmosHV", "fol_gate sink_raw vss vss", "2u", "4u", 1),
    "XMcompn": ("nmosHV", "high_z reset comp_sw vss", "10u", "0.45u", 2),
    "XMcompp": ("pmosHV", "high_z reset_b comp_sw vdda", "20u", "0.4u", 4),
    "XCreset": ("nmosHV", "vss comp_sw vss vss", "560u", "5u", 56),
    "XMN1": ("pmosHV", "vrep vrep vddi vddi", "18u", "0.6u", 2),
    "XMN1sink": ("nmosHV", "vrep rep_gate vss vss", "15.03u", "4u", 2),
    "XMservo": ("pmosHV", "servo_drain ib_mf servo_src servo_src", "2u", "0.5u", 1),
    "XMservosrc": ("pmosHV", "servo_src ib_core vdda vdda", "4u", "2u", 1),
    "XMshift": ("nmosHV", "vfp rep_gate vss vss", "0.8u", "4u", 1),
    "XMservolim": ("nmosHV", "servo_drain rep_gate vss vss", "2u", "4u", 1),
    "XMest": ("pmosHV", "est est vrep vddi", "9.6u", "2u", 1),
    "XMestsink": ("nmosHV", "est rep_gate vss vss", "0.3u", "15u", 1),
    "XMfloortail": ("pmosHV", "floor_tail ib_core vdda vdda", "6u", "2u", 1),
    "XMfloorref": ("pmosHV", "floor_drain est floor_tail floor_tail", "4u", "1u", 1),
    "XMfloorsw": ("nmosHV", "floor_drain en vss vss", "1u", "0.45u", 1),
    "XMfloorin": ("pmosHV", "servo_src vfp floor_tail floor_tail", "4u", "1u", 1),
    "XMbias": ("pmosHV", "ib_core ib_core vdda vdda", "10u", "2u", 2),
    "XMsinkref": ("pmosHV", "sink_raw ib_core vdda vdda", "10u", "2u", 2),
    "XMsinkdio": ("nmosHV", "sink_raw sink_raw vss vss", "4u", "4u", 1),
    "XMrepref": ("pmosHV", "rep_gate ib_core vdda vdda", "5u", "2u", 1),
    "XMrepdio": ("nmosHV", "rep_gate rep_gate vss vss", "2u", "4u", 1),
    "XMcasnref": ("pmosHV", "casn_raw ib_core vdda vdda", "5u", "2u", 1),
    "XMcasndio": ("nmosHV", "casn_raw casn_raw vss vss", "0.5u", "3u", 1),
    "XMcaspref": ("nmosHV", "casp_gate sink_raw vss vss", "2u", "4u", 1),
    "XMcaspdio": ("pmosHV", "casp_gate casp_gate vdda vdda", "1u", "3u", 1),
    "XMsinkfilt": ("pmosHV", "sink_gate vss sink_raw sink_raw", "0.15u", "200u", 1),
    "XMcasnfilt": ("pmosHV", "casn_gate vss casn_raw casn_raw", "0.15u", "100u", 1),
    "XMloadfilt": ("pmosHV", "load_gate vss ib_core vdda", "0.15u", "300u", 1),
    "XCsinkfilt": ("nmosHV", "vss sink_gate vss vss", "200u", "10u", 20),
    "XMsinkbyp": ("nmosHV", "sink_raw reset sink_gate vss", "1u", "0.45u", 1),
    "XCcasnfilt": ("nmosHV", "vss casn_gate vss vss", "20u", "20u", 2),
    "XMcasnbyp": ("nmosHV", "casn_raw reset casn_gate vss", "1u", "0.45u", 1),
    "XCloadfilt": ("pmosHV", "vdda load_gate vdda vdda", "40u", "10u", 4),
    "XMloadbyp": ("pmosHV", "ib_core reset_b load_gate vdda", "1u", "0.4u", 1),
    "XMinvp": ("pmosHV", "reset_b reset vdda vdda", "1u", "0.4u", 1),
    "XMinvn": ("nmosHV", "reset_b reset vss vss", "0.5u", "0.45u", 1),
    "XMpdbias": ("pmosHV", "ib_core en vdda vdda", "1u", "0.4u", 1),
    "XMpdload": ("pmosHV", "load_gate en vdda vdda", "1u", "0.4u", 1),
    "XMpdcasp": ("pmosHV", "casp_gate en vdda vdda", "1u", "0.4u", 1),
    "XMpdmid": ("pmosHV", "load_mid en vdda vdda", "1u", "0.4u", 1),
    "XMpdhigh": ("pmosHV", "high_z en vdda vdda", "1u", "0.4u", 1),
    "XMpdout": ("pmosHV", "pre_out en_i vddi vddi", "1u", "0.4u", 1),
    "XMpdrep": ("pmosHV", "vrep en_i vddi vddi", "1u", "0.4u", 1),
    "XMpdfolg": ("pmosHV", "fol_gate en_i vddi vddi", "1u", "0.4u", 1),
    "XMpdvfp": ("pmosHV", "vfp en vdda vdda", "0.3u", "1u", 1),
    "XMpdest": ("pmosHV", "est en_i vddi vddi", "1u", "0.4u", 1),
    "XMpdfloor": ("pmosHV", "floor_tail en vdda vdda", "1u", "0.4u", 1),
    "XMpdsink": ("nmosHV", "sink_raw en_b vss vss", "1u", "0.45u", 1),
    "XMpdrepg": ("nmosHV", "rep_gate en_b vss vss", "1u", "0.45u", 1),
    "XMpdsinkf": ("nmosHV", "sink_gate en_b vss vss", "1u", "0.45u", 1),
    "XMpdcasn": ("nmosHV", "casn_gate en_b vss vss", "1u", "0.45u", 1),
    "XMpdcasnr": ("nmosHV", "casn_raw en_b vss vss", "1u", "0.45u", 1),
    "XMpdfold": ("nmosHV", "fold en_i_b vss vss", "1u", "0.45u", 1),
    "XMpdfolda": ("nmosHV", "fold en_b vss vss", "1u", "0.45u", 1),
    "XMpdmf": ("nmosHV", "ib_mf en_b vss vss", "0.3u", "2u", 1),
}

# divider units side by side with Rd2 in the middle, Rshift below them; left terminal first
RESISTORS = [("XRshift", "vfp servo_src", "59u"), ("XRd1a", "pre_fb div_a", "84.6u"), ("XRd1b", "div_b div_a", "84.6u"),
             ("XRd2", "tap vrep", "84.6u"), ("XRd1c", "div_b div_c", "84.6u"), ("XRd1d", "tap div_c", "84.6u")]

# MIM: top plate, bottom plate, side
CAPACITORS = {"XCcomp": ("high_z vss", 31.5), "XCf": ("in pre_fb", 3.06)}

# Rows from the bottom, each group of a p row in an n-well of its own net. Every device with a
# diffusion on the input, the divider, vrep or pre_out shares one well on vddi, the input stage's
# supply, with M1 and its replica MN1. The
# replica bank, its servo and the input sit at the left of the upper rows, next
# to the risers, so that their tracks stay short: ib_mf carries only 0.2 nA, and
# 59 fF on it slowed the vfp servo from 7.5 to 42 us.
ROWS = [
    ("p", [("vdda", ["XMloadfilt"])]),
    ("p", [("sink_raw", ["XMsinkfilt"]), ("casn_raw", ["XMcasnfilt"])]),
    ("n", [("vss", ["XCreset"])]),
    ("n", [("vss", ["XCsinkfilt", "XCcasnfilt", "XMestsink", "XMN1sink", "XMsinkdio", "XMrepdio", "XMcaspref", "XMfolfeed", "XMfolsw", "XMfloorsw"])]),
    ("n", [("vss", ["XMpdmf", "XMshift", "XMcasn", "XMcompn", "XMpdfold", "XMpdfolda", "XMsink", "XMservolim", "XMcasndio",
                    "XMsinkbyp", "XMcasnbyp", "XMinvn", "XMpdsink", "XMpdrepg", "XMpdsinkf", "XMpdcasn", "XMpdcasnr"])]),
    ("p", [("servo_src", ["XMservo"]),
           ("vddi", ["replica", "XMest", "XMpdest", "XMpdrep", "XMN1", "XM1", "XCf", "XMpdout", "XMfolsrc", "XMfolref",
                     "XMpdfolg"]),
           ("pre_out", ["XMfol"]), ("floor_tail", ["XMfloorref", "XMfloorin"]),
           ("vdda", ["XMpdvfp", "XMcasp", "XMcompp", "XMpdhigh", "XMservosrc", "XMfloortail", "XMpdfloor", "XMload", "XMpdmid", "XMpdload", "XMcaspdio",
                     "XMpdcasp", "XMbias", "XMpdbias", "XMsinkref", "XMrepref", "XMcasnref",
                     "XMloadbyp", "XMinvp", "XCloadfilt"])]),
]

# a free track on either side: the input, and ib_mf, whose 0.3 nA cannot drive coupled charge
SPACED = {"in", "ib_mf"}


def draw(name, x, y):
    # The replica array and Cf sit high in the row, so that the stubs
    # of the input and of the Mf bias up to the channel stay short.
    if name == "replica":
        right, top_y = replica_array(x + 2.0, y + 9.0)
        return right, top_y, "vddi"
    if name in CAPACITORS:
        right, top_y = capacitor(name, x + 2.2, y + 5.0)
        return right, top_y, "vddi"
    return sheet.transistor(MOS[name], x, y)


def replica_array(x, y):
    """Mf in the middle of its 32 copies, 3 rows of 11."""
    pitch, row_pitch, middle = 2.89, 0.55, 5
    for c in range(11):
        for r in range(3):
            sheet.place("pmosHV", x + c * pitch, y + r * row_pitch, w="0.3u", l="2u", ng="1")
    left = [x + c * pitch + 0.15 for c in range(11)]
    right = [x + c * pitch + 2.53 for c in range(11)]
    rows = [y + r * row_pitch + 0.15 for r in range(3)]
    for c in range(11):
        if c == middle:
            continue
        sheet.rect("Metal1", left[c] - 0.13, y, left[c] + 0.13, rows[2] + 0.15)
        sheet.rect("Metal1", right[c] - 0.13, y, right[c] + 0.13, rows[2] + 0.15)
        sheet.square("Via1", left[c], rows[0], 0.19)
        sheet.square("Via1", right[c], rows[2], 0.19)

    # The straps break in the middle column, where each strip of Mf and of
    # the copies above and below it takes a via stack of its own.
    for row in rows:
        sheet.square("Metal1", left[middle], row, 0.3)
        sheet.square("Metal1", right[middle], row, 0.3)
    for side, row in ((left, 0), (right, 0), (left, 1), (right, 1), (left, 2), (right, 2)):
        sheet.square("Via1", side[middle], rows[row], 0.19)
    sheet.rect("Metal2", left[0] - 0.15, rows[0] - 0.1, right[middle] - 0.35, rows[0] + 0.1)
    sheet.rect("Metal2", right[middle] + 0.35, rows[0] - 0.1, left[-1] + 0.15, rows[0] + 0.1)
    sheet.rect("Metal2", right[0] - 0.15, rows[2] - 0.1, left[middle] - 0.35, rows[2] + 0.1)
    sheet.rect("Metal2", left[middle] + 0.35, rows[2] - 0.1, right[-1] + 0.15, rows[2] + 0.1)
    sheet.rect("Metal2", right[middle] - 0.1, rows[0] - 0.65, right[middle] + 0.1, rows[0] + 0.145)
    sheet.rect("Metal2", left[middle] - 0.1, rows[2] - 0.145, left[middle] + 0.1, rows[2] + 0.65)
    sheet.rect("Metal2", left[middle] - 0.15, rows[1] - 0.1, left[middle] + 0.9, rows[1] + 0.1)
    sheet.rect("Metal2", right[middle] - 1.0, rows[1] - 0.1, right[middle] + 0.15, rows[1] + 0.1)
    gate_centre = [x + c * pitch + 1.34 for c in range(11)]
    sheet.terminal("vrep", gate_centre[2], rows[0], "Metal2")
    sheet.terminal("vrep", gate_centre[8], rows[0], "Metal2")
    sheet.terminal("ib_mf", gate_centre[1], rows[2], "Metal2")
    sheet.terminal("ib_mf", gate_centre[9], rows[2], "Metal2")
    sheet.terminal("ib_mf", right[middle], rows[0], "Metal2")
    sheet.terminal("vrep", left[middle], rows[2], "Metal2")
    sheet.terminal("tap", left[middle] + 0.75, rows[1], "Metal2")
    sheet.terminal("in", right[middle] - 0.85, rows[1], "Metal2")

    # gates of every column on one poly bar
    bar = rows[2] + 0.25
    sheet.rect("GatPoly", x + 0.34, bar, x + 10 * pitch + 2.34, bar + 0.6)
    sheet.square("Cont", gate_centre[3], bar + 0.35, 0.16)
    sheet.terminal("vfp", gate_centre[3], bar + 0.35, "Metal1")

    # n-well taps at both ends
    end = x + 10 * pitch + 2.68
    for tap_x in (x - 2.0, end + 1.0):
        sheet.place("ntap1", tap_x, y + 0.2, w="1u", l="1u")
        sheet.terminal("vddi", tap_x + 0.5, y + 0.7, "Metal1")
    sheet.rect("NWell", x - 3.24, y - 1.04, end + 2.24, y + 2.44)
    return end + 2.0, bar + 0.6


def resistors(x, y):
    pitch = 1.5
    for k, (name, nets, length) in enumerate(RESISTORS):
        row = y + k * pitch
        pads = sheet.place("rhigh", x, row + 0.5, rotation=270, w="0.5u", l=length, b="0")["Metal1"]
        for pad, net, side in zip((pads[0], pads[-1]), nets.split(), (-1, 1)):
            centre = (pad.bottom + pad.top) / 2
            stub_x = (pad.left - 1.0 - STUB_PITCH * k) if side < 0 else (pad.right + 1.0 + STUB_PITCH * k)
            sheet.rect("Metal1", min(stub_x - 0.15, pad.left), centre - 0.13, max(stub_x + 0.15, pad.right), centre + 0.13)
            sheet.terminal(net, stub_x, centre, "Metal1")
    return x + 86 + STUB_PITCH * len(RESISTORS) + 1.0, y + len(RESISTORS) * pitch


def capacitor(name, x, y):
    nets, side = CAPACITORS[name]
    upper, lower = nets.split()
    return sheet.capacitor(upper, lower, side, x, y)


# The input runs between vss and vddi, in the risers and in every channel, because a few fF from
# vdda to the input bring vdda's ripple to the output. pre_fb and pre_out follow vddi, away from the
# vdda-side nodes that float while vdda is still down and vddi comes up.
TERMINALS = [entry[1] for entry in MOS.values()] + [entry[1] for entry in RESISTORS] + \
    [entry[0] for entry in CAPACITORS.values()]
sheet = Sheet("csa_core", ["vss", "in", "vddi", "pre_fb", "pre_out", "vdda"], TERMINALS, SPACED)

# transistor rows
y, right = 2.0, 0.0
for kind, groups in ROWS:
    end, row_top = sheet.mos_row(kind, groups, sheet.left, y, draw)
    right = max(right, end)
    y = sheet.channel(row_top + 0.5) + 2.5
sheet.rect("ThickGateOx", sheet.left - 1.0, 0.5, right + 1.0, y - 3.0)

# divider and compensation capacitor, tops level under their channel
y += 2.0
side = CAPACITORS["XCcomp"][1]
x, _ = resistors(sheet.left + 5.0, y + side + 2.6 - len(RESISTORS) * 1.5)
x, row_top = capacitor("XCcomp", x + 4.0, y)
sheet.channel(row_top + 1.0)

sheet.finish(PORTS, sys.argv[1])
