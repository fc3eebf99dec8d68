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
MHD = (25, 0.5, 2)
MPD = (2, 0.5, 1)
XCBL = (7.5, 4, 8)     # 60 um in the height below the input device
XCFD = (71.43, 4, 35)  # 2500 um in the core's width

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
ROW_GAP = 3.0     # nmos row to pmos row, and mlc's well on dl to mld's on vdd
WELL_GAP = 1.5    # pmos row to pmos row, well filled
RD_GAP = 6.58     # mlc to the follower's ring, with rd between them
SHEET_END = 6.82  # vdd sheet's right end, in from the sink's, with the fd riser beside it
HVI_GAP = 0.16    # capacitor row to xcfd with the hvi filled, its p+ taps 0.49 um from the nwell


def draw():
    top = gdstk.Cell("tia_core")

    # nmos row: input device, then the follower's sink
    mcs = place(top, finger_array("mcs", "nfet", *MCS, D_PLATE), 0, 0)
    out_x0 = mcs["box"][2] + 0.67
    msk = place(top, finger_array("msk", "nfet", *MSK), out_x0 + 1.8, 0)
    out_x1 = msk["box"][0] + SPINE
    right = msk["box"][2]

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

    # header in the follower's row, top aligned, drain and gate on its right so that
    # fd leaves eastwards; the pull-down above the sink's drain plate
    mhd_cell = finger_array("mhd", "pfet", *MHD)
    mhd_height = mhd_cell[0].bounding_box()[1][1]
    mhd = place(top, mhd_cell, snap(msf["box"][2] + 0.3), snap(mlc["box"][3] - mhd_height), mirror=True)
    sheet_end = snap(right - SHEET_END)
    mpd = place(top, finger_array("mpd", "nfet", *MPD), sheet_end + 2, msk["box"][3] + 1.2)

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

    # supply balance capacitor left of cf, its gate towards the input column
    xcbl_cell = finger_array("xcbl", "pfet", *XCBL)
    xcbl_width = xcbl_cell[0].bounding_box()[1][0]
    xcbl = place(top, xcbl_cell, snap(cf["box"][0] - 1 - xcbl_width), cf["box"][1], mirror=True)

    # drain filter capacitor in a row of its own above the capacitor row, as wide as the
    # core, its gate spine on the right beside the fd riser
    left = snap(top.bounding_box()[0][0])
    y5 = snap(ceiling + HVI_GAP)
    xcfd = place(top, finger_array("xcfd", "nfet", *XCFD), left, y5, mirror=True)

    # sources to bodies, and the mos capacitors' drains to their sources
    for device in (mcs, msk, mlc, msf, mhd, mpd, mld, xcfl, xcc, xcbl, xcfd):
        stack(top, "met1", "met2", *device["s"][-1])
    for device in (xcfl, xcc):
        x0 = device["box"][0]
        box(top, "met2", x0, device["s"][0][1], x0 + SPINE + SIDE + 1, device["d"][-2][3])
    for device in (xcbl, xcfd):
        x1 = device["box"][2]
        box(top, "met2", x1 - SPINE - SIDE - 1, device["s"][0][1], x1, device["d"][-2][3])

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

    # fd: follower drain plate across the header's to the riser at the right edge,
    # up the riser on met1 and met2 to xcfd's gate spine
    msf_drain = msf["d"][0]
    mhd_drain = mhd["d"][0]
    box(top, "met2", msf_drain[2] - 0.5, mhd_drain[1], right, mhd_drain[3])
    stack(top, "met1", "met2", snap(sheet_end + 0.8), mhd_drain[1], right, y5)
    spine = xcfd["g"][-1]
    beside = snap(xcfd["box"][2] + 0.4)
    stack(top, "met1", "met2", beside, y5, right, spine[3])
    box(top, "met1", spine[0], spine[1], beside, spine[3])

    # vdd: load and capacitor sources, follower ring and header from the riser, rd
    mld_source = mld["s"][0]
    ring = msf["ring"][0]
    sheet = box(top, "met2", 2, mld_source[1] + 2, sheet_end, xcfl["s"][0][1] + 4)
    riser = box(top, "met2", mld["s"][-1][0], ring[1] - 0.3, msf_drain[2], mld_source[1] + 2)
    cuts(top, "via", max(riser[0], ring[0]) + 0.1, ring[1] + 0.1, min(riser[2], ring[2]) - 0.1, ring[3] - 0.1)
    body = mhd["b"][-1]
    stack(top, "met1", "met2", body[0], body[3] - 0.1, body[2], ring[3])
    box(top, "met2", riser[2] - 1, riser[1], body[2], ring[3])
    head = stack(top, "met1", "met2", *rd["p"][0])
    bend = msf["box"][0] - 3
    box(top, "met2", head[0], head[1], bend + 1.5, head[3])
    box(top, "met2", bend, head[1], bend + 1.5, ring[3] + 0.3)
    box(top, "met2", bend, ring[1] - 0.3, ring[0] + 2.5, ring[3] + 0.3)
    cuts(top, "via", ring[0] + 0.1, ring[1] + 0.1, ring[0] + 2.4, ring[3] - 0.1)

    # vdd: down the left edge on met3 and along the bottom to xcbl's sources
    box(top, "met2", -3, sheet[1], sheet[0], sheet[3])
    stack(top, "met2", "met3", -3, sheet[1] + 1, -1.5, sheet[3] - 1)
    source = xcbl["s"][0]
    box(top, "met3", -3, source[1], -1.5, sheet[3] - 1)
    box(top, "met3", -3, source[1], source[0], source[3])
    stack(top, "met2", "met3", source[0], source[1], source[0] + 6, source[3])

    # vss: one met3 rail over both nmos sources, and a column over the fd riser to xcfd
    mcs_source = mcs["s"][0]
    rail = box(top, "met3", 2, mcs_source[1] + 1, msk["box"][2] - 1, mcs_source[3] - 1)
    stack(top, "met2", "met3", rail[0], rail[1], mcs_source[2] - 0.5, rail[3])
    stack(top, "met2", "met3", msk["s"][0][0] + 0.6, rail[1], rail[2], rail[3])
    strap = xcfd["box"][2] - SPINE - SIDE - 1
    box(top, "met3", strap, rail[1], right, xcfd["d"][-2][3])
    cuts(top, "via2", strap + 0.1, xcfd["s"][0][1] + 0.1, xcfd["box"][2] - 0.1, xcfd["d"][-2][3] - 0.1)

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

    # in: xcbl's upper gate bar across to the column
    bar = xcbl["g"][1]
    box(top, "met1", bar[0], bar[1], column[0] + 1.2, bar[3])
    stack(top, "met1", "met2", column[0] + 0.3, bar[1], column[0] + 1.2, bar[3])

    # out: pull-down drain down to the sink's drain plate
    drain = mpd["d"][-1]
    box(top, "met2", drain[0], msk["d"][0][3] - 1, drain[2], drain[3])

    # vss: pull-down body down to the sink's top tap row
    msk_tap = max(msk["b"][:-1], key=lambda rect: rect[1])
    tap = mpd["b"][-1]
    box(top, "met1", tap[0], msk_tap[1], tap[2], tap[1])

    # pd: header and pull-down gates on a lane above the sink
    pd = box(top, "met1", mhd["box"][0], msk["box"][3] + 0.2, mpd["g"][-1][2], msk["box"][3] + 0.8)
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

    # vbpc: cascode gates round the left side and over xcfl's top gate bar to xcc's
    # the gate via goes in the source half of the spine, clear of the drain spine;
    # the run stays below xcfd's bottom tap row, which screens it from the fd gate bar
    gate = mlc["g"][-1]
    stack(top, "met1", "met2", gate[0], gate[3] - 6, gate[2], gate[3] - 4)
    box(top, "met2", -4.5, gate[3] - 6, gate[2], gate[3] - 4)
    lane = snap(xcc["d"][-2][3] + 0.29)
    vbpc = box(top, "met2", -4.5, gate[3] - 6, -3.5, lane + 1)
    gate = xcc["g"][-1]
    box(top, "met2", -4.5, lane, gate[2], lane + 1)
    bar = xcc["g"][-2]
    stack(top, "met1", "met2", gate[0], bar[1], gate[2], bar[3])

    # wells: fill the gaps between pmos rows on vdd, and join the follower's ring to
    # the load's and the header's wells, as no other nwell may come within 4.5 um
    # of the deep nwell; mlc's well is on dl and keeps its own
    outer = msf["well"][0]
    header = mhd["well"][0]
    fills = ((mld["well"][0][0], mld["box"][3] - 1, xcc["well"][0][2], y4 + 1),
             (outer[0], outer[3] - 1, min(outer[2], mld["well"][0][2]), mld["box"][1] + 1),
             (outer[2] - 1, header[1], header[0] + 1, header[3]))
    for fill in fills:
        for layer in ("nwell", "hvi"):
            box(top, layer, *fill)
    box(top, "hvi", xcfl["well"][0][0], ceiling - 0.1, xcc["well"][0][2], y5 + 0.1)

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
