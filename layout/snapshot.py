"""Saves a PNG picture of a GDS layout (snapshot.py LAYOUT.gds IMAGE.png)."""
import sys

import klayout.db as db
import klayout.lay as lay

gds, image = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.zoom_fit()
view.save_image(image, 800, 600)
