"""Bias reference and distribution"""

import math

import gdstk

from devices import (
    MET1, MET2, MET3, MET4, NSDM, PSDM,
    Mim, Mos, Resistor, cover, label_pins, rect, tap_bar, tap_ring, via, write,
)

WIDTH = 286.0
ROW_Y = 5.5            # diffusion bottom of the first mirror row and of the beta multiplier row
ROW_PITCH = 7.0
UNIT_PITCH = 6.2       # PMOS mirror units
NMOS_PITCH = 3.2       # beta multiplier units
RING_GAP = 1.0         # gate bus to the inner edge of a tap ring
MIM_SIDE = 54.0
MIM_GAP = 3.0
MIM_Y = 32.5
HEIGHT = MIM_Y + MIM_SIDE + 2.0

# Common-centroid map of the mirror, point-symmetric about the middle unit.
# a: reference vbn side, b: reference vbp side (diode), c: rep1 copy, d: rep2 copy, x: dummy.
MIRROR = [
    "xabcdabcdabcx",
    "xcdadbdbdadcx",
    "xcbadcbadcbax",
]
MIRROR_NETS = {"a": "vbn", "b": "vbp", "c": "rep1", "d": "rep2"}

# Track heights over the fingers, as offsets from the diffusion bottom of a row
PMOS_TRACKS = {"vdd": (0.2, 1.4), "vbn": (1.8, 2.2), "rep1": (2.6, 3.0), "rep2": (3.4, 3.8), "vbp": (4.2, 4.6)}
NMOS_TRACKS = {"src": (0.2, 1.4), "vbn": (1.8, 2.2), "vss": (2.6, 3.0), "kick": (3.4, 3.8), "vbp": (4.2, 4.6)}

# Power-down row: NMOS and PMOS diffusion bottoms, and the tracks in the gap between their rings
NMOS_Y = 16.3
PMOS_Y = 22.0
GAP_TRACKS = {"en": (18.75, 19.15), "enb": (19.45, 19.85), "enable": (20.15, 20.55)}
ENB_BUS = (19.45, 19.85)       # met3, along the whole cell
ENABLE_Y = (20.25, 20.65)      # met3, out to the left edge
VBP_X = 54.6


def pad(cell, x0, y0, x1=None, y1=None):
    """Join met1 and met2 over a box, 0.4 um square by default."""
    x1 = x0 + 0.4 if x1 is None else x1
    y1 = y0 + 0.4 if y1 is None else y1
    via(cell, (x0, y0, x1, y1), MET1, MET2)


def resistor_across(cell, x, y, w, l):
    """Draw a res_high_po lying along x from x to x + its length; returns the left and right head boxes."""
    scratch = gdstk.Cell("scratch")
    part = Resistor(scratch, 0, 0, w, l)
    length = 2 * Resistor.HEAD + l
    for polygon in scratch.polygons:
        polygon.rotate(math.pi / 2)
        polygon.translate(x + length, y)
        cell.add(polygon)

    def turned(box):
        hx0, hy0, hx1, hy1 = box
        return (round(x + length - hy1, 3), round(y + hx0, 3), round(x + length - hy0, 3), round(y + hx1, 3))

    return turned(part.heads[1]), turned(part.heads[0])


def dummy(cell, unit):
    """Tie the gate buses of a dummy to its first strip; the strips go to the supply track."""
    strip = unit.strips[0]
    bottom, top = unit.buses["bottom"], unit.buses["top"]
    rect(cell, MET1, strip - 0.13, bottom[1], strip + 0.13, top[3])


def tab(cell, unit, side, x0, x1):
    """Widen a gate bus away from the fingers, from x0 to x1, so that a via1 fits."""
    bus = unit.buses[side]
    if side == "top":
        return rect(cell, MET1, x0, bus[1], x1, bus[1] + 0.4)
    return rect(cell, MET1, x0, bus[3] - 0.4, x1, bus[3])


def riser(cell, x, y0, y1, width=0.4):
    """A met2 run from a via1 at y0 to a via1 at y1, each 0.4 high."""
    via(cell, (x, y0, x + width, y0 + 0.4), MET1, MET2)
    via(cell, (x, y1, x + width, y1 + 0.4), MET1, MET2)
    rect(cell, MET2, x, min(y0, y1), x + width, max(y0, y1) + 0.4)


def strip_riser(cell, unit, strip, y0, y1):
    """A met2 run from a source or drain strip at y0 to a gap track at y1."""
    riser(cell, unit.strips[strip] - 0.13, y0, y1, width=0.26)


def stack_divider(cell, x, y, step=1.2, top=32.9):
    """Nine 32.9 um res_high_po units of the M4 gate divider and a last one top um long, joined at alternate ends."""
    heads = [resistor_across(cell, x, y + k * step, 0.35, top if k == 9 else 32.9) for k in range(10)]
    for k in range(9):
        end = 1 if k % 2 == 0 else 0
        first, second = heads[k][end], heads[k + 1][end]
        x0 = first[2] - 0.66 if end else first[0] - 0.03
        rect(cell, MET1, x0, min(first[1], second[1]) - 0.05, x0 + 0.66, max(first[3], second[3]) + 0.05)

    # run a short last unit's far head along its own row to the join
    last = heads[9][1]
    if last[2] < heads[8][1][2]:
        rect(cell, MET1, last[0], last[1], heads[8][1][2], last[3])
    return heads


def draw_buffer(cell, rep1_x, nmos_ring):
    """The enable buffer, and the power-down switches of the reference and the M1 replica."""
    n_low, n_high = NMOS_Y + 0.05, NMOS_Y + 0.6
    p_low, p_high = PMOS_Y + 0.05, PMOS_Y + 0.6
    tracks = {net: low for net, (low, high) in GAP_TRACKS.items()}

    # place the NMOS row and the PMOS row in their own rings
    lower_ring = tap_ring(cell, 55.5, 15.6, 96.4, 18.2)
    upper_ring = tap_ring(cell, 55.5, 21.0, 94.5, 24.0, nwell=True)
    # 1.1 um fingers, because at 1 um the contact column leaves li short of its enclosure
    # one gate bus each, on the side of the gap, since a short unused bus is under met1's least area
    kick_off = Mos(cell, 56.5, NMOS_Y, 1.1, 0.15, 1, buses=("top",))
    driver_n = Mos(cell, 59.0, NMOS_Y, 1.1, 0.15, 1, buses=("top",))
    reader_n = Mos(cell, 62.0, NMOS_Y, 1.1, 11.0, 1, buses=("top",))
    rep1_off = Mos(cell, 95.0, NMOS_Y, 1.1, 0.15, 1, buses=("top",))
    vbp_off = Mos(cell, 56.5, PMOS_Y, 1.1, 0.15, 1, pmos=True, buses=("bottom",))
    driver_p = Mos(cell, 59.0, PMOS_Y, 1.1, 0.15, 1, pmos=True, buses=("bottom",))
    reader_p = Mos(cell, 62.0, PMOS_Y, 1.1, 1.0, 1, pmos=True, buses=("bottom",))
    pull_up = Mos(cell, 73.0, PMOS_Y, 0.42, 20.0, 1, pmos=True)

    # tie the rings to vss below and to vdd above
    rect(cell, MET1, 60.0, nmos_ring[3] - 0.29, 60.6, lower_ring[1] + 0.29)
    for x in (60.0, 90.0):
        rect(cell, MET1, x, upper_ring[3] - 0.29, x + 0.6, 27.0)

    # run the gap tracks
    rect(cell, MET1, 56.05, tracks["en"], 59.755, tracks["en"] + 0.4)
    rect(cell, MET1, 57.3, tracks["enb"], 94.95, tracks["enb"] + 0.4)
    rect(cell, MET1, 61.55, tracks["enable"], 73.275, tracks["enable"] + 0.4)

    # tie the sources to a vss strap and a vdd strap, each joined to its ring
    kick_off.strap(cell, [1], n_low, n_low + 0.35)
    driver_n.strap(cell, [0], n_low, n_low + 0.35)
    reader_n.strap(cell, [0], n_low, n_low + 0.35)
    rect(cell, MET2, lower_ring[0], n_low, reader_n.strips[0] + 0.13, n_low + 0.35)
    pad(cell, lower_ring[0], n_low, lower_ring[0] + 0.29, n_low + 0.35)
    vbp_off.strap(cell, [1], p_high, p_high + 0.35)
    driver_p.strap(cell, [0], p_high, p_high + 0.35)
    reader_p.strap(cell, [0], p_high, p_high + 0.35)
    rect(cell, MET2, upper_ring[0], p_high, reader_p.strips[0] + 0.13, p_high + 0.35)
    pad(cell, upper_ring[0], p_high, upper_ring[0] + 0.29, p_high + 0.35)
    rect(cell, MET1, pull_up.strips[1] - 0.13, PMOS_Y, upper_ring[2] - 0.29, PMOS_Y + 0.42)
    rect(cell, MET1, rep1_off.strips[1] - 0.13, NMOS_Y, lower_ring[2] - 0.29, NMOS_Y + 1.1)

    # wire the gates to the gap tracks
    gate = tab(cell, vbp_off, "bottom", 56.05, vbp_off.buses["bottom"][2])
    riser(cell, 56.05, gate[1], tracks["en"])
    gate = tab(cell, kick_off, "top", kick_off.buses["top"][0], 57.7)
    riser(cell, 57.3, gate[1], tracks["enb"])
    gate = tab(cell, driver_p, "bottom", 58.55, driver_p.buses["bottom"][2])
    riser(cell, 58.55, gate[1], tracks["enb"])
    gate = tab(cell, driver_n, "top", 58.55, driver_n.buses["top"][2])
    riser(cell, 58.55, gate[1], tracks["enb"])
    gate = tab(cell, reader_n, "top", 61.55, reader_n.buses["top"][2])
    riser(cell, 61.55, gate[1], tracks["enable"])
    gate = tab(cell, reader_p, "bottom", 61.55, reader_p.buses["bottom"][2])
    riser(cell, 61.55, gate[1], tracks["enable"])
    gate = tab(cell, rep1_off, "top", 94.55, rep1_off.buses["top"][2])
    riser(cell, 94.55, gate[1], tracks["enb"])

    # hold the pull-up gate at vss, on the ring below
    gate = tab(cell, pull_up, "bottom", 80.0, 80.4)
    pad(cell, 80.0, gate[1])
    pad(cell, 80.0, lower_ring[3] - 0.29, 80.4, lower_ring[3])
    rect(cell, MET2, 80.0, lower_ring[3] - 0.29, 80.4, gate[3])

    # wire the drains to the gap tracks
    strip_riser(cell, driver_n, 1, n_high, tracks["en"])
    strip_riser(cell, driver_p, 1, p_low, tracks["en"])
    strip_riser(cell, reader_n, 1, n_high, tracks["enb"])
    strip_riser(cell, reader_p, 1, p_low, tracks["enb"])
    strip_riser(cell, pull_up, 0, p_low, tracks["enable"])

    # take the switch drains out to vbp, kick and rep1
    vbp_off.strap(cell, [0], p_low, p_low + 0.35)
    rect(cell, MET2, VBP_X, p_low, vbp_off.strips[0], p_low + 0.35)
    pad(cell, VBP_X, p_low, VBP_X + 0.4, p_low + 0.35)
    kick_off.strap(cell, [0], n_high, n_high + 0.35)
    rect(cell, MET2, 53.0, n_high, kick_off.strips[0], n_high + 0.35)
    rep1_off.strap(cell, [0], n_high, n_high + 0.35)
    rect(cell, MET2, rep1_off.strips[0], n_high, rep1_x + 0.4, n_high + 0.35)
    pad(cell, rep1_x, n_high, rep1_x + 0.4, n_high + 0.35)
    rect(cell, MET1, rep1_x, 13.9, rep1_x + 0.4, n_high + 0.35)

    # lift enb and enable to met3
    via(cell, (86.0, ENB_BUS[0], 86.4, ENB_BUS[1]), MET1, MET3)
    via(cell, (66.0, tracks["enable"], 66.4, tracks["enable"] + 0.4), MET1, MET3)


def draw_power_down(cell, pins, rep1_x, mirror_ring, nmos_ring, divider_x):
    """The enable buffer and the power-down switches of the reference, the replicas and the divider."""
    draw_buffer(cell, rep1_x, nmos_ring)

    # carry enb along the cell in met3, and enable out to the left edge
    rect(cell, MET3, 30.0, ENB_BUS[0], 217.4, ENB_BUS[1])
    rect(cell, MET3, 1.0, ENABLE_Y[0], 66.4, ENABLE_Y[1])
    pins["enable"] = (MET3, (1.0, ENABLE_Y[0], 2.0, ENABLE_Y[1]))

    # place the rep2 switch beside the rep2 feed
    ring = tap_ring(cell, 189.4, 11.0, 193.0, 14.2)
    rep2_off = Mos(cell, 190.5, 12.0, 1.1, 0.15, 1, buses=("top",))
    rep2_off.strap(cell, [0], 12.05, 12.4)
    rect(cell, MET2, 187.6, 9.0, 188.0, 12.4)
    rect(cell, MET2, 187.6, 12.05, rep2_off.strips[0], 12.4)
    rect(cell, MET1, rep2_off.strips[1] - 0.13, 12.0, ring[2] - 0.29, 13.1)
    rect(cell, MET1, 192.0, 2.0, 192.6, ring[1] + 0.29)
    bus = rep2_off.buses["top"]
    gate = tab(cell, rep2_off, "top", bus[0], bus[2])
    via(cell, gate, MET1, MET2)
    rect(cell, MET2, bus[0], gate[1], bus[2], ENB_BUS[1])
    via(cell, (bus[0], ENB_BUS[0], bus[2], ENB_BUS[1]), MET2, MET3)

    # place the divider switch between the mirror's well ring and the top of the divider
    ring = tap_ring(cell, 216.0, 17.5, 219.5, 21.6, nwell=True)
    div_off = Mos(cell, 217.0, 18.5, 2.2, 0.15, 2, pmos=True, buses=("bottom",))
    rect(cell, MET1, mirror_ring[2] - 0.29, 16.3, ring[0] + 0.6, 16.9)
    rect(cell, MET1, ring[0], 16.3, ring[0] + 0.6, ring[1] + 0.29)
    rect(cell, MET1, ring[0] + 0.29, 19.0, div_off.strips[0] + 0.13, 19.5)
    rect(cell, MET1, div_off.strips[2] - 0.13, 19.0, ring[2] - 0.29, 19.5)
    div_off.strap(cell, [1], 19.0, 19.5)
    rect(cell, MET2, div_off.strips[1], 19.0, divider_x, 19.5)
    pad(cell, divider_x - 0.6, 19.0, divider_x, 19.5)
    gate = tab(cell, div_off, "bottom", 216.96, div_off.buses["bottom"][2])
    via(cell, (217.0, gate[1], 217.4, gate[3]), MET1, MET3)
    rect(cell, MET3, 217.0, gate[1], 217.4, ENB_BUS[1])


def draw_reference(cell, pins, pattern=MIRROR):
    """The beta multiplier with its start-up, the mirror array and the M1 gate filter."""
    # place the mirror array, three rows in one well
    mirror_left = 100.59
    first_unit = mirror_left + 3.1
    columns = len(pattern[0])
    mirror_right = first_unit + (columns - 1) * UNIT_PITCH + 5.61 + 1.6
    row_ys = [ROW_Y + r * ROW_PITCH for r in range(len(pattern))]
    ring_bottom = ROW_Y - 0.49 - RING_GAP
    ring_top = row_ys[-1] + 5.49 + RING_GAP
    mirror_ring = tap_ring(cell, mirror_left, ring_bottom, mirror_right, ring_top, nwell=True)

    active_left = first_unit + UNIT_PITCH
    active_right = first_unit + (columns - 2) * UNIT_PITCH + 5.61
    rows = []
    for r, kinds in enumerate(pattern):
        y = row_ys[r]
        units = []
        for c, kind in enumerate(kinds):
            unit = Mos(cell, first_unit + c * UNIT_PITCH, y, 5.0, 1.0, 4, pmos=True)
            units.append(unit)
            source = PMOS_TRACKS["vdd"]
            if kind == "x":
                dummy(cell, unit)
                unit.strap(cell, range(5), y + source[0], y + source[1])
                continue
            unit.strap(cell, [0, 2, 4], y + source[0], y + source[1])
            drain = PMOS_TRACKS[MIRROR_NETS[kind]]
            unit.strap(cell, [1, 3], y + drain[0], y + drain[1])
        rows.append(units)
        cover(cell, PSDM, [unit.implant for unit in units])

        # run the tracks along the row and tie the supply to both sides of the ring
        for net, (t0, t1) in PMOS_TRACKS.items():
            rect(cell, MET2, mirror_left - 0.29 if net == "vdd" else mirror_left + 0.5, y + t0,
                 mirror_right + 0.29 if net == "vdd" else mirror_right - 0.6, y + t1)
        for side in (mirror_left - 0.29, mirror_right):
            pad(cell, side, y + PMOS_TRACKS["vdd"][0], side + 0.29, y + PMOS_TRACKS["vdd"][1])

        # join the gate buses along the active units
        for side in ("bottom", "top"):
            box = units[1].buses[side]
            rect(cell, MET1, active_left + 0.21, box[1], active_right - 0.21, box[3])

    # fill the gate bands between rows and tie each to the vbp track below it
    jog = first_unit + 6 * UNIT_PITCH + 2.6
    for r in range(len(pattern) - 1):
        low, high = row_ys[r], row_ys[r + 1]
        rect(cell, MET1, active_left + 0.21, low + 5.21, active_right - 0.21, high - 0.21)
        rect(cell, MET2, jog, low + PMOS_TRACKS["vbp"][0], jog + 0.4, low + 6.2)
        pad(cell, jog, low + 5.8)

    # join the rows at the ends of the array
    joins = {"vbn": mirror_left + 0.5, "vbp": mirror_left + 1.3, "rep1": mirror_left + 2.1, "rep2": mirror_right - 1.0}
    for net, x in joins.items():
        t0, t1 = PMOS_TRACKS[net]
        rect(cell, MET1, x, row_ys[0] + t0, x + 0.4, row_ys[-1] + t1)
        for y in row_ys:
            pad(cell, x, y + t0, x + 0.4, y + t1)

    # place the beta multiplier row: sense device, dummy, four K units, unit device, four K units, dummy
    nmos_left = 57.55
    sense_x = nmos_left + 1.0
    first_nmos = nmos_left + 2.85
    nmos_count = 11
    nmos_right = first_nmos + (nmos_count - 1) * NMOS_PITCH + 2.81 + 0.8
    nmos_top = ROW_Y + 6.6
    nmos_ring = tap_ring(cell, nmos_left, ring_bottom, nmos_right, nmos_top)
    y = ROW_Y
    track = {net: (y + t0, y + t1) for net, (t0, t1) in NMOS_TRACKS.items()}

    sense = Mos(cell, sense_x, y, 5.0, 0.15, 2)
    sense.strap(cell, [0, 2], *track["vss"])
    sense.strap(cell, [1], *track["kick"])

    nunits = []
    for c in range(nmos_count):
        unit = Mos(cell, first_nmos + c * NMOS_PITCH, y, 5.0, 0.3, 4)
        nunits.append(unit)
        if c in (0, nmos_count - 1):
            dummy(cell, unit)
            unit.strap(cell, range(5), *track["vss"])
        elif c == nmos_count // 2:
            unit.strap(cell, [0, 2, 4], *track["vss"])
            unit.strap(cell, [1, 3], *track["vbn"])
        else:
            unit.strap(cell, [0, 2, 4], *track["src"])
            unit.strap(cell, [1, 3], *track["vbp"])
    cover(cell, NSDM, [unit.implant for unit in [sense] + nunits])
    nmos_active_left = nunits[1].x + 0.21
    nmos_active_right = nunits[-2].x + 2.81 - 0.21
    for side in ("bottom", "top"):
        box = nunits[1].buses[side]
        rect(cell, MET1, nmos_active_left, box[1], nmos_active_right, box[3])

    # feed the gate line above the row from tabs on the top buses
    gate_line = (y + 5.6, y + 6.0)
    gap_left = nmos_ring[2]
    top_bus = nunits[1].buses["top"]
    middle = nunits[nmos_count // 2].x + 1.2
    for x, box in ((middle, top_bus), (sense.strips[1] - 0.2, sense.buses["top"])):
        rect(cell, MET1, x, box[1], x + 0.4, gate_line[1])
        pad(cell, x, gate_line[0])
    rect(cell, MET2, sense.strips[1] - 0.2, gate_line[0], gap_left + 1.1, gate_line[1])

    # run the tracks along the row
    rect(cell, MET2, nmos_ring[0], track["vss"][0], nmos_ring[2], track["vss"][1])
    for side in (nmos_ring[0], nmos_right):
        pad(cell, side, track["vss"][0], side + 0.29, track["vss"][1])
    rect(cell, MET2, 47.2, track["src"][0], nunits[-2].strips[4] + 0.13, track["src"][1])
    rect(cell, MET2, nunits[1].x, track["vbn"][0], mirror_left + 0.9, track["vbn"][1])
    rect(cell, MET2, 53.8, track["vbp"][0], mirror_left + 1.7, track["vbp"][1])
    rect(cell, MET2, 53.0, track["kick"][0], sense.strips[1] + 0.13, track["kick"][1])

    # join the gate line to vbn, and take rep1 down to its pin and up to its filter
    pad(cell, gap_left + 0.7, gate_line[0])
    pad(cell, gap_left + 0.7, track["vbn"][0])
    rect(cell, MET1, gap_left + 0.7, track["vbn"][0], gap_left + 1.1, gate_line[1])
    rep1_x = gap_left + 1.7
    rep1_row = row_ys[0] + PMOS_TRACKS["rep1"][0]
    rect(cell, MET2, rep1_x, rep1_row, mirror_left + 2.5, rep1_row + 0.4)
    pad(cell, rep1_x, rep1_row)
    pad(cell, rep1_x, 3.0)
    rect(cell, MET1, rep1_x, 3.0, rep1_x + 0.4, 14.0)
    rect(cell, MET2, rep1_x, 0.0, rep1_x + 0.4, 3.4)
    pins["rep1"] = (MET2, (rep1_x, 0.0, rep1_x + 0.4, 1.0))

    # stand the degeneration resistor on the ground rail
    rset = Resistor(cell, 44.0, 2.2, 2.85, 3.4)
    pad(cell, 47.2, track["src"][0], 48.2, track["src"][1])
    rect(cell, MET1, 47.2, track["src"][0], 48.2, 9.0)
    rect(cell, MET1, rset.heads[1][2] - 0.3, 8.0, 48.2, 9.0)

    # place the start-up devices
    pull = Mos(cell, 25.0, 22.0, 0.42, 20.0, 1, pmos=True)
    pull_ring = tap_ring(cell, 24.0, 20.8, 46.62, 23.6, nwell=True)
    rect(cell, MET1, pull_ring[0], 22.05, pull.strips[0] + 0.13, 22.37)
    start = Mos(cell, 36.0, 17.5, 0.42, 0.5, 1)
    tap_bar(cell, 34.4, 17.0, 34.9, 18.4)
    rect(cell, MET1, 34.6, 17.55, start.strips[0] + 0.13, 17.9)

    # take the pull-up gate up to the enb bus
    pull_bus = pull.buses["bottom"]
    rect(cell, MET1, 30.0, 21.1, 30.4, pull_bus[3])
    pad(cell, 30.0, 21.1)
    rect(cell, MET2, 30.0, ENB_BUS[0], 30.4, 21.5)
    via(cell, (30.0, ENB_BUS[0], 30.4, ENB_BUS[1]), MET2, MET3)

    # tie the start device's tap to the vss column beside it
    pad(cell, 34.4, 17.4, 34.9, 18.0)
    rect(cell, MET2, 33.0, 17.4, 34.9, 17.8)

    # wire kick
    rect(cell, MET2, 53.0, track["kick"][0], 53.4, 22.42)
    drain = pull.strips[1]
    pad(cell, drain - 0.13, 22.03, drain + 0.13, 22.42)
    rect(cell, MET2, drain - 0.13, 22.03, 53.4, 22.42)
    start_bus = start.buses["top"]
    rect(cell, MET1, start_bus[0] + 0.15, start_bus[1], start_bus[0] + 0.55, 18.85)
    pad(cell, start_bus[0] + 0.15, 18.45)
    rect(cell, MET2, start_bus[0] + 0.15, 18.45, 53.4, 18.85)

    # bring vbp to the start drain, and up to its power-down switch
    pad(cell, 53.8, track["vbp"][0])
    rect(cell, MET1, 50.0, track["vbp"][0], VBP_X + 0.4, track["vbp"][1])
    rect(cell, MET1, VBP_X, track["vbp"][0], VBP_X + 0.4, PMOS_Y + 0.4)
    rect(cell, MET1, 50.0, track["vbp"][0], 50.4, 17.9)
    rect(cell, MET1, start.strips[1] - 0.13, 17.55, 50.4, 17.9)

    # tie the rings down to the ground rail and up to the vdd channel
    for x in (nmos_ring[0] + 1.0, 75.0, nmos_ring[2] - 2.0):
        rect(cell, MET1, x, 2.0, x + 1.0, nmos_ring[1] + 0.29)
    rect(cell, MET1, 30.0, 26.6, mirror_ring[0] + 0.29, 27.0)
    rect(cell, MET1, mirror_ring[0], 26.0, mirror_ring[0] + 0.29, 27.0)
    rect(cell, MET1, 30.0, pull_ring[3] - 0.29, 30.6, 27.0)

    # place the M1 gate filter beside the NMOS row
    row = 13.6
    filt1_left, filt1_right = resistor_across(cell, 72.5, row, 0.35, 19.6)
    rect(cell, MET1, filt1_right[0], row - 0.025, rep1_x + 0.4, row + 0.375)
    filt1_x = 71.4
    rect(cell, MET1, filt1_x, row - 0.025, filt1_left[2] - 1.0, row + 0.375)
    pad(cell, filt1_x, row - 0.025)
    return {"mirror_ring": mirror_ring, "mirror_right": mirror_right, "nmos_ring": nmos_ring, "rows": rows,
            "row_ys": row_ys, "rep1_x": rep1_x, "row": row, "filt1_x": filt1_x}


def draw(lib):
    cell = lib.new_cell("bias")
    pins = {}

    places = draw_reference(cell, pins)
    mirror_ring, mirror_right, nmos_ring = places["mirror_ring"], places["mirror_right"], places["nmos_ring"]
    rows, row_ys, rep1_x = places["rows"], places["row_ys"], places["rep1_x"]
    row, filt1_x = places["row"], places["filt1_x"]

    # feed g1 from the filter, along the same row
    feed1_left, feed1_right = resistor_across(cell, 18.54, row, 0.35, 48.3)
    rect(cell, MET1, feed1_right[0] + 1.0, row - 0.025, filt1_x + 0.4, row + 0.375)
    rect(cell, MET1, 17.0, row - 0.025, feed1_left[2] - 1.0, row + 0.375)
    pad(cell, 17.0, row - 0.025)
    rect(cell, MET2, 17.0, 0.0, 17.4, row + 0.375)
    pins["g1"] = (MET2, (17.0, 0.0, 17.4, 1.0))

    # draw the ground rail
    rect(cell, MET1, 32.6, 1.6, 280.4, 2.6)
    rect(cell, MET1, 60.0, 0.0, 90.0, 2.6)
    pins["vss"] = (MET1, (60.0, 0.0, 90.0, 1.0))

    # place the output-side filter, feed and cascode resistors
    rep2_row = row_ys[0] + PMOS_TRACKS["rep2"][0]
    rect(cell, MET2, mirror_right - 1.0, rep2_row, 188.0, rep2_row + 0.4)
    pad(cell, 187.6, rep2_row)
    rect(cell, MET2, 187.6, 0.0, 188.0, rep2_row + 0.4)
    pins["rep2"] = (MET2, (187.6, 0.0, 188.0, 1.0))
    filt2_left, filt2_right = resistor_across(cell, 189.0, rep2_row + 0.025, 0.35, 19.6)
    feed2_left, feed2_right = resistor_across(cell, 214.5, rep2_row + 0.025, 0.35, 12.0)
    cas1_left, cas1_right = resistor_across(cell, 189.0, rep2_row - 1.175, 0.35, 19.6)
    rect(cell, MET1, 187.6, rep2_row, 189.5, rep2_row + 0.4)
    rect(cell, MET1, 187.6, rep2_row - 1.2, 188.0, rep2_row + 0.4)
    rect(cell, MET1, 187.6, rep2_row - 1.2, 189.5, rep2_row - 0.8)
    rect(cell, MET1, filt2_right[2] - 0.76, rep2_row, feed2_left[0] + 0.8, rep2_row + 0.4)
    filt2_x = 213.2
    pad(cell, filt2_x, rep2_row)
    cas1_x = 211.5
    pad(cell, cas1_x, rep2_row - 1.2)
    rect(cell, MET2, cas1_x, rep2_row - 1.2, cas1_x + 0.4, 27.9)
    rect(cell, MET1, feed2_right[2] - 0.6, rep2_row, 231.6, rep2_row + 0.4)
    pad(cell, 231.2, rep2_row)
    rect(cell, MET2, 231.2, 0.0, 231.6, rep2_row + 0.4)
    pins["g2"] = (MET2, (231.2, 0.0, 231.6, 1.0))

    # stack the divider, joined at alternate ends
    divider_x = 234.0
    heads = stack_divider(cell, divider_x, 3.9, top=8.2)
    rect(cell, MET1, divider_x - 0.6, 2.0, divider_x, 4.3)
    rect(cell, MET1, divider_x - 0.6, 3.9, divider_x + 1.0, 4.3)
    top_y = 3.9 + 9 * 1.2
    rect(cell, MET1, divider_x - 0.6, top_y, divider_x + 1.0, top_y + 0.35)
    rect(cell, MET1, divider_x - 0.6, top_y, divider_x, 19.5)
    vc2_y = 3.9 + 8 * 1.2 + 0.5
    rect(cell, MET1, heads[8][1][2] - 0.66, vc2_y, 272.3, vc2_y + 0.4)
    vc2_x = 271.9
    pad(cell, vc2_x, vc2_y)
    rect(cell, MET2, vc2_x, 0.0, vc2_x + 0.4, MIM_Y - 2.4)
    pins["vc2"] = (MET2, (vc2_x, 0.0, vc2_x + 0.4, 1.0))

    # run vc1 along the channel to the left edge and down to its pin
    channel = (27.5, 27.9)
    rect(cell, MET1, 2.0, channel[0], cas1_x + 0.4, channel[1])
    pad(cell, cas1_x, channel[0])
    pad(cell, 2.0, channel[0])
    rect(cell, MET2, 2.0, 0.0, 2.4, MIM_Y - 2.4)
    pins["vc1"] = (MET2, (2.0, 0.0, 2.4, 1.0))

    # place the capacitors along the top
    names = ["cas1", "filt1", "bypass", "filt2", "cas2"]
    island_x = {"cas1": 2.0, "filt1": filt1_x, "bypass": 141.0, "filt2": filt2_x, "cas2": vc2_x}
    mims = {}
    for k, name in enumerate(names):
        x = 2.0 + k * (MIM_SIDE + MIM_GAP)
        mims[name] = Mim(cell, x, MIM_Y, MIM_SIDE, MIM_SIDE)
        # Keep each island 2.4 um below the capacitor, because Magic wants 1.34 um from the
        # capacitor to any met3 that is not its bottom plate.
        x0 = island_x[name]
        via(cell, (x0, MIM_Y - 4.0, x0 + 5.0, MIM_Y - 2.4), MET2, MET4)
        rect(cell, MET4, x0 + 1.0, MIM_Y - 4.0, x0 + 5.0, MIM_Y + 1.0)
    rect(cell, MET2, filt1_x, row - 0.025, filt1_x + 0.4, MIM_Y - 2.4)
    rect(cell, MET2, filt2_x, rep2_row, filt2_x + 0.4, MIM_Y - 2.4)

    # drop vbp from the bypass top plate to the mirror
    top_bus = rows[-1][1].buses["top"]
    rect(cell, MET1, 143.0, top_bus[1], 143.4, top_bus[3] + 0.6)
    pad(cell, 143.0, top_bus[3] + 0.2)
    rect(cell, MET2, 143.0, top_bus[3] + 0.2, 143.4, MIM_Y - 2.4)

    # tie the bottom plates
    edge = (MIM_Y - 0.95, MIM_Y - 0.15)
    for x in (120.0, 155.0):
        via(cell, (x, edge[0], x + 10.0, edge[1]), MET2, MET3)
        rect(cell, MET2, x, mirror_ring[3] - 0.29, x + 10.0, edge[1])
        pad(cell, x, mirror_ring[3] - 0.29, x + 10.0, mirror_ring[3])
    for x0, x1, drop in ((30.0, 66.0, 32.6), (200.0, 280.4, 279.0)):
        for x in (x0, x1 - 6.0):
            via(cell, (x, edge[0], x + 6.0, edge[1]), MET2, MET3)
        rect(cell, MET2, x0, edge[0], x1, edge[1])
        rect(cell, MET2, drop, 1.6, drop + 1.4, edge[1])
        pad(cell, drop, 1.6, drop + 1.4, 2.6)
    rect(cell, MET3, 124.0, HEIGHT - 2.0, 162.0, HEIGHT)
    pins["vdd"] = (MET3, (124.0, HEIGHT - 1.0, 162.0, HEIGHT))

    draw_power_down(cell, pins, rep1_x, mirror_ring, nmos_ring, divider_x)

    # label the pins
    pins = {name: (layer, tuple(round(value, 3) for value in box)) for name, (layer, box) in pins.items()}
    label_pins(cell, pins)
    return cell, pins


if __name__ == "__main__":
    write(draw, "bias")
