# Picture of the drawn array for the documents: klayout -zz -r layout/cdac_png.py
import os
import pya

root = os.environ.get("PDK_ROOT", "/opt/pdk")
layers = os.path.join(root, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout("build/layout/cdac.gds", True)
view.load_layer_props(layers)
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Only the layers of the array: Metal2 to TopMetal2 and the MIM
shown = {(10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (36, 0), (125, 0), (126, 0), (129, 0), (133, 0), (134, 0)}
item = view.begin_layers()
while not item.at_end():
    node = item.current()
    source = (node.source_layer, node.source_datatype)
    node.visible = node.has_children() or source in shown
    # The kit draws TopMetal1 so faintly that the top strips would vanish
    if source == (126, 0):
        node.fill_color = 0xd08030
        node.frame_color = 0xd08030
        node.dither_pattern = 9
    item.next()

view.max_hier()
view.zoom_fit()
view.save_image("doc/cdac_layout.png", 900, 760)
