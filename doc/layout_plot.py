import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "eupra_core.gds")
PNG = os.path.join(ROOT, "doc", "eupra_core_layout.png")
STYLE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

HEIGHT = 1000


def main():
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(STYLE)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
    width = int(HEIGHT * box.width() / box.height())
    view.save_image_with_options(PNG, width, HEIGHT, 1, 1, 0, box, False)


if __name__ == "__main__":
    main()
