"""LEF abstracts of the drawn cores"""

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LAYERS = ["li1", "met1", "met2", "met3", "met4", "met5"]
TOLERANCE = 5e-4     # um, under the 1 nm grid of the LEF


class LefError(Exception):
    pass


def numbers(words, count, where):
    if len(words) != count + 1 or words[-1] != ";":
        raise LefError(f"{where}: expected {count} numbers and ';'")
    try:
        return [float(word) for word in words[:-1]]
    except ValueError:
        raise LefError(f"{where}: not a number") from None


def read_lef(path):
    """Read one macro's size, pins and obstruction, refusing any line that is not understood."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LefError(f"cannot read {path}: {error}") from None
    macro = {"origin": (0.0, 0.0), "size": None, "pins": {}, "obs": {}}
    state, pin, port, layer = "top", None, None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        where = f"{Path(path).name} line {number} ({line.strip()!r})"
        if not words or words[0].startswith("#"):
            continue
        key = words[0]

        # library and macro headers
        if state == "top" and key in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR") and words[-1] == ";":
            continue
        if state == "top" and words == ["UNITS"]:
            state = "units"
        elif state == "units" and key == "DATABASE" and words[1:2] == ["MICRONS"]:
            numbers(words[2:], 1, where)
        elif state == "units" and words == ["END", "UNITS"]:
            state = "top"
        elif state == "top" and key == "MACRO" and len(words) == 2 and "name" not in macro:
            macro["name"], state = words[1], "macro"
        elif state == "top" and words == ["END", "LIBRARY"]:
            state = "done"

        # macro body
        elif state == "macro" and key in ("CLASS", "FOREIGN", "SYMMETRY") and words[-1] == ";":
            continue
        elif state == "macro" and key == "ORIGIN":
            macro["origin"] = tuple(numbers(words[1:], 2, where))
        elif state == "macro" and key == "SIZE" and len(words) == 5 and words[2] == "BY":
            macro["size"] = tuple(numbers([words[1], words[3], words[4]], 2, where))
        elif state == "macro" and key == "PIN" and len(words) == 2:
            pin, state = words[1], "pin"
            macro["pins"].setdefault(pin, [])
        elif state == "macro" and words == ["OBS"]:
            state, layer = "obs", None
        elif state == "macro" and words == ["END", macro["name"]]:
            state = "top"

        # pins and their ports
        elif state == "pin" and key in ("DIRECTION", "USE", "SHAPE") and len(words) == 3 and words[2] == ";":
            continue
        elif state == "pin" and words == ["PORT"]:
            port, state = [], "port"
            macro["pins"][pin].append(port)
        elif state == "pin" and words == ["END", pin]:
            state = "macro"
        elif state in ("port", "obs") and key == "LAYER" and len(words) == 3 and words[2] == ";":
            layer = words[1]
        elif state in ("port", "obs") and key == "RECT" and layer is not None:
            x0, y0, x1, y1 = numbers(words[1:], 4, where)
            if x1 <= x0 or y1 <= y0:
                raise LefError(f"{where}: empty or reversed rectangle")
            box = (x0, y0, x1, y1)
            if state == "port":
                port.append((layer, box))
            else:
                macro["obs"].setdefault(layer, []).append(box)
        elif state == "port" and words == ["END"]:
            state, layer = "pin", None
        elif state == "obs" and words == ["END"]:
            state, layer = "macro", None
        else:
            raise LefError(f"{where}: cannot parse")
    if state != "done":
        raise LefError(f"{Path(path).name} ends before END LIBRARY")
    if macro["size"] is None:
        raise LefError(f"{Path(path).name} has no SIZE")
    return macro


def rectangle(box):
    return gdstk.rectangle(box[:2], box[2:])


def problems(macro):
    """Reasons to refuse an abstract: a hole in some layer's cover, or a pin that stops short of the outline."""
    found = []
    left, bottom = (-value for value in macro["origin"])
    right, top = left + macro["size"][0], bottom + macro["size"][1]
    outline = (left, bottom, right, top)
    if not macro["pins"]:
        found.append("no pins")

    # every pin reaches an edge of the outline
    for name, ports in macro["pins"].items():
        if not ports:
            found.append(f"pin {name} has no port")
        for port in ports:
            on_edge = any(abs(box[0] - left) < TOLERANCE or abs(box[1] - bottom) < TOLERANCE
                          or abs(box[2] - right) < TOLERANCE or abs(box[3] - top) < TOLERANCE
                          for _, box in port)
            if not on_edge:
                found.append(f"pin {name} stops short of the outline")

    # obstruction and pins together cover the outline on every layer
    stubs = [(layer, box) for ports in macro["pins"].values() for port in ports for layer, box in port]
    for layer in LAYERS:
        boxes = macro["obs"].get(layer, []) + [box for name, box in stubs if name == layer]
        outside = [box for box in boxes if box[0] < left - TOLERANCE or box[1] < bottom - TOLERANCE
                   or box[2] > right + TOLERANCE or box[3] > top + TOLERANCE]
        if outside:
            found.append(f"{layer}: {len(outside)} rectangle(s) outside the outline")
        holes = gdstk.boolean(rectangle(outline), [rectangle(box) for box in boxes], "not")
        for hole in holes:
            if hole.area() > TOLERANCE ** 2:
                (x0, y0), (x1, y1) = hole.bounding_box()
                found.append(f"{layer}: hole in the cover from ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
    return found


def core_ports(name):
    """Port names of a core from its own schematic."""
    for line in (ROOT / "ip" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return [word for word in words[2:] if "=" not in word]
    pytest.fail(f"ip/{name}.spice has no subcircuit {name}")


def write_lef(gds, top, out):
    print(f"writing {out.name} from {gds.name}")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "lef.py"), str(gds), top, str(out)],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    return result


@pytest.mark.parametrize("core", ["lna_core", "lna_diff_core"])
def test_core_abstract(tmp_path, core):
    gds = ROOT / "build" / "layout" / f"{core}.gds"
    if not gds.exists():
        print(f"drawing {core}")
        subprocess.run([sys.executable, str(ROOT / "layout" / f"{core}.py")], check=True, timeout=600)
    assert gds.exists(), f"layout/{core}.py wrote no GDS"

    # write the abstract and read it back
    out = tmp_path / f"{core}.lef"
    result = write_lef(gds, core, out)
    assert result.returncode == 0, result.stderr
    macro = read_lef(out)
    print(f"read {len(macro['pins'])} pins, obstruction on {', '.join(macro['obs'])}")

    # compare pins with the schematic, then the cover and edges
    assert sorted(macro["pins"]) == sorted(core_ports(core))
    found = problems(macro)
    for reason in found:
        print(reason)
    assert found == []
    assert "USE POWER" in out.read_text().split("PIN vdd")[1].split("END vdd")[0]
    assert "USE GROUND" in out.read_text().split("PIN vss")[1].split("END vss")[0]


@pytest.mark.parametrize("case, reason", [
    ("lef_met5_hole.lef", "met5: hole in the cover from (8.000, 4.000) to (12.000, 6.000)"),
    ("lef_short_pin.lef", "pin a stops short of the outline"),
])
def test_bad_case_refused(case, reason):
    found = problems(read_lef(CASES / case))
    print(f"{case}: {found}")
    assert found == [reason]


def test_missing_lef_refused(tmp_path):
    with pytest.raises(LefError, match="cannot read"):
        read_lef(tmp_path / "absent.lef")


@pytest.mark.parametrize("change, reason", [
    ("truncated", "ends before END LIBRARY"),
    ("word in a rectangle", "not a number"),
    ("unknown statement", "cannot parse"),
])
def test_garbled_lef_refused(tmp_path, change, reason):
    text = (CASES / "lef_short_pin.lef").read_text()
    if change == "truncated":
        text = text[:text.index("  OBS")]
    elif change == "word in a rectangle":
        text = text.replace("RECT 0.500 4.000", "RECT 0.500 four")
    else:
        text = text.replace("  OBS\n", "  OBS\n      SPACING 0.1 ;\n")
    path = tmp_path / "garbled.lef"
    path.write_text(text)
    print(f"reading a LEF with a {change}")
    with pytest.raises(LefError, match=reason):
        read_lef(path)


def small_core(path, metal_box):
    """A 20 by 10 um cell with one met2 shape labelled a."""
    library = gdstk.Library()
    cell = library.new_cell("small")
    cell.add(gdstk.rectangle((0, 0), (20, 10), layer=64, datatype=20))
    cell.add(gdstk.rectangle(metal_box[:2], metal_box[2:], layer=69, datatype=20))
    centre = ((metal_box[0] + metal_box[2]) / 2, (metal_box[1] + metal_box[3]) / 2)
    cell.add(gdstk.Label("a", centre, layer=69, texttype=5))
    library.write_gds(path)
    return path


def test_small_core_abstract(tmp_path):
    gds = small_core(tmp_path / "small.gds", (12, 4, 20, 5))
    out = tmp_path / "small.lef"
    assert write_lef(gds, "small", out).returncode == 0
    macro = read_lef(out)
    assert macro["pins"]["a"] == [[("met2", (19.0, 4.0, 20.0, 5.0))]]
    assert problems(macro) == []


def test_inner_port_refused(tmp_path):
    gds = small_core(tmp_path / "inner.gds", (5, 4, 8, 5))
    out = tmp_path / "inner.lef"
    result = write_lef(gds, "small", out)
    assert result.returncode != 0
    assert "port a" in result.stderr and "does not reach the outline" in result.stderr
    assert not out.exists()
