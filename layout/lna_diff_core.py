"""Differential LNA core layout"""

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias_diff  # noqa: E402
import gain_cascode  # noqa: E402
import input_cascode  # noqa: E402
from devices import MET1, MET2, MET3, MET4, label_pins, rect, tap_ring, via, write  # noqa: E402
from lna_core import WIRE, centre_x, corner, horizontal, moved, vertical  # noqa: E402

# placement of the p half, left of the axis at x = 0; the n half is its mirror image
INPUT_AT = (-142.8, 2.0)
GAIN_AT = (-52.0, 3.59)
BIAS_Y = 34.0

G2_FEED = 60.0     # g2 feed of each half, left of its gain cascode
G1_TRACK = 27.5
G1_WIRE = 0.5
G2_TRACK = 31.0
D2_X = -7.0        # d2 down to the bottom edge, clear of the vss strap on the axis
AXIS_STRAP = 3.0   # half width of the vss strap on the axis
RING = 0.5         # guard ring to the blocks
EDGE = 0.3         # guard ring to the core's edge, kept short because every fF on s1 and d1 counts


def mirrored(box):
    x0, y0, x1, y1 = box
    return (-x1, y0, -x0, y1)


def place_stages(lib):
    """Draw both stage cells once, with their pins at the p half's places."""
    stages = {}
    for module, origin in ((input_cascode, INPUT_AT), (gain_cascode, GAIN_AT)):
        block, pins = module.draw(lib)
        stages[module.__name__] = (block, origin, {name: moved(pin, origin) for name, pin in pins.items()})
    return stages


def taps(stages):
    """The x of the p half's stage pins that the bias feeds from above, and of its g2 feed."""
    centres = {net: -centre_x(stages[name][2][net][1])
               for name, nets in (("input_cascode", ("vc1", "rep1")), ("gain_cascode", ("rep2", "vc2"))) for net in nets}
    centres["g2"] = G2_FEED
    return centres


def draw_half(lib, stages, bias_pins, left, ring_bottom, bottom):
    """One half's stages and routes, with its ports out to the core's left and bottom edges."""
    half = lib.new_cell("lna_diff_half")
    for block, origin, _ in stages.values():
        half.add(gdstk.Reference(block, origin))
    stage1, stage2 = stages["input_cascode"][2], stages["gain_cascode"][2]
    ports = {}

    # drop vc1, rep1, rep2 and vc2 straight down from the bias onto the stages
    for stage, net in ((stage1, "vc1"), (stage1, "rep1"), (stage2, "rep2"), (stage2, "vc2")):
        target = stage[net][1]
        source = bias_pins[net + "p"][1]
        x0 = min(target[0], source[0])
        x1 = max(target[2], source[2])
        if x1 - x0 > 1.2:
            raise ValueError(f"bias pin {net}p does not sit over its stage pin")
        rect(half, MET2, x0, target[3] - 0.5, x1, source[3])

    # g1 from its feed round the left of the input cascode, in met3, out to the core's left edge
    # the run is 0.5 um wide, which holds its crossing with s1 under 1.5 um2
    pin = bias_pins["g1p"][1]
    target = stage1["g1"][1]
    x_from, x_side = centre_x(pin), target[0] - 2.5
    vertical(half, MET2, x_from, G1_TRACK, pin[3])
    corner(half, x_from, G1_TRACK)
    rect(half, MET3, x_side - G1_WIRE / 2, G1_TRACK - G1_WIRE / 2, x_from, G1_TRACK + G1_WIRE / 2)
    rect(half, MET3, x_side - G1_WIRE / 2, target[1], x_side + G1_WIRE / 2, G1_TRACK + G1_WIRE / 2)
    ports["g1"] = (MET3, rect(half, MET3, left, target[1], target[2], target[3]))

    # s1 straight out to the core's left edge, under 3 um wide to keep the plain met2 spacing
    target = stage1["s1"][1]
    middle = (target[1] + target[3]) / 2
    ports["s1"] = (MET2, rect(half, MET2, left, middle - 1.4, target[2], middle + 1.4))

    # d1 out to the core's bottom edge, in met3 1.2 um wide, which drops 0.6 ohm
    target = stage1["d1"][1]
    x_down = target[2] + 0.8
    rect(half, MET3, target[0], target[1], x_down + 0.6, target[3])
    ports["d1"] = (MET3, rect(half, MET3, x_down - 0.6, bottom, x_down + 0.6, target[3]))

    # g2 from its feed round the left of the gain cascode, in met3, out to the core's bottom edge
    pin = bias_pins["g2p"][1]
    target = stage2["g2"][1]
    x_from, x_side = centre_x(pin), target[0] - 2.0
    vertical(half, MET2, x_from, G2_TRACK, pin[3])
    corner(half, x_from, G2_TRACK)
    horizontal(half, MET3, G2_TRACK, x_from - WIRE / 2, x_side + WIRE / 2)
    via(half, (target[0], target[1], target[0] + 1.0, target[3]), MET2, MET3)
    rect(half, MET3, x_side - WIRE / 2, target[1], target[0] + 1.0, target[3])
    ports["g2"] = (MET3, vertical(half, MET3, x_side, bottom, G2_TRACK + WIRE / 2))

    # d2 past the gain cascode's edge and down to the core's bottom edge in met4, which sees the least substrate
    target = stage2["d2"][1]
    rect(half, MET2, target[0], target[1], D2_X + WIRE / 2, target[3])
    via(half, (D2_X - WIRE / 2, target[1], D2_X + WIRE / 2, target[3]), MET2, MET4)
    ports["d2"] = (MET4, vertical(half, MET4, D2_X, bottom, target[3]))

    # vss of both stages down onto the guard ring
    for stage in (stage1, stage2):
        box = stage["vss"][1]
        rect(half, MET1, box[0], ring_bottom, box[2], box[3])
    return half, ports


def draw(lib):
    cell = lib.new_cell("lna_diff_core")

    # place the shared bias over both halves, centred on the axis
    stages = place_stages(lib)
    block, pins = bias_diff.draw(lib, taps(stages))
    cell.add(gdstk.Reference(block, (0.0, BIAS_Y)))
    bias_pins = {name: moved(pin, (0.0, BIAS_Y)) for name, pin in pins.items()}

    # find the guard ring from the stages, the g1 route and the bias
    (bias_left, _), (bias_right, bias_top) = block.bounding_box()
    stage_left = INPUT_AT[0] - 2.5 - WIRE / 2
    inner = (min(stage_left, bias_left) - RING, INPUT_AT[1] - RING,
             max(-stage_left, bias_right) + RING, BIAS_Y + bias_top + RING)
    width = 0.29
    left, bottom = inner[0] - width - EDGE, inner[1] - width - EDGE
    right, top = inner[2] + width + EDGE, inner[3] + width + EDGE

    # place the drawn half and its mirror image
    half, half_ports = draw_half(lib, stages, bias_pins, left, inner[1] - width, bottom)
    cell.add(gdstk.Reference(half, (0.0, 0.0)))
    cell.add(gdstk.Reference(half, (0.0, 0.0), rotation=math.pi, x_reflection=True))
    ports = {}
    for name, (layer, box) in half_ports.items():
        ports[name + "p"] = (layer, box)
        ports[name + "n"] = (layer, mirrored(box))

    # guard ring around the core, which is vss
    ring = tap_ring(cell, *inner)

    # vss of the bias down the axis onto the guard ring, between the two d2 routes
    box = bias_pins["vss"][1]
    rect(cell, MET1, -AXIS_STRAP, ring[1], AXIS_STRAP, box[3])
    ports["vss"] = (MET1, rect(cell, MET1, ring[0], bottom, ring[2], ring[1] + 0.29))

    # vdd up to the core's top edge, enable out to its left edge
    box = bias_pins["vdd"][1]
    ports["vdd"] = (MET3, rect(cell, MET3, box[0], box[1], box[2], top))
    box = bias_pins["enable"][1]
    ports["enable"] = (MET3, rect(cell, MET3, left, box[1], box[2], box[3]))

    label_pins(cell, ports)
    return cell, ports


if __name__ == "__main__":
    write(draw, "lna_diff_core")
