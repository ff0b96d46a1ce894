"""Input cascode layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import MET1, MET2, MET3, SD, SD_END, Mos, label_pins, rect, snap, tap_ring, via, write  # noqa: E402

EDGE = 1.0
RING = 0.29
FINGER = 5.0
LENGTH = 0.15


def draw(lib):
    cell = lib.new_cell("input_cascode")

    # place M1 and its replica in the lower row
    ring_x0 = EDGE + RING
    ring_y0 = EDGE + RING
    band_y0 = ring_y0 + 0.5
    m1_x = ring_x0 + 1.6
    m1_y = band_y0 + 1.9
    m1 = Mos(cell, m1_x, m1_y, FINGER, LENGTH, 70, rows=2, split=FINGER / 2)
    m1_right = m1.x + m1.width
    replica_x = m1_right + 1.1
    rep = Mos(cell, replica_x, m1_y, FINGER, LENGTH, 4)

    # place M3 over the middle of M1 and its replica beside it
    m3_y = m1_y + 6.7
    m3_width = 2 * SD_END + 40 * LENGTH + 39 * SD
    m3_x = snap(m1_x + (m1.width - m3_width) / 2)
    m3 = Mos(cell, m3_x, m3_y, FINGER, LENGTH, 40, split=FINGER / 2, low="odd")
    m3_right = m3.x + m3.width
    cas = Mos(cell, m3_right + 1.3, m3_y, FINGER, LENGTH, 2)

    # size the ring around both rows
    ring_x1 = replica_x + 3.6
    ring_y1 = m3_y + 6.8
    width = ring_x1 + RING + EDGE
    height = ring_y1 + RING + EDGE

    # tap the substrate and widen the ring's bottom side into the vss pin
    ring = tap_ring(cell, ring_x0, ring_y0, ring_x1, ring_y1, width=RING)
    vss_box = rect(cell, MET1, ring[0], 0, ring[2], ring_y0)

    # feed M1's gate buses from spines at both ends
    spine_left = (m1_x - 1.1, m1_x - 0.3)
    spine_right = (m1_right + 0.2, m1_right + 0.8)
    band = (spine_left[0], band_y0, spine_right[1], m1_y - 0.16)
    via(cell, band, MET1, MET3)
    top_band = rect(cell, MET1, spine_left[0], m1_y + FINGER + 0.16, spine_right[1], m1_y + 6.0)
    for x0, x1 in (spine_left, spine_right):
        rect(cell, MET1, x0, band_y0, x1, top_band[3])
        rect(cell, MET3, x0, band_y0, x1, top_band[3])
    g1_box = rect(cell, MET2, 0, band[1], band[0] + 0.5, band[3])
    rect(cell, MET3, *g1_box)

    # double the top band in met3 beside M3
    # Met3 is kept off the band where the x bars cross it, because there it adds 4.5 fF from g1 to x
    # and saves only 0.02 ohm of gate resistance.
    bars = [m3.strips[i] for i in range(1, 40, 2)]
    via(cell, (spine_left[0], top_band[1], bars[0] - 0.27, top_band[3]), MET1, MET3)
    via(cell, (bars[-1] + 0.27, top_band[1], spine_right[1], top_band[3]), MET1, MET3)

    # strap M1's sources in met2 and met3 and take them past the gate spine in met2
    source = m1.strap(cell, list(range(0, 71, 2)), m1_y + 0.3, m1_y + 2.4)
    via(cell, (source[0], source[1], source[2] - 0.1, source[3]), MET2, MET3)
    s1_box = rect(cell, MET2, 0, source[1], source[0], m1_y + 4.9)

    # join M1's drains to M3's sources with one short bar per M3 source strip
    drain = m1.strap(cell, list(range(1, 70, 2)), m1_y + 2.9, m1_y + 4.8)
    cascode_source = m3.strap(cell, list(range(1, 40, 2)), m3_y + 0.3, m3_y + 2.2)
    for i in range(1, 40, 2):
        centre = m3.strips[i]
        rect(cell, MET2, centre - 0.13, drain[3], centre + 0.13, cascode_source[1])

    # lift M3's drains to met3 and run them over the replicas to the right edge
    d1_strap = m3.strap(cell, list(range(0, 41, 2)), m3_y + 2.9, m3_y + 4.8)
    via(cell, d1_strap, MET2, MET3)
    d1_box = rect(cell, MET3, d1_strap[0], d1_strap[1], width, d1_strap[3])

    # join the M3 and cascode replica gates and bring vc1 up the left spine
    vc1_spine = (m3_x - 1.1, m3_x - 0.3)
    bus_bottom, bus_top = m3.buses["bottom"], m3.buses["top"]
    for bus in (bus_bottom, bus_top):
        rect(cell, MET1, vc1_spine[0], bus[1], cas.buses["bottom"][0], bus[3])
    rect(cell, MET1, vc1_spine[0], bus_bottom[1], vc1_spine[1], m3_y + 6.2)
    rect(cell, MET1, m3_right + 0.3, bus_bottom[1], m3_right + 0.9, bus_top[3])
    via(cell, (vc1_spine[0], m3_y + 5.6, vc1_spine[1], m3_y + 6.2), MET1, MET2)
    vc1_box = rect(cell, MET2, vc1_spine[0], m3_y + 5.6, vc1_spine[1], height)

    # join the replica gates to the cascode replica drain and bring rep1 up the right spine
    rep1_spine = (replica_x + 2.4, replica_x + 2.9)
    for bus in rep.buses.values():
        rect(cell, MET1, bus[0], bus[1], rep1_spine[1], bus[3])
    rect(cell, MET1, rep1_spine[0], rep.buses["bottom"][1], rep1_spine[1], m3_y + 6.2)
    cas_drain = cas.strap(cell, [1], m3_y + 1.9, m3_y + 2.5)
    via(cell, (rep1_spine[0], cas_drain[1], rep1_spine[1], cas_drain[3]), MET1, MET2)
    rect(cell, MET2, cas_drain[0], cas_drain[1], rep1_spine[1], cas_drain[3])
    via(cell, (rep1_spine[0], m3_y + 5.6, rep1_spine[1], m3_y + 6.2), MET1, MET2)
    rep1_box = rect(cell, MET2, rep1_spine[0], m3_y + 5.6, rep1_spine[1], height)

    # join the replica drains to the cascode replica sources
    tail_low = rep.strap(cell, [1, 3], m1_y + 2.9, m1_y + 4.8)
    tail_high = cas.strap(cell, [0, 2], m3_y + 0.3, m3_y + 1.4)
    jog = (m1_y + 6.2, m1_y + 6.6)
    rect(cell, MET2, tail_low[0], tail_low[1], tail_low[2], jog[1])
    rect(cell, MET2, tail_high[0], jog[0], tail_low[2], jog[1])
    rect(cell, MET2, tail_high[0], jog[0], tail_high[2], tail_high[1])

    # return the replica sources to the ring
    rep_source = rep.strap(cell, [0, 2, 4], m1_y + 0.3, m1_y + 2.4)
    rect(cell, MET2, rep_source[0], rep_source[1], ring[2], rep_source[3])
    via(cell, (ring_x1, rep_source[1], ring[2], rep_source[3]), MET1, MET2)

    # label the ports
    pins = {
        "g1": (MET2, g1_box),
        "s1": (MET2, s1_box),
        "d1": (MET3, d1_box),
        "vc1": (MET2, vc1_box),
        "rep1": (MET2, rep1_box),
        "vss": (MET1, vss_box),
    }
    label_pins(cell, pins)
    return cell, pins


if __name__ == "__main__":
    write(draw, "input_cascode")
