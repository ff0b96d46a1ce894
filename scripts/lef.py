"""LEF abstract of a drawn core"""

import sys
from pathlib import Path

import gdstk

# routing layers: LEF name, drawn layer, text layer
LAYERS = [
    ("li1", (67, 20), (67, 5)),
    ("met1", (68, 20), (68, 5)),
    ("met2", (69, 20), (69, 5)),
    ("met3", (70, 20), (70, 5)),
    ("met4", (71, 20), (71, 5)),
    ("met5", (72, 20), None),
]
USES = {"vdd": "POWER", "vss": "GROUND"}

NM = 1000        # database units per um
DEPTH = 1000     # pin stub depth into the core, in nm


class LefError(Exception):
    pass


def to_nm(points):
    return [(round(x * NM), round(y * NM)) for x, y in points]


def rectangles(polygons):
    """Split Manhattan polygons that do not overlap into rectangles, one horizontal slab at a time."""
    edges = []
    levels = set()
    for points in polygons:
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            levels.update((y0, y1))
            if x0 == x1 and y0 != y1:
                edges.append((x0, min(y0, y1), max(y0, y1)))
            elif y0 != y1:
                raise LefError(f"edge ({x0 / NM}, {y0 / NM}) to ({x1 / NM}, {y1 / NM}) is not Manhattan")
    levels = sorted(levels)

    # find each slab's intervals by even-odd crossing
    slabs = []
    for bottom, top in zip(levels, levels[1:]):
        middle = (bottom + top) / 2
        crossings = sorted(x for x, low, high in edges if low < middle < high)
        spans = []
        for left, right in zip(crossings[::2], crossings[1::2]):
            if left == right:
                continue
            if spans and spans[-1][1] == left:
                spans[-1] = (spans[-1][0], right)
            else:
                spans.append((left, right))
        slabs.append((bottom, top, spans))

    # stack equal intervals of neighbouring slabs into one rectangle
    done, growing = [], {}
    for bottom, top, spans in slabs:
        following = {span: (growing.pop(span, (bottom, None))[0], top) for span in spans}
        done += [(span[0], low, span[1], high) for span, (low, high) in growing.items()]
        growing = following
    done += [(span[0], low, span[1], high) for span, (low, high) in growing.items()]
    return sorted(done, key=lambda box: (box[1], box[0]))


def box_polygon(box):
    x0, y0, x1, y1 = (value / NM for value in box)
    return gdstk.rectangle((x0, y0), (x1, y1))


def stub(cell, outline, name, layer_name, metal, origin):
    """The labelled metal's part within DEPTH of the outline edge that it reaches."""
    polygons = cell.get_polygons(layer=metal[0], datatype=metal[1])
    merged = gdstk.boolean(polygons, [], "or")
    holding = [polygon for polygon in merged if polygon.contain(origin)]
    where = f"({origin[0]:.3f}, {origin[1]:.3f})"
    if not holding:
        raise LefError(f"label {name} at {where} is on no {layer_name} shape")
    points = to_nm(holding[0].points)
    left, bottom, right, top = outline
    x, y = round(origin[0] * NM), round(origin[1] * NM)

    # list the outline edges that the metal touches, nearest the label first
    sides = []
    if any(px == left for px, _ in points):
        sides.append((x - left, "left", (left, bottom, left + DEPTH, top)))
    if any(px == right for px, _ in points):
        sides.append((right - x, "right", (right - DEPTH, bottom, right, top)))
    if any(py == bottom for _, py in points):
        sides.append((y - bottom, "bottom", (left, bottom, right, bottom + DEPTH)))
    if any(py == top for _, py in points):
        sides.append((top - y, "top", (left, top - DEPTH, right, top)))
    if not sides:
        raise LefError(f"port {name}: its {layer_name} at {where} does not reach the outline of the core")
    _, side, band = min(sides)

    # keep only the pieces of the band that touch that edge
    edge = {"left": (0, left), "right": (2, right), "bottom": (1, bottom), "top": (3, top)}[side]
    boxes = []
    for piece in gdstk.boolean(holding[0], box_polygon(band), "and"):
        piece_boxes = rectangles([to_nm(piece.points)])
        if any(box[edge[0]] == edge[1] for box in piece_boxes):
            boxes.extend(piece_boxes)
    return side, sorted(boxes, key=lambda box: (box[1], box[0]))


def fmt(value):
    return f"{value / NM:.3f}"


def rect_line(box):
    return "        RECT " + " ".join(fmt(value) for value in box) + " ;"


def main(gds, top, out):
    library = gdstk.read_gds(gds)
    cells = {cell.name: cell for cell in library.cells}
    if top not in cells:
        raise LefError(f"{gds} has no cell {top}")
    cell = cells[top]
    corners = cell.bounding_box()
    if corners is None:
        raise LefError(f"cell {top} is empty")
    (left, bottom), (right, top_edge) = to_nm(corners)
    outline = (left, bottom, right, top_edge)
    print(f"{top}: outline {fmt(left)} {fmt(bottom)} to {fmt(right)} {fmt(top_edge)} um")

    # cut a pin stub under every port label of the top cell
    texts = {text: (name, metal) for name, metal, text in LAYERS if text}
    pins = {}
    for label in cell.labels:
        key = (label.layer, label.texttype)
        if key not in texts:
            print(f"label {label.text} on {key[0]}/{key[1]} is not a port label, ignored")
            continue
        layer_name, metal = texts[key]
        side, boxes = stub(cell, outline, label.text, layer_name, metal, tuple(label.origin))
        ports = pins.setdefault(label.text, [])
        if (layer_name, boxes) not in ports:
            ports.append((layer_name, boxes))
        print(f"pin {label.text}: {layer_name}, {len(boxes)} rectangle(s) on the {side} edge")
    if not pins:
        raise LefError(f"{top} has no port labels on li1 to met4")

    # obstruct the outline less the stubs on every layer
    obstruction = {}
    for layer_name, _, _ in LAYERS:
        stubs = [box_polygon(box) for ports in pins.values() for name, boxes in ports
                 if name == layer_name for box in boxes]
        rest = gdstk.boolean(box_polygon(outline), stubs, "not")
        obstruction[layer_name] = rectangles([to_nm(polygon.points) for polygon in rest])

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        f"  DATABASE MICRONS {NM} ;",
        "END UNITS",
        "",
        f"MACRO {top}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {top} ;",
        f"  ORIGIN {fmt(-left)} {fmt(-bottom)} ;",
        f"  SIZE {fmt(right - left)} BY {fmt(top_edge - bottom)} ;",
    ]
    for name, ports in pins.items():
        lines += [
            f"  PIN {name}",
            "    DIRECTION INOUT ;",
            f"    USE {USES.get(name, 'SIGNAL')} ;",
        ]
        for layer_name, boxes in ports:
            lines += ["    PORT", f"      LAYER {layer_name} ;"] + [rect_line(box) for box in boxes] + ["    END"]
        lines.append(f"  END {name}")
    lines.append("  OBS")
    for layer_name, boxes in obstruction.items():
        lines.append(f"      LAYER {layer_name} ;")
        lines += [rect_line(box) for box in boxes]
        print(f"obs {layer_name}: {len(boxes)} rectangle(s)")
    lines += ["  END", f"END {top}", "", "END LIBRARY", ""]

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))
    print(f"wrote {out}, {fmt(right - left)} by {fmt(top_edge - bottom)} um, {len(pins)} pins")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: lef.py GDS TOP_CELL OUTPUT")
    try:
        main(*sys.argv[1:])
    except (LefError, OSError) as error:
        sys.exit(f"lef.py: {error}")
