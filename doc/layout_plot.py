import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["eupra_core", "eupra_vi"]
STYLE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

HEIGHT = 1000


def main():
    for cell in CELLS:
        view = lay.LayoutView()
        view.load_layout(os.path.join(ROOT, "build", "gds", cell + ".gds"), True)
        view.load_layer_props(STYLE)
        view.max_hier()
        box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
        width = int(HEIGHT * box.width() / box.height())
        view.save_image_with_options(os.path.join(ROOT, "doc", cell + "_layout.png"), width, HEIGHT, 1, 1, 0, box,
                                     False)


if __name__ == "__main__":
    main()
