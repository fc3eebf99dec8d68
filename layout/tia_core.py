from pathlib import Path

import gdstk

from parts import (
    RING,
    SIDE,
    SPINE,
    WELL,
    box,
    cuts,
    finger_array,
    label,
    mim,
    place,
    resistor,
    snap,
    stack,
    tie,
    tied_resistor,
    via_pad,
    write,
)

# finger width, length and fingers, as in circuits/tia_core.spice
MCS = (25, 2, 40)
MLD = (25, 1, 72)      # mld1 and mld2 in one array
MLC = (25, 0.5, 32)
XCC = (50, 4, 9)
XCFL = (50, 4, 18)
MSF = (25, 1.8, 36)    # the six copies in one array
MSK = (25, 1, 32)
MHD = (25, 0.5, 16)    # the follower's row height, for w 400
MPD = (2, 0.5, 1)

# res_high_po width and length, mim width and length
RF = (1.41, 3.5)
RD = (0.69, 5.5)
RFL = (0.69, 100)
CF = (10, 10)

OUTPUT = Path(__file__).resolve().parent.parent / "build" / "layout" / "tia_core.gds"

# the drain plates of mcs and mlc cover only the top of the fingers, because
# plate area over the source strips and gates adds to the capacitance on d
D_PLATE = 4.0

# placement
ROW_GAP = 3.0     # nmos row to pmos row
WELL_GAP = 1.5    # pmos row to pmos row, well filled
RD_GAP = 6.58     # mlc to the follower's ring, with rd between them


def draw():
    top = gdstk.Cell("tia_core")

    # nmos row: input device, then the follower's sink
    mcs = place(top, finger_array("mcs", "nfet", *MCS, D_PLATE), 0, 0)
    out_x0 = mcs["box"][2] + 0.67
    msk = place(top, finger_array("msk", "nfet", *MSK), out_x0 + 1.8, 0)
    out_x1 = msk["box"][0] + SPINE

    # cascode and follower above, drain net d between them
    y2 = mcs["box"][3] + ROW_GAP
    mlc = place(top, finger_array("mlc", "pfet", *MLC, D_PLATE), 0, y2, flip=True)
    # the follower's ring reaches past its spines and tap rows; its fingers keep their row
    msf_cell = finger_array("msf", "native", *MSF)
    msf_width = msf_cell[0].bounding_box()[1][0]
    # its right edge over the sink's drain, or past it where rd would not fit beside mlc
    msf_x = max(out_x1 + RING - SIDE - SPINE - msf_width, mlc["box"][2] + RD_GAP)
    msf = place(top, msf_cell, snap(msf_x), y2 + WELL - RING)
    rd_x = snap((mlc["box"][2] + msf["box"][0]) / 2 - 1.45)
    rd = tied_resistor(top, "rd", RD, rd_x, y2 + 2)

    # header in the follower's row, so the two drain plates meet edge to edge,
    # and the pull-down above the sink's drain plate
    mhd = place(top, finger_array("mhd", "pfet", *MHD), snap(msf["box"][2] + 0.3), y2)
    vdd_strap = (mhd["s"][-1][0], mhd["s"][0][1], mhd["s"][-1][0] + 5)
    mpd = place(top, finger_array("mpd", "nfet", *MPD), vdd_strap[2] + 2, msk["box"][3] + 1.2)

    # load and the mos capacitors
    y3 = mlc["box"][3] + ROW_GAP
    mld = place(top, finger_array("mld", "pfet", *MLD), 0, y3, flip=True)
    y4 = mld["box"][3] + WELL_GAP
    xcfl = place(top, finger_array("xcfl", "pfet", *XCFL), 0, y4)
    xcc = place(top, finger_array("xcc", "pfet", *XCC), xcfl["box"][2] + 1.7, y4)
    ceiling = xcc["box"][3]

    # feedback pair below the input device
    rf_cell = resistor("rf", *RF)
    rf_height = rf_cell[0].bounding_box()[1][1]
    rf = place(top, rf_cell, msk["box"][0] + 2, -2 - rf_height)
    rf_tap_x = rf["box"][2] + 1.5
    bar = rf["dummy"][0]
    tie(top, rf_tap_x, bar[1] + 0.16)
    via_pad(top, rf_tap_x, bar[1] + 0.16)
    box(top, "met2", bar[2] - 0.1, bar[1], rf_tap_x + 0.16, bar[3])
    cf_cell = mim("cf", *CF)
    cf_size = cf_cell[0].bounding_box()[1]
    cf = place(top, cf_cell, snap(mcs["box"][2] - cf_size[0] - 0.67), -2 - cf_size[1], mirror=True)

    rfl = tied_resistor(top, "rfl", RFL, -14, y2 + 2)

    # sources to bodies, and the mos capacitors' drains to their sources
    for device in (mcs, msk, msf, mhd, mpd, mld, xcfl, xcc):
        stack(top, "met1", "met2", *device["s"][-1])
    for device in (xcfl, xcc):
        x0 = device["box"][0]
        box(top, "met2", x0, device["s"][0][1], x0 + SPINE + SIDE + 1, device["d"][-2][3])

    # d: input drain, cascode drain, follower gate, rd
    mcs_drain = mcs["d"][0]
    mlc_drain = mlc["d"][0]
    box(top, "met2", 8, mcs_drain[3] - 2, 18, mlc_drain[1] + 2)
    gate = msf["g"][-1]
    stack(top, "met1", "met2", gate[0], gate[1], gate[2], gate[1] + 5)
    box(top, "met2", gate[0], mcs_drain[3] - 2, gate[2], gate[1] + 5)
    head = stack(top, "met1", "met2", *rd["n"][0])
    box(top, "met2", head[0], head[1], head[2] + 3, head[3])
    box(top, "met2", head[2] + 2, mcs_drain[3] - 2, head[2] + 3, head[3])

    # dl: load drain to cascode source
    mlc_source = mlc["s"][0]
    box(top, "met2", 2, mlc_source[1] + 2, mlc_source[2] - 2.4, mld["d"][0][3] - 2)

    # fd: follower drain plate across to the header's
    msf_drain = msf["d"][0]
    box(top, "met2", msf_drain[2] - 0.5, msf_drain[1], mhd["d"][0][0] + 0.5, msf_drain[3])

    # vdd: load and capacitor sources, cascode well, header source, follower ring, rd
    mld_source = mld["s"][0]
    ring = msf["ring"][0]
    sheet = box(top, "met2", 2, mld_source[1] + 2, max(xcc["s"][0][2], vdd_strap[2]), xcfl["s"][0][1] + 4)
    stack(top, "met2", "met3", *vdd_strap, sheet[1] + 2)
    riser = box(top, "met2", mld["s"][-1][0], ring[1] - 0.3, msf_drain[2], mld_source[1] + 2)
    cuts(top, "via", max(riser[0], ring[0]) + 0.1, ring[1] + 0.1, min(riser[2], ring[2]) - 0.1, ring[3] - 0.1)
    mlc_tap = max(mlc["b"][:-1], key=lambda rect: rect[1])
    mld_tap = min(mld["b"][:-1], key=lambda rect: rect[1])
    box(top, "met1", 4, mlc_tap[1], mlc_tap[2] - 4, mld_tap[3])
    head = stack(top, "met1", "met2", *rd["p"][0])
    bend = msf["box"][0] - 3
    box(top, "met2", head[0], head[1], bend + 1.5, head[3])
    box(top, "met2", bend, head[1], bend + 1.5, ring[3] + 0.3)
    box(top, "met2", bend, ring[1] - 0.3, ring[0] + 2.5, ring[3] + 0.3)
    cuts(top, "via", ring[0] + 0.1, ring[1] + 0.1, ring[0] + 2.4, ring[3] - 0.1)

    # vss: one met3 rail over both nmos sources
    mcs_source = mcs["s"][0]
    rail = box(top, "met3", 2, mcs_source[1] + 1, msk["box"][2] - 1, mcs_source[3] - 1)
    stack(top, "met2", "met3", rail[0], rail[1], mcs_source[2] - 0.5, rail[3])
    stack(top, "met2", "met3", msk["s"][0][0] + 0.6, rail[1], rail[2], rail[3])

    # out: follower source, sink drain, rf, cf top plate
    msf_source = msf["s"][0]
    out = box(top, "met2", out_x0, -6, out_x1, msf_source[3] - 0.5)
    head = stack(top, "met1", "met2", *rf["p"][0])
    box(top, "met2", out_x0, head[1], head[2], head[3])
    plate = cf["top"][0]
    stack(top, "met2", "met4", out_x0 + 0.2, -6, out_x1, plate[3] - 0.4)
    box(top, "met4", plate[2] - 0.5, -6, out_x1, plate[3] - 0.4)

    # in: input gate, rf, cf bottom plate
    bar = mcs["g"][0]
    ledge = cf["bottom"][1]
    column = (ledge[0], rf["n"][0][1], ledge[0] + 7, bar[3])
    stack(top, "met1", "met2", column[0] + 1, bar[1], column[2], bar[3])
    box(top, "met2", *column)
    head = stack(top, "met1", "met2", *rf["n"][0])
    box(top, "met2", column[0], head[1], head[2], head[3])
    stack(top, "met2", "met3", ledge[0] + 0.55, head[1], ledge[2], ledge[3] - 1)

    # out: pull-down drain down to the sink's drain plate
    drain = mpd["d"][-1]
    box(top, "met2", drain[0], msk["d"][0][3] - 1, drain[2], drain[3])

    # vss: pull-down body down to the sink's top tap row
    msk_tap = max(msk["b"][:-1], key=lambda rect: rect[1])
    tap = mpd["b"][-1]
    box(top, "met1", tap[0], msk_tap[1], tap[2], tap[1])

    # pd: header and pull-down gates on a lane above the sink
    pd = box(top, "met1", mhd["g"][-1][0], msk["box"][3] + 0.2, mpd["g"][-1][2], msk["box"][3] + 0.8)
    for gate in (mhd["g"][-1], mpd["g"][-1]):
        box(top, "met1", gate[0], pd[1], gate[2], gate[1])

    # vbn: sink gate brought out below the row
    gate = msk["g"][-1]
    vbn = box(top, "met1", gate[0], -1.5, gate[2], gate[1] + 0.5)

    # vbpf: rfl to the load and capacitor gates
    box(top, "met1", 0, mld["g"][-1][3] - 1, SPINE, xcfl["g"][-1][1] + 1)
    head = stack(top, "met1", "met2", *rfl["p"][0])
    box(top, "met2", head[0], head[1], -7.5, head[3])
    stack(top, "met1", "met2", -8.5, head[1], -7.5, head[3])
    box(top, "met1", -8.5, head[1], SPINE, head[3])

    # vbpc: cascode gates round the left side and over the top to xcc
    # the gate via goes in the source half of the spine, clear of the drain spine
    gate = mlc["g"][-1]
    stack(top, "met1", "met2", gate[0], gate[3] - 6, gate[2], gate[3] - 4)
    box(top, "met2", -4.5, gate[3] - 6, gate[2], gate[3] - 4)
    vbpc = box(top, "met2", -4.5, gate[3] - 6, -3.5, ceiling + 3)
    gate = xcc["g"][-1]
    box(top, "met2", -4.5, ceiling + 2, gate[2], ceiling + 3)
    stack(top, "met1", "met2", gate[0], ceiling + 2, gate[2], ceiling + 3)
    box(top, "met1", gate[0], gate[3] - 1, gate[2], ceiling + 3)

    # wells: fill the gaps between pmos rows, and join the follower's ring to
    # the load's and the header's wells, as no other nwell may come within 4.5 um
    # of the deep nwell
    outer = msf["well"][0]
    header = mhd["well"][0]
    fills = ((mlc["well"][0][0], mlc["box"][3] - 1, mlc["well"][0][2], mld["box"][1] + 1),
             (mld["well"][0][0], mld["box"][3] - 1, xcc["well"][0][2], y4 + 1),
             (outer[0], outer[3] - 1, min(outer[2], mld["well"][0][2]), mld["box"][1] + 1),
             (outer[2] - 1, header[1], header[0] + 1, header[3]))
    for fill in fills:
        for layer in ("nwell", "hvi"):
            box(top, layer, *fill)

    # ports
    label(top, "in", "met2", column)
    label(top, "out", "met2", out)
    label(top, "vbp", "met1", rfl["n"][0])
    label(top, "vbpc", "met2", vbpc)
    label(top, "vbn", "met1", vbn)
    label(top, "pd", "met1", pd)
    label(top, "vdd", "met2", sheet)
    label(top, "vss", "met3", rail)
    return top


if __name__ == "__main__":
    write(draw(), OUTPUT)
