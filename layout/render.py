import pya

WIDTH = int(globals().get("width", 1200))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", globals().get("texts", "true"))
view.load_layout(gds, 0)
if globals().get("lyp"):
    view.load_layer_props(lyp)
view.max_hier()
box = view.cellview(0).cell.dbbox()
height = max(200, int(WIDTH * box.height() / box.width()))
view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
view.save_image(png, WIDTH, height)
