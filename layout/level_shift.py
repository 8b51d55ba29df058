# level_shift layout: one cell for the four shifters of the channel. The two cross-coupled halves sit
# mirrored about the input inverter, each pull-down under its own pull-up, every device in one
# orientation.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import Sheet  # noqa: E402

PORTS = "a y y_b vddd vdda vss".split()

# transistors as in circuits/level_shift.spice: PCell, "drain gate source body", w, l, ng
MOS = {
    "XMinp": ("pmosHV", "a_b a vddd vddd", "2u", "0.45u", 1),
    "XMinn": ("nmosHV", "a_b a vss vss", "1u", "0.45u", 1),
    "XMpd1": ("nmosHV", "shift_b a vss vss", "4u", "0.45u", 2),
    "XMpd2": ("nmosHV", "shift a_b vss vss", "4u", "0.45u", 2),
    "XMpu1": ("pmosHV", "shift_b shift vdda vdda", "0.5u", "1u", 1),
    "XMpu2": ("pmosHV", "shift shift_b vdda vdda", "0.5u", "1u", 1),
    "XMyp": ("pmosHV", "y shift_b vdda vdda", "4u", "0.45u", 2),
    "XMyn": ("nmosHV", "y shift_b vss vss", "2u", "0.45u", 1),
    "XMybp": ("pmosHV", "y_b shift vdda vdda", "4u", "0.45u", 2),
    "XMybn": ("nmosHV", "y_b shift vss vss", "2u", "0.45u", 1),
}

# rows from the bottom: the half that drives y at the left, the half that drives y_b mirrored at the
# right, the input inverter between them in a well of its own on vddd
ROWS = [
    ("n", [("vss", ["XMyn", "XMpd1", "XMinn", "XMpd2", "XMybn"])]),
    ("p", [("vdda", ["XMyp", "XMpu1"]), ("vddd", ["XMinp"]), ("vdda", ["XMpu2", "XMybp"])]),
]

sheet = Sheet("level_shift", ["vss", "vddd", "vdda"], [entry[1] for entry in MOS.values()])
y, right = 2.0, 0.0
for kind, groups in ROWS:
    end, row_top = sheet.mos_row(kind, groups, sheet.left, y, lambda name, x, y: sheet.transistor(MOS[name], x, y))
    right = max(right, end)
    y = sheet.channel(row_top + 0.5) + 2.5
sheet.rect("ThickGateOx", sheet.left - 1.0, 0.5, right + 1.0, y - 3.0)
sheet.finish(PORTS, sys.argv[1])
