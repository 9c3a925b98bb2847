# Output array picture

import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"

# Load the layout with the kit's layer colours
view = lay.LayoutView()
view.load_layout(os.path.join(ROOT, "build/gds/rail_array.gds"))
view.load_layer_props(KIT + "/tech/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Write a small PNG
out = os.path.join(ROOT, "doc/plots/rail_array.png")
view.save_image_with_options(out, 700, 900, 0, 0, 0, db.DBox(), False)
print(f"plot: wrote {os.path.relpath(out, ROOT)} ({os.path.getsize(out) // 1024} kB)")
