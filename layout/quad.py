import os
import sys

import pya

# klayout -r sets __file__ to the path as given on its command line, relative to the folder it was run in
here = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(here)
sys.path.insert(0, here)
sys.path.insert(0, root)

try:
    from guard import ACTIV_WIDTH, guard_ring
    from trodequad.sizes import SizesError, read_sizes
except ImportError as error:
    sys.stderr.write(f"quad.py: {error}\n")
    sys.exit(1)

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "psd": (14, 0),
    "metal1": (8, 0),
    "metal1_pin": (8, 2),
    "metal1_text": (8, 25),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3_pin": (30, 2),
    "metal3_text": (30, 25),
}

# wiring in um
DEVICE_GAP = 0.6
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
VIA_SIZE = 0.19
RISER_WIDTH = 0.29
DRAIN_CLEARANCE = 0.6
GATE_CLEARANCE = 1.05
TRUNK_OFFSET = 1.2
RING_CLEARANCE = 1.0

# gate contact on a poly extension past the channel end
PAD_POLY = 0.42
PAD_CONT_NEAR = 0.34
CONT_SIZE = 0.16
PAD_METAL_HALF = 0.13

NETS = {
    ("m1", "a"): ("inp", "xa"),
    ("m1", "b"): ("inn", "xb"),
    ("m2", "a"): ("inn", "xa"),
    ("m2", "b"): ("inp", "xb"),
}


def row_pattern(kind, units, flipped=False):
    """Unit order of a row: M1 as abba blocks, the two M2 rows as ab and ba repeats."""
    if kind == "m1":
        roles = ["a", "b", "b", "a"] * (units // 2)
    else:
        roles = ["b", "a"] * (units // 2) if flipped else ["a", "b"] * (units // 2)
    return ["dummy"] + roles + ["dummy"]


def placement(sizes):
    """Rows and channels from the top down: (kind, gate side, roles) or (channel, nets)."""
    # a channel between two rows gives each row its own pair of tracks, so that the risers
    # of the two rows never run side by side, wherever their units fall
    return [
        ("channel", ["inn", "inp"]),
        ("row", "m2", "up", row_pattern("m2", sizes.m2.units)),
        ("channel", ["vss", "xa", "xb", "xa", "xb", "vss"]),
        ("row", "m1", "down", row_pattern("m1", sizes.m1.units)),
        ("channel", ["inp", "inn", "inn", "inp"]),
        ("row", "m2", "up", row_pattern("m2", sizes.m2.units, flipped=True)),
        # the vss below the last drain pair gives xb the vss neighbour that xa has above it,
        # so that the two drains see the same wiring capacitance to vss
        ("channel", ["vss", "xa", "xb", "vss"]),
    ]


def box(x0, y0, x1, y1):
    return pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def square(x, y, size):
    return pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Quad:
    def __init__(self, sizes):
        self.sizes = sizes
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(sizes.cell)
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.devices = {}
        self.units = []
        self.tracks = []

    def shapes(self, name):
        return self.top.shapes(self.layers[name])

    # device cells

    def device(self, kind):
        if kind not in self.devices:
            size = getattr(self.sizes, kind)
            width = f"{size.finger_um:.6g}u"
            cell = self.layout.create_cell("nmos", "SG13_dev", {
                "w": width, "ws": width, "l": f"{size.l_um:.6g}u", "ng": "1",
            })
            if cell is None:
                raise RuntimeError("the SG13_dev library has no nmos PCell; is KLAYOUT_PATH set to the kit?")
            strips = sorted(
                (shape.dbbox() for shape in cell.shapes(self.layers["metal1"]).each()),
                key=lambda strip: strip.left,
            )
            activ = cell.dbbox_per_layer(self.layers["activ"])
            poly = cell.dbbox_per_layer(self.layers["gatpoly"])
            if len(strips) != 2:
                raise RuntimeError(f"nmos PCell for {kind} drew {len(strips)} Metal1 strips, expected 2")
            self.devices[kind] = (cell, activ, poly, strips[0], strips[1])
        return self.devices[kind]

    # rows and channels

    def build(self):
        items = placement(self.sizes)
        row_widths = []
        for item in items:
            if item[0] == "row":
                _, activ, _, _, _ = self.device(item[1])
                row_widths.append(len(item[3]) * (activ.width() + DEVICE_GAP) - DEVICE_GAP)
        self.half_width = max(row_widths) / 2

        y = 0.0
        previous = None
        for item in items:
            if item[0] == "channel":
                if previous is not None:
                    y -= GATE_CLEARANCE if previous == "down" else DRAIN_CLEARANCE
                for net in item[1]:
                    self.tracks.append((net, y))
                    y -= TRACK_PITCH
                y += TRACK_PITCH
                previous = "channel"
            else:
                _, kind, gate_side, roles = item
                y -= GATE_CLEARANCE if gate_side == "up" else DRAIN_CLEARANCE
                y = self.place_row(kind, gate_side, roles, y)
                previous = gate_side

        for unit in self.units:
            self.wire_unit(unit)
        self.draw_tracks_and_trunks()
        self.draw_ring()
        return self.top

    def place_row(self, kind, gate_side, roles, top):
        cell, activ, _, _, _ = self.device(kind)
        pitch = activ.width() + DEVICE_GAP
        left = -(len(roles) * pitch - DEVICE_GAP) / 2
        bottom = top - activ.height()
        for index, role in enumerate(roles):
            x = left + index * pitch - activ.left
            y = bottom - activ.bottom
            self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
            self.units.append((kind, role, gate_side, x, y))
        return bottom

    # unit wiring

    def nearest_track(self, net, y, side):
        candidates = [track_y for name, track_y in self.tracks if name == net]
        if side == "up":
            candidates = [track_y for track_y in candidates if track_y > y]
            return min(candidates, default=None)
        candidates = [track_y for track_y in candidates if track_y < y]
        return max(candidates, default=None)

    def riser(self, net, x, start, side):
        track = self.nearest_track(net, start, side)
        if track is None:
            raise RuntimeError(f"no {net} track {side} of y = {start:.3f} um")
        end = track + (RISER_WIDTH / 2 if side == "up" else -RISER_WIDTH / 2)
        self.shapes("metal1").insert(box(x - RISER_WIDTH / 2, start, x + RISER_WIDTH / 2, end))
        self.shapes("via1").insert(square(x, track, VIA_SIZE))

    def wire_unit(self, unit):
        kind, role, gate_side, x, y = unit
        _, activ, poly, source, drain = self.device(kind)
        drain_side = "down" if gate_side == "up" else "up"
        edge_drain = y + (activ.bottom if drain_side == "down" else activ.top)
        edge_gate = y + (activ.top if gate_side == "up" else activ.bottom)
        sign = 1 if gate_side == "up" else -1

        # gate contact
        gate_left, gate_right = x + poly.left, x + poly.right
        centre = (gate_left + gate_right) / 2
        self.shapes("gatpoly").insert(box(gate_left, edge_gate, gate_right, edge_gate + sign * (0.18 + PAD_POLY)))
        near = edge_gate + sign * PAD_CONT_NEAR
        self.shapes("cont").insert(box(centre - CONT_SIZE / 2, near, centre + CONT_SIZE / 2, near + sign * CONT_SIZE))
        pad_near = near - sign * 0.05
        pad_far = near + sign * (CONT_SIZE + 0.05)
        self.shapes("metal1").insert(box(centre - PAD_METAL_HALF, pad_near, centre + PAD_METAL_HALF, pad_far))

        source_x = x + source.center().x
        drain_x = x + drain.center().x
        if role == "dummy":
            # a dummy has gate, source and drain on vss; its gate joins its drain strip locally
            self.shapes("metal1").insert(box(drain_x - 0.08, edge_gate, drain_x + 0.08, pad_far))
            self.shapes("metal1").insert(box(centre - PAD_METAL_HALF, pad_near, drain_x + 0.08, pad_far))
            self.riser("vss", source_x, edge_drain, drain_side)
            self.riser("vss", drain_x, edge_drain, drain_side)
            return

        gate_net, drain_net = NETS[(kind, role)]
        self.riser(gate_net, centre, pad_near, gate_side)
        self.riser("vss", source_x, edge_drain, drain_side)
        self.riser(drain_net, drain_x, edge_drain, drain_side)

    # tracks, trunks and ring

    def draw_tracks_and_trunks(self):
        edge = self.half_width + 0.5
        trunks = {
            "inp": -(self.half_width + TRUNK_OFFSET),
            "inn": -(self.half_width + TRUNK_OFFSET + TRACK_PITCH),
            "xa": self.half_width + TRUNK_OFFSET,
            "xb": self.half_width + TRUNK_OFFSET + TRACK_PITCH,
        }
        self.ring_inner = box(
            trunks["inn"] - TRACK_WIDTH / 2 - RING_CLEARANCE,
            min(y for _, y in self.tracks) - TRACK_WIDTH / 2 - RING_CLEARANCE,
            trunks["xb"] + TRACK_WIDTH / 2 + RING_CLEARANCE,
            max(y for _, y in self.tracks) + TRACK_WIDTH / 2 + RING_CLEARANCE,
        )

        half = TRACK_WIDTH / 2
        for net, y in self.tracks:
            if net == "vss":
                left, right = self.ring_inner.left - ACTIV_WIDTH, self.ring_inner.right + ACTIV_WIDTH
                self.shapes("via1").insert(square(self.ring_inner.left - ACTIV_WIDTH / 2, y, VIA_SIZE))
                self.shapes("via1").insert(square(self.ring_inner.right + ACTIV_WIDTH / 2, y, VIA_SIZE))
            elif net in ("inp", "inn"):
                left, right = trunks[net] - half, edge
            else:
                left, right = -edge, trunks[net] + half
            self.shapes("metal2").insert(box(left, y - half, right, y + half))

        for net, x in trunks.items():
            levels = [y for name, y in self.tracks if name == net]
            trunk = box(x - half, min(levels) - half, x + half, max(levels) + half)
            self.shapes("metal3").insert(trunk)
            self.shapes("metal3_pin").insert(trunk)
            self.shapes("metal3_text").insert(pya.DText(net, pya.DTrans(trunk.center().x, trunk.center().y)))
            for y in levels:
                self.shapes("via2").insert(square(x, y, VIA_SIZE))

    def draw_ring(self):
        outer = guard_ring(self.top, self.layers, self.ring_inner)
        label = box(outer.left, self.ring_inner.bottom, self.ring_inner.left, self.ring_inner.top)
        self.shapes("metal1_pin").insert(label)
        self.shapes("metal1_text").insert(pya.DText("vss", pya.DTrans(label.center().x, label.center().y)))


def main():
    sizes_path = globals().get("sizes") or os.path.join(root, "design", "tq_integrator.sizes.toml")
    out = globals().get("out") or os.path.join(root, "build", "gds", "tq_quad.gds")
    try:
        sizes = read_sizes(sizes_path)
    except SizesError as error:
        sys.stderr.write(f"quad.py: {error}\n")
        sys.exit(1)
    quad = Quad(sizes)
    top = quad.build()
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    quad.layout.write(out)
    area = top.dbbox().width() * top.dbbox().height()
    print(f"wrote {out}: {top.name} {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, {area:.0f} um2")


try:
    main()
except Exception as error:
    sys.stderr.write(f"quad.py: {error}\n")
    sys.exit(1)
