# Sign detector pair layout

import sys
from pathlib import Path

import sg13g2

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells/cupril_dbamp.spice"
PORTS = ["vref", "re", "pre", "pre_b", "clear", "s1", "s2", "vdd", "vss"]

# Rows of one detector from the bottom, left to right. The other detector is the mirror image.
LATCH_NMOS = ["tap", "xcn_ref", "xcn_re", "xclr_oref", "xclr_ore", "xclr_mref", "xclr_mre", "tap",
              "xsn1", "xsn2", "xsn5", "xsn3", "xsn4", "tap"]
LATCH_PMOS = ["tap", "xlimit", "xin_ref", "xin_re", "xcp_ref", "xcp_re", "tap", "xsp5", "xsp1", "xsp2", "xsp3", "xsp4", "tap"]
NMOS = ["tap", "xclear", "xfeedn", "xrst_ref", "tap", ("abba", "xn_ref", "xn_re"), "tap", "xrst_re", "tap"]
PMOS = ["xres", "tap", "xcharge", "xfeedp", ("abba", "xp_ref", "xp_re"), "tap"]

# Balance each detector's two sides, and keep its latch outputs off its inputs
SIDES = ("_sink", "_source")
PAIRS = [("x_ref" + side, "x_re" + side) for side in SIDES]
APART = [(a + side, b) for side in SIDES for a, b in [("o_ref", "o_re" + side), ("m_ref", "m_re" + side),
                                                     ("o_ref", "re"), ("o_re", "re"), ("o_ref", "vref"), ("o_re", "vref")]]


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


def widths(total, parts):
    """Split a width into parts on the 5 nm grid that add up exactly."""
    part = sg13g2.snap(total / parts - sg13g2.GRID / 2)
    return [part] * (parts - 1) + [sg13g2.snap(total - part * (parts - 1))]


# Make row entries
def mos(name, rail, part=0, parts=1, dummy=False):
    (d, g, s, body), model, sizes = DEVICES[name]
    assert body == rail, f"{name}: body {body} is not on the row's rail {rail}"
    nets = dict.fromkeys("dgs", rail) if dummy else {"d": d, "g": g, "s": s}
    w = widths(sizes["w"], parts)[part]
    return lambda drawing, x: drawing.mos(name, model, w, sizes["l"], int(sizes.get("ng", 1)), nets, x, 0)


def cmim(name):
    (plus, minus), _, sizes = DEVICES[name]
    return lambda drawing, x: drawing.cmim(name, sizes["w"], sizes["l"], {"plus": plus, "minus": minus}, x, 0)


def entries(names, suffix, rail):
    """Row entries from names without their detector suffix. An ABBA group of two devices in
    two parts each is set between dummies of the first one's part, with all terminals on the rail."""
    made = []
    for name in names:
        if name == "tap":
            made.append(lambda drawing, x: drawing.tap("tap", rail, rail == "vdd", x, 0))
        elif isinstance(name, tuple):
            a, b = name[1] + suffix, name[2] + suffix
            made += [mos(a, rail, 0, 2, dummy=True), mos(a, rail, 0, 2), mos(b, rail, 0, 2),
                     mos(b, rail, 1, 2), mos(a, rail, 1, 2), mos(a, rail, 0, 2, dummy=True)]
        elif DEVICES[name + suffix][1] == "cap_cmim":
            made.append(cmim(name + suffix))
        else:
            made.append(mos(name + suffix, rail))
    return made


def pair(names, rail):
    """The sink detector's row, then the source detector's mirrored, sharing the tap between them."""
    mirrored = list(reversed(names))
    if names[-1] == mirrored[0] == "tap":
        mirrored = mirrored[1:]
    return entries(names, "_sink", rail) + entries(mirrored, "_source", rail)


# Draw and route
def main(path):
    drawing = sg13g2.Drawing("cupril_dbamp")
    rows = []
    for name, names, rail in [("latch_nmos", LATCH_NMOS, "vss"), ("latch_pmos", LATCH_PMOS, "vdd"),
                              ("nmos", NMOS, "vss"), ("pmos", PMOS, "vdd")]:
        print(f"cupril_dbamp: placing the row {name}")
        rows.append(drawing.row(name, pair(names, rail), well=rail == "vdd"))
    print("cupril_dbamp: routing channels and spines")
    height = sg13g2.stack(drawing, rows, PORTS, PAIRS, APART)
    drawing.finish(path, rows, height, "devices and taps")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else str(ROOT / "build/gds/cupril_dbamp.gds"))
