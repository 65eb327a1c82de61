# Picture of a layout: klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(png, 1600, 300)
