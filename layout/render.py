import glob
import os

import klayout.lay as lay

for path in sorted(glob.glob("build/layout/*.gds")):
    cell = os.path.splitext(os.path.basename(path))[0]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(path, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(f"doc/layout_{cell}.png", 1000, 700)
    print(f"wrote doc/layout_{cell}.png")
