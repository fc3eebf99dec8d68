import math
from pathlib import Path

import gdstk

from parts import LAYERS, box, cuts, pin_label, snap, stack, write

BUILD = Path(__file__).resolve().parent.parent / "build" / "layout"
OUTPUT = BUILD / "rx_channel.gds"
BLOCKS = ("input_select", "tia_core", "bias", "bus_buffer", "out_switch")

# floorplan
PITCH = 250.0       # the array's row pitch, the most the channel may be high
MARGIN = 2.0        # bottom edge to tia_core and bus_buffer, top edge to the highest block
SELECT_GAP = 2.0    # bias to input_select
CHANNEL = 10.0      # tia_core to bus_buffer and bias, for the vertical runs on met3
BIAS_GAP = 3.2      # bus_buffer to bias, with tia_out over the gap
SWITCH_GAP = 5.0    # bus_buffer to out_switch
WIRE = 0.8
TOWER = 1.8         # met4 and met5 round one via4
STRAP = 6.0         # height of the core's supply straps
SPACE = {"met4": 0.4, "met5": 1.6}   # met4 wider than 3 um keeps 0.4

# column bus and rails at the right end
BUS_WIDTH = 6.0
VSS_WIDTH = 12.0
VDD_WIDTH = 16.0
RAIL_GAP = 4.0
BUMP = 10.0         # width of the met5 pad over each element input

# tracks in the channel, from the core's right edge
VBN_TRACK = (1.6, 2.6)
OUT_TRACK = (4.0, 5.5)
PD_TRACK = (7.2, 8.2)
SEL_TRACK = (5.9, 6.7)

# tia_in leaves the feedback capacitor's plate this far below the core's top edge, above
# the out stack beside the plate, and turns in the channel above the other tracks
IN_RUN = (2.5, 4.5)
IN_TURN = (4.5, 6.5)   # left of input_select
IN_WIDTH = 2.0
PD_ENTRY = (3.0, 3.8)  # above input_select's lower edge, below its element stacks
SEL_CLEAR = 1.0

# via3 onto bias's met3 columns at these heights, in its own coordinates, because
# its own met4 crosses the columns at other heights
VBB_TAP = (24.0, 24.8)
VBP_TAP = (22.3, 23.1)
VBPC_TAP = (27.2, 28.0)
PD_TAP = (28.6, 29.4)

# access points in each block's own coordinates, clear of its other metal
FOLLOWER_SOURCE = (100.0, 37.0, 112.0, 45.5)   # tia_core, met2 source plate of the follower
BUFFER_INPUT = (67.0, -1.2, 73.0, 1.6)         # bus_buffer, met1 left of the gate pad
BUFFER_VSS = (210.0, -2.5, 225.0, 4.88)        # bus_buffer, met2 over the substrate ties
BIAS_VBN = (175.0, 4.2, 178.5, 5.0)            # bias, met2 of vbn beside the wide met2 plate
BIAS_VDD = (214.5, 18.83, 223.5, 19.33)        # bias, met1 rail right of the met3 columns
BIAS_VSS = (1.8, 0.33, 13.8, 0.83)             # bias, met1 rail below the first met2
SWITCH_VDD = (59.8, -4.0, 67.0, -3.0)          # out_switch, met1 rail between two met3 columns


def read(name):
    library = gdstk.read_gds(str(BUILD / f"{name}.gds"))
    return next(cell for cell in library.top_level() if cell.name == name)


def ports(cell):
    # the largest shape under each label, on the label's own metal
    flat = cell.copy(cell.name + "_flat").flatten()
    found = {}
    for text in cell.labels:
        rects = [polygon.bounding_box() for polygon in flat.polygons
                 if (polygon.layer, polygon.datatype) == (text.layer, 20) and polygon.contain(text.origin)]
        (x0, y0), (x1, y1) = max(rects, key=lambda rect: (rect[1][0] - rect[0][0]) * (rect[1][1] - rect[0][1]))
        found[text.text] = (x0, y0, x1, y1)
    return found


def put(top, cell, x, y, flip=False, mirror=False):
    # flip turns the block upside down and mirror left to right, with the outline's lower left corner at x, y
    (x0, y0), (x1, y1) = cell.bounding_box()
    width, height = x1 - x0, y1 - y0
    if flip:
        top.add(gdstk.Reference(cell, (snap(x - x0), snap(y + y1)), x_reflection=True))
    elif mirror:
        top.add(gdstk.Reference(cell, (snap(x + x1), snap(y - y0)), rotation=math.pi, x_reflection=True))
    else:
        top.add(gdstk.Reference(cell, (snap(x - x0), snap(y - y0))))

    def at(rect):
        a, b, c, d = rect[0] - x0, rect[1] - y0, rect[2] - x0, rect[3] - y0
        if flip:
            b, d = height - d, height - b
        if mirror:
            a, c = width - c, width - a
        return (snap(x + a), snap(y + b), snap(x + c), snap(y + d))

    placed = {name: at(rect) for name, rect in ports(cell).items()}
    placed["box"] = (x, y, snap(x + width), snap(y + height))
    return placed, at


def centre(rect):
    return (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2


def band(middle, width=WIRE):
    return snap(middle - width / 2), snap(middle + width / 2)


def tower(top, x0, y0, x1, y1):
    # via4 needs 0.19 of met4 and 0.31 of met5 round it
    box(top, "met4", x0, y0, x1, y1)
    box(top, "met5", x0, y0, x1, y1)
    cuts(top, "via4", x0 + 0.31, y0 + 0.31, x1 - 0.31, y1 - 0.31)


def drop(top, low, rect):
    # from met5 down to a pin on low, the tower at least TOWER high
    stack(top, low, "met4", *rect)
    x0, y0, x1, y1 = rect
    bottom, ceiling = band((y0 + y1) / 2, TOWER)
    rect = (x0, min(y0, bottom), x1, max(y1, ceiling))
    tower(top, *rect)
    return rect


def free_band(top, low, high, width, *areas):
    # the lowest band of this width between low and high that keeps its spacing to the
    # channel's own metal in every area, given as (layer, x0, x1)
    y = low
    while y + width <= high:
        blocked = []
        for layer, x0, x1 in areas:
            space = SPACE[layer]
            for polygon in top.polygons:
                (a, b), (c, d) = polygon.bounding_box()
                if ((polygon.layer, polygon.datatype) == LAYERS[layer] and a < x1 + space and c > x0 - space
                        and b < y + width + space and d > y - space):
                    blocked.append(d + space)
        if not blocked:
            return snap(y), snap(y + width)
        y = snap(max(blocked) + 0.005)
    raise ValueError(f"rx_channel: no {width} um band free between {low} and {high}")


def draw():
    top = gdstk.Cell("rx_channel")
    cells = {name: read(name) for name in BLOCKS}

    # core upside down at the bottom left, so that its input lies along its top edge
    core, core_at = put(top, cells["tia_core"], 0, MARGIN, flip=True)
    ceiling = core["box"][3]

    # buffer upside down beside the core, bias above it with its outputs towards the core
    left = snap(core["box"][2] + CHANNEL)
    buffer, buffer_at = put(top, cells["bus_buffer"], left, MARGIN, flip=True)
    bias, bias_at = put(top, cells["bias"], left, snap(buffer["box"][3] + BIAS_GAP), mirror=True)

    # input_select above bias, turned and raised to bring its tia_in pad nearest the core's input
    cell = cells["input_select"]
    (_, bottom), (_, upper) = cell.bounding_box()
    size = upper - bottom
    level = centre(ports(cell)["tia_in"])[1] - bottom
    target = ceiling - sum(IN_RUN) / 2
    lowest = snap(bias["box"][3] + SELECT_GAP)
    highest = snap(PITCH - MARGIN - size)
    choices = []
    for flip in (False, True):
        middle = size - level if flip else level
        y = snap(min(max(target - middle, lowest), highest))
        choices.append((abs(y + middle - target), flip, y))
    _, flip, y = min(choices)
    selector, _ = put(top, cell, left, y, flip=flip)
    height = snap(max(ceiling, selector["box"][3]) + MARGIN)
    assert height <= PITCH, f"rx_channel is {height} um high, more than the pitch of {PITCH} um"

    # out_switch at the right end, its a level with the buffer's out bar
    pad = ports(cells["out_switch"])["a"]
    (_, y0), _ = cells["out_switch"].bounding_box()
    y = snap(centre(buffer["out"])[1] - centre(pad)[1] + y0)
    switch, switch_at = put(top, cells["out_switch"], snap(buffer["box"][2] + SWITCH_GAP), y)

    def track(offset):
        return snap(core["box"][2] + offset[0]), snap(core["box"][2] + offset[1])

    # bus, vss and vdd from the bottom edge to the top edge
    x = snap(centre(switch["bus"])[0] - BUS_WIDTH / 2)
    bus = box(top, "met4", x, 0, x + BUS_WIDTH, height)
    stack(top, "met3", "met4", bus[0], switch["bus"][1] + 0.5, bus[2], switch["bus"][3] - 0.5)
    x = snap(switch["box"][2] + RAIL_GAP)
    vss = box(top, "met4", x, 0, x + VSS_WIDTH, height)
    x = snap(vss[2] + 2 * RAIL_GAP)
    vdd = box(top, "met5", x, 0, x + VDD_WIDTH, height)

    # tia_in: from the feedback capacitor's met3 plate along the core's top edge, through
    # the channel's upper end and across to input_select's pad
    pad = selector["tia_in"]
    stack(top, "met2", "met3", *pad)
    y0, y1 = snap(ceiling - IN_RUN[1]), snap(ceiling - IN_RUN[0])
    x0, x1 = snap(left - IN_TURN[1]), snap(left - IN_TURN[0])
    low, high = band(centre(pad)[1], IN_WIDTH)
    box(top, "met3", snap(centre(core["in"])[0]), y0, x1, y1)
    box(top, "met3", x0, min(y0, low), x1, max(y1, high))
    box(top, "met3", x0, low, snap(centre(pad)[0]), high)

    # tia_out: follower source east to the channel, down, and under bias to the buffer's gate
    source = stack(top, "met2", "met4", *core_at(FOLLOWER_SOURCE))
    x0, x1 = track(OUT_TRACK)
    y0, y1 = band(centre(source)[1], 1.5)
    box(top, "met4", source[0], y0, x1, y1)
    stack(top, "met3", "met4", x0, y0, x1, y1)
    low = band((buffer["box"][3] + bias["box"][1]) / 2, 1.0)
    box(top, "met3", x0, low[0], x1, y1)
    stack(top, "met3", "met4", x0, low[0], x1, low[1])
    gate = buffer_at(BUFFER_INPUT)
    box(top, "met1", *gate)
    gate = stack(top, "met1", "met4", gate[0], gate[1], gate[2] - 0.8, gate[3])
    box(top, "met4", x0, low[0], gate[2], low[1])
    box(top, "met4", gate[0], gate[1], gate[2], low[1])

    # buf: out bar's end up to met2 and across to a
    bar = buffer["out"]
    end = stack(top, "met1", "met2", bar[2] - 2, bar[1], bar[2], bar[3])
    box(top, "met2", end[0], end[1], switch["a"][0] + 1, end[3])

    # vbn leaves on met1 along the core's edge, because the out column's met2 covers the sink gate
    pin = ports(cells["tia_core"])["vbn"]
    pin = core_at((pin[0], pin[1], pin[2], pin[1] + 0.6))
    x0, x1 = track(VBN_TRACK)
    box(top, "met1", pin[0], pin[1], x1, pin[3])
    stack(top, "met1", "met3", x0, pin[1], x1, pin[3])
    target = stack(top, "met2", "met4", *bias_at(BIAS_VBN))
    box(top, "met3", x0, target[1], x1, pin[3])
    stack(top, "met3", "met4", x0, target[1], x1, target[3])
    box(top, "met4", x0, target[1], target[2], target[3])

    # vbp: from the core's filter resistor down its left side on met3 where the resistor
    # lies above the tap, then one run to bias's column
    head = stack(top, "met1", "met4", *core["vbp"])
    y0, y1 = bias_at((0, VBP_TAP[0], 1, VBP_TAP[1]))[1::2]
    if y0 < head[1] or y1 > head[3]:
        x0, x1 = band(centre(head)[0])
        box(top, "met3", x0, min(y0, head[1]), x1, max(y1, head[3]))
        stack(top, "met3", "met4", x0, y0, x1, y1)
    column = bias["vbp"]
    stack(top, "met3", "met4", column[0], y0, column[2], y1)
    box(top, "met4", head[0], y0, column[2], y1)

    # vbpc: to the core's left edge, then on met3 onto its cascode gate column
    y0, y1 = bias_at((0, VBPC_TAP[0], 1, VBPC_TAP[1]))[1::2]
    column = bias["vbpc"]
    stack(top, "met3", "met4", column[0], y0, column[2], y1)
    gates = core["vbpc"]
    stack(top, "met3", "met4", gates[0], y0, gates[2], y1)
    box(top, "met4", gates[0], y0, column[2], y1)
    low = min(gates[3] - 3, y0)
    box(top, "met3", gates[0], low, gates[2], y1)
    stack(top, "met2", "met3", gates[0], low, gates[2], low + 2.5)

    # vbb: east over bias, then down over the buffer to its filter resistor
    y0, y1 = bias_at((0, VBB_TAP[0], 1, VBB_TAP[1]))[1::2]
    column = bias["vbb"]
    stack(top, "met3", "met4", column[0], y0, column[2], y1)
    head = stack(top, "met1", "met4", *buffer["vbb"])
    box(top, "met4", column[0], y0, head[2], y1)
    box(top, "met4", head[0], head[1], head[2], y1)

    # iref: left edge to bias's pin switch
    pin = stack(top, "met2", "met4", *bias["iref"])
    y0, y1 = band(centre(pin)[1])
    iref = box(top, "met4", 0, y0, pin[2], y1)

    # pd: left edge to bias, then a trunk in the channel, on met3 down to out_switch
    # and on met4 up to the core's lane and input_select
    y0, y1 = bias_at((0, PD_TAP[0], 1, PD_TAP[1]))[1::2]
    column = bias["pd"]
    stack(top, "met3", "met4", column[0], y0, column[2], y1)
    pd = box(top, "met4", 0, y0, column[2], y1)
    x0, x1 = track(PD_TRACK)
    stack(top, "met3", "met4", x0, y0, x1, y1)
    lower = switch["pd"]
    box(top, "met3", x0, lower[1], x1, y1)
    box(top, "met3", x0, lower[1], lower[0] + 1, lower[3])
    lane = core["pd"]
    lane = stack(top, "met1", "met4", lane[0] + 1.2, lane[1], lane[0] + 5.2, lane[3])
    box(top, "met4", lane[0], lane[1], x1, lane[3])
    wire = selector["pd"]
    stack(top, "met3", "met4", wire[2] - 2, wire[1], wire[2], wire[3])
    entry = selector["box"][1] + PD_ENTRY[0], selector["box"][1] + PD_ENTRY[1]
    box(top, "met4", x0, entry[0], wire[2], entry[1])
    box(top, "met4", wire[2] - 2, entry[0], wire[2], wire[3])
    box(top, "met4", x0, y0, x1, max(lane[3], entry[1]))

    # oe: left edge on met4, down to met3 past the channel, under the bus to out_switch
    wire = switch["oe"]
    oe = box(top, "met4", 0, wire[1], left + 3, wire[3])
    stack(top, "met3", "met4", left + 1, wire[1], left + 3, wire[3])
    box(top, "met3", left + 1, wire[1], wire[0] + 1, wire[3])

    # sel: left edge to input_select's decoder, straight where the decoder lies above the
    # core, and otherwise over the core's vdd sheet and up the channel on met3, because a
    # straight run would cross the input device
    wire = selector["sel"]
    if wire[1] > ceiling + SEL_CLEAR:
        sel = box(top, "met4", 0, wire[1], wire[0] + 2, wire[3])
        stack(top, "met3", "met4", wire[0], wire[1], wire[0] + 2, wire[3])
    else:
        x0, x1 = track(SEL_TRACK)
        sheet = core["vdd"]
        y0, y1 = free_band(top, sheet[1] + SEL_CLEAR, sheet[3], WIRE, ("met4", 0, x1))
        sel = box(top, "met4", 0, y0, x1, y1)
        stack(top, "met3", "met4", x0, y0, x1, y1)
        box(top, "met3", x0, y0, x1, wire[3])
        box(top, "met3", x0, wire[1], wire[0] + 1, wire[3])

    # element pads on met5, over input_select's met3 stacks
    bumps = {}
    for name in ("ele0", "ele1"):
        pad = selector[name]
        stack(top, "met3", "met4", *pad)
        cuts(top, "via4", pad[0] + 0.31, pad[1] + 0.31, pad[2] - 0.31, pad[3] - 0.31)
        middle = centre(pad)[0]
        bumps[name] = box(top, "met5", snap(middle - BUMP / 2), pad[1], snap(middle + BUMP / 2), pad[3])

    # vdd: met5 straps from the rail
    strap = drop(top, "met1", switch_at(SWITCH_VDD))
    box(top, "met5", strap[0], strap[1], vdd[2], strap[3])
    sheet = buffer["vdd"]
    shared = band(centre(sheet)[1], 6)
    strap = drop(top, "met2", (sheet[2] - 25, shared[0], sheet[2] - 10, shared[1]))
    box(top, "met5", strap[0], strap[1], vdd[2], strap[3])
    strap = drop(top, "met1", bias_at(BIAS_VDD))
    box(top, "met5", strap[0], strap[1], vdd[2], strap[3])
    rail = selector["vdd"]
    strap = drop(top, "met1", (rail[2] - 16, rail[1], rail[2] - 2, rail[3]))
    box(top, "met5", strap[0], strap[1], vdd[2], strap[3])

    # vss: out_switch on met4, the others on met5 straps that cross the bus
    rail = switch["vss"]
    stack(top, "met1", "met4", rail[2] - 9, rail[1], rail[2] - 1, rail[3])
    box(top, "met4", rail[2] - 9, rail[1], vss[2], rail[3])
    plate = drop(top, "met2", buffer_at(BUFFER_VSS))
    foot = drop(top, "met1", bias_at(BIAS_VSS))
    straps = [(min(plate[0], foot[0]), plate[1], vss[2], foot[3])]
    rail = selector["vss"]
    strap = drop(top, "met1", (rail[2] - 11, rail[1], rail[2] - 1.5, rail[3]))
    straps.append((strap[0], strap[1], vss[2], strap[3]))
    for strap in straps:
        box(top, "met5", *strap)

    # the core's strap, level with input_select, steps onto input_select's own, as it
    # would otherwise cross the element pads
    rail = core["vss"]
    x0, x1 = rail[2] - 16, rail[2] - 6
    if rail[3] + MARGIN > selector["box"][1]:
        y0, y1 = free_band(top, rail[1] + 0.5, rail[3] - 0.5, STRAP, ("met4", x0, x1))
        foot = drop(top, "met3", (x0, y0, x1, y1))
        y0 = snap(strap[3] - STRAP)
        box(top, "met5", x0, min(y0, foot[1]), x1, max(strap[3], foot[3]))
        straps.append((x0, y0, vss[2], strap[3]))
    else:
        y0, y1 = free_band(top, rail[1] + 0.5, rail[3] - 0.5, STRAP, ("met4", x0, x1), ("met5", x0, vss[0] - 2))
        drop(top, "met3", (x0, y0, x1, y1))
        straps.append((x0, y0, vss[2], y1))
    box(top, "met5", *straps[-1])

    # straps that overlap share one tower, as two would put via4 on via4
    towers = []
    for _, y0, _, y1 in sorted(straps, key=lambda strap: strap[1]):
        if towers and y0 <= towers[-1][1]:
            towers[-1] = (towers[-1][0], max(towers[-1][1], y1))
        else:
            towers.append((y0, y1))
    for y0, y1 in towers:
        tower(top, vss[0], y0, vss[2], y1)

    # the core's vdd on the buffer's strap while its sheet spans it, and otherwise on
    # a strap of its own where the sheet is clear
    sheet = core["vdd"]
    x = snap(centre(sheet)[0])
    if sheet[1] <= shared[0] and shared[1] <= sheet[3]:
        y0, y1 = shared
    else:
        y0, y1 = free_band(top, sheet[1] + 0.5, sheet[3] - 0.5, 6, ("met4", x - 7.5, x + 7.5),
                           ("met5", x - 7.5, vdd[0] - 2))
    drop(top, "met2", (x - 7.5, y0, x + 7.5, y1))
    box(top, "met5", x - 7.5, y0, vdd[2], y1)

    # ports
    pin_label(top, "ele0", "met5", bumps["ele0"])
    pin_label(top, "ele1", "met5", bumps["ele1"])
    pin_label(top, "bus", "met4", bus)
    for name, wire in (("sel", sel), ("oe", oe), ("pd", pd), ("iref", iref)):
        pin_label(top, name, "met4", (0, wire[1], 2, wire[3]))
    pin_label(top, "vdd", "met5", vdd)
    pin_label(top, "vss", "met4", vss)
    return top


if __name__ == "__main__":
    write(draw(), OUTPUT)
