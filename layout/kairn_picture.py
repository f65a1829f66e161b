import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["kairn_cdac", "kairn_bootstrap", "kairn_comparator"]
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
GAP_UM = 10.0


def main(out=ROOT / "doc" / "kairn_core_layout.png"):
    # the drawn cells side by side, for the datasheet; no core layout exists above them
    picture = db.Layout()
    picture.dbu = 0.001
    top = picture.create_cell("kairn_core_cells")
    x = 0.0
    for name in CELLS:
        source = db.Layout()
        source.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
        cell = source.cell(name)
        if cell is None:
            raise SystemExit(f"{name}.gds holds no cell {name}")
        target = picture.create_cell(name)
        target.copy_tree(cell)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    gds = ROOT / "build" / "gds" / "kairn_core_cells.gds"
    picture.write(str(gds))

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LAYERS.exists():
        view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), 1200, 500)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(*sys.argv[1:])
