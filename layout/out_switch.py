from pathlib import Path

import gdstk

from parts import LAYERS, SPINE, STRIP, STRIP_M1, box, finger_array, label, place, stack, write

# finger width, length and fingers, as in circuits/out_switch.spice
XMTP = (10, 0.5, 80)
XMTN = (10, 0.5, 10)
XMWA = (10, 0.5, 4)
XMWB = (10, 0.5, 2)
LOGIC = (      # pmos above nmos, sharing gate and drain columns
    (("xmop", (2, 0.5, 1)), ("xmon", (1, 0.5, 1))),   # xmon drawn by narrow_nmos
    (("xmed", (10, 0.5, 4)), ("xmea", (5, 0.5, 1))),
    (("xmec", (10, 0.5, 4)), ("xmeb", (5, 0.5, 1))),
    (("xmip", (20, 0.5, 1)), ("xmin", (10, 0.5, 1))),
)
TRACKS = ("en_b", "en", "oe_n", "oe", "pd")

OUTPUT = Path(__file__).resolve().parent.parent / "build" / "layout" / "out_switch.gds"

# the switched well nw keeps clear of the vdd wells and the nmos
WELL_SPLIT = 3.5
ARRAY_GAP = 1.0
TRACK_PITCH = 1.6
TRACK = 0.8
DRAIN_COLUMN = (1.5, 2.3)


def narrow_nmos(name, width, length, fingers):
    # one finger too short for the split drain and source plates: the left strip
    # becomes the drain on a met2 pad and the right strip joins the body on met1
    assert fingers == 1
    cell, pins = finger_array(name, "nfet", width, length, fingers)
    for polygon in [p for p in cell.polygons if (p.layer, p.datatype) in (LAYERS["via"], LAYERS["met2"])]:
        cell.remove(polygon)
    y0, y1 = pins["s"][0][1], pins["d"][0][3]
    middle = (y0 + y1) / 2
    body = pins["b"][-1]
    left = pins["s"][0][0] + STRIP / 2
    right = pins["d"][0][2] - STRIP / 2
    box(cell, "met1", right - STRIP_M1 / 2, y0, body[2], y1)
    box(cell, "via", left - 0.075, middle - 0.075, left + 0.075, middle + 0.075)
    pins["d"] = [box(cell, "met2", left - STRIP_M1 / 2, middle - 0.2, left + 0.8, y1)]
    pins["s"] = []
    return cell, pins


def size(part):
    return part[0].bounding_box()[1]


def gate_column(device):
    spine = device["g"][-1]
    return spine[0], spine[2]


def drain_column(device):
    x = device["box"][0]
    return x + DRAIN_COLUMN[0], x + DRAIN_COLUMN[1]


def draw():
    top = gdstk.Cell("out_switch")

    # transmission gate: pmos and its well switch in nw, nmos below. The switch
    # devices comb their drains into bars beyond the diffusion, to keep bus metal
    # off the strips and plates of a.
    xmtp = place(top, finger_array("xmtp", "pfet", *XMTP, comb="d"), 0, 0)
    xmwa = place(top, finger_array("xmwa", "pfet", *XMWA), xmtp["box"][2] + ARRAY_GAP, 0)
    xmtn_part = finger_array("xmtn", "nfet", *XMTN, comb="d")
    xmtn = place(top, xmtn_part, 0, -3 - size(xmtn_part)[1], flip=True)

    # logic: flipped pmos row hanging from one line, nmos row standing on another
    pmos_top = -WELL_SPLIT
    x = xmtn["box"][2] + 3
    pmos, nmos = {}, {}
    for (p_name, p_size), (n_name, n_size) in LOGIC:
        p_part = finger_array(p_name, "pfet", *p_size)
        if n_size[0] < 2:
            n_part = narrow_nmos(n_name, *n_size)
        else:
            n_part = finger_array(n_name, "nfet", *n_size)
        pmos[p_name] = place(top, p_part, x, pmos_top - size(p_part)[1], flip=True)
        nmos[n_name] = (n_part, x)
        x += max(size(p_part)[0], size(n_part)[0]) + ARRAY_GAP
    xmwb_part = finger_array("xmwb", "pfet", *XMWB)
    xmwb = place(top, xmwb_part, xmwa["box"][0], pmos_top - size(xmwb_part)[1], flip=True)
    pmos["xmwb"] = xmwb

    channel_top = min(device["box"][1] for device in pmos.values()) - 1
    tracks = {}
    for index, net in enumerate(TRACKS):
        y1 = channel_top - index * TRACK_PITCH
        tracks[net] = (y1 - TRACK, y1)
    channel_bottom = tracks[TRACKS[-1]][0] - 1
    nmos_bottom = channel_bottom - max(size(part)[1] for part, _ in nmos.values())
    nmos = {name: place(top, part, x, nmos_bottom) for name, (part, x) in nmos.items()}

    # sources to bodies
    for name in ("xmop", "xmec", "xmip", "xmwb"):
        stack(top, "met1", "met2", *pmos[name]["s"][-1])
    for device in nmos.values():
        if device["s"]:
            stack(top, "met1", "met2", *device["s"][-1])

    # rails on the outer tap rows
    right = max(device["box"][2] for device in pmos.values())
    vdd = box(top, "met1", pmos["xmop"]["box"][0], pmos_top - 0.5, right, pmos_top + 0.5)
    vss = box(top, "met1", xmtn["box"][2] - SPINE, nmos_bottom - 1, nmos["xmin"]["box"][2], nmos_bottom + 0.5)

    # vss: the switch nmos body down to the rail
    body = xmtn["b"][-1]
    box(top, "met1", body[0], vss[1], body[2], body[3])

    # ens: xmed source across to the xmec drain
    source, drain = pmos["xmed"]["s"][0], pmos["xmec"]["d"][0]
    box(top, "met2", source[2] - SPINE, drain[1], drain[0] + SPINE, source[3])

    # channel tracks
    track_spans = {
        "en_b": (pmos["xmip"]["box"][0], xmwb["box"][0] - 8),
        "en": (0, xmwb["box"][0] + SPINE),
        "oe_n": (pmos["xmop"]["box"][0], pmos["xmed"]["box"][0] + SPINE),
        "oe": (pmos["xmop"]["box"][0] - 3, pmos["xmop"]["box"][0] + SPINE),
        "pd": (pmos["xmec"]["box"][0] - 3, pmos["xmec"]["box"][0] + SPINE),
    }
    for net, (x0, x1) in track_spans.items():
        tracks[net] = box(top, "met3", x0, tracks[net][0], x1, tracks[net][1])

    # gate and drain columns through the channel
    # xmec drains to ens, so the xmeb drain column stops at its track
    pairs = (("xmop", "xmon", "oe", "oe_n", True), ("xmed", "xmea", "oe_n", "en", True),
             ("xmec", "xmeb", "pd", "en", False), ("xmip", "xmin", "en", "en_b", True))
    for p_name, n_name, gate_net, drain_net, shared in pairs:
        upper, lower = pmos[p_name], nmos[n_name]
        x0, x1 = gate_column(upper)
        box(top, "met1", x0, lower["g"][-1][3] - 1, x1, upper["g"][-1][1] + 1)
        stack(top, "met1", "met3", x0, tracks[gate_net][1], x1, tracks[gate_net][3])
        x0, x1 = drain_column(lower)
        low = lower["d"][0][1]
        high = upper["d"][0][3] if shared else tracks[drain_net][3]
        box(top, "met2", x0, low, x1, high)
        stack(top, "met2", "met3", x0, tracks[drain_net][1], x1, tracks[drain_net][3])

    # en: xmwb gate down to its track, and the switch nmos gate down the left side
    x0, x1 = gate_column(xmwb)
    box(top, "met1", x0, tracks["en"][1], x1, xmwb["g"][-1][1] + 1)
    stack(top, "met1", "met3", x0, tracks["en"][1], x1, tracks["en"][3])
    x0, x1 = gate_column(xmtn)
    box(top, "met1", x0, tracks["en"][1], x1, xmtn["g"][-1][3])
    stack(top, "met1", "met3", x0, tracks["en"][1], x1, tracks["en"][3])

    # en_b: up from its track to a lane on the bottom gate bars of xmtp and xmwa
    bar = xmtp["g"][0]
    lane = box(top, "met2", xmtn["box"][2] + 1, bar[1], xmwa["box"][0] + SPINE, bar[3])
    riser = (tracks["en_b"][2] - 0.8, tracks["en_b"][1], tracks["en_b"][2], lane[3])
    box(top, "met3", *riser)
    stack(top, "met2", "met3", riser[0], lane[1], riser[2], lane[3])
    stack(top, "met1", "met2", lane[0] + 8, lane[1], lane[0] + 10, lane[3])
    stack(top, "met1", "met2", xmwa["box"][0], lane[1], xmwa["box"][0] + SPINE, lane[3])

    # a: switch nmos source up to the pmos source, and on to the well switch
    row = xmtn["b"][0]
    post = (row[2] - 1.8, row[1], row[2], row[3] + 0.5)
    a = box(top, "met2", xmtn["s"][0][0], xmtn["s"][0][1], post[0] - 0.8, xmtp["s"][0][3])
    source = xmtp["s"][0]
    box(top, "met2", source[2] - SPINE, source[1], xmwa["s"][0][0] + 0.5, source[3])

    # bus: drain bars above the pmos and below the nmos, joined round the left end
    low, high = xmtn["d"][0], xmtp["d"][0]
    bus = box(top, "met3", 0.2, high[3] - 3, xmtn["box"][2] - 1.4, high[3])
    stack(top, "met1", "met3", high[0], high[1], bus[2], high[3])
    stack(top, "met1", "met3", low[0], low[1], low[0] + 2, low[3])
    box(top, "met3", 0.2, low[1], low[0] + 2, low[3])
    run = box(top, "met3", 0.2, low[1], 1.2, bus[3])

    # vss: a met3 shield over a from the switch nmos tap row, because the
    # channel's bus crosses this end on met4
    stack(top, "met1", "met3", *post)
    box(top, "met3", run[2] + 0.4, a[1], post[2], a[3])

    # nw: well switch drains and bodies, and the pmos body
    drain = xmwa["d"][0]
    tap = max(xmwa["b"][:-1], key=lambda rect: rect[1])
    box(top, "met2", drain[2] - 1.5, drain[1], drain[2] - 0.5, tap[3])
    stack(top, "met1", "met2", drain[2] - 1.5, tap[1], drain[2] - 0.5, tap[3])
    row = xmtp["b"][0]
    box(top, "met1", row[2] - 1, row[1], xmwa["b"][0][0] + 1, row[3])
    low = xmwb["d"][0]
    column = box(top, "met3", low[0] + 0.2, low[1], low[0] + 3, drain[3])
    stack(top, "met2", "met3", column[0], low[1], column[2], low[3])
    stack(top, "met2", "met3", column[0], drain[1], column[2], drain[3])

    # well fill between the pmos and its well switch
    fill = (xmtp["well"][0][2] - 1, xmtp["well"][0][1], xmwa["well"][0][0] + 1, xmtp["well"][0][3])
    for layer in ("nwell", "hvi"):
        box(top, layer, *fill)

    # ports
    label(top, "a", "met2", a)
    label(top, "bus", "met3", bus)
    label(top, "oe", "met3", tracks["oe"])
    label(top, "pd", "met3", tracks["pd"])
    label(top, "vdd", "met1", vdd)
    label(top, "vss", "met1", vss)
    return top


if __name__ == "__main__":
    write(draw(), OUTPUT)
