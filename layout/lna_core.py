"""LNA core layout"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias  # noqa: E402
import gain_cascode  # noqa: E402
import input_cascode  # noqa: E402
from devices import MET1, MET2, MET3, label_pins, rect, tap_ring, via, write  # noqa: E402

# placement of the three blocks in the core
INPUT_AT = (4.0, 2.0)
GAIN_AT = (227.0, 3.59)
BIAS_AT = (0.0, 34.0)

WIRE = 0.8       # signal routes
RING = 1.0       # guard ring to the blocks
EDGE = 1.0       # guard ring to the core's edge


def moved(pin, origin):
    """A block's pin box in core coordinates."""
    layer, (x0, y0, x1, y1) = pin
    return layer, (x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1])


def vertical(cell, layer, x, y0, y1):
    """A route of WIRE width centred on x."""
    return rect(cell, layer, x - WIRE / 2, min(y0, y1), x + WIRE / 2, max(y0, y1))


def horizontal(cell, layer, y, x0, x1):
    return rect(cell, layer, min(x0, x1), y - WIRE / 2, max(x0, x1), y + WIRE / 2)


def corner(cell, x, y, bottom=MET2, top=MET3):
    """A via stack at a bend, WIRE square."""
    via(cell, (x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2), bottom, top)


def centre_x(box):
    return (box[0] + box[2]) / 2


def drop(cell, pin, target, base, track):
    """Bring a bias pin down to a pin on a stage's top edge in met2, across on a track."""
    x_from, x_to = centre_x(pin), centre_x(target)
    vertical(cell, MET2, x_from, base, track - WIRE / 2)
    horizontal(cell, MET2, track, min(x_from, x_to) - WIRE / 2, max(x_from, x_to) + WIRE / 2)
    vertical(cell, MET2, x_to, track + WIRE / 2, target[3])


def draw(lib):
    cell = lib.new_cell("lna_core")

    # place the blocks
    blocks = {}
    for module, origin in ((input_cascode, INPUT_AT), (gain_cascode, GAIN_AT), (bias, BIAS_AT)):
        block, pins = module.draw(lib)
        cell.add(gdstk.Reference(block, origin))
        blocks[module.__name__] = {name: moved(pin, origin) for name, pin in pins.items()}
    stage1, stage2, reference = blocks["input_cascode"], blocks["gain_cascode"], blocks["bias"]
    base = reference["vc1"][1][1]

    # guard ring around the core, which is vss
    (x0, y0), (x1, y1) = cell.bounding_box()
    ring = tap_ring(cell, x0 - RING, y0 - RING, x1 + RING, y1 + RING)
    left, bottom = ring[0] - EDGE, ring[1] - EDGE
    right, top = ring[2] + EDGE, ring[3] + EDGE
    ports = {}

    # vc1, rep1, rep2 and vc2 down to the stages, each on its own track
    drop(cell, reference["vc1"][1], stage1["vc1"][1], base, 31.0)
    drop(cell, reference["rep1"][1], stage1["rep1"][1], base, 24.6)
    drop(cell, reference["rep2"][1], stage2["rep2"][1], base, 24.6)
    drop(cell, reference["vc2"][1], stage2["vc2"][1], base, 27.5)

    # g1 from its feed round the left of the input cascode, in met3, out to the core's left edge
    pin = reference["g1"][1]
    target = stage1["g1"][1]
    x_from, x_side, track = centre_x(pin), 1.5, 27.5
    vertical(cell, MET2, x_from, base, track)
    corner(cell, x_from, track)
    horizontal(cell, MET3, track, x_from + WIRE / 2, x_side - WIRE / 2)
    vertical(cell, MET3, x_side, track + WIRE / 2, target[1])
    ports["g1"] = (MET3, rect(cell, MET3, left, target[1], target[2], target[3]))

    # s1 straight out to the core's left edge, under 3 um wide to keep the plain met2 spacing
    target = stage1["s1"][1]
    middle = (target[1] + target[3]) / 2
    ports["s1"] = (MET2, rect(cell, MET2, left, middle - 1.4, target[2], middle + 1.4))

    # d1 out to the core's bottom edge, in met3
    target = stage1["d1"][1]
    x_down = target[2] + 2.0
    rect(cell, MET3, target[0], target[1], x_down + 1.0, target[3])
    ports["d1"] = (MET3, rect(cell, MET3, x_down - 1.0, bottom, x_down + 1.0, target[3]))

    # g2 from its feed round the left of the gain cascode, in met3, out to the core's bottom edge
    pin = reference["g2"][1]
    target = stage2["g2"][1]
    x_from, x_side, track = centre_x(pin), target[0] - 2.0, 31.0
    vertical(cell, MET2, x_from, base, track)
    corner(cell, x_from, track)
    horizontal(cell, MET3, track, x_from + WIRE / 2, x_side - WIRE / 2)
    via(cell, (target[0], target[1], target[0] + 1.0, target[3]), MET2, MET3)
    rect(cell, MET3, x_side - WIRE / 2, target[1], target[0] + 1.0, target[3])
    ports["g2"] = (MET3, vertical(cell, MET3, x_side, bottom, track + WIRE / 2))

    # d2 straight out to the core's right edge
    target = stage2["d2"][1]
    ports["d2"] = (MET2, rect(cell, MET2, target[0], target[1], right, target[3]))

    # vdd up to the core's top edge
    target = reference["vdd"][1]
    ports["vdd"] = (MET3, rect(cell, MET3, target[0], target[1], target[2], top))

    # enable straight out to the core's left edge, in met3
    target = reference["enable"][1]
    ports["enable"] = (MET3, rect(cell, MET3, left, target[1], target[2], target[3]))

    # vss of every block down onto the guard ring, which is the vss port along the bottom
    for pins in (stage1, stage2, reference):
        box = pins["vss"][1]
        rect(cell, MET1, box[0], ring[1], box[2], box[3])
    ports["vss"] = (MET1, rect(cell, MET1, ring[0], bottom, ring[2], ring[1] + 0.29))

    label_pins(cell, ports)
    return cell, ports


if __name__ == "__main__":
    write(draw, "lna_core")
