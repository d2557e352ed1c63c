import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# An optional box (x1,y1,x2,y2 in um) and image size (width,height in pixels)
if "box" in globals():
    x1, y1, x2, y2 = (float(value) for value in box.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
width, height = (int(value) for value in size.split(",")) if "size" in globals() else (900, 900)
view.save_image(png, width, height)
