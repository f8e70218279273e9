# Drawing on SG13G2

import os
import statistics
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
          "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
          "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "ThickGateOx": (44, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

GRID = 0.005
CUT = 0.19          # Via1 to Via4
PAD = 0.29          # landing pad along a wire: the cut and two 0.05 end caps
AREA = 0.144        # least area of Metal2 to Metal5
WIRE = 0.29         # stubs on Metal2, tracks on Metal3, spines on Metal4, as wide as a pad
PITCH = 1.0         # between tracks and between spines, against coupling between nets
GAP = 0.7           # between devices in a row, so that pSD edges stay 0.31 apart
MARGIN = 0.45       # from a channel's edge to its nearest track


def snap(value):
    return round(value / GRID) * GRID


def microns(value):
    return f"{value:.4g}u"


class Device:
    """A placed device: its extent and its terminals, each (net, x, y) where a Metal2 stub starts.
    Stubs of the terminals below run down to the channel under the row, those above run up."""

    def __init__(self, name, bbox, below, above=(), blocks_metal4=False):
        self.name, self.bbox, self.below, self.above = name, bbox, list(below), list(above)
        self.blocks_metal4 = blocks_metal4


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.target = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*number) for layer, number in LAYERS.items()}

    # Draw shapes
    def box(self, layer, x1, y1, x2, y2):
        self.target.shapes(self.index[layer]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, x1, y1, x2, y2, width=WIRE):
        """A straight wire between two via centres, with end caps over both."""
        end = PAD / 2
        if x1 == x2:
            self.box(layer, x1 - width / 2, min(y1, y2) - end, x1 + width / 2, max(y1, y2) + end)
        else:
            self.box(layer, min(x1, x2) - end, y1 - width / 2, max(x1, x2) + end, y1 + width / 2)

    def via(self, x, y, bottom, top):
        """Cuts from one metal to another. Pads between them have the least area."""
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high):
            self.square(CUTS[level], x, y, 0.42 if CUTS[level] == "TopVia1" else CUT)
        for level in range(low, high + 1):
            metal = METALS[level]
            if metal == "TopMetal1":
                size = 1.64
            elif metal == "Metal5" and top == "TopMetal1":
                size = 0.62
            elif metal == "Metal1":
                size = 0.3
            elif level in (low, high):
                size = PAD
            else:
                size = snap(AREA ** 0.5 + GRID)
            self.square(metal, x, y, size)

    def label(self, layer, x, y, text):
        number, _ = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def place(self, cell, x, y, into=None):
        (into or self.target).insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))

    def boxes(self, cell, layer):
        return sorted({(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
                       for b in (s.dbbox() for s in cell.each_shape(self.index[layer]) if not s.is_text())})

    # Place devices
    def mos(self, name, model, w, l, ng, nets, x, y):
        """A MOS with its active's lower left corner at (x, y), nets holding d, g and s.
        Its gates join in a poly bar above the active. Strips alternate s, d, s from the left."""
        kind = ("pmos" if "pmos" in model else "nmos") + ("HV" if "_hv_" in model else "")
        cell = self.layout.create_cell(kind, "SG13_dev", {"w": microns(w), "l": microns(l), "ng": ng})
        active = cell.dbbox_per_layer(self.index["Activ"])
        core = active + cell.dbbox_per_layer(self.index["GatPoly"])
        dx = x - core.left
        self.place(cell, dx, y)
        top = y + active.top
        polys = self.boxes(cell, "GatPoly")

        # Join the gates and contact them in the middle; a narrow finger's poly ends below the heads of its active
        centre = snap((polys[0][0] + polys[-1][2]) / 2 + dx)
        gate_y = top + 0.35
        bar = min(top + 0.15, y + polys[0][3] - 0.03)
        self.box("GatPoly", min(polys[0][0] + dx, centre - 0.15), bar, max(polys[-1][2] + dx, centre + 0.15), top + 0.55)
        self.square("Cont", centre, gate_y, 0.16)
        self.square("Metal1", centre, gate_y, 0.3)
        self.square("Via1", centre, gate_y, CUT)

        # Take each strip up to Metal2 at its foot
        below = []
        strips = sorted({(left + right) / 2 for left, _, right, _ in self.boxes(cell, "Metal1")})
        for order, strip in enumerate(strips):
            sx = snap(strip + dx)
            self.box("Metal1", sx - PAD / 2, y - 0.02, sx + PAD / 2, y + 0.3)
            self.square("Via1", sx, y + 0.15, CUT)
            below.append((nets["s" if order % 2 == 0 else "d"], sx, y + 0.15))
        return Device(name, db.DBox(x, y, x + core.width(), top + 0.55), below, [(nets["g"], centre, gate_y)])

    def tap(self, name, net, well, x, y):
        """A 1 um substrate or well tie, taken up to Metal2 at its centre."""
        self.place(self.layout.create_cell("ntap1" if well else "ptap1", "SG13_dev", {"w": "1u", "l": "1u"}), x, y)
        self.square("Via1", x + 0.5, y + 0.5, CUT)
        return Device(name, db.DBox(x, y, x + 1, y + 1), [(net, x + 0.5, y + 0.5)])

    def rhigh(self, name, w, l, bends, nets, x, y):
        """A serpentine rhigh, nets holding its two ends. An end contact at the bottom is taken down
        to the channel under the row, one at the top up to the channel over it."""
        cell = self.layout.create_cell("rhigh", "SG13_dev", {"w": microns(w), "l": microns(l), "b": int(bends)})
        extent = cell.dbbox()
        dx, dy = x - extent.left, y - extent.bottom
        self.place(cell, dx, dy)
        middle = extent.center().y
        below, above = [], []
        for net, (left, bottom, right, top) in zip(nets, self.boxes(cell, "Metal1")):
            cx, cy = snap((left + right) / 2 + dx), snap((bottom + top) / 2 + dy)
            self.square("Via1", cx, cy, CUT)
            (below if cy < middle + dy else above).append((net, cx, cy))
        return Device(name, db.DBox(x, y, x + extent.width(), y + extent.height()), below, above)

    def cmim(self, name, w, l, nets, x, y):
        """A MIM, nets holding plus (top plate) and minus. The bottom plate goes down through a Metal5 tab
        at its lower left corner, the top plate through a TopMetal1 tab to a stack on its right."""
        plate_x, plate_y = x + 0.6, y + 1.2
        self.place(self.layout.create_cell("cmim", "SG13_dev", {"w": microns(w), "l": microns(l)}), plate_x, plate_y)
        minus_x, minus_y = plate_x + 0.3, y + 0.3
        self.box("Metal5", minus_x - 0.3, minus_y - 0.3, minus_x + 0.3, plate_y)
        self.via(minus_x, minus_y, "Metal2", "Metal5")
        plus_x, plus_y = plate_x + w + 0.6 + 0.25 + 0.31, snap(plate_y + l / 2)
        self.box("TopMetal1", plate_x + w - 2.0, plus_y - 0.82, plus_x, plus_y + 0.82)
        self.via(plus_x, plus_y, "Metal2", "TopMetal1")
        bbox = db.DBox(x, y, plus_x + 0.82, plate_y + l + 0.6)
        return Device(name, bbox, [(nets["plus"], plus_x, plus_y), (nets["minus"], minus_x, minus_y)], blocks_metal4=True)

    # Place rows
    def row(self, name, entries, well, tie=None, thick=False):
        """Draw a row into its own cell, left to right, each entry a function (drawing, x) -> Device.
        A tie names the net of a tap strip drawn along the top of the row's transistors, and a thick
        row gets one ThickGateOx region over all of them."""
        # Prefix the row's cell name, because a row named like a PCell (nmos, pmos) merges with it in the GDS
        self.target = self.layout.create_cell("row_" + name)
        devices, x = [], 0.0
        for entry in entries:
            device = entry(self, x)
            devices.append(device)
            x = snap(device.bbox.right + GAP)
        inside = [d.bbox for d in devices if not d.blocks_metal4]
        left, right = min(b.left for b in inside), max(b.right for b in inside)
        top = max(b.top for b in inside)
        well_top, oxide_top, reach = top - 0.55 + 0.31, top + 0.3, 1.0 if tie else 0.0
        if tie:
            strip = self.strip(tie, well, left, right, snap(top + 0.4), devices)
            well_top, oxide_top = strip.bbox.top + 0.31, strip.bbox.top + 0.62
            devices.append(strip)
        if thick:
            self.box("ThickGateOx", left - reach - 0.62, -0.62, right + reach + 0.62, oxide_top)
        if well:
            self.box("NWell", left - reach - 0.31, -0.31, right + reach + 0.31, well_top)
        row, self.target = Row(name, self.target, devices), self.top
        return row

    def strip(self, net, well, left, right, y, devices):
        """A tap strip over a row and a micron past its ends, taken up to Metal2 beyond both ends
        and in the gaps between devices, clear of the gate stubs at the devices' centres."""
        # An NWell tie narrower than 1 um leaves its nBuLay too narrow (NBL.a)
        height = 1.0 if well else 0.4
        self.place(self.layout.create_cell("ntap1" if well else "ptap1", "SG13_dev",
                                           {"w": microns(snap(right - left + 2.0)), "l": microns(height)}), left - 1.0, y)
        gaps = [(a.bbox.right + b.bbox.left) / 2 for a, b in zip(devices, devices[1:]) if left < a.bbox.right < right]
        above = []
        for spot in [left - 0.6, *gaps, right + 0.6]:
            spot = snap(spot)
            if not above or spot - above[-1][1] > 6.0 or spot == snap(right + 0.6):
                self.square("Via1", spot, y + height / 2, CUT)
                above.append((net, spot, y + height / 2))
        return Device("tie", db.DBox(left - 1.0, y, right + 1.0, y + height), [], above)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)

    def finish(self, path, rows, height, things):
        """Write the GDS and report the cell's size."""
        self.write(path)
        width = max(row.width for row in rows)
        count = sum(len(row.devices) for row in rows)
        name = self.top.name
        print(f"{name}: {count} {things}, {width:.2f} x {height:.2f} um, written to {path}")


class Row:
    def __init__(self, name, cell, devices):
        self.name, self.cell, self.devices, self.x, self.y = name, cell, devices, 0.0, 0.0
        self.height = max(d.bbox.top for d in devices)
        self.width = max(d.bbox.right for d in devices)


def stack(drawing, rows, ports, pairs=(), apart=(), reach=None, keep_out=()):
    """Stack the rows with a channel of Metal3 tracks under and over each, join every net's
    terminals in a channel on one track, and join a net's tracks in several channels on a Metal4 spine.
    The two nets of a pair get tracks of one length. Neither a pair's nor two nets kept apart have
    neighbouring tracks or spines. reach maps a channel to (net, x) points that a net's track there
    must reach, with no stub; no spine stands in a keep_out range. drawing.track_y keeps the height
    of every track by (channel, net)."""
    reach = reach or {}
    partners = {}
    for a, b in [*pairs, *apart]:
        partners.setdefault(a, set()).add(b)
        partners.setdefault(b, set()).add(a)

    # Centre the rows and gather terminals by channel: under row 0, over row 0, under row 1 ...
    channels, width = [], max(row.width for row in rows)
    for row in rows:
        row.x = snap((width - row.width) / 2)
        for side in ("below", "above"):
            terminals = {}
            for device in row.devices:
                for net, x, y in getattr(device, side):
                    terminals.setdefault(net, []).append((x + row.x, y))
            channels.append(terminals)
    for k, points in reach.items():
        for net, _ in points:
            channels[k].setdefault(net, [])

    # Give each net that several channels hold a spine column near its terminals
    blocked = [(row.x + d.bbox.left - PITCH, row.x + d.bbox.right + PITCH) for row in rows for d in row.devices if d.blocks_metal4]
    blocked += list(keep_out)
    spines, taken = {}, []
    for net in sorted({n for c in channels for n in c}):
        used = [k for k, c in enumerate(channels) if net in c]
        if len(used) < 2:
            continue
        wanted = statistics.median(x for k in used for x, _ in channels[k][net])
        span = (used[0], used[-1])
        for step in range(400):
            x = snap(round(wanted / PITCH) * PITCH + (step + 1) // 2 * PITCH * (1 if step % 2 else -1))
            clash = any(abs(x - other) < (2 if name in partners.get(net, ()) else 1) * PITCH and a <= span[1] and span[0] <= b
                        for name, other, a, b in taken)
            if not clash and not any(left < x < right for left, right in blocked):
                break
        spines[net] = x
        taken.append((net, x, *span))

    # Pack each channel's tracks left edge first, from the row outwards, pairs at equal length and a track
    # apart. Nets of pairs go first, so that they get the tracks nearest the row and the shortest stubs.
    tracks = []
    for k, terminals in enumerate(channels):
        spans = {}
        for net, points in terminals.items():
            xs = [x for x, _ in points] + [x for name, x in reach.get(k, ()) if name == net]
            xs.append(spines.get(net, xs[0]))
            spans[net] = (min(xs), max(max(xs), min(xs) + 0.3))
        for a, b in pairs:
            if a in spans and b in spans:
                spans[a] = spans[b] = (min(spans[a][0], spans[b][0]), max(spans[a][1], spans[b][1]))
        lanes, assigned = [], {}

        def fits(k, net, left, right):
            if k < len(lanes) and any(left - PAD - 0.24 < end and start < right + PAD + 0.24 for _, start, end in lanes[k]):
                return False
            near = [item for lane in lanes[max(k - 1, 0):k + 2] for item in lane]
            return not any(name in partners.get(net, ()) and left < end and start < right for name, start, end in near)

        for net, (left, right) in sorted(spans.items(), key=lambda item: (item[0] not in partners, item[1])):
            track = next(k for k in range(len(lanes) + 2) if fits(k, net, left, right))
            lanes += [[] for _ in range(track + 1 - len(lanes))]
            lanes[track].append((net, left, right))
            assigned[net] = track
        tracks.append((assigned, spans, max(len(lanes), 1)))

    # Set each row's height and draw the tracks and stubs
    y, levels = 0.0, {}
    drawing.track_y = {}
    for number, row in enumerate(rows):
        for side in ("below", "above"):
            k = 2 * number + (side == "above")
            assigned, spans, count = tracks[k]
            if side == "above":
                base = y
            else:
                base, row.y = y, y + 2 * MARGIN + (count - 1) * PITCH
            for net, track in assigned.items():
                track_y = base + MARGIN + (track if side == "above" else count - 1 - track) * PITCH
                levels.setdefault(net, []).append(track_y)
                drawing.track_y[(k, net)] = track_y
                drawing.wire("Metal3", spans[net][0], track_y, spans[net][1], track_y)
                for x, stub_y in channels[k][net]:
                    drawing.wire("Metal2", x, stub_y + row.y, x, track_y)
                    drawing.via(x, track_y, "Metal2", "Metal3")
                if net in spines:
                    drawing.via(spines[net], track_y, "Metal3", "Metal4")
            if side == "below":
                y = row.y + row.height
                drawing.place(row.cell, row.x, row.y)
            else:
                y = base + 2 * MARGIN + (count - 1) * PITCH

    # Draw the spines and label the ports
    for net, x in spines.items():
        drawing.wire("Metal4", x, min(levels[net]), x, max(levels[net]))
    for net in ports:
        if net in spines:
            drawing.label("Metal4", spines[net], statistics.mean(levels[net]), net)
        else:
            k = next(k for k, c in enumerate(channels) if net in c)
            drawing.label("Metal3", statistics.mean(tracks[k][1][net]), levels[net][0], net)
    return y
