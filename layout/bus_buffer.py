from pathlib import Path

import gdstk

from parts import (
    HEAD,
    SIDE,
    SPINE,
    box,
    finger_array,
    label,
    place,
    stack,
    tie,
    tied_resistor,
    via_pad,
    write,
)

# finger width, length and fingers, as in circuits/bus_buffer.spice
MBF = (10, 0.5, 200)
MBS = (10, 1, 240)
XCB = (50, 4, 40)      # drawn as two rows of 25 um fingers

# res_high_po width and length
RB = (0.69, 25)

OUTPUT = Path(__file__).resolve().parent.parent / "build" / "layout" / "bus_buffer.gds"

# the follower's well is on out, so it keeps clear of the vdd wells
WELL_SPLIT = 3.5
ROW_GAP = 1.5


def draw():
    top = gdstk.Cell("bus_buffer")

    # follower at the bottom, source plate on top; current source above, drain plate below
    mbf = place(top, finger_array("mbf", "pfet", *MBF), 0, 0, flip=True)
    mbs = place(top, finger_array("mbs", "pfet", *MBS), 0, mbf["box"][3] + WELL_SPLIT, flip=True)
    xcb = place(top, finger_array("xcb", "pfet", *XCB), 0, mbs["box"][3] + ROW_GAP)
    # rb beside the capacitor, its top head just above the capacitor's top row
    rb = tied_resistor(top, "rb", RB, xcb["box"][2] + 6, xcb["box"][3] + 3 - RB[1] - 2 * HEAD)

    # sources to bodies, and the capacitor's drains to its sources
    for device in (mbf, mbs, xcb):
        stack(top, "met1", "met2", *device["s"][-1])
    x0 = xcb["box"][0]
    box(top, "met2", x0, xcb["s"][0][1], x0 + SPINE + SIDE + 1, xcb["d"][-2][3])

    # out: follower source plate up to the current source's drain plate
    out = box(top, "met2", 0, mbf["s"][0][1], mbf["s"][0][2], mbs["d"][0][3])

    # vdd: current source's source plate up to the capacitor's first source plate
    vdd = box(top, "met2", 0, mbs["s"][0][1], xcb["s"][0][2], xcb["s"][0][3])

    # vss: follower drain plate down to a row of substrate ties
    drain = mbf["d"][0]
    ties_y = -3.0
    vss = box(top, "met2", 0, ties_y - 0.5, drain[2], drain[3])
    x = 2.0
    while x < drain[2] - 1:
        tie(top, x, ties_y)
        via_pad(top, x, ties_y)
        x += 8

    # vbbf: current source gates up the left side to the capacitor gates, and rb
    box(top, "met1", 0, mbs["g"][-1][3] - 1, SPINE, xcb["g"][-1][1] + 1)
    bar = xcb["g"][-2]
    head = stack(top, "met1", "met2", *rb["p"][0])
    lane = box(top, "met2", bar[2] - 6, head[1], head[2], head[3])
    box(top, "met2", lane[0], bar[1], lane[0] + 2, lane[3])
    stack(top, "met1", "met2", lane[0], bar[1], lane[0] + 2, bar[3])

    # in: follower gate brought out to the left
    gate = mbf["g"][-1]
    pad = box(top, "met1", -3, gate[1], SPINE, gate[3])

    # wells: fill between the current source and the capacitor, both on vdd
    fill = (xcb["well"][0][0], mbs["box"][3] - 1, xcb["well"][0][2], xcb["box"][1] + 1)
    for layer in ("nwell", "hvi"):
        box(top, layer, *fill)

    # ports
    label(top, "in", "met1", pad)
    label(top, "out", "met2", out)
    label(top, "vbb", "met1", rb["n"][0])
    label(top, "vdd", "met2", vdd)
    label(top, "vss", "met2", vss)
    return top


if __name__ == "__main__":
    write(draw(), OUTPUT)
