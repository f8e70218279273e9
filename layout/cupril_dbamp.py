# Sign detector pair layout

import sys
from pathlib import Path

import klayout.db as db

import sg13g2

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells/cupril_dbamp.spice"
PORTS = ["vref", "re", "pre", "pre_b", "clear", "s1", "s2", "vdd", "vss"]

# Rows of one half from the bottom, outer end first. Each detector is two halves, the RE half the
# mirror image of the reference half about the detector's axis, so that the two inverter outputs,
# latch nodes and hold nodes see the same wiring.
ROWS = [("latch_nmos", "vss", ["tap", "xhn_clear", "xhn_in", "xhn_fb", "tap", "xcn", "xclr_o", "xclr_m", "tap"]),
        ("latch_pmos", "vdd", ["tap", "xhp_clear", "xhp_in", "xhp_fb", "tap", "xin", "xcp", "xlimit", "tap"]),
        ("nmos", "vss", ["tap", ("xn", 2), "tap", "xrst", "xclear", "xfeedn", "tap"]),
        ("pmos", "vdd", ["xres", "tap", ("xp", 2), "xfeedp", "xcharge", "tap"])]

# Nets of a half by role. The same roles in every half give every half the same routing.
SHARED = ["sp", "sn", "a", "b", "lt", "pre", "pre_b", "vdd", "vss"]
APART = [("o", "o_other"), ("o", "in"), ("o_other", "in"), ("x", "o"), ("x", "o_other"), ("x", "m")]

# Joins at the axis: shared nets meet there, and each cross-coupled pair crosses over
CROSSING_CHANNEL = 1
# Each crossing: its two nets, its distance from the axis, and the heights of its two Metal5 pieces
# from the second net's track. The hold nets' pieces stand a full pitch off the latch nets' pieces.
CROSSINGS = [("o", "o_other", 1.0, (0.25, -0.25)), ("out", "out_other", 3.0, (0.5, 1.0))]
AXIS_GAP = 6.0

# Spines along the outer edge of each half, at these distances outside it
OUTER = {"clear": 1.5, "vss": 2.5, "vdd": 3.5, "pre": 4.5, "pre_b": 5.5, "rst": 6.5, "in": 7.5, "out": 8.5}
OUTER_NETS = ["vss", "vdd", "pre", "pre_b", "rst", "in", "out", "g5"]
GAP = 3.0
# The input filter's MIM ends this far outside its input's spine, so that its bottom plate clears the
# stack from that spine up to the top plate
FILTER_CLEARANCE = 1.16


# Read the schematic's devices
def read(path):
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            sizes = {key: float(value.rstrip("u")) for key, value in (word.split("=") for word in words if "=" in word)}
            devices[words[0]] = (nets[:-1], nets[-1], sizes)
    return devices


DEVICES = read(SCHEMATIC)


def roles(detector, side):
    """Schematic net of each role in one half."""
    other = "re" if side == "ref" else "ref"
    suffix = f"_{side}_{detector}"
    names = {"x": "x" + suffix, "m": "m" + suffix, "o": "o" + suffix, "o_other": f"o_{other}_{detector}",
             "u0": "u0" + suffix, "u1": "u1" + suffix, "in": "vref" if side == "ref" else "re", "rst": "vref"}
    names.update({net: f"{net}_{detector}" for net in ["sp", "sn", "a", "b", "lt"]})
    names.update({net: net for net in ["pre", "pre_b", "vdd", "vss"]})
    names["g5"] = DEVICES["xhp_clear" + suffix][0][1]
    out = DEVICES["xhn_in" + suffix][0][0]
    out_other = DEVICES["xhn_fb" + suffix][0][1]
    names.update({"out": out, "out_other": out_other})
    return names


def widths(total, parts):
    """Split a width into parts on the 5 nm grid that add up exactly."""
    part = sg13g2.snap(total / parts - sg13g2.GRID / 2)
    return [part] * (parts - 1) + [sg13g2.snap(total - part * (parts - 1))]


# Make row entries of one half, with its nets named by role
def entries(names, detector, side, rail):
    # The reference side's reset source and inverter input are one net, and so are the RE side's
    # clear gate and VSS; keep the roles apart
    role = {net: name for name, net in roles(detector, side).items() if name not in ("rst", "g5")}
    made = []
    for name in names:
        if name == "tap":
            made.append(lambda drawing, x: drawing.tap("tap", rail, rail == "vdd", x, 0))
            continue
        name, parts = name if isinstance(name, tuple) else (name, 1)
        device = f"{name}_{side}_{detector}"
        nets, model, sizes = DEVICES[device]
        if model == "cap_cmim":
            plus, minus = (role[net] for net in nets)
            made.append(lambda drawing, x, d=device, s=sizes, p=plus, m=minus:
                        drawing.cmim(d, s["w"], s["l"], {"plus": p, "minus": m}, x, 0))
            continue
        d, g, s, body = nets
        assert body == rail, f"{device}: body {body} is not on the row's rail {rail}"
        terminals = {"d": role[d], "g": role.get(g), "s": role.get(s)}
        if name == "xrst":
            terminals["s"] = "rst"
        if name in ("xhp_clear", "xhn_clear"):
            terminals["g"] = "g5"
        for part, w in enumerate(widths(sizes["w"], parts)):
            made.append(lambda drawing, x, d=device, m=model, w=w, s=sizes, t=terminals:
                        drawing.mos(d, m, w, s["l"], int(s.get("ng", 1)), t, x, 0))
    return made


def half(drawing, detector, side):
    """Draw one half into its own cell with the rows, not yet routed."""
    cell = drawing.layout.create_cell(f"half_{side}_{detector}")
    drawing.top = cell
    rows = []
    for name, rail, names in ROWS:
        row = drawing.row(f"{name}_{side}_{detector}", entries(names, detector, side, rail), well=rail == "vdd")
        row.kind = name
        rows.append(row)
    return cell, rows


def reach_points(rows, width):
    """Points that the routing of a half must reach: the axis, the crossings and the outer spines."""
    axis = width + AXIS_GAP
    present = {}
    for number, row in enumerate(rows):
        for side in ("below", "above"):
            k = 2 * number + (side == "above")
            for device in row.devices:
                for net, _, _ in getattr(device, side):
                    present.setdefault(net, k)
    reach = {}
    for net in SHARED:
        reach.setdefault(present[net], []).append((net, axis))
    for first, second, offset, _ in CROSSINGS:
        reach.setdefault(CROSSING_CHANNEL, []).extend([(first, axis - offset), (second, axis - offset - 1.0)])
    for net in OUTER_NETS:
        x = -max(OUTER["clear"], OUTER["vss"]) if net == "g5" else -OUTER[net]
        reach.setdefault(present.get(net, CROSSING_CHANNEL), []).append((net, x))
    return reach


def route(drawing, rows, width, height):
    for row in rows:
        row.height = height[row.kind]
    reach = reach_points(rows, width)
    return sg13g2.stack(drawing, rows, [], (), APART, reach, [(-1000.0, 0.5), (width - 0.5, 1000.0)]), reach


# Draw the joins between the halves in the top cell
def crossings(drawing, axis, track_y, y0):
    """Each net goes up on Metal4 and across on Metal5, so that the two pieces are mirror images
    but for their heights."""
    for first, second, offset, heights in CROSSINGS:
        start, end = track_y[(CROSSING_CHANNEL, first)] + y0, track_y[(CROSSING_CHANNEL, second)] + y0
        for sign, height in zip((-1, 1), heights):
            near, far = axis + sign * offset, axis - sign * (offset + 1.0)
            level = end + height
            for x, y in ((near, start), (far, end)):
                if abs(level - y) < sg13g2.GRID:
                    drawing.via(x, y, "Metal3", "Metal5")
                else:
                    drawing.via(x, y, "Metal3", "Metal4")
                    drawing.wire("Metal4", x, y, x, level)
                    drawing.via(x, level, "Metal4", "Metal5")
            drawing.wire("Metal5", near, level, far, level)


def input_filter(drawing, y_bottom, y_plus, y_minus):
    """The VREF filter in its own cell, outside the reference halves' spines: the top plate joins
    the input's spine through a TopMetal1 tab, the bottom plate the VSS spine through a Metal5 strap."""
    cell = drawing.layout.create_cell("input_filter")
    drawing.target = cell
    sizes = DEVICES["xfilter_vref"][2]
    w, l = sizes["w"], sizes["l"]
    right = -OUTER["in"] - FILTER_CLEARANCE
    drawing.place(drawing.layout.create_cell("cmim", "SG13_dev", {"w": sg13g2.microns(w), "l": sg13g2.microns(l)}),
                  right - w, y_bottom)
    assert y_bottom + 1.0 < min(y_plus, y_minus) and max(y_plus, y_minus) < y_bottom + l - 1.0, "filter taps off the plate"
    drawing.box("TopMetal1", right - 2.0, y_plus - 0.82, -OUTER["in"], y_plus + 0.82)
    drawing.via(-OUTER["in"], y_plus, "Metal4", "TopMetal1")
    drawing.wire("Metal5", right, y_minus, -OUTER["vss"], y_minus)
    drawing.via(-OUTER["vss"], y_minus, "Metal4", "Metal5")
    drawing.target = drawing.top
    return cell


def main(path):
    drawing = sg13g2.Drawing("cupril_dbamp")
    top = drawing.top
    halves = {}
    print("cupril_dbamp: placing the rows of four halves")
    for detector in ("sink", "source"):
        for side in ("ref", "re"):
            halves[(detector, side)] = half(drawing, detector, side)
    height = {}
    for cell, rows in halves.values():
        for row in rows:
            height[row.kind] = max(height.get(row.kind, 0.0), row.height)
    width = max(row.width for _, rows in halves.values() for row in rows)
    axis = width + AXIS_GAP

    print("cupril_dbamp: routing each half")
    routed = {}
    for key, (cell, rows) in halves.items():
        drawing.top = drawing.target = cell
        half_height, reach = route(drawing, rows, width, height)
        routed[key] = (half_height, dict(drawing.track_y), reach)
    drawing.top = drawing.target = top
    half_height = max(h for h, _, _ in routed.values())
    assert all(track_y == routed[("sink", "ref")][1] for _, track_y, _ in routed.values()), "halves route differently"

    # Place the halves: sink detector below, source detector above, RE halves mirrored
    print("cupril_dbamp: placing and joining the halves")
    track_y, reach = routed[("sink", "ref")][1], routed[("sink", "ref")][2]
    for (detector, side), (cell, _) in halves.items():
        y0 = 0.0 if detector == "sink" else half_height + GAP
        transform = db.DTrans(0, False, 0.0, y0) if side == "ref" else db.DTrans(db.DTrans.M90, db.DVector(2 * axis, y0))
        top.insert(db.DCellInstArray(cell.cell_index(), transform))
    for y0 in (0.0, half_height + GAP):
        crossings(drawing, axis, track_y, y0)

    # Outer spines on both sides, with the links that join sides where one net has two roles
    channel_of = {net: k for k, points in reach.items() for net, x in points if x < 0}
    bottom, top_y = -2.0, 2 * half_height + GAP
    levels = {}
    for (detector, side), _ in halves.items():
        y0 = 0.0 if detector == "sink" else half_height + GAP
        names = roles(detector, side)
        for net in OUTER_NETS:
            y = track_y[(channel_of[net], net)] + y0
            schematic = names[net]
            spine = "clear" if net == "g5" and schematic == "clear" else ("vss" if net == "g5" else net)
            x = -OUTER[spine] if side == "ref" else 2 * axis + OUTER[spine]
            drawing.via(x, y, "Metal3", "Metal4")
            levels.setdefault((side, spine), []).append((x, y))
    for (side, spine), points in levels.items():
        x = points[0][0]
        ys = [y for _, y in points]
        low = bottom if spine in ("clear", "rst") else min(ys)
        high = top_y if (side, spine) == ("ref", "in") else max(ys)
        if spine == "out":
            for px, py in points:
                drawing.wire("Metal4", px, py - 0.5, px, py + 0.5)
            continue
        drawing.wire("Metal4", x, low, x, high)
    # The clear halves and the two reset nets join below the pair, the reference inputs above it
    for spine, y in (("clear", bottom + 1.0), ("rst", bottom)):
        left, right = -OUTER[spine], 2 * axis + OUTER[spine]
        drawing.wire("Metal3", left, y, right, y)
        drawing.via(left, y, "Metal3", "Metal4")
        drawing.via(right, y, "Metal3", "Metal4")
    drawing.wire("Metal3", -OUTER["in"], top_y, -OUTER["rst"], top_y)
    drawing.via(-OUTER["in"], top_y, "Metal3", "Metal4")
    drawing.via(-OUTER["rst"], top_y, "Metal3", "Metal4")
    drawing.wire("Metal4", -OUTER["rst"], bottom, -OUTER["rst"], top_y)

    # Put the input filters outside the spines, the RE one the mirror image of the VREF one
    print("cupril_dbamp: placing the input filters")
    ranges = [levels[key] for key in (("ref", "in"), ("re", "in"), ("ref", "vss"), ("re", "vss"))]
    low = max(min(y for _, y in points) for points in ranges)
    high = min(max(y for _, y in points) for points in ranges)
    middle_y = sg13g2.snap((low + high) / 2)
    length = DEVICES["xfilter_vref"][2]["l"]
    filter_cell = input_filter(drawing, sg13g2.snap((bottom + top_y - length) / 2), middle_y + 1.0, middle_y - 1.0)
    top.insert(db.DCellInstArray(filter_cell.cell_index(), db.DTrans(0, False, 0.0, 0.0)))
    top.insert(db.DCellInstArray(filter_cell.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(2 * axis, 0.0))))

    # Label the ports
    def middle(side, spine):
        ys = [y for _, y in levels[(side, spine)]]
        return (min(ys) + max(ys)) / 2
    places = {net: (-OUTER[net], middle("ref", net)) for net in ["vss", "vdd", "pre", "pre_b", "clear"]}
    places["vref"] = (-OUTER["rst"], middle("ref", "rst"))
    places["re"] = (2 * axis + OUTER["in"], middle("re", "in"))
    places["s1"] = next(p for p in levels[("ref", "out")] if p[1] < half_height)
    places["s2"] = next(p for p in levels[("re", "out")] if p[1] > half_height)
    assert sorted(places) == sorted(PORTS), "a port is not labelled"
    for net, (x, y) in places.items():
        drawing.label("Metal4", x, y, net)

    drawing.write(path)
    count = sum(len(row.devices) for _, rows in halves.values() for row in rows)
    extent = top.dbbox()
    print(f"cupril_dbamp: {count} devices and taps and two input filters, {extent.width():.2f} x {extent.height():.2f} um, "
          f"written to {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else str(ROOT / "build/gds/cupril_dbamp.gds"))
