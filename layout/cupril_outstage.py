# Output stage layout

import math
import sys
from pathlib import Path

import sg13g2

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells/cupril_outstage.spice"

# Source mirror: each diode-side unit sits between the halves of its own output fingers
SOURCE_CELLS = [("xm_source_diode", "xm_source_output"), ("xm_source_branch0", "xm_source_extra0"),
                ("xm_source_branch1", "xm_source_extra1"), ("xm_source_branch2", "xm_source_extra2"),
                ("xm_source_branch3", "xm_source_extra3")]
SOURCE_ROWS = 7

# Sink trim and sink mirror, one finger a unit
SINK_TRIM = ["xm_sink_trim_diode", "xm_sink_trim_output", "xm_sink_branch0", "xm_sink_branch1",
             "xm_sink_branch2", "xm_sink_branch3"]
SINK_TRIM_ROWS = 9
SINK_MIRROR = ["xm_sink_diode", "xm_sink_output"]
SINK_MIRROR_ROWS = 2

# Switches and cascodes of each path, left to right, in rows next to their mirrors
SINK_NMOS = ["xs_sink_to_output0", "xs_sink_to_output1", "xs_sink_to_output2", "xs_sink_to_output3",
             "xs_sink_foot", "xm_sink_cascode", "xm_sink_bias_replica", "xs_sink_off"]
SINK_PMOS = ["xs_sink_to_diode0", "xs_sink_to_diode1", "xs_sink_to_diode2", "xs_sink_to_diode3", "xs_sink_on"]
SOURCE_PMOS = ["xs_stage_supply", "xs_source_off", "xm_source_cascode", "xm_source_bias_replica",
               "xs_source_to_diode0", "xs_source_to_diode1", "xs_source_to_diode2", "xs_source_to_diode3",
               "xm_source_cancel"]
SINK_CANCEL = ["xm_sink_cancel"]
SOURCE_NMOS = ["xs_source_to_output0", "xs_source_to_output1", "xs_source_to_output2", "xs_source_to_output3",
               "xs_source_on"]

# Resistors and capacitors between the two paths, the sink's on the left
PASSIVES = ["tap", "xr_sink_bias", "tap", "xc_sink_cascode", "tap",
            "xc_source_mirror", "tap", "xc_source_cascode", "tap", "xr_source_bias", "tap"]


# Read the schematic's ports and devices
def read(path):
    text = path.read_text().replace("\n+", " ")
    ports, devices = [], {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower() == ".subckt":
            ports = words[2:]
        elif words and words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            sizes = {key: float(value.rstrip("u")) for key, value in (word.split("=") for word in words if "=" in word)}
            devices[words[0]] = (nets[:-1], nets[-1], sizes)
    return ports, devices


PORTS, DEVICES = read(SCHEMATIC)


def unit(name):
    """One finger's width and length, and the device's finger count."""
    _, _, sizes = DEVICES[name]
    fingers = int(sizes.get("ng", 1))
    return sg13g2.snap(sizes["w"] / fingers), sizes["l"], fingers


# Make row entries
def mos(name, rail, fingers=None, dummy=False):
    """A device, or a piece of it of some of its fingers. A dummy has every terminal on the rail."""
    (d, g, s, body), model, sizes = DEVICES[name]
    assert body == rail, f"{name}: body {body} is not on the row's rail {rail}"
    width, length, count = unit(name)
    fingers = fingers or count
    nets = dict.fromkeys("dgs", rail) if dummy else {"d": d, "g": g, "s": s}
    total = sizes["w"] if fingers == count else sg13g2.snap(width * fingers)
    return lambda drawing, x: drawing.mos(name, model, total, length, fingers, nets, x, 0)


def passive(name):
    nets, model, sizes = DEVICES[name]
    if model == "cap_cmim":
        return lambda drawing, x: drawing.cmim(name, sizes["w"], sizes["l"], {"plus": nets[0], "minus": nets[1]}, x, 0)
    assert nets[2] == "vss", f"{name}: body {nets[2]} is not the substrate"
    return lambda drawing, x: drawing.rhigh(name, sizes["w"], sizes["l"], sizes.get("b", 0), nets[:2], x, 0)


def entries(names, rail):
    made = []
    for name in names:
        if name == "tap":
            made.append(lambda drawing, x: drawing.tap("tap", rail, rail == "vdd", x, 0))
        elif DEVICES[name][1] in ("cap_cmim", "rhigh"):
            made.append(passive(name))
        else:
            made.append(mos(name, rail))
    return made


def pieces(slots, rail, reference):
    """Row entries from a row of unit slots: runs of one device become one piece, empty slots
    dummies of the reference device, and a dummy finger closes each end."""
    slots = [None, *slots, None]
    made, start = [], 0
    for end in range(1, len(slots) + 1):
        if end == len(slots) or slots[end] != slots[start]:
            name = slots[start]
            made.append(mos(name or reference, rail, end - start, dummy=name is None))
            start = end
    return made


# Arrange units
def centroid(counts, rows, aspect=1.0):
    """Place units of several devices on a grid of rows, each device in pairs of slots mirrored about
    the centre and spread evenly from the centre outwards. Slots left over are None, at the edges.
    An aspect above one makes a column step count for more than a row step."""
    total = sum(counts.values())
    columns = math.ceil(total / rows)
    odd = [name for name, count in counts.items() if count % 2]
    if odd and rows % 2 and not columns % 2:
        columns += 1
    grid = [[None] * columns for _ in range(rows)]
    middle_row, middle_column = (rows - 1) / 2, (columns - 1) / 2

    def distance(slot):
        row, column = slot
        dx, dy = (column - middle_column) * aspect, row - middle_row
        return (round(dx * dx + dy * dy, 6), math.atan2(dy, dx))

    slots = sorted(((r, c) for r in range(rows) for c in range(columns)), key=distance)
    remaining = dict(counts)
    pairs = []
    for r, c in slots:
        mirror = (rows - 1 - r, columns - 1 - c)
        if (r, c) == mirror:
            if odd:
                grid[r][c] = odd[0]
                remaining[odd[0]] -= 1
        elif (r, c) < mirror:
            pairs.append(((r, c), mirror))

    # Fill pairs by largest deficit against each device's share, then any odd unit left alone
    wanted = {name: count // 2 for name, count in remaining.items()}
    given = dict.fromkeys(counts, 0)
    needed = sum(wanted.values())
    for number, (first, second) in enumerate(pairs[:needed]):
        name = max(wanted, key=lambda n: (wanted[n] * (number + 1) / needed - given[n], wanted[n]))
        given[name] += 1
        grid[first[0]][first[1]] = grid[second[0]][second[1]] = name
    spare = [first for first, _ in pairs[needed:]]
    for name, count in remaining.items():
        if count % 2:
            row, column = spare.pop(0)
            grid[row][column] = name
    for name, count in counts.items():
        assert sum(row.count(name) for row in grid) == count, f"{name}: units lost in the arrangement"
    return grid


def source_rows():
    counts, sides = {}, {}
    for unit_name, partner in SOURCE_CELLS:
        assert unit(unit_name)[:2] == unit(partner)[:2] == unit(SOURCE_CELLS[0][0])[:2], f"{partner}: other unit"
        share, rest = divmod(unit(partner)[2], unit(unit_name)[2])
        assert rest == 0, f"{partner}: not a whole multiple of {unit_name}"
        counts[unit_name], sides[unit_name] = unit(unit_name)[2], share
    width = max(sides.values()) + 1
    grid = centroid(counts, SOURCE_ROWS, aspect=width * 4.4 / 15)
    partners = dict(SOURCE_CELLS)
    rows = []
    for line in grid:
        slots = []
        for name in line:
            if name is None:
                slots += [None] * width
            else:
                half = sides[name] // 2
                slots += [partners[name]] * half + [name] + [partners[name]] * (sides[name] - half)
        rows.append(pieces(slots, "vdd", SOURCE_CELLS[0][0]))
    return rows


def unit_rows(names, count, rail, aspect):
    for name in names:
        assert unit(name)[:2] == unit(names[0])[:2], f"{name}: other unit than {names[0]}"
    grid = centroid({name: unit(name)[2] for name in names}, count, aspect)
    return [pieces(line, rail, names[0]) for line in grid]


# Draw and route
def main(path):
    drawing = sg13g2.Drawing("cupril_outstage")
    plan = [(f"sink_mirror{k}", row, "vss", True) for k, row in enumerate(unit_rows(SINK_MIRROR, SINK_MIRROR_ROWS, "vss", 0.4))]
    plan += [("sink_cancel", entries(SINK_CANCEL, "vss"), "vss", True)]
    plan += [("sink_nmos", entries(SINK_NMOS, "vss"), "vss", False), ("sink_pmos", entries(SINK_PMOS, "vdd"), "vdd", False)]
    plan += [(f"sink_trim{k}", row, "vdd", False) for k, row in enumerate(unit_rows(SINK_TRIM, SINK_TRIM_ROWS, "vdd", 1.6))]
    plan += [("passives", entries(PASSIVES, "vss"), None, False)]
    plan += [("source_pmos", entries(SOURCE_PMOS, "vdd"), "vdd", False), ("source_nmos", entries(SOURCE_NMOS, "vss"), "vss", False)]
    plan += [(f"source{k}", row, "vdd", False) for k, row in enumerate(source_rows())]
    rows = []
    for name, made, tie, thick in plan:
        print(f"cupril_outstage: placing the row {name} ({len(made)} pieces)")
        rows.append(drawing.row(name, made, well=tie == "vdd", tie=tie, thick=thick))

    print("cupril_outstage: routing channels and spines")
    used = {net for nets, _, _ in DEVICES.values() for net in nets}
    height = sg13g2.stack(drawing, rows, [port for port in PORTS if port in used])

    # Label the ports that no device uses on pads of their own along the top edge
    for number, port in enumerate(port for port in PORTS if port not in used):
        x, y = 2.0 * number + 1.0, height + 1.0
        drawing.box("Metal3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        drawing.label("Metal3", x, y, port)
    drawing.finish(path, rows, height + 2, "pieces and taps")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else str(ROOT / "build/gds/cupril_outstage.gds"))
