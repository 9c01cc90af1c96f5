# Generates doc/kersa_slice_layout.png from the built slice layout
import os
import sys
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kersa_slice.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/kersa_slice_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.max_hier()
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.zoom_fit()
view.save_image(png, 420, 1900)
