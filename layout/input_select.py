from pathlib import Path

import gdstk

from parts import SPINE, box, finger_array, label, place, snap, stack, write

# finger width, length and fingers, as in circuits/input_select.spice
MS0 = (10, 0.5, 56)
MS1 = (10, 0.5, 56)
MH = (10, 0.5, 20)
LOGIC_N = (4, 0.5, 1)
INVERTER_P = (8, 0.5, 1)
NOR_P = (16, 0.5, 1)

OUTPUT = Path(__file__).resolve().parent.parent / "build" / "layout" / "input_select.gds"

# placement
AXIS_GAP = 2.0     # series drain spine to series drain spine, tia_in between
ROW_GAP = 1.0      # shunt row to series row
LANE = 3.5         # series row to the logic's vss rail
COLUMN_GAP = 2.5
CHANNEL = 5.6      # logic nmos row to pmos row, three met3 tracks
SIDE_WIRE = 5.0    # shunt gate wires, outside the switch arrays
ELE_WIDTH = 3.0    # ele wires beyond the arrays


def gate_tap(top, column, track):
    # gate stub to the left of the column, up to a met3 track
    x = column["n"]["box"][0]
    box(top, "met1", x - 1.6, track[0], x + SPINE, track[1])
    stack(top, "met1", "met3", x - 1.6, track[0], x - 0.6, track[1])
    return x - 1.6, x - 0.6


def drain_tap(top, column, track):
    x = column["n"]["box"][0]
    stack(top, "met2", "met3", x, track[0], x + SPINE, track[1])
    return x, x + SPINE


def segment(top, track, *spans):
    low = min(span[0] for span in spans)
    high = max(span[1] for span in spans)
    return box(top, "met3", low, track[0], high, track[1])


def bridge(top, left, right):
    # source spine of the left pmos to the drain spine of the right one
    source, drain = left["s"][-1], right["d"][-1]
    middle = snap((source[2] + drain[0]) / 2)
    box(top, "met2", source[0], source[1], middle + 0.4, source[1] + 2)
    box(top, "met2", middle - 0.4, source[1], middle + 0.4, drain[3])
    box(top, "met2", middle - 0.4, drain[3] - 2, drain[2], drain[3])


def switch_plate(top, shunt, series):
    # shunt top tap row to series bottom tap row, both vss
    upper = max(shunt["b"][:-1], key=lambda rect: rect[1])
    lower = min(series["b"][:-1], key=lambda rect: rect[1])
    box(top, "met1", min(upper[0], lower[0]), upper[1], max(upper[2], lower[2]), lower[3])


def draw():
    top = gdstk.Cell("input_select")

    # series switches, mirror images about tia_in
    ms0_cell = finger_array("ms0", "nfet", *MS0)
    ms1_cell = finger_array("ms1", "nfet", *MS1)
    mh0_cell = finger_array("mh0", "nfet", *MH)
    mh1_cell = finger_array("mh1", "nfet", *MH)
    ms0_size = ms0_cell[0].bounding_box()[1]
    ms1_size = ms1_cell[0].bounding_box()[1]
    mh_size = mh0_cell[0].bounding_box()[1]
    span = max(ms0_size[0], ms1_size[0])
    axis = snap(AXIS_GAP / 2 + span)
    right = snap(axis + AXIS_GAP / 2 + span)

    y_series = snap(mh_size[1] + ROW_GAP)
    ms0 = place(top, ms0_cell, snap(axis - AXIS_GAP / 2 - ms0_size[0]), y_series, mirror=True)
    ms1 = place(top, ms1_cell, snap(axis + AXIS_GAP / 2), y_series)

    # shunt switches below, drains at the outer edges next to the series sources
    mh0 = place(top, mh0_cell, 0, 0)
    mh1 = place(top, mh1_cell, snap(right - mh_size[0]), 0, mirror=True)

    # shunt sources and taps to vss
    for shunt, series in ((mh0, ms0), (mh1, ms1)):
        stack(top, "met1", "met2", *shunt["s"][-1])
        switch_plate(top, shunt, series)

    # tia_in across the axis
    tia_in = box(top, "met2", ms0["d"][-1][0], ms0["d"][0][1], ms1["d"][-1][2], ms0["d"][0][3])

    # ele wires from shunt drain to series source
    ele = []
    for shunt, series, outward in ((mh0, ms0, -1), (mh1, ms1, 1)):
        drain, source = shunt["d"][-1], series["s"][-1]
        if outward < 0:
            x0, x1 = drain[0] - ELE_WIDTH, drain[2]
        else:
            x0, x1 = drain[0], drain[2] + ELE_WIDTH
        wire = stack(top, "met2", "met3", x0, drain[1], x1, source[3])
        box(top, "met2", min(x0, source[0]), source[1], max(x1, source[2]), source[3])
        ele.append(wire)

    # logic rows
    columns = (("mh0n", "mh0p", INVERTER_P), ("mg0a", "mg0d", NOR_P), ("mg0b", "mg0c", NOR_P),
               ("mi1n", "mi1p", INVERTER_P), ("mg1a", "mg1d", NOR_P), ("mg1b", "mg1c", NOR_P),
               ("mh1n", "mh1p", INVERTER_P))
    parts = [(finger_array(n, "nfet", *LOGIC_N), finger_array(p, "pfet", *size)) for n, p, size in columns]
    widths = [max(n[0].bounding_box()[1][0], p[0].bounding_box()[1][0]) for n, p in parts]
    n_height = parts[0][0][0].bounding_box()[1][1]
    series_top = ms0["box"][3]
    y_nmos = snap(series_top + LANE + 1.0)
    y_pmos = snap(y_nmos + n_height + CHANNEL)
    x = snap(axis - (sum(widths) + COLUMN_GAP * (len(widths) - 1)) / 2)
    logic = []
    for (n_part, p_part), width in zip(parts, widths):
        logic.append({"n": place(top, n_part, x, y_nmos), "p": place(top, p_part, x, y_pmos)})
        x = snap(x + width + COLUMN_GAP)
    h0, g0a, g0b, sel, g1a, g1b, h1 = logic

    # column gates and output drains
    for column in logic:
        n_gate, p_gate = column["n"]["g"][-1], column["p"]["g"][-1]
        box(top, "met1", n_gate[0], n_gate[1], n_gate[2], p_gate[3])
    for column in (h0, g0a, sel, g1a, h1):
        n_drain, p_drain = column["n"]["d"][-1], column["p"]["d"][-1]
        box(top, "met2", n_drain[0], n_drain[1], n_drain[2], p_drain[3])

    # sources to bodies
    for column in logic:
        stack(top, "met1", "met2", *column["n"]["s"][-1])
        if column not in (g0a, g1a):
            stack(top, "met1", "met2", *column["p"]["s"][-1])

    # nor series nodes
    bridge(top, g0a["p"], g0b["p"])
    bridge(top, g1a["p"], g1b["p"])

    # track a carries g0 and g1, track b sel and sel_b, track c pd
    bottom = snap(y_nmos + n_height + 1.0)
    track_a = (bottom, bottom + 0.8)
    track_b = (bottom + 1.4, bottom + 2.2)
    track_c = (bottom + 2.8, bottom + 3.6)
    for column in (g0b, g1b):
        n_drain = column["n"]["d"][-1]
        box(top, "met2", n_drain[0], n_drain[1], n_drain[2], track_a[1])

    # series gates come down from track a next to the axis
    drops = []
    for series in (ms0, ms1):
        spine = series["g"][-1]
        stack(top, "met1", "met3", spine[0], series_top + 0.6, spine[2], series_top + 1.4)
        box(top, "met1", *spine[:3], series_top + 1.4)
        drops.append(box(top, "met3", spine[0], series_top + 0.6, spine[2], track_a[1]))

    segment(top, track_a, gate_tap(top, h0, track_a), drain_tap(top, g0a, track_a),
            drain_tap(top, g0b, track_a), drops[0][::2])
    segment(top, track_a, drops[1][::2], drain_tap(top, g1a, track_a),
            drain_tap(top, g1b, track_a), gate_tap(top, h1, track_a))
    sel_wire = segment(top, track_b, gate_tap(top, g0a, track_b), gate_tap(top, sel, track_b))
    segment(top, track_b, drain_tap(top, sel, track_b), gate_tap(top, g1a, track_b))
    pd = segment(top, track_c, gate_tap(top, g0b, track_c), gate_tap(top, g1b, track_c))

    # vss rail
    rail = box(top, "met1", 0, y_nmos - 1.0, right, y_nmos + 0.5)
    for series in (ms0, ms1):
        tap = series["b"][-1]
        box(top, "met1", tap[0], tap[3] - 0.5, tap[2], rail[1] + 0.5)

    # vdd rail
    ceiling = max(column["p"]["box"][3] for column in logic)
    vdd = box(top, "met1", h0["p"]["box"][0], ceiling + 0.6, h1["p"]["box"][2], ceiling + 1.6)
    for column in logic:
        tap = column["p"]["b"][-1]
        box(top, "met1", tap[0], tap[3] - 0.5, tap[2], vdd[1] + 0.5)

    # one well for the pmos row
    low_well = min((column["p"]["well"][0] for column in logic), key=lambda rect: rect[3])
    well = (h0["p"]["well"][0][0], low_well[1], h1["p"]["well"][0][2], low_well[3])
    box(top, "nwell", *well)

    # shunt gates, down the outside of the arrays
    lane = (series_top + 1.6, series_top + 2.4)
    for column, shunt, outward in ((h0, mh0, -1), (h1, mh1, 1)):
        n_drain = column["n"]["d"][-1]
        box(top, "met2", n_drain[0], lane[0], n_drain[2], n_drain[3])
        gate = shunt["g"][-1]
        if outward < 0:
            x0 = snap(gate[0] - SIDE_WIRE)
            box(top, "met2", x0, lane[0], n_drain[2], lane[1])
            box(top, "met1", x0, gate[3] - 0.45, gate[2], gate[3])
        else:
            x0 = snap(gate[2] + SIDE_WIRE - SPINE)
            box(top, "met2", n_drain[0], lane[0], x0 + SPINE, lane[1])
            box(top, "met1", gate[0], gate[3] - 0.45, x0 + SPINE, gate[3])
        stack(top, "met1", "met2", x0, lane[0], x0 + SPINE, lane[1])
        box(top, "met1", x0, gate[3] - 0.45, x0 + SPINE, lane[1])

    # 5 v marker
    (x0, y0), (x1, y1) = top.bounding_box()
    box(top, "hvi", x0, y0, x1, y1)

    # ports
    label(top, "ele0", "met2", ele[0])
    label(top, "ele1", "met2", ele[1])
    label(top, "tia_in", "met2", tia_in)
    label(top, "sel", "met3", sel_wire)
    label(top, "pd", "met3", pd)
    label(top, "vdd", "met1", vdd)
    label(top, "vss", "met1", rail)
    return top


if __name__ == "__main__":
    write(draw(), OUTPUT)
