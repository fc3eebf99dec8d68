import math

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "hvi": (75, 20), "lvtn": (125, 44), "dnwell": (64, 18),
    "via4": (71, 44), "met5": (72, 20),
}
LABEL = 5
PIN = 16

# cut size and spacing
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17),
        "via2": (0.2, 0.2), "via3": (0.2, 0.2), "via4": (0.8, 0.8)}
METALS = ("met1", "met2", "met3", "met4")
VIAS = ("via", "via2", "via3")

# finger arrays
STRIP = 0.29      # source and drain diffusion between gates
STRIP_M1 = 0.4
TAP = 0.5
BAR = 0.45        # gate poly and met1 bar
TAP_GAP = 0.3
DIFF_GAP = 0.35
SPINE = 0.8
SIDE = 0.6
PLATE_GAP = 0.5   # drain plate to source plate
WELL = 0.33       # nwell and hvi beyond diff and tap
ENDCAP = 0.25     # poly beyond diff on a side with no gate bar
COMB_BAR = 1.0    # met1 bar that joins the strips of a comb

# the isolated p-well of a native array, measured out from its diff and tap
ISO_GAP = 0.5          # to the nwell ring's inner edge, at least 0.43
ISO_DNWELL = 1.55      # to the deep nwell's edge, 1.03 or more past the ring's inner edge
RING = 2.0             # to the ring's outer edge, 0.4 or more past the deep nwell's
RING_TAP = (1.0, 1.5)  # the n+ tap ring, in the middle of the nwell ring

# every diffusion must lie within 15 um of a tap contact, so wider fingers
# are split into rows of at most this width with a tap row between
ROW_MAX = 26.0

# res_high_po
HEAD = 2.08       # poly beyond the body at each end, as the kit's pcell has it
RES_SPACE = 0.21
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

def snap(value):
    return round(value * 200) / 200


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def grown(rect, by):
    x0, y0, x1, y1 = rect
    return (snap(x0 - by), snap(y0 - by), snap(x1 + by), snap(y1 + by))


def frame(cell, layer, rect, width):
    # a ring of the given width inside rect: bottom, top, left, right
    x0, y0, x1, y1 = rect
    return [box(cell, layer, x0, y0, x1, y0 + width), box(cell, layer, x0, y1 - width, x1, y1),
            box(cell, layer, x0, y0 + width, x0 + width, y1 - width),
            box(cell, layer, x1 - width, y0 + width, x1, y1 - width)]


def cuts(cell, layer, x0, y0, x1, y1):
    size, space = CUTS[layer]
    pitch = size + space
    nx = max(1, int((x1 - x0 - size + 1e-6) // pitch) + 1)
    ny = max(1, int((y1 - y0 - size + 1e-6) // pitch) + 1)
    left = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * pitch, bottom + j * pitch
            box(cell, layer, x, y, x + size, y + size)
    return (left, bottom, left + (nx - 1) * pitch + size, bottom + (ny - 1) * pitch + size)


def stack(cell, low, high, x0, y0, x1, y1):
    # metals from low to high over the whole area, cuts 0.1 um inside it
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        box(cell, METALS[level], x0, y0, x1, y1)
    for level in range(first, last):
        cuts(cell, VIAS[level], x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
    return (x0, y0, x1, y1)


def label(cell, text, layer, rect, texttype=LABEL):
    x0, y0, x1, y1 = rect
    number = LAYERS[layer][0]
    cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=texttype))


def pin_label(cell, text, layer, rect):
    # a pin shape under the label, which magic reads as the port's whole area
    cell.add(gdstk.rectangle(rect[:2], rect[2:], layer=LAYERS[layer][0], datatype=PIN))
    label(cell, text, layer, rect, PIN)


def to_origin(cell, pins):
    (dx, dy), _ = cell.bounding_box()
    for polygon in cell.polygons:
        polygon.translate(-dx, -dy)
    moved = {name: [(a - dx, b - dy, c - dx, d - dy) for a, b, c, d in rects] for name, rects in pins.items()}
    return cell, moved


def finger_array(name, kind, finger_width, length, fingers, drain_plate=None, comb=None, reach=0.0):
    # pins: drain and source plates on met2, gate bars and tap rows on met1,
    # each list ending with the spine that joins its rows
    #
    # comb "s" joins the source strips on met1 in the bottom tap row, and comb "d"
    # joins the drain strips on met1 in a bar reach above the diffusion, in place
    # of a plate. Each met1 strip then covers only its own half of the finger, to
    # keep the combed net's metal away from the other net's plate and strips.
    nmos = kind in ("nfet", "native")
    rows = math.ceil(finger_width / ROW_MAX - 1e-9)
    assert comb in (None, "s", "d") and (comb is None or rows == 1), f"{name}: comb needs one row"
    width = snap(finger_width / rows)
    pitch = length + STRIP
    xd0 = SPINE + SIDE
    xd1 = xd0 + fingers * pitch + STRIP
    xg0, xg1 = xd0 + STRIP, xd1 - STRIP
    xr = xd1 + SIDE + SPINE
    step = TAP + TAP_GAP + 2 * (BAR + DIFF_GAP) + width + TAP_GAP
    diff_implant, tap_implant = ("nsdm", "psdm") if nmos else ("psdm", "nsdm")

    cell = gdstk.Cell(name)
    pins = {"d": [], "g": [], "s": [], "b": []}

    # tap rows, only the bottom one in a comb
    for row in range(1 if comb else rows + 1):
        y = row * step
        box(cell, "tap", xd0, y, xd1, y + TAP)
        box(cell, tap_implant, xd0 - 0.125, y - 0.125, xd1 + 0.125, y + TAP + 0.125)
        cuts(cell, "licon", xd0 + 0.12, y, xd1 - 0.12, y + TAP)
        box(cell, "li", xd0, y, xd1, y + TAP)
        cuts(cell, "mcon", xd0 + 0.12, y, xd1 - 0.12, y + TAP)
        pins["b"].append(box(cell, "met1", xd0, y, xr, y + TAP))

    for row in range(rows):
        bottom = row * step + TAP + TAP_GAP
        y0 = bottom + BAR + DIFF_GAP
        if comb == "s":
            y0 = bottom + DIFF_GAP
        y1 = y0 + width
        top = y1 + DIFF_GAP
        middle = snap((y0 + y1) / 2)
        plate = y1 - drain_plate if drain_plate else middle + PLATE_GAP / 2
        source_top = middle - PLATE_GAP / 2

        # diffusion
        box(cell, "diff", xd0, y0, xd1, y1)
        box(cell, diff_implant, xd0 - 0.125, y0 - 0.125, xd1 + 0.125, y1 + 0.125)
        if kind == "native":
            box(cell, "lvtn", xd0 - 0.18, y0 - 0.18, xd1 + 0.18, y1 + 0.18)

        # gates and their bars
        sides = {None: (bottom, top), "s": (top,), "d": (bottom,)}[comb]
        poly0 = y0 - ENDCAP if comb == "s" else bottom
        poly1 = y1 + ENDCAP if comb == "d" else top + BAR
        for finger in range(fingers):
            x = xg0 + finger * pitch
            box(cell, "poly", x, poly0, x + length, poly1)
        for y in sides:
            box(cell, "poly", xg0, y, xg1, y + BAR)
            box(cell, "npc", xg0, y, xg1, y + BAR)
            cuts(cell, "licon", xg0 + 0.1, y, xg1 - 0.1, y + BAR)
            box(cell, "li", xg0, y + 0.06, xg1, y + BAR - 0.06)
            cuts(cell, "mcon", xg0 + 0.1, y, xg1 - 0.1, y + BAR)
            pins["g"].append(box(cell, "met1", 0, y, xg1, y + BAR))

        # source and drain strips, drain vias above the middle, source vias below
        for strip in range(fingers + 1):
            x = xd0 + strip * pitch
            xm = x + STRIP / 2
            cuts(cell, "licon", x, y0 + 0.1, x + STRIP, y1 - 0.1)
            box(cell, "li", xm - 0.085, y0, xm + 0.085, y1)
            drain = strip % 2
            if comb:
                m0, m1 = (plate, y1) if drain else (y0, source_top)
                cuts(cell, "mcon", x, m0 + 0.1, x + STRIP, m1 - 0.1)
                if comb == "s" and not drain:
                    m0 = 0
                if comb == "d" and drain:
                    m1 = y1 + reach + COMB_BAR
                box(cell, "met1", x, m0, x + STRIP, m1)
                if comb == ("s", "d")[drain]:
                    continue
            else:
                cuts(cell, "mcon", x, y0 + 0.1, x + STRIP, y1 - 0.1)
                box(cell, "met1", xm - STRIP_M1 / 2, y0, xm + STRIP_M1 / 2, y1)
            if drain:
                cuts(cell, "via", x, plate + 0.1, x + STRIP, y1 - 0.1)
            else:
                cuts(cell, "via", x, y0 + 0.1, x + STRIP, source_top - 0.1)
        if comb == "d":
            pins["d"].append(box(cell, "met1", xd0, y1 + reach, xd1, y1 + reach + COMB_BAR))
        else:
            pins["d"].append(box(cell, "met2", 0, plate, xd1, y1))
        if comb == "s":
            pins["s"].append(pins["b"][0])
        else:
            pins["s"].append(box(cell, "met2", xd0, y0, xr, source_top))

    # spines, none for a comb's own terminal
    for terminal, layer, x in (("g", "met1", 0), ("d", "met2", 0), ("b", "met1", xr - SPINE), ("s", "met2", xr - SPINE)):
        if terminal == comb:
            continue
        low, high = pins[terminal][0][1], pins[terminal][-1][3]
        pins[terminal].append(box(cell, layer, x, low, x + SPINE, high))

    # 5 v marker, and the well of a pmos
    well_top = {None: rows * step + TAP, "s": top + BAR, "d": y1}[comb] + WELL
    well = box(cell, "hvi", xd0 - WELL, -WELL, xd1 + WELL, well_top)
    if not nmos:
        pins["well"] = [box(cell, "nwell", *well)]

    # a native array sits in a p-well of its own: deep nwell under it, an nwell
    # ring over the deep nwell's edge with an n+ tap ring, the top side on met1
    if kind == "native":
        active = (xd0, 0, xd1, rows * step + TAP)
        box(cell, "dnwell", *grown(active, ISO_DNWELL))
        outer = grown(active, RING)
        frame(cell, "nwell", outer, RING - ISO_GAP)
        box(cell, "hvi", *outer)
        inner, edge = RING_TAP
        ring = grown(active, edge)
        frame(cell, "tap", ring, edge - inner)
        frame(cell, "nsdm", grown(ring, 0.125), edge - inner + 0.25)
        sides = frame(cell, "li", ring, edge - inner)
        for x0, y0, x1, y1 in sides[:2]:
            cuts(cell, "licon", x0 + 0.12, y0, x1 - 0.12, y1)
        for x0, y0, x1, y1 in sides[2:]:
            cuts(cell, "licon", x0, y0 + 0.1, x1, y1 - 0.1)
        x0, y0, x1, y1 = sides[1]
        cuts(cell, "mcon", x0 + 0.12, y0, x1 - 0.12, y1)
        pins["ring"] = [box(cell, "met1", *sides[1])]
        pins["well"] = [outer]
    return to_origin(cell, pins)


def res_head(cell, x0, x1, edge, out):
    # out is +1 for the head above the body, -1 below it
    far = edge + out * HEAD
    stripes = int((x1 - x0 - 0.69) / 0.71 + 1e-6) + 1
    middle = (x0 + x1) / 2
    low, high = sorted((edge, far - out * 0.08))
    for i in range(stripes):
        x = middle + (i - (stripes - 1) / 2) * 0.71
        box(cell, "licon", x - 0.095, low, x + 0.095, high)
    y0, y1 = sorted((edge - out * 0.08, far))
    box(cell, "li", x0, y0, x1, y1)
    m = cuts(cell, "mcon", x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08)
    return box(cell, "met1", m[0] - 0.03, m[1] - 0.06, m[2] + 0.03, m[3] + 0.06)


def res_body(cell, x, width, length):
    box(cell, "poly", x, 0, x + width, length + 2 * HEAD)
    box(cell, "polyres", x, HEAD, x + width, HEAD + length)
    return res_head(cell, x, x + width, HEAD, -1), res_head(cell, x, x + width, HEAD + length, 1)


def via_pad(cell, x, y):
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(cell, "met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def resistor(name, width, length):
    # one res_high_po body between two dummies; the dummies are shorted end to
    # end on met1 and joined under the cell on met2 ("dummy" pin)
    assert width in RES_WIDTHS, f"res_high_po width {width} is not one of {RES_WIDTHS}"
    cell = gdstk.Cell(name)
    pitch = width + RES_SPACE
    bottom, upper = res_body(cell, 0, width, length)
    top = length + 2 * HEAD
    box(cell, "npc", -pitch - 0.095, -0.095, pitch + width + 0.095, top + 0.095)
    box(cell, "psdm", -pitch - 0.11, -0.11, pitch + width + 0.11, top + 0.11)
    box(cell, "rpm", -pitch - 0.2, -0.2, pitch + width + 0.2, top + 0.2)

    bar = -0.52
    for x in (-pitch, pitch):
        low, high = res_body(cell, x, width, length)
        box(cell, "met1", low[0], bar, low[2], high[3])
        via_pad(cell, (low[0] + low[2]) / 2, bar + 0.16)
    dummy = box(cell, "met2", -pitch + width / 2 - 0.16, bar, pitch + width / 2 + 0.16, bar + 0.32)
    return to_origin(cell, {"n": [bottom], "p": [upper], "dummy": [dummy]})


def mim(name, width, length):
    cell = gdstk.Cell(name)
    box(cell, "capm", 0, 0, width, length)
    plate = box(cell, "met3", -0.2, -0.2, width + 1.66, length + 0.2)
    cuts(cell, "via3", 0.3, 0.3, width - 0.3, length - 0.3)
    top = box(cell, "met4", 0.195, 0.195, width - 0.195, length - 0.195)

    # bottom plate up to met4 beside the cap
    cuts(cell, "via3", width + 1.3, 0.1, width + 1.5, length - 0.1)
    strip = box(cell, "met4", width + 1.16, -0.14, width + 1.64, length + 0.14)
    ledge = (width + 0.5, plate[1], plate[2], plate[3])
    return to_origin(cell, {"top": [top], "bottom": [strip, ledge]})


def tie(cell, x, y):
    # p+ substrate tap up to met1
    tap = box(cell, "tap", x - 0.205, y - 0.5, x + 0.205, y + 0.5)
    box(cell, "psdm", tap[0] - 0.125, tap[1] - 0.125, tap[2] + 0.125, tap[3] + 0.125)
    cuts(cell, "licon", tap[0] + 0.12, tap[1] + 0.12, tap[2] - 0.12, tap[3] - 0.12)
    li = box(cell, "li", *tap)
    m = cuts(cell, "mcon", li[0] + 0.08, li[1] + 0.08, li[2] - 0.08, li[3] - 0.08)
    return box(cell, "met1", m[0] - 0.06, m[1] - 0.06, m[2] + 0.06, m[3] + 0.06)


def place(top, part, x, y, flip=False, mirror=False):
    # flip turns the part upside down, mirror left to right
    cell, pins = part
    _, (width, height) = cell.bounding_box()
    if flip:
        top.add(gdstk.Reference(cell, (x, y + height), x_reflection=True))
    elif mirror:
        top.add(gdstk.Reference(cell, (x + width, y), rotation=math.pi, x_reflection=True))
    else:
        top.add(gdstk.Reference(cell, (x, y)))

    def move(rect):
        a, b, c, d = rect
        if flip:
            b, d = height - d, height - b
        if mirror:
            a, c = width - c, width - a
        return (snap(x + a), snap(y + b), snap(x + c), snap(y + d))

    placed = {name: [move(rect) for rect in rects] for name, rects in pins.items()}
    placed["box"] = (x, y, snap(x + width), snap(y + height))
    return placed


def tied_resistor(top, name, size, x, y):
    # dummies to a substrate tap on the left
    resistor_pins = place(top, resistor(name, *size), x, y)
    bar = resistor_pins["dummy"][0]
    tie(top, x - 1.5, bar[1] + 0.16)
    via_pad(top, x - 1.5, bar[1] + 0.16)
    box(top, "met2", x - 1.66, bar[1], bar[0] + 0.1, bar[3])
    return resistor_pins


def write(top, output):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{output}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
