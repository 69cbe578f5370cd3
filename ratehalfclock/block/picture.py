# Renders the routed block to PNG: klayout -zz -rd gds=IN -rd png=OUT -r picture.py
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 1600, 1600)
print(f"wrote {png}")
