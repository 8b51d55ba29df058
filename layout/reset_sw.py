# reset_sw layout: the input switch, the preset and its slope plate in one n-well on vddi, inside an
# n-tap guard ring on vddi, with a p-tap ring on vss outside the well.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import Sheet  # noqa: E402

PORTS = "in pre_fb reset reset_b vddi vss".split()

# transistors as in circuits/reset_sw.spice: PCell, "drain gate source body", w, l, ng
MOS = {
    # ng = 1 puts one drain of 0.6 um on the input, the smallest junction the switch allows
    "XMsw": ("pmosHV", "in reset_b pre_fb vddi", "0.6u", "0.45u", 1),
    "XMpre": ("pmosHV", "reset in reset vddi", "1u", "17.2u", 1),
    "XMslopehold": ("pmosHV", "slope reset_b pre_fb vddi", "0.3u", "0.4u", 1),
    "XMslopestep": ("pmosHV", "slope reset vddi vddi", "0.3u", "0.4u", 1),
}
# Stub offsets (gate from source, drain from gate) that keep the input's stubs 1.8 um from those of
# reset and reset_b, whose swings would otherwise couple charge into the preset: the preset's gate
# stub at the middle of its 17.2 um gate, the switch's drain stub three pitches from its gate's.
STUBS = {"XMpre": (8.8, 0.6), "XMsw": (0.6, 1.8)}
# MIM: top plate, bottom plate, side
CAPACITORS = {"XCslope": ("in slope", 1.92)}

# The input switch sits next to the slope plate and the preset, so the input's stubs stay short.
ORDER = ["XMslopestep", "XMslopehold", "XMsw", "XCslope", "XMpre"]

# NBL.a: an n-tap's Activ 1.24 um inside the n-well
WELL_MARGIN = 1.24
# NW.f1 (0.62 um): the p-tap ring 1.5 um from the n-well
PTAP_GAP = 1.5
# Act.b (0.21 um) with the taps' and the devices' implant edges between: devices 1.2 um inside the ring
RING_GAP = 1.2
RING = 1.0


def ring(pcell, net, x0, y0, x1, y1, stub_x):
    """A ring of tap bars RING wide whose outer edge is the box; the top bar carries the stub."""
    for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                               (x0, y0 + RING, x0 + RING, y1 - RING), (x1 - RING, y0 + RING, x1, y1 - RING)):
        sheet.place(pcell, bx0, by0, w=f"{bx1 - bx0:.3f}u", l=f"{by1 - by0:.3f}u")
    # Metal1 along the whole ring, over the PCells' own strips
    sheet.rect("Metal1", x0 + 0.08, y0 + 0.08, x1 - 0.08, y0 + RING - 0.08)
    sheet.rect("Metal1", x0 + 0.08, y1 - RING + 0.08, x1 - 0.08, y1 - 0.08)
    sheet.rect("Metal1", x0 + 0.08, y0 + 0.08, x0 + RING - 0.08, y1 - 0.08)
    sheet.rect("Metal1", x1 - RING + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08)
    sheet.terminal(net, stub_x, y1 - RING / 2, "Metal1")


TERMINALS = [entry[1] for entry in MOS.values()] + [entry[0] for entry in CAPACITORS.values()]
# the input between vss and vddi, in the risers and the channel, as in csa_core
sheet = Sheet("reset_sw", ["vss", "in", "vddi", "pre_fb"], TERMINALS + ["vss vddi"], {"in"})

ptap_x0 = sheet.left
well_x0 = ptap_x0 + RING + PTAP_GAP
ring_x0 = well_x0 + WELL_MARGIN
y0 = 2.0
well_y0 = y0 + RING + PTAP_GAP
ring_y0 = well_y0 + WELL_MARGIN

x, y = ring_x0 + RING + RING_GAP, ring_y0 + RING + RING_GAP
tops = []
for name in ORDER:
    if name in CAPACITORS:
        upper, lower, side = *CAPACITORS[name][0].split(), CAPACITORS[name][1]
        right, top_y = sheet.capacitor(upper, lower, side, x + 2.2, y + 1.0)
    else:
        right, top_y, body = sheet.transistor(MOS[name], x, y, *STUBS.get(name, ()))
        if body != "vddi":
            sheet.fail(f"{name} has its body on {body}, not on vddi")
    tops.append(top_y)
    x = right + 1.0
ring_x1 = x + RING_GAP - 1.0 + RING
ring_y1 = max(tops) + RING_GAP + RING
ring("ntap1", "vddi", ring_x0, ring_y0, ring_x1, ring_y1, ring_x0 + 0.5)
well_x1, well_y1 = ring_x1 + WELL_MARGIN, ring_y1 + WELL_MARGIN
sheet.rect("NWell", well_x0, well_y0, well_x1, well_y1)
ptap_x1, ptap_y1 = well_x1 + PTAP_GAP + RING, well_y1 + PTAP_GAP + RING
ring("ptap1", "vss", ptap_x0, y0, ptap_x1, ptap_y1, ptap_x0 + 0.5)
sheet.rect("ThickGateOx", well_x0, well_y0, well_x1, well_y1)
sheet.channel(ptap_y1 + 0.5)
sheet.finish(PORTS, sys.argv[1])
