from pathlib import Path

import gdstk

from parts import (
    COMB_BAR,
    HEAD,
    SIDE,
    SPINE,
    TAP,
    WELL,
    box,
    finger_array,
    label,
    place,
    snap,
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

# the follower's well is on out, so it keeps the hv well spacing to the vdd wells
WELL_SPLIT = 2.0
ROW_GAP = 1.5

# the current source's drain bar lies on the follower's tap row, so its drain
# strips reach across the well spacing
REACH = snap(WELL_SPLIT + 2 * WELL + TAP - COMB_BAR)


def draw():
    top = gdstk.Cell("bus_buffer")

    # out stays on met1. The follower's source strips run up into its tap row, and
    # the current source's drain strips run down to a bar laid on that row.
    mbs_part = finger_array("mbs", "pfet", *MBS, comb="d", reach=REACH)
    mbf_part = finger_array("mbf", "pfet", *MBF, comb="s")
    _, (mbs_width, mbs_height) = mbs_part[0].bounding_box()
    _, (mbf_width, _) = mbf_part[0].bounding_box()

    # follower centred under the current source, drain plate at the bottom
    mbf = place(top, mbf_part, snap((mbs_width - mbf_width) / 2), 0, flip=True)
    tap = mbf["b"][0]
    bar_top = mbs_part[1]["d"][0][3]
    mbs = place(top, mbs_part, 0, snap(tap[1] - mbs_height + bar_top), flip=True)
    xcb = place(top, finger_array("xcb", "pfet", *XCB), 0, mbs["box"][3] + ROW_GAP)
    # rb beside the capacitor, its top head just above the capacitor's top row
    rb = tied_resistor(top, "rb", RB, xcb["box"][2] + 6, xcb["box"][3] + 3 - RB[1] - 2 * HEAD)

    # sources to bodies, and the capacitor's drains to its sources
    for device in (mbs, xcb):
        stack(top, "met1", "met2", *device["s"][-1])
    x0 = xcb["box"][0]
    box(top, "met2", x0, xcb["s"][0][1], x0 + SPINE + SIDE + 1, xcb["d"][-2][3])

    # vdd: current source's source plate up to the capacitor's first source plate
    vdd = box(top, "met2", 0, mbs["s"][0][1], xcb["s"][0][2], xcb["s"][0][3])

    # vss: follower drain plate down to a row of substrate ties
    drain = mbf["d"][0]
    ties_y = -3.0
    vss = box(top, "met2", drain[0], ties_y - 0.5, drain[2], drain[3])
    x = drain[0] + 2.0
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
    pad = box(top, "met1", gate[0] - 3, gate[1], gate[2], gate[3])

    # wells: fill between the current source and the capacitor, both on vdd
    fill = (xcb["well"][0][0], mbs["box"][3] - 1, xcb["well"][0][2], xcb["box"][1] + 1)
    for layer in ("nwell", "hvi"):
        box(top, layer, *fill)

    # ports
    label(top, "in", "met1", pad)
    bar = mbs["d"][0]
    label(top, "out", "met1", (bar[2] - 2, bar[1], bar[2], bar[3]))
    label(top, "vbb", "met1", rb["n"][0])
    label(top, "vdd", "met2", vdd)
    label(top, "vss", "met2", vss)
    return top


if __name__ == "__main__":
    write(draw(), OUTPUT)
