"""Renders the comparator GDS to doc/figures/comparator_layout.png with the kit's layer colours."""

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# layers left out so that devices and the first two metals stay readable
HIDDEN = {"areaid", "nsdm", "psdm", "hvtp", "lvtn", "npc", "pwell", "capm", "met4", "via3"}


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    for layer in view.each_layer():
        if any(word in layer.source_name.lower() or word in layer.name.lower() for word in HIDDEN):
            layer.visible = False
    view.zoom_fit()
    box = view.box()
    height = round(width * box.height() / box.width())
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    gds = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/comparator.gds"
    png = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/figures/comparator_layout.png"
    if not gds.exists():
        sys.exit(f"no layout at {gds}; run make layout first")
    render(gds, png)
