"""Gain cascode layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import MET1, MET2, NSDM, RPM, STRIP, Mos, Resistor, cover, label_pins, rect, tap_ring, via, write  # noqa: E402

W = 2.5          # finger width of M2, M4 and their replicas
ROW_M2 = 7.4     # diffusion of the M2 row
ROW_M4 = 11.8    # diffusion of the M4 row
MARGIN = 1.0     # clear edge of the cell
RING_Y = -0.3    # inner edge of the tap ring below the resistors


def gate_tab(cell, bus, x0, x1, up=True):
    """Widen a met1 gate bus away from the fingers so that a via1 fits."""
    if up:
        return rect(cell, MET1, x0, bus[1], x1, bus[1] + 0.4)
    return rect(cell, MET1, x0, bus[3] - 0.4, x1, bus[3])


def draw(lib):
    cell = lib.new_cell("gain_cascode")
    pins = {}

    # replica of the degeneration, 20 times 34 ohm
    rrep = Resistor(cell, 1.0, 1.0, 5.73, 10.6)

    # degeneration, three units side by side under M2
    degeneration = [Resistor(cell, 10.6 + i * 6.73, 1.0, 5.73, 0.52) for i in range(3)]

    # one rpm over the row, since the units sit closer than its spacing
    cover(cell, RPM, [unit.box for unit in degeneration])

    # M2 and its replica in one row, M4 and its replica above
    m2 = Mos(cell, 10.6, ROW_M2, W, 0.15, 20, rows=2, split=W / 2)
    rep2 = Mos(cell, 8.5, ROW_M2, W, 0.15, 1)
    m4 = Mos(cell, 10.6, ROW_M4, W, 0.15, 60, split=W / 2)
    cas2 = Mos(cell, 10.6 - 0.37 - 1.73, ROW_M4, W, 0.15, 3)

    # one nsdm over M4 and its replica, which sit closer than its spacing
    cover(cell, NSDM, [cas2.implant, m4.implant])

    # straps: sources low in each row, drains high
    low = (ROW_M2 + 0.1, ROW_M2 + 1.05)
    high = (ROW_M2 + 1.45, ROW_M2 + 2.4)
    s2 = m2.strap(cell, range(0, 21, 2), *low)
    mid_low = m2.strap(cell, range(1, 20, 2), *high)
    low4 = (ROW_M4 + 0.1, ROW_M4 + 1.05)
    high4 = (ROW_M4 + 1.45, ROW_M4 + 2.4)
    mid_high = m4.strap(cell, range(0, 61, 2), *low4)
    d2 = m4.strap(cell, range(1, 60, 2), *high4)
    srep2 = rep2.strap(cell, [0], *low)
    tail2_low = rep2.strap(cell, [1], *high)
    tail2_high = cas2.strap(cell, [0, 2], *low4)
    rep2_drain = cas2.strap(cell, [1, 3], *high4)

    # M2 drain to M4 source across the two gate buses
    rect(cell, MET2, m2.strips[1] - STRIP / 2, mid_low[1], m2.strips[19] + STRIP / 2, mid_high[3])

    # M2 source down onto the tops of the degeneration units
    tops = [r.heads[1] for r in degeneration]
    bar = rect(cell, MET2, tops[0][0], tops[0][1] + 0.2, tops[-1][2], tops[0][3] - 0.2)
    for head in tops:
        via(cell, (head[0] + 0.2, bar[1], head[2] - 0.2, bar[3]), MET1, MET2)
    rect(cell, MET2, s2[0], bar[1], s2[2], s2[3])

    # bottoms of all four resistors to the ring below
    for resistor in degeneration + [rrep]:
        head = resistor.heads[0]
        rect(cell, MET1, head[0], RING_Y, head[2], head[3])

    # replica source to the top of its resistor
    top = rrep.heads[1]
    via(cell, (top[0] + 0.2, top[1] + 0.2, top[2] - 0.2, top[3] - 0.2), MET1, MET2)
    rect(cell, MET2, top[0] + 0.2, srep2[1], srep2[2], srep2[3])
    rect(cell, MET2, top[0] + 0.2, srep2[1], top[0] + 1.2, top[3] - 0.2)

    # replica tail between the two rows
    rect(cell, MET2, tail2_low[0], tail2_low[1], tail2_low[2], tail2_high[3])
    rect(cell, MET2, tail2_low[0], tail2_high[1], tail2_high[2], tail2_high[3])

    # M2 gate: both buses joined on a met1 spine left of M2
    spine_x = (m2.x - 0.9, m2.x - 0.6)
    for bus in m2.buses.values():
        rect(cell, MET1, spine_x[0], bus[1], bus[0] + 0.1, bus[3])
    g2_spine = rect(cell, MET1, spine_x[0], m2.buses["bottom"][1], spine_x[1], m2.buses["top"][3])

    # replica gate: both buses joined on a spine left of the replica
    rep_spine = (rep2.x - 0.9, rep2.x - 0.6)
    for bus in rep2.buses.values():
        rect(cell, MET1, rep_spine[0], bus[1], bus[2], bus[3])
    rect(cell, MET1, rep_spine[0], rep2.buses["bottom"][1], rep_spine[1], rep2.buses["top"][3])

    # M4 and its replica share vc2 on both buses
    for side in ("bottom", "top"):
        rect(cell, MET1, cas2.buses[side][0], cas2.buses[side][1], m4.buses[side][2], m4.buses[side][3])

    # ring of substrate taps, which is vss
    inner = (0.0, RING_Y, m4.x + m4.width + 1.0, max(rrep.box[3], m4.box[3]) + 0.8)
    ring = tap_ring(cell, *inner)
    width = ring[2] + MARGIN
    height = ring[3] + MARGIN
    left = ring[0] - MARGIN
    bottom = ring[1] - MARGIN

    # g2 pin on the left edge, between the resistors and the M2 row
    g2_y = (5.95, 6.65)
    via(cell, (g2_spine[0], g2_y[0], g2_spine[2], g2_y[1]), MET1, MET2)
    rect(cell, MET1, g2_spine[0], g2_y[0], g2_spine[2], g2_spine[3])
    pins["g2"] = (MET2, rect(cell, MET2, left, g2_y[0], g2_spine[2], g2_y[1]))

    # d2 pin on the right edge
    pins["d2"] = (MET2, rect(cell, MET2, d2[0], d2[1], width, d2[3]))

    # vc2 pin on the top edge, from M4's top bus
    bus = m4.buses["top"]
    tab = gate_tab(cell, bus, m4.x + 2.0, m4.x + 3.0)
    via(cell, tab, MET1, MET2)
    pins["vc2"] = (MET2, rect(cell, MET2, tab[0], tab[1], tab[2], height))

    # rep2 pin on the top edge, from the replica cascode's drain and the replica's gate
    spine_box = (rep_spine[0] - 0.1, rep2.buses["top"][1] - 1.0, rep_spine[1] + 0.1, rep2.buses["top"][1] - 0.5)
    via(cell, spine_box, MET1, MET2)
    x_rep = (rep_spine[0] - 0.1, rep_spine[1] + 0.1)
    rect(cell, MET2, x_rep[0], spine_box[1], x_rep[1], height)
    rect(cell, MET2, x_rep[0], rep2_drain[1], rep2_drain[2], rep2_drain[3])
    pins["rep2"] = (MET2, (x_rep[0], height - 0.5, x_rep[1], height))

    # vss pin on the bottom edge, the ring's lower side
    pins["vss"] = (MET1, rect(cell, MET1, ring[0], bottom, ring[2], ring[1] + 0.29))

    label_pins(cell, pins)
    return cell, pins


if __name__ == "__main__":
    write(draw, "gain_cascode")
