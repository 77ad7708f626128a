# usage: klayout -zz -r layout/plot.py -rd gds=FILE -rd png=FILE [-rd width=PIXELS]
import os
import pya

pixels = int(globals().get("width", 1600))
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.cellview(0).layout().top_cell().dbbox()
height = max(1, round(pixels * box.height() / box.width()))
view.zoom_box(box)
view.save_image(png, pixels, height)
print(f"plot: {png}, {pixels} x {height} pixels")
