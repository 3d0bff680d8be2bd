#!/usr/bin/env python3
# Writes doc/img/nic_layout.png, a picture of the drawn nic core, from build/layout/nic.gds.
import sys

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/nic.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/img/nic_layout.png"
window = [float(value) for value in sys.argv[3:7]] if len(sys.argv) > 6 else None

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(source, True)
view.max_hier()

# Hide the implant and marker layers so that devices and wiring stay readable
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0),
         (49, 0), (50, 0), (36, 0), (67, 0), (126, 0), (66, 0), (125, 0), (129, 0)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    info = (properties.source_layer, properties.source_datatype)
    properties.visible = info in shown
    if info in {(67, 0), (126, 0), (36, 0)}:
        properties.dither_pattern = 1
        properties.transparent = True
    layer.next()

if window:
    import klayout.db as db
    view.zoom_box(db.DBox(*window))
else:
    view.zoom_fit()
view.save_image(target, 1200 if not window else 1000, 700 if not window else 1000)
