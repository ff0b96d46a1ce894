"""Shared bias of the differential core"""

import gdstk

from bias import (
    ENABLE_Y, ENB_BUS, MIM_SIDE, PMOS_TRACKS,
    draw_buffer, draw_reference, pad, resistor_across, stack_divider, tab,
)
from devices import MET1, MET2, MET3, MET4, NWELL, RPM, Mim, Mos, label_pins, rect, tap_ring, via

# Common-centroid map of the mirror, point-symmetric about its middle, with a dummy at each end of a row.
# a: reference vbn side, b: reference vbp side (diode), c: M1 replicas' copy, d: M2 replicas' copy, x: dummy.
MIRROR = [
    "xabcdcabcabdcx",
    "xcdabdccdbadcx",
    "xcdbacbacdcbax",
]

# the single-ended reference, start-up, buffer and mirror, moved so that the mirror is centred on the axis
SHIFT = (-146.795, 24.0)

# gate feeds along the bottom edge, met3 buses over them, one per net, and the resistor rows over the buses
FEED_ROW = 1.6
BUSES = {"filt1": 3.0, "copy1": 3.8, "rep1": 4.6, "vc1": 5.4, "rep2": 6.2, "vc2": 7.0, "filt2": 7.8, "lev1": 8.6,
         "base1": 9.4}
ROWS = 11.0
RAIL = (25.6, 26.6)
G1_FEED = 138.0
MIM_Y = 60.0
MIM_GAP = 3.0
HEIGHT = MIM_Y + MIM_SIDE + 2.0
CHANNEL = (54.0, 54.4)
LEFT = -142.0


def shifted(box):
    x0, y0, x1, y1 = box
    return (x0 + SHIFT[0], y0 + SHIFT[1], x1 + SHIFT[0], y1 + SHIFT[1])


def riser(cell, x, y0, y1, width=0.4):
    """A met2 run centred on x."""
    return rect(cell, MET2, x - width / 2, y0, x + width / 2, y1)


def tap_bus(cell, net, x, width=0.4):
    """Drop a via from a met2 riser centred on x onto a bus."""
    y = BUSES[net]
    via(cell, (x - width / 2, y, x + width / 2, y + 0.4), MET2, MET3)


def head_pad(cell, head, x, y):
    """A met1 strip over a resistor head lying along x at row y, with a via1 pad centred on x."""
    rect(cell, MET1, min(head[0] + 0.2, x - 0.2), y - 0.025, max(head[2] - 0.2, x + 0.2), y + 0.375)
    pad(cell, x - 0.2, y - 0.025)


def switch(cell, x0, y0, width=1.1):
    """One NMOS of L = 0.15 um with its gate bus on top, in a substrate ring tied down to the ground rail."""
    ring = tap_ring(cell, x0, y0, x0 + 3.6, y0 + 3.2)
    device = Mos(cell, x0 + 1.1, y0 + 1.0, width, 0.15, 1, buses=("top",))
    rect(cell, MET1, x0 + 2.0, RAIL[0], x0 + 2.6, ring[1] + 0.29)
    return ring, device


def draw(lib, taps):
    """taps holds the x of the p half's stage pins under the bias: vc1, rep1, rep2, vc2 and g2."""
    cell = lib.new_cell("bias_diff")
    pins = {}
    up = SHIFT[1] - 22.0

    # reference, start-up, buffer and mirror, drawn once at their single-ended places and moved
    reference = lib.new_cell("bias_diff_reference")
    places = draw_reference(reference, {}, MIRROR)
    draw_buffer(reference, places["rep1_x"], places["nmos_ring"])
    cell.add(gdstk.Reference(reference, SHIFT))
    mirror_ring = shifted(places["mirror_ring"])
    row_ys = [y + SHIFT[1] for y in places["row_ys"]]
    mirror_right = places["mirror_right"] + SHIFT[0]
    top_bus = shifted(places["rows"][-1][1].buses["top"])
    copy1_x = places["rep1_x"] + SHIFT[0] + 0.2
    filt1_x = places["filt1_x"] + SHIFT[0]
    row = places["row"] + SHIFT[1]

    # ground rail under the reference, the vss column of its start-up tap, and the vss pin on the axis
    rect(cell, MET1, 32.6 + SHIFT[0], RAIL[0], 140.0, RAIL[1])
    vss_column = 32.6 + SHIFT[0]
    rect(cell, MET2, vss_column, RAIL[0], vss_column + 1.4, MIM_Y - 0.15)
    pad(cell, vss_column, RAIL[0], vss_column + 1.4, RAIL[1])
    pins["vss"] = (MET1, rect(cell, MET1, -3.0, 0.0, 3.0, RAIL[1]))

    # buses under the reference, each as long as its taps need
    spans = {"filt1": (-137.7, 87.6), "copy1": (copy1_x, 37.0), "rep1": (-taps["rep1"], taps["rep1"]),
             "vc1": (-taps["vc1"], taps["vc1"]), "rep2": (-taps["rep2"], 62.5), "vc2": (-taps["vc2"], 116.0),
             "filt2": (-74.0, 110.0), "lev1": (9.04, 76.2), "base1": (12.04, 78.4)}
    for net, (x0, x1) in spans.items():
        y = BUSES[net]
        rect(cell, MET3, min(x0, x1) - 0.4, y, max(x0, x1) + 0.4, y + 0.4)

    # stage pins of both halves, each a riser from the bottom edge onto its bus
    for net in ("rep1", "rep2", "vc2", "vc1"):
        for side, sign in (("p", -1), ("n", 1)):
            x = sign * taps[net]
            width = 0.8 if net == "vc1" else 0.4
            top = MIM_Y - 2.4 if (net, side) == ("vc1", "p") else BUSES[net] + 0.4
            pins[net + side] = (MET2, riser(cell, x, 0.0, top, width))
            tap_bus(cell, net, x, width)

    # M1 replica copies down from the reference onto their bus
    riser(cell, copy1_x, BUSES["copy1"], SHIFT[1] + 0.4)
    tap_bus(cell, "copy1", copy1_x)

    # gate feeds in mirror image along the bottom edge, each g1 and g2 head straight over its pin
    # the feeds sit under the buses, so that the gate nets cross none of them
    for sign, side in ((-1, "p"), (1, "n")):
        for net, x_gate, length, inner_x in (("g1", G1_FEED, 48.3, 87.6), ("g2", taps["g2"], 12.0, 74.0)):
            # the g1 feed runs in from its head towards the axis, the g2 feed out from its head
            rightward = (sign < 0) == (net == "g1")
            span = length + 2 * 2.08
            x_feed = sign * x_gate - 1.04 if rightward else sign * x_gate + 1.04 - span
            left, right = resistor_across(cell, x_feed, FEED_ROW, 0.35, length)
            head_pad(cell, left if rightward else right, sign * x_gate, FEED_ROW)
            pins[net + side] = (MET2, riser(cell, sign * x_gate, 0.0, FEED_ROW + 0.375))
            bus = BUSES["filt1" if net == "g1" else "filt2"]
            x = sign * inner_x
            rect(cell, MET1, x - 0.4, FEED_ROW + 0.05, x + 0.4, bus + 0.4)
            via(cell, (x - 0.4, bus, x + 0.4, bus + 0.4), MET1, MET3)

    # M1 gate filter up to its capacitor, and round the left of the reference down to the feeds' bus
    riser(cell, filt1_x + 0.2, row - 0.025, MIM_Y - 2.4)
    riser(cell, -137.7, BUSES["filt1"], CHANNEL[1])
    tap_bus(cell, "filt1", -137.7)
    rect(cell, MET3, -137.9, CHANNEL[0], filt1_x + 0.4, CHANNEL[1])
    for x in (filt1_x + 0.2, -137.7):
        via(cell, (x - 0.2, CHANNEL[0], x + 0.2, CHANNEL[1]), MET2, MET3)

    # filter, level and cascode resistors over the buses, staggered so that each head has its own riser
    rows = [ROWS, ROWS + 1.2, ROWS + 2.4]
    filt2 = resistor_across(cell, 5.0, rows[0], 0.35, 19.6)
    cas1 = resistor_across(cell, 8.0, rows[1], 0.35, 19.6)
    level = resistor_across(cell, 11.0, rows[2], 0.35, 19.0)
    for (head, y), net in (((filt2[0], rows[0]), "rep2"), ((cas1[0], rows[1]), "lev1"), ((level[0], rows[2]), "base1"),
                           ((filt2[1], rows[0]), "filt2"), ((cas1[1], rows[1]), "vc1")):
        x = (head[0] + head[2]) / 2
        head_pad(cell, head, x, y)
        riser(cell, x, BUSES[net], y + 0.375)
        tap_bus(cell, net, x)
    x = (level[1][0] + level[1][2]) / 2
    rect(cell, MET1, x - 0.5, rows[2], x + 0.5, RAIL[1])

    # lift resistors, two 5.73 um units in parallel from copy1 to rep1
    lift_y = ROWS + 3.8
    lift_a = resistor_across(cell, 36.0, lift_y, 5.73, 1.31)
    lift_b = resistor_across(cell, 42.5, lift_y, 5.73, 1.31)
    rect(cell, RPM, 35.8, lift_y - 0.2, 48.17, lift_y + 5.93)
    rect(cell, MET1, lift_a[1][0], lift_y + 0.5, lift_b[0][2], lift_y + 1.3)
    pad(cell, 41.8, lift_y + 0.9)
    riser(cell, 42.0, BUSES["rep1"], lift_y + 1.3)
    tap_bus(cell, "rep1", 42.0)
    pad(cell, 36.8, lift_y + 4.8)
    pad(cell, 46.7, lift_y + 4.8)
    rect(cell, MET2, 36.8, lift_y + 4.8, 47.1, lift_y + 5.2)
    riser(cell, 37.0, BUSES["copy1"], lift_y + 5.2)
    tap_bus(cell, "copy1", 37.0)

    # M4 gate divider under the rail, vss at its top row, and the switch end and vc2 at its bottom rows
    divider = stack_divider(cell, 80.0, ROWS + 10.8, step=-1.2)
    rect(cell, MET1, 80.0, ROWS + 10.8, 80.66, RAIL[1])
    head_pad(cell, divider[9][1], 116.0, ROWS)
    riser(cell, 116.0, BUSES["vc2"], ROWS + 0.375)
    tap_bus(cell, "vc2", 116.0)

    # rep2 out of the mirror's first row to the right, and down onto its bus
    rep2_row = row_ys[0] + PMOS_TRACKS["rep2"][0]
    rect(cell, MET2, mirror_right - 0.6, rep2_row, 49.2, rep2_row + 0.4)
    riser(cell, 49.0, BUSES["rep2"], rep2_row + 0.4)
    tap_bus(cell, "rep2", 49.0)

    # level copy beside the mirror, its well joined to the mirror's and its gate on the top row's vbp track
    ring = tap_ring(cell, 46.0, 39.01 + up, 53.61, 46.99 + up, nwell=True)
    rect(cell, NWELL, 45.0, 38.5 + up, 45.9, 47.5 + up)
    rect(cell, MET1, mirror_ring[2] - 0.29, 46.4 + up, ring[0] + 0.29, 46.8 + up)
    level_copy = Mos(cell, 47.0, 40.5 + up, 5.0, 1.0, 4, pmos=True)
    level_copy.strap(cell, [0, 2, 4], 40.7 + up, 41.9 + up)
    rect(cell, MET2, ring[0], 40.7 + up, ring[2], 41.9 + up)
    for side in (ring[0], ring[2] - 0.29):
        pad(cell, side, 40.7 + up, side + 0.29, 41.9 + up)
    level_copy.strap(cell, [1, 3], 43.1 + up, 43.5 + up)
    rect(cell, MET2, 51.0, 43.1 + up, 54.6, 43.5 + up)
    riser(cell, 54.4, BUSES["lev1"], 43.5 + up)
    tap_bus(cell, "lev1", 54.4)
    vbp_row = row_ys[-1] + PMOS_TRACKS["vbp"][0]
    gate = tab(cell, level_copy, "top", 47.3, 48.1)
    via(cell, gate, MET1, MET2)
    rect(cell, MET2, mirror_right - 0.6, vbp_row, 48.1, vbp_row + 0.4)

    # power-down switches of rep2 and of the level, and the level's diode, on the rail
    enb_top = ENB_BUS[1] + SHIFT[1]
    low = RAIL[1] + 0.6
    for x0, net in ((62.0, "rep2"), (67.0, "lev1")):
        ring, device = switch(cell, x0, low)
        drain = (low + 1.05, low + 1.4)
        device.strap(cell, [0], *drain)
        rect(cell, MET2, x0 + 0.3, drain[0], device.strips[0], drain[1])
        riser(cell, x0 + 0.5, BUSES[net], drain[1])
        tap_bus(cell, net, x0 + 0.5)
        rect(cell, MET1, device.strips[1] - 0.13, low + 1.0, ring[2] - 0.29, low + 2.1)
        bus = device.buses["top"]
        gate = tab(cell, device, "top", bus[0], bus[2])
        via(cell, gate, MET1, MET2)
        rect(cell, MET2, bus[0], gate[1], bus[2], enb_top)
        via(cell, (bus[0], enb_top - 0.4, bus[2], enb_top), MET2, MET3)
    ring, diode = switch(cell, 75.5, low, width=1.5)
    rect(cell, MET1, diode.strips[0] - 0.13, low + 1.0, diode.strips[0] + 0.13, diode.buses["top"][3])
    drain = (low + 1.05, low + 1.4)
    diode.strap(cell, [0], *drain)
    rect(cell, MET2, 76.0, drain[0], diode.strips[0], drain[1])
    riser(cell, 76.2, BUSES["lev1"], drain[1])
    tap_bus(cell, "lev1", 76.2)
    diode.strap(cell, [1], *drain)
    rect(cell, MET2, diode.strips[1], drain[0], 78.6, drain[1])
    riser(cell, 78.4, BUSES["base1"], drain[1])
    tap_bus(cell, "base1", 78.4)

    # divider switch, in a well of its own fed from the level copy's ring
    ring = tap_ring(cell, 79.0, 39.5 + up, 82.5, 43.6 + up, nwell=True)
    rect(cell, MET1, 53.61, 42.5 + up, ring[0] + 0.29, 42.9 + up)
    div_off = Mos(cell, 80.0, 40.5 + up, 2.2, 0.15, 2, pmos=True, buses=("bottom",))
    rect(cell, MET1, ring[0] + 0.29, 41.0 + up, div_off.strips[0] + 0.13, 41.5 + up)
    rect(cell, MET1, div_off.strips[2] - 0.13, 41.0 + up, ring[2] - 0.29, 41.5 + up)
    div_off.strap(cell, [1], 41.0 + up, 41.5 + up)
    rect(cell, MET2, div_off.strips[1], 41.0 + up, 82.0, 41.5 + up)
    riser(cell, 81.8, ROWS - 0.025, 41.5 + up)
    head_pad(cell, divider[9][0], 81.8, ROWS)
    gate = tab(cell, div_off, "bottom", 79.96, div_off.buses["bottom"][2])
    via(cell, (80.0, gate[1], 80.4, gate[3]), MET1, MET3)
    rect(cell, MET3, 80.0, gate[1], 80.4, enb_top)

    # enb along the cell in met3, and enable out to the left edge
    rect(cell, MET3, 30.0 + SHIFT[0], ENB_BUS[0] + SHIFT[1], 80.4, enb_top)
    enable = (ENABLE_Y[0] + SHIFT[1], ENABLE_Y[1] + SHIFT[1])
    rect(cell, MET3, LEFT, enable[0], 66.4 + SHIFT[0], enable[1])
    pins["enable"] = (MET3, (LEFT, enable[0], LEFT + 1.0, enable[1]))

    # capacitors along the top: vc1, filt1, vbp, vc2, filt2
    islands = {"cas1": -taps["vc1"] - 2.4, "filt1": filt1_x, "bypass": 143.0 + SHIFT[0], "cas2": 58.5, "filt2": 107.5}
    for k, name in enumerate(islands):
        Mim(cell, -141.0 + k * (MIM_SIDE + MIM_GAP), MIM_Y, MIM_SIDE, MIM_SIDE)
        x0 = islands[name]
        via(cell, (x0, MIM_Y - 4.0, x0 + 5.0, MIM_Y - 2.4), MET2, MET4)
        rect(cell, MET4, x0 + 1.0, MIM_Y - 4.0, x0 + 5.0, MIM_Y + 1.0)
    riser(cell, 61.0, BUSES["vc2"], MIM_Y - 2.4)
    tap_bus(cell, "vc2", 61.0)
    riser(cell, 110.0, BUSES["filt2"], MIM_Y - 2.4)
    tap_bus(cell, "filt2", 110.0)

    # drop vbp from the bypass top plate to the mirror
    x = 143.0 + SHIFT[0]
    rect(cell, MET1, x, top_bus[1], x + 0.4, top_bus[3] + 0.6)
    pad(cell, x, top_bus[3] + 0.2)
    rect(cell, MET2, x, top_bus[3] + 0.2, x + 0.4, MIM_Y - 2.4)

    # tie the bypass bottom plate to the mirror's well ring, which is vdd, and the other plates to vss
    edge = (MIM_Y - 0.95, MIM_Y - 0.15)
    for x in (120.0 + SHIFT[0], 155.0 + SHIFT[0]):
        via(cell, (x, edge[0], x + 10.0, edge[1]), MET2, MET3)
        rect(cell, MET2, x, mirror_ring[3] - 0.29, x + 10.0, edge[1])
        pad(cell, x, mirror_ring[3] - 0.29, x + 10.0, mirror_ring[3])
    for x0, x1 in ((-141.0, -30.0), (30.0, 141.0)):
        for x in (x0, x1 - 6.0):
            via(cell, (x, edge[0], x + 6.0, edge[1]), MET2, MET3)
        rect(cell, MET2, x0, edge[0], x1, edge[1])
    rect(cell, MET2, 137.5, RAIL[0], 138.9, edge[1])
    pad(cell, 137.5, RAIL[0], 138.9, RAIL[1])
    pins["vdd"] = (MET3, rect(cell, MET3, -19.0, HEIGHT - 2.0, 19.0, HEIGHT))

    pins = {name: (layer, tuple(round(value, 3) for value in box)) for name, (layer, box) in pins.items()}
    label_pins(cell, pins)
    return cell, pins
