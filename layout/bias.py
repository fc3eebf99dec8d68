from pathlib import Path

import gdstk

from parts import (
    BAR,
    DIFF_GAP,
    STRIP,
    STRIP_M1,
    TAP,
    TAP_GAP,
    WELL,
    box,
    cuts,
    finger_array,
    label,
    place,
    snap,
    stack,
    tied_resistor,
    to_origin,
    write,
)

# finger width, length and fingers, as in circuits/bias.spice
XCN = (50, 4, 40)
XMSW = (10, 0.5, 1)
XMCL = (2, 0.5, 1)
XMDN = (1, 0.5, 1)
XMDP = (2, 0.5, 1)
PULL_UP = (4, 0.5, 1)
XMP1 = (5, 1, 1)
RN = (0.69, 20)

# drain strip order of the matched rows, one strip per pair of fingers
NMOS_ORDER = ("vbpc", "vbp", "ig", "vbp", "vbb")
PMOS_ORDER = ("vbp", "vbb", "vbb", "vbp")
UNIT = (10, 1)

OUTPUT = Path(__file__).resolve().parent.parent / "build" / "layout" / "bias.gds"

MARGIN = 1.0      # diff to the array's side
TRACK = 0.6       # drain track height
PAD = 0.8         # via stack pad


def matched_row(name, kind, order, tracked, diode_nets, shared_gate):
    # fingers in pairs about each drain strip and a dummy at each end; the
    # dummies' gates go to their outer strips, which are sources, so lvs drops
    # them as shorted devices
    width, length = UNIT
    nmos = kind == "nfet"
    fingers = 2 * len(order) + 2
    pitch = length + STRIP
    xd0 = MARGIN
    xd1 = xd0 + fingers * pitch + STRIP
    xr = xd1 + MARGIN
    y0 = TAP + TAP_GAP + BAR + DIFF_GAP
    y1 = y0 + width
    bar0 = y1 + DIFF_GAP
    bar1 = bar0 + BAR
    diff_implant, tap_implant = ("nsdm", "psdm") if nmos else ("psdm", "nsdm")

    cell = gdstk.Cell(name)
    pins = {}

    # tap row
    box(cell, "tap", xd0, 0, xd1, TAP)
    box(cell, tap_implant, xd0 - 0.125, -0.125, xd1 + 0.125, TAP + 0.125)
    cuts(cell, "licon", xd0 + 0.12, 0, xd1 - 0.12, TAP)
    box(cell, "li", xd0, 0, xd1, TAP)
    cuts(cell, "mcon", xd0 + 0.12, 0, xd1 - 0.12, TAP)
    pins["b"] = box(cell, "met1", xd0, 0, xd1, TAP)

    # diffusion and fingers
    box(cell, "diff", xd0, y0, xd1, y1)
    box(cell, diff_implant, xd0 - 0.125, y0 - 0.125, xd1 + 0.125, y1 + 0.125)
    for finger in range(fingers):
        x = xd0 + STRIP + finger * pitch
        box(cell, "poly", x, y0 - 0.3, x + length, bar1)

    # gate bars: the dummies' own at each end, then the active fingers'
    strip_x = [xd0 + strip * pitch for strip in range(fingers + 1)]
    bars = [(xd0, strip_x[1]), (strip_x[fingers - 1] + STRIP, xd1)]
    if shared_gate:
        bars.append((strip_x[1] + STRIP, strip_x[fingers - 1]))
    else:
        bars += [(strip_x[2 * i + 1] + STRIP, strip_x[2 * i + 3]) for i in range(len(order))]
    for x0, x1 in bars:
        box(cell, "poly", x0, bar0, x1, bar1)
    box(cell, "npc", xd0 - 0.1, bar0, xd1 + 0.1, bar1)
    if shared_gate:
        x0, x1 = bars[2]
        cuts(cell, "licon", x0 + 0.1, bar0, x1 - 0.1, bar1)
        box(cell, "li", x0, bar0 + 0.06, x1, bar1 - 0.06)
        cuts(cell, "mcon", x0 + 0.1, bar0, x1 - 0.1, bar1)
        pins["g"] = box(cell, "met1", 0, bar0, xr, bar1)

    # drain tracks
    space = width / len(tracked)
    tracks = {}
    for i, net in enumerate(tracked):
        middle = snap(y0 + (i + 0.5) * space)
        tracks[net] = pins[net] = box(cell, "met2", xd0, middle - TRACK / 2, xr, middle + TRACK / 2)

    # strips
    for strip, x in enumerate(strip_x):
        xm = x + STRIP / 2
        cuts(cell, "licon", x, y0 + 0.1, x + STRIP, y1 - 0.1)
        cuts(cell, "mcon", x, y0 + 0.1, x + STRIP, y1 - 0.1)
        drain = strip % 2 == 0 and 0 < strip < fingers
        net = order[strip // 2 - 1] if drain else None
        bottom = y0 if drain else 0
        upper = y1
        box(cell, "met1", xm - STRIP_M1 / 2, bottom, xm + STRIP_M1 / 2, y1)
        if strip in (0, fingers) or net in diode_nets:
            upper = bar1
            box(cell, "licon", xm - 0.085, bar0 + 0.14, xm + 0.085, bar1 - 0.14)
        box(cell, "li", xm - 0.085, bottom, xm + 0.085, upper)
        if net in tracks:
            track = tracks[net]
            cuts(cell, "via", x, track[1] + 0.1, x + STRIP, track[3] - 0.1)

    # 5 v marker, and the well of a pmos
    well = box(cell, "hvi", xd0 - WELL, -WELL, xd1 + WELL, bar1 + WELL)
    if not nmos:
        pins["well"] = box(cell, "nwell", *well)
    return to_origin(cell, {pin: [rect] for pin, rect in pins.items()})


def draw():
    top = gdstk.Cell("bias")

    # vbn capacitor, gate and drain spines on the right
    xcn = place(top, finger_array("xcn", "nfet", *XCN), 0, 0, mirror=True)
    stack(top, "met1", "met2", *xcn["s"][-1])
    right = xcn["box"][2]
    box(top, "met2", right - 2.4, xcn["s"][0][1], right, xcn["d"][-2][3])
    bx = xcn["g"][-1][0]

    # vss rail along the bottom, from the capacitor's tap row
    tap = xcn["b"][0]
    rail = box(top, "met1", tap[0], tap[1], bx + 51, tap[3])

    # filter resistor, vbn end bridged on met1 to the capacitor gate
    rn = tied_resistor(top, "rn", RN, bx + 3, 3)
    box(top, "met1", bx + 1.34, rail[1], bx + 1.66, rn["dummy"][0][1] + 0.16)
    head = rn["n"][0]
    stack(top, "met1", "met2", *head)
    box(top, "met2", bx + 1.11, 4.2, head[2], 5.0)
    stack(top, "met1", "met2", bx + 1.11, 4.2, bx + 1.91, 5.0)
    vbn = box(top, "met1", bx, 4.2, bx + 1.91, 5.0)

    # pin switch, clamp above it mirrored so its drain faces the ig riser
    msw = place(top, finger_array("msw", "nfet", *XMSW), bx + 8, 2)
    mcl = place(top, finger_array("mcl", "nfet", *XMCL), bx + 8, snap(msw["box"][3] + 1.5), mirror=True)

    # matched rows
    mn = place(top, matched_row("mn", "nfet", NMOS_ORDER, ("vbpc", "vbp", "vbb"), {"ig"}, True), bx + 14, 2)
    mp = place(top, matched_row("mp", "pfet", PMOS_ORDER, ("vbp", "vbb"), {"vbp", "vbb"}, False), bx + 14, 18.5)

    # small devices right of the columns
    stack_a, stack_b = bx + 41, bx + 47
    mdn = place(top, finger_array("mdn", "nfet", *XMDN), stack_a, 2)
    mub = place(top, finger_array("mub", "pfet", *PULL_UP), stack_a, 20.5)
    muc = place(top, finger_array("muc", "pfet", *PULL_UP), stack_a, 29.5)
    mup = place(top, finger_array("mup", "pfet", *PULL_UP), stack_a, 38.5)
    mp1 = place(top, finger_array("mp1", "pfet", *XMP1), stack_b, 20.5)
    mdp = place(top, finger_array("mdp", "pfet", *XMDP), stack_b + 0.5, 29.5)

    # the 1 um device's plates are too short to enclose their vias, so they and
    # the strips under them are widened
    source, drain = mdn["s"][0], mdn["d"][0]
    box(top, "met2", source[0], source[1] - 0.1, mdn["s"][-1][2], source[3] + 0.07)
    box(top, "met2", drain[0], drain[1] - 0.08, drain[2], drain[3] + 0.1)
    for x in (source[0], drain[2] - STRIP):
        middle = x + STRIP / 2
        box(top, "met1", middle - STRIP_M1 / 2, source[1] - 0.1, middle + STRIP_M1 / 2, drain[3] + 0.1)

    # vss: sources to bodies, taps down to the rail
    stack(top, "met1", "met2", *mcl["s"][-1])
    spine = mdn["s"][-1]
    stack(top, "met1", "met2", spine[0], spine[1] - 0.1, spine[2], spine[3] + 0.07)
    for spine in (msw["b"][-1], mdn["b"][-1], (mn["b"][0][0] + 6, 0, mn["b"][0][0] + 8, 0)):
        box(top, "met1", spine[0], rail[1], spine[2], rail[3] + 2)
    msw_tap = max(msw["b"][:-1], key=lambda rect: rect[1])
    mcl_tap = min(mcl["b"][:-1], key=lambda rect: rect[1])
    box(top, "met1", msw_tap[0], msw_tap[1], msw_tap[0] + 0.8, mcl_tap[3])

    # vdd: the pmos row's tap row out to both stacks
    vdd = mp["b"][0]
    vdd_rail = box(top, "met1", vdd[0], vdd[1], mdp["b"][-1][2], vdd[3])
    for device in (mub, muc, mup, mp1, mdp):
        stack(top, "met1", "met2", *device["s"][-1])
    for upper in (mup, mdp):
        spine = upper["b"][-1]
        box(top, "met1", spine[0], vdd_rail[1], spine[2], spine[3])
    nwell = (mp["well"][0][0], mp["well"][0][1], mdp["well"][0][2], mup["well"][0][3])
    for layer in ("nwell", "hvi"):
        box(top, layer, *nwell)

    # ig: mirror gate bar, switch source, clamp drain and rn on one riser
    bar = mn["g"][0]
    riser = (bx + 12.6, bx + 13.4)
    box(top, "met1", riser[0], bar[1], bar[0] + 0.2, bar[3])
    stack(top, "met1", "met2", riser[0], bar[1], riser[1], bar[1] + 0.8)
    source = msw["s"][-1]
    drain = mcl["d"][-1]
    head = stack(top, "met1", "met2", *rn["p"][0])
    box(top, "met2", riser[0], source[1], riser[1], head[3])
    box(top, "met2", source[0], source[1], riser[1], source[1] + 0.8)
    box(top, "met2", drain[0], drain[1], riser[1], drain[3])
    box(top, "met2", head[0], head[1], riser[1], head[1] + 0.8)

    # columns
    columns = {net: bx + 33 + 1.5 * i for i, net in enumerate(("vbpc", "vbp", "vbb", "pd", "pd_b"))}
    reach = {net: [] for net in columns}

    def to_column(net, rect, layer):
        x = columns[net]
        y0, y1 = rect[1], rect[3]
        box(top, layer, min(x - PAD / 2, rect[0]), y0, max(x + PAD / 2, rect[2]), y1)
        if layer == "met4":
            box(top, "via3", x - 0.1, (y0 + y1) / 2 - 0.1, x + 0.1, (y0 + y1) / 2 + 0.1)
            box(top, "met3", x - PAD / 2, y0, x + PAD / 2, y1)
        else:
            stack(top, layer, "met3", x - PAD / 2, y0, x + PAD / 2, y1)
        reach[net] += [y0, y1]

    # drain tracks of the matched rows
    for row, nets in ((mn, ("vbpc", "vbp", "vbb")), (mp, ("vbp", "vbb"))):
        for net in nets:
            to_column(net, row[net][0], "met2")

    # pull-up drains on met2, gates on met1
    for device, net in ((mub, "vbb"), (muc, "vbpc"), (mup, "vbp")):
        spine = device["d"][-1]
        middle = snap((spine[1] + spine[3]) / 2)
        to_column(net, (spine[0], middle - 0.3, spine[2], middle + 0.3), "met2")
        gate = device["g"][0]
        to_column("pd_b", (gate[0], gate[1], spine[2], gate[1] + 0.6), "met1")

    # inverter nmos
    spine = mdn["d"][-1]
    to_column("pd_b", (spine[0], spine[1] - 0.2, spine[2], spine[1] + 0.4), "met2")
    gate = mdn["g"][0]
    to_column("pd", (gate[0], gate[1] - 0.13, spine[2], gate[1] + 0.47), "met1")

    # the far stack and the left side cross over on met4
    def over(net, rect, low):
        pad_rect = stack(top, low, "met4", *rect)
        to_column(net, pad_rect, "met4")

    # mp1 is a diode, so its pad starts on met1 and joins the gate spine to the drain's
    spine = mp1["d"][-1]
    middle = snap((spine[1] + spine[3]) / 2)
    over("vbpc", (spine[0], middle - 0.4, spine[2], middle + 0.4), "met1")
    spine = mdp["d"][-1]
    middle = snap((spine[1] + spine[3]) / 2)
    over("pd_b", (spine[0], middle - 0.4, spine[2], middle + 0.4), "met2")
    gate = mdp["g"][0]
    over("pd", (gate[0], gate[1] - 0.2, gate[0] + 0.8, gate[1] + 0.6), "met1")
    gate = msw["g"][0]
    over("pd_b", (gate[0], gate[1] - 0.2, gate[0] + 0.8, gate[1] + 0.6), "met1")
    gate = mcl["g"][0]
    over("pd", (gate[2] - 0.8, gate[1] - 0.2, gate[2], gate[1] + 0.6), "met1")

    spans = {}
    for net, x in columns.items():
        spans[net] = box(top, "met3", x - 0.3, min(reach[net]), x + 0.3, max(reach[net]))

    # ports
    label(top, "iref", "met2", msw["d"][-1])
    label(top, "pd", "met3", spans["pd"])
    for net in ("vbp", "vbpc", "vbb"):
        label(top, net, "met3", spans[net])
    label(top, "vbn", "met1", vbn)
    label(top, "vdd", "met1", vdd_rail)
    label(top, "vss", "met1", rail)
    return top


if __name__ == "__main__":
    write(draw(), OUTPUT)
