"""PNG of a built GDS with the kit's layer colours: klayout -zz -r layout/snapshot.py -rd gds=IN -rd png=OUT"""

import os

import klayout.lay as lay

# rd variables arrive as globals
source = globals().get("gds")
target = globals().get("png")
if not source or not target:
    raise SystemExit("snapshot: pass -rd gds=FILE -rd png=FILE")
if not os.path.isfile(source):
    raise SystemExit(f"snapshot: {source} is missing, run make layout first")

view = lay.LayoutView()
view.load_layout(source)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(target, 640, 480)
