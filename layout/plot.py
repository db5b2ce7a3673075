# Slice layout plot

import sys
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# load the layout with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props("/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.max_hier()
view.zoom_fit()

# write a small image, tall like the slice
view.save_image(png, 300, 1000)
print(f"wrote {png}")
