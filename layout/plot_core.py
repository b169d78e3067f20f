"""DABIF drawn core plot"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

cells = ["dabif_ota_core", "dabif_capbank"]
folder = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
output = sys.argv[2] if len(sys.argv) > 2 else "doc/layout_core.png"
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Place both cells side by side in one top cell
print("plot_core: reading the drawn cells")
layout = db.Layout()
top = layout.create_cell("dabif_core")
offset = 0
for name in cells:
    path = os.path.join(folder, f"{name}.gds")
    if not os.path.exists(path):
        sys.exit(f"plot_core: {path} is missing; run make layout first")
    source = db.Layout()
    source.read(path)
    cell = source.cell(name)
    if cell is None:
        sys.exit(f"plot_core: {path} holds no cell {name}")
    target = layout.create_cell(name)
    target.copy_tree(cell)
    box = target.dbbox()
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(offset - box.left, -box.bottom)))
    offset += box.width() + 10.0

# Render with the kit's layer colours
print("plot_core: rendering")
view = lay.LayoutView()
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.load_layer_props(layers)
view.select_cell(view.cellview(index).layout().cell("dabif_core").cell_index(), index)
view.max_hier()
view.zoom_fit()
view.save_image(output, 1200, 700)
print(f"plot_core: wrote {output}")
