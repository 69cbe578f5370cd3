# Renders the routed block to PNG: klayout -zz -rd gds=IN -rd png=OUT -r picture.py
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")

# The port labels along the die edge sit closer than their text is wide, so no text is drawn
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1600, 1600)
print(f"wrote {png}")
