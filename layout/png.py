"""A picture of a drawn block from its GDS, with the kit's layer colours.

    $PYTHON_EXE layout/png.py build/layout/blunc_core.gds doc/blunc_core.png [--size 900] [--box x0,y0,x1,y1]

Drawn from the GDS alone; the implants, markers and cut layers are left out so that devices,
routes and MIMs stay readable at a small size.
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0),
         (8, 25), (10, 25), (30, 25), (50, 25), (126, 25)}


def main(argv):
    gds, png = argv[0], argv[1]
    size = int(argv[argv.index("--size") + 1]) if "--size" in argv else 900
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.load_layout(gds, True)
    view.load_layer_props(str(LYP))
    for props in view.each_layer():
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.max_hier()
    if "--box" in argv:
        box = db.DBox(*[float(v) for v in argv[argv.index("--box") + 1].split(",")])
    else:
        cv = view.cellview(0)
        box = cv.layout().top_cell().dbbox().enlarged(2, 2)
    height = max(1, round(size * box.height() / max(box.width(), 1e-9)))
    view.resize(size, height)
    view.zoom_box(box)
    view.save_image(png, size, height)
    print(f"{png}: {size} x {height} px, {Path(png).stat().st_size // 1024} kB")


if __name__ == "__main__":
    main(sys.argv[1:])
