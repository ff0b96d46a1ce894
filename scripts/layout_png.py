"""Picture of a drawn cell"""

import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py CELL.gds OUT.png")
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        sys.exit(f"layout_png: there is no {gds}; run make layout first")
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    # load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # hide the implants and markers, which cover the devices
    hidden = {(93, 44), (94, 20), (95, 20), (86, 20), (66, 13), (64, 20)}
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in hidden:
            layer.visible = False

    print(f"writing {png}")
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 1600, 900)


if __name__ == "__main__":
    main()
