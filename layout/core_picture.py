import os
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("pi180", "tee45", "tee11", "tee22", "pi90")     # signal order
GDS = ROOT / "build" / "gds"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 1000    # px
HEIGHT = 360
GAP = 4.0       # um between cells


def fail(message):
    print(f"core_picture: {message}", file=sys.stderr)
    sys.exit(1)


def combined_layout():
    """The drawn cells side by side under one top cell."""
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    for name in CELLS:
        path = GDS / f"{name}.gds"
        if not path.is_file():
            fail(f"{path} is missing, run make gds")
        source = pya.Layout()
        source.read(str(path))
        if not source.has_cell(name):
            fail(f"{path} holds no cell {name}")

        # copy_tree renames the PCell variants that the files share by name
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.dbbox()
        shift = pya.DTrans(pya.DVector(x - box.left, -box.bottom))
        top.insert(pya.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + GAP
    return layout, top


def main():
    output = globals().get("output") or "doc/datasheet/core.png"
    if not LAYER_PROPERTIES.is_file():
        fail(f"{LAYER_PROPERTIES} is missing")
    layout, top = combined_layout()

    view = pya.LayoutView()
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.cellview(index).cell = top
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    path = Path(output)
    path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(path), WIDTH, HEIGHT)
    print(f"core_picture: {', '.join(CELLS)} -> {path}")


main()
