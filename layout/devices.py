"""SKY130 devices and wiring for the LNA core"""

import math
from pathlib import Path

import gdstk

# layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
POLYRES = (66, 13)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
TEXT = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005

# cuts: size, spacing, least enclosure on every side, enclosure on two opposite sides
CUTS = {
    MCON: (0.17, 0.19, 0.03, 0.06),
    VIA1: (0.15, 0.17, 0.055, 0.085),
    VIA2: (0.20, 0.20, 0.065, 0.085),
    VIA3: (0.20, 0.20, 0.065, 0.09),
}
STACK = [LI, MET1, MET2, MET3, MET4]
VIA_OF = {LI: MCON, MET1: VIA1, MET2: VIA2, MET3: VIA3}

# transistor geometry
SD = 0.33          # contacted diffusion between two gates
SD_END = 0.31      # diffusion past the outer gates
ENDCAP = 0.13      # poly past the diffusion where no bus is drawn
BUS_GAP = 0.11     # diffusion to gate bus, n devices
BUS_GAP_P = 0.16   # the same for p devices, whose poly contacts keep 0.235 from p diffusion
BUS = 0.33         # gate bus height, licon with 0.08 of poly around it
IMPLANT = 0.125    # nsdm or psdm past diffusion
WELL = 0.2         # nwell past p diffusion and n tap
STRIP = 0.26       # source and drain met1 strips, wide enough for via1


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    """Draw one rectangle, snapped to the grid."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def label(cell, layer, text, x, y):
    """Label a net on a metal layer."""
    layer_number, texttype = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))


def label_pins(cell, pins):
    """Label every pin at the centre of its box."""
    for name, (layer, box) in pins.items():
        label(cell, layer, name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def write(draw, name):
    """Draw one cell into a library of its own and write it to build/layout."""
    library = gdstk.Library()
    cell, pins = draw(library)
    out = Path(__file__).resolve().parent.parent / "build" / "layout" / f"{name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {out}, {x1 - x0:.1f} by {y1 - y0:.1f} um")
    return cell, pins


def cover(cell, layer, boxes):
    """Draw one implant over a group of devices, so that no gap under its spacing is left between them."""
    rect(cell, layer, min(b[0] for b in boxes), min(b[1] for b in boxes),
         max(b[2] for b in boxes), max(b[3] for b in boxes))


def cut_array(cell, cut, x0, y0, x1, y1, size, space):
    """Fill a box with as many cuts as fit, centred."""
    columns = max(1, int(math.floor((x1 - x0 - size) / (size + space) + 1e-9)) + 1)
    rows = max(1, int(math.floor((y1 - y0 - size) / (size + space) + 1e-9)) + 1)

    # start on the grid, or snapping makes some cuts 5 nm too wide or too close
    left = x0 + math.floor((x1 - x0 - columns * size - (columns - 1) * space) / 2 / GRID + 1e-6) * GRID
    bottom = y0 + math.floor((y1 - y0 - rows * size - (rows - 1) * space) / 2 / GRID + 1e-6) * GRID
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            rect(cell, cut, x, y, x + size, y + size)
    return columns * rows


def via(cell, box, bottom, top, pitch=None):
    """Connect two layers over a box with via arrays; the box is drawn on every layer between."""
    x0, y0, x1, y1 = box
    start, stop = STACK.index(bottom), STACK.index(top)
    for layer in STACK[start:stop + 1]:
        rect(cell, layer, x0, y0, x1, y1)
    for layer in STACK[start:stop]:
        cut = VIA_OF[layer]
        size, space, least, opposite = CUTS[cut]
        if pitch is not None:
            space = max(space, pitch - size)
        fits = lambda span, inset: span >= size + 2 * inset - 1e-9
        if fits(x1 - x0, opposite) and fits(y1 - y0, opposite):
            inset_x = inset_y = opposite
        elif fits(x1 - x0, least) and fits(y1 - y0, opposite):
            inset_x, inset_y = least, opposite
        elif fits(x1 - x0, opposite) and fits(y1 - y0, least):
            inset_x, inset_y = opposite, least
        else:
            raise ValueError(f"box {box} is too small for {cut}")
        cut_array(cell, cut, x0 + inset_x, y0 + inset_y, x1 - inset_x, y1 - inset_y, size, space)


class Mos:
    """A multi-finger transistor, gates strapped by a bus at both ends of the fingers.

    Strips are numbered from the left; even strips are one terminal and odd ones the other.
    """

    def __init__(self, cell, x, y, w, l, nf, pmos=False, buses=("bottom", "top"), rows=1, split=None, low="even"):
        self.w, self.l, self.nf, self.pmos = w, l, nf, pmos
        self.x, self.y = x, y
        self.width = 2 * SD_END + nf * l + (nf - 1) * SD
        self.gates = [x + SD_END + i * (l + SD) for i in range(nf)]
        self.strips = [g - SD / 2 for g in self.gates] + [self.gates[-1] + l + SD / 2]
        self.buses = {}

        # diffusion and implant
        rect(cell, DIFF, x, y, x + self.width, y + w)
        implant = PSDM if pmos else NSDM
        self.implant = rect(cell, implant, x - IMPLANT, y - IMPLANT, x + self.width + IMPLANT, y + w + IMPLANT)

        # gate fingers, run into the buses
        gap = BUS_GAP_P if pmos else BUS_GAP
        bottom = y - gap - BUS if "bottom" in buses else y - ENDCAP
        top = y + w + gap + BUS if "top" in buses else y + w + ENDCAP
        for gate in self.gates:
            rect(cell, POLY, gate, bottom, gate + l, top)

        # source and drain contacts
        # with split, the strips named by low keep their met1 below y + split and the others above it,
        # so that drain and source metal never run side by side (their coupling is a drain-source capacitance)
        for number, centre in enumerate(self.strips):
            rect(cell, LI, centre - 0.085, y, centre + 0.085, y + w)
            cut_array(cell, LICON, centre - 0.085, y + 0.06, centre + 0.085, y + w - 0.06, 0.17, 0.17)
            if split is None:
                bottom_end, top_end = y, y + w
            elif number % 2 == (0 if low == "even" else 1):
                bottom_end, top_end = y, y + split - 0.1
            else:
                bottom_end, top_end = y + split + 0.1, y + w
            cut_array(cell, MCON, centre - 0.085, bottom_end + 0.06, centre + 0.085, top_end - 0.06, 0.17, 0.19)
            rect(cell, MET1, centre - STRIP / 2, bottom_end, centre + STRIP / 2, top_end)

        # gate buses
        left = self.gates[0] - 0.1
        right = self.gates[-1] + l + 0.1
        for side in buses:
            y0 = y - gap - BUS if side == "bottom" else y + w + gap
            rect(cell, POLY, left, y0, right, y0 + BUS)
            rect(cell, NPC, left - 0.02, y0 - 0.02, right + 0.02, y0 + BUS + 0.02)
            for gate in self.gates:
                centre = gate + l / 2
                cut_array(cell, LICON, centre - 0.085, y0 + 0.08, centre + 0.085, y0 + 0.25, 0.17, 0.17)
                if l > 0.6:
                    cut_array(cell, LICON, gate + 0.08, y0 + 0.08, gate + l - 0.08, y0 + 0.25, 0.17, 0.17)
            rect(cell, LI, left, y0 + 0.08, right, y0 + 0.25)
            cut_array(cell, MCON, left + 0.06, y0 + 0.08, right - 0.06, y0 + 0.25, 0.17, 0.19)
            self.buses[side] = rect(cell, MET1, left, y0 + 0.05, right, y0 + 0.28)

            # second row of poly contacts beyond the bus, which halves the 152 ohm of each finger end
            if rows == 2:
                outer = y0 - 0.34 if side == "bottom" else y0 + BUS
                rect(cell, POLY, left, outer, right, outer + 0.34)
                rect(cell, NPC, left - 0.02, outer - (0.02 if side == "bottom" else 0), right + 0.02,
                     outer + 0.34 + (0 if side == "bottom" else 0.02))
                rect(cell, LI, left, min(outer, y0 + 0.08), right, max(outer + 0.34, y0 + 0.25))
                low = outer + 0.08 if side == "bottom" else outer + 0.09
                for gate in self.gates:
                    centre = gate + l / 2
                    cut_array(cell, LICON, centre - 0.085, low, centre + 0.085, low + 0.17, 0.17, 0.17)

        extra = 0.34 if rows == 2 else 0.0
        self.box = (x, y - gap - BUS - extra, x + self.width, y + w + gap + BUS + extra)
        if pmos:
            self.well = (x - WELL, y - WELL, x + self.width + WELL, y + w + WELL)

    def strap(self, cell, strips, y0, y1, layer=MET2):
        """Join the given strips on a horizontal met2 strap between y0 and y1."""
        x0 = min(self.strips[i] for i in strips) - STRIP / 2
        x1 = max(self.strips[i] for i in strips) + STRIP / 2
        for i in strips:
            centre = self.strips[i]
            via(cell, (centre - STRIP / 2, y0, centre + STRIP / 2, y1), MET1, layer)
        return rect(cell, layer, x0, y0, x1, y1)


def tap_ring(cell, x0, y0, x1, y1, nwell=False, width=0.29):
    """A substrate (p+) or well (n+) tap ring whose inner edge is the given box, strapped in met1."""
    implant = NSDM if nwell else PSDM
    sides = [
        (x0 - width, y0 - width, x1 + width, y0),
        (x0 - width, y1, x1 + width, y1 + width),
        (x0 - width, y0, x0, y1),
        (x1, y0, x1 + width, y1),
    ]
    for number, (sx0, sy0, sx1, sy1) in enumerate(sides):
        rect(cell, TAP, sx0, sy0, sx1, sy1)
        rect(cell, LI, sx0, sy0, sx1, sy1)
        rect(cell, MET1, sx0, sy0, sx1, sy1)
        # hold the cuts back from the ends of each side (licon.7, li.5) and clear of the corners
        if number < 2:
            box = (sx0 + 0.12, sy0 + 0.06, sx1 - 0.12, sy1 - 0.06)
        else:
            box = (sx0 + 0.06, sy0 + 0.31, sx1 - 0.06, sy1 - 0.31)
        cut_array(cell, LICON, *box, 0.17, 0.17)
        cut_array(cell, MCON, *box, 0.17, 0.19)
    rect(cell, implant, x0 - width - IMPLANT, y0 - width - IMPLANT, x0 + IMPLANT, y1 + width + IMPLANT)
    rect(cell, implant, x1 - IMPLANT, y0 - width - IMPLANT, x1 + width + IMPLANT, y1 + width + IMPLANT)
    rect(cell, implant, x0 - width - IMPLANT, y0 - width - IMPLANT, x1 + width + IMPLANT, y0 + IMPLANT)
    rect(cell, implant, x0 - width - IMPLANT, y1 - IMPLANT, x1 + width + IMPLANT, y1 + width + IMPLANT)
    if nwell:
        rect(cell, NWELL, x0 - width - WELL, y0 - width - WELL, x1 + width + WELL, y1 + width + WELL)
    return (x0 - width, y0 - width, x1 + width, y1 + width)


def tap_bar(cell, x0, y0, x1, y1, nwell=False):
    """A straight substrate or well tap, strapped in met1."""
    implant = NSDM if nwell else PSDM
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, LI, x0, y0, x1, y1)
    rect(cell, MET1, x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        box = (x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06)
    else:
        box = (x0 + 0.06, y0 + 0.12, x1 - 0.06, y1 - 0.12)
    cut_array(cell, LICON, *box, 0.17, 0.17)
    cut_array(cell, MCON, *box, 0.17, 0.19)
    rect(cell, implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    return (x0, y0, x1, y1)


class Resistor:
    """A straight res_high_po, heads at the bottom and the top, drawn in met1."""

    HEAD = 2.08

    def __init__(self, cell, x, y, w, l):
        self.w, self.l = w, l
        length = 2 * self.HEAD + l
        rect(cell, POLY, x, y, x + w, y + length)
        rect(cell, POLYRES, x, y + self.HEAD, x + w, y + self.HEAD + l)
        grow = max(0.2, (1.27 - w) / 2)
        rect(cell, RPM, x - grow, y - 0.2, x + w + grow, y + length + 0.2)
        rect(cell, PSDM, x - 0.11, y - 0.11, x + w + 0.11, y + length + 0.11)
        rect(cell, NPC, x - 0.095, y - 0.095, x + w + 0.095, y + length + 0.095)
        self.heads = []
        for y0 in (y, y + self.HEAD + l):
            contacts = max(1, int(math.floor((w - 0.16 - 0.19) / 0.71 + 1e-9)) + 1)
            span = contacts * 0.19 + (contacts - 1) * 0.52
            left = x + (w - span) / 2
            bottom = y0 + 0.08 if y0 == y else y0
            for i in range(contacts):
                cx = left + i * 0.71
                rect(cell, LICON, cx, bottom, cx + 0.19, bottom + 2.0)
            rect(cell, LI, x, y0, x + w, y0 + self.HEAD)
            cut_array(cell, MCON, x + 0.09, y0 + 0.095, x + w - 0.09, y0 + self.HEAD - 0.095, 0.17, 0.19)
            self.heads.append(rect(cell, MET1, x + 0.05, y0 + 0.03, x + w - 0.05, y0 + self.HEAD - 0.03))
        self.box = (x - grow, y - 0.2, x + w + grow, y + length + 0.2)


class Mim:
    """A cap_mim_m3_1, bottom plate in met3 with a margin on every side, top plate in met4."""

    MARGIN = 1.0

    def __init__(self, cell, x, y, w, l, pitch=1.2):
        self.bottom = rect(cell, MET3, x - self.MARGIN, y - self.MARGIN, x + w + self.MARGIN, y + l + self.MARGIN)
        rect(cell, CAPM, x, y, x + w, y + l)
        self.top = rect(cell, MET4, x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
        cut_array(cell, VIA3, x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, 0.2, pitch - 0.2)
        self.box = self.bottom
