# Picture of the drawn core for the datasheet
#
# klayout -zz -rd gds=build/layout -rd out=doc/layout.png -r layout/plot.py
import os

import pya

# drv_final below the switch gates and cap_bank above the drains
ARRANGEMENT = [("cap_bank", "above"), ("switch_pair", "centre"), ("drv_final", "below")]
SHOWN = {"Activ", "GatPoly", "Metal2", "Metal5", "TopMetal1", "TopMetal2", "MIM", "NWell", "PolyRes"}
SPACING = 20.0
WIDTH, HEIGHT = 600, 700


def main():
    folder = globals().get("gds") or "build/layout"
    out = globals().get("out") or "doc/layout.png"
    core = pya.Layout()
    core.dbu = 0.001
    top = core.create_cell("korbal_core")

    tops = {}
    for name, _ in ARRANGEMENT:
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.isfile(path):
            raise FileNotFoundError(f"{path} is missing; run make layout first")
        source = pya.Layout()
        source.read(path)
        cell = core.create_cell(name)
        cell.copy_tree(source.cell(name))
        tops[name] = cell

    # Each block is centred on the centre line; the stack grows up and down from the switch pair.
    centre = tops["switch_pair"].dbbox()
    y_up, y_down = centre.top + SPACING, centre.bottom - SPACING
    for name, where in ARRANGEMENT:
        box = tops[name].dbbox()
        dx = -box.center().x
        if where == "centre":
            dy = 0.0
        elif where == "above":
            dy, y_up = y_up - box.bottom, y_up + box.height() + SPACING
        else:
            dy, y_down = y_down - box.top, y_down - box.height() - SPACING
        top.insert(pya.DCellInstArray(tops[name].cell_index(), pya.DTrans(dx, dy)))

    view = pya.LayoutView()
    view.set_config("grid-visible", "false")
    view.show_layout(core, False)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    for layer in view.each_layer():
        layer.visible = layer.name.split(".")[0] in SHOWN and layer.name.endswith(".drawing")
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    view.save_image(out, WIDTH, HEIGHT)
    print(f"{out}: {os.path.getsize(out) // 1024} kB")


main()
