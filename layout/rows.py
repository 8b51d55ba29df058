# Steps that the block layouts share: IHP PCells placed in rows, each terminal a via stack up to a
# Metal3 stub, one Metal4 track per net in a channel above each row, Metal3 risers at the left.
import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
          "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0)}
LABEL = (30, 25)
# Mn.b (0.21 um) between the 0.38 um Metal2 pads of neighbouring stubs
STUB_PITCH = 0.6
# Mn.b (0.21 um) between 0.2 um Metal4 tracks, with 0.09 um to spare
TRACK_PITCH = 0.5
# LU.a: an n-well tap within 20 um of every p+ Activ
TAP_PITCH = 20.0
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    """One block's top cell. nets: the nets in track order, those named in first leading."""

    def __init__(self, name, first, terminals, spaced=(), local=()):
        """local: nets whose stubs all lie in one channel; their track runs between their own stubs and
        has no riser, which keeps the capacitance of the nodes inside a stack small."""
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*number) for layer, number in LAYERS.items()}
        self.stubs = []
        self.tracks = {}
        self.spaced = set(spaced)
        self.local = set(local)
        # local nets take the outermost tracks of each channel, beside each other and not beside the
        # long tracks of the other nets
        named = {net for nets in terminals for net in nets.split()} - set(first)
        self.nets = list(first) + sorted(named - self.local) + sorted(named & self.local)
        self.riser, slot = {}, 0
        for net in self.nets:
            if net in self.local:
                continue
            slot += net in self.spaced
            self.riser[net] = 1.0 + TRACK_PITCH * slot
            slot += 1 + (net in self.spaced)
        self.left = max(self.riser.values()) + 3.0
        self.drawn_local = set()

    def fail(self, message):
        sys.exit(f"{self.name}.py: {message}")

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
        self.top.shapes(self.index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, pcell, x, y, rotation=0, **params):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None or cell.bbox().empty():
            self.fail(f"PCell {pcell} {params} came back empty")
        trans = db.DCplxTrans(1, rotation, False, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return {layer: sorted((shape.dbbox().transformed(trans) for shape in cell.shapes(self.index[layer]).each()
                               if not shape.is_text()), key=lambda box: (box.left, box.bottom))
                for layer in ("Activ", "GatPoly", "Metal1")}

    def terminal(self, net, x, y, start):
        """A via stack from start up to Metal3 at (x, y); the stub to the net's track is drawn with the row's channel."""
        if net not in self.riser and net not in self.local:
            self.fail(f"net {net} has no riser")
        if start == "Metal1":
            self.square("Metal1", x, y, 0.3)
            self.square("Via1", x, y, 0.19)
            self.square("Metal2", x, y, 0.38)
        if start == "Metal5":
            self.square("Via4", x, y, 0.19)
            self.square("Metal4", x, y, 0.38)
            self.square("Via3", x, y, 0.19)
        else:
            self.square("Via2", x, y, 0.19)
        self.stubs.append((net, x, y))

    def transistor(self, spec, x, y, gate_offset=STUB_PITCH, drain_offset=STUB_PITCH):
        """spec: PCell, "drain gate source body", w, l, ng. The gate's stub is gate_offset right of the
        source's, the drain's at least drain_offset right of the gate's. Returns the right edge, the top
        and the body net."""
        kind, nets, w, l, ng = spec
        drain, gate, source, body = nets.split()
        shapes = self.place(kind, x, y, w=w, l=l, ng=str(ng))
        activ = shapes["Activ"][0]
        for box in shapes["Activ"]:
            activ += box
        strips = [(box.left + box.right) / 2 for box in shapes["Metal1"]]
        gates = shapes["GatPoly"]
        top_y, middle = activ.top, snap((activ.bottom + activ.top) / 2)
        xs = strips[0]
        xg = xs + gate_offset
        xd = max(xg + drain_offset, strips[1])

        # sources to a bar under the Activ
        for strip in strips[0::2]:
            self.rect("Metal1", strip - 0.08, y - 0.6, strip + 0.08, y + 0.1)
        self.rect("Metal1", xs - 0.15, y - 0.62, strips[0::2][-1] + 0.15, y - 0.32)
        self.terminal(source, xs, y - 0.47, "Metal1")

        # gates to a poly bar over the Activ
        self.rect("GatPoly", gates[0].left, top_y + 0.1, gates[-1].right, top_y + 0.62)
        contacts = [box.left + 0.2 for box in gates]
        for contact in contacts:
            self.square("Cont", contact, top_y + 0.41, 0.16)
        self.rect("Metal1", min(contacts + [xg]) - 0.15, top_y + 0.27, max(contacts + [xg]) + 0.15, top_y + 0.55)
        self.terminal(gate, xg, top_y + 0.41, "Metal1")

        # drains to a Metal2 strap across the Activ
        for strip in strips[1::2]:
            self.square("Metal1", strip, middle, 0.3)
            self.square("Via1", strip, middle, 0.19)
        self.rect("Metal2", min(strips[1] - 0.15, xd - 0.6), middle - 0.1, max(strips[1::2][-1], xd) + 0.15,
                  middle + 0.1)
        self.terminal(drain, xd, middle, "Metal2")
        return max(activ.right, xd + 0.2), top_y + 0.62, body

    def taps(self, kind, net, x0, x1, y):
        """Taps every TAP_PITCH from x0 to x1 on one Metal1 rail; the first tap carries the stub."""
        count = int((x1 - x0) // TAP_PITCH) + 1
        step = (x1 - x0) / max(count - 1, 1)
        for k in range(count):
            self.place("ntap1" if kind == "p" else "ptap1", snap(x0 + k * step), y, w="1u", l="1u")
        self.rect("Metal1", x0 + 0.08, y + 0.35, x1 + 0.92, y + 0.65)
        self.terminal(net, x0 + 0.5, y + 0.5, "Metal1")

    def channel(self, y):
        """Tracks for the nets of the stubs drawn since the last channel, and the stubs up to them."""
        nets = sorted({net for net, _, _ in self.stubs}, key=self.nets.index)
        xs = sorted(x for _, x, _ in self.stubs)
        if any(b - a < STUB_PITCH - 1e-6 for a, b in zip(xs, xs[1:])):
            self.fail(f"stubs closer than {STUB_PITCH} um near y = {y:.2f}")
        level, slot, apart = {}, 0, False
        for net in nets:
            # a free track between the local nets and the rest
            if net in self.local and not apart:
                slot += 1
                apart = True
            slot += 1 + (net in self.spaced)
            level[net] = y + TRACK_PITCH * slot
            slot += net in self.spaced
        for net, x, y0 in self.stubs:
            self.rect("Metal3", x - 0.1, y0 - 0.145, x + 0.1, level[net] + 0.145)
            self.square("Via3", x, level[net], 0.19)
        for net in nets:
            xs = [x for name, x, _ in self.stubs if name == net]
            if net in self.local:
                if net in self.drawn_local:
                    self.fail(f"local net {net} has stubs in two channels")
                self.drawn_local.add(net)
                self.rect("Metal4", min(xs) - 0.15, level[net] - 0.1, max(xs) + 0.15, level[net] + 0.1)
                continue
            self.rect("Metal4", self.riser[net] - 0.15, level[net] - 0.1, max(xs) + 0.15, level[net] + 0.1)
            self.square("Via3", self.riser[net], level[net], 0.19)
            self.tracks.setdefault(net, []).append(level[net])
        self.stubs.clear()
        return y + TRACK_PITCH * (slot + 1)

    def mos_row(self, kind, groups, x, y, draw):
        """One row of devices, taps above them, n-wells around the p groups. draw(name, x, y) places one
        device and returns its right edge, its top and its body net."""
        spans, tops = [], []
        for net, names in groups:
            start = x
            x += 2.5
            for name in names:
                right, top_y, body = draw(name, x, y)
                if body != (net if kind == "p" else "vss"):
                    self.fail(f"{name} has its body on {body}, not on {net}")
                tops.append(top_y)
                x = right + 1.0
            spans.append((net, start, x - 0.38))
            x += 2.5
        tap_y = max(tops) + 1.0
        for net, start, end in spans:
            self.taps(kind, net, start + 1.24, end - 2.24, tap_y)
            if kind == "p":
                self.rect("NWell", start, y - 0.62, end, tap_y + 2.24)
        return x, tap_y + 2.24

    def capacitor(self, upper, lower, side, x, y):
        """A square MIM: the bottom plate out through a Metal5 tab on the left, the top plate through TopMetal1
        over the upper edge down to a Metal5 island. Returns the right edge and the top."""
        size = f"{side}u"
        self.place("cmim", x, y, w=size, l=size)
        self.rect("Metal5", x - 1.6, y + side / 2 - 0.3, x - 0.5, y + side / 2 + 0.3)
        self.terminal(lower, x - 1.3, y + side / 2, "Metal5")
        # TM1.a: the strap is 1.64 um wide; on a plate narrower than that it covers the whole plate
        centre = x + side / 2
        self.rect("TopMetal1", centre - 0.82, y + (side / 2 if side > 2.3 else 0.33), centre + 0.82, y + side + 2.6)
        self.rect("Metal5", centre - 0.4, y + side + 1.3, centre + 0.4, y + side + 2.2)
        self.square("TopVia1", centre, y + side + 1.85, 0.42)
        self.terminal(upper, centre, y + side + 1.45, "Metal5")
        return x + side + 0.6, y + side + 2.6

    def finish(self, ports, path):
        """Risers from each net's lowest track to its highest, port labels at the foot, and the GDS."""
        for net, levels in self.tracks.items():
            low, high = min(levels), max(max(levels), min(levels) + 0.6)
            self.rect("Metal3", self.riser[net] - 0.1, low - 0.145, self.riser[net] + 0.1, high + 0.145)
            if net in ports:
                self.top.shapes(self.layout.layer(*LABEL)).insert(db.DText(net, self.riser[net], low))
        missing = set(ports) - set(self.tracks)
        if missing:
            self.fail(f"no track for {sorted(missing)}")
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"{self.name}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
